"""Synthetic ngspice raw files shaped like the trip bench's clocked decisions and the residue bench's phases."""

import numpy as np

NAMES = ("time", "v(inp)", "v(inn)", "v(lat)", "v(dhi)", "v(dlo)")
RESIDUE_NAMES = ("time", "residue", "input", "v(xdut.p1e)", "v(xdut.p2)", "v(xdut.p2e)", "v(hold)", "v(dp)", "v(dn)")


def write(path, plots, ascii=False, names=NAMES):
    with open(path, "ab") as out:
        for table in plots:
            head = ["Title: synthetic bench", "Date: none", "Plotname: Transient Analysis", "Flags: real",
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


def residue_bench(phases, vdd=1.2, step=5e-9, settling=20e-9, elsewhere=0.3):
    """One plot shaped like the residue bench, a clock cycle a phase.

    Each phase is (hold, digit, output) or, for a hold whose output differs from the input that it
    took, (hold, digit, output, input). clk rises at the start of each cycle, p1e falls just
    before clk falls 0.5 us into it, the selects follow clk by 1 ns, p2 rises 4 ns after clk and the
    output settles to the phase's value, p2e falls as clk rises and p2 3 ns later, and the output is
    reset to zero in phase 1. The input carries a hold's value through the phase 1 before it, and
    the level elsewhere at other times.
    """
    time = np.arange(0, (len(phases) + 0.52) * 1e-6, step)
    residue, phase2, early, hold, dp, dn = (np.zeros_like(time) for _ in range(6))
    sample, given = np.zeros_like(time), np.full_like(time, elsewhere)
    for number, (held, digit, output, *taken) in enumerate(phases):
        falls = (number + 0.5) * 1e-6
        rise, end = falls + 4e-9, falls + 0.5e-6
        sample[(time >= number * 1e-6 + 5e-9) & (time < falls - 5e-9)] = vdd
        if held:
            given[(time >= number * 1e-6) & (time < falls + 10e-9)] = taken[0] if taken else output
        selected = (time >= falls + 1e-9) & (time < falls + 1.001e-6)
        hold[selected], dp[selected], dn[selected] = vdd * held, vdd * (digit > 0), vdd * (digit < 0)
        on = (time >= rise) & (time < end + 3e-9)
        phase2[on] = vdd
        early[(time >= rise) & (time < end)] = vdd
        residue[on] = output * (1 - np.exp(-(time[on] - rise) / settling))
    return np.column_stack([time, residue, given, sample, phase2, early, hold, dp, dn])


def hold_and_amplify(stage, inputs):
    """Phases that hold each (input, digit) and then amplify it, the residue from stage(v, d)."""
    phases = []
    for volts, digit in inputs:
        phases += [(True, 0, volts), (False, digit, stage(volts, digit))]
    return phases


def chain(stage, start, digits):
    """Phases that hold start and then amplify, each taking the previous residue as its input."""
    phases, volts = [(True, 0, start)], start
    for digit in digits:
        volts = stage(volts, digit)
        phases.append((False, digit, volts))
    return phases
