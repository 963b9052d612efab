import math
import subprocess
import sys

import klayout.db as kdb
import numpy as np
import pytest
from scipy import integrate

from conftest import ROOT, run_build
from madfeed import kit
from madfeed import partial_inductance as pi
from madfeed.partial_inductance import Bar, PartialInductanceError

MU0 = 4e-7 * math.pi
W, T = 5e-6, 3e-6  # TopMetal2 track
UM = 1e-6

# Sums with 5 by 3 filaments per track from a run outside the project (nH), with leads and turns
# alone, of the library spirals as they were first sized (w 5 um, s 2.1 um)
OUTSIDE = {"ind_0n5": (0.472, 0.444), "ind_1n5": (1.481, 1.401)}
FIRST_SIZES = {"ind_0n5": (60.0, 2), "ind_1n5": (85.0, 3)}  # d in um, turns
ROUTE_ALONE, ROUTE_OVER_PLANE = 124e-12, 72e-12  # 150 um of TopMetal2, alone and over Metal1


def neumann(a0, a1, b0, b1, split=(0.5, 0.5)):
    """Mutual inductance of two straight filaments by numerical double integration.

    The unit square of the two filament parameters is cut at SPLIT, which should be the
    crossing point of filaments that cross, so that the singularity lies on a corner.
    """
    a0, a1, b0, b1 = (np.asarray(p, dtype=float) for p in (a0, a1, b0, b1))
    a, b = a1 - a0, b1 - b0

    def inverse(s, t):
        return 1 / np.linalg.norm(a0 + s * a - b0 - t * b)

    value = 0.0
    for s0, s1 in ((0, split[0]), (split[0], 1)):
        for t0, t1 in ((0, split[1]), (split[1], 1)):
            value += integrate.dblquad(inverse, t0, t1, s0, s1, epsabs=0, epsrel=1e-11)[0]
    return MU0 / (4 * math.pi) * (a @ b) * value


def loop(points, width=W, thickness=T):
    return [Bar((*p, 0.0), (*q, 0.0), width, thickness) for p, q in zip(points, points[1:])]


# CLOSED FORMS

def test_parallel_filaments_agree_in_both_orders_and_with_neumann():
    forward = pi.mutual_parallel(20 * UM, 35 * UM, 7 * UM, 4 * UM)
    backward = pi.mutual_parallel(35 * UM, 20 * UM, -7 * UM, 4 * UM)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(neumann((0, 0, 0), (20 * UM, 0, 0), (7 * UM, 4 * UM, 0), (42 * UM, 4 * UM, 0)),
                                    rel=1e-8)


def test_antiparallel_filaments_change_sign():
    same = pi.mutual_filaments((0, 0, 0), (20 * UM, 0, 0), (7 * UM, 4 * UM, 0), (42 * UM, 4 * UM, 0))
    opposite = pi.mutual_filaments((0, 0, 0), (20 * UM, 0, 0), (42 * UM, 4 * UM, 0), (7 * UM, 4 * UM, 0))
    assert same > 0
    assert opposite == pytest.approx(-same, rel=1e-12)


def test_collinear_filaments_end_to_end():
    a, b = 20 * UM, 35 * UM
    expected = MU0 / (4 * math.pi) * ((a + b) * math.log(a + b) - a * math.log(a) - b * math.log(b))
    assert pi.mutual_parallel(a, b, a, 0.0) == pytest.approx(expected, rel=1e-12)
    assert pi.mutual_parallel(b, a, -a, 0.0) == pytest.approx(expected, rel=1e-12)


def test_overlapping_collinear_filaments_are_refused():
    with pytest.raises(ValueError, match="overlap"):
        pi.mutual_parallel(20 * UM, 35 * UM, 19.9 * UM, 0.0)


