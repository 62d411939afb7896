# Latch-up and wide-metal rule measure

import argparse
import os
import sys

import klayout.db as db

# Kit layers (sg13g2 layer table)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH = 20.0

# Wide-metal spacing: (layer, width above, parallel run above, space)
WIDE_RULES = []
for name, number in [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67)]:
    width = 0.30 if number == 8 else 0.39
    space = 0.22 if number == 8 else 0.24
    WIDE_RULES.append((name, (number, 0), width, 1.0, space))
    WIDE_RULES.append((name, (number, 0), 10.0, 10.0, 0.6))
WIDE_RULES.append(("TopMetal2", (134, 0), 5.0, 50.0, 5.0))


def load(path, cell_name):
    if not os.path.isfile(path):
        raise SystemExit("rules: error: %s does not exist" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit("rules: error: %s can't be read (%s)" % (path, str(error).splitlines()[0]))
    tops = [cell for cell in layout.top_cells()]
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise SystemExit("rules: error: %s has no cell %s" % (path, cell_name))
    elif len(tops) == 1:
        top = tops[0]
    else:
        raise SystemExit("rules: error: %s has %d top cells, name one with --cell" % (path, len(tops)))
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def where(layout, box):
    center = box.center()
    return "(%.3f, %.3f)" % (center.x * layout.dbu, center.y * layout.dbu)


# Measure LU.b
# Activ is N+ where nSD covers it, or where neither pSD nor the nSD block does (the kit's default
# implant is n). A substrate tie is P+ Activ outside NWell that carries at least one contact.
def latch_up(layout, top):
    activ = region(layout, top, ACTIV)
    n_select = region(layout, top, NSD) | (activ - (region(layout, top, PSD) | region(layout, top, NSD_BLOCK)))
    n_plus = activ & n_select
    p_plus = activ - n_plus
    nwell = region(layout, top, NWELL)
    ties = (p_plus - nwell).interacting(region(layout, top, CONT))
    exposed = n_plus - nwell
    reach = int(round(TIE_REACH / layout.dbu))

    # Grow the ties by a 64-sided polygon inside the circle, which errs towards flagging
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 64)
    covered = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    far = (exposed - covered).merged()
    return [where(layout, polygon.bbox()) for polygon in far.each()], exposed.count(), ties.count()


# Measure the wide-metal spacing
# Wide parts are what survives an opening by half the width. The space is checked among the wide parts
# and from them to the rest of the layer, counting only pairs whose projection exceeds the run.
# A check from the wide parts to the whole layer would find nothing, because KLayout does not measure
# between overlapping shapes.
def wide_spacing(layout, top, pair, width, run, space):
    metal = region(layout, top, pair)
    half = int(width / layout.dbu) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    limit = int(round(space / layout.dbu))
    projection = int(round(run / layout.dbu)) + 1
    pairs = list(wide.space_check(limit, False, db.Metrics.Projection, None, projection).each())
    pairs += list(wide.separation_check(metal - wide, limit, False, db.Metrics.Projection, None, projection).each())
    return [where(layout, pair.bbox()) for pair in pairs]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args()

    layout, top = load(args.gds, args.cell)
    print("rules: %s, cell %s" % (args.gds, top.name))
    failures = 0

    far, exposed, ties = latch_up(layout, top)
    print("rules: LU.b, %d N+ areas outside NWell, %d substrate ties, %d violations" % (exposed, ties, len(far)))
    for spot in far:
        print("  LU.b: N+ farther than %g um from a substrate tie at %s" % (TIE_REACH, spot))
    failures += len(far)

    for name, pair, width, run, space in WIDE_RULES:
        spots = wide_spacing(layout, top, pair, width, run, space)
        print("rules: %s space %g um beside lines wider than %g um over runs above %g um, %d violations"
              % (name, space, width, run, len(spots)))
        for spot in spots:
            print("  %s: space under %g um at %s" % (name, space, spot))
        failures += len(spots)

    print("rules: %s" % ("PASS" if failures == 0 else "FAIL, %d violations" % failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
