from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from madfeed import kit
from madfeed.kit import GRID
from madfeed.primitive import check_count, check_length, on_grid

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12
EPS_SI = 11.9
OCTAGON = 8 * math.tan(math.pi / 8)  # perimeter over flat-to-flat diameter

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "models" / "inductor.lib"
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
PROCESS_SPEC = "libs.doc/doc/SG13G2_os_process_spec.pdf"

# PCELL FACTS (um)
PITCH_STEP = 0.01  # the PCell adds one 10 nm step to the pitch of every turn
LEAD = 30.0  # feed length from the ports to the outer turn
VIA_PITCH = 1.96
W_MIN, S_MIN, D_MIN, TURNS_MIN = 2.0, 2.1, 15.48, 1

# MODEL RANGE
W_MAX = kit.rule("Slt_c")  # widest metal without slits
S_MAX = 20.0
D_MAX = kit.rule("GFil_i")  # widest no-fill area across
TURNS_MAX = 8

# Octagon coefficients of Simple Accurate Expressions for Planar Spiral Inductances
SHEET = (1.07, 2.29, 0.0, 0.19)
# Offset of the track inductance per length by turn count, 1 to 8, in units of mu0 / 2 pi. It is
# fitted against partial-inductance sums of drawn spirals by study/inductor/fit.py, and 7 and 8
# turns take the value of 6.
TRACK_OFFSET = (0.1311, 0.05697, 0.2892, 0.2319, 0.2017, 0.1878, 0.1878, 0.1878)

SKIN_BAND = (0.1e9, 50e9)  # the ladder is fitted over this band, the stability row's


class ProcessError(RuntimeError):
    pass


# SIZE

def floor_to_grid(x: float) -> float:
    return math.floor(x / GRID + 0.001) * GRID


def pcell_min_d(w: float, s: float, turns: int) -> float:
    """Least inner diameter the PCell draws, to which it silently enlarges any smaller d."""
    r2 = math.sqrt(2)
    if turns == 1:
        return floor_to_grid((s + 2 * w) * (1 + r2) / 2 + 0.02) * 2
    cross = floor_to_grid(w / r2 + s / 2) + floor_to_grid(s * 0.4143)
    if turns == 2:
        return floor_to_grid((cross + 0.02 + w) * 2 * (1 + r2) + 0.01)
    return floor_to_grid((cross * 2 + 2 * s + 4 * w) * (1 + r2))


@dataclass(frozen=True)
class Spiral:
    w: float  # um
    s: float  # um
    d: float  # um, inner diameter across flats
    turns: int

    def __post_init__(self):
        check_length("w", self.w, W_MIN, W_MAX)
        check_length("s", self.s, S_MIN, S_MAX)
        check_count("turns", self.turns, TURNS_MIN, TURNS_MAX)
        least = max(D_MIN, pcell_min_d(self.w, self.s, self.turns))
        low = round(math.ceil(round(least / (2 * GRID), 6)) * 2 * GRID, 6)
        if low > D_MAX:
            raise ValueError(f"turns = {self.turns} of w = {self.w} um at s = {self.s} um need d of at least "
                             f"{low} um, beyond the allowed range {D_MIN} to {D_MAX} um")
        check_length("d", self.d, low, D_MAX)
        # The PCell halves w and d and snaps the halves to 5 nm, so an odd multiple of 5 nm
        # would be drawn 5 nm smaller than the netlist says.
        for name in ("w", "d"):
            value = getattr(self, name)
            if not on_grid(value, 2 * GRID):
                raise ValueError(f"{name} = {value} um is off the 0.01 um grid on which inductor2 draws "
                                 f"{name} (allowed {W_MIN if name == 'w' else low} to "
                                 f"{W_MAX if name == 'w' else D_MAX} um in steps of 0.01 um)")

    @classmethod
    def from_spice(cls, params) -> "Spiral":
        """From the netlist parameters w, s, d (metres) and nr_r, as the kit's LVS deck writes them."""
        values = {str(k).lower(): v for k, v in dict(params).items()}
        sizes = {}
        for name in ("w", "s", "d", "nr_r"):
            if name not in values:
                raise ValueError(f"{name} is missing from the inductor parameters {params!r}")
            try:
                value = float(values[name])
            except (TypeError, ValueError):
                raise ValueError(f"{name} = {values[name]!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{name} = {values[name]!r} is not a finite number")
            sizes[name] = value
        turns = sizes["nr_r"]
        if turns != round(turns):
            raise ValueError(f"nr_r = {values['nr_r']!r} is not a whole number of turns "
                             f"(allowed {TURNS_MIN} to {TURNS_MAX})")
        return cls(*(round(sizes[k] * 1e6, 6) for k in ("w", "s", "d")), int(round(turns)))

    def spice_params(self) -> str:
        return f"w={self.w:g}e-6 s={self.s:g}e-6 d={self.d:g}e-6 nr_r={self.turns}"


