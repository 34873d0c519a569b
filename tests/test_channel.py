import klayout.db as db
import pytest

from haven_sizer.layout import channel, route
from haven_sizer.layout.layers import LAYERS


LAYOUTS = []  # keeps each test's layout alive while its cell is in use


def new_cell():
    ly = db.Layout()
    ly.dbu = 0.001
    LAYOUTS.append(ly)
    return ly.create_cell("t")


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYERS[name]))).merged()


def test_two_nets_get_two_tracks_and_separate_stubs():
    cell = new_cell()
    for x in (0, 10, 20):
        route.rect(cell, "Metal1", x, 0, x + 3, 1)
    router = channel.Channel(cell, 5.0)
    router.add("A", "Metal1", db.DBox(0, 0, 3, 1))
    router.add("A", "Metal1", db.DBox(20, 0, 23, 1))
    router.add("B", "Metal1", db.DBox(10, 0, 13, 1))
    router.draw()
    tracks = region(cell, "Metal4")
    assert tracks.count() == 2
    assert router.tracks["A"].width() > 20 and router.tracks["B"].width() < 1
    # the two nets' Metal3 stubs do not touch
    assert region(cell, "Metal3").count() == 3
    assert len(router.used_x) == 3


def test_pin_without_a_free_position_fails():
    cell = new_cell()
    router = channel.Channel(cell, 5.0)
    router.add("A", "Metal1", db.DBox(0, 0, 0.9, 1))
    router.add("B", "Metal1", db.DBox(0, 2, 0.9, 3))
    with pytest.raises(route.RouteError, match="no free stub position"):
        router.draw()


def test_current_gives_parallel_stubs_and_a_wide_track():
    cell = new_cell()
    router = channel.Channel(cell, 5.0)
    router.carry("X", 0.75)
    router.add("X", "Metal1", db.DBox(0, 0, 4, 1), current_ma=0.75)
    router.add("X", "Metal1", db.DBox(10, 0, 11, 1))
    router.draw()
    assert len(router.used_x) == 3 + 1
    assert router.tracks["X"].height() == pytest.approx(0.75)


def test_pin_on_a_layer_the_router_cannot_reach_fails():
    cell = new_cell()
    router = channel.Channel(cell, 5.0)
    router.add("A", "GatPoly", db.DBox(0, 0, 3, 1))
    with pytest.raises(route.RouteError, match="can't be reached"):
        router.draw()
