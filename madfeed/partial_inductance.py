from __future__ import annotations

import argparse
import math
import sys
from collections import deque
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb
import numpy as np

from madfeed import kit
from madfeed.inductor_model import ITF, ProcessError, read_itf

MU0 = 4e-7 * math.pi
DIVISIONS = (5, 3)  # filaments across the width, through the thickness
SPIRAL_METALS = ("TopMetal2", "TopMetal1")
SPIRAL_VIA = "TopVia2"
PIN_NAMES = ("LA", "LB")
PAIRS_PER_BLOCK = 200_000
SKEW_MIN = 1e-5  # sine of the least angle taken as skew

# DRAWING TOLERANCES (um)
TOUCH = 0.02  # strips this close are joined
MARGIN = 0.01  # inset of a rectangle before a containment test
SHORTEST = 0.01  # least run of two facing edges


class PartialInductanceError(RuntimeError):
    pass


# CLOSED FORMS

def _second_integral(x, rho):
    return x * np.arcsinh(x / rho) - np.sqrt(x * x + rho * rho)


def _parallel_integral(length, low, high, rho):
    """Integral of 1/r over a filament on [0, length] and a parallel one on [low, high] of its axis."""
    g = _second_integral
    return g(length - low, rho) - g(length - high, rho) + g(high, rho) - g(low, rho)


def _collinear_integral(length, low, high):
    def g(x):
        x = abs(x)
        return x * math.log(x) - x if x > 0 else 0.0

    return g(length - low) - g(length - high) + g(high) - g(low)


def _positive(name, value, allow_zero=False):
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        limit = "0 or more" if allow_zero else "more than 0"
        raise ValueError(f"{name} = {value!r} m is out of range (allowed {limit}, finite)")
    return value


def mutual_parallel(length_a, length_b, offset, distance) -> float:
    """Mutual inductance (H) of two parallel filaments carrying current the same way.

    Filament b starts OFFSET (m) along the axis from the start of filament a, at DISTANCE (m)
    from its line. This is Grover's form for parallel filaments of unequal lengths with an
    offset (Inductance Calculations: Working Formulas and Tables, the chapter on unequal
    parallel filaments and filaments inclined at an angle to each other).
    """
    length_a = _positive("length_a", length_a)
    length_b = _positive("length_b", length_b)
    distance = _positive("distance", distance, allow_zero=True)
    offset = float(offset)
    low, high = offset, offset + length_b
    if distance > 0:
        integral = float(_parallel_integral(length_a, low, high, distance))
    elif high <= 0 or low >= length_a:
        integral = _collinear_integral(length_a, low, high)
    else:
        raise ValueError(f"collinear filaments that overlap (offset = {offset!r} m) have no finite "
                         f"mutual inductance; they must be apart or end to end")
    return MU0 / (4 * math.pi) * integral


def _log_sum(q, r, rest):
    # ln(q + r) with r**2 = q**2 + rest, taken from the conjugate where q < 0 to avoid cancellation
    low = rest / (r - np.minimum(q, 0.0) + 1e-300)
    value = np.where(q >= 0, q + r, low)
    return np.log(np.maximum(value, 1e-300))


def _skew_primitive(x, y, cosine, sine, d):
    """F with d2F/dx dy = 1/R, x and y measured from the feet of the common perpendicular."""
    r = np.sqrt(np.maximum(x * x + y * y - 2 * x * y * cosine + d * d, 0.0))
    solid = np.arctan2(x * y * sine * sine + d * d * cosine, d * r * sine)
    return (x * _log_sum(y - x * cosine, r, (x * sine) ** 2 + d * d)
            + y * _log_sum(x - y * cosine, r, (y * sine) ** 2 + d * d)
            - d / sine * solid)


