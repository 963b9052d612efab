import argparse
import copy
import fcntl
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from madfeed import spice  # noqa: E402
from study.lna import area  # noqa: E402

COMMAND = ".venv/bin/python study/lna/trade.py"
SIZING = ROOT / "designs" / "lna.toml"
BENCHES = ROOT / "build" / "lna" / "benches"
CORNERS = ("tt", "slow_hot", "fast_cold")
HOLD = {"s11": -11.5, "s21": 10.5, "idd": 9.5, "mu": 1.0}  # the margins the sizing keeps


class TradeError(RuntimeError):
    pass


# VARIANTS

def scale_resistor(values: dict, factor: float):
    """An rppd scaled in resistance by its length, or by its width where it is wider than long."""
    if values["l"] >= values["w"]:
        values["l"] = round(values["l"] * factor / 0.005) * 0.005
    else:
        values["w"] = round(values["w"] / factor / 0.005) * 0.005


def scale_capacitor(values: dict, factor: float):
    side = (values["w"] * values["l"] * factor) ** 0.5
    values["w"] = values["l"] = round(side / 0.005) * 0.005


def apply(design: dict, changes) -> dict:
    changed = copy.deepcopy(design)
    for path, action, value in changes:
        *parents, key = path.split(".")
        section = changed
        for parent in parents:
            section = section[parent]
        if action == "resistor":
            scale_resistor(section[key], value)
        elif action == "capacitor":
            scale_capacitor(section[key], value)
        elif action == "set":
            section[key] = value
        elif action == "drop":
            section.pop(key)
        else:
            raise TradeError(f"unknown change {action!r} of {path}")
    return changed


def load_variants(path: Path) -> dict:
    try:
        table = tomllib.loads(path.read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as err:
        raise TradeError(f"{path}: {err}") from None
    variants = {}
    for name, entry in table.items():
        changes = []
        for change in entry.get("changes", []):
            if not isinstance(change, list) or len(change) != 3:
                raise TradeError(f"{path}: variant {name} has a change {change!r}, expected [path, action, value]")
            changes.append(tuple(change))
        base = entry.get("base")
        variants[name] = {"base": base, "changes": changes, "about": entry.get("about", "")}
    return variants


def toml_text(data: dict, prefix="") -> str:
    lines, tables = [], []
    for key, value in data.items():
        if isinstance(value, dict) and not all(not isinstance(v, dict) for v in value.values()):
            tables.append((key, value))
        elif isinstance(value, dict):
            fields = ", ".join(f"{k} = {json.dumps(v)}" for k, v in value.items())
            lines.append(f"{key} = {{ {fields} }}")
        else:
            lines.append(f"{key} = {json.dumps(value)}")
    for key, value in tables:
        lines += ["", f"[{prefix}{key}]", toml_text(value, f"{prefix}{key}.")]
    return "\n".join(lines)


# NETLIST OF A VARIANT

def generator(name="make_lna"):
    spec = importlib.util.spec_from_file_location(name, ROOT / f"xschem/lna/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def xschem(sheet: Path, folder: Path, rcfile: Path, tcl: str):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile), "-o", str(folder),
                             "--tcl", tcl, str(sheet)],
                            cwd=folder, env=dict(os.environ, PDK="ihp-sg13g2", HOME=str(home)),
                            capture_output=True, text=True)
    netlist = folder / sheet.with_suffix(".spice").name
    if result.returncode != 0 or not netlist.is_file():
        raise TradeError(f"xschem failed on {sheet}:\n{result.stdout}{result.stderr}")
    return netlist


