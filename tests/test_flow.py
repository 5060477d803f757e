import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("flow", Path(__file__).parent.parent / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = Path(__file__).parent / "cases" / "flow"


def test_timing_output_gives_each_corner_and_the_worst_of_both():
    slack, windows, limits, antenna = flow.read_timing((CASES / "timing.txt").read_text())
    assert slack["slow", "setup"] == pytest.approx(1.0394)
    assert slack["fast", "hold"] == pytest.approx(-0.0420)
    assert windows["comparators", "fast"] == pytest.approx(0.9832)
    assert limits == {"max_slew": 2, "max_capacitance": 0, "max_fanout": 1}
    assert antenna == 3
    result = flow.figures(slack, 7)
    assert result["setup_slack_ns"] == pytest.approx(1.0394)
    assert result["hold_slack_ns"] == pytest.approx(-0.0420)
    assert result["violations"] == 7


@pytest.mark.parametrize("dropped", ["slack fast setup", "window comparators slow", "limit max_fanout",
                                     "antenna nets"])
def test_timing_output_with_a_line_missing_fails(dropped):
    text = "\n".join(line for line in (CASES / "timing.txt").read_text().splitlines()
                     if not line.startswith(dropped))
    with pytest.raises(flow.FlowError):
        flow.read_timing(text)


@pytest.mark.parametrize("value", ["nan", "inf", "n/a"])
def test_timing_output_with_a_slack_that_is_no_number_fails(value):
    text = (CASES / "timing.txt").read_text().replace("slack slow hold 0.3666", f"slack slow hold {value}")
    with pytest.raises(flow.FlowError):
        flow.read_timing(text)


def test_drc_findings_keep_block_rules_and_leave_out_chip_density():
    assert flow.drc_findings(CASES / "drc.lyrdb") == (3, 2)


@pytest.mark.parametrize("name", ["garbled.lyrdb", "absent.lyrdb"])
def test_drc_report_that_is_garbled_or_missing_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_findings(CASES / name)


def test_metric_reads_its_number_and_refuses_a_missing_or_garbled_one():
    assert flow.metric(CASES / "route.json", "detailedroute__route__drc_errors") == 4
    for path, key in [(CASES / "route.json", "detailedroute__route__vias"),
                      (CASES / "route_garbled.json", "detailedroute__route__drc_errors"),
                      (CASES / "absent.json", "detailedroute__route__drc_errors")]:
        with pytest.raises(flow.FlowError):
            flow.metric(path, key)


def test_flow_without_its_tools_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
