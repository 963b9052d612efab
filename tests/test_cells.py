from pathlib import Path

import klayout.db as kdb
import pytest

from madfeed import kit
from madfeed.primitive import Pin, pin_on_track

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"


def load(name):
    layout = kdb.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{name}.gds has {len(tops)} top cells"
    return layout, tops[0]


def pins_of(record):
    return [Pin(p["name"], p["layer"], kdb.DBox(*p["box"])) for p in record["pins"]]


def test_library_has_every_kind(built):
    kinds = {record["kind"] for record in built.values()}
    assert kinds == {"hbt_array", "nmos_mirror", "guard_ring", "rppd", "rsil", "mim_array", "inductor"}


def test_pins_on_track(built):
    off = [(name, p.name, p.layer) for name, record in built.items() for p in pins_of(record)
           if not pin_on_track(p)]
    assert not off


def test_pin_has_shape_and_label_on_metal(built):
    for name, record in built.items():
        layout, top = load(name)
        for p in pins_of(record):
            number, datatype = kit.layer(f"{p.layer}.pin")
            pin_layer = layout.find_layer(number, datatype)
            metal = layout.find_layer(*kit.layer(f"{p.layer}.drawing"))
            assert pin_layer is not None and metal is not None, f"{name}: no {p.layer} layers"
            box = p.box.to_itype(layout.dbu)
            shapes = [s for s in top.shapes(pin_layer).each() if s.is_box()]
            assert any(s.box == box for s in shapes), f"{name}: pin {p.name} has no pin shape"
            labels = [s.text for s in top.shapes(pin_layer).each() if s.is_text()]
            assert any(t.string == p.name and box.contains(t.trans.disp.to_p()) for t in labels), \
                f"{name}: pin {p.name} has no label inside it"
            drawn = kdb.Region(top.begin_shapes_rec(metal)).merged()
            assert (kdb.Region(box) - drawn).is_empty(), f"{name}: pin {p.name} is off its metal"


def test_area_is_bounding_box(built):
    for name, record in built.items():
        layout, top = load(name)
        box = top.dbbox()
        assert record["area_um2"] == pytest.approx(box.width() * box.height(), abs=1e-3)


def test_subckt_ports_equal_pins(built):
    for name, record in built.items():
        text = (BUILD / "cells" / f"{name}.spice").read_text().splitlines()
        head = text[0].split()
        assert head[:2] == [".subckt", name]
        ports = head[2:]
        names = [p["name"] for p in record["pins"]]
        assert len(ports) == len(set(ports))
        assert sorted(ports) == sorted(names), f"{name}: ports {ports}, pins {names}"
        assert text[-1] == f".ends {name}"


def test_subckt_holds_only_kit_devices(built):
    # inductor is the device the kit's LVS deck extracts, simulated by models/inductor.lib
    kit_devices = {"npn13G2", "sg13_lv_nmos", "rppd", "rsil", "cap_cmim", "inductor"}
    for name in built:
        for line in (BUILD / "cells" / f"{name}.spice").read_text().splitlines()[1:-1]:
            words = line.split()
            model = [w for w in words if "=" not in w][-1]
            assert model in kit_devices, f"{name}: {line}"
            assert not any(w.startswith("m=") for w in words), f"{name}: {line}"