# KIT DATA

@dataclass(frozen=True)
class Process:
    rsq_tm2: float  # ohm per square
    t_tm2: float  # m
    rsq_tm1: float
    t_tm1: float  # m
    r_tv2: float  # ohm per via
    c_tm2: float  # F/m2 to the substrate
    c_tm1: float
    c_tm2_tm1: float  # F/m2 between TopMetal2 and TopMetal1
    rho_sub: float  # ohm m

    @property
    def rho_tm2(self) -> float:
        return self.rsq_tm2 * self.t_tm2


def read_itf(path) -> list:
    """Layers of an ITF stack, top first, as (kind, name, properties)."""
    path = Path(path)
    if not path.is_file():
        raise ProcessError(f"interconnect file {path} is missing")
    stack = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}", line)
        if found:
            props = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found.group(3)))
            stack.append((found.group(1), found.group(2), props))
    return stack


def _number(stack_entry, key):
    kind, name, props = stack_entry
    try:
        return float(props[key])
    except (KeyError, ValueError):
        raise ProcessError(f"{kind} {name} has no readable {key} in the interconnect file") from None


def _index(stack, kind, name):
    for i, entry in enumerate(stack):
        if entry[0] == kind and entry[1] == name:
            return i
    raise ProcessError(f"{kind} {name} is missing from the interconnect file")


def _substrate_capacitance(stack, conductor) -> float:
    # A conductor sits at the foot of the dielectric listed just above it, so the dielectrics
    # listed after it lie beneath it. The field oxide is the last one over the silicon, and the
    # Trench layer below it is not under a spiral.
    start = _index(stack, "CONDUCTOR", conductor)
    stop = _index(stack, "DIELECTRIC", "fox")
    layers = [entry for entry in stack[start + 1:stop + 1] if entry[0] == "DIELECTRIC"]
    return EPS0 / sum(_number(entry, "THICKNESS") * 1e-6 / _number(entry, "ER") for entry in layers)


def _overlap_capacitance(stack, upper, lower) -> float:
    top = _index(stack, "CONDUCTOR", upper)
    bottom = _index(stack, "CONDUCTOR", lower)
    layers = [entry for entry in stack[top + 1:bottom] if entry[0] == "DIELECTRIC"]
    gap = sum(_number(entry, "THICKNESS") for entry in layers) - _number(stack[bottom], "THICKNESS")
    if not layers or gap <= 0:
        raise ProcessError(f"no dielectric between {upper} and {lower} in the interconnect file")
    return EPS0 * _number(layers[-1], "ER") / (gap * 1e-6)


def read_substrate_resistivity(path) -> float:
    """Substrate resistivity RSBLK (target, ohm m), SG13G2 Process Specification section 2.13."""
    path = Path(path)
    if not path.is_file():
        raise ProcessError(f"process specification {path} is missing")
    exe = shutil.which("pdftotext")
    if exe is None:
        raise ProcessError("pdftotext not found; install poppler-utils to read the process specification")
    result = subprocess.run([exe, "-layout", str(path), "-"], capture_output=True, text=True)
    if result.returncode != 0:
        raise ProcessError(f"pdftotext failed on {path}: {result.stderr.strip()}")
    found = re.search(r"Substrate\s+Resistivity\s+RSBLK\s+\S*cm\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)",
                      result.stdout)
    if not found:
        raise ProcessError(f"no substrate resistivity RSBLK in ohm cm found in {path}")
    return float(found.group(2)) * 1e-2


