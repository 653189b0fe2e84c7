import json
import re
from collections import Counter
from dataclasses import dataclass

import pytest

from mudbrick.blocks.dac3 import Dac3Bias, Dac3Core
from mudbrick.blocks.dac3.bias import Interleaved, corridor_blockers
from mudbrick.blocks.dac3.latches import least_width
from mudbrick.draw import instance_names as gds_names
from mudbrick.draw import write_gds
from mudbrick.kit import Kit, KitError, SizeError
from mudbrick.placement import Cell
from mudbrick.netlist import instance_names as spice_names
from mudbrick.netlist import write_spice
from mudbrick.primitives import Mirror

PORTS = ["avdd", "avss", "vref", "vbp", "vcp", "vbn", "vcn"]
PFET, NFET, LVT = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"
ROWS = Kit.load("sky130").blocks["dac3"]["bias"]["rows"]  # units in each mirror chain
TAIL = Kit.load("sky130").blocks["dac3"]["bias"]["tail"]  # chains of the OA_b tail
LOAD_ROWS = Kit.load("sky130").blocks["dac3"]["bias"]["load"]["rows"]


@dataclass
class Card:
    name: str
    nets: list
    model: str
    params: dict

    def other(self, net):
        """The far end of a transistor's channel, or of a resistor, from net."""
        ends = self.nets[::2] if len(self.nets) == 4 else self.nets[:2]
        return ends[1] if ends[0] == net else ends[0]


def read_cards(text):
    cards = []
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        cards.append(Card(words[0][1:], nets[:-1], nets[-1], {key: float(value) for key, value in params.items()}))
    return cards


