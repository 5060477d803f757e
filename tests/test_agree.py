import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).parent.parent))
import pytest

from weytrip import agree, model, residue

from rawfile import RESIDUE_NAMES, chain, residue_bench, write


def stage(gain, step, offset):
    return lambda volts, digit: gain * volts - digit * step * residue.VREF + offset


def blocks(gain, step, offset_mv):
    return model.Blocks(27.0, 0.0, 0.0, 70.0, gain, step, offset_mv)


def conversion(tmp_path, transistors, start=0.137, cut=True):
    """A convert run's phases: a hold, eight amplify phases whose digits follow the ideal thresholds, and the
    hold of cycle 10, inside which the run ends."""
    digits, volts = [], start
    for _ in range(agree.AMPLIFY_PHASES):
        digit = 1 if volts > 0.125 else (-1 if volts < -0.125 else 0)
        digits.append(digit)
        volts = transistors(volts, digit)
    table = residue_bench(chain(transistors, start, digits) + [(True, 0, volts)])
    if cut:
        table = table[table[:, 0] < table[-1, 0] - 0.65e-6]
    path = tmp_path / "convert.raw"
    write(path, [table], names=RESIDUE_NAMES)
    return residue.read(path, ends_in_phase=cut)


def test_fitted_stage_predicts_every_residue(tmp_path):
    found = conversion(tmp_path, stage(1.9979, 0.9994, 0.4e-3))
    figures = agree.residue_figures(found, blocks(1.9979, 0.9994, 0.4))
    assert figures["residue_diff_mv"] < 1e-6


def test_ideal_and_limit_stages_show_their_error(tmp_path):
    found = conversion(tmp_path, stage(1.9979, 0.9994, 0.4e-3))
    figures = agree.residue_figures(found, blocks(1.9979, 0.9994, 0.4))
    largest = max(abs(point.volts) for point in found)
    assert figures["low_gain_residue_diff_mv"] == pytest.approx(1e3 * (1.9979 - 1.99) * largest, rel=1e-6)
    assert figures["ideal_residue_diff_mv"] > 0.4
    assert figures["low_dac_residue_diff_mv"] == pytest.approx(1e3 * (0.9994 - 0.995) * residue.VREF, rel=1e-6)


def test_wrong_gain_is_caught_in_both_orders(tmp_path):
    found = conversion(tmp_path, stage(2.0, 1.0, 0.0))
    low = agree.residue_figures(found, blocks(1.99, 1.0, 0.0))["residue_diff_mv"]
    high = agree.residue_figures(found, blocks(2.01, 1.0, 0.0))["residue_diff_mv"]
    assert low == pytest.approx(high, rel=1e-6)
    assert low > 1.0


def test_swapped_digit_sign_is_caught(tmp_path):
    found = conversion(tmp_path, lambda volts, digit: 2.0 * volts + digit * residue.VREF)
    assert agree.residue_figures(found, blocks(2.0, 1.0, 0.0))["residue_diff_mv"] > 100


def test_run_cut_inside_its_last_phase_keeps_the_rest(tmp_path):
    assert len(conversion(tmp_path, stage(2.0, 1.0, 0.0))) == agree.AMPLIFY_PHASES
    with pytest.raises(residue.ResidueError, match="before its read instant"):
        residue.read(tmp_path / "convert.raw")


def test_missing_phases_fail(tmp_path):
    path = tmp_path / "short.raw"
    write(path, [residue_bench(chain(stage(2.0, 1.0, 0.0), 0.1, (0, 0, 0)))], names=RESIDUE_NAMES)
    with pytest.raises(residue.ResidueError, match="3 amplify phases, not 8"):
        agree.residue_figures(residue.read(path), blocks(2.0, 1.0, 0.0))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(residue.raw.RawError, match="no raw file"):
        residue.read(tmp_path / "convert.raw", ends_in_phase=True)


def test_garbled_raw_file_fails(tmp_path):
    conversion(tmp_path, stage(2.0, 1.0, 0.0))
    path = tmp_path / "convert.raw"
    path.write_bytes(path.read_bytes()[:5000])
    with pytest.raises(residue.raw.RawError):
        residue.read(path, ends_in_phase=True)


def test_block_runs_are_made_once_and_shared_across_inputs(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmp_pair a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    made = []

    def fake_block_runs(run, temp, noise=True, seed=None):
        made.append(temp)
        return blocks(1.9979, 0.9994, 0.4)

    monkeypatch.setattr(model, "block_runs", fake_block_runs)
    results = []
    for volts in ("-0.47168", "0.03418"):
        header = tmp_path / f"header{volts}.spice"
        header.write_text(f".lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n.param vin={volts}\n")
        monkeypatch.setenv("SIGNOFF_HEADER", str(header))
        results.append(agree.shared_block_runs(tmp_path / "agree", 27.0))
    assert made == [27.0]
    assert [result[2] for result in results] == [True, False]
    assert results[0][0] == results[1][0] and results[0][1] == results[1][1]


def test_other_cells_make_their_own_block_runs(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_tt\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setattr(model, "block_runs", lambda run, temp, noise=True, seed=None: blocks(2.0, 1.0, 0.0))
    netlist.write_text(".subckt cmp_pair a b\n.ends\n")
    first = agree.shared_block_runs(tmp_path / "agree", 27.0)
    netlist.write_text(".subckt cmp_pair b a\n.ends\n")
    second = agree.shared_block_runs(tmp_path / "agree", 27.0)
    assert first[2] and second[2] and first[1] != second[1]


def test_a_changed_include_of_a_block_deck_changes_the_key(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cmp_pair a b\n.ends\n")
    top = tmp_path / "top.spice"
    decks = tmp_path / "benches"
    decks.mkdir()
    for bench in agree.BLOCK_DECKS:
        (decks / f"{bench}.sp").write_text(f"{bench} bench\n.include {top}\n.end\n")
    monkeypatch.setattr(model, "BENCHES", decks)
    top.write_text("xmdac dp dn mdac\n")
    first = agree.block_key(".temp 27\n", netlist, 27.0)
    top.write_text("xmdac dn dp mdac\n")
    assert agree.block_key(".temp 27\n", netlist, 27.0) != first
