import copy
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from madfeed.inductor_model import Spiral
from madfeed.primitives import inductor
from study.lna import area, trade

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "lna.toml"
MU0 = 4e-7 * math.pi


@pytest.fixture
def design():
    return tomllib.loads(SIZING.read_text())


# PLANNED ROUTE

def test_planned_route_grows_as_a_two_wire_line():
    """Per um of leg pair, the route without a plane adds what a two-wire line of the same strips
    does: mu0/pi ln(D/g), with D the feed separation and g = 0.2235 (w + t) the strip's own
    geometric mean distance. A factor of 2 or a leg counted once would fall well outside 5%."""
    spiral = Spiral(5.0, 2.1, 78.36, 1)
    thickness = 3e-6  # TopMetal2
    slope = (inductor.planned_route(spiral, (200, 200), plane=None)
             - inductor.planned_route(spiral, (100, 100), plane=None)) / 100e-6
    separation = inductor.feed_separation(spiral) * 1e-6
    hand = MU0 / math.pi * math.log(separation / (0.2235 * (5e-6 + thickness)))
    assert slope == pytest.approx(hand, rel=0.05)


def test_planned_route_is_less_over_a_plane_and_grows_with_either_leg():
    spiral = Spiral(5.0, 2.1, 104.22, 3)
    free = inductor.planned_route(spiral, (30, 30), plane=None)
    over = inductor.planned_route(spiral, (30, 30))
    assert over < free
    assert inductor.planned_route(spiral, (40, 30)) > over
    assert inductor.planned_route(spiral, (30, 40)) > over
    assert inductor.planned_route(spiral, (40, 30)) == pytest.approx(inductor.planned_route(spiral, (30, 40)),
                                                                     rel=1e-6)


# AREA BUDGET

def test_area_table_reads_every_spiral_and_capacitor(design):
    result = area.table(design)
    assert set(result["spirals"]) == {"lin", "lf", "lg"}
    assert set(result["mim_um2"]) == {"cin", "cc2", "cc3", "csn", "cfg", "cout"}
    lg = result["spirals"]["lg"]
    assert lg["keep_out_um2"] == pytest.approx((lg["outer_um"] + area.KEEP_OUT) ** 2)
    assert result["keep_out_um2"] == pytest.approx(sum(r["keep_out_um2"] for r in result["spirals"].values()))
    assert lg["route_ph"] > result["spirals"]["lin"]["route_ph"] > 0


@pytest.mark.parametrize("legs", [[30.0], [30.0, -0.1], "30", [30.0, 30.0, 30.0]])
def test_area_refuses_a_route_that_is_not_two_legs(design, legs):
    design["lin"]["route"] = legs
    with pytest.raises(area.AreaError, match="lin"):
        area.table(design)


def test_area_refuses_a_spiral_without_its_width(design):
    del design["follower"]["lg"]["w"]
    with pytest.raises(area.AreaError, match="lg"):
        area.table(design)


