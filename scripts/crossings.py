"""Tables of the crossing, tolerance and mismatch runs, read from the run folders that signoff sim leaves."""

import argparse
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from weytrip.convert import INPUTS, ideal_code  # noqa: E402

CONFIG = Path(__file__).resolve().parent.parent / "mk" / "crossings.toml"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ABORTED = re.compile(r"Timestep too small|simulation\(s\) aborted")
DVCM = (-0.1, 0.0, 0.1)
CLOCK = "clkgen.margin_ns"

# figure, heading, limit as (least, greatest), the row's conditions
BLOCK_FIGURES = (
    ("decision.delay_ns", "decision ns", (None, 3), [("cload", "20f")]),
    ("gain.min_gain_db", "gain dB", (60, None), []),
    ("settle.error_mv", "settle mV", (None, 1), []),
    ("stability.diff_pm_deg", "diff pm", (60, None), []),
    ("stability.cm_pm_deg", "cm pm", (45, None), []),
    ("startup.settle_us", "startup us", (None, 10), []),
    (CLOCK, "clock ns", (0, None), []),
)
TRIP_LIMIT = (-60, 60)
CODE_LIMIT = (None, 2)


class Missing(Exception):
    pass


def folder(out, bench, corner, changes=(), seed=None):
    words = [corner, *(f"{name}={value if isinstance(value, str) else float(value)}" for name, value in changes),
             *[f"sample {seed}"] * bool(seed)]
    return Path(out) / "spec" / bench / re.sub(r"[^\w.+-]", "_", " ".join(words))


def figures(run):
    """Every 'name = number' of a run's ngspice log and post script, the last value of each name."""
    found = {}
    logs = [run / "run.log", run / "post.log"]
    if not logs[0].exists():
        raise Missing(f"no run in {run}")
    texts = [log.read_text(errors="replace") for log in filter(Path.exists, logs)]
    # an aborted transient still runs the deck's control block, which then prints figures of the
    # part before the stop
    if ABORTED.search(texts[0]):
        raise Missing(f"{run}: {stopped(run)}")
    for text in texts:
        for line in text.split("\n"):
            match = VALUE.match(line)
            if match:
                try:
                    found[match[1].lower()] = float(match[2])
                except ValueError:
                    found[match[1].lower()] = math.nan
    return found


def figure(run, name):
    value = figures(run).get(name.split(".")[-1].lower(), math.nan)
    if not math.isfinite(value):
        raise Missing(f"{name} was not printed in {run}")
    return value


def seconds(run):
    """Wall time of the ngspice run, from the creation to the last write of its log."""
    born, written = map(float, subprocess.run(["stat", "-c", "%.3W %.3Y", run / "run.log"], capture_output=True,
                                              text=True, check=True).stdout.split())
    if born <= 0:
        raise Missing(f"the file system keeps no creation time for {run}/run.log")
    return written - born


def misses(value, limit):
    least, greatest = limit
    return least is not None and value < least or greatest is not None and value > greatest


def mark(value, limit, digits=4):
    return f"{value:.{digits}g}" + " *" * misses(value, limit)


def table(rows):
    widths = [max(len(str(row[column])) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))


def crossings():
    return tomllib.loads(CONFIG.read_text()).get("corner", [])


def conditions(corner):
    passives = corner.get("res", "typ")
    return f"{corner['process']} {passives} {corner['vdd']:g} V {corner['temp']:g} C"


def stopped(run):
    """Why a run gave no figures, from its log."""
    log = run / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    if match := re.search(r"Timestep too small; time = ([-+.\deE]+)", text):
        return f"timestep too small at {float(match[1]) * 1e6:.5g} us"
    if match := re.search(r"(?im)^.*\b(error|aborted)\b.*$", text):
        return match[0].strip()[:120]
    return "no run" if not text else "no figures"


