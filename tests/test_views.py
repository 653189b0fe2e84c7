from collections import Counter

import pytest

from mudbrick.blocks.dac3 import Dac3Core
from mudbrick.draw import instance_names as gds_names
from mudbrick.draw import write_gds
from mudbrick.netlist import instance_names as spice_names
from mudbrick.netlist import spice, write_spice
from mudbrick.placement import Cell, Device


@pytest.fixture(scope="module")
def views(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("dac3")
    core = Dac3Core(kit, elements=2)
    cell = core.cell()
    write_gds(kit, cell, folder / "dac3_core.gds")
    text = write_spice(kit, cell, folder / "dac3_core.spice")
    return cell, folder / "dac3_core.gds", text


def test_gds_and_spice_have_the_same_instance_names(views):
    _, gds, text = views
    in_gds, in_spice = gds_names(gds), spice_names(text)
    assert in_gds and Counter(in_gds) == Counter(in_spice)
    assert len(set(in_gds)) == len(in_gds)


def test_every_dummy_is_written_on_its_rail(views, kit):
    cell, _, text = views
    devices, _, _ = cell.flat()
    dummies = {f"X{device.name}": device.rail for device in devices if device.role == "dummy"}
    assert dummies and set(dummies.values()) == {"avdd", "avss"}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in dummies:
            assert words[1:5] == [dummies[words[0]]] * 4


def test_dummy_terminals_come_from_role_not_from_drawn_nets(kit):
    cell = Cell("probe")
    cell.add(Device("dummy", "nfet", {"d": "outp", "g": "vbn", "s": "avss", "b": "avss"}, "dummy", rail="avss",
                    params={"w": 4, "l": 2}))
    cell.port("avss", "outp", "vbn")
    card = [line for line in spice(kit, cell).splitlines() if line.startswith("Xdummy")][0]
    assert card.split()[1:5] == ["avss"] * 4


def test_dummy_without_rail_is_refused():
    with pytest.raises(ValueError, match="names no rail"):
        Device("dummy", "nfet", {"d": "a", "g": "a", "s": "a", "b": "a"}, "dummy")


def test_ports_are_labelled_on_metal_in_the_top_cell(views, kit):
    cell, _, _ = views
    labels = {label.text: label.layer for label in cell.labels}
    assert set(cell.ports) == set(labels)
    assert all(layer.startswith("met") for layer in labels.values())
    assert len(cell.ports) == 7 + 6 * 2 + 2


def test_two_devices_of_one_name_are_refused():
    inner = Cell("inner")
    inner.add(Device("m1", "nfet", {"d": "a", "g": "b", "s": "c", "b": "c"}))
    outer = Cell("outer")
    outer.place("", inner)
    outer.add(Device("m1", "nfet", {"d": "a", "g": "b", "s": "c", "b": "c"}))
    with pytest.raises(ValueError, match="two devices are named m1"):
        outer.flat()
