import numbers

from ...kit import SizeError, check_whole
from ...placement import Cell, Ring, Transform
from ...primitives import GuardRing
from ...primitives.cmos import Column, CmosRow, Gate, Stage, aoi21, aoi22, check_sizes, inverter, oai21, oai22
from .core import SWITCHES

PARTS = ("latch", "driver", "select", "hold_p", "hold_n", "buffer")
SLACK = 1.0  # um the strip may reach past the core's content on each side
MET3_PAD = 0.5  # um, square under a via3, wide enough for m3.6
MET4_LINE = 0.4  # um


def latch(name, data, q, qb, sizes):
    """C2MOS latch, transparent while clk is low: clock inverter, clocked input and feedback, output inverter.

    The columns from the left: clock inverter, data, the clocked pair of the input, the clocked pair of the
    feedback, Q and the output inverter. Both inner pairs take clk on one half and its inverse on the other.
    """
    ck = f"{name}_ck"
    wn, wp, ln, lp = sizes["wn"], sizes["wp"], sizes["ln"], sizes["lp"]

    def column(n_net, p_net, n_name, p_name):
        return Column(Gate(n_net, wn, ln, f"{name}_{n_name}"), Gate(p_net, wp, lp, f"{name}_{p_name}"))

    columns = [column("clk", "clk", "ck_n", "ck_p"), column(data, data, "in_d_n", "in_d_p"),
               column(ck, "clk", "in_ck_n", "in_clk_p"), column("clk", ck, "fb_clk_n", "fb_ck_p"),
               column(q, q, "fb_q_n", "fb_q_p"), column(qb, qb, "q_n", "q_p")]
    n_nodes = [ck, "dvss", f"{name}_b", qb, f"{name}_e", "dvss", q]
    p_nodes = [ck, "dvdd", f"{name}_a", qb, f"{name}_c", "dvdd", q]
    return Stage(name, columns, n_nodes, p_nodes, outputs=[ck, q, qb])


def selects(k, sizes):
    """xK = p XNOR n and xbK = p XOR n, from the latches' outputs."""
    rp, rpb, rn, rnb = f"rp{k}", f"rpb{k}", f"rn{k}", f"rnb{k}"
    return [aoi22(f"x{k}", f"x{k}", rp, rnb, rpb, rn, **sizes["select"]),
            aoi22(f"xb{k}", f"xb{k}", rp, rn, rpb, rnb, **sizes["select"])]


def holds(k, sizes):
    """The hold gate of each switch gate of element k. A pMOS switch is held on while both others of its side are
    off (high), an nMOS switch while both others are off (low), and either is released once its own select drops
    and another switch of its side is on."""
    rp, rpb, rn, rnb = f"rp{k}", f"rpb{k}", f"rn{k}", f"rnb{k}"
    pp, pn, pc, nn, np_, nc = (f"{name}{k}" for name in ("swpp", "swpn", "swpc", "swnn", "swnp", "swnc"))
    hold_p, hold_n = sizes["hold_p"], sizes["hold_n"]
    return {
        pp: aoi22(f"hpp{k}", f"hpp{k}", rp, rnb, pn, pc, **hold_p),
        pn: aoi22(f"hpn{k}", f"hpn{k}", rpb, rn, pp, pc, **hold_p),
        pc: aoi21(f"hpc{k}", f"hpc{k}", pp, pn, f"x{k}", **hold_p),
        nn: oai22(f"hnn{k}", f"hnn{k}", rn, rpb, nc, np_, **hold_n),
        np_: oai22(f"hnp{k}", f"hnp{k}", rnb, rp, nc, nn, **hold_n),
        nc: oai21(f"hnc{k}", f"hnc{k}", np_, nn, f"xb{k}", **hold_n),
    }


def driver_input(gate):
    """Buffer output that drives a switch gate: swppK is driven from dppK."""
    return "d" + gate[2:]


def hold_output(gate):
    """Hold gate output that feeds a switch gate's buffer: swppK is held by hppK."""
    return "h" + gate[2:]


