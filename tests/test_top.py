import re

import klayout.db as db
import pytest

from mudbrick.blocks.dac3 import Dac3, SWITCHES
from mudbrick.blocks.dac3.top import ports
from mudbrick.draw import write_gds
from mudbrick.kit import Kit
from mudbrick.placement import Cell, Device, Transform
from mudbrick.tiler import Route, RouteError, check_matched


@pytest.fixture(scope="module")
def dac3(kit):
    block = Dac3(kit)
    return block, block.cell()


@pytest.fixture(scope="module")
def written(dac3, kit, tmp_path_factory):
    """The top cell as read back from its GDS file."""
    path = tmp_path_factory.mktemp("dac3") / "dac3.gds"
    write_gds(kit, dac3[1], path)
    layout = db.Layout()
    layout.read(str(path))
    return layout


def controls(cell):
    return [Route(**{key: value for key, value in record.items() if key in ("net", "layer", "width")},
                  points=[tuple(point) for point in record["points"]])
            for record in cell.record(cell.kit)["routes"] if record["bus"] == "controls"]


def test_every_switch_gate_has_a_route_and_all_are_one_length(dac3):
    block, cell = dac3
    routes = controls(cell)
    assert sorted(route.net for route in routes) == sorted(f"{name}{k}" for name, _, _ in SWITCHES for k in range(7))
    check_matched(routes)
    assert len({route.length for route in routes}) == 1


@pytest.mark.parametrize("which", [0, -1])
def test_the_drawn_bus_with_one_route_a_grid_step_short_fails(dac3, kit, which):
    _, cell = dac3
    routes = controls(cell)
    victim = routes[which]
    (x0, y0), *rest = victim.points
    routes[which] = Route(victim.net, victim.layer, victim.width, [(x0, y0 + kit.step), *rest])
    with pytest.raises(RouteError, match=victim.net):
        check_matched(routes)


def test_each_route_rises_from_its_driver_to_its_gate_pad(dac3):
    block, cell = dac3
    pads = {net: (x, y) for net, x, y in block.core.controls}
    strip_y = block.parts["latches"][1] - block.latches.box[1]
    for route in controls(cell):
        x, y = block.latches.outputs[route.net]
        assert route.points[0] == (x, y + strip_y)
        end_x, end_y = route.points[-1]
        assert end_x == pads[route.net][0] and end_y - pads[route.net][1] in (0, cell.kit.step)


def test_ports_are_the_plan_and_each_is_labelled_on_metal(dac3):
    _, cell = dac3
    assert cell.ports == ports(7)
    assert ports(7)[:7] == ["avdd", "avss", "dvdd", "dvss", "vref", "vcm", "clk"]
    labelled = {label.text for label in cell.labels if label.layer.endswith("_label") and label.layer.startswith(("met", "li"))}
    assert labelled == set(ports(7))


def test_inner_nets_of_the_parts_never_meet(dac3):
    _, cell = dac3
    devices, _, _ = cell.flat()
    nets = {net for device in devices for net in device.terminals.values()}
    # The generator's inner p1 and n4 are not the codes p1 and n4, and each part keeps its own inner nodes
    assert "bias_p1" in nets and "bias_n4" in nets and "core_pcas0" in nets and "latches_rpb0" in nets
    codes = [device for device in devices if "p1" in device.terminals.values()]
    assert codes and all(device.name.startswith("latches_") for device in codes)


def test_a_named_instance_keeps_its_ports_and_renames_the_rest(kit):
    unit = Cell("unit", kit)
    unit.add(Device("m", "nfet", {"d": "out", "g": "in", "s": "mid", "b": "gnd"}))
    unit.port("in", "out", "gnd")
    top = Cell("top", kit)
    top.place("a", unit)
    top.place("b", unit, Transform(1000, 0))
    top.place("", unit, Transform(2000, 0))
    terminals = [device.terminals for device in top.flat()[0]]
    assert terminals[0] == {"d": "out", "g": "in", "s": "a_mid", "b": "gnd"}
    assert terminals[1]["s"] == "b_mid"
    assert terminals[2]["s"] == "mid"


def test_the_rings_are_declared_and_drawn(dac3):
    _, cell = dac3
    record = cell.record(cell.kit)
    kinds = {(ring["array"], ring["kind"], tuple(ring["nets"])) for ring in record["rings"]}
    assert ("latches", "digital", ("dvdd", "dvss")) in kinds
    assert ("msink", "analogue", ("avdd", "avss")) in kinds and ("msource", "analogue", ("avdd", "avss")) in kinds
    outer = [guard for guard in record["guards"] if guard["name"] == "dac3_outer"]
    assert outer and outer[0]["nets"] == ["dvss"]
    left, bottom, right, top = outer[0]["box"]
    for guard in record["guards"]:
        if guard is not outer[0]:
            box = guard["box"]
            assert left < box[0] and bottom < box[1] and box[2] < right and box[3] < top


def test_the_area_table_matches_the_written_layout(dac3, written, kit):
    from conftest import load_script

    area = load_script("doc/dac3/area.py")
    block, cell = dac3
    rows = area.parts(block, cell)
    assert len(rows) == 8 and all(value > 0 for _, _, value in rows)
    top = written.top_cell()
    whole = top.bbox()

    # The total is the box of the written cell, and the rows add up to it
    _, box, total = rows[-1]
    assert (box[2] - box[0], box[3] - box[1]) == (whole.width(), whole.height())
    assert total == pytest.approx(whole.area() / 1e6)
    assert sum(value for _, _, value in rows[:-1]) == pytest.approx(total)

    # Each part's n-well ring read back from the GDS, its hole apart from the ring itself
    wells = db.Region(top.begin_shapes_rec(written.find_layer(*kit.layers["nwell"]))).merged()
    rings = [polygon for polygon in wells.each() if polygon.holes()]
    holes = [db.Polygon(list(ring.each_point_hole(index))) for ring in rings for index in range(ring.holes())]
    assert len(holes) == 3
    inside, frames = rows[0:6:2], rows[1:6:2]
    assert sorted((box[2] - box[0], box[3] - box[1]) for _, box, _ in inside) == \
        sorted((hole.bbox().width(), hole.bbox().height()) for hole in holes)
    assert sorted(value for _, _, value in inside) == pytest.approx(sorted(hole.area() / 1e6 for hole in holes))
    assert sum(value for _, _, value in frames) == pytest.approx(sum(ring.area() for ring in rings) / 1e6)

    # The rest is the box less everything within the rings
    within = wells.hulls().merged().area()
    assert rows[-2][2] == pytest.approx((whole.area() - within) / 1e6)

    text = area.table(rows)
    assert text.startswith(".. Written by doc/dac3/area.py") and text.count("   * - ") == len(rows) + 1


def test_a_kit_without_the_deep_n_well_spacing_is_refused(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(re.sub(r"(?m)^nwell_to_dnwell = .*\n", "", path.read_text()))
    with pytest.raises(ValueError, match="gives no spacing of an n-well to a deep n-well"):
        Dac3(Kit.load("sky130", kit_folder))
