from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from madfeed import kit
from madfeed import partial_inductance as partial
from madfeed.checks.turns import TurnsError, measure, spiral_cells
from madfeed.inductor_model import PITCH_STEP, Spiral, shunt_elements

ROOT = Path(__file__).resolve().parent.parent
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
CUT_LAYERS = kit.METALS + kit.VIAS  # every layer of the spirals' wiring
ROUTE_METAL = "TopMetal2"  # the layer of the spiral pins, on which a route is read
ROUTE_VIA, BELOW_ROUTE = "TopVia2", "TopMetal1"
PLANE_COVER = 0.5  # least share of a route's footprint over ground metal taken as its return plane
OVERHANG = 0.5  # least BELOW_ROUTE beyond a via's route, in squares of its width, read as the route going on


class ExtractError(RuntimeError):
    pass


# TOOL CHOICE

def magic_exe():
    return os.environ.get("MADFEED_MAGIC", shutil.which("magic") or "")


def kpex_exe():
    given = os.environ.get("MADFEED_KPEX")
    if given is not None:
        return given
    local = ROOT / ".venv-kpex/bin/kpex"
    return str(local) if local.exists() else (shutil.which("kpex") or "")


def choose_tool(magic: str, magicrc_present: bool, kpex: str) -> str:
    """'magic' where Magic and the kit's tech file are there, else 'kpex', else an error."""
    if magic and Path(magic).is_file() and magicrc_present:
        return "magic"
    if kpex and Path(kpex).is_file():
        return "kpex"
    reasons = []
    if not (magic and Path(magic).is_file()):
        reasons.append(f"Magic not found ({magic or 'not on PATH'})")
    elif not magicrc_present:
        reasons.append("the kit's Magic tech file is missing")
    reasons.append(f"klayout-pex not found ({kpex or 'no .venv-kpex and not on PATH'})")
    raise ExtractError("no extractor can run: " + "; ".join(reasons))


# CUTTING THE SPIRALS OUT

def spiral_terminals(layout, top, marker: kdb.Polygon) -> dict:
    """LA and LB of one spiral: the kit's IND pins inside the marker, as boxes."""
    found = {}
    pins = kdb.Region(top.begin_shapes_rec(kit.layer_index(layout, "IND", "pin")))
    texts = top.begin_shapes_rec(kit.layer_index(layout, "IND", "text"))
    labels = []
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            labels.append((shape.text.string, texts.trans() * shape.text.trans.disp.to_p()))
        texts.next()

    for pin in pins.each():
        if not pin.bbox().overlaps(marker.bbox()):
            continue
        names = [name for name, point in labels if pin.bbox().contains(point)]
        if len(names) != 1 or names[0] not in ("LA", "LB"):
            raise ExtractError(f"spiral pin at {pin.bbox().to_dtype(layout.dbu)} carries {names}")
        found[names[0]] = pin.bbox()

    if set(found) != {"LA", "LB"}:
        raise ExtractError(f"spiral at {marker.bbox().to_dtype(layout.dbu)} has terminals {sorted(found)}")
    return found


def label_space(layout, top, marker: kdb.Polygon) -> float:
    """s of a one-turn spiral, which its metal cannot show, from the PCell's own TEXT label."""
    texts = top.begin_shapes_rec(kit.layer_index(layout, "TEXT"))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text() and marker.inside(texts.trans() * shape.text.trans.disp.to_p()):
            found = re.search(r"space=([\d.]+)", shape.text.string)
            if found:
                return float(found.group(1))
        texts.next()
    raise ExtractError(f"one-turn spiral at {marker.bbox().to_dtype(layout.dbu)} carries no "
                       f"space= label, so its s is unknown")


