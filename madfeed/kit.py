"""The process kit: paths, layer numbers and routing tracks, read from PDK_ROOT."""

import os
import re
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    return Path(root)


def kit_dir(name: str = KIT) -> Path:
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; madfeed draws only for {KIT}")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit folder {path} is missing")
    return path


def kit_file(relative: str, name: str = KIT) -> Path:
    path = kit_dir(name) / relative
    if not path.exists():
        raise KitError(f"kit file {path} is missing")
    return path


def klayout_path() -> Path:
    return kit_file("libs.tech/klayout")


def ngspice_models() -> Path:
    return kit_file("libs.tech/ngspice/models")


def spiceinit() -> Path:
    return kit_file("libs.tech/ngspice/.spiceinit")


# LAYERS

@lru_cache(maxsize=None)
def layers(name: str = KIT) -> dict:
    """Layer name ('Metal1.drawing') to (layer, datatype), from the kit's layer properties."""
    path = kit_file("libs.tech/klayout/tech/sg13g2.lyp", name)
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as err:
        raise KitError(f"{path}: cannot read the layer properties ({err})") from None
    table = {}
    for prop in root.iter("properties"):
        label = prop.findtext("name")
        source = prop.findtext("source")
        if not label or not source:
            continue
        m = re.match(r"^(\d+)/(\d+)", source.strip())
        if m:
            table[label.strip()] = (int(m.group(1)), int(m.group(2)))
    if "Metal1.drawing" not in table:
        raise KitError(f"{path}: no Metal1.drawing layer found")
    return table


def layer(label: str) -> tuple:
    table = layers()
    if label not in table:
        raise KitError(f"layer {label!r} is not in the kit's layer properties")
    return table[label]


# ROUTING TRACKS

@lru_cache(maxsize=None)
def tracks(name: str = KIT) -> dict:
    """Routing layer to (direction, pitch, offset) in um, from the kit's technology LEF."""
    path = kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", name)
    table = {}
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER" and len(words) == 2:
            current = {"name": words[1]}
        elif words[0] == "END" and current and len(words) == 2 and words[1] == current["name"]:
            if "DIRECTION" in current and "PITCH" in current:
                table[current["name"]] = (current["DIRECTION"], current["PITCH"],
                                          current.get("OFFSET", 0.0))
            current = None
        elif current is not None and words[0] in ("DIRECTION", "PITCH", "OFFSET"):
            try:
                current[words[0]] = words[1] if words[0] == "DIRECTION" else float(words[1])
            except (IndexError, ValueError):
                raise KitError(f"{path}:{number}: cannot read {line.strip()!r}") from None
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        if metal not in table:
            raise KitError(f"{path}: no routing pitch for {metal}")
    return table
