import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from madfeed import spice
from study.lna import ip3_model, kit_devices, lna_network, netlist, transient_check, volterra
from study.lna.volterra import Network, VolterraError, intermod

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "study" / "lna" / "ip3_model.py"

# BEHAVIOURAL STAGE
# A transconductor i = g1 v + g2 v^2 + g3 v^3 of v = v(b) - v(e), driven by an EMF at b (no base
# current), with an emitter impedance Ze = R1 + R2 || C2 whose beat and harmonic values differ.
VT = 0.02585
G1 = 0.04
G2 = G1 / (2 * VT)
G3 = G1 / (6 * VT ** 2)
R1, R2, C2, RL, RS = 10.0, 40.0, 100e-12, 100.0, 50.0


def emitter(f):
    return R1 + R2 / (1 + 2j * math.pi * f * R2 * C2)


def stage(g2=G2, group="stage"):
    network = Network()
    network.resistor("source", "b", "0", RS)
    network.resistor("r1", "e", "m", R1)
    network.resistor("r2", "m", "0", R2)
    network.capacitor("c2", "m", "0", C2)
    network.resistor("load", "c", "0", RL)
    network.polynomial("gm", "gm", group, "current", "c", "e", [("b", "e")], {(1,): G1, (2,): g2, (3,): G3})
    return network


def textbook_im3(fa, fb, beat=True):
    """Output phasor at 2 fa - fb for tones of 1 V EMF, each phasor half the EMF."""
    share = lambda f: 1 / (1 + G1 * emitter(f))
    feedback = lambda f: emitter(f) / (1 + G1 * emitter(f))
    second = (2 * feedback(fa - fb) if beat else 0) + feedback(2 * fa)
    epsilon = 3 * G3 - 2 * G2 ** 2 * second
    current = epsilon * share(fa) ** 2 * share(-fb) * 0.5 ** 3 / (1 + G1 * emitter(2 * fa - fb))
    return -RL * current


def test_degenerated_stage_matches_the_textbook_expression():
    f1, f2 = 1.0e9, 1.05e9
    result = intermod(stage(), "b", RS, "c", f1, f2)
    assert result.im3_lower == pytest.approx(textbook_im3(f1, f2), rel=1e-9)
    assert result.im3_upper == pytest.approx(textbook_im3(f2, f1), rel=1e-9)
    assert result.gain_low == pytest.approx(-RL * G1 / (1 + G1 * emitter(f1)), rel=1e-12)


def test_beat_terms_dropped_match_the_expression_without_them():
    f1, f2 = 1.0e9, 1.05e9
    result = intermod(stage(), "b", RS, "c", f1, f2, drop=((1, -1), (-1, 1)))
    assert result.im3_lower == pytest.approx(textbook_im3(f1, f2, beat=False), rel=1e-9)
    assert result.im3_upper == pytest.approx(textbook_im3(f2, f1, beat=False), rel=1e-9)


def test_memoryless_cubic_has_the_hand_intercept():
    network = Network()
    network.resistor("source", "b", "0", RS)
    network.resistor("load", "c", "0", RL)
    network.polynomial("gm", "gm", "stage", "current", "c", "0", [("b", "0")], {(1,): G1, (3,): G3})
    result = intermod(network, "b", RS, "c", 2.0e9, 2.01e9)

    # IM3 is 3/4 g3 A^3 against g1 A, so the EMF amplitude at the intercept is sqrt(4 g1 / (3 g3))
    emf_squared = 4 * G1 / (3 * G3)
    expected = 10 * math.log10(emf_squared / (8 * RS) / 1e-3)
    for product in ("lower", "upper"):
        assert result.iip3_dbm(product) == pytest.approx(expected, abs=1e-9)


