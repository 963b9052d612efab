import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from madfeed import kit, spice
from study.lna.netlist import spice_number

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
INDUCTOR_LIBRARY = ROOT / "models" / "inductor.lib"
KELVIN = 273.15
TNOM_C = 27.0
SOURCE_OHM = 50.0
LOAD_OHM = 50.0

# SWEEPS ABOUT THE OPERATING POINT
STEP_X, COUNT_X = 1e-3, 15  # base or gate, V, each side
STEP_Y, COUNT_Y = 4e-3, 5  # collector or drain, V, each side
STEP_T = 1.0  # K, each side
FIT_DEGREE = 6  # in the voltages, of which the model keeps the terms up to 3
FIT_RESIDUAL = 1e-6  # of the largest value, beyond which a fit is refused
CURRENT_TOLERANCE = 1e-4  # sweep at its centre against the operating point

HBT_OPS = ("vbe", "vbc", "ic", "ib", "gx", "gm", "gpi", "cbe", "cbc", "cbep", "cbcp", "p")
MOS_OPS = ("ids", "vgs", "vds", "gm", "gds", "cgg", "cgd", "cgs", "cdd", "cdg", "cgsol", "cgdol", "cjd", "cjs", "rg")


class KitError(RuntimeError):
    pass


def corner(name):
    """The corner of the LNA's locked limits, which must equal the one spice.model_lines() uses."""
    table = spice.corners(LIMITS)
    if name not in table:
        raise KitError(f"corner {name!r} unknown, expected one of {sorted(table)}")
    if spice.corner(name) != table[name]:
        raise KitError(f"corner {name} differs between {LIMITS.name} and {spice.LIMITS.name}")
    return table[name]


def hbt_name(path):
    return f"q.{path}.qnpn13g2"


def mos_name(path):
    return f"n.{path}.nsg13_lv_nmos"


def rppd_name(path):
    return f"n.{path}.nr1"


# KIT FILES

def evaluate(expression, names, where):
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(names)))
    except Exception as err:
        raise KitError(f"{where}: cannot evaluate {expression!r} ({err})") from None


