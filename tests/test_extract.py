import os
import re
import subprocess
import sys

import pytest

import klayout.db as kdb

from conftest import ROOT, run_build
from madfeed import extract, kit, spice
from madfeed import partial_inductance as partial
from madfeed.extract import ExtractError, choose_tool, element_lines

@pytest.fixture(scope="module")
def built(spiral_build):
    return spiral_build


def run_extract(folder, **env):
    return subprocess.run([sys.executable, "-m", "madfeed.extract", "spiral", "--build", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, **env))


def capacitance(text):
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "cC" and len(words) == 4:
            total += spice_value(words[3])
    return total


def spice_value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


# TOOL ORDER

def test_magic_first(tmp_path):
    magic, kpex = tmp_path / "magic", tmp_path / "kpex"
    magic.write_text("")
    kpex.write_text("")
    assert choose_tool(str(magic), True, str(kpex)) == "magic"


def test_klayout_pex_without_magic(tmp_path):
    kpex = tmp_path / "kpex"
    kpex.write_text("")
    assert choose_tool(str(tmp_path / "none"), True, str(kpex)) == "kpex"
    assert choose_tool("", True, str(kpex)) == "kpex"


def test_klayout_pex_without_magic_tech(tmp_path):
    magic, kpex = tmp_path / "magic", tmp_path / "kpex"
    magic.write_text("")
    kpex.write_text("")
    assert choose_tool(str(magic), False, str(kpex)) == "kpex"


def test_neither_fails(tmp_path):
    with pytest.raises(ExtractError, match="no extractor can run.*Magic not found.*klayout-pex not found"):
        choose_tool(str(tmp_path / "none"), True, "")


# RUNS

def test_magic_run(built):
    proc = run_extract(built)
    assert proc.returncode == 0, proc.stderr
    assert "with magic" in proc.stdout
    text = (built / "extracted/spiral.spice").read_text()
    assert re.search(r"XL1 LA LB VSS inductor w=5e-6 s=2.1e-6 d=60e-6 nr_r=2 lroute=[\d.e-]+ shunt=0", text)
    assert text.count("Cind1_") == 4 and text.count("Rind1_") == 2


def test_return_path_is_written_beside_the_route(built):
    proc = run_extract(built)
    assert proc.returncode == 0, proc.stderr
    lines = (built / "extracted/spiral.spice").read_text().splitlines()
    (n,) = [k for k, line in enumerate(lines) if line.startswith("XL1 ")]
    assert lines[n + 1] == ("* XL1 lroute return: LA no return plane (no VSS metal under the route); "
                            "LB no return plane (no VSS metal under the route); the two routes taken as "
                            "one path, with their mutual inductance")
    assert capacitance("\n".join(lines[n + 1:])) == capacitance("\n".join(lines[n + 2:]))


def test_klayout_pex_run(built):
    kpex = extract.kpex_exe()
    assert kpex, "klayout-pex is not installed; make creates .venv-kpex"
    proc = run_extract(built, MADFEED_MAGIC=str(built / "no-magic"))
    assert proc.returncode == 0, proc.stderr
    assert "with kpex" in proc.stdout
    text = (built / "extracted/spiral.spice").read_text()
    assert "XL1 LA LB VSS inductor" in text


def test_neither_run_fails(built):
    proc = run_extract(built, MADFEED_MAGIC=str(built / "no-magic"), MADFEED_KPEX="")
    assert proc.returncode == 2
    assert "no extractor can run" in proc.stderr


def test_missing_gds_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells/spiral.spice").write_text(".subckt spiral LA LB VSS\n.ends spiral\n")
    proc = run_extract(tmp_path)
    assert proc.returncode == 2
    assert "cannot read layout" in proc.stderr or "no such GDS" in proc.stderr


def test_unexpected_device_in_cut_layout_fails():
    with pytest.raises(ExtractError, match="only wiring"):
        element_lines("C1 a b 1f\nM1 d g s b nmos\n", "x.spice")
    with pytest.raises(ExtractError, match="cannot read capacitor value"):
        element_lines("C1 a b one\n", "x.spice")


# AGAINST MAGIC AND THE FULL MODEL

def test_half_of_magic_capacitance(built, tmp_path):
    """Magic on the uncut spiral counts its metal; our netlist must hold at least half of it."""
    proc = run_extract(built)
    assert proc.returncode == 0, proc.stderr
    ours = capacitance((built / "extracted/spiral.spice").read_text())
    lines = extract.run_magic(built / "gds/spiral.gds", "spiral", tmp_path)
    magic = sum(spice_value(value) for _, _, _, value in lines)
    assert magic == pytest.approx(10.4e-15, rel=0.15)
    assert ours / magic >= 0.5
    assert ours / magic == pytest.approx(1.08, abs=0.1)  # the ratio of doc/primitives_spirals.rst