def variant_netlist(design: dict, folder: Path) -> str:
    """The variant's sheets written into a library of its own, found before the project's."""
    sheets = folder / "lna"
    sheets.mkdir(parents=True, exist_ok=True)
    (folder / "sizing.toml").write_text(toml_text(design) + "\n")
    make = generator()
    make.SIZING = folder / "sizing.toml"
    make.main([str(sheets)])
    for symbol in (ROOT / "xschem/lna").glob("*.sym"):
        shutil.copyfile(symbol, sheets / symbol.name)
    rcfile = folder / "xschemrc"
    rcfile.write_text(f"source {ROOT / 'xschem/xschemrc'}\nset XSCHEM_LIBRARY_PATH {folder}:$XSCHEM_LIBRARY_PATH\n")
    netlist = xschem(sheets / "lna.sch", folder, rcfile, "set undo_type memory; set top_is_subckt 1")

    # the op bench names the variant's HBTs, whose count may differ from the sizing's
    benches = generator("make_benches")
    benches.SIZING = folder / "sizing.toml"
    benches.op_bench().write(sheets / "tb_op.sch")
    (folder / "benches").mkdir(exist_ok=True)
    xschem(sheets / "tb_op.sch", folder / "benches", rcfile, "set undo_type memory")
    return netlist.read_text()


# BENCHES

def deck(bench: str, netlist: str, corner: str, folder: Path | None = None) -> str:
    own = None if folder is None else folder / "benches" / f"{bench}.spice"
    text = (own if own is not None and own.is_file() else BENCHES / f"{bench}.spice").read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"^\.subckt\s+(lna|buffer_\w+)\b.*?^\.ends\b[^\n]*\n?", "", body, flags=re.M | re.S | re.I)
    head = [title, spice.model_lines(corner), f".temp {spice.corner(corner).temp}",
            f".include {ROOT / 'models/inductor.lib'}"]
    return "\n".join(head + [netlist, body])


