import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from madfeed import spice  # noqa: E402
from study.lna import noise_model  # noqa: E402

COMMAND = ".venv/bin/python study/lna/noise_budget.py"
DESIGN = ROOT / "designs" / "lna.toml"
NETLIST = ROOT / "build" / "lna" / "lna.spice"
BENCH = ROOT / "build" / "lna" / "benches" / "tb_noise.spice"
INDUCTORS = ROOT / "models" / "inductor.lib"
OUT = ROOT / "build" / "study" / "lna"
REPORT_NAME = "noise_budget.txt"
RAW_NAME = "noise.raw"

BOLTZMANN = 1.380649e-23  # J/K
T0 = 290.0  # K
SOURCE_OHM = 50.0
CORNERS = ("slow_hot", "tt")
GHZ = (2, 6, 10)
CLOSURE = 1e-3  # relative, terms against the total
HAND_LIMIT_DB = 0.3
VBIC_LEFT_OUT = ("rs", "iccp")


class NoiseError(RuntimeError):
    pass


# ROWS OF THE BUDGET

HBT_ROWS = (
    ("rbx and rbi", ("rb", "rbi")),
    ("collector shot noise", ("ic",)),
    ("base shot noise", ("ib",)),
    ("re", ("re",)),
    ("rbp (ngspice puts it across re)", ("rbp",)),
    ("other sources", None),
)

# (label, element patterns, split by HBT noise kind)
LNA_ROWS = (
    ("Q1", ("xq1",), True),
    ("Re1", ("xre1",), False),
    ("R1", ("xr1",), False),
    ("Lf", ("xlf",), False),
    ("Lin", ("xlin",), False),
    ("Cin, Cg and CC2 (series R)", ("xcin", "xcg", "xcc2"), False),
    ("Q2", ("xq2*",), True),
    ("Re2", ("xre2*",), False),
    ("R2", ("xr2",), False),
    ("Q2 bias (RR2, QB2, REB2, RB2)", ("xrr2", "xqb2", "xreb2", "xrb2"), False),
    ("buffer (CC3, Lg, snubber, RB3, Q3)", ("xbuf.xcc3", "xbuf.xlg", "xbuf.xrsn", "xbuf.xcsn", "xbuf.xrb3",
                                            "xbuf.xq3*"), False),
    ("output (sink, its bias, Cout)", ("xbuf.xms", "xbuf.xmr", "xbuf.xrfg", "xbuf.xcfg", "xbuf.xrref",
                                       "xbuf.xcout"), False),
)


def row_label(element: str, leaf: str, kind: str, rows=LNA_ROWS) -> str:
    """The budget row of one noise source; an element no row names is a row of its own."""
    for label, patterns, split in rows:
        if any(fnmatch.fnmatchcase(element, pattern) for pattern in patterns):
            if not split:
                return label
            if leaf.startswith("q"):
                for part, kinds in HBT_ROWS:
                    if kinds is None or kind in kinds:
                        return f"{label} {part}"
            return f"{label} other sources"
    return f"other: {element}"


def row_labels(rows=LNA_ROWS):
    labels = []
    for label, _, split in rows:
        labels += [f"{label} {part}" for part, _ in HBT_ROWS] if split else [label]
    return labels


def grouped(terms, rows=LNA_ROWS) -> dict:
    """Terms of F - 1 summed by row, in table order, then rows of unnamed elements."""
    table = dict.fromkeys(row_labels(rows) if rows else [], 0.0)
    for (element, leaf, kind), value in terms.items():
        label = row_label(element, leaf, kind, rows) if rows else element
        table[label] = table.get(label, 0.0) + value
    return table


def largest(table: dict, count: int) -> list:
    """The COUNT largest rows, largest first."""
    return sorted(table.items(), key=lambda item: item[1], reverse=True)[:count]


# DECK

def read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise NoiseError(f"{path}: {what} not found, run make lna") from None


def design_netlist(path=NETLIST, design=DESIGN) -> str:
    """The LNA netlist made from DESIGN, refused when DESIGN is newer."""
    text = read_text(path, "LNA netlist")
    if not re.search(r"^\.subckt\s+lna\s+IN\s+OUT\s+VDD\s+VSS\s*$", text, re.M | re.I):
        raise NoiseError(f"{path} holds no subcircuit lna IN OUT VDD VSS")
    if Path(design).stat().st_mtime > Path(path).stat().st_mtime:
        raise NoiseError(f"{path} is older than {design}, run make lna")
    return text


