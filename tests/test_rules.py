import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import generated_cases

from madfeed import kit
from madfeed.checks import rules

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build" / "tests" / "rules"
GENERATOR = REPO / "tests" / "cases" / "rules" / "make_cases.py"

# case: expected (rule, layer, value) in reported order
EXPECTED = {
    "lu_inside": [],
    "lu_past": [("LU.b", "Activ", 20.1)],
    "lu_tie_without_cont": [("LU.b", "Activ", math.inf)],
    "lu_far_tie_with_cont": [("LU.b", "Activ", 35.0)],
    "lu_in_nwell": [],
    "lu_explicit_nsd": [("LU.b", "Activ", 20.1)],
    "lu_ring_inside": [],
    "lu_ring_past": [("LU.b", "Activ", 21.0)],
    "lu_order_a": [("LU.b", "Activ", 25.0), ("LU.b", "Activ", 22.0)],
    "lu_order_b": [("LU.b", "Activ", 25.0), ("LU.b", "Activ", 22.0)],
    "m1e_inside": [],
    "m1e_past": [("M1.e", "Metal1", 0.21)],
    "m1e_short": [],
    "m1e_narrow": [],
    "m2e_inside": [],
    "m2e_past": [("M2.e", "Metal2", 0.23)],
    "m2e_short": [],
    "m2e_narrow": [],
    "m3e_past": [("M3.e", "Metal3", 0.23)],
    "m4e_past": [("M4.e", "Metal4", 0.23)],
    "m5e_past": [("M5.e", "Metal5", 0.23)],
    "tm1_past": [],
    "m2_both_wide": [("M2.e", "Metal2", 0.23)],
    "m2_notch": [("M2.e", "Metal2", 0.23)],
    "m1f_inside": [],
    "m1f_past": [("M1.f", "Metal1", 0.59)],
    "m2f_inside": [],
    "m2f_past": [("M2.f", "Metal2", 0.59)],
    "m2f_short": [],
    "m2f_narrow": [],
    "tm2_inside": [],
    "tm2_past": [("TM2.bR", "TopMetal2", 4.9)],
    "tm2_short": [],
    "tm2_narrow": [],
    "m2_order_a": [("M2.e", "Metal2", 0.22), ("M2.e", "Metal2", 0.23)],
    "m2_order_b": [("M2.e", "Metal2", 0.22), ("M2.e", "Metal2", 0.23)],
    "m2_hierarchy": [("M2.e", "Metal2", 0.23)],
    "empty": [],
}

BROKEN = ["missing", "garbled", "truncated", "no_cell", "two_tops"]

# case: deck table
DECK = {
    "m1e_inside": "metal1", "m1e_past": "metal1", "m1f_inside": "metal1", "m1f_past": "metal1",
    "m2e_inside": "metaln", "m2e_past": "metaln", "m2e_short": "metaln", "m2f_past": "metaln",
    "m3e_past": "metaln", "m4e_past": "metaln", "m5e_past": "metaln",
    "tm2_inside": "topmetal2", "tm2_past": "topmetal2",
    "lu_ring_inside": "latchup", "lu_ring_past": "latchup",
}


@pytest.fixture(scope="module")
def cases():
    yield from generated_cases(GENERATOR, BUILD)


def run_cli(*paths):
    return subprocess.run([sys.executable, "-m", "madfeed.checks.rules", *map(str, paths)],
                          cwd=REPO, capture_output=True, text=True)


# CHECK

@pytest.mark.parametrize("name", EXPECTED)
def test_check(cases, name):
    found = [(v.rule, v.layer, v.value) for v in rules.check(cases / f"{name}.gds")]
    assert [(rule, layer) for rule, layer, _ in found] == [(rule, layer) for rule, layer, _ in EXPECTED[name]]
    for (*_, value), (*_, expected) in zip(found, EXPECTED[name]):
        assert value == pytest.approx(expected, abs=0.002)


