import dataclasses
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

from madfeed import spice

ROOT = Path(__file__).resolve().parent.parent
BENCH_FOLDER = ROOT / "xschem" / "lna"
POST_SCRIPT = ROOT / "benches" / "lna" / "ip3.py"
LNA_NETLIST = ROOT / "build" / "lna" / "lna.spice"
INDUCTOR_LIBRARY = ROOT / "models" / "inductor.lib"
LIMITS = ROOT / "signoff" / "lna.limits.toml"
Z0 = 50.0


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load("make_ip3", BENCH_FOLDER / "make_ip3.py")
POST = GENERATOR.POST
PLAN = POST.PLAN
Ip3Error = POST.Ip3Error
LOW, HIGH = PLAN.powers_dbm
PRODUCTS = ("lower", "upper")


# NETLISTS, DECKS AND THE POST SCRIPT

def xschem_netlist(schematic: Path, folder: Path) -> str:
    exe = shutil.which("xschem")
    assert exe, "xschem not found on PATH"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", HOME=str(home))
    result = subprocess.run([exe, "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "xschem/xschemrc"),
                             "-o", str(folder), "--tcl", "set undo_type memory", str(schematic)],
                            cwd=folder, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / f"{schematic.stem}.spice"
    assert path.is_file(), f"xschem wrote no {path}:\n{result.stdout}{result.stderr}"
    return path.read_text()


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The committed testbench, netlisted by xschem."""
    return xschem_netlist(BENCH_FOLDER / "tb_ip3.sch", tmp_path_factory.mktemp("netlist"))


def bench_deck(text: str, cell: str, corner="tt") -> str:
    """The bench with its lna and the block's sub-blocks replaced by CELL, and the corner's models."""
    title, _, body = text.partition("\n")
    body, count = re.subn(r"^\.subckt\s+lna\b.*?^\.ends\b[^\n]*\n?", "", body, flags=re.M | re.S | re.I)
    assert count == 1, f"the netlist holds {count} lna subcircuits, expected 1"
    body = re.sub(r"^\.subckt\s+buffer_\w+\b.*?^\.ends\b[^\n]*\n?", "", body, flags=re.M | re.S | re.I)
    return "\n".join([title, spice.model_lines(corner), f".temp {spice.corner(corner).temp:g}", cell, body])


def post(folder=None, env=None):
    """The post script as signoff runs it, from the project's root with python3."""
    exe = shutil.which("python3")
    assert exe, "python3 not found on PATH"
    arguments = [exe, str(POST_SCRIPT.relative_to(ROOT))] + ([str(folder)] if folder else [])
    return subprocess.run(arguments, cwd=ROOT, env=env or dict(os.environ), capture_output=True, text=True)


def figures_of(result) -> dict:
    assert result.returncode == 0, result.stdout + result.stderr
    return spice.measures(result.stdout)


def run_bench(text, cell, folder):
    spice.run(bench_deck(text, cell), folder, "tb_ip3")
    return post(folder)


# BEHAVIOURAL STAND-INS

@dataclasses.dataclass(frozen=True)
class Cubic:
    """y = a1 x + a3 x x x between 50 ohm ports, plus b x w for each (b, corner_hz) of paths, where w
    is x x through an RC low-pass of that corner."""
    a1: float
    a3: float
    paths: tuple = ()

    def cell(self) -> str:
        lines = [".subckt lna in out vdd vss", f"RIN in 0 {Z0:g}", "BSQUARE square 0 V = v(in)*v(in)"]
        terms = [f"{self.a1:.12g}*v(in)", f"{self.a3:.12g}*v(in)*v(in)*v(in)"]
        for number, (coefficient, corner) in enumerate(self.paths, start=1):
            lines += [f"RPATH{number} square w{number} 1k",
                      f"CPATH{number} w{number} 0 {1 / (2 * math.pi * 1e3 * corner):.12g}"]
            terms.append(f"{coefficient:.12g}*v(in)*v(w{number})")
        lines += ["BY y 0 V = " + " + ".join(terms), f"RO y out {Z0:g}"]
        return "\n".join([*lines, ".ends"])

    def lines(self, spacing, power):
        """Load amplitudes of both tones and both IM3 lines, by phasor products of the two tones."""
        f1, f2 = (round(f) for f in PLAN.tones(spacing))
        amplitude = emf_amplitude(power) / 2  # at IN, behind a matched source
        x = {}
        for f in (f1, f2):
            x[f], x[-f] = amplitude / 2j, -amplitude / 2j  # sin(w t)
        square = product(x, x)
        y = {f: self.a1 * value for f, value in x.items()}
        for f, value in product(square, x).items():
            y[f] = y.get(f, 0) + self.a3 * value
        for coefficient, corner in self.paths:
            filtered = {f: value / (1 + 1j * f / corner) for f, value in square.items()}
            for f, value in product(x, filtered).items():
                y[f] = y.get(f, 0) + coefficient * value
        found = {"f1": f1, "f2": f2, "lower": 2 * f1 - f2, "upper": 2 * f2 - f1}
        return {name: abs(y[f]) for name, f in found.items()}  # 2 |phasor| at the 1/2 divider

    def expected(self):
        """IIP3 at the low power, by spacing and product, from the phasor lines."""
        found = {}
        for spacing in PLAN.spacings_hz:
            lines = self.lines(spacing, LOW)
            for product_name, tone in zip(PRODUCTS, ("f1", "f2")):
                below_db = load_dbm(lines[tone]) - load_dbm(lines[product_name])
                found[spacing, product_name] = LOW + below_db / 2
        return found


def product(a, b):
    found = {}
    for fa, va in a.items():
        for fb, vb in b.items():
            found[fa + fb] = found.get(fa + fb, 0) + va * vb
    return found


def emf_amplitude(power_dbm):
    """Amplitude of a tone whose available power from Z0 is POWER_DBM, P = A^2 / (8 Z0)."""
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))


