from ...devices import TapStrip
from ...placement import Cell, Guard, Transform
from ...primitives.guard_ring import tap_rectangle
from ...tiler import MatchedBus, Route
from .bias import Dac3Bias
from .core import Dac3Core
from .latches import Dac3Latches, least_width

BIAS_NETS = ("vbp", "vcp", "vbn", "vcn")
ROUTE_WIDTH = 0.4  # um of met4, wide enough to enclose a via3 at the end of a route
GATE_PAD = 0.5  # um, the met4 pad of a switch gate in the core


def ports(elements):
    codes = [f"{bit}{element}" for bit in "pn" for element in range(elements)]
    return ["avdd", "avss", "dvdd", "dvss", "vref", "vcm", "clk", *codes, "outp", "outn"]


def extent(cell, layer):
    boxes = [shape.box for shape in cell.flat()[1] if shape.layer == layer]
    if not boxes:
        raise ValueError(f"cell {cell.name} draws nothing on {layer}")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def shifted(box, x, y):
    return (box[0] + x, box[1] + y, box[2] + x, box[3] + y)


class Dac3:
    """The whole DAC: dac3_core with dac3_bias on it in one deep n-well, the latch strip below in its own ring,
    and a p-tap ring at dvss around both.

    The bias ring stands on the core ring, their n-well sides side by side and their deep n-wells joined, so the
    two form one analogue ring with a bar across. The 42 switch gates rise on met4 from the drivers to the core's
    gate pads, all of one length.
    """

    def __init__(self, kit, elements=7, unit_w=4.0, unit_l=2.0, dummies=1, ring="deep"):
        self.kit, self.elements = kit, elements
        self.core = Dac3Core(kit, elements, unit_w, unit_l, dummies, ring, lambda count: least_width(kit, count))
        self.bias = Dac3Bias(kit, unit_w, unit_l, dummies, ring)
        if "nwell_to_dnwell" not in kit.rules:
            raise ValueError(f"kit {kit.name} gives no spacing of an n-well to a deep n-well of another net")

    @property
    def ports(self):
        return ports(self.elements)

    def cell(self):
        kit, up, rule = self.kit, self.kit.up, self.kit.rule
        core_cell = self.core.cell(controls=False)
        bias_cell = self.bias.cell()
        gates = [(net, x) for net, x, _ in self.core.controls]
        self.latches = Dac3Latches(kit, self.elements, gates, self.core.content_width(self.elements))
        strip_cell = self.latches.cell()
        core_box, bias_box = self.core.ring.box, self.bias.ring.box

        top = Cell("dac3", kit)
        top.place("core", core_cell)

        # BIAS ON THE CORE
        # Left sides in line, the bias ring's n-well side on the core ring's, and one deep n-well under both
        bias_at = Transform(core_box[0] - bias_box[0], core_box[3] - bias_box[1])
        top.place("bias", bias_cell, bias_at)
        core_well = extent(core_cell, "dnwell")
        bias_well = shifted(extent(bias_cell, "dnwell"), bias_at.x, bias_at.y)
        top.draw("dnwell", (max(core_well[0], bias_well[0]), core_well[3], min(core_well[2], bias_well[2]), bias_well[1]),
                 "avdd")
        self.join_rings(top, bias_at)

        # LATCH STRIP BELOW, CLEAR OF THE DEEP N-WELL
        strip_well = extent(strip_cell, "nwell")
        strip_y = (core_well[1] - rule("nwell_to_dnwell") - strip_well[3]) // kit.step * kit.step
        strip_at = Transform(0, strip_y)
        top.place("latches", strip_cell, strip_at)

        # SWITCH GATES
        bus = MatchedBus(kit, "met4", up(ROUTE_WIDTH), rule("met4_space"), pad=up(GATE_PAD))
        ends = []
        for net, x, y in self.core.controls:
            start_x, start_y = self.latches.outputs[net]
            if start_x != x:
                raise AssertionError(f"driver of {net} leaves the strip at x {start_x}, not under its gate at {x}")
            ends.append((net, x, start_y + strip_y, y))
        self.controls = bus.routes(ends)
        for route in self.controls:
            top.wire("controls", route)

        # BIAS LINES FROM THE GENERATOR TO THE CORE
        self.bias_lines(top, bias_at)

        # P-TAP RING AT DVSS AROUND EVERYTHING
        inside = top.bbox()
        self.outer = self.tap_ring(top, inside)

        # PORTS
        self.label_ports(top, core_cell, bias_cell, strip_cell, bias_at, strip_at)
        top.port(*self.ports)
        self.box = self.outer
        self.width, self.height = self.box[2] - self.box[0], self.box[3] - self.box[1]
        self.parts = {
            "core": self.core.ring.box,
            "bias": shifted(bias_box, bias_at.x, bias_at.y),
            "latches": shifted(self.latches.ring.box, 0, strip_y),
        }
        return top

    # RINGS
    def join_rings(self, top, at):
        """avdd and avss of the bias ring onto the core ring's, across the two n-well sides that meet."""
        kit, up = self.kit, self.kit.up
        core, bias = self.core.ring, self.bias.ring
        left = max(core.box[0], bias.box[0] + at.x) + core.width + up(2.0)
        right = min(core.box[2], bias.box[2] + at.x) - core.width - up(2.0)

        # n-tap sides, met1 straps joined over their whole common length
        core_ntap = core.box[3] - core.tap_at - core.tap_thick
        bias_ntap = bias.box[1] + at.y + bias.tap_at + bias.tap_thick
        top.draw("met1", (left, core_ntap + up(0.1), right, bias_ntap - up(0.1)), "avdd")

        # p-tap sides, through met2 over the n-tap sides
        core_ptap = core.well_box[3] - core.tap_thick // 2
        bias_ptap = bias.well_box[1] + at.y + bias.tap_thick // 2
        core_ptap -= core_ptap % 5
        bias_ptap -= bias_ptap % 5
        size = kit.rule("via1_size")
        count = 4
        for index in range(count):
            x = kit.snap(left + (right - left) * (2 * index + 1) // (2 * count))
            for y in (core_ptap, bias_ptap):
                top.draw("via1", (x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size), "avss")
            top.draw("met2", (x - up(0.16), core_ptap - up(0.16), x + up(0.16), bias_ptap + up(0.16)), "avss")

    def tap_ring(self, top, inside):
        """A closed p-tap ring at dvss around the box inside, on the substrate."""
        kit, up = self.kit, self.kit.up
        clear = up(0.5)
        thick = TapStrip(kit, "p", 1000).thick
        x0, y0 = kit.snap(inside[0] - clear - thick), kit.snap(inside[1] - clear - thick)
        x1, y1 = kit.snap(inside[2] + clear + thick), kit.snap(inside[3] + clear + thick)
        sides = tap_rectangle(kit, top, (x0, y0, x1, y1), "p", "dvss", "outer")
        top.guards.append(Guard("dac3_outer", "substrate", ("dvss",), (x0, y0, x1, y1)))
        self.outer_strap = (sides[0][0] - x0, sides[0][1] - x0)  # the strap's span across every side
        return (x0, y0, x1, y1)

    # BIAS LINES
    def bias_lines(self, top, at):
        """vbp, vcp, vbn and vcn from the generator's pads down to the core's on met4, each with one jog on met3
        over the source array, where met3 is free. The two sets of pads stand in different orders, so the jogs
        cross the other nets' met4 lines."""
        kit, up = self.kit, self.kit.up
        width = up(ROUTE_WIDTH)
        pitch = up(1.0)
        via = kit.rule("via3_size")
        starts = {net: (x + at.x, y + at.y) for net, (x, y) in self.bias.pads.items() if net in BIAS_NETS}
        ends = dict(self.core.bias_pads)
        first = min(ends["vbp"][1], self.core.ring.hole[3]) - up(3.0)
        for index, net in enumerate(sorted(BIAS_NETS, key=lambda net: ends[net][0])):
            (x0, y0), (x1, y1) = starts[net], ends[net]
            y = kit.snap(first - index * pitch)
            top.wire("bias", Route(net, "met4", width, [(x0, y0), (x0, y)]))
            top.wire("bias", Route(net, "met3", width, [(x0, y), (x1, y)]))
            top.wire("bias", Route(net, "met4", width, [(x1, y), (x1, y1)]))
            for x in (x0, x1):
                top.draw("via3", (x - via // 2, y - via // 2, x - via // 2 + via, y - via // 2 + via), net)

    # PORTS
    def label_ports(self, top, core_cell, bias_cell, strip_cell, bias_at, strip_at):
        kit, up = self.kit, self.kit.up
        wanted = {"core": ("avdd", "avss", "vcm", "outp", "outn"), "latches": ("dvdd", "dvss")}
        for cell, at, names in ((core_cell, Transform(), wanted["core"]), (strip_cell, strip_at, wanted["latches"])):
            for label in cell.labels:
                if label.text in names:
                    top.label(label.text, label.layer, *at.point(label.x, label.y))

        # Inputs of the strip and vref of the generator run out to the outer ring's edges on met4
        width = up(ROUTE_WIDTH)
        for net, (x, y) in self.latches.inputs.items():
            top.wire("inputs", Route(net, "met4", width, [(x, y + strip_at.y), (x, self.outer[1] + width // 2)]))
            top.label(net, "met4_label", x, self.outer[1] + width // 2)
        x, y = self.bias.pads["vref"]
        x, y = x + bias_at.x, y + bias_at.y
        top.wire("inputs", Route("vref", "met4", width, [(x, y), (x, self.outer[3] - width // 2)]))
        top.label("vref", "met4_label", x, self.outer[3] - width // 2)
        middle = (self.outer[0] + self.outer[2]) // 2
        top.label("dvss", "met1_label", middle - middle % 5, self.outer[1] + sum(self.outer_strap) // 2)
