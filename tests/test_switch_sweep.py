import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("switch_sweep", Path(__file__).parent.parent / "scripts" / "switch_sweep.py")
switch_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(switch_sweep)

VOLTAGES = [0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8]


def test_sampling_time_constant_of_known_switches():
    worst = {"input, Cs half": 1e-3, "input, Cf": 2e-3, "top plate to vtop": 4e-3}
    # 500 ohm source, 250 ohm of bottom plates, 250 ohm of top plate, 1 pF
    assert switch_sweep.sampling_time_constant(worst) == pytest.approx(1e-9, rel=1e-6)


def test_sampling_time_constant_follows_the_weakest_branch():
    strong = {"input, Cs half": 1e-3, "input, Cf": 2e-3, "top plate to vtop": 4e-3}
    weak = dict(strong, **{"top plate to vtop": 2e-3})
    assert switch_sweep.sampling_time_constant(weak) == pytest.approx(1.25e-9, rel=1e-6)


@pytest.mark.parametrize("values, expected", [
    ([9, 8, 3, 5, 7, 6, 9], (3, 0.4)),
    ([9, 8, 7, 5, 3, 6, 9], (3, 0.6)),
])
def test_least_finds_the_dip_in_either_place(values, expected):
    assert switch_sweep.least(VOLTAGES, values, 0.29, 0.79) == expected


def test_least_ignores_points_outside_the_passed_range():
    values = [1, 8, 7, 5, 6, 6, 0]
    assert switch_sweep.least(VOLTAGES, values, 0.29, 0.79) == (5, 0.5)


def test_least_without_a_point_in_range_fails():
    with pytest.raises(ValueError):
        switch_sweep.least(VOLTAGES, [1] * 7, 0.91, 0.95)


def test_at_reads_the_nearest_point_and_refuses_a_gap():
    assert switch_sweep.at(VOLTAGES, list(range(7)), 0.5) == 3
    with pytest.raises(ValueError):
        switch_sweep.at(VOLTAGES, list(range(7)), 0.55)


def test_passed_ranges_follow_the_switch_kind():
    assert switch_sweep.passed_range("n", 1.2) == pytest.approx((0.2, 0.35))
    assert switch_sweep.passed_range("p", 1.2) == pytest.approx((0.85, 0.85))
    assert switch_sweep.passed_range("tg", 1.08) == pytest.approx((0.29, 0.79))