@pytest.mark.parametrize("lift", [2 * UM, 0.0])  # skew, and in one plane crossing the first
def test_filaments_at_45_degrees_match_neumann(lift):
    a0, a1 = (0, 0, 0), (20 * UM, 0, 0)
    b0 = np.array([5 * UM, -3 * UM, lift])
    b1 = b0 + 15 * UM * np.array([1, 1, 0]) / math.sqrt(2)
    closed = pi.mutual_filaments(a0, a1, b0, b1)
    crossing = (8 / 20, 3 * math.sqrt(2) / 15)  # b passes over x = 8 um of a
    assert closed == pytest.approx(neumann(a0, a1, b0, b1, crossing), rel=1e-8)
    assert pi.mutual_filaments(b0, b1, a0, a1) == pytest.approx(closed, rel=1e-12)


def test_filaments_meeting_at_a_corner_match_neumann():
    a0, a1 = (0, 0, 0), (20 * UM, 0, 0)
    b1 = np.array([20 * UM, 0, 0]) + 15 * UM * np.array([-1, 1, 0]) / math.sqrt(2)
    assert pi.mutual_filaments(a0, a1, a1, b1) == pytest.approx(neumann(a0, a1, a1, b1), rel=1e-8)


def test_perpendicular_filaments_do_not_couple():
    assert pi.mutual_filaments((0, 0, 0), (20 * UM, 0, 0), (5 * UM, 2 * UM, 1 * UM), (5 * UM, 30 * UM, 1 * UM)) == 0


@pytest.mark.parametrize("sine", [0.8 * pi.SKEW_MIN, 1.2 * pi.SKEW_MIN])  # each side of the switch to the parallel form
def test_nearly_parallel_filaments_match_neumann(sine):
    a0, a1 = (0, 0, 0), (20 * UM, 0, 0)
    b0 = np.array([5 * UM, 4 * UM, 1 * UM])
    b1 = b0 + 35 * UM * np.array([math.sqrt(1 - sine * sine), sine, 0])
    assert pi.mutual_filaments(a0, a1, b0, b1) == pytest.approx(neumann(a0, a1, b0, b1), rel=1e-4)


def test_rectangle_gmd_takes_grovers_values_in_both_orders():
    assert pi.rectangle_gmd(1.0, 1.0) == pytest.approx(0.44705, rel=1e-5)  # square
    assert pi.rectangle_gmd(1.0, 1e-9) == pytest.approx(math.exp(-1.5), rel=1e-6)  # thin strip
    assert pi.rectangle_gmd(5.0, 3.0) == pytest.approx(pi.rectangle_gmd(3.0, 5.0), rel=1e-12)


def test_bar_formula_matches_ruehlis_expression():
    l, s = 150 * UM, W + T
    expression = MU0 / (2 * math.pi) * l * (math.log(2 * l / s) + 0.5 + 0.2235 * s / l)
    assert pi.bar_inductance(l, W, T) == pytest.approx(expression, rel=2e-3)


def test_filament_sum_converges_to_the_bar_formula():
    bar = [Bar((0, 0, 0), (150 * UM, 0, 0), W, T)]
    sums = [pi.path_inductance(bar, divisions) for divisions in ((3, 3), (5, 3), (9, 7))]
    assert abs(sums[0] - sums[2]) > abs(sums[1] - sums[2])
    assert sums[2] == pytest.approx(pi.bar_inductance(150 * UM, W, T), rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: pi.bar_inductance(150 * UM, 0.0, T),
    lambda: pi.bar_inductance(150 * UM, W, -T),
    lambda: pi.bar_inductance(150 * UM, W, math.nan),
    lambda: pi.rectangle_gmd(0.0, 1.0),
    lambda: Bar((0, 0, 0), (0, 0, 0), W, T),
    lambda: pi.path_inductance([Bar((0, 0, 0), (1e-4, 0, 0), W, T)], (0, 3)),
    lambda: pi.path_inductance([Bar((0, 0, 0), (1e-4, 0, 0), W, T)], (5,)),
    lambda: pi.path_inductance([]),
])
def test_bad_sizes_are_refused(call):
    with pytest.raises(ValueError):
        call()


# LOOPS

def test_square_loop_matches_grover():
    a = 100 * UM
    grover = 2 * MU0 / math.pi * a * (math.log(a / (W + T)) + 0.2235 * (W + T) / a + 0.726)
    square = loop([(0, 0), (a, 0), (a, a), (0, a), (0, 0)])
    assert pi.path_inductance(square) == pytest.approx(grover, rel=2e-3)


