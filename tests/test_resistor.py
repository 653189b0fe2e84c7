import re
from collections import Counter

import pytest

from mudbrick.devices import PolyResistor
from mudbrick.draw import instance_names as gds_names
from mudbrick.draw import write_gds
from mudbrick.kit import Kit, KitError, SizeError
from mudbrick.netlist import instance_names as spice_names
from mudbrick.netlist import spice
from mudbrick.placement import Cell


def resistor_cell(kit, resistor, ends=("ra", "rb")):
    cell = Cell("rx_probe")
    pins = resistor.add(cell, "rx", ends, "avss")
    cell.port(*ends, "avss")
    return cell, pins


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_gds_and_spice_have_the_same_instance_names(kit, tmp_path):
    cell, _ = resistor_cell(kit, PolyResistor(kit, 0.35, segments=3, length=6.21))
    write_gds(kit, cell, tmp_path / "rx_probe.gds")
    in_gds, in_spice = gds_names(tmp_path / "rx_probe.gds"), spice_names(spice(kit, cell))
    assert Counter(in_gds) == Counter(in_spice) == Counter(["Xrx_1", "Xrx_2", "Xrx_3"])


def test_one_card_for_each_segment_in_series(kit):
    cell, _ = resistor_cell(kit, PolyResistor(kit, 0.35, segments=3, length=6.21))
    assert cards(spice(kit, cell)) == [
        ["Xrx_1", "ra", "rx_n1", "avss", "sky130_fd_pr__res_high_po_0p35", "L=6.21"],
        ["Xrx_2", "rx_n1", "rx_n2", "avss", "sky130_fd_pr__res_high_po_0p35", "L=6.21"],
        ["Xrx_3", "rx_n2", "rb", "avss", "sky130_fd_pr__res_high_po_0p35", "L=6.21"],
    ]


@pytest.mark.parametrize("segments, far_end", [(1, "top"), (2, "bottom"), (3, "top")])
def test_segments_are_joined_in_turn_and_both_ends_are_pins(kit, segments, far_end):
    resistor = PolyResistor(kit, 0.69, segments=segments, length=2)
    cell, pins = resistor_cell(kit, resistor)
    assert [shape.net for shape in cell.shapes if shape.layer == "met1"] == [f"rx_n{index}" for index in range(1, segments)]
    heads = resistor.template().pins
    assert pins["ra"] == heads["bottom"][0]
    last = heads[far_end][0]
    assert pins["rb"] == (last[0] + (segments - 1) * resistor.pitch, last[1], last[2] + (segments - 1) * resistor.pitch, last[3])


def test_segment_is_marked_at_its_size_with_the_kit_slots_at_each_head(kit):
    resistor = PolyResistor(kit, 1.41, segments=1, length=5)
    template = resistor.template()
    boxes = {layer: [shape.box for shape in template.shapes if shape.layer == layer] for layer in ("poly_res", "licon")}
    marker = boxes["poly_res"][0]
    assert marker[3] - marker[1] == 5000 and marker[2] - marker[0] == 1410
    below = [box for box in boxes["licon"] if box[3] <= marker[1]]
    above = [box for box in boxes["licon"] if box[1] >= marker[3]]
    assert len(below) == len(above) == 2 and len(boxes["licon"]) == 4


def test_a_target_resistance_is_met_at_tt(kit):
    resistor = PolyResistor(kit, 0.35, resistance=100e3)
    assert resistor.nominal() == pytest.approx(100e3, rel=1e-3)
    assert resistor.segments > 1
    width, height = resistor.outline()[2] - resistor.outline()[0], resistor.outline()[3] - resistor.outline()[1]
    assert 0.8 < width / height < 1.25
    fixed = PolyResistor(kit, 0.35, segments=4, resistance=100e3)
    assert fixed.segments == 4 and fixed.nominal() == pytest.approx(100e3, rel=1e-3)


@pytest.mark.parametrize("width", [0.345, 0.355, 0.7, 1.0])
def test_a_width_the_model_does_not_offer_is_refused(kit, width):
    with pytest.raises(SizeError, match="not a width of the kit's resistor model"):
        PolyResistor(kit, width, segments=1, length=2)


