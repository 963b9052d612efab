import argparse
import cmath
import hashlib
import json
import math
import os
import re
import sys
import time
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# the matrices are small, and BLAS would otherwise take every core
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np  # noqa: E402

from madfeed import spice  # noqa: E402
from study.lna import kit_devices, lna_network, netlist, transient_check  # noqa: E402
from study.lna.volterra import intermod  # noqa: E402

COMMAND = ".venv/bin/python study/lna/ip3_model.py"
NETLIST = ROOT / "build" / "lna" / "lna.spice"
SIZING = ROOT / "designs" / "lna.toml"
OUT = ROOT / "build" / "study" / "lna"
BENCH_FOLDER = ROOT / "build" / "signoff" / "lna.sim.ip3" / "spec" / "ip3"
BENCH_COMMAND = "signoff sim signoff/lna.toml ip3 --schematic"

CENTRE_HZ = 6e9
SPACINGS_HZ = (10e6, 100e6)
PRODUCTS = ("lower", "upper")
CORNERS = ("tt", "slow_hot", "fast_cold")
AGREEMENT_DB = 2.0  # model against the bench at tt
GAIN_AGREEMENT_DB = 0.01  # model's small-signal gain against ngspice ac
HARMONIC_HZ = 2 * CENTRE_HZ
REPORT_FREQUENCIES = (10e6, 100e6, CENTRE_HZ, 2 * CENTRE_HZ - max(SPACINGS_HZ), HARMONIC_HZ,
                      2 * CENTRE_HZ + max(SPACINGS_HZ))

# The ip3 bench's figures on the netlist whose digest is RECORDED_DIGEST; a later bench run of the
# same netlist under BENCH_FOLDER takes their place.
RECORDED_DIGEST = "7881b95462ea30a5"
RECORDED = {
    "tt": {"iip3_10mhz_lower_dbm": -3.42, "iip3_10mhz_upper_dbm": -3.50,
           "iip3_100mhz_lower_dbm": -4.46, "iip3_100mhz_upper_dbm": -4.62},
    "slow_hot": {"iip3_10mhz_lower_dbm": -3.94, "iip3_10mhz_upper_dbm": -4.01,
                 "iip3_100mhz_lower_dbm": -4.76, "iip3_100mhz_upper_dbm": -4.85},
    "fast_cold": {"iip3_10mhz_lower_dbm": -3.02, "iip3_10mhz_upper_dbm": -3.10,
                  "iip3_100mhz_lower_dbm": -4.33, "iip3_100mhz_upper_dbm": -4.53},
}

# What-ifs: an ideal termination of one node in one band, with the bias left as it is
HELD_SIEMENS = 10.0
BANDS = {"beat": lambda f: abs(f) < 1e9, "2f": lambda f: abs(f) > 9e9}

# Levers: a sizing key, its resistors scaled by each factor (by their width), the bias solved again
LEVERS = (("re1", "Re1, Q1 emitter resistor"), ("re2", "Re2, Q2 emitter resistor"),
          ("rb2", "RB2, Q2 base bias resistor"), ("rb3", "RB3, buffer base bias resistor"),
          ("rref", "RREF, buffer reference (current down as it grows)"))
LEVER_FACTORS = (0.8, 1.25)


def say(text=""):
    print(text, flush=True)


def figure_name(spacing, product):
    return f"iip3_{spacing / 1e6:g}mhz_{product}_dbm"


def tones(spacing):
    return CENTRE_HZ - spacing / 2, CENTRE_HZ + spacing / 2


# DESIGN AND BENCH

@dataclass
class Design:
    instances: list
    keys: dict  # device path -> sizing key
    text: str


def read_design(netlist_path=NETLIST, sizing_path=SIZING):
    instances = netlist.read_netlist(netlist_path)
    keys = netlist.check_sizing(instances, netlist.read_sizing(sizing_path), Path(sizing_path).name)
    return Design(instances, keys, Path(netlist_path).read_text())


def digest(instances):
    rows = sorted((d.path, d.kind, sorted(d.nodes.items()), sorted(d.params.items())) for d in instances)
    return hashlib.sha256(repr(rows).encode()).hexdigest()[:16]


