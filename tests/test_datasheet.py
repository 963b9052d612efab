import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from datasheet import (area_table, capacitance, corner_table, inductor_line,  # noqa: E402
                       passive_tables, render, spiral_model_table, spiral_table)

from madfeed import inductor_model  # noqa: E402
from madfeed.primitives.mim_array import MimArrayParams  # noqa: E402
from madfeed.primitives.resistor_string import ResistorStringParams  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUN_VALUES = ROOT / "tests/cases/datasheet/primitives_values.csv"
HEAD = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def row_of(text, name):
    return text[text.index(f"* - {name}\n"):].split("\n")


# CORNER FIGURES

def test_table_orders_corners(tmp_path):
    values = write(tmp_path / "values.csv", HEAD + "vbe,fast_cold,0.889,V,layout\nvbe,tt,0.844,V,layout\n"
                   "vbe,slow_hot,0.808,V,layout\n")
    text = corner_table(values, "signoff/x.toml")
    assert row_of(text, "vbe")[2:5] == ["     - 0.844", "     - 0.808", "     - 0.889"]
    assert "signoff run signoff/x.toml" in text


def test_missing_corner_fails(tmp_path):
    values = write(tmp_path / "values.csv", HEAD + "vbe,tt,0.844,V,layout\nvbe,slow_hot,0.808,V,layout\n")
    with pytest.raises(SystemExit, match="no figure at fast_cold"):
        corner_table(values, "signoff/x.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        corner_table(tmp_path / "none.csv", "signoff/x.toml")


def test_garbled_value_fails(tmp_path):
    values = write(tmp_path / "values.csv", HEAD + "vbe,tt,zero,V,layout\n")
    with pytest.raises(SystemExit, match="cannot read 'zero'"):
        corner_table(values, "signoff/x.toml")


def test_empty_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no corner figure"):
        corner_table(write(tmp_path / "values.csv", HEAD), "signoff/x.toml")


@pytest.mark.parametrize("unit, value, shown", [
    ("V", 0.84443806, "0.844"), ("%", -0.40953, "-0.41"), ("ohm", 125.0, "125.00"), ("pF", 8.827, "8.8270"),
    ("nH", 0.30024, "0.300"), ("", 5.86019, "5.86")])
def test_each_unit_has_its_decimals(tmp_path, unit, value, shown):
    rows = "".join(f"x,{corner},{value},{unit},layout\n" for corner in ("tt", "slow_hot", "fast_cold"))
    text = corner_table(write(tmp_path / "values.csv", HEAD + rows), "signoff/x.toml")
    assert row_of(text, "x")[2:5] == [f"     - {shown}"] * 3


def test_unit_without_decimals_fails(tmp_path):
    rows = "".join(f"x,{corner},1.5,mA,layout\n" for corner in ("tt", "slow_hot", "fast_cold"))
    with pytest.raises(SystemExit, match="row x is in 'mA', which has no number of decimals"):
        corner_table(write(tmp_path / "values.csv", HEAD + rows), "signoff/x.toml")


def test_unit_that_changes_between_corners_fails(tmp_path):
    values = write(tmp_path / "values.csv", HEAD + "x,tt,0.5,nH,layout\nx,slow_hot,500,pH,layout\n"
                   "x,fast_cold,0.5,nH,layout\n")
    with pytest.raises(SystemExit, match="row x is in 'pH' here and in 'nH'"):
        corner_table(values, "signoff/x.toml")


def test_second_figure_at_one_corner_fails(tmp_path):
    values = write(tmp_path / "values.csv", HEAD + "x,tt,0.5,nH,layout\nx,tt,0.6,nH,layout\n")
    with pytest.raises(SystemExit, match="second figure at tt"):
        corner_table(values, "signoff/x.toml")


# LIBRARY SIZES

SIZING = """
[[cell]]
name = "r2"
kind = "rppd"
w = 2.0
l = 2.55
segments = 2
guard = true

[[cell]]
name = "l1"
kind = "inductor"
w = 5.0
s = 2.1
d = 60.0
turns = 2
"""
AREAS = "cell,kind,width_um,height_um,area_um2\n"


def test_area_table(tmp_path):
    sizing = write(tmp_path / "sizing.toml", SIZING)
    areas = write(tmp_path / "areas.csv", AREAS + "r2,rppd,8.460,7.930,67.09\n"
                  "l1,inductor,147.270,145.240,21389.49\n")
    text = area_table(areas, sizing)
    assert row_of(text, "r2")[1:5] == ["     - rppd, 2 x 2 um / 2.55 um, in series, guard ring",
                                       "     - 8.46", "     - 7.93", "     - 67.1"]
    assert row_of(text, "l1")[1:5] == ["     - inductor, w = 5 um, s = 2.1 um, d = 60 um, 2 turns",
                                       "     - 147.27", "     - 145.24", "     - 21389.5"]


def test_area_table_missing_file_fails(tmp_path):
    sizing = write(tmp_path / "sizing.toml", SIZING)
    with pytest.raises(SystemExit, match="not found"):
        area_table(tmp_path / "none.csv", sizing)
    with pytest.raises(SystemExit, match="sizing file not found"):
        area_table(write(tmp_path / "areas.csv", AREAS), tmp_path / "none.toml")


def test_area_table_garbled_value_fails(tmp_path):
    sizing = write(tmp_path / "sizing.toml", SIZING)
    areas = write(tmp_path / "areas.csv", AREAS + "r2,rppd,8.460,,67.09\nl1,inductor,147.270,145.240,"
                  "21389.49\n")
    with pytest.raises(SystemExit, match="cannot read ''"):
        area_table(areas, sizing)


def test_area_table_missing_cell_fails(tmp_path):
    sizing = write(tmp_path / "sizing.toml", SIZING)
    areas = write(tmp_path / "areas.csv", AREAS + "r2,rppd,8.460,7.930,67.09\n")
    with pytest.raises(SystemExit, match="lacks l1"):
        area_table(areas, sizing)


# SPIRAL CAPACITANCE

OURS = """* extracted
.subckt l1 LA LB VSS
Cw1 LA VSS 0.5f
XL1 LA LB VSS inductor w=5e-6 s=2.1e-6 d=60e-6 nr_r=2 shunt=0
Cind1_a1 LA VSS 10.5e-15
Rind1_a ind1_a VSS 39754.9339
.ends l1
"""


def magic_of(value):
    return lambda gds, cell, folder: [("C", "LA", "VSUBS", value)]


def spiral_build(tmp_path, netlist=OURS):
    write(tmp_path / "build/gds/l1.gds", "")
    write(tmp_path / "build/extracted/l1.spice", netlist)
    return tmp_path / "build"


def test_spiral_table(tmp_path):
    build = spiral_build(tmp_path)
    text = spiral_table(["l1"], build, tmp_path / "work", magic_of("10f"))
    assert row_of(text, "l1")[1:4] == ["     - 10.00 fF", "     - 11.00 fF", "     - 1.10"]


def test_spiral_table_missing_netlist_fails(tmp_path):
    build = spiral_build(tmp_path)
    (build / "extracted/l1.spice").unlink()
    with pytest.raises(SystemExit, match="not found"):
        spiral_table(["l1"], build, tmp_path / "work", magic_of("10f"))


def test_spiral_table_garbled_value_fails(tmp_path):
    build = spiral_build(tmp_path, OURS.replace("10.5e-15", "10.5x"))
    with pytest.raises(SystemExit, match="cannot read '10.5x'"):
        spiral_table(["l1"], build, tmp_path / "work", magic_of("10f"))
    build = spiral_build(tmp_path)
    with pytest.raises(SystemExit, match="cannot read 'ten'"):
        spiral_table(["l1"], build, tmp_path / "work", magic_of("ten"))


def test_spiral_model_table(tmp_path):
    build = spiral_build(tmp_path, OURS.replace("shunt=0", "lroute=3.306e-13 shunt=0"))
    text = spiral_model_table(["l1"], build)
    spiral = inductor_model.Spiral(5.0, 2.1, 60.0, 2)
    r_dc = inductor_model.elements(spiral).r_dc
    row = row_of(text, "l1")
    assert row[1] == "     - 0.33"
    assert row[3] == f"     - {r_dc:.2f}"
    assert float(row[4].split()[-1]) == pytest.approx(4 * inductor_model.process().r_tv2 / 2 ** 2, abs=0.005)
    assert f"``{build}/extracted/CELL.spice``" in text


def test_spiral_without_route_fails(tmp_path):
    build = spiral_build(tmp_path)
    with pytest.raises(SystemExit, match="has no lroute"):
        spiral_model_table(["l1"], build)


@pytest.mark.parametrize("netlist, words", [
    (OURS.replace("shunt=0", "lroute=3.3x shunt=0"), "cannot read '3.3x'"),
    (OURS.replace("w=5e-6", "w=five").replace("shunt=0", "lroute=1e-13 shunt=0"),
     "w = 'five' is not a number"),
    (OURS.replace("XL1", "XR1").replace("inductor", "rppd"), "holds 0 inductor lines"),
    (OURS.replace("Cw1 LA VSS 0.5f", "XL2 LA LB VSS inductor w=5e-6 s=2.1e-6 d=60e-6 nr_r=2 lroute=1e-13"),
     "holds 2 inductor lines"),
])
def test_garbled_inductor_line_fails(tmp_path, netlist, words):
    build = spiral_build(tmp_path, netlist)
    with pytest.raises(SystemExit, match=words):
        inductor_line(build / "extracted/l1.spice")


def test_missing_inductor_netlist_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        inductor_line(tmp_path / "l1.spice")


def test_netlist_without_capacitor_fails(tmp_path):
    path = write(tmp_path / "l1.spice", ".subckt l1 LA LB VSS\nR1 LA LB 1\n.ends l1\n")
    with pytest.raises(SystemExit, match="holds no capacitor"):
        capacitance(path)


# RESISTOR AND MIM VALUES

CELLS = {"r2": ResistorStringParams(w=2.0, l=2.55, segments=2),
         "c4": MimArrayParams(w=12.8, l=12.8, rows=2, columns=2)}
BENCH = {"r2_ohm": 729.05, "c4_pf": 0.9912}


def test_passive_tables(tmp_path):
    values = write(tmp_path / "values.csv", HEAD + "r2_r,tt,729.046,ohm,layout\nr2_r,slow_hot,799.2,ohm,"
                   "layout\nc4_c,tt,0.99635,pF,layout\n")
    text = passive_tables(CELLS, BENCH, values, "signoff/x.toml")
    assert row_of(text, "r2")[1:4] == ["     - 729.05", "     - 729.05", "     - 729.05"]
    assert row_of(text, "c4")[1:4] == ["     - 0.9912", "     - 0.9912", "     - 0.9963"]
    assert "signoff run signoff/x.toml" in text


def test_passive_tables_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="not found"):
        passive_tables(CELLS, BENCH, tmp_path / "none.csv", "signoff/x.toml")