def noise_deck(bench: str, cell: str, corner: str, probes=()) -> str:
    """The noise bench on CELL at CORNER with per-device summaries written to RAW_NAME.

    PROBES are (name, expression) pairs printed after an op that runs before the noise analysis.
    """
    title, _, body = bench.partition("\n")
    body, count = re.subn(r"^\.subckt\s+lna\b.*?^\.ends\b[^\n]*\n?", "", body, flags=re.M | re.S | re.I)
    if count != 1:
        raise NoiseError(f"the bench holds {count} lna subcircuits, expected 1")
    body = re.sub(r"^\.subckt\s+buffer_\w+\b.*?^\.ends\b[^\n]*\n?", "", body, flags=re.M | re.S | re.I)
    lines = re.findall(r"^noise\s+v\(out\)\s+vin\s+lin\s+\d+\s+\S+\s+\S+[ \t]*$", body, re.M)
    if len(lines) != 1:
        raise NoiseError(f"the bench holds {len(lines)} noise lines of the form 'noise v(out) vin lin N "
                         f"start stop', expected 1")
    # op probes first, then one summary point per frequency, written before the bench's own figures
    op = ["op", *(f"let {name} = {expression}" for name, expression in probes),
          *(f"print {name}" for name, _ in probes)] if probes else []
    body = body.replace(lines[0], "\n".join([*op, lines[0].rstrip() + " 1", "setplot noise1",
                                             "set filetype=ascii", f"write {RAW_NAME}"]))
    chosen = spice.corner(corner)
    # the bench's own .param vdd comes first, and the last one stands
    body = body.replace(".control", f".param vdd={chosen.vdd:g}\n.control", 1)
    head = [title, spice.model_lines(corner), f".temp {chosen.temp:g}", f".include {INDUCTORS}"]
    return "\n".join([*head, cell, body])


# NOISE OUTPUT

