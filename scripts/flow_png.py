#!/usr/bin/env python3
"""Picture of the sequencer's routed layout from the flow's GDS, small enough to commit."""

import argparse
import sys
from pathlib import Path

from layout_png import render

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sequencer" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "img" / "sequencer_layout.png"
WIDTH = 640
LARGEST_KB = 150

# GDS layers of Metal1 to Metal5, TopMetal1 and TopMetal2; the cells' own layers would make the file too large
METALS = {8, 10, 30, 50, 67, 126, 134}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path, nargs="?", default=GDS)
    parser.add_argument("png", type=Path, nargs="?", default=PNG)
    options = parser.parse_args(argv)
    try:
        width, height = render(options.gds, options.png, "sequencer", WIDTH, METALS)
    except RuntimeError as error:
        print(f"flow_png: {error}", file=sys.stderr)
        return 1
    size = options.png.stat().st_size / 1024
    if size > LARGEST_KB:
        print(f"flow_png: {options.png} is {size:.0f} kB, over {LARGEST_KB} kB", file=sys.stderr)
        return 1
    print(f"{options.png}: {width} x {height} px, {size:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
