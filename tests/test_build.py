import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT, run_build
from madfeed import build, kit
from madfeed.build import SizingError, read_sizing


def failed(proc, *words):
    text = proc.stdout + proc.stderr
    assert proc.returncode != 0, text
    for word in words:
        assert re.search(word, text), f"{word!r} not in:\n{text}"


def test_missing_sizing_file(tmp_path):
    failed(run_build(tmp_path / "none.toml", tmp_path), r"none\.toml: sizing file not found")


def test_garbled_sizing_file_names_the_line(tmp_path):
    sizing = tmp_path / "bad.toml"
    sizing.write_text('[[cell]]\nname = "q"\nkind = "hbt_array"\nnx = = 2\n')
    failed(run_build(sizing, tmp_path), r"bad\.toml", r"line 4")


def test_unknown_kind_names_the_line(tmp_path):
    sizing = tmp_path / "kind.toml"
    sizing.write_text('\n[[cell]]\nname = "q"\nkind = "transistor"\n')
    failed(run_build(sizing, tmp_path), r"kind\.toml:3", "transistor")


def test_bad_value_names_file_line_and_range(tmp_path):
    sizing = tmp_path / "value.toml"
    sizing.write_text('[[cell]]\nname = "q1"\nkind = "hbt_array"\nnx = 2\n\n'
                      '[[cell]]\nname = "q2"\nkind = "hbt_array"\nnx = 12\n')
    failed(run_build(sizing, tmp_path), r"value\.toml:7", r"nx = 12", r"1 to 10")


def test_single_quoted_name_names_the_line(tmp_path):
    sizing = tmp_path / "value.toml"
    sizing.write_text('[[cell]]\nname = "q1"\nkind = "hbt_array"\n\n'
                      "[[cell]]\nname = 'q2'\nkind = 'hbt_array'\nnx = 12\n")
    failed(run_build(sizing, tmp_path), r"value\.toml:6:", r"nx = 12")


def test_unknown_parameter_fails(tmp_path):
    sizing = tmp_path / "key.toml"
    sizing.write_text('[[cell]]\nname = "q"\nkind = "hbt_array"\nemitters = 2\n')
    failed(run_build(sizing, tmp_path), r"key\.toml:2", "emitters")


def test_empty_sizing_file_fails(tmp_path):
    sizing = tmp_path / "empty.toml"
    sizing.write_text("# nothing here\n")
    failed(run_build(sizing, tmp_path), r"empty\.toml: no \[\[cell\]\] entries")


def test_wrong_kit_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    sizing = tmp_path / "ok.toml"
    sizing.write_text('[[cell]]\nname = "q"\nkind = "hbt_array"\n')
    failed(run_build(sizing, tmp_path), "kit folder .* is missing|SG13_dev|not loaded")


def test_good_file_builds(tmp_path):
    sizing = tmp_path / "ok.toml"
    sizing.write_text('[[cell]]\nname = "q"\nkind = "hbt_array"\n')
    proc = run_build(sizing, tmp_path / "out")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert (tmp_path / "out/gds/q.gds").exists()
    assert (tmp_path / "out/cells/ok.areas.csv").read_text().startswith("cell,kind")


def test_bad_cell_name_names_file_and_line(tmp_path):
    sizing = tmp_path / "name.toml"
    sizing.write_text('[[cell]]\nname = "q1"\nkind = "hbt_array"\n\n'
                      '[[cell]]\nname = "../q2"\nkind = "hbt_array"\n')
    failed(run_build(sizing, tmp_path), r"name\.toml:6: cell name '\.\./q2' is not a plain identifier")
    assert not (tmp_path / "gds").exists()


# A CELL THAT CANNOT BE DRAWN

def two_cells(nx):
    return (f'[[cell]]\nname = "q"\nkind = "hbt_array"\nnx = {nx}\n\n'
            '[[cell]]\nname = "cap"\nkind = "mim_array"\nw = 20.0\n')


def files(folder):
    return {path.relative_to(folder): path.read_bytes() for path in folder.rglob("*") if path.is_file()}


def test_cell_that_cannot_be_drawn_leaves_the_last_build(tmp_path, monkeypatch, capsys):
    sizing = tmp_path / "pair.toml"
    out = tmp_path / "out"
    sizing.write_text(two_cells(1))
    build.main(str(sizing), str(out))
    last = files(out)
    assert {"gds/q.gds", "gds/cap.gds", "cells/pair.areas.csv"} <= {str(path) for path in last}

    # the first cell changes, and the second finds no Metal5 track for its pin
    sizing.write_text(two_cells(2))
    tracks = dict(kit.tracks())
    direction, _, offset = tracks["Metal5"]
    tracks["Metal5"] = (direction, 1000.0, offset)
    monkeypatch.setattr(kit, "tracks", lambda name=kit.KIT: tracks)
    capsys.readouterr()
    with pytest.raises(SystemExit) as stop:
        build.main(str(sizing), str(out))
    assert stop.value.code == 2
    message = capsys.readouterr().err
    assert re.search(r"pair\.toml:7: cell cap \(mim_array\) cannot be drawn with w = 20\.0, .*"
                     r"no Metal5 track fits", message), message
    assert files(out) == last