def read_process(itf_path, spec_path) -> Process:
    stack = read_itf(itf_path)
    tm2 = stack[_index(stack, "CONDUCTOR", "TopMetal2")]
    tm1 = stack[_index(stack, "CONDUCTOR", "TopMetal1")]
    tv2 = stack[_index(stack, "VIA", "TopVia2")]
    return Process(
        rsq_tm2=_number(tm2, "RPSQ"),
        t_tm2=_number(tm2, "THICKNESS") * 1e-6,
        rsq_tm1=_number(tm1, "RPSQ"),
        t_tm1=_number(tm1, "THICKNESS") * 1e-6,
        r_tv2=_number(tv2, "RPV"),
        c_tm2=_substrate_capacitance(stack, "TopMetal2"),
        c_tm1=_substrate_capacitance(stack, "TopMetal1"),
        c_tm2_tm1=_overlap_capacitance(stack, "TopMetal2", "TopMetal1"),
        rho_sub=read_substrate_resistivity(spec_path),
    )


@lru_cache(maxsize=None)
def process() -> Process:
    return read_process(kit.kit_file(ITF), kit.kit_file(PROCESS_SPEC))


# SKIN EFFECT

def skin_depth(f, process_data: Process | None = None):
    process_data = process_data or process()
    return np.sqrt(process_data.rho_tm2 / (math.pi * np.asarray(f, dtype=float) * MU0))


def skin_impedance(f, process_data: Process | None = None):
    """Internal impedance of the TopMetal2 strip over its DC resistance, u coth(u).

    The strip is taken as a plate carrying current between two faces in the same field, with
    u = (1 + j) t / 2 delta. Its real part is the plate formula
    (t/2 delta) (sinh(t/delta) + sin(t/delta)) / (cosh(t/delta) - cos(t/delta)).
    """
    process_data = process_data or process()
    u = (1 + 1j) * process_data.t_tm2 / (2 * skin_depth(f, process_data))
    return u / np.tanh(u)


def skin_ratio(f, process_data: Process | None = None):
    """Rac/Rdc of the plate."""
    return np.real(skin_impedance(f, process_data))


def internal_time(process_data: Process | None = None) -> float:
    """The plate's internal inductance at DC over its DC resistance, mu0 t^2 / 12 rho, in s."""
    process_data = process_data or process()
    return MU0 * process_data.t_tm2 ** 2 / (12 * process_data.rho_tm2)


@lru_cache(maxsize=None)
def skin_ladder(process_data: Process | None = None) -> tuple:
    """Two R||L cells, as (fraction of Rdc, time constant), fitted to skin_impedance over SKIN_BAND.

    The fit takes the real and the imaginary part, so the inductance the cells add at low
    frequency is the plate's internal inductance.
    """
    # scipy is imported here because KLayout's own Python, which draws the spiral, lacks it
    from scipy.optimize import least_squares

    process_data = process_data or process()
    f = np.geomspace(*SKIN_BAND, 80)
    target = skin_impedance(f, process_data)

    def error(trial):
        ladder = 1 + _cells_impedance(f, ((trial[0], 10 ** trial[2]), (trial[1], 10 ** trial[3])))
        misfit = (ladder - target) / np.abs(target)
        return np.concatenate([misfit.real, misfit.imag])

    fit = least_squares(error, [2.0, 12.0, -11.0, -12.0])
    if not fit.success:
        raise ProcessError(f"skin ladder fit failed: {fit.message}")
    a1, a2, log_tau1, log_tau2 = fit.x
    cells = sorted(((a1, 10 ** log_tau1), (a2, 10 ** log_tau2)), key=lambda c: -c[1])
    # Round so that the library and the Python model carry the same numbers.
    return tuple((float(f"{a:.4g}"), float(f"{tau:.4g}")) for a, tau in cells)


def _cells_impedance(f, cells, scale=1.0):
    jw = 2j * math.pi * np.asarray(f, dtype=float)
    return sum(scale * a * jw * tau / (1 + jw * tau) for a, tau in cells)


def ladder_ratio(f, cells=None):
    """Rac/Rdc that the ladder gives."""
    cells = skin_ladder() if cells is None else cells
    return 1 + np.real(_cells_impedance(f, cells))


def ladder_time(cells=None) -> float:
    """Inductance the ladder adds at DC over the DC resistance it scales with, in s."""
    cells = skin_ladder() if cells is None else cells
    return sum(a * tau for a, tau in cells)


# GEOMETRY AND ELEMENTS

def inductance_current_sheet(spiral: Spiral) -> float:
    """The thin-sheet expression of Mohan, Hershenson, Boyd and Lee for an octagon."""
    c1, c2, c3, c4 = SHEET
    d_avg, fill = _mean_and_fill(spiral)
    return MU0 * spiral.turns ** 2 * d_avg * 1e-6 * c1 / 2 * (math.log(c2 / fill) + c3 * fill + c4 * fill ** 2)


