import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("crossings", Path(__file__).parent.parent / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def write_run(root, bench, corner, changes, text, seed=None):
    run = crossings.folder(root, bench, corner, changes, seed)
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return run


def test_folders_are_named_as_signoff_names_its_points(tmp_path):
    assert crossings.folder(tmp_path, "trip", "ss_1.32_85", [("dvcm", 0)]).name == "ss_1.32_85_dvcm_0.0"
    assert crossings.folder(tmp_path, "decision", "fast", [("cload", "20f")]).name == "fast_cload_20f"
    assert crossings.folder(tmp_path, "convert", "tt", [("vin", -0.47168)], 3).name == "tt_vin_-0.47168_sample_3"


def test_figures_take_the_last_value_printed(tmp_path):
    run = write_run(tmp_path, "clkgen", "fast", [], "margin_ns = 1.0e-01\nmargin_ns = 3.39e-01\n")
    assert crossings.figure(run, "clkgen.margin_ns") == pytest.approx(0.339)


def test_a_run_without_its_figure_fails(tmp_path):
    run = write_run(tmp_path, "gain", "fast", [], "middle_db = 67.8\n")
    with pytest.raises(crossings.Missing):
        crossings.figure(run, "gain.min_gain_db")
    with pytest.raises(crossings.Missing):
        crossings.figure(tmp_path / "absent", "gain.min_gain_db")


def test_an_aborted_convert_run_fails_with_its_cause(tmp_path):
    text = "doAnalyses: TRAN:  Timestep too small; time = 8.00371e-06, timestep = 2.5e-21: cause unrecorded.\n"
    write_run(tmp_path, "convert", "slow", [("vin", 0.03418)], text)
    with pytest.raises(crossings.Missing, match="timestep too small at 8.0037 us"):
        crossings.convert_point(tmp_path, "convert", "slow", 0.03418)


def test_figures_of_an_aborted_run_fail_with_its_cause(tmp_path):
    text = ("doAnalyses: TRAN:  Timestep too small; time = 1.50026e-05, timestep = 6.25e-21: trouble with node \"ibias\"\n"
            "tran simulation(s) aborted\nsettle_us = 0.0000000000e+00\n")
    run = write_run(tmp_path, "startup", "tt_1.32_-40", [], text)
    with pytest.raises(crossings.Missing, match="timestep too small at 15.003 us"):
        crossings.figure(run, "startup.settle_us")


def test_a_code_error_that_does_not_follow_from_the_code_fails(tmp_path):
    text = "code_read = 2.0e+01\ncode_error_lsb = 0\npower_uw = 54.7\n"
    write_run(tmp_path, "convert", "tt", [("vin", -0.47168)], text)
    with pytest.raises(crossings.Missing, match="does not follow"):
        crossings.convert_point(tmp_path, "convert", "tt", -0.47168)


def write_residue(root, corner, seed, gain, step, offset, fit=True):
    text = f"gain = {gain}\ndac_step = {step}\noffset_mv = {offset}\npoints = 6\nfit_error_mv = 0.1\n"
    run = write_run(root, "residue", corner, [], "", seed)
    (run / "post.log").write_text(text if fit else "residue: ngspice failed\n")


def test_residue_spread_is_the_mean_and_sample_sigma(tmp_path, capsys):
    for seed, (gain, step, offset) in enumerate([(1.997, 0.998, -2.0), (1.998, 0.999, 0.0), (1.999, 1.000, 5.0)], 1):
        write_residue(tmp_path, "slow", seed, gain, step, offset)
    assert crossings.main(["residue", str(tmp_path), "--corners", "slow", "--samples", "3"]) == 0
    summary = capsys.readouterr().out.strip().splitlines()[-1].split()
    assert summary == ["slow", "3", "1.99800", "0.99900", "+1.000", "0.00100", "0.00100", "3.606"]


def test_residue_spread_fails_on_a_run_without_its_fit(tmp_path, capsys):
    write_residue(tmp_path, "tt", 1, 1.998, 0.999, 0.5)
    write_residue(tmp_path, "tt", 2, 1.998, 0.999, 0.5, fit=False)
    assert crossings.main(["residue", str(tmp_path), "--corners", "tt", "--samples", "2"]) == 1
    assert "residue.gain was not printed" in capsys.readouterr().err
