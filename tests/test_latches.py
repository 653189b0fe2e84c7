import copy
import dataclasses
from collections import Counter

import pytest
from pathlib import Path

from mudbrick.blocks.dac3 import SWITCHES, Dac3Core, Dac3Latches
from mudbrick.blocks.dac3.latches import latch_stages, least_width, legalize, row_need
from mudbrick.draw import instance_names as gds_names
from mudbrick.draw import write_gds
from mudbrick.kit import Kit, KitError, SizeError
from mudbrick.netlist import instance_names as spice_names
from mudbrick.netlist import spice
from mudbrick.placement import Ring
from mudbrick.primitives.cmos import CmosRow

# Switch states of an element (doc/dac3.rst): the level each switch gate takes, pMOS on when low, nMOS when high
STATES = {(1, 0): {"swpp", "swnn"}, (0, 1): {"swpn", "swnp"}, (0, 0): {"swpc", "swnc"}, (1, 1): {"swpc", "swnc"}}


def gate_level(name, on):
    polarity = {switch: side for switch, side, _ in SWITCHES}[name]
    return int(on) if polarity == "n" else int(not on)


@pytest.fixture(scope="module")
def core(kit):
    core = Dac3Core(kit, least_width=lambda elements: least_width(kit, elements))
    core.cell()
    return core


@pytest.fixture(scope="module")
def strip(kit, core):
    strip = Dac3Latches(kit, 7, [(net, x) for net, x, _ in core.controls], core.content_width(7))
    return strip, strip.cell()


def element_devices(cell, k):
    devices, _, _ = cell.flat()
    own = tuple(f"{name}{k}_" for name in ("lp", "ln", "x", "xb", "hpp", "hpn", "hpc", "hnn", "hnp", "hnc"))
    drivers = tuple(f"{kind}_{name}{k}_" for name, _, _ in SWITCHES for kind in ("drv", "buf"))
    return [device for device in devices if device.name.startswith(own + drivers)]


def settle(devices, fixed, state=None):
    """Switch-level levels of every net: a net follows the rail that on devices reach it from, or keeps its charge."""
    levels = dict(state or {})
    levels.update(fixed)
    for _ in range(100):
        on = []
        for device in devices:
            gate = levels.get(device.terminals["g"])
            if gate is None:
                continue
            if (device.kind == "nfet" and gate == 1) or (device.kind == "pfet" and gate == 0):
                on.append((device.terminals["d"], device.terminals["s"]))
        links = {}
        for a, b in on:
            links.setdefault(a, set()).add(b)
            links.setdefault(b, set()).add(a)
        new = dict(levels)
        for net in {t for d in devices for key, t in d.terminals.items() if key in "ds"} - set(fixed):
            seen, queue = {net}, [net]
            while queue:
                for other in links.get(queue.pop(), ()):
                    if other not in seen and other not in ("dvdd", "dvss"):
                        seen.add(other)
                        queue.append(other)
                    seen.add(other)
            rails = {"dvdd", "dvss"} & seen
            if rails == {"dvdd", "dvss"}:
                raise AssertionError(f"{net} is driven both ways")
            if rails:
                new[net] = 1 if rails == {"dvdd"} else 0
        if new == levels:
            return levels
        levels = new
    raise AssertionError("the element does not settle")


def test_one_element_holds_the_topology(strip):
    strip, cell = strip
    devices = element_devices(cell, 0)
    assert Counter(device.kind for device in devices) == {"nfet": 54, "pfet": 54}
    for latch in ("lp0", "ln0"):
        assert Counter(device.kind for device in devices if device.name.startswith(latch + "_")) == {"nfet": 6, "pfet": 6}
    for kind in ("drv_", "buf_"):
        assert len([device for device in devices if device.name.startswith(kind)]) == 12
    for device in devices:
        assert set(device.terminals) == {"d", "g", "s", "b"} and device.role == "active"
        assert device.terminals["b"] == ("dvss" if device.kind == "nfet" else "dvdd")
        assert set(device.params) == {"w", "l"}


@pytest.mark.parametrize("code", sorted(STATES))
def test_decoder_and_drivers_steer_every_state(strip, code):
    _, cell = strip
    devices = element_devices(cell, 0)
    p, n = code
    levels = settle(devices, {"dvdd": 1, "dvss": 0, "clk": 0, "p0": p, "n0": n})
    assert (levels["rp0"], levels["rpb0"], levels["rn0"], levels["rnb0"]) == (p, 1 - p, n, 1 - n)
    assert levels["dpp0"] == int(p and not n) and levels["dpn0"] == int(n and not p)
    assert levels["dpc0"] == int(p == n) and levels["dnc0"] == int(p != n)
    for name, _, _ in SWITCHES:
        assert levels[f"{name}0"] == gate_level(name, name in STATES[code]), name


