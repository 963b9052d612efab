import json
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ET
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
GRID = 0.005  # manufacturing grid, um
DBU = 0.001  # database unit, um

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")  # VIAS[i] joins METALS[i] to METALS[i + 1]

PCELL_LIBRARY = "SG13_dev"

RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
LAYER_FILE = "libs.tech/klayout/tech/sg13g2.lyp"
TRACK_FILE = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


class KitError(RuntimeError):
    pass


# PATHS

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


# PCELL LIBRARY

def pcell_library() -> kdb.Library:
    """The kit's SG13_dev library, registered from the kit's own package where KLayout has not."""
    library = kdb.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        load_pcell_library()
        library = kdb.Library.library_by_name(PCELL_LIBRARY)
    if library is None:
        raise KitError(f"the kit's package sg13g2_pycell_lib registered no {PCELL_LIBRARY} library")
    return library


def load_pcell_library():
    """Import the kit's PCell package as KLayout's autorun macro does under klayout -zz."""
    base = klayout_path() / "python"
    folders = [base, base / "pycell4klayout-api/source/python"]
    for folder in folders:
        if not folder.is_dir():
            raise KitError(f"kit folder {folder} is missing")
        if str(folder) not in sys.path:
            sys.path.append(str(folder))
    if not kdb.Technology.has_technology(TECHNOLOGY):
        technology = kdb.Technology()
        technology.load(str(kit_file("libs.tech/klayout/tech/sg13g2.lyt")))
        kdb.Technology.register_technology(technology)

    # The package keeps the KLayout branch of its PCell code only where a variable KLAYOUT is set or
    # a parent process is named klayout, and writes the preprocessed code under fixed names in the
    # temp folder. Both are set for the import alone, so parallel runs do not share those files.
    saved_define = os.environ.get("KLAYOUT")
    saved_temp = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="sg13g2-pcells-") as scratch:
        os.environ["KLAYOUT"] = "1"
        tempfile.tempdir = scratch
        try:
            import sg13g2_pycell_lib  # noqa: F401
        except (Exception, SystemExit) as err:
            raise KitError(f"cannot load the kit's PCells from {base}: {err!r}") from None
        finally:
            tempfile.tempdir = saved_temp
            if saved_define is None:
                os.environ.pop("KLAYOUT", None)
            else:
                os.environ["KLAYOUT"] = saved_define


# METAL STACK

def via_between(lower: str, upper: str) -> str:
    """The via that joins two neighbouring metals."""
    i = METALS.index(lower)
    if METALS[i + 1] != upper:
        raise KitError(f"{lower} and {upper} are not neighbours in the metal stack")
    return VIAS[i]


def connections() -> list:
    """(lower metal, via, upper metal) up the stack."""
    return list(zip(METALS, VIAS, METALS[1:]))


# RULES

@lru_cache(maxsize=None)
def rules(name: str = KIT) -> dict:
    """Rule values of the kit's KLayout DRC deck, by rule name with '_' for '.' ('Cnt_a')."""
    path = kit_file(RULE_FILE, name)
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError, TypeError) as err:
        raise KitError(f"{path}: cannot read the rule values ({err})") from None
    if not isinstance(table, dict):
        raise KitError(f"{path}: the rule values are not a table")
    return table


def rule(label: str) -> float:
    """One rule value in um, or a count for the _nr rules."""
    value = rules().get(label)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"rule {label} is not a number in the kit's rule values ({value!r})")
    return value


# LAYERS

@lru_cache(maxsize=None)
def layers(name: str = KIT) -> dict:
    """Layer name ('Metal1.drawing') to (layer, datatype), from the kit's layer properties."""
    path = kit_file(LAYER_FILE, name)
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
        found = re.match(r"^(\d+)/(\d+)", source.strip())
        if found:
            table[label.strip()] = (int(found.group(1)), int(found.group(2)))
    if "Metal1.drawing" not in table:
        raise KitError(f"{path}: no Metal1.drawing layer found")
    return table


def layer(label: str) -> tuple:
    table = layers()
    if label not in table:
        raise KitError(f"layer {label!r} is not in the kit's layer properties")
    return table[label]


def has_layer(name: str, purpose: str = "drawing") -> bool:
    return f"{name}.{purpose}" in layers()


def layer_index(layout: kdb.Layout, name: str, purpose: str = "drawing") -> int:
    """The layout's index of a kit layer, made when the layout has none yet."""
    return layout.layer(*layer(f"{name}.{purpose}"))


def find_layer(layout: kdb.Layout, name: str, purpose: str = "drawing"):
    """The layout's index of a kit layer, or None where the layout holds no such layer."""
    return layout.find_layer(*layer(f"{name}.{purpose}"))


def region(layout: kdb.Layout, cell: kdb.Cell, name: str, purpose: str = "drawing") -> kdb.Region:
    """Merged shapes of one kit layer in a cell and its children."""
    index = find_layer(layout, name, purpose)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout: kdb.Layout, cell: kdb.Cell, name: str, purpose: str) -> kdb.Texts:
    index = find_layer(layout, name, purpose)
    return kdb.Texts() if index is None else kdb.Texts(cell.begin_shapes_rec(index))


# ROUTING TRACKS

@lru_cache(maxsize=None)
def tracks(name: str = KIT) -> dict:
    """Routing layer to (direction, pitch, offset) in um, from the kit's technology LEF."""
    path = kit_file(TRACK_FILE, name)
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
    for metal in METALS:
        if metal not in table:
            raise KitError(f"{path}: no routing pitch for {metal}")
    return table
