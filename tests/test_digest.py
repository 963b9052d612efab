import difflib

import klayout.db as kdb
import pytest

from madfeed import digest, kit
from madfeed.build import draw_cell, read_sizing

from conftest import BUILD, ROOT

SIZING = ROOT / "designs/primitives.toml"
VIEWS = ROOT / "tests/cases/digest"
REMAKE = "run make digest and review the change"


def difference(name, expected, found) -> str:
    lines = difflib.unified_diff(expected.splitlines(), found.splitlines(), f"committed {name}",
                                 f"built {name}", lineterm="", n=1)
    return "\n".join(lines)


def view(name) -> str:
    path = VIEWS / f"{name}.txt"
    assert path.is_file(), f"{path} is missing; {REMAKE}"
    return path.read_text()


def test_every_library_cell_has_its_view_and_no_other():
    names = digest.library_cells(SIZING)
    assert len(names) == len(set(names))
    assert sorted(path.stem for path in VIEWS.glob("*.txt")) == sorted(names), REMAKE


def test_views_say_they_are_generated():
    for path in VIEWS.glob("*.txt"):
        assert path.read_text().splitlines()[0] == digest.HEADER, path


def test_build_matches_the_views(built):
    changed = []
    for name in digest.library_cells(SIZING):
        found = digest.digest_file(BUILD / "gds" / f"{name}.gds")
        expected = view(name)
        if found != expected:
            changed.append(difference(name, expected, found))
    assert not changed, f"the geometry changed; {REMAKE}\n" + "\n".join(changed)


def test_plain_python_draws_the_views():
    changed = []
    for kind, params in read_sizing(SIZING):
        layout, primitive = draw_cell(kind, params)
        found = digest.digest(layout, primitive.cell)
        expected = view(params.name)
        if found != expected:
            changed.append(difference(params.name, expected, found))
    assert not changed, "the API in plain Python draws other geometry than the views\n" + "\n".join(changed)


def test_view_shows_a_small_change(built):
    layout, top = digest.load(BUILD / "gds/mim_1p.gds")
    before = digest.digest(layout, top)
    top.shapes(kit.layer_index(layout, "Metal1")).insert(kdb.DBox(1, 1, 1.16, 1.16))
    after = digest.digest(layout, top)
    added = [line for line in after.splitlines() if line not in before.splitlines()]
    assert added == ["Metal1.drawing 1 0.025600 1.000 1.000 1.160 1.160"]


def test_view_counts_merged_polygons_and_their_area():
    layout = kdb.Layout()
    layout.dbu = kit.DBU
    top = layout.create_cell("t")
    shapes = top.shapes(kit.layer_index(layout, "Metal2"))
    for box in [(0, 0, 1, 1), (0.5, 0, 1.5, 1), (3, 3, 4, 5)]:
        shapes.insert(kdb.DBox(*box))
    shapes.insert(kdb.DText("A", kdb.DTrans(3.5, 4)))
    lines = digest.digest(layout, top).splitlines()
    assert "Metal2.drawing 2 3.500000 0.000 0.000 4.000 5.000" in lines
    assert "text Metal2.drawing A 3.500 4.000" in lines
    assert "bbox 0.000 0.000 4.000 5.000" in lines


def test_missing_gds_fails(tmp_path):
    with pytest.raises(digest.DigestError, match="no such GDS file"):
        digest.digest_file(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"\x00\x06\x00\x02\x00\x03garbage")
    with pytest.raises(digest.DigestError, match="cannot read the GDS"):
        digest.digest_file(tmp_path / "bad.gds")


def test_two_top_cells_fail(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("a")
    layout.create_cell("b")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(digest.DigestError, match="2 top cells"):
        digest.digest_file(tmp_path / "two.gds")


def test_other_database_unit_fails():
    layout = kdb.Layout()
    layout.dbu = 0.0005
    with pytest.raises(digest.DigestError, match="database unit"):
        digest.digest(layout, layout.create_cell("a"))


@pytest.mark.parametrize("text, words", [("", "no \\[\\[cell\\]\\] entries"), ("[[cell]]\nkind = 1\n", "no name"),
                                         ("[[cell]\n", "line 1")])
def test_garbled_sizing_fails(tmp_path, text, words):
    (tmp_path / "s.toml").write_text(text)
    with pytest.raises(digest.DigestError, match=words):
        digest.library_cells(tmp_path / "s.toml")


def test_generator_fails_on_a_missing_cell(tmp_path):
    with pytest.raises(SystemExit, match="no such GDS file"):
        digest.main(["--sizing", str(SIZING), "--gds", str(tmp_path), "--out", str(tmp_path / "views")])
    assert not (tmp_path / "views").exists()
