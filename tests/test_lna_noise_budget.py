import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from madfeed import spice
from study.lna import noise_budget as budget_module
from study.lna import noise_model
from study.lna.noise_budget import NoiseError

T0 = 290.0
Z0 = 50.0
SLOW_HOT_KELVIN = 85 + 273.15
BOLTZMANN = 1.380649e-23


def lna_cell(*lines):
    return "\n".join([".subckt lna in out vdd vss", *lines, ".ends"])


# 3 dB tee between 50 ohm ports, series arms first and last
SERIES_IN, SHUNT, SERIES_OUT = 8.55, 141.9, 8.55
PAD = lna_cell(f"R1 in m {SERIES_IN}", f"R2 m vss {SHUNT}", f"R3 m out {SERIES_OUT}")
RISING_NF = lna_cell("C1 in vss 0.4p", "R1 in out 30")
FALLING_NF = lna_cell("C1 in out 0.3p", "R1 out vss 100")


def parallel(*values):
    return 1 / sum(1 / v for v in values)


def pad_terms_by_hand(kelvin):
    """Each resistor's term of F - 1 for the tee between a 290 K source and a noiseless load."""
    middle = parallel(SHUNT, SERIES_OUT + Z0)
    gain = middle / (Z0 + SERIES_IN + middle) * Z0 / (SERIES_OUT + Z0)  # v(out) / v(source)
    seen_from_out = SERIES_OUT + parallel(SHUNT, SERIES_IN + Z0)
    to_out = {
        "r1": gain,  # in series with the source
        "r3": Z0 / (Z0 + seen_from_out),
    }
    ratio = kelvin / T0
    terms = {name: ratio * value * abs(to_out[name] / gain) ** 2 / Z0
             for name, value in (("r1", SERIES_IN), ("r3", SERIES_OUT))}
    node = parallel(SHUNT, SERIES_IN + Z0, SERIES_OUT + Z0) * Z0 / (SERIES_OUT + Z0)
    terms["r2"] = ratio * abs(node / gain) ** 2 / (SHUNT * Z0)
    return terms, 1 / (4 * abs(gain) ** 2)  # available loss, both ports matched


@pytest.fixture(scope="module")
def pad_run(tmp_path_factory):
    return budget_module.simulate(PAD, "slow_hot", tmp_path_factory.mktemp("pad"))


@pytest.fixture(scope="module")
def lna_study(tmp_path_factory):
    """The study of the design at slow_hot; a missing netlist fails here, never skips."""
    return budget_module.study("slow_hot", tmp_path_factory.mktemp("lna"))


# EXTRACTION ON A KNOWN CIRCUIT

@pytest.mark.parametrize("ghz", [2, 10])
def test_pad_terms_match_the_hand_split(pad_run, ghz):
    expected, loss = pad_terms_by_hand(SLOW_HOT_KELVIN)
    # the hand split itself adds up to F - 1 = (L - 1) T / T0 of a matched pad
    assert sum(expected.values()) == pytest.approx((loss - 1) * SLOW_HOT_KELVIN / T0, rel=1e-6)
    assert 10 * math.log10(loss) == pytest.approx(3.0, abs=0.01)

    found = budget_module.budget(pad_run.data, ghz)
    table = budget_module.grouped(found.terms, rows=None)
    assert set(table) == set(expected)
    for name, value in expected.items():
        assert table[name] == pytest.approx(value, rel=1e-3), name
    # the two series arms differ by their place, so a swap would fail
    assert expected["r3"] > 1.5 * expected["r1"]


def test_pad_terms_add_up_to_f_minus_one(pad_run):
    found = budget_module.budget(pad_run.data, 6)
    assert found.sum_of_terms == pytest.approx(found.factor_minus_one, rel=1e-4)
    assert found.nf_db == pytest.approx(pad_run.bench_nf_max_db, abs=0.01)


def test_lna_terms_add_up_and_every_term_has_a_row(lna_study):
    run, rows = lna_study
    for simulated, _ in rows:
        assert simulated.sum_of_terms == pytest.approx(simulated.factor_minus_one, rel=1e-3)
        table = budget_module.grouped(simulated.terms)
        assert sum(table.values()) == pytest.approx(simulated.sum_of_terms, rel=1e-9)
        assert not [label for label in table if label.startswith("other:")]
    assert rows[-1][0].nf_db == pytest.approx(budget_module.worst(run.data)[1], abs=0.01)


