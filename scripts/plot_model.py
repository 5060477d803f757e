"""The model's spectrum at its worst corner, and its DNL and INL there, for the datasheet."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weytrip import model, spectrum  # noqa: E402

IMAGES = Path(__file__).resolve().parent.parent / "doc" / "img"
RAMP_SAMPLES = 65536


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path("build/model_plots"))
    parser.add_argument("--corner", action="append", choices=sorted(model.ngspice.CORNERS))
    options = parser.parse_args(argv)
    corners = options.corner or ["tt", "ss", "ff"]
    with ThreadPoolExecutor(len(corners)) as pool:
        runs = pool.map(lambda process: model.corner_run(process, options.folder), corners)
        results = dict(zip(corners, runs))
    worst = min(results, key=lambda process: results[process][3])
    blocks, values, rows, sndr = results[worst]
    for process, result in results.items():
        print(f"{process}: SNDR {result[3]:.2f} dB")

    levels = spectrum.spectrum_db(rows[:, 1])
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    axes.plot(range(len(levels)), levels, linewidth=0.7)
    axes.set_xlim(0, len(levels) - 1)
    axes.set_ylim(-130, 5)
    axes.set_xlabel(f"frequency bin ({model.SAMPLES} conversions, signal in bin {model.CYCLES})")
    axes.set_ylabel("power relative to the signal (dB)")
    axes.set_title(f"model at {worst}, -1 dBFS sine: SNDR {sndr:.1f} dB (noise estimated from .noise)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(IMAGES / "model_spectrum.png")
    plt.close(figure)

    ramp = model.simulate(values, options.folder / worst / "ramp", samples=RAMP_SAMPLES, ramp=0.505)
    codes, dnl, inl = spectrum.linearity(ramp[:, 1])
    print(f"{worst}: DNL {dnl.min():+.2f} to {dnl.max():+.2f} LSB, INL {inl.min():+.2f} to {inl.max():+.2f} LSB, "
          f"from a ramp of {RAMP_SAMPLES} conversions")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 4.5), dpi=100, sharex=True)
    upper.plot(codes, dnl, linewidth=0.7)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, linewidth=0.7)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"model at {worst}, ramp of {RAMP_SAMPLES} conversions with the estimated noise")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
        axes.set_xlim(0, 511)
    figure.tight_layout()
    figure.savefig(IMAGES / "model_linearity.png")
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
