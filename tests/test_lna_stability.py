import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from madfeed import spice
from madfeed.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
BENCH_FOLDER = ROOT / "xschem" / "lna"
CASES = ROOT / "tests" / "cases" / "lna"
RINGING_SCRIPT = ROOT / "benches" / "lna" / "ringing.py"
PROJECT = ROOT / "signoff" / "lna.toml"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
INDUCTOR_LIBRARY = ROOT / "models" / "inductor.lib"
Z0 = 50.0
SWEEP = np.linspace(0.1e9, 50e9, 999)


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load("make_stability", BENCH_FOLDER / "make_stability.py")
make_benches = load("make_benches", BENCH_FOLDER / "make_benches.py")
RINGING = GENERATOR.RINGING
SPEC_BENCHES = load("lna_bench_helpers", ROOT / "tests" / "test_lna_benches.py")
ladder, s_from_abcd, bench_deck = SPEC_BENCHES.ladder, SPEC_BENCHES.s_from_abcd, SPEC_BENCHES.bench_deck

# PROJECT ROWS
# figure: (min, max), as signoff/lna.toml must hold them
KICK_ROWS = {f"stability.ringing_{kick}_{place}": (None, 0.1) for kick, _ in RINGING.KICKS for place in ("out", "node")}
STARTUP_RUNS = ("sweep", "fast", "slow", "held")
STARTUP_ROWS = {f"startup.{kind}_{run}_ratio": (0.99, 1.01) for run in STARTUP_RUNS for kind in ("idd", "q2")}
PROJECT_ROWS = {**KICK_ROWS, **STARTUP_ROWS}

STABILITY_FIGURES = ("mu_min",)
RINGING_FIGURES = tuple(name.partition(".")[2] for name in KICK_ROWS) + tuple(
    f"{kind}_{kick}_{place}_{unit}" for kick, _ in RINGING.KICKS for place in ("out", "node")
    for kind, unit in (("early", "uv"), ("freq", "ghz")))
STARTUP_FIGURES = ("idd_op_ma", "held_mv", *(f"idd_{run}_ma" for run in STARTUP_RUNS),
                   *(name.partition(".")[2] for name in STARTUP_ROWS))

LOOP_HELD = ("x1.ng", "x1.vb2", "x1.b2")  # the beta multiplier's NMOS gate and Q2's bias
DIVIDER_HELD = ("x1.e2",)


def locked_rows():
    rows = {}
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        if row["figure"].split(".")[0] in ("stability", "startup"):
            rows[row["figure"]] = (row.get("min"), row.get("max"))
    return rows


def failed_rows(found: dict, rows: dict) -> list:
    """Figures of ROWS that FOUND (keyed BENCH.NAME) misses, or holds outside their limits."""
    failed = []
    for figure, (low, high) in rows.items():
        value = found.get(figure)
        if value is None or not math.isfinite(value):
            failed.append(figure)
        elif (low is not None and value < low) or (high is not None and value > high):
            failed.append(figure)
    return failed


# NETLISTS AND RUNS

def netlist_sheet(sheet: Path, folder: Path) -> str:
    exe = shutil.which("xschem")
    assert exe, "xschem not found on PATH"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", HOME=str(home))
    result = subprocess.run([exe, "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem/xschemrc"),
                             "-o", str(folder), "--tcl", "set undo_type memory", str(sheet)],
                            cwd=folder, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / f"{sheet.stem}.spice"
    assert path.is_file(), f"xschem wrote no {path}:\n{result.stdout}{result.stderr}"
    return path.read_text()


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    """The committed testbenches, and the start-up bench holding the nodes of the test circuits."""
    folder = tmp_path_factory.mktemp("netlists")
    found = {name: netlist_sheet(BENCH_FOLDER / f"{name}.sch", folder) for name in (*GENERATOR.BENCHES, "tb_op")}
    for label, held in (("loop", LOOP_HELD), ("divider", DIVIDER_HELD)):
        sheet_folder = folder / label
        sheet_folder.mkdir()
        GENERATOR.startup_bench(held).write(sheet_folder / "tb_startup.sch")
        found[f"tb_startup_{label}"] = netlist_sheet(sheet_folder / "tb_startup.sch", sheet_folder)
    return found


def figures(out: str, names) -> dict:
    try:
        found = spice.measures(out)
    except ValueError as err:
        raise SpiceError(f"a figure line cannot be read: {err}") from None
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise SpiceError(f"figures {', '.join(missing)} not printed as numbers")
    return {name: found[name] for name in names}


