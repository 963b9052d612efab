import importlib.util
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf

from madfeed import spice
from madfeed.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCH_FOLDER = ROOT / "xschem" / "lna"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
LNA_NETLIST = ROOT / "build" / "lna" / "lna.spice"
INDUCTOR_LIBRARY = ROOT / "models" / "inductor.lib"

FIGURES = {
    "tb_op": ("idd_ma", "i_mirror_ua"),
    "tb_sp": ("s11_low_max_db", "s11_high_max_db", "s21_min_db", "s22_max_db"),
    "tb_noise": ("nf_max_db",),
}
CHECK_GHZ = (2, 6, 10)
Z0 = 50.0
T0 = 290.0  # K
BOLTZMANN = 1.380649e-23


def load_generator():
    spec = importlib.util.spec_from_file_location("make_benches", BENCH_FOLDER / "make_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load_generator()
INNER_FIGURES = tuple(name for name, _ in GENERATOR.INNER)


# NETLISTS AND DECKS

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """Each committed testbench netlisted by xschem, by name."""
    exe = shutil.which("xschem")
    assert exe, "xschem not found on PATH"
    folder = tmp_path_factory.mktemp("netlists")
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True)
    env = dict(os.environ, PDK="ihp-sg13g2", HOME=str(home))
    found = {}
    for name in (*FIGURES, "tb_op_inner"):
        result = subprocess.run([exe, "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem/xschemrc"),
                                 "-o", str(folder), "--tcl", "set undo_type memory",
                                 str(BENCH_FOLDER / f"{name}.sch")],
                                cwd=folder, env=env, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        path = folder / f"{name}.spice"
        assert path.is_file(), f"xschem wrote no {path}:\n{result.stdout}{result.stderr}"
        found[name] = path.read_text()
    return found


def bench_deck(netlist: str, cell: str, corner="tt", temp=None, probes=()):
    """The bench with its lna replaced by CELL, the corner's models, and PROBES before .endc."""
    title, _, body = netlist.partition("\n")
    body, count = re.subn(r"^\.subckt\s+lna\b.*?^\.ends\b[^\n]*\n?", "", body, flags=re.M | re.S | re.I)
    if count != 1:
        raise SpiceError(f"the netlist holds {count} lna subcircuits, expected 1")
    # the block's own sub-blocks come with CELL
    body = re.sub(r"^\.subckt\s+buffer_\w+\b.*?^\.ends\b[^\n]*\n?", "", body, flags=re.M | re.S | re.I)
    if body.count(".endc") != 1:
        raise SpiceError("the netlist holds no single .endc")
    body = body.replace(".endc", "\n".join([*probes, ".endc"]))
    head = [title, spice.model_lines(corner)]
    if temp is not None:
        head.append(f".temp {temp}")
    return "\n".join([*head, cell, body])