def test_extracted_equals_schematic_in_ac(built, tmp_path):
    """The cut netlist with explicit shunt elements against the schematic's full model."""
    proc = run_extract(built)
    assert proc.returncode == 0, proc.stderr
    deck = [
        "spiral one-port, LB grounded",
        f".include {ROOT / 'models/inductor.lib'}",
        (built / "cells/spiral.spice").read_text().replace(".subckt spiral", ".subckt schem"),
        (built / "extracted/spiral.spice").read_text(),
        "VA a 0 dc 0 ac 1",
        "XS a 0 0 schem",
        "VB b 0 dc 0 ac 1",
        "XE b 0 0 spiral",
        ".control",
        "ac lin 1 2e9 2e9",
        "let zs = -1 / i(va)",
        "let ze = -1 / i(vb)",
        "let rs2 = real(zs)", "let xs2 = imag(zs)", "let re2 = real(ze)", "let xe2 = imag(ze)",
        "print rs2 xs2 re2 xe2",
        "ac lin 1 10e9 10e9",
        "let zs = -1 / i(va)",
        "let ze = -1 / i(vb)",
        "let rs10 = real(zs)", "let xs10 = imag(zs)", "let re10 = real(ze)", "let xe10 = imag(ze)",
        "print rs10 xs10 re10 xe10",
        ".endc",
        ".end",
    ]
    values = spice.measures(spice.run("\n".join(deck), tmp_path, "compare"))
    for f in ("2", "10"):
        zs = complex(values[f"rs{f}"], values[f"xs{f}"])
        ze = complex(values[f"re{f}"], values[f"xe{f}"])
        assert abs(ze - zs) / abs(zs) < 0.03, (f, zs, ze)
        assert zs.imag > 0 and ze.imag > 0


def test_one_turn_space_comes_from_the_pcell(tmp_path):
    """A single turn shows no space in its metal, so s is read from the PCell's label."""
    (tmp_path / "sizing.toml").write_text('[[cell]]\nname = "spiral"\nkind = "inductor"\n'
                                          'w = 5.0\ns = 3.0\nd = 108.0\nturns = 1\n')
    proc = run_build(tmp_path / "sizing.toml", tmp_path)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    proc = run_extract(tmp_path)
    assert proc.returncode == 0, proc.stderr
    text = (tmp_path / "extracted/spiral.spice").read_text()
    assert re.search(r"XL1 LA LB VSS inductor w=5e-6 s=3e-6 d=108e-6 nr_r=1 lroute=[\d.e-]+ shunt=0", text)


# ROUTES

def la_stub(layout, top):
    return min((p.bbox().to_dtype(layout.dbu) for p in kit.region(layout, top, "TopMetal2").each()
                if p.bbox().to_dtype(layout.dbu).top <= 0.0), key=lambda b: b.left)


def draw_route(built, folder, length, planes=(), extra=None, cut=True):
    """The spiral with a TopMetal2 route of LENGTH um drawn down from its LA stub, and its Route
    where CUT is set.

    Each of PLANES, a (metal, box in um) pair, is drawn and labelled VSS, and EXTRA(layout, top,
    route box) draws more.
    """
    layout = kdb.Layout()
    layout.read(str(built / "gds/spiral.gds"))
    top = layout.top_cells()[0]
    stub = la_stub(layout, top)
    route = kdb.DBox(stub.left, stub.bottom - length, stub.right, stub.bottom)
    top.shapes(kit.layer_index(layout, "TopMetal2")).insert(route)
    for metal, box in planes:
        top.shapes(kit.layer_index(layout, metal)).insert(box)
        top.shapes(kit.layer_index(layout, metal, "text")).insert(
            kdb.DText("VSS", kdb.DTrans(box.center().x, box.center().y)))
    if extra is not None:
        extra(layout, top, route)
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "routed.gds"))
    if not cut:
        return None, stub
    _, spirals = extract.cut_spirals(folder / "routed.gds", folder / "cut.gds")
    (_, _, _, found), = spirals
    return found, stub


def routed(built, folder, length, plane=False):
    """The route's value (H) with, where PLANE is set, a Metal1 plane labelled VSS under it."""
    planes = []
    if plane:
        layout = kdb.Layout()
        layout.read(str(built / "gds/spiral.gds"))
        stub = la_stub(layout, layout.top_cells()[0])
        route = kdb.DBox(stub.left, stub.bottom - length, stub.right, stub.bottom)
        planes = [("Metal1", route.enlarged(kdb.DVector(20.0, 5.0)))]
    found, stub = draw_route(built, folder, length, planes)
    return found.inductance, stub


