import json
import os
import shutil
import sys
import tomllib
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from madfeed import kit  # noqa: E402

# The primitives read rule values from the kit on import, so a build without a readable kit stops
# here with the kit's message rather than in a traceback.
if __name__ == "__main__":
    try:
        kit.rules()
    except kit.KitError as err:
        print(f"build: {err}", file=sys.stderr)
        sys.exit(2)

from madfeed.primitive import check_name, new_layout, pin_file_record  # noqa: E402
from madfeed.primitives.guard_ring import GuardRingParams, guard_ring  # noqa: E402
from madfeed.primitives.hbt_array import HbtArrayParams, hbt_array  # noqa: E402
from madfeed.primitives.inductor import InductorParams, inductor  # noqa: E402
from madfeed.primitives.mim_array import MimArrayParams, mim_array  # noqa: E402
from madfeed.primitives.nmos_mirror import NmosMirrorParams, nmos_mirror  # noqa: E402
from madfeed.primitives.resistor_string import ResistorStringParams, resistor_string  # noqa: E402

KINDS = {
    "hbt_array": (HbtArrayParams, hbt_array),
    "nmos_mirror": (NmosMirrorParams, nmos_mirror),
    "guard_ring": (GuardRingParams, guard_ring),
    # the sizing file's kind names the resistor, so the string's own kind is bound here
    "rppd": (partial(ResistorStringParams, kind="rppd"), resistor_string),
    "rsil": (partial(ResistorStringParams, kind="rsil"), resistor_string),
    "mim_array": (MimArrayParams, mim_array),
    "inductor": (InductorParams, inductor),
}


class SizingError(RuntimeError):
    pass


class PartialWrite(OSError):
    """A failed rename after which the old files could not all be put back."""


def line_of(text: str, index: int) -> int | None:
    """Line of the name key of the INDEX-th [[cell]] entry, else of its header line.

    None when the file has no such header, as when the cells are written as inline tables.
    """
    lines = text.splitlines()
    headers = [number for number, line in enumerate(lines, 1)
               if "".join(line.split("#")[0].split()) in ("[[cell]]", '[["cell"]]', "[['cell']]")]
    if index >= len(headers):
        return None

    # the entry ends at the next table header of any kind
    header = headers[index]
    for number, line in enumerate(lines[header:], header + 1):
        if line.lstrip().startswith("["):
            break
        key, equals, _ = line.partition("=")
        if equals and key.strip().strip("\"'") == "name":
            return number
    return header


def entry_place(path: Path, text: str, index: int) -> str:
    """Where the INDEX-th entry of a sizing file stands, for its errors: the file and line, or its count."""
    line = line_of(text, index)
    return f"{path}:{line}" if line else f"{path}: cell entry {index + 1}"


def read_sizing(path: Path) -> list:
    """Cell entries of a sizing file, each checked, with errors that name the file and the entry's line."""
    if not path.is_file():
        raise SizingError(f"{path}: sizing file not found")
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise SizingError(f"{path}: {err}") from None
    entries = data.get("cell")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: no [[cell]] entries")
    cells = []
    seen = set()
    for index, entry in enumerate(entries):
        where = entry_place(path, text, index)
        if not isinstance(entry, dict):
            raise SizingError(f"{where}: {entry!r} is not a table of cell values")
        name = entry.get("name")
        try:
            check_name(name)
        except ValueError as err:
            raise SizingError(f"{where}: {err}") from None
        if name in seen:
            raise SizingError(f"{where}: cell {name} is listed twice")
        seen.add(name)
        kind = entry.get("kind")
        if kind not in KINDS:
            raise SizingError(f"{where}: cell {name} has kind {kind!r}, expected one of "
                              f"{', '.join(KINDS)}")
        values = {k: v for k, v in entry.items() if k != "kind"}
        params_class, _ = KINDS[kind]
        try:
            params = params_class(**values)
        except TypeError as err:
            raise SizingError(f"{where}: cell {name}: {err}") from None
        except ValueError as err:
            raise SizingError(f"{where}: cell {name}: {err}") from None
        cells.append((kind, params))
    return cells


def sizing_kind(params) -> str:
    """The kind a sizing file would give for PARAMS."""
    if isinstance(params, ResistorStringParams):
        return params.kind
    for kind, (params_class, _) in KINDS.items():
        if type(params) is params_class:
            return kind
    raise ValueError(f"{type(params).__name__} is not the parameter class of a primitive")


def ringed(kind, params) -> bool:
    """Whether the cell asks for a ring beyond the one every HBT array and mirror has."""
    if kind == "hbt_array":
        return params.guard
    if kind == "inductor":
        return params.ring
    return False


def draw_cell(kind, params) -> tuple:
    """(layout, primitive), with the layout because a cell dies with its layout."""
    layout = new_layout()
    _, function = KINDS[kind]
    return layout, function(params, layout)


# WRITING
# Every file goes to a temporary name in its own folder first and is renamed once all are
# written, so a failed build leaves the cells of the last good one in place.