@pytest.fixture(scope="module")
def views(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    bias = Dac3Bias(kit)
    cell = bias.cell()
    write_gds(kit, cell, folder / "dac3_bias.gds")
    text = write_spice(kit, cell, folder / "dac3_bias.spice")
    cell.write_record(kit, folder / "dac3_bias.placement.json")
    return bias, cell, folder, read_cards(text)


def chains(cards, group, drain, source):
    """Units in each series chain of the group's active devices from net drain to net source."""
    units = [card for card in cards if card.name.startswith(f"{group}_r")]
    lengths = []
    for first in [card for card in units if drain in (card.nets[0], card.nets[2])]:
        card, net, length = first, first.other(drain), 1
        while net != source:
            following = [other for other in units if other is not card and net in (other.nets[0], other.nets[2])]
            assert len(following) == 1, f"{group}: node {net} joins {len(following) + 1} units"
            card, net, length = following[0], following[0].other(net), length + 1
        lengths.append(length)
    return lengths


# VIEWS
def test_the_cell_has_its_ports_in_order(views):
    _, cell, _, _ = views
    assert cell.name == "dac3_bias" and cell.ports == PORTS


def test_ports_and_probed_nets_are_labelled_on_metal_in_the_top_cell(views):
    _, cell, _, _ = views
    labels = {label.text: label.layer for label in cell.labels}
    assert set(labels) == set(PORTS) | {"vx", "p1"}
    assert all(re.fullmatch(r"met[1-4]_label", layer) for layer in labels.values())


def test_gds_and_spice_have_the_same_instance_names(views):
    _, _, folder, cards = views
    in_gds = gds_names(folder / "dac3_bias.gds")
    assert in_gds and Counter(in_gds) == Counter(spice_names((folder / "dac3_bias.spice").read_text()))
    assert len(set(in_gds)) == len(in_gds) == len(cards)


def test_the_placement_records_the_ring_of_every_array(views):
    _, _, folder, _ = views
    record = json.loads((folder / "dac3_bias.placement.json").read_text())
    arrays = {ring["array"] for ring in record["rings"]}
    assert {"pmirror", "nmirror", "pair", "load", "vcp_replica", "vcn_replica"} <= arrays
    assert all(ring["nets"] == ["avdd", "avss"] for ring in record["rings"])
    assert [guard["name"] for guard in record["guards"]] == ["dac3_bias"]


@pytest.mark.parametrize("dummies", [1, 2])
def test_the_block_fits_over_the_core(kit, dummies):
    bias = Dac3Bias(kit, dummies=dummies)
    bias.cell()
    core = Dac3Core(kit, 7, bias.unit_w, bias.unit_l, dummies, bias.ring_kind, lambda count: least_width(kit, count))
    core.cell(controls=False)
    assert bias.width <= core.width


# CONNECTIVITY OF THE WRITTEN NETLIST
@pytest.mark.parametrize("group, model, gate, source, body, size, drains", [
    ("pmirror", PFET, "vbp", "avdd", "avdd", (4, 2), {"p1": 3, "p3": 3, "vcn": 1}),
    ("nmirror", NFET, "vbn", "avss", "avss", (4, 2), {"n4": 3, "tail": TAIL, "vcp": 1, "kick": 1}),
])
def test_mirror_chains(views, group, model, gate, source, body, size, drains):
    _, _, _, cards = views
    units = [card for card in cards if card.name.startswith(f"{group}_r")]
    for drain, count in drains.items():
        assert chains(cards, group, drain, source) == [ROWS] * count
    assert len(units) == ROWS * sum(drains.values())
    assert {(card.model, card.nets[1], card.nets[3], card.params["W"], card.params["L"]) for card in units} == \
           {(model, gate, body, *size)}


@pytest.mark.parametrize("group, model, gate, source, body, size, drain, rows", [
    ("vcp_replica", PFET, "vcp", "avdd", "avdd", (1.7, 2), "vcp", 4),
    ("vcn_replica", NFET, "vcn", "avss", "avss", (1.8, 2), "vcn", 8),
])
def test_replica_stacks(views, group, model, gate, source, body, size, drain, rows):
    _, _, _, cards = views
    units = [card for card in cards if card.name.startswith(f"{group}_r")]
    assert chains(cards, group, drain, source) == [rows] and len(units) == rows
    assert {(card.model, card.nets[1], card.nets[3], card.params["W"], card.params["L"]) for card in units} == \
           {(model, gate, body, *size)}


@pytest.mark.parametrize("group, model, drain, gate, source, count, size", [
    ("pair", LVT, "da", "vx", "tail", 4, (8, 2)),
    ("pair", LVT, "vbp", "vref", "tail", 4, (8, 2)),
    ("load", PFET, "da", "da", "avdd", 1, (2, 5)),
    ("load", PFET, "vbp", "da", "avdd", 1, (2, 5)),
])
def test_oa_pair_and_load(views, group, model, drain, gate, source, count, size):
    _, _, _, cards = views
    series = 1 if group == "pair" else LOAD_ROWS
    units = [card for card in cards if card.name.startswith(f"{group}_r") and card.nets[0] == drain]
    body = "avss" if group == "pair" else "avdd"
    assert len(units) == count
    assert {(card.nets[0], card.nets[1], card.nets[3], card.model, card.params["W"], card.params["L"]) for card in units} == \
           {(drain, gate, body, model, *size)}
    assert chains(cards, group, drain, source) == [series] * count


def test_only_the_pair_and_its_dummies_are_low_threshold(views):
    _, cell, _, cards = views
    low = {card.name for card in cards if card.model == LVT}
    assert low == {card.name for card in cards if card.name.startswith("pair_")} and len(low) == 30
    assert sum(name.startswith("pair_dummy_") for name in low) == 22
    markers = [shape.box for shape in cell.flat()[1] if shape.layer == "lvtn"]
    assert len(markers) == 1


@pytest.mark.parametrize("name, model, nets, params", [
    ("m1c", PFET, ["vx", "vcp", "p1", "avdd"], {"W": 12, "L": 1, "NF": 6}),
    ("m3c", PFET, ["vbn", "vcp", "p3", "avdd"], {"W": 12, "L": 1, "NF": 6}),
    ("m4c", NFET, ["vbn", "vcn", "n4", "avss"], {"W": 12, "L": 1, "NF": 6}),
    ("msw", PFET, ["kick", "vcn", "avdd", "avdd"], {"W": 0.6, "L": 2}),
    ("msl1", NFET, ["vbp", "kick", "avss", "avss"], {"W": 0.6, "L": 1}),
    ("msl2", NFET, ["vcp", "kick", "avss", "avss"], {"W": 0.6, "L": 1}),
    ("dec_bp", PFET, ["avdd", "vbp", "avdd", "avdd"], {"W": 20, "L": 5, "NF": 4}),
    ("dec_cp", PFET, ["avdd", "vcp", "avdd", "avdd"], {"W": 20, "L": 5, "NF": 4}),
    ("dec_bn", NFET, ["avss", "vbn", "avss", "avss"], {"W": 20, "L": 5, "NF": 4}),
    ("dec_cn", NFET, ["avss", "vcn", "avss", "avss"], {"W": 20, "L": 5, "NF": 4}),
])
def test_lone_devices(views, name, model, nets, params):
    _, _, _, cards = views
    found = [card for card in cards if card.name == name]
    assert len(found) == 1 and found[0].model == model and found[0].nets == nets and found[0].params == params


def test_rx_is_14_segments_in_series_from_vx_to_avss(views):
    _, _, _, cards = views
    segments = [card for card in cards if card.name.startswith("rx_")]
    assert len(segments) == 14
    assert {(card.model, card.nets[2], card.params["L"]) for card in segments} == \
           {("sky130_fd_pr__res_high_po_0p35", "avss", 6.21)}
    net, seen = "vx", 0
    while net != "avss":
        following = [card for card in segments if net in card.nets[:2]]
        following = [card for card in following if card.nets.index(net) == 0]
        assert len(following) == 1
        net, seen = following[0].nets[1], seen + 1
    assert seen == 14


def test_nothing_else_is_in_the_netlist(views):
    _, _, _, cards = views
    dummies = [card for card in cards if "_dummy_" in card.name]
    assert all(len(set(card.nets)) == 1 and card.nets[0] in ("avdd", "avss") for card in dummies)
    active = len(cards) - len(dummies)
    assert active == ROWS * 7 + ROWS * (5 + TAIL) + 8 + 2 * LOAD_ROWS + 4 + 8 + 3 + 3 + 4 + 14


# INTERLEAVED MIRROR
def test_m1_and_m3_alternate_in_pairs_with_one_centroid(views):
    bias, _, _, _ = views
    order = bias.pmirror.order
    assert order == [0, 1, 1, 0, 0, 1, 2]
    centroids = [sum(index for index, owner in enumerate(order) if owner == one) / 3 for one in (0, 1)]
    assert abs(centroids[0] - centroids[1]) <= 1 / 3 + 1e-9


def test_only_two_equal_owners_are_interleaved(kit):
    with pytest.raises(ValueError, match=r"only two owners of equal chain counts can be interleaved, not \[9, 8, 1\]"):
        Interleaved(Mirror(kit, 4, 2, (9, 8, 1), drains=["a", "b", "c"], name="pmirror"))


# SUPPLY COUPLING
def test_n4_faces_no_avdd_net_across_the_meeting_line_and_neither_n4_nor_vx_runs_beside_vcp(views):
    bias, _, _, _ = views
    lanes = sorted(bias.lanes, key=bias.lanes.get, reverse=True)
    index = lanes.index("vcp")
    facing = min(bias.p_lanes, key=bias.p_lanes.get)
    assert (lanes[0], facing) == (("tail", "p1") if TAIL > 1 else ("n4", "p3")) and "vbn" not in lanes
    assert not {"n4", "vx"} & set(lanes[max(index - 1, 0):index + 2])


def test_vbn_and_vcn_keep_off_the_load_and_the_pmos_decoupling(views):
    _, cell, _, _ = views
    devices, shapes, _ = cell.flat()
    keep_out = [device.at.box((0, 0, device.template.width, device.template.height)) for device in devices
                if device.name.startswith(("load_", "vcp_replica_")) or device.name in ("dec_bp", "dec_cp")]
    assert len(keep_out) > 4
    for shape in shapes:
        if shape.net in ("vbn", "vcn") and shape.layer.startswith(("met", "via")):
            box = shape.box
            assert not any(box[0] < other[2] and other[0] < box[2] and box[1] < other[3] and other[1] < box[3]
                           for other in keep_out), f"{shape.net} on {shape.layer} at {box}"


# SIZES FROM THE KIT
def damaged(kit_folder, pattern, replacement):
    path = kit_folder / "sky130.toml"
    text, count = re.subn(pattern, replacement, path.read_text(), flags=re.M)
    assert count == 1, pattern
    path.write_text(text)
    return Kit.load("sky130", kit_folder)


@pytest.mark.parametrize("pattern, replacement, says", [
    (r"^rows = 5 *\n", "", "kit sky130: [dac3.bias] has no rows"),
    (r"^\[dac3\.bias\]\n", "[dac3.other]\n", "kit sky130 gives no [dac3.bias] sizes"),
    (r"p = 4, n = 8 }", "p = 4 }", "[dac3.bias] replica has no n"),
    (r"^rx = 100\.0", 'rx = "100k"', "[dac3.bias] rx must be a number, not '100k'"),
    (r"^rows = 5", "rows = true", "[dac3.bias] rows must be a number, not True"),
    (r"^cascode = \{ w = 12\.0.*", "cascode = 12.0", "[dac3.bias] cascode must be a table of w, l, fingers"),
    (r"pull_l = 2\.0", 'pull_l = "2"', "[dac3.bias] leaker.pull_l must be a number, not '2'"),
    (r', threshold = "lvt"', "", "[dac3.bias] pair has no threshold"),
    (r"^tap_reach_grown = .*\n", "", "kit sky130: a unit array needs rule tap_reach_grown"),
    (r'threshold = "lvt"', "threshold = 1", "[dac3.bias] pair.threshold must be a name, not 1"),
])
def test_a_missing_or_garbled_table_is_refused(kit_folder, pattern, replacement, says):
    kit = damaged(kit_folder, pattern, replacement)
    with pytest.raises(KitError) as caught:
        Dac3Bias(kit)
    assert says in str(caught.value)


@pytest.mark.parametrize("pattern, replacement, argument, says", [
    (r"^rows = 5", "rows = 5.0", "rows", "5.0 is not a whole number"),
    (r"^rows = 5", "rows = 9", "pmirror", r"has 11 rows of 2.84 um, which put units 16.04 um from its tap contacts, past the kit's 14.915 um (LU.2, as sky130A.tech grows it)"),
    (r"p = 4, n = 8", "p = 4, n = 9", "vcn_replica", "past the kit's 14.915 um (LU.2"),
    (r"p = 4, n = 8", "p = 9, n = 8", "vcp_replica", "past the kit's 14.915 um (LU.2"),
    (r"^cascode = \{ w = 12\.0", "cascode = { w = 12.1", "finger width", "2.0166666666666666 um is off the kit's 0.005 um grid"),
    (r"pair = \{ w = 8\.0", "pair = { w = 3.705", "pair.w", "leaves no room for the drain of Msl1"),
    (r"pair = \{ w = 8\.0", "pair = { w = 6.165", "unit_w", "past the vcn replica at"),
])
def test_a_size_past_a_limit_is_refused(kit_folder, pattern, replacement, argument, says):
    kit = damaged(kit_folder, pattern, replacement)
    with pytest.raises(SizeError) as caught:
        Dac3Bias(kit)
    assert caught.value.argument.startswith(argument) and says in caught.value.problem


@pytest.mark.parametrize("pattern, replacement", [
    (r"^rows = 5", "rows = 8"),
    (r"p = 4, n = 8", "p = 8, n = 8"),
    (r"pair = \{ w = 8\.0", "pair = { w = 6.17"),
])
def test_a_size_just_inside_a_limit_builds(kit_folder, pattern, replacement):
    Dac3Bias(damaged(kit_folder, pattern, replacement)).cell()


@pytest.mark.parametrize("width, refusal", [(3.71, "Msl1")])
def test_a_pair_just_wider_than_a_limit_gets_past_it(kit_folder, width, refusal):
    kit = damaged(kit_folder, r"pair = \{ w = 8\.0", f"pair = {{ w = {width}")
    with pytest.raises(SizeError) as caught:
        Dac3Bias(kit)
    assert refusal not in caught.value.problem


def test_the_vcn_replica_leaves_the_pair_when_the_row_over_it_is_full(kit):
    assert Dac3Bias(kit).replica_on_pair and Dac3Bias(kit, unit_w=10.655).replica_on_pair
    beside = Dac3Bias(kit, unit_w=10.66)
    assert not beside.replica_on_pair and beside.place["vcn_replica"][1] == 0
    beside.cell()


@pytest.mark.parametrize("width, on_pair", [(7.035, True), (7.03, False)])
def test_the_vcn_replica_leaves_a_narrower_pair(kit_folder, width, on_pair):
    bias = Dac3Bias(damaged(kit_folder, r"pair = \{ w = 8\.0", f"pair = {{ w = {width}"))
    assert bias.replica_on_pair == on_pair and (bias.place["vcn_replica"][1] > 0) == on_pair
    bias.cell()


# A pair of two units leaves short da and vbp tracks, and a narrow decoupling leaves room on the right-hand side,
# so that the load's vbp stub is the first limit that a narrower pair meets.
SHORT_TRACKS = [("units = 4, threshold", "units = 2, threshold"), (r"^decap = \{ w = 5\.0", "decap = { w = 1.5")]


def short_tracks(kit_folder, width):
    path = kit_folder / "sky130.toml"
    text = path.read_text()
    for pattern, replacement in SHORT_TRACKS + [(r"pair = \{ w = 8\.0", f"pair = {{ w = {width}")]:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1, pattern
    path.write_text(text)
    return Kit.load("sky130", kit_folder)


def test_the_load_stub_just_on_the_vbp_track_builds(kit_folder):
    bias = Dac3Bias(short_tracks(kit_folder, 8.68))
    bias.cell()
    x_pair, x_load = bias.place["pair"][0], bias.place["load"][0]
    stubs = {bias.load.devices.drains[owner]: x_load + stub for owner, stub in bias.load.ends}
    assert x_pair + bias.pair.tracks["vbp"][2] - stubs["vbp"] == 620


def test_a_load_stub_past_the_vbp_track_is_refused(kit_folder):
    with pytest.raises(SizeError) as caught:
        Dac3Bias(short_tracks(kit_folder, 8.675))
    assert caught.value.argument == "unit_w"
    assert "which puts the load's vbp stub at 77.95 um, past the end of the pair's vbp track at 77.66 um" in \
           caught.value.problem


def test_the_pmos_mirror_may_grow_until_the_right_hand_side_is_full(kit):
    Dac3Bias(kit, unit_w=16.57).cell()
    with pytest.raises(SizeError) as caught:
        Dac3Bias(kit, unit_w=16.575)
    assert caught.value.argument == "unit_w"
    assert "makes the pMOS mirror 157.05 um wide, and the load, the decoupling and the vcp replica beside it would " \
           "reach 247.90 um, past the vcn replica at 247.06 um" in caught.value.problem


@pytest.mark.parametrize("arguments, argument, says", [
    ({"dummies": 0}, "dummies", "0 is under 1"),
    ({"dummies": 3}, "pmirror", "has 11 rows of 2.84 um, which put units 16.04 um from its tap contacts"),
    ({"unit_w": 0.585}, "pmirror: w", "0.585 um is under 0.59 um"),
    ({"unit_l": 2.002}, "pmirror: l", "2.002 um is off the kit's 0.005 um grid"),
])
def test_the_arguments_are_checked(kit, arguments, argument, says):
    with pytest.raises(SizeError) as caught:
        Dac3Bias(kit, **arguments)
    assert caught.value.argument == argument and says in caught.value.problem


@pytest.mark.parametrize("threshold", ["ulvt", "LVT", ""])
def test_an_unknown_pair_threshold_is_refused(kit_folder, threshold):
    kit = damaged(kit_folder, r'threshold = "lvt"', f'threshold = "{threshold}"')
    with pytest.raises(ValueError, match=f"pair: threshold '{threshold}' is standard or lvt"):
        Dac3Bias(kit)


def test_a_standard_pair_keeps_the_size_of_the_block(kit, kit_folder):
    lvt = Dac3Bias(kit)
    lvt.cell()
    standard = Dac3Bias(damaged(kit_folder, r'threshold = "lvt"', 'threshold = "standard"'))
    cell = standard.cell()
    assert not [shape for shape in cell.flat()[1] if shape.layer == "lvtn"]
    assert (lvt.width, lvt.height) == (standard.width, standard.height)
    assert lvt.width <= 138910 and lvt.height <= 48855


def dummy_rows(record, array):
    """Rows of an array's placement in which every column is a dummy."""
    columns = {}
    for device in record["devices"]:
        found = re.fullmatch(rf"{array.name}_dummy_r(\d+)_c(\d+)", device["name"])
        if found:
            columns.setdefault(int(found[1]), set()).add(int(found[2]))
    return sorted(row for row, seen in columns.items() if len(seen) == array.columns)


def test_two_dummy_rows_still_build(kit, views):
    one, _, _, _ = views
    two = Dac3Bias(kit, dummies=2)
    record = two.cell().record(kit)
    for array in (two.pmirror, two.nmirror):
        assert array.all_rows == ROWS + 4
        assert dummy_rows(record, array) == [0, 1, ROWS + 2, ROWS + 3]

    # The two mirrors stand on each other, so the block grows by both mirrors' extra rows
    grown = 2 * (two.pmirror.unit.height + two.nmirror.unit.height)
    assert two.height == one.height + grown


def test_an_unknown_ring_kind_is_refused(kit):
    with pytest.raises(ValueError, match="no ring kind 'buried'"):
        Dac3Bias(kit, ring="buried")


# PADS FOR THE TOP CELL
def test_every_bias_line_has_a_met4_pad_near_the_left_hand_end(views):
    bias, cell, _, _ = views
    assert set(bias.pads) == {"vbp", "vcp", "vbn", "vcn", "vref"}
    x0, y0, x1, y1 = bias.box
    for net in ("vbp", "vcp", "vbn", "vcn"):
        x, y = bias.pads[net]
        assert x0 < x < x0 + (x1 - x0) // 10 and y0 < y < y1
    pads = [shape for shape in cell.flat()[1] if shape.layer == "met4" and shape.box in bias.pad_boxes.values()]
    assert sorted(shape.net for shape in pads) == sorted(bias.pads)
    assert all(box[2] - box[0] == 500 and box[3] - box[1] == 500 for box in bias.pad_boxes.values())


def test_each_pad_has_a_free_corridor_to_its_edge_of_the_ring(views):
    bias, cell, _, _ = views
    for net, (x, y) in bias.pads.items():
        end = bias.box[3] if net == "vref" else bias.box[1]
        assert corridor_blockers(cell, x, y, end, bias.pad_boxes[net]) == []


def test_each_pad_sits_on_its_own_net(views):
    bias, cell, _, _ = views
    vias = [shape for shape in cell.flat()[1] if shape.layer == "via3"]
    for net, (x, y) in bias.pads.items():
        assert [via.net for via in vias if via.box[0] - 200 <= x <= via.box[2] + 200 and via.box[1] - 200 <= y <= via.box[3] + 200] == [net]


@pytest.mark.parametrize("gap, found", [(290, True), (300, False)])
def test_met4_just_inside_the_corridor_clearance_is_found(kit, gap, found):
    cell = Cell("probe", kit)
    cell.draw("met4", (-250, 9750, 250, 10250), "vbn")
    cell.draw("met4", (150 + gap, 0, 450 + gap, 5000), "vcp")
    cell.draw("met4", (-2000, -1000 - gap - 300, 2000, -1000 - gap), "vbp")
    blockers = corridor_blockers(cell, 0, 10000, -1000, (-250, 9750, 250, 10250))
    assert sorted(shape.net for shape in blockers) == (["vbp", "vcp"] if found else [])
    assert corridor_blockers(cell, 0, -1000, 10000, (-250, 9750, 250, 10250)) == blockers


def test_a_corridor_of_no_length_is_refused(kit):
    with pytest.raises(ValueError, match="has no length"):
        corridor_blockers(Cell("probe", kit), 0, 1000, 1000, (0, 0, 0, 0))


def test_the_content_is_the_ringed_cell_without_its_ring(kit):
    bias = Dac3Bias(kit)
    content = bias.content()
    assert not content.all_guards() and content.name == "dac3_bias_content"
    pads = dict(bias.pads)
    cell = bias.enclose(content)
    assert [guard.name for guard in cell.all_guards()] == ["dac3_bias"] and bias.pads == pads
    assert cell.instances[0].cell is content