def figures(out: str, names) -> dict:
    """The named figures of a run; a name that is missing or not a number fails."""
    try:
        found = spice.measures(out)
    except ValueError as err:
        raise SpiceError(f"a figure line cannot be read: {err}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"figures {', '.join(missing)} not printed as numbers")
    return {name: found[name] for name in names}


def run_bench(netlists, name, cell, folder, **options):
    out = spice.run(bench_deck(netlists[name], cell, **options), folder, name)
    return figures(out, FIGURES[name]), out


def columns(path: Path, width: int) -> np.ndarray:
    """A wrdata file as rows of WIDTH numbers."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != width:
        raise SpiceError(f"{path} has {table.shape[1]} columns, expected {width}")
    return table


def at_frequencies(frequency, values, ghz=CHECK_GHZ):
    picked = []
    for point in ghz:
        index = np.flatnonzero(np.isclose(frequency, point * 1e9, rtol=0, atol=1.0))
        if index.size != 1:
            raise SpiceError(f"{point} GHz is not a single point of the sweep")
        picked.append(values[index[0]])
    return np.array(picked)


# STAND-INS FOR THE LNA

def ladder(*stages):
    """Series and shunt R or C from IN to OUT, as an lna subcircuit and its ABCD matrix at a frequency."""
    lines, node, count = [], 0, 0
    for kind, element, value in stages:
        count += 1
        if kind == "series":
            lines.append(f"{element}{count} n{node} n{node + 1} {value:g}")
            node += 1
        else:
            lines.append(f"{element}{count} n{node} vss {value:g}")
    names = {f"n{node}": "out", "n0": "in"}
    body = [re.sub(r"\bn\d+\b", lambda m: names.get(m.group(0), m.group(0)), line) for line in lines]
    cell = "\n".join([".subckt lna in out vdd vss", *body, ".ends"])

    def abcd(f):
        matrix = np.eye(2, dtype=complex)
        for kind, element, value in stages:
            z = value if element == "R" else 1 / (2j * math.pi * f * value)
            step = [[1, z], [0, 1]] if kind == "series" else [[1, 0], [1 / z, 1]]
            matrix = matrix @ np.array(step, dtype=complex)
        return matrix

    return cell, abcd


def s_from_abcd(matrix, z0=Z0):
    """S11, S21, S12, S22 of a two-port between Z0 ports."""
    a, b, c, d = matrix.ravel()
    delta = a + b / z0 + c * z0 + d
    return np.array([(a + b / z0 - c * z0 - d) / delta, 2 / delta,
                     2 * (a * d - b * c) / delta, (-a + b / z0 - c * z0 + d) / delta])


def noise_figure_db(matrix, kelvin, zs=Z0):
    """A passive network at KELVIN fed from ZS at 290 K: F = 1 + (1 / Ga - 1) T / T0."""
    a, b, c, d = matrix.ravel()
    z_out = (b + d * zs) / (a + c * zs)
    available_gain = zs * abs(1 / (a + c * zs)) ** 2 / z_out.real
    return 10 * math.log10(1 + (1 / available_gain - 1) * kelvin / T0)


COMMON_EMITTER = """.subckt lna in out vdd vss
C1 in b 2p
RF c b 2k
RC vdd c 300
XQ1 c b vss vss npn13G2 Nx=1
C2 c out 2p
.ends"""

PAD = ladder(("series", "R", 8.55), ("shunt", "R", 141.9), ("series", "R", 8.55))  # 3 dB tee
FALLING_S11 = ladder(("series", "C", 0.6e-12), ("shunt", "R", 200), ("series", "R", 20))
RISING_S11 = ladder(("shunt", "C", 0.4e-12), ("series", "R", 15), ("shunt", "C", 0.2e-12))
RISING_NF = ladder(("shunt", "C", 0.4e-12), ("series", "R", 30))
FALLING_NF = ladder(("series", "C", 0.3e-12), ("shunt", "R", 100))

MIRROR_UA = 100.0
LOAD_OHM = 240.0


def mirror_stand_in():
    """A load resistor and diode-connected npn13G2s fed with 100 uA in all, at the bench's mirror device paths."""
    paths = [device.split(".") for device in GENERATOR.MIRROR_DEVICES]
    for prefix, top, *instances, device in paths:
        assert (prefix, top, device) == ("q", "x1", "qnpn13g2") and instances, paths
    wrappers = {tuple(path[2:-2]) for path in paths}
    assert len(wrappers) == 1, "the mirror devices sit in one sub-block"
    (wrapper,) = wrappers
    # the sense source sits in the collector lead only, so it reads IC without the base current
    inner = "\n".join(f"{path[-2]} c b vss vss npn13G2 Nx=1" for path in paths)
    cells = []
    for depth, instance in enumerate(reversed(wrapper)):
        cells.append("\n".join([f".subckt wrap{depth} c b vss", inner, ".ends"]))
        inner = f"{instance} c b vss wrap{depth}"
    cells.append("\n".join([".subckt lna in out vdd vss", f"RLOAD vdd vss {LOAD_OHM:g}",
                            f"IMIRROR vdd b {MIRROR_UA:g}u", "VSENSE b c 0", inner, ".ends"]))
    return "\n".join(cells)


# GENERATED FILES

def test_testbenches_match_their_generator(tmp_path):
    GENERATOR.main(tmp_path)
    for name in (*FIGURES, "tb_op_inner"):
        assert (tmp_path / f"{name}.sch").read_text() == (BENCH_FOLDER / f"{name}.sch").read_text(), name


def test_figure_names_are_those_of_the_locked_limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    wanted = {}
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        if f"tb_{bench}" in FIGURES:
            wanted.setdefault(f"tb_{bench}", set()).add(name)
    assert wanted == {bench: set(names) for bench, names in FIGURES.items()}


def test_netlists_feed_the_lna_from_vdd_and_carry_no_models(netlists):
    for name, netlist in netlists.items():
        assert re.search(r"^X1 in out vdd 0 lna$", netlist, re.M), name
        assert re.search(r"^VDD vdd 0 \{vdd\}$", netlist, re.M), name
        assert re.search(r"^\.param vdd=1\.2$", netlist, re.M), name
        assert not re.search(r"^\s*\.(lib|include|temp)\b", netlist, re.M | re.I), name


# FIGURE PARSING AND BROKEN RUNS

def test_figures_need_every_name():
    assert figures("idd_ma = 5.1\ni_mirror_ua = 9.9e1 at= 1\n", FIGURES["tb_op"]) == \
        {"idd_ma": 5.1, "i_mirror_ua": 99.0}
    with pytest.raises(SpiceError, match="i_mirror_ua"):
        figures("idd_ma = 5.1\n", FIGURES["tb_op"])


@pytest.mark.parametrize("out", ["idd_ma = nan\ni_mirror_ua = 1\n", "idd_ma = 1.2.3\ni_mirror_ua = 1\n",
                                 "idd_ma = failed\ni_mirror_ua = 1\n", ""])
def test_garbled_figures_fail(out):
    with pytest.raises(SpiceError):
        figures(out, FIGURES["tb_op"])


@pytest.mark.parametrize("garble", [
    lambda deck: deck.replace("{vdd}", "{vdx}"),  # unknown parameter
    lambda deck: deck.replace("VDD vdd 0", "VDD vdd 0 0 0"),  # garbled device line
    lambda deck: deck.replace("\nop\n", "\nopp\n"),  # unknown command
    lambda deck: deck.replace("i(vdd)", "i(vddx)"),  # unknown vector
])
def test_garbled_op_deck_fails(netlists, tmp_path, garble):
    deck = garble(bench_deck(netlists["tb_op"], mirror_stand_in()))
    with pytest.raises(SpiceError):
        spice.run(deck, tmp_path, "tb_op")


def test_truncated_sp_deck_fails(netlists, tmp_path):
    deck = bench_deck(netlists["tb_sp"], FALLING_S11[0])
    deck = deck[:deck.index("meas sp s21_min_db")]
    with pytest.raises(SpiceError):
        figures(spice.run(deck, tmp_path, "tb_sp"), FIGURES["tb_sp"])


def test_missing_mirror_device_fails(netlists, tmp_path):
    cell = mirror_stand_in().replace(GENERATOR.MIRROR_DEVICES[0].split(".")[-2], "xqother")
    with pytest.raises(SpiceError, match="no such device"):
        run_bench(netlists, "tb_op", cell, tmp_path)


@pytest.mark.parametrize("name", list(FIGURES))
def test_missing_lna_cell_fails(netlists, tmp_path, name):
    with pytest.raises(SpiceError):
        run_bench(netlists, name, "", tmp_path)


# OPERATING POINT

def test_op_figures_by_hand_and_by_a_sense_source(netlists, tmp_path):
    found, out = run_bench(netlists, "tb_op", mirror_stand_in(), tmp_path,
                           probes=["let sense_ua = i(v.x1.vsense) * 1e6", "print sense_ua"])
    # 1.2 V across 240 ohm, and the 100 uA of the mirror stand-in
    assert found["idd_ma"] == pytest.approx(1.2 / LOAD_OHM * 1e3 + MIRROR_UA / 1e3, abs=1e-6)
    # the base current of the diode-connected HBT is well under 1 % of its collector current
    assert MIRROR_UA * 0.99 < found["i_mirror_ua"] < MIRROR_UA
    assert found["i_mirror_ua"] == pytest.approx(figures(out, ["sense_ua"])["sense_ua"], rel=1e-6)


# S-PARAMETERS

def ac_deck(cell, driven):
    """The stand-in between a 1 V source behind 50 ohm at DRIVEN and a 50 ohm load at the other port."""
    other = {"in": "out", "out": "in"}[driven]
    return "\n".join([
        f"S-parameters of the stand-in by ac, {driven} driven", spice.model_lines("tt"), cell,
        "X1 in out vdd 0 lna", "VDD vdd 0 1.2", "VS source 0 dc 0 ac 1", f"RS source {driven} {Z0:g}",
        f"RL {other} 0 {Z0:g}", ".control", "ac lin 3 2e9 10e9", "wrdata ac.txt v(in) v(out)", ".endc",
        ".end", ""])


def s_by_ac(cell, folder):
    """S11, S21, S12, S22 at 2, 6 and 10 GHz from two ac runs, b = 2 V - a with a 1 V source."""
    waves = {}
    for driven in ("in", "out"):
        run_folder = folder / f"ac_{driven}"
        spice.run(ac_deck(cell, driven), run_folder, "ac")
        table = columns(run_folder / "ac.txt", 6)
        frequency = table[:, 0]
        waves[driven] = (at_frequencies(frequency, table[:, 1] + 1j * table[:, 2]),
                         at_frequencies(frequency, table[:, 4] + 1j * table[:, 5]))
    v_in, v_out = waves["in"]
    w_in, w_out = waves["out"]
    return np.array([2 * v_in - 1, 2 * v_out, 2 * w_in, 2 * w_out - 1])


def test_sp_touchstone_matches_ac(netlists, tmp_path):
    run_folder = tmp_path / "sp"
    run_bench(netlists, "tb_sp", COMMON_EMITTER, run_folder)
    network = skrf.Network(str(run_folder / "lna.s2p"))
    assert network.z0 == pytest.approx(np.full_like(network.z0, Z0))
    sp = np.array([at_frequencies(network.f, network.s[:, row, column])
                   for row, column in ((0, 0), (1, 0), (0, 1), (1, 1))])
    ac = s_by_ac(COMMON_EMITTER, tmp_path)

    # the stand-in must tell the ports apart, or a swap would pass
    assert np.all(abs(ac[0] - ac[3]) > 0.1) and np.all(abs(ac[1] - ac[2]) > 0.1)
    assert np.all(abs(ac[1]) > 0.5)
    assert np.max(abs(sp - ac)) < 1e-3, (sp, ac)


SWEEP = np.linspace(1e9, 12e9, 111)


def hand_sp_figures(abcd):
    s_db = 20 * np.log10(abs(np.array([s_from_abcd(abcd(f)) for f in SWEEP])))

    def window(low, high):
        return (SWEEP > low * 1e9 - 1) & (SWEEP < high * 1e9 + 1)

    return {
        "s11_low_max_db": s_db[window(2, 6), 0].max(),
        "s11_high_max_db": s_db[window(6, 10), 0].max(),
        "s21_min_db": s_db[window(2, 10), 1].min(),
        "s22_max_db": s_db[window(2, 10), 3].max(),
    }, s_db


@pytest.mark.parametrize("stand_in, worst_ghz", [
    (FALLING_S11, {"s11_low_max_db": 2, "s11_high_max_db": 6, "s21_min_db": 2, "s22_max_db": 2}),
    (RISING_S11, {"s11_low_max_db": 6, "s11_high_max_db": 10, "s21_min_db": 10, "s22_max_db": 10}),
], ids=["falling", "rising"])
def test_sp_figures_pick_the_worst_point_of_each_band(netlists, tmp_path, stand_in, worst_ghz):
    cell, abcd = stand_in
    expected, s_db = hand_sp_figures(abcd)
    column = {"s11_low_max_db": 0, "s11_high_max_db": 0, "s21_min_db": 1, "s22_max_db": 3}
    for name, ghz in worst_ghz.items():
        # the hand curve has its worst point at the intended band edge
        assert expected[name] == pytest.approx(s_db[np.isclose(SWEEP, ghz * 1e9), column[name]][0]), name
    found, _ = run_bench(netlists, "tb_sp", cell, tmp_path)
    for name in FIGURES["tb_sp"]:
        assert found[name] == pytest.approx(expected[name], abs=0.01), name


# NOISE

def test_nf_matches_sp_noise_at_290_kelvin(netlists, tmp_path):
    bench_folder = tmp_path / "noise"
    found, _ = run_bench(netlists, "tb_noise", COMMON_EMITTER, bench_folder, temp=16.85,
                         probes=["wrdata nf.txt nf_db"])
    table = columns(bench_folder / "nf.txt", 2)
    bench_nf = at_frequencies(table[:, 0], table[:, 1])
    assert found["nf_max_db"] == pytest.approx(table[:, 1].max(), abs=1e-6)

    reference = "\n".join([
        "NF of the stand-in by sp with noise", spice.model_lines("tt"), ".temp 16.85", COMMON_EMITTER,
        "X1 in out vdd 0 lna", "VDD vdd 0 1.2", f"VP1 in 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
        f"VP2 out 0 dc 0 ac 1 portnum 2 z0 {Z0:g}", ".control", "sp lin 3 2e9 10e9 1",
        "wrdata nf.txt nf", ".endc", ".end", ""])
    reference_folder = tmp_path / "sp"
    spice.run(reference, reference_folder, "sp")
    table = columns(reference_folder / "nf.txt", 3)
    sp_nf = at_frequencies(table[:, 0], table[:, 1])

    assert np.all(bench_nf > 3)
    assert bench_nf == pytest.approx(sp_nf, abs=0.02)


@pytest.mark.parametrize("corner, celsius", [("slow_hot", 85), ("fast_cold", -40)])
def test_pad_nf_refers_the_source_to_290_kelvin(netlists, tmp_path, corner, celsius):
    cell, abcd = PAD
    loss = 1 / abs(s_from_abcd(abcd(6e9))[1]) ** 2
    assert 10 * math.log10(loss) == pytest.approx(3.0, abs=0.01)
    assert abs(s_from_abcd(abcd(6e9))[0]) < 0.01  # matched, so the available loss is L
    expected = 10 * math.log10(1 + (loss - 1) * (celsius + 273.15) / T0)
    found, _ = run_bench(netlists, "tb_noise", cell, tmp_path, corner=corner, temp=celsius)
    assert found["nf_max_db"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("stand_in, worst_ghz", [(RISING_NF, 10), (FALLING_NF, 2)], ids=["rising", "falling"])
def test_nf_picks_the_worst_point(netlists, tmp_path, stand_in, worst_ghz):
    cell, abcd = stand_in
    kelvin = 27 + 273.15
    curve = np.array([noise_figure_db(abcd(f), kelvin) for f in np.linspace(2e9, 10e9, 81)])
    assert curve.max() == pytest.approx(noise_figure_db(abcd(worst_ghz * 1e9), kelvin))
    found, _ = run_bench(netlists, "tb_noise", cell, tmp_path, temp=27)
    assert found["nf_max_db"] == pytest.approx(curve.max(), abs=0.01)


# THE LNA ITSELF

def lna_cell() -> str:
    """The lna and its buffer as make netlists them, with the inductor model."""
    assert LNA_NETLIST.is_file(), f"{LNA_NETLIST.relative_to(ROOT)} is not built; run make"
    text = LNA_NETLIST.read_text()
    assert re.search(r"^\.subckt\s+lna\b", text, re.M | re.I), f"{LNA_NETLIST} holds no lna subcircuit"
    return f".include {INDUCTOR_LIBRARY}\n{text}"


def test_q1_current_against_its_bias_relation(netlists, tmp_path):
    """Q1 is diode-connected through Lf, so IC1 = (VDD - VBE1) / (R1 + RE1)
    less its base current. The hand value from the op's VBE1 and the two rppd resistances is within
    3% of the simulated IC1, and R1 of twice the value moves it by more than 40%."""
    probes = ["let vbe1_v = v(x1.b1) - v(x1.e1)", "let r1_ohm = @n.x1.xr1.nr1[r_dc]",
              "let re1_ohm = @n.x1.xre1.nr1[r_dc]", "print vbe1_v r1_ohm re1_ohm"]
    out = spice.run(bench_deck(netlists["tb_op_inner"], lna_cell(), probes=probes), tmp_path, "tb_op_inner")
    found = figures(out, INNER_FIGURES + ("vbe1_v", "r1_ohm", "re1_ohm"))

    def hand(r1_ohm):
        return (1.2 - found["vbe1_v"]) / (r1_ohm + found["re1_ohm"]) * 1e3

    print(f"IC1 {found['ic1_ma']:.3f} mA simulated, {hand(found['r1_ohm']):.3f} mA by hand; "
          f"R1 {found['r1_ohm']:.1f} ohm, RE1 {found['re1_ohm']:.2f} ohm")
    assert hand(found["r1_ohm"]) == pytest.approx(found["ic1_ma"], rel=0.03)
    assert abs(hand(2 * found["r1_ohm"]) / found["ic1_ma"] - 1) > 0.40


def test_q2_current_against_its_bias_relation(netlists, tmp_path):
    """With RE2 carrying DC, IC2 RE2 = IREF REB2 + VT ln(n IREF / IC2) - IB2 RB2,
    n being Q2's emitters over its diode's. IC2 solved from it by hand, with the op's resistances and
    currents, is within 10% of the simulated IC2; taking n off by 2 moves the hand value by about a
    quarter."""
    emitters = GENERATOR.total_current(GENERATOR.hbt_devices("q2")).replace("[ic]", "[ie]")
    probes = [f"let re2_ohm = -v(x1.e2) / {emitters}", "let reb2_ohm = -v(x1.eb2) / @q.x1.xqb2.qnpn13g2[ie]",
              "let rb2_drop_v = v(x1.vb2) - v(x1.b2)", "print re2_ohm reb2_ohm rb2_drop_v"]
    out = spice.run(bench_deck(netlists["tb_op_inner"], lna_cell(), probes=probes), tmp_path, "tb_op_inner")
    found = figures(out, INNER_FIGURES + ("re2_ohm", "reb2_ohm", "rb2_drop_v"))
    sizing = tomllib.loads((ROOT / "designs" / "lna.toml").read_text())
    ratio = sizing["q2"]["nx"] * sizing["q2"].get("devices", 1) / sizing["qb2"]["nx"]
    vt = 1.380649e-23 * (spice.corner("tt").temp + 273.15) / 1.602176634e-19
    iref, ic2 = found["ib2_ma"] * 1e-3, found["ic2_ma"] * 1e-3

    def hand(n):
        low, high = 1e-5, 20e-3  # the left side rises with IC2 and the right side falls
        for _ in range(60):
            middle = (low + high) / 2
            left = middle * found["re2_ohm"]
            right = iref * found["reb2_ohm"] + vt * math.log(n * iref / middle) - found["rb2_drop_v"]
            low, high = (middle, high) if left < right else (low, middle)
        return low

    print(f"IC2 {ic2 * 1e3:.3f} mA simulated, {hand(ratio) * 1e3:.3f} mA by hand; RE2 {found['re2_ohm']:.2f} ohm, "
          f"REB2 {found['reb2_ohm']:.2f} ohm")
    assert hand(ratio) == pytest.approx(ic2, rel=0.10)
    assert abs(hand(2 * ratio) / ic2 - 1) > 0.15


@pytest.mark.parametrize("name", list(FIGURES))
def test_lna_netlist_prints_every_figure(netlists, tmp_path, name):
    found, _ = run_bench(netlists, name, lna_cell(), tmp_path)
    assert all(math.isfinite(value) for value in found.values()), found


def test_lna_sp_touchstone_matches_ac(netlists, tmp_path):
    cell = lna_cell()
    run_folder = tmp_path / "sp"
    run_bench(netlists, "tb_sp", cell, run_folder)
    network = skrf.Network(str(run_folder / "lna.s2p"))
    sp = np.array([at_frequencies(network.f, network.s[:, row, column])
                   for row, column in ((0, 0), (1, 0), (0, 1), (1, 1))])
    ac = s_by_ac(cell, tmp_path)
    # the LNA's gain and its reverse isolation tell the ports apart
    assert np.all(abs(ac[1]) > 3 * abs(ac[2]))
    assert np.max(abs(sp - ac)) < 1e-3, (sp, ac)


def test_lna_nf_matches_sp_noise_at_290_kelvin(netlists, tmp_path):
    cell = lna_cell()
    bench_folder = tmp_path / "noise"
    run_bench(netlists, "tb_noise", cell, bench_folder, temp=16.85, probes=["wrdata nf.txt nf_db"])
    table = columns(bench_folder / "nf.txt", 2)
    bench_nf = at_frequencies(table[:, 0], table[:, 1])
    reference = "\n".join([
        "NF of the LNA by sp with noise", spice.model_lines("tt"), ".temp 16.85", cell,
        "X1 in out vdd 0 lna", "VDD vdd 0 1.2", f"VP1 in 0 dc 0 ac 1 portnum 1 z0 {Z0:g}",
        f"VP2 out 0 dc 0 ac 1 portnum 2 z0 {Z0:g}", ".control", "sp lin 3 2e9 10e9 1",
        "wrdata nf.txt nf", ".endc", ".end", ""])
    reference_folder = tmp_path / "sp"
    spice.run(reference, reference_folder, "sp")
    table = columns(reference_folder / "nf.txt", 3)
    sp_nf = at_frequencies(table[:, 0], table[:, 1])
    assert np.all(bench_nf > 2)
    assert bench_nf == pytest.approx(sp_nf, abs=0.02)


def test_gain_budget_s21_is_the_sp_bench_s21(netlists, tmp_path):
    """The stage table's S21, from an AC run, against the sp bench's S21 at the same points."""
    from study.lna import gain_budget

    probes = [f"meas sp s21_at_{k} find s21_db at={f:g}" for k, f in enumerate(gain_budget.FREQUENCIES)]
    found, out = run_bench(netlists, "tb_sp", lna_cell(), tmp_path / "sp", probes=probes)
    bench = figures(out, [f"s21_at_{k}" for k in range(len(gain_budget.FREQUENCIES))])
    ac = spice.run(gain_budget.deck(LNA_NETLIST.read_text(), "tt"), tmp_path / "ac", "gain")
    rows = gain_budget.stages(spice.measures(ac))
    for k in range(len(gain_budget.FREQUENCIES)):
        assert rows["S21"][k] == pytest.approx(bench[f"s21_at_{k}"], abs=0.01)
        stage_sum = sum(rows[label][k] for label, _, _ in gain_budget.STAGES)
        assert stage_sum == pytest.approx(rows["S21"][k], abs=1e-9)
