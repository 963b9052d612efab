import importlib.util
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from madfeed import spice
from study.lna import trade

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "xschem" / "lna"
SIZING = ROOT / "designs" / "lna.toml"
DESIGN = tomllib.loads(SIZING.read_text())
SHEETS = ("lna.sch", f"buffer_{DESIGN['buffer']}.sch")
KIT_DEVICES = {"npn13G2", "rppd", "cap_cmim", "sg13_lv_nmos"}
OP_FIGURES = ("idd_ma", "i_mirror_ua")

# sizing key: instance name in the netlist
TOP = {"cin": "XCIN", "lin": "XLIN", "cg": "XCG", "q1": "XQ1", "re1": "XRE1", "lf": "XLF", "r1": "XR1",
       "cc2": "XCC2", "rr2": "XRR2", "qb2": "XQB2", "reb2": "XREB2", "rb2": "XRB2", "q2": "XQ2",
       "le2": "XLE2", "re2": "XRE2", "r2": "XR2"}
OPTIONAL = {"cg", "le2"}  # drawn only when the sizing names them

# buffer: its table's keys with their instance names, and the keys drawn only when named
BUFFERS = {
    "follower": ({"cc3": "XCC3", "lg": "XLG", "rsn": "XRSN", "csn": "XCSN", "rb3": "XRB3", "q3": "XQ3",
                  "sink": "XMS", "rfg": "XRFG", "cfg": "XCFG", "sink_reference": "XMR", "rref": "XRREF",
                  "cout": "XCOUT"}, set()),
    "common_emitter": ({"cc3": "XCC3", "lg": "XLG", "rsn": "XRSN", "csn": "XCSN", "rr3": "XRR3", "qr3": "XQR3",
                        "rer3": "XRER3", "rbq3": "XRBQ3", "q3": "XQ3", "re3": "XRE3", "l3": "XL3", "rs3": "XRS3",
                        "r3": "XR3", "cout": "XCOUT"}, {"rsn", "csn", "rer3", "re3", "rs3", "r3"}),
}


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