def test_latch_holds_while_clk_is_high(strip):
    _, cell = strip
    devices = element_devices(cell, 0)
    levels = settle(devices, {"dvdd": 1, "dvss": 0, "clk": 0, "p0": 1, "n0": 0})
    held = settle(devices, {"dvdd": 1, "dvss": 0, "clk": 1, "p0": 1, "n0": 0}, levels)
    held = settle(devices, {"dvdd": 1, "dvss": 0, "clk": 1, "p0": 0, "n0": 1}, held)
    assert all(held[f"{name}0"] == levels[f"{name}0"] for name, _, _ in SWITCHES)
    opened = settle(devices, {"dvdd": 1, "dvss": 0, "clk": 0, "p0": 0, "n0": 1}, held)
    assert opened["swpn0"] == 0 and opened["swnp0"] == 1 and opened["swpp0"] == 1


def test_every_element_has_its_own_nets_and_one_clock(strip):
    _, cell = strip
    devices, _, _ = cell.flat()
    clocked = {device.name.split("_")[0] for device in devices if device.terminals.get("g") == "clk"}
    assert clocked == {f"{side}{k}" for side in ("lp", "ln") for k in range(7)}
    assert len([device for device in devices if device.is_transistor]) == 7 * 108


def test_driver_outputs_leave_at_their_gates(strip, core):
    strip, cell = strip
    top = strip.box[3]
    assert strip.outputs == {net: (x, top) for net, x, _ in core.controls}
    _, shapes, _ = cell.flat()
    for net, (x, y) in strip.outputs.items():
        lines = [s.box for s in shapes if s.layer == "met4" and s.net == net]
        assert len(lines) == 1 and (lines[0][0] + lines[0][2]) // 2 == x and lines[0][3] == top

    # Every output reaches met4 at one height, so the routes are alike inside the strip
    assert len({lines[0][1] for lines in [[s.box for s in shapes if s.layer == "met4" and s.net == net]
                                          for net in strip.outputs]}) == 1


def test_inputs_leave_at_the_bottom(strip):
    strip, cell = strip
    bottom = strip.box[1]
    assert set(strip.inputs) == {"clk"} | {f"{side}{k}" for side in "pn" for k in range(7)}
    _, shapes, _ = cell.flat()
    for net, (x, y) in strip.inputs.items():
        assert y == bottom
        lines = [s.box for s in shapes if s.layer == "met4" and s.net == net]
        assert len(lines) == 1 and lines[0][1] == bottom and (lines[0][0] + lines[0][2]) // 2 == x


def test_strip_stays_within_the_core_width(strip, core):
    strip, cell = strip
    devices, _, _ = cell.flat()
    boxes = [device.at.box(device.template.extent()) for device in devices if device.is_transistor]
    assert min(b[0] for b in boxes) >= -1000 and max(b[2] for b in boxes) <= core.content_width(7) + 1000
    assert strip.rows[0].span[0] >= -1000 and strip.rows[0].span[1] <= core.content_width(7) + 1000


def test_ring_is_declared_digital_and_drawn_plain(strip, kit):
    _, cell = strip
    assert ("", Ring("latches", "digital", ("dvdd", "dvss"), r".*")) in cell.all_rings()
    guards = cell.all_guards()
    assert [(guard.kind, guard.nets) for guard in guards] == [("plain", ("dvdd", "dvss"))]
    _, shapes, _ = cell.flat()
    assert not [shape for shape in shapes if shape.layer == "dnwell"]
    record = cell.record(kit)
    transistors = [device["name"] for device in record["devices"] if device["kind"] in ("nfet", "pfet")]
    assert record["rings"] == [{"array": "latches", "kind": "digital", "nets": ["dvdd", "dvss"], "devices": transistors}]


def test_plain_ring_is_no_analogue_ring(kit):
    assert "plain" in kit.digital_ring_kinds and "plain" not in kit.ring_kinds
    with pytest.raises(ValueError, match="no ring kind 'plain'"):
        Dac3Core(kit, ring="plain")


def test_kit_refuses_a_ring_kind_of_both_sorts(kit_folder):
    path = kit_folder / "sky130.toml"
    path.write_text(path.read_text().replace('digital_ring_kinds = ["plain"]', 'digital_ring_kinds = ["plain", "deep"]'))
    with pytest.raises(KitError, match="deep is listed as analogue and as digital"):
        Kit.load("sky130", kit_folder)


