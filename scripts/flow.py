#!/usr/bin/env python3
"""The sequencer through the kit's OpenROAD flow, and the slack, violations, LVS and gate-level runs of its
routed layout."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
CDL = ROOT / "flow" / "cdl.tcl"
SDC = ROOT / "flow" / "sequencer.sdc"
TOP = "sequencer"
DECK = "sg13g2_maximal"
FLOW_AREAS = ("objects", "logs", "reports", "results")
CORNERS = ("slow", "fast")
LIMITS = ("max_slew", "max_capacitance", "max_fanout")
WINDOWS = {"selects": "selects valid 2 ns after clk falls",
           "comparators": "dhi and dlo held 1 ns after clk falls"}
TIME_OUT = 15 * 60

# Rules of the maximal deck that bound the density of a whole chip or of 800 um squares of it. The
# chip's filler meets them around a 139 um block, so their findings are printed and not counted.
WHOLE_CHIP = "density over the whole chip, met by the chip's fill"
TILE = "coverage of any 800 um square of the chip, wider than the block, met by the chip's fill"
CHIP_RULES = {
    "AFil.g/g1": WHOLE_CHIP,
    "AFil.g2/g3": TILE,
    "GFil.g": WHOLE_CHIP,
    "M1.j/k": WHOLE_CHIP,
    "M2.j/k": WHOLE_CHIP,
    "M3.j/k": WHOLE_CHIP,
    "M4.j/k": WHOLE_CHIP,
    "M5.j/k": WHOLE_CHIP,
    "M1Fil.h/k": TILE,
    "M2Fil.h/k": TILE,
    "M3Fil.h/k": TILE,
    "M4Fil.h/k": TILE,
    "M5Fil.h/k": TILE,
    "TM1.c/d": WHOLE_CHIP,
    "TM2.c/d": WHOLE_CHIP,
}

# LVS cross-reference status, short and long keys
LVS_STATUS = {"0": "mismatch", "1": "match", "X": "nomatch", "W": "warning", "S": "skipped",
              "mismatch": "mismatch", "match": "match", "nomatch": "nomatch", "warning": "warning",
              "skipped": "skipped"}
LVS_FAILED = ("mismatch", "nomatch", "skipped")
LVS_PAIRS = {"X": "circuit", "circuit": "circuit", "P": "pin", "pin": "pin", "D": "device", "device": "device",
             "N": "net", "net": "net"}
LVS_MATCH = "Congratulations! Netlists match."
LVS_DIFFER = "Netlists don't match"

# gate-level runs of the routed netlist with the kit's cell models, and the figures each prints
LOGIC = ROOT / "tests" / "logic"
GATE_BENCHES = {
    "reset_test": ([LOGIC / "sequencer_reference.sv", LOGIC / "reset_test.sv"],
                   ("releases", "release_failures", "reset_unknowns")),
    "logic_bench": ([LOGIC / "sequencer_reference.sv", LOGIC / "logic_bench.sv", ROOT / "model" / "stage.sv"],
                    ("conversions", "exact_checks", "code_misses", "failures")),
}


class FlowError(RuntimeError):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {home} (set FLOW_HOME)")
    return home


def make_command(home, work, cores, *goals):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", *goals]


def flow_variables(home, work, cores, names):
    command = make_command(home, work, cores, *(f"print-{name}" for name in names))
    result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"make could not print the flow's variables: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    if missing := [name for name in names if not values.get(name)]:
        raise FlowError(f"the flow has no value for {', '.join(missing)}")
    return values


def run_logged(command, work, log, what, environment=None):
    with open(log, "a") as stream:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=TIME_OUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} ran over {TIME_OUT // 60} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{what} failed with exit code {result.returncode}, see {log}")


def start_logged(command, work, log):
    with open(log, "w") as stream:
        return subprocess.Popen(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT, start_new_session=True)


def wait_logged(process, log, what):
    try:
        code = process.wait(timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        stop(process)
        raise FlowError(f"{what} ran over {TIME_OUT // 60} minutes, see {log}") from None
    if code != 0:
        raise FlowError(f"{what} failed with exit code {code}, see {log}")


def stop(process):
    if process.poll() is None:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait()


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"the flow wrote no {path}")
    return path


def metric(path, key):
    try:
        value = json.loads(need(path).read_text())[key]
    except (json.JSONDecodeError, KeyError):
        raise FlowError(f"{path} has no metric {key}") from None
    if not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} in {path} is not a number: {value!r}")
    return value


def drc_findings(report):
    """Findings of the maximal deck: the count on the block's rules, and the count of each chip rule."""
    try:
        database = ElementTree.parse(need(report)).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{report} is not a report database: {error}") from None
    if DECK not in (database.findtext("description") or ""):
        raise FlowError(f"{report} does not come from the {DECK} deck")
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise FlowError(f"{report} has no categories or no items")
    names = {category.findtext("name") for category in categories}
    if missing := sorted(set(CHIP_RULES) - names):
        raise FlowError(f"{report} has no rule {', '.join(missing)}")
    kept, left_out = 0, dict.fromkeys(CHIP_RULES, 0)
    for item in items:
        # an item names its category in quotes
        name = (item.findtext("category") or "").strip("'")
        if name not in names:
            raise FlowError(f"{report} has a finding of the unknown rule {name!r}")
        if name in left_out:
            left_out[name] += 1
        else:
            kept += 1
    return kept, left_out