def test_good_build_replaces_every_file(tmp_path):
    sizing = tmp_path / "pair.toml"
    out = tmp_path / "out"
    sizing.write_text(two_cells(1))
    build.main(str(sizing), str(out))
    first = files(out)
    sizing.write_text(two_cells(2))
    build.main(str(sizing), str(out))
    second = files(out)
    assert set(first) == set(second)
    assert b"Nx=2" in second[Path("cells/q.spice")] and b"Nx=1" in first[Path("cells/q.spice")]
    assert first[Path("cells/pair.areas.csv")] != second[Path("cells/pair.areas.csv")]
    assert not [path for path in second if path.name.endswith(".part")]


def test_unwritable_output_fails_and_leaves_no_part_file(tmp_path, capsys):
    sizing = tmp_path / "pair.toml"
    sizing.write_text(two_cells(1))
    out = tmp_path / "out"
    (out / "cells").mkdir(parents=True)
    (out / "cells/pair.areas.csv").mkdir()  # a folder where the table should go
    with pytest.raises(SystemExit) as stop:
        build.main(str(sizing), str(out))
    assert stop.value.code == 2
    assert "cannot write the cells" in capsys.readouterr().err
    assert not list((out / "gds").glob("*.gds"))
    assert not [path for path in out.rglob("*") if path.name.endswith(".part")]


# KIT NAME IN MAKE

def make(*words, env=None):
    return subprocess.run(["make", "-n", *words], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, **(env or {})))


def test_make_stops_on_another_kit():
    proc = make("PDK=nokit", "build")
    assert proc.returncode != 0
    assert "PDK = nokit is not supported; madfeed draws only for ihp-sg13g2" in proc.stderr


def test_make_stops_on_a_kit_name_just_past_the_one():
    for name in ("ihp-sg13g", "ihp-sg13g2x", "IHP-SG13G2", ""):
        proc = make(f"PDK={name}", "clean")
        assert proc.returncode != 0, name
        assert "is not supported" in proc.stderr, name


def test_make_takes_the_kit_by_name():
    proc = make("PDK=ihp-sg13g2", "clean")
    assert proc.returncode == 0, proc.stderr
    assert "rm -rf build" in proc.stdout


def test_make_replaces_another_kit_of_the_environment():
    proc = make("clean", env={"PDK": "nokit"})
    assert proc.returncode == 0, proc.stderr
    assert "the environment's PDK = nokit is not used; madfeed builds for ihp-sg13g2" in proc.stdout


def failing_replace(monkeypatch, *, restore_fails):
    """os.replace that fails on the new pin file of q, and on putting an old file back if asked."""
    real = os.replace

    def replace(source, target):
        source, target = Path(source), Path(target)
        if source.name.endswith(".part") and target.name == "q.pins.json":
            raise OSError("disk full")
        if restore_fails and source.name.endswith(".old"):
            raise OSError("disk gone")
        real(source, target)

    monkeypatch.setattr(os, "replace", replace)


def leftovers(folder):
    return [path for path in folder.rglob("*") if path.name.endswith((".part", ".old"))]


def test_failed_rename_keeps_the_last_build(tmp_path, monkeypatch, capsys):
    sizing = tmp_path / "pair.toml"
    out = tmp_path / "out"
    sizing.write_text(two_cells(1))
    build.main(str(sizing), str(out))
    last = files(out)
    sizing.write_text(two_cells(2))
    failing_replace(monkeypatch, restore_fails=False)
    with pytest.raises(SystemExit) as stop:
        build.main(str(sizing), str(out))
    assert stop.value.code == 2
    assert "disk full; the last build is kept" in capsys.readouterr().err
    assert files(out) == last
    assert not leftovers(out)


def test_failed_copy_of_an_old_file_keeps_the_last_build(tmp_path, monkeypatch, capsys):
    sizing = tmp_path / "pair.toml"
    out = tmp_path / "out"
    sizing.write_text(two_cells(1))
    build.main(str(sizing), str(out))
    last = files(out)
    sizing.write_text(two_cells(2))
    real = shutil.copyfile

    def copy_half(source, target):
        if Path(source).name == "q.spice":
            Path(target).write_text("half")
            raise OSError("disk full")
        return real(source, target)

    monkeypatch.setattr(shutil, "copyfile", copy_half)
    with pytest.raises(SystemExit):
        build.main(str(sizing), str(out))
    assert "disk full; the last build is kept" in capsys.readouterr().err
    assert files(out) == last
    assert not leftovers(out)