def read_raw(path):
    """Names and values (points by vectors) of an ASCII ngspice raw file of real vectors."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NoiseError(f"{path}: no noise output") from None
    head, found, values = text.partition("\nValues:\n")
    if not found:
        raise NoiseError(f"{path}: no Values section")
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", head, re.M))
    if fields.get("Flags", "").strip() != "real":
        raise NoiseError(f"{path}: flags {fields.get('Flags')!r}, expected real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no readable variable and point counts") from None
    names = [line.split("\t")[2] for line in head.split("\nVariables:\n", 1)[-1].splitlines()
             if line.count("\t") >= 3]
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variables listed, the header says {count}")
    tokens = values.split()
    if len(tokens) != points * (count + 1):
        raise NoiseError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as err:
        raise NoiseError(f"{path}: {err}") from None
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseError(f"{path}: values are not finite or points are out of order")
    return names, table[:, 1:]


@dataclass(frozen=True)
class Spectra:
    frequency: np.ndarray
    inoise: np.ndarray  # V/sqrt(Hz) at the source
    onoise: np.ndarray  # V/sqrt(Hz) at the output
    sources: list  # ((element, leaf, kind), V/sqrt(Hz) at the output)


def device_place(device: str):
    """(element, leaf) of an ngspice device name: q.x1.xq1.qnpn13g2 is (xq1, qnpn13g2)."""
    path = device.split(".", 1)[1] if "." in device else device
    if path.startswith("x1."):
        path = path[3:]
    element, _, leaf = path.rpartition(".")
    return (element, leaf) if element else (leaf, "")


def spectra(names, table) -> Spectra:
    """The per-device spectra of a noise1 plot; a device whose sources do not add up fails."""
    def single(name):
        columns = [i for i, n in enumerate(names) if n == name]
        if len(columns) != 1:
            raise NoiseError(f"{len(columns)} vectors named {name}, expected 1")
        return table[:, columns[0]]

    frequency, inoise, onoise = (single(n) for n in ("frequency", "inoise_spectrum", "onoise_spectrum"))
    noise = [(n[len("onoise_"):], table[:, i]) for i, n in enumerate(names)
             if n.startswith("onoise_") and n != "onoise_spectrum"]
    labels = {n for n, _ in noise}
    devices = {n for n in labels if not any(n.startswith(m + "_") for m in labels if m != n)}
    if not devices or np.any(inoise <= 0) or np.any(onoise <= 0):
        raise NoiseError("the noise plot holds no device noise")

    sources, total = [], np.zeros_like(onoise)
    for device in sorted(devices):
        own = [v for n, v in noise if n == device]
        if len(own) != 1:
            raise NoiseError(f"{len(own)} total vectors for device {device}, expected 1")
        total += own[0] ** 2
        parts = [(n[len(device) + 1:], v) for n, v in noise if n.startswith(device + "_")]
        element, leaf = device_place(device)
        if not parts:
            sources.append(((element, leaf, ""), own[0]))
            continue
        # ngspice 45 prints the rs and iccp noise of a VBIC device but leaves both out of its total
        # and of onoise_spectrum, so they are left out here too.
        if leaf.startswith("q"):
            parts = [(kind, v) for kind, v in parts if kind not in VBIC_LEFT_OUT]
        power = sum(v ** 2 for _, v in parts)
        if np.any(abs(power - own[0] ** 2) > CLOSURE * own[0] ** 2 + 1e-40):
            raise NoiseError(f"the sources of {device} do not add up to its total")
        sources += [((element, leaf, kind), v) for kind, v in parts]
    if np.any(abs(total - onoise ** 2) > CLOSURE * onoise ** 2):
        raise NoiseError("the device noise does not add up to onoise_spectrum")
    return Spectra(frequency, inoise, onoise, sources)


@dataclass(frozen=True)
class Budget:
    ghz: float
    factor_minus_one: float  # from inoise_spectrum
    gain_db: float  # v(out) / v(source)
    terms: dict  # (element, leaf, kind): term of F - 1

    @property
    def nf_db(self):
        return 10 * np.log10(1 + self.factor_minus_one)

    @property
    def sum_of_terms(self):
        return sum(self.terms.values())


def point(frequency, ghz) -> int:
    index = np.flatnonzero(np.isclose(frequency, ghz * 1e9, rtol=0, atol=1.0))
    if index.size != 1:
        raise NoiseError(f"{ghz} GHz is not a single point of the sweep")
    return int(index[0])


def budget(data: Spectra, ghz) -> Budget:
    """Each source's term of F - 1 at GHZ: its output density over the gain and 4 k T0 Rs."""
    k = point(data.frequency, ghz)
    reference = 4 * BOLTZMANN * T0 * SOURCE_OHM
    gain_squared = (data.onoise[k] / data.inoise[k]) ** 2
    terms = {}
    for key, values in data.sources:
        terms[key] = terms.get(key, 0.0) + values[k] ** 2 / gain_squared / reference
    result = Budget(ghz, data.inoise[k] ** 2 / reference, 10 * np.log10(gain_squared), terms)
    if abs(result.sum_of_terms - result.factor_minus_one) > CLOSURE * result.factor_minus_one:
        raise NoiseError(f"the terms add up to {result.sum_of_terms:.4f}, F - 1 is "
                         f"{result.factor_minus_one:.4f} at {ghz} GHz")
    return result


def worst(data: Spectra):
    """(GHz, NF in dB) of the sweep's highest noise figure."""
    nf = 10 * np.log10(1 + data.inoise ** 2 / (4 * BOLTZMANN * T0 * SOURCE_OHM))
    k = int(np.argmax(nf))
    return data.frequency[k] / 1e9, float(nf[k])


# RUNS

@dataclass(frozen=True)
class Run:
    corner: str
    data: Spectra
    bench_nf_max_db: float
    op: dict
    folder: Path


