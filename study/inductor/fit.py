import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from madfeed import inductor_model as im  # noqa: E402
from madfeed import kit  # noqa: E402
from madfeed import partial_inductance as pi  # noqa: E402

COMMAND = ".venv/bin/python study/inductor/fit.py --out build/study/inductor"
MU0_2PI = im.MU0 / (2 * math.pi)

# name: w, s, d, turns (um); six widths over one to six turns, each near its least d and at
# about twice it
TRAINING = {
    "t1_0_1": (2.5, 3.0, 42.58, 1), "t1_1_0": (4.0, 5.0, 36.14, 1), "t1_2_1": (6.0, 2.1, 74.98, 1),
    "t1_3_0": (9.0, 3.0, 58.34, 1), "t1_4_1": (14.0, 5.0, 175.36, 1), "t1_5_0": (20.0, 2.1, 116.94, 1),
    "t2_0_0": (2.5, 5.0, 49.18, 2), "t2_1_1": (4.0, 2.1, 93.14, 2), "t2_2_0": (6.0, 3.0, 72.2, 2),
    "t2_3_1": (9.0, 5.0, 211.94, 2), "t2_4_0": (14.0, 2.1, 143.48, 2),
    "t3_0_1": (2.5, 2.1, 114.56, 3), "t3_1_0": (4.0, 3.0, 91.98, 3), "t3_2_1": (6.0, 5.0, 274.18, 3),
    "t3_3_0": (9.0, 2.1, 157.6, 3), "t3_5_0": (20.0, 5.0, 353.76, 3),
    "t4_0_0": (2.5, 3.0, 69.44, 4), "t4_1_1": (4.0, 5.0, 216.66, 4), "t4_2_0": (6.0, 2.1, 112.5, 4),
    "t4_3_1": (9.0, 3.0, 319.74, 4), "t4_4_0": (14.0, 5.0, 263.56, 4),
    "t5_0_1": (2.5, 5.0, 173.52, 5), "t5_1_0": (4.0, 2.1, 82.44, 5), "t5_2_1": (6.0, 3.0, 233.48, 5),
    "t5_3_0": (9.0, 5.0, 188.4, 5), "t5_5_0": (20.0, 3.0, 332.5, 5),
    "t6_0_0": (2.5, 2.1, 59.9, 6), "t6_1_1": (4.0, 3.0, 175.96, 6), "t6_2_0": (6.0, 5.0, 143.32, 6),
    "t6_3_1": (9.0, 2.1, 301.48, 6), "t6_4_0": (14.0, 3.0, 242.3, 6),
}


def sizing_text(cells: dict) -> str:
    entries = []
    for name, (w, s, d, turns) in cells.items():
        entries.append(f'[[cell]]\nname = "{name}"\nkind = "inductor"\nw = {w}\ns = {s}\nd = {d}\n'
                       f"turns = {turns}\n")
    return "\n".join(entries)


def build(cells: dict, out: Path):
    out.mkdir(parents=True, exist_ok=True)
    sizing = out / "sizing.toml"
    sizing.write_text(sizing_text(cells))
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), PDK=kit.KIT)
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "madfeed/build.py"), "-rd",
                             f"sizing={sizing}", "-rd", f"out={out}"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"fit: the build of {sizing} failed:\n{result.stdout}{result.stderr}")


def sums(cells: dict, out: Path) -> tuple:
    """Sums with the feeds and of the turns alone, by cell."""
    total, turns = {}, {}
    for name in cells:
        (reading,) = pi.spiral_inductance(out / "gds" / f"{name}.gds")
        total[name], turns[name] = reading.with_leads, reading.turns
    return total, turns


def thickness_coefficient(cells: dict, turns: dict) -> float:
    """The thickness term's coefficient when it is left free beside one common offset, fitted
    against the sums of the turns alone; the derived value is 1."""
    rows, misses = [], []
    for name, sizes in cells.items():
        spiral = im.Spiral(*sizes)
        unit = MU0_2PI * im.geometry(spiral)["turns_length"] * 1e-6
        rows.append([im.thickness_term(spiral) / turns[name], unit / turns[name]])
        misses.append((im.inductance_current_sheet(spiral) - turns[name]) / turns[name])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(misses), rcond=None)
    return float(solution[0])


def offsets(cells: dict, with_leads: dict) -> tuple:
    """Least-squares offset per turn count, in units of mu0 / 2 pi, of the relative error against
    the sums with leads."""
    table = []
    for turns in range(1, 7):
        rows, misses = [], []
        for name, sizes in cells.items():
            if sizes[3] != turns:
                continue
            spiral = im.Spiral(*sizes)
            unit = MU0_2PI * im.geometry(spiral)["turns_length"] * 1e-6
            plain = (im.inductance_current_sheet(spiral) - im.thickness_term(spiral)
                     + im.inductance_feeds(spiral))
            rows.append(unit / with_leads[name])
            misses.append((plain - with_leads[name]) / with_leads[name])
        if not rows:
            raise SystemExit(f"fit: no training spiral of {turns} turns")
        rows, misses = np.array(rows), np.array(misses)
        table.append(float(f"{rows @ misses / (rows @ rows):.4g}"))
    return tuple(table + [table[-1]] * 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the track offsets of the inductor model.")
    parser.add_argument("--out", default="build/study/inductor")
    args = parser.parse_args(argv)
    out = Path(args.out)

    build(TRAINING, out)
    with_leads, turns = sums(TRAINING, out)
    table = offsets(TRAINING, with_leads)
    coefficient = thickness_coefficient(TRAINING, turns)

    report = {"command": COMMAND, "track_offset": table, "thickness_coefficient": coefficient,
              "spirals": {}}
    print("TRACK_OFFSET =", table)
    print(f"thickness coefficient left free against the turns alone: {coefficient:.3f}")
    for name, sizes in TRAINING.items():
        spiral = im.Spiral(*sizes)
        unit = MU0_2PI * im.geometry(spiral)["turns_length"] * 1e-6
        model = (im.inductance_current_sheet(spiral) - im.thickness_term(spiral)
                 - unit * table[spiral.turns - 1] + im.inductance_feeds(spiral))
        error = model / with_leads[name] - 1
        report["spirals"][name] = {"sizes": sizes, "sum_nh": with_leads[name] * 1e9,
                                   "model_nh": model * 1e9, "error": error}
        print(f"{name}: w {sizes[0]} s {sizes[1]} d {sizes[2]} turns {sizes[3]}: sum "
              f"{with_leads[name] * 1e9:.4f} nH, model {model * 1e9:.4f} nH, {100 * error:+.2f} %")
    (out / "fit.json").write_text(json.dumps(report, indent=1) + "\n")


if __name__ == "__main__":
    main()