def convert_point(out, bench, corner, volts, seed=None):
    """(input, code, ideal code, code error, power, seconds) of one input."""
    run = folder(out, bench, corner, [("vin", volts)], seed)
    try:
        code = round(figure(run, "code_read"))
        power = figure(run, "power_uw")
        printed = round(figure(run, "code_error_lsb"))
    except Missing:
        raise Missing(f"{run}: {stopped(run)}") from None
    error = abs(code - ideal_code(volts))
    if error != printed:
        raise Missing(f"the code error printed in {run} does not follow from its code")
    return volts, code, ideal_code(volts), error, power, seconds(run)


def convert_points(out, bench, corner, seed=None):
    return [convert_point(out, bench, corner, volts, seed) for volts in INPUTS]


def reltol(arguments):
    root = Path(arguments.runs)
    rows = [("corner", "vin V", "ideal", "code 1e-4", "error", "code 1e-3", "error", "power 1e-4 uW", "power 1e-3 uW",
             "time 1e-4 s", "time 1e-3 s")]
    same, failures, times = 0, [], {}
    for corner in arguments.corners:
        for volts in INPUTS:
            run = folder(root / "1e-4" / corner, "convert", corner, [("vin", volts)])
            deck = (run / "run.sp").read_text() if (run / "run.sp").exists() else ""
            if not re.search(r"(?m)^\.option .*reltol=1e-4", deck) or "reltol=1e-3" in deck:
                failures.append(f"{run}/run.sp does not run at reltol = 1e-4")
            run = folder(root / "1e-3" / corner, "convert_loose", corner, [("vin", volts)])
            log = (run / "run.log").read_text(errors="replace") if (run / "run.log").exists() else ""
            if not re.search(r"(?m)^reltol\s+\(current\)\s*=\s*0\.001\s*$", log):
                failures.append(f"{run}/run.log does not list reltol = 0.001 as the option in force")
            pair = []
            for tolerance, bench in (("1e-4", "convert"), ("1e-3", "convert_loose")):
                try:
                    pair.append(convert_point(root / tolerance / corner, bench, corner, volts))
                    times.setdefault((corner, tolerance), []).append(pair[-1][5])
                except Missing as error:
                    pair.append(None)
                    failures.append(f"{tolerance}: {error}")
            cells = []
            for point, tolerance, bench in zip(pair, ("1e-4", "1e-3"), ("convert", "convert_loose")):
                if point is None:
                    run = folder(root / tolerance / corner, bench, corner, [("vin", volts)])
                    spent = f"{seconds(run):.0f}" if (run / "run.log").exists() else ""
                    cells.append(("stopped", "", "", spent))
                else:
                    cells.append((point[1], point[3], f"{point[4]:.2f}", f"{point[5]:.0f}"))
            rows.append((corner, f"{volts:+.5f}", ideal_code(volts), cells[0][0], cells[0][1], cells[1][0], cells[1][1],
                         cells[0][2], cells[1][2], cells[0][3], cells[1][3]))
            same += None not in pair and pair[0][1] == pair[1][1]
    table(rows)
    print()
    for (corner, tolerance), spent in times.items():
        print(f"{corner} at {tolerance}: {len(spent)} runs, {statistics.fmean(spent):.0f} s mean, {max(spent):.0f} s most")
    total = len(arguments.corners) * len(INPUTS)
    print(f"same code at both tolerances: {same} of {total}")
    for failure in failures:
        print(f"failed: {failure}")
    return 0 if same == total and not failures else 1