def thickness_term(spiral: Spiral, process_data: Process | None = None) -> float:
    """Inductance the thin-sheet expression counts too many in the self terms of the turns.

    A track's self term goes with the log of its geometric mean distance, about 0.2235 w for
    a sheet and 0.2235 (w + t) for a bar, so the turns lose (mu0 / 2 pi) l ln((w + t) / w).
    """
    process_data = process_data or process()
    length = geometry(spiral)["turns_length"] * 1e-6
    t = process_data.t_tm2 * 1e6
    return MU0 / (2 * math.pi) * length * math.log((spiral.w + t) / spiral.w)


def offset_term(spiral: Spiral) -> float:
    """The rest of the thin-sheet expression's error, as an offset per length of track."""
    length = geometry(spiral)["turns_length"] * 1e-6
    return MU0 / (2 * math.pi) * length * TRACK_OFFSET[spiral.turns - 1]


def feed_separation(spiral: Spiral) -> float:
    """Centre to centre distance of the two feeds, um, as the PCell places them."""
    w, s = spiral.w, spiral.s
    if spiral.turns <= 2:
        return w + s
    x_via = floor_to_grid(w / math.sqrt(2) + s / 2) + floor_to_grid(s * 0.4143) + 2 * PITCH_STEP
    return 2 * (x_via + w / 2 + s + w)


def _filament_pair(length, distance):
    """Grover's mutual inductance of two parallel filaments of one length, side by side."""
    ratio = length / distance
    return MU0 / (2 * math.pi) * (length * math.asinh(ratio) - math.hypot(length, distance) + distance)


def inductance_feeds(spiral: Spiral, process_data: Process | None = None) -> float:
    """The two feeds as a pair of bars carrying opposite currents, each of GMD 0.2235 (w + t).

    A one-turn spiral feeds on TopMetal2, from two turns up the feeds are TopMetal1.
    """
    process_data = process_data or process()
    length = geometry(spiral)["lead_path"] * 1e-6
    thickness = process_data.t_tm2 if spiral.turns == 1 else process_data.t_tm1
    gmd = 0.2235 * (spiral.w * 1e-6 + thickness)
    return 2 * (_filament_pair(length, gmd) - _filament_pair(length, feed_separation(spiral) * 1e-6))


def inductance_dc(spiral: Spiral, process_data: Process | None = None) -> float:
    return (inductance_current_sheet(spiral) - thickness_term(spiral, process_data)
            - offset_term(spiral) + inductance_feeds(spiral, process_data))


def outer_diameter(spiral: Spiral) -> float:
    return spiral.d + 2 * spiral.turns * spiral.w + 2 * (spiral.turns - 1) * (spiral.s + PITCH_STEP)


def _mean_and_fill(spiral: Spiral):
    d_out = outer_diameter(spiral)
    return (spiral.d + d_out) / 2, (d_out - spiral.d) / (d_out + spiral.d)


def vias_per_array(spiral: Spiral) -> int:
    # The PCell's arithmetic, with its rounding of halves to even (ngspice's nint does the
    # same), on the width as the netlist writes it so that both see the same number.
    return round((float(f"{spiral.w:g}e-6") * 1e6 + 0.06) / VIA_PITCH - 0.5)


@dataclass(frozen=True)
class Elements:
    l_series: float  # H
    r_spiral: float  # ohm, TopMetal2 turns at DC
    r_fixed: float  # ohm, leads, underpasses and vias
    ladder: tuple  # ((R, L), (R, L))
    c_feed: float  # F, underpass and lead overlaps, LA to LB
    c_oxide: float  # F, whole spiral
    r_substrate: float  # ohm, whole spiral
    c_substrate: float  # F, whole spiral

    @property
    def r_dc(self) -> float:
        return self.r_spiral + self.r_fixed

    def shunt_end(self):
        """(ca, cb, rb) at each end: ca to SUB beside cb in series with rb to SUB.

        This pair is the end's oxide capacitance in series with its substrate R || C,
        rewritten so that one capacitor goes straight to SUB.
        """
        cox, rsub, csub = self.c_oxide / 2, 2 * self.r_substrate, self.c_substrate / 2
        ca = cox * csub / (cox + csub)
        cb = cox ** 2 / (cox + csub)
        rb = rsub * (cox + csub) ** 2 / cox ** 2
        return ca, cb, rb


