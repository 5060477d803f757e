#!/usr/bin/env python3
"""The sequencer through the kit's OpenROAD flow, and the slack and violations of its routed layout."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "sequencer.sdc"
FLOW_AREAS = ("objects", "logs", "reports", "results")
CORNERS = ("slow", "fast")
LIMITS = ("max_slew", "max_capacitance", "max_fanout")
WINDOWS = {"selects": "selects valid 2 ns after clk falls",
           "comparators": "dhi and dlo held 1 ns after clk falls"}
TIME_OUT = 15 * 60

# rules on the density of a whole chip, which a macro meets only once the chip is filled
CHIP_DENSITY = re.compile(r"\bdensity\b|coverage ratio", re.I)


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


def run_logged(command, work, log, what):
    with open(log, "a") as stream:
        try:
            result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT, timeout=TIME_OUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{what} ran over {TIME_OUT // 60} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{what} failed with exit code {result.returncode}, see {log}")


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
    """Findings of the flow's KLayout deck, split into block rules and chip density rules."""
    try:
        database = ElementTree.parse(need(report)).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"{report} is not a report database: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise FlowError(f"{report} has no categories or no items")
    density = {category.findtext("name") for category in categories
               if CHIP_DENSITY.search(category.findtext("description") or "")}
    kept, left_out = 0, 0
    for item in items:
        # an item names its category in quotes
        if (item.findtext("category") or "").strip("'") in density:
            left_out += 1
        else:
            kept += 1
    return kept, left_out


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


def run(work, cores):
    home = flow_home()
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    for area in FLOW_AREAS:
        shutil.rmtree(work / area, ignore_errors=True)
    log = work / "flow.log"
    log.write_text("")

    start = time.monotonic()
    run_logged(make_command(home, work, cores, "finish"), work, log, "the flow")
    run_logged(make_command(home, work, cores, "drc"), work, log, "the flow's DRC")
    flow_seconds = time.monotonic() - start

    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(home, work, cores, names)
    results, logs, reports = (Path(variables[name][0]) for name in names[:3])

    environment = dict(os.environ, FINAL_ODB=str(need(results / "6_final.odb")),
                       FINAL_SPEF=str(need(results / "6_final.spef")), FINAL_SDC=str(SDC),
                       SLOW_LIB_FILES=" ".join(variables["SLOW_LIB_FILES"]),
                       FAST_LIB_FILES=" ".join(variables["FAST_LIB_FILES"]))
    need(results / "6_final.gds")
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(cores), str(TIMING)]
    try:
        timing = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                                timeout=TIME_OUT)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the timing run ran over {TIME_OUT // 60} minutes") from None
    (work / "timing.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0 or re.search(r"^\s*Error\b|\[ERROR", timing.stdout, re.M):
        raise FlowError(f"the timing run failed, see {work / 'timing.log'}")
    slack, windows, limits, antenna = read_timing(timing.stdout)

    route = int(metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"))
    deck, density = drc_findings(reports / "6_drc.lyrdb")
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
    print(f"violations: routing {route}, antenna {antenna}, DRC deck {deck}, "
          + ", ".join(f"{name.replace('_', ' ')} {limits[name]}" for name in LIMITS))
    print(f"left out: {density} findings of the deck's chip density rules")
    print(f"cells: {cells}, cell area {area:.1f} um2, die area {die:.1f} um2")
    print(f"run time: flow {flow_seconds:.0f} s wall, all {time.monotonic() - start:.0f} s wall, "
          f"{children.ru_utime + children.ru_stime:.0f} s CPU")
    for name, value in figures(slack, route + antenna + deck + sum(limits.values())).items():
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
