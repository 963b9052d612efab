import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout"


def klayout_env():
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), PDK="ihp-sg13g2")
    env.setdefault("KLAYOUT_HOME", str(BUILD / "home/klayout"))
    return env


def run_build(sizing, out):
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "madfeed/build.py"),
                           "-rd", f"sizing={sizing}", "-rd", f"out={out}"],
                          cwd=ROOT, env=klayout_env(), capture_output=True, text=True)


def library_sources() -> list:
    return [ROOT / "designs/primitives.toml", *ROOT.glob("madfeed/**/*.py")]


def is_stale(table: Path, sources) -> bool:
    """True when the build table TABLE is missing or older than the newest of SOURCES.

    A missing source raises FileNotFoundError, so a lost sizing file never passes for an old build.
    """
    sources = list(sources)
    if not sources:
        raise ValueError("no sources to hold the build against")
    newest = max(Path(path).stat().st_mtime for path in sources)
    return not table.exists() or table.stat().st_mtime < newest


@pytest.fixture(scope="session")
def built():
    """The library as built from designs/primitives.toml, built again when a source is newer."""
    table = BUILD / "cells/primitives.areas.csv"
    if is_stale(table, library_sources()):
        result = run_build(ROOT / "designs/primitives.toml", BUILD)
        assert result.returncode == 0, result.stdout + result.stderr
    names = [line.split(",")[0] for line in table.read_text().splitlines()[1:]]
    assert names, f"{table} lists no cell"
    return {name: json.loads((BUILD / "cells" / f"{name}.pins.json").read_text()) for name in names}


SPIRAL = """
[[cell]]
name = "spiral"
kind = "inductor"
w = 5.0
s = 2.1
d = 60.0
turns = 2
"""


@pytest.fixture(scope="session")
def spiral_build(tmp_path_factory):
    """A build folder holding one 0.5 nH spiral named spiral."""
    folder = tmp_path_factory.mktemp("spiral")
    (folder / "sizing.toml").write_text(SPIRAL)
    result = run_build(folder / "sizing.toml", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def generated_cases(generator, build):
    """A fresh folder of cases written by GENERATOR under BUILD, removed afterwards."""
    # each run writes its own folder, since the tree is shared and runs may overlap
    build.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix="cases-", dir=build))
    subprocess.run([sys.executable, str(generator), str(folder)], check=True)
    yield folder
    shutil.rmtree(folder, ignore_errors=True)