def test_many_sided_polygon_matches_the_ring_formula():
    # A thin ring of mean radius R and cross-section GMD g has L = mu0 R (ln(8R/g) - 2). The
    # 32-gon is held against the circle of the same enclosed area.
    sides, corner = 32, 100 * UM
    points = [(corner * math.cos(2 * math.pi * k / sides), corner * math.sin(2 * math.pi * k / sides))
              for k in range(sides + 1)]
    radius = corner * math.sqrt(sides / (2 * math.pi) * math.sin(2 * math.pi / sides))
    ring = MU0 * radius * (math.log(8 * radius / pi.rectangle_gmd(W, T)) - 2)
    assert pi.path_inductance(loop(points)) == pytest.approx(ring, rel=5e-3)


# ROUTES

def test_route_alone_and_over_a_plane():
    height = pi.plane_height("TopMetal2", "Metal1")
    alone = pi.route_inductance([(0, 0), (150 * UM, 0)], W)
    over = pi.route_inductance([(0, 0), (150 * UM, 0)], W, height=height)
    print(f"150 um of TopMetal2: {alone * 1e12:.1f} pH alone, {over * 1e12:.1f} pH over Metal1 "
          f"at {height * 1e6:.2f} um")
    assert alone == pytest.approx(ROUTE_ALONE, rel=0.05)
    assert over == pytest.approx(ROUTE_OVER_PLANE, rel=0.05)


@pytest.mark.parametrize("plane", [False, True])
def test_route_of_twice_the_length(plane):
    height = pi.plane_height("TopMetal2", "Metal1") if plane else None
    short = pi.route_inductance([(0, 0), (150 * UM, 0)], W, height=height)
    long = pi.route_inductance([(0, 0), (300 * UM, 0)], W, height=height)
    assert 1.9 <= long / short <= 2.4


def test_plane_returns_by_the_image_at_twice_the_height():
    height, length = 11 * UM, 150 * UM
    single = pi.route_inductance([(0, 0), (length, 0)], W, height=height, divisions=(1, 1))
    expected = pi.bar_inductance(length, W, T) - pi.mutual_parallel(length, length, 0.0, 2 * height)
    assert single == pytest.approx(expected, rel=1e-9)


def test_l_shaped_route_legs_do_not_couple():
    leg = pi.route_inductance([(0, 0), (75 * UM, 0)], W)
    bent = pi.route_inductance([(0, 0), (75 * UM, 0), (75 * UM, 75 * UM)], W)
    assert bent == pytest.approx(2 * leg, rel=1e-9)


def drawn(*boxes):
    region = kdb.Region()
    for box in boxes:
        region += kdb.Region(kdb.DBox(*box).to_itype(0.001))
    return region


def test_drawn_straight_route_reads_as_its_centre_line():
    bars = pi.route_bars(drawn((-2.5, -150, 2.5, 0)), (0, 0), (0, -1), 0.001)
    assert len(bars) == 1
    assert pi.path_inductance(bars) == pytest.approx(pi.route_inductance([(0, 0), (0, -150 * UM)], W),
                                                     rel=1e-9)


@pytest.mark.parametrize("sense", [1, -1])  # the foot turning right, and left
def test_drawn_l_route_turns_at_the_crossing_of_its_centre_lines(sense):
    foot = (-2.5, -105, 50, -100) if sense > 0 else (-50, -105, 2.5, -100)
    bars = pi.route_bars(drawn((-2.5, -100, 2.5, 0), foot), (0, 0), (0, -1), 0.001)
    corners = [(round(b.start[0] / UM, 3), round(b.start[1] / UM, 3), round(b.end[0] / UM, 3),
                round(b.end[1] / UM, 3)) for b in bars]
    assert corners == [(0, 0, 0, -102.5), (0, -102.5, 50 * sense, -102.5)]


def test_drawn_route_that_branches_fails():
    with pytest.raises(PartialInductanceError, match="branches"):
        pi.route_bars(drawn((-2.5, -100, 2.5, 0), (-40, -30, 40, -25)), (0, 0), (0, -1), 0.001)
    with pytest.raises(PartialInductanceError, match="branches|join"):
        pi.route_bars(drawn((-2.5, -100, 2.5, 0), (-2.5, -105, 50, -100), (-50, -105, -2.5, -100)),
                      (0, 0), (0, -1), 0.001)


