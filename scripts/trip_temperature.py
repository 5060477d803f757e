#!/usr/bin/env python3
"""Trip points of the extracted comparator pair against temperature at five process corners, at
1.2 V with dvcm = 0 and no mismatch, as a table and a plot."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from weytrip import ngspice, raw, trip  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TEMPERATURES = (-40.0, -10.0, 27.0, 55.0, 85.0)
VDD = 1.2
VREF = 0.5
LIMIT_MV = 60.0


def folder_of(base, process, temp):
    return base / f"{process}_{temp:+.0f}C"


def measure(folder):
    """Both trip points in mV from a run folder's trip.raw; inverted outputs fail as in make trip."""
    found = trip.trips(raw.read(folder / "trip.raw"))
    with open(folder / "report.txt", "w") as out:
        trip.report(found, VREF, out)
    return 1e3 * found["hi"].volts, 1e3 * found["lo"].volts


def run(base, process, temp):
    folder = folder_of(base, process, temp)
    (folder / "trip.raw").unlink(missing_ok=True)
    trip.simulate(process, VDD, temp, 0.0, None, folder)
    return measure(folder)


def sweep(base, simulate, jobs):
    """Trip points of every process and temperature, or the first failure of each point."""
    def one(point):
        process, temp = point
        try:
            return point, (run(base, process, temp) if simulate else measure(folder_of(base, process, temp)))
        except (trip.TripError, raw.RawError, ngspice.SimulationError) as error:
            return point, error

    points = [(process, temp) for process in PROCESSES for temp in TEMPERATURES]
    with ThreadPoolExecutor(jobs) as pool:
        return dict(pool.map(one, points))


def table(results, out):
    ideal = 1e3 * VREF / 4
    print(f"trip bench, extracted cmp_pair, {VDD:g} V, dvcm 0, no mismatch, ideal +/-{ideal:g} mV", file=out)
    print(f"{'process':<8}{'temp C':>7}{'hi mV':>9}{'lo mV':>9}{'hi error':>10}{'lo error':>10}", file=out)
    for (process, temp), (high, low) in results.items():
        print(f"{process:<8}{temp:>7.0f}{high:>+9.2f}{low:>+9.2f}{high - ideal:>+10.2f}{low + ideal:>+10.2f}", file=out)
    errors = [error for high, low in results.values() for error in (high - ideal, low + ideal)]
    print(f"worst error {max(errors, key=abs):+.2f} mV", file=out)


def plot(results, path):
    ideal = 1e3 * VREF / 4
    figure, axes = plt.subplots(1, 2, figsize=(8, 4.5), dpi=100)
    for axis, index, name, sign in ((axes[0], 0, "trip_hi", 1), (axes[1], 1, "trip_lo", -1)):
        for process in PROCESSES:
            axis.plot(TEMPERATURES, [results[process, temp][index] for temp in TEMPERATURES], marker="o",
                      markersize=3, label=process)
        axis.axhline(sign * ideal, color="0.3", linewidth=0.8, zorder=1, label="ideal")
        for limit in (ideal - LIMIT_MV, ideal + LIMIT_MV):
            axis.axhline(sign * limit, color="red", linestyle="--", linewidth=0.8,
                         label="limit" if limit == ideal + LIMIT_MV else None)
        axis.set_ylim(sorted((sign * (ideal - LIMIT_MV - 10), sign * (ideal + LIMIT_MV + 10))))
        axis.set_title(f"{name}, extracted, {VDD:g} V, no mismatch", fontsize=10)
        axis.set_xlabel("temperature (C)")
        axis.set_ylabel("trip point (mV)")
        axis.set_xticks(TEMPERATURES)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=8, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": "made by scripts/trip_temperature.py (make trip-temperature)"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--folder", type=Path, default=ngspice.ROOT / "build" / "trip_temperature", help="run folders")
    parser.add_argument("--plot", type=Path, default=ngspice.ROOT / "doc" / "img" / "trip_temperature.png")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, one ngspice thread each")
    parser.add_argument("--read", action="store_true", help="read the raw files already in the folder, run nothing")
    options = parser.parse_args(argv)

    results = sweep(options.folder.resolve(), not options.read, max(1, options.jobs))
    failed = {point: error for point, error in results.items() if isinstance(error, Exception)}
    for (process, temp), error in failed.items():
        print(f"trip_temperature: {process} at {temp:g} C: {error}", file=sys.stderr)
    if failed:
        print(f"trip_temperature: {len(failed)} of {len(results)} points not measured, no plot written", file=sys.stderr)
        return 1

    table(results, sys.stdout)
    plot(results, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