def test_positions(cases):
    spacing = rules.check(cases / "m2_hierarchy.gds")[0]
    assert (spacing.x, spacing.y) == pytest.approx((100.515, 52.6), abs=0.002)
    latchup = rules.check(cases / "lu_past.gds")[0]
    assert (latchup.x, latchup.y) == pytest.approx((21.1, 0.5), abs=0.005)
    ring = rules.check(cases / "lu_ring_past.gds")[0]
    assert (ring.x, ring.y) == pytest.approx((0.0, 0.0), abs=0.005)


def test_worst_follows_geometry_not_order(cases):
    first = rules.check(cases / "m2_order_a.gds")[0]
    second = rules.check(cases / "m2_order_b.gds")[0]
    assert first.x == pytest.approx(-0.11, abs=0.002)
    assert second.x == pytest.approx(0.11, abs=0.002)


@pytest.mark.parametrize("name", BROKEN)
def test_check_refuses(cases, name):
    with pytest.raises(rules.RulesError):
        rules.check(cases / f"{name}.gds")


def test_missing_file_is_named(cases):
    path = cases / "missing.gds"
    with pytest.raises(rules.RulesError) as error:
        rules.check(path)
    assert str(error.value) == f"{path}: no such file"


# COMMAND LINE

def test_cli_violation(cases):
    result = run_cli(cases / "m2e_past.gds")
    assert result.returncode == 1
    line = result.stdout.splitlines()[1].split()
    assert line[:2] == ["M2.e", "Metal2"]
    assert "0.230" in line and "(0.515," in line


def test_cli_worst_first(cases):
    for name in ("lu_order_a", "lu_order_b"):
        lines = run_cli(cases / f"{name}.gds").stdout.splitlines()
        assert "25.000" in lines[1] and "22.000" in lines[2]


@pytest.mark.parametrize("name", ["m2e_inside", "empty", "lu_ring_inside"])
def test_cli_clean(cases, name):
    result = run_cli(cases / f"{name}.gds")
    assert result.returncode == 0
    assert result.stdout.strip().endswith("0 violations")


@pytest.mark.parametrize("name", BROKEN)
def test_cli_refuses(cases, name):
    result = run_cli(cases / f"{name}.gds")
    assert result.returncode == 2
    assert result.stderr.startswith("error:")


def test_cli_names_the_missing_file(cases):
    result = run_cli(cases / "m2e_inside.gds", cases / "missing.gds")
    assert result.returncode == 2
    assert result.stderr == f"error: {cases / 'missing.gds'}: no such file\n"


def test_cli_several_files(cases):
    assert run_cli(cases / "m2e_inside.gds", cases / "tm2_past.gds").returncode == 1
    assert run_cli(cases / "tm2_past.gds", cases / "garbled.gds").returncode == 2
    assert run_cli().returncode == 2


# KIT DECK

def deck_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE is not set; it must name a Python with the klayout module for the kit deck"
    assert Path(python).is_file(), f"PYTHON_EXE = {python} is no file"
    return python


def deck_rules(gds, table):
    run = gds.parent / "deck" / gds.stem
    script = kit.kit_file("libs.tech/klayout/tech/drc/run_drc.py")
    result = subprocess.run([deck_python(), str(script), f"--path={gds}", f"--table={table}", f"--run_dir={run}"],
                            capture_output=True, text=True)
    databases = list(run.glob("*.lyrdb"))
    assert databases, f"kit deck wrote no results for {gds.name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    found = set()
    for database in databases:
        text = database.read_text()
        for item in text.split("<item>")[1:]:
            found.add(item.split("<category>")[1].split("</category>")[0].strip("'"))
    assert result.returncode == (1 if found else 0), result.stdout[-2000:]
    return found


@pytest.mark.parametrize("name", DECK)
def test_deck_agrees(cases, name):
    ours = {v.rule for v in rules.check(cases / f"{name}.gds")}
    assert deck_rules(cases / f"{name}.gds", DECK[name]) == ours