def test_passive_tables_missing_figure_fails(tmp_path):
    values = write(tmp_path / "values.csv", HEAD + "r2_r,tt,729.046,ohm,layout\n")
    with pytest.raises(SystemExit, match="no row c4_c at tt"):
        passive_tables(CELLS, BENCH, values, "signoff/x.toml")
    with pytest.raises(SystemExit, match="gives no c4_pf"):
        passive_tables(CELLS, {"r2_ohm": 729.05}, values, "signoff/x.toml")


def test_passive_tables_garbled_value_fails(tmp_path):
    values = write(tmp_path / "values.csv", HEAD + "r2_r,tt,nan,ohm,layout\nc4_c,tt,0.99635,pF,layout\n")
    with pytest.raises(SystemExit, match="not a finite number"):
        passive_tables(CELLS, BENCH, values, "signoff/x.toml")
    values = write(tmp_path / "values.csv", HEAD + "r2_r,tt,729.046,kohm,layout\nc4_c,tt,0.99635,pF,"
                   "layout\n")
    with pytest.raises(SystemExit, match="expected ohm"):
        passive_tables(CELLS, BENCH, values, "signoff/x.toml")


# COMMITTED TABLES

def committed_values(tmp_path, change=None) -> Path:
    """The committed rows of the run, without the lines that state their origin."""
    lines = RUN_VALUES.read_text().splitlines(keepends=True)
    assert lines[0].startswith("# Copy of build/signoff/primitives/spec/values.csv"), "no origin stated"
    text = "".join(line for line in lines if not line.startswith("#"))
    return write(tmp_path / "values.csv", change(text) if change else text)