def load_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * Z0) / 1e-3)


def a3_for(iip3_dbm, a1):
    """a3 whose textbook intercept, 4 a1 / (3 |a3|) = A^2 at IN, is IIP3_DBM from a 50 ohm source."""
    amplitude_squared = 2 * Z0 * 1e-3 * 10 ** (iip3_dbm / 10)
    return -4 * a1 / (3 * amplitude_squared)


def figure_name(spacing, product_name, extrapolated=False):
    kind = "extrapolated_" if extrapolated else ""
    return f"iip3_{kind}{POST.spacing_label(spacing)}_{product_name}_dbm"


PLAIN = Cubic(a1=4.0, a3=a3_for(-15.0, 4.0))
LINEAR = Cubic(a1=4.0, a3=0.0)

# The beat path's phase at the spacing, against the second harmonic's, sets which product is worse,
# and its corner sets which spacing. Each case has its worst product at least 0.7 dB under the others.
A3 = a3_for(-10.0, 4.0)
WORST = {
    (10e6, "lower"): Cubic(4.0, A3, ((2 * A3, 50e6), (-2 * A3, 6e9))),
    (10e6, "upper"): Cubic(4.0, A3, ((-A3, 50e6), (-A3, 12e9))),
    (100e6, "lower"): Cubic(4.0, A3, ((3 * A3, 70e6), (-3 * A3, 12e9))),
    (100e6, "upper"): Cubic(4.0, A3, ((-0.5 * A3, 70e6), (-A3, 6e9))),
}


