import importlib.util
import json
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import ROOT, run_build
from madfeed import build, kit
from madfeed.checks.drc import kit_drc
from madfeed.kit import rule
from madfeed.primitive import Pin, new_layout, pin_on_track
from madfeed.primitives.inductor import InductorParams, inductor, keep_out, least_d
from madfeed.primitives.mim_array import MimArrayParams, mim_array
from madfeed.primitives.nmos_mirror import NmosMirrorParams, nmos_mirror

SWEEP = ROOT / "tests/cases/sweep/sweep.toml"
REFUSED = ROOT / "tests/cases/sweep/refused.toml"
CONFIG = ROOT / "signoff/sweep.toml"
RANDOM = ROOT / "scripts/random_sizing.py"
RUNS = ROOT / "build/tests"


def entries(path) -> list:
    return tomllib.loads(Path(path).read_text())["cell"]


def params_of(entry):
    params_class, _ = build.KINDS[entry["kind"]]
    return params_class(**{k: v for k, v in entry.items() if k not in ("kind", "refuses", "limit")})


def sweep_names(*kinds) -> set:
    return {e["name"] for e in entries(SWEEP) if not kinds or e["kind"] in kinds}


# SETS PAST A LIMIT AND AT IT

@pytest.mark.parametrize("entry", entries(REFUSED), ids=lambda e: e["name"])
def test_set_past_a_limit_is_refused_naming_its_parameter(entry):
    with pytest.raises(ValueError) as err:
        params_of(entry)
    message = str(err.value)
    assert f"{entry['refuses']} = " in message, message
    assert "allowed" in message, message


@pytest.mark.parametrize("entry", [e for e in entries(REFUSED) if "limit" in e], ids=lambda e: e["name"])
def test_set_at_the_limit_is_in_the_sweep(entry):
    at_limit = {e["name"]: e for e in entries(SWEEP)}[entry["limit"]]
    assert at_limit["kind"] == entry["kind"]
    params_of(at_limit)


def test_every_sweep_set_is_accepted():
    for entry in entries(SWEEP):
        params_of(entry)


def test_mim_array_at_the_chip_budget_is_drawn():
    params = MimArrayParams(w=26.1, l=26.15, rows=16, columns=16, name="budget")
    assert params.rows * params.columns * params.w * params.l <= rule("Mim_gR")
    primitive = mim_array(params, new_layout())
    assert primitive.subckt.count(" cap_cmim ") == 256


@pytest.mark.parametrize("w, turns, allowed", [(16.0, 4, "range 1 to 3"), (26.0, 3, "range 1 to 2")])
def test_turns_past_the_keep_out_name_the_most_turns(w, turns, allowed):
    with pytest.raises(ValueError, match=allowed):
        InductorParams(w=w, d=least_d(w, 2.1, turns), turns=turns)


@pytest.mark.parametrize("w, s, d, turns", [(5.0, 2.1, 315.76, 2), (2.0, 20.0, 210.98, 3),
                                            (29.99, 2.1, 149.91, 1), (5.0, 2.1, 84.76, 8)])
def test_keep_out_is_the_drawn_marker(w, s, d, turns):
    layout = new_layout()
    primitive = inductor(InductorParams(w=w, s=s, d=d, turns=turns, name="spiral"), layout)
    marker = kit.region(layout, primitive.cell, "IND").bbox().to_dtype(layout.dbu)
    assert marker.width() == pytest.approx(keep_out(w, s, d, turns), abs=0.002)
    assert marker.height() == pytest.approx(keep_out(w, s, d, turns), abs=0.002)


def test_narrow_mirror_gates_reach_their_bars():
    # Gat.b and M1.d fired here before the gates were drawn up to the bar and the strips lengthened
    layout = new_layout()
    params = NmosMirrorParams(w=0.15, l=0.13, ng=1, dummies=2, name="narrow")
    primitive = nmos_mirror(params, layout)
    poly = kit.region(layout, primitive.cell, "GatPoly").merged()
    assert poly.count() == 2 * params.dummies + 1  # one bar over the active units, one per dummy
    small = [p for p in kit.region(layout, primitive.cell, "Metal1").merged().each()
             if p.area() * layout.dbu ** 2 < rule("M1_d") - 1e-9]
    assert not small


