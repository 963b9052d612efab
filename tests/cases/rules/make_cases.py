import sys
from pathlib import Path

import klayout.db as kdb

# Layer numbers are written out here, not read through madfeed.kit, so a wrong name there shows up.
GDS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def draw(layout, cell, shapes):
    for name, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*GDS[name])).insert(kdb.DBox(x1, y1, x2, y2))


def flat(shapes):
    layout = new_layout()
    draw(layout, layout.create_cell("TOP"), shapes)
    return layout


# LU.B SHAPES

def tie(x, y, cont=True):
    shapes = [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if cont:
        shapes.append(("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


def nplus_right(reach):
    return [("Activ", 2.0, 0.0, 1.0 + reach, 1.0)]  # far edge at reach from the tie at x 0..1


def nplus_left(reach):
    return [("Activ", -reach, 0.0, -1.0, 1.0)]


def ring(inner, width=1.0):
    outer = inner + width
    sides = [(-outer, -outer, outer, -inner), (-outer, inner, outer, outer),
             (-outer, -inner, -inner, inner), (inner, -inner, outer, inner)]
    shapes = [("Activ", *side) for side in sides]
    shapes += [("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2) for x1, y1, x2, y2 in sides]
    shapes.append(("Cont", -0.08, inner + 0.42, 0.08, inner + 0.58))
    return shapes


# WIDE-METAL SHAPES

def beside(layer, width, gap, run, neighbour=0.2, length=None):
    length = length or run + 4
    return [(layer, 0.0, 0.0, width, length),
            (layer, width + gap, 2.0, width + gap + neighbour, 2.0 + run)]


def both_sides(layer, left_gap, right_gap, run=1.2):
    return [(layer, 0.0, 0.0, 0.4, run + 4),
            (layer, -left_gap - 0.2, 2.0, -left_gap, 2.0 + run),
            (layer, 0.4 + right_gap, 2.0, 0.4 + right_gap + 0.2, 2.0 + run)]


def mirrored(shapes):
    return [(name, -x2, y1, -x1, y2) for name, x1, y1, x2, y2 in reversed(shapes)]


def notch():
    layout = new_layout()
    shape = kdb.Region(kdb.Box(0, 0, 1030, 3000)) - kdb.Region(kdb.Box(400, 1000, 630, 3000))
    layout.create_cell("TOP").shapes(layout.layer(*GDS["Metal2"])).insert(shape)  # two 0.4 um arms, 0.23 um slot
    return layout


def hierarchy():
    layout = new_layout()
    top = layout.create_cell("TOP")
    child = layout.create_cell("LINES")
    draw(layout, child, beside("Metal2", 0.4, 0.23, 1.2))
    top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(100.0, 50.0)))
    return layout


def two_tops():
    layout = new_layout()
    draw(layout, layout.create_cell("FIRST"), beside("Metal2", 0.4, 0.25, 1.2))
    layout.create_cell("SECOND")
    return layout


CASES = {
    "lu_inside": lambda: flat(tie(0, 0) + nplus_right(19.9)),
    "lu_past": lambda: flat(tie(0, 0) + nplus_right(20.1)),
    "lu_tie_without_cont": lambda: flat(tie(0, 0, cont=False) + nplus_right(5.0)),
    "lu_far_tie_with_cont": lambda: flat(tie(0, 0, cont=False) + tie(-30, 0) + nplus_right(5.0)),
    "lu_in_nwell": lambda: flat(tie(0, 0) + nplus_right(30.0) + [("NWell", 1.7, -0.5, 31.5, 1.5)]),
    "lu_explicit_nsd": lambda: flat(tie(0, 0) + nplus_right(20.1) + [("nSD", 1.8, -0.2, 21.3, 1.2)]),
    "lu_ring_inside": lambda: flat(ring(19.5) + [("Activ", -0.5, -0.5, 0.5, 0.5)]),
    "lu_ring_past": lambda: flat(ring(21.0) + [("Activ", -0.5, -0.5, 0.5, 0.5)]),
    "lu_order_a": lambda: flat(tie(0, 0) + nplus_right(22.0) + nplus_left(25.0)),
    "lu_order_b": lambda: flat(mirrored(tie(0, 0) + nplus_right(22.0) + nplus_left(25.0))),

    "m1e_inside": lambda: flat(beside("Metal1", 0.31, 0.23, 1.2, neighbour=0.16)),
    "m1e_past": lambda: flat(beside("Metal1", 0.31, 0.21, 1.2, neighbour=0.16)),
    "m1e_short": lambda: flat(beside("Metal1", 0.31, 0.21, 0.9, neighbour=0.16)),
    "m1e_narrow": lambda: flat(beside("Metal1", 0.30, 0.21, 1.2, neighbour=0.16)),
    "m2e_inside": lambda: flat(beside("Metal2", 0.4, 0.25, 1.2)),
    "m2e_past": lambda: flat(beside("Metal2", 0.4, 0.23, 1.2)),
    "m2e_short": lambda: flat(beside("Metal2", 0.4, 0.23, 0.9)),
    "m2e_narrow": lambda: flat(beside("Metal2", 0.39, 0.23, 1.2)),
    "m3e_past": lambda: flat(beside("Metal3", 0.4, 0.23, 1.2)),
    "m4e_past": lambda: flat(beside("Metal4", 0.4, 0.23, 1.2)),
    "m5e_past": lambda: flat(beside("Metal5", 0.4, 0.23, 1.2)),
    "tm1_past": lambda: flat(beside("TopMetal1", 0.4, 0.23, 1.2)),
    "m2_both_wide": lambda: flat(beside("Metal2", 0.4, 0.23, 1.2, neighbour=0.4)),
    "m1f_inside": lambda: flat(beside("Metal1", 10.5, 0.61, 10.5)),
    "m1f_past": lambda: flat(beside("Metal1", 10.5, 0.59, 10.5)),
    "m2f_inside": lambda: flat(beside("Metal2", 10.5, 0.61, 10.5)),
    "m2f_past": lambda: flat(beside("Metal2", 10.5, 0.59, 10.5)),
    "m2f_short": lambda: flat(beside("Metal2", 10.5, 0.59, 9.9)),
    "m2f_narrow": lambda: flat(beside("Metal2", 10.0, 0.59, 10.5)),
    "tm2_inside": lambda: flat(beside("TopMetal2", 5.5, 5.1, 52.0, neighbour=2.0)),
    "tm2_past": lambda: flat(beside("TopMetal2", 5.5, 4.9, 52.0, neighbour=2.0)),
    "tm2_short": lambda: flat(beside("TopMetal2", 5.5, 4.9, 49.0, neighbour=2.0)),
    "tm2_narrow": lambda: flat(beside("TopMetal2", 5.0, 4.9, 52.0, neighbour=2.0)),
    "m2_order_a": lambda: flat(both_sides("Metal2", 0.22, 0.23)),
    "m2_order_b": lambda: flat(mirrored(both_sides("Metal2", 0.22, 0.23))),
    "m2_notch": notch,
    "m2_hierarchy": hierarchy,

    "empty": lambda: flat([]),
    "no_cell": new_layout,
    "two_tops": two_tops,
}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in CASES.items():
        make().write(str(folder / f"{name}.gds"))

    (folder / "garbled.gds").write_bytes(b"this is not a layout\n" * 8)
    whole = (folder / "m2e_past.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
