"""Stage gain, DAC step and offset of the mdac from the residue bench.

Each amplify phase of the bench gives one point: the differential stage input v, the digit d and
the differential residue r read 400 ns into the phase. The input is the output that the previous
phase 2 left when p2e fell, which is what the sampling bank took. For the first amplify phase after
a hold it is the differential input that bank A took when p1e fell before the hold: the output in
the hold carries the OTA offset, which the held charge does not. The fit is r = G v - d D VREF + Vos
over the points whose input lies in its digit's range, where the ideal residue stays within the
OTA's swing.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice, raw

VREF = 0.5
READ_DELAY = 400e-9
RANGES = {1: (0.0, 0.5), 0: (-0.25, 0.25), -1: (-0.5, 0.0)}
MIN_POINTS = 4
RESIDUE = "residue"
INPUT = "input"
PHASE1_EARLY = "v(xdut.p1e)"
PHASE2 = "v(xdut.p2)"
PHASE2_EARLY = "v(xdut.p2e)"
HOLD, DP, DN = "v(hold)", "v(dp)", "v(dn)"


class ResidueError(ValueError):
    pass


@dataclass
class Point:
    start: float
    volts: float
    digit: int
    residue: float

    @property
    def in_range(self):
        low, high = RANGES[self.digit]
        return low <= self.volts <= high


@dataclass
class Fit:
    gain: float
    dac_step: float
    offset: float
    used: list
    errors: np.ndarray


def crossings(time, wave, level, rising):
    """Times at which a wave crosses a level, interpolated between samples."""
    before, after = wave[:-1], wave[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before >= level) & (after < level))
    step = (level - before[index]) / (after[index] - before[index])
    return time[index] + step * (time[index + 1] - time[index])


def points(plot, ends_in_phase=False):
    """(start, v, d, r) of every amplify phase in a residue bench plot. A run that may end inside its last
    phase 2 (the convert bench stops once the code is out) leaves out the phases cut off before their read
    instant."""
    time, residue = plot["time"], plot[RESIDUE]
    phase2 = plot[PHASE2]
    swing = phase2.max() - phase2.min()
    if swing < 0.5:
        raise ResidueError(f"p2 swings {swing:.3f} V, so the raw file holds no clocked phases")
    level = 0.5 * (phase2.max() + phase2.min())
    starts = crossings(time, phase2, level, rising=True)
    ends = crossings(time, plot[PHASE2_EARLY], level, rising=False)
    samples = crossings(time, plot[PHASE1_EARLY], level, rising=False)
    found, previous, held_before = [], None, False
    for start in starts:
        instant = start + READ_DELAY
        if instant > time[-1] and ends_in_phase:
            break
        if instant > time[-1]:
            raise ResidueError(f"the run ends {1e9 * (time[-1] - start):.0f} ns into the phase 2 at {1e6 * start:.3f} us, "
                               "before its read instant")
        later = ends[ends > start]
        if len(later) and later[0] < instant:
            raise ResidueError(f"the phase 2 at {1e6 * start:.3f} us ends before its read instant")
        held = np.interp(instant, time, plot[HOLD]) > level
        if not held:
            if previous is None:
                raise ResidueError(f"the amplify phase at {1e6 * start:.3f} us has no phase 2 before it to give its input")
            if held_before:
                sampled = samples[samples < previous]
                if not len(sampled):
                    raise ResidueError(f"the hold at {1e6 * previous:.3f} us has no sample instant before it")
                volts = np.interp(sampled[-1], time, plot[INPUT])
            else:
                ended = ends[(ends > previous) & (ends < start)]
                if not len(ended):
                    raise ResidueError(f"the phase 2 at {1e6 * previous:.3f} us has no p2e edge that ends it")
                volts = np.interp(ended[-1], time, residue)
            plus, minus = (np.interp(instant, time, plot[name]) > level for name in (DP, DN))
            if plus and minus:
                raise ResidueError(f"dp and dn are both asserted in the amplify phase at {1e6 * start:.3f} us")
            found.append(Point(start, float(volts), int(plus) - int(minus), float(np.interp(instant, time, residue))))
        previous, held_before = start, held
    return found


def fit(found):
    """Least-squares G, D and Vos over the points whose input lies in its digit's range."""
    used = [point for point in found if point.in_range]
    if len(used) < MIN_POINTS:
        raise ResidueError(f"{len(used)} of {len(found)} points lie in their digit's input range, "
                           f"and the fit needs {MIN_POINTS}")
    digits = sorted({point.digit for point in used})
    if len(digits) < 2:
        raise ResidueError(f"the points in range all have digit {digits[0]:+d}, so D and Vos cannot be told apart")
    volts = np.array([point.volts for point in used])
    digit = np.array([point.digit for point in used], dtype=float)
    residue = np.array([point.residue for point in used])
    design = np.column_stack([volts, -digit * VREF, np.ones_like(volts)])
    if np.linalg.matrix_rank(design) < 3:
        raise ResidueError("the inputs in range do not spread enough to separate G, D and Vos")
    (gain, dac_step, offset), *_ = np.linalg.lstsq(design, residue, rcond=None)
    return Fit(gain, dac_step, offset, used, residue - design @ np.array([gain, dac_step, offset]))


