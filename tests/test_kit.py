import shutil

import pytest

from madfeed import kit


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