def test_drawn_route_off_the_entry_or_not_manhattan_fails():
    with pytest.raises(PartialInductanceError, match="pieces"):
        pi.route_bars(drawn((-2.5, -150, 2.5, 0)), (20, 0), (0, -1), 0.001)
    slanted = kdb.Region(kdb.DPolygon([kdb.DPoint(-2.5, 0), kdb.DPoint(2.5, 0), kdb.DPoint(52.5, -150),
                                       kdb.DPoint(47.5, -150)]).to_itype(0.001))
    with pytest.raises(PartialInductanceError):
        pi.route_bars(slanted, (0, 0), (0, -1), 0.001)
    with pytest.raises(PartialInductanceError, match="no metal"):
        pi.route_bars(kdb.Region(), (0, 0), (0, -1), 0.001)


def test_plane_height_read_from_the_interconnect_file():
    # The foot of TopMetal2 is 10.15 um above the foot of Metal1 (0.42 um thick), its centre 1.5 um higher.
    assert pi.plane_height("TopMetal2", "Metal1") == pytest.approx(11.23e-6, rel=1e-9)
    with pytest.raises(PartialInductanceError, match="not below"):
        pi.plane_height("Metal1", "TopMetal2")
    with pytest.raises(PartialInductanceError, match="Metal9"):
        pi.plane_height("TopMetal2", "Metal9")


def test_plane_on_or_above_the_route_is_refused():
    with pytest.raises(ValueError):
        pi.route_inductance([(0, 0), (150 * UM, 0)], W, height=0.0)
    with pytest.raises(ValueError, match="not below"):
        pi.bar_matrix([Bar((0, 0, 0), (1e-4, 0, 0), W, T)], plane=0.0)


def test_missing_interconnect_file_fails(tmp_path):
    with pytest.raises(PartialInductanceError, match="missing"):
        pi.metal_stack(tmp_path / "none.itf")


def test_garbled_interconnect_file_fails(tmp_path):
    text = kit.kit_file(pi.ITF).read_text()
    garbled = tmp_path / "garbled.itf"
    garbled.write_text(text.replace("CONDUCTOR TopMetal2         {THICKNESS=3.0",
                                    "CONDUCTOR TopMetal2         {THICKNESS=three"))
    assert garbled.read_text() != text
    with pytest.raises(PartialInductanceError, match="TopMetal2 has no readable THICKNESS"):
        pi.metal_stack(garbled)


# DRAWN SPIRALS

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """The two spirals of the outside run, built into a folder of their own."""
    lines = []
    for name, (d, turns) in FIRST_SIZES.items():
        lines.append(f'[[cell]]\nname = "{name}"\nkind = "inductor"\nw = 5.0\ns = 2.1\nd = {d}\nturns = {turns}\n')
    folder = tmp_path_factory.mktemp("partial_inductance")
    (folder / "sizing.toml").write_text("\n".join(lines))
    result = run_build(folder / "sizing.toml", folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: folder / "gds" / f"{name}.gds" for name in OUTSIDE}


@pytest.mark.parametrize("name", sorted(OUTSIDE))
def test_library_spiral_matches_the_outside_sum(library, name):
    (reading,) = pi.spiral_inductance(library[name])
    leads, turns = reading.with_leads * 1e9, reading.turns * 1e9
    print(f"{name}: {leads:.4f} nH with leads, {turns:.4f} nH turns alone "
          f"(outside run {OUTSIDE[name][0]} and {OUTSIDE[name][1]} nH)")
    assert leads == pytest.approx(OUTSIDE[name][0], rel=0.02)
    assert turns == pytest.approx(OUTSIDE[name][1], rel=0.02)