def legalize(widths, ideals, low, high):
    """Left edges of cells in a fixed order, each as near its ideal as the others allow (one-row Abacus).

    None when the cells don't fit between low and high.
    """
    if len(widths) != len(ideals):
        raise ValueError(f"{len(widths)} widths and {len(ideals)} ideal places do not pair up")
    if sum(widths) > high - low:
        return None
    clusters = []  # [first, count, width, sum of (ideal - offset in the cluster), x]
    for index, (width, ideal) in enumerate(zip(widths, ideals)):
        clusters.append([index, 1, width, ideal, None])
        while True:
            cluster = clusters[-1]
            cluster[4] = min(max(cluster[3] / cluster[1], low), high - cluster[2])
            if len(clusters) < 2 or clusters[-2][4] + clusters[-2][2] <= cluster[4]:
                break
            previous = clusters[-2]
            previous[3] += cluster[3] - cluster[1] * previous[2]
            previous[1] += cluster[1]
            previous[2] += cluster[2]
            clusters.pop()
    lefts = []
    for first, count, _, _, x in clusters:
        for member in range(first, first + count):
            lefts.append(int(x))
            x += widths[member]
    return lefts


def row_need(kit, probe, stages):
    """Width (nm) of stages side by side in the logic row, with the row's margins."""
    space, margin = probe.rules.diff_space, probe.rules.implant + kit.up(0.2)
    return sum(probe.stage_width(stage) + space for stage in stages) - space + 2 * margin


def latch_stages(k, sizes):
    return [latch(f"lp{k}", f"p{k}", f"rp{k}", f"rpb{k}", sizes["latch"]),
            latch(f"ln{k}", f"n{k}", f"rn{k}", f"rnb{k}", sizes["latch"]), *selects(k, sizes)]