def net_names(layout, top, probes: dict) -> dict:
    """The label of the net under each probe point on a lead metal, or None where it has none."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for name in CUT_LAYERS:
        regions[name] = l2n.make_layer(kit.layer_index(layout, name), name)
    for lower, via, upper in kit.connections():
        l2n.connect(regions[lower])
        l2n.connect(regions[via])
        l2n.connect(regions[upper])
        l2n.connect(regions[lower], regions[via])
        l2n.connect(regions[via], regions[upper])

    for name in kit.METALS:
        for purpose in ("pin", "text"):
            labels = l2n.make_text_layer(kit.layer_index(layout, name, purpose), f"{name}.{purpose}")
            l2n.connect(regions[name], labels)
    l2n.extract_netlist()

    names = {}
    for key, point in probes.items():
        names[key] = None
        for metal in ("TopMetal1", "TopMetal2"):
            net = l2n.probe_net(regions[metal], point.to_dtype(layout.dbu))
            if net is not None and net.name:
                names[key] = net.name
                break
    return names



def cut_spirals(gds: Path, out: Path):
    """Write GDS OUT without the spirals; return [(Spiral, LA net, LB net, Route)]."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise ExtractError(f"{gds}: cannot read layout ({err})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ExtractError(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]

    try:
        drawn = measure(layout, top)
    except TurnsError as err:
        raise ExtractError(str(err)) from None
    markers = list(kit.region(layout, top, "IND").each())
    if not markers:
        raise ExtractError(f"{gds}: no IND marker, so no spiral to cut out")

    # TERMINALS AND SIZES
    spirals = []
    probes = {}
    marker_of = {}
    for n, marker in enumerate(sorted(markers, key=lambda m: (m.bbox().left, m.bbox().bottom))):
        marker_of[n + 1] = marker
        terminals = spiral_terminals(layout, top, marker)
        record = next(m for m in drawn if marker.bbox().contains(
            kdb.DPoint(m.x, m.y).to_itype(layout.dbu)))
        if record.turns > 1:
            # the PCell draws every turn one 10 nm step wider apart than its s
            space = round(record.s - PITCH_STEP, 2)
        else:
            space = label_space(layout, top, marker)
        spirals.append((n + 1, record, space, terminals))
        for side, box in terminals.items():
            outside = kdb.Region(box) - kdb.Region(marker)
            if outside.is_empty():
                raise ExtractError(f"spiral {n + 1} terminal {side} has no lead outside its marker")
            probes[(n + 1, side)] = outside.bbox().center()

    # CUT
    top.flatten(-1, True)
    keep_out = kdb.Region()
    for marker in markers:
        keep_out.insert(marker)
    for name in CUT_LAYERS:
        for purpose in ("drawing", "pin", "text"):
            if not kit.has_layer(name, purpose):
                continue
            index = kit.layer_index(layout, name, purpose)
            shapes = top.shapes(index)
            kept = kdb.Region(shapes) - keep_out
            texts = [s.text for s in shapes.each() if s.is_text()
                     and not any(m.inside(s.text.trans.disp.to_p()) for m in markers)]
            shapes.clear()
            shapes.insert(kept)
            for text in texts:
                shapes.insert(text)

    for name in ("IND", "TEXT"):
        for purpose in ("drawing", "pin", "text"):
            if kit.has_layer(name, purpose):
                top.shapes(kit.layer_index(layout, name, purpose)).clear()

    # ROUTES
    routes = {n: route_inductance(layout, top, {side: (marker_of[n], probes[(n, side)])
                                                for side in ("LA", "LB")}, n)
              for n, *_ in spirals}

    # NETS, UNLABELLED ONES NAMED ON THEIR LEAD STUBS
    names = net_names(layout, top, probes)
    text_layers = [kit.layer_index(layout, metal, "text") for metal in ("TopMetal1", "TopMetal2")]
    result = []
    for n, record, space, _ in spirals:
        nets = {}
        for side in ("LA", "LB"):
            name = names[(n, side)] or f"L{n}_{side}"
            if names[(n, side)] is None:
                point = probes[(n, side)]
                for index in text_layers:
                    top.shapes(index).insert(kdb.Text(name, kdb.Trans(point.x, point.y)))
            nets[side] = name
        spiral = Spiral(round(record.w, 2), space, round(record.d, 2), record.turns)
        result.append((spiral, nets["LA"], nets["LB"], routes[n]))

    layout.write(str(out))
    return top.name, result


# ROUTES

@dataclass(frozen=True)
class Return:
    """Where the current of one terminal's route returns."""
    plane: str | None  # metal taken as an ideal plane under the route
    metal: str | None  # metal of the greatest VSS cover, the plane where there is one
    cover: float  # share of the route's footprint over VSS on that metal

    def text(self) -> str:
        if self.plane is not None:
            return f"over a {self.plane} plane (VSS under {100 * self.cover:.1f}%)"
        if self.metal is None:
            return "no return plane (no VSS metal under the route)"
        return (f"no return plane (VSS under at most {100 * self.cover:.1f}%, on {self.metal}, "
                f"{100 * PLANE_COVER:.0f}% needed)")


