import re
from dataclasses import dataclass

import numpy as np

from madfeed import inductor_model

BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
KELVIN = 273.15

HBT_OP = ("ic", "ib", "gm", "gpi", "gx", "go", "gmu", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
HBT_CARD = ("rbx", "re", "rbp", "cbeo", "cbco", "xrbx", "xre", "xrbp", "tnom")
MOS_OP = ("gm", "gmb", "gds", "cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd", "sid")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15}

SIMPLIFICATIONS = (
    "HBTs are hybrid-pi models at their operating point: gm, gpi, gx (1/rbi), go, cbe, cbc, cbep and "
    "cbcp from the op, rbx, re and rbp from the card scaled to the corner temperature, the overlap "
    "capacitances cbeo and cbco, and the kit's substrate R and C. rcx, rci and rs and the "
    "transcapacitances of the charges are left out.",
    "HBT noise is shot noise 2q IC and 2q IB without correlation, and thermal noise of rbx, rbi and re. "
    "The thermal noise of rbp is placed across re, where ngspice 45 puts it, so that the model follows "
    "the simulator. Its row is given on its own, and the NF with it across rbp is given beside.",
    "No self-heating, no excess phase, no avalanche, no flicker noise, no noise of rc, rs or the "
    "parasitic PNP.",
    "rppd resistors are the small-signal resistance of each one alone at its op terminal voltages "
    "and the corner, with 4kT/R noise and no capacitance to the substrate.",
    "MIM capacitors are the kit's 55 mohm in series with the corner's capacitance.",
    "Spirals are the project's Python model (madfeed.inductor_model, the source of models/inductor.lib) "
    "with its substrate network and route, and their noise is 4kT Re(Y) of that two-port.",
    "MOSFETs are gm, gmb and gds with gate capacitances to source and drain (intrinsic and overlap) "
    "and junction capacitances to the bulk. Their only noise is the drain current noise sid of the op, "
    "and gate noise and gate resistance are left out.",
)


class ModelError(RuntimeError):
    pass


def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# NETLIST

@dataclass(frozen=True)
class Instance:
    path: str  # as ngspice names it, x1.xq1
    cell: str
    nodes: tuple  # "0" is ground
    params: dict


