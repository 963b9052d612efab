import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from madfeed import kit
from madfeed.kit import METALS, VIAS
from madfeed.primitive import PinFileError, read_pin_file

MUST_HOLD = ("hbt_array", "nmos_mirror")  # kinds that fail when no device is found

CONT_REACH = 1.0  # um, ring farther than this from a contact does not count as tied
INDUCTOR_GAP = 1.0  # um, least opening through Activ and Metal1 in an inductor ring
CLOSINGS = (0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 7.5, 10.0, 15.0, 20.0,
            30.0, 50.0)  # um, tried in turn to bridge the gaps of an open ring


class RingCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gap:
    x: float  # um, centre
    y: float
    length: float  # um, along the ring

    def __str__(self):
        return f"{self.length:.3f} um at ({self.x:.3f}, {self.y:.3f})"


@dataclass(frozen=True)
class Finding:
    cell: str
    device: str  # npn13G2, MOS gate, inductor or the cell itself
    x: float  # um, device centre
    y: float
    problem: str
    gaps: tuple = field(default_factory=tuple)  # longest first

    def __str__(self):
        text = f"{self.cell}: {self.device} at ({self.x:.3f}, {self.y:.3f}) um: {self.problem}"
        if self.gaps:
            text += "; gaps " + ", ".join(str(g) for g in self.gaps)
        return text


# INPUTS

def read_pins(path) -> dict:
    try:
        return read_pin_file(path)
    except PinFileError as error:
        raise RingCheckError(str(error)) from None


def read_layout(path, name):
    path = Path(path)
    if not path.is_file():
        raise RingCheckError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingCheckError(f"{path}: cannot read the GDS: {error}") from None
    if not layout.has_cell(name):
        raise RingCheckError(f"{path}: no cell {name} in the GDS")
    return layout, layout.cell(name)