@pytest.fixture(scope="module")
def plain_run(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("plain")
    return folder, run_bench(netlist, PLAIN.cell(), folder)


# GENERATED FILES AND THE PLAN

def test_testbench_matches_its_generator(tmp_path):
    GENERATOR.main(tmp_path)
    assert (tmp_path / "tb_ip3.sch").read_text() == (BENCH_FOLDER / "tb_ip3.sch").read_text()


def test_netlist_feeds_the_lna_from_vdd_and_writes_each_file(netlist):
    assert re.search(r"^X1 in out vdd 0 lna$", netlist, re.M)
    assert re.search(r"^VDD vdd 0 \{vdd\}$", netlist, re.M)
    assert re.search(r"^\.param vdd=1\.2$", netlist, re.M)
    assert re.search(r"^\.option reltol=1e-06 trtol=1e\+06$", netlist, re.M)
    assert re.search(r"^RS s in 50\b", netlist, re.M) and re.search(r"^RL out 0 50\b", netlist, re.M)
    assert not re.search(r"^\s*\.(lib|include|temp)\b", netlist, re.M | re.I)
    written = re.findall(r"^wrdata (\S+)", netlist, re.M)
    wanted = [POST.AC_FILE] + [POST.wave_file(s, p) for s in PLAN.spacings_hz for p in PLAN.powers_dbm]
    assert written == wanted
    # a fixed step: the maximum step is the output step, 1 ps, and every run stops at settle plus window
    runs = re.findall(r"^tran (\S+) (\S+) (\S+) (\S+)$", netlist, re.M)
    stops = [20e-9 + 200e-9] * 2 + [20e-9 + 20e-9] * 2
    assert [float(stop) for _, stop, _, _ in runs] == pytest.approx(stops)
    assert all(float(step) == float(largest) == 1e-12 for step, _, _, largest in runs)


def test_plan_puts_every_line_on_a_bin():
    # 5 MHz bins for the 200 ns window and 50 MHz bins for 20 ns: f1, f2, 2 f1 - f2, 2 f2 - f1
    assert POST.check_plan(PLAN) == {10e6: (1199, 1201, 1197, 1203), 100e6: (119, 121, 117, 123)}
    assert [POST.wave_file(s, p) for s in PLAN.spacings_hz for p in PLAN.powers_dbm] == [
        "ip3_10mhz_m40dbm.txt", "ip3_10mhz_m34dbm.txt", "ip3_100mhz_m40dbm.txt", "ip3_100mhz_m34dbm.txt"]
    assert POST.source_amplitude(-40) == pytest.approx(math.sqrt(8 * 50 * 1e-7))  # 6.32 mV


@pytest.mark.parametrize("change, says", [
    ({"centre_hz": 6.0013e9}, "not a whole number"),  # lines a quarter bin off
    ({"windows_s": (150e-9, 20e-9)}, "not a whole number"),  # 899.25 bins to the lower tone
    ({"windows_s": (200e-9 + 1e-12, 20e-9)}, "not a whole number"),  # half a step over
    ({"centre_hz": 6.005e9, "windows_s": (100e-9, 20e-9)}, "1 bin apart"),  # tones on bins 600 and 601
    ({"powers_dbm": (-34.0, -40.0)}, "low then high"),
])
def test_plan_off_the_bins_fails(change, says):
    with pytest.raises(Ip3Error, match=says):
        POST.check_plan(dataclasses.replace(PLAN, **change))


# SYNTHETIC WAVEFORMS
# Sums of sines on a plan with a coarser step, where every figure is known exactly.

FAST = dataclasses.replace(PLAN, step_s=10e-12)


@dataclasses.dataclass(frozen=True)
class Waves:
    gain: float = 2.0  # load volts per volt of EMF, at the lower tone
    gain_upper: float = 2.4  # at the upper tone, so a product read against the wrong tone shows
    iip3_dbm: tuple = (-8.0, -6.0, -7.0, -9.0)  # at the low power: 10 MHz lower, upper, 100 MHz lower, upper
    slopes: tuple = (3.0, 3.0, 3.0, 3.0)
    fundamental_slope: float = 1.0
    ac_offset_db: float = 0.0
    floor_margin_db: float = 0.0  # a spur this far under the weakest line, on an empty bin; 0 for none
    source_error_db: float = 0.0
    source_spur_db: float = 0.0  # power off the tone bins against one tone; 0 for none
    start_s: float = -2.0  # first point, in steps from the window's start
    wide_step: bool = False

    def keys(self):
        return [(s, p) for s in FAST.spacings_hz for p in PRODUCTS]

    def amplitudes(self, spacing, power):
        """Load amplitudes of f1, f2 and both IM3 lines."""
        rise = power - LOW
        drive = POST.source_amplitude(power) * 10 ** ((self.fundamental_slope - 1) * rise / 20)
        found = {"f1": self.gain * drive, "f2": self.gain_upper * drive}
        for index, (key_spacing, product_name) in enumerate(self.keys()):
            if key_spacing == spacing:
                below_db = (2 * (self.iip3_dbm[index] - LOW) +
                            (self.fundamental_slope - self.slopes[index]) * rise)
                tone = found["f1" if product_name == "lower" else "f2"]
                found[product_name] = tone * 10 ** (-below_db / 20)
        return found

    def small_signal_gain(self, gain):
        ratio = 10 ** ((HIGH - LOW) / 10)
        high = gain * 10 ** ((self.fundamental_slope - 1) * (HIGH - LOW) / 20)
        return (ratio * gain - high) / (ratio - 1)

    def write(self, folder: Path, plan=FAST):
        folder.mkdir(parents=True, exist_ok=True)
        points, start, stop = plan.ac_sweep()
        frequency = np.linspace(start, stop, points)
        gain = np.where(frequency < plan.centre_hz, self.small_signal_gain(self.gain),
                        self.small_signal_gain(self.gain_upper)) * 10 ** (self.ac_offset_db / 20)
        ac = np.column_stack([frequency, gain * math.cos(0.3), gain * math.sin(0.3)])
        np.savetxt(folder / POST.AC_FILE, ac, fmt="%.12e", header=" ".join(POST.AC_COLUMNS), comments="")
        for spacing in plan.spacings_hz:
            window = plan.window(spacing)
            time = plan.settle_s + np.arange(self.start_s, round(window / plan.step_s) + 2) * plan.step_s
            if self.wide_step:
                time = np.delete(time, len(time) // 2)
            f1, f2, lower, upper = plan.lines(spacing)
            for power in plan.powers_dbm:
                amplitude = POST.source_amplitude(power) * 10 ** (self.source_error_db / 20)
                source = amplitude * (np.sin(2 * math.pi * f1 * time) + np.sin(2 * math.pi * f2 * time))
                if self.source_spur_db:
                    spur = amplitude * 10 ** (self.source_spur_db / 20)
                    source += spur * np.sin(2 * math.pi * (f1 - 1 / window) * time)
                lines = self.amplitudes(spacing, power)
                frequencies = {"f1": f1, "f2": f2, "lower": lower, "upper": upper}
                output = sum(lines[name] * np.sin(2 * math.pi * f * time + 0.1 * i)
                             for i, (name, f) in enumerate(frequencies.items()))
                if self.floor_margin_db and spacing == plan.spacings_hz[0] and power == LOW:
                    weakest = min(lines.values())
                    spur = weakest * 10 ** (-self.floor_margin_db / 20)
                    output = output + spur * np.sin(2 * math.pi * (lower - 3 / window) * time)  # an empty bin
                table = np.column_stack([time, source, output])
                np.savetxt(folder / POST.wave_file(spacing, power), table, fmt="%.12e",
                           header=" ".join(POST.WAVE_COLUMNS), comments="")
        return folder

    def expected(self):
        found = {}
        for index, (spacing, product_name) in enumerate(self.keys()):
            found[figure_name(spacing, product_name)] = self.iip3_dbm[index]
            found[figure_name(spacing, product_name, True)] = \
                LOW + 2 * (self.iip3_dbm[index] - LOW) / (self.slopes[index] - self.fundamental_slope)
        found["iip3_dbm"] = min(self.iip3_dbm)
        found["iip3_extrapolated_dbm"] = min(v for k, v in found.items() if "extrapolated_" in k)
        found["ip3_slope_min"] = min(self.slopes)
        found["ip3_slope_max"] = max(self.slopes)
        return found


def measured(waves, folder):
    figures, notes = POST.measure(waves.write(folder), FAST)
    return figures, notes


@pytest.mark.parametrize("iip3", [(-8.0, -6.0, -7.0, -9.0), (-9.0, -6.0, -7.0, -8.0),
                                  (-6.0, -9.0, -7.0, -8.0), (-6.0, -8.0, -9.0, -7.0)],
                         ids=["100mhz-upper", "10mhz-lower", "10mhz-upper", "100mhz-lower"])
def test_synthetic_figures_pick_the_lowest(tmp_path, iip3):
    waves = Waves(iip3_dbm=iip3, slopes=(3.05, 2.95, 3.1, 2.9))
    figures, notes = measured(waves, tmp_path)
    expected = waves.expected()
    assert set(figures) == set(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-4), name
    assert len(notes) == 4


@pytest.mark.parametrize("slopes", [(3.1, 2.9, 3.0, 3.0), (2.9, 3.1, 3.0, 3.0), (3.0, 3.0, 2.9, 3.1)])
def test_synthetic_slopes_give_least_and_greatest(tmp_path, slopes):
    figures, _ = measured(Waves(slopes=slopes), tmp_path)
    assert figures["ip3_slope_min"] == pytest.approx(2.9, abs=1e-6)
    assert figures["ip3_slope_max"] == pytest.approx(3.1, abs=1e-6)


# just inside and just past each limit
@pytest.mark.parametrize("change, says", [
    ({"slopes": (3.0, 3.0, 3.19, 3.0)}, None),
    ({"slopes": (3.0, 3.0, 3.21, 3.0)}, "IM3 slope is 3.21"),
    ({"slopes": (2.79, 3.0, 3.0, 3.0)}, "IM3 slope is 2.79"),
    ({"fundamental_slope": 0.91}, None),
    ({"fundamental_slope": 0.89}, "fundamental's slope is 0.89"),
    ({"fundamental_slope": 1.11}, "fundamental's slope is 1.11"),
    ({"ac_offset_db": 0.00095}, None),
    ({"ac_offset_db": -0.00095}, None),
    ({"ac_offset_db": 0.00105}, "off the ac gain"),
    ({"ac_offset_db": -0.00105}, "off the ac gain"),
    ({"floor_margin_db": 20.5}, None),
    ({"floor_margin_db": 19.5}, "noise floor"),
    ({"source_error_db": 0.0009}, None),
    ({"source_error_db": 0.0011}, "not on the bins"),
    ({"source_error_db": -0.0011}, "not on the bins"),
    ({"source_spur_db": -81.0}, None),
    ({"source_spur_db": -79.0}, "off the tone bins"),
    ({"start_s": 0.0}, None),
    ({"start_s": 1.0}, "covers"),
    ({"wide_step": True}, "a step of"),
])
def test_synthetic_limits(tmp_path, change, says):
    waves = Waves(**change)
    if says is None:
        figures, _ = measured(waves, tmp_path)
        assert figures["iip3_dbm"] == pytest.approx(-9.0, abs=1e-3)
    else:
        with pytest.raises(Ip3Error, match=re.escape(says)):
            measured(waves, tmp_path)


def garble_line(path: Path, number: int, text: str):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage, says", [
    (lambda folder: (folder / "ip3_10mhz_m34dbm.txt").unlink(), "missing"),
    (lambda folder: (folder / POST.AC_FILE).unlink(), "missing"),
    (lambda folder: (folder / "ip3_100mhz_m40dbm.txt").write_text(""), "header"),
    (lambda folder: garble_line(folder / "ip3_100mhz_m40dbm.txt", 0, "time v(s) v(in)"), "header"),
    (lambda folder: garble_line(folder / "ip3_100mhz_m40dbm.txt", 500, "1.0e-08 0.1"), "cannot read"),
    (lambda folder: garble_line(folder / "ip3_100mhz_m40dbm.txt", 500, "1.0e-08 0.1 x"), "cannot read"),
    (lambda folder: garble_line(folder / "ip3_100mhz_m40dbm.txt", 500, "1.0e-08 0.1 nan"), "cannot read"),
    (lambda folder: garble_line(folder / POST.AC_FILE, 20, "5.95e9 1.0"), "cannot read"),
    (lambda folder: garble_line(folder / POST.AC_FILE, 21, "5.9501e9 1.0 0.0"), "not a single point"),
    (lambda folder: (folder / "ip3_10mhz_m40dbm.txt").write_text(
        "\n".join((folder / "ip3_10mhz_m40dbm.txt").read_text().splitlines()[:9000])), "covers"),
])
def test_synthetic_missing_or_garbled_files_fail(tmp_path, damage, says):
    folder = Waves().write(tmp_path)
    damage(folder)
    with pytest.raises(Ip3Error, match=re.escape(says)):
        POST.measure(folder, FAST)