@pytest.mark.parametrize("element, leaf, kind, label", [
    ("xq1", "qnpn13g2", "rbi", "Q1 rbx and rbi"),
    ("xq1", "rsub", "thermal", "Q1 other sources"),
    ("xq2c", "qnpn13g2", "ic", "Q2 collector shot noise"),
    ("xqb2", "qnpn13g2", "ic", "Q2 bias (RR2, QB2, REB2, RB2)"),
    ("xre2b", "nr1", "body thermal noise", "Re2"),
    ("xbuf.xms", "nsg13_lv_nmos", "idid", "output (sink, its bias, Cout)"),
    ("xbuf.xlg", "r0", "thermal", "buffer (CC3, Lg, snubber, RB3, Q3)"),
    ("xnew", "", "thermal", "other: xnew"),
])
def test_row_labels(element, leaf, kind, label):
    assert budget_module.row_label(element, leaf, kind) == label


# WORST POINT AND LARGEST TERMS

def noise_figure_db(abcd, kelvin, zs=Z0):
    a, b, c, d = abcd.ravel()
    z_out = (b + d * zs) / (a + c * zs)
    available_gain = zs * abs(1 / (a + c * zs)) ** 2 / z_out.real
    return 10 * math.log10(1 + (1 / available_gain - 1) * kelvin / T0)


def rising_abcd(f):
    shunt = np.array([[1, 0], [2j * math.pi * f * 0.4e-12, 1]])
    return shunt @ np.array([[1, 30], [0, 1]])


def falling_abcd(f):
    series = np.array([[1, 1 / (2j * math.pi * f * 0.3e-12)], [0, 1]])
    return series @ np.array([[1, 0], [1 / 100, 1]])


WORST_CASES = [(RISING_NF, rising_abcd, 10), (FALLING_NF, falling_abcd, 2)]