def section_params(library, section):
    text = (kit.ngspice_models() / library).read_text(encoding="latin-1")
    match = re.search(rf"^\.LIB\s+{section}\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"section {section} not found in {library}")
    found = {}
    for key, expression in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", match.group(1), re.M):
        found[key] = evaluate(expression, found, f"{library} {section}")
    return found


@dataclass(frozen=True)
class HbtCard:
    rbx: float
    re: float
    rcx: float
    rbp: float
    rs: float
    cbeo: float
    cbco: float
    rth: float
    cth: float
    rsub: float
    csub: float
    xre: float
    xrb: float
    xrc: float
    xrs: float

    def at(self, temp_c):
        """Resistances at a device temperature, by the VBIC exponents of the card."""
        ratio = (temp_c + KELVIN) / (TNOM_C + KELVIN)
        return {"rbx": self.rbx * ratio ** self.xrb, "re": self.re * ratio ** self.xre,
                "rcx": self.rcx * ratio ** self.xrc, "rs": self.rs * ratio ** self.xrs}


def hbt_card(corner_name, nx):
    text = (kit.ngspice_models() / "sg13g2_hbt_mod.lib").read_text(encoding="latin-1")
    start = text.find(".subckt npn13G2 ")
    if start < 0:
        raise KitError("sg13g2_hbt_mod.lib has no subcircuit npn13G2")
    body = text[start:text.index(".ends", start)]
    names = dict(section_params("cornerHBT.lib", f"hbt_{corner(corner_name).hbt}"), Nx=nx, selft=1)
    values = {}
    for key in ("rbx", "re", "rcx", "rbp", "rs", "cbeo", "cbco", "rth", "cth", "xre", "xrb", "xrc", "xrs", "tnom"):
        match = re.search(rf"^\+\s*{key}\s*=\s*'?([^'\n]+?)'?\s*$", body, re.M)
        if not match:
            raise KitError(f"npn13G2 card has no {key}")
        values[key] = evaluate(match.group(1), names, f"npn13G2 {key}")
    if values["tnom"] != TNOM_C:
        raise KitError(f"npn13G2 card has tnom {values['tnom']}, expected {TNOM_C}")
    for key, pattern in (("rsub", r"^Rsub\s+\S+\s+\S+\s+R\s*=\s*'([^']+)'"),
                         ("csub", r"^Csub\s+\S+\s+\S+\s+C\s*=\s*'([^']+)'")):
        match = re.search(pattern, body, re.M)
        if not match:
            raise KitError(f"npn13G2 subcircuit has no {key}")
        values[key] = evaluate(match.group(1), names, f"npn13G2 {key}")
    return HbtCard(**{k: values[k] for k in HbtCard.__dataclass_fields__})


@dataclass(frozen=True)
class Mim:
    per_area: float  # F per um2
    per_edge: float  # F per um
    tc1: float
    tc2: float
    series_ohm: float

    def capacitance(self, w_um, l_um, temp_c):
        drift = temp_c - TNOM_C
        return ((self.per_area * w_um * l_um + self.per_edge * 2 * (w_um + l_um))
                * (1 + self.tc1 * drift + self.tc2 * drift ** 2))


def mim(corner_name):
    per_area = section_params("cornerCAP.lib", f"cap_{corner(corner_name).cap}")["cap_carea"]
    text = (kit.ngspice_models() / "capacitors_mod.lib").read_text(encoding="latin-1")
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)", text, re.M | re.I)
    body = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not model or not body:
        raise KitError("capacitors_mod.lib has no cmim_core model or cap_cmim subcircuit")
    fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", model.group(1)))
    series = re.search(r"^R1\s+\S+\s+\S+\s+r\s*=\s*(\S+)", body.group(1), re.M | re.I)
    if not series or fields.get("TNOM") != "27":
        raise KitError("cap_cmim has no series resistor R1, or cmim_core is not at TNOM=27")
    return Mim(per_area, spice_number(fields["CJSW"]), spice_number(fields["TC1"]), spice_number(fields["TC2"]),
               spice_number(series.group(1)))


@dataclass(frozen=True)
class Rppd:
    head: float  # m
    per_area: float  # F per um2
    per_edge: float  # F per um

    def end_capacitance(self, w, l):
        """Capacitance from each end to the substrate, for b = 0 (W and L in m).

        The kit's R3 model holds cax a + cpx p at each terminal, part of it as a distributed
        coupling across the body (about a fifth); all of it is put to the substrate here.
        """
        area = 0.5 * (l + self.head) * w * 1e12
        edge = (l + self.head + w) * 1e6
        return self.per_area * area + self.per_edge * edge


def rppd():
    text = (kit.ngspice_models() / "resistors_mod.lib").read_text(encoding="latin-1")
    body = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise KitError("resistors_mod.lib has no subcircuit rppd")
    values = {}
    for key in ("lhead", "cax", "cpx"):
        match = re.search(rf"\b{key}\s*=\s*([-+\d.eE]+)", body.group(1))
        if not match:
            raise KitError(f"the rppd subcircuit has no {key}")
        values[key] = float(match.group(1))
    return Rppd(values["lhead"], values["cax"], values["cpx"])


# OPERATING POINT

def parse_prints(out):
    """Every 'name = number' line of ngspice output, names lowercased."""
    found = {}
    for line in out.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def op_lines(netlist_text, corner_name):
    chosen = corner(corner_name)
    return [f"lna operating point at {corner_name}", spice.model_lines(corner_name), f".temp {chosen.temp:g}",
             f".include {INDUCTOR_LIBRARY}", netlist_text,
             "X1 in out vdd 0 lna", f"VDD vdd 0 {chosen.vdd:g}", "VS s 0 dc 0 ac 1",
             f"RS s in {SOURCE_OHM:g}", f"RL out 0 {LOAD_OHM:g}",
             ".control", "option numdgt=12", "op", "print all"]


