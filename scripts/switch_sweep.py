#!/usr/bin/env python3
"""DC conductance of the mdac switches against the voltage that they pass, and the time constants
that follow from it."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from weytrip import ngspice  # noqa: E402

STEP = 0.01
START, STOP = 0.2, 1.0
PROBE = 1e-3
SOURCE = 500.0
SAMPLED = 1e-12
SAMPLING_LIMIT = 5e-9
POLE_RATIO = 3.0
TABLE = [0.29 + 0.05 * step for step in range(11)]

# name, kind, nmos width, pmos width, length (um)
CANDIDATES = [
    ("tg 1/1 l=0.13", "tg", 1.0, 1.0, 0.13),
    ("tg 1/2 l=0.13", "tg", 1.0, 2.0, 0.13),
    ("tg 1/1 l=0.2", "tg", 1.0, 1.0, 0.2),
    ("tg 1/1 l=0.25", "tg", 1.0, 1.0, 0.25),
    ("tg 1/1 l=0.3", "tg", 1.0, 1.0, 0.3),
    ("tg 1/1.5 l=0.3", "tg", 1.0, 1.5, 0.3),
    ("tg 1/2 l=0.3", "tg", 1.0, 2.0, 0.3),
    ("tg 1/1 l=0.4", "tg", 1.0, 1.0, 0.4),
    ("tg 1/1 l=0.5", "tg", 1.0, 1.0, 0.5),
    ("tg 1/1 l=0.8", "tg", 1.0, 1.0, 0.8),
    ("tg 1/1 l=1.2", "tg", 1.0, 1.0, 1.2),
    ("nmos 1 l=0.13", "n", 1.0, 0.0, 0.13),
    ("nmos 1 l=0.3", "n", 1.0, 0.0, 0.3),
    ("pmos 1 l=0.13", "p", 0.0, 1.0, 0.13),
    ("pmos 1 l=0.3", "p", 0.0, 1.0, 0.3),
]

# the switches as drawn in the mdac: fingers, the capacitance that each one carries (pF), and
# whether it sits in the amplify-phase loop
SWITCHES = [
    ("input, Cs half", "tg", 2.0, 3.0, 0.3, 1, 0.25, False),
    ("input, Cf", "tg", 4.0, 6.0, 0.3, 2, 0.5, False),
    ("output, Cs half", "tg", 2.0, 3.0, 0.3, 1, 0.25, False),
    ("output, Cf", "tg", 4.0, 6.0, 0.3, 2, 0.5, True),
    ("vrefp", "p", 0.0, 3.0, 0.13, 1, 0.25, True),
    ("vrefn", "n", 1.5, 0.0, 0.13, 1, 0.25, True),
    ("top plate to vtop", "n", 4.0, 0.0, 0.13, 2, 1.0, False),
    ("top plate to sum", "n", 4.0, 0.0, 0.13, 2, 1.0, True),
    ("summing node reset", "n", 1.0, 0.0, 0.13, 1, 0.1, False),
]


def deck(devices):
    lines = ["switch conductance sweep", "vsupply vdda 0 {vdd}", "vsweep in 0 0.5"]
    for index, (_, kind, wn, wp, length, fingers) in enumerate(devices):
        node = f"o{index}"
        lines.append(f"vr{index} {node} in {PROBE}")
        if kind in ("tg", "n"):
            lines.append(f"xn{index} {node} vdda in 0 sg13_lv_nmos w={wn}u l={length}u ng={fingers} m=1")
        if kind in ("tg", "p"):
            lines.append(f"xp{index} {node} 0 in vdda sg13_lv_pmos w={wp}u l={length}u ng={fingers} m=1")
    probes = " ".join(f"vr{index}#branch" for index in range(len(devices)))
    lines += [".control", f"dc vsweep {START} {STOP} {STEP}", f"wrdata sweep.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(devices, process, folder):
    """Conductance in siemens of every device at every sweep voltage."""
    vdd, temp = ngspice.corner(process)
    folder = Path(folder) / process
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sweep.sp"
    path.write_text(deck(devices))
    ngspice.run(path, folder, process, vdd, temp, cells=[])
    rows = [line.split() for line in (folder / "sweep.txt").read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise ngspice.SimulationError(f"no sweep data in {folder / 'sweep.txt'}")
    voltages = [float(row[0]) for row in rows]
    conductance = []
    for index in range(len(devices)):
        currents = [abs(float(row[2 * index + 1])) for row in rows]
        if max(currents) <= 0:
            raise ngspice.SimulationError(f"switch {index} passes no current at {process}")
        conductance.append([current / PROBE for current in currents])
    return vdd, voltages, conductance


def passed_range(kind, vdd):
    """Voltages that a switch of this kind passes: vtop to vrefn, vrefp, or the signal range."""
    middle = vdd / 2
    if kind == "n":
        return 0.2, middle - 0.25
    if kind == "p":
        return middle + 0.25, middle + 0.25
    return middle - 0.25, middle + 0.25


def least(voltages, values, low, high):
    picked = [(value, voltage) for voltage, value in zip(voltages, values) if low - 1e-6 <= voltage <= high + 1e-6]
    if not picked:
        raise ValueError(f"no sweep point between {low} and {high} V")
    return min(picked)


def at(voltages, values, voltage):
    point = min(range(len(voltages)), key=lambda index: abs(voltages[index] - voltage))
    if abs(voltages[point] - voltage) > STEP / 2:
        raise ValueError(f"no sweep point at {voltage} V")
    return values[point]


def sampling_time_constant(worst):
    """Source, the three bottom-plate switches of one side in parallel, and the top-plate switch, in
    series with the 1 pF that a side samples."""
    branches = worst["input, Cs half"] * 2 + worst["input, Cf"]
    return (SOURCE + 1 / branches + 1 / worst["top plate to vtop"]) * SAMPLED


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/switch_sweep")
    parser.add_argument("--corners", default="ss,tt,ff")
    parser.add_argument("--crossover-mhz", type=float, default=6.44,
                        help="amplify-phase loop crossover at ss (stability bench, slow corner)")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    devices = [(*candidate, 1) for candidate in CANDIDATES]
    devices += [(name, kind, wn, wp, length, fingers) for name, kind, wn, wp, length, fingers, *_ in SWITCHES]
    results = {process: simulate(devices, process, arguments.folder) for process in corners}
    drawn = range(len(CANDIDATES), len(devices))
    worst = {process: {} for process in corners}

    print("least conductance over the passed range (uS, at V); tg VCM +/-0.25 V, nmos 0.2 V to VCM - 0.25 V, "
          "pmos VCM + 0.25 V")
    print(f"{'switch':24s} {'gate um2':>8s} " + " ".join(f"{process:>14s}" for process in corners))
    for index, (name, kind, wn, wp, length, _) in enumerate(devices):
        if index == len(CANDIDATES):
            print("as drawn")
        cells = []
        for process in corners:
            vdd, voltages, conductance = results[process]
            value, voltage = least(voltages, conductance[index], *passed_range(kind, vdd))
            worst[process][name] = value
            cells.append(f"{value * 1e6:7.1f} @{voltage:4.2f}")
        print(f"{name:24s} {(wn + wp) * length:8.2f} " + " ".join(f"{cell:>14s}" for cell in cells))

    if "ss" in results:
        vdd, voltages, conductance = results["ss"]
        print()
        print("conductance at ss, 1.08 V, -40 C against the passed voltage (uS)")
        print(f"{'V':>5s} " + " ".join(f"{devices[index][0][:15]:>15s}" for index in drawn))
        for voltage in TABLE:
            cells = [at(voltages, conductance[index], voltage) * 1e6 for index in drawn]
            print(f"{voltage:5.2f} " + " ".join(f"{value:15.1f}" if value >= 0.1 else f"{'off':>15s}"
                                                for value in cells))

    print()
    print("time constant of each drawn switch with the capacitance that it carries (ns), and its pole (MHz)")
    print(f"{'switch':24s} {'C pF':>6s} " + " ".join(f"{process + ' ns':>9s} {process + ' MHz':>9s}"
                                                    for process in corners))
    for name, *_, carried, _ in SWITCHES:
        cells = []
        for process in corners:
            tau = carried * 1e-12 / worst[process][name]
            cells.append(f"{tau * 1e9:9.2f} {1e-6 / (2 * math.pi * tau):9.0f}")
        print(f"{name:24s} {carried:6.2f} " + " ".join(cells))

    print()
    print("budget")
    for process in corners:
        tau = sampling_time_constant(worst[process])
        verdict = "met" if tau < SAMPLING_LIMIT else "MISSED"
        print(f"sampling time constant at {process}: {tau * 1e9:.2f} ns (under {SAMPLING_LIMIT * 1e9:g} ns at ss, "
              f"{verdict if process == 'ss' else 'for comparison'})")
    if "ss" in results:
        floor = POLE_RATIO * arguments.crossover_mhz
        poles = [(1 / (2 * math.pi * carried * 1e-12 / worst["ss"][name]) / 1e6, name)
                 for name, *_, carried, in_loop in SWITCHES if in_loop]
        lowest, name = min(poles)
        verdict = "met" if lowest > floor else "MISSED"
        print(f"lowest switch pole in the amplify loop at ss: {lowest:.0f} MHz ({name}), against "
              f"{POLE_RATIO:g} x {arguments.crossover_mhz:g} MHz = {floor:.1f} MHz, {verdict}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"switch_sweep: {error}")
