import gc
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import numpy as np
import pytest

import madfeed
from madfeed import kit
from madfeed.build import SizingError, read_sizing
from madfeed.primitive import DrawingError, check_count, check_length, check_name, entry, new_layout

from conftest import ROOT, klayout_env


def plain_env():
    """The environment of a user's own Python: no KLayout variables, the project on the path."""
    env = {key: value for key, value in os.environ.items() if not key.startswith("KLAYOUT")}
    env["PYTHONPATH"] = str(ROOT)
    return env


# README EXAMPLE

def readme_example() -> str:
    text = (ROOT / "README.md").read_text()
    section = text.split("\n## Python API\n", 1)
    assert len(section) == 2, "README.md has no Python API section"
    found = re.search(r"^```python\n(.*?)^```$", section[1], re.S | re.M)
    assert found, "the Python API section of README.md holds no python code block"
    return found.group(1)


def test_readme_example_runs_in_plain_python(tmp_path):
    (tmp_path / "example.py").write_text(readme_example())
    proc = subprocess.run([sys.executable, "example.py"], cwd=tmp_path, env=plain_env(),
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert (tmp_path / "out/gds/cap_1p.gds").is_file()
    assert (tmp_path / "out/cells/cap_1p.pins.json").is_file()
    spice = (tmp_path / "out/cells/cap_1p.spice").read_text()
    assert spice.startswith(".subckt cap_1p TOP BOT\n")
    assert spice.count("cap_cmim w=12.8u l=12.8u") == 4
    assert re.search(r"^TOP TopMetal1 ", proc.stdout, re.M), proc.stdout
    assert re.search(r"^BOT Metal5 ", proc.stdout, re.M), proc.stdout
    assert re.search(r"^area \d+\.\d um2$", proc.stdout, re.M), proc.stdout


def test_readme_example_runs_under_klayout(tmp_path):
    (tmp_path / "example.py").write_text(readme_example())
    env = dict(klayout_env(), KLAYOUT_PYTHONPATH=str(ROOT), KLAYOUT_HOME=str(tmp_path / "home"))
    proc = subprocess.run(["klayout", "-zz", "-r", "example.py"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert (tmp_path / "out/cells/cap_1p.spice").read_text().startswith(".subckt cap_1p TOP BOT\n")
    assert re.search(r"^area \d+\.\d um2$", proc.stdout, re.M), proc.stdout


def virtualenv(folder):
    """A bare virtualenv that borrows the packages of the one running the tests."""
    subprocess.run([sys.executable, "-m", "venv", "--without-pip", str(folder)], check=True)
    site = subprocess.run([str(folder / "bin/python"), "-c", "import site; print(site.getsitepackages()[0])"],
                          capture_output=True, text=True, check=True).stdout.strip()
    borrowed = [path for path in sys.path if path.endswith("-packages")]
    (Path(site) / "borrowed.pth").write_text("\n".join(borrowed) + "\n")
    (folder / ".done").touch()
    return Path(site)


def make_path_file(venv):
    env = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    return subprocess.run(["make", "--no-print-directory", f"VENV={venv}", f"{venv}/.path"], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def test_make_puts_the_package_on_the_virtualenv_path(tmp_path):
    venv = tmp_path / "venv"
    virtualenv(venv)
    proc = make_path_file(venv)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    (tmp_path / "example.py").write_text(readme_example())
    env = plain_env()
    del env["PYTHONPATH"]
    proc = subprocess.run([str(venv / "bin/python"), "example.py"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert (tmp_path / "out/gds/cap_1p.gds").is_file()


def test_make_leaves_a_linked_virtualenv_alone(tmp_path):
    site = virtualenv(tmp_path / "venv")
    (tmp_path / "linked").symlink_to(tmp_path / "venv")
    proc = make_path_file(tmp_path / "linked")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert "madfeed.pth is not written" in proc.stdout
    assert not (site / "madfeed.pth").exists() and not (tmp_path / "venv/.path").exists()


def test_missing_kit_stops_plain_python(tmp_path):
    env = plain_env()
    env["PDK_ROOT"] = str(tmp_path)
    proc = subprocess.run([sys.executable, "-c", "import madfeed; madfeed.new_layout()"], cwd=tmp_path,
                          env=env, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "KitError" in proc.stderr and "is missing" in proc.stderr, proc.stderr


def test_package_names_its_api():
    assert {"hbt_array", "HbtArrayParams", "mim_array", "DrawingError", "write_cell"} <= set(madfeed.__all__)
    with pytest.raises(AttributeError):
        madfeed.no_such_primitive


def test_library_is_the_kits():
    assert kit.pcell_library().name() == kit.PCELL_LIBRARY
    assert kit.pcell_library() is kit.pcell_library()


def test_primitive_keeps_its_layout(tmp_path):
    cap = madfeed.mim_array(madfeed.MimArrayParams(name="c"), new_layout())
    gc.collect()
    assert cap.cell.name == "c" and cap.cell.dbbox().area() > 0
    madfeed.write_cell(cap, madfeed.MimArrayParams(name="c"), tmp_path)
    assert (tmp_path / "gds/c.gds").stat().st_size > 0


# CELL NAMES, ONE RULE FOR THE API AND THE SIZING READER

BAD_NAMES = ["my cap", "../x", "../../x", "", "1cap", "cap-1", "cap.1", "caß", "inductor", "Inductor",
             "cap_cmim", "npn13G2", None, 3]
GOOD_NAMES = ["c", "_c", "cap_1p", "C1", "inductor_1"]


@pytest.mark.parametrize("name", BAD_NAMES)
def test_bad_cell_name_is_refused_by_the_api(name):
    layout = new_layout()
    with pytest.raises(ValueError, match="cell name"):
        madfeed.mim_array(madfeed.MimArrayParams(name=name), layout)
    assert not list(layout.each_cell())


@pytest.mark.parametrize("name", BAD_NAMES)
def test_bad_cell_name_is_refused_by_the_sizing_reader(tmp_path, name):
    text = "\n[[cell]]\n" + ("" if name is None else f"name = {name!r}\n".replace("'", '"')) \
        + 'kind = "mim_array"\n'
    (tmp_path / "names.toml").write_text(text)
    with pytest.raises(SizingError, match=r"names\.toml:\d+: cell name"):
        read_sizing(tmp_path / "names.toml")


@pytest.mark.parametrize("name", GOOD_NAMES)
def test_good_cell_name_is_taken(name):
    check_name(name)
    layout = new_layout()
    assert madfeed.mim_array(madfeed.MimArrayParams(name=name), layout).cell.name == name


@pytest.mark.parametrize("name", ["../../x", "my cap", "inductor"])
def test_bad_cell_name_is_refused_by_write_cell(tmp_path, name):
    cap = madfeed.mim_array(madfeed.MimArrayParams(name="c"), new_layout())
    with pytest.raises(ValueError, match="is not a plain identifier|is the name of a kit device"):
        madfeed.write_cell(cap, madfeed.MimArrayParams(name=name), tmp_path / "out")
    assert not list(tmp_path.rglob("*.gds")) and not list(tmp_path.rglob("*.spice"))


def test_write_cell_refuses_parameters_of_another_cell(tmp_path):
    cap = madfeed.mim_array(madfeed.MimArrayParams(name="c"), new_layout())
    with pytest.raises(ValueError, match="cell name 'd' of the parameters is not that of the drawn cell 'c'"):
        madfeed.write_cell(cap, madfeed.MimArrayParams(name="d"), tmp_path)
    assert not list(tmp_path.rglob("*"))


def test_second_cell_of_one_name_is_refused():
    layout = new_layout()
    madfeed.mim_array(madfeed.MimArrayParams(name="c"), layout)
    with pytest.raises(ValueError, match="already holds a cell c"):
        madfeed.mim_array(madfeed.MimArrayParams(name="c", w=20.0), layout)
    assert [cell.name for cell in layout.top_cells()] == ["c"]


# NUMPY NUMBERS

@pytest.mark.parametrize("value", [np.int64(4), np.int32(4), np.uint8(4)])
def test_numpy_integer_is_a_count(value):
    check_count("rows", value, 1, 4)
    assert madfeed.MimArrayParams(rows=value).rows == 4


@pytest.mark.parametrize("value", [np.int64(17), np.int64(0)])
def test_numpy_integer_past_the_limit_is_refused(value):
    with pytest.raises(ValueError, match="outside the allowed range 1 to 16"):
        madfeed.MimArrayParams(rows=value)


@pytest.mark.parametrize("value", [np.float64(12.8), np.float32(12.8), np.int64(12)])
def test_numpy_number_is_a_length(value):
    check_length("w", value, 2.4, 75.0)
    madfeed.MimArrayParams(w=value)


@pytest.mark.parametrize("value, words", [
    (np.float64(75.005), "outside the allowed range"), (np.float32(2.395), "outside the allowed range"),
    (np.float64(12.802), "off the 0.005 um grid"), (np.float64("nan"), "not a number"),
    (np.float64("inf"), "not a number"),
])
def test_numpy_length_past_the_limit_is_refused(value, words):
    with pytest.raises(ValueError, match=words):
        madfeed.MimArrayParams(w=value)


@pytest.mark.parametrize("value", [np.bool_(True), True, np.float64(2.0), 2.0, "2", None])
def test_bool_float_or_text_is_no_count(value):
    with pytest.raises(ValueError, match="not a whole number"):
        madfeed.MimArrayParams(rows=value)


@pytest.mark.parametrize("value", [np.bool_(True), True, "12.8", None])
def test_bool_or_text_is_no_length(value):
    with pytest.raises(ValueError, match="not a number of um"):
        madfeed.MimArrayParams(w=value)


def test_numpy_sizes_draw_the_same_cell_and_netlist():
    plain = madfeed.HbtArrayParams(nx=2, le=0.9, devices=2, name="q")
    numpy = madfeed.HbtArrayParams(nx=np.int64(2), le=np.float32(0.9), devices=np.int16(2), name="q")
    layouts = [new_layout(), new_layout()]
    drawn = [madfeed.hbt_array(params, layout) for params, layout in zip((plain, numpy), layouts)]
    assert drawn[0].subckt == drawn[1].subckt
    assert "Nx=2 le=0.9u" in drawn[1].subckt
    assert drawn[0].cell.dbbox() == drawn[1].cell.dbbox()


# ERRORS IN DRAWING

@entry("test_kind")
def broken(params, layout):
    cell = layout.create_cell(params.name)
    cell.shapes(kit.layer_index(layout, "Metal1")).insert(kdb.DBox(0, 0, 1, 1))
    raise DrawingError("no room for the bus", parameter=broken.parameter)


def test_drawing_error_names_cell_kind_and_parameter():
    layout = new_layout()
    broken.parameter = "l"
    with pytest.raises(DrawingError) as error:
        broken(madfeed.MimArrayParams(l=20.0, name="c7"), layout)
    message = str(error.value)
    assert "cell c7 (test_kind)" in message and "l = 20.0" in message and "no room for the bus" in message
    assert "w = " not in message
    assert (error.value.cell, error.value.kind, error.value.parameter) == ("c7", "test_kind", "l")
    assert not list(layout.each_cell())


def test_drawing_error_without_parameter_names_every_parameter():
    layout = new_layout()
    broken.parameter = None
    with pytest.raises(DrawingError) as error:
        broken(madfeed.MimArrayParams(name="c8"), layout)
    message = str(error.value)
    assert "cell c8 (test_kind)" in message
    assert "w = 10.0, l = 10.0, rows = 1, columns = 1" in message


@entry("test_kind")
def crashing(params, layout):
    layout.create_cell(params.name)
    raise RuntimeError("KLayout failed")


def test_other_failure_passes_through_and_leaves_no_cell():
    layout = new_layout()
    with pytest.raises(RuntimeError, match="KLayout failed"):
        crashing(madfeed.MimArrayParams(name="c9"), layout)
    assert not list(layout.each_cell())


def test_failed_primitive_leaves_the_layout_as_it_was(monkeypatch):
    layout = new_layout()
    madfeed.mim_array(madfeed.MimArrayParams(name="kept"), layout)
    before = sorted(cell.name for cell in layout.each_cell())
    tracks = dict(kit.tracks())
    direction, _, offset = tracks["Metal5"]
    tracks["Metal5"] = (direction, 1000.0, offset)
    monkeypatch.setattr(kit, "tracks", lambda name=kit.KIT: tracks)
    with pytest.raises(DrawingError, match=r"cell lost \(mim_array\) cannot be drawn with w = 20\.0.*"
                                           r"no Metal5 track fits"):
        madfeed.mim_array(madfeed.MimArrayParams(w=20.0, name="lost"), layout)
    assert sorted(cell.name for cell in layout.each_cell()) == before
