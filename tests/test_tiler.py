import pytest

from mudbrick.devices import UprightMos
from mudbrick.placement import Template
from mudbrick.tiler import Tiler


def test_a_point_one_nanometre_off_the_grid_is_snapped(kit):
    tiler = Tiler(kit)
    assert kit.step == 5
    assert tiler.at(4001, 2999).x == 4000
    assert tiler.at(4001, 2999).y == 3000
    assert tiler.at(4003, -3).x == 4005
    assert tiler.at(4003, -3).y == -5


def test_grid_origin_is_snapped_and_pitch_is_the_boundary(kit):
    unit = UprightMos(kit, "n", 4, 2).template()
    slots = Tiler(kit).grid(unit, 3, 2, x0=2, y0=7)
    assert slots[0][2].x == 0 and slots[0][2].y == 5
    assert [at.x for _, _, at in slots[:3]] == [0, unit.width, 2 * unit.width]
    assert slots[3][2].y == 5 + unit.height


def test_off_grid_boundary_is_refused(kit):
    crooked = Template("crooked", 4001, 3000, [])
    with pytest.raises(ValueError, match="off the 5 grid"):
        Tiler(kit).grid(crooked, 2, 2)


def test_unit_boundaries_are_on_grid(kit):
    for polarity in "np":
        for dummy in (False, True):
            unit = UprightMos(kit, polarity, 4, 2, dummy=dummy).template()
            assert unit.width % kit.step == 0 and unit.height % kit.step == 0


def test_drawer_refuses_a_device_off_the_grid(kit, tmp_path):
    from mudbrick.draw import write_gds
    from mudbrick.placement import Cell, Device, Transform

    unit = UprightMos(kit, "n", 4, 2).template()
    cell = Cell("crooked")
    cell.add(Device("m1", "nfet", {"d": "a", "g": "b", "s": "c", "b": "c"}, template=unit, at=Transform(1, 0)))
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        write_gds(kit, cell, tmp_path / "crooked.gds")