def test_ports_are_labelled_on_metal(strip):
    _, cell = strip
    labels = {label.text: label.layer for label in cell.labels}
    assert set(cell.ports) == set(labels) and len(cell.ports) == 3 + 14 + 42
    assert all(layer.startswith("met") for layer in labels.values())


def test_gds_and_spice_name_the_same_devices(strip, kit, tmp_path):
    _, cell = strip
    write_gds(kit, cell, tmp_path / "dac3_latches.gds")
    in_gds, in_spice = gds_names(tmp_path / "dac3_latches.gds"), spice_names(spice(kit, cell))
    assert in_gds and Counter(in_gds) == Counter(in_spice)


# SPACING OF THE DRIVERS
def spaced(pitch, elements=7, slot=30000):
    return [(f"{name}{k}", 3000 + k * slot + j * pitch) for k in range(elements) for j, (name, _, _) in enumerate(SWITCHES)]


def test_drivers_at_the_least_pitch_are_drawn(kit):
    least = Dac3Latches(kit, 7, spaced(3000), 214500).least_pitch
    strip = Dac3Latches(kit, 7, spaced(least), 214500)
    strip.cell()
    assert sorted(x for x, _ in strip.outputs.values()) == sorted(x for _, x in spaced(least))


@pytest.mark.parametrize("where", [0, -1])
def test_drivers_closer_than_a_driver_are_refused(kit, where):
    least = Dac3Latches(kit, 7, spaced(3000), 214500).least_pitch
    gates = spaced(3000)
    index = 1 if where == 0 else len(gates) - 1
    net, x = gates[index]
    gates[index] = (net, gates[index - 1][1] + least - kit.step)
    with pytest.raises(SizeError, match=f"closer than the {least / 1000:g} um that a driver and its buffer take"):
        Dac3Latches(kit, 7, gates, 214500)


@pytest.mark.parametrize("width, row", [(102000, "latches and select gates"), (120000, "hold gates")])
def test_a_row_too_narrow_for_the_logic_is_refused(kit, width, row):
    gates = spaced(2400, slot=14500)
    with pytest.raises(SizeError, match=f"holds no row of 7 elements' {row}"):
        Dac3Latches(kit, 7, gates, width).cell()


# A row may reach 1 um past each side of the content, so the narrowest content that holds a row is its need less
# 2 um. The hold row needs more than the latch row, so a strip at the latch row's limit goes on to refuse the hold row.
@pytest.mark.parametrize("row, need", [("latches and select gates", 105660), ("hold gates", 133660)])
def test_a_row_one_step_narrower_than_its_limit_is_refused(kit, row, need):
    gates = spaced(2400, slot=14500)
    with pytest.raises(SizeError, match=f"holds no row of 7 elements' {row}, which needs {need / 1000:g} um"):
        Dac3Latches(kit, 7, gates, need - 2000 - kit.step).cell()


def test_the_latch_row_at_its_limit_is_placed(kit):
    with pytest.raises(SizeError) as caught:
        Dac3Latches(kit, 7, spaced(2400, slot=14500), 105660 - 2000).cell()
    assert "7 elements' hold gates" in caught.value.problem


def test_the_hold_row_at_its_limit_is_drawn(kit):
    strip = Dac3Latches(kit, 7, spaced(2400, slot=14500), 133660 - 2000)
    strip.cell()
    assert strip.rows[1].span == (-1000, 132660)


def test_the_needs_of_the_rows_are_the_ones_above(kit):
    assert least_width(kit, 7) == 133660
    stages = [stage for k in range(7) for stage in latch_stages(k, Dac3Latches(kit, 7, spaced(3000), 214500).sizes)]
    assert row_need(kit, CmosRow(kit, "probe", [], (0, 1000)), stages) == 105660


# A driver's buffer stands left of it, so only the first gate can push the strip past the content. The drivers end
# 145 nm right of their gate, and with the row's margin of 0.325 um that is within 1 um of any gate inside the
# content, so the right-hand side of the same check is never reached.
@pytest.mark.parametrize("first, refused", [(1260, False), (1255, True)])
def test_drivers_more_than_1_um_past_the_content_are_refused(kit, first, refused):
    gates = spaced(3000, elements=1)
    gates[0] = (gates[0][0], first)
    strip = Dac3Latches(kit, 1, gates, 30000)
    if not refused:
        strip.cell()
        assert strip.rows[2].span == (-1000, 30000)
        return
    with pytest.raises(SizeError, match="the drivers reach from -1.005 to 30 um, more than 1 um past the content"):
        strip.cell()