def geometry(spiral: Spiral) -> dict:
    """Lengths (um) and counts of the drawn spiral."""
    n, w, s = spiral.turns, spiral.w, spiral.s
    pitch = w + s + PITCH_STEP
    x_via = w / math.sqrt(2) + s / 2 + 0.4143 * s + 2 * PITCH_STEP
    return {
        "turns_length": OCTAGON * n * (spiral.d + w + (n - 1) * pitch),
        "lead_path": n * w + (n - 1) * s + LEAD - w / 2,
        "lead_drawn": n * w + (n - 1) * s + LEAD + 1,
        "underpass": 2 * x_via + w + (math.sqrt(2) - 1) * (w + s),
        "underpasses": n - 1,
        "via_arrays": 2 * n if n > 1 else 0,
        "vias_per_array": vias_per_array(spiral),
    }


def elements(spiral: Spiral, process_data: Process | None = None) -> Elements:
    process_data = process_data or process()
    drawn = geometry(spiral)
    n, w = spiral.turns, spiral.w

    # series branch
    r_spiral = process_data.rsq_tm2 * drawn["turns_length"] / w
    rsq_lead = process_data.rsq_tm1 if n > 1 else process_data.rsq_tm2
    r_fixed = (2 * rsq_lead * drawn["lead_path"] / w
               + drawn["underpasses"] * process_data.rsq_tm1 * drawn["underpass"] / w
               + drawn["via_arrays"] * process_data.r_tv2 / drawn["vias_per_array"] ** 2)

    # The ladder holds the strip's internal inductance at DC and sheds it with frequency, so the
    # series inductor is the DC inductance less what the ladder adds there.
    cells = skin_ladder(process_data)
    ladder = tuple((a * r_spiral, a * r_spiral * tau) for a, tau in cells)
    l_series = inductance_dc(spiral) - r_spiral * ladder_time(cells)
    if l_series <= 0:
        raise ValueError(f"{spiral} leaves no series inductance beside the skin ladder")

    # oxide, one-turn leads on TopMetal2
    a_tm2 = drawn["turns_length"] * w * 1e-12
    a_tm1 = (2 * drawn["lead_drawn"] + drawn["underpasses"] * drawn["underpass"]) * w * 1e-12
    if n == 1:
        a_tm2, a_tm1 = a_tm2 + 2 * drawn["lead_drawn"] * w * 1e-12, 0.0
    c_oxide = process_data.c_tm2 * a_tm2 + process_data.c_tm1 * a_tm1

    # The substrate under the metal is taken as a disc of the same area spreading into the bulk.
    radius = math.sqrt((a_tm2 + a_tm1) / math.pi)
    r_substrate = process_data.rho_sub / (4 * radius)
    c_substrate = EPS_SI * EPS0 * process_data.rho_sub / r_substrate

    # w by w overlaps at underpasses and lead crossings
    c_feed = 3 * (n - 1) * (w * 1e-6) ** 2 * process_data.c_tm2_tm1
    return Elements(l_series, r_spiral, r_fixed, ladder, c_feed, c_oxide, r_substrate, c_substrate)


# NETWORK

def y_matrix(spiral: Spiral, f, shunt: bool = True, route: float = 0.0):
    """Two-port Y at LA and LB with SUB as ground, shape (2, 2, len(f)).

    ROUTE (H) is the series inductance of the route, half of it outside each end of the pi network.
    """
    lumped = elements(spiral)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    jw = 2j * math.pi * f
    z = lumped.r_dc + jw * lumped.l_series + sum(r * jw * l / (r + jw * l) for r, l in lumped.ladder)
    y_series = 1 / z + jw * lumped.c_feed
    ca, cb, rb = lumped.shunt_end()
    y_shunt = (jw * ca + 1 / (rb + 1 / (jw * cb))) if shunt else 0 * jw

    # ABCD chain, then Y
    one = np.ones_like(jw)
    half = jw * route / 2
    pi_network = np.array([[1 + y_shunt / y_series, 1 / y_series],
                           [2 * y_shunt + y_shunt ** 2 / y_series, 1 + y_shunt / y_series]])
    end = np.array([[one, half], [0 * one, one]])
    chain = np.einsum("ijf,jkf,klf->ilf", end, pi_network, end)
    (a, b), (c, d) = chain
    return np.array([[d / b, -1 / b], [-1 / b, a / b]])


