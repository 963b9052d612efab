import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import generated_cases

from madfeed.checks import ring as ring_check

REPO = Path(__file__).resolve().parents[1]
BUILD = REPO / "build" / "tests" / "ring"
GENERATOR = REPO / "tests" / "cases" / "ring" / "make_cases.py"
TIED = "ring not tied to VSS"

# case: expected (device, words of the problem, gap lengths in reported order) per finding
EXPECTED = {
    "hbt_full": [],
    "hbt_gap_1um": [("npn13G2", "substrate ring open, 1 gap", [1.0])],
    "hbt_gap_0p1um": [("npn13G2", "substrate ring open, 1 gap", [0.1])],
    "hbt_two_gaps_a": [("npn13G2", "substrate ring open, 2 gaps", [2.0, 1.0]), ("npn13G2", TIED, [])],
    "hbt_two_gaps_b": [("npn13G2", "substrate ring open, 2 gaps", [2.0, 1.0]), ("npn13G2", TIED, [])],
    "hbt_corner_gap": [("npn13G2", "substrate ring open, 1 gap", [1.0966])],
    "hbt_no_metal_right": [("npn13G2", "substrate ring open, 1 gap", [10.0])],
    "hbt_cont_run_inside": [],
    "hbt_cont_run_past": [("npn13G2", "substrate ring open, 1 gap", [0.1])],
    "hbt_jumper": [("npn13G2", "substrate ring open, 1 gap", [1.0])],
    "hbt_two_jumpers": [("npn13G2", "gaps are not measured", [])],
    "hbt_jumper_notch": [("npn13G2", "substrate ring open, 1 gap", [1.0])],
    "hbt_label_apart": [("npn13G2", TIED, [])],
    "hbt_no_label": [("npn13G2", TIED, [])],
    "hbt_via_metal2": [],
    "hbt_no_via": [("npn13G2", TIED, [])],
    "hbt_no_ring": [("npn13G2", "no substrate ring", [])],
    "mirror_full": [],
    "mirror_gate_outside": [("MOS gate", "no substrate ring", [])],
    "mirror_empty": [("mirror_empty", "nothing to judge", [])],
    "guard_only": [],
    "ind_one_gap": [],
    "ind_gap_inside": [],
    "ind_gap_past": [("inductor", "under 1.000 um", [0.95])],
    "ind_closed": [("inductor", "inductor ring closed", [])],
    "ind_two_gaps_a": [("inductor", "2 gaps", [3.0, 1.5]), ("inductor", TIED, [])],
    "ind_two_gaps_b": [("inductor", "2 gaps", [3.0, 1.5]), ("inductor", TIED, [])],
    "ind_activ_across": [("inductor", "bridged by Activ or Metal1", [1.5])],
    "ind_metal_across": [("inductor", "bridged by Activ or Metal1", [1.5])],
    "ind_untied": [("inductor", TIED, [])],
    "ind_not_ringed": [],
    "ind_ringed_no_ring": [("inductor", "no substrate ring", [])],
}

BROKEN = ["missing", "garbled", "no_ringed_key", "no_gds", "bad_gds", "other_cell"]

# the longer of two gaps is drawn on the right in case a and on the left in case b
LONGER_SIDE = {"hbt_two_gaps_a": 5.3, "hbt_two_gaps_b": -5.3,
               "ind_two_gaps_a": 5.3, "ind_two_gaps_b": -5.3}


@pytest.fixture(scope="module")
def cases():
    yield from generated_cases(GENERATOR, BUILD)


def pins(folder, name):
    return folder / "cells" / f"{name}.pins.json"


def run(*paths):
    return subprocess.run([sys.executable, "-m", "madfeed.checks.ring", *map(str, paths)],
                          cwd=REPO, capture_output=True, text=True)


# CASES

@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(cases, name):
    found = ring_check.check(pins(cases, name))
    got = [(f.device, f.problem, [g.length for g in f.gaps]) for f in found]
    want = EXPECTED[name]
    assert len(got) == len(want), got
    for (device, problem, lengths), (want_device, words, want_lengths) in zip(got, want):
        assert device == want_device, got
        assert words in problem, got
        assert lengths == pytest.approx(want_lengths, abs=0.002), got
    for finding in found:
        assert finding.cell == name


@pytest.mark.parametrize("name", sorted(LONGER_SIDE))
def test_longer_gap_first_either_side(cases, name):
    gaps = ring_check.check(pins(cases, name))[0].gaps
    assert [g.x for g in gaps] == pytest.approx([LONGER_SIDE[name], -LONGER_SIDE[name]])


def test_gds_given_apart(cases):
    elsewhere = cases / "elsewhere"
    elsewhere.mkdir(exist_ok=True)
    shutil.copy(cases / "gds" / "hbt_gap_1um.gds", elsewhere / "copy.gds")
    found = ring_check.check(pins(cases, "hbt_gap_1um"), elsewhere / "copy.gds")
    assert [g.length for g in found[0].gaps] == pytest.approx([1.0])
    with pytest.raises(ring_check.RingCheckError):
        ring_check.check(pins(cases, "hbt_full"), elsewhere / "copy.gds")


# COMMAND LINE

@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_exit_status(cases, name):
    proc = run(pins(cases, name))
    assert proc.returncode == (1 if EXPECTED[name] else 0), proc.stdout + proc.stderr


def test_printed_finding(cases):
    proc = run(pins(cases, "hbt_two_gaps_b"))
    line = [text for text in proc.stdout.splitlines() if "ring open" in text][0]
    assert "hbt_two_gaps_b: npn13G2 at (0.000, 0.000) um" in line
    assert line.index("2.000 um at (-5.300, 0.000)") < line.index("1.000 um at (5.300, 0.000)")


# none, one and two findings, so the plural is read on both sides of one
SUMMARY = {"hbt_full": "0 findings", "hbt_gap_1um": "1 finding", "hbt_two_gaps_a": "2 findings"}


@pytest.mark.parametrize("name", sorted(SUMMARY))
def test_summary_line(cases, name):
    proc = run(pins(cases, name))
    assert proc.stdout.splitlines()[0] == f"{pins(cases, name)}: {SUMMARY[name]}"


@pytest.mark.parametrize("name", BROKEN)
def test_broken_input(cases, name):
    proc = run(pins(cases, name))
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert "error:" in proc.stderr
    with pytest.raises(ring_check.RingCheckError):
        ring_check.check(pins(cases, name))


def test_broken_beside_good(cases):
    assert run(pins(cases, "hbt_full"), pins(cases, "garbled")).returncode == 2
    assert run(pins(cases, "hbt_gap_1um"), pins(cases, "missing")).returncode == 2
    assert run(pins(cases, "missing"), pins(cases, "hbt_gap_1um")).returncode == 2


def test_no_arguments():
    assert run().returncode == 2


# BUILT CELLS

def test_built_cells(built):
    judged = {}
    for path in sorted((REPO / "build" / "cells").glob("*.pins.json")):
        record = ring_check.read_pins(path)
        if record["kind"] not in ("hbt_array", "nmos_mirror"):
            continue
        assert ring_check.check(path) == [], path
        layout, top = ring_check.read_layout(REPO / "build" / "gds" / f"{record['cell']}.gds",
                                             record["cell"])
        count = len(ring_check.devices(ring_check.Shapes(layout, top), record["ringed"]))
        assert count > 0, path
        judged[record["kind"]] = judged.get(record["kind"], 0) + count
    assert judged.get("hbt_array", 0) > 0 and judged.get("nmos_mirror", 0) > 0, judged
