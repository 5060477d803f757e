#!/usr/bin/env python3
"""Settling of the differential residue in the amplify phases of the residue bench, as a PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from weytrip import ngspice, raw, residue  # noqa: E402

OUT = ngspice.ROOT / "doc" / "img" / "residue_settling.png"
EDGE = 10e-9


def traces(path):
    """Time since p2 rose, residue and its last value in each amplify phase, up to 10 ns before p2e falls
    (where the sampling bank's top plate opens) or to the end of the run."""
    plots = raw.read(path)
    if len(plots) != 1:
        raise residue.ResidueError(f"{path} holds {len(plots)} plots, not the one transient of the residue bench")
    plot = plots[0]
    found = residue.points(plot)
    time, wave, phase2 = plot["time"], plot[residue.RESIDUE], plot[residue.PHASE2]
    level = 0.5 * (phase2.max() + phase2.min())
    ends = residue.crossings(time, plot[residue.PHASE2_EARLY], level, rising=False)
    shown = []
    for point in found:
        later = ends[ends > point.start]
        end = later[0] - EDGE if len(later) else time[-1]
        inside = (time >= point.start) & (time <= end)
        shown.append((point, time[inside] - point.start, wave[inside], np.interp(end, time, wave)))
    return found, shown


def draw(path, out, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    found, shown = traces(path)
    fit = residue.fit(found)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 4.5), dpi=100)
    for point, since, wave, final in shown:
        name = f"{1e3 * point.volts:+.0f} mV, d = {point.digit:+d}"
        left.plot(1e9 * since, 1e3 * wave, linewidth=1, label=name)
        error = np.abs(wave - final)
        right.semilogy(1e9 * since, 1e3 * np.maximum(error, 1e-8), linewidth=1)
    for axes in (left, right):
        axes.axvline(1e9 * residue.READ_DELAY, color="black", linestyle="--", linewidth=0.8)
        axes.set_xlabel("time since p2 rose (ns)")
        axes.grid(True, linewidth=0.3)
    left.set_ylabel("outp - outn (mV)")
    left.set_title("residue of each amplify phase", fontsize=10)
    left.legend(fontsize=7, title="input, digit", title_fontsize=7)
    right.set_ylabel("distance from the last value (mV)")
    right.set_title("settling, read at 400 ns", fontsize=10)
    right.set_ylim(1e-5, 1e3)
    figure.suptitle(f"{label}: G = {fit.gain:.5f}, D = {fit.dac_step:.5f}, Vos = {1e3 * fit.offset:+.3f} mV",
                    fontsize=10)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, metadata={"Software": "scripts/plot_settling.py",
                                  "Description": "residue bench, drawn by make plot-settling"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/plot_settling.py", description=__doc__)
    parser.add_argument("--raw", type=Path, help="read this raw file instead of running the bench at tt")
    parser.add_argument("--out", type=Path, default=OUT, help="PNG to write")
    parser.add_argument("--label", default="residue bench at tt, schematic blocks, extracted cmp_pair",
                        help="title of the plot")
    options = parser.parse_args(argv)
    try:
        path = options.raw
        if path is None:
            vdd, temp = ngspice.corner("tt")
            folder = ngspice.ROOT / "build" / "residue" / "plot_tt"
            (folder / "residue.raw").unlink(missing_ok=True)
            path = residue.simulate("tt", vdd, temp, None, folder)
        draw(path, options.out, options.label)
    except (residue.ResidueError, raw.RawError, ngspice.SimulationError) as error:
        print(f"plot_settling: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