@dataclass(frozen=True)
class Route:
    inductance: float  # H, the LA and LB routes in series
    returns: dict  # LA and LB to their Return
    coupled: bool  # summed as one path, with the mutual inductance of the two routes

    def comment(self, instance: str) -> str:
        """The SPICE comment line that states the return path beside the value."""
        sides = "; ".join(f"{side} {self.returns[side].text()}" for side in ("LA", "LB"))
        way = "taken as one path, with" if self.coupled else "summed apart, without"
        return f"* {instance} lroute return: {sides}; the two routes {way} their mutual inductance"


def outward(marker: kdb.Polygon, point: kdb.Point) -> tuple:
    """The unit direction out of the marker at a lead that crosses its edge."""
    box = marker.bbox()
    if point.y < box.bottom:
        return (0.0, -1.0)
    if point.y > box.top:
        return (0.0, 1.0)
    return (-1.0, 0.0) if point.x < box.left else (1.0, 0.0)


def ground_plane(layout, top, footprint: kdb.Region) -> Return:
    """The highest metal under ROUTE_METAL whose VSS net covers PLANE_COVER of FOOTPRINT."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(kit.layer_index(layout, name), name) for name in CUT_LAYERS}
    for lower, via, upper in kit.connections():
        for name in (lower, via, upper):
            l2n.connect(regions[name])
        l2n.connect(regions[lower], regions[via])
        l2n.connect(regions[via], regions[upper])
    for name in kit.METALS:
        for purpose in ("pin", "text"):
            labels = l2n.make_text_layer(kit.layer_index(layout, name, purpose), f"{name}.{purpose}")
            l2n.connect(regions[name], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)

    # Pieces of ground that the layout does not join are each a net of their own, every one
    # labelled VSS, so all of them are taken.
    nets = [net for net in circuit.each_net() if "VSS" in net.name.split(",")] if circuit is not None else []
    area = footprint.area()
    if not nets or not area:
        return Return(None, None, 0.0)
    best = Return(None, None, 0.0)
    for metal in reversed(kit.METALS[:kit.METALS.index(ROUTE_METAL)]):
        shapes = kdb.Region()
        for net in nets:
            shapes += l2n.shapes_of_net(net, regions[metal], True)
        cover = (shapes.merged() & footprint).area() / area
        if cover >= PLANE_COVER:
            return Return(metal, metal, cover)
        if cover > best.cover:
            best = Return(None, metal, cover)
    return best


def check_route_stays_on_its_metal(layout, top, route: kdb.Region, marker: kdb.Polygon, reach: float,
                                   width: float, where: str):
    """Fail where a route goes on past a ROUTE_VIA onto BELOW_ROUTE, which the sum does not read.

    Metal under the route's own footprint, and the lead between the marker and REACH (um) out
    of it, is allowed; so is less than OVERHANG squares of WIDTH (um) beyond it, a via's landing.
    """
    dbu = layout.dbu
    vias = kit.region(layout, top, ROUTE_VIA).interacting(route)
    if vias.is_empty():
        return
    lower = kit.region(layout, top, BELOW_ROUTE)
    allowed = (route.sized(round(partial.TOUCH / dbu))
               + kdb.Region(marker).sized(round((reach + partial.TOUCH) / dbu)))
    for via in vias.each():
        centre = via.bbox().center().to_dtype(dbu)
        landing = lower.interacting(kdb.Region(via))
        if landing.is_empty():
            raise ExtractError(f"{where}: {ROUTE_VIA} at ({centre.x:.3f}, {centre.y:.3f}) um on the route "
                               f"lands on no {BELOW_ROUTE}")
        for piece in (landing - allowed).merged().each():
            if piece.area() * dbu * dbu >= OVERHANG * width ** 2:
                box = piece.bbox().to_dtype(dbu)
                raise ExtractError(f"{where}: the route goes on past {ROUTE_VIA} at ({centre.x:.3f}, "
                                   f"{centre.y:.3f}) um onto {BELOW_ROUTE} at {box}, which the route "
                                   f"inductance does not count (it reads {ROUTE_METAL} only; allowed "
                                   f"below {OVERHANG * width ** 2:.4g} um2 of {BELOW_ROUTE} beyond the "
                                   f"route, a via's landing)")


def route_inductance(layout, top, terminals: dict, spiral: int = 1) -> Route:
    """Series inductance of the routes from LA and LB on ROUTE_METAL, both in one path.

    TERMINALS maps LA and LB to (marker, point outside the marker on the lead). The LA route is
    walked towards the spiral and the LB route away from it, so their mutual inductance enters
    with its sign. The return is through a ground plane below both routes where there is one.
    """
    dbu = layout.dbu
    metal = kit.region(layout, top, ROUTE_METAL)
    paths = {}
    footprints = {}
    for side, (marker, point) in terminals.items():
        where = f"spiral {spiral} terminal {side}"
        direction = outward(marker, point)
        probe = kdb.DPoint(point.x * dbu, point.y * dbu)
        column = kdb.DBox(probe.x - 0.01, probe.y - 0.01, probe.x + 0.01, probe.y + 0.01)
        column = column.enlarged(kdb.DVector(abs(direction[0]) * 5.0, abs(direction[1]) * 5.0))
        piece = metal.interacting(kdb.Region(column.to_itype(dbu)))
        if piece.count() != 1:
            raise ExtractError(f"{where} at ({probe.x:.3f}, {probe.y:.3f}) um meets "
                               f"{piece.count()} pieces of {ROUTE_METAL}, expected one route")
        # the route starts where it leaves the marker, or lower where the lead changes metal first
        near = piece.bbox().to_dtype(dbu)
        edge = marker.bbox().to_dtype(dbu)
        if direction[1]:
            entry = (probe.x, min(edge.bottom, near.top) if direction[1] < 0 else max(edge.top, near.bottom))
            reach = abs(entry[1] - (edge.bottom if direction[1] < 0 else edge.top))
        else:
            entry = (min(edge.left, near.right) if direction[0] < 0 else max(edge.right, near.left), probe.y)
            reach = abs(entry[0] - (edge.left if direction[0] < 0 else edge.right))
        try:
            bars = partial.route_bars(piece, entry, direction, dbu, ROUTE_METAL)
        except (partial.PartialInductanceError, ValueError) as err:
            raise ExtractError(f"{where}: {err}") from None
        check_route_stays_on_its_metal(layout, top, piece, marker, reach,
                                       min(bar.width for bar in bars) * 1e6, where)
        paths[side] = bars
        footprints[side] = piece

    returns = {side: ground_plane(layout, top, footprints[side]) for side in paths}
    planes = {side: found.plane for side, found in returns.items()}
    # the LA route carries the current towards the spiral, the LB route away from it
    into = [partial.Bar(bar.end, bar.start, bar.width, bar.thickness) for bar in reversed(paths["LA"])]
    path = into + paths["LB"]
    try:
        if planes["LA"] == planes["LB"]:
            height = None if planes["LA"] is None else partial.plane_height(ROUTE_METAL, planes["LA"])
            z = path[0].start[2]
            value = partial.path_inductance(path, plane=None if height is None else z - height)
            return Route(value, returns, True)
        # routes over different returns are summed without their mutual inductance
        total = 0.0
        for side, bars in (("LA", into), ("LB", paths["LB"])):
            height = None if planes[side] is None else partial.plane_height(ROUTE_METAL, planes[side])
            total += partial.path_inductance(bars, plane=None if height is None else bars[0].start[2] - height)
        return Route(total, returns, False)
    except (partial.PartialInductanceError, ValueError) as err:
        raise ExtractError(f"route of spiral {spiral}: {err}") from None


# EXTRACTORS

def run_magic(gds: Path, cell: str, folder: Path) -> list:
    script = folder / "extract.tcl"
    netlist = folder / "magic.spice"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {gds}",
        f"load {cell}",
        "select top cell",
        f"extract path {folder}",
        "extract all",
        "ext2spice cthresh 0",
        "ext2spice format ngspice",
        f"ext2spice -o {netlist}",
        "quit -noprompt",
    ]) + "\n")
    rcfile = kit.kit_file(MAGICRC)
    result = subprocess.run([magic_exe(), "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                            cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.is_file():
        raise ExtractError(f"Magic failed on {gds} (exit {result.returncode}):\n"
                           + (result.stdout + result.stderr)[-1500:])
    return element_lines(netlist.read_text(), netlist)


def run_kpex(gds: Path, cell: str, folder: Path) -> list:
    netlist = folder / "kpex.spice"
    env = dict(os.environ, PDK=kit.KIT)
    result = subprocess.run([kpex_exe(), "extract", "--pdk", kit.KIT, "--2.5D", "--gds", str(gds),
                             "--cell", cell, "--out-dir", str(folder / "kpex"), "--out-netlist",
                             str(netlist), "--threads", "1", "--tool-version-checks", "warn"],
                            capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    (folder / "kpex.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.is_file():
        raise ExtractError(f"klayout-pex failed on {gds} (exit {result.returncode}):\n"
                           + (result.stdout + result.stderr)[-1500:])
    return element_lines(netlist.read_text(), netlist)


def element_lines(text: str, source) -> list:
    """Capacitors of an extracted netlist; anything else but comments and wrappers is refused."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or stripped.lower().startswith((".subckt", ".ends",
                                                                                    ".end")):
            continue
        words = stripped.split()
        if words[0][0] in "cC" and len(words) == 4:
            value = words[3]
            if not re.match(r"^[\d.eE+-]+[fpna]?$", value):
                raise ExtractError(f"{source}:{number}: cannot read capacitor value {value!r}")
            lines.append(("C", words[1], words[2], value))
        else:
            raise ExtractError(f"{source}:{number}: the cut layout gave {stripped!r}; only wiring "
                               f"capacitance is expected there")
    return lines