def _mutual(p0, p1, q0, q1, floor):
    """Mutual inductance of filament pairs given as (n, 3) end points, in H.

    FLOOR is the distance that a pair of parallel filaments on one line takes instead of zero,
    the geometric mean distance of their own cross-section, so that a filament with itself
    gives its self inductance.
    """
    a = p1 - p0
    b = q1 - q0
    length_a = np.linalg.norm(a, axis=1)
    length_b = np.linalg.norm(b, axis=1)
    unit_a = a / length_a[:, None]
    unit_b = b / length_b[:, None]
    cosine = np.clip(np.einsum("ij,ij->i", unit_a, unit_b), -1.0, 1.0)
    sine2 = 1.0 - cosine * cosine
    gap = q0 - p0
    integral = np.zeros(len(cosine))

    # Near-parallel pairs take the parallel form, because the skew form cancels as the angle vanishes.
    flat = sine2 < SKEW_MIN ** 2
    if flat.any():
        g, u, c = gap[flat], unit_a[flat], cosine[flat]
        start = np.einsum("ij,ij->i", g, u)
        sign = np.sign(c)
        end = start + sign * length_b[flat]
        middle = g + 0.5 * b[flat]
        lateral = np.linalg.norm(middle - (np.einsum("ij,ij->i", middle, u))[:, None] * u, axis=1)
        rho = np.where(lateral < 1e-3 * floor[flat], floor[flat], lateral)
        integral[flat] = sign * _parallel_integral(length_a[flat], np.minimum(start, end),
                                                   np.maximum(start, end), rho)

    skew = ~flat & (np.abs(cosine) > 1e-12)
    if skew.any():
        g, u, v, c = gap[skew], unit_a[skew], unit_b[skew], cosine[skew]
        s2 = sine2[skew]
        along_a = np.einsum("ij,ij->i", g, u)
        along_b = np.einsum("ij,ij->i", g, v)
        foot_a = (along_a - c * along_b) / s2
        foot_b = (c * along_a - along_b) / s2
        d = np.linalg.norm(g + foot_b[:, None] * v - foot_a[:, None] * u, axis=1)
        sine = np.sqrt(s2)
        x1, x2 = -foot_a, length_a[skew] - foot_a
        y1, y2 = -foot_b, length_b[skew] - foot_b
        f = _skew_primitive
        integral[skew] = c * (f(x2, y2, c, sine, d) - f(x1, y2, c, sine, d)
                              - f(x2, y1, c, sine, d) + f(x1, y1, c, sine, d))
    return MU0 / (4 * math.pi) * integral


def mutual_filaments(start_a, end_a, start_b, end_b) -> float:
    """Mutual inductance (H) of two straight filaments in any position, ends in metres (x, y, z).

    Inclined and skew filaments use the closed form of Grover (Inductance Calculations: Working
    Formulas and Tables, the chapter on unequal parallel filaments and filaments inclined at an
    angle to each other) in the coordinates of the common perpendicular. Parallel filaments use
    mutual_parallel, and perpendicular ones give 0.
    """
    points = [np.asarray(p, dtype=float).reshape(1, 3) for p in (start_a, end_a, start_b, end_b)]
    for name, (p, q) in (("a", points[:2]), ("b", points[2:])):
        if not np.all(np.isfinite(p)) or not np.all(np.isfinite(q)) or np.linalg.norm(q - p) == 0:
            raise ValueError(f"filament {name} from {p[0].tolist()} to {q[0].tolist()} m has no "
                             f"finite length (allowed any two distinct finite points)")
    a = points[1] - points[0]
    b = points[3] - points[2]
    unit = a / np.linalg.norm(a)
    if 1 - abs(float(np.sum(unit * b)) / np.linalg.norm(b)) ** 2 < SKEW_MIN ** 2:
        gap = (points[2] - points[0])[0]
        start = float(gap @ unit[0])
        sign = math.copysign(1.0, float(np.sum(unit * b)))
        end = start + sign * float(np.linalg.norm(b))
        middle = gap + 0.5 * b[0]
        distance = float(np.linalg.norm(middle - (middle @ unit[0]) * unit[0]))
        low, high = min(start, end), max(start, end)
        return sign * mutual_parallel(float(np.linalg.norm(a)), high - low, low, distance)
    return float(_mutual(*points, np.zeros(1))[0])


def rectangle_gmd(width, thickness) -> float:
    """Geometric mean distance (m) of a rectangle from itself.

    The exact form of Rosa and Grover, as given in Grover, Inductance Calculations: Working
    Formulas and Tables, in the chapter on geometric mean distances.
    """
    a = _positive("width", width)
    b = _positive("thickness", thickness)
    log_gmd = (0.5 * math.log(a * a + b * b)
               - (a / b) ** 2 / 12 * math.log1p((b / a) ** 2)
               - (b / a) ** 2 / 12 * math.log1p((a / b) ** 2)
               + 2 / 3 * (a / b) * math.atan(b / a)
               + 2 / 3 * (b / a) * math.atan(a / b)
               - 25 / 12)
    return math.exp(log_gmd)


def _filament_self(length, gmd):
    return MU0 / (2 * math.pi) * (length * np.arcsinh(length / gmd)
                                  - np.sqrt(length * length + gmd * gmd) + gmd)


def bar_inductance(length, width, thickness) -> float:
    """Partial self inductance (H) of a straight bar of rectangular cross-section.

    Grover's and Ruehli's form, a filament at the geometric mean distance of the cross-section
    from itself. It holds for bars longer than their width and thickness.
    """
    length = _positive("length", length)
    return float(_filament_self(length, rectangle_gmd(width, thickness)))


# FILAMENT MODEL

