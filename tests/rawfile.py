"""Synthetic ngspice raw files shaped like the trip bench's clocked decisions."""

import numpy as np

NAMES = ("time", "v(inp)", "v(inn)", "v(lat)", "v(dhi)", "v(dlo)")


def write(path, plots, ascii=False, names=NAMES):
    with open(path, "ab") as out:
        for table in plots:
            head = ["Title: synthetic trip bench", "Date: none", "Plotname: Transient Analysis", "Flags: real",
                    f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
            head += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
            if ascii:
                rows = "".join(f" {point}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n\n"
                               for point, row in enumerate(table))
                out.write(("\n".join(head) + "\nValues:\n" + rows).encode())
            else:
                out.write(("\n".join(head) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def decision(vd, trip_hi, trip_lo, vdd=1.2, vcm=0.6, inverted=False, swapped=False, end=1.05e-6):
    """One clocked decision: inputs equal while lat is high, vd while it is low, decided at the rising lat."""
    time = np.linspace(0, end, 1051)
    lat = np.where((time < 0.501e-6) | (time > 1.001e-6), vdd, 0.0)
    difference = np.where((time > 0.505e-6) & (time < 1.0e-6 + 30e-9), vd, 0.0)
    hi, lo = vd > trip_hi, vd > trip_lo
    if inverted:
        hi, lo = not hi, not lo
    if swapped:
        hi, lo = lo, hi
    after = time > 1.002e-6
    dhi, dlo = vdd * (after & hi), vdd * (after & lo)
    return np.column_stack([time, vcm + difference / 2, vcm - difference / 2, lat, dhi, dlo])


def bisection(trip_hi, trip_lo, steps=9, **options):
    plots = []
    for centre, name in ((0.125, "hi"), (-0.125, "lo")):
        low, high = centre - 0.1, centre + 0.1
        for _ in range(steps):
            middle = 0.5 * (low + high)
            above = middle > (trip_hi if name == "hi" else trip_lo)
            low, high = (low, middle) if above else (middle, high)
            plots.append(decision(middle, trip_hi, trip_lo, **options))
    return plots
