import pytest

from mudbrick.devices import TapStrip, UprightMos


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
