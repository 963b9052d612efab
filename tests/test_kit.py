import os
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, run_build

from madfeed import inductor_model, kit
from madfeed.checks.drc import DrcError, kit_drc
from madfeed.primitives import inductor, resistor_string


def test_wrong_kit_name_is_refused():
    with pytest.raises(kit.KitError, match="'nokit' is not supported"):
        kit.kit_dir("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_dir()


def test_missing_kit_file(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sg13g2_tech.lef is missing"):
        kit.kit_file("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")


def fake_kit(tmp_path, lef_text=None, lyp_text=None):
    real = kit.kit_dir()
    lef = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    lyp = tmp_path / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    lef.parent.mkdir(parents=True)
    lyp.parent.mkdir(parents=True)
    shutil.copyfile(real / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef", lef)
    shutil.copyfile(real / "libs.tech/klayout/tech/sg13g2.lyp", lyp)
    if lef_text is not None:
        lef.write_text(lef_text)
    if lyp_text is not None:
        lyp.write_text(lyp_text)


def test_garbled_lef_fails(monkeypatch, tmp_path):
    fake_kit(tmp_path, lef_text="LAYER Metal1\n  PITCH zero.42 ;\nEND Metal1\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.tracks.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="cannot read"):
            kit.tracks()
    finally:
        kit.tracks.cache_clear()


def test_lef_without_a_metal_fails(monkeypatch, tmp_path):
    fake_kit(tmp_path, lef_text="LAYER Metal1\n  DIRECTION HORIZONTAL ;\n  PITCH 0.42 ;\nEND Metal1\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.tracks.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="no routing pitch for Metal2"):
            kit.tracks()
    finally:
        kit.tracks.cache_clear()


def test_garbled_layer_file_fails(monkeypatch, tmp_path):
    fake_kit(tmp_path, lyp_text="<layer-properties><properties><name>Metal1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.layers.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="cannot read the layer properties"):
            kit.layers()
    finally:
        kit.layers.cache_clear()


def test_tracks_and_layers_of_the_kit():
    tracks = kit.tracks()
    assert tracks["Metal1"] == ("HORIZONTAL", 0.42, 0.0)
    assert tracks["Metal2"] == ("VERTICAL", 0.48, 0.0)
    assert tracks["TopMetal1"] == ("VERTICAL", 3.28, 1.64)
    assert tracks["TopMetal2"] == ("HORIZONTAL", 4.0, 2.0)
    assert kit.layer("Metal1.pin") == (8, 2)
    assert kit.layer("Metal5.pin") == (67, 2)
    assert kit.layer("TopMetal1.pin") == (126, 2)
    assert kit.layer("pSD.drawing") == (14, 0)


# RULE VALUES

def test_rule_values_the_cells_are_drawn_with():
    assert inductor_model.W_MAX == 30.0
    assert inductor_model.D_MAX == 400.0
    assert inductor.STUB == 2.0
    assert inductor.W_DRAWN == 29.99
    assert inductor.KEEP_OUT == 400.0
    assert resistor_string.LEAD_WIDE == 10.0
    assert [kit.rule(label) for label in ("V1_c1", "Vn_c1", "Act_a", "Gat_a")] == [0.05, 0.05, 0.15, 0.13]


def test_unknown_rule_fails():
    with pytest.raises(kit.KitError, match="rule Nokit_a is not a number"):
        kit.rule("Nokit_a")


def fake_rules(monkeypatch, tmp_path, text):
    path = tmp_path / "ihp-sg13g2" / kit.RULE_FILE
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit.rules.cache_clear()


def test_garbled_rule_file_fails(monkeypatch, tmp_path):
    fake_rules(monkeypatch, tmp_path, '{"drc_rules": {"Act_a": 0.15,')
    try:
        with pytest.raises(kit.KitError, match="cannot read the rule values"):
            kit.rule("Act_a")
    finally:
        kit.rules.cache_clear()


def test_rule_that_is_no_number_fails(monkeypatch, tmp_path):
    fake_rules(monkeypatch, tmp_path, '{"drc_rules": {"Act_a": "0.15", "Cnt_b1_nr": true}}')
    try:
        for label in ("Act_a", "Cnt_b1_nr"):
            with pytest.raises(kit.KitError, match=f"rule {label} is not a number"):
                kit.rule(label)
    finally:
        kit.rules.cache_clear()


# KIT DECK INTERPRETER

def small_gds(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("small")
    top.shapes(layout.layer(8, 0)).insert(kdb.DBox(0, 0, 1, 1))
    gds = tmp_path / "small.gds"
    layout.write(str(gds))
    return gds


def test_kit_drc_without_python_exe_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(DrcError, match="PYTHON_EXE is not set"):
        kit_drc(small_gds(tmp_path), tmp_path / "run")
    assert not (tmp_path / "run").exists()


def test_kit_drc_with_a_missing_python_exe_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "missing"))
    with pytest.raises(DrcError, match="missing is no file"):
        kit_drc(small_gds(tmp_path), tmp_path / "run")


# COMMAND LINES

@pytest.mark.parametrize("module", ["madfeed.checks.rules", "madfeed.checks.turns", "madfeed.checks.ring",
                                    "madfeed.checks.drc"])
def test_usage_names_the_module(module):
    result = subprocess.run([sys.executable, "-m", module], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith(f"usage: python -m {module} "), result.stderr


def test_drc_command_line_reports_a_missing_python_exe(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PYTHON_EXE"}
    result = subprocess.run([sys.executable, "-m", "madfeed.checks.drc", str(small_gds(tmp_path)),
                             str(tmp_path / "run")], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("error: PYTHON_EXE is not set"), result.stderr


def test_build_without_a_kit_stops_with_its_message(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    sizing = tmp_path / "ok.toml"
    sizing.write_text('[[cell]]\nname = "q"\nkind = "hbt_array"\n')
    result = run_build(sizing, tmp_path / "out")
    assert result.returncode == 2, result.stdout + result.stderr
    assert result.stderr.startswith(f"build: kit folder {tmp_path / 'ihp-sg13g2'} is missing"), result.stderr
