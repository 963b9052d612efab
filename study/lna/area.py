import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from madfeed import inductor_model as im  # noqa: E402
from madfeed.primitives.inductor import planned_route  # noqa: E402

COMMAND = ".venv/bin/python study/lna/area.py"
KEEP_OUT = 60.0  # um, the IND marker is the outer diameter plus this
MIM_MARGIN = 1.2  # um, around a MIM unit to its neighbours
AREA_ROW = 160000.0  # um2
FREQUENCIES = (2e9, 6e9, 10e9)


class AreaError(RuntimeError):
    pass


def spirals(design: dict) -> dict:
    """Every spiral of the sizing file by its key, as (Spiral, route in H)."""
    found = {}
    for section in (design, design.get(design.get("buffer", ""), {})):
        for key, values in section.items():
            if isinstance(values, dict) and "turns" in values:
                try:
                    spiral = im.Spiral(values["w"], values["s"], values["d"], values["turns"])
                except (KeyError, ValueError) as err:
                    raise AreaError(f"spiral {key}: {err}") from None
                legs = values.get("route", [0.0, 0.0])
                if not isinstance(legs, list) or len(legs) != 2 or min(legs) < 0:
                    raise AreaError(f"spiral {key}: route = {legs!r} must be two leg lengths of 0 um or more")
                if key in found:
                    raise AreaError(f"spiral {key} is in the top table and in the buffer's")
                found[key] = (spiral, planned_route(spiral, legs))
    return found


def capacitors(design: dict) -> dict:
    found = {}
    for section in (design, design.get(design.get("buffer", ""), {})):
        for key, values in section.items():
            if isinstance(values, dict) and set(values) == {"w", "l"} and key.startswith("c"):
                if key in found:
                    raise AreaError(f"capacitor {key} is in the top table and in the buffer's")
                found[key] = values
    return found


def table(design: dict) -> dict:
    rows = {}
    for key, (spiral, route) in spirals(design).items():
        inductance, resistance, quality = im.performance(spiral, FREQUENCIES, route=route)
        outer = im.outer_diameter(spiral)
        rows[key] = {"w": spiral.w, "s": spiral.s, "d": spiral.d, "turns": spiral.turns,
                     "route_ph": route * 1e12, "l_nh": [float(v) * 1e9 for v in inductance],
                     "q": [float(v) for v in quality], "outer_um": outer,
                     "keep_out_um2": (outer + KEEP_OUT) ** 2}
    mims = {key: (v["w"] + 2 * MIM_MARGIN) * (v["l"] + 2 * MIM_MARGIN) for key, v in capacitors(design).items()}
    keep_out = sum(r["keep_out_um2"] for r in rows.values())
    return {"command": COMMAND, "spirals": rows, "mim_um2": mims, "keep_out_um2": keep_out,
            "mim_total_um2": sum(mims.values()), "row_um2": AREA_ROW}


def report(result: dict) -> str:
    lines = [f"Area budget of designs/lna.toml ({result['command']})", "",
             "spiral  w  s  d  turns  route pH  L nH at 2/6/10 GHz  Q at 2/6/10 GHz  outer um  keep-out um2"]
    for key, row in result["spirals"].items():
        lines.append(f"{key:6s} {row['w']:5.2f} {row['s']:5.2f} {row['d']:7.2f} {row['turns']:2d} "
                     f"{row['route_ph']:7.1f}  " + " ".join(f"{v:6.3f}" for v in row["l_nh"]) + "  "
                     + " ".join(f"{v:5.2f}" for v in row["q"]) + f"  {row['outer_um']:7.2f}  "
                     f"{row['keep_out_um2']:9.0f}")
    lines += ["", f"spiral keep-outs {result['keep_out_um2']:.0f} um2, MIM capacitors with margin "
              f"{result['mim_total_um2']:.0f} um2, together "
              f"{result['keep_out_um2'] + result['mim_total_um2']:.0f} um2 of the {result['row_um2']:.0f} um2 row"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spiral table and area budget of the LNA sizing.")
    parser.add_argument("--sizing", type=Path, default=ROOT / "designs/lna.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "build/study/lna")
    args = parser.parse_args(argv)
    try:
        design = tomllib.loads(args.sizing.read_text())
        result = table(design)
    except FileNotFoundError:
        raise SystemExit(f"area: {args.sizing} not found")
    except (tomllib.TOMLDecodeError, AreaError) as err:
        raise SystemExit(f"area: {args.sizing}: {err}")
    if not result["spirals"]:
        raise SystemExit(f"area: {args.sizing} holds no spiral")
    text = report(result)
    print(text, end="")
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "area.txt").write_text(text)
    (args.out / "area.json").write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    main()