def lvs_tree(text):
    """The nested form of a KLayout LVS database, each bracket a (key, children) pair."""
    token = re.compile(r"""\s+|,|#[^\n]*|\(|\)|'(?:\\.|[^'\\])*'|"(?:\\.|[^"\\])*"|[^\s(),'"#]+""")
    stack = [("", [])]
    position, word_end = 0, -1
    while position < len(text):
        match = token.match(text, position)
        if match is None:
            raise FlowError(f"the LVS database cannot be read at character {position}")
        word, position = match.group(), match.end()
        children = stack[-1][1]
        if word[0].isspace() or word[0] in ",#":
            continue
        if word == "(":
            # a key stands right before its bracket
            key = children.pop() if word_end == match.start() else ""
            stack.append((key, []))
        elif word == ")":
            if len(stack) == 1:
                raise FlowError("the LVS database closes a bracket that it never opened")
            node = stack.pop()
            stack[-1][1].append(node)
        else:
            children.append(word)
            word_end = position
    if len(stack) != 1:
        raise FlowError("the LVS database ends inside a bracket")
    return stack[0][1]


def lvs_status(node, what):
    values = node[1]
    if len(values) < 3 or not isinstance(values[2], str) or values[2] not in LVS_STATUS:
        raise FlowError(f"the LVS database gives a {what} pair with no status")
    return LVS_STATUS[values[2]]


def lvs_mismatches(path, top=TOP):
    """Circuits, pins, devices, subcircuits and nets that the LVS cross-reference leaves unmatched."""
    text = need(path).read_text(errors="replace")
    if not text.startswith("#%lvsdb-klayout"):
        raise FlowError(f"{path} is not a KLayout LVS database")
    sections = [node for node in lvs_tree(text) if isinstance(node, tuple) and node[0] in ("Z", "xref")]
    if len(sections) != 1:
        raise FlowError(f"{path} has {len(sections)} cross-reference sections, not one")
    circuits = [node for node in sections[0][1] if isinstance(node, tuple) and node[0] in ("X", "circuit")]
    if not any(node[1] and node[1][0] == top for node in circuits):
        raise FlowError(f"{path} does not cross-reference the circuit {top}")
    failed = 0
    for circuit in circuits:
        if lvs_status(circuit, "circuit") in LVS_FAILED:
            failed += 1
        for part in circuit[1]:
            if isinstance(part, tuple) and part[0] in ("Z", "xref"):
                for pair in part[1]:
                    if not isinstance(pair, tuple) or pair[0] not in LVS_PAIRS:
                        raise FlowError(f"{path} has an unknown entry in the cross-reference of a circuit")
                    if lvs_status(pair, LVS_PAIRS[pair[0]]) in LVS_FAILED:
                        failed += 1
    return failed


def lvs_verdict(log):
    """True where the deck's log says that the netlists match, False where it says they differ."""
    text = need(log).read_text(errors="replace")
    match, differ = LVS_MATCH in text, LVS_DIFFER in text
    if match == differ:
        raise FlowError(f"{log} gives no single verdict on the netlists")
    return match


def bench_figures(output, names):
    """Figures that a logic bench prints as 'name = count', each exactly once."""
    found = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name in names:
            if name in found:
                raise FlowError(f"the bench printed {name} twice")
            try:
                found[name] = int(value)
            except ValueError:
                raise FlowError(f"the bench printed a count that is not a number: {line.strip()}") from None
    if missing := [name for name in names if name not in found]:
        raise FlowError(f"the bench printed no {', '.join(missing)}")
    return found