def simulate(cell: str, corner: str, folder, probes=None, bench=None) -> Run:
    """One ngspice run of the noise bench on CELL, with op values for PROBES {(path, name): expr}."""
    bench = read_text(BENCH, "noise bench netlist") if bench is None else bench
    probes = probes or {}
    names = {key: f"op{i}" for i, key in enumerate(probes)}
    deck = noise_deck(bench, cell, corner, [(names[key], probes[key]) for key in probes])
    folder = Path(folder)
    out = spice.run(deck, folder, "noise")
    printed = spice.measures(out)
    missing = [name for name in [*names.values(), "nf_max_db"] if name not in printed]
    if missing:
        raise NoiseError(f"{folder}: {', '.join(missing[:5])} not printed")
    op = {key: printed[name] for key, name in names.items()}
    data = spectra(*read_raw(folder / RAW_NAME))
    if abs(worst(data)[1] - printed["nf_max_db"]) > 1e-3:
        raise NoiseError(f"{folder}: the spectra give {worst(data)[1]:.4f} dB at worst, the bench "
                         f"printed {printed['nf_max_db']:.4f} dB")
    return Run(corner, data, printed["nf_max_db"], op, folder)


def hand_terms(result) -> dict:
    terms = {}
    for source, value, _ in result.terms:
        if source.counted:
            key = (source.element, source.leaf, source.kind)
            terms[key] = terms.get(key, 0.0) + value
    return terms


def hand_network(instances, run: Run, folder):
    """The hand model's network, with resistances measured on each rppd alone."""
    op = dict(run.op)
    chosen = spice.corner(run.corner)
    header = "\n".join([spice.model_lines(run.corner), f".temp {chosen.temp:g}"])
    deck, names = noise_model.resistance_deck(instances, op, header)
    found = spice.measures(spice.run(deck, Path(folder) / "resistors", "resistors"))
    for path, name in names.items():
        if not found.get(name, 0) > 0:
            raise NoiseError(f"{folder}: no resistance printed for {path}")
        op[path, "r"] = found[name]
    return noise_model.build(instances, op, chosen.temp), op


def study(corner: str, folder, cell=None):
    """The simulated budget and the hand model's at each of GHZ for CORNER."""
    cell = design_netlist() if cell is None else cell
    instances = noise_model.flatten(cell)
    folder = Path(folder) / corner
    run = simulate(cell, corner, folder, noise_model.probes(instances))
    network, _ = hand_network(instances, run, folder)
    rows = []
    for ghz in GHZ:
        simulated = budget(run.data, ghz)
        hand = noise_model.solve(network, ghz * 1e9, SOURCE_OHM, SOURCE_OHM, T0)
        rows.append((simulated, hand))
    return run, rows


# REPORT

def shown(path: Path) -> str:
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def db(factor_minus_one):
    return 10 * np.log10(1 + factor_minus_one)


def term_table(rows) -> list:
    """Rows of grouped terms, simulated and hand, at each frequency."""
    simulated = [grouped(s.terms) for s, _ in rows]
    hand = [grouped(hand_terms(h)) for _, h in rows]
    labels = list(simulated[-1])
    for table in simulated + hand:
        labels += [label for label in table if label not in labels]
    head = f"{'term of F - 1':48}" + "".join(f"{f'{s.ghz:g} GHz sim':>12}{'hand':>8}" for s, _ in rows)
    lines = [head, "-" * len(head)]
    for label in labels:
        values = "".join(f"{s.get(label, 0):12.4f}{h.get(label, 0):8.4f}" for s, h in zip(simulated, hand))
        lines.append(f"{label:48}{values}")
    lines.append("-" * len(head))
    lines.append(f"{'sum of terms':48}" + "".join(f"{s.sum_of_terms:12.4f}{h.factor_minus_one:8.4f}"
                                                  for s, h in rows))
    lines.append(f"{'F - 1 from inoise_spectrum':48}" + "".join(f"{s.factor_minus_one:12.4f}{'':8}"
                                                                for s, _ in rows))
    lines.append(f"{'NF (dB)':48}" + "".join(f"{s.nf_db:12.2f}{db(h.factor_minus_one):8.2f}"
                                             for s, h in rows))
    lines.append(f"{'gain v(out)/v(source) (dB)':48}" + "".join(
        f"{s.gain_db:12.2f}{20 * np.log10(abs(h.gain)):8.2f}" for s, h in rows))
    return lines


def source_key(element, leaf, kind):
    """An HBT's noise by kind, any other element's noise as one."""
    return (element, kind) if leaf.startswith("q") else (element, "")


