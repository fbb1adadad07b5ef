"""Spacing of the thick-oxide marker and its n-implant on a drawn GDS.

The kit's KLayout deck that the sign-off runs does not code these two rules of
the SKY130 periphery rules, and Magic's rules miss a thin p-tap beside a thick
n-device, so this own check stands in for them:

  diff/tap.23  diff or tap outside hvi (75/20) to hvi, at least 0.18 um
  hvntm.6a     p+ tap outside hvi and n-well to hvntm (125/20), at least 0.185 um

Distances are euclidean. The kit's other KLayout deck codes both rules too, but
only with its front-end checks on, which it holds off. The exception of hvntm.6a
for a tap's diff-butting edge is not coded: no thin tap of the drawn stage
touches a thick-oxide diffusion.

    python3 scripts/hv_rules.py build/layout/stage.gds [CELL]

prints each violation and exits 1 if there is any, and 2 if the cell is missing
or holds no diffusion, tap or marker to check, which is never a pass.
"""

import sys

import klayout.db as db

LAYERS = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "hvi": (75, 20), "hvntm": (125, 20)}
NEEDED = ("diff", "tap", "hvi", "hvntm")


def check(layout, cell):
    """The layers of NEEDED that hold no shape, and each rule's name, its limit and
    the edge pairs that break it, in um."""
    shapes = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        shapes[name] = region.merged()
    empty = [name for name in NEEDED if shapes[name].is_empty()]
    hvi, tap = shapes["hvi"], shapes["tap"]
    rules = (
        ("diff/tap.23", 0.18, hvi, (shapes["diff"] + tap).merged().outside(hvi)),
        ("hvntm.6a", 0.185, shapes["hvntm"], tap.outside(hvi).not_interacting(shapes["nwell"])),
    )
    found = []
    for name, limit, marker, others in rules:
        edges = marker.separation_check(others, int(round(limit / layout.dbu)), False, db.Metrics.Euclidian)
        found.append((name, limit, [e.to_dtype(layout.dbu) for e in edges.each()]))
    return empty, found


def main(gds, cellname="stage"):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cellname)
    if cell is None:
        print(f"hv_rules: no cell {cellname} in {gds}")
        return 2
    empty, found = check(layout, cell)
    if empty:
        print(f"hv_rules: cell {cellname} has no shapes on {', '.join(empty)}")
        return 2
    bad = 0
    for name, limit, pairs in found:
        print(f"{name} (at least {limit} um): {len(pairs)} violations")
        for pair in pairs:
            print(f"  {pair.distance():.3f} um at {pair}")
        bad += len(pairs)
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    sys.exit(main(*sys.argv[1:]))
