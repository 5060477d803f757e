import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("ratio_sweep", Path(__file__).parent.parent / "scripts" / "ratio_sweep.py")
ratio_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ratio_sweep)

NETLIST = "\n".join(
    f"X{device}_{side} d g s vss sg13_lv_nmos w=1u l=1u ng=1 m=1"
    for side in ("hi", "lo") for device in ("M3", "M4", "M5", "M6", "M1")
)


def test_resize_sets_the_tails_and_reference_pair_of_both_comparators():
    text = ratio_sweep.resize(NETLIST, (21, 0.7, 4, 14.5, 2, 2, 4))
    for side in ("hi", "lo"):
        assert f"XM5_{side} d g s vss sg13_lv_nmos w=21u l=0.7u ng=4 m=1" in text
        assert f"XM6_{side} d g s vss sg13_lv_nmos w=14.5u l=2u ng=2 m=1" in text
        assert f"XM3_{side} d g s vss sg13_lv_nmos w=4u l=1u ng=1 m=1" in text
        assert f"XM4_{side} d g s vss sg13_lv_nmos w=4u l=1u ng=1 m=1" in text
        assert f"XM1_{side} d g s vss sg13_lv_nmos w=1u l=1u ng=1 m=1" in text


def test_resize_refuses_a_netlist_missing_a_comparator():
    half = "\n".join(line for line in NETLIST.split("\n") if "_lo" not in line)
    with pytest.raises(ValueError):
        ratio_sweep.resize(half, (21, 0.7, 4, 14.5, 2, 2, 4))