def test_products_are_named_by_frequency_whatever_the_order_of_the_tones():
    low, high = 1.0e9, 1.5e9
    forward = intermod(stage(), "b", RS, "c", low, high)
    backward = intermod(stage(), "b", RS, "c", high, low)
    assert backward.im3_lower == pytest.approx(forward.im3_lower, rel=1e-12)
    assert backward.im3_upper == pytest.approx(forward.im3_upper, rel=1e-12)
    assert forward.im3_lower == pytest.approx(textbook_im3(low, high), rel=1e-9)
    assert forward.im3_upper == pytest.approx(textbook_im3(high, low), rel=1e-9)

    # the two products differ by half a decibel here, far beyond the tolerance, so a swap would show
    assert abs(forward.iip3_dbm("lower") - forward.iip3_dbm("upper")) > 0.3


def test_one_group_alone_equals_a_network_where_the_other_is_linear():
    def cascade(second_g2):
        network = stage(group="first")
        network.resistor("r3", "x", "0", 200.0)
        network.polynomial("gm2", "gm2", "second", "current", "x", "0", [("c", "0")],
                           {(1,): 0.01, (2,): second_g2, (3,): 0.05})
        return network

    alone = intermod(cascade(0.3), "b", RS, "x", 1.0e9, 1.05e9, groups={"first"})
    reference_network = cascade(0.0)
    reference_network.elements = [e for e in reference_network.elements if e.group == "first"]
    reference = intermod(reference_network, "b", RS, "x", 1.0e9, 1.05e9)
    assert alone.im3_lower == pytest.approx(reference.im3_lower, rel=1e-12)
    assert alone.im3_upper == pytest.approx(reference.im3_upper, rel=1e-12)


def test_impedance_of_a_hand_network():
    network = Network()
    network.resistor("r", "a", "m", 100.0)
    network.capacitor("c", "m", "0", 1e-12)
    network.inductor("l", "m", "0", 1e-9)
    f = 3e9
    w = 2 * math.pi * f
    expected = 100.0 + 1 / (1j * w * 1e-12 + 1 / (1j * w * 1e-9))
    assert network.impedance("a", f) == pytest.approx(expected, rel=1e-12)
    assert network.impedance("a", f, without={"l"}) == pytest.approx(100.0 + 1 / (1j * w * 1e-12), rel=1e-12)


# BROKEN INPUTS

def test_engine_refuses_broken_elements_and_tones():
    network = stage()
    with pytest.raises(VolterraError, match="resistance"):
        network.resistor("bad", "a", "0", -1.0)
    with pytest.raises(VolterraError, match="exponents"):
        network.polynomial("bad", "bad", "x", "current", "c", "e", [("b", "e")], {(1, 0): 1.0})
    with pytest.raises(VolterraError, match="not finite"):
        network.polynomial("bad", "bad", "x", "current", "c", "e", [("b", "e")], {(2,): math.nan})
    with pytest.raises(VolterraError, match="kind"):
        network.polynomial("bad", "bad", "x", "voltage", "c", "e", [("b", "e")], {(2,): 1.0})
    with pytest.raises(VolterraError, match="distinct"):
        intermod(network, "b", RS, "c", 1e9, 1e9)
    with pytest.raises(VolterraError, match="unknown"):
        intermod(network, "b", RS, "c", 1e9, 1.1e9, groups={"nothing"})


def test_floating_node_is_refused():
    network = stage()
    network.resistor("island", "p", "q", 10.0)
    with pytest.raises(VolterraError, match="singular"):
        intermod(network, "b", RS, "c", 1e9, 1.1e9)


def test_missing_and_garbled_netlists_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="missing"):
        netlist.read_netlist(tmp_path / "absent.spice")
    broken = {
        "neither a kit device": ".subckt lna IN OUT VDD VSS\nXA IN OUT mystery w=1u\n.ends\n",
        "SPICE number": ".subckt lna IN OUT VDD VSS\nXR IN OUT VSS rppd w=wide l=1u\n.ends\n",
        "not closed": ".subckt lna IN OUT VDD VSS\nXR IN OUT VSS rppd w=1u l=1u\n",
        "nodes": ".subckt lna IN OUT VDD VSS\nXR IN VSS rppd w=1u l=1u\n.ends\n",
    }
    for message, text in broken.items():
        path = tmp_path / "broken.spice"
        path.write_text(text)
        with pytest.raises(netlist.NetlistError, match=message):
            netlist.read_netlist(path)


