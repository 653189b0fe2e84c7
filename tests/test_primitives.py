import re
from collections import Counter

import pytest

from mudbrick.draw import instance_names as gds_names
from mudbrick.draw import write_gds
from mudbrick.kit import Kit, KitError, SizeError
from mudbrick.netlist import instance_names as spice_names
from mudbrick.netlist import write_spice
from mudbrick.placement import Cell
from mudbrick.primitives import CommonCentroid, GuardRing, Mirror, Pair, UnitArray
from mudbrick.primitives.cmos import CmosRow, Column, Gate, RowRules, Stage, inverter
from mudbrick.primitives.matched import Matched


def examples():
    kit = Kit.load("sky130")
    sources = UnitArray(Mirror(kit, w=4, l=2, ratio=(6, 1)), rows=2, dummies=1)
    analogue = GuardRing(sources, supply="avdd")
    pair = CommonCentroid(Pair(kit, w=4, l=2))
    return {"sources": sources, "analogue": analogue, "pair": pair}


@pytest.mark.parametrize("name", ["sources", "analogue", "pair"])
def test_the_three_calls_give_both_views_with_one_set_of_names(kit, tmp_path, name):
    cell = examples()[name].cell()
    write_gds(kit, cell, tmp_path / f"{name}.gds")
    text = write_spice(kit, cell, tmp_path / f"{name}.spice")
    in_gds, in_spice = gds_names(tmp_path / f"{name}.gds"), spice_names(text)
    assert in_gds and Counter(in_gds) == Counter(in_spice)
    assert len(set(in_gds)) == len(in_gds)
    assert set(cell.ports) == {label.text for label in cell.labels}


def test_the_examples_take_their_defaults(kit):
    made = examples()
    assert made["sources"].order == [0] * 6 + [1]
    assert made["sources"].cell().ports == ["vbp", "avdd", "out1"]
    assert made["analogue"].cell().ports == ["vbp", "avdd", "out1", "avss"]
    assert made["pair"].order == [0, 1, 1, 0]
    assert made["pair"].cell().ports == ["inp", "inn", "tail", "outn", "outp", "avdd"]