# THE BUILT SWEEP

@pytest.fixture(scope="module")
def sweep_build(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    result = run_build(SWEEP, folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def records(folder) -> dict:
    return {name: json.loads((folder / "cells" / f"{name}.pins.json").read_text())
            for name in sweep_names()}


def test_sweep_pins_on_track(sweep_build):
    off = [(name, p["name"], p["layer"]) for name, record in records(sweep_build).items()
           for p in record["pins"] if not pin_on_track(Pin(p["name"], p["layer"], kdb.DBox(*p["box"])))]
    assert not off


def test_sweep_ports_are_its_pins(sweep_build):
    for name, record in records(sweep_build).items():
        head = (sweep_build / "cells" / f"{name}.spice").read_text().splitlines()[0].split()
        assert head[:2] == [".subckt", name]
        assert sorted(head[2:]) == sorted(p["name"] for p in record["pins"]), name


def test_sweep_rings_are_clean_in_kit_drc(sweep_build):
    # signoff's lvs takes no cell without a device, so the rings meet the kit's deck here, in one run
    rings = sorted(sweep_names("guard_ring"))
    assert rings
    layout = kdb.Layout()
    top = layout.create_cell("sweep_rings")
    y = 0.0
    for name in rings:
        source = kdb.Layout()
        source.read(str(sweep_build / "gds" / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cells()[0])
        box = cell.dbbox()
        top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(-box.left, y - box.bottom)))
        y += box.height() + 50.0
    gds = sweep_build / "sweep_rings.gds"
    layout.write(str(gds))
    assert kit_drc(gds, RUNS / "sweep_rings") == {}


def test_configuration_signs_off_every_cell_but_the_rings():
    config = tomllib.loads(CONFIG.read_text())
    listed = config["library"]["cells"] + [c["name"] for c in config.get("cell", [])]
    assert len(listed) == len(set(listed))
    assert set(listed) == sweep_names() - sweep_names("guard_ring")
    extracted = {c["name"] for c in config["cell"] if "extracted" in c}
    assert extracted == sweep_names("inductor")


def test_sweep_mim_is_within_one_chip():
    # the kit's deck sums MIM.gR over every cell of one run
    total = sum(params.rows * params.columns * params.w * params.l
                for params in map(params_of, entries(SWEEP)) if isinstance(params, MimArrayParams))
    assert total <= rule("Mim_gR")


def test_garbled_sweep_file_fails_and_writes_nothing(tmp_path):
    text = SWEEP.read_text().replace("w = 0.15\nng = 1\n", "w = = 0.15\nng = 1\n", 1)
    assert text != SWEEP.read_text()
    garbled = tmp_path / "sweep.toml"
    garbled.write_text(text)
    result = run_build(garbled, tmp_path)
    assert result.returncode != 0
    assert "sweep.toml" in result.stderr
    assert not (tmp_path / "gds").exists()


def test_sweep_with_a_refused_set_fails_naming_it(tmp_path):
    past = next(e for e in entries(REFUSED) if e["name"] == "keep_out_two_turns")
    lines = ["", "[[cell]]"] + [f"{k} = {json.dumps(v)}" for k, v in past.items()
                                 if k not in ("refuses", "limit")]
    sizing = tmp_path / "sweep.toml"
    sizing.write_text(SWEEP.read_text() + "\n".join(lines) + "\n")
    result = run_build(sizing, tmp_path)
    assert result.returncode != 0
    message = "d = 315.77 um is outside the allowed range 50.59 to 315.76 um"
    assert message in result.stderr, result.stderr
    assert not (tmp_path / "cells").exists()


# RANDOM DRAW

def random_module():
    spec = importlib.util.spec_from_file_location("random_sizing", RANDOM)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def draw_folder():
    RUNS.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="random-", dir=RUNS))
    yield folder
    shutil.rmtree(folder, ignore_errors=True)


