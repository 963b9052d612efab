import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from madfeed import kit


class DrcError(RuntimeError):
    pass


def deck_python() -> str:
    """The Python that runs the kit's deck, from PYTHON_EXE."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise DrcError("PYTHON_EXE is not set; it must name a Python with the klayout module "
                       "for the kit deck")
    if not Path(python).is_file():
        raise DrcError(f"PYTHON_EXE = {python} is no file")
    return python


def kit_drc(gds, run_dir) -> dict:
    """Rule name to violation count, with an empty dict for a clean layout."""
    gds, run_dir = Path(gds), Path(run_dir)
    if not gds.is_file():
        raise DrcError(f"{gds}: no such GDS")
    deck = kit.kit_file("libs.tech/klayout/tech/drc/run_drc.py")
    python = deck_python()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    result = subprocess.run([python, str(deck), f"--path={gds}", f"--run_dir={run_dir}",
                             "--no_density", "--mp=1"], capture_output=True, text=True)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if result.returncode not in (0, 1) or len(reports) != 1:
        raise DrcError(f"kit DRC on {gds} gave exit {result.returncode} and {len(reports)} reports:\n"
                       + (result.stdout + result.stderr)[-2000:])
    try:
        root = ET.parse(reports[0]).getroot()
    except ET.ParseError as err:
        raise DrcError(f"{reports[0]}: cannot read ({err})") from None
    if root.find("items") is None:
        raise DrcError(f"{reports[0]}: no items section")
    counts = {}
    for item in root.find("items"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise DrcError(f"{reports[0]}: an item without a rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


# COMMAND LINE

def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m madfeed.checks.drc GDS RUN_DIR", file=sys.stderr)
        return 2
    try:
        found = kit_drc(*args)
    except (DrcError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for rule, count in sorted(found.items()):
        print(f"{rule}: {count}")
    print(f"{sum(found.values())} violations")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