def subcircuits(text: str) -> dict:
    """Each .subckt of TEXT by lower-case name, as (ports, instance lines)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current is not None and not key.startswith("."):
            found[current][1].append(words)
    return found


def flatten(text: str, top="lna", path="x1", ports=("in", "out", "vdd", "0")) -> list:
    """The instances of TOP placed as PATH on PORTS, with subcircuits of TEXT opened."""
    cells = subcircuits(text)
    if top not in cells:
        raise ModelError(f"the netlist holds no subcircuit {top}")
    own_ports, lines = cells[top]
    if len(own_ports) != len(ports):
        raise ModelError(f"subcircuit {top} has {len(own_ports)} ports, placed on {len(ports)}")
    names = dict(zip(own_ports, ports))

    def net(name):
        name = name.lower()
        return names.get(name, "0" if name == "0" else f"{path}.{name}")

    found = []
    for words in lines:
        name = words[0].lower()
        if name[0] != "x":
            raise ModelError(f"{path}.{name}: only subcircuit instances are modelled")
        plain = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        cell, nodes = plain[-1].lower(), tuple(net(n) for n in plain[:-1])
        if cell in cells:
            found += flatten(text, cell, f"{path}.{name}", nodes)
        else:
            found.append(Instance(f"{path}.{name}", cell, nodes, params))
    return found


# OPERATING POINT PROBES

def probes(instances) -> dict:
    """ngspice expressions of every op value the model needs, by (path, name)."""
    wanted = {}
    for item in instances:
        path = item.path
        if item.cell == "npn13g2":
            for name in HBT_OP:
                wanted[path, name] = f"@q.{path}.qnpn13g2[{name}]"
            for name in HBT_CARD:
                wanted[path, name] = f"@{path}:npn13g2_nx_vbic[{name}]"
            wanted[path, "rsub"] = f"@r.{path}.rsub[resistance]"
            wanted[path, "csub"] = f"@c.{path}.csub[capacitance]"
        elif item.cell == "rppd":
            for name, node in zip(("v1", "v2"), item.nodes[:2]):
                wanted[path, name] = "0" if node == "0" else f"v({node})"
        elif item.cell == "cap_cmim":
            wanted[path, "c"] = f"@c.{path}.c1[capacitance]"
            wanted[path, "r"] = f"@r.{path}.r1[resistance]"
        elif item.cell == "sg13_lv_nmos":
            for name in MOS_OP:
                wanted[path, name] = f"@n.{path}.nsg13_lv_nmos[{name}]"
        elif item.cell != "inductor":
            raise ModelError(f"{path}: the hand model has no element for cell {item.cell}")
    return wanted


def resistance_deck(instances, op: dict, models: str) -> tuple:
    """A deck of each rppd alone at its op voltages with the bulk at ground, and its vector names.

    The kit's r3_cmc reports r_ac of its body only, without the end resistances, so the small-signal
    resistance is measured as 1 / I of a 1 V ac drive at 1 MHz.
    """
    lines, names = ["rppd alone at the op voltages of the LNA", models], {}
    for i, item in enumerate(x for x in instances if x.cell == "rppd"):
        params = " ".join(f"{key}={value}" for key, value in item.params.items())
        lines += [f"VA{i} a{i} 0 dc {op[item.path, 'v1']:.9g} ac 1",
                  f"VB{i} b{i} 0 dc {op[item.path, 'v2']:.9g}",
                  f"XR{i} a{i} b{i} 0 rppd {params}"]
        names[item.path] = f"r{i}"
    lines += [".control", "ac lin 1 1e6 1e6"]
    for i, name in enumerate(names.values()):
        lines += [f"let {name} = real(-1 / i(va{i}))", f"print {name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# NODAL MODEL

@dataclass(frozen=True)
class Source:
    element: str  # path below the LNA, xq1
    leaf: str  # device inside the element's cell, qnpn13g2
    kind: str  # rb, ic, thermal
    nodes: tuple
    density: object  # A^2/Hz, or a function of frequency giving a correlation matrix
    counted: bool = True  # False for a source shown beside the total, not in it


class Network:
    def __init__(self, grounds=("0",)):
        self.grounds = set(grounds)
        self.index = {}
        self.branches = []  # (a, b, function of jw)
        self.controlled = []  # (out+, out-, in+, in-, g)
        self.ports = []  # (nodes, function of f giving Y)
        self.sources = []

    def node(self, name):
        if name in self.grounds:
            return None
        return self.index.setdefault(name, len(self.index))

    def admittance(self, a, b, function):
        self.branches.append((self.node(a), self.node(b), function))

    def conductance(self, a, b, g):
        self.admittance(a, b, lambda jw: g + 0 * jw)

    def capacitance(self, a, b, c):
        self.admittance(a, b, lambda jw: c * jw)

    def transconductance(self, out_plus, out_minus, in_plus, in_minus, g):
        self.controlled.append(tuple(self.node(n) for n in (out_plus, out_minus, in_plus, in_minus)) + (g,))

    def two_port(self, nodes, function):
        self.ports.append((tuple(self.node(n) for n in nodes), function))

    def noise(self, element, leaf, kind, nodes, density, counted=True):
        self.sources.append(Source(element, leaf, kind, tuple(self.node(n) for n in nodes), density, counted))

    def matrix(self, f):
        size = len(self.index)
        y = np.zeros((size, size), dtype=complex)
        jw = 2j * np.pi * f

        def put(i, j, value):
            if i is not None and j is not None:
                y[i, j] += value

        for a, b, function in self.branches:
            value = function(jw)
            put(a, a, value)
            put(b, b, value)
            put(a, b, -value)
            put(b, a, -value)
        for out_plus, out_minus, in_plus, in_minus, g in self.controlled:
            put(out_plus, in_plus, g)
            put(out_plus, in_minus, -g)
            put(out_minus, in_plus, -g)
            put(out_minus, in_minus, g)
        for nodes, function in self.ports:
            block = function(f)
            for i, a in enumerate(nodes):
                for j, b in enumerate(nodes):
                    put(a, b, block[i, j])
        return y


# ELEMENTS

def element_name(path: str) -> str:
    return path.split(".", 1)[1] if "." in path else path


def add_hbt(net, item, op, kelvin):
    c, b, e, bulk = item.nodes
    path = item.path
    bx, bi, ei, bp, s1 = (f"{path}#{name}" for name in ("bx", "bi", "ei", "bp", "s1"))
    ratio = kelvin / (op["tnom"] + KELVIN)
    rbx = op["rbx"] * ratio ** op["xrbx"]
    re = op["re"] * ratio ** op["xre"]
    rbp = op["rbp"] * ratio ** op["xrbp"]

    # base, emitter and junctions
    net.conductance(b, bx, 1 / rbx)
    net.conductance(bx, bi, op["gx"])
    net.conductance(e, ei, 1 / re)
    net.conductance(bi, ei, op["gpi"])
    net.capacitance(bi, ei, op["cbe"])
    net.capacitance(bx, ei, op["cbex"])
    net.capacitance(b, e, op["cbeo"])

    # collector
    net.transconductance(c, ei, bi, ei, op["gm"])
    net.conductance(c, ei, op["go"])
    net.conductance(bi, c, op["gmu"])
    net.capacitance(bi, c, op["cbc"])
    net.capacitance(bx, c, op["cbcx"])
    net.capacitance(b, c, op["cbco"])

    # parasitic PNP base and substrate
    net.conductance(c, bp, 1 / rbp)
    net.capacitance(bx, bp, op["cbep"])
    net.capacitance(bp, s1, op["cbcp"])
    net.conductance(s1, bulk, 1 / op["rsub"])
    net.capacitance(s1, bulk, op["csub"])

    # noise
    four_kt = 4 * BOLTZMANN * kelvin
    name = element_name(path)
    net.noise(name, "qnpn13g2", "rb", (b, bx), four_kt / rbx)
    net.noise(name, "qnpn13g2", "rbi", (bx, bi), four_kt * op["gx"])
    net.noise(name, "qnpn13g2", "re", (e, ei), four_kt / re)
    net.noise(name, "qnpn13g2", "rbp", (e, ei), four_kt / rbp)
    net.noise(name, "qnpn13g2", "rbp in place", (c, bp), four_kt / rbp, counted=False)
    net.noise(name, "qnpn13g2", "ic", (c, ei), 2 * CHARGE * abs(op["ic"]))
    net.noise(name, "qnpn13g2", "ib", (bi, ei), 2 * CHARGE * abs(op["ib"]))
    net.noise(name, "rsub", "thermal", (s1, bulk), four_kt / op["rsub"])


def add_resistor(net, item, op, kelvin):
    a, b = item.nodes[:2]
    net.conductance(a, b, 1 / op["r"])
    net.noise(element_name(item.path), "nr1", "thermal", (a, b), 4 * BOLTZMANN * kelvin / op["r"])


def add_capacitor(net, item, op, kelvin):
    a, b = item.nodes
    inner = f"{item.path}#plate"
    net.conductance(a, inner, 1 / op["r"])
    net.capacitance(inner, b, op["c"])
    net.noise(element_name(item.path), "r1", "thermal", (a, inner), 4 * BOLTZMANN * kelvin / op["r"])


def add_spiral(net, item, kelvin):
    a, b, sub = item.nodes
    if sub != "0":
        raise ModelError(f"{item.path}: the spiral's substrate pin must be ground, found {sub}")
    spiral = inductor_model.Spiral.from_spice(item.params)
    route = number(item.params.get("lroute", "0"))

    def admittance(f):
        return inductor_model.y_matrix(spiral, f, route=route)[:, :, 0]

    def correlation(f):
        y = admittance(f)
        return 2 * BOLTZMANN * kelvin * (y + y.conj().T)

    net.two_port((a, b), admittance)
    net.noise(element_name(item.path), "spiral", "thermal", (a, b), correlation)


def add_mos(net, item, op):
    d, g, s, bulk = item.nodes
    net.transconductance(d, s, g, s, op["gm"])
    net.transconductance(d, s, bulk, s, op["gmb"])
    net.conductance(d, s, op["gds"])
    net.capacitance(g, s, op["cgs"] + op["cgsol"])
    net.capacitance(g, d, op["cgd"] + op["cgdol"])
    net.capacitance(d, bulk, op["cjd"])
    net.capacitance(s, bulk, op["cjs"])
    net.noise(element_name(item.path), "nmos", "sid", (d, s), op["sid"])


def build(instances, op: dict, celsius: float, grounds=("0", "vdd")) -> Network:
    """The small-signal network of INSTANCES, with OP values by (path, name) and GROUNDS at AC ground."""
    kelvin = celsius + KELVIN
    net = Network(grounds)
    for item in instances:
        values = {name: value for (path, name), value in op.items() if path == item.path}
        if item.cell == "npn13g2":
            add_hbt(net, item, values, kelvin)
        elif item.cell == "rppd":
            add_resistor(net, item, values, kelvin)
        elif item.cell == "cap_cmim":
            add_capacitor(net, item, values, kelvin)
        elif item.cell == "inductor":
            add_spiral(net, item, kelvin)
        elif item.cell == "sg13_lv_nmos":
            add_mos(net, item, values)
        else:
            raise ModelError(f"{item.path}: the hand model has no element for cell {item.cell}")
    return net


# NOISE FIGURE

@dataclass(frozen=True)
class HandResult:
    frequency: float
    gain: complex  # v(out) / v(source)
    terms: list  # (Source, F - 1 term, |transfer| in ohm or None for a two-port)

    @property
    def factor_minus_one(self):
        return sum(term for source, term, _ in self.terms if source.counted)

    @property
    def rbp_moved(self):
        """F - 1 with rbp's noise across rbp, where the VBIC model has its resistor, not across re."""
        change = {"rbp": -1.0, "rbp in place": 1.0}
        moved = sum(change.get(source.kind, 0.0) * term for source, term, _ in self.terms)
        return self.factor_minus_one + moved