@dataclass(frozen=True)
class Bar:
    start: tuple  # centre of the first end, (x, y, z) in m
    end: tuple
    width: float  # m, across the bar in the plane of the layer, along x for a vertical bar
    thickness: float  # m, along z, along y for a vertical bar

    def __post_init__(self):
        _positive("width", self.width)
        _positive("thickness", self.thickness)
        if len(self.start) != 3 or len(self.end) != 3:
            raise ValueError(f"bar ends {self.start} and {self.end} must be (x, y, z) in m")
        if math.dist(self.start, self.end) == 0:
            raise ValueError(f"bar at {self.start} has no length (allowed more than 0 m)")

    @property
    def length(self) -> float:
        return math.dist(self.start, self.end)


def _check_divisions(divisions):
    try:
        across, through = (int(n) for n in divisions)
    except (TypeError, ValueError):
        raise ValueError(f"divisions = {divisions!r} must be two whole numbers") from None
    if across < 1 or through < 1 or (across, through) != tuple(divisions):
        raise ValueError(f"divisions = {divisions!r} is out of range (allowed whole numbers of 1 or more)")
    return across, through


def _filaments(bars, divisions):
    """Filament ends of shape (bars, filaments, 3) and the GMD of one filament's cross-section."""
    across, through = _check_divisions(divisions)
    starts, ends, gmds = [], [], []
    for bar in bars:
        start = np.asarray(bar.start, dtype=float)
        end = np.asarray(bar.end, dtype=float)
        axis = (end - start) / bar.length
        side = np.cross((0.0, 0.0, 1.0), axis)
        if np.linalg.norm(side) < 1e-9:
            side = np.array([1.0, 0.0, 0.0])
        side /= np.linalg.norm(side)
        up = np.cross(axis, side)
        u = (np.arange(across) + 0.5) / across - 0.5
        v = (np.arange(through) + 0.5) / through - 0.5
        offsets = (bar.width * u[:, None, None] * side + bar.thickness * v[None, :, None] * up).reshape(-1, 3)
        starts.append(start + offsets)
        ends.append(end + offsets)
        gmds.append(rectangle_gmd(bar.width / across, bar.thickness / through))
    return np.array(starts), np.array(ends), np.array(gmds)


