import math
from dataclasses import dataclass, field
from functools import lru_cache

from madfeed import inductor_model
from study.lna import kit_devices
from study.lna.volterra import GROUND, Network, VolterraError, multiply

SUPPLY = "vdd"
SOURCE_NODE = "in"
OUTPUT_NODE = "out"
STAGES = {  # stage -> sizing keys of its nonlinear devices
    "Q1": ("q1",),
    "Q2": ("q2",),
    "Q2 bias diode": ("qb2",),
    "buffer": ("q3", "sink", "sink_reference", "qr3"),  # the follower, or the common emitter with its diode
}
POWER_TOLERANCE = 0.01  # dissipation of the model's terms against the kit's, relative


class ModelError(RuntimeError):
    pass


def ac_node(name):
    """The supply is an AC ground."""
    return GROUND if name in (SUPPLY, GROUND) else name


@dataclass
class Stage:
    name: str
    devices: list = field(default_factory=list)  # paths
    base: str = ""  # external base (gate) node of the first device
    emitter: str = ""


@dataclass
class LnaNetwork:
    network: Network
    corner: str
    stages: dict  # name -> Stage
    groups: dict  # device path -> group (sizing key)
    notes: list


# ELEMENTS

def add_passive(network, device, op, mim, rppd):
    nodes = [ac_node(n) for n in device.nodes.values()]
    if device.params.get("m", 1) != 1:
        raise ModelError(f"{device.path}: m = {device.params['m']:g}; the model takes m = 1 only")
    if device.kind == "rppd":
        if device.params.get("b", 0) != 0:
            raise ModelError(f"{device.path}: b = {device.params['b']:g}; the model takes b = 0 only")
        if nodes[2] != GROUND:
            raise ModelError(f"{device.path}: the rppd body must sit on VSS")
        network.resistor(device.path, nodes[0], nodes[1], op.device(kit_devices.rppd_name(device.path), "r_dc"))
        for node in nodes[:2]:
            network.capacitor(device.path, node, GROUND, rppd.end_capacitance(device.params["w"], device.params["l"]))
    elif device.kind == "cap_cmim":
        farad = mim.capacitance(device.params["w"] * 1e6, device.params["l"] * 1e6, kit_devices.corner(op.corner).temp)
        network.admittance(device.path, nodes[0], nodes[1],
                           lambda f, c=farad, r=mim.series_ohm: 1 / (r + 1 / (2j * math.pi * f * c)))
    elif device.kind == "inductor":
        if nodes[2] != GROUND:
            raise ModelError(f"{device.path}: the spiral's substrate must sit on VSS")
        spiral = inductor_model.Spiral.from_spice(device.params)
        route = device.params.get("lroute", 0.0)

        @lru_cache(maxsize=64)
        def matrix(f, spiral=spiral, route=route):
            return inductor_model.y_matrix(spiral, [f], shunt=True, route=route)[:, :, 0]

        network.two_port(device.path, nodes[0], nodes[1], matrix)


def add_hbt(network, device, op, fit, group, thermal=True, nodes=None):
    """The VBIC network of one HBT; NODES may rename its terminals in the network."""
    path = device.path
    nodes = nodes or {k: ac_node(n) for k, n in device.nodes.items()}
    c, b, e, bulk = (nodes[k] for k in ("c", "b", "e", "bulk"))
    if bulk != GROUND:
        raise ModelError(f"{path}: the HBT's substrate must sit on VSS")
    temp = kit_devices.corner(op.corner).temp
    card = kit_devices.hbt_card(op.corner, device.params["nx"])
    heating = op.heating(path)
    scaled = card.at(temp + heating)
    ic, ib = op.hbt(path, "ic"), op.hbt(path, "ib")
    rci = op.collector_drop(path, device.nodes["c"]) / ic - scaled["rcx"]
    if not rci > 0:
        raise ModelError(f"{path}: the internal collector node leaves RCI = {rci:.4g} ohm")
    internal = ("bx", "bi", "ei", "cx", "ci", "bp", "s", "si", "t")
    bx, bi, ei, cx, ci, bp, s, si, t = (f"{path}.{n}" for n in internal)

    # linear parts of the VBIC network
    network.resistor(path, b, bx, scaled["rbx"])
    network.resistor(path, bx, bi, 1 / op.hbt(path, "gx"))
    network.resistor(path, e, ei, scaled["re"])
    network.resistor(path, c, cx, scaled["rcx"])
    network.resistor(path, cx, ci, rci)
    network.resistor(path, bp, cx, card.rbp)
    network.resistor(path, s, si, scaled["rs"])
    network.capacitor(path, b, e, card.cbeo)
    network.capacitor(path, b, c, card.cbco)
    network.capacitor(path, bx, bp, op.hbt(path, "cbep"))
    network.capacitor(path, si, bp, op.hbt(path, "cbcp"))
    network.resistor(path, s, GROUND, card.rsub)
    network.capacitor(path, s, GROUND, card.csub)
    network.resistor(path, t, GROUND, card.rth)
    network.capacitor(path, t, GROUND, card.cth)

    # intrinsic device
    junction = [(bi, ei), (bi, ci), (t, GROUND)]
    isothermal = lambda terms: {e: c for e, c in terms.items() if thermal or e[2] == 0}
    network.polynomial(f"{path} it", path, group, "current", ci, ei, junction, isothermal(fit.it))
    network.polynomial(f"{path} ib", path, group, "current", bi, ei, junction, isothermal(fit.ib))
    network.polynomial(f"{path} qbe", path, group, "charge", bi, ei, junction[:2], fit.qbe)
    network.polynomial(f"{path} qbc", path, group, "charge", bi, ci, junction[:2], fit.qbc)

    # self-heating: the dissipation drives the thermal node
    vbe, vbc = op.hbt(path, "vbe"), op.hbt(path, "vbc")
    it = {(0, 0, 0): fit.constant["it"], **fit.it}
    ibe = {(0, 0, 0): fit.constant["ib"], **fit.ib}
    power = multiply(it, {(0, 0, 0): vbe - vbc, (1, 0, 0): 1.0, (0, 1, 0): -1.0})
    for exponents, value in multiply(ibe, {(0, 0, 0): vbe, (1, 0, 0): 1.0}).items():
        power[exponents] = power.get(exponents, 0.0) + value
    total = power.pop((0, 0, 0))
    if thermal:
        network.polynomial(f"{path} dissipation", path, group, "current", GROUND, t, junction, power)
    for label, a, z, ohm, current in (("rcx", c, cx, scaled["rcx"], ic), ("rci", cx, ci, rci, ic),
                                      ("re", e, ei, scaled["re"], -(ic + ib))):
        if thermal:
            network.polynomial(f"{path} {label} heating", path, group, "current", GROUND, t, [(a, z)],
                               {(1,): 2 * current, (2,): 1 / ohm})
        total += current ** 2 * ohm
    kit_power = op.hbt(path, "p")
    if abs(total - kit_power) > POWER_TOLERANCE * kit_power:
        raise ModelError(f"{path}: the model dissipates {total:.4e} W against the kit's {kit_power:.4e} W")
    return total / kit_power - 1


