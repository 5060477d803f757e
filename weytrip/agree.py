"""Model code against the transistor code of one convert run, as the convert bench's post script.

At the typical corner without mismatch the trip, gain and residue decks run on the same corner and
cells, and the model converts the same DC input with their figures and no noise. Elsewhere the
script prints no figure, because a model fed from another draw than the transistors would disagree
for that reason alone.

A block run or a model run that fails leaves model_diff_lsb unprinted, so the row agree has no
value and fails, while the convert deck's own figures stand. The script exits non-zero only when
the convert run itself cannot be read.
"""

import os
import sys
from pathlib import Path

from . import model, ngspice, raw, residue, spectrum, trip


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
        rows = model.simulate(model.plusargs(blocks, noise=False), folder / "agree" / "model", dc=volts, samples=1)
        model_code = int(rows[0, 1])
        for name, value in vars(blocks).items():
            if value is not None:
                print(f"{name} = {value:.6g}")
        print(f"model_code = {model_code}")
        print(f"transistor_code = {code}")
        print(f"model_diff_lsb = {abs(model_code - code)}")
    except (KeyError, ValueError, OSError, model.ModelError, ngspice.SimulationError, raw.RawError, trip.TripError,
            residue.ResidueError, spectrum.SpectrumError) as error:
        print(f"agreement not measured: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