def random_run(folder, *args):
    return subprocess.run([sys.executable, str(RANDOM), *args, "--out", str(folder.relative_to(ROOT))],
                          cwd=ROOT, capture_output=True, text=True)


def test_random_draw_repeats_for_a_seed_and_not_for_another(draw_folder):
    texts = []
    for seed in ("1", "1", "2"):
        result = random_run(draw_folder, "--seed", seed, "--count", "3")
        assert result.returncode == 0, result.stderr
        texts.append((draw_folder / "sizing.toml").read_text())
    assert texts[0] == texts[1]
    assert texts[0] != texts[2]


def test_random_draw_holds_count_accepted_sets_of_each_primitive(draw_folder):
    result = random_run(draw_folder, "--seed", "7", "--count", "3")
    assert result.returncode == 0, result.stderr
    drawn = entries(draw_folder / "sizing.toml")
    for kind in build.KINDS:
        assert sum(e["kind"] == kind for e in drawn) == 3, kind
    for entry in drawn:
        params_of(entry)
    listed = []
    for config in draw_folder.glob("random_*.toml"):
        data = tomllib.loads(config.read_text())
        listed += data["library"]["cells"] + [c["name"] for c in data.get("cell", [])]
    assert sorted(listed) == sorted(e["name"] for e in drawn if e["kind"] != "guard_ring")


@pytest.mark.parametrize("args", [("--seed", "1", "--count", "0"), ("--seed", "one", "--count", "2"),
                                  ("--count", "2")])
def test_random_draw_refuses_bad_arguments(draw_folder, args):
    result = random_run(draw_folder, *args)
    assert result.returncode != 0
    assert not (draw_folder / "sizing.toml").exists()


@pytest.mark.parametrize("order", [1, -1])
def test_random_runs_keep_each_within_the_budget(order):
    module = random_module()
    sizes = [(60.0, 60.0, 4, 4), (70.0, 70.0, 2, 3), (10.0, 10.0, 1, 1), (50.0, 50.0, 3, 3)][::order]
    cells = [("q", "hbt_array", {})] + [
        (f"c{i}", "mim_array", {"w": w, "l": l, "rows": r, "columns": c})
        for i, (w, l, r, c) in enumerate(sizes)]
    groups = module.runs(cells, 100000.0)
    assert "q" in groups[0]
    areas = {name: module.mim_area(values) for name, kind, values in cells if kind == "mim_array"}
    assert sorted(name for group in groups for name in group) == sorted(name for name, _, _ in cells)
    for group in groups:
        assert sum(areas.get(name, 0.0) for name in group) <= 100000.0
    assert len(groups) == 2  # 57600, 29400 and 100 together, then 22500


def test_random_runs_refuse_an_array_over_the_budget():
    module = random_module()
    with pytest.raises(module.DrawError, match="c0"):
        module.runs([("c0", "mim_array", {"w": 75.0, "l": 75.0, "rows": 4, "columns": 4})], 50000.0)


def test_pins_off_track_are_found_in_a_built_draw(draw_folder):
    (draw_folder / "cells").mkdir()
    record = {"cell": "rnd_mim_array_01", "kind": "mim_array", "ports": ["TOP", "BOT"], "area_um2": 1.0,
              "bbox": [0, 0, 1, 1], "ringed": False,
              "pins": [{"name": "TOP", "layer": "Metal5", "box": [0.0, 0.27, 0.5, 0.57]},
                       {"name": "BOT", "layer": "Metal5", "box": [0.0, 0.30, 0.5, 0.60]}]}
    (draw_folder / "cells/rnd_mim_array_01.pins.json").write_text(json.dumps(record))
    result = subprocess.run([sys.executable, str(RANDOM), "--pins", str(draw_folder.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "rnd_mim_array_01: pin BOT on Metal5 is off its track" in result.stdout
    assert "pin TOP" not in result.stdout


def test_pin_check_without_a_built_draw_fails(draw_folder):
    result = subprocess.run([sys.executable, str(RANDOM), "--pins", str(draw_folder.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no pin file" in result.stderr
