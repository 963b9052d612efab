import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "xschem" / "lna"
SHEETS = ("lna.sch", "buffer_follower.sch")
KIT_DEVICES = {"npn13G2", "rppd", "cap_cmim", "sg13_lv_nmos"}

# sizing key: instance name in the netlist
TOP = {"cin": "XCIN", "lin": "XLIN", "cg": "XCG", "q1": "XQ1", "re1": "XRE1", "lf": "XLF", "r1": "XR1",
       "cc2": "XCC2", "rr2": "XRR2", "qb2": "XQB2", "reb2": "XREB2", "rb2": "XRB2", "q2": "XQ2",
       "le2": "XLE2", "re2": "XRE2", "r2": "XR2"}
OPTIONAL = {"cg", "le2"}  # drawn only when the sizing names them
FOLLOWER = {"cc3": "XCC3", "lg": "XLG", "rsn": "XRSN", "csn": "XCSN", "rb3": "XRB3", "q3": "XQ3",
            "sink": "XMS", "rfg": "XRFG", "cfg": "XCFG", "sink_reference": "XMR", "rref": "XRREF",
            "cout": "XCOUT"}


def load_generator():
    spec = importlib.util.spec_from_file_location("make_lna", FOLDER / "make_lna.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GENERATOR = load_generator()


def netlist(sheet_folder: Path, work: Path) -> str:
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK="ihp-sg13g2", HOME=str(home))
    result = subprocess.run([shutil.which("xschem") or "xschem", "-n", "-s", "-q", "-x", "--rcfile",
                             str(ROOT / "xschem/xschemrc"), "-o", str(work), "--tcl",
                             "set undo_type memory; set top_is_subckt 1", str(sheet_folder / "lna.sch")],
                            cwd=work, env=env, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (work / "lna.spice").read_text()


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return netlist(FOLDER, tmp_path_factory.mktemp("lna_netlist"))


def test_sheets_match_their_generator(tmp_path):
    GENERATOR.main([str(tmp_path)])
    for name in SHEETS:
        assert (tmp_path / name).read_text() == (FOLDER / name).read_text(), name


def test_every_sizing_value_reaches_the_netlist(committed):
    design = tomllib.loads((ROOT / "designs/lna.toml").read_text())
    keys = {key for key in design if key not in ("buffer", "follower", "common_emitter")}
    assert set(TOP) - OPTIONAL <= keys <= set(TOP), keys ^ set(TOP)
    assert set(design["follower"]) == set(FOLLOWER)
    for key, instance in {**TOP, **FOLLOWER}.items():
        values = design.get(key, design["follower"].get(key))
        if values is None:
            assert key in OPTIONAL and not re.search(rf"^{instance}\s", committed, re.M), key
            continue
        lines = [line for line in committed.splitlines() if re.match(rf"^{instance}[A-Z]?\s", line)]
        count = values.get("devices", values.get("segments", 1))
        assert len(lines) == count, (key, lines)
        for line in lines:
            for field in ("w", "l", "d", "s", "nx", "ng", "turns"):
                if field not in values:
                    continue
                name = {"nx": "Nx", "turns": "nr_r"}.get(field, field)
                word = re.search(rf"\b{name}=(\S+)", line)
                assert word, (key, field, line)
                number = float(word.group(1).rstrip("u").replace("e-6", ""))
                assert number == pytest.approx(values[field]), (key, field, line)


def test_netlist_holds_kit_devices_and_the_spiral_model_only(committed):
    own = {"inductor", "buffer_follower"}
    for line in committed.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = [w for w in words if "=" not in w][-1]
        assert model in KIT_DEVICES | own, line
        if model in own:
            assert not any(w.startswith("m=") for w in words), f"m= on a subcircuit of our own: {line}"
    assert re.search(r"^\.subckt lna IN OUT VDD VSS$", committed, re.M)


def test_missing_or_garbled_sizing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(GENERATOR, "SIZING", tmp_path / "none.toml")
    with pytest.raises(SystemExit, match="not found"):
        GENERATOR.main([str(tmp_path)])
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('buffer = "follower"\nq1 = { nx = }\n')
    monkeypatch.setattr(GENERATOR, "SIZING", garbled)
    with pytest.raises(SystemExit, match="garbled.toml"):
        GENERATOR.main([str(tmp_path)])


def test_missing_value_or_unknown_buffer_fails(tmp_path, monkeypatch):
    text = (ROOT / "designs/lna.toml").read_text()
    short = tmp_path / "short.toml"
    short.write_text(re.sub(r"^r1 = .*$", "", text, flags=re.M))
    monkeypatch.setattr(GENERATOR, "SIZING", short)
    with pytest.raises(SystemExit, match="no value for 'r1'"):
        GENERATOR.main([str(tmp_path)])
    other = tmp_path / "other.toml"
    other.write_text(text.replace('buffer = "follower"', 'buffer = "cascode"'))
    monkeypatch.setattr(GENERATOR, "SIZING", other)
    with pytest.raises(SystemExit, match="cascode"):
        GENERATOR.main([str(tmp_path)])


def test_sheet_refuses_a_missing_symbol_or_wrong_pins(tmp_path):
    sheet_module = GENERATOR.Sheet
    sheet = sheet_module("test")
    with pytest.raises(GENERATOR.SheetError, match="is in none of"):
        sheet.device("sg13g2_pr/nokit.sym", "X1", {}, 0, 0)
    with pytest.raises(GENERATOR.SheetError, match="pins"):
        sheet.device("sg13g2_pr/rppd.sym", "R1", {"P": "a"}, 0, 0)
    with pytest.raises(GENERATOR.SheetError, match="backslash"):
        sheet.code("c", "echo a\\b", 0, 0)
