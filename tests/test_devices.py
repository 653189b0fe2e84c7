import pytest

from mudbrick.devices import TapStrip, UprightMos
from mudbrick.draw import instance_names as gds_names
from mudbrick.draw import write_gds
from mudbrick.kit import Kit, KitError
from mudbrick.netlist import instance_names as spice_names
from mudbrick.netlist import write_spice
from mudbrick.placement import Cell, Device


def layer_boxes(template, layer):
    return [shape.box for shape in template.shapes if shape.layer == layer]


def test_two_fingers_share_three_contact_rows(kit):
    device = UprightMos(kit, "p", 2, 1, gate_line=False, fingers=2).template()
    assert len(device.pins["rows"]) == 3
    assert len(device.pins["gates"]) == 2
    assert device.pins["bottom"][0][1] == 0 and device.pins["top"][0][3] == device.height
    even, odd = device.pins["even"][0], device.pins["odd"][0]
    assert even[2] < odd[0]
    assert len(layer_boxes(device, "via1")) == 3


def test_one_finger_has_no_join(kit):
    device = UprightMos(kit, "n", 4, 2).template()
    assert len(device.pins["rows"]) == 2
    assert "even" not in device.pins and not layer_boxes(device, "via1")


@pytest.mark.parametrize("arguments, says", [
    ({"dummy": True, "gate_line": False, "fingers": 2}, "only a lone transistor"),
    ({"gate_line": True, "fingers": 2}, "only a lone transistor"),
    ({"gate_line": False, "fingers": 0}, "at least one finger"),
])
def test_bad_finger_counts_are_refused(kit, arguments, says):
    with pytest.raises(ValueError, match=says):
        UprightMos(kit, "n", 2, 1, **arguments)


def test_short_gates_with_several_fingers_are_refused(kit):
    with pytest.raises(ValueError, match="no room between the straps"):
        UprightMos(kit, "n", 2, 0.15, gate_line=False, fingers=2)


def test_narrow_fingers_are_refused(kit):
    with pytest.raises(ValueError, match="finger width of 1.5 um"):
        UprightMos(kit, "n", 1, 1, gate_line=False, fingers=2)
    with pytest.raises(ValueError, match="under the kit's"):
        UprightMos(kit, "n", 0.3, 1)


def test_tap_strip_is_contacted_along_its_length(kit):
    tap = TapStrip(kit, "n", 10000).template()
    cuts = layer_boxes(tap, "licon")
    assert len(cuts) == (10000 - 2 * 120 + 170) // 340
    assert tap.pins["t"][0][2] == 10000
    upright = TapStrip(kit, "p", 10000, upright=True).template()
    assert upright.height == 10000 and upright.width == tap.height


# LOW THRESHOLD
def test_a_lone_lvt_nmos_carries_its_own_lvtn(kit, tmp_path):
    mos = UprightMos(kit, "n", 2, 1, gate_line=False, fingers=2, threshold="lvt")
    template = mos.template()
    assert mos.model == "sky130_fd_pr__nfet_01v8_lvt" and template.name == "nmos_lvt_w2_l1_f2_pad"
    diff, markers = layer_boxes(template, "diff")[0], layer_boxes(template, "lvtn")
    assert len(markers) == 1
    marker = markers[0]
    assert marker[0] <= diff[0] and marker[1] <= diff[1] and diff[2] <= marker[2] and diff[3] <= marker[3]

    cell = Cell("lone", kit)
    cell.add(Device("m1", "nfet", {"d": "a", "g": "b", "s": "c", "b": "c"}, params={"w": 4, "l": 1, "nf": 2},
                    template=template, model=mos.model))
    write_gds(kit, cell, tmp_path / "lone.gds")
    text = write_spice(kit, cell, tmp_path / "lone.spice")
    assert gds_names(tmp_path / "lone.gds") == spice_names(text) == ["Xm1"]
    assert "Xm1 a b c c sky130_fd_pr__nfet_01v8_lvt" in text


def test_an_array_unit_leaves_lvtn_to_its_array(kit):
    unit = UprightMos(kit, "n", 4, 2, threshold="lvt", marker=False)
    standard = UprightMos(kit, "n", 4, 2)
    assert unit.model and standard.model is None
    assert unit.template().name == standard.template().name and not layer_boxes(unit.template(), "lvtn")


@pytest.mark.parametrize("polarity, threshold, says", [
    ("p", "lvt", "threshold lvt is drawn for nMOS only, not for pMOS"),
    ("n", "slow", "threshold 'slow' is standard or lvt"),
    ("n", "", "threshold '' is standard or lvt"),
])
def test_a_lone_threshold_is_refused(kit, polarity, threshold, says):
    with pytest.raises(ValueError, match=says):
        UprightMos(kit, polarity, 2, 1, threshold=threshold)


def test_a_lone_lvt_nmos_needs_the_kit_model(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(path.read_text().replace('nfet_lvt = "sky130_fd_pr__nfet_01v8_lvt"', ""))
    kit = Kit.load("sky130", kit_folder)
    with pytest.raises(KitError, match="kit sky130 has no low-threshold nMOS .* it lacks model nfet_lvt"):
        UprightMos(kit, "n", 2, 1, threshold="lvt")