@pytest.mark.parametrize("width", [0.35, 0.69, 1.41, 2.85, 5.73])
def test_every_offered_width_is_drawn(kit, width):
    assert PolyResistor(kit, width, segments=1, length=2).model.endswith(f"_{width:.2f}".replace(".", "p"))


def test_a_length_under_the_least_is_refused(kit):
    PolyResistor(kit, 0.35, segments=1, length=0.5)
    with pytest.raises(SizeError, match=r"under the kit's least resistor length, 0.5 um"):
        PolyResistor(kit, 0.35, segments=1, length=0.495)


def test_a_target_too_small_for_its_segments_is_refused(kit):
    per_um, per_segment = kit.resistance["res_0p35_per_um"].value, kit.resistance["res_0p35_per_segment"].value
    least = 2 * (per_segment + per_um * 0.5)
    PolyResistor(kit, 0.35, segments=2, resistance=least + 10)
    with pytest.raises(SizeError, match="shorter than the kit's least"):
        PolyResistor(kit, 0.35, segments=2, resistance=least - 10)
    with pytest.raises(SizeError, match="under one segment"):
        PolyResistor(kit, 0.35, resistance=least / 2 - 10)


@pytest.mark.parametrize("arguments, error, says", [
    ({"resistance": "100k"}, SizeError, "not a positive resistance"),
    ({"resistance": -1e3}, SizeError, "not a positive resistance"),
    ({"resistance": float("nan")}, SizeError, "not a positive resistance"),
    ({"segments": 2.0, "length": 2}, SizeError, "not a whole number"),
    ({"segments": 0, "length": 2}, SizeError, "under 1"),
    ({"length": 2}, ValueError, "needs a segment count"),
    ({"segments": 2}, ValueError, "either a length"),
    ({"segments": 2, "length": 2, "resistance": 1e5}, ValueError, "either a length"),
])
def test_garbled_arguments_are_refused(kit, arguments, error, says):
    with pytest.raises(error, match=says):
        PolyResistor(kit, 0.35, **arguments)


def test_ends_on_one_net_are_refused(kit):
    with pytest.raises(ValueError, match="two different end nets"):
        resistor_cell(kit, PolyResistor(kit, 0.35, segments=2, length=2), ends=("ra", "ra"))


@pytest.mark.parametrize("line, says", [
    (r"^res_slot_length = .*\n", "needs rule res_slot_length"),
    (r"^rpm = .*\n", "needs layer rpm"),
    (r"^resistor = .*\n", "needs model resistor"),
    (r"^res_slots_0p35 = .*\n", "no rule res_slots_0p35"),
])
def test_a_missing_kit_entry_fails(kit_folder, line, says):
    path = kit_folder / "sky130.toml"
    path.write_text(re.sub(f"(?m){line}", "", path.read_text(), count=1))
    with pytest.raises(KitError, match=says):
        PolyResistor(Kit.load("sky130", kit_folder), 0.35, segments=1, length=2)


def test_missing_resistance_figures_fail_only_for_a_target(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(re.sub(r"(?m)^res_0p35_per_um = .*\n", "", path.read_text()))
    kit = Kit.load("sky130", kit_folder)
    PolyResistor(kit, 0.35, segments=1, length=2)
    with pytest.raises(KitError, match="no resistance res_0p35_per_um"):
        PolyResistor(kit, 0.35, resistance=1e5)


def test_slot_count_against_the_rule_fails(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(path.read_text().replace('res_slots_0p35 = [1, "rpm.1g"]', 'res_slots_0p35 = [2, "rpm.1g"]'))
    with pytest.raises(KitError, match="1 licon slots fit the 0.35 um head, but rpm.1g allows 2"):
        PolyResistor(Kit.load("sky130", kit_folder), 0.35, segments=1, length=2)


def test_garbled_resistance_entry_fails(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(re.sub(r"(?m)^res_0p35_per_um = .*$", "res_0p35_per_um = 994.9", path.read_text()))
    with pytest.raises(KitError, match="resistance res_0p35_per_um must be"):
        Kit.load("sky130", kit_folder)
