import os

import pytest

from conftest import ROOT, is_stale, library_sources

BUILT = 1_000_000.0  # mtime of the build table, s


def files(tmp_path, **ages):
    """Files named by the keywords, each with its mtime in seconds after BUILT (negative is older)."""
    paths = {}
    for name, age in ages.items():
        path = tmp_path / name
        path.write_text(name)
        os.utime(path, (BUILT + age, BUILT + age))
        paths[name] = path
    return paths


def test_newer_source_rebuilds(tmp_path):
    made = files(tmp_path, table=0, sizing=-10, source=5)
    assert is_stale(made["table"], [made["sizing"], made["source"]])


def test_older_sources_reuse(tmp_path):
    made = files(tmp_path, table=0, sizing=-10, source=-5)
    assert not is_stale(made["table"], [made["sizing"], made["source"]])


def test_source_as_old_as_the_build_reuses(tmp_path):
    made = files(tmp_path, table=0, sizing=-10, source=0)
    assert not is_stale(made["table"], [made["sizing"], made["source"]])


def test_missing_build_builds(tmp_path):
    made = files(tmp_path, sizing=-10, source=-5)
    assert is_stale(tmp_path / "table", [made["sizing"], made["source"]])


def test_newer_sizing_file_rebuilds(tmp_path):
    made = files(tmp_path, table=0, sizing=1, source=-5)
    assert is_stale(made["table"], [made["sizing"], made["source"]])


@pytest.mark.parametrize("order", [("old", "new"), ("new", "old")])
def test_newest_source_counts_in_either_order(tmp_path, order):
    made = files(tmp_path, table=0, old=-5, new=5)
    assert is_stale(made["table"], [made[name] for name in order])


def test_missing_sizing_file_fails(tmp_path):
    made = files(tmp_path, table=0, source=-5)
    with pytest.raises(FileNotFoundError):
        is_stale(made["table"], [tmp_path / "sizing", made["source"]])


def test_no_sources_fails(tmp_path):
    made = files(tmp_path, table=0)
    with pytest.raises(ValueError, match="no sources"):
        is_stale(made["table"], [])


def test_library_sources_hold_the_sizing_file_and_the_package():
    sources = library_sources()
    assert sources[0] == ROOT / "designs/primitives.toml"
    assert ROOT / "madfeed/kit.py" in sources
    assert ROOT / "madfeed/primitives/inductor.py" in sources
    assert ROOT / "madfeed/checks/drc.py" in sources