def read_timing(output):
    slack, windows, limits, antenna = {}, {}, {}, None
    for line in output.splitlines():
        words = line.split()
        try:
            if len(words) == 4 and words[0] in ("slack", "window"):
                value = float(words[3])
                if not math.isfinite(value):
                    raise ValueError(words[3])
                (slack if words[0] == "slack" else windows)[words[1], words[2]] = value
            elif len(words) == 3 and words[0] == "limit":
                limits[words[1]] = int(words[2])
            elif len(words) == 3 and words[:2] == ["antenna", "nets"]:
                antenna = int(words[2])
        except ValueError:
            raise FlowError(f"the timing run printed a line that is not a number: {line.strip()}") from None
    wanted = [(corner, check) for corner in CORNERS for check in ("setup", "hold")]
    if missing := [f"{check} at {corner}" for corner, check in wanted if (corner, check) not in slack]:
        raise FlowError(f"the timing run printed no slack for {', '.join(missing)}")
    wanted = [(name, corner) for name in WINDOWS for corner in CORNERS]
    if missing := [f"{name} at {corner}" for name, corner in wanted if (name, corner) not in windows]:
        raise FlowError(f"the timing run printed no window slack for {', '.join(missing)}")
    if missing := [name for name in LIMITS if name not in limits]:
        raise FlowError(f"the timing run printed no count of {', '.join(missing)}")
    if antenna is None:
        raise FlowError("the timing run printed no antenna count")
    return slack, windows, limits, antenna


def figures(slack, violations):
    return {"setup_slack_ns": min(slack[corner, "setup"] for corner in CORNERS),
            "hold_slack_ns": min(slack[corner, "hold"] for corner in CORNERS),
            "violations": violations}


def check_figures(mismatches, gate):
    return {"lvs_mismatches": mismatches,
            "gate_failures": gate["logic_bench"]["failures"],
            "gate_code_misses": gate["logic_bench"]["code_misses"],
            "gate_reset_unknowns": gate["reset_test"]["reset_unknowns"],
            "gate_release_failures": gate["reset_test"]["release_failures"]}