def test_area_script_fails_on_missing_and_garbled_sizing(tmp_path):
    script = ROOT / "study" / "lna" / "area.py"
    missing = subprocess.run([sys.executable, str(script), "--sizing", str(tmp_path / "absent.toml"),
                              "--out", str(tmp_path)], capture_output=True, text=True)
    assert missing.returncode != 0 and "not found" in missing.stderr
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(re.sub(r"^(q1 = \{ nx = \d+) \}", r"\1", SIZING.read_text(), count=1, flags=re.M))
    result = subprocess.run([sys.executable, str(script), "--sizing", str(garbled), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "garbled.toml" in result.stderr
    empty = tmp_path / "empty.toml"
    empty.write_text('buffer = "follower"\n[follower]\n')
    result = subprocess.run([sys.executable, str(script), "--sizing", str(empty), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no spiral" in result.stderr


# TRADE VARIANTS

def test_resistor_scales_its_length_or_else_its_width():
    long = {"w": 1.0, "l": 6.28}
    trade.scale_resistor(long, 1.25)
    assert long == {"w": 1.0, "l": pytest.approx(7.85)}
    wide = {"w": 48.975, "l": 1.0}
    trade.scale_resistor(wide, 1.25)
    assert wide["l"] == 1.0 and wide["w"] == pytest.approx(39.18)
    square = {"w": 2.0, "l": 2.0}  # length wins a tie
    trade.scale_resistor(square, 2.0)
    assert square == {"w": 2.0, "l": pytest.approx(4.0)}


def test_capacitor_keeps_square_and_scales_its_area():
    cap = {"w": 20.0, "l": 20.0}
    trade.scale_capacitor(cap, 2.0)
    assert cap["w"] == cap["l"] and cap["w"] * cap["l"] == pytest.approx(800.0, rel=1e-3)


def test_apply_leaves_the_base_alone_and_refuses_an_unknown_action(design):
    before = copy.deepcopy(design)
    changed = trade.apply(design, [("follower.rref", "resistor", 0.8), ("ce2", "set", {"w": 5.0, "l": 5.0}),
                                   ("cc2", "drop", None)])
    assert design == before
    assert changed["follower"]["rref"] != design["follower"]["rref"]
    assert changed["ce2"] == {"w": 5.0, "l": 5.0} and "cc2" not in changed
    with pytest.raises(trade.TradeError, match="unknown change"):
        trade.apply(design, [("re1", "stretch", 2.0)])
    with pytest.raises(KeyError):
        trade.apply(design, [("nothing.here", "set", 1.0)])


def test_sizing_written_back_reads_the_same(design):
    assert tomllib.loads(trade.toml_text(design)) == design


def test_every_variant_of_the_study_applies(design):
    variants = trade.load_variants(ROOT / "study" / "lna" / "variants.toml")
    assert "base" in variants
    for name, entry in variants.items():
        start = design if entry["base"] is None else trade.apply(design, variants[entry["base"]]["changes"])
        trade.apply(start, entry["changes"])


@pytest.mark.parametrize("text, message", [
    ('[a]\nchanges = [["re1", "resistor"]]\n', "expected"),
    ('[a]\nchanges = ["re1"]\n', "expected"),
    ('[a\n', "variants.toml"),
])
def test_garbled_variants_fail(tmp_path, text, message):
    path = tmp_path / "variants.toml"
    path.write_text(text)
    with pytest.raises(trade.TradeError, match=message):
        trade.load_variants(path)


def test_missing_variants_fail(tmp_path):
    with pytest.raises(trade.TradeError, match="absent"):
        trade.load_variants(tmp_path / "absent.toml")


def corner(nf=5.0, iip3=-4.0, s11=-13.0, s21=11.0, s22=-3.0, idd=9.0, mu=1.01):
    return {"nf_max_db": nf, "iip3_dbm": iip3, "s11_low_max_db": s11, "s11_high_max_db": s11 - 1,
            "s21_min_db": s21, "s22_max_db": s22, "idd_ma": idd, "mu_min": mu}


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_summary_picks_the_worst_corner_in_either_order(first, second):
    values = [corner(nf=5.0, iip3=-4.0, s11=-13.0, s21=11.0, idd=9.0, mu=1.02),
              corner(nf=6.0, iip3=-5.0, s11=-12.0, s21=10.8, idd=9.2, mu=1.01)]
    results = {"tt": values[first], "slow_hot": values[second], "fast_cold": corner(nf=4.0, iip3=-3.0)}
    row = trade.summary(results)
    assert row["nf_worst_db"] == 6.0 and row["iip3_lowest_dbm"] == -5.0
    assert row["s11_worst_db"] == -12.0 and row["s21_least_db"] == 10.8
    assert row["idd_most_ma"] == 9.2 and row["mu_least"] == 1.01
    assert row["nf_slow_hot_db"] == values[second]["nf_max_db"]


@pytest.mark.parametrize("field, value", [("s11", -11.49), ("s21", 10.49), ("idd", 9.51), ("mu", 0.999)])
def test_summary_does_not_hold_just_past_each_margin(field, value):
    good = {c: corner() for c in trade.CORNERS}
    assert trade.summary(good)["holds"]
    bad = copy.deepcopy(good)
    bad["fast_cold"] = corner(**{field: value})
    assert not trade.summary(bad)["holds"]


def test_summary_of_a_corner_without_a_figure_fails():
    results = {c: corner() for c in trade.CORNERS}
    del results["tt"]["iip3_dbm"]
    with pytest.raises(KeyError):
        trade.summary(results)


def test_trade_refuses_an_unknown_variant(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "study" / "lna" / "trade.py"), "--only", "nothing",
                             "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "no variant named nothing" in result.stderr


# GAIN BUDGET

def test_gain_budget_refuses_a_missing_figure_and_a_dead_node():
    from study.lna import gain_budget

    found = {}
    for k in range(len(gain_budget.FREQUENCIES)):
        for _, _, net in gain_budget.STAGES:
            name = f"v_{net.replace('.', '_')}_{k}"
            found[f"{name}_re"], found[f"{name}_im"] = 0.5, 0.1
    assert gain_budget.stages(found)["S21"][0] == pytest.approx(20 * math.log10(abs(0.5 + 0.1j)))
    missing = dict(found)
    del missing["v_x1_c2_1_im"]
    with pytest.raises(gain_budget.BudgetError, match="v_x1_c2_1_im"):
        gain_budget.stages(missing)
    dead = dict(found, v_x1_b2_0_re=0.0, v_x1_b2_0_im=0.0)
    with pytest.raises(gain_budget.BudgetError, match="zero"):
        gain_budget.stages(dead)


def test_gain_budget_script_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "study" / "lna" / "gain_budget.py"), "--netlist",
                             str(tmp_path / "absent.spice"), "--out", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "absent.spice missing" in result.stderr


def test_summary_of_an_unread_ip3_bench_names_the_corner():
    results = {c: corner() for c in trade.CORNERS}
    del results["fast_cold"]["iip3_dbm"]
    results["fast_cold"]["ip3_error"] = "ip3: 10mhz lower: the IM3 slope is 3.41 dB/dB, off 3 by more than 0.2"
    row = trade.summary(results)
    assert row["iip3_lowest_dbm"] is None and row["ip3_error"].startswith("fast_cold: ip3: 10mhz lower")
    row.update(area_um2=1e5, about="test", corners=results)
    text = trade.report({"unread": row})
    assert "n/a" in text and "IIP3 not read: fast_cold" in text


def test_core_area_is_the_area_budget(design):
    table = area.table(design)
    assert trade.core_area(design) == pytest.approx(table["keep_out_um2"] + table["mim_total_um2"])
    design["cce"] = {"w": 100.0, "l": 100.0}
    assert trade.core_area(design) == pytest.approx(table["keep_out_um2"] + table["mim_total_um2"] + 102.4 ** 2)


def test_area_refuses_an_element_named_in_both_tables(design):
    design["cout"] = {"w": 100.0, "l": 100.0}
    with pytest.raises(area.AreaError, match="cout"):
        area.table(design)


def test_report_of_a_row_without_its_area_fails():
    results = {c: corner() for c in trade.CORNERS}
    row = {**trade.summary(results), "about": "test", "corners": results}
    with pytest.raises(KeyError):
        trade.report({"no_area": row})
