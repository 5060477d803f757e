import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).parent.parent))
import numpy as np
import pytest

from weytrip import residue

from rawfile import RESIDUE_NAMES, chain, hold_and_amplify, residue_bench, write

CASES = Path(__file__).parent / "cases"
WHOLE_RANGE = [(volts, digit) for digit in (1, 0, -1) for volts in np.linspace(-0.5, 0.5, 21)]


def line(gain=2.0, step=1.0, offset=0.0, clip=None, sign=1):
    def stage(volts, digit):
        value = gain * volts - sign * digit * step * residue.VREF + offset
        return value if clip is None else float(np.clip(value, -clip, clip))
    return stage


def written(tmp_path, phases, ascii=False, name="residue.raw"):
    path = tmp_path / name
    write(path, [residue_bench(phases)], ascii, RESIDUE_NAMES)
    return path


def bench_schedule(stage):
    """Two chains of three amplify phases, each after a hold, as in benches/residue.sp."""
    return chain(stage, -0.14, (-1, 0, 1)) + chain(stage, 0.14, (1, 0, -1))


def test_known_line_is_recovered(tmp_path):
    result = residue.fit(residue.read(written(tmp_path, bench_schedule(line(1.996, 0.998, 1.5e-3)))))
    assert len(result.used) == 6
    assert result.gain == pytest.approx(1.996, abs=1e-6)
    assert result.dac_step == pytest.approx(0.998, abs=1e-6)
    assert result.offset == pytest.approx(1.5e-3, abs=1e-6)
    assert np.abs(result.errors).max() < 1e-6


def test_points_follow_the_chains(tmp_path):
    found = residue.read(written(tmp_path, bench_schedule(line())))
    assert [point.digit for point in found] == [-1, 0, 1, 1, 0, -1]
    assert [round(point.volts, 6) for point in found] == [-0.14, 0.22, 0.44, 0.14, -0.22, -0.44]
    assert [round(point.residue, 6) for point in found] == [0.22, 0.44, 0.38, -0.22, -0.44, -0.38]


def test_ascii_raw_reads_the_same(tmp_path):
    phases = bench_schedule(line(1.997, 0.999, -0.8e-3))
    binary = residue.fit(residue.read(written(tmp_path, phases, name="binary.raw")))
    text = residue.fit(residue.read(written(tmp_path, phases, ascii=True, name="ascii.raw")))
    assert binary.gain == pytest.approx(text.gain, abs=1e-9)
    assert binary.offset == pytest.approx(text.offset, abs=1e-9)


def test_clipped_points_out_of_range_leave_the_gain_at_two(tmp_path):
    found = residue.read(written(tmp_path, hold_and_amplify(line(clip=0.55), WHOLE_RANGE)))
    assert len(found) == 63
    result = residue.fit(found)
    assert len(result.used) == 33
    assert result.gain == pytest.approx(2.0, abs=1e-6)
    assert result.dac_step == pytest.approx(1.0, abs=1e-6)
    assert result.offset == pytest.approx(0.0, abs=1e-6)


def test_the_clipped_points_would_pull_the_gain_down(tmp_path):
    found = residue.read(written(tmp_path, hold_and_amplify(line(clip=0.55), WHOLE_RANGE)))
    design = np.array([[point.volts, -point.digit * residue.VREF, 1.0] for point in found])
    gain = np.linalg.lstsq(design, [point.residue for point in found], rcond=None)[0][0]
    assert gain == pytest.approx(1.19, abs=0.01)


def test_swapped_digit_sign_gives_a_wrong_step_or_fails(tmp_path):
    found = residue.read(written(tmp_path, bench_schedule(line(sign=-1, clip=0.55))))
    try:
        result = residue.fit(found)
    except residue.ResidueError:
        return
    assert abs(result.dac_step - 1) > 0.5


def test_swapped_digit_sign_without_clipping_gives_a_negative_step(tmp_path):
    inputs = [(0.1, 1), (0.4, 1), (-0.2, 0), (0.2, 0), (-0.1, -1), (-0.4, -1)]
    found = residue.read(written(tmp_path, hold_and_amplify(line(sign=-1), inputs)))
    assert residue.fit(found).dac_step == pytest.approx(-1.0, abs=1e-6)