def source_table(simulated, hand, count=12) -> list:
    """The largest sources at one frequency, with the hand model's density and transfer."""
    found, transfers = {}, {}
    for source, value, transfer in hand.terms:
        if not source.counted:
            continue
        key = source_key(source.element, source.leaf, source.kind)
        found[key] = found.get(key, 0.0) + value
        if transfer is not None:
            transfers[key] = (source.density, transfer)
    table = {}
    for (element, leaf, kind), value in simulated.terms.items():
        key = source_key(element, leaf, kind)
        table[key] = table.get(key, 0.0) + value
    lines = [f"{'element':12}{'source':14}{'sim':>9}{'hand':>9}{'density A2/Hz':>15}{'|Z to out| ohm':>16}"]
    for key, value in largest(table, count):
        density, transfer = transfers.get(key, (None, None))
        lines.append(f"{key[0]:12}{key[1] or 'all':14}{value:9.4f}{found.get(key, 0.0):9.4f}"
                     f"{'' if density is None else f'{density:.3e}':>15}"
                     f"{'' if transfer is None else f'{transfer:.2f}':>16}")
    return lines


def lever_table(simulated, count=5) -> list:
    """The largest rows at one point, with the NF left if the row were noiseless."""
    lines = [f"{'term':48}{'F - 1':>8}{'share':>8}{'NF without it dB':>18}"]
    for label, value in largest(grouped(simulated.terms), count):
        lines.append(f"{label:48}{value:8.4f}{value / simulated.factor_minus_one:8.0%}"
                     f"{db(simulated.factor_minus_one - value):18.2f}")
    return lines


def report(studies, report_path) -> str:
    lines = [
        "LNA noise budget at 290 K",
        "",
        f"Command: {COMMAND} (design {DESIGN.relative_to(ROOT)}, netlist {NETLIST.relative_to(ROOT)}).",
        f"Bench: {BENCH.relative_to(ROOT)} with one summary per point (noise ... 1), one noise run",
        "per corner. A term is a source's output noise density squared, divided by the squared gain",
        "from the source and by 4 k T0 Rs, so the terms add up to F - 1. 'hand' is the small-signal",
        "nodal model of study/lna/noise_model.py, built from the netlist's elements and the op of the",
        "same run, with each rppd's resistance measured alone at its op voltages (deck",
        "resistors/resistors.sp in the corner's folder).",
    ]
    summary = []
    for run, rows in studies:
        temp = spice.corner(run.corner).temp
        ghz, nf = worst(run.data)
        lines += ["", f"{run.corner} ({temp:g} C), deck {shown(run.folder / 'noise.sp')}", ""]
        lines += term_table(rows)
        lines += ["", f"Worst NF over the bench's sweep: {nf:.2f} dB at {ghz:g} GHz (bench nf_max_db "
                      f"{run.bench_nf_max_db:.2f} dB)."]
        for simulated, hand in rows:
            summary.append((run.corner, simulated.ghz, simulated.nf_db, db(hand.factor_minus_one),
                            db(hand.rbp_moved)))
        simulated, hand = rows[-1]
        lines += ["", f"Largest rows at {run.corner}, {simulated.ghz:g} GHz:", ""]
        lines += lever_table(simulated)
        lines += ["", f"Largest sources at {run.corner}, {simulated.ghz:g} GHz, with the hand model's "
                      "noise current and its transfer to OUT:", ""]
        lines += source_table(simulated, hand)
    lines += ["", "Hand model against the simulation. The last column is the hand model with the thermal",
              "noise of each HBT's rbp between its parasitic base and collector, where the VBIC model has",
              "the resistor, in place of across re.", "",
              f"{'corner':10}{'GHz':>5}{'NF sim dB':>11}{'NF hand dB':>12}{'hand - sim':>12}"
              f"{'hand, rbp in place':>20}"]
    lines += [f"{corner:10}{ghz:5g}{sim:11.2f}{hand:12.2f}{hand - sim:12.2f}{moved:20.2f}"
              for corner, ghz, sim, hand, moved in summary]
    lines += ["", "Simplifications of the hand model:", ""]
    lines += [f"- {text}" for text in noise_model.SIMPLIFICATIONS]
    lines += ["", f"Written to {shown(report_path)}."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="NF budget of the LNA by element, with a hand model")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    cell = design_netlist()
    studies = [study(corner, args.out, cell) for corner in args.corners]
    path = args.out / REPORT_NAME
    text = report(studies, path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
