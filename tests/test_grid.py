import klayout.db as kdb
import pytest

from madfeed.primitive import Pin, pin_on_track, track_offset


def pin(layer, x, y, half=0.15):
    return Pin("A", layer, kdb.DBox(x - half, y - half, x + half, y + half))


@pytest.mark.parametrize("layer, x, y", [
    ("Metal1", 0.0, 0.84),  # horizontal: y on 0.42
    ("Metal2", 0.96, 0.123),  # vertical: x on 0.48
    ("Metal3", 5.555, -0.42),
    ("Metal4", -1.44, 0.0),
    ("Metal5", 3.0, 4.2),
    ("TopMetal1", 1.64 + 3.28, 0.0),  # vertical from 1.64
    ("TopMetal2", 0.0, 6.0),  # horizontal from 2
])
def test_on_track_passes(layer, x, y):
    assert pin_on_track(pin(layer, x, y))


@pytest.mark.parametrize("layer, x, y", [
    ("Metal1", 0.0, 0.845),
    ("Metal1", 0.0, 0.835),
    ("Metal2", 0.965, 0.0),
    ("Metal2", 0.955, 0.0),
    ("Metal3", 0.0, -0.415),
    ("Metal4", -1.445, 0.0),
    ("Metal5", 0.0, 4.205),
    ("TopMetal1", 1.645, 0.0),
    ("TopMetal1", 0.0, 0.0),  # 0 is no TopMetal1 track
    ("TopMetal2", 0.0, 4.0),  # nor is 4 on TopMetal2
])
def test_off_track_fails(layer, x, y):
    assert not pin_on_track(pin(layer, x, y))


def test_offset_is_measured_on_the_right_axis():
    # a Metal1 pin judged by x, or a Metal2 pin by y, would pass here
    assert track_offset("Metal1", kdb.DBox(0.1, 0.79, 0.4, 0.99)) == pytest.approx(0.05)
    assert track_offset("Metal2", kdb.DBox(0.88, 0.1, 1.18, 0.4)) == pytest.approx(0.07)


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        pin_on_track(pin("Metal9", 0, 0))
