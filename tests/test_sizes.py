import math
import re

import pytest

from mudbrick.blocks.dac3 import Dac3Core
from mudbrick.devices import UprightMos
from mudbrick.kit import Kit, KitError, SizeError
from mudbrick.primitives import Mirror, UnitArray


@pytest.mark.parametrize("arguments, argument, says", [
    ({"unit_w": 4.0001}, "unit_w", "4.0001 um is off the kit's 0.005 um grid"),
    ({"unit_w": 4.003, "unit_l": 2.002}, "unit_w", "4.003 um is off the kit's 0.005 um grid"),
    ({"unit_l": 2.002}, "unit_l", "2.002 um is off the kit's 0.005 um grid"),
    ({"unit_l": 0.145}, "unit_l", "0.145 um is under the kit's least gate length, 0.15 um (poly.1a)"),
    ({"unit_w": 0.415}, "unit_w", "0.415 um is under the kit's least gate width, 0.42 um (difftap.2)"),
    ({"unit_w": 0.585}, "unit_w", "0.585 um is under 0.59 um"),
    ({"unit_w": math.inf}, "unit_w", "inf is not a positive size"),
    ({"unit_l": math.nan}, "unit_l", "nan is not a positive size"),
    ({"unit_l": "2"}, "unit_l", "'2' is not a positive size"),
    ({"elements": 140}, "elements", "the core holds at most 139"),
    ({"elements": 2.5}, "elements", "2.5 is not a whole number"),
    ({"elements": True}, "elements", "True is not a whole number"),
    ({"elements": 0}, "elements", "0 is under 1"),
    ({"dummies": 1.0}, "dummies", "1.0 is not a whole number"),
])
def test_the_api_refuses_before_drawing(kit, arguments, argument, says):
    with pytest.raises(SizeError) as caught:
        Dac3Core(kit, **arguments)
    assert caught.value.argument == argument and says in caught.value.problem


@pytest.mark.parametrize("arguments", [{"unit_w": 4.005}, {"unit_l": 0.15}, {"unit_w": 0.59}, {"elements": 139}])
def test_the_api_takes_sizes_just_inside(kit, arguments):
    Dac3Core(kit, **arguments)


def test_devices_and_arrays_refuse_sizes_of_their_own(kit):
    with pytest.raises(SizeError, match="finger width 4.0001 um is off"):
        UprightMos(kit, "n", 4.0001, 2)
    with pytest.raises(SizeError, match="gate length 0.145 um is under"):
        UprightMos(kit, "p", 4, 0.145)
    mirror = Mirror(kit, 4, 2, (2,), "n", drains=["a"], name="m")
    with pytest.raises(SizeError, match="m: rows 2.0 is not a whole number"):
        UnitArray(mirror, rows=2.0)
    with pytest.raises(SizeError, match=r"past the kit's 14.915 um \(LU.2"):
        UnitArray(mirror, rows=8, dummies=2, fold=False)
    UnitArray(mirror, rows=8, dummies=1)
    assert UnitArray(mirror, rows=8, dummies=2).fold


def test_output_drop_against_a_ladder_of_the_drawn_core(kit):
    """The r I W / 8 of the check against the sum over the drawn switch drops, each 3 uA, to the port label."""
    core = Dac3Core(kit, elements=7)
    devices, _, labels = core.cell().flat()
    port = next(label.x for label in labels if label.text == "outp")
    feeds = [(device.pin_box("bottom")[0] + device.pin_box("bottom")[2]) / 2 for device in devices
             if device.name.endswith("_mswpp")]
    assert len(feeds) == 7
    per_nm = 0.056 / 0.4 / 1000
    left = sum(port - x for x in feeds if x < port)
    right = sum(x - port for x in feeds if x >= port)
    ladder = per_nm * 3e-6 * max(left, right)
    assert ladder == pytest.approx(core.output_drop(7), rel=0.05)
    assert 0.05e-3 < ladder < 0.06e-3


def sized_kit(folder, series, parallel):
    path = folder / "sky130.toml"
    text = re.sub(r"source_series = .*", f"source_series = {{ p = {series[0]}, n = {series[1]} }}", path.read_text())
    text = re.sub(r"source_parallel = .*", f"source_parallel = {{ p = {parallel[0]}, n = {parallel[1]} }}", text)
    path.write_text(text)
    return Kit.load("sky130", folder)


def output_bus(core, **arguments):
    _, shapes, _ = core.cell(**arguments).flat()
    return next(shape.box for shape in shapes if shape.net == "outp" and shape.layer == "met3")


@pytest.mark.parametrize("series, parallel", [((12, 12), (8, 6)), ((12, 12), (6, 8)), ((8, 12), (6, 4)), ((12, 8), (4, 6))])
def test_planned_width_is_the_wider_array_in_either_order(kit_folder, series, parallel):
    core = Dac3Core(sized_kit(kit_folder, series, parallel), elements=1)
    bus = output_bus(core)
    columns = {side: count * (2 if rows > 8 else 1) + 2 for side, rows, count in zip("pn", series, parallel)}
    spans = {side: count * core.sinks.unit.width for side, count in columns.items()}
    assert core.content_width(1) == max(spans.values()) == bus[2] - bus[0]
    assert max(core.sinks.span, core.sources.span) == max(spans.values())
    assert core.content_width(1) > core.first_slot() + 2 * core.group


def test_the_switch_rows_set_the_width_past_the_arrays(kit_folder):
    core = Dac3Core(sized_kit(kit_folder, (8, 8), (2, 2)), elements=3)
    assert not core.sinks.fold and core.sinks.span == 8 * core.sinks.unit.width
    assert core.content_width(3) == core.first_slot() + 3 * 2 * core.group > core.sinks.span
    bus = output_bus(core)
    assert bus[2] - bus[0] == core.content_width(3)


def test_missing_sheet_resistance_fails(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(re.sub(r"(?m)^met3 = \[0\.056.*\n", "", path.read_text()))
    with pytest.raises(ValueError, match="no met3 sheet resistance"):
        Dac3Core(Kit.load("sky130", kit_folder), elements=1)


def test_garbled_sheet_resistance_fails(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(re.sub(r"(?m)^met3 = \[0\.056.*\n", "met3 = 0.056\n", path.read_text()))
    with pytest.raises(KitError, match="sheet resistance met3 must be"):
        Kit.load("sky130", kit_folder)
