from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from madfeed import kit
from madfeed.primitive import SPIRALS_KEY, PinFileError, read_pin_file

D_TOLERANCE = 0.01  # relative, inner and outer diameter


class TurnsError(RuntimeError):
    pass


@dataclass(frozen=True)
class Measured:
    x: float  # spiral centre, um
    y: float
    turns: int
    w: float  # turn width on the left flat, um
    s: float  # space between turns, um (0 for one turn)
    d: float  # inner diameter across flats, um
    outer: float  # outer diameter across flats, um


def load(path) -> tuple:
    path = Path(path)
    if not path.is_file():
        raise TurnsError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise TurnsError(f"{path}: cannot read layout ({err})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TurnsError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def measure(layout, top) -> list:
    """One record per IND marker, from the TopMetal2 turns inside it."""
    dbu = layout.dbu
    markers = kit.region(layout, top, "IND")
    metal = kit.region(layout, top, "TopMetal2")
    found = []
    for marker in markers.each():
        turns_metal = metal & kdb.Region(marker)
        if turns_metal.is_empty():
            raise TurnsError(f"IND marker at {marker.bbox().to_dtype(dbu)} holds no TopMetal2")
        box = turns_metal.bbox()
        # the centre comes from the marker, since the feeds pull the metal's box below a small spiral
        cx, cy = marker.bbox().center().x, marker.bbox().center().y
        # a horizontal ray from the centre to the left crosses each turn once on its flat
        ray = kdb.Region(kdb.Box(box.left - 1, cy - 1, cx, cy + 1))
        pieces = sorted((p.bbox() for p in (turns_metal & ray).each()), key=lambda b: b.left)
        if not pieces:
            raise TurnsError(f"spiral at {box.to_dtype(dbu)}: no turn on the ray from its centre")
        widths = [p.width() * dbu for p in pieces]
        spaces = [(b.left - a.right) * dbu for a, b in zip(pieces, pieces[1:])]
        inner = 2 * (cx - pieces[-1].right) * dbu
        found.append(Measured(x=round(cx * dbu, 3), y=round(cy * dbu, 3), turns=len(pieces),
                              w=round(max(widths), 3), s=round(max(spaces), 3) if spaces else 0.0,
                              d=round(inner, 3), outer=round(box.width() * dbu, 3)))
    return found


def inductor_lines(path) -> list:
    """(line number, words, lower-case parameters) of every inductor line of a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise TurnsError(f"{path}: no such netlist")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0][0] in "xX" or "inductor" not in [w.lower() for w in words]:
            continue
        found.append((number, words, dict(w.lower().split("=", 1) for w in words if "=" in w)))
    return found


def netlist_spirals(path) -> list:
    """(name, d in um, turns) of every inductor line of a SPICE netlist."""
    spirals = []
    for number, words, params in inductor_lines(path):
        try:
            d = float(params["d"]) * 1e6
            turns = float(params["nr_r"])
        except (KeyError, ValueError):
            raise TurnsError(f"{path}:{number}: cannot read d and nr_r from {' '.join(words)!r}") from None
        if turns != int(turns) or turns < 1:
            raise TurnsError(f"{path}:{number}: nr_r = {params['nr_r']} is no whole number of turns")
        spirals.append((words[0], d, int(turns)))
    return spirals


def check(gds, netlist) -> list:
    """Findings, empty when every drawn spiral matches its own netlist line."""
    layout, top = load(gds)
    drawn = measure(layout, top)
    listed = netlist_spirals(netlist)
    findings = []
    if len(drawn) != len(listed):
        findings.append(f"{len(drawn)} spirals drawn, {len(listed)} inductor lines in {netlist}")
    free = list(listed)
    for spiral in sorted(drawn, key=lambda m: (m.x, m.y)):
        match = next((item for item in free if item[2] == spiral.turns
                      and abs(item[1] - spiral.d) <= D_TOLERANCE * item[1]), None)
        if match is None:
            near = min(free, key=lambda item: abs(item[1] - spiral.d), default=None)
            wanted = f"{near[0]} asks d = {near[1]:.2f} um, {near[2]} turns" if near else "no line left"
            findings.append(f"spiral at ({spiral.x}, {spiral.y}) has {spiral.turns} turns and "
                            f"d = {spiral.d:.2f} um (outer {spiral.outer:.2f} um); {wanted}")
        else:
            free.remove(match)
    return findings


def spiral_cells(build: Path) -> list:
    """Cells of a build folder whose pin file says they hold a spiral."""
    cells = []
    for path in sorted((build / "cells").glob("*.pins.json")):
        try:
            record = read_pin_file(path)
        except PinFileError as err:
            raise TurnsError(str(err)) from None
        if record["kind"] == "inductor" or record.get(SPIRALS_KEY):
            cells.append(record["cell"])
    return cells


def main(argv):
    if len(argv) == 2 and argv[0] == "--build":
        build = Path(argv[1])
        try:
            cells = spiral_cells(build)
        except TurnsError as err:
            print(f"turns check: {err}", file=sys.stderr)
            return 2
        if not cells:
            print(f"turns check: no cell in {build}/cells holds a spiral", file=sys.stderr)
            return 2
        pairs = [(build / "gds" / f"{c}.gds", build / "cells" / f"{c}.spice") for c in cells]
    elif len(argv) == 2:
        pairs = [tuple(argv)]
    else:
        print("usage: python -m madfeed.checks.turns CELL.gds NETLIST.spice | --build DIR",
              file=sys.stderr)
        return 2
    status = 0
    for gds, netlist in pairs:
        try:
            findings = check(gds, netlist)
        except TurnsError as err:
            print(f"turns check: {err}", file=sys.stderr)
            return 2
        for line in findings:
            print(f"{gds}: {line}")
        print(f"{gds}: {len(findings)} turns findings")
        status = status or (1 if findings else 0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