@pytest.mark.parametrize("change, message", [
    (lambda gates: gates[:-1], "missing swnc6"),
    (lambda gates: gates + [("swpp9", 100000)], "unknown swpp9"),
    (lambda gates: gates[:-1] + [(gates[0][0], 200000)], "doubled swpp0"),
    (lambda gates: [(gates[0][0], 3002)] + gates[1:], "off the kit's 5 nm grid"),
    (lambda gates: [(gates[0][0], 3000.0)] + gates[1:], "not a whole number of nm"),
    (lambda gates: [(gates[0][0], 300000)] + gates[1:], "outside the content"),
])
def test_a_garbled_gate_list_is_refused(kit, change, message):
    gates = spaced(3000)
    assert gates[0][0] == "swpp0" and gates[-1][0] == "swnc6"
    with pytest.raises((SizeError, ValueError), match=message):
        Dac3Latches(kit, 7, change(gates), 214500)


# SIZES FROM THE KIT
def with_logic(kit, **parts):
    blocks = copy.deepcopy(kit.blocks)
    for part, entry in parts.items():
        if entry is None:
            del blocks["dac3"]["logic"][part]
        else:
            blocks["dac3"]["logic"][part] = entry
    return dataclasses.replace(kit, blocks=blocks)


def test_other_legal_sizes_are_drawn(kit):
    sizes = {"latch": {"wn": 0.65, "wp": 1.0, "ln": 0.18}, "driver": {"wn": 1.5, "wp": 3.0},
             "hold_p": {"wn": 0.5, "wp": 2.0, "ln": 1.0}, "hold_n": {"wn": 2.0, "wp": 0.5, "lp": 1.0},
             "select": {"wn": 0.42, "wp": 0.42}, "buffer": {"wn": 0.42, "wp": 0.42, "ln": 0.155, "lp": 0.155}}
    other = with_logic(kit, **sizes)
    core = Dac3Core(other, elements=1, least_width=lambda elements: least_width(other, elements))
    core.cell()
    gates = [(net, x) for net, x, _ in core.controls]
    strip = Dac3Latches(other, 1, gates, core.content_width(1))
    cell = strip.cell()
    devices, _, _ = cell.flat()
    assert {(d.params["w"], d.params["l"]) for d in devices if d.name.startswith("hnn0_n")} == {(2.0, 0.15)}
    assert {(d.params["w"], d.params["l"]) for d in devices if d.name.startswith("hpp0_n")} == {(0.5, 1.0)}
    assert strip.outputs.keys() == dict(gates).keys()


@pytest.mark.parametrize("parts, message", [
    ({"hold_p": {"wn": 0.41, "wp": 1.0}}, r"hold_p.wn 0.41 um is under the kit's least gate width"),
    ({"hold_n": {"wn": 1.0, "wp": 0.42, "lp": 0.14}}, r"hold_n.lp 0.14 um is under the kit's least gate length"),
    ({"driver": {"wn": 0.423, "wp": 0.84}}, r"driver.wn 0.423 um is off the kit's 0.005 um grid"),
    ({"latch": {"wn": 0.42}}, r"latch.wp is missing"),
    ({"select": None}, r"select is missing"),
    ({"buffer": {"wn": 1.0, "wp": 0.42, "w": 1.0}}, r"buffer has unknown keys w"),
])
def test_bad_sizes_are_refused(kit, parts, message):
    with pytest.raises(SizeError, match=message):
        Dac3Latches(with_logic(kit, **parts), 7, spaced(3000), 214500)


def test_legalize_keeps_order_and_bounds():
    assert legalize([2, 2], [0, 1], 0, 10) == [0, 2]
    assert legalize([2, 2], [5, 5], 0, 10) == [4, 6]
    assert legalize([4, 4], [0, 9], 0, 10) == [0, 6]
    assert legalize([6, 6], [0, 0], 0, 10) is None


def test_legalize_refuses_a_row_too_wide_for_a_window_off_zero():
    assert legalize([6, 6], [5, 5], 2, 14) == [2, 8]
    assert legalize([6, 6], [5, 5], 3, 14) is None
    assert legalize([6, 6], [5, 5], 2, 13) is None


@pytest.mark.parametrize("ideal, left", [(0, 3), (9, 8)])
def test_legalize_holds_a_cell_inside_the_window_from_either_side(ideal, left):
    assert legalize([2], [ideal], 3, 10) == [left]


