"""Latch-up tie distance (LU.b) and the space beside wide lines, measured on a GDS of the IHP SG13G2 kit.

Both are measured on the flattened top cell with the layers and derivations of the kit's own KLayout
DRC deck, and printed as figures. Nothing is judged here, and the command fails only when the layout
cannot be read.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}

GDS_HEADER = b"\x00\x06\x00\x02"
LUB_UM = 20.0
CIRCLE_POINTS = 256
SEARCH = 4


@dataclass(frozen=True)
class WideRule:
    name: str
    layer: str
    width: float
    run: float
    space: float


WIDE_RULES = (
    WideRule("M1.e", "metal1", 0.3, 1.0, 0.22),
    WideRule("M1.f", "metal1", 10.0, 10.0, 0.6),
    *(rule for n in range(2, 6) for rule in (WideRule(f"M{n}.e", f"metal{n}", 0.39, 1.0, 0.24),
                                            WideRule(f"M{n}.f", f"metal{n}", 10.0, 10.0, 0.6))),
    WideRule("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
)


class RulesError(ValueError):
    pass


@dataclass
class TieDistance:
    nplus: int
    ties: int
    distance: float = None
    where: tuple = None


@dataclass
class Wide:
    rule: WideRule
    lines: int
    space: float = None
    where: tuple = None

    @property
    def margin(self):
        return None if self.space is None else self.space - self.rule.space


def load(path, name=None):
    """The layout and its top cell, or the named cell."""
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no GDS file at {path}")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RulesError(f"{path} does not start with a GDS header record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path} is not a readable GDS: {error}") from None

    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RulesError(f"{path} has no cell {name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise RulesError(f"{path} has {len(tops)} top cells, so the cell must be named with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise RulesError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


# N+ and ties as the kit's deck derives them:
#   pwell    = cell extent - PWell:block (46/21) - NWell (31/0) - the 1 nm rim inside DigiSub (60/0)
#   N+ activ = Activ (1/0) - (pSD (14/0) + nSD:block (7/21)), so nSD itself is not needed
#   P+ activ = Activ & pSD
#   N+ area  = N+ activ & pwell (the deck's nact_fet), tie = P+ activ & pwell (its ptap)
def nplus_and_ties(layout, cell):
    activ, psd, nsd_block, nwell, pwell_block, digisub = (
        region(layout, cell, pair) for pair in (ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB))
    rim = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - rim
    nactiv = activ - (psd + nsd_block)
    return (nactiv & pwell).merged(), (activ & psd & pwell).merged()


def grown(ties, radius):
    """Ties grown by a polygon inscribed in a circle of the radius (dbu)."""
    step = 2 * math.pi / CIRCLE_POINTS
    circle = db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                         for k in range(CIRCLE_POINTS)])
    return ties.minkowski_sum(circle)


def farthest(nplus, ties, dbu):
    """Largest distance (um) from any point of nplus to the nearest tie, and where (x, y) it lies.

    The radius is bisected down to one database unit. The circle is an inscribed polygon on the grid,
    so the figure can err high by 1 / cos(pi / CIRCLE_POINTS) - 1 of itself (1.5 nm at 20 um), and
    either way by a database unit.
    """
    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        return math.inf, None
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    centre = min(polygon.bbox().center() for polygon in (nplus - grown(ties, low)).each())
    return high * dbu, (centre.x * dbu, centre.y * dbu)


def latchup(layout, cell):
    nplus, ties = nplus_and_ties(layout, cell)
    distance, where = farthest(nplus, ties, layout.dbu)
    return TieDistance(nplus.count(), ties.count(), distance, where)


# wide line as the deck's M1.e, Mn.e/f and TM2.bR derive it: the metal opened by half the width
# (sized in, then out), so only parts wider than the width remain. Its space is checked against all
# metal of the layer with the projection metric and a parallel run of at least run + 1 nm, and
# TopMetal2 under IND is not counted as wide.
def wide_space(layout, cell, rule):
    metal = region(layout, cell, METALS[rule.layer])
    source = metal - region(layout, cell, IND) if rule.layer == "topmetal2" else metal
    half = round(rule.width / 2 / layout.dbu)
    wide = source.sized(-half).sized(half).merged()
    found = Wide(rule, wide.count())
    if not found.lines:
        return found

    # the search reaches past the rule so that the least space is found, not only violations. It is
    # unshielded because the metal's own edge on a wide line shields that line from the metal facing
    # it, so a shielded check (the deck's) never measures between two wide lines.
    reach, run = round(SEARCH * rule.space / layout.dbu), round((rule.run + 0.001) / layout.dbu)
    pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None, run, None, False)
    nearest = min(((pair.distance(), pair.bbox().center()) for pair in pairs.each()), default=None)
    if nearest is not None:
        distance, centre = nearest
        found.space = distance * layout.dbu
        found.where = (centre.x * layout.dbu, centre.y * layout.dbu)
    return found


def measure(path, name=None):
    layout, cell = load(path, name)
    return cell.name, latchup(layout, cell), [wide_space(layout, cell, rule) for rule in WIDE_RULES]


def layer_worst(wides):
    """Per metal layer: (wide lines, the result with the least margin or None)."""
    table = {}
    for found in wides:
        lines, worst = table.get(found.rule.layer, (0, None))
        lines = max(lines, found.lines)
        if found.margin is not None and (worst is None or found.margin < worst.margin):
            worst = found
        table[found.rule.layer] = (lines, worst)
    return table


def place(where):
    return f"({where[0]:.3f}, {where[1]:.3f})"


def report(cell, tie, wides, out=None):
    out = out or sys.stdout
    print(f"cell {cell}", file=out)
    if not tie.nplus:
        print("LU.b: no N+ area outside an NWell, so there is no distance to measure", file=out)
    elif not tie.ties:
        print(f"LU.b: {tie.nplus} N+ areas outside an NWell and no substrate tie", file=out)
    else:
        print(f"LU.b: {tie.nplus} N+ areas, {tie.ties} ties, farthest point {tie.distance:.3f} um from a tie "
              f"at {place(tie.where)} (rule {LUB_UM:g} um)", file=out)

    print(f"{'rule':<8}{'layer':<11}{'wide':>6}{'space um':>10}{'rule um':>9}{'margin um':>11}  at", file=out)
    for found in wides:
        if found.space is None:
            note = "no wide line" if not found.lines else \
                f"no neighbour within {SEARCH * found.rule.space:g} um over a run above {found.rule.run:g} um"
            print(f"{found.rule.name:<8}{found.rule.layer:<11}{found.lines:>6}{'':>10}{found.rule.space:>9.2f}{'':>11}  {note}", file=out)
        else:
            print(f"{found.rule.name:<8}{found.rule.layer:<11}{found.lines:>6}{found.space:>10.3f}{found.rule.space:>9.2f}"
                  f"{found.margin:>+11.3f}  {place(found.where)}", file=out)

    print(f"rules.lub_nplus_areas = {tie.nplus}", file=out)
    print(f"rules.lub_ties = {tie.ties}", file=out)
    if tie.distance is not None:
        print(f"rules.lub_distance_um = {tie.distance:.3f}", file=out)
    if tie.where is not None:
        print(f"rules.lub_worst_x_um = {tie.where[0]:.3f}", file=out)
        print(f"rules.lub_worst_y_um = {tie.where[1]:.3f}", file=out)
    margins = []
    for layer, (lines, worst) in layer_worst(wides).items():
        print(f"rules.{layer}_wide_lines = {lines}", file=out)
        if worst is not None:
            print(f"rules.{layer}_wide_space_um = {worst.space:.3f}", file=out)
            print(f"rules.{layer}_wide_rule_um = {worst.rule.space:g}", file=out)
            margins.append(worst.margin)
    if margins:
        print(f"rules.wide_space_margin_um = {min(margins):.3f}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m weytrip.rules", description=__doc__.split("\n")[0])
    parser.add_argument("gds", type=Path, help="layout to measure")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    options = parser.parse_args(argv)
    try:
        report(*measure(options.gds, options.cell))
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
