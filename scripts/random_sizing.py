import argparse
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import klayout.db as kdb  # noqa: E402

from madfeed.build import KINDS  # noqa: E402
from madfeed.kit import GRID, rule  # noqa: E402
from madfeed.primitive import Pin, PinFileError, pin_on_track, read_pin_file  # noqa: E402
from madfeed.primitives.inductor import KEEP_OUT, W_DRAWN, keep_out, least_d  # noqa: E402

TRIES = 1000  # draws per size before the script gives up on a primitive
SIGNED_OFF = ("hbt_array", "nmos_mirror", "rppd", "rsil", "mim_array", "inductor")  # lvs needs a device


class DrawError(RuntimeError):
    pass


# DRAWS
# Lengths that span decades are drawn evenly in their logarithm, so the short end is reached
# as often as the long one, and then put on their grid.

def length(rng, low, high, step=GRID):
    value = math.exp(rng.uniform(math.log(low), math.log(high)))
    steps = min(max(round(value / step), math.ceil(low / step - 1e-9)), math.floor(high / step + 1e-9))
    return round(steps * step, 6)


def hbt_array(rng):
    return {"nx": rng.randint(1, 10), "devices": rng.randint(1, 16),
            "join_bases": rng.random() < 0.5, "guard": rng.random() < 0.5}


def nmos_mirror(rng):
    ng = rng.randint(1, 32)
    finger = length(rng, 0.15, 100.0 / ng)
    ratio = rng.randint(1, 16)
    values = {"w": round(finger * ng, 6), "l": length(rng, 0.13, 10.0), "ng": ng, "ratio": ratio,
              "dummies": rng.randint(0, 4)}
    if rng.random() < 0.5:
        order = list("R" + "O" * ratio)
        rng.shuffle(order)
        values["order"] = "".join(order)
    return values


def rppd(rng):
    values = {"w": length(rng, 0.5, 50.0), "l": length(rng, 0.5, 200.0),
              "segments": rng.randint(1, 32), "connection": rng.choice(("series", "parallel")),
              "guard": rng.random() < 0.5}
    if rng.random() < 0.5:
        values["b"] = rng.randint(1, 20)
        values["ps"] = length(rng, 0.18, 9.99)
    return values


def rsil(rng):
    return {"w": length(rng, 0.5, 50.0), "l": length(rng, 0.5, 200.0),
            "segments": rng.randint(1, 32), "connection": rng.choice(("series", "parallel")),
            "guard": rng.random() < 0.5}


def mim_array(rng):
    return {"w": length(rng, 2.4, 75.0), "l": length(rng, 2.4, 75.0),
            "rows": rng.randint(1, 16), "columns": rng.randint(1, 16)}


def inductor(rng):
    # inductor2 draws w and d on a 0.01 um grid
    w = length(rng, 2.0, W_DRAWN, 2 * GRID)
    s = length(rng, 2.1, 20.0)
    turns = rng.randint(1, 8)
    least = least_d(w, s, turns)
    most = round(least + KEEP_OUT - keep_out(w, s, least, turns), 6)
    if most < least:
        return None  # too many turns for the keep-out at this w and s
    d = round(rng.randint(round(least / (2 * GRID)), round(most / (2 * GRID))) * 2 * GRID, 6)
    return {"w": w, "s": s, "d": d, "turns": turns, "ring": rng.random() < 0.5}


def guard_ring(rng):
    rows = rng.randint(1, 20)
    return {"width": length(rng, 0.5, 2000.0), "height": length(rng, 0.5, 2000.0),
            "ring": length(rng, 0.3, 10.0), "rows": rows}


DRAWS = {"hbt_array": hbt_array, "nmos_mirror": nmos_mirror, "rppd": rppd, "rsil": rsil,
         "mim_array": mim_array, "inductor": inductor, "guard_ring": guard_ring}


def accepted(rng, kind, name):
    """A draw of KIND that its parameter class takes, as the values of a sizing entry."""
    params_class, _ = KINDS[kind]
    for _ in range(TRIES):
        values = DRAWS[kind](rng)
        if values is None:
            continue
        try:
            params_class(name=name, **values)
        except ValueError:
            continue
        return values
    raise DrawError(f"no {kind} size drawn in {TRIES} tries was accepted by its parameter check")


def draw(seed: int, count: int) -> list:
    """[(name, kind, values)], COUNT of each primitive, the same for the same seed."""
    rng = random.Random(seed)
    cells = []
    for kind in DRAWS:
        for i in range(count):
            name = f"rnd_{kind}_{i + 1:02d}"
            cells.append((name, kind, accepted(rng, kind, name)))
    return cells


# RUNS
# The kit's deck sums MIM.gR over every cell that one signoff run checks, so the MIM arrays are
# shared out over as many runs as keep each run within one chip's MIM.