def report(found, result, out=None):
    out = out or sys.stdout
    print(f"{'start us':>9}{'input mV':>11}{'digit':>7}{'residue mV':>12}{'fit error mV':>14}", file=out)
    errors = {id(point): error for point, error in zip(result.used, result.errors)}
    for point in found:
        error = f"{1e3 * errors[id(point)]:+14.4f}" if id(point) in errors else f"{'out of range':>14}"
        print(f"{1e6 * point.start:>9.3f}{1e3 * point.volts:>+11.3f}{point.digit:>+7d}{1e3 * point.residue:>+12.3f}{error}",
              file=out)
    print(f"gain = {result.gain:.6f}", file=out)
    print(f"dac_step = {result.dac_step:.6f}", file=out)
    print(f"offset_mv = {1e3 * result.offset:.4f}", file=out)
    print(f"points = {len(result.used)}", file=out)
    print(f"fit_error_mv = {1e3 * np.abs(result.errors).max():.4f}", file=out)


def read(path, ends_in_phase=False):
    plots = raw.read(path)
    if len(plots) != 1:
        raise ResidueError(f"{path} holds {len(plots)} plots, not the one transient of the residue bench")
    return points(plots[0], ends_in_phase)


def simulate(process, vdd, temp, seed, folder):
    ngspice.run(ngspice.ROOT / "benches" / "residue.sp", folder, process, vdd, temp, ngspice.CONVERTER_CELLS, seed=seed)
    return Path(folder) / "residue.raw"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weytrip.residue", description=__doc__.split("\n")[0])
    parser.add_argument("--raw", type=Path, help="read this raw file instead of running the bench")
    ngspice.corner_options(parser)
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed")
    parser.add_argument("--folder", type=Path, help="run folder (default: under build/residue)")
    options = parser.parse_args(argv)
    try:
        path = options.raw
        if path is None:
            vdd, temp = ngspice.corner(options.corner, options.vdd, options.temp)
            name = f"{options.corner}_{vdd:g}V_{temp:g}C" + (f"_seed{options.seed}" if options.seed else "")
            folder = options.folder or ngspice.ROOT / "build" / "residue" / name
            (folder / "residue.raw").unlink(missing_ok=True)
            print(f"residue bench at {options.corner}, {vdd:g} V, {temp:g} C"
                  + (f", seed {options.seed}" if options.seed else "") + f", in {folder}")
            path = simulate(options.corner, vdd, temp, options.seed, folder)
        found = read(path)
        report(found, fit(found))
    except (ResidueError, raw.RawError, ngspice.SimulationError) as error:
        print(f"residue: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