def stage(primitive, params, out: Path) -> tuple:
    """Write the cell's files under temporary names and return (renames, pin record)."""
    kind = sizing_kind(params)
    name = params.name
    check_name(name)
    if primitive.cell.name != name:
        raise ValueError(f"cell name {name!r} of the parameters is not that of the drawn cell "
                         f"{primitive.cell.name!r}")
    record = pin_file_record(primitive, name, kind, ringed(kind, params))
    renames = []
    try:
        for folder in ("gds", "cells"):
            (out / folder).mkdir(parents=True, exist_ok=True)
        final = out / "gds" / f"{name}.gds"
        temporary = hidden(final)
        renames.append((temporary, final))
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(primitive.cell.cell_index())
        primitive.cell.layout().write(str(temporary), options)
        texts = {f"{name}.spice": primitive.subckt,
                 f"{name}.pins.json": json.dumps(record, indent=1) + "\n"}
        for file_name, text in texts.items():
            final = out / "cells" / file_name
            renames.append((hidden(final), final))
            hidden(final).write_text(text)
    except BaseException:
        discard(renames)
        raise
    return renames, record


def hidden(path: Path) -> Path:
    if path.is_dir():
        raise OSError(f"{path} is a folder")
    return path.with_name(f".{path.name}.{os.getpid()}.part")


def discard(renames):
    for temporary, _ in renames:
        temporary.unlink(missing_ok=True)


def commit(renames):
    """Rename every staged file into place, or put back the files renamed so far and raise."""
    moved = []  # (final, its old file or None)
    try:
        for temporary, final in renames:
            # the old file is copied rather than moved, so a reader never finds the name missing
            old = None
            if final.exists():
                old = final.with_name(f".{final.name}.{os.getpid()}.old")
                try:
                    shutil.copyfile(final, old)
                except OSError:
                    old.unlink(missing_ok=True)
                    raise
            moved.append((final, old))
            os.replace(temporary, final)
    except OSError as err:
        try:
            restore(moved)
        except OSError as second:
            raise PartialWrite(f"{err}; putting the old files back failed too: {second}") from err
        raise
    for _, old in moved:
        if old is not None:
            old.unlink(missing_ok=True)


def restore(moved):
    for final, old in reversed(moved):
        if old is None:
            final.unlink(missing_ok=True)
        else:
            os.replace(old, final)


def write_cell(primitive, params, out) -> dict:
    """Write OUT/gds/NAME.gds, OUT/cells/NAME.spice and OUT/cells/NAME.pins.json.

    Returns the pin record.
    """
    renames, record = stage(primitive, params, Path(out))
    try:
        commit(renames)
    except OSError:
        discard(renames)
        raise
    return record


def build_cell(kind, params, out: Path) -> dict:
    _, primitive = draw_cell(kind, params)
    return write_cell(primitive, params, out)


def area_row(name, kind, record) -> str:
    x1, y1, x2, y2 = record["bbox"]
    return f"{name},{kind},{x2 - x1:.3f},{y2 - y1:.3f},{record['area_um2']:.2f}"


def fail(message):
    print(f"build: {message}", file=sys.stderr)
    sys.exit(2)


def main(sizing: str, out: str):
    sizing_path = Path(sizing)
    out_path = Path(out)
    try:
        kit.kit_dir()
        cells = read_sizing(sizing_path)
    except (SizingError, kit.KitError) as err:
        fail(err)
    text = sizing_path.read_text()

    # DRAW ALL CELLS FIRST
    drawn = []
    for index, (kind, params) in enumerate(cells):
        where = entry_place(sizing_path, text, index)
        try:
            drawn.append((kind, params, draw_cell(kind, params)))
        except (ValueError, RuntimeError) as err:
            named = err if getattr(err, "cell", None) else f"cell {params.name} ({kind}): {err}"
            fail(f"{where}: {named}; no file was written")

    # WRITE ALL, THEN RENAME ALL
    renames = []
    rows = ["cell,kind,width_um,height_um,area_um2"]
    table = out_path / "cells" / f"{sizing_path.stem}.areas.csv"
    try:
        for kind, params, (_, primitive) in drawn:
            staged, record = stage(primitive, params, out_path)
            renames += staged
            rows.append(area_row(params.name, kind, record))
        renames.append((hidden(table), table))
        hidden(table).write_text("\n".join(rows) + "\n")
    except (OSError, RuntimeError) as err:
        discard(renames)
        fail(f"{sizing_path}: cannot write the cells to {out_path}: {err}")
    try:
        commit(renames)
    except PartialWrite as err:
        # some cells are new and some old now, so the old table goes rather than disagree with them
        discard(renames)
        table.unlink(missing_ok=True)
        fail(f"{sizing_path}: cannot rename the cells into {out_path}: {err}; {table} removed")
    except OSError as err:
        discard(renames)
        fail(f"{sizing_path}: cannot rename the cells into {out_path}: {err}; the last build is kept")
    for kind, params, (_, primitive) in drawn:
        print(f"built {params.name}: {primitive.area_um2:.1f} um2")


if __name__ == "__main__":
    # klayout -rd passes sizing and out as globals
    main(globals().get("sizing", "designs/primitives.toml"), globals().get("out", "build"))
