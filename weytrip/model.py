"""Real-number model of the converter, fed by the block runs of one corner."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, asdict
from pathlib import Path

from . import ngspice, raw, residue, spectrum, trip

VREF = 0.5
BOLTZMANN = 1.380649e-23
# Cs + Cf of one bank, per side
BANK_FARADS = 1.0e-12
# hold configuration: both capacitors fed back, less the ota's input capacitance
HOLD_FEEDBACK = 0.9
SAMPLES, CYCLES = 4096, 401
# the die that the SNDR model stands for: one fixed-seed draw of the kit's mismatch models
DIE_SEED = 7
BINARY = ngspice.ROOT / "build" / "model" / "bench" / "Vmodel_bench"
BENCHES = ngspice.ROOT / "benches"


class ModelError(RuntimeError):
    pass


@dataclass
class Blocks:
    """Figures of the block runs that the model takes."""

    temp: float
    trip_hi_error_mv: float
    trip_lo_error_mv: float
    ota_gain_db: float
    stage_gain: float
    dac_step: float
    offset_mv: float
    ota_noise_uv: float | None = None


def block_runs(run, temp, noise=True, seed=None):
    """Trip, gain, residue and, for noise, .noise runs through `run(bench, params, seed)`, which returns
    (log, folder). With a seed the first three draw one sample of the kit's mismatch models.

    The runs go in parallel, one ngspice thread each, because the residue run alone takes about as
    long as the model's time budget at a corner."""
    jobs = {"trip": ({"dvcm": 0}, seed), "gain": ({}, seed), "residue": ({}, seed)}
    if noise:
        jobs["noise"] = ({}, None)
    with ThreadPoolExecutor(len(jobs)) as pool:
        futures = {bench: pool.submit(run, bench, params, draw) for bench, (params, draw) in jobs.items()}
        done = {bench: future.result() for bench, future in futures.items()}
    errors = trip.errors(trip.trips(raw.read(done["trip"][1] / "trip.raw")))
    gain_db = ngspice.measured(done["gain"][0], "min_gain_db", "the gain bench")
    line = residue.fit(residue.read(done["residue"][1] / "residue.raw"))
    ota_noise = ngspice.measured(done["noise"][0], "ota_noise_uv", "the noise bench") if noise else None
    return Blocks(temp, errors["hi"], errors["lo"], gain_db, line.gain, line.dac_step, 1e3 * line.offset, ota_noise)


def noise_estimate(blocks):
    """Input and residue noise (V rms, differential): the input's 2kT/C once, and for each residue the ota's
    amplify-phase noise from .noise with the sampling bank's 2kT/C."""
    sampled = 2 * BOLTZMANN * (blocks.temp + 273.15) / BANK_FARADS
    return math.sqrt(sampled), math.sqrt((1e-6 * blocks.ota_noise_uv) ** 2 + sampled)


def plusargs(blocks, noise=True):
    ota_gain = 10 ** (blocks.ota_gain_db / 20)
    values = {"gain": blocks.stage_gain, "dac_step": blocks.dac_step, "offset": 1e-3 * blocks.offset_mv,
              "hold_gain": 1 / (1 + 1 / (ota_gain * HOLD_FEEDBACK)),
              "threshold_hi": VREF / 4 + 1e-3 * blocks.trip_hi_error_mv,
              "threshold_lo": -VREF / 4 + 1e-3 * blocks.trip_lo_error_mv}
    if noise:
        values["noise_input"], values["noise_residue"] = noise_estimate(blocks)
    return values


def simulate(values, folder, dc=None, samples=SAMPLES, cycles=CYCLES, seed=1, ramp=None):
    """Run the compiled model on the sine, a DC input or a ramp of the given amplitude, and return its
    conversions (input, code, digit error)."""
    if not BINARY.is_file():
        raise ModelError(f"no model binary {BINARY}; run make first")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = folder / "codes.txt"
    codes.unlink(missing_ok=True)
    arguments = [f"+{name}={value:.9g}" for name, value in values.items()]
    arguments += [f"+samples={samples}", f"+cycles={cycles}", f"+seed={seed}", f"+codes={codes}"]
    if dc is not None:
        arguments.append(f"+dc={dc:.9g}")
    if ramp is not None:
        arguments += ["+ramp", f"+amplitude={ramp:.9g}"]
    done = subprocess.run([str(BINARY), *arguments], capture_output=True, text=True, timeout=300)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode or "conversions = " not in done.stdout:
        raise ModelError(f"the model stopped (exit {done.returncode}); see {folder / 'model.log'}")
    if ngspice.measured(done.stdout, "select_errors", "the model") > 0:
        raise ModelError(f"the sequencer asserted dp and dn together; see {folder / 'model.log'}")
    rows = spectrum.read_codes(codes)
    if len(rows) != samples:
        raise ModelError(f"the model wrote {len(rows)} conversions, not {samples}")
    return rows