def edited(text, pattern, replacement):
    """TEXT with PATTERN replaced once; a pattern that no longer matches fails the test."""
    result, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
    assert count == 1, f"{pattern!r} not found"
    return result


def test_sizing_that_disagrees_with_the_netlist_fails(tmp_path):
    text = (ROOT / "designs" / "lna.toml").read_text()
    instances = netlist.read_netlist(ROOT / "build" / "lna" / "lna.spice")
    stale = tmp_path / "stale.toml"
    stale.write_text(edited(text, r"^re1 = \{ w = [0-9.]+", "re1 = { w = 12.0"))
    with pytest.raises(netlist.NetlistError, match="stale"):
        netlist.check_sizing(instances, netlist.read_sizing(stale))
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(edited(text, r"^q1 = \{ nx = (\d+) \}", r"q1 = { nx = \1"))
    with pytest.raises(netlist.NetlistError):
        netlist.read_sizing(garbled)
    missing = tmp_path / "missing.toml"
    missing.write_text(edited(text, r"^r2 = \{", "r_two = {"))
    with pytest.raises(netlist.NetlistError):
        netlist.check_sizing(instances, netlist.read_sizing(missing))


def test_unknown_corner_and_broken_sweeps_fail(tmp_path):
    with pytest.raises(kit_devices.KitError, match="unknown"):
        kit_devices.corner("typical")
    names = ["@a[ic]", "@a[ib]"]
    with pytest.raises(kit_devices.KitError, match="missing"):
        kit_devices.read_sweep(tmp_path / "absent.txt", names)
    short = tmp_path / "short.txt"
    short.write_text(" ".join(names) + "\n1 2\n3 4\n")
    with pytest.raises(kit_devices.KitError, match="rows"):
        kit_devices.read_sweep(short, names)
    other = tmp_path / "other.txt"
    other.write_text("@b[ic] @b[ib]\n1 2\n")
    with pytest.raises(kit_devices.KitError, match="lacks"):
        kit_devices.read_sweep(other, names)


def test_a_fit_that_cannot_follow_the_data_fails():
    generator = np.random.default_rng(7)
    points = generator.uniform(-0.01, 0.01, size=(200, 2))
    values = np.exp(points[:, 0] / VT) + 1e-3 * generator.standard_normal(200)
    with pytest.raises(kit_devices.KitError, match="fit"):
        kit_devices.fit(points, values, kit_devices.plane_monomials(6), (0.01, 0.01), "noisy")


def test_the_script_fails_cleanly_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt", "--no-levers", "--out", str(tmp_path),
                             "--netlist", str(tmp_path / "absent.spice")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_bench_figures_of_another_netlist_are_not_used(tmp_path):
    design = ip3_model.read_design()
    folder = tmp_path / "tt"
    folder.mkdir()
    text = edited(design.text, r"^(XRE1 e1 VSS VSS rppd) w=[0-9.e-]+", r"\1 w=12.0e-6")
    (folder / "cells.spice").write_text(text)
    (folder / "post.log").write_text("\n".join(f"{ip3_model.figure_name(s, p)} = 99.0" for s in ip3_model.SPACINGS_HZ
                                               for p in ip3_model.PRODUCTS))
    figures, source = ip3_model.bench_figures("tt", design, tmp_path)
    assert figures is None or all(value != 99.0 for value in figures.values())


# KIT DEVICES