def bench_figures(corner, design, folder=BENCH_FOLDER):
    """The ip3 bench's figures for DESIGN at CORNER, and where they come from (None when there are none)."""
    post, cells = Path(folder) / corner / "post.log", Path(folder) / corner / "cells.spice"
    if post.is_file() and cells.is_file():
        try:
            same = netlist.flatten(cells.read_text()) == design.instances
        except netlist.NetlistError:
            same = False
        if same:
            found = kit_devices.parse_prints(post.read_text())
            names = [figure_name(s, p) for s in SPACINGS_HZ for p in PRODUCTS]
            if all(name in found for name in names):
                return {name: found[name] for name in names}, f"{BENCH_COMMAND} ({post.relative_to(ROOT)})"
    if digest(design.instances) == RECORDED_DIGEST and corner in RECORDED:
        return dict(RECORDED[corner]), f"{BENCH_COMMAND}, figures recorded for this netlist"
    return None, f"no ip3 bench run of this netlist at {corner}; run {BENCH_COMMAND}"


# MODEL

@dataclass
class CornerModel:
    corner: str
    op: kit_devices.OperatingPoint
    fits: dict
    lna: lna_network.LnaNetwork

    @property
    def network(self):
        return self.lna.network


def gain_frequencies():
    return tuple(f for s in SPACINGS_HZ for f in tones(s)) + (HARMONIC_HZ,)


def build_model(corner, design, folder):
    folder = Path(folder)
    op = kit_devices.operating_point(design.instances, design.text, corner, folder / "op", gain_frequencies())
    fits = kit_devices.fit_devices(op, design.instances, folder / "fit")
    return CornerModel(corner, op, fits, lna_network.build(design.instances, design.keys, op, fits))


def two_tone(network, spacing, groups=None, drop=()):
    return intermod(network, lna_network.SOURCE_NODE, kit_devices.SOURCE_OHM, lna_network.OUTPUT_NODE,
                    *tones(spacing), groups=groups, drop=drop)


def iip3_figures(network, groups=None, drop=()):
    figures = {}
    for spacing in SPACINGS_HZ:
        result = two_tone(network, spacing, groups, drop)
        for product in PRODUCTS:
            figures[figure_name(spacing, product)] = result.iip3_dbm(product)
    return figures


def model_gain(network, f):
    """Output voltage per volt of source EMF."""
    injection = np.zeros(len(network.index), dtype=complex)
    injection[network.node(lna_network.SOURCE_NODE)] = 1 / kit_devices.SOURCE_OHM
    return network.solve(f, injection)[network.node(lna_network.OUTPUT_NODE)]


def linear_check(model):
    rows = []
    for f, reference in zip(model.op.frequencies, model.op.gains):
        ours = model_gain(model.network, f)
        rows.append((f, 20 * math.log10(abs(ours)), 20 * math.log10(abs(reference)),
                     math.degrees(cmath.phase(ours / reference))))
    return rows


def fit_check(model, design):
    """Linear terms of the fits against the kit's own operating-point figures, worst relative error."""
    worst = {}
    for device in design.instances:
        fit = model.fits.get(device.path)
        if isinstance(fit, kit_devices.HbtFit):
            pairs = (("gm", fit.it[(1, 0, 0)]), ("gpi", fit.ib[(1, 0, 0)]), ("cbe", fit.qbe[(1, 0)]),
                     ("cbc", fit.qbc[(0, 1)]))
            get = lambda key: model.op.hbt(device.path, key)
        elif isinstance(fit, kit_devices.MosFit):
            pairs = (("gm", fit.ids[(1, 0)]), ("gds", fit.ids[(0, 1)]))
            get = lambda key: model.op.mos(device.path, key)
        else:
            continue
        for key, value in pairs:
            error = abs(value / get(key) - 1)
            worst[key] = max(worst.get(key, 0.0), error)
    return worst


def im3_parts(network, stages, spacing):
    """IM3 phasors at the output of each stage alone and of all, by product."""
    parts = {}
    everything = two_tone(network, spacing)
    alone = {name: two_tone(network, spacing, set(members)) for name, members in stages.items()}
    for product in PRODUCTS:
        pick = (lambda r: r.im3_lower) if product == "lower" else (lambda r: r.im3_upper)
        total = pick(everything)
        rows = {name: pick(r) for name, r in alone.items()}
        rows["interplay"] = total - sum(rows.values())
        parts[product] = (total, rows)
    return parts