def route_bars(stub, length, other):
    """The LA route walked towards the spiral and the LB stub away from it, as bars."""
    bottom, thickness = partial.metal_stack()["TopMetal2"]
    z = bottom + thickness / 2
    x = stub.center().x * 1e-6
    return [partial.Bar((x, (stub.bottom - length) * 1e-6, z), (x, stub.top * 1e-6, z), stub.width() * 1e-6,
                        thickness),
            partial.Bar((other.center().x * 1e-6, other.top * 1e-6, z), (other.center().x * 1e-6,
                        other.bottom * 1e-6, z), other.width() * 1e-6, thickness)]


def expected_route(stub, length, other, height=None):
    """Both routes as one path by the partial sum, over a plane HEIGHT (m) below where given."""
    bars = route_bars(stub, length, other)
    z = bars[0].start[2]
    return partial.path_inductance(bars, plane=None if height is None else z - height)


def lb_stub(built):
    layout = kdb.Layout()
    layout.read(str(built / "gds/spiral.gds"))
    top = layout.top_cells()[0]
    return max((p.bbox().to_dtype(layout.dbu) for p in kit.region(layout, top, "TopMetal2").each()
                if p.bbox().to_dtype(layout.dbu).top <= 0.0), key=lambda b: b.left)


def test_route_inductance_is_the_sum_of_the_drawn_route(built, tmp_path):
    short, stub = routed(built, tmp_path / "short", 150.0)
    assert short == pytest.approx(expected_route(stub, 150.0, lb_stub(built)), rel=1e-6)
    assert short == pytest.approx(124e-12, rel=0.1)
    long, _ = routed(built, tmp_path / "long", 300.0)
    assert 1.9 <= long / short <= 2.4


def test_route_over_a_ground_plane_returns_through_it(built, tmp_path):
    alone, stub = routed(built, tmp_path / "alone", 150.0)
    over, _ = routed(built, tmp_path / "over", 150.0, plane=True)
    height = partial.plane_height("TopMetal2", "Metal1")
    assert over == pytest.approx(expected_route(stub, 150.0, lb_stub(built), height), rel=1e-6)
    assert over < 0.7 * alone


def test_schematic_and_extraction_carry_the_same_route(built):
    proc = run_extract(built)
    assert proc.returncode == 0, proc.stderr
    schematic = re.search(r"lroute=(\S+)", (built / "cells/spiral.spice").read_text()).group(1)
    extracted = re.search(r"lroute=(\S+)", (built / "extracted/spiral.spice").read_text()).group(1)
    assert float(schematic) == pytest.approx(float(extracted), rel=1e-3)
    assert float(schematic) > 0


def test_branching_route_fails(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built / "gds/spiral.gds"))
    top = layout.top_cells()[0]
    stub = la_stub(layout, top)
    metal = top.shapes(kit.layer_index(layout, "TopMetal2"))
    metal.insert(kdb.DBox(stub.left, stub.bottom - 50, stub.right, stub.bottom))
    metal.insert(kdb.DBox(stub.left - 40, stub.bottom - 30, stub.right + 40, stub.bottom - 25))
    layout.write(str(tmp_path / "branch.gds"))
    with pytest.raises(ExtractError, match="branches"):
        extract.cut_spirals(tmp_path / "branch.gds", tmp_path / "cut.gds")


# RETURN PATH

ROUTE = 150.0  # um of TopMetal2 below the LA stub


def under_route(stub, share, metal="Metal1"):
    """A plane of METAL under the far end of the LA route, SHARE of the route's footprint."""
    footprint = ROUTE + stub.height()  # the stub and the route, one width wide
    bottom = stub.bottom - ROUTE
    return metal, kdb.DBox(stub.left - 1.0, bottom - 5.0, stub.right + 1.0, bottom + share * footprint)


@pytest.mark.parametrize("share", [0.49, 0.51])  # each side of PLANE_COVER
def test_plane_under_part_of_the_route(built, tmp_path, share):
    alone, stub = draw_route(built, tmp_path / "alone", ROUTE)
    found, _ = draw_route(built, tmp_path / "part", ROUTE, [under_route(stub, share)])
    la, lb = found.returns["LA"], found.returns["LB"]
    assert (la.metal, lb.metal) == ("Metal1", None)
    assert la.cover == pytest.approx(share, abs=1e-4)
    if share < extract.PLANE_COVER:
        assert la.plane is None and found.coupled
        assert found.inductance == pytest.approx(alone.inductance, rel=1e-9)
        assert "LA no return plane (VSS under at most 49.0%, on Metal1, 50% needed)" in found.comment("XL1")
    else:
        # the LA route returns in the plane and the LB stub in nothing, so the two are summed apart
        assert la.plane == "Metal1" and not found.coupled
        into, away = route_bars(stub, ROUTE, lb_stub(built))
        height = partial.plane_height("TopMetal2", "Metal1")
        apart = partial.path_inductance([into], plane=into.start[2] - height) + partial.path_inductance([away])
        assert found.inductance == pytest.approx(apart, rel=1e-6)
        assert found.inductance < alone.inductance
        assert "LA over a Metal1 plane (VSS under 51.0%); LB no return plane" in found.comment("XL1")
        assert found.comment("XL1").endswith("summed apart, without their mutual inductance")


