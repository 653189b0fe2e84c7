import functools

from ...devices import TapStrip, UprightMos
from ...devices.mos import check_width
from ...kit import SizeError, check_whole
from ...placement import Cell, Device, Ring
from ...primitives import CommonCentroid, GuardRing, Mirror
from ...tiler import Tiler

# Switch gates of one element: (gate name, polarity, output it steers to)
SWITCHES = (("swpp", "p", "outp"), ("swpn", "p", "outn"), ("swpc", "p", "vcm"),
            ("swnp", "n", "outp"), ("swnn", "n", "outn"), ("swnc", "n", "vcm"))
OUTPUTS = ("outp", "outn", "vcm")
BUS_WIDTH = 0.4  # um, met3 buses of the outputs and channels
BIASES = ("vcn", "vcp", "vbn", "vbp")  # left to right in the margin
BIAS_PITCH = 0.8  # um, of the 0.3 um met4 lines that a top cell runs up from the bias pads
STUB_CLEAR = 0.6  # um, from a channel drop to an array's stub, centre to centre

# A tenth of the 200 mV that the swing row moves the outputs by, so that the far elements see nearly the same swing
OUTPUT_DROP = 0.02


def centre(box):
    x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
    return x - x % 5, y - y % 5


class Dac3Core:
    """The three-level elements: matched source and sink arrays, cascodes and steering switches, in one ring.

    From the bottom: the nMOS sink array, the channel of sink buses, the nMOS cascode and switch row, the output
    buses, the pMOS switch and cascode row, the channel of source buses, and the pMOS source array. Switch gates
    leave on met4 to the bottom edge, unless a block draws them itself (controls=False).

    After cell(), controls holds (net, x, y) of every switch gate's met4 pad and bias_pads the met4 pad of each
    bias net, in the left margin, where a line from the pad straight up to the ring's top meets no other met4.
    least_width, a function of the element count that gives a width in nm, widens the content for a strip below
    that needs more, as the latch strip does.
    """

    def __init__(self, kit, elements=7, unit_w=4.0, unit_l=2.0, dummies=1, ring="deep", least_width=None):
        check_whole("elements", elements)
        if least_width is not None and not callable(least_width):
            raise ValueError(f"least_width {least_width!r} is not a function of the element count")
        check_whole("dummies", dummies)
        if elements < 1:
            raise SizeError("elements", f"{elements} is under 1")
        check_width(kit, "unit_w", unit_w)
        kit.check_size("unit_l", unit_l, "poly_width", "gate length")
        if dummies < 1:
            raise SizeError("dummies", f"{dummies} is under 1: the dummy rows carry the arrays' gate buses and tap ties")
        if ring not in kit.ring_kinds:
            raise ValueError(f"kit {kit.name} has no ring kind {ring!r} (it has {', '.join(kit.ring_kinds) or 'none'})")
        if "dac3" not in kit.blocks:
            raise ValueError(f"kit {kit.name} gives no [dac3] sizes")
        sizes = kit.blocks["dac3"]
        self.kit, self.elements, self.dummies, self.ring_kind = kit, elements, dummies, ring
        self.unit_w, self.unit_l = unit_w, unit_l
        self.least_width = functools.lru_cache(least_width) if least_width else lambda elements: 0
        self.series, self.parallel = dict(sizes["source_series"]), dict(sizes["source_parallel"])
        self.cascode, self.switch = dict(sizes["cascode"]), dict(sizes["switch"])
        self.cascode.setdefault("fingers", 1)
        self.tiler = Tiler(kit)
        self.controls = []

        # Every size is checked here, before anything is drawn. The arrays leave each column's drain open,
        # because the channels below and above them join every element's stubs.
        n = elements
        sinks = Mirror(kit, unit_w, unit_l, (self.parallel["n"],) * n, "n", gate="vbn", source="avss",
                       drains=[f"nsrc{k}" for k in range(n)], name="msink")
        sources = Mirror(kit, unit_w, unit_l, (self.parallel["p"],) * n, "p", gate="vbp", source="avdd",
                         drains=[f"psrc{k}" for k in range(n)], name="msource")
        self.sinks = CommonCentroid(sinks, rows=self.series["n"], dummies=dummies, joined=False)
        self.sources = CommonCentroid(sources, rows=self.series["p"], dummies=dummies, joined=False)
        fingers = self.cascode["fingers"]
        self.templates = {
            "cn": UprightMos(kit, "n", self.cascode["w"] / fingers, self.cascode["l"], gate_line=False, fingers=fingers).template(),
            "cp": UprightMos(kit, "p", self.cascode["w"] / fingers, self.cascode["l"], gate_line=False, fingers=fingers).template(),
            "sn": UprightMos(kit, "n", self.switch["w"], self.switch["l"], gate_line=False).template(),
            "sp": UprightMos(kit, "p", self.switch["w"], self.switch["l"], gate_line=False).template(),
        }
        self.switch_pitch = self.templates["sn"].width + kit.up(1.0)
        self.group = kit.up(1.0) + 3 * self.switch_pitch
        self.bias_x = {net: kit.up(0.5) + index * kit.up(BIAS_PITCH) for index, net in enumerate(BIASES)}
        self.check_output_drop()

    # WIDTH AND OUTPUT BUS DROP
    def first_slot(self):
        """Left end of the first element's slot, clear of the bias lines in the margin by the met4 spacing.

        A slot is 2 x group wide and holds the nMOS group with the pMOS group beside it, each moved by up to
        STUB_CLEAR to clear the arrays' stubs, which keeps every switch's met4 apart from its neighbours'.
        """
        kit = self.kit
        pad = centre(self.templates["sn"].pins["gate"][0])[0]
        # met4 pads are 0.5 um on both sides, wider than any line
        return kit.snap(max(self.bias_x.values()) + kit.up(0.25) + kit.rule("met4_space") + kit.up(0.25) - pad)

    def content_width(self, elements):
        """Width inside the ring: the wider source array, the margin and the element slots, or least_width."""
        spans = []
        for side, array in (("n", self.sinks), ("p", self.sources)):
            columns = elements * self.parallel[side] * (2 if array.fold else 1) + 2 * self.dummies
            spans.append(columns * array.unit.width)
        return max(*spans, self.first_slot() + elements * 2 * self.group, self.least_width(elements))

    def output_drop(self, elements):
        """Drop (V) at full scale from the far end of an output bus to its port in the middle.

        Every element feeds the bus at its own slot, so the current falls linearly towards each end and the far
        element sees r I W / 8 for a bus of resistance r per um, total current I and length W.
        """
        sheet = self.kit.sheets["met3"].value
        current = self.kit.blocks["dac3"]["unit_current_max"] * 1e-6 * elements
        length = self.content_width(elements) / 1000
        return sheet / BUS_WIDTH * current * length / 8

    def check_output_drop(self):
        if "met3" not in self.kit.sheets or "unit_current_max" not in self.kit.blocks["dac3"]:
            raise ValueError(f"kit {self.kit.name} gives no met3 sheet resistance or dac3 unit_current_max")
        drop = self.output_drop(self.elements)
        if drop <= OUTPUT_DROP:
            return
        most = 0
        while self.output_drop(most + 1) <= OUTPUT_DROP:
            most += 1
        fits = f"at these unit sizes the core holds at most {most}" if most else "at these unit sizes not even one element fits"
        raise SizeError("elements", f"{self.elements} would drop {drop * 1000:.2f} mV along the output buses at full scale, "
                                    f"over the core's {OUTPUT_DROP * 1000:.0f} mV; {fits}")

    def cascode_params(self):
        params = {"w": self.cascode["w"], "l": self.cascode["l"]}
        if self.cascode["fingers"] > 1:
            params["nf"] = self.cascode["fingers"]
        return params

    @property
    def ports(self):
        controls = [f"{name}{element}" for name, _, _ in SWITCHES for element in range(self.elements)]
        return ["avdd", "avss", "vbp", "vcp", "vbn", "vcn", "vcm", *controls, "outp", "outn"]

    # WIRING HELPERS
    def via(self, cell, layer, x, y, net):
        size = self.kit.rule({"via1": "via1_size", "via2": "via2_size", "via3": "via3_size"}[layer])
        cell.draw(layer, (x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size), net)

    def drop(self, cell, net, x, bus, strap, via1=True):
        """met2 from a met3 bus at height bus down or up to a via1 on a met1 strap at height strap."""
        up = self.kit.up
        self.via(cell, "via2", x, bus, net)
        if via1:
            self.via(cell, "via1", x, strap, net)
        low, high = min(bus, strap), max(bus, strap)
        cell.draw("met2", (x - up(0.15), low - up(0.2), x + up(0.15), high + up(0.2)), net)

    def stack(self, cell, net, x, y, bottom="met1"):
        """Via stack from a pad on bottom (met1, met2 or met3) up to a met4 pad at (x, y)."""
        up = self.kit.up
        pads = (("met1", up(0.16), "via1"), ("met2", up(0.2), "via2"), ("met3", up(0.25), "via3"))
        for layer, half, via in pads[("met1", "met2", "met3").index(bottom):]:
            cell.draw(layer, (x - half, y - half, x + half, y + half), net)
            self.via(cell, via, x, y, net)
        cell.draw("met4", (x - up(0.25), y - up(0.25), x + up(0.25), y + up(0.25)), net)

    # ONE ELEMENT
    def element(self, cell, k, plan, x_n, x_p):
        up = self.kit.up
        t = plan["templates"]
        pitch = plan["switch_pitch"]

        # nMOS cascode and switches
        cascode = cell.add(Device(f"e{k}_mcn", "nfet", {"d": f"ncas{k}", "g": "vcn", "s": f"nsrc{k}", "b": "avss"},
                                  params=self.cascode_params(), template=t["cn"], at=self.tiler.at(x_n, plan["sink_row"])))
        plan["bias"]["vcn"] = centre(cascode.at.box(t["cn"].pins["gates"][0]))[1]
        nmos = [(name, out) for name, polarity, out in SWITCHES if polarity == "n"]
        for j, (name, out) in enumerate(nmos):
            switch = cell.add(Device(f"e{k}_m{name}", "nfet", {"d": out, "g": f"{name}{k}", "s": f"ncas{k}", "b": "avss"},
                                     params=dict(self.switch), template=t["sn"], at=self.tiler.at(x_n + j * pitch, plan["sink_switches"])))
            strap = centre(switch.pin_box("top"))
            self.drop(cell, out, strap[0], plan["outputs"][out], strap[1])
            self.stack(cell, f"{name}{k}", *centre(switch.pin_box("gate")))
            self.controls.append((f"{name}{k}", *centre(switch.pin_box("gate"))))
        low = cascode.pin_box("top")
        last = x_n + (len(nmos) - 1) * pitch + t["sn"].width
        cell.draw("met1", (low[0], plan["sink_row"] + t["cn"].height, last - up(0.15), plan["sink_switches"]), f"ncas{k}")

        # pMOS switches and cascode
        cascode = cell.add(Device(f"e{k}_mcp", "pfet", {"d": f"pcas{k}", "g": "vcp", "s": f"psrc{k}", "b": "avdd"},
                                  params=self.cascode_params(), template=t["cp"], at=self.tiler.at(x_p, plan["source_cascodes"])))
        plan["bias"]["vcp"] = centre(cascode.at.box(t["cp"].pins["gates"][-1]))[1]
        pmos = [(name, out) for name, polarity, out in SWITCHES if polarity == "p"]
        for j, (name, out) in enumerate(pmos):
            switch = cell.add(Device(f"e{k}_m{name}", "pfet", {"d": out, "g": f"{name}{k}", "s": f"pcas{k}", "b": "avdd"},
                                     params=dict(self.switch), template=t["sp"], at=self.tiler.at(x_p + j * pitch, plan["source_switches"])))
            strap = centre(switch.pin_box("bottom"))
            self.drop(cell, out, strap[0], plan["outputs"][out], strap[1])
            self.stack(cell, f"{name}{k}", *centre(switch.pin_box("gate")))
            self.controls.append((f"{name}{k}", *centre(switch.pin_box("gate"))))
        high = cascode.pin_box("bottom")
        last = x_p + (len(pmos) - 1) * pitch + t["sp"].width
        cell.draw("met1", (high[0], plan["source_switches"] + t["sp"].height, last - up(0.15), plan["source_cascodes"]), f"pcas{k}")

    def cell(self, controls=True):
        kit, up = self.kit, self.kit.up
        n = self.elements
        self.controls, self.bias_pads = [], {}

        # SOURCE ARRAYS
        sink_cell, source_cell = self.sinks.cell(), self.sources.cell()
        sink_array, source_array = self.sinks, self.sources
        templates = self.templates
        switch_pitch, group = self.switch_pitch, self.group
        width = self.content_width(n)
        if max(sink_array.span, source_array.span) > width:
            raise AssertionError("an array is wider than the width planned for the core")
        sink_x = kit.snap((width - sink_array.span) // 2)
        source_x = kit.snap((width - source_array.span) // 2)

        # VERTICAL PLAN
        bus_width, bus_pitch, margin = up(BUS_WIDTH), up(0.8), up(0.6)
        channel = 2 * margin + (n - 1) * bus_pitch + bus_width
        link, room = up(0.4), up(1.2)
        plan = {"templates": templates, "width": width, "bias": {}}
        plan["sink_channel"] = sink_array.height
        plan["sink_row"] = plan["sink_channel"] + channel
        plan["sink_switches"] = plan["sink_row"] + templates["cn"].height + link
        # Tap strips along both switch rows, so every switch has a tap within the latch-up distance
        tap = TapStrip(kit, "p", width).template()
        beside = up(0.15)
        sink_tap = plan["sink_switches"] + templates["sn"].height + beside
        output_base = sink_tap + tap.height + room
        plan["outputs"] = {net: output_base + margin + index * bus_pitch + bus_width // 2 for index, net in enumerate(OUTPUTS)}
        source_tap = output_base + 2 * margin + (len(OUTPUTS) - 1) * bus_pitch + bus_width + room
        plan["source_switches"] = source_tap + tap.height + beside
        plan["source_cascodes"] = plan["source_switches"] + templates["sp"].height + link
        plan["source_channel"] = plan["source_cascodes"] + templates["cp"].height
        source_y = plan["source_channel"] + channel
        top = source_y + source_array.height

        content = Cell("dac3_core_content", kit)
        for array, members in (("msink", None), ("msource", None), ("elements", r"e\d+_m\w+")):
            content.rings.append(Ring(array, "analogue", ("avdd", "avss"), members))
        content.place("msink", sink_cell, self.tiler.at(sink_x, 0))
        content.place("msource", source_cell, self.tiler.at(source_x, source_y))
        content.add(Device("row_ptap", "ptap", {"t": "avss"}, "tap", template=tap, at=self.tiler.at(0, sink_tap)))
        ntap = TapStrip(kit, "n", width).template()
        content.add(Device("row_ntap", "ntap", {"t": "avdd"}, "tap", template=ntap, at=self.tiler.at(0, source_tap)))
        strap = tap.pins["t"][0]


        def bus_y(base, k):
            return base + margin + k * bus_pitch + bus_width // 2

        # ELEMENTS ACROSS THE WIDTH
        # Slots are spread over what the margin leaves, and each group moves to the nearest place where its
        # channel drop clears every stub of its array.
        sink_stubs = [(owner, sink_x + x) for owner, x in sink_array.ends]
        source_stubs = [(owner, source_x + x) for owner, x in source_array.ends]
        plan["switch_pitch"] = switch_pitch
        first = self.first_slot()
        slot = (width - first) // n
        clear, step = up(STUB_CLEAR), kit.step

        def clear_of(x, stubs):
            for shift in sorted(range(-clear, clear + step, step), key=lambda value: (abs(value), value)):
                if all(abs(x + shift - stub) >= clear for _, stub in stubs):
                    return x + shift
            raise AssertionError(f"no place within {STUB_CLEAR} um of x = {x / 1000:g} um clears the array's stubs")

        # The channel drops land on the cascodes' source rows, which are the odd rows of two or more fingers.
        landing = {key: centre(templates[key].pins["odd"][0] if "odd" in templates[key].pins else templates[key].pins[edge][0])
                   for key, edge in (("cn", "bottom"), ("cp", "top"))}
        own_via = {key: "odd" in templates[key].pins for key in ("cn", "cp")}
        half = {key: landing[key][0] for key in ("cn", "cp")}
        for k in range(n):
            start = kit.snap(first + k * slot + (slot - 2 * group) // 2 + clear)
            x_n = kit.snap(clear_of(start + half["cn"], sink_stubs) - half["cn"])
            x_p = kit.snap(clear_of(x_n + group + half["cp"], source_stubs) - half["cp"])
            self.element(content, k, plan, x_n, x_p)
            self.drop(content, f"nsrc{k}", x_n + half["cn"], bus_y(plan["sink_channel"], k),
                      plan["sink_row"] + landing["cn"][1], via1=not own_via["cn"])
            self.drop(content, f"psrc{k}", x_p + half["cp"], bus_y(plan["source_channel"], k),
                      plan["source_cascodes"] + landing["cp"][1], via1=not own_via["cp"])

        # CHANNEL BUSES AND STUBS
        for k in range(n):
            for stubs, base, edge, net in ((sink_stubs, plan["sink_channel"], plan["sink_channel"], f"nsrc{k}"),
                                           (source_stubs, plan["source_channel"], source_y, f"psrc{k}")):
                y = bus_y(base, k)
                xs = [x for owner, x in stubs if owner == k]
                drops = [centre(shape.box)[0] for shape in content.shapes if shape.net == net and shape.layer == "via2"]
                left, right = min(xs + drops) - up(0.3), max(xs + drops) + up(0.3)
                content.draw("met3", (left, y - bus_width // 2, right, y + bus_width // 2), net)
                for x in xs:
                    self.via(content, "via2", x, y, net)
                    low, high = min(y, edge), max(y, edge)
                    content.draw("met2", (x - up(0.15), low - up(0.2), x + up(0.15), high + up(0.2)), net)

        # OUTPUT BUSES AND BIAS LINES
        for net, y in plan["outputs"].items():
            content.draw("met3", (0, y - bus_width // 2, width, y + bus_width // 2), net)
        half_line = up(0.145)
        for net, y in plan["bias"].items():
            content.draw("met1", (0, y - half_line, width, y + half_line), net)

        # WELL OF THE PMOS HALF
        nwell_bottom = source_tap - up(0.3)
        well_margin = up(0.3)
        content.draw("nwell", (-well_margin, nwell_bottom, width + well_margin, top + well_margin), "avdd")

        # RING
        ring = GuardRing(content, "avdd", "avss", self.ring_kind, name="dac3_core")
        cell = ring.cell()

        # SUPPLY LINKS
        taps = [("avss", (sink_x, low, sink_x + sink_array.span, high)) for low, high in sink_array.tap_metal]
        taps.append(("avss", (0, sink_tap + strap[1], width, sink_tap + strap[3])))
        taps += [("avdd", (source_x, source_y + low, source_x + source_array.span, source_y + high))
                 for low, high in source_array.tap_metal]
        taps.append(("avdd", (0, source_tap + strap[1], width, source_tap + strap[3])))
        ring.link(cell, taps)

        # BIAS PADS IN THE LEFT MARGIN
        # The gate buses reach their pads on met3 over the arrays' rail-side dummy rows
        ends = {}
        for net in BIASES:
            x = self.bias_x[net]
            if net in plan["bias"]:
                y = plan["bias"][net]
                self.stack(cell, net, x, y)
            else:
                # The gate bus runs on in met2 past the array's side strap to a short met3 strap under the pad. Where
                # the array stands clear of the margin, met2 runs on to the pad and crosses the side strap on met1.
                array, at = (sink_array, (sink_x, 0)) if net == "vbn" else (source_array, (source_x, source_y))
                box = array.buses[net][1]
                y = at[1] + centre(box)[1]
                low, high = at[1] + box[1], at[1] + box[3]
                side = at[0] + array.side_straps[0]
                space = kit.rule("met2_space")
                start = side + up(0.15) + space + up(0.05)
                cell.draw("met2", (start, low, at[0] + box[0] + up(0.3), high), net)
                reach = kit.snap(start + up(0.2))
                bridge = kit.snap(side - up(0.15) - space - up(0.2))
                if bridge - up(0.6) >= x + up(0.6):
                    reach = x + up(0.6)
                    cell.draw("met2", (reach - up(0.2), low, bridge + up(0.2), high), net)
                    cell.draw("met1", (bridge - up(0.2), low, start + up(0.3), high), net)
                    for bridge_x in (bridge, kit.snap(start + up(0.16))):
                        self.via(cell, "via1", bridge_x, y, net)
                self.via(cell, "via2", reach, y, net)
                cell.draw("met3", (x - up(0.25), y - up(0.25), reach + up(0.25), y + up(0.25)), net)
                self.stack(cell, net, x, y, bottom="met3")
                ends[net] = reach + up(0.25)
            self.bias_pads[net] = (x, y)

        # SHIELD OVER THE SINK ARRAY
        # The switch gate lines cross the sink array on met4. An element's four changing gates couple onto vbn below
        # them by unequal amounts, and the step that vbn takes moves every sink for a few hundred ns (doc/dac3.rst,
        # Core, Layout). A met3 plane at avss between the lines and the array takes that coupling to ground.
        low, high = sink_array.tap_metal[0][0], sink_array.tap_metal[1][1]
        left = ends["vbn"] + kit.rule("met3_space") + up(0.1)
        if min(x for _, x, _ in self.controls) - up(0.2) < left:
            raise AssertionError("a switch gate line would cross the sink array left of its shield")
        cell.draw("met3", (left, low, sink_x + sink_array.span, high), "avss")
        strap_x = sink_x + sink_array.side_straps[-1]
        for index in range(1, 6):
            self.via(cell, "via2", strap_x, kit.snap(low + index * (high - low) // 6), "avss")

        # GUARD BESIDE THE VBN LINE
        # A top cell brings vbn down the margin on met4 beside the first switch lines. An avss line on the vbp track,
        # from the sink array up to the source channel, keeps their edges off vbn, and leaves the vbp track over the
        # source array to the top cell. It drops onto a met3 tab of the shield.
        guard_x, half_line = self.bias_x["vbp"], up(0.2)
        if max(y for _, _, y in self.controls) + up(3) > plan["source_channel"]:
            raise AssertionError("the switch gate pads reach past the guard beside the vbn line")
        cell.draw("met4", (guard_x - half_line, low, guard_x + half_line, plan["source_channel"]), "avss")
        tab_y = kit.snap((low + high) // 2)
        cell.draw("met3", (guard_x - up(0.2), tab_y - up(0.2), left + up(0.2), tab_y + up(0.2)), "avss")
        self.via(cell, "via3", guard_x, tab_y, "avss")

        # SWITCH GATES TO THE BOTTOM EDGE
        if controls:
            for net, x, y in self.controls:
                cell.draw("met4", (x - up(0.2), ring.box[1], x + up(0.2), y + up(0.2)), net)
                cell.label(net, "met4_label", x, ring.box[1] + up(0.2))

        # PORT LABELS
        low, high = sink_array.tap_metal[0]
        cell.label("avss", "met1_label", sink_x + sink_array.span // 2, (low + high) // 2)
        cell.label("avdd", "met1_label", (ring.box[0] + ring.box[2]) // 2, ring.box[3] - ring.tap_at - ring.tap_thick // 2)
        x, y = centre(sink_array.buses["vbn"][1])
        cell.label("vbn", "met2_label", sink_x + x, y)
        x, y = centre(source_array.buses["vbp"][1])
        cell.label("vbp", "met2_label", source_x + x, source_y + y)
        for net, y in plan["bias"].items():
            cell.label(net, "met1_label", up(0.5), y)
        for net, y in plan["outputs"].items():
            cell.label(net, "met3_label", width // 2, y)
        cell.port(*self.ports)
        self.ring, self.width, self.height = ring, ring.box[2] - ring.box[0], ring.box[3] - ring.box[1]
        return cell