def committed(name: str) -> str:
    return (ROOT / "doc" / f"primitives_{name}.rst").read_text()


def test_corner_table_is_that_of_the_run(tmp_path):
    text = render("corners", "signoff/primitives.toml", values=committed_values(tmp_path))
    assert text == committed("corners"), "write the table with make datasheet and copy its values.csv"


def test_passive_tables_are_those_of_the_build_and_the_run(built, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = render("passives", "signoff/primitives.toml", values=committed_values(tmp_path))
    assert text == committed("passives"), "write the tables with make datasheet and copy its values.csv"


def test_area_table_is_that_of_the_build(built, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert render("areas") == committed("areas"), "write the table with make datasheet"


def test_spiral_tables_are_those_of_the_build(built, tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    text = render("spirals", work=tmp_path / "magic")
    assert text == committed("spirals"), "write the tables with make datasheet"


def test_committed_tables_say_they_are_generated():
    for name in ("corners", "areas", "spirals", "passives"):
        assert committed(name).startswith(".. Generated by scripts/datasheet.py from "), name


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("0.84443806564", "0.84443806564x", 1), "cannot read '0.84443806564x'"),
    (lambda text: text.replace("mim_8p_c,slow_hot", "mim_8p_c,slow", 1),
     "mim_8p_c has no figure at slow_hot"),
    (lambda text: text.replace("row,where,value", "row,corner,value", 1), "has no column where"),
    (lambda text: text.split("\n", 1)[0] + "\n", "no corner figure"),
])
def test_garbled_run_values_fail(tmp_path, change, words):
    with pytest.raises(SystemExit, match=words):
        render("corners", "signoff/primitives.toml", values=committed_values(tmp_path, change))


def test_missing_run_values_fail(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="not found; run signoff on signoff/primitives.toml first"):
        render("corners", "signoff/primitives.toml")