def solve(net: Network, f: float, source_ohm=50.0, load_ohm=50.0, reference_kelvin=290.0,
          source="in", load="out") -> HandResult:
    """Each source's term of F - 1 at F, for a noiseless SOURCE_OHM at SOURCE and LOAD_OHM at LOAD."""
    for name in (source, load):
        if name not in net.index:
            raise ModelError(f"the network has no node {name}")
    y = net.matrix(f)
    i_in, i_out = net.index[source], net.index[load]
    y[i_in, i_in] += 1 / source_ohm
    y[i_out, i_out] += 1 / load_ohm

    # one adjoint solve gives the transfer from every node to the output
    unit = np.zeros(len(net.index))
    unit[i_out] = 1.0
    to_output = np.linalg.solve(y.T, unit)
    gain = to_output[i_in] / source_ohm
    reference = 4 * BOLTZMANN * reference_kelvin * source_ohm * abs(gain) ** 2

    def at(node):
        return 0.0 if node is None else to_output[node]

    terms = []
    for item in net.sources:
        if callable(item.density):
            t = np.array([at(n) for n in item.nodes])
            power = float(np.real(t @ item.density(f) @ t.conj()))
            transfer = None
        else:
            transfer = abs(at(item.nodes[0]) - at(item.nodes[1]))
            power = item.density * transfer ** 2
        terms.append((item, power / reference, transfer))
    return HandResult(f, gain, terms)