def contributions(model):
    """Groups to leave nonlinear: each stage, each device of the buffer, and the front end."""
    present = set(model.network.groups())
    found = {}
    for name in model.lna.stages:
        found[name] = set(lna_network.STAGES[name]) & present
    buffer = sorted(found.get("buffer", ()))
    if len(buffer) > 1:
        for key in buffer:
            found[f"buffer, {key} only"] = {key}
    found["front end (all but the buffer)"] = present - found.get("buffer", set())
    return {name: groups for name, groups in found.items() if groups}


@contextmanager
def held(network, node, band):
    network.admittance("what-if", node, "0", lambda f: HELD_SIEMENS if BANDS[band](f) else 0.0)
    try:
        yield
    finally:
        network.branches.pop()


def what_ifs(model):
    rows = []
    for name, stage in model.lna.stages.items():
        if name not in ("Q1", "Q2", "buffer"):
            continue
        for role, node in (("base", stage.base), ("emitter", stage.emitter)):
            for band in BANDS:
                with held(model.network, node, band):
                    rows.append((f"{name} {role} ({node})", band, iip3_figures(model.network)))
    return rows


def impedances(model):
    rows = []
    for name, stage in model.lna.stages.items():
        if name not in ("Q1", "Q2", "buffer"):
            continue
        for role, node in (("base", stage.base), ("emitter", stage.emitter)):
            values = [model.network.impedance(node, f, without=set(stage.devices)) for f in REPORT_FREQUENCIES]
            rows.append((f"{name} {role} ({node})", values))
    return rows


def supply_current(op):
    return -op.values["vdd#branch"]


# LEVERS

def scaled_netlist(text, design, key, factor):
    """The netlist with every resistor of sizing KEY scaled by FACTOR through its width."""
    names = [path.split(".")[-1] for path, k in design.keys.items() if k == key]
    kinds = {d.path.split(".")[-1]: d.kind for d in design.instances if d.path.split(".")[-1] in names}
    if not names or any(kind != "rppd" for kind in kinds.values()):
        raise lna_network.ModelError(f"lever {key} is not a set of rppd resistors")
    for name in names:
        pattern = rf"^({name}\s.*?\bw=)([-+\d.eE]+)"
        text, count = re.subn(pattern, lambda m: f"{m.group(1)}{float(m.group(2)) / factor:.6g}", text,
                              flags=re.M | re.I)
        if count != 1:
            raise lna_network.ModelError(f"lever {key}: {count} lines for {name} in the netlist")
    return text


def levers(design, corner, folder):
    rows = []
    for key, label in LEVERS:
        for factor in LEVER_FACTORS:
            text = scaled_netlist(design.text, design, key, factor)
            variant = Design(netlist.flatten(text), design.keys, text)
            model = build_model(corner, variant, Path(folder) / f"{key}_{factor:g}")
            ohm = [model.op.device(kit_devices.rppd_name(p), "r_dc") for p, k in design.keys.items() if k == key]
            figures = iip3_figures(model.network)
            gain = 20 * math.log10(2 * abs(model_gain(model.network, CENTRE_HZ)))
            rows.append((label, factor, ohm, figures, gain, supply_current(model.op)))
    return rows


# REPORT

def table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    line = lambda cells: "  ".join(str(c).rjust(w) if i else str(c).ljust(w) for i, (c, w) in
                                   enumerate(zip(cells, widths)))
    return [line(header), line(["-" * w for w in widths])] + [line(r) for r in rows]


def db(value):
    return f"{value:+.2f}" if math.isfinite(value) else "none"