def mim_area(values) -> float:
    return values["rows"] * values["columns"] * values["w"] * values["l"]


def runs(cells, budget: float) -> list:
    """The signed-off cells in groups whose MIM stays within BUDGET, the first holding every other cell."""
    groups = [[name for name, kind, _ in cells if kind in SIGNED_OFF and kind != "mim_array"]]
    spent = [0.0]
    arrays = sorted(((mim_area(values), name) for name, kind, values in cells if kind == "mim_array"),
                    reverse=True)
    for area, name in arrays:
        if area > budget + 1e-6:
            raise DrawError(f"{name} holds {area:.0f} um2 of MIM, over the {budget:.0f} um2 of a run")
        for i, total in enumerate(spent):
            if total + area <= budget + 1e-6:
                groups[i].append(name)
                spent[i] += area
                break
        else:
            groups.append([name])
            spent.append(area)
    return groups


# FILES

def value_text(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return repr(value)
    return str(value)


def sizing_text(cells, seed: int, count: int) -> str:
    lines = [f"# Generated by scripts/random_sizing.py --seed {seed} --count {count}; a draw for review,",
             "# not a gate and not committed", ""]
    for name, kind, values in cells:
        lines += ["[[cell]]", f'name = "{name}"', f'kind = "{kind}"']
        lines += [f"{key} = {value_text(value)}" for key, value in values.items()]
        lines.append("")
    return "\n".join(lines)


def config_text(names, kinds: dict, out: str, seed: int, count: int) -> str:
    """A configuration of the same form as signoff/sweep.toml, without its benches."""
    lines = [f"# Generated by scripts/random_sizing.py --seed {seed} --count {count}; run with",
             "# --only drc,lvs,pex, since a draw has no bench",
             'include = "signoff/primitives.limits.toml"', "", "[library]", "cells = ["]
    lines += [f'    "{name}",' for name in names if kinds[name] != "inductor"]
    lines += ["]", f'layout = "{out}/gds/{{cell}}.gds"', f'schematic = "{out}/cells/{{cell}}.spice"', ""]
    for name in names:
        if kinds[name] == "inductor":
            lines += ["[[cell]]", f'name = "{name}"', f'extracted = "{out}/extracted/{{cell}}.spice"', ""]
    lines += ["[spice]", 'include = ["models/inductor.lib"]', 'init = ["set num_threads=1"]', ""]
    return "\n".join(lines)


# PINS OF THE BUILT DRAW

def pins_off_track(folder: Path) -> list:
    """(cell, pin, layer) of every pin of a built draw whose centre is off its layer's track."""
    records = sorted((folder / "cells").glob("rnd_*.pins.json"))
    if not records:
        raise DrawError(f"{folder}/cells holds no pin file of a draw")
    off = []
    for path in records:
        record = read_pin_file(path)
        for pin in record["pins"]:
            if not pin_on_track(Pin(pin["name"], pin["layer"], kdb.DBox(*pin["box"]))):
                off.append((record["cell"], pin["name"], pin["layer"]))
    return off


def check_pins(folder: Path) -> int:
    try:
        off = pins_off_track(folder)
    except (DrawError, PinFileError) as error:
        print(f"random_sizing: {error}", file=sys.stderr)
        return 2
    for cell, pin, layer in off:
        print(f"{cell}: pin {pin} on {layer} is off its track")
    print(f"random_sizing: {len(off)} pins off their tracks in {folder}")
    return 1 if off else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/random_sizing.py")
    parser.add_argument("--pins", metavar="BUILD", help="check the pins of a built draw, and draw nothing")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--count", type=int, help="sizes of each primitive")
    parser.add_argument("--out", default="build/random", help="folder, relative to the project")
    args = parser.parse_args(argv)
    if args.pins:
        return check_pins(ROOT / args.pins)
    if args.seed is None or args.count is None:
        parser.error("a draw needs --seed and --count")
    if args.count < 1:
        parser.error(f"--count {args.count}: at least one size of each primitive")
    out = Path(args.out)
    if out.is_absolute():
        parser.error(f"--out {out}: a folder relative to the project, which signoff's paths are")

    try:
        cells = draw(args.seed, args.count)
        groups = runs(cells, rule("Mim_gR"))
    except DrawError as error:
        print(f"random_sizing: {error}", file=sys.stderr)
        return 2
    kinds = {name: kind for name, kind, _ in cells}

    folder = ROOT / out
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("random_*.toml"):
        old.unlink()
    (folder / "sizing.toml").write_text(sizing_text(cells, args.seed, args.count))
    for i, names in enumerate(groups):
        config = folder / f"random_{i + 1}.toml"
        config.write_text(config_text(names, kinds, out.as_posix(), args.seed, args.count))
    print(f"random_sizing: {len(cells)} sizes in {out / 'sizing.toml'}, signed off in {len(groups)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