def least_width(kit, elements):
    """Least content width (nm) whose logic rows hold every element's latches, select gates and hold gates."""
    if "dac3" not in kit.blocks or "logic" not in kit.blocks["dac3"]:
        raise ValueError(f"kit {kit.name} gives no [dac3.logic] sizes")
    table = kit.blocks["dac3"]["logic"]
    sizes = {part: check_sizes(kit, table, part) for part in PARTS}
    probe = CmosRow(kit, "probe", [], (0, 1000))
    latches = [stage for k in range(elements) for stage in latch_stages(k, sizes)]
    hold = [stage for k in range(elements) for stage in holds(k, sizes).values()]
    need = max(row_need(kit, probe, latches), row_need(kit, probe, hold))
    return -(-need // kit.step) * kit.step


class Dac3Latches:
    """Retiming latches, decoder and switch-gate drivers of every element, in a digital ring at dvdd and dvss.

    Three rows: the latches and select gates at the bottom, the hold gates above them, and the buffers and
    drivers at the top, flipped onto the hold row's n-well, with every driver's output at exactly the x of its
    switch gate. gates holds (net, x in nm) of the core's switch gates in
    the frame of its content, which is width nm wide; the strip's content uses the same x.
    """

    def __init__(self, kit, elements, gates, width):
        check_whole("elements", elements)
        if elements < 1:
            raise SizeError("elements", f"{elements} is under 1")
        if "dac3" not in kit.blocks or "logic" not in kit.blocks["dac3"]:
            raise ValueError(f"kit {kit.name} gives no [dac3.logic] sizes")
        table = kit.blocks["dac3"]["logic"]
        self.sizes = {part: check_sizes(kit, table, part) for part in PARTS}
        if isinstance(width, bool) or not isinstance(width, numbers.Integral) or width <= 0:
            raise SizeError("width", f"{width!r} is not a positive whole number of nm")
        self.kit, self.elements, self.width = kit, elements, width
        self.link_width = kit.up(0.33)
        expected = {f"{name}{k}" for name, _, _ in SWITCHES for k in range(elements)}
        named = [net for net, _ in gates]
        if sorted(named) != sorted(expected):
            missing, extra = expected - set(named), set(named) - expected
            doubled = {net for net in named if named.count(net) > 1}
            problems = [f"missing {', '.join(sorted(missing))}"] * bool(missing)
            problems += [f"unknown {', '.join(sorted(extra))}"] * bool(extra)
            problems += [f"doubled {', '.join(sorted(doubled))}"] * bool(doubled)
            raise ValueError(f"gates must name each of the {len(expected)} switch gates once: {'; '.join(problems)}")
        self.gates = {}
        for net, x in gates:
            if isinstance(x, bool) or not isinstance(x, numbers.Integral):
                raise SizeError("gates", f"{net} at {x!r} is not a whole number of nm")
            if x % kit.step:
                raise SizeError("gates", f"{net} at {x} nm is off the kit's {kit.step} nm grid")
            if not 0 <= x <= width:
                raise SizeError("gates", f"{net} at {x} nm lies outside the content, 0 to {width} nm")
            self.gates[net] = x

        # One driver inverter for each gate, with its output contact at the gate's x and its buffer just left of it
        driver, buffer = self.sizes["driver"], self.sizes["buffer"]
        self.driver_stages = {net: inverter(f"drv_{net}", net, driver_input(net), **driver) for net in self.gates}
        self.buffer_stages = {net: inverter(f"buf_{net}", driver_input(net), hold_output(net), **buffer)
                              for net in self.gates}
        probe = CmosRow(kit, "probe", [], (0, 1000))
        layout = probe.stage_layout(self.driver_stages[next(iter(self.gates))])
        self.driver_output = layout["nodes"][1] - layout["left"]  # from the stage's left edge
        self.driver_width = layout["right"] - layout["left"]
        layout = probe.stage_layout(self.buffer_stages[next(iter(self.gates))])
        self.buffer_gate = layout["columns"][0] - layout["left"]
        self.buffer_width = layout["right"] - layout["left"]
        space = probe.rules.diff_space
        self.least_pitch = max(self.buffer_width + self.driver_width + 2 * space,
                               kit.up(MET4_LINE) + kit.rule("met4_space"), kit.up(MET3_PAD) + kit.rule("met3_space"))
        ordered = sorted(self.gates.items(), key=lambda item: item[1])
        for (first, x1), (second, x2) in zip(ordered, ordered[1:]):
            if x2 - x1 < self.least_pitch:
                raise SizeError("gates", f"{first} and {second} are {(x2 - x1) / 1000:g} um apart, closer than the "
                                         f"{self.least_pitch / 1000:g} um that a driver and its buffer take")

    @property
    def ports(self):
        gates = [f"{name}{k}" for name, _, _ in SWITCHES for k in range(self.elements)]
        inputs = [f"p{k}" for k in range(self.elements)] + [f"n{k}" for k in range(self.elements)]
        return ["dvdd", "dvss", "clk", *inputs, *gates]

    # PLACEMENT
    def by_element(self):
        return sorted(range(self.elements), key=lambda k: min(self.gates[f"{name}{k}"] for name, _, _ in SWITCHES))

    def hold_stages(self, probe):
        """Hold gates in their order along the row, each with its ideal left edge: centred under its driver."""
        stages, ideals = [], []
        for k in self.by_element():
            gates = holds(k, self.sizes)
            for net in sorted(gates, key=lambda net: self.gates[net]):
                stages.append(gates[net])
                ideals.append(self.gates[net] - probe.stage_width(gates[net]) // 2)
        return stages, ideals

    def latch_stages(self, probe):
        """Latches and select gates of each element side by side, centred under the element's switch gates."""
        stages, ideals = [], []
        space = probe.rules.diff_space
        for k in self.by_element():
            group = latch_stages(k, self.sizes)
            widths = [probe.stage_width(stage) for stage in group]
            xs = [self.gates[f"{name}{k}"] for name, _, _ in SWITCHES]
            left = (min(xs) + max(xs)) // 2 - (sum(widths) + space * (len(group) - 1)) // 2
            for stage, width in zip(group, widths):
                stages.append(stage)
                ideals.append(left)
                left += width + space
        return stages, ideals

    def place(self, probe, what, stages, ideals):
        space, margin = probe.rules.diff_space, probe.rules.implant + self.kit.up(0.2)
        widths = [probe.stage_width(stage) + space for stage in stages]
        slack = self.kit.up(SLACK)
        for low, high in ((margin, self.width - margin + space), (margin - slack, self.width + slack - margin + space)):
            lefts = legalize(widths, ideals, low, high)
            if lefts is not None:
                return [(stage, self.kit.snap(left)) for stage, left in zip(stages, lefts)]
        need = row_need(self.kit, probe, stages)
        raise SizeError("width", f"{self.width / 1000:g} um holds no row of {self.elements} elements' "
                                 f"{what}, which needs "
                                 f"{need / 1000:g} um with at most {SLACK:g} um past each side")

    # RISERS
    def clear_x(self, start, low, high, links=(), pads=(), pad=None):
        """The x nearest start whose met3 (a link, or a pad of width pad) keeps met3 spacing from the links and
        pads already placed at the given centres."""
        kit = self.kit
        half = (pad or self.link_width) // 2
        space = kit.rule("met3_space")
        for offset in range(0, max(start - low, high - start) + kit.step, kit.step):
            for x in (start - offset, start + offset):
                if low <= x <= high and all(abs(x - other) >= half + space + self.link_width // 2 for other in links) \
                        and all(abs(x - other) >= half + space + kit.up(MET3_PAD) // 2 for other in pads):
                    return x
        raise ValueError(f"no room for a met3 riser near x = {start} nm")

    def cell(self):
        kit, up = self.kit, self.kit.up
        probe = CmosRow(kit, "probe", [], (0, 1000))
        space = probe.rules.diff_space

        # ROWS AND THEIR SPAN
        latches = self.place(probe, "latches and select gates", *self.latch_stages(probe))
        hold = self.place(probe, "hold gates", *self.hold_stages(probe))
        drivers = []
        for net, x in sorted(self.gates.items(), key=lambda item: item[1]):
            left = x - self.driver_output
            drivers += [(self.buffer_stages[net], left - space - self.buffer_width), (self.driver_stages[net], left)]
        placed = latches + hold + drivers
        margin = probe.rules.implant + up(0.2)
        x0 = kit.snap(min(0, min(x for _, x in placed) - margin))
        x1 = kit.snap(max(self.width, max(x + probe.stage_width(stage) for stage, x in placed) + margin))
        if x0 < -up(SLACK) or x1 > self.width + up(SLACK):
            raise SizeError("gates", f"the drivers reach from {x0 / 1000:g} to {x1 / 1000:g} um, more than {SLACK:g} um "
                                     f"past the content, 0 to {self.width / 1000:g} um")
        span = (x0, x1)
        low, high = x0 + margin, x1 - margin

        def columns_of(row):
            found = {}
            for stage, x in row:
                layout = probe.stage_layout(stage)
                for at, column in zip(layout["columns"], stage.columns):
                    for gate in (column.n, column.p):
                        found.setdefault(gate.net, set()).add(x - layout["left"] + at)
            return {net: sorted(xs) for net, xs in found.items()}

        # Links from the hold row up to the drivers. Each hold output rises over its buffer's gate column, and each
        # switch gate comes down from its driver at the gate's x.
        upward = {hold_output(net): x - self.driver_output - space - self.buffer_width + self.buffer_gate
                  for net, x in self.gates.items()}
        upward.update(self.gates)

        # Links from the latch row up to the hold row carry the latch outputs and selects, each near its gates. A hold
        # gate's output can take a lower track, so these keep clear of the upward links too.
        below, above = columns_of(latches), columns_of(hold)
        lower_links = {}
        for k in self.by_element():
            for net in (f"rp{k}", f"rpb{k}", f"rn{k}", f"rnb{k}", f"x{k}", f"xb{k}"):
                xs = below.get(net, []) + above.get(net, [])
                start = kit.snap(sum(xs) // len(xs))
                lower_links[net] = self.clear_x(start, low, high, links=list(lower_links.values()) + list(upward.values()))

        # Inputs down from the latch row on met4, their met3 pads clear of every link
        pad = up(MET3_PAD)
        risers = {net: [x] for net, x in lower_links.items()}
        taken = []
        for k in range(self.elements):
            for name, net in ((f"lp{k}", f"p{k}"), (f"ln{k}", f"n{k}")):
                x = self.clear_x(below[net][0], low, high, list(lower_links.values()), taken, pad)
                risers[net] = [x]
                taken.append(x)
        first = min(below["clk"])
        risers["clk"] = [self.clear_x(first, low, high, list(lower_links.values()), taken, pad)]
        prefer = {net: "upper" for net in lower_links}
        prefer.update({net: "lower" for net in risers if net not in lower_links})
        latch_row = CmosRow(kit, "latches", latches, span, risers=risers, prefer=prefer, ground_tap=False)
        latch_cell = latch_row.cell()

        hold_risers = {net: [x] for net, x in lower_links.items()}
        hold_risers.update({net: [x] for net, x in upward.items()})
        hold_prefer = {net: "lower" for net in lower_links}
        hold_prefer.update({net: "upper" for net in upward})
        hold_row = CmosRow(kit, "hold", hold, span, risers=hold_risers, prefer=hold_prefer)
        hold_cell = hold_row.cell()

        driver_risers = {net: [x] for net, x in upward.items()}
        driver_prefer = {net: "upper" for net in upward if net not in self.gates}
        driver_prefer.update({net: "lower" for net in self.gates})
        driver_row = CmosRow(kit, "drive", drivers, span, risers=driver_risers, prefer=driver_prefer, split_levels=2,
                             ground_tap=False)
        driver_cell = driver_row.cell()

        # The hold row stands on the latch row's n-tap strip, clear of its n-well, and the driver row is flipped onto
        # the hold row's n-tap strip.
        hold_y = kit.snap(latch_row.y["height"] + kit.rule("nwell_enclose_ntap") + kit.rule("ptap_to_nwell") + up(0.12))
        shift = hold_y + hold_row.y["ntap"] + driver_row.y["ntap"] + driver_row.tap_thick
        flip = Transform(0, shift, "MX")
        content = Cell("dac3_latches_content", kit)
        content.rings.append(Ring("latches", "digital", ("dvdd", "dvss"), r".*"))
        content.place("", latch_cell)
        content.place("", hold_cell, Transform(0, hold_y))
        content.place("", driver_cell, flip)

        # LINKS ON MET3
        points = {net: (x, y) for net, x, y in latch_row.riser_points}
        middle = {net: (x, y + hold_y) for net, x, y in hold_row.riser_points}
        upper = {net: flip.point(x, y) for net, x, y in driver_row.riser_points}
        half = self.link_width // 2
        for ends, nets in (((points, middle), lower_links), ((middle, upper), upward)):
            for net, x in nets.items():
                bottom, top = ends[0][net][1], ends[1][net][1]
                content.draw("met3", (x - half, bottom - half, x + half, top + half), net)

        # RING
        # The p-tap ring's bottom and top sides are the latch and driver rows' dvss rails, so those rows draw none
        # of their own. Sideways the content keeps the n-well spacing from the ring, because its n-well runs to its
        # ends.
        inner = content.bbox()
        gap = kit.rule("ptap_to_nwell") + up(0.12)
        bottom_rail, top_rail = 0, shift
        sides = (kit.rule("nwell_space"), inner[1] - bottom_rail + gap, kit.rule("nwell_space"), top_rail + gap - inner[3])
        ring = GuardRing(content, "dvdd", "dvss", kind="plain", clearance=tuple(side / 1000 for side in sides),
                         name="dac3_latches")
        cell = ring.cell()
        if ring.hole[1] + gap != bottom_rail or ring.hole[3] - gap != top_rail:
            raise AssertionError("the p-tap ring missed the rows' rails")
        rails = [(net, box) for net, box in latch_row.rails() if net == "dvdd"]
        rails += [(net, (box[0], box[1] + hold_y, box[2], box[3] + hold_y)) for net, box in hold_row.rails()]
        ring.link(cell, rails)
        bottom, top = ring.box[1], ring.box[3]

        # OUTPUTS UP AND INPUTS DOWN ON MET4
        pad, line, via = up(MET3_PAD) // 2, up(MET4_LINE) // 2, kit.rule("via3_size")
        self.outputs, self.inputs = {}, {}

        def stack(net, x, y):
            cell.draw("met3", (x - pad, y - pad, x + pad, y + pad), net)
            cell.draw("via3", (x - via // 2, y - via // 2, x + via // 2, y + via // 2), net)

        for net in self.gates:
            x, y = upper[net]
            stack(net, x, y)
            cell.draw("met4", (x - line, y - line, x + line, top), net)
            cell.label(net, "met4_label", x, top - line)
            self.outputs[net] = (x, top)
        for net in ["clk"] + [f"{side}{k}" for side in "pn" for k in range(self.elements)]:
            x, y = points[net]
            stack(net, x, y)
            cell.draw("met4", (x - line, bottom, x + line, y + line), net)
            cell.label(net, "met4_label", x, bottom + line)
            self.inputs[net] = (x, bottom)

        # SUPPLY LABELS
        middle_x = (ring.box[0] + ring.box[2]) // 2
        middle_x -= middle_x % kit.step
        cell.label("dvdd", "met1_label", middle_x, top - ring.tap_at - ring.tap_thick // 2)
        inner = ring.hole[3] - kit.rule("ptap_to_nwell") - up(0.12) - ring.tap_thick // 2
        cell.label("dvss", "met1_label", middle_x, inner)
        cell.port(*self.ports)
        self.ring, self.rows = ring, (latch_row, hold_row, driver_row)
        self.box = ring.box
        self.size = (ring.box[2] - ring.box[0], ring.box[3] - ring.box[1])
        return cell
