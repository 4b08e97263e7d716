# Layout rule check: LU.b and wide-metal spacing
import argparse
import math
import os
import sys

import klayout.db as db

# Layers and datatypes of sg13g2.map and sg13g2.lyp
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

LATCHUP_DISTANCE = 20.0

# Wide-metal spacing rules of the kit's deck, as (rule, layer, width, run, space) in um.
# Each rule applies when at least one of the two lines is wider than the width and
# their parallel run is longer than the run, as in beol/5_16_metal1.drc,
# beol/5_17_metaln.drc and beol/5_25_topmetal2.drc.
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (f"M{number}.{letter}", f"Metal{number}", width, run, space)
    for number in range(2, 6)
    for letter, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def fail(message):
    print(f"error: {message}")
    sys.exit(2)


def read_top(path, top_name):
    if not os.path.isfile(path):
        fail(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")

    if layout.cells() == 0:
        fail(f"{path} is empty")

    if top_name:
        if not layout.has_cell(top_name):
            fail(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, name one with --top")
        top = tops[0]

    if top.bbox().empty():
        fail(f"{path}: cell {top.name} is empty")
    return layout, top


def box_text(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def circle(radius):
    # Circumscribe the polygon so that every point within the radius is covered
    # The deck grows ties in octagon steps instead, which reach up to 8% farther
    # on the diagonals.
    sides = 256
    outer = radius / math.cos(math.pi / sides)
    return db.Polygon([
        db.Point(round(outer * math.cos(2 * math.pi * (i + 0.5) / sides)),
                 round(outer * math.sin(2 * math.pi * (i + 0.5) / sides)))
        for i in range(sides)
    ])


def farthest_from(piece, ties, lower, dbu):
    # Bisect on the tie distance that covers the whole piece, to 10 nm
    def covered(distance):
        return (piece - ties.minkowski_sum(circle(distance / dbu)).merged()).is_empty()

    upper = 2 * lower
    while not covered(upper):
        lower, upper = upper, 2 * upper
    while upper - lower > 0.01:
        middle = (lower + upper) / 2
        if covered(middle):
            upper = middle
        else:
            lower = middle
    return upper


def check_latchup(layout, top, layer):
    dbu = layout.dbu
    activ = layer(ACTIV)

    # Build the deck's regions from ihp-sg13g2.drc
    digisub = layer(DIGISUB)
    outside_pwell = layer(NWELL) + layer(PWELL_BLOCK) + (digisub - digisub.sized(-1))
    nactiv = activ - (layer(PSD) + layer(NSD_BLOCK))
    pactiv = activ & layer(PSD)
    nact_fet = nactiv - outside_pwell
    ptap = pactiv - outside_pwell

    # Flag N+ beyond 20 um of every tie (LU.b)
    # The deck drops a whole N+ shape once any part of it reaches a sized tie,
    # so the far end of a long shape passes there. This check follows the rule
    # text ("any portion of N+Activ") and is stricter.
    reach = ptap.minkowski_sum(circle(LATCHUP_DISTANCE / dbu)).merged()
    violations = []
    for piece in (nact_fet - reach).each_merged():
        piece = db.Region(piece)
        if ptap.is_empty():
            measured = "no substrate tie in the cell"
        else:
            distance = farthest_from(piece, ptap, LATCHUP_DISTANCE, dbu)
            measured = f"{distance:.2f} um from the nearest tie, limit {LATCHUP_DISTANCE:g} um"
        violations.append(f"LU.b Activ {ACTIV[0]}/{ACTIV[1]} N+ at {box_text(piece.bbox(), dbu)}: {measured}")
    return violations


def check_wide_spacing(layout, top, layer):
    dbu = layout.dbu
    violations = []
    for rule, name, width, run, space in WIDE_SPACING:
        metal = layer(METALS[name])
        if rule == "TM2.bR":
            metal_wide = metal - layer(IND)
        else:
            metal_wide = metal

        # Keep the parts wider than the width, then check space to them
        # Turn shielding off. Each wide part lies on its own line, whose edge
        # shields it, so two wide lines would pass, as they do in the kit's deck.
        half = round(width / 2 / dbu)
        wide = metal_wide.sized(-half).sized(half)
        pairs = metal.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1,
                                       shielded=False)

        # Report each gap once, since both lines of a wide pair see it
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            if (box, pair.distance()) in seen:
                continue
            seen.add((box, pair.distance()))
            violations.append(
                f"{rule} {name} {METALS[name][0]}/{METALS[name][1]} at {box_text(box, dbu)}: "
                f"space {pair.distance() * dbu:.3f} um, limit {space:g} um")
    return violations


def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal spacing rules of IHP SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    layout, top = read_top(arguments.gds, arguments.top)
    print(f"checking {top.name} in {arguments.gds}")

    # Flatten each layer once
    regions = {}
    shape_count = 0

    def layer(spec):
        nonlocal shape_count
        if spec not in regions:
            index = layout.find_layer(*spec)
            if index is None:
                regions[spec] = db.Region()
            else:
                regions[spec] = db.Region(top.begin_shapes_rec(index))
                shape_count += regions[spec].count()
        return regions[spec]

    print(f"checking LU.b at {LATCHUP_DISTANCE:g} um")
    violations = check_latchup(layout, top, layer)
    print(f"checking {len(WIDE_SPACING)} wide-metal spacing rules")
    violations += check_wide_spacing(layout, top, layer)

    if shape_count == 0:
        fail(f"{top.name} has no shapes on the checked layers")

    for violation in violations:
        print(violation)
    if violations:
        print(f"FAIL {top.name}: {len(violations)} violations in {shape_count} shapes")
        return 1
    print(f"PASS {top.name}: {shape_count} shapes checked, no LU.b or wide-metal spacing violations")
    return 0


if __name__ == "__main__":
    sys.exit(main())
