"""Model against transistors for one convert run, as the convert bench's post script.

At the typical corner without mismatch the trip, gain and residue decks run on the same corner and
cells. The model then converts the same DC input with their figures and no noise, and its code is
compared with the transistor code. Each amplify phase of the convert run is compared too: the
residue that the transistors gave against the model's r = G v - d D VREF + Vos, taken from the
input and digit of that same phase, so that a model which only rounds to the same codes still
shows its error in millivolts. The same residues are predicted by an ideal stage and by stages at
the lower limits of the residue rows, and printed beside it.

The block runs depend on the corner and the cells, not on the input, so the eight tt runs of one
sign-off run share them: the first post script to take the lock makes them in the convert bench's
folder, under a key hashed from the corner lines (less the input's own parameter), the cells'
netlist, the three decks with the files that they include, and the scripts that read them. The
others read its figures. A run whose key differs, such as a planted fault's, makes its own.

Elsewhere the script prints no figure, because a model fed from another draw than the transistors
would disagree for that reason alone. A block run, a model run or a residue read that fails leaves
its figures unprinted, so their rows have no value and fail, while the convert deck's own figures
stand. The script exits non-zero only when the convert run itself cannot be read.
"""

import fcntl
import hashlib
import json
import os
import re
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import model, ngspice, raw, residue, spectrum, trip

# cycles 2 to 9 of a conversion amplify
AMPLIFY_PHASES = 8
# stages printed beside the fitted one: (name, gain, dac_step, offset), None taking the fitted value
REFERENCE_STAGES = (("ideal", 2.0, 1.0, 0.0), ("low_gain", 1.99, None, None), ("low_dac", None, 0.995, None))
# what the block runs are made of, beside the corner lines and the cells' netlist
BLOCK_DECKS = ("trip", "gain", "residue")
BLOCK_SCRIPTS = ("model.py", "trip.py", "residue.py", "raw.py", "ngspice.py")
# the convert bench's own input, which signoff puts among the corner lines and no block deck reads
INPUT_LINE = re.compile(r"^\.param\s+vin\s*=.*\n?", re.I | re.M)
INCLUDE_LINE = re.compile(r"^\.include\s+(\S+)", re.I | re.M)


def block_key(header_text, netlist, temp):
    """Hash of everything that the block runs read, so that equal keys mean equal runs."""
    digest = hashlib.sha256(header_text.encode())
    digest.update(Path(netlist).read_bytes())
    for bench in BLOCK_DECKS:
        text = (model.BENCHES / f"{bench}.sp").read_text()
        digest.update(text.encode())
        # the files that a deck includes, such as the converter's top level in the residue deck
        for name in INCLUDE_LINE.findall(text.replace("$ROOT", str(ngspice.ROOT))):
            digest.update(Path(name.strip('"')).read_bytes())
    for script in BLOCK_SCRIPTS:
        digest.update((Path(__file__).parent / script).read_bytes())
    digest.update(repr(temp).encode())
    return digest.hexdigest()[:16]


def shared_block_runs(base, temp):
    """The block runs of this corner and these cells, made once under `base` and read by every later caller.
    Returns the figures, the folder of the runs, and whether this call made them."""
    header_text = INPUT_LINE.sub("", ngspice.signoff_header())
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(base) / block_key(header_text, netlist, temp)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        figures = folder / "blocks.json"
        if figures.is_file():
            return model.Blocks(**json.loads(figures.read_text())), folder, False

        def run(bench, params, seed):
            bench_folder = folder / bench
            return ngspice.execute(model.BENCHES / f"{bench}.sp", bench_folder, header_text, [netlist], params), bench_folder

        blocks = model.block_runs(run, temp, noise=False)
        figures.write_text(json.dumps(asdict(blocks)))
        return blocks, folder, True


def residue_differences(found, gain, dac_step, offset):
    """Transistor residue of each amplify phase less the model's, from that phase's input and digit (V)."""
    return np.array([point.residue - (gain * point.volts - point.digit * dac_step * residue.VREF + offset)
                     for point in found])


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
        blocks, runs, made = shared_block_runs(folder.parent / "agree", float(os.environ["SIGNOFF_TEMP"]))
        print(f"block runs: {'made' if made else 'read'} in {runs}")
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