# NETLIST

def schematic_ports(path: Path, cell: str) -> list:
    if not path.is_file():
        raise ExtractError(f"{path}: schematic not found")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{path}: no .subckt {cell}")


def extract(cell: str, gds: Path, schematic: Path, out: Path, work: Path, substrate="VSS") -> str:
    tool = choose_tool(magic_exe(), (kit.kit_dir() / MAGICRC).is_file(), kpex_exe())
    ports = schematic_ports(schematic, cell)
    if substrate not in ports:
        raise ExtractError(f"{cell} has no port {substrate} for the spiral substrate")

    work = work.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    cut = work / f"{cell}.cut.gds"
    top, spirals = cut_spirals(gds, cut)
    if top != cell:
        raise ExtractError(f"{gds}: top cell {top}, expected {cell}")
    wiring = run_magic(cut, cell, work) if tool == "magic" else run_kpex(cut, cell, work)

    lines = [f"* Extracted by madfeed/extract.py ({tool}) from {gds.name}; spirals cut out along IND",
             f".subckt {cell} {' '.join(ports)}"]
    for i, (_, a, b, value) in enumerate(wiring):
        a = substrate if a in ("VSUBS", "sub!") else a
        b = substrate if b in ("VSUBS", "sub!") else b
        lines.append(f"Cw{i + 1} {a} {b} {value}")
    for n, (spiral, la, lb, route) in enumerate(spirals, 1):
        lines.append(f"XL{n} {la} {lb} {substrate} inductor {spiral.spice_params()} "
                     f"lroute={route.inductance:.4g} shunt=0")
        lines.append(route.comment(f"XL{n}"))
        lines += [e.line() for e in shunt_elements(spiral, la, lb, substrate, tag=str(n))]
    lines.append(f".ends {cell}")

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return tool


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m madfeed.extract")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--build", default="build")
    parser.add_argument("--all", action="store_true", help="every cell that holds a spiral")
    args = parser.parse_args(argv)

    build = Path(args.build)
    cells = list(args.cells)
    if args.all:
        try:
            cells += spiral_cells(build)
        except TurnsError as err:
            print(f"extract: {err}", file=sys.stderr)
            return 2
    if not cells:
        print(f"extract: no cell to extract in {build}", file=sys.stderr)
        return 2

    status = 0
    for cell in cells:
        try:
            tool = extract(cell, build / "gds" / f"{cell}.gds", build / "cells" / f"{cell}.spice",
                           build / "extracted" / f"{cell}.spice", build / "extract" / cell)
            print(f"extracted {cell} with {tool}")
        except (ExtractError, kit.KitError, ValueError) as err:
            print(f"extract {cell}: {err}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    sys.exit(main())
