import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from madfeed import spice  # noqa: E402

COMMAND = ".venv/bin/python study/lna/gain_budget.py"
NETLIST = ROOT / "build" / "lna" / "lna.spice"
OUT = ROOT / "build" / "study" / "lna"
CORNERS = ("tt", "slow_hot", "fast_cold")
FREQUENCIES = (2e9, 6e9, 10e9)

# (label, from net, to net); v(in) is taken against the 1 V the source gives a matched input
STAGES = (
    ("input match, v(in) against 1 V", None, "in"),
    ("Cin and Lin", "in", "x1.b1"),
    ("Q1 stage with Lf and R1", "x1.b1", "x1.c1"),
    ("CC2", "x1.c1", "x1.b2"),
    ("Q2 stage", "x1.b2", "x1.c2"),
    ("CC3 and Lg peaking", "x1.c2", "x1.xbuf.b3"),
    ("follower and Cout into 50 ohm", "x1.xbuf.b3", "out"),
)


class BudgetError(RuntimeError):
    pass


def deck(netlist: str, corner: str) -> str:
    """The LNA between a 2 V source EMF behind 50 ohm and a 50 ohm load, so that v(out) is S21."""
    lines = ["LNA gain by stage", spice.model_lines(corner), f".temp {spice.corner(corner).temp}",
             f".include {ROOT / 'models/inductor.lib'}", netlist,
             "VDD vdd 0 1.2", "VS src 0 dc 0 ac 2", "RS src in 50", "RL out 0 50", "X1 in out vdd 0 lna",
             ".control", "ac lin 5 2e9 10e9"]  # 2 GHz steps, so every frequency is a point
    for k, f in enumerate(FREQUENCIES):
        for _, _, net in STAGES:
            name = f"v_{net.replace('.', '_')}_{k}"
            lines.append(f"meas ac {name}_re find vr({net}) at={f:g}")
            lines.append(f"meas ac {name}_im find vi({net}) at={f:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def stages(found: dict) -> dict:
    """Each stage's gain in dB at each frequency, and S21 (dB) as v(out)."""
    def voltage(net, k):
        name = f"v_{net.replace('.', '_')}_{k}"
        try:
            return complex(found[f"{name}_re"], found[f"{name}_im"])
        except KeyError as err:
            raise BudgetError(f"the run printed no {err}") from None

    rows = {}
    for label, start, end in STAGES:
        gains = []
        for k in range(len(FREQUENCIES)):
            top, bottom = voltage(end, k), (1.0 if start is None else voltage(start, k))
            if bottom == 0 or top == 0:
                raise BudgetError(f"{label}: zero voltage at {FREQUENCIES[k] / 1e9:g} GHz")
            gains.append(20 * math.log10(abs(top / bottom)))
        rows[label] = gains
    rows["S21"] = [20 * math.log10(abs(voltage("out", k))) for k in range(len(FREQUENCIES))]
    return rows


def report(results: dict) -> str:
    lines = ["LNA gain by stage (dB), from one AC run per corner", f"made by: {COMMAND}", ""]
    head = "stage".ljust(34) + "".join(f"{c} {f / 1e9:g} GHz".rjust(18) for c in results for f in FREQUENCIES)
    lines += [head, "-" * len(head)]
    for label in next(iter(results.values())):
        lines.append(label[:34].ljust(34) + "".join(f"{g:18.2f}" for rows in results.values() for g in rows[label]))
    lines += ["", "The stage rows add up to the S21 row; S21 is v(out) with a 2 V source EMF, so it is the"
              " sp bench's S21 at the same corner."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain of each LNA stage, summing to S21.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        netlist = args.netlist.read_text()
        results = {}
        for corner in args.corners:
            out = spice.run(deck(netlist, corner), args.out / "gain" / corner, "gain")
            results[corner] = stages(spice.measures(out))
    except FileNotFoundError as err:
        raise SystemExit(f"gain_budget: {err.filename} missing (run make lna)")
    except (spice.SpiceError, BudgetError, ValueError) as err:
        raise SystemExit(f"gain_budget: {err}")
    text = report(results)
    print(text, end="")
    (args.out / "gain_budget.txt").write_text(text)
    (args.out / "gain_budget.json").write_text(json.dumps(results, indent=1) + "\n")


if __name__ == "__main__":
    main()