def operating_point(instances, netlist_text, corner_name, folder, frequencies=()):
    """Node voltages, device figures and the small-signal gain to OUT at FREQUENCIES, from ngspice."""
    lines = op_lines(netlist_text, corner_name)
    for device in instances:
        if device.kind == "npn13g2":
            lines += [f"print @{hbt_name(device.path)}[{key}]" for key in HBT_OPS]
        elif device.kind == "sg13_lv_nmos":
            lines += [f"print @{mos_name(device.path)}[{key}]" for key in MOS_OPS]
        elif device.kind == "rppd":
            lines.append(f"print @{rppd_name(device.path)}[r_dc]")
    for k, f in enumerate(frequencies):
        lines += [f"ac lin 1 {f:.9e} {f:.9e}", f"let gain_re_{k} = real(v(out))", f"let gain_im_{k} = imag(v(out))",
                  f"print gain_re_{k} gain_im_{k}"]
    lines += [".endc", ".end", ""]
    out = spice.run("\n".join(lines), folder, "op")
    values = parse_prints(out)
    missing = [d.path for d in instances if d.kind == "npn13g2" and f"@{hbt_name(d.path)}[ic]" not in values]
    if missing:
        raise KitError(f"the operating point of {corner_name} lacks the figures of {missing}")
    gains = []
    for k in range(len(frequencies)):
        try:
            gains.append(complex(values[f"gain_re_{k}"], values[f"gain_im_{k}"]))
        except KeyError:
            raise KitError(f"the ac run of {corner_name} printed no gain at {frequencies[k]:.6g} Hz") from None
    return OperatingPoint(corner_name, values, tuple(frequencies), tuple(gains))


@dataclass
class OperatingPoint:
    corner: str
    values: dict
    frequencies: tuple
    gains: tuple  # v(out) per volt of source EMF, ngspice ac

    def node(self, name):
        if name == "0":
            return 0.0
        if name == "vdd":
            return corner(self.corner).vdd
        try:
            return self.values[name]
        except KeyError:
            raise KitError(f"no voltage of node {name} at {self.corner}") from None

    def device(self, name, key):
        try:
            return self.values[f"@{name}[{key}]"]
        except KeyError:
            raise KitError(f"no {key} of {name} at {self.corner}") from None

    def hbt(self, path, key):
        return self.device(hbt_name(path), key)

    def mos(self, path, key):
        return self.device(mos_name(path), key)

    def heating(self, path):
        return self.node(f"{path}.t")

    def collector_drop(self, path, collector):
        """Voltage across RCX and RCI together, from the internal collector node."""
        return self.node(collector) - self.node(f"{hbt_name(path)}#collci")


# POLYNOMIAL FITS

def plane_monomials(limit):
    """Exponents (i, j) of every monomial of two voltages up to total degree LIMIT."""
    return [(total - j, j) for total in range(limit + 1) for j in range(total + 1)]


def heated_monomials(limit, t_limit=2):
    """Exponents (i, j, k) with (i, j) as above and the temperature's k up to T_LIMIT."""
    return [(i, j, k) for k in range(t_limit + 1) for i, j in plane_monomials(limit)]