def post(script: str, folder: Path) -> dict:
    result = subprocess.run([sys.executable, str(ROOT / "benches/lna" / script), str(folder)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise TradeError(f"{script} failed on {folder}:\n{result.stdout}{result.stderr}")
    return spice.measures(result.stdout)


def figures(netlist: str, corner: str, folder: Path) -> dict:
    found = {}
    for bench in ("tb_op", "tb_sp", "tb_noise", "tb_stability"):
        out = spice.run(deck(bench, netlist, corner, folder.parent), folder / bench, bench)
        found.update(spice.measures(out))
    found.update(post("ringing.py", folder / "tb_stability"))
    spice.run(deck("tb_ip3", netlist, corner), folder / "tb_ip3", "tb_ip3")
    try:
        found.update(post("ip3.py", folder / "tb_ip3"))
    except TradeError as err:
        # the bench refuses an IM3 slope off 3, which is a finding about the variant, not a crash
        found["ip3_error"] = str(err).strip().splitlines()[-1]
    return found


def evaluate(name: str, design: dict, out: Path, jobs: int) -> dict:
    folder = out / name
    netlist = variant_netlist(design, folder)
    with ThreadPoolExecutor(jobs) as pool:
        results = dict(zip(CORNERS, pool.map(lambda c: figures(netlist, c, folder / c), CORNERS)))
    return results


# SUMMARY

def summary(results: dict) -> dict:
    def worst(key, pick):
        return pick(r[key] for r in results.values())

    unread = [f"{corner}: {r['ip3_error']}" for corner, r in results.items() if "ip3_error" in r]
    row = {
        "nf_slow_hot_db": results["slow_hot"]["nf_max_db"],
        "nf_worst_db": worst("nf_max_db", max),
        "iip3_lowest_dbm": None if unread else worst("iip3_dbm", min),
        "iip3_fast_cold_dbm": results["fast_cold"].get("iip3_dbm") if unread else results["fast_cold"]["iip3_dbm"],
        "s11_worst_db": max(max(r["s11_low_max_db"], r["s11_high_max_db"]) for r in results.values()),
        "s21_least_db": worst("s21_min_db", min),
        "s22_worst_db": worst("s22_max_db", max),
        "idd_most_ma": worst("idd_ma", max),
        "mu_least": worst("mu_min", min),
    }
    row["holds"] = (row["s11_worst_db"] <= HOLD["s11"] and row["s21_least_db"] >= HOLD["s21"]
                    and row["idd_most_ma"] <= HOLD["idd"] and row["mu_least"] >= HOLD["mu"])
    if unread:
        row["ip3_error"] = "; ".join(unread)
    return row


def plot(rows: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # points are numbered, and the key beside the axes names them, since the levers crowd together
    figure, (axes, key) = plt.subplots(1, 2, figsize=(12, 6.5), gridspec_kw={"width_ratios": [3, 2]})
    lines = []
    for number, (name, row) in enumerate(rows.items(), 1):
        if row["iip3_lowest_dbm"] is None:
            lines.append(f"{number:2d}  {name}: IIP3 not read at every corner")
            continue
        holds = row["holds"]
        axes.plot(row["iip3_lowest_dbm"], row["nf_slow_hot_db"], "o" if holds else "x", color="k" if holds else "r")
        axes.annotate(str(number), (row["iip3_lowest_dbm"], row["nf_slow_hot_db"]), fontsize=7,
                      xytext=(3, 3), textcoords="offset points")
        lines.append(f"{number:2d}  {name} ({row['s22_worst_db']:.1f})")
    axes.axvline(-5.0, color="gray", linestyle="--")
    axes.axhline(5.5, color="gray", linestyle="--")
    axes.set_xlabel("lowest IIP3 over the corners and both spacings (dBm)")
    axes.set_ylabel("NF at slow_hot, worst over 2 to 10 GHz (dB)")
    axes.set_title("NF against IIP3 at 10 mA\n"
                   "o holds S11, S21, current and mu with the sizing's margins; x does not", fontsize=9)
    key.axis("off")
    key.text(0, 1, "variant (worst S22, dB)\n" + "\n".join(lines), va="top", family="monospace", fontsize=7,
             transform=key.transAxes)
    figure.tight_layout()
    figure.savefig(path, dpi=120)


DETAIL = (("S11 2-6 GHz", "s11_low_max_db"), ("S11 6-10 GHz", "s11_high_max_db"), ("S21 min", "s21_min_db"),
          ("NF max", "nf_max_db"), ("IIP3 10 MHz lower", "iip3_10mhz_lower_dbm"),
          ("IIP3 10 MHz upper", "iip3_10mhz_upper_dbm"), ("IIP3 100 MHz lower", "iip3_100mhz_lower_dbm"),
          ("IIP3 100 MHz upper", "iip3_100mhz_upper_dbm"), ("IDD mA", "idd_ma"), ("mu min", "mu_min"),
          ("S22 max", "s22_max_db"))


def core_area(design: dict) -> float:
    """Spiral keep-outs and MIM capacitors with their margins, in um2, as study/lna/area.py counts them."""
    table = area.table(design)
    return table["keep_out_um2"] + table["mim_total_um2"]


def report(rows: dict) -> str:
    lines = [f"NF against IIP3 over the sizing levers ({COMMAND})", "",
             f"{'variant':26s} {'NF sh':>6s} {'IIP3':>6s} {'S11':>7s} {'S21':>6s} {'IDD':>6s} {'mu':>6s} "
             f"{'S22':>6s} {'area mm2':>8s}  holds"]
    for name, row in rows.items():
        iip3 = "n/a" if row["iip3_lowest_dbm"] is None else f"{row['iip3_lowest_dbm']:.2f}"
        lines.append(f"{name:26s} {row['nf_slow_hot_db']:6.2f} {iip3:>6s} "
                     f"{row['s11_worst_db']:7.2f} {row['s21_least_db']:6.2f} {row['idd_most_ma']:6.2f} "
                     f"{row['mu_least']:6.3f} {row['s22_worst_db']:6.2f} {row['area_um2'] / 1e6:8.4f}  "
                     f"{'yes' if row['holds'] else 'no'}")
    lines += ["", "NF sh: worst NF over 2 to 10 GHz at slow_hot (dB); IIP3: lowest over the corners, both spacings"
              " and both products (dBm); S11, S21, IDD, mu and S22: worst over the corners; area: spiral"
              " keep-outs and MIM capacitors. holds: S11, S21, IDD and mu within the sizing's margins.", ""]
    for name, row in rows.items():
        lines += [f"{name}: {row['about']}",
                  f"  {'':20s}" + "".join(f"{corner:>11s}" for corner in row["corners"])]
        for label, key in DETAIL:
            values = [row["corners"][c].get(key) if key.startswith("iip3") else row["corners"][c][key]
                      for c in row["corners"]]
            lines.append(f"  {label:20s}" + "".join("        n/a" if v is None else f"{v:11.2f}" for v in values))
        if "ip3_error" in row:
            lines.append(f"  IIP3 not read: {row['ip3_error']}")
        lines.append("")
    return "\n".join(lines)


def store(record: Path, name: str, row: dict) -> dict:
    """Add one variant's row to the record, which runs for other variants may share."""
    with open(record.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        rows = json.loads(record.read_text()) if record.is_file() else {}
        rows[name] = row
        record.write_text(json.dumps(rows, indent=1) + "\n")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="NF against IIP3 over sizing levers of the LNA.")
    parser.add_argument("--variants", type=Path, default=ROOT / "study/lna/variants.toml")
    parser.add_argument("--only", nargs="*", help="variants to run, by name")
    parser.add_argument("--out", type=Path, default=ROOT / "build/study/lna/trade")
    parser.add_argument("--jobs", type=int, default=3, help="corners run at once")
    parser.add_argument("--plot", action="store_true", help="only plot and tabulate the record already in OUT")
    args = parser.parse_args(argv)
    args.out = args.out.resolve()
    if args.plot:
        try:
            rows = json.loads((args.out / "trade.json").read_text())
        except (FileNotFoundError, json.JSONDecodeError) as err:
            raise SystemExit(f"trade: {args.out / 'trade.json'}: {err}")
        for name, row in rows.items():  # rows recorded before the area was
            if "area_um2" not in row:
                row["area_um2"] = core_area(tomllib.loads((args.out / name / "sizing.toml").read_text()))
        plot(rows, args.out / "trade.png")
        (args.out / "trade.txt").write_text(report(rows) + "\n")
        return

    try:
        base = tomllib.loads(SIZING.read_text())
        variants = load_variants(args.variants)
    except (FileNotFoundError, tomllib.TOMLDecodeError, TradeError) as err:
        raise SystemExit(f"trade: {err}")
    names = args.only or list(variants)
    unknown = [n for n in names if n not in variants]
    if unknown:
        raise SystemExit(f"trade: no variant named {', '.join(unknown)} in {args.variants}")

    args.out.mkdir(parents=True, exist_ok=True)
    record = args.out / "trade.json"
    rows = {}
    for name in names:
        entry = variants[name]
        start = base if entry["base"] is None else apply(base, variants[entry["base"]]["changes"])
        try:
            variant = apply(start, entry["changes"])
            results = evaluate(name, variant, args.out, args.jobs)
        except (TradeError, spice.SpiceError, area.AreaError, KeyError) as err:
            raise SystemExit(f"trade: variant {name}: {err}")
        row = {**summary(results), "area_um2": core_area(variant), "about": entry["about"], "corners": results}
        rows = store(record, name, row)
        iip3 = "n/a" if row["iip3_lowest_dbm"] is None else f"{row['iip3_lowest_dbm']:.2f}"
        print(f"{name}: NF slow_hot {row['nf_slow_hot_db']:.2f} dB, IIP3 lowest {iip3} dBm, "
              f"S11 {row['s11_worst_db']:.2f} dB, S21 {row['s21_least_db']:.2f} dB, IDD {row['idd_most_ma']:.2f} mA, "
              f"mu {row['mu_least']:.3f}, S22 {row['s22_worst_db']:.2f} dB, holds {row['holds']}", flush=True)
    plot(rows, args.out / "trade.png")
    (args.out / "trade.txt").write_text(report(rows) + "\n")


if __name__ == "__main__":
    main()