def post(folder: Path) -> dict:
    """The ringing script as signoff runs it, from the project's root with SIGNOFF_DIR set."""
    result = subprocess.run([sys.executable, str(RINGING_SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    if result.returncode != 0:
        raise RINGING.RingingError(result.stderr.strip() or f"exit {result.returncode}")
    return figures(result.stdout, RINGING_FIGURES)


def corner_options(corner):
    return {"corner": corner, "temp": spice.corner(corner).temp}


def run_stability(netlists, cell, folder, corner="tt", probes=()):
    out = spice.run(bench_deck(netlists["tb_stability"], cell, probes=probes, **corner_options(corner)),
                    folder, "tb_stability")
    found = {f"stability.{name}": value for name, value in figures(out, STABILITY_FIGURES).items()}
    found.update({f"stability.{name}": value for name, value in post(folder).items()})
    return found, out


def run_startup(netlists, cell, folder, bench="tb_startup", corner="tt", probes=()):
    out = spice.run(bench_deck(netlists[bench], cell, probes=probes, **corner_options(corner)), folder, "tb_startup")
    return {f"startup.{name}": value for name, value in figures(out, STARTUP_FIGURES).items()}, out


def case(name: str) -> str:
    path = CASES / f"{name}.spice"
    assert path.is_file(), f"{path} is missing"
    return f".include {INDUCTOR_LIBRARY}\n{path.read_text()}"


def lna_cell() -> str:
    return SPEC_BENCHES.lna_cell()


def short(found: dict) -> str:
    return " ".join(f"{name.partition('.')[2]}={value:.4g}" for name, value in found.items())


# GENERATED FILES AND ROWS

def test_testbenches_match_their_generator(tmp_path):
    GENERATOR.main(tmp_path)
    for name in GENERATOR.BENCHES:
        assert (tmp_path / f"{name}.sch").read_text() == (BENCH_FOLDER / f"{name}.sch").read_text(), name


def test_netlists_kick_inner_nets_and_hold_the_bias_nodes(netlists):
    stability = netlists["tb_stability"]
    assert re.search(r"^X1 in out vdd 0 lna$", stability, re.M)
    for kick, node in RINGING.KICKS:
        assert re.search(rf"^IKICK_{kick.upper()} 0 {re.escape(node)} dc 0 pulse\(0 \{{kick_{kick}\}} ", stability,
                         re.M), kick
    startup = netlists["tb_startup"]
    assert re.search(r"^VDD vdd 0 dc \{vdd\} pwl\(0 \{vdd\*held\} \{ramp\} \{vdd\}\)$", startup, re.M)
    assert re.search(r"^\.ic v\(x1\.vb2\)=0 v\(x1\.b2\)=0 v\(x1\.xbuf\.g3\)=0 v\(x1\.xbuf\.gs\)=0$", startup, re.M)
    for netlist in (stability, startup):
        assert not re.search(r"^\s*\.(lib|include|temp)\b", netlist, re.M | re.I)


def test_locked_stability_row_reads_this_bench():
    assert locked_rows() == {"stability.mu_min": (1, None)}


def test_project_rows_are_in_the_signoff_configuration():
    config = tomllib.loads(PROJECT.read_text())
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    assert benches.get("stability", {}).get("deck") == "build/lna/benches/tb_stability.spice", benches.keys()
    assert benches["stability"].get("post") == "python3 benches/lna/ringing.py"
    assert benches.get("startup", {}).get("deck") == "build/lna/benches/tb_startup.spice", benches.keys()
    rows = {row["figure"]: (row.get("min"), row.get("max")) for row in config.get("spec", [])}
    assert {figure: rows.get(figure) for figure in PROJECT_ROWS} == PROJECT_ROWS


# ROW JUDGEMENT

@pytest.mark.parametrize("value, fails", [(0.989, True), (0.991, False), (1.009, False), (1.011, True)])
def test_startup_rows_just_past_each_limit(value, fails):
    found = {figure: 1.0 for figure in STARTUP_ROWS}
    found["startup.q2_held_ratio"] = value
    assert failed_rows(found, STARTUP_ROWS) == (["startup.q2_held_ratio"] if fails else [])


@pytest.mark.parametrize("value, fails", [(0.099, False), (0.101, True)])
def test_kick_rows_just_past_the_limit(value, fails):
    found = {figure: 1e-4 for figure in KICK_ROWS}
    found["stability.ringing_c1_out"] = value
    assert failed_rows(found, KICK_ROWS) == (["stability.ringing_c1_out"] if fails else [])


def test_missing_or_nan_figure_fails_its_row():
    found = {figure: 1.0 for figure in STARTUP_ROWS}
    del found["startup.idd_fast_ratio"]
    found["startup.q2_slow_ratio"] = float("nan")
    assert failed_rows(found, STARTUP_ROWS) == ["startup.idd_fast_ratio", "startup.q2_slow_ratio"]


# MU

def mu_of(s):
    s11, s21, s12, s22 = s
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def swapped(s):
    s11, s21, s12, s22 = s
    return np.array([s22, s12, s21, s11])


PAD = SPEC_BENCHES.PAD  # 3 dB resistive tee
NEGATIVE_PORT = ladder(("shunt", "R", -150.0), ("series", "R", 30.0), ("shunt", "C", 0.3e-12))
RISING_MU = ladder(("series", "R", 10.0), ("shunt", "C", 0.2e-12), ("series", "R", 30.0), ("shunt", "R", 200.0))
FALLING_MU = ladder(("shunt", "R", 100.0), ("series", "C", 0.2e-12), ("shunt", "R", 300.0))
# the kick runs come after sp, so the probe goes back to its plot
MU_PROBE = ["setplot sp1", "meas sp mu_10ghz find mu at=10e9"]


def test_mu_of_a_passive_pad_and_of_a_negative_resistance_port_by_hand(netlists, tmp_path):
    hand = {}
    for name, (cell, abcd) in (("pad", PAD), ("negative", NEGATIVE_PORT)):
        s = s_from_abcd(abcd(10e9))
        hand[name] = mu_of(s)
        out = spice.run(bench_deck(netlists["tb_stability"], cell, probes=MU_PROBE), tmp_path / name, "tb_stability")
        found = figures(out, ["mu_10ghz"])["mu_10ghz"]
        assert found == pytest.approx(hand[name], rel=1e-3), name
        if name == "negative":
            # the network tells the ports apart, so a swap in the formula would show
            assert abs(mu_of(swapped(s)) - hand[name]) > 0.05
    assert hand["pad"] == pytest.approx(1.9953, abs=1e-4)
    assert hand["pad"] > 1 > hand["negative"]


@pytest.mark.parametrize("stand_in, edge_ghz", [(RISING_MU, 0.1), (FALLING_MU, 50)], ids=["rising", "falling"])
def test_mu_min_picks_the_least_point(netlists, tmp_path, stand_in, edge_ghz):
    cell, abcd = stand_in
    curve = np.array([mu_of(s_from_abcd(abcd(f))) for f in SWEEP])
    assert SWEEP[curve.argmin()] == pytest.approx(edge_ghz * 1e9)
    assert curve.max() - curve.min() > 0.3  # a first or last point would miss by far
    out = spice.run(bench_deck(netlists["tb_stability"], cell), tmp_path, "tb_stability")
    assert figures(out, STABILITY_FIGURES)["mu_min"] == pytest.approx(curve.min(), abs=1e-4)


# RINGING BY HAND

TANK_FARAD = 1e-12
OUT_OHM = 100.0
OUT_SHARE = Z0 / (Z0 + OUT_OHM)  # of the sum, across the 50 ohm port
TANK_HERTZ = 5e9
SLOW_HERTZ = 0.5e9


def tank_sigma(ratio, hertz):
    """The damping that leaves RATIO of a tank's ringing after PERIODS periods of its damped frequency."""
    rate = -math.log(ratio) / (2 * math.pi * RINGING.PERIODS)
    return rate * 2 * math.pi * hertz / math.sqrt(1 + rate ** 2)


def damped_hertz(sigma, hertz):
    return math.sqrt((2 * math.pi * hertz) ** 2 - sigma ** 2) / (2 * math.pi)


def tank_cell(ratio_b3, ratio_c1, hertz=TANK_HERTZ):
    """A parallel RLC tank at c1 and at the buffer's b3, each ringing at HERTZ and keeping RATIO after
    PERIODS periods: a negative resistor for a ratio over 1, none for 1. OUT is driven with the sum of
    both through OUT_OHM, and IN sees a resistor, so that mu has no zero over zero."""
    henry = 1 / ((2 * math.pi * hertz) ** 2 * TANK_FARAD)
    sigmas = {"b3": tank_sigma(ratio_b3, hertz), "c1": tank_sigma(ratio_c1, hertz)}

    def tank(node):
        lines = [f"L1 {node} VSS {henry:.6g}", f"C1 {node} VSS {TANK_FARAD:g}"]
        if sigmas[node]:
            lines.insert(0, f"R1 {node} VSS {1 / (2 * TANK_FARAD * sigmas[node]):.6g}")
        return lines

    return "\n".join([
        ".subckt tank TAP VSS", *tank("b3"), "ETAP TAP VSS b3 VSS 1", ".ends",
        ".subckt lna IN OUT VDD VSS", *tank("c1"),
        "XBUF tap VSS tank", "BOUT sum VSS V=v(tap)+v(c1)", f"ROUT sum OUT {OUT_OHM:g}", f"RIN IN VSS {OUT_OHM:g}",
        ".ends"]), sigmas


def tank_wave(time, sigma, hertz):
    """The tank's voltage after the kick, as a current impulse of the kick's charge at its centre,
    scaled by the trapezoid's spectrum at the ringing frequency."""
    damped = 2 * math.pi * damped_hertz(sigma, hertz)
    charge = RINGING.KICK_AMPLITUDE * (RINGING.KICK_WIDTH + RINGING.KICK_EDGE)
    spectrum = np.sinc(hertz * (RINGING.KICK_WIDTH + RINGING.KICK_EDGE)) * np.sinc(hertz * RINGING.KICK_EDGE)
    tau = time - (RINGING.KICK_DELAY + RINGING.KICK_EDGE + RINGING.KICK_WIDTH / 2)
    return charge / TANK_FARAD * spectrum * np.exp(-sigma * tau) * (
        np.cos(damped * tau) - sigma / damped * np.sin(damped * tau))


def hand_ringing(sigma, hertz, start):
    """RMS of the tank's wave at its damped frequency over WINDOW periods from START, by the same
    Hann-weighted projection after a quadratic fit as the script's."""
    frequency = damped_hertz(sigma, hertz)
    length = RINGING.WINDOW / frequency
    grid = np.arange(start, start + length, RINGING.STEP)
    wave = tank_wave(grid, sigma, hertz)
    centred = (grid - grid.mean()) / length
    rest = wave - np.polyval(np.polyfit(centred, wave, 2), centred)
    weight = np.hanning(grid.size)
    projection = np.sum(weight * rest * np.exp(-2j * math.pi * frequency * grid)) / np.sum(weight)
    return float(2 * abs(projection) / math.sqrt(2))


@pytest.mark.parametrize("hertz", [TANK_HERTZ, SLOW_HERTZ], ids=["5ghz", "0.5ghz"])
def test_ringing_of_two_tanks_by_hand(netlists, tmp_path, hertz):
    cell, sigmas = tank_cell(0.05, 0.2, hertz)
    found, _ = run_stability(netlists, cell, tmp_path)
    for kick, ratio in (("b3", 0.05), ("c1", 0.2)):
        frequency = damped_hertz(sigmas[kick], hertz)
        early = hand_ringing(sigmas[kick], hertz, RINGING.KICK_END)
        late = hand_ringing(sigmas[kick], hertz, RINGING.KICK_END + RINGING.PERIODS / frequency)
        assert late / early == pytest.approx(ratio, rel=1e-6)
        for place in ("out", "node"):
            assert found[f"stability.freq_{kick}_{place}_ghz"] == pytest.approx(frequency / 1e9, rel=1e-3), \
                (kick, place)
            assert found[f"stability.ringing_{kick}_{place}"] == pytest.approx(ratio, rel=0.01), (kick, place)
            share = OUT_SHARE if place == "out" else 1
            assert found[f"stability.early_{kick}_{place}_uv"] == pytest.approx(early * share * 1e6, rel=0.02), \
                (kick, place)


@pytest.mark.parametrize("hertz", [TANK_HERTZ, SLOW_HERTZ], ids=["5ghz", "0.5ghz"])
@pytest.mark.parametrize("ratio_b3, ratio_c1", [(0.11, 0.09), (0.09, 0.11)])
def test_ringing_just_past_the_row_limit(netlists, tmp_path, ratio_b3, ratio_c1, hertz):
    cell, _ = tank_cell(ratio_b3, ratio_c1, hertz)
    found, _ = run_stability(netlists, cell, tmp_path)
    late = "b3" if ratio_b3 > ratio_c1 else "c1"
    assert failed_rows(found, KICK_ROWS) == [f"stability.ringing_{late}_out", f"stability.ringing_{late}_node"]


def test_slow_growing_and_undamped_tanks_are_flagged(netlists, tmp_path):
    cell, _ = tank_cell(3.0, 1.0, SLOW_HERTZ)
    found, _ = run_stability(netlists, cell, tmp_path)
    print(f"\nslow tanks: {short(found)}")
    assert failed_rows(found, KICK_ROWS) == list(KICK_ROWS)
    for kick, ratio in (("b3", 3.0), ("c1", 1.0)):
        for place in ("out", "node"):
            assert found[f"stability.freq_{kick}_{place}_ghz"] == pytest.approx(SLOW_HERTZ / 1e9, rel=1e-3)
            assert found[f"stability.ringing_{kick}_{place}"] == pytest.approx(ratio, rel=0.01), (kick, place)


def test_well_damped_tanks_pass(netlists, tmp_path):
    cell, sigmas = tank_cell(1e-3, 1e-4)
    found, _ = run_stability(netlists, cell, tmp_path)
    print(f"\nwell damped tanks: {short(found)}")
    assert failed_rows(found, KICK_ROWS) == []
    for kick, ratio in (("b3", 1e-3), ("c1", 1e-4)):
        for place in ("out", "node"):
            assert found[f"stability.ringing_{kick}_{place}"] == pytest.approx(ratio, rel=0.05), (kick, place)


# RINGING SCRIPT INPUTS

def write_table(path, names, time, *waves):
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(time, *waves)]
    path.write_text("\n".join(rows) + "\n")


RECORD = np.arange(0, RINGING.STOP + 1e-12, 0.7e-12)


def ring(hertz, ratio, amplitude=1e-3, time=RECORD):
    """A ringing from the kick that keeps RATIO after PERIODS periods."""
    tau = np.clip(time - RINGING.KICK_DELAY, 0, None)
    sigma = -math.log(ratio) * hertz / RINGING.PERIODS
    return amplitude * np.exp(-sigma * tau) * np.sin(2 * math.pi * hertz * tau)


def tail(volts=20e-3, time=RECORD):
    """A slow bias tail from the kick."""
    return volts * np.exp(-np.clip(time - RINGING.KICK_DELAY, 0, None) / 4e-9)


def good_folder(folder, wave=None):
    wave = ring(7e9, 0.3) + tail() if wave is None else wave
    folder.mkdir(parents=True, exist_ok=True)
    for kick, node in RINGING.KICKS:
        write_table(folder / RINGING.data_file(kick), RINGING.columns(node), RECORD, wave, wave)
    return folder


def script(folder, wave):
    """The ringing figures of WAVE at c1's kicked net, as the script prints them. It runs apart from
    pytest, whose numpy spreads the fit over every core."""
    found = post(good_folder(folder, wave))
    return found["ringing_c1_node"], found["early_c1_node_uv"] * 1e-6, found["freq_c1_node_ghz"] * 1e9


def test_ringing_script_removes_a_slow_tail(tmp_path):
    found = post(good_folder(tmp_path))
    for kick, _ in RINGING.KICKS:
        for place in ("out", "node"):
            assert found[f"freq_{kick}_{place}_ghz"] == pytest.approx(7, rel=1e-4)
            assert found[f"ringing_{kick}_{place}"] == pytest.approx(0.3, rel=0.01)


def test_slow_ringing_under_a_fast_one_is_measured(tmp_path):
    # the fast ringing is the larger at first, but the slow one is what is left
    ratio, _, frequency = script(tmp_path, ring(0.5e9, 1.0, 0.2e-3) + ring(12.8e9, 1e-8) + tail(2e-3))
    assert frequency == pytest.approx(0.5e9, rel=1e-3)
    assert ratio == pytest.approx(1.0, rel=0.02)


@pytest.mark.parametrize("first, second, picked", [
    ((2e9, 0.5), (12e9, 0.05), 2), ((2e9, 0.05), (12e9, 0.5), 12)])
def test_ringing_frequency_is_the_mode_with_most_left(tmp_path, first, second, picked):
    ratio, _, frequency = script(tmp_path, ring(*first) + ring(*second))
    assert frequency == pytest.approx(picked * 1e9, rel=1e-4)
    assert ratio == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("amplitudes, picked", [((1e-3, 0.5e-3), 3), ((0.5e-3, 1e-3), 9)])
def test_ringing_frequency_weighs_amplitude(tmp_path, amplitudes, picked):
    frequency = script(tmp_path, ring(3e9, 0.3, amplitudes[0]) + ring(9e9, 0.3, amplitudes[1]))[2]
    assert frequency == pytest.approx(picked * 1e9, rel=1e-4)


@pytest.mark.parametrize("share, counted", [(1.5, True), (0.6, False)])
def test_weak_ringing_just_past_the_significance_limit(tmp_path, share, counted):
    strong = ring(12.8e9, 1e-8)
    after = strong[RECORD >= RINGING.KICK_END]
    swing = np.max(np.abs(after - after.mean()))
    ratio, _, frequency = script(tmp_path, strong + ring(0.5e9, 1.0, share * RINGING.SIGNIFICANT * swing))
    assert (frequency == pytest.approx(0.5e9, rel=1e-3)) is counted
    assert (ratio > 0.1) is counted


@pytest.mark.parametrize("hertz, measured", [(0.31e9, True), (0.29e9, False), (49e9, True), (52e9, False)])
def test_ringing_just_inside_and_outside_the_band(tmp_path, hertz, measured):
    wave = ring(hertz, 0.2)
    if measured:
        ratio, _, frequency = script(tmp_path, wave)
        assert frequency == pytest.approx(hertz, rel=1e-3)
        assert ratio == pytest.approx(0.2, rel=0.01)
    else:
        with pytest.raises(RINGING.RingingError, match="no ringing between"):
            script(tmp_path, wave)


def test_ringing_script_fails_on_a_tail_without_ringing(tmp_path):
    wave = tail() + 1e-3 * np.exp(-np.clip(RECORD - RINGING.KICK_DELAY, 0, None) / 0.2e-9)
    with pytest.raises(RINGING.RingingError, match="no ringing between"):
        script(tmp_path, wave)


@pytest.mark.parametrize("rms, lands", [(1.2e-7, True), (0.8e-7, False)])
def test_early_ringing_just_past_the_floor(tmp_path, rms, lands):
    unit = ring(5e9, 0.5, 1.0)
    wave = unit * rms / script(tmp_path / "unit", unit)[1]
    if lands:
        assert script(tmp_path / "small", wave)[1] == pytest.approx(rms, rel=1e-3)
    else:
        with pytest.raises(RINGING.RingingError, match="did not land"):
            script(tmp_path / "small", wave)


@pytest.mark.parametrize("damage", ["missing", "header", "letters", "short", "stops", "late", "still", "nan"])
def test_ringing_script_fails_on_a_bad_file(tmp_path, damage):
    folder = good_folder(tmp_path)
    path = folder / RINGING.data_file("c1")
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        lines[0] = lines[0].replace("v(x1.c1)", "v(x1.b3)")
    elif damage == "letters":
        lines[500] = lines[500].replace("e", "x", 1)
    elif damage == "short":
        lines = lines[:len(lines) // 2]
    elif damage == "stops":
        # a record that ends a step short of PERIODS and WINDOW periods at the floor
        lines = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < RINGING.STOP - 1e-12]
    elif damage == "late":
        lines = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) > RINGING.KICK_DELAY + 1e-12]
    elif damage == "still":
        lines = [lines[0]] + [f"{line.split()[0]} 0 0" for line in lines[1:]]
    elif damage == "nan":
        lines[800] = " ".join([lines[800].split()[0], "nan", "0"])
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RINGING.RingingError):
        RINGING.measure(folder)
    with pytest.raises(RINGING.RingingError):
        post(folder)