def test_leads_run_from_the_pins_to_the_inner_turn(library):
    layout, top = pi.load(library["ind_0n5"])
    (spiral,) = pi.spirals(layout, top)
    lead = spiral.bars[0]
    # n w + (n - 1) s + 30 um - w / 2 for two turns of w = 5 um at s = 2.1 um
    assert lead.length == pytest.approx(39.6e-6, abs=1e-9)
    assert lead.start[:2] == pytest.approx((-3.55e-6, 0.0), abs=1e-9)
    assert spiral.bars[-1].end[:2] == pytest.approx((3.55e-6, 0.0), abs=1e-9)


def test_leads_hold_their_vias_and_turns_start_on_topmetal2(library):
    layout, top = pi.load(library["ind_0n5"])
    (spiral,) = pi.spirals(layout, top)
    bars = spiral.bars
    assert (spiral.first_turn, spiral.last_turn) == (2, len(bars) - 2)
    for via in (bars[1], bars[-2]):
        assert via.start[:2] == pytest.approx(via.end[:2], abs=1e-12)
    bottom, thickness = pi.metal_stack()["TopMetal2"]
    for turn in (bars[spiral.first_turn], bars[spiral.last_turn - 1]):
        assert turn.start[2] == turn.end[2] == pytest.approx(bottom + thickness / 2, abs=1e-12)


def test_sum_splits_into_turns_leads_and_their_mutual(library):
    layout, top = pi.load(library["ind_0n5"])
    (spiral,) = pi.spirals(layout, top)
    (reading,) = pi.spiral_inductance(library["ind_0n5"])
    leads = spiral.bars[:spiral.first_turn] + spiral.bars[spiral.last_turn:]
    assert reading.leads == pytest.approx(pi.path_inductance(leads), rel=1e-9)
    assert reading.turns == pytest.approx(pi.path_inductance(spiral.bars[spiral.first_turn:spiral.last_turn]),
                                          rel=1e-9)
    assert reading.turns + reading.leads + reading.lead_to_turns == pytest.approx(reading.with_leads, rel=1e-12)
    assert reading.lead_to_turns > 0


def test_filament_counts_converge_on_a_spiral(library):
    (coarse,) = pi.spiral_inductance(library["ind_0n5"], divisions=(5, 3))
    (fine,) = pi.spiral_inductance(library["ind_0n5"], divisions=(7, 5))
    assert coarse.with_leads == pytest.approx(fine.with_leads, rel=1e-3)
    assert coarse.turns == pytest.approx(fine.turns, rel=1e-3)