def instances(text: str) -> dict:
    """The instance lines of each subcircuit of a netlist, by subcircuit name."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = found.setdefault(words[1], [])
        elif words[:1] == [".ends"]:
            cell = None
        elif cell is not None and line.startswith("X"):
            cell.append(line)
    return found


def hold_values(design: dict, text: str):
    """Each sizing entry is drawn as its instance lines, and each line carries every size of the entry."""
    buffer = design["buffer"]
    inner, optional = BUFFERS[buffer]
    keys = {key for key in design if key not in ("buffer", *BUFFERS)}
    assert set(TOP) - OPTIONAL <= keys <= set(TOP), keys ^ set(TOP)
    assert set(inner) - optional <= set(design[buffer]) <= set(inner), set(design[buffer]) ^ set(inner)
    cells = instances(text)
    entries = [("lna", key, instance, design.get(key)) for key, instance in TOP.items()]
    entries += [(f"buffer_{buffer}", key, instance, design[buffer].get(key)) for key, instance in inner.items()]
    for cell, key, instance, values in entries:
        lines = [line for line in cells[cell] if re.match(rf"^{instance}[A-Z]?\s", line)]
        if values is None:
            assert key in OPTIONAL | optional and not lines, key
            continue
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


def hold_devices(text: str, buffer: str):
    """Kit devices, the spiral model and the buffer sub-block only, with no m= on the last two."""
    own = {"inductor", f"buffer_{buffer}"}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model = [w for w in words if "=" not in w][-1]
        assert model in KIT_DEVICES | own, line
        if model in own:
            assert not any(w.startswith("m=") for w in words), f"m= on a subcircuit of our own: {line}"
    assert re.search(r"^\.subckt lna IN OUT VDD VSS$", text, re.M)
    assert re.search(rf"^\.subckt buffer_{buffer} IN OUT VDD VSS$", text, re.M)


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    return netlist(FOLDER, tmp_path_factory.mktemp("lna_netlist"))


@pytest.fixture(scope="module")
def common_emitter(tmp_path_factory):
    """The trade's common-emitter variant as a sizing file of its own, generated and netlisted with
    its op bench as study/lna/trade.py does it."""
    variants = trade.load_variants(ROOT / "study/lna/variants.toml")
    design = trade.apply(DESIGN, variants["common_emitter"]["changes"])
    folder = tmp_path_factory.mktemp("common_emitter")
    text = trade.variant_netlist(design, folder)
    return design, folder, text


def test_sheets_match_their_generator(tmp_path):
    GENERATOR.main([str(tmp_path)])
    for name in SHEETS:
        assert (tmp_path / name).read_text() == (FOLDER / name).read_text(), name


def test_every_sizing_value_reaches_the_netlist(committed):
    hold_values(DESIGN, committed)


def test_netlist_holds_kit_devices_and_the_spiral_model_only(committed):
    hold_devices(committed, DESIGN["buffer"])


def test_a_value_off_the_netlist_fails(committed):
    text = committed.replace("Nx=", "Nx=1", 1)
    with pytest.raises(AssertionError):
        hold_values(DESIGN, text)
    other = "common_emitter" if DESIGN["buffer"] == "follower" else "follower"
    with pytest.raises(AssertionError):
        hold_devices(committed, other)


def test_common_emitter_buffer_netlists_and_runs_its_op(common_emitter):
    """The common-emitter buffer swapped in by the sizing file alone. Its sheets are generated and
    netlisted with every value in place, and one op run at tt of its op bench, with the inner
    figures of op_inner added, prints idd_ma and i_mirror_ua (IC of its Q3 devices) and every
    inner figure."""
    design, folder, text = common_emitter
    assert tomllib.loads((folder / "sizing.toml").read_text())["buffer"] == "common_emitter"
    assert (folder / "lna" / "buffer_common_emitter.sch").is_file()
    hold_values(design, text)
    hold_devices(text, "common_emitter")

    benches = trade.generator("make_benches")
    benches.SIZING = folder / "sizing.toml"
    inner = benches.inner_figures()
    assert "sink_headroom_v" not in dict(inner)
    deck = trade.deck("tb_op", text, "tt", folder)
    assert deck.count(".endc") == 1
    deck = deck.replace(".endc", "\n".join([*(f"let {name} = {value}" for name, value in inner),
                                            *(f"print {name}" for name, _ in inner), ".endc"]))
    found = spice.measures(spice.run(deck, folder / "tt", "tb_op"))
    print(", ".join(f"{name} {found.get(name)}" for name in (*OP_FIGURES, *dict(inner))))
    for name in (*OP_FIGURES, *dict(inner)):
        assert name in found, name
    assert found["idd_ma"] > 0 and found["i_mirror_ua"] > 0
    assert found["i_mirror_ua"] == pytest.approx(found["ic3_ma"] * 1e3, rel=1e-6)
    assert len(benches.mirror_devices()) == design["common_emitter"]["q3"]["devices"]


def test_unknown_or_missing_buffer_has_no_inner_figures(tmp_path):
    benches = trade.generator("make_benches")
    text = SIZING.read_text()
    other = tmp_path / "other.toml"
    other.write_text(re.sub(r"^buffer = .*$", 'buffer = "cascode"', text, flags=re.M))
    benches.SIZING = other
    with pytest.raises(ValueError, match="cascode"):
        benches.inner_figures()
    missing = tmp_path / "missing.toml"
    tables = re.sub(r"^\[.*", "", text, flags=re.M | re.S)  # every buffer table dropped
    missing.write_text(re.sub(r"^buffer = .*$", 'buffer = "common_emitter"', tables, flags=re.M))
    benches.SIZING = missing
    with pytest.raises(KeyError, match="common_emitter"):
        benches.inner_figures()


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
