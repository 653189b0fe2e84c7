import numbers

from ...kit import SizeError, check_whole
from ...placement import Cell, Ring, Transform
from ...primitives import GuardRing
from ...primitives.cmos import Column, CmosRow, Gate, Stage, aoi22, check_sizes, inverter, nand2, nor2
from .core import SWITCHES

PARTS = ("latch", "driver", "nor", "nand", "aoi_p", "aoi_n")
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


def decoder(k, sizes):
    """The six decoder gates of element k, by the driver that each feeds."""
    rp, rpb, rn, rnb = f"rp{k}", f"rpb{k}", f"rn{k}", f"rnb{k}"
    nor, nand, aoi_p, aoi_n = (sizes[part] for part in ("nor", "nand", "aoi_p", "aoi_n"))
    return {
        f"swpp{k}": nor2(f"dpp{k}", f"dpp{k}", rpb, rn, **nor),
        f"swpn{k}": nor2(f"dpn{k}", f"dpn{k}", rp, rnb, **nor),
        f"swpc{k}": aoi22(f"dpc{k}", f"dpc{k}", rp, rnb, rpb, rn, **aoi_p),
        f"swnn{k}": nand2(f"dnn{k}", f"dnn{k}", rp, rnb, **nand),
        f"swnp{k}": nand2(f"dnp{k}", f"dnp{k}", rpb, rn, **nand),
        f"swnc{k}": aoi22(f"dnc{k}", f"dnc{k}", rp, rn, rpb, rnb, **aoi_n),
    }


def driver_input(gate):
    """Decoder net that drives a switch gate: swppK is driven from dppK."""
    return "d" + gate[2:]


def legalize(widths, ideals, low, high):
    """Left edges of cells in a fixed order, each as near its ideal as the others allow (one-row Abacus).

    None when the cells don't fit between low and high.
    """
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