def edited(source, target, change):
    """A flattened copy of SOURCE with CHANGE(layout, top) applied, written to TARGET."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    top.flatten(True)
    change(layout, top)
    layout.write(str(target))
    return target


def cut(name, box):
    def change(layout, top):
        shapes = top.shapes(kit.layer_index(layout, name))
        kept = kdb.Region(shapes) - kdb.Region(box)
        shapes.clear()
        shapes.insert(kept)
    return change


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PartialInductanceError, match="no such GDS"):
        pi.spiral_inductance(tmp_path / "none.gds")


def test_garbled_gds_fails(tmp_path):
    junk = tmp_path / "junk.gds"
    junk.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(PartialInductanceError, match="cannot read"):
        pi.spiral_inductance(junk)


def test_truncated_gds_fails(library, tmp_path):
    short = tmp_path / "short.gds"
    data = library["ind_0n5"].read_bytes()
    short.write_bytes(data[: len(data) // 2])
    with pytest.raises(PartialInductanceError, match="cannot read"):
        pi.spiral_inductance(short)


def test_gds_without_ind_marker_fails(library, tmp_path):
    bare = edited(library["ind_0n5"], tmp_path / "bare.gds",
                  lambda layout, top: top.shapes(kit.layer_index(layout, "IND")).clear())
    with pytest.raises(PartialInductanceError, match="no IND marker"):
        pi.spiral_inductance(bare)


def test_marker_without_metal_fails(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("empty")
    top.shapes(kit.layer_index(layout, "IND")).insert(kdb.Box(0, 0, 100000, 100000))
    top.shapes(kit.layer_index(layout, "Metal1")).insert(kdb.Box(10000, 10000, 90000, 20000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(PartialInductanceError, match="holds no TopMetal2 or TopMetal1"):
        pi.spiral_inductance(path)


UNDERPASS = kdb.Box(-12000, 100000, 12000, 116000)  # dbu, TopMetal1 of ind_0n5 at y = 102.1 to 114.22 um


def test_missing_underpass_breaks_the_path(library, tmp_path):
    def change(layout, top):
        cut("TopMetal1", UNDERPASS)(layout, top)
        cut("TopVia2", UNDERPASS)(layout, top)
    opened = edited(library["ind_0n5"], tmp_path / "opened.gds", change)
    with pytest.raises(PartialInductanceError, match="runs from LA to LB"):
        pi.spiral_inductance(opened)


def test_vias_left_without_their_underpass_fail(library, tmp_path):
    stranded = edited(library["ind_0n5"], tmp_path / "stranded.gds", cut("TopMetal1", UNDERPASS))
    with pytest.raises(PartialInductanceError, match="TopVia2 at .* lies on no strip of TopMetal1"):
        pi.spiral_inductance(stranded)


def test_gap_of_one_grid_step_breaks_the_path(library, tmp_path):
    # A 5 nm slit across the left flat of the outer turn, x = -42.11 to -37.11 um
    slit = edited(library["ind_0n5"], tmp_path / "slit.gds",
                  cut("TopMetal2", kdb.Box(-43000, 72100, -36500, 72105)))
    with pytest.raises(PartialInductanceError, match="runs from LA to LB"):
        pi.spiral_inductance(slit)


def test_missing_pin_label_fails(library, tmp_path):
    def drop_la(layout, top):
        shapes = top.shapes(kit.layer_index(layout, "IND", "text"))
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string == "LA":
                shapes.erase(shape)
    unlabelled = edited(library["ind_0n5"], tmp_path / "unlabelled.gds", drop_la)
    with pytest.raises(PartialInductanceError, match="no IND pin labelled LA"):
        pi.spiral_inductance(unlabelled)


# COMMAND LINE

def run_command(*args):
    return subprocess.run([sys.executable, "-m", "madfeed.partial_inductance", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_both_sums(library):
    result = run_command(library["ind_0n5"])
    assert result.returncode == 0, result.stderr
    assert "nH with leads" in result.stdout and "nH turns alone" in result.stdout
    assert "pH leads alone" in result.stdout and "pH leads to turns" in result.stdout


def test_command_fails_on_a_missing_gds(tmp_path):
    result = run_command(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no such GDS" in result.stderr


# IMPEDANCE WITH CROWDING

def test_path_impedance_at_low_frequency_is_the_dc_resistance_and_the_bar_inductance():
    rho = 0.011 * 3e-6
    bar = Bar((0, 0, 0), (200 * UM, 0, 0), W, T)
    z = pi.path_impedance([bar], [rho], (1e6,), (12, 8))[0]
    assert z.real == pytest.approx(rho * 200 * UM / (W * T), rel=1e-6)
    assert z.imag / (2 * math.pi * 1e6) == pytest.approx(pi.bar_inductance(200 * UM, W, T), rel=0.01)


def test_path_impedance_crowds_a_wide_bar_more_than_a_narrow_one():
    rho = 0.011 * 3e-6
    narrow = Bar((0, 0, 0), (200 * UM, 0, 0), W, T)
    wide = Bar((0, 0, 0), (200 * UM, 0, 0), 8 * W, T)
    ratios = {}
    for name, bar, divisions in (("narrow", narrow, (12, 8)), ("wide", wide, (40, 8))):
        z = pi.path_impedance([bar], [rho], (1e6, 2e9, 5e9, 10e9), divisions)
        ratios[name] = z.real / z[0].real
        assert np.all(np.diff(ratios[name]) > 0), name
    # a 5 um strip sits near the plate formula, a 40 um one crowds to its edges
    assert ratios["narrow"][2] == pytest.approx(1.16, abs=0.03)
    assert ratios["wide"][2] > ratios["narrow"][2] + 0.4


def test_path_impedance_needs_one_resistivity_per_bar():
    bar = Bar((0, 0, 0), (200 * UM, 0, 0), W, T)
    with pytest.raises(ValueError, match="one per bar"):
        pi.path_impedance([bar, bar], [3.3e-8], (1e9,))
