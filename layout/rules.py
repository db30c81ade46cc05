#!/usr/bin/env python3
"""Own measure of LU.b and of the space beside wide metal on a finished GDS.

python3 layout/rules.py GDS [TOP] prints each violation with its place and a
count per rule, and exits with 1 on any violation and with 2 when the file or
its top cell cannot be read. Layers, the N+ area and the substrate tie are
derived as in the kit's KLayout DRC deck. LU.b is measured on every part of an
N+ area, not on the area as a whole.
"""

import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Digisub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# points on the circle that the tie reach is drawn with; the polygon lies
# inside the circle, so a part up to 1.5 nm short of 20 um can still be flagged
REACH_POINTS = 256


@dataclass(frozen=True)
class WideSpacing:
    rule: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


WIDE_SPACING = [
    WideSpacing("M1.e", "Metal1", 0.3, 1.0, 0.22),
    WideSpacing("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(WideSpacing(f"M{n}.{kind}", f"Metal{n}", *values)
      for n in range(2, 6)
      for kind, values in (("e", (0.39, 1.0, 0.24)), ("f", (10.0, 10.0, 0.6)))),
    WideSpacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

RULES = ["LU.b"] + [spacing.rule for spacing in WIDE_SPACING]


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    layer: str
    box: db.DBox
    detail: str

    def __str__(self):
        name = f"{self.layer} {LAYERS[self.layer][0]}/{LAYERS[self.layer][1]}"
        place = (f"({self.box.left:.3f}, {self.box.bottom:.3f}) to "
                 f"({self.box.right:.3f}, {self.box.top:.3f}) um")
        return f"{self.rule}: {name} at {place}, {self.detail}"


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if top_name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise LayoutError(f"{path} has top cells {tops}, name one")
        top_name = tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise LayoutError(f"no cell {top_name} in {path}")
    if cell.bbox().empty():
        raise LayoutError(f"cell {top_name} in {path} holds no shapes")
    return layout, cell


def shapes(layout, cell, name):
    index = layout.find_layer(db.LayerInfo(*LAYERS[name]))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def latchup_violations(layout, cell):
    region = {name: shapes(layout, cell, name) for name in LAYERS}

    # substrate as the kit derives it
    digisub_edge = region["Digisub"] - region["Digisub"].sized(-1)
    substrate = db.Region(cell.bbox()) - region["NWell"] - region["PWell.block"] - digisub_edge

    n_active = region["Activ"] - (region["pSD"] + region["nSD.block"])
    p_active = region["Activ"] & region["pSD"]
    n_plus = n_active & substrate
    ties = p_active & substrate

    # every part counts, so an area that only touches the reach still fails
    radius = to_dbu(layout, TIE_REACH_UM)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), REACH_POINTS)
    reach = (ties + ties.minkowski_sum(disc)).merged()
    beyond = (n_plus - reach).merged()

    found = []
    for polygon in beyond.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        found.append(Violation("LU.b", "Activ", box,
                               f"N+ area beyond {TIE_REACH_UM:g} um of a substrate tie"))
    return found


def spacing_violations(layout, cell, spacing):
    metal = shapes(layout, cell, spacing.layer)
    candidates = metal - shapes(layout, cell, "IND") if spacing.layer == "TopMetal2" else metal
    half = to_dbu(layout, spacing.width_um / 2)
    wide = candidates.sized(-half).sized(half)

    # unshielded, because each wide edge lies on an edge of the metal itself,
    # which would otherwise shield every gap between two wide lines
    pairs = metal.separation_check(wide, to_dbu(layout, spacing.space_um),
                                   min_projection=to_dbu(layout, spacing.run_um) + 1,
                                   shielded=False)

    # two wide lines report each gap from both sides, so join the markers
    markers = pairs.polygons().merged()
    found = []
    for marker in markers.each():
        area = marker.bbox()
        space = min(pair.distance() for pair in pairs.each() if pair.bbox().inside(area))
        detail = (f"space {space * layout.dbu:.3f} um beside a line wider than "
                  f"{spacing.width_um:g} um, at least {spacing.space_um:g} um needed")
        found.append(Violation(spacing.rule, spacing.layer, area.to_dtype(layout.dbu), detail))
    return found


def check(path, top_name=None):
    layout, cell = load(path, top_name)
    found = latchup_violations(layout, cell)
    for spacing in WIDE_SPACING:
        found += spacing_violations(layout, cell, spacing)
    return cell.name, found


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [TOP]", file=sys.stderr)
        return 2
    try:
        top, found = check(*argv[1:])
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    for violation in found:
        print(violation)
    counts = Counter(violation.rule for violation in found)
    print(f"layout rules of {top} in {argv[1]}:")
    for rule in RULES:
        print(f"  {rule:7s} {counts[rule]}")
    print(f"{len(found)} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
