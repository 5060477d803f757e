#!/usr/bin/env python3
"""Waveforms of one conversion at tt from the convert bench, with the extracted comparator pair."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from weytrip import convert, ngspice, raw  # noqa: E402

VIN = 0.29004
VDD = 1.2
START_S = 1.8e-6
CODE_AT_S = 11.65e-6
THRESHOLD_MV = 125.0
SIGNALS = ("v(clk)", "v(dhi)", "v(dlo)", "v(xdut.outp)", "v(xdut.outn)", "v(valid)")


class TimingError(ValueError):
    pass


def timing_deck(bench):
    """The convert deck with clk saved as well, and every saved vector written after its transient."""
    lines = bench.read_text().split("\n")
    saves = [index for index, line in enumerate(lines) if line.startswith(".save ")]
    transients = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    writes = [index for index, line in enumerate(lines) if line.startswith("write ")]
    if len(saves) != 1 or len(transients) != 1 or len(writes) != 1:
        raise TimingError(f"{bench} has {len(saves)} .save, {len(transients)} tran and {len(writes)} write lines, "
                          "not one of each")
    lines[saves[0]] += " v(clk)"
    lines[writes[0]] = "write conversion.raw"
    return "\n".join(lines)


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "conversion.raw").unlink(missing_ok=True)
    deck = folder / "timing.sp"
    deck.write_text(timing_deck(ngspice.ROOT / "benches" / "convert.sp"))
    ngspice.run(deck, folder, "tt", VDD, 27.0, ngspice.CONVERTER_CELLS, params={"vin": VIN})
    return folder / "conversion.raw"


def waveforms(path):
    plots = raw.read(path)
    if len(plots) != 1:
        raise TimingError(f"{path} holds {len(plots)} plots, not one transient")
    plot = plots[0]
    time = plot["time"]
    if time[-1] < CODE_AT_S:
        raise TimingError(f"{path} ends at {1e6 * time[-1]:.2f} us, before the code is out")
    table = {name: plot[name] for name in SIGNALS + ("v(code)",)}
    code = round(float(np.interp(CODE_AT_S, time, table["v(code)"])))
    return time, table, code


def draw(time, table, code, path):
    shown = time >= START_S
    microseconds = 1e6 * time[shown]
    residue = 1e3 * (table["v(xdut.outp)"] - table["v(xdut.outn)"])[shown]
    rows = [("clk", table["v(clk)"][shown]), ("dhi", table["v(dhi)"][shown]), ("dlo", table["v(dlo)"][shown]),
            ("residue (mV)", residue), ("valid", table["v(valid)"][shown])]
    figure, axes = plt.subplots(len(rows), 1, sharex=True, figsize=(8, 5.5), dpi=100,
                                gridspec_kw={"height_ratios": [1, 1, 1, 2.6, 1]})
    for axis, (name, values) in zip(axes, rows):
        axis.plot(microseconds, values, linewidth=0.8, color="tab:blue")
        axis.set_ylabel(name, rotation=0, ha="right", va="center", fontsize=9)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
        if name != "residue (mV)":
            axis.set_ylim(-0.2, VDD + 0.2)
            axis.set_yticks([0, VDD])
    axes[3].set_ylim(-560, 560)
    for level in (-THRESHOLD_MV, THRESHOLD_MV):
        axes[3].axhline(level, color="red", linestyle="--", linewidth=0.7)
    # conversion cycles from the third falling clk edge after the release, at 2.5 us
    for cycle in range(1, 11):
        axes[0].text(cycle + 1.5, VDD + 0.35, str(cycle), ha="center", fontsize=8)
    axes[0].text(1e6 * START_S, VDD + 0.35, "cycle", ha="left", fontsize=8)
    axes[0].set_title(f"convert bench at tt, 1.2 V, 27 C, vin = {VIN:+.5f} V, code {code} (ideal "
                      f"{convert.ideal_code(VIN)})\nschematic with the extracted comparator pair", fontsize=9, pad=14)
    axes[-1].set_xlabel("time (us)", fontsize=9)
    axes[-1].set_xlim(1e6 * START_S, 1e6 * time[-1])
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata={"Description": "made by scripts/plot_timing.py (make conversion-timing)"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ngspice.ROOT / "build" / "conversion_timing", help="run folder")
    parser.add_argument("--raw", type=Path, help="plot this raw file of an earlier run instead of running the bench")
    parser.add_argument("--plot", type=Path, default=ngspice.ROOT / "doc" / "img" / "conversion_timing.png")
    options = parser.parse_args(argv)
    try:
        path = options.raw or simulate(options.folder.resolve())
        time, table, code = waveforms(path)
    except (TimingError, raw.RawError, ngspice.SimulationError) as error:
        print(f"plot_timing: {error}", file=sys.stderr)
        return 1
    print(f"vin {VIN:+.5f} V, code {code}, ideal {convert.ideal_code(VIN)}")
    draw(time, table, code, options.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