def _pair_sums(starts, ends, other_starts, other_ends, gmds):
    """Bar by bar sums of filament mutual inductances, each filament carrying 1/count of the current."""
    count, per_bar = starts.shape[:2]
    p0_all, p1_all = starts.reshape(-1, 3), ends.reshape(-1, 3)
    q0_all, q1_all = other_starts.reshape(-1, 3), other_ends.reshape(-1, 3)
    floor_all = np.repeat(gmds, per_bar)
    columns = len(q0_all)
    step = max(1, PAIRS_PER_BLOCK // (per_bar * columns))
    matrix = np.empty((count, count))
    for first in range(0, count, step):
        rows = slice(first * per_bar, min(count, first + step) * per_bar)
        p0 = np.repeat(p0_all[rows], columns, axis=0)
        p1 = np.repeat(p1_all[rows], columns, axis=0)
        q0 = np.tile(q0_all, (len(p0) // columns, 1))
        q1 = np.tile(q1_all, (len(p0) // columns, 1))
        floor = np.sqrt(np.repeat(floor_all[rows], columns) * np.tile(floor_all, len(p0) // columns))
        block = _mutual(p0, p1, q0, q1, floor).reshape(-1, per_bar, count, per_bar)
        matrix[first:first + block.shape[0]] = block.mean(axis=(1, 3))
    return matrix


def bar_matrix(bars, divisions=DIVISIONS, plane=None) -> np.ndarray:
    """Partial inductance matrix (H) of bars carrying current from start to end.

    Each bar is split into divisions[0] by divisions[1] filaments of equal current. PLANE is
    the height z (m) of an ideal ground plane below the bars, whose return current is the
    mirror image of the bars in it.
    """
    bars = list(bars)
    if not bars:
        raise ValueError("no bars given (allowed one or more)")
    starts, ends, gmds = _filaments(bars, divisions)
    matrix = _pair_sums(starts, ends, starts, ends, gmds)
    if plane is not None:
        if float(plane) >= min(starts[..., 2].min(), ends[..., 2].min()):
            raise ValueError(f"plane = {plane!r} m is not below every bar (allowed below "
                             f"{min(starts[..., 2].min(), ends[..., 2].min())!r} m)")
        mirror = np.array([1.0, 1.0, -1.0])
        shift = np.array([0.0, 0.0, 2 * float(plane)])
        matrix = matrix - _pair_sums(starts, ends, starts * mirror + shift, ends * mirror + shift, gmds)
    return matrix


def path_inductance(bars, divisions=DIVISIONS, plane=None) -> float:
    """Partial inductance (H) of a path of bars that carry one current in turn."""
    return float(bar_matrix(bars, divisions, plane).sum())


def path_impedance(bars, resistivities, frequencies, divisions=DIVISIONS) -> np.ndarray:
    """Impedance (ohm) of a path of bars at each frequency, current free to crowd within each bar.

    The filaments of a bar share the voltage across it and its current, so skin and proximity
    effects appear as the current shifts between filaments. RESISTIVITIES (ohm m) go bar by bar.
    """
    bars = list(bars)
    if len(resistivities) != len(bars):
        raise ValueError(f"{len(resistivities)} resistivities for {len(bars)} bars (allowed one per bar)")
    starts, ends, gmds = _filaments(bars, divisions)
    count, per_bar = starts.shape[:2]
    p0, p1 = starts.reshape(-1, 3), ends.reshape(-1, 3)
    size = len(p0)
    floor = np.repeat(gmds, per_bar)
    rows = np.repeat(np.arange(size), size)
    columns = np.tile(np.arange(size), size)
    inductance = _mutual(p0[rows], p1[rows], p0[columns], p1[columns],
                         np.sqrt(floor[rows] * floor[columns])).reshape(size, size)
    areas = np.array([bar.width * bar.thickness for bar in bars]) / per_bar
    lengths = np.array([bar.length for bar in bars])
    resistance = np.repeat(np.asarray(resistivities, dtype=float) * lengths / areas, per_bar)
    incidence = np.kron(np.eye(count), np.ones((per_bar, 1)))
    found = []
    for f in np.atleast_1d(np.asarray(frequencies, dtype=float)):
        impedance = np.diag(resistance) + 2j * math.pi * f * inductance
        admittance = incidence.T @ np.linalg.solve(impedance, incidence)
        found.append(np.linalg.solve(admittance, np.ones(count)).sum())
    return np.array(found)


# METAL STACK

@lru_cache(maxsize=None)
def metal_stack(path=None) -> dict:
    """Conductor name to (bottom, thickness) in m, heights above the foot of the ITF stack."""
    try:
        path = kit.kit_file(ITF) if path is None else Path(path)
        stack = read_itf(path)
    except (kit.KitError, ProcessError) as err:
        raise PartialInductanceError(str(err)) from None

    # A conductor stands on the dielectrics listed below it.
    heights = {}
    z = 0.0
    for kind, name, props in reversed(stack):
        try:
            thickness = float(props["THICKNESS"]) * 1e-6 if kind != "VIA" else 0.0
        except (KeyError, ValueError):
            raise PartialInductanceError(f"{path}: {kind} {name} has no readable THICKNESS") from None
        if kind == "DIELECTRIC":
            z += thickness
        elif kind == "CONDUCTOR":
            heights[name] = (z, thickness)
    if not heights:
        raise PartialInductanceError(f"{path}: no conductor in the interconnect file")
    return heights


def _metal(name, stack):
    if name not in stack:
        raise PartialInductanceError(f"metal {name!r} is not in the interconnect file "
                                     f"(it holds {', '.join(stack)})")
    return stack[name]


def _centre(name, stack):
    bottom, thickness = _metal(name, stack)
    return bottom + thickness / 2


def plane_height(metal: str, plane: str, itf=None) -> float:
    """Height (m) of the centre of METAL above the top face of a PLANE metal below it."""
    stack = metal_stack(itf)
    bottom, thickness = _metal(metal, stack)
    plane_bottom, plane_thickness = _metal(plane, stack)
    height = bottom + thickness / 2 - (plane_bottom + plane_thickness)
    if height <= 0:
        raise PartialInductanceError(f"{plane} is not below {metal} in the interconnect file")
    return height


def route_inductance(points, width, metal="TopMetal2", height=None, divisions=DIVISIONS, itf=None) -> float:
    """Inductance (H) of a route along the polyline POINTS ((x, y) in m) on one metal.

    With HEIGHT (m, from the route's centre down to the plane) the current returns in an
    ideal ground plane, as the route's mirror image at twice that height. This is the
    ideal-plane limit, and a mesh or a plane of finite width returns less well.
    """
    points = [tuple(float(c) for c in p) for p in points]
    if len(points) < 2 or any(len(p) != 2 for p in points):
        raise ValueError(f"a route needs two or more (x, y) points, not {points!r}")
    bottom, thickness = _metal(metal, metal_stack(itf))
    z = bottom + thickness / 2
    bars = [Bar((*a, z), (*b, z), width, thickness) for a, b in zip(points, points[1:])]
    plane = None if height is None else z - _positive("height", height)
    return path_inductance(bars, divisions, plane)


# DRAWN ROUTES

def route_bars(region: kdb.Region, entry, direction, dbu: float, metal="TopMetal2", end=None,
               itf=None) -> list:
    """Bars along a Manhattan route of one metal, from ENTRY (x, y in um) to its far end.

    The route is cut into rectangles. The first holds ENTRY and is walked along DIRECTION, a unit
    (x, y), and each later one along its long side. Each bar ends where the next centre line
    crosses it. The walk ends at END (x, y in um) where given, else at the middle of the last
    rectangle's far side. A route that branches, jogs or has pieces that do not join raises.
    """
    bottom, thickness = _metal(metal, metal_stack(itf))
    z = bottom + thickness / 2
    merged = region.merged()
    boxes = [piece.bbox().to_dtype(dbu) for piece in merged.decompose_trapezoids_to_region().each()]
    if not boxes:
        raise PartialInductanceError(f"the route on {metal} holds no metal")
    if abs(sum(box.area() for box in boxes) - merged.area() * dbu * dbu) > 1e-3:
        raise PartialInductanceError(f"the route on {metal} is not Manhattan")

    def joined(a, b):
        overlap_x = min(a.right, b.right) - max(a.left, b.left)
        overlap_y = min(a.top, b.top) - max(a.bottom, b.bottom)
        return (overlap_x > TOUCH and abs(overlap_y) <= TOUCH) or (overlap_y > TOUCH and abs(overlap_x) <= TOUCH)

    # CHAIN OF RECTANGLES FROM THE ENTRY
    point = kdb.DPoint(*entry)
    first = [i for i, box in enumerate(boxes) if box.enlarged(kdb.DVector(TOUCH, TOUCH)).contains(point)]
    if len(first) != 1:
        raise PartialInductanceError(f"the route entry at ({entry[0]:.3f}, {entry[1]:.3f}) um lies on "
                                     f"{len(first)} pieces of {metal}, expected one")
    chain = first
    while True:
        following = [j for j in range(len(boxes)) if j not in chain and joined(boxes[chain[-1]], boxes[j])]
        if len(following) > 1:
            raise PartialInductanceError(f"the route on {metal} branches at {boxes[chain[-1]]}")
        if not following:
            break
        chain.append(following[0])
    if len(chain) != len(boxes):
        raise PartialInductanceError(f"the route on {metal} branches or holds pieces that do not join it")

    # CENTRE LINES AND CORNERS
    rectangles = [boxes[i] for i in chain]
    axes = [np.array(direction, dtype=float)]
    for box in rectangles[1:]:
        axes.append(np.array([1.0, 0.0]) if box.width() >= box.height() else np.array([0.0, 1.0]))
    points = [np.array(entry, dtype=float)]
    for k in range(len(rectangles) - 1):
        if abs(axes[k] @ axes[k + 1]) > 0.5:
            raise PartialInductanceError(f"the route on {metal} jogs or changes width at {rectangles[k + 1]}")
        centre = np.array([rectangles[k + 1].center().x, rectangles[k + 1].center().y])
        points.append(points[-1] + ((centre - points[-1]) @ axes[k]) * axes[k])
    last, axis = rectangles[-1], axes[-1]
    if end is None:
        centre = np.array([last.center().x, last.center().y])
        sense = np.sign((centre - points[-1]) @ axis) or 1.0
        half = abs(np.array([last.width(), last.height()]) @ axis) / 2
        end = centre + sense * half * axis
    points.append(points[-1] + ((np.asarray(end, dtype=float) - points[-1]) @ axis) * axis)

    bars = []
    covered = kdb.Region()
    for (a, b), box, axis in zip(zip(points, points[1:]), rectangles, axes):
        width = box.height() if abs(axis[0]) > 0.5 else box.width()
        if np.linalg.norm(b - a) < SHORTEST:
            continue
        bars.append(Bar((a[0] * 1e-6, a[1] * 1e-6, z), (b[0] * 1e-6, b[1] * 1e-6, z), width * 1e-6, thickness))
        low, high = np.minimum(a, b) - width / 2, np.maximum(a, b) + width / 2
        covered += kdb.Region(kdb.DBox(*low, *high).to_itype(dbu))

    # metal off the walked centre lines is an arm the walk did not follow
    if not bars:
        raise PartialInductanceError(f"the route on {metal} from ({entry[0]:.3f}, {entry[1]:.3f}) um has no length")
    left = (merged - covered).merged()
    narrowest = min(bar.width for bar in bars) * 1e6
    if left.area() * dbu * dbu > 0.5 * narrowest ** 2:
        raise PartialInductanceError(f"the route on {metal} branches near {left.bbox().to_dtype(dbu)}")
    return bars


# DRAWN SPIRALS

@dataclass
class _Strip:
    layer: str
    polygon: int  # index of its polygon in the layer
    origin: np.ndarray  # on the centreline, um
    axis: np.ndarray  # unit vector
    low: float  # extent along the axis, um
    high: float
    width: float  # um
    stations: list = field(default_factory=list)  # (position along the axis, node)

    @property
    def normal(self):
        return np.array([-self.axis[1], self.axis[0]])

    def point(self, t):
        return self.origin + t * self.axis

    def rectangle(self, low, high, dbu, inset=0.0) -> kdb.Region:
        half = self.width / 2 - inset
        corners = [self.point(t) + s * half * self.normal
                   for t, s in ((low + inset, -1), (high - inset, -1), (high - inset, 1), (low + inset, 1))]
        polygon = kdb.DPolygon([kdb.DPoint(float(x), float(y)) for x, y in corners])
        return kdb.Region(polygon.to_itype(dbu))

    def holds(self, point, slack=TOUCH) -> bool:
        offset = np.asarray(point) - self.origin
        t = offset @ self.axis
        return (self.low - slack <= t <= self.high + slack
                and abs(offset @ self.normal) <= self.width / 2 + slack)


@dataclass(frozen=True)
class DrawnSpiral:
    marker: kdb.DBox  # um
    bars: tuple  # LA to LB
    first_turn: int  # bars before it form the LA lead
    last_turn: int  # bars from it on form the LB lead


@dataclass(frozen=True)
class Reading:
    marker: kdb.DBox  # um
    with_leads: float  # H, LA to LB
    turns: float  # H, turns and underpasses without the leads
    leads: float  # H, the two leads and their vias with each other, without the turns

    @property
    def lead_to_turns(self) -> float:
        """The mutual inductance of the leads with the turns, both ways, in H."""
        return self.with_leads - self.turns - self.leads


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise PartialInductanceError(f"{path}: no such GDS")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise PartialInductanceError(f"{path}: cannot read layout ({err})") from None
    if cell is not None:
        found = layout.cell(cell)
        if found is None:
            raise PartialInductanceError(f"{path}: no cell named {cell!r}")
        return layout, found
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PartialInductanceError(f"{path}: expected one top cell, found {len(tops)}; name the cell")
    return layout, tops[0]


def _edge_strips(polygon: kdb.Polygon, layer: str, index: int, dbu: float) -> list:
    """Strips between facing antiparallel edges of one polygon, narrowest first."""
    points = np.array([(p.x, p.y) for p in polygon.each_point_hull()], dtype=float) * dbu
    ends = np.roll(points, -1, axis=0)
    vectors = ends - points
    lengths = np.linalg.norm(vectors, axis=1)
    units = vectors / lengths[:, None]
    area = np.sum(points[:, 0] * ends[:, 1] - ends[:, 0] * points[:, 1])
    inward = np.sign(area) * np.stack([-units[:, 1], units[:, 0]], axis=1)
    shape = kdb.Region(polygon)

    candidates = []
    for i in range(len(points)):
        for j in range(i + 1, len(points)):
            if units[i] @ units[j] > -1 + 1e-9:
                continue
            width = inward[i] @ (points[j] - points[i])
            if width <= SHORTEST:
                continue
            t0, t1 = units[i] @ (points[j] - points[i]), units[i] @ (ends[j] - points[i])
            low, high = max(0.0, min(t0, t1)), min(lengths[i], max(t0, t1))
            if high - low < SHORTEST:
                continue
            strip = _Strip(layer, index, points[i] + inward[i] * width / 2, units[i], low, high, width)
            if (strip.rectangle(low, high, dbu, MARGIN) - shape).is_empty():
                candidates.append(strip)

    # A cap faces the far end of its own strip across metal, so a pair mostly covered by a
    # narrower pair is the same metal seen lengthwise and is dropped.
    kept, covered = [], kdb.Region()
    for strip in sorted(candidates, key=lambda s: s.width):
        box = strip.rectangle(strip.low, strip.high, dbu)
        if (box & covered).area() > 0.5 * box.area():
            continue
        kept.append(strip)
        covered += box
    return kept


def _join(first: _Strip, second: _Strip, node: int, where: str):
    cross = first.axis[0] * second.axis[1] - first.axis[1] * second.axis[0]
    offset = second.origin - first.origin
    if abs(cross) < 1e-9:
        if abs(offset @ first.normal) > TOUCH:
            raise PartialInductanceError(f"{where}: parallel strips of {first.layer} meet with a jog")
        ends = [(abs(a - b), a, b) for a in (first.low, first.high)
                for b in ((second.point(u) - first.origin) @ first.axis for u in (second.low, second.high))]
        _, a, b = min(ends)
        t = (a + b) / 2
        point = first.point(t)
    else:
        t = (offset[0] * second.axis[1] - offset[1] * second.axis[0]) / cross
        point = first.point(t)
    s = (point - second.origin) @ second.axis
    for strip, u in ((first, t), (second, s)):
        if not strip.low - strip.width <= u <= strip.high + strip.width:
            raise PartialInductanceError(f"{where}: strips of {strip.layer} meet at "
                                         f"({point[0]:.3f}, {point[1]:.3f}) um, beyond their ends")
    first.stations.append((t, node))
    second.stations.append((s, node))
    return point


def _station(strips, point, layers, what, where):
    found = [s for s in strips if s.layer in layers and s.holds(point)]
    if not found:
        raise PartialInductanceError(f"{where}: {what} at ({point[0]:.3f}, {point[1]:.3f}) um lies on "
                                     f"no strip of {' or '.join(layers)}")
    strip = min(found, key=lambda s: abs((np.asarray(point) - s.origin) @ s.normal))
    return strip, (np.asarray(point) - strip.origin) @ strip.axis


def _pins(layout, cell, marker: kdb.Polygon, where):
    dbu = layout.dbu
    boxes = kit.region(layout, cell, "IND", "pin").interacting(kdb.Region(marker))
    labels = kit.texts(layout, cell, "IND", "text")
    pins = {}
    for box in boxes.each():
        names = {t.string.strip() for t in labels.each() if box.inside(t.position())}
        for name in names & set(PIN_NAMES):
            if name in pins:
                raise PartialInductanceError(f"{where}: more than one pin labelled {name}")
            centre = box.bbox().center()
            pins[name] = np.array([centre.x, centre.y], dtype=float) * dbu
    for name in PIN_NAMES:
        if name not in pins:
            raise PartialInductanceError(f"{where}: no IND pin labelled {name}")
    return pins


def _trace(layout, cell, marker: kdb.Polygon, stack) -> DrawnSpiral:
    dbu = layout.dbu
    box = marker.bbox().to_dtype(dbu)
    where = f"IND marker at {box}"
    area = kdb.Region(marker)
    metal = {name: kit.region(layout, cell, name) & area for name in SPIRAL_METALS}
    if all(region.is_empty() for region in metal.values()):
        raise PartialInductanceError(f"{where} holds no {' or '.join(SPIRAL_METALS)}")

    # STRIPS
    strips = []
    for name, region in metal.items():
        for index, polygon in enumerate(region.each()):
            if polygon.holes():
                raise PartialInductanceError(f"{where}: {name} holds a polygon with a hole")
            strips += _edge_strips(polygon, name, index, dbu)

    # NODES WHERE STRIPS MEET
    positions = []
    links = []  # (lower node, upper node, via) joining the layers
    for i, first in enumerate(strips):
        reach = first.rectangle(first.low, first.high, dbu).sized(int(round(TOUCH / dbu)))
        for second in strips[i + 1:]:
            if (second.layer, second.polygon) != (first.layer, first.polygon):
                continue
            if (reach & second.rectangle(second.low, second.high, dbu)).is_empty():
                continue
            positions.append(_join(first, second, len(positions), where))

    # VIAS
    # Each via array joining one TopMetal1 strip to one TopMetal2 strip becomes a vertical bar
    # of the array's footprint, from the centre of one metal to the centre of the other.
    groups = {}
    for via in (kit.region(layout, cell, SPIRAL_VIA) & area).each():
        centre = via.bbox().center()
        point = np.array([centre.x, centre.y], dtype=float) * dbu
        lower, _ = _station(strips, point, (SPIRAL_METALS[1],), SPIRAL_VIA, where)
        upper, _ = _station(strips, point, (SPIRAL_METALS[0],), SPIRAL_VIA, where)
        group = groups.setdefault((id(lower), id(upper)), (lower, upper, kdb.Box()))
        groups[(id(lower), id(upper))] = (lower, upper, group[2] + via.bbox())
    for lower, upper, footprint in groups.values():
        centre = np.array([footprint.center().x, footprint.center().y], dtype=float) * dbu
        for strip in (lower, upper):
            strip.stations.append(((centre - strip.origin) @ strip.axis, len(positions)))
            positions.append(strip.point(strip.stations[-1][0]))
        size = (footprint.width() * dbu, footprint.height() * dbu)
        links.append((len(positions) - 2, len(positions) - 1, ("via", centre, size, len(positions) - 2)))

    # PINS
    ends = {}
    for name, point in _pins(layout, cell, marker, where).items():
        strip, t = _station(strips, point, SPIRAL_METALS, f"pin {name}", where)
        strip.stations.append((t, len(positions)))
        ends[name] = len(positions)
        positions.append(strip.point(t))

    # GRAPH
    edges = {n: [] for n in range(len(positions))}
    for a, b, piece in links:
        edges[a].append((b, piece))
        edges[b].append((a, piece))
    for strip in strips:
        stations = sorted(strip.stations, key=lambda item: item[0])
        for (t0, a), (t1, b) in zip(stations, stations[1:]):
            piece = None if t1 - t0 < 1e-6 else (strip, t0, t1)
            edges[a].append((b, piece))
            edges[b].append((a, piece))

    came = {ends["LA"]: None}
    queue = deque([ends["LA"]])
    while queue:
        node = queue.popleft()
        for following, piece in edges[node]:
            if following not in came:
                came[following] = (node, piece)
                queue.append(following)
    if ends["LB"] not in came:
        raise PartialInductanceError(f"{where}: no drawn path of {' and '.join(SPIRAL_METALS)} "
                                     f"joined by {SPIRAL_VIA} runs from LA to LB")

    # BARS FROM LA TO LB
    runs = []  # [strip, from, to] along a strip, or ("via", centre, size, upward)
    node = ends["LB"]
    while came[node] is not None:
        previous, piece = came[node]
        if piece is None:
            pass
        elif piece[0] == "via":
            runs.append((*piece[:3], previous == piece[3]))
        else:
            strip, t0, t1 = piece
            forward = positions[previous] @ strip.axis < positions[node] @ strip.axis
            runs.append([strip, *((t0, t1) if forward else (t1, t0))])
        node = previous
    runs.reverse()
    merged = []
    for run in runs:
        if (merged and isinstance(run, list) and isinstance(merged[-1], list)
                and merged[-1][0] is run[0] and abs(merged[-1][2] - run[1]) < 1e-6):
            merged[-1][2] = run[2]
        else:
            merged.append(run)

    if len(merged) < 3:
        raise PartialInductanceError(f"{where}: the path from LA to LB has no turn between its leads")
    bars = []
    low_z = _centre(SPIRAL_METALS[1], stack)
    high_z = _centre(SPIRAL_METALS[0], stack)
    for run in merged:
        if isinstance(run, tuple):
            _, centre, size, upward = run
            x, y = centre * 1e-6
            ends_z = (low_z, high_z) if upward else (high_z, low_z)
            bars.append(Bar((x, y, ends_z[0]), (x, y, ends_z[1]), size[0] * 1e-6, size[1] * 1e-6))
            continue
        strip, start, end = run
        low, high = min(start, end), max(start, end)
        if not (strip.rectangle(low, high, dbu, MARGIN) - metal[strip.layer]).is_empty():
            a, b = strip.point(start), strip.point(end)
            raise PartialInductanceError(f"{where}: the {strip.layer} bar from ({a[0]:.3f}, {a[1]:.3f}) "
                                         f"to ({b[0]:.3f}, {b[1]:.3f}) um leaves the drawn metal")
        z = _centre(strip.layer, stack)
        a, b = strip.point(start) * 1e-6, strip.point(end) * 1e-6
        bars.append(Bar((a[0], a[1], z), (b[0], b[1], z), strip.width * 1e-6, _metal(strip.layer, stack)[1]))

    # Each lead runs from its pin to the metal of the turns, its via included.
    first = 2 if isinstance(merged[1], tuple) else 1
    last = len(merged) - (2 if isinstance(merged[-2], tuple) else 1)
    if last <= first:
        raise PartialInductanceError(f"{where}: the path from LA to LB has no turn between its leads")
    return DrawnSpiral(box, tuple(bars), first, last)


def spirals(layout, cell) -> list:
    """The path of every kit spiral in CELL, one per IND marker."""
    markers = kit.region(layout, cell, "IND")
    if markers.is_empty():
        raise PartialInductanceError(f"cell {cell.name} holds no IND marker")
    stack = metal_stack()
    return [_trace(layout, cell, marker, stack) for marker in markers.each()]


def spiral_inductance(path, cell=None, divisions=DIVISIONS) -> list:
    """Inductance of each kit spiral of a GDS, with its leads and of its turns alone."""
    layout, top = load(path, cell)
    readings = []
    for spiral in spirals(layout, top):
        matrix = bar_matrix(spiral.bars, divisions)
        turns = slice(spiral.first_turn, spiral.last_turn)
        leads = np.r_[0:spiral.first_turn, spiral.last_turn:len(spiral.bars)]
        readings.append(Reading(spiral.marker, float(matrix.sum()), float(matrix[turns, turns].sum()),
                                float(matrix[np.ix_(leads, leads)].sum())))
    return readings


# COMMAND LINE

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m madfeed.partial_inductance",
                                     description="Partial-inductance sum of each kit spiral in a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to read, by default the only top cell")
    parser.add_argument("--divisions", nargs=2, type=int, default=list(DIVISIONS), metavar=("ACROSS", "THROUGH"))
    args = parser.parse_args(argv)
    try:
        readings = spiral_inductance(args.gds, args.cell, tuple(args.divisions))
    except (PartialInductanceError, ValueError) as err:
        print(f"partial inductance: {err}", file=sys.stderr)
        return 2
    across, through = args.divisions
    for reading in readings:
        centre = reading.marker.center()
        print(f"{args.gds}: spiral at ({centre.x:.2f}, {centre.y:.2f}) um: "
              f"{reading.with_leads * 1e9:.4f} nH with leads, {reading.turns * 1e9:.4f} nH turns alone, "
              f"{reading.leads * 1e12:.1f} pH leads alone, {reading.lead_to_turns * 1e12:.1f} pH leads to turns "
              f"({across} x {through} filaments)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