def test_failed_rename_into_an_empty_folder_leaves_nothing(tmp_path, monkeypatch, capsys):
    sizing = tmp_path / "pair.toml"
    out = tmp_path / "out"
    sizing.write_text(two_cells(1))
    failing_replace(monkeypatch, restore_fails=False)
    with pytest.raises(SystemExit):
        build.main(str(sizing), str(out))
    assert "disk full" in capsys.readouterr().err
    assert not files(out)


def test_failed_put_back_removes_the_table(tmp_path, monkeypatch, capsys):
    sizing = tmp_path / "pair.toml"
    out = tmp_path / "out"
    sizing.write_text(two_cells(1))
    build.main(str(sizing), str(out))
    sizing.write_text(two_cells(2))
    failing_replace(monkeypatch, restore_fails=True)
    with pytest.raises(SystemExit) as stop:
        build.main(str(sizing), str(out))
    assert stop.value.code == 2
    message = capsys.readouterr().err
    assert "disk full; putting the old files back failed too: disk gone" in message
    assert "pair.areas.csv removed" in message
    assert not (out / "cells/pair.areas.csv").exists()
    assert not [path for path in out.rglob("*") if path.name.endswith(".part")]


def test_api_write_is_whole_or_nothing(tmp_path, monkeypatch):
    old = build.HbtArrayParams(nx=1, name="q")
    build.write_cell(build.hbt_array(old, build.new_layout()), old, tmp_path)
    last = files(tmp_path)
    new = build.HbtArrayParams(nx=2, name="q")
    primitive = build.hbt_array(new, build.new_layout())
    failing_replace(monkeypatch, restore_fails=False)
    with pytest.raises(OSError, match="disk full"):
        build.write_cell(primitive, new, tmp_path)
    assert files(tmp_path) == last


# SIZING READER

FIRST = '[[cell]]\nname = "q1"\nkind = "hbt_array"\n\n'  # lines 1 to 4

# second entry from line 5: its text, the line its error must name, words of the error
SECOND = {
    "single_quotes": ("[[cell]]\nname = 'q2'\nkind = 'hbt_array'\nnx = 12\n", 6, "nx = 12"),
    "trailing_comment": ('[[cell]]\nname = "q2"  # second\nkind = "hbt_array"\nnx = 12\n', 6, "nx = 12"),
    "no_spaces": ('[[ cell ]]\n\tname="q2"\nkind="hbt_array"\nnx=12\n', 6, "nx = 12"),
    "not_a_string": ('[[cell]]\nkind = "hbt_array"\nname = 5\n', 7, "cell name 5"),
    "no_name": ('[[cell]]  # q2\nkind = "hbt_array"\nnx = 2\n', 5, "cell name None"),
    "listed_twice": ('[[cell]]\nkind = "hbt_array"\nname = "q1"\n', 7, "listed twice"),
}


def sizing_error(tmp_path, text) -> str:
    sizing = tmp_path / "sizing.toml"
    sizing.write_text(text)
    with pytest.raises(SizingError) as error:
        read_sizing(sizing)
    return str(error.value).replace(str(sizing), "sizing.toml")


@pytest.mark.parametrize("case", SECOND)
def test_error_names_the_line_of_the_entry(tmp_path, case):
    text, line, words = SECOND[case]
    message = sizing_error(tmp_path, FIRST + text)
    assert message.startswith(f"sizing.toml:{line}: "), message
    assert words in message


def test_entry_without_name_before_a_named_one(tmp_path):
    text = '# two cells\n[[cell]]\nkind = "hbt_array"\n\n[[cell]]\nname = "q2"\nkind = "hbt_array"\n'
    message = sizing_error(tmp_path, text)
    assert message.startswith("sizing.toml:2: "), message


def test_name_of_another_table_is_not_taken(tmp_path):
    text = '# one cell\n[[cell]]\nkind = "hbt_array"\n\n[notes]\nname = "q"\n'
    message = sizing_error(tmp_path, text)
    assert message.startswith("sizing.toml:2: "), message


@pytest.mark.parametrize("text, words", [
    ('cell = [{ name = "q", kind = "transistor" }]\n', "has kind 'transistor'"),
    ("cell = [1, 2]\n", "1 is not a table of cell values"),
])
def test_inline_entries_are_named_by_count(tmp_path, text, words):
    message = sizing_error(tmp_path, text)
    assert message.startswith("sizing.toml: cell entry 1: "), message
    assert words in message