def crossing_table(arguments):
    root = Path(arguments.runs)
    names = [corner["name"] for corner in crossings()]
    convert_bench = arguments.convert_bench
    heading = ["crossing", "conditions", "trip hi mV", "trip lo mV", *(entry[1] for entry in BLOCK_FIGURES),
               "code error LSB", "power uW"]
    rows, failures, times, converted = [heading], [], {}, {}
    for corner in crossings():
        name = corner["name"]
        row = [name, conditions(corner)]
        for side in ("hi", "lo"):
            try:
                errors = []
                for dvcm in DVCM:
                    run = folder(root / "trip", "trip", name, [("dvcm", dvcm)])
                    errors.append(figure(run, f"trip.{side}_error_mv"))
                    times.setdefault("trip", {})[run] = seconds(run)
                worst = max(errors, key=abs)
                row.append(mark(worst, TRIP_LIMIT, 3))
            except Missing as error:
                row.append("failed")
                failures.append(str(error))
        for name_of_figure, _, limit, changes in BLOCK_FIGURES:
            bench = name_of_figure.split(".")[0]
            run = folder(root / "blocks", bench, name, changes)
            try:
                row.append(mark(figure(run, name_of_figure), limit))
                times.setdefault(bench, {})[run] = seconds(run)
            except Missing as error:
                row.append("failed")
                failures.append(str(error))
        if name in arguments.convert_at:
            try:
                points = converted[name] = convert_points(root / "convert", convert_bench, name)
                row += [mark(max(point[3] for point in points), CODE_LIMIT), f"{max(point[4] for point in points):.1f}"]
                times.setdefault("convert", {}).update((f"{name} {point[0]}", point[5]) for point in points)
            except Missing as error:
                row += ["failed", ""]
                failures.append(str(error))
        else:
            row += ["", ""]
        rows.append(row)
    table(rows)
    print("\n* misses the specification's limit of its row")
    print("trip: worst of dvcm = -0.1, 0 and +0.1 V, without mismatch; code error and power: worst of the 8 inputs")
    print()
    table([("bench", "runs", "mean s", "most s", "total s")] +
          [(bench, len(spent), f"{statistics.fmean(spent.values()):.0f}", f"{max(spent.values()):.0f}", f"{sum(spent.values()):.0f}")
           for bench, spent in times.items()])
    if converted:
        print()
        table([("crossing", "vin V", "code", "ideal", "error", "power uW")] +
              [(name, f"{point[0]:+.5f}", point[1], point[2], point[3], f"{point[4]:.1f}")
               for name in arguments.convert_at if name in converted for point in converted[name]])
    unknown = [name for name in arguments.convert_at if name not in names]
    failures += [f"{name} is no corner of {CONFIG.name}" for name in unknown]
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


def clock_mismatch(arguments):
    root = Path(arguments.runs)
    margins = {corner: [figure(folder(root, "clkgen", corner, seed=seed), CLOCK) for seed in range(1, arguments.samples + 1)]
               for corner in arguments.corners}
    table([("seed", *(f"{corner} ns" for corner in arguments.corners))] +
          [(seed + 1, *(f"{margins[corner][seed]:.4g}" for corner in arguments.corners)) for seed in range(arguments.samples)])
    print()
    for corner, found in margins.items():
        mean, sigma = statistics.fmean(found), statistics.stdev(found)
        nominal = figure(folder(root, "clkgen", corner), CLOCK)
        print(f"{corner}, {len(found)} seeds: mean {mean:.4g} ns, sigma {sigma:.3g} ns, least {min(found):.4g} ns, "
              f"mean - 3 sigma {mean - 3 * sigma:.4g} ns; without mismatch {nominal:.4g} ns")
    return 0