def series_inductance(spiral: Spiral, f):
    """Inductance (H) of the series branch alone, without the route and the shunt network."""
    lumped = elements(spiral)
    f = np.atleast_1d(np.asarray(f, dtype=float))
    jw = 2j * math.pi * f
    z = lumped.r_dc + jw * lumped.l_series + sum(r * jw * l / (r + jw * l) for r, l in lumped.ladder)
    return z.imag / (2 * math.pi * f)


def performance(spiral: Spiral, f, route: float = 0.0):
    """L (H), R (ohm) and Q at LA with LB and SUB grounded, from Z = 1/Y11."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    z = 1 / y_matrix(spiral, f, route=route)[0, 0]
    return z.imag / (2 * math.pi * f), z.real, z.imag / z.real


# EXPLICIT SHUNT ELEMENTS

@dataclass(frozen=True)
class Element:
    name: str
    a: str
    b: str
    value: float  # F or ohm

    def line(self) -> str:
        return f"{self.name} {self.a} {self.b} {self.value:.9g}"


def shunt_elements(spiral: Spiral, la="LA", lb="LB", sub="SUB", tag="1") -> list[Element]:
    """The shunt network that the model leaves out at shunt=0, as elements to write beside it.

    Each end has a capacitor to SUB and a second capacitor in series with a resistor to SUB,
    through a node named after the end and TAG.
    """
    ca, cb, rb = elements(spiral).shunt_end()
    out = []
    for end, node in (("a", la), ("b", lb)):
        inner = f"ind{tag}_{end}"
        out += [Element(f"Cind{tag}_{end}1", node, sub, ca),
                Element(f"Cind{tag}_{end}2", node, inner, cb),
                Element(f"Rind{tag}_{end}", inner, sub, rb)]
    return out


def shunt_capacitance(spiral: Spiral) -> float:
    """Sum of the explicit capacitors, which is the spiral's oxide capacitance."""
    return sum(element.value for element in shunt_elements(spiral) if element.name.startswith("C"))


# LIBRARY

