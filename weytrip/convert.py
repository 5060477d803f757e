"""Codes of the whole converter on transistors at the 8 DC inputs of the specification."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

from . import ngspice

INPUTS = (-0.47168, -0.31348, -0.13184, -0.02051, 0.03418, 0.12207, 0.29004, 0.45605)
VREF = 0.5


def ideal_code(volts):
    return min(511, max(0, math.floor(256 * (volts / VREF + 1))))


def measured(log, name):
    return ngspice.measured(log, name, "the convert bench")


def convert(volts, process, vdd, temp, folder):
    log = ngspice.run(ngspice.ROOT / "benches" / "convert.sp", folder, process, vdd, temp, ngspice.CONVERTER_CELLS,
                      params={"vin": volts})
    return round(measured(log, "code_read")), measured(log, "power_uw"), round(measured(log, "digit_error"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weytrip.convert", description=__doc__)
    ngspice.corner_options(parser)
    parser.add_argument("--jobs", type=int, default=8, help="runs at once, one ngspice thread each")
    options = parser.parse_args(argv)
    vdd, temp = ngspice.corner(options.corner, options.vdd, options.temp)
    base = ngspice.ROOT / "build" / "convert" / f"{options.corner}_{vdd:g}V_{temp:g}C"
    print(f"convert bench at {options.corner}, {vdd:g} V, {temp:g} C, in {base}")

    def one(volts):
        return convert(volts, options.corner, vdd, temp, base / f"vin{volts:+.5f}")

    try:
        with ThreadPoolExecutor(max(1, options.jobs)) as pool:
            results = list(pool.map(one, INPUTS))
    except ngspice.SimulationError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    print(f"{'input V':>10}{'code':>7}{'ideal':>7}{'error LSB':>11}{'power uW':>10}{'digit error':>13}")
    worst = 0
    for volts, (code, power, flag) in zip(INPUTS, results):
        error = code - ideal_code(volts)
        worst = max(worst, abs(error))
        print(f"{volts:>+10.5f}{code:>7d}{ideal_code(volts):>7d}{error:>+11d}{power:>10.1f}{flag:>13d}")
    print(f"code_error_lsb = {worst}")
    print(f"digit_error = {sum(flag for _, _, flag in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