def test_script_prints_figures_or_fails_without_any(tmp_path):
    folder = Waves().write(tmp_path / "run", plan=PLAN)
    found = figures_of(post(folder))
    assert found["iip3_dbm"] == pytest.approx(-9.0, abs=1e-3)
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    wanted = {row["figure"].partition(".")[2] for row in rows if row["figure"].startswith("ip3.")}
    assert wanted == {"iip3_dbm"}
    # signoff gives the folder as SIGNOFF_DIR
    assert figures_of(post(env=dict(os.environ, SIGNOFF_DIR=str(folder)))) == found
    (folder / "ip3_10mhz_m40dbm.txt").unlink()
    result = post(folder)
    assert result.returncode == 1 and "missing" in result.stderr
    assert spice.measures(result.stdout) == {}
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert post(env=environment).returncode == 1


# BEHAVIOURAL CIRCUITS IN THE BENCH

def test_plain_cubic_meets_the_closed_form(plain_run):
    _, result = plain_run
    found = figures_of(result)

    # the textbook intercept with the compression of the fundamental by the two tones at the low power
    amplitude_squared = emf_amplitude(LOW) ** 2 / 4
    intercept_squared = 4 * PLAIN.a1 / (3 * abs(PLAIN.a3))
    textbook = 10 * math.log10(intercept_squared / (2 * Z0) / 1e-3)
    assert textbook == pytest.approx(-15.0, abs=1e-9)
    expected = textbook + 10 * math.log10(1 - 3 * amplitude_squared / intercept_squared)
    assert expected - textbook < -0.03  # so a missing compression term would show
    for spacing in PLAN.spacings_hz:
        for product_name in PRODUCTS:
            assert found[figure_name(spacing, product_name)] == pytest.approx(expected, abs=0.01)
    assert found["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert found["ip3_slope_min"] == pytest.approx(3.0, abs=0.002)
    assert found["ip3_slope_max"] == pytest.approx(3.0, abs=0.002)


def test_plain_cubic_meets_a_two_power_extrapolation(plain_run):
    _, result = plain_run
    found = figures_of(result)

    # lines through the closed-form load powers of tone and IM3 at both powers, and where they cross
    def at_load(amplitude_at_in, factor):
        return load_dbm(factor * amplitude_at_in / 2)

    points = {}
    for power in (LOW, HIGH):
        a = emf_amplitude(power) / 2
        points[power] = (at_load(a, PLAIN.a1 + 9 / 4 * PLAIN.a3 * a * a),
                         at_load(a, 3 / 4 * abs(PLAIN.a3) * a * a))
    rise = HIGH - LOW
    slope_tone = (points[HIGH][0] - points[LOW][0]) / rise
    slope_im3 = (points[HIGH][1] - points[LOW][1]) / rise
    expected = LOW + (points[LOW][0] - points[LOW][1]) / (slope_im3 - slope_tone)
    assert slope_tone < 0.97 and slope_im3 == pytest.approx(3.0)
    assert found["iip3_dbm"] - expected > 0.3  # the two estimates differ, so a mix-up would show
    for spacing in PLAN.spacings_hz:
        for product_name in PRODUCTS:
            assert found[figure_name(spacing, product_name, True)] == pytest.approx(expected, abs=0.02)
    assert found["iip3_extrapolated_dbm"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("worst", list(WORST), ids=[f"{s / 1e6:g}mhz-{p}" for s, p in WORST])
def test_cubic_with_memory_picks_the_lowest_product(netlist, tmp_path, worst):
    stand_in = WORST[worst]
    expected = stand_in.expected()
    others = [value for key, value in expected.items() if key != worst]
    assert min(expected, key=expected.get) == worst
    assert min(others) - expected[worst] > 0.5  # the worst stands clear of every other

    found = figures_of(run_bench(netlist, stand_in.cell(), tmp_path))
    for (spacing, product_name), value in expected.items():
        name = figure_name(spacing, product_name)
        assert found[name] == pytest.approx(value, abs=0.02), name
    assert found["iip3_dbm"] == pytest.approx(expected[worst], abs=0.02)


def test_sharp_resonance_fails_the_gain_check(netlist, tmp_path):
    # A series LC of Q 30 resonant at 5.85 GHz before the load. The trapezoidal rule at the fixed
    # 1 ps step runs 6 GHz about 0.012 % high, which moved this response by 0.025 to 0.03 dB, so the
    # bench cannot measure such a device and must say so rather than print its IIP3.
    inductance = 30 * 2 * Z0 / (2 * math.pi * 5.85e9)
    capacitance = 1 / ((2 * math.pi * 5.85e9) ** 2 * inductance)
    cell = PLAIN.cell().replace(f"RO y out {Z0:g}", "\n".join([
        f"RO y m {Z0:g}", f"LF m n {inductance:.12g}", f"CF n out {capacitance:.12g}"]))
    result = run_bench(netlist, cell, tmp_path)
    assert result.returncode == 1 and "off the ac gain" in result.stderr, result.stdout + result.stderr
    assert spice.measures(result.stdout) == {}


def test_linear_device_has_no_im3_above_the_floor(netlist, tmp_path):
    result = run_bench(netlist, LINEAR.cell(), tmp_path)
    assert result.returncode == 1 and "noise floor" in result.stderr, result.stdout + result.stderr
    assert spice.measures(result.stdout) == {}


def test_tones_off_the_bins_fail(netlist, tmp_path):
    # every tone of the bench 1.3 MHz up, about a quarter bin off the 10 MHz window's bins
    def detune(match):
        return f"{match.group(1)}{float(match.group(2)) + 1.3e6:.9e} ]"

    text, count = re.subn(r"^(alter @v[ab]\[sin\] = \[ 0 \S+ )(\S+) \]$", detune, netlist, flags=re.M)
    assert count == 8
    result = run_bench(text, PLAIN.cell(), tmp_path)
    assert result.returncode == 1 and "not on the bins" in result.stderr, result.stdout + result.stderr


@pytest.mark.parametrize("damage, says", [
    (lambda folder: (folder / "ip3_100mhz_m34dbm.txt").unlink(), "missing"),
    (lambda folder: garble_line(folder / "ip3_10mhz_m40dbm.txt", 1000, "garbled"), "cannot read"),
    (lambda folder: (folder / "ip3_10mhz_m34dbm.txt").write_text(
        "\n".join((folder / "ip3_10mhz_m34dbm.txt").read_text().splitlines()[:50000])), "covers"),
])
def test_damaged_bench_output_fails(plain_run, tmp_path, damage, says):
    folder = tmp_path / "copy"
    shutil.copytree(plain_run[0], folder)
    damage(folder)
    result = post(folder)
    assert result.returncode == 1 and says in result.stderr, result.stderr
    assert spice.measures(result.stdout) == {}


# THE LNA ITSELF

def lna_cell() -> str:
    assert LNA_NETLIST.is_file(), f"{LNA_NETLIST.relative_to(ROOT)} is not built; run make"
    return f".include {INDUCTOR_LIBRARY}\n{LNA_NETLIST.read_text()}"


def test_lna_bench_at_tt(netlist, tmp_path):
    result = run_bench(netlist, lna_cell(), tmp_path)
    found = figures_of(result)
    differences = [float(value) for value in re.findall(r"difference ([-+]\d+\.\d+) dB", result.stdout)]
    assert len(differences) == 4, result.stdout
    assert max(abs(value) for value in differences) <= POST.GAIN_TOLERANCE_DB
    assert math.isfinite(found["iip3_dbm"])
    assert 2.8 <= found["ip3_slope_min"] <= found["ip3_slope_max"] <= 3.2
    print(result.stdout)


def sp_deck(cell: str, corner: str) -> str:
    """S21 of CELL between 50 ohm ports, on the points of the bench's ac sweep."""
    points, start, stop = PLAN.ac_sweep()
    chosen = spice.corner(corner)
    return "\n".join([
        f"S21 of the LNA on the ip3 bench's sweep at {corner}", spice.model_lines(corner),
        f".temp {chosen.temp:g}", cell, "X1 in out vdd 0 lna", f"VDD vdd 0 {chosen.vdd:g}",
        f"VP1 in 0 dc 0 ac 1 portnum 1 z0 {Z0:g}", f"VP2 out 0 dc 0 ac 1 portnum 2 z0 {Z0:g}", ".control",
        "set wr_singlescale", "set wr_vecnames", f"sp lin {points} {start:.9e} {stop:.9e}",
        "wrdata s21.txt s_2_1", ".endc", ".end", ""])


@pytest.mark.parametrize("corner", ["tt", "slow_hot", "fast_cold"])
def test_lna_ac_gain_is_half_of_sp_s21_at_the_tones(netlist, tmp_path, corner):
    # The gain check holds the transient against the bench's ac sweep, which drives 1 V behind 50 ohm
    # into a 50 ohm load. That is S21 / 2 of the 50 ohm two-port, so the check stands for one against .sp.
    bench_vdd = float(re.search(r"^\.param vdd=(\S+)$", netlist, re.M)[1])
    assert spice.corner(corner).vdd == pytest.approx(bench_vdd)
    head, _, rest = bench_deck(netlist, lna_cell(), corner).partition("destroy all")
    spice.run(head + rest[rest.index(".endc"):], tmp_path / "ac", "tb_ip3")
    spice.run(sp_deck(lna_cell(), corner), tmp_path / "sp", "sp")

    frequencies = [line for spacing in PLAN.spacings_hz for line in PLAN.tones(spacing)]
    ac = POST.ac_gains(tmp_path / "ac" / POST.AC_FILE, frequencies)
    table = POST.read_table(tmp_path / "sp" / "s21.txt", ("frequency", "s_2_1", "s_2_1"))
    for frequency in frequencies:
        index = np.flatnonzero(np.abs(table[:, 0] - frequency) <= 1.0)
        assert index.size == 1, f"{frequency / 1e9:.6f} GHz is not a single point of the sp sweep"
        s21 = abs(complex(table[index[0], 1], table[index[0], 2]))
        assert s21 > 1.5  # the LNA's gain, so a port left open or swapped shows
        assert 20 * math.log10(ac[frequency] / (s21 / 2)) == pytest.approx(0, abs=1e-5), frequency
