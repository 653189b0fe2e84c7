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


# SWITCH GATES AND BIAS PADS FOR A TOP CELL
def layer_boxes(cell, layer):
    """(net, box) of every shape of a layer, the devices' own shapes with no net."""
    devices, shapes, _ = cell.flat()
    boxes = [(shape.net, shape.box) for shape in shapes if shape.layer == layer]
    boxes += [(None, device.at.box(shape.box)) for device in devices if device.template
              for shape in device.template.shapes if shape.layer == layer]
    return boxes


def gap(one, other):
    dx = max(0, one[0] - other[2], other[0] - one[2])
    dy = max(0, one[1] - other[3], other[1] - one[3])
    return (dx * dx + dy * dy) ** 0.5


def holds(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


@pytest.fixture(scope="module")
def both(kit):
    cells = {}
    for controls in (True, False):
        core = Dac3Core(kit, elements=2)
        cells[controls] = (core, core.cell(controls=controls))
    return cells


def test_a_block_can_draw_the_switch_gates_itself(both):
    (drawn, with_lines), (bare, without) = both[True], both[False]
    assert drawn.controls == bare.controls and len(bare.controls) == 12
    assert {net for net, _, _ in bare.controls} == {f"{name}{k}" for name in
                                                     ("swpp", "swpn", "swpc", "swnp", "swnn", "swnc") for k in (0, 1)}
    for controls, (core, cell) in both.items():
        met4 = layer_boxes(cell, "met4")
        bottom = core.ring.box[1]
        for net, x, y in core.controls:
            assert [box for owner, box in met4 if owner == net and holds(box, x, y)]
            reaching = [box for owner, box in met4 if owner == net and box[1] == bottom]
            assert len(reaching) == (1 if controls else 0)
        labels = {label.text for label in cell.labels if label.layer == "met4_label"}
        assert labels == ({net for net, _, _ in core.controls} if controls else set())


@pytest.mark.parametrize("controls", [True, False])
def test_bias_pads_leave_room_for_lines_to_the_top_of_the_ring(kit, both, controls):
    core, cell = both[controls]
    pads = core.bias_pads
    assert set(pads) == {"vbp", "vcp", "vbn", "vcn"}
    xs = sorted(x for x, _ in pads.values())
    assert [b - a for a, b in zip(xs, xs[1:])] == [800] * 3
    up = kit.up
    line, space = up(0.15), kit.rule("met4_space")
    assert xs[0] - line > core.ring.hole[0]
    assert xs[-1] + line + space + up(0.25) <= min(x for _, x, _ in core.controls)

    met4 = layer_boxes(cell, "met4")
    for net, (x, y) in pads.items():
        assert [box for owner, box in met4 if owner == net and holds(box, x, y)]
        corridor = (x - line, y, x + line, core.ring.box[3])
        assert all(gap(box, corridor) >= space for owner, box in met4 if owner != net)

        # vcp and vcn stack up from their met1 lines. vbp's pad stands over its gate bus, which runs on in met2 to
        # the array's side strap, and vbn's pad stands left of that strap.
        layers = {layer for layer in ("met1", "met2", "met3") for owner, box in layer_boxes(cell, layer)
                  if owner == net and holds(box, x, y) and box[2] - box[0] < up(10)}
        assert layers == {"vcp": {"met1", "met2", "met3"}, "vcn": {"met1", "met2", "met3"}, "vbp": {"met2", "met3"},
                          "vbn": {"met3"}}[net]


# SHIELD OVER THE SINK ARRAY AND GUARD BESIDE THE VBN LINE
def shield_of(core, cell):
    planes = [box for owner, box in layer_boxes(cell, "met3") if owner == "avss"]
    assert planes, "the core draws no met3 at avss"
    return max(planes, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))


@pytest.mark.parametrize("controls", [True, False])
def test_every_switch_line_crosses_the_sink_array_over_the_shield(kit, both, controls):
    core, cell = both[controls]
    shield = shield_of(core, cell)
    low, high = core.sinks.tap_metal[0][0], core.sinks.tap_metal[1][1]
    assert shield[1] <= low and shield[3] >= high
    for net, x, _ in core.controls:
        assert shield[0] <= x - kit.up(0.2) and x + kit.up(0.2) <= shield[2], net
    # vbn reaches its pad left of the shield, and inside the shield's span every vbn wire lies under it
    for owner, box in layer_boxes(cell, "met2") + layer_boxes(cell, "met3"):
        if owner == "vbn" and box[2] > shield[0] and box[1] < high:
            assert box[1] >= shield[1] and box[3] <= shield[3]


@pytest.mark.parametrize("controls", [True, False])
def test_a_guard_at_avss_stands_between_the_vbn_track_and_the_switch_lines(kit, both, controls):
    core, cell = both[controls]
    guards = [box for owner, box in layer_boxes(cell, "met4") if owner == "avss"]
    assert len(guards) == 1
    guard = guards[0]
    x = core.bias_x["vbp"]
    assert (guard[0] + guard[2]) // 2 == x
    assert core.bias_x["vbn"] < guard[0] and guard[2] < min(x for _, x, _ in core.controls)
    # from the sink array past every switch pad, and clear of the vbp pad, whose track the top cell uses above it
    assert guard[1] <= core.sinks.tap_metal[0][0]
    assert guard[3] >= max(y for _, _, y in core.controls) + kit.up(2.905)
    assert guard[3] < core.bias_pads["vbp"][1] - kit.up(0.25)