@pytest.mark.parametrize("shares, plane, metal, cover", [
    ({"Metal1": 1.0, "Metal3": 1.0}, "Metal3", "Metal3", 1.0),  # the highest plane is taken
    ({"Metal1": 1.0, "Metal3": 0.49}, "Metal1", "Metal1", 1.0),  # a lower one where the higher is short
    ({"Metal1": 0.4, "Metal3": 0.3}, None, "Metal1", 0.4),  # the greatest cover is named, in both orders
    ({"Metal1": 0.3, "Metal3": 0.4}, None, "Metal3", 0.4),
])
def test_plane_of_several_vss_metals(built, tmp_path, shares, plane, metal, cover):
    _, stub = draw_route(built, tmp_path / "alone", ROUTE)
    planes = [under_route(stub, share, name) for name, share in shares.items()]
    found, _ = draw_route(built, tmp_path / "planes", ROUTE, planes)
    la = found.returns["LA"]
    assert (la.plane, la.metal) == (plane, metal)
    assert la.cover == pytest.approx(cover, abs=1e-4)


def test_return_text_of_each_case():
    assert extract.Return("Metal1", "Metal1", 1.0).text() == "over a Metal1 plane (VSS under 100.0%)"
    assert extract.Return(None, "Metal3", 0.499).text() == ("no return plane (VSS under at most 49.9%, on "
                                                           "Metal3, 50% needed)")
    assert extract.Return(None, None, 0.0).text() == "no return plane (no VSS metal under the route)"


# ROUTE METAL PAST A VIA

def onward(beyond, landing=True):
    """EXTRA that puts a TopVia2 at the far end of the route, and under it TopMetal1 from 5 um up
    the route to BEYOND um past its end; LANDING false leaves the TopMetal1 out."""
    def change(layout, top, route):
        centre = kdb.DPoint(route.center().x, route.bottom + 2.5)
        top.shapes(kit.layer_index(layout, "TopVia2")).insert(kdb.DBox(centre, centre).enlarged(0.45))
        if landing:
            top.shapes(kit.layer_index(layout, "TopMetal1")).insert(
                kdb.DBox(route.left, route.bottom - beyond, route.right, route.bottom + 5.0))
    return change


def test_route_that_goes_on_onto_topmetal1_fails(built, tmp_path):
    with pytest.raises(ExtractError, match=r"spiral 1 terminal LA: the route goes on past TopVia2 at "
                                           r"\(-3\.550, -150\.500\) um onto TopMetal1"):
        draw_route(built, tmp_path / "onward", ROUTE, extra=onward(100.0))


def test_extraction_of_a_route_that_goes_on_fails(built, tmp_path):
    draw_route(built, tmp_path / "drawn", ROUTE, extra=onward(100.0), cut=False)
    for folder in ("gds", "cells"):
        (tmp_path / folder).mkdir()
    (tmp_path / "gds/spiral.gds").write_bytes((tmp_path / "drawn/routed.gds").read_bytes())
    (tmp_path / "cells/spiral.spice").write_text((built / "cells/spiral.spice").read_text())
    proc = run_extract(tmp_path)
    assert proc.returncode == 2
    assert "goes on past TopVia2" in proc.stderr
    assert not (tmp_path / "extracted/spiral.spice").exists()


@pytest.mark.parametrize("beyond, fails", [(2.4, False), (2.6, True)])  # 11.9 and 12.9 um2 against 12.5
def test_landing_beyond_the_route_end(built, tmp_path, beyond, fails):
    if fails:
        with pytest.raises(ExtractError, match="goes on past TopVia2"):
            draw_route(built, tmp_path / "landing", ROUTE, extra=onward(beyond))
        return
    alone, _ = draw_route(built, tmp_path / "alone", ROUTE)
    found, _ = draw_route(built, tmp_path / "landing", ROUTE, extra=onward(beyond))
    assert found.inductance == pytest.approx(alone.inductance, rel=1e-9)


def test_via_on_the_route_that_lands_on_nothing_fails(built, tmp_path):
    with pytest.raises(ExtractError, match=r"spiral 1 terminal LA: TopVia2 at .* lands on no TopMetal1"):
        draw_route(built, tmp_path / "garbled", ROUTE, extra=onward(0.0, landing=False))
