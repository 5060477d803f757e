#!/usr/bin/env python3
"""Trip points of the comparator pair against its tail and reference pair sizes, at -40, 27 and 85 C
at each process corner, from the trip bench with those devices of the netlist resized."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from weytrip import ngspice, raw, trip  # noqa: E402

PROCESSES = ("ss", "tt", "ff")
TEMPERATURES = (-40.0, 27.0, 85.0)
IDEAL_MV = 125.0
RATIO_LIMIT = 0.85
TAIL_VDS = 0.2

# name: W5, L5, ng5 of the input tail M5, W6, L6, ng6 of the reference tail M6, and W3 = W4 of the
# reference pair (L = 1 um), in um
CANDIDATES = {
    "first-cut tails": (20, 1, 4, 13, 2, 2, 2),
    "L6 3": (20, 1, 4, 14.6, 3, 2, 2),
    "L5 0.7": (21, 0.7, 4, 13, 2, 2, 2),
    "L5 0.7 W6 15": (21, 0.7, 4, 15, 2, 2, 2),
    "L5 0.7 W6 13.8": (21, 0.7, 4, 13.8, 2, 2, 2),
    "W3 1": (21, 0.7, 4, 13.8, 2, 2, 1),
    "W3 4": (21, 0.7, 4, 13.8, 2, 2, 4),
    "W3 4 W6 14.4": (21, 0.7, 4, 14.4, 2, 2, 4),
    "W3 4 W6 14.7": (21, 0.7, 4, 14.7, 2, 2, 4),
    "W3 4 W6 14.5": (21, 0.7, 4, 14.5, 2, 2, 4),
}


def resize(netlist, sizes):
    """The cmp_pair netlist with both comparators' tails set to the given sizes."""
    w5, l5, ng5, w6, l6, ng6, w3 = sizes
    text = netlist
    for device, (width, length, fingers) in (("XM5", (w5, l5, ng5)), ("XM6", (w6, l6, ng6)),
                                             ("XM3", (w3, 1, 1)), ("XM4", (w3, 1, 1))):
        pattern = re.compile(rf"^({device}_(?:hi|lo) .*?) w=\S+ l=\S+ ng=\S+", re.M)
        text, count = pattern.subn(rf"\1 w={width}u l={length}u ng={fingers}", text)
        if count != 2:
            raise ValueError(f"found {count} of the two {device} devices in the cmp_pair netlist")
    return text


def tail_deck(sizes):
    """DC currents of one tail pair from the bias block's vtail, drains at TAIL_VDS."""
    w5, l5, ng5, w6, l6, ng6, _ = sizes
    return "\n".join([
        "tail current ratio",
        "vdda vdda 0 {vdd}",
        "ibias vdda ibias 5u",
        "xbias vdda 0 ibias vbp vbpc vbnc vbn vtail vtop bias",
        ".nodeset v(ibias)=0.4 v(vbnc)=0.5 v(vbp)={vdd-0.47} v(vbpc)={vdd-0.6} v(vtail)=0.39 v(vtop)=0.2",
        f"vd5 d5 0 {TAIL_VDS}",
        f"vd6 d6 0 {TAIL_VDS}",
        f"x5 d5 vtail 0 0 sg13_lv_nmos w={w5}u l={l5}u ng={ng5} m=1",
        f"x6 d6 vtail 0 0 sg13_lv_nmos w={w6}u l={l6}u ng={ng6} m=1",
        ".control",
        "op",
        "let ratio = i(vd6)/i(vd5)",
        "print ratio",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, process, temp, cells, body, minutes=5):
    vdd, _ = ngspice.corner(process)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trip.raw").unlink(missing_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(body)
    return ngspice.run(deck, folder, process, vdd, temp, cells, params={"dvcm": 0}, minutes=minutes)


def run_case(folder, name, sizes, process, temp, netlist):
    case = folder / re.sub(r"\W+", "_", name) / f"{process}_{temp:+.0f}C"
    cell = case.parent / "cmp_pair.spice"
    bias = ngspice.ROOT / "build" / "netlist" / "bias.spice"
    log = simulate(case / "tail", process, temp, [bias], tail_deck(sizes))
    ratio = float(re.search(r"^ratio\s*=\s*(\S+)", log, re.M).group(1))
    simulate(case, process, temp, [cell, bias], (ngspice.ROOT / "benches" / "trip.sp").read_text())
    found = trip.trips(raw.read(case / "trip.raw"))
    return name, process, temp, ratio, 1e3 * found["hi"].volts, 1e3 * found["lo"].volts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=Path("build/ratio_sweep"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--only", help="run the named candidate alone")
    options = parser.parse_args()
    options.folder = options.folder.resolve()
    netlist = (ngspice.ROOT / "build" / "netlist" / "cmp_pair.spice").read_text()
    candidates = {name: sizes for name, sizes in CANDIDATES.items() if options.only in (None, name)}
    if not candidates:
        parser.error(f"no candidate named {options.only!r}")

    cases = []
    for name, sizes in candidates.items():
        folder = options.folder / re.sub(r"\W+", "_", name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "cmp_pair.spice").write_text(resize(netlist, sizes))
        cases += [(name, sizes, process, temp) for process in PROCESSES for temp in TEMPERATURES]
    with ThreadPoolExecutor(options.jobs) as pool:
        rows = list(pool.map(lambda case: run_case(options.folder, *case, netlist), cases))

    print(f"trip bench, dvcm 0, supply 1.08 V at ss, 1.2 V at tt, 1.32 V at ff, I6/I5 at Vds = {TAIL_VDS} V")
    print(f"{'candidate':<16}{'W5/L5 x ng':>12}{'W6/L6 x ng':>12}{'W3':>5}{'process':>8}{'temp C':>8}{'I6/I5':>7}"
          f"{'hi mV':>9}{'lo mV':>9}{'error mV':>10}")
    summary = {}
    for name, process, temp, ratio, high, low in rows:
        w5, l5, ng5, w6, l6, ng6, w3 = candidates[name]
        error = max(high - IDEAL_MV, -low - IDEAL_MV, key=abs)
        print(f"{name:<16}{f'{w5}/{l5} x{ng5}':>12}{f'{w6}/{l6} x{ng6}':>12}{w3:>5}{process:>8}{temp:>8.0f}{ratio:>7.3f}"
              f"{high:>9.2f}{low:>9.2f}{error:>+10.2f}")
        entry = summary.setdefault(name, {"errors": [], "ratios": [], "slopes": {}})
        entry["errors"].append(error)
        entry["ratios"].append(ratio)
        entry["slopes"].setdefault(process, {})[temp] = (high - low) / 2

    print()
    print(f"{'candidate':<16}{'worst error mV':>16}{'largest I6/I5':>15}" +
          "".join(f"{f'slope {process} uV/K':>18}" for process in PROCESSES))
    for name, entry in summary.items():
        slopes = []
        for process in PROCESSES:
            trips = entry["slopes"][process]
            slopes.append(1e3 * (trips[TEMPERATURES[-1]] - trips[TEMPERATURES[0]]) / (TEMPERATURES[-1] - TEMPERATURES[0]))
        largest = max(entry["ratios"])
        flag = "" if largest <= RATIO_LIMIT else "  I6/I5 over the limit"
        print(f"{name:<16}{max(entry['errors'], key=abs):>+16.2f}{largest:>15.3f}" +
              "".join(f"{slope:>+18.0f}" for slope in slopes) + flag)
    return 0


if __name__ == "__main__":
    sys.exit(main())