def signoff_runner(base):
    def run(bench, params, seed):
        folder = Path(base) / bench
        return ngspice.run_signoff(BENCHES / f"{bench}.sp", folder, params, seed=seed), folder
    return run


def hand_runner(base, process, vdd, temp):
    def run(bench, params, seed):
        folder = Path(base) / bench
        log = ngspice.run(BENCHES / f"{bench}.sp", folder, process, vdd, temp, ngspice.CONVERTER_CELLS, seed=seed,
                          params=params)
        return log, folder
    return run


def report(blocks, values, rows, out=sys.stdout):
    print(f"the block figures are those of one die, drawn from the kit's mismatch models with seed {DIE_SEED}", file=out)
    for name, value in asdict(blocks).items():
        print(f"{name} = {value:.6g}", file=out)
    print("the noise is an estimate from .noise and kT/C, since ngspice has no periodic noise analysis", file=out)
    for name in ("noise_input", "noise_residue"):
        print(f"{name}_uv = {1e6 * values[name]:.4g}", file=out)
    print(f"digit_errors = {int(rows[:, 2].sum())}", file=out)
    print(f"sndr_db = {spectrum.sndr(rows[:, 1], CYCLES):.3f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weytrip.model", description=__doc__)
    parser.add_argument("--signoff", action="store_true", help="run as signoff's model bench, in $SIGNOFF_DIR")
    parser.add_argument("--corner", action="append", choices=sorted(ngspice.CORNERS),
                        help="process corner of a hand run, with its own supply and temperature (repeatable)")
    parser.add_argument("--folder", type=Path, default=ngspice.ROOT / "build" / "model", help="hand runs go here")
    options = parser.parse_args(argv)
    try:
        if options.signoff:
            base = Path(os.environ.get("SIGNOFF_DIR", ""))
            if not base.is_dir():
                raise ModelError("SIGNOFF_DIR is not set, so this is no signoff run")
            blocks = block_runs(signoff_runner(base), float(os.environ["SIGNOFF_TEMP"]), seed=DIE_SEED)
            values = plusargs(blocks)
            report(blocks, values, simulate(values, base / "model"))
            return 0
        return hand(options.corner or ["tt", "ss", "ff"], options.folder)
    except (ModelError, ngspice.SimulationError, raw.RawError, trip.TripError, residue.ResidueError,
            spectrum.SpectrumError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


def corner_run(process, folder):
    """Block runs by hand at a corner's own supply and temperature, and the model on the sine."""
    vdd, temp = ngspice.corner(process)
    base = Path(folder) / f"{process}_{vdd:g}V_{temp:g}C"
    blocks = block_runs(hand_runner(base, process, vdd, temp), temp, seed=DIE_SEED)
    values = plusargs(blocks)
    rows = simulate(values, base / "model")
    return blocks, values, rows, spectrum.sndr(rows[:, 1], CYCLES)


def hand(corners, folder):
    """make sndr: the model at each corner, its SNDR, the worst, and the parameters used."""
    with ThreadPoolExecutor(len(corners)) as pool:
        results = list(pool.map(lambda process: corner_run(process, folder), corners))
    names = list(asdict(results[0][0]))[1:] + ["noise_input", "noise_residue"]
    print(f"{'parameter':<20}" + "".join(f"{process:>12}" for process in corners))
    for name in names:
        noise = name.startswith("noise")
        cells = [values[name] * 1e6 if noise else asdict(blocks)[name] for blocks, values, *_ in results]
        print(f"{name + (' uV' if noise else ''):<20}" + "".join(f"{cell:>12.6g}" for cell in cells))
    print(f"{'SNDR dB':<20}" + "".join(f"{result[3]:>12.2f}" for result in results))
    worst = min(range(len(corners)), key=lambda index: results[index][3])
    print(f"worst SNDR {results[worst][3]:.2f} dB at {corners[worst]} (model; the noise is an estimate from .noise)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