def test_hbt_model_against_the_kit_at_low_frequency_and_at_6_ghz(tmp_path):
    """The degenerated stage: gain against ngspice ac, and the self-heated transconductance against DC sweeps."""
    text = transient_check.DEGENERATED_HBT
    instances = netlist.flatten(text)
    op = kit_devices.operating_point(instances, text, "tt", tmp_path / "op", (6e9,))
    fits = kit_devices.fit_devices(op, instances, tmp_path / "fit")
    keys = {d.path: d.name[1:] for d in instances}
    model = lna_network.build(instances, keys, op, fits, stages={"device": ("q",)})
    gain = ip3_model.model_gain(model.network, 6e9)
    assert 20 * math.log10(abs(gain / op.gains[0])) == pytest.approx(0, abs=0.01)

    # terminal transconductance of the device alone with its emitter grounded, at 1 Hz and from DC sweeps
    device = next(d for d in instances if d.kind == "npn13g2")
    vb, vc, ve = (op.node(device.nodes[k]) for k in ("b", "c", "e"))
    found = {}
    for thermal in (True, False):
        network = Network()
        lna_network.add_hbt(network, device, op, fits[device.path], "q", thermal,
                            nodes={"c": "c", "b": "b", "e": "0", "bulk": "0"})
        network.resistor("drive", "b", "0", 1e-6)
        network.resistor("short", "c", "0", 1e-6)
        injection = np.zeros(len(network.index), dtype=complex)
        injection[network.node("b")] = 1e6
        voltages = network.solve(1.0, injection)
        found[thermal] = -voltages[network.node("c")] / 1e-6
    step = 5e-4
    deck = "\n".join([
        "self-heated transconductance", spice.model_lines("tt"), ".temp 27",
        f"XQ c b 0 0 npn13G2 Nx={device.params['nx']:g}", f"VB b 0 {vb - ve}", f"VC c 0 {vc - ve}",
        ".options reltol=1e-12 abstol=1e-18 vntol=1e-12", ".control", "set wr_singlescale", "option numdgt=15",
        f"dc VB {vb - ve - step} {vb - ve + step} {step}", "wrdata sweep.txt -i(vc)", ".endc", ".end", ""])
    spice.run(deck, tmp_path / "dc", "dc")
    currents = np.loadtxt(tmp_path / "dc" / "sweep.txt")[:, 1]
    kit = (currents[2] - currents[0]) / (2 * step)
    assert found[True].real == pytest.approx(kit, rel=2e-3)

    # self-heating raises the transconductance at low frequency by a few percent, which the check resolves
    assert found[True].real / found[False].real - 1 > 0.02


# THE LNA AGAINST THE BENCH

def test_lna_model_within_2_db_of_the_bench_at_tt(tmp_path):
    netlist_path = ROOT / "build" / "lna" / "lna.spice"
    assert netlist_path.is_file(), f"{netlist_path} is missing; run make"
    env = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    result = subprocess.run([sys.executable, str(SCRIPT), "--corners", "tt", "--no-levers", "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, env=env)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    summary = json.loads((tmp_path / "ip3_model.json").read_text())["tt"]
    assert summary["bench"], summary["bench_source"]
    for name, bench in summary["bench"].items():
        assert abs(summary["model"][name] - bench) <= ip3_model.AGREEMENT_DB, name

    # the linear network against ngspice ac, and the fits against the kit's own figures
    for row in summary["gain_check"]:
        assert abs(row["model_db"] - row["ngspice_db"]) <= ip3_model.GAIN_AGREEMENT_DB
        assert abs(row["phase_deg"]) <= 0.2
    assert max(summary["fit_check"].values()) < 1e-3
    assert (tmp_path / "ip3_model.txt").read_text().startswith("IIP3 model of the LNA")


def test_the_other_buffers_table_is_left_out_but_a_stray_element_is_not(tmp_path):
    """A variant's sizing may keep the buffer it does not draw; that table names no device, while an
    element of the sheet's own level that the netlist lacks still fails."""
    text = (ROOT / "designs" / "lna.toml").read_text()
    instances = netlist.read_netlist(ROOT / "build" / "lna" / "lna.spice")
    other = tmp_path / "other.toml"
    other.write_text(text + "\n[common_emitter]\nq3 = { nx = 8, devices = 2 }\nre3 = { w = 9.925, l = 1.0 }\n")
    claimed = netlist.check_sizing(instances, netlist.read_sizing(other))
    assert "re3" not in claimed.values()
    stray = tmp_path / "stray.toml"
    stray.write_text(edited(text, r"^buffer = .*$", 'buffer = "follower"\nrx = { w = 1.0, l = 2.0 }'))
    with pytest.raises(netlist.NetlistError, match="rx"):
        netlist.check_sizing(instances, netlist.read_sizing(stray))