class Shapes:
    """Merged regions of one cell and its children, by kit layer name, read once each."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.cache = {}

    def __call__(self, name, purpose="drawing") -> kdb.Region:
        key = (name, purpose)
        if key not in self.cache:
            self.cache[key] = kit.region(self.layout, self.top, name, purpose)
        return self.cache[key]

    def texts(self, name, purpose) -> kdb.Texts:
        return kit.texts(self.layout, self.top, name, purpose)

    def to_dbu(self, value) -> int:
        """A length in um as a whole number of database units."""
        return round(value / self.dbu)


# DEVICES

def devices(shapes, ringed) -> list:
    found = []
    for polygon in shapes("TRANS").each():
        found.append(("npn13G2", kdb.Region(polygon)))
    gates = shapes("GatPoly") & shapes("Activ")
    for polygon in gates.merged().each():
        found.append(("MOS gate", kdb.Region(polygon)))
    if ringed:
        for polygon in shapes("IND").each():
            found.append(("inductor", kdb.Region(polygon)))
    return found


# RING GEOMETRY

def band(shapes) -> kdb.Region:
    """Activ, pSD and Metal1 together, within reach of a contact on all three."""
    base = (shapes("Activ") & shapes("pSD") & shapes("Metal1")) - shapes("GatPoly")
    near = (shapes("Cont") & base).sized(shapes.to_dbu(CONT_REACH))
    return (base & near).merged()


def candidate(shapes, ring) -> kdb.Region:
    """What an open ring is made of where its band is broken: its diffusion and its Metal1."""
    diffusion = (shapes("Activ") & shapes("pSD")) - shapes("GatPoly")
    return (ring + diffusion + shapes("Metal1").interacting(ring)).merged()


def enclosing(region, device):
    """The polygon of REGION that has a hole holding DEVICE, as a region, or None."""
    for polygon in region.each():
        if polygon.holes() == 0:
            continue
        single = kdb.Region(polygon)
        holes = single.holes()
        if (device - holes).is_empty():
            return single
    return None


def closed_loop(region, device, shapes):
    """The loop round DEVICE in the least closing of REGION that makes one, or None."""
    loop = enclosing(region, device)
    if loop is not None:
        return loop
    for distance in CLOSINGS:
        step = shapes.to_dbu(distance)
        # Square sizing keeps a straight gap's fill square but never bridges a gap cut round a
        # corner. Octagonal sizing does.
        for mode in (2, 0):
            closed = region.sized(step, mode).sized(-step, mode).merged()
            loop = enclosing(closed, device)
            if loop is not None:
                return loop
    return None


def gaps(ring, loop, device, shapes) -> list:
    """Pieces of LOOP missing from RING whose removal opens the loop, longest first."""
    found = []
    for polygon in (loop - ring).merged().each():
        piece = kdb.Region(polygon)
        if enclosing((loop - piece).merged(), device) is not None:
            continue  # a notch or a flank, which the loop does not need
        centre = piece.bbox().center()
        found.append(Gap(round(centre.x * shapes.dbu, 4), round(centre.y * shapes.dbu, 4),
                         round(span(piece, ring) * shapes.dbu, 4)))
    return sorted(found, key=lambda g: (-g.length, g.x, g.y))


def span(piece, ring) -> float:
    """Distance between the ring ends that PIECE joins, in database units."""
    joints = list((piece.edges() & ring.edges()).each())
    ends = []
    for edge in joints:
        touching = [end for end in ends if any(touch(edge, other) for other in end)]
        merged = [edge] + [e for end in touching for e in end]
        ends = [end for end in ends if end not in touching] + [merged]
    if len(ends) < 2:
        box = piece.bbox()
        return max(box.width(), box.height())
    return max(min(apart(a, b) for a in first for b in second)
               for i, first in enumerate(ends) for second in ends[i + 1:])


def touch(a, b) -> bool:
    return apart(a, b) <= 2


def apart(a, b) -> float:
    return min(a.euclidian_distance(b.p1), a.euclidian_distance(b.p2),
               b.euclidian_distance(a.p1), b.euclidian_distance(a.p2))


# GROUND NET

def ground(shapes) -> dict:
    """Metal of the net labelled VSS, by metal name, or an empty dict when no label is found."""
    net = {metal: kdb.Region() for metal in METALS}
    for metal in METALS:
        for purpose in ("pin", "text"):
            labels = shapes.texts(metal, purpose).with_text("VSS", False)
            if labels.is_empty():
                continue
            net[metal] += (shapes(metal) + shapes(metal, "pin")).merged().interacting(labels)
    if all(region.is_empty() for region in net.values()):
        return {}

    # Grow through vias until no metal is added. The labelled metal and every addition are whole
    # merged shapes, so growing along one layer needs no step of its own.
    metal_of = {metal: (shapes(metal) + shapes(metal, "pin")).merged() for metal in METALS}
    grown = True
    while grown:
        grown = False
        for i, via in enumerate(VIAS):
            cuts = shapes(via)
            for here, there in ((METALS[i], METALS[i + 1]), (METALS[i + 1], METALS[i])):
                reached = metal_of[there].interacting(cuts.interacting(net[here]))
                if not (reached - net[there]).is_empty():
                    net[there] = (net[there] + reached).merged()
                    grown = True
    return net


def untied(pieces, net) -> list:
    if not net:
        return list(pieces.each())
    return [p for p in pieces.each() if kdb.Region(p).interacting(net["Metal1"]).is_empty()]


# CHECK

def check(pins_json_path, gds_path=None) -> list:
    pins_path = Path(pins_json_path)
    record = read_pins(pins_path)
    name = record["cell"]
    if gds_path is None:
        gds_path = pins_path.resolve().parent.parent / "gds" / f"{name}.gds"
    layout, top = read_layout(gds_path, name)
    shapes = Shapes(layout, top)

    found = devices(shapes, record["ringed"])
    if not found:
        if record["kind"] in MUST_HOLD or (record["kind"] == "inductor" and record["ringed"]):
            box = top.dbbox().center()
            return [Finding(name, name, round(box.x, 4), round(box.y, 4),
                            f"no device that needs a ring was found in a cell of kind "
                            f"{record['kind']}, so there is nothing to judge")]
        return []

    ring = band(shapes)
    net = ground(shapes)
    conductor = (shapes("Activ") + shapes("Metal1")).merged()

    findings = []
    for device, region in found:
        centre = region.bbox().center()
        where = (round(centre.x * shapes.dbu, 4), round(centre.y * shapes.dbu, 4))
        if device == "inductor":
            problems = inductor_ring(ring, conductor, region, shapes, net)
        else:
            problems = closed_ring(ring, region, shapes, net)
        findings += [Finding(name, device, *where, problem, tuple(found_gaps))
                     for problem, found_gaps in problems]
    return findings


NO_RING = (f"no substrate ring around it (no loop of Activ, pSD, Cont and Metal1 closes within "
           f"{CLOSINGS[-1]} um)", [])


def closed_ring(ring, device, shapes, net) -> list:
    loop = enclosing(ring, device)
    if loop is not None:
        return [(not_tied(net), [])] if untied(loop, net) else []

    loop = closed_loop(candidate(shapes, ring), device, shapes)
    if loop is None:
        return [NO_RING]
    found = gaps(ring, loop, device, shapes)
    problems = [(opened(found), found)]
    if untied((ring & loop).merged(), net):
        problems.append((not_tied(net), []))
    return problems


def inductor_ring(ring, conductor, device, shapes, net) -> list:
    shorted = enclosing(conductor, device) is not None
    short = ("Activ or Metal1 closes a loop round the spiral, a shorted turn", [])
    loop = closed_loop(candidate(shapes, ring), device, shapes)
    if loop is None:
        return [NO_RING] + ([short] if shorted else [])

    problems = []
    found = gaps(ring, loop, device, shapes)
    if enclosing(ring, device) is not None:
        problems.append(("inductor ring closed, a shorted turn round the spiral (it needs exactly one "
                         "gap)", []))
    elif not found:
        problems.append((opened(found), []))
    elif len(found) > 1:
        problems.append((f"inductor ring has {len(found)} gaps, it needs exactly one", found))
        if shorted:
            problems.append(short)
    elif shorted:
        problems.append(("inductor ring gap is bridged by Activ or Metal1, a shorted turn round the "
                         "spiral", found))
    else:
        opening = gaps(conductor & loop, loop, device, shapes)
        if not opening:
            problems.append(("inductor ring gap leaves Activ or Metal1 across it", found))
        elif opening[0].length < INDUCTOR_GAP - 1e-6:
            problems.append((f"inductor ring gap through Activ and Metal1 is {opening[0].length:.3f} "
                             f"um, under {INDUCTOR_GAP:.3f} um", opening))

    if untied((ring & loop).merged(), net):
        problems.append((not_tied(net), []))
    return problems


def opened(found) -> str:
    if not found:
        return "substrate ring open, but no single missing piece opens it, so its gaps are not measured"
    return f"substrate ring open, {len(found)} gap{'' if len(found) == 1 else 's'}"


def not_tied(net) -> str:
    if not net:
        return "ring not tied to VSS (the cell has no VSS label on a metal pin)"
    return "ring not tied to VSS (its Metal1 does not reach the VSS label through metal and vias)"


# COMMAND LINE

def main(argv=None) -> int:
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python -m madfeed.checks.ring build/cells/CELL.pins.json [...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found = check(path)
        except (RingCheckError, kit.KitError) as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"{path}: {len(found)} finding{'' if len(found) == 1 else 's'}")
        for finding in found:
            print(f"  {finding}")
        if found and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