def complex_text(z):
    return f"{z.real:.1f}{z.imag:+.1f}j"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def run(corners, out, with_levers=True, with_checks=False, netlist_path=NETLIST, sizing_path=SIZING, command=COMMAND):
    started = time.time()
    out = Path(out)
    runs = out / "ip3_runs"
    design = read_design(netlist_path, sizing_path)
    lines = [f"IIP3 model of the LNA at {CENTRE_HZ / 1e9:g} GHz, Volterra series to third order",
             f"made by: {command}",
             f"netlist {shown(netlist_path)} (digest {digest(design.instances)}), sizing {shown(sizing_path)}", ""]
    summary = {}
    names = [figure_name(s, p) for s in SPACINGS_HZ for p in PRODUCTS]
    models = {}

    # IIP3 AGAINST THE BENCH
    comparison = []
    for corner in corners:
        say(f"{corner}: operating point, device sweeps and network")
        model = build_model(corner, design, runs / corner)
        models[corner] = model
        figures = iip3_figures(model.network)
        bench, source = bench_figures(corner, design)
        summary[corner] = {"model": figures, "bench": bench, "bench_source": source}
        for name in names:
            spacing, product = name.split("_")[1], name.split("_")[2]
            comparison.append([corner, spacing, product, f"{figures[name]:.2f}",
                               f"{bench[name]:.2f}" if bench else "none",
                               db(figures[name] - bench[name]) if bench else "none"])
        lines_source = f"bench at {corner}: {source}"
        summary[corner]["notes"] = [lines_source]
    lines += ["IIP3 (dBm, available power per tone) of the model against the ip3 bench"]
    lines += table(["corner", "spacing", "product", "model", "bench", "model - bench"], comparison)
    lines += [f"  {summary[c]['notes'][0]}" for c in corners] + [""]

    # STAGES
    stage_rows = []
    for corner in corners:
        network = models[corner].network
        for name, groups in contributions(models[corner]).items():
            figures = iip3_figures(network, groups)
            summary[corner].setdefault("stages", {})[name] = figures
            stage_rows.append([corner, name] + [f"{figures[n]:.2f}" for n in names])
        for label, kwargs in (("no self-heating", None), ("beat terms zeroed", {"drop": ((1, -1), (-1, 1))}),
                              ("2f terms zeroed", {"drop": ((2, 0), (0, 2))})):
            if kwargs is None:
                isothermal = lna_network.build(design.instances, design.keys, models[corner].op,
                                               models[corner].fits, thermal=False)
                figures = iip3_figures(isothermal.network)
            else:
                figures = iip3_figures(network, **kwargs)
            summary[corner].setdefault("variants", {})[label] = figures
            stage_rows.append([corner, f"all, {label}"] + [f"{figures[n]:.2f}" for n in names])
    short = [n.replace("iip3_", "").replace("_dbm", "") for n in names]
    lines += ["IIP3 (dBm) with only one stage nonlinear, and of the whole LNA with one kind of term removed"]
    lines += table(["corner", "nonlinear"] + short, stage_rows) + [""]

    # IM3 PARTS AT THE FIRST CORNER
    first = models[corners[0]]
    lines += [f"IM3 at the output by stage at {first.corner}, against the whole LNA's IM3 (dB, degrees)"]
    part_rows = []
    for spacing in SPACINGS_HZ:
        present = set(first.network.groups())
        parts = im3_parts(first.network, {n: set(lna_network.STAGES[n]) & present for n in first.lna.stages}, spacing)
        for product in PRODUCTS:
            total, rows = parts[product]
            for name, value in rows.items():
                ratio = value / total
                part_rows.append([f"{spacing / 1e6:g} MHz", product, name, f"{20 * math.log10(abs(ratio)):+.2f}",
                                  f"{math.degrees(cmath.phase(ratio)):+.0f}"])
    lines += table(["spacing", "product", "part", "dB", "phase"], part_rows) + [""]

    # IMPEDANCES
    lines += [f"Impedance (ohm) seen from each stage's base and emitter with its devices removed, at {first.corner}; "
              f"{HARMONIC_HZ / 1e9:g} GHz is the sum frequency, and 2 f1 and 2 f2 lie within "
              f"{max(SPACINGS_HZ) / 1e9:g} GHz of it"]
    lines += table(["node"] + [f"{f / 1e9:g} GHz" for f in REPORT_FREQUENCIES],
                   [[node] + [complex_text(z) for z in values] for node, values in impedances(first)]) + [""]

    # WHAT-IFS
    lines += [f"IIP3 (dBm) with one node held to ground ({1 / HELD_SIEMENS:g} ohm) in one band only, bias unchanged, "
              f"at {first.corner}; beat below 1 GHz, 2f above 9 GHz"]
    lines += table(["node", "band"] + short, [[node, band] + [f"{f[n]:.2f}" for n in names]
                                              for node, band, f in what_ifs(first)]) + [""]

    # LEVERS
    if with_levers:
        say(f"{first.corner}: levers")
        base_gain = 20 * math.log10(2 * abs(model_gain(first.network, CENTRE_HZ)))
        base = iip3_figures(first.network)
        rows = [["as sized", "1", "", f"{min(base.values()):.2f}"] + [f"{base[n]:.2f}" for n in names]
                + [f"{base_gain:.2f}", f"{1e3 * supply_current(first.op):.2f}"]]
        for label, factor, ohm, figures, gain, current in levers(design, first.corner, runs / "levers"):
            rows.append([label, f"{factor:g}", "/".join(f"{r:.1f}" for r in ohm), f"{min(figures.values()):.2f}"]
                        + [f"{figures[n]:.2f}" for n in names] + [f"{gain:.2f}", f"{1e3 * current:.2f}"])
        lines += [f"Levers at {first.corner}: one resistor scaled, bias solved again (IIP3 in dBm, S21 at "
                  f"{CENTRE_HZ / 1e9:g} GHz from the model, supply current from the operating point)"]
        lines += table(["lever", "factor", "ohm", "worst"] + short + ["S21 dB", "IDD mA"], rows) + [""]

    # CHECKS
    lines += ["Checks of the model"]
    check_rows = []
    for corner in corners:
        model = models[corner]
        for f, ours, theirs, phase in linear_check(model):
            check_rows.append([corner, f"{f / 1e9:.3f} GHz", f"{ours:.4f}", f"{theirs:.4f}", f"{ours - theirs:+.4f}",
                               f"{phase:+.3f}"])
            summary[corner].setdefault("gain_check", []).append({"hz": f, "model_db": ours, "ngspice_db": theirs,
                                                                  "phase_deg": phase})
    lines += ["  small-signal gain to OUT per volt of source EMF (dB) against ngspice ac at the operating point"]
    lines += ["  " + r for r in table(["corner", "frequency", "model", "ngspice", "difference", "phase"],
                                      check_rows)]
    for corner in corners:
        worst = fit_check(models[corner], design)
        summary[corner]["fit_check"] = worst
        lines.append(f"  {corner}: fitted linear terms against the kit's operating-point figures, worst relative "
                     f"error " + ", ".join(f"{k} {v:.1e}" for k, v in worst.items()))
        lines += [f"  {corner}: {note}" for note in models[corner].lna.notes if "+0.00" not in note
                  and "-0.00" not in note]
    if with_checks:
        say(f"{first.corner}: transient checks")
        rows = []
        for circuit in transient_check.circuits(design.text):
            folder = runs / "check" / circuit.name.replace(" ", "_")
            figures, slopes = transient_check.check(circuit, first.corner, folder)
            for name, pair in figures.items():
                rows.append([circuit.name, name.replace("iip3_", "").replace("_dbm", ""), f"{pair['model']:.2f}",
                             f"{pair['transient']:.2f}", db(pair["model"] - pair["transient"]),
                             f"{slopes[0]:.3f} to {slopes[1]:.3f}"])
            summary.setdefault("checks", {})[circuit.name] = figures
        lines += [f"  IIP3 (dBm) of smaller circuits, model against the ip3 bench's transient and post script at "
                  f"{first.corner}"]
        lines += ["  " + r for r in table(["circuit", "figure", "model", "transient", "difference", "IM3 slope"],
                                          rows)]
    lines += ["", f"{time.time() - started:.0f} s"]

    out.mkdir(parents=True, exist_ok=True)
    (out / "ip3_model.txt").write_text("\n".join(lines) + "\n")
    (out / "ip3_model.json").write_text(json.dumps(summary, indent=1) + "\n")
    say("\n".join(lines))
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Volterra model of the LNA's IM3 against the ip3 bench")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--no-levers", action="store_true", help="skip the lever runs")
    parser.add_argument("--check", action="store_true", help="also run the transient checks of smaller circuits")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--sizing", type=Path, default=SIZING)
    args = parser.parse_args(argv)
    command = " ".join([COMMAND] + list(sys.argv[1:] if argv is None else argv))
    try:
        for corner in args.corners:
            kit_devices.corner(corner)
        run(args.corners, args.out.resolve(), not args.no_levers, args.check, args.netlist, args.sizing, command)
    except (netlist.NetlistError, kit_devices.KitError, lna_network.ModelError,
            transient_check.CheckError, spice.SpiceError) as err:
        print(f"ip3_model: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
