import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from weytrip import rules

ROOT = Path(__file__).resolve().parent.parent
NPLUS = [rules.ACTIV]
TIE = [rules.ACTIV, rules.PSD]


def gds(tmp_path, shapes, name="layout.gds", cells=("top",)):
    """A layout whose first cell holds the shapes, as (layers, (x1, y1, x2, y2) in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell, *_ = [layout.create_cell(cell) for cell in cells]
    for layers, box in shapes:
        for pair in layers:
            cell.shapes(layout.layer(*pair)).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if line.startswith("rules."))}


def measured(tmp_path, shapes, capsys):
    assert rules.main([str(gds(tmp_path, shapes))]) == 0
    return figures(capsys.readouterr().out)


def metal(name, box):
    return [rules.METALS[name]], box


# latch-up tie distance

def test_tie_distance_is_to_the_far_corner(tmp_path, capsys):
    found = measured(tmp_path, [(TIE, (0, 0, 1, 1)), (NPLUS, (4, 3, 8, 6))], capsys)
    assert found["rules.lub_distance_um"] == pytest.approx(math.hypot(7, 5), abs=0.003)
    assert (found["rules.lub_worst_x_um"], found["rules.lub_worst_y_um"]) == pytest.approx((8, 6), abs=0.01)
    assert found["rules.lub_nplus_areas"] == found["rules.lub_ties"] == 1


def test_tie_distance_between_two_ties_is_to_the_middle(tmp_path, capsys):
    shapes = [(TIE, (0, 0, 1, 30)), (TIE, (29, 0, 30, 30)), (NPLUS, (1, 14, 29, 16))]
    found = measured(tmp_path, shapes, capsys)
    assert found["rules.lub_distance_um"] == pytest.approx(14.0, abs=0.003)
    assert found["rules.lub_worst_x_um"] == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("far_side", [-1, 1])
def test_farthest_of_two_areas_in_both_orders(tmp_path, capsys, far_side):
    near = (NPLUS, (3, 0, 6, 1)) if far_side < 0 else (NPLUS, (-6, 0, -3, 1))
    far = (NPLUS, (-18, 0, -12, 1)) if far_side < 0 else (NPLUS, (12, 0, 18, 1))
    found = measured(tmp_path, [near, (TIE, (-1, 0, 1, 1)), far], capsys)
    assert found["rules.lub_distance_um"] == pytest.approx(17.0, abs=0.003)
    assert found["rules.lub_worst_x_um"] == pytest.approx(18 * far_side, abs=0.01)
    assert found["rules.lub_nplus_areas"] == 2


def test_wells_and_implants_decide_what_counts(tmp_path, capsys):
    shapes = [
        (TIE, (0, 0, 1, 1)),
        (NPLUS, (4, 0, 5, 1)),
        ([rules.ACTIV, rules.NWELL], (40, 0, 41, 1)),
        ([rules.ACTIV, rules.PSD, rules.NWELL], (5, 3, 6, 4)),
        ([rules.ACTIV, rules.PSD], (60, 0, 61, 1)),
        ([rules.ACTIV, rules.NSD_BLOCK], (80, 0, 81, 1)),
    ]
    found = measured(tmp_path, shapes, capsys)
    assert found["rules.lub_distance_um"] == pytest.approx(4.0, abs=0.003)
    assert found["rules.lub_ties"] == 2


def test_nplus_with_no_tie_is_unbounded(tmp_path, capsys):
    found = measured(tmp_path, [(NPLUS, (0, 0, 1, 1)), metal("metal1", (0, 0, 5, 5))], capsys)
    assert found["rules.lub_distance_um"] == math.inf
    assert found["rules.lub_ties"] == 0


# wide-line spacing

def test_wide_metal1_space_ignores_narrow_lines_and_short_runs(tmp_path, capsys):
    shapes = [
        metal("metal1", (0, 0, 0.5, 10)),
        metal("metal1", (0.75, 0, 0.95, 10)),
        metal("metal1", (-0.4, 2, -0.2, 2.9)),
        metal("metal1", (5, 0, 5.2, 10)),
        metal("metal1", (5.39, 0, 5.59, 10)),
    ]
    found = measured(tmp_path, shapes, capsys)
    assert found["rules.metal1_wide_lines"] == 1
    assert found["rules.metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-6)
    assert found["rules.metal1_wide_rule_um"] == 0.22
    assert found["rules.wide_space_margin_um"] == pytest.approx(0.03, abs=1e-6)
    assert found["rules.metal3_wide_lines"] == 0 and "rules.metal3_wide_space_um" not in found


def test_line_at_the_width_limit_is_not_wide(tmp_path, capsys):
    found = measured(tmp_path, [metal("metal2", (0, 0, 0.39, 10)), metal("metal2", (0.6, 0, 0.8, 10))], capsys)
    assert found["rules.metal2_wide_lines"] == 0
    assert "rules.wide_space_margin_um" not in found


@pytest.mark.parametrize("run, space, rule", [(20, 0.5, 0.6), (8, 0.5, 0.24)])
def test_wide_and_long_metal2_takes_the_larger_space(tmp_path, capsys, run, space, rule):
    shapes = [metal("metal2", (0, 0, 12, run)), metal("metal2", (12 + space, 0, 24 + space, run))]
    found = measured(tmp_path, shapes, capsys)
    assert found["rules.metal2_wide_space_um"] == pytest.approx(space, abs=1e-6)
    assert found["rules.metal2_wide_rule_um"] == rule
    assert found["rules.wide_space_margin_um"] == pytest.approx(space - rule, abs=1e-6)


def test_topmetal2_run_above_50_um(tmp_path, capsys):
    shapes = [metal("topmetal2", (0, 0, 6, 60)), metal("topmetal2", (10, 0, 12, 60))]
    found = measured(tmp_path, shapes, capsys)
    assert found["rules.topmetal2_wide_space_um"] == pytest.approx(4.0, abs=1e-6)
    assert found["rules.wide_space_margin_um"] == pytest.approx(-1.0, abs=1e-6)


@pytest.mark.parametrize("metal1, metal4, worst", [(0.25, 0.30, 0.03), (0.30, 0.25, 0.01)])
def test_least_margin_over_layers_in_both_orders(tmp_path, capsys, metal1, metal4, worst):
    shapes = [
        metal("metal1", (0, 0, 0.5, 10)), metal("metal1", (0.5 + metal1, 0, 1, 10)),
        metal("metal4", (0, 0, 0.5, 10)), metal("metal4", (0.5 + metal4, 0, 1.2, 10)),
    ]
    found = measured(tmp_path, shapes, capsys)
    assert found["rules.metal1_wide_space_um"] == pytest.approx(metal1, abs=1e-6)
    assert found["rules.metal4_wide_space_um"] == pytest.approx(metal4, abs=1e-6)
    assert found["rules.wide_space_margin_um"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.30, 0.26), (0.26, 0.30)])
def test_nearest_of_two_neighbours_in_both_orders(tmp_path, capsys, first, second):
    shapes = [metal("metal3", (-first - 0.2, 0, -first, 5)), metal("metal3", (0, 0, 1, 5)),
              metal("metal3", (1 + second, 0, 1.2 + second, 5))]
    found = measured(tmp_path, shapes, capsys)
    assert found["rules.metal3_wide_space_um"] == pytest.approx(0.26, abs=1e-6)


# layouts that cannot be measured

def run(*args):
    return subprocess.run([sys.executable, "-m", "weytrip.rules", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no GDS file" in result.stderr


@pytest.mark.parametrize("header", [b"", rules.GDS_HEADER])
def test_random_bytes_fail(tmp_path, header):
    path = tmp_path / "garbled.gds"
    path.write_bytes(header + random.Random(7).randbytes(4096))
    result = run(path)
    assert result.returncode == 1
    assert result.stderr.startswith("rules: ") and "rules.lub" not in result.stdout


def test_cut_gds_fails(tmp_path):
    path = gds(tmp_path, [(NPLUS, (0, 0, 1, 1)), (TIE, (3, 0, 4, 1))])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    result = run(path)
    assert result.returncode == 1
    assert "not a readable GDS" in result.stderr


def test_empty_top_cell_fails(tmp_path, capsys):
    assert rules.main([str(gds(tmp_path, []))]) == 1
    assert "empty" in capsys.readouterr().err


def test_cell_must_be_named_among_several(tmp_path, capsys):
    path = gds(tmp_path, [(NPLUS, (0, 0, 1, 1)), (TIE, (3, 0, 4, 1))], cells=("first", "second"))
    assert rules.main([str(path)]) == 1
    assert rules.main([str(path), "--cell", "nocell"]) == 1
    capsys.readouterr()
    assert rules.main([str(path), "--cell", "first"]) == 0
    assert figures(capsys.readouterr().out)["rules.lub_distance_um"] == pytest.approx(3.0, abs=0.003)