def library_text() -> str:
    process_data = process()
    (a1, tau1), (a2, tau2) = skin_ladder(process_data)
    offsets = "".join(f"(nt=={k + 1})?{v:g}:" for k, v in enumerate(TRACK_OFFSET[:-1]))
    offsets += f"{TRACK_OFFSET[-1]:g}"
    lines = [
        "* Generated by `python -m madfeed.inductor_model`; do not edit, run it again.",
        ".subckt inductor LA LB SUB w=5e-6 s=2.1e-6 d=60e-6 nr_r=2 shunt=1 lroute=0",
        "",
        "* KIT DATA",
        f".param rsq2={process_data.rsq_tm2:.10g} rsq1={process_data.rsq_tm1:.10g} rvia={process_data.r_tv2:.10g}",
        f".param t2={process_data.t_tm2 * 1e6:.10g} t1={process_data.t_tm1 * 1e6:.10g}",
        f".param ctm2={process_data.c_tm2:.10g} ctm1={process_data.c_tm1:.10g} cover={process_data.c_tm2_tm1:.10g}",
        f".param rho={process_data.rho_sub:.10g} epsub={EPS_SI * EPS0:.10g}",
        f".param ka1={a1:.10g} tau1={tau1:.10g} ka2={a2:.10g} tau2={tau2:.10g}",
        "",
        "* RANGE",
        "* A size outside the model's range divides by zero, and ngspice stops on the infinite value.",
        f".param inrange={{1/((w>{W_MIN - 0.001:g}e-6)&&(w<{W_MAX + 0.001:g}e-6)&&(s>{S_MIN - 0.001:g}e-6)&&(s<{S_MAX + 0.001:g}e-6)"
        f"&&(d>{D_MIN - 0.001:g}e-6)&&(d<{D_MAX + 0.001:g}e-6)&&(nr_r>={TURNS_MIN})&&(nr_r<={TURNS_MAX})"
        "&&(nr_r==floor(nr_r))&&((shunt==0)||(shunt==1))&&(lroute>=0)&&(lroute<10e-9))}",
        "",
        "* GEOMETRY (um)",
        ".param wu={w*1e6} su={s*1e6} du={d*1e6} nt={nr_r}",
        f".param dout={{du+2*nt*wu+2*(nt-1)*(su+{PITCH_STEP})}}",
        ".param davg={(du+dout)/2} fill={(dout-du)/(dout+du)}",
        f".param lturn={{{OCTAGON:.15g}*nt*(du+wu+(nt-1)*(wu+su+{PITCH_STEP}))}}",
        f".param lpath={{nt*wu+(nt-1)*su+{LEAD:g}-wu/2}} ldrawn={{nt*wu+(nt-1)*su+{LEAD + 1:g}}}",
        f".param lunder={{2*(wu*{1 / math.sqrt(2):.15g}+su*{0.5 + 0.4143}+{2 * PITCH_STEP})+wu+{math.sqrt(2) - 1:.15g}*(wu+su)}}",
        f".param nvia={{nint((w*1e6+0.06)/{VIA_PITCH}-0.5)}}",
        "",
        "* SERIES BRANCH",
        f".param lsheet={{{MU0:.15g}*nt*nt*davg*1e-6*{SHEET[0] / 2:g}*(ln({SHEET[1]:g}/fill)+{SHEET[2]:g}*fill+{SHEET[3]:g}*fill*fill)}}",
        ".param rturn={rsq2*lturn/wu}",
        ".param rfix={2*(nt>1?rsq1:rsq2)*lpath/wu+(nt-1)*rsq1*lunder/wu+(nt>1?2*nt*rvia/(nvia*nvia):0)}",
        ".param r1={ka1*rturn} l1={ka1*rturn*tau1} r2={ka2*rturn} l2={ka2*rturn*tau2}",
        ".param lthick={2e-7*lturn*1e-6*ln((wu+t2)/wu)}",
        f".param koff={{{offsets}}}",
        ".param loff={2e-7*lturn*1e-6*koff}",
        ".param tfeed={nt>1?t1:t2} gfeed={0.2235*(wu+tfeed)}",
        f".param xvia={{floor((wu*{1 / math.sqrt(2):.15g}+su/2)/{GRID:g}+0.001)*{GRID:g}+floor(su*0.4143/{GRID:g}+0.001)*{GRID:g}+{2 * PITCH_STEP:g}}}",
        ".param sfeed={nt>2?2*(xvia+wu/2+su+wu):wu+su}",
        ".param pself={lpath*ln(lpath/gfeed+sqrt(1+(lpath/gfeed)**2))-sqrt(lpath*lpath+gfeed*gfeed)+gfeed}",
        ".param pmutual={lpath*ln(lpath/sfeed+sqrt(1+(lpath/sfeed)**2))-sqrt(lpath*lpath+sfeed*sfeed)+sfeed}",
        ".param lfeeds={2*2e-7*1e-6*(pself-pmutual)}",
        ".param ldc={lsheet-lthick-loff+lfeeds}",
        ".param cfeed={3*(nt-1)*wu*wu*1e-12*cover}",
        "",
        "* SHUNT NETWORK",
        ".param atm2={(lturn+(nt>1?0:2*ldrawn))*wu*1e-12} atm1={(nt>1?2*ldrawn+(nt-1)*lunder:0)*wu*1e-12}",
        ".param cox={(ctm2*atm2+ctm1*atm1)/2}",
        f".param rsub={{2*rho/(4*sqrt((atm2+atm1)/{math.pi:.15g}))}}",
        ".param csub={epsub*rho/rsub}",
        ".param ca={cox*csub/(cox+csub)} cb={cox*cox/(cox+csub)} rb={rsub*(cox+csub)**2/(cox*cox)}",
        "",
        "LRA LA ea {lroute/2}",
        "LS ea t1 {ldc-l1-l2}",
        "R0 t1 t2 {(rturn+rfix)*inrange}",
        "R1 t2 t3 {r1}",
        "L1 t2 t3 {l1}",
        "R2 t3 eb {r2}",
        "L2 t3 eb {l2}",
        "LRB eb LB {lroute/2}",
        "CF ea eb {cfeed}",
        "CA1 ea SUB {shunt*ca}",
        "CB1 ea sa {shunt*cb}",
        "RB1 sa SUB {rb}",
        "CA2 eb SUB {shunt*ca}",
        "CB2 eb sb {shunt*cb}",
        "RB2 sb SUB {rb}",
        ".ends inductor",
        "",
    ]
    return "\n".join(lines)


def write_library(path=LIBRARY) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(library_text())
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the inductor model library.")
    parser.add_argument("--out", default=str(LIBRARY))
    args = parser.parse_args(argv)
    print(write_library(args.out))


if __name__ == "__main__":
    main()
