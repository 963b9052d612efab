"""Run ngspice in batch with the kit's models, one thread, one folder per run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from madfeed import kit

CORNER_LIBS = {
    # corner: (MOS lib, HBT lib, resistor lib, capacitor lib)
    "tt": ("mos_tt", "hbt_typ", "res_typ", "cap_typ"),
    "slow_hot": ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"),
    "fast_cold": ("mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"),
}
CORNER_TEMPS = {"tt": 27, "slow_hot": 85, "fast_cold": -40}


class SpiceError(RuntimeError):
    pass


def model_lines(corner="tt"):
    """The .lib lines of one corner of the locked limits."""
    if corner not in CORNER_LIBS:
        raise ValueError(f"corner {corner!r} unknown, expected one of {sorted(CORNER_LIBS)}")
    models = kit.ngspice_models()
    mos, hbt, res, cap = CORNER_LIBS[corner]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {mos}",
        f".lib {models}/cornerHBT.lib {hbt}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
    ])


def run(deck: str, folder, name="deck"):
    """Write DECK into FOLDER beside the kit's .spiceinit and run ngspice -b.

    Returns the printed output. Any error line, a non-zero exit or a missing
    ngspice raises SpiceError, so a broken run never reads as a result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    exe = shutil.which("ngspice")
    if exe is None:
        raise SpiceError("ngspice not found on PATH")
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    proc = subprocess.run([exe, "-b", path.name], cwd=folder, env=env,
                          capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    (folder / f"{name}.out").write_text(out)
    if proc.returncode != 0:
        raise SpiceError(f"ngspice exited {proc.returncode} on {path}:\n{out[-2000:]}")
    bad = [line for line in out.splitlines()
           if re.search(r"^\s*(error|Error|ERROR)\b|could not find|fatal|no such", line)]
    if bad:
        raise SpiceError(f"ngspice reported errors on {path}:\n" + "\n".join(bad[:20]))
    return out


def measures(out: str):
    """Every 'name = number' line of ngspice output, as a dict of floats."""
    found = {}
    for line in out.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    return found