def test_ringing_script_without_a_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(RINGING_SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr


# KNOWN CASES

@pytest.mark.parametrize("corner", ["tt", "fast_cold"])
def test_kick_flags_the_unstable_follower(netlists, tmp_path, corner):
    found, _ = run_stability(netlists, case("follower_unstable"), tmp_path, corner)
    print(f"\nfollower_unstable at {corner}: {short(found)}")
    assert failed_rows(found, KICK_ROWS) == list(KICK_ROWS)
    assert found["stability.mu_min"] < 1


@pytest.mark.parametrize("corner", ["tt", "fast_cold"])
def test_kick_flags_an_oscillation_that_mu_misses(netlists, tmp_path, corner):
    found, _ = run_stability(netlists, case("follower_unstable_padded"), tmp_path, corner)
    print(f"\nfollower_unstable_padded at {corner}: {short(found)}")
    assert found["stability.mu_min"] >= 1
    assert failed_rows(found, locked_rows()) == []
    assert failed_rows(found, KICK_ROWS) == list(KICK_ROWS)


@pytest.mark.parametrize("corner", ["tt", "fast_cold", "slow_hot"])
def test_stable_follower_passes(netlists, tmp_path, corner):
    found, _ = run_stability(netlists, case("follower_stable"), tmp_path, corner)
    print(f"\nfollower_stable at {corner}: {short(found)}")
    assert failed_rows(found, {**KICK_ROWS, **locked_rows()}) == []


@pytest.fixture(scope="module")
def dead_loop(netlists, tmp_path_factory):
    """The start-up figures of the dead loop by corner, each run once."""
    found = {}

    def at(corner):
        if corner not in found:
            folder = tmp_path_factory.mktemp(f"dead_{corner}")
            found[corner] = run_startup(netlists, case("startup_dead"), folder, "tb_startup_loop", corner)[0]
            print(f"\nstartup_dead at {corner}: {short(found[corner])}")
        return found[corner]

    return at


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_startup_flags_the_dead_loop(dead_loop, corner):
    assert "startup.q2_held_ratio" in failed_rows(dead_loop(corner), STARTUP_ROWS)


# The dead loop's supply sweep and ramps all reach the live state at every corner, because its
# subthreshold current already gives the loop a gain near 4 (the case's first lines).
DEAD_MISS = ("the {run} run starts the dead loop: idd_{run}_ratio and q2_{run}_ratio are within 2e-5 of 1 "
             "at {corner}")


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
@pytest.mark.parametrize("run", ["sweep", "fast", "slow"])
def test_startup_runs_flag_the_dead_loop(dead_loop, request, run, corner):
    request.applymarker(pytest.mark.xfail(strict=False, reason=DEAD_MISS.format(run=run, corner=corner)))
    found = dead_loop(corner)
    failed = failed_rows(found, STARTUP_ROWS)
    assert f"startup.idd_{run}_ratio" in failed or f"startup.q2_{run}_ratio" in failed


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_startup_passes_the_live_loop(netlists, tmp_path, corner):
    found, _ = run_startup(netlists, case("startup_live"), tmp_path, "tb_startup_loop", corner)
    print(f"\nstartup_live at {corner}: {short(found)}")
    assert failed_rows(found, STARTUP_ROWS) == []
    assert 0 <= found["startup.held_mv"] < 1e-3


# START-UP FIGURES BY HAND

DIVIDER_OHM = 1e3
DIVIDER_FARAD = 1e-9
DIVIDER = f""".subckt lna IN OUT VDD VSS
RA VDD e2 {DIVIDER_OHM:g}
RB e2 VSS {DIVIDER_OHM:g}
C1 e2 VSS {DIVIDER_FARAD:g}
.ends"""


def divider_average(ramp, stop):
    """Supply current in mA and e2 against its final value, averaged over the closing window, for a
    linear ramp of RAMP seconds (0 for a supply that is on with e2 held at 0 V)."""
    vdd, tau = 1.2, DIVIDER_OHM / 2 * DIVIDER_FARAD
    time = np.linspace(stop - GENERATOR.AVERAGE, stop, 20001)
    lag = tau / ramp * (math.exp(ramp / tau) - 1) if ramp else 1.0
    share = 1 - lag * np.exp(-time / tau)
    e2 = vdd / 2 * share
    return float(np.mean((vdd - e2) / DIVIDER_OHM * 1e3)), float(np.mean(share))


def test_startup_figures_of_a_slow_divider_by_hand(netlists, tmp_path):
    found, _ = run_startup(netlists, DIVIDER, tmp_path, "tb_startup_divider")
    op_ma = 1.2 / (2 * DIVIDER_OHM) * 1e3
    assert found["startup.idd_op_ma"] == pytest.approx(op_ma, rel=1e-6)
    assert found["startup.idd_sweep_ma"] == pytest.approx(op_ma, rel=1e-6)
    assert found["startup.q2_sweep_ratio"] == pytest.approx(1, abs=1e-6)
    for run, ramp, stop in (("fast", GENERATOR.FAST_RAMP, GENERATOR.FAST_RAMP + GENERATOR.SETTLE),
                            ("slow", GENERATOR.SLOW_RAMP, GENERATOR.SLOW_RAMP + GENERATOR.SETTLE),
                            ("held", 0, GENERATOR.SETTLE)):
        supply_ma, share = divider_average(ramp, stop)
        assert found[f"startup.idd_{run}_ma"] == pytest.approx(supply_ma, rel=2e-4), run
        assert found[f"startup.idd_{run}_ratio"] == pytest.approx(supply_ma / op_ma, rel=2e-4), run
        assert found[f"startup.q2_{run}_ratio"] == pytest.approx(share, rel=2e-4), run
    assert found["startup.held_mv"] == pytest.approx(0, abs=1e-6)
    # the divider has not settled, so every transient run misses its rows
    assert failed_rows(found, STARTUP_ROWS) == [f"startup.{kind}_{run}_ratio" for run in ("fast", "slow", "held")
                                                for kind in ("idd", "q2")]


# BROKEN RUNS

@pytest.mark.parametrize("garble", [
    lambda deck: deck.replace("\nmeas sp mu_min min mu", "\nmeas sp mu_min min muu"),
    lambda deck: deck.replace("\nsp lin", "\nspp lin"),
    lambda deck: deck.replace("IKICK_B3 0 x1.xbuf.b3", "IKICK_B3 0 x1.xbuf.b4"),  # a kick that lands nowhere
])
def test_garbled_stability_deck_fails(netlists, tmp_path, garble):
    deck = garble(bench_deck(netlists["tb_stability"], case("follower_stable")))
    with pytest.raises((SpiceError, RINGING.RingingError)):
        out = spice.run(deck, tmp_path, "tb_stability")
        figures(out, STABILITY_FIGURES)
        post(tmp_path)


@pytest.mark.parametrize("garble", [
    lambda deck: deck.replace("v(x1.xbuf.gs)", "v(x1.xbuf.gx)"),  # a held node that does not exist
    lambda deck: deck.replace("v(x1.e2)", "v(x1.e9)"),
    lambda deck: deck.replace("{vdd*held}", "{vdd*hold}"),
    lambda deck: deck[:deck.index("alterparam held=1")] + ".endc\n.end\n",
    lambda deck: re.sub(r"^\.ic .*$", "", deck, flags=re.M),  # the held run starts from the op
])
def test_garbled_startup_deck_fails(netlists, tmp_path, garble):
    deck = garble(bench_deck(netlists["tb_startup"], lna_cell()))
    with pytest.raises(SpiceError):
        figures(spice.run(deck, tmp_path, "tb_startup"), STARTUP_FIGURES)


@pytest.mark.parametrize("start_mv, void", [(9.9, False), (10.1, True)])
def test_held_start_just_past_its_limit(netlists, tmp_path, start_mv, void):
    deck = bench_deck(netlists["tb_startup_divider"], DIVIDER)
    deck, count = re.subn(r"^\.ic v\(x1\.e2\)=0$", f".ic v(x1.e2)={start_mv * 1e-3:g}", deck, flags=re.M)
    assert count == 1
    out = spice.run(deck, tmp_path, "tb_startup")
    assert figures(out, ["held_mv"])["held_mv"] == pytest.approx(start_mv, rel=1e-4)
    held = ["idd_held_ma", "idd_held_ratio", "q2_held_ratio"]
    if void:
        assert "the held run is void" in out
        assert not set(held) & set(spice.measures(out))
    else:
        figures(out, held)


@pytest.mark.parametrize("name", list(GENERATOR.BENCHES))
def test_missing_lna_cell_fails(netlists, tmp_path, name):
    with pytest.raises(SpiceError):
        spice.run(bench_deck(netlists[name], ""), tmp_path, name)


def test_figures_need_every_name():
    with pytest.raises(SpiceError, match="idd_held_ratio"):
        figures("\n".join(f"{name} = 1" for name in STARTUP_FIGURES if name != "idd_held_ratio"), STARTUP_FIGURES)
    with pytest.raises(SpiceError):
        figures("mu_min = nan\n", STABILITY_FIGURES)


# THE LNA ITSELF

def test_lna_stability_figures(netlists, tmp_path):
    found, _ = run_stability(netlists, lna_cell(), tmp_path)
    print(f"\nLNA stability at tt: {short(found)}")
    assert all(math.isfinite(value) for value in found.values())


def test_lna_startup_figures_against_the_op_bench_and_q2_devices(netlists, tmp_path):
    q2 = " + ".join(f"@{device}[ic]" for device in make_benches.hbt_devices("q2"))
    found, out = run_startup(netlists, lna_cell(), tmp_path / "startup",
                             probes=[f"let q2_end = {q2}", "print q2_end"])
    print(f"\nLNA start-up at tt: {short(found)}")
    op = spice.run(bench_deck(netlists["tb_op"], lna_cell(), probes=[f"let q2_op = {q2}", "print q2_op"]),
                   tmp_path / "op", "tb_op")
    assert found["startup.idd_op_ma"] == pytest.approx(figures(op, ["idd_ma"])["idd_ma"], rel=1e-6)

    # Q2's current by its three devices, at the op and at the end of the held run
    ratio = figures(out, ["q2_end"])["q2_end"] / figures(op, ["q2_op"])["q2_op"]
    assert found["startup.q2_held_ratio"] == pytest.approx(ratio, abs=1e-4)
    assert 0 <= found["startup.held_mv"] < 1e-3
    assert all(math.isfinite(value) for value in found.values())