def fit(points, values, exponents, scales, what):
    """Least-squares polynomial through VALUES at POINTS (rows of variables); coefficients in SI."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    scaled = points / np.asarray(scales)
    columns = np.column_stack([np.prod(scaled ** np.array(e), axis=1) for e in exponents])
    solution, *_ = np.linalg.lstsq(columns, values, rcond=None)
    residual = np.max(np.abs(columns @ solution - values))
    size = np.max(np.abs(values))
    if not np.all(np.isfinite(solution)) or residual > FIT_RESIDUAL * max(size, 1e-30):
        raise KitError(f"{what}: the fit leaves {residual:.3e} against values up to {size:.3e}")
    return {e: c / np.prod(np.asarray(scales, dtype=float) ** np.array(e)) for e, c in zip(exponents, solution)}


def taylor(coefficients):
    """The terms of degree 1 to 3, the constant dropped."""
    return {e: c for e, c in coefficients.items() if 1 <= sum(e) <= 3}


@dataclass
class HbtFit:
    constant: dict  # it, ib, qbe, qbc at the operating point
    it: dict  # exponents over (vbei, vbci, temperature)
    ib: dict
    qbe: dict  # exponents over (vbei, vbci)
    qbc: dict


@dataclass
class MosFit:
    constant: float
    ids: dict  # exponents over (vgs, vds)


def fit_deck(corner_name, hbts, moses):
    """Isolated devices at the terminal voltages of the operating point, in one two-source sweep.

    Each HBT appears three times as npn13G2_5t, its thermal node held at the self-heating of the
    operating point and one STEP_T either side, so the fits are isothermal and the thermal node is
    the model's own.
    """
    chosen = corner(corner_name)
    lines = [f"device sweeps about the operating point at {corner_name}", spice.model_lines(corner_name),
             f".temp {chosen.temp:g}", "VX x 0 0", "VY y 0 0"]
    saves = []
    for key, (nx, vb, vc, ve, heating) in hbts.items():
        lines += [f"VB{key} b{key} x {vb:.12g}", f"VC{key} c{key} y {vc:.12g}", f"VE{key} e{key} 0 {ve:.12g}"]
        # dtemp with self-heating off gives up to 1.3 % less transfer current at fast_cold and a
        # tenth less thermal coupling than the kit's self-heated device, so the thermal node is held
        for k in range(3):
            lines += [f"VT{key}T{k} t{key}t{k} 0 {heating + (k - 1) * STEP_T:.12g}",
                      f"XQ{key}T{k} c{key} b{key} e{key} 0 t{key}t{k} npn13G2_5t Nx={nx:g}"]
            saves += [f"@{hbt_name(f'xq{key}t{k}')}[{q}]" for q in ("vbe", "vbc", "ic", "ib", "qbe", "qbc")]
    for key, (w, l, ng, vg, vd) in moses.items():
        lines += [f"VG{key} g{key} x {vg:.12g}", f"VD{key} d{key} y {vd:.12g}",
                  f"XM{key} d{key} g{key} 0 0 sg13_lv_nmos w={w:.12g} l={l:.12g} ng={ng:g} m=1"]
        saves += [f"@{mos_name(f'xm{key}')}[{q}]" for q in ("vgs", "vds", "ids")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=15", "save " + " ".join(saves),
              f"dc VX {-COUNT_X * STEP_X:.6g} {COUNT_X * STEP_X:.6g} {STEP_X:.6g} "
              f"VY {-COUNT_Y * STEP_Y:.6g} {COUNT_Y * STEP_Y:.6g} {STEP_Y:.6g}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines), saves


def read_sweep(path, names):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: missing")
    lines = path.read_text().splitlines()
    header = [n.lower() for n in lines[0].split()] if lines else []
    wanted = [n.lower() for n in names]
    try:
        columns = [header.index(n) for n in wanted]
    except ValueError:
        raise KitError(f"{path}: header {header[:4]}... lacks some of {wanted[:4]}...") from None
    rows = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    expected = (2 * COUNT_X + 1) * (2 * COUNT_Y + 1)
    if rows.shape[0] != expected or not np.all(np.isfinite(rows)):
        raise KitError(f"{path}: {rows.shape[0]} rows, expected {expected} finite ones")
    return {n: rows[:, c] for n, c in zip(wanted, columns)}


def fit_devices(op, instances, folder):
    """Polynomials of every HBT and NMOS of INSTANCES about the operating point OP."""
    hbts, moses, keys = {}, {}, {}
    for device in instances:
        if device.kind == "npn13g2":
            voltages = tuple(round(op.node(device.nodes[t]), 9) for t in ("b", "c", "e"))
            signature = ("hbt", device.params["nx"], voltages, round(op.heating(device.path), 6))
            if signature not in keys:
                keys[signature] = str(len(keys))
                hbts[keys[signature]] = (device.params["nx"], *voltages, op.heating(device.path))
        elif device.kind == "sg13_lv_nmos":
            if device.nodes["s"] != "0" or device.nodes["b"] != "0":
                raise KitError(f"{device.path}: the model takes NMOS devices with source and bulk at VSS")
            voltages = (op.node(device.nodes["g"]), op.node(device.nodes["d"]))
            signature = ("mos", device.params["w"], device.params["l"], device.params["ng"], tuple(round(v, 9)
                                                                                                   for v in voltages))
            if signature not in keys:
                keys[signature] = str(len(keys))
                moses[keys[signature]] = (device.params["w"], device.params["l"], device.params["ng"], *voltages)
        else:
            continue
        keys[device.path] = keys[signature]

    deck, saves = fit_deck(op.corner, hbts, moses)
    spice.run(deck, folder, "sweep")
    data = read_sweep(Path(folder) / "sweep.txt", saves)

    fits = {}
    for key in hbts:
        fits[key] = hbt_fit(data, key, [d for d in instances if keys.get(d.path) == key][0], op)
    for key in moses:
        fits[key] = mos_fit(data, key, [d for d in instances if keys.get(d.path) == key][0], op)
    return {d.path: fits[keys[d.path]] for d in instances if d.path in keys}


def hbt_fit(data, key, device, op):
    vbe0, vbc0 = op.hbt(device.path, "vbe"), op.hbt(device.path, "vbc")
    column = lambda k, q: data[f"@{hbt_name(f'xq{key}t{k}')}[{q}]"]
    points, currents, bases = [], [], []
    for k in range(3):
        n = column(k, "vbe").size
        points.append(np.column_stack([column(k, "vbe") - vbe0, column(k, "vbc") - vbc0,
                                       np.full(n, (k - 1) * STEP_T)]))
        currents.append(column(k, "ic"))
        bases.append(column(k, "ib"))
    points = np.vstack(points)
    span = (COUNT_X * STEP_X, 2 * COUNT_Y * STEP_Y, STEP_T)
    exponents3 = heated_monomials(FIT_DEGREE)
    it = fit(points, np.concatenate(currents), exponents3, span, f"{device.path} collector current")
    ib = fit(points, np.concatenate(bases), exponents3, span, f"{device.path} base current")
    flat = np.column_stack([column(1, "vbe") - vbe0, column(1, "vbc") - vbc0])
    exponents2 = plane_monomials(FIT_DEGREE)
    qbe = fit(flat, column(1, "qbe"), exponents2, span[:2], f"{device.path} base-emitter charge")
    qbc = fit(flat, column(1, "qbc"), exponents2, span[:2], f"{device.path} base-collector charge")
    for name, value in (("ic", it[(0, 0, 0)]), ("ib", ib[(0, 0, 0)])):
        expected = op.hbt(device.path, name)
        if abs(value - expected) > CURRENT_TOLERANCE * abs(expected):
            raise KitError(f"{device.path}: the sweep gives {value:.6e} A of {name} where the operating point has "
                           f"{expected:.6e} A")
    constant = {"it": it[(0, 0, 0)], "ib": ib[(0, 0, 0)], "qbe": qbe[(0, 0)], "qbc": qbc[(0, 0)]}
    return HbtFit(constant, taylor(it), taylor(ib), taylor(qbe), taylor(qbc))


def mos_fit(data, key, device, op):
    name = mos_name(f"xm{key}")
    vgs0, vds0 = op.node(device.nodes["g"]), op.node(device.nodes["d"])
    points = np.column_stack([data[f"@{name}[vgs]"] - vgs0, data[f"@{name}[vds]"] - vds0])
    ids = fit(points, data[f"@{name}[ids]"], plane_monomials(FIT_DEGREE), (COUNT_X * STEP_X, COUNT_Y * STEP_Y),
              f"{device.path} drain current")
    return MosFit(ids[(0, 0)], taylor(ids))
