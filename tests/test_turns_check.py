import json
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, SPIRAL, klayout_env, run_build
from madfeed.checks.turns import TurnsError, check, load, measure, spiral_cells


@pytest.fixture(scope="module")
def spiral(spiral_build):
    return spiral_build / "gds/spiral.gds", spiral_build / "cells/spiral.spice"


def netlist(tmp_path, *lines):
    path = tmp_path / "n.spice"
    path.write_text(".subckt x LA LB VSS\n" + "\n".join(lines) + "\n.ends x\n")
    return path


def test_drawn_spiral_is_measured(spiral):
    layout, top = load(spiral[0])
    (found,) = measure(layout, top)
    assert (found.turns, found.w, found.d) == (2, 5.0, 60.0)
    assert found.s == pytest.approx(2.11)  # the PCell adds 10 nm per turn
    assert found.outer == pytest.approx(84.22)


@pytest.mark.parametrize("d", [60.0, 80.0])
def test_one_turn_spiral_is_measured_on_its_flat(tmp_path, d):
    """A one-turn spiral under about 72 um has its feeds pull the metal's box below the flat, so the
    ray must start from the marker's centre; 80 um is a size the metal's box also got right."""
    (tmp_path / "sizing.toml").write_text(f'[[cell]]\nname = "one"\nkind = "inductor"\nw = 5.0\ns = 2.1\n'
                                          f'd = {d}\nturns = 1\n')
    result = run_build(tmp_path / "sizing.toml", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    layout, top = load(tmp_path / "gds/one.gds")
    (found,) = measure(layout, top)
    assert (found.turns, found.w, found.d) == (1, 5.0, d)


def test_right_spiral_passes(spiral):
    assert check(*spiral) == []


def test_wrong_turns_in_netlist_fails(spiral, tmp_path):
    wrong = netlist(tmp_path, "XL1 LA LB VSS inductor w=5e-6 s=2.1e-6 d=60e-6 nr_r=3")
    (finding,) = check(spiral[0], wrong)
    assert "2 turns" in finding and "3 turns" in finding


def test_wrong_diameter_fails(spiral, tmp_path):
    wrong = netlist(tmp_path, "XL1 LA LB VSS inductor w=5e-6 s=2.1e-6 d=61e-6 nr_r=2")
    assert len(check(spiral[0], wrong)) == 1


def test_diameter_just_inside_tolerance_passes(spiral, tmp_path):
    near = netlist(tmp_path, "XL1 LA LB VSS inductor w=5e-6 s=2.1e-6 d=60.5e-6 nr_r=2")
    assert check(spiral[0], near) == []


def test_extra_netlist_line_fails_in_either_order(spiral, tmp_path):
    right = "XL1 LA LB VSS inductor w=5e-6 s=2.1e-6 d=60e-6 nr_r=2"
    other = "XL2 LA LB VSS inductor w=5e-6 s=2.1e-6 d=85e-6 nr_r=3"
    for lines in ((right, other), (other, right)):
        findings = check(spiral[0], netlist(tmp_path, *lines))
        assert findings == ["1 spirals drawn, 2 inductor lines in " + str(tmp_path / "n.spice")]


def test_garbled_netlist_fails(spiral, tmp_path):
    with pytest.raises(TurnsError, match="cannot read d and nr_r"):
        check(spiral[0], netlist(tmp_path, "XL1 LA LB VSS inductor w=5e-6 d=sixty nr_r=2"))
    with pytest.raises(TurnsError, match="no whole number"):
        check(spiral[0], netlist(tmp_path, "XL1 LA LB VSS inductor w=5e-6 d=60e-6 nr_r=2.5"))


def test_missing_inputs_fail(spiral, tmp_path):
    with pytest.raises(TurnsError, match="no such GDS"):
        check(tmp_path / "none.gds", spiral[1])
    with pytest.raises(TurnsError, match="no such netlist"):
        check(spiral[0], tmp_path / "none.spice")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"no layout")
    with pytest.raises(TurnsError, match="cannot read layout"):
        check(garbled, spiral[1])


def test_marker_without_spiral_fails(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("empty_marker")
    top.shapes(layout.layer(27, 0)).insert(kdb.DBox(0, 0, 50, 50))
    gds = tmp_path / "m.gds"
    layout.write(str(gds))
    with pytest.raises(TurnsError, match="holds no TopMetal2"):
        measure(*load(gds))


def test_planted_extra_turn_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "madfeed", copy / "madfeed", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests/faults/inductor_extra_turn.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    (tmp_path / "sizing.toml").write_text(SPIRAL)
    proc = subprocess.run(["klayout", "-zz", "-r", str(copy / "madfeed/build.py"), "-rd",
                           f"sizing={tmp_path / 'sizing.toml'}", "-rd", f"out={tmp_path / 'out'}"],
                          cwd=copy, capture_output=True, text=True,
                          env=klayout_env())
    assert proc.returncode == 0, proc.stdout + proc.stderr
    findings = check(tmp_path / "out/gds/spiral.gds", tmp_path / "out/cells/spiral.spice")
    assert len(findings) == 1 and "3 turns" in findings[0]


# COMMAND LINE

def run(*args):
    return subprocess.run([sys.executable, "-m", "madfeed.checks.turns", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def pin_record(folder, cell, kind, **extra):
    record = {"cell": cell, "kind": kind, "pins": [], "ports": [], "area_um2": 1.0,
              "bbox": [0, 0, 1, 1], "ringed": False, **extra}
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "cells" / f"{cell}.pins.json").write_text(json.dumps(record))


@pytest.fixture
def build_copy(spiral_build, tmp_path):
    """The spiral build with a ring cell named before it and one after it."""
    folder = tmp_path / "build"
    for part in ("cells", "gds"):
        shutil.copytree(spiral_build / part, folder / part)
    pin_record(folder, "aa_ring", "guard_ring")
    pin_record(folder, "zz_ring", "guard_ring")
    return folder


@pytest.mark.parametrize("args", [(), ("cell.gds",), ("cell.gds", "cell.spice", "more"), ("--build",)])
def test_bad_arguments_give_usage(args):
    proc = run(*args)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stderr.startswith("usage:")


def test_spiral_cells_skip_other_kinds(build_copy):
    assert spiral_cells(build_copy) == ["spiral"]
    pin_record(build_copy, "block", "lna", spirals=2)
    pin_record(build_copy, "no_spirals", "lna", spirals=0)
    assert spiral_cells(build_copy) == ["block", "spiral"]


def test_build_option_checks_the_spiral(build_copy):
    proc = run("--build", build_copy)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert proc.stdout.splitlines() == [f"{build_copy / 'gds/spiral.gds'}: 0 turns findings"]


def test_build_option_without_spiral_fails(tmp_path):
    pin_record(tmp_path, "ring", "guard_ring")
    proc = run("--build", tmp_path)
    assert proc.returncode == 2
    assert "no cell" in proc.stderr and "holds a spiral" in proc.stderr


def test_build_option_with_garbled_pin_file_fails(build_copy):
    (build_copy / "cells/garbled.pins.json").write_text('{"cell": "garbled", "kind": ')
    proc = run("--build", build_copy)
    assert proc.returncode == 2
    assert "garbled.pins.json" in proc.stderr
