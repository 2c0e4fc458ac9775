#!/usr/bin/env python3
"""Measure the latch-up rule LU.b and the wide-line spacing rules of IHP SG13G2 on a drawn cell.

The layers and derivations are those of the kit's own KLayout DRC deck
(libs.tech/klayout/tech/drc). The figures are margins for the designer; the kit's DRC,
run by the sign-off, stays the judge.

Exit status: 0 when every figure was measured with a margin of zero or more, 1 when a
margin is negative or a rule fails outright, 2 when the layout cannot be measured.
"""
import argparse
import math
import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# a cell without these cannot be measured; the other metals may be absent
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["Metal1"]}

LU_B_LIMIT = 20.0

# name, layer, wider than (um), parallel run above (um), minimum space (um), search window (um)
SPACING_RULES = [
    ("m1_e", "Metal1", 0.3, 1.0, 0.22, 5.0),
    ("m1_f", "Metal1", 10.0, 10.0, 0.6, 10.0),
    *[(f"m{n}_e", f"Metal{n}", 0.39, 1.0, 0.24, 5.0) for n in range(2, 6)],
    *[(f"m{n}_f", f"Metal{n}", 10.0, 10.0, 0.6, 10.0) for n in range(2, 6)],
    # TM2.bR is a recommended rule, checked by the deck unless no_recommended is set
    ("tm2_br", "TopMetal2", 5.0, 50.0, 5.0, 100.0),
]

# the disc that grows the ties is a polygon inscribed in the circle
DISC_POINTS = 256


class LayoutError(Exception):
    pass


class RuleFailure(Exception):
    pass


def load(path, top_name):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with open(path, "rb") as stream:
        head = stream.read(4)

    # a GDS stream opens with its HEADER record; other formats are read by KLayout too
    if head != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path}: not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path}: expected one top cell, found {names}")
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def disc(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISC_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISC_POINTS)))
              for k in range(DISC_POINTS)]
    return db.Polygon(points)


def lu_b(layout, top):
    """Largest distance from any point of N+ Activ in the p-well to the nearest substrate tie.

    Returns the distance in um, or None when there is no N+ Activ in the p-well.
    """
    layers = {name: region(layout, top, layer) for name, layer in
              [("activ", ACTIV), ("nsd_block", NSD_BLOCK), ("psd", PSD), ("nwell", NWELL),
               ("pwell_block", PWELL_BLOCK), ("digisub", DIGISUB)]}

    # derivations as in the kit's deck
    chip = db.Region(top.bbox())
    digisub_gap = layers["digisub"] - layers["digisub"].sized(-to_dbu(layout, 0.001))
    pwell = chip - layers["pwell_block"] - layers["nwell"] - digisub_gap
    nactiv = layers["activ"] - (layers["psd"] + layers["nsd_block"])
    ptap = (layers["activ"] & layers["psd"]) & pwell
    nact_fet = nactiv & pwell

    if nact_fet.is_empty():
        return None
    if ptap.is_empty():
        raise RuleFailure("N+ Activ outside NWell but no substrate tie (pSD Activ outside NWell)")

    # The deck flags an N+ area only when no part of it lies within 20 um of a tie, grown
    # in octagon steps. The rule text asks for every portion, so the figure here is the
    # largest Euclidean distance from any N+ point, which is never below the deck's view.
    def covered(radius):
        grown = ptap.minkowski_sum(disc(radius)) + ptap
        return (nact_fet - grown).is_empty()

    low, high = 0, int(chip.bbox().width() + chip.bbox().height()) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle

    # Resolution: the inscribed 256-gon reaches cos(pi/256) of its radius, so the figure is
    # an upper bound at most 1 dbu plus 0.008 % above the exact distance (0.003 um at 20 um).
    return high * layout.dbu


def wide_space(layout, metal, wider, run, window, exclude=None):
    """Smallest space beside a line wider than `wider` over a parallel run above `run`.

    Follows the deck: the wide part is the metal opened by half the width, and the space
    is a separation check of the metal against it with a projection of at least run + 1 nm.
    Returns (space in um, None), or (None, reason) when nothing qualifies.
    """
    half = to_dbu(layout, wider / 2)
    base = metal - exclude if exclude is not None else metal
    wide = base.sized(-half).sized(half)
    if wide.is_empty():
        return None, "no line wider than {:g} um".format(wider)

    min_projection = to_dbu(layout, run + 0.001)

    # Shielding is off, unlike the deck's default. The wide part's own edges lie on the
    # metal edges and shield a space between two wide lines, so two 0.5 um Metal1 lines
    # 0.21 um apart give no pair with shielding on. The smallest space is unaffected.
    def pairs(distance):
        return metal.separation_check(wide, distance, False, db.Region.Euclidian, None,
                                      min_projection, None, False)

    # bisect on the check distance, so the figure is the smallest space the deck's own
    # check would flag; the projection length does not depend on the distance
    low, high = 0, to_dbu(layout, window)
    if pairs(high).is_empty():
        return None, "no space below {:g} um beside a line wider than {:g} um over a run above {:g} um".format(
            window, wider, run)
    while high - low > 1:
        middle = (low + high) // 2
        if pairs(middle).is_empty():
            low = middle
        else:
            high = middle
    space = min(pair.distance() for pair in pairs(high).each())
    return space * layout.dbu, None


def figure(value):
    return f"{value:.3f}"


def measure(path, top_name):
    layout, top = load(path, top_name)
    for name, layer in REQUIRED.items():
        if region(layout, top, layer).is_empty():
            raise LayoutError(f"{path}: no {name} ({layer[0]}/{layer[1]}) in {top.name}")

    lines, failed = [], False

    try:
        distance = lu_b(layout, top)
    except RuleFailure as failure:
        lines.append(f"lu_b_max_um = none ({failure}, limit {LU_B_LIMIT:g})")
        failed = True
    else:
        if distance is None:
            lines.append(f"lu_b_max_um = none (no N+ Activ outside NWell, limit {LU_B_LIMIT:g})")
        else:
            margin = LU_B_LIMIT - distance
            failed |= margin < 0
            lines.append(f"lu_b_max_um = {figure(distance)} (limit {LU_B_LIMIT:g}, margin {figure(margin)})")

    inductor = region(layout, top, IND)
    for name, metal_name, wider, run, limit, window in SPACING_RULES:
        metal = region(layout, top, METALS[metal_name])
        if metal.is_empty():
            lines.append(f"{name}_space_um = none (no {metal_name} in the cell, limit {limit:g})")
            continue
        exclude = inductor if metal_name == "TopMetal2" else None
        space, reason = wide_space(layout, metal, wider, run, window, exclude)
        if space is None:
            lines.append(f"{name}_space_um = none ({metal_name}: {reason}, limit {limit:g})")
            continue
        margin = space - limit
        failed |= margin < 0
        lines.append(f"{name}_space_um = {figure(space)} (limit {limit:g}, margin {figure(margin)})")
    return lines, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the single top cell)")
    args = parser.parse_args()

    try:
        lines, failed = measure(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if failed:
        print("layout_rules: a rule is missed (negative margin or no tie)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
