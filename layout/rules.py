#!/usr/bin/env python3
"""Our own measure of two SG13G2 layout rules: substrate tie reach (LU.b) and wide-line spacing."""

import argparse
import math
import pathlib
import sys
from collections import Counter, namedtuple

import klayout.db as db

# GDS layer and datatype, from the layer table of the SG13G2 layout rules
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD:block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# A layout with none of these cannot be what we meant to check
SUBJECT_LAYERS = ["Activ", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

TIE_REACH = 20.0

# rule, layer, line wider than, parallel run above, space at least (um), exempt area
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22, None),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6, None),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24, None) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6, None) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, "IND"),
]

RULES = ["LU.b"] + [row[0] for row in WIDE_SPACING]

Violation = namedtuple("Violation", "rule box detail")


class RuleCheckError(Exception):
    """The check could not run on this layout."""


def load(path, cell_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleCheckError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleCheckError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleCheckError(f"{path} has no cell {cell_name}")

    # A region built on a shape iterator reads the layout only when used, and
    # the layout is gone once we return, so the shapes are copied in here.
    layers = {name: db.Region() for name in LAYERS}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is not None:
            layers[name].insert(cell.begin_shapes_rec(index))
    if all(layers[name].is_empty() for name in SUBJECT_LAYERS):
        raise RuleCheckError(f"cell {cell_name} has no shapes on {', '.join(SUBJECT_LAYERS)}")
    return layers, layout.dbu


def disc(radius, vertices=128):
    # Vertices sit on the circle, so the reach falls short of the radius by
    # at most 6 nm between them, which errs towards flagging.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / vertices)),
                                round(radius * math.sin(2 * math.pi * k / vertices)))
                       for k in range(vertices)])


def box_um(box, dbu):
    return tuple(round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top))


def tie_reach(layers, dbu):
    # derived layers as the layout rules define them
    outside_pwell = (layers["NWell"] | layers["PWell:block"]) - layers["PWell"]
    nplus = layers["Activ"] - layers["pSD"] - layers["nSD:block"] - outside_pwell
    pplus = (layers["Activ"] & layers["pSD"]) - outside_pwell

    # a tie needs a contact under Metal1
    contacts = layers["Cont"].inside(layers["Metal1"]).inside(pplus)
    ties = pplus.interacting(contacts)

    reach = ties.minkowski_sum(disc(TIE_REACH / dbu))
    return [Violation("LU.b", box_um(part.bbox(), dbu),
                      f"{part.area() * dbu**2:.3f} um2 of N+ Activ beyond {TIE_REACH:g} um of a substrate tie")
            for part in (nplus - reach).each()]


def wide_spacing(layers, dbu):
    found = []
    for rule, layer, width, run, space, exempt in WIDE_SPACING:
        lines = layers[layer].merged()
        half = round(width / dbu / 2)
        wide = (lines - layers[exempt] if exempt else lines).sized(-half).sized(half)

        # A line shares its edges with its own wide part, and with shielding on
        # those edges hide every space whose far side is wide as well. We turn
        # shielding off and drop the pair that then comes back from the other side.
        pairs = lines.separation_check(wide, round(space / dbu), shielded=False,
                                       min_projection=round(run / dbu) + 1)
        found += {Violation(rule, box_um(pair.bbox(), dbu),
                            f"space {pair.distance() * dbu:.3f} um beside a line wider than {width:g} um,"
                            f" at least {space:g} um")
                  for pair in pairs.each()}
    return found


def check(path, cell_name):
    layers, dbu = load(path, cell_name)
    return tie_reach(layers, dbu) + wide_spacing(layers, dbu)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", required=True, help="cell to check, with everything below it")
    args = parser.parse_args(argv)

    try:
        violations = check(args.gds, args.cell)
    except RuleCheckError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    for violation in sorted(violations):
        x1, y1, x2, y2 = violation.box
        print(f"{violation.rule:7} ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um  {violation.detail}")
    counts = Counter(violation.rule for violation in violations)
    for rule in RULES:
        print(f"{rule}: {counts[rule]}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