def least_width(kit, elements):
    """Least content width (nm) whose logic row holds every element's latches and decoder gates."""
    if "dac3" not in kit.blocks or "logic" not in kit.blocks["dac3"]:
        raise ValueError(f"kit {kit.name} gives no [dac3.logic] sizes")
    table = kit.blocks["dac3"]["logic"]
    sizes = {part: check_sizes(kit, table, part) for part in PARTS}
    probe = CmosRow(kit, "probe", [], (0, 1000))
    stages = []
    for k in range(elements):
        stages += [latch(f"lp{k}", f"p{k}", f"rp{k}", f"rpb{k}", sizes["latch"]),
                   latch(f"ln{k}", f"n{k}", f"rn{k}", f"rnb{k}", sizes["latch"]), *decoder(k, sizes).values()]
    return -(-row_need(kit, probe, stages) // kit.step) * kit.step


class Dac3Latches:
    """Retiming latches, decoder and switch-gate drivers of every element, in a digital ring at dvdd and dvss.

    Two rows share one n-well: the latches and decoder gates below, the drivers above, flipped, with every
    driver's output at exactly the x of its switch gate. gates holds (net, x in nm) of the core's switch gates in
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

        # Drivers: one inverter each, its output contact at the gate's x
        driver = self.sizes["driver"]
        self.driver_stages = {net: inverter(f"drv_{net}", net, driver_input(net), **driver) for net in self.gates}
        probe = CmosRow(kit, "probe", [], (0, 1000))
        sample = next(iter(self.driver_stages.values()))
        layout = probe.stage_layout(sample)
        self.driver_output = layout["nodes"][1] - layout["left"]  # from the stage's left edge
        self.driver_gate = layout["columns"][0] - layout["left"]
        self.driver_width = layout["right"] - layout["left"]
        self.least_pitch = max(self.driver_width + probe.rules.diff_space,
                               kit.up(MET4_LINE) + kit.rule("met4_space"), kit.up(MET3_PAD) + kit.rule("met3_space"))
        ordered = sorted(self.gates.items(), key=lambda item: item[1])
        for (first, x1), (second, x2) in zip(ordered, ordered[1:]):
            if x2 - x1 < self.least_pitch:
                raise SizeError("gates", f"{first} and {second} are {(x2 - x1) / 1000:g} um apart, closer than the "
                                         f"{self.least_pitch / 1000:g} um that a driver takes")

    @property
    def ports(self):
        gates = [f"{name}{k}" for name, _, _ in SWITCHES for k in range(self.elements)]
        inputs = [f"p{k}" for k in range(self.elements)] + [f"n{k}" for k in range(self.elements)]
        return ["dvdd", "dvss", "clk", *inputs, *gates]

    # PLACEMENT OF THE LOGIC ROW
    def logic_stages(self, probe):
        """Latches and decoder gates in their order along the row, each with its ideal left edge."""
        logic = self.sizes["latch"]
        stages, ideals = [], []
        elements = sorted(range(self.elements), key=lambda k: min(self.gates[f"{name}{k}"] for name, _, _ in SWITCHES))
        for k in elements:
            gates = decoder(k, self.sizes)
            order = sorted(gates, key=lambda net: self.gates[net])
            widths = [probe.stage_width(gates[net]) for net in order]
            lefts = [self.gates[net] - self.driver_output + self.driver_gate - width // 2 for net, width in zip(order, widths)]
            latches = [latch(f"lp{k}", f"p{k}", f"rp{k}", f"rpb{k}", logic),
                       latch(f"ln{k}", f"n{k}", f"rn{k}", f"rnb{k}", logic)]
            space = probe.rules.diff_space
            right = lefts[0] - space
            latch_lefts = []
            for stage in reversed(latches):
                right -= probe.stage_width(stage)
                latch_lefts.insert(0, right)
                right -= space
            stages += latches + [gates[net] for net in order]
            ideals += latch_lefts + lefts
        return stages, ideals

    def place_logic(self, probe):
        stages, ideals = self.logic_stages(probe)
        space, margin = probe.rules.diff_space, probe.rules.implant + self.kit.up(0.2)
        widths = [probe.stage_width(stage) + space for stage in stages]
        slack = self.kit.up(SLACK)
        for low, high in ((margin, self.width - margin + space), (margin - slack, self.width + slack - margin + space)):
            lefts = legalize(widths, [ideal for ideal in ideals], low, high)
            if lefts is not None:
                return [(stage, self.kit.snap(left)) for stage, left in zip(stages, lefts)]
        need = row_need(self.kit, probe, stages)
        raise SizeError("width", f"{self.width / 1000:g} um holds no row of {self.elements} elements' latches and "
                                 f"decoders, which needs {need / 1000:g} um with at most {SLACK:g} um past each side")

    # RISERS
    def clear_x(self, start, links, taken, low, high):
        """The x nearest start whose met3 pad stays clear of every link and of the other inputs."""
        kit = self.kit
        from_link = kit.up(MET3_PAD) // 2 + kit.rule("met3_space") + self.link_width // 2
        from_other = kit.up(MET3_PAD) + kit.rule("met3_space")
        for offset in range(0, high - low, kit.step):
            for x in (start - offset, start + offset):
                if low <= x <= high and all(abs(x - link) >= from_link for link in links) and \
                        all(abs(x - other) >= from_other for other in taken):
                    return x
        raise ValueError(f"no room for an input riser near x = {start} nm")

    def cell(self):
        kit, up = self.kit, self.kit.up
        probe = CmosRow(kit, "probe", [], (0, 1000))
        self.link_width = up(0.33)

        # ROWS AND THEIR SPAN
        logic = self.place_logic(probe)
        drivers = [(self.driver_stages[net], x - self.driver_output) for net, x in sorted(self.gates.items(), key=lambda item: item[1])]
        lefts = [x for stage, x in logic + drivers]
        rights = [x + probe.stage_width(stage) for stage, x in logic + drivers]
        margin = probe.rules.implant + up(0.2)
        x0 = kit.snap(min(0, min(lefts) - margin))
        x1 = kit.snap(max(self.width, max(rights) + margin))
        if x0 < -up(SLACK) or x1 > self.width + up(SLACK):
            raise SizeError("gates", f"the drivers reach from {x0 / 1000:g} to {x1 / 1000:g} um, more than {SLACK:g} um "
                                     f"past the content, 0 to {self.width / 1000:g} um")
        span = (x0, x1)

        # Decoder outputs cross to the driver row on met3 over each driver's own gate column
        links = {driver_input(net): x - self.driver_output + self.driver_gate for net, x in self.gates.items()}
        risers = {net: [x] for net, x in links.items()}
        taken = []
        columns = {}
        for stage, x in logic:
            layout = probe.stage_layout(stage)
            columns[stage.name] = [x - layout["left"] + at for at in layout["columns"]]
        for k in range(self.elements):
            for name, net in ((f"lp{k}", f"p{k}"), (f"ln{k}", f"n{k}")):
                x = self.clear_x(columns[name][1], links.values(), taken, x0 + margin, x1 - margin)
                risers[net] = [x]
                taken.append(x)
        first = min(columns[f"lp{k}"][0] for k in range(self.elements))
        risers["clk"] = [self.clear_x(first, links.values(), taken, x0 + margin, x1 - margin)]
        prefer = {net: "upper" for net in links}
        prefer.update({net: "lower" for net in risers if net not in links})
        logic_row = CmosRow(kit, "logic", logic, span, risers=risers, prefer=prefer, ground_tap=False)
        logic_cell = logic_row.cell()

        driver_risers = {net: [x] for net, x in links.items()}
        driver_risers.update({net: [x] for net, x in self.gates.items()})
        driver_prefer = {net: "upper" for net in links}
        driver_prefer.update({net: "lower" for net in self.gates})
        driver_row = CmosRow(kit, "drive", drivers, span, risers=driver_risers, prefer=driver_prefer, split_levels=2,
                             ground_tap=False)
        driver_cell = driver_row.cell()

        # Driver row flipped onto the logic row's n-tap strip
        shift = logic_row.y["ntap"] + driver_row.y["ntap"] + driver_row.tap_thick
        flip = Transform(0, shift, "MX")
        content = Cell("dac3_latches_content", kit)
        content.rings.append(Ring("latches", "digital", ("dvdd", "dvss")))
        content.place("", logic_cell)
        content.place("", driver_cell, flip)

        # LINKS ON MET3
        points = {net: (x, y) for net, x, y in logic_row.riser_points}
        upper = {net: flip.point(x, y) for net, x, y in driver_row.riser_points}
        half = self.link_width // 2
        for net, x in links.items():
            low, high = points[net][1], upper[net][1]
            content.draw("met3", (x - half, low - half, x + half, high + half), net)

        # RING
        # The p-tap ring's bottom and top sides are the two rows' dvss rails, so the rows draw none of their own.
        # Sideways the content keeps the n-well spacing from the ring, because its n-well runs to its ends.
        inner = content.bbox()
        gap = kit.rule("ptap_to_nwell") + up(0.12)
        bottom_rail, top_rail = 0, shift
        sides = (kit.rule("nwell_space"), inner[1] - bottom_rail + gap, kit.rule("nwell_space"), top_rail + gap - inner[3])
        ring = GuardRing(content, "dvdd", "dvss", kind="plain", clearance=tuple(side / 1000 for side in sides),
                         name="dac3_latches")
        cell = ring.cell()
        if ring.hole[1] + gap != bottom_rail or ring.hole[3] - gap != top_rail:
            raise AssertionError("the p-tap ring missed the rows' rails")
        ring.link(cell, [(net, box) for net, box in logic_row.rails() if net == "dvdd"])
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
        middle = (ring.box[0] + ring.box[2]) // 2
        middle -= middle % kit.step
        cell.label("dvdd", "met1_label", middle, top - ring.tap_at - ring.tap_thick // 2)
        inner = ring.hole[3] - kit.rule("ptap_to_nwell") - up(0.12) - ring.tap_thick // 2
        cell.label("dvss", "met1_label", middle, inner)
        cell.port(*self.ports)
        self.ring, self.rows = ring, (logic_row, driver_row)
        self.box = ring.box
        self.size = (ring.box[2] - ring.box[0], ring.box[3] - ring.box[1])
        return cell