def convert_mismatch(arguments):
    root = Path(arguments.runs)
    rows = [("corner", "vin V", "ideal", *(f"seed {seed}" for seed in range(1, arguments.samples + 1)), "worst error",
             "power uW")]
    summary = []
    for corner in arguments.corners:
        results = [convert_points(root, arguments.bench, corner, seed) for seed in range(1, arguments.samples + 1)]
        for index, volts in enumerate(INPUTS):
            points = [result[index] for result in results]
            rows.append((corner, f"{volts:+.5f}", ideal_code(volts), *(f"{point[1]} ({point[1] - point[2]:+d})" for point in points),
                         max(point[3] for point in points), f"{min(point[4] for point in points):.1f}..{max(point[4] for point in points):.1f}"))
        errors = [point[3] for result in results for point in result]
        powers = [point[4] for result in results for point in result]
        spent = [point[5] for result in results for point in result]
        summary.append(f"{corner}: worst code error {max(errors)} LSB, {sum(error > 1 for error in errors)} of {len(errors)} runs "
                       f"above 1 LSB, power {min(powers):.1f} to {max(powers):.1f} uW, {statistics.fmean(spent):.0f} s per run")
        for seed, result in enumerate(results, 1):
            shift = [point[1] - point[2] for point in result]
            summary.append(f"{corner} seed {seed}: code error {min(shift):+d} to {max(shift):+d} LSB, "
                           f"power {statistics.fmean(point[4] for point in result):.2f} uW")
    table(rows)
    print("\ncode (error against the ideal code, LSB) for each seed")
    for line in summary:
        print(line)
    return 0


def residue_mismatch(arguments):
    if arguments.samples < 2:
        raise Missing("a spread needs two seeds or more")
    root = Path(arguments.runs)
    names = ("gain", "dac_step", "offset_mv", "points", "fit_error_mv")
    rows = [("corner", "seed", "G", "D", "Vos mV", "points", "fit error mV")]
    spread = []
    for corner in arguments.corners:
        found = [[figure(folder(root, "residue", corner, seed=seed), f"residue.{name}") for name in names]
                 for seed in range(1, arguments.samples + 1)]
        rows += [(corner, seed, f"{gain:.5f}", f"{step:.5f}", f"{offset:+.3f}", f"{points:.0f}", f"{error:.3f}")
                 for seed, (gain, step, offset, points, error) in enumerate(found, 1)]
        gains, steps, offsets = ([row[index] for row in found] for index in range(3))
        spread.append((corner, len(found), f"{statistics.fmean(gains):.5f}", f"{statistics.fmean(steps):.5f}",
                       f"{statistics.fmean(offsets):+.3f}", f"{statistics.stdev(gains):.5f}",
                       f"{statistics.stdev(steps):.5f}", f"{statistics.stdev(offsets):.3f}"))
    table(rows)
    print()
    table([("corner", "seeds", "mean G", "mean D", "mean Vos mV", "sigma G", "sigma D", "sigma Vos mV")] + spread)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/crossings.py", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("reltol", help="convert codes at reltol 1e-4 and 1e-3")
    one.add_argument("runs")
    one.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    one.set_defaults(action=reltol)
    one = commands.add_parser("crossings", help="every block bench at the crossings")
    one.add_argument("runs")
    one.add_argument("--convert-at", type=lambda words: words.split(","), default=[])
    one.add_argument("--convert-bench", default="convert")
    one.set_defaults(action=crossing_table)
    one = commands.add_parser("clock", help="clock order margin over mismatch seeds")
    one.add_argument("runs")
    one.add_argument("--corners", nargs="+", default=["fast"])
    one.add_argument("--samples", type=int, required=True)
    one.set_defaults(action=clock_mismatch)
    one = commands.add_parser("convert", help="convert codes over mismatch seeds")
    one.add_argument("runs")
    one.add_argument("--corners", nargs="+", default=["tt", "slow"])
    one.add_argument("--samples", type=int, required=True)
    one.add_argument("--bench", default="convert")
    one.set_defaults(action=convert_mismatch)
    one = commands.add_parser("residue", help="stage gain, DAC step and offset over mismatch seeds")
    one.add_argument("runs")
    one.add_argument("--corners", nargs="+", default=["tt", "slow"])
    one.add_argument("--samples", type=int, required=True)
    one.set_defaults(action=residue_mismatch)
    arguments = parser.parse_args(argv)
    try:
        return arguments.action(arguments)
    except (Missing, subprocess.CalledProcessError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
