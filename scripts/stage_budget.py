"""SNDR of the real-number model against the stage gain G and the DAC step D, one at a time, with the
other parameters ideal and the given noise, for the limits of the residue rows."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from weytrip import model, spectrum  # noqa: E402

SEEDS = (1, 2, 3)


def sweep(name, values, base, folder):
    for value in values:
        parameters = dict(base, **{name: value})
        results = [spectrum.sndr(model.simulate(parameters, folder, seed=seed)[:, 1], model.CYCLES) for seed in SEEDS]
        yield value, min(results), sum(results) / len(results)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise-input-uv", type=float, required=True, help="input sampling noise, uV rms differential")
    parser.add_argument("--noise-residue-uv", type=float, required=True, help="noise added to each residue, uV rms")
    parser.add_argument("--folder", type=Path, default=Path("build/stage_budget"))
    options = parser.parse_args(argv)
    base = {"gain": 2.0, "dac_step": 1.0, "offset": 0.0, "hold_gain": 1.0, "threshold_hi": 0.125,
            "threshold_lo": -0.125, "noise_input": 1e-6 * options.noise_input_uv,
            "noise_residue": 1e-6 * options.noise_residue_uv}
    print(f"noise {options.noise_input_uv:g} uV at the input and {options.noise_residue_uv:g} uV on each residue, "
          f"noise seeds {', '.join(map(str, SEEDS))}")
    print(f"{'parameter':<10}{'value':>8}{'least SNDR dB':>15}{'mean SNDR dB':>14}")
    gains = (1.980, 1.985, 1.990, 1.995, 2.000, 2.005, 2.010, 2.015, 2.020)
    steps = (0.980, 0.990, 0.995, 1.000, 1.005, 1.010, 1.020)
    for name, values in (("gain", gains), ("dac_step", steps)):
        for value, least, mean in sweep(name, values, base, options.folder):
            print(f"{name:<10}{value:>8.3f}{least:>15.2f}{mean:>14.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