def time_layout(results, variables, work, cores):
    environment = dict(os.environ, FINAL_ODB=str(need(results / "6_final.odb")),
                       FINAL_SPEF=str(need(results / "6_final.spef")), FINAL_SDC=str(SDC),
                       SLOW_LIB_FILES=" ".join(variables["SLOW_LIB_FILES"]),
                       FAST_LIB_FILES=" ".join(variables["FAST_LIB_FILES"]))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(cores), str(TIMING)]
    try:
        timing = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                                timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the timing run ran over {TIME_OUT // 60} minutes") from None
    (work / "timing.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0 or re.search(r"^\s*Error\b|\[ERROR", timing.stdout, re.M):
        raise FlowError(f"the timing run failed, see {work / 'timing.log'}")
    return read_timing(timing.stdout)


def check_lvs(results, variables, work):
    folder = work / "lvs"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    masters = need(Path(variables["CDL_FILE"][0]))
    cdl = folder / "6_final.cdl"
    environment = dict(os.environ, FINAL_ODB=str(need(results / "6_final.odb")), CDL_FILE=str(masters),
                       FINAL_CDL=str(cdl))
    log = folder / "cdl.log"
    run_logged(["openroad", "-no_init", "-no_splash", "-exit", str(CDL)], work, log, "the netlist writer",
               environment)
    if "[ERROR" in log.read_text(errors="replace"):
        raise FlowError(f"the netlist writer failed, see {log}")
    netlist = folder / f"{TOP}.cdl"
    netlist.write_text(need(cdl).read_text() + masters.read_text())

    deck = need(Path(variables["PLATFORM_DIR"][0]) / "lvs" / "run_lvs.py")
    log = folder / "lvs.log"
    command = [variables["PYTHON_EXE"][0], str(deck), f"--layout={need(results / '6_final.gds')}",
               f"--netlist={netlist}", f"--topcell={TOP}", f"--run_dir={folder}"]
    run_logged(command, work, log, "the LVS deck")
    mismatches = lvs_mismatches(folder / "6_final.lvsdb")
    if lvs_verdict(log) != (mismatches == 0):
        raise FlowError(f"the LVS log and its database disagree, see {log}")
    return mismatches


def simulate_gates(netlist, platform, work):
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / platform / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = [need(models / "sg13g2_udp.v"), need(models / "sg13g2_stdcell.v")]
    folder = work / "gate"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    found = {}
    for name, (sources, names) in GATE_BENCHES.items():
        binary = folder / name
        command = ["iverilog", "-g2012", "-o", str(binary), *map(str, cells), str(need(netlist)), *map(str, sources)]
        run_logged(command, work, folder / f"{name}.compile.log", f"Icarus on {name} and the routed netlist")
        log = folder / f"{name}.log"
        try:
            result = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True,
                                    timeout=TIME_OUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{name} on the routed netlist ran over {TIME_OUT // 60} minutes") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FlowError(f"{name} on the routed netlist failed with exit code {result.returncode}, see {log}")
        found[name] = bench_figures(result.stdout, names)
    return found


def run(work, cores):
    home = flow_home()
    for tool in ("make", "openroad", "yosys", "klayout", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    for area in FLOW_AREAS:
        shutil.rmtree(work / area, ignore_errors=True)
    log = work / "flow.log"
    log.write_text("")

    start = time.monotonic()
    run_logged(make_command(home, work, cores, "finish"), work, log, "the flow")
    flow_seconds = time.monotonic() - start

    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "KLAYOUT_DRC_FILE",
             "CDL_FILE", "PLATFORM", "PLATFORM_DIR", "PYTHON_EXE"]
    variables = flow_variables(home, work, cores, names)
    results, logs, reports = (Path(variables[name][0]) for name in names[:3])
    if Path(variables["KLAYOUT_DRC_FILE"][0]).stem != DECK:
        raise FlowError(f"the flow's DRC deck is {variables['KLAYOUT_DRC_FILE'][0]}, not {DECK}")
    need(results / "6_final.gds")
    slack, windows, limits, antenna = time_layout(results, variables, work, cores)

    # the maximal deck runs on one thread for about a minute, beside LVS and the gate-level runs
    drc_log = work / "drc.log"
    drc = start_logged(make_command(home, work, 1, "drc"), work, drc_log)
    try:
        mismatches = check_lvs(results, variables, work)
        gate = simulate_gates(results / "6_final.v", variables["PLATFORM"][0], work)
        wait_logged(drc, drc_log, "the flow's DRC")
    finally:
        stop(drc)

    route = int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"))
    deck, left_out = drc_findings(reports / "6_drc.lyrdb")
    report = logs / "6_report.json"
    cells = metric(report, "finish__design__instance__count__stdcell")
    area = metric(report, "finish__design__instance__area__stdcell")
    die = metric(report, "finish__design__die__area")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slack[corner, 'setup']:.3f} ns, "
              f"hold slack {slack[corner, 'hold']:.3f} ns")
    for name, words in WINDOWS.items():
        print(f"{words}: slack " + ", ".join(f"{windows[name, corner]:.3f} ns at {corner}" for corner in CORNERS))
    print(f"violations: routing {route}, antenna {antenna}, {DECK} deck {deck}, "
          + ", ".join(f"{name.replace('_', ' ')} {limits[name]}" for name in LIMITS))
    print(f"left out: {sum(left_out.values())} findings of the deck's chip rules")
    for rule, count in left_out.items():
        print(f"  {rule}: {count}, {CHIP_RULES[rule]}")
    print(f"LVS of the routed GDS against its netlist: {mismatches} unmatched pairs")
    for name, found in gate.items():
        print(f"{name} on the routed netlist: " + ", ".join(f"{key} {value}" for key, value in found.items()))
    print(f"cells: {cells}, cell area {area:.1f} um2, die area {die:.1f} um2")
    print(f"run time: flow {flow_seconds:.0f} s wall, all {time.monotonic() - start:.0f} s wall, "
          f"{children.ru_utime + children.ru_stime:.0f} s CPU")
    values = figures(slack, route + antenna + deck + sum(limits.values())) | check_figures(mismatches, gate)
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="work area for the flow's objects, logs, reports and results")
    parser.add_argument("--cores", type=int, default=2, help="threads for OpenROAD")
    options = parser.parse_args(argv)
    try:
        run(options.work.resolve(), options.cores)
    except (FlowError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