def test_input_after_a_hold_is_the_sampled_input(tmp_path):
    stage = line(1.997, 0.999, 2e-3)
    phases = []
    for volts, digit in [(0.1, 1), (0.4, 1), (-0.2, 0), (0.2, 0), (-0.1, -1), (-0.4, -1)]:
        phases += [(True, 0, volts + 3e-3, volts), (False, digit, stage(volts, digit))]
    found = residue.read(written(tmp_path, phases))
    assert [round(point.volts, 6) for point in found] == [0.1, 0.4, -0.2, 0.2, -0.1, -0.4]
    assert residue.fit(found).offset == pytest.approx(2e-3, abs=1e-6)


def test_hold_phases_give_no_points(tmp_path):
    found = residue.read(written(tmp_path, hold_and_amplify(line(), [(0.1, 1), (-0.1, -1)])))
    assert [(round(point.volts, 6), point.digit) for point in found] == [(0.1, 1), (-0.1, -1)]


def test_too_few_points_in_range_fail(tmp_path):
    inputs = [(0.1, 1), (0.3, 1), (0.1, 0), (0.4, 0), (0.3, -1)]
    found = residue.read(written(tmp_path, hold_and_amplify(line(clip=0.55), inputs)))
    with pytest.raises(residue.ResidueError, match="3 of 5 points"):
        residue.fit(found)


def test_one_digit_fails(tmp_path):
    found = residue.read(written(tmp_path, hold_and_amplify(line(), [(0.05, 1), (0.2, 1), (0.35, 1), (0.45, 1)])))
    with pytest.raises(residue.ResidueError, match="all have digit"):
        residue.fit(found)


def test_both_dac_selects_fail(tmp_path):
    path = tmp_path / "residue.raw"
    table = residue_bench(hold_and_amplify(line(), [(0.1, 1), (0.2, 0)]))
    table[:, 8] = table[:, 7]
    write(path, [table], names=RESIDUE_NAMES)
    with pytest.raises(residue.ResidueError, match="both asserted"):
        residue.read(path)


def test_amplify_phase_without_an_input_fails(tmp_path):
    with pytest.raises(residue.ResidueError, match="no phase 2 before it"):
        residue.read(written(tmp_path, [(False, 1, 0.1), (False, 0, 0.2)]))


def test_run_that_ends_inside_a_phase_fails(tmp_path):
    path = tmp_path / "residue.raw"
    table = residue_bench(hold_and_amplify(line(), [(0.1, 1), (0.2, 0)]))
    write(path, [table[table[:, 0] < 3.7e-6]], names=RESIDUE_NAMES)
    with pytest.raises(residue.ResidueError, match="before its read instant"):
        residue.read(path)


def test_raw_file_without_clock_fails(tmp_path):
    path = tmp_path / "residue.raw"
    table = residue_bench(hold_and_amplify(line(), [(0.1, 1)]))
    table[:, 4] = 0
    write(path, [table], names=RESIDUE_NAMES)
    with pytest.raises(residue.ResidueError, match="no clocked phases"):
        residue.read(path)


def test_missing_vector_fails(tmp_path, capsys):
    path = tmp_path / "residue.raw"
    write(path, [residue_bench(hold_and_amplify(line(), [(0.1, 1)]))[:, :8]], names=RESIDUE_NAMES[:8])
    assert residue.main(["--raw", str(path)]) == 1
    assert "no vector v(dn)" in capsys.readouterr().err


def test_missing_raw_file_fails(tmp_path, capsys):
    assert residue.main(["--raw", str(tmp_path / "absent.raw")]) == 1
    assert "no raw file" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["cut", "header"])
def test_garbled_raw_file_fails(tmp_path, capsys, damage):
    path = written(tmp_path, bench_schedule(line()))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 3] if damage == "cut" else data.replace(b"No. Points:", b"No. Pts:", 1))
    assert residue.main(["--raw", str(path)]) == 1
    assert "residue:" in capsys.readouterr().err


def test_garbled_case_file_fails(capsys):
    path = CASES / "garbled_residue.txt"
    assert path.is_file()
    assert residue.main(["--raw", str(path)]) == 1
    assert "garbled value" in capsys.readouterr().err


def test_report_prints_figures(tmp_path, capsys):
    assert residue.main(["--raw", str(written(tmp_path, bench_schedule(line(1.998, 0.999, 0.4e-3))))]) == 0
    figures = dict(row.split(" = ") for row in capsys.readouterr().out.splitlines() if " = " in row)
    assert float(figures["gain"]) == pytest.approx(1.998, abs=1e-6)
    assert float(figures["dac_step"]) == pytest.approx(0.999, abs=1e-6)
    assert float(figures["offset_mv"]) == pytest.approx(0.4, abs=1e-3)
    assert figures["points"] == "6"
    assert float(figures["fit_error_mv"]) < 1e-3