def test_ends_and_buses_are_exposed(kit):
    array = UnitArray(Mirror(kit, 4, 2, (2, 2), "n", source="vx", body="avss", drains=["a", "b"]), rows=2)
    cell = array.cell()
    assert array.edge == array.height
    assert [owner for owner, _ in array.ends] == [0, 0, 1, 1]
    stubs = [shape.box for shape in cell.shapes if shape.layer == "met2" and shape.net in ("a", "b")]
    assert sorted((box[0] + box[2]) // 2 for box in stubs) == sorted(x for _, x in array.ends)
    assert all(box[3] == array.edge for box in stubs)
    assert set(array.buses) == {"vbn", "vx"} and set(array.tracks) == {"a", "b"}
    assert {net for net, _ in array.taps} == {"avss"}


def test_a_capacitor_has_its_drains_on_the_tap_strips(kit):
    array = UnitArray(Mirror(kit, 4, 2, (3,), drains=["avdd"], name="decap"), rows=2)
    cell = array.cell()
    assert cell.ports == ["vbp", "avdd"] and not array.tracks
    straps = [shape.box for shape in cell.shapes if shape.layer == "met1" and shape.net == "avdd"]
    assert sum(box[1] == array.tap_metal[0][0] for box in straps) == 3
    assert sum(box[3] == array.tap_metal[1][1] for box in straps) == 3


def test_open_ends_are_left_to_the_block(kit):
    mirror = Mirror(kit, 4, 2, (2, 2), drains=["a", "b"])
    assert set(UnitArray(mirror, joined=True).tracked) == {"a", "b"}
    assert UnitArray(mirror, joined=False).tracked == []


# ARGUMENT CHECKS
@pytest.mark.parametrize("arguments, error, says", [
    ({"ratio": (6, 0)}, SizeError, r"ratio \(6, 0\) gives a device 0 chains"),
    ({"ratio": (6, 1.5)}, SizeError, "ratio 1.5 is not a whole number"),
    ({"ratio": (6, True)}, SizeError, "ratio True is not a whole number"),
    ({"ratio": ()}, SizeError, "is not a list of chain counts"),
    ({"ratio": 6}, SizeError, "is not a list of chain counts"),
    ({"ratio": (6, 1), "drains": ["a"]}, ValueError, "must be 2 net names"),
    ({"ratio": (6, 1), "drains": "ab"}, ValueError, "must be 2 net names"),
    ({"ratio": (6, 1), "gate": "avdd"}, ValueError, "gate avdd is also the source or body"),
    ({"ratio": (6, 1), "gate": "v bp"}, ValueError, "'v bp' is not a net name"),
    ({"ratio": (6, 1), "polarity": "x"}, ValueError, "polarity 'x' is p or n"),
    ({"ratio": (6, 1), "w": 0.585}, SizeError, "w 0.585 um is under 0.59 um"),
    ({"ratio": (6, 1), "l": 0.145}, SizeError, "l 0.145 um is under the kit's least gate length"),
])
def test_a_mirror_refuses(kit, arguments, error, says):
    sizes = {"w": 4, "l": 2}
    sizes.update(arguments)
    with pytest.raises(error, match=says):
        Mirror(kit, **sizes)


@pytest.mark.parametrize("arguments, error, says", [
    ({"gates": ("inp",)}, ValueError, "gates .* must be 2 net names"),
    ({"gates": ("inp", "inn", "inx")}, ValueError, "gates .* must be 2 net names"),
    ({"drains": ("outn",)}, ValueError, "drains .* must be 2 net names"),
    ({"gates": ("inp", "inp")}, ValueError, "names one net twice"),
    ({"drains": ("inp", "outp")}, ValueError, "must differ from the gates and the source"),
    ({"source": "outp"}, ValueError, "must differ from the gates and the source"),
    ({"gates": ("inp", "avdd")}, ValueError, "gate avdd is also the source or body"),
    ({"units": 0}, SizeError, "units 0 is under 1"),
    ({"units": 2.0}, SizeError, "units 2.0 is not a whole number"),
])
def test_a_pair_refuses(kit, arguments, error, says):
    with pytest.raises(error, match=says):
        Pair(kit, 4, 2, **arguments)


def test_a_pair_takes_one_unit_but_not_in_a_common_centroid(kit):
    UnitArray(Pair(kit, 4, 2, units=1))
    with pytest.raises(ValueError, match="pair: chain count 1 of owner 0 can't be split into mirrored halves"):
        CommonCentroid(Pair(kit, 4, 2, units=1))


def test_an_odd_chain_count_is_refused_by_a_common_centroid(kit):
    CommonCentroid(Mirror(kit, 4, 2, (6, 2)))
    with pytest.raises(ValueError, match="mirror: chain count 1 of owner 1 can't be split"):
        CommonCentroid(Mirror(kit, 4, 2, (6, 1)))


@pytest.mark.parametrize("arguments, error, says", [
    ({"rows": 0}, ValueError, "at least one row"),
    ({"rows": 1.0}, SizeError, "rows 1.0 is not a whole number"),
    ({"dummies": 0}, ValueError, "at least one dummy row"),
    ({"rows": 9}, SizeError, r"rows 9 units in series can't fold into two columns of equal height, and unfolded they put "
                             r"units 16.04 um from its tap contacts, past the kit's 14.915 um \(LU.2"),
    ({"rows": 18}, SizeError, r"has 11 rows \(chains of 18 folded\) of 2.84 um, which put units 16.04 um"),
    ({"rows": 10, "fold": False}, SizeError, r"has 12 rows of 2.84 um, which put units 17.32 um"),
    ({"rows": 3, "fold": True}, SizeError, "rows 3 units in series can't fold into two columns of equal height$"),
    ({"fold": "yes"}, ValueError, "fold 'yes' is True, False or None"),
])
def test_an_array_refuses(kit, arguments, error, says):
    with pytest.raises(error, match=says):
        UnitArray(Mirror(kit, 4, 2, (2,)), **arguments)


def test_met3_joins_stop_short_of_the_buses(kit):
    UnitArray(Mirror(kit, 4, 2, (2,) * 9, "n", drains=[f"d{index}" for index in range(9)]))
    with pytest.raises(SizeError, match="rows 1 leaves no room for the met3 joins of 10 drains"):
        UnitArray(Mirror(kit, 4, 2, (2,) * 10, "n", drains=[f"d{index}" for index in range(10)]))


class Gates(Matched):
    """One chain for each of count gates."""

    def __init__(self, kit, count, polarity="p"):
        super().__init__(kit, 4, 2, polarity, "gates")
        self.gates = [f"g{index}" for index in range(count)]
        self.drains = [f"d{index}" for index in range(count)]
        self.counts = [1] * count
        self.source = self.body = "avdd" if polarity == "p" else "avss"


def test_buses_must_fit_over_the_dummy_rows(kit):
    UnitArray(Gates(kit, 6))
    with pytest.raises(SizeError, match="dummies 1 leaves no room over the dummy rows for 7 gate buses"):
        UnitArray(Gates(kit, 7))


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_folded_drain_stubs_leave_two_dummy_rows_room_for_eleven_gate_buses(kit, polarity):
    # The stubs reach into the rail-side row, and keeping the buses clear of them costs the twelfth bus
    assert UnitArray(Gates(kit, 11, polarity), rows=12, dummies=2).fold
    with pytest.raises(SizeError, match="dummies 2 leaves no room over the dummy rows for 12 gate buses"):
        UnitArray(Gates(kit, 12, polarity), rows=12, dummies=2)


def test_a_guard_ring_refuses(kit):
    sources = UnitArray(Mirror(kit, 4, 2, (2,)))
    with pytest.raises(ValueError, match="no ring kind 'buried'"):
        GuardRing(sources, kind="buried")
    with pytest.raises(ValueError, match="pMOS body inside a deep ring is avdd, not vx"):
        GuardRing(UnitArray(Mirror(kit, 4, 2, (2,), body="vx")))
    with pytest.raises(ValueError, match="nMOS body inside a deep ring is avss, not vx"):
        GuardRing(UnitArray(Mirror(kit, 4, 2, (2,), "n", body="vx")))
    with pytest.raises(ValueError, match="needs content that carries its kit"):
        GuardRing(Cell("bare"))
    with pytest.raises(ValueError, match="holds an array or a Cell, not GuardRing"):
        GuardRing(GuardRing(sources))
    assert GuardRing(Cell("block", kit)).kind == "deep"


@pytest.mark.parametrize("ratio, odd", [((6, 1), True), ((2,), False)])
def test_the_ring_labels_stand_on_the_grid_at_the_middle_of_its_top(kit, ratio, odd):
    ring = GuardRing(UnitArray(Mirror(kit, 4, 2, ratio), rows=2))
    cell = ring.cell()
    left, _, right, _ = ring.box
    assert (right - left) // kit.step % 2 == odd
    assert [label for label in cell.labels if label.x % kit.step or label.y % kit.step] == []
    own = [label for label in cell.labels if label.y > ring.well_box[3] - ring.tap_thick]
    assert sorted(label.text for label in own) == ["avdd", "avss"]
    assert all(abs(2 * label.x - (left + right)) < 2 * kit.step for label in own)
    assert [shape.box for shape in cell.shapes if any(value % kit.step for value in shape.box)] == []


# LOW THRESHOLD
LVT = "sky130_fd_pr__nfet_01v8_lvt"


def inside(box, outer):
    return outer[0] <= box[0] and outer[1] <= box[1] and box[2] <= outer[2] and box[3] <= outer[3]


def diffusions(device):
    return [device.at.box(shape.box) for shape in device.template.shapes if shape.layer == "diff"]


@pytest.mark.parametrize("make", [
    lambda kit: CommonCentroid(Pair(kit, 8, 2, "n", body="avss", threshold="lvt")),
    lambda kit: UnitArray(Mirror(kit, 4, 2, (2, 1), "n", drains=["vbn", "out1"], threshold="lvt"), rows=2),
    lambda kit: GuardRing(CommonCentroid(Pair(kit, 8, 2, "n", body="avss", threshold="lvt")), supply="avdd"),
])
def test_a_low_threshold_array_sits_under_one_lvtn_rectangle(kit, tmp_path, make):
    cell = make(kit).cell()
    devices, shapes, _ = cell.flat()
    markers = [shape.box for shape in shapes if shape.layer == "lvtn"]
    assert len(markers) == 1
    marker = markers[0]
    transistors = [device for device in devices if device.is_transistor]
    assert {device.role for device in transistors} == {"active", "dummy"}
    assert all(device.model == LVT for device in transistors)
    assert all(inside(box, marker) for device in transistors for box in diffusions(device))

    write_gds(kit, cell, tmp_path / "lvt.gds")
    text = write_spice(kit, cell, tmp_path / "lvt.spice")
    in_gds, in_spice = gds_names(tmp_path / "lvt.gds"), spice_names(text)
    assert in_gds and Counter(in_gds) == Counter(in_spice)
    cards = [line for line in text.replace("\n+", " ").splitlines() if line.startswith("X")]
    assert len(cards) == len(transistors) and all(f" {LVT} " in card for card in cards)


def test_a_standard_array_has_no_lvtn(kit):
    array = CommonCentroid(Pair(kit, 8, 2, "n", body="avss"))
    devices, shapes, _ = array.cell().flat()
    assert not [shape for shape in shapes if shape.layer == "lvtn"]
    assert all(device.model is None for device in devices)


def test_the_lvt_gate_length_starts_at_the_kit_least(kit):
    Pair(kit, 4, 0.15, "n", threshold="lvt")
    with pytest.raises(SizeError, match=r"l 0.145 um is under the kit's least gate length of the lvt nMOS, 0.15 um \(poly.1a"):
        Pair(kit, 4, 0.145, "n", threshold="lvt")


@pytest.mark.parametrize("make, says", [
    (lambda kit: Pair(kit, 4, 2, threshold="lvt"), "pair: threshold lvt is drawn for nMOS only, not for pMOS"),
    (lambda kit: Mirror(kit, 4, 2, (2,), threshold="lvt"), "mirror: threshold lvt is drawn for nMOS only"),
    (lambda kit: Pair(kit, 4, 2, "n", threshold="hvt"), "pair: threshold 'hvt' is standard or lvt"),
    (lambda kit: Mirror(kit, 4, 2, (2,), "n", threshold=None), "mirror: threshold None is standard or lvt"),
    (lambda kit: Mirror(kit, 4, 2, (2,), "n", threshold=True), "mirror: threshold True is standard or lvt"),
])
def test_a_threshold_is_refused(kit, make, says):
    with pytest.raises(ValueError, match=says):
        make(kit)


@pytest.mark.parametrize("pattern, lacks", [
    (r"^nfet_lvt = .*\n", "model nfet_lvt"),
    (r"^lvtn = .*\n", "layer lvtn"),
    (r"^lvtn_enclose_gate = .*\n", "rule lvtn_enclose_gate"),
])
def test_a_kit_without_the_lvt_nmos_refuses_it(kit_folder, pattern, lacks):
    path = kit_folder / "sky130.toml"
    text, count = re.subn(pattern, "", path.read_text(), flags=re.M)
    assert count == 1
    path.write_text(text)
    kit = Kit.load("sky130", kit_folder)
    CommonCentroid(Pair(kit, 8, 2, "n", body="avss")).cell()
    with pytest.raises(KitError, match=rf"kit sky130 has no low-threshold nMOS \(pair: threshold lvt\): it lacks {lacks}$"):
        Pair(kit, 8, 2, "n", body="avss", threshold="lvt")


# FOLDED CHAINS
@pytest.mark.parametrize("rows, folded, drawn", [(8, False, 8), (9, None, None), (10, True, 5), (16, True, 8), (18, None, None)])
def test_a_chain_folds_exactly_when_it_would_pass_the_tap_distance(kit, rows, folded, drawn):
    mirror = Mirror(kit, 4, 2, (2,), "n", drains=["a"])
    if folded is None:
        with pytest.raises(SizeError):
            UnitArray(mirror, rows=rows)
        return
    array = UnitArray(mirror, rows=rows)
    assert array.fold == folded and array.rows == drawn and array.series == rows
    assert UnitArray(mirror, rows=2, fold=True).rows == 1


def test_a_folded_chain_needs_its_source_on_the_body(kit):
    mirror = Mirror(kit, 4, 2, (2,), "n", source="vx", body="avss", drains=["a"])
    UnitArray(mirror, rows=8)
    with pytest.raises(ValueError, match="a folded chain needs its source on the body \\(avss\\), not on vx"):
        UnitArray(mirror, rows=12)


def series_from(devices, drain, source):
    """Lengths of every series path from drain to source, with no branch on the way."""
    paths = []
    for first in [device for device in devices if drain in (device.terminals["d"], device.terminals["s"])]:
        net, device, count = drain, first, 0
        while True:
            count += 1
            net = device.terminals["s"] if device.terminals["d"] == net else device.terminals["d"]
            if net == source:
                break
            following = [other for other in devices if other is not device and net in (other.terminals["d"], other.terminals["s"])]
            assert len(following) == 1, f"{net} joins {len(following) + 1} units"
            device = following[0]
        paths.append(count)
    return paths


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_folded_chains_keep_source_and_drain_on_the_rail_side(kit, tmp_path, polarity):
    array = UnitArray(Mirror(kit, 4, 2, (2, 1), polarity, drains=["a", "b"]), rows=12)
    cell = array.cell()
    top = polarity == "p"
    assert array.fold and array.sides == ["source", "drain", "source", "drain", "drain", "source"]
    assert [owner for owner, _ in array.ends] == [0, 0, 1] and set(array.tracks) == {"a"}

    # Every chain is 12 units in series from its drain to the source
    devices = [device for device in cell.devices if device.role == "active"]
    assert sorted(series_from(devices, "a", array.devices.source)) == [12, 12]
    assert series_from(devices, "b", array.devices.source) == [12]

    # Stubs run from the far edge to a via in the rail-side row, short of the gate buses
    bus = array.buses[array.devices.gate][1]
    stubs = [shape.box for shape in cell.shapes if shape.layer == "met2" and shape.net in ("a", "b")]
    assert len(stubs) == 3
    for box in stubs:
        if top:
            assert box[1] <= array.edge and array.active_high - array.unit.height < box[3] < bus[1]
        else:
            assert box[3] >= array.edge and bus[3] < box[1] < array.active_low + array.unit.height

    # Fold bars lie in the far dummy rows
    bars = [shape.box for shape in cell.shapes if shape.layer == "met1" and (shape.net or "").endswith("_fold")
            and shape.box[2] - shape.box[0] > array.unit.width]
    assert len(bars) == 3
    for bar in bars:
        assert (bar[3] < array.active_low) if top else (bar[1] > array.active_high)

    write_gds(kit, cell, tmp_path / "folded.gds")
    text = write_spice(kit, cell, tmp_path / "folded.spice")
    assert Counter(gds_names(tmp_path / "folded.gds")) == Counter(spice_names(text))


@pytest.mark.parametrize("drains", [None, ["avdd", "avdd"]])
def test_a_folded_diode_or_capacitor_keeps_its_joins(kit, drains):
    array = UnitArray(Mirror(kit, 4, 2, (2, 1), drains=drains), rows=12)
    cell = array.cell()
    devices = [device for device in cell.devices if device.role == "active"]
    if drains is None:
        assert sorted(series_from(devices, "vbp", "avdd")) == [12, 12] and series_from(devices, "out1", "avdd") == [12]
        rail_row = array.active_high - array.unit.height + array.unit.pins["top"][0][1]
        joins = [shape for shape in cell.shapes if shape.layer == "met1" and shape.net == "vbp" and shape.box[1] == rail_row]
        assert len(joins) == 2
    else:
        straps = [shape.box for shape in cell.shapes if shape.layer == "met1" and shape.net == "avdd"]
        assert sum(box[3] == array.tap_metal[1][1] for box in straps) == 6


# LOGIC ROWS
def logic_row(kit, length):
    split = Stage("split", [Column(Gate("a", 1, length, "split_n"), Gate("b", 1, length, "split_p"))],
                  ["dvss", "y"], ["dvdd", "y"], outputs=["y"])
    stages = [(inverter("inv", "z", "a", 1, 2, ln=length, lp=length), 1000), (split, 6000)]
    return CmosRow(kit, "row", stages, (0, 12000))


@pytest.mark.parametrize("length", [0.28, 0.285, 0.29, 0.295])
def test_a_logic_row_is_drawn_on_the_grid_at_any_gate_length(kit, length):
    # Gates longer than a poly contact pad, which then takes its width from the gate
    assert RowRules(kit).pad_width < kit.nm(length)
    devices, shapes, labels = logic_row(kit, length).cell().flat()
    assert {device.params["l"] for device in devices if device.is_transistor} == {length}
    boxes = [shape.box for shape in shapes]
    boxes += [device.at.box(shape.box) for device in devices for shape in device.template.shapes]
    assert [box for box in boxes if any(value % kit.step for value in box)] == []
    assert [label for label in labels if label.x % kit.step or label.y % kit.step] == []