@pytest.mark.parametrize("cell, abcd, worst_ghz", WORST_CASES, ids=["rising", "falling"])
def test_worst_point_in_both_orders(tmp_path, cell, abcd, worst_ghz):
    kelvin = SLOW_HOT_KELVIN
    curve = [noise_figure_db(abcd(f), kelvin) for f in np.linspace(2e9, 10e9, 81)]
    assert max(curve) == pytest.approx(noise_figure_db(abcd(worst_ghz * 1e9), kelvin))
    run = budget_module.simulate(cell, "slow_hot", tmp_path)
    ghz, nf = budget_module.worst(run.data)
    assert ghz == pytest.approx(worst_ghz)
    assert nf == pytest.approx(max(curve), abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_in_both_orders(order):
    table = dict(list({"a": 0.1, "b": 0.4, "c": 0.3, "d": 0.2}.items())[::order])
    assert budget_module.largest(table, 2) == [("b", 0.4), ("c", 0.3)]


# MISSING AND GARBLED OUTPUT

def garbled_copy(source: Path, folder: Path, change) -> Path:
    path = folder / "garbled.raw"
    path.write_text(change(source.read_text()))
    return path


def values_part(text, change):
    head, mark, values = text.partition("\nValues:\n")
    return head + mark + change(values)


@pytest.mark.parametrize("change", [
    lambda text: values_part(text, lambda v: v.rsplit(None, 1)[0] + "\n"),  # truncated
    lambda text: values_part(text, lambda v: re.sub(r"\d\.\d+e-\d+", "garbage", v, count=1)),
    lambda text: values_part(text, lambda v: re.sub(r"\d\.\d+e-\d+", "nan", v, count=1)),
    lambda text: text.replace("No. Points: 81", "No. Points: 80"),
    lambda text: text.replace("Flags: real", "Flags: complex"),
    lambda text: text.partition("\nValues:\n")[0],  # no values
    lambda text: "",
], ids=["truncated", "word", "nan", "points", "complex", "no-values", "empty"])
def test_garbled_raw_fails(pad_run, tmp_path, change):
    raw = pad_run.folder / budget_module.RAW_NAME
    with pytest.raises(NoiseError):
        budget_module.spectra(*budget_module.read_raw(garbled_copy(raw, tmp_path, change)))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(NoiseError, match="no noise output"):
        budget_module.read_raw(tmp_path / "noise.raw")


@pytest.mark.parametrize("rename", ["inoise_spectrum", "onoise_spectrum", "frequency"])
def test_missing_vector_fails(pad_run, rename):
    names, table = pad_run_raw(pad_run)
    names = [f"{n}_gone" if n == rename else n for n in names]
    with pytest.raises(NoiseError, match=rename):
        budget_module.spectra(names, table)


def pad_run_raw(run):
    return budget_module.read_raw(run.folder / budget_module.RAW_NAME)


def test_device_that_does_not_add_up_fails(pad_run):
    names, table = pad_run_raw(pad_run)
    table = table.copy()
    table[:, names.index("onoise_r.x1.r2_thermal")] *= 1.01
    with pytest.raises(NoiseError, match="r.x1.r2"):
        budget_module.spectra(names, table)


def test_devices_that_do_not_add_up_to_the_total_fail(pad_run):
    names, table = pad_run_raw(pad_run)
    table = table.copy()
    table[:, names.index("onoise_spectrum")] *= 1.01
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        budget_module.spectra(names, table)


def test_frequency_off_the_sweep_fails(pad_run):
    with pytest.raises(NoiseError, match="2.05 GHz"):
        budget_module.budget(pad_run.data, 2.05)


def test_bench_without_its_noise_line_fails(tmp_path):
    bench = budget_module.read_text(budget_module.BENCH, "noise bench netlist")
    broken = re.sub(r"^noise .*$", "", bench, flags=re.M)
    with pytest.raises(NoiseError, match="noise lines"):
        budget_module.simulate(PAD, "slow_hot", tmp_path, bench=broken)


def test_bench_without_lna_fails():
    with pytest.raises(NoiseError, match="lna subcircuits"):
        budget_module.noise_deck("title\nX1 in out vdd 0 lna\n.end\n", PAD, "tt")


def test_missing_netlist_fails(tmp_path):
    design = tmp_path / "lna.toml"
    design.write_text("")
    with pytest.raises(NoiseError, match="not found"):
        budget_module.design_netlist(tmp_path / "lna.spice", design)


def test_netlist_older_than_its_design_fails(tmp_path):
    netlist, design = tmp_path / "lna.spice", tmp_path / "lna.toml"
    netlist.write_text(PAD.replace("lna in out vdd vss", "lna IN OUT VDD VSS"))
    design.write_text("")
    os.utime(netlist, (1_000_000, 1_000_000))
    with pytest.raises(NoiseError, match="older"):
        budget_module.design_netlist(netlist, design)


def test_op_probe_of_a_missing_device_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        budget_module.simulate(PAD, "slow_hot", tmp_path, {("x1.xq9", "gm"): "@q.x1.xq9.qnpn13g2[gm]"})


def test_unknown_cell_fails():
    with pytest.raises(noise_model.ModelError, match="no element"):
        noise_model.probes(noise_model.flatten(lna_cell("XA in out vss mystery")))


# HAND MODEL

def test_ngspice_puts_rbp_noise_across_re(tmp_path):
    cell = lna_cell("C1 in b 2p", "RF c b 2k", "RC vdd c 300", "XQ1 c b vss vss npn13G2 Nx=4", "C2 c out 2p")
    names = ("re", "rbp", "xre", "xrbp", "tnom")
    probes = {("x1.xq1", name): f"@x1.xq1:npn13g2_nx_vbic[{name}]" for name in names}
    run = budget_module.simulate(cell, "slow_hot", tmp_path, probes)
    card = {name: run.op["x1.xq1", name] for name in names}
    ratio = SLOW_HOT_KELVIN / (card["tnom"] + 273.15)
    re_hot, rbp_hot = card["re"] * ratio ** card["xre"], card["rbp"] * ratio ** card["xrbp"]
    terms = budget_module.budget(run.data, 10).terms
    # a noise current 4kT/R across re scales as 1/R, which the hand model copies
    found = terms["xq1", "qnpn13g2", "rbp"] / terms["xq1", "qnpn13g2", "re"]
    assert found == pytest.approx(re_hot / rbp_hot, rel=0.01)


def test_hand_network_splits_the_pad_by_hand():
    net = noise_model.Network()
    kelvin = SLOW_HOT_KELVIN
    pad = (("r1", "in", "m", SERIES_IN), ("r2", "m", "0", SHUNT), ("r3", "m", "out", SERIES_OUT))
    for name, a, b, value in pad:
        net.conductance(a, b, 1 / value)
        net.noise(name, "", "thermal", (a, b), 4 * BOLTZMANN * kelvin / value)
    found = noise_model.solve(net, 6e9, Z0, Z0, T0)
    expected, _ = pad_terms_by_hand(kelvin)
    for source, value, _ in found.terms:
        assert value == pytest.approx(expected[source.element], rel=1e-9), source.element


def test_hand_model_within_limit_at_slow_hot_10_ghz(lna_study):
    run, rows = lna_study
    simulated, hand = rows[-1]
    assert simulated.ghz == 10 and run.corner == "slow_hot"
    hand_db = 10 * math.log10(1 + hand.factor_minus_one)
    assert abs(hand_db - simulated.nf_db) < budget_module.HAND_LIMIT_DB, (hand_db, simulated.nf_db)
