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


def test_drc_findings_keep_block_rules_and_count_each_chip_rule_apart():
    kept, left_out = flow.drc_findings(CASES / "drc.lyrdb")
    assert kept == 3
    assert set(left_out) == set(flow.CHIP_RULES)
    assert {rule: count for rule, count in left_out.items() if count} == {"M2.j/k": 1, "M3Fil.h/k": 1}


@pytest.mark.parametrize("name", ["garbled.lyrdb", "absent.lyrdb"])
def test_drc_report_that_is_garbled_or_missing_fails(name):
    with pytest.raises(flow.FlowError):
        flow.drc_findings(CASES / name)


@pytest.mark.parametrize("old, new", [
    ("design rules: sg13g2_maximal", "design rules: sg13g2_minimal"),
    ("<name>TM2.c/d</name>", "<name>TM2.c</name>"),
    ("<category>'V2.b'</category>", "<category>'V2.x'</category>"),
])
def test_drc_report_of_another_deck_or_with_unknown_rules_fails(tmp_path, old, new):
    text = (CASES / "drc.lyrdb").read_text()
    assert old in text
    report = tmp_path / "drc.lyrdb"
    report.write_text(text.replace(old, new))
    with pytest.raises(flow.FlowError):
        flow.drc_findings(report)


def test_chip_rules_are_named_one_by_one_with_a_reason():
    assert len(flow.CHIP_RULES) == 15
    assert all(reason for reason in flow.CHIP_RULES.values())
    assert not any(character in rule for rule in flow.CHIP_RULES for character in "*?[]|\\")


def test_lvs_of_a_matching_run_counts_nothing_and_a_swapped_pin_counts_its_pairs():
    assert flow.lvs_mismatches(CASES / "lvs_match.lvsdb") == 0
    # two nets, seven subcircuits and the top circuit
    assert flow.lvs_mismatches(CASES / "lvs_swapped.lvsdb") == 10


def test_lvs_verdict_reads_the_deck_log():
    assert flow.lvs_verdict(CASES / "lvs_match.log") is True
    assert flow.lvs_verdict(CASES / "lvs_differ.log") is False


@pytest.mark.parametrize("cut", [0.5, 0.999])
def test_lvs_database_cut_short_fails(tmp_path, cut):
    text = (CASES / "lvs_match.lvsdb").read_text()
    database = tmp_path / "cut.lvsdb"
    database.write_text(text[:int(len(text) * cut)])
    with pytest.raises(flow.FlowError):
        flow.lvs_mismatches(database)


@pytest.mark.parametrize("old, new", [
    ("#%lvsdb-klayout", "#%l2n-klayout"),
    ("X(sequencer SEQUENCER 1", "X(other OTHER 1"),
    ("N(352 339 1)", "N(352 339)"),
    ("N(352 339 1)", "N(352 339 7)"),
    ("N(352 339 1)", "Q(352 339 1)"),
])
def test_lvs_database_that_is_garbled_fails(tmp_path, old, new):
    text = (CASES / "lvs_match.lvsdb").read_text()
    assert old in text
    database = tmp_path / "garbled.lvsdb"
    database.write_text(text.replace(old, new, 1))
    with pytest.raises(flow.FlowError):
        flow.lvs_mismatches(database)


def test_lvs_database_or_log_that_is_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.lvs_mismatches(CASES / "absent.lvsdb")
    with pytest.raises(flow.FlowError):
        flow.lvs_verdict(CASES / "absent.log")
    log = tmp_path / "lvs.log"
    log.write_text("LVS Total Run time 20.1 seconds\n")
    with pytest.raises(flow.FlowError):
        flow.lvs_verdict(log)


def test_gate_level_output_gives_each_figure():
    reset = flow.bench_figures((CASES / "gate_reset_test.txt").read_text(), flow.GATE_BENCHES["reset_test"][1])
    logic = flow.bench_figures((CASES / "gate_logic_bench.txt").read_text(), flow.GATE_BENCHES["logic_bench"][1])
    assert reset == {"releases": 41, "release_failures": 0, "reset_unknowns": 0}
    assert logic == {"conversions": 10753, "exact_checks": 10753, "code_misses": 0, "failures": 0}
    result = flow.check_figures(3, {"reset_test": dict(reset, reset_unknowns=2),
                                    "logic_bench": dict(logic, code_misses=5)})
    assert result == {"lvs_mismatches": 3, "gate_failures": 0, "gate_code_misses": 5,
                      "gate_reset_unknowns": 2, "gate_release_failures": 0}


@pytest.mark.parametrize("old, new", [("code_misses = 0", ""), ("code_misses = 0", "code_misses = x"),
                                      ("failures = 0", "failures = 0\nfailures = 0")])
def test_gate_level_output_with_a_figure_missing_garbled_or_twice_fails(old, new):
    text = (CASES / "gate_logic_bench.txt").read_text()
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.bench_figures(text.replace(old, new), flow.GATE_BENCHES["logic_bench"][1])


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
