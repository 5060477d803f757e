#!/usr/bin/env python3
"""DC on-resistance of the mdac switches against the voltage that they pass."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from weytrip import ngspice  # noqa: E402

STEP = 0.01
START, STOP = 0.2, 1.0
STOP_TABLE = 0.9
PROBE = 1e-3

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

# the switches as drawn in the mdac, with their fingers and the capacitance that each one carries (pF)
SWITCHES = [
    ("input, Cs half", "tg", 2.0, 3.0, 0.3, 1, 0.25),
    ("input, Cf", "tg", 4.0, 6.0, 0.3, 2, 0.5),
    ("output, Cs half", "tg", 2.0, 3.0, 0.3, 1, 0.25),
    ("output, Cf", "tg", 4.0, 6.0, 0.3, 2, 0.5),
    ("vrefp", "p", 0.0, 3.0, 0.13, 1, 0.25),
    ("vrefn", "n", 1.5, 0.0, 0.13, 1, 0.25),
    ("top plate to vtop", "n", 4.0, 0.0, 0.13, 2, 1.0),
    ("top plate to sum", "n", 4.0, 0.0, 0.13, 2, 1.0),
    ("summing node reset", "n", 1.0, 0.0, 0.13, 1, 0.1),
]


def deck(devices):
    lines = ["switch on-resistance sweep", "vsupply vdda 0 {vdd}", "vsweep in 0 0.5"]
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
    resistance = []
    for index in range(len(devices)):
        currents = [abs(float(row[2 * index + 1])) for row in rows]
        if min(currents) <= 0:
            raise ngspice.SimulationError(f"switch {index} passes no current at {process}")
        resistance.append([PROBE / current for current in currents])
    return vdd, voltages, resistance


def passed_range(kind, vdd):
    middle = vdd / 2
    if kind == "n":
        return 0.2, middle - 0.25
    if kind == "p":
        return middle + 0.25, middle + 0.25
    return middle - 0.25, middle + 0.25


def worst(voltages, values, low, high):
    picked = [(value, voltage) for voltage, value in zip(voltages, values) if low - 1e-6 <= voltage <= high + 1e-6]
    if not picked:
        raise ValueError(f"no sweep point between {low} and {high} V")
    return max(picked)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/switch_sweep")
    parser.add_argument("--corners", default="ss,tt,ff")
    arguments = parser.parse_args()
    corners = arguments.corners.split(",")
    devices = [(*candidate, 1) for candidate in CANDIDATES]
    devices += [(name, kind, wn, wp, length, fingers) for name, kind, wn, wp, length, fingers, _ in SWITCHES]
    results = {process: simulate(devices, process, arguments.folder) for process in corners}

    print("worst on-resistance over the passed range (kOhm); tg VCM +/-0.25 V, nmos 0.2 V to VCM-0.25 V, "
          "pmos VCM+0.25 V")
    print(f"{'switch':24s} {'gate um2':>8s} " + " ".join(f"{process:>14s}" for process in corners))
    for index, (name, kind, wn, wp, length, _) in enumerate(devices):
        if index == len(CANDIDATES):
            print(f"{'as drawn':24s}")
        cells = []
        for process in corners:
            vdd, voltages, resistance = results[process]
            value, voltage = worst(voltages, resistance[index], *passed_range(kind, vdd))
            cells.append(f"{value / 1e3:7.2f} @{voltage:4.2f}")
        area = (wn + wp) * length
        print(f"{name:24s} {area:8.2f} " + " ".join(f"{cell:>14s}" for cell in cells))

    print()
    print("time constant of each drawn switch with the capacitance that it carries (ns)")
    print(f"{'switch':24s} {'C pF':>6s} " + " ".join(f"{process:>8s}" for process in corners))
    for offset, (name, kind, *_, carried) in enumerate(SWITCHES):
        index = len(CANDIDATES) + offset
        cells = []
        for process in corners:
            vdd, voltages, resistance = results[process]
            value, _ = worst(voltages, resistance[index], *passed_range(kind, vdd))
            cells.append(f"{value * carried * 1e-3:8.2f}")
        print(f"{name:24s} {carried:6.2f} " + " ".join(cells))

    if "ss" in results:
        vdd, voltages, resistance = results["ss"]
        print()
        print("on-resistance at ss, 1.08 V, -40 C against the passed voltage (kOhm)")
        drawn = range(len(CANDIDATES), len(devices))
        print(f"{'V':>5s} " + " ".join(f"{devices[index][0][:14]:>15s}" for index in drawn))
        for point, voltage in enumerate(voltages):
            if round(voltage * 100) % 5 or voltage > STOP_TABLE + 1e-6:
                continue
            cells = [resistance[index][point] for index in drawn]
            print(f"{voltage:5.2f} " + " ".join(f"{value / 1e3:15.2f}" if value < 1e6 else f"{'off':>15s}"
                                                for value in cells))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        sys.exit(f"switch_sweep: {error}")
