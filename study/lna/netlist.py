import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from madfeed.inductor_model import Spiral
from madfeed.primitives.inductor import planned_route
from study.lna.volterra import GROUND

# kit device subcircuits and their terminals
DEVICES = {
    "cap_cmim": ("plus", "minus"),
    "inductor": ("la", "lb", "sub"),
    "rppd": ("plus", "minus", "bulk"),
    "npn13g2": ("c", "b", "e", "bulk"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
}
TOP = "lna"
TOP_NODES = ("in", "out", "vdd", GROUND)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
ALIASES = {"sink": "ms", "sink_reference": "mr"}  # sizing keys whose instances are not X plus the key
RELATIVE_TOLERANCE = 1e-9


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise NetlistError(f"{text!r} is not finite")
    return value


# PARSING

@dataclass(frozen=True)
class Instance:
    path: str  # dotted, as ngspice names it (x1.xbuf.xq3)
    kind: str  # a key of DEVICES
    nodes: dict  # terminal -> flattened node
    params: dict  # name -> float

    @property
    def name(self):
        return self.path.split(".")[-1]

    @property
    def parent(self):
        return ".".join(self.path.split(".")[:-1])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line {raw!r} follows nothing")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Subcircuits by lowercase name: (ports, instance lines)."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current][1].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} is not closed")
    return found


def flatten(text, top=TOP, top_nodes=TOP_NODES):
    """Kit devices of subcircuit TOP with every node named from the top, ground as GROUND."""
    library = subcircuits(text)
    if top not in library:
        raise NetlistError(f"the netlist has no subcircuit {top}, only {sorted(library)}")
    found = []

    def walk(name, prefix, mapping):
        _, lines = library[name]
        for line in lines:
            words = re.sub(r"\s*=\s*", "=", line).split()
            label = words[0].lower()
            if not label.startswith("x"):
                raise NetlistError(f"{name}: {line!r} is not a subcircuit instance; only kit devices are modelled")
            positional = [w.lower() for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            model, pins = positional[-1], positional[:-1]
            path = f"{prefix}.{label}"

            def node(local):
                if local in mapping:
                    return mapping[local]
                if local in ("0", "gnd", "vss"):
                    return GROUND
                return f"{prefix}.{local}"

            if model in DEVICES:
                terminals = DEVICES[model]
                if len(pins) != len(terminals):
                    raise NetlistError(f"{path}: {len(pins)} nodes for {model}, which has {len(terminals)}")
                values = {key: spice_number(value) for key, value in params.items()}
                found.append(Instance(path, model, dict(zip(terminals, map(node, pins))), values))
            elif model in library:
                ports = library[model][0]
                if len(pins) != len(ports):
                    raise NetlistError(f"{path}: {len(pins)} nodes for {model}, which has {len(ports)}")
                walk(model, path, {port: node(pin) for port, pin in zip(ports, pins)})
            else:
                raise NetlistError(f"{path}: {model} is neither a kit device the model knows "
                                   f"({', '.join(DEVICES)}) nor a subcircuit of the netlist")

    ports = library[top][0]
    if len(ports) != len(top_nodes):
        raise NetlistError(f"{top} has ports {ports}, expected {len(top_nodes)}")
    mapping = dict(zip(ports, top_nodes))
    walk(top, "x1", mapping)
    if not found:
        raise NetlistError(f"{top} holds no device")
    return found


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist missing (run make)")
    return flatten(path.read_text())


# SIZING AGAINST THE NETLIST

def read_sizing(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise NetlistError(f"{path}: sizing file missing") from None
    except tomllib.TOMLDecodeError as err:
        raise NetlistError(f"{path}: {err}") from None


def expected_values(kind, entry):
    """Netlist parameters (SI) that a sizing entry sets, for a device of KIND."""
    if kind == "npn13g2":
        return {"nx": entry["nx"]}
    if kind == "sg13_lv_nmos":
        return {"w": entry["w"] * 1e-6, "l": entry["l"] * 1e-6, "ng": entry["ng"]}
    if kind == "inductor":
        spiral = Spiral(entry["w"], entry["s"], entry["d"], entry["turns"])
        return {"w": entry["w"] * 1e-6, "s": entry["s"] * 1e-6, "d": entry["d"] * 1e-6,
                "nr_r": entry["turns"], "lroute": float(f"{planned_route(spiral, entry['route']):.4g}")}  # as the sheet writes it
    return {"w": entry["w"] * 1e-6, "l": entry["l"] * 1e-6}


def check_sizing(instances, sizing, sizing_name="designs/lna.toml"):
    """Every sizing entry must be the netlist's device (or devices) with the same values, and back.

    Returns the sizing key of every device path.
    """
    buffer = sizing.get("buffer")
    if not isinstance(buffer, str) or not isinstance(sizing.get(buffer), dict):
        raise NetlistError(f"{sizing_name}: buffer = {buffer!r} names no table of element values")
    entries = {}
    for table, prefix in ((sizing, "x1"), (sizing[buffer], "x1.xbuf")):
        for key, entry in table.items():
            # a variant's sizing may keep the other buffer's table, which the sheet does not draw
            other_buffer = isinstance(entry, dict) and entry and all(isinstance(v, dict) for v in entry.values())
            if isinstance(entry, dict) and key != buffer and not other_buffer:
                entries[f"{prefix}.x{ALIASES.get(key, key)}"] = (key, entry)

    by_path = {i.path: i for i in instances}
    claimed = {}
    for base, (key, entry) in entries.items():
        count = entry.get("devices", entry.get("segments", 1))
        # the sheet gives the first device the bare name and the next ones B, C and on
        paths = [base] + [base + chr(ord("a") + k) for k in range(1, count)]
        for path in paths:
            if path not in by_path:
                raise NetlistError(f"{sizing_name}: {key} has no device {path} in the netlist (run make)")
            device = by_path[path]
            try:
                wanted = expected_values(device.kind, entry)
            except KeyError as err:
                raise NetlistError(f"{sizing_name}: {key} has no {err}") from None
            for name, value in wanted.items():
                got = device.params.get(name)
                if got is None or abs(got - value) > RELATIVE_TOLERANCE * max(abs(value), 1e-30):
                    raise NetlistError(f"{path}: {name} = {got} in the netlist, {value} from {sizing_name} "
                                       f"({key}); the netlist is stale, run make")
            claimed[path] = key
    extra = sorted(set(by_path) - set(claimed))
    if extra:
        raise NetlistError(f"devices {extra} of the netlist have no entry in {sizing_name}")
    return claimed