def add_mos(network, device, op, fit, group):
    path = device.path
    d, gate = ac_node(device.nodes["d"]), ac_node(device.nodes["g"])
    g = f"{path}.gp" if d != gate else gate
    if g != gate:
        network.resistor(path, gate, g, op.mos(path, "rg"))
    network.polynomial(f"{path} ids", path, group, "current", d, GROUND, [(g, GROUND), (d, GROUND)], fit.ids)

    # terminal charges with source and bulk grounded: the intrinsic matrix, overlaps and drain junction
    op_value = lambda key: op.mos(path, key)
    gate_gate = op_value("cgg") + op_value("cgsol") + op_value("cgdol")
    gate_drain = -(op_value("cgd") + op_value("cgdol"))
    drain_gate = -(op_value("cdg") + op_value("cgdol"))
    drain_drain = op_value("cdd") + op_value("cgdol") + op_value("cjd")
    for row, column, value in ((g, g, gate_gate), (g, d, gate_drain), (d, g, drain_gate), (d, d, drain_drain)):
        network.transadmittance(path, row, GROUND, column, GROUND, lambda f, c=value: 2j * math.pi * f * c)


# WHOLE LNA

def build(instances, keys, op, fits, stages=STAGES, thermal=True):
    """The small-signal network with polynomial devices; KEYS maps each device path to its sizing key.

    With THERMAL false the devices keep their isothermal polynomials and no thermal node.
    """
    network = Network()
    notes = []
    mim, rppd = kit_devices.mim(op.corner), kit_devices.rppd()
    groups = {}
    for device in instances:
        if device.path not in keys:
            raise ModelError(f"{device.path} has no sizing key")
        groups[device.path] = keys[device.path]
        if device.kind in ("rppd", "cap_cmim", "inductor"):
            add_passive(network, device, op, mim, rppd)
        elif device.kind == "npn13g2":
            error = add_hbt(network, device, op, fits[device.path], groups[device.path], thermal)
            notes.append(f"{device.path} dissipation of the model against the kit: {100 * error:+.2f} %")
        elif device.kind == "sg13_lv_nmos":
            add_mos(network, device, op, fits[device.path], groups[device.path])
        else:
            raise ModelError(f"{device.path}: no model for {device.kind}")
    network.resistor("source", SOURCE_NODE, GROUND, kit_devices.SOURCE_OHM)
    network.resistor("load", OUTPUT_NODE, GROUND, kit_devices.LOAD_OHM)

    found = {}
    for name, members in stages.items():
        stage = Stage(name)
        for device in instances:
            if groups[device.path] in members and device.kind in ("npn13g2", "sg13_lv_nmos"):
                stage.devices.append(device.path)
        if not stage.devices:
            raise ModelError(f"stage {name} has no device among the sizing keys {members}")
        first = next(d for d in instances if d.path == stage.devices[0])
        terminals = ("b", "e") if first.kind == "npn13g2" else ("g", "s")
        stage.base, stage.emitter = (ac_node(first.nodes[k]) for k in terminals)
        found[name] = stage
    try:
        network.matrix(1e9)
    except VolterraError as err:
        raise ModelError(str(err)) from None
    return LnaNetwork(network, op.corner, found, groups, notes)
