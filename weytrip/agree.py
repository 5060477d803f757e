"""Model against transistors for one convert run, as the convert bench's post script.

At the typical corner without mismatch the trip, gain and residue decks run on the same corner and
cells. The model then converts the same DC input with their figures and no noise, and its code is
compared with the transistor code. Each amplify phase of the convert run is compared too: the
residue that the transistors gave against the model's r = G v - d D VREF + Vos, taken from the
input and digit of that same phase, so that a model which only rounds to the same codes still
shows its error in millivolts. The same residues are predicted by an ideal stage and by stages at
the lower limits of the residue rows, and printed beside it.

Elsewhere the script prints no figure, because a model fed from another draw than the transistors
would disagree for that reason alone. A block run, a model run or a residue read that fails leaves
its figures unprinted, so their rows have no value and fail, while the convert deck's own figures
stand. The script exits non-zero only when the convert run itself cannot be read.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import model, ngspice, raw, residue, spectrum, trip

VREF = 0.5
# cycles 2 to 9 of a conversion amplify
AMPLIFY_PHASES = 8
# stages printed beside the fitted one: (name, gain, dac_step, offset), None taking the fitted value
REFERENCE_STAGES = (("ideal", 2.0, 1.0, 0.0), ("low_gain", 1.99, None, None), ("low_dac", None, 0.995, None))


def residue_differences(found, gain, dac_step, offset):
    """Transistor residue of each amplify phase less the model's, from that phase's input and digit (V)."""
    return np.array([point.residue - (gain * point.volts - point.digit * dac_step * VREF + offset) for point in found])


def residue_figures(found, blocks):
    """Largest residue difference (mV) of the fitted stage and of the reference stages."""
    if len(found) != AMPLIFY_PHASES:
        raise residue.ResidueError(f"the convert run has {len(found)} amplify phases, not {AMPLIFY_PHASES}")
    fitted = (blocks.stage_gain, blocks.dac_step, 1e-3 * blocks.offset_mv)
    figures = {"residue_diff_mv": 1e3 * np.abs(residue_differences(found, *fitted)).max()}
    for name, *stage in REFERENCE_STAGES:
        values = [fit if value is None else value for value, fit in zip(stage, fitted)]
        figures[f"{name}_residue_diff_mv"] = 1e3 * np.abs(residue_differences(found, *values)).max()
    return figures


def main():
    try:
        if os.environ.get("SIGNOFF_CORNER") != "tt" or os.environ.get("SIGNOFF_SEED"):
            print("agreement: not run, since it compares like with like at tt without mismatch only")
            return 0
        folder = Path(os.environ["SIGNOFF_DIR"])
        volts = float(os.environ["SIGNOFF_VIN"])
        code = round(ngspice.measured((folder / "run.log").read_text(), "code_read", "the convert bench"))
    except (KeyError, ValueError, OSError, ngspice.SimulationError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    try:
        blocks = model.block_runs(model.signoff_runner(folder / "agree"), float(os.environ["SIGNOFF_TEMP"]), noise=False)
        for name, value in vars(blocks).items():
            if value is not None:
                print(f"{name} = {value:.6g}")
    except (KeyError, ValueError, OSError, model.ModelError, ngspice.SimulationError, raw.RawError, trip.TripError,
            residue.ResidueError) as error:
        print(f"agreement not measured: {error}")
        return 0
    try:
        rows = model.simulate(model.plusargs(blocks, noise=False), folder / "agree" / "model", dc=volts, samples=1)
        model_code = int(rows[0, 1])
        print(f"model_code = {model_code}")
        print(f"transistor_code = {code}")
        print(f"model_diff_lsb = {abs(model_code - code)}")
    except (OSError, model.ModelError, spectrum.SpectrumError) as error:
        print(f"code agreement not measured: {error}")
    try:
        found = residue.read(folder / "convert.raw", ends_in_phase=True)
        print(f"{'start us':>9}{'input mV':>11}{'digit':>7}{'residue mV':>12}{'difference mV':>15}")
        fitted = residue_differences(found, blocks.stage_gain, blocks.dac_step, 1e-3 * blocks.offset_mv)
        for point, difference in zip(found, fitted):
            print(f"{1e6 * point.start:>9.3f}{1e3 * point.volts:>+11.3f}{point.digit:>+7d}{1e3 * point.residue:>+12.3f}"
                  f"{1e3 * difference:>+15.4f}")
        for name, value in residue_figures(found, blocks).items():
            print(f"{name} = {value:.4f}")
    except (OSError, raw.RawError, residue.ResidueError) as error:
        print(f"residue agreement not measured: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
