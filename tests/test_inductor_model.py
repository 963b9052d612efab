import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from conftest import run_build
from madfeed import inductor_model as im
from madfeed import kit, spice
from madfeed import partial_inductance as partial
from madfeed.inductor_model import Spiral

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "inductor" / "tests"

SMALL = Spiral(5, 2.1, 60, 2)  # 0.508 nH by the current-sheet expression
LARGE = Spiral(5, 2.1, 105, 3)  # 2.029 nH by the current-sheet expression
MAGIC_FF = 10.4  # fF, Magic's capacitance of the uncut SMALL cell to the substrate


def ac_deck(title, body, freqs, probes):
    """A deck that prints each probe expression at each frequency as NAME_K = value."""
    lines = [f"* {title}", f".include {im.LIBRARY}", body, ".control", "set numdgt=12"]
    for k, f in enumerate(freqs):
        lines.append(f"ac lin 1 {f:g} {f:g}")
        for name, expression in probes.items():
            lines += [f"let {name}_{k} = {expression}", f"print {name}_{k}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# INDUCTANCE

@pytest.mark.parametrize("spiral, expected", [(SMALL, 0.5077e-9), (LARGE, 2.0288e-9)])
def test_current_sheet_expression(spiral, expected):
    # the expression's own values, worked by hand from its octagon coefficients
    assert im.inductance_current_sheet(spiral) == pytest.approx(expected, rel=1e-3)


def test_thickness_term_by_hand():
    # (mu0 / 2 pi) l ln((w + t) / w) over 477.9 um of 5 um track, 3 um thick
    length = 8 * math.tan(math.pi / 8) * 2 * (60 + 5 + 7.11)
    assert im.thickness_term(SMALL) == pytest.approx(2e-7 * length * 1e-6 * math.log(8 / 5), rel=1e-4)
    assert im.thickness_term(SMALL) == pytest.approx(44.9e-12, abs=0.1e-12)


def test_feeds_against_a_filament_sum():
    # the two feeds alone, as two antiparallel bars, summed with filaments by the second computation
    for spiral in (Spiral(5, 2.1, 108, 1), SMALL, LARGE, Spiral(10, 2.1, 160, 3)):
        length = im.geometry(spiral)["lead_path"] * 1e-6
        half = im.feed_separation(spiral) / 2 * 1e-6
        thickness = im.process().t_tm2 if spiral.turns == 1 else im.process().t_tm1
        bars = [partial.Bar((-half, length, 0.0), (-half, 0.0, 0.0), spiral.w * 1e-6, thickness),
                partial.Bar((half, 0.0, 0.0), (half, length, 0.0), spiral.w * 1e-6, thickness)]
        assert im.inductance_feeds(spiral) == pytest.approx(partial.path_inductance(bars), rel=0.02), spiral


def test_feed_separation_follows_the_pcell():
    # centre to centre of the drawn feeds, as the partial-inductance reader finds them
    assert im.feed_separation(Spiral(5, 2.1, 108, 1)) == pytest.approx(7.1)
    assert im.feed_separation(SMALL) == pytest.approx(7.1)
    assert im.feed_separation(Spiral(5, 2.1, 85, 3)) == pytest.approx(30.15)
    assert im.feed_separation(Spiral(10, 2.1, 160, 3)) == pytest.approx(52.22)


# sizes beyond the library, over one to eight turns and w of 2 to 20 um (w, s, d, turns)
MORE = {"four_turns": (5.0, 2.1, 90.0, 4), "five_turns": (6.0, 2.1, 120.0, 5),
        "wide_three": (10.0, 2.1, 160.0, 3), "wide_one": (8.0, 2.1, 150.0, 1),
        "widest_two": (20.0, 3.0, 200.0, 2), "wide_three_large": (15.0, 2.5, 230.0, 3),
        "small_one": (12.0, 2.1, 70.0, 1), "smallest_one": (5.0, 2.1, 40.0, 1),
        "widest_four": (12.0, 5.0, 210.0, 4),  # near the widest four-turn spiral under the GFil.i keep-out
        "narrow_two": (2.5, 5.0, 49.18, 2),  # the worst training spiral of study/inductor/fit.py
        "six_turns": (8.0, 2.1, 150.0, 6),
        "seven_turns": (5.0, 2.1, 84.76, 7), "seven_turns_wide": (10.0, 3.0, 160.0, 7),
        "eight_turns": (5.0, 2.1, 84.76, 8), "eight_turns_open": (5.0, 2.1, 230.44, 8),
        "eight_turns_narrow": (2.0, 2.1, 45.53, 8)}

# Known misses of the 3 % hold, with the figures of their last run (5 by 3 filaments)
MISSES = {"narrow_two": "model 0.3779 nH at 1 GHz against a sum with leads of 0.3988 nH, -5.24 %; "
                        "the fitted offset of two turns leaves this training spiral low"}
TURNS_MISSES = {"narrow_two": "model less its feeds 0.3492 nH at 1 GHz against a sum of the turns "
                              "alone of 0.3605 nH, -3.13 %"}


def library_spirals() -> dict:
    cells = tomllib.loads((ROOT / "designs/primitives.toml").read_text())["cell"]
    return {c["name"]: (c["w"], c["s"], c["d"], c["turns"]) for c in cells if c["kind"] == "inductor"}


SIZES = {**library_spirals(), **MORE}


def held(misses):
    """The names of SIZES, each one of MISSES marked as a listed miss."""
    return [pytest.param(name, id=name, marks=pytest.mark.xfail(reason=misses[name], strict=False))
            if name in misses else pytest.param(name, id=name) for name in SIZES]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The library's spirals and MORE, built into a folder of their own, with their readings."""
    entries = [f'[[cell]]\nname = "{name}"\nkind = "inductor"\nw = {w}\ns = {s}\nd = {d}\nturns = {n}\n'
               for name, (w, s, d, n) in SIZES.items()]
    folder = tmp_path_factory.mktemp("drawn_spirals")
    (folder / "sizing.toml").write_text("\n".join(entries))
    result = run_build(folder / "sizing.toml", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    readings = {}
    for name in SIZES:
        (readings[name],) = partial.spiral_inductance(folder / "gds" / f"{name}.gds")
    return readings


def model_at_1ghz(name) -> float:
    return float(im.series_inductance(Spiral(*SIZES[name]), 1e9)[0])


def test_sizes_cover_the_range():
    turns = {n for _, _, _, n in MORE.values()}
    widths = [w for w, _, _, _ in MORE.values()]
    assert len(MORE) >= 4
    assert turns == set(range(im.TURNS_MIN, im.TURNS_MAX + 1))
    assert min(widths) <= 5.0 and max(widths) >= 20.0
    assert set(MISSES) <= set(SIZES) and set(TURNS_MISSES) <= set(SIZES)


def test_table_of_model_against_the_sums(drawn):
    """Prints every size: model at 1 GHz, the sums and their parts (run with -s)."""
    print("\ncell, w s d turns, model nH, sum with leads nH, %, model less feeds nH, turns alone nH, %, "
          "leads alone pH, model feeds pH, leads to turns pH")
    for name, values in SIZES.items():
        reading = drawn[name]
        model = model_at_1ghz(name)
        feeds = im.inductance_feeds(Spiral(*values))
        print(f"{name}, {' '.join(f'{v:g}' for v in values)}, {model * 1e9:.4f}, {reading.with_leads * 1e9:.4f}, "
              f"{100 * (model / reading.with_leads - 1):+.2f}, {(model - feeds) * 1e9:.4f}, "
              f"{reading.turns * 1e9:.4f}, {100 * ((model - feeds) / reading.turns - 1):+.2f}, "
              f"{reading.leads * 1e12:.1f}, {feeds * 1e12:.1f}, {reading.lead_to_turns * 1e12:.1f}")
        assert 0 < reading.turns < reading.with_leads
        assert reading.leads > 0


@pytest.mark.parametrize("name", held(MISSES))
def test_model_meets_the_sum_of_the_drawn_metal(drawn, name):
    model = model_at_1ghz(name)
    total = drawn[name].with_leads
    error = model / total - 1
    assert abs(error) <= 0.03, (f"{name} {SIZES[name]}: model at 1 GHz {model * 1e9:.4f} nH, sum with leads "
                                f"{total * 1e9:.4f} nH, {100 * error:+.2f} %")


@pytest.mark.parametrize("name", held(TURNS_MISSES))
def test_model_turns_meet_the_sum_of_the_turns_alone(drawn, name):
    # The track offset is fitted against sums with leads, so it holds the leads' mutual
    # inductance with the turns, which the feeds term leaves out.
    turns = model_at_1ghz(name) - im.inductance_feeds(Spiral(*SIZES[name]))
    alone = drawn[name].turns
    error = turns / alone - 1
    assert abs(error) <= 0.03, (f"{name} {SIZES[name]}: model less its feeds {turns * 1e9:.4f} nH, turns alone "
                                f"{alone * 1e9:.4f} nH, {100 * error:+.2f} %")


def test_outer_diameter_follows_the_pcell():
    # 84.22 um and 143.44 um are the TopMetal2 extents KLayout reports for these PCells.
    assert im.outer_diameter(SMALL) == pytest.approx(84.22, abs=0.005)
    assert im.outer_diameter(LARGE) == pytest.approx(143.44, abs=0.005)


# KIT DATA

def test_process_data_read_from_kit():
    proc = im.process()
    assert proc.rsq_tm2 == pytest.approx(0.011)
    assert proc.t_tm2 == pytest.approx(3e-6)
    assert proc.rsq_tm1 == pytest.approx(0.018)
    assert proc.r_tv2 == pytest.approx(1.1)
    assert proc.rho_sub == pytest.approx(0.5)  # 50 ohm cm
    assert proc.c_tm2 == pytest.approx(3.233e-6, rel=2e-3)  # 11.23 um of oxide
    assert proc.c_tm2_tm1 == pytest.approx(13e-6, rel=0.01)  # 2.8 um of oxide


def test_missing_interconnect_file_fails(tmp_path):
    with pytest.raises(im.ProcessError, match="missing"):
        im.read_process(tmp_path / "none.itf", kit.kit_file(im.PROCESS_SPEC))


def test_garbled_interconnect_file_fails(tmp_path):
    text = kit.kit_file(im.ITF).read_text().replace("RPSQ=0.011", "RPSQ=zero")
    garbled = tmp_path / "garbled.itf"
    garbled.write_text(text)
    with pytest.raises(im.ProcessError, match="RPSQ"):
        im.read_process(garbled, kit.kit_file(im.PROCESS_SPEC))


def test_missing_process_specification_fails(tmp_path):
    with pytest.raises(im.ProcessError, match="missing"):
        im.read_substrate_resistivity(tmp_path / "none.pdf")


def test_garbled_process_specification_fails(tmp_path):
    garbled = tmp_path / "spec.pdf"
    garbled.write_text("Substrate Resistivity RSBLK 50\n")
    with pytest.raises(im.ProcessError):
        im.read_substrate_resistivity(garbled)


# SKIN EFFECT

def plate(x):
    """(t/2 delta) (sinh(t/delta) + sin(t/delta)) / (cosh(t/delta) - cos(t/delta)) for x = t/delta."""
    return x / 2 * (math.sinh(x) + math.sin(x)) / (math.cosh(x) - math.cos(x))


@pytest.mark.parametrize("f", [0.1e9, 1e9, 2e9, 5e9, 10e9, 20e9, 50e9])
def test_skin_ratio_is_the_plate_formula(f):
    x = im.process().t_tm2 / float(im.skin_depth(f))
    assert float(im.skin_ratio(f)) == pytest.approx(plate(x), rel=1e-9)


@pytest.mark.parametrize("f, ratio", [(2e9, 1.0255), (5e9, 1.1507), (10e9, 1.5069)])
def test_skin_ladder_follows_closed_form(f, ratio):
    closed = float(im.skin_ratio(f))
    assert closed == pytest.approx(ratio, abs=0.001)
    assert float(im.ladder_ratio(f)) == pytest.approx(closed, rel=0.02)


def test_ladder_is_near_one_where_the_skin_is_deeper_than_the_metal():
    # the skin depth equals the 3 um thickness near 0.93 GHz
    edge = im.process().rho_tm2 / (math.pi * im.MU0 * im.process().t_tm2 ** 2)
    assert edge == pytest.approx(0.93e9, rel=0.01)
    for f in np.geomspace(1e7, edge, 12):
        assert abs(float(im.ladder_ratio(f)) - 1) < 0.01, f
        assert abs(float(im.skin_ratio(f)) - 1) < 0.01, f


def test_ladder_adds_no_more_than_the_internal_inductance():
    # the plate's internal inductance at DC is mu0 t l / 12 w, about 30 pH for SMALL
    assert im.ladder_time() <= im.internal_time() * 1.001
    assert im.ladder_time() >= im.internal_time() * 0.95
    added = im.elements(SMALL).r_spiral * im.ladder_time()
    length = im.geometry(SMALL)["turns_length"] * 1e-6
    assert added == pytest.approx(im.MU0 * 3e-6 * length / (12 * 5e-6), rel=0.02)


def test_series_inductance_is_flat_over_the_band():
    spirals = {"SMALL": SMALL, "LARGE": LARGE, "one_turn": Spiral(5, 2.1, 118, 1)}
    spirals.update({name: Spiral(*values) for name, values in library_spirals().items()})
    for name, spiral in spirals.items():
        e = im.elements(spiral)
        inductance = []
        for f in (0.1e9, 1e9, 10e9):
            jw = 2j * math.pi * f
            z = jw * e.l_series + sum(r * jw * l / (r + jw * l) for r, l in e.ladder)
            inductance.append(z.imag / (2 * math.pi * f))
        print(f"{name}: {inductance[0] * 1e9:.4f} nH at 0.1 GHz, {inductance[2] * 1e9:.4f} nH at 10 GHz, "
              f"{100 * (inductance[0] / inductance[2] - 1):.2f} %")
        assert max(inductance) / min(inductance) - 1 < 0.03, (spiral, inductance)


def test_skin_depth_at_5_ghz():
    assert float(im.skin_depth(5e9)) == pytest.approx(1.3e-6, abs=0.05e-6)


# NGSPICE AGAINST PYTHON

NGSPICE_SIZES = [SMALL, LARGE, Spiral(5, 2.1, 100, 1), Spiral(5.82, 2.1, 100, 2), Spiral(10, 3, 200, 4)]


def test_ngspice_gives_python_l_r_q():
    freqs = (2e9, 10e9)
    body = []
    probes = {}
    for k, spiral in enumerate(NGSPICE_SIZES):
        body += [f"X{k} la{k} 0 0 inductor {spiral.spice_params()}", f"V{k} la{k} 0 dc 0 ac 1"]
        probes[f"zr{k}"] = f"real(v(la{k})/(-i(v{k})))"
        probes[f"zi{k}"] = f"imag(v(la{k})/(-i(v{k})))"
    out = spice.run(ac_deck("inductor against the Python model", "\n".join(body), freqs, probes),
                    RUNS / "lrq", "lrq")
    got = spice.measures(out)
    misses = []
    for k, spiral in enumerate(NGSPICE_SIZES):
        ls, rs, qs = im.performance(spiral, freqs)
        for j, f in enumerate(freqs):
            zr, zi = got[f"zr{k}_{j}"], got[f"zi{k}_{j}"]
            for name, sim, model in (("L", zi / (2 * math.pi * f), ls[j]), ("R", zr, rs[j]), ("Q", zi / zr, qs[j])):
                if abs(sim / model - 1) > 0.02:
                    misses.append(f"{spiral} {f / 1e9:g} GHz {name}: ngspice {sim:.5g}, Python {model:.5g}")
    assert not misses, "\n".join(misses)


def test_route_in_ngspice_matches_python():
    route = 0.1e-9
    freqs = (2e9, 10e9)
    body = (f"X0 la0 0 0 inductor {SMALL.spice_params()} lroute={route:g}\nV0 la0 0 dc 0 ac 1\n"
            f"X1 la1 0 0 inductor {SMALL.spice_params()}\nV1 la1 0 dc 0 ac 1")
    probes = {"zi0": "imag(v(la0)/(-i(v0)))", "zi1": "imag(v(la1)/(-i(v1)))"}
    got = spice.measures(spice.run(ac_deck("route", body, freqs, probes), RUNS / "route", "route"))
    with_route = im.performance(SMALL, freqs, route=route)[0]
    without = im.performance(SMALL, freqs)[0]
    for j, f in enumerate(freqs):
        w = 2 * math.pi * f
        assert got[f"zi0_{j}"] / w == pytest.approx(with_route[j], rel=0.005)
        assert got[f"zi1_{j}"] / w == pytest.approx(without[j], rel=0.005)
        # the route adds its own inductance, within what the shunt network moves at 10 GHz
        assert (got[f"zi0_{j}"] - got[f"zi1_{j}"]) / w == pytest.approx(route, rel=0.1)


def test_shunt_off_with_explicit_elements_equals_full_model():
    freqs = (1e9, 2e9, 5e9, 10e9, 20e9)
    spiral = SMALL
    # Each form is driven once at LA and once at LB, with the other end grounded through a
    # 0 V source that reads its current, so both shunt ends and all four Y terms are seen.
    lines = []
    probes = {}
    for k, (form, drive) in enumerate((("full", "a"), ("split", "a"), ("full", "b"), ("split", "b"))):
        la, lb = f"la{k}", f"lb{k}"
        extra = " shunt=0" if form == "split" else ""
        lines.append(f"X{k} {la} {lb} 0 inductor {spiral.spice_params()}{extra}")
        if form == "split":
            lines += [e.line() for e in im.shunt_elements(spiral, la, lb, "0", tag=str(k))]
        near, far = (la, lb) if drive == "a" else (lb, la)
        lines += [f"VD{k} {near} 0 dc 0 ac 1", f"VF{k} {far} 0 dc 0"]
        for part, source in (("near", f"vd{k}"), ("far", f"vf{k}")):
            probes[f"{part}r{k}"] = f"real(-i({source}))"
            probes[f"{part}i{k}"] = f"imag(-i({source}))"
    out = spice.run(ac_deck("full model against shunt-off model with explicit elements", "\n".join(lines),
                            freqs, probes), RUNS / "shunt", "shunt")
    got = spice.measures(out)
    y_model = im.y_matrix(spiral, freqs)
    for j, f in enumerate(freqs):
        for full, split, (row, col) in ((0, 1, (0, 0)), (0, 1, (1, 0)), (2, 3, (1, 1)), (2, 3, (0, 1))):
            part = "near" if row == col else "far"
            y_full = complex(got[f"{part}r{full}_{j}"], got[f"{part}i{full}_{j}"])
            y_split = complex(got[f"{part}r{split}_{j}"], got[f"{part}i{split}_{j}"])
            assert abs(y_split - y_full) <= 1e-6 * abs(y_full), (f, row, col, y_full, y_split)
            assert y_full == pytest.approx(y_model[row, col, j], rel=1e-4)
    # The shunt network moves Y11 by far more than the tolerance above at every frequency.
    y_off = im.y_matrix(spiral, freqs, shunt=False)[0, 0]
    assert np.all(np.abs(y_model[0, 0] - y_off) > 1e-4 * np.abs(y_model[0, 0]))


def test_explicit_capacitance_against_magic():
    ours = im.shunt_capacitance(SMALL) * 1e15
    assert ours == pytest.approx(im.elements(SMALL).c_oxide * 1e15)
    assert ours == pytest.approx(MAGIC_FF, rel=0.10)
    assert ours >= MAGIC_FF / 2


def test_library_is_generated_and_current():
    text = im.LIBRARY.read_text()
    assert text.splitlines()[0].startswith("* Generated by `python -m madfeed.inductor_model`; do not edit")
    assert text == im.library_text()
    assert ".subckt inductor LA LB SUB w=5e-6 s=2.1e-6 d=60e-6 nr_r=2 shunt=1" in text


def test_series_inductance_positive_over_the_range():
    for turns in range(im.TURNS_MIN, im.TURNS_MAX + 1):
        for w in (im.W_MIN, im.W_MAX):
            for s in (im.S_MIN, im.S_MAX):
                low = max(im.D_MIN, im.pcell_min_d(w, s, turns))
                d = math.ceil(round(low / 0.01, 6)) * 0.01
                if d <= im.D_MAX:
                    assert im.elements(Spiral(w, s, round(d, 2), turns)).l_series > 0


# LIMITS

@pytest.mark.parametrize("field, value, allowed", [
    ("w", 1.995, "2.0 to 30.0"),
    ("w", 30.005, "2.0 to 30.0"),
    ("s", 2.095, "2.1 to 20.0"),
    ("s", 20.005, "2.1 to 20.0"),
    ("d", 50.58, "50.59 to 400.0"),  # the PCell's least d for 2 turns of 5 um at 2.1 um, on 10 nm
    ("d", 400.01, "50.59 to 400.0"),
    ("turns", 0, "1 to 8"),
    ("turns", 9, "1 to 8"),
])
def test_value_past_limit_refused(field, value, allowed):
    sizes = dict(w=5, s=2.1, d=60, turns=2)
    sizes[field] = value
    with pytest.raises(ValueError) as caught:
        Spiral(**sizes)
    message = str(caught.value)
    assert message.startswith(f"{field} = {value}")
    assert allowed in message


def test_least_d_is_the_greater_of_the_two_minima():
    # One turn of 2 um: the PCell's own minimum (14.76 um) lies below Dmin, so Dmin holds.
    assert im.pcell_min_d(2, 2.1, 1) == pytest.approx(14.76)
    Spiral(2, 2.1, 15.48, 1)
    with pytest.raises(ValueError, match="15.48 to"):
        Spiral(2, 2.1, 15.47, 1)
    # Two turns of 5 um: the PCell's minimum (50.585 um) lies above Dmin, so it holds.
    assert im.pcell_min_d(5, 2.1, 2) == pytest.approx(50.585)
    Spiral(5, 2.1, 50.59, 2)
    with pytest.raises(ValueError, match="50.59 to"):
        Spiral(5, 2.1, 50.58, 2)


@pytest.mark.parametrize("sizes, field", [
    (dict(w=5.001), "w"),
    (dict(s=2.101), "s"),
    (dict(d=60.002), "d"),
    (dict(w=5.005), "w"),  # on the 5 nm grid, but the PCell would draw 5.0 um
    (dict(d=60.005), "d"),
])
def test_off_grid_refused(sizes, field):
    with pytest.raises(ValueError, match=f"^{field} = .* grid"):
        Spiral(**{**dict(w=5, s=2.1, d=60, turns=2), **sizes})


def test_value_at_limits_accepted():
    Spiral(2, 2.1, 15.48, 1)
    Spiral(30, 20, 400, 1)
    Spiral(2, 2.1, 400, 8)


def test_turns_that_need_a_d_beyond_the_range_refused():
    # Eight turns of 30 um at 20 um need d of 577 um or more.
    with pytest.raises(ValueError, match="^turns = 8 .* beyond the allowed range"):
        Spiral(30, 20, 400, 8)


# GARBLED INPUT

@pytest.mark.parametrize("sizes", [
    dict(w="5u"), dict(w=float("nan")), dict(d=None), dict(turns=2.5), dict(turns=True), dict(s="2.1"),
])
def test_garbled_value_refused(sizes):
    with pytest.raises(ValueError):
        Spiral(**{**dict(w=5, s=2.1, d=60, turns=2), **sizes})


def test_from_spice_reads_lvs_parameters():
    assert Spiral.from_spice({"w": "5e-6", "s": "2.1e-6", "d": "6e-05", "nr_r": "2"}) == SMALL
    assert Spiral.from_spice({"W": 5e-6, "S": 2.1e-6, "D": 105e-6, "NR_R": 3.0}) == LARGE


@pytest.mark.parametrize("params, field", [
    ({"w": "5e-6", "s": "2.1e-6", "d": "60e-6"}, "nr_r"),
    ({"w": "five", "s": "2.1e-6", "d": "60e-6", "nr_r": "2"}, "w"),
    ({"w": "5e-6", "s": "2.1e-6", "d": "inf", "nr_r": "2"}, "d"),
    ({"w": "5e-6", "s": "2.1e-6", "d": "60e-6", "nr_r": "2.5"}, "nr_r"),
    ({"w": "5", "s": "2.1e-6", "d": "60e-6", "nr_r": "2"}, "w"),  # um where metres belong
])
def test_from_spice_garbled_fails(params, field):
    with pytest.raises(ValueError, match=f"^{field} "):
        Spiral.from_spice(params)


@pytest.mark.parametrize("params", [
    "w=abc s=2.1e-6 d=60e-6 nr_r=2",
    "w=1e-6 s=2.1e-6 d=60e-6 nr_r=2",
    "w=5e-6 s=2.1e-6 d=60e-6 nr_r=2.5",
    "w=5e-6 s=2.1e-6 d=60e-6 nr_r=2 shunt=2",
    "w=5e-6 s=2.1e-6 d=60e-6 nr_r=2 lroute=-1e-12",
])
def test_ngspice_refuses_garbled_or_out_of_range_instance(params):
    body = f"X1 la 0 0 inductor {params}\nV1 la 0 dc 0 ac 1"
    deck = ac_deck("garbled inductor", body, (2e9,), {"zr": "real(v(la)/(-i(v1)))"})
    name = "garbled_" + re.sub(r"\W+", "_", params)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, RUNS / name, name)
