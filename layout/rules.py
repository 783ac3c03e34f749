"""Latch-up reach and wide-metal spacing of a GDS, measured apart from the kit's deck.

    python3 layout/rules.py GDS

Exits 1 on a violation and 2 on a file that cannot be read.
"""
import sys
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)

# LU.b: every part of an n+ area outside a well lies within this reach of a substrate tie
TIE_REACH = 20.0

# name, layer, lines wider than this, least space, over a run longer than this
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 0.22, 1.0),
    ("M1.f", (8, 0), 10.0, 0.6, 10.0),
]
for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    WIDE_RULES += [
        (f"M{number}.e", (layer, 0), 0.39, 0.24, 1.0),
        (f"M{number}.f", (layer, 0), 10.0, 0.6, 10.0),
    ]
WIDE_RULES.append(("TM2.bR", (134, 0), 5.0, 5.0, 50.0))


class InputError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells, expected exactly one")
    top = tops[0]
    if top.bbox().empty():
        raise InputError(f"{path}: top cell {top.name} is empty")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def tie_reach(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return [], f"LU.b: no n+ area outside a well ({ties.count()} substrate ties)"

    # grow the ties by a true circle, inscribed polygons only fall short of it
    reach = int(round(TIE_REACH / layout.dbu))
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 256)
    covered = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    beyond = nplus - covered
    beyond.merge()
    area = beyond.area() * layout.dbu ** 2
    summary = (f"LU.b: {area:.3f} um2 of {nplus.area() * layout.dbu ** 2:.3f} um2 of n+ outside wells lies "
               f"beyond {TIE_REACH:g} um of a substrate tie ({ties.count()} ties)")
    places = [polygon.bbox().to_dtype(layout.dbu) for polygon in beyond.each()]
    return places, summary


def wide_spacing(layout, top, rule):
    name, layer, width, space, run = rule
    metal = region(layout, top, layer)
    if metal.is_empty():
        return [], f"{name}: no shapes on {layer[0]}/{layer[1]}"

    # wide parts: what survives shrinking by half the width and growing back
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return [], f"{name}: no line on {layer[0]}/{layer[1]} wider than {width:g} um"
    gaps = metal.separation_check(
        wide, int(round(space / layout.dbu)), False, db.Metrics.Euclidian, None,
        int(round(run / layout.dbu)) + 1, None,
    )
    places = [pair.bbox().to_dtype(layout.dbu) for pair in gaps.each()]
    summary = (f"{name}: {len(places)} gaps under {space:g} um beside lines wider than {width:g} um "
               f"over a run above {run:g} um on {layer[0]}/{layer[1]}")
    return places, summary


def check(path):
    layout, top = read(path)
    results = [tie_reach(layout, top)]
    results += [wide_spacing(layout, top, rule) for rule in WIDE_RULES]
    violations = 0
    for places, summary in results:
        print(summary)
        for box in places[:10]:
            print(f"    at {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
        violations += len(places)
    return violations


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 layout/rules.py GDS", file=sys.stderr)
        return 2
    try:
        violations = check(arguments[0])
    except InputError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    print(f"rules: {violations} violation(s) in {arguments[0]}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