def test_legalize_refuses_widths_without_their_places():
    with pytest.raises(ValueError, match="2 widths and 1 ideal places do not pair up"):
        legalize([2, 2], [0], 0, 10)


# RISER SEARCH
# A link is 0.33 um wide and a pad 0.5 um, and met3 keeps 0.3 um between them: two links stand 0.63 um apart, a pad
# and a link 0.715 um and two pads 0.8 um.
@pytest.mark.parametrize("start, low, high, links, pads, pad, found", [
    (0, 0, 630, [0], [], None, 630),
    (630, 0, 630, [630], [], None, 0),
    (0, 0, 715, [0], [], 500, 715),
    (0, 0, 800, [], [0], 500, 800),
    (800, 0, 800, [], [800], 500, 0),
])
def test_a_riser_at_the_end_of_its_window_is_found(kit, start, low, high, links, pads, pad, found):
    strip = Dac3Latches(kit, 7, spaced(3000), 214500)
    assert strip.clear_x(start, low, high, links, pads, pad) == found


@pytest.mark.parametrize("start, low, high, links, pads, pad", [
    (0, 0, 625, [0], [], None),
    (630, 5, 630, [630], [], None),
    (0, 0, 710, [0], [], 500),
    (0, 0, 795, [], [0], 500),
    (800, 5, 800, [], [800], 500),
    (0, 10, 0, [], [], None),
])
def test_no_room_for_a_riser_is_refused(kit, start, low, high, links, pads, pad):
    strip = Dac3Latches(kit, 7, spaced(3000), 214500)
    with pytest.raises(ValueError, match=f"no room for a met3 riser near x = {start} nm"):
        strip.clear_x(start, low, high, links, pads, pad)


# THE STUDY'S DECK AGAINST THE DRAWN NETLIST
def read_subcircuits(*paths):
    """name -> (ports, default parameters, instances) of every .subckt; an instance is (nets, cell, parameters)."""
    found, current = {}, None
    for path in paths:
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=") for word in words[2:] if "=" in word)
                current = found[words[1]] = (ports, defaults, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                nets = [word for word in words[1:] if "=" not in word]
                parameters = dict(word.split("=") for word in words[1:] if "=" in word)
                current[2].append((nets[:-1], nets[-1], parameters))
    return found


def flatten(subcircuits, name, nets, parameters, prefix, out):
    """(kind, gate, {drain, source}, w, l) of every transistor; inner nets get the instance path."""
    ports, defaults, instances = subcircuits[name]
    scope = {**defaults, **parameters}
    local = dict(zip(ports, nets))
    for index, (inner, cell, values) in enumerate(instances):
        mapped = [local.get(net, f"{prefix}{net}") for net in inner]
        given = {}
        for key, value in values.items():
            given[key] = str(scope[value.strip("{}")]) if value.startswith("{") else value
        if cell in ("nch", "pch"):
            drain, gate, source, _ = mapped
            sizes = {**subcircuits[cell][1], **given}
            out.append((cell[0], gate, frozenset((drain, source)), float(sizes["width"]), float(sizes["length"])))
        else:
            flatten(subcircuits, cell, mapped, given, f"{prefix}{index}.", out)
    return out


def test_the_study_deck_follows_the_drawn_element(strip, kit):
    _, cell = strip
    folder = Path(__file__).resolve().parent.parent / "doc" / "latches"
    subcircuits = read_subcircuits(folder / "cells.spice", folder / "logic_interlocked.spice")
    sizes = {f"{part}_{key}": str(value) for part, entry in kit.blocks["dac3"]["logic"].items()
             for key, value in {"ln": 0.15, "lp": 0.15, **entry}.items()}
    ports = subcircuits["element_logic_gate"][0]
    deck = flatten(subcircuits, "element_logic_gate", ports, sizes, "", [])
    named = set(ports) | {"rp", "rpb", "rn", "rnb", "x", "xb"} | {f"{side}{name}" for side in "hd" for name in
                                                                   ("pp", "pn", "pc", "nn", "np", "nc")}

    def outer(net):
        return net if net in ("dvdd", "dvss", "clk") else f"{net}0" if net in named else "*"

    deck = Counter((kind, outer(gate), frozenset(outer(net) for net in ends), width, length)
                   for kind, gate, ends, width, length in deck)
    drawn_nets = {outer(net) for net in named}

    def drawn(net):
        return net if net in drawn_nets else "*"

    layout = Counter((device.kind[0], drawn(device.terminals["g"]),
                      frozenset(drawn(device.terminals[key]) for key in "ds"), device.params["w"], device.params["l"])
                     for device in element_devices(cell, 0))
    assert deck == layout
