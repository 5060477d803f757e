"""Trip points of the comparator pair from the clocked bisection bench.

Each plot of the bench's raw file is one clocked decision. The differential input is read where lat
rises through half its swing, and each comparator's decision at the plot's last point. A trip point
is the boundary between the inputs decided low and those decided high.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, raw

SETTLE_S = 20e-9
CELLS = (ngspice.CMP_PAIR_EXTRACTED, "bias")


class TripError(ValueError):
    pass


@dataclass
class Trip:
    volts: float
    polarity: int
    below: float
    above: float


def decisions(plots):
    """(differential input, dhi, dlo) of every clocked decision."""
    if not plots:
        raise TripError("the raw file holds no plot")
    rows = []
    for number, plot in enumerate(plots, 1):
        time, lat = plot["time"], plot["v(lat)"]
        level = 0.5 * (lat.min() + lat.max())
        rising = np.flatnonzero((lat[:-1] < level) & (lat[1:] >= level))
        if lat.max() - lat.min() < 0.5 or not len(rising):
            raise TripError(f"plot {number}: lat never rises")
        index = rising[0]
        edge = time[index] + (level - lat[index]) * (time[index + 1] - time[index]) / (lat[index + 1] - lat[index])
        if time[-1] - edge < SETTLE_S:
            raise TripError(f"plot {number} ends {1e9 * (time[-1] - edge):.1f} ns after lat rises, short of the decision")
        difference = plot["v(inp)"] - plot["v(inn)"]
        rows.append((np.interp(edge, time, difference), plot["v(dhi)"][-1] > level, plot["v(dlo)"][-1] > level))
    return np.array(rows, dtype=float)


def threshold(inputs, decided):
    """The input at which the decision changes, with +1 where it goes high above it."""
    order = np.argsort(inputs)
    inputs, decided = np.asarray(inputs)[order], np.asarray(decided, dtype=bool)[order]
    changes = np.flatnonzero(decided[1:] != decided[:-1])
    if not len(changes):
        raise TripError(f"every decision is {int(decided[0])} from {1e3 * inputs[0]:+.1f} to {1e3 * inputs[-1]:+.1f} mV, so no trip point lies in the bracket")
    if len(changes) > 1:
        raise TripError(f"the decisions change {len(changes)} times along the input, so the trip point is not one level")
    below, above = inputs[changes[0]], inputs[changes[0] + 1]
    return Trip(0.5 * (below + above), 1 if decided[-1] else -1, below, above)


def trips(plots):
    rows = decisions(plots)
    return {"hi": threshold(rows[:, 0], rows[:, 1]), "lo": threshold(rows[:, 0], rows[:, 2])}


def errors(found, vref=0.5):
    """Error of each trip point from +/-VREF/4 in mV, and the larger of the two by magnitude."""
    ideal = {"hi": vref / 4, "lo": -vref / 4}
    table = {name: 1e3 * (found[name].volts - ideal[name]) for name in ("hi", "lo")}
    table["worst"] = max(table.values(), key=abs)
    return table


def report(found, vref, out=None):
    out = out or sys.stdout
    ideal = {"hi": vref / 4, "lo": -vref / 4}
    table = errors(found, vref)
    print(f"{'comparator':<11}{'trip mV':>10}{'ideal mV':>10}{'error mV':>10}{'bracket mV':>12}", file=out)
    for name in ("hi", "lo"):
        trip = found[name]
        print(f"{name:<11}{1e3 * trip.volts:>+10.2f}{1e3 * ideal[name]:>+10.2f}{table[name]:>+10.2f}"
              f"{1e3 * (trip.above - trip.below):>12.2f}", file=out)
    for name in ("hi", "lo"):
        print(f"{name}_trip_mv = {1e3 * found[name].volts:.4f}", file=out)
        print(f"{name}_error_mv = {table[name]:.4f}", file=out)
    print(f"worst_error_mv = {table['worst']:.4f}", file=out)
    inverted = [name for name in ("hi", "lo") if found[name].polarity < 0]
    if inverted:
        raise TripError(f"the {' and '.join(inverted)} output falls as the input rises, so its outputs are inverted or swapped")


def simulate(process, vdd, temp, dvcm, seed, folder):
    deck = ngspice.ROOT / "benches" / "trip.sp"
    ngspice.run(deck, folder, process, vdd, temp, CELLS, seed=seed, params={"dvcm": dvcm})
    return folder / "trip.raw"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weytrip.trip", description=__doc__.split("\n")[0])
    parser.add_argument("--raw", type=Path, help="read this raw file instead of running the bench")
    ngspice.corner_options(parser)
    parser.add_argument("--dvcm", type=float, default=0.0, help="input common-mode shift in V")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed")
    parser.add_argument("--vref", type=float, default=0.5, help="differential reference in V")
    parser.add_argument("--folder", type=Path, help="run folder (default: under build/trip)")
    options = parser.parse_args(argv)
    try:
        path = options.raw
        if path is None:
            vdd, temp = ngspice.corner(options.corner, options.vdd, options.temp)
            name = f"{options.corner}_{vdd:g}V_{temp:g}C_{options.dvcm:+g}" + (f"_seed{options.seed}" if options.seed else "")
            folder = options.folder or ngspice.ROOT / "build" / "trip" / name
            (folder / "trip.raw").unlink(missing_ok=True)
            print(f"trip bench at {options.corner}, {vdd:g} V, {temp:g} C, dvcm {options.dvcm:+g} V, in {folder}")
            path = simulate(options.corner, vdd, temp, options.dvcm, options.seed, folder)
        report(trips(raw.read(path)), options.vref)
    except (TripError, raw.RawError, ngspice.SimulationError) as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
