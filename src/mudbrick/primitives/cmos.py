from dataclasses import dataclass, field

from ..devices import TapStrip
from ..devices.mos import cuts
from ..kit import SizeError
from ..placement import Cell, Device, Shape, Template, Transform

ROWS = ("n", "p")


@dataclass(frozen=True)
class Gate:
    net: str
    w: float  # um
    l: float  # um
    name: str


@dataclass(frozen=True)
class Column:
    n: Gate
    p: Gate

    @property
    def split(self):
        return self.n.net != self.p.net


class Stage:
    """One static gate or latch, as poly columns over an nMOS and a pMOS island of shared diffusion.

    n_nodes and p_nodes name the diffusion of each row from the left, one more than the columns. A node whose net
    appears nowhere else in the stage (the middle of a series stack) is left without a contact, unless the net is
    one of outputs. A column whose two gates have different nets has its poly split in the channel.
    """

    def __init__(self, name, columns, n_nodes, p_nodes, outputs=(), ground="dvss", supply="dvdd"):
        if not columns:
            raise ValueError(f"stage {name} has no columns")
        for nodes in (n_nodes, p_nodes):
            if len(nodes) != len(columns) + 1:
                raise ValueError(f"stage {name}: {len(columns)} columns need {len(columns) + 1} nodes a row")
        for row in ROWS:
            widths = {getattr(column, row).w for column in columns}
            if len(widths) > 1:
                raise ValueError(f"stage {name}: the {row}MOS devices of one island share a width, not {sorted(widths)}")
        self.name, self.columns = name, list(columns)
        self.nodes = {"n": list(n_nodes), "p": list(p_nodes)}
        self.rails = {"n": ground, "p": supply}
        self.outputs = set(outputs)

    def width_of(self, row):
        return getattr(self.columns[0], row).w

    def devices(self):
        """(row, column index, gate, left net, right net) of every transistor."""
        for index, column in enumerate(self.columns):
            for row in ROWS:
                yield row, index, getattr(column, row), self.nodes[row][index], self.nodes[row][index + 1]

    def count(self, net):
        gates = sum((column.n.net == net) + (column.p.net == net) for column in self.columns)
        return gates + sum(nodes.count(net) for nodes in self.nodes.values())

    def contacted(self, row, index):
        net = self.nodes[row][index]
        ends = index in (0, len(self.columns))
        return ends or net in self.outputs or net == self.rails[row] or self.count(net) > 1

    def metal(self, row, index):
        return self.contacted(row, index) and self.nodes[row][index] != self.rails[row]


# STATIC GATES
def inverter(name, out, a, wn, wp, ln=0.15, lp=0.15):
    return Stage(name, [Column(Gate(a, wn, ln, f"{name}_n"), Gate(a, wp, lp, f"{name}_p"))],
                 ["dvss", out], ["dvdd", out], outputs=[out])


def nor2(name, out, a, b, wn, wp, ln=0.15, lp=0.15):
    columns = [Column(Gate(net, wn, ln, f"{name}_n{net_name}"), Gate(net, wp, lp, f"{name}_p{net_name}"))
               for net_name, net in (("a", a), ("b", b))]
    return Stage(name, columns, [out, "dvss", out], ["dvdd", f"{name}_m", out], outputs=[out])


def nand2(name, out, a, b, wn, wp, ln=0.15, lp=0.15):
    columns = [Column(Gate(net, wn, ln, f"{name}_n{net_name}"), Gate(net, wp, lp, f"{name}_p{net_name}"))
               for net_name, net in (("a", a), ("b", b))]
    return Stage(name, columns, ["dvss", f"{name}_m", out], [out, "dvdd", out], outputs=[out])


def aoi22(name, out, a1, b1, a2, b2, wn, wp, ln=0.15, lp=0.15):
    """out = NOT(a1 b1 + a2 b2), with the nMOS pairs in series side by side and the pMOS pairs in parallel."""
    columns = [Column(Gate(net, wn, ln, f"{name}_n{net_name}"), Gate(net, wp, lp, f"{name}_p{net_name}"))
               for net_name, net in (("a1", a1), ("b1", b1), ("b2", b2), ("a2", a2))]
    return Stage(name, columns, [out, f"{name}_m1", "dvss", f"{name}_m2", out],
                 [f"{name}_y", "dvdd", f"{name}_y", out, f"{name}_y"], outputs=[out])


def aoi21(name, out, a1, a2, b, wn, wp, ln=0.15, lp=0.15):
    """out = NOT(a1 a2 + b)."""
    columns = [Column(Gate(net, wn, ln, f"{name}_n{net_name}"), Gate(net, wp, lp, f"{name}_p{net_name}"))
               for net_name, net in (("a1", a1), ("a2", a2), ("b", b))]
    return Stage(name, columns, [out, f"{name}_m", "dvss", out], [f"{name}_t", "dvdd", f"{name}_t", out], outputs=[out])


def oai21(name, out, a1, a2, b, wn, wp, ln=0.15, lp=0.15):
    """out = NOT((a1 + a2) b)."""
    columns = [Column(Gate(net, wn, ln, f"{name}_n{net_name}"), Gate(net, wp, lp, f"{name}_p{net_name}"))
               for net_name, net in (("a1", a1), ("a2", a2), ("b", b))]
    return Stage(name, columns, [f"{name}_m", "dvss", f"{name}_m", out], [out, f"{name}_t", "dvdd", out], outputs=[out])


def oai22(name, out, a1, b1, a2, b2, wn, wp, ln=0.15, lp=0.15):
    """out = NOT((a1 + b1)(a2 + b2)), with the pMOS pairs in series side by side and the nMOS pairs in parallel."""
    columns = [Column(Gate(net, wn, ln, f"{name}_n{net_name}"), Gate(net, wp, lp, f"{name}_p{net_name}"))
               for net_name, net in (("a1", a1), ("b1", b1), ("b2", b2), ("a2", a2))]
    return Stage(name, columns, [f"{name}_y", "dvss", f"{name}_y", out, f"{name}_y"],
                 [out, f"{name}_m1", "dvdd", f"{name}_m2", out], outputs=[out])


class RowRules:
    """Dimensions of the row in database units, all from kit rules."""

    def __init__(self, kit):
        rule, up = kit.rule, kit.up
        self.kit = kit
        self.licon = rule("licon_size")
        self.to_gate = rule("licon_to_gate")
        self.diff_enclose = rule("diff_enclose_licon_one")
        self.poly_space = rule("poly_space")
        self.endcap = rule("poly_endcap")
        self.pad_side = rule("poly_enclose_licon")
        self.pad_end = rule("poly_enclose_licon_one")
        self.pad_width = self.licon + 2 * self.pad_side
        self.li_over = rule("li_enclose_licon_one") + kit.step * 2  # a little past li.5, so a lone contact meets li.6
        self.li_space = rule("li_space")
        self.diff_space = rule("diff_space")
        self.implant = rule("implant_enclose_diff")
        self.mcon, self.mcon_space = rule("mcon_size"), rule("mcon_space")
        self.via1, self.via2 = rule("via1_size"), rule("via2_size")
        self.stub = max(self.mcon + 2 * rule("met1_enclose_mcon"), self.via1 + 2 * rule("met1_enclose_via1"))
        self.stub_end = max(rule("met1_enclose_mcon_one"), rule("met1_enclose_via1_one"))
        self.metal_pitch = self.stub + rule("met1_space")
        self.track = max(self.via1 + 2 * rule("met2_enclose_via1"), self.via2 + 2 * rule("met2_enclose_via2"))
        self.track_pitch = up((self.track + rule("met2_space")) / 1000)
        self.track_end = max(self.via1 // 2 + rule("met2_enclose_via1_one"), self.via2 // 2 + rule("met2_enclose_via2_one"))
        self.track_end = -(-self.track_end // kit.step) * kit.step
        self.met2_space = rule("met2_space")
        # Pad row above the nMOS, clear of the diffusion (licon.14) and of the contacts' li (li.3)
        self.pad_clear = max(rule("poly_licon_to_diff"), self.li_over - self.diff_enclose + self.li_space + self.li_over)
        # Split poly: the nMOS half's pad, poly space, the pMOS half's pad
        self.split = self.licon + 2 * self.pad_end + self.poly_space
        # pMOS above the last pad row, clear by li.3 and with the p+ implant kept off the poly contact (licon.9)
        self.pad_to_pdiff = max(self.licon + self.li_over + self.li_space + self.li_over - self.diff_enclose,
                                self.licon + rule("psdm_to_poly_licon") + self.implant)
        self.n_to_p = rule("ndiff_to_nwell") + rule("nwell_enclose_pdiff")
        self.npc = rule("npc_enclose_poly_licon")
        self.nwell_enclose_pdiff = rule("nwell_enclose_pdiff")
        self.nwell_enclose_ntap = rule("nwell_enclose_ntap")
        self.rail_clear = rule("met1_space") + self.via1 // 2 + self.stub_end  # a via1 on a stub off a met1 rail

    def halves(self, length):
        """Left and right half of a gate length in nm, on the grid."""
        step = self.kit.step
        left = length // 2 // step * step
        return left, length - left


@dataclass
class Pin:
    net: str
    x: int
    side: str = "both"  # the track group a stub can reach (lower, upper or both)
    features: list = field(default_factory=list)  # ("diff", row, stage, node) or ("pad", level, stage, column)


@dataclass
class Segment:
    net: str
    group: str
    pins: list
    risers: list
    level: int = None

    @property
    def xs(self):
        return [pin.x for pin in self.pins] + list(self.risers)

    def span(self, end):
        return min(self.xs) - end, max(self.xs) + end


class CmosRow:
    """Stages side by side in one row, with the tap strips, wells, implants and the wiring between them.

    From the bottom: a p-tap strip and met1 rail at ground, the nMOS islands, the channel of poly contacts (one pad
    row, two where a column is split), the pMOS islands and an n-tap strip and rail at supply in the n-well. Every
    signal net is wired on met2 tracks over the row, reached by met1 stubs from the contacts. Tracks below the
    first pad row (lower) take nMOS contacts and the nMOS halves of split columns, and tracks above it (upper)
    take the pMOS ones. A net with both kinds crosses at a contact of its own that has nothing else in its column.
    risers maps a net to the x of each via2 on its track, for wiring on met3 and above, and prefer maps a net to
    "lower" or "upper".
    """

    def __init__(self, kit, name, stages, span, ground="dvss", supply="dvdd", risers=None, prefer=None,
                 split_levels=1, ground_tap=True):
        self.kit, self.name = kit, name
        self.rules = RowRules(kit)
        self.stages = [(stage, kit.snap(x)) for stage, x in stages]  # x is the left edge of the stage's diffusion
        self.span = (kit.snap(span[0]), kit.snap(span[1]))
        self.ground, self.supply = ground, supply
        self.risers = {net: [kit.snap(x) for x in xs] for net, xs in (risers or {}).items()}
        self.prefer = dict(prefer or {})
        self.split_levels = split_levels
        self.ground_tap = ground_tap  # False leaves the p-tap strip and its rail to a ring drawn on the same place
        self.layouts = [self.stage_layout(stage) for stage, _ in self.stages]
        for (stage, x), layout in zip(self.stages, self.layouts):
            if x < self.span[0] + self.rules.implant or x + layout["right"] - layout["left"] > self.span[1] - self.rules.implant:
                raise ValueError(f"row {name}: stage {stage.name} lies outside the row's span {self.span}")
        for (first, x1), (second, x2), l1, l2 in zip(self.stages, self.stages[1:], self.layouts, self.layouts[1:]):
            if x1 + l1["right"] - l1["left"] + self.rules.diff_space > x2:
                raise ValueError(f"row {name}: stages {first.name} and {second.name} overlap or stand closer than "
                                 f"{self.rules.diff_space} nm")

    # STAGE GEOMETRY
    def stage_layout(self, stage):
        """Column and node centres of a stage, from its first column's centre, and its diffusion edges."""
        r = self.rules
        lengths = [max(self.kit.nm(column.n.l), self.kit.nm(column.p.l)) for column in stage.columns]
        pads = [max(r.pad_width, length) for length in lengths]

        def contact_need(index, side_length):
            need = 0
            if any(stage.contacted(row, index) for row in ROWS):
                need = max(r.halves(side_length)[1] + r.to_gate + r.licon // 2, 0)
            if any(stage.metal(row, index) for row in ROWS):
                need = max(need, r.metal_pitch)
            return need

        centres, nodes = [0], []
        first = contact_need(0, lengths[0])
        nodes.append(-self.kit.up(first / 1000))
        for index in range(1, len(stage.columns)):
            left, right = contact_need(index, lengths[index - 1]), contact_need(index, lengths[index])
            pitch = max((pads[index - 1] + pads[index]) // 2 + r.poly_space,
                        (lengths[index - 1] + lengths[index]) // 2 + r.poly_space, left + right)
            pitch = self.kit.up(pitch / 1000)
            centre = centres[-1] + pitch
            if left or right:
                middle = centres[-1] + left + (pitch - left - right) // 2
                nodes.append(self.kit.snap(middle))
            else:
                nodes.append(centres[-1] + pitch // 2)
            centres.append(centre)
        last = contact_need(len(stage.columns), lengths[-1])
        nodes.append(centres[-1] + self.kit.up(last / 1000))
        edge = r.licon // 2 + r.diff_enclose
        return {"columns": centres, "nodes": nodes, "lengths": lengths, "left": nodes[0] - edge,
                "right": nodes[-1] + edge}

    def stage_width(self, stage):
        layout = self.stage_layout(stage)
        return layout["right"] - layout["left"]

    # ROUTING PLAN
    def collect(self):
        pins = {}

        def pin(net, x):
            if (net, x) not in pins:
                pins[(net, x)] = Pin(net, x)
            return pins[(net, x)]

        for index, ((stage, x), layout) in enumerate(zip(self.stages, self.layouts)):
            origin = x - layout["left"]
            for node, at in enumerate(layout["nodes"]):
                nets = {row: stage.nodes[row][node] for row in ROWS if stage.metal(row, node)}
                for row, net in nets.items():
                    found = pin(net, origin + at)
                    found.features.append(("diff", row, index, node))
                other = {"n": "p", "p": "n"}
                for row, net in nets.items():
                    blocked = other[row] in nets and nets[other[row]] != net
                    if blocked:
                        pin(net, origin + at).side = "lower" if row == "n" else "upper"
            for column, at in enumerate(layout["columns"]):
                gates = stage.columns[column]
                if gates.split:
                    pin(gates.n.net, origin + at).features.append(("pad", "A", index, column))
                    pin(gates.n.net, origin + at).side = "lower"
                    pin(gates.p.net, origin + at).features.append(("pad", "B", index, column))
                    pin(gates.p.net, origin + at).side = "upper"
                else:
                    pin(gates.n.net, origin + at).features.append(("pad", "A", index, column))
        return pins

    def plan(self):
        pins = self.collect()
        self.pins = pins
        nets = {}
        for pin in pins.values():
            nets.setdefault(pin.net, []).append(pin)
        for net in self.risers:
            nets.setdefault(net, [])
        segments, flexible = [], []
        for net, members in sorted(nets.items()):
            own = {side: [pin for pin in members if pin.side == side] for side in ("lower", "upper", "both")}
            needed = [group for group in ("lower", "upper") if own[group]]
            risers = self.risers.get(net, [])
            if len(members) + len(risers) < 2 and not risers:
                continue
            if not needed:
                flexible.append((net, members, risers))
                continue
            if len(needed) == 2 and not own["both"]:
                raise ValueError(f"row {self.name}: net {net} has contacts for both track groups and no free column "
                                 "to cross the channel")
            if len(needed) == 2:
                spine = self.prefer.get(net) or max(needed, key=lambda group: len(own[group]))
            else:
                spine = needed[0]
            segments.append(Segment(net, spine, own[spine] + own["both"], risers))
            other = "upper" if spine == "lower" else "lower"
            clusters = []
            for pin in own[other]:
                nearest = min(own["both"], key=lambda both: abs(both.x - pin.x))
                clusters.append([pin, nearest])
            clusters.sort(key=lambda cluster: min(p.x for p in cluster))
            merged = []
            for cluster in clusters:
                low, high = min(p.x for p in cluster), max(p.x for p in cluster)
                if merged and low <= merged[-1][1]:
                    merged[-1][2].extend(cluster)
                    merged[-1][1] = max(merged[-1][1], high)
                else:
                    merged.append([low, high, list(cluster)])
            for _, _, members_of in merged:
                unique = list({id(p): p for p in members_of}.values())
                segments.append(Segment(net, other, unique, []))

        # Nets free to take either group go where the tracks are fewer
        end = self.rules.track_end
        flexible.sort(key=lambda item: -(max([p.x for p in item[1]] + item[2]) - min([p.x for p in item[1]] + item[2])))
        for net, members, risers in flexible:
            candidate = Segment(net, None, members, risers)
            low, high = candidate.span(end)
            if net in self.prefer:
                group = self.prefer[net]
            else:
                load = {group: sum(1 for s in segments if s.group == group and s.span(end)[0] < high and s.span(end)[1] > low)
                        for group in ("lower", "upper")}
                group = min(("lower", "upper"), key=lambda g: load[g])
            candidate.group = group
            segments.append(candidate)

        # Left-edge track assignment in each group
        for group in ("lower", "upper"):
            ends = []
            for segment in sorted((s for s in segments if s.group == group), key=lambda s: s.span(end)[0]):
                low, high = segment.span(end)
                for level, last in enumerate(ends):
                    if last + self.rules.met2_space <= low:
                        segment.level, ends[level] = level, high
                        break
                else:
                    segment.level = len(ends)
                    ends.append(high)
        self.segments = segments
        self.levels = {group: 1 + max([s.level for s in segments if s.group == group], default=-1)
                       for group in ("lower", "upper")}
        return segments

    # VERTICAL PLAN
    def vertical(self):
        r, kit = self.rules, self.kit
        up = lambda nm: kit.up(nm / 1000)
        tap = TapStrip(kit, "p", 1000).template()
        self.tap_thick = tap.height
        rail_top = tap.pins["t"][0][3]
        wn = max(kit.nm(stage.width_of("n")) for stage, _ in self.stages)
        wp = max(kit.nm(stage.width_of("p")) for stage, _ in self.stages)
        split = any(column.split for stage, _ in self.stages for column in stage.columns)
        lower = max(self.levels["lower"], 1)
        n_base = self.tap_thick + r.diff_space
        least_a = rail_top + r.rail_clear + (lower - 1) * r.track_pitch  # lowest track clear of the rail
        n_base = max(n_base, least_a - r.licon // 2 - r.pad_clear - wn)
        n_base = up(n_base)
        n_top = n_base + wn
        a = up(n_top + r.pad_clear)
        b = up(a + r.split) if split else a
        a_track, b_track = a + r.licon // 2, b + r.licon // 2
        upper_start = max(b_track if split else 0, a_track + self.split_levels * r.track_pitch)
        # A node with an nMOS and a pMOS contact of different nets has two stubs in one column, one up from the
        # lowest lower track and one down from the lowest upper track, so those tracks keep met1 space between them
        shared = any(stage.metal("n", node) and stage.metal("p", node) and stage.nodes["n"][node] != stage.nodes["p"][node]
                     for stage, _ in self.stages for node in range(len(stage.columns) + 1))
        if shared:
            upper_start = max(upper_start, up(a_track + 2 * (r.via1 // 2 + r.stub_end) + kit.rule("met1_space")))
        p_base = up(max(b + r.pad_to_pdiff, n_top + r.n_to_p))
        p_top = p_base + wp
        highest = upper_start + (max(self.levels["upper"], 1) - 1) * r.track_pitch
        ntap = up(max(p_top + r.diff_space, highest + r.rail_clear - tap.pins["t"][0][1]))
        self.y = {"n_base": n_base, "n_top": n_top, "A": a, "B": b, "p_base": p_base, "p_top": p_top, "ntap": ntap,
                  "height": ntap + self.tap_thick, "split": split, "rail_top": rail_top}
        self.track_y = {("lower", level): a_track - level * r.track_pitch for level in range(self.levels["lower"])}
        self.track_y.update({("upper", level): upper_start + level * r.track_pitch for level in range(self.levels["upper"])})
        return self.y

    # DRAWING
    def cell(self):
        kit, r = self.kit, self.rules
        self.plan()
        y = self.vertical()
        cell = Cell(self.name, kit)
        x0, x1 = self.span
        step = kit.step

        def box(layer, left, bottom, right, top, net=None):
            cell.draw(layer, (left, bottom, right, top), net)

        # TAPS, WELL, IMPLANTS AND NPC
        ptap = TapStrip(kit, "p", x1 - x0).template()
        ntap = TapStrip(kit, "n", x1 - x0).template()
        if self.ground_tap:
            cell.add(Device(f"{self.name}_ptap", "ptap", {"t": self.ground}, "tap", template=ptap, at=Transform(x0, 0)))
        cell.add(Device(f"{self.name}_ntap", "ntap", {"t": self.supply}, "tap", template=ntap, at=Transform(x0, y["ntap"])))
        box("nwell", x0 - r.nwell_enclose_ntap, y["p_base"] - r.nwell_enclose_pdiff, x1 + r.nwell_enclose_ntap,
            y["height"] + r.nwell_enclose_ntap, self.supply)
        box("nsdm", x0 - r.implant, self.tap_thick + r.implant, x1 + r.implant, y["n_top"] + r.implant)
        box("psdm", x0 - r.implant, y["p_base"] - r.implant, x1 + r.implant, y["ntap"] - r.implant)
        box("npc", x0, y["A"] - r.npc, x1, y["B"] + r.licon + r.npc)
        tap_li = {"n": ptap.pins["li"][0], "p": (0, y["ntap"] + ntap.pins["li"][0][1], 0, y["ntap"] + ntap.pins["li"][0][3])}

        # DEVICES AND DIFFUSION
        metal = {}  # (stage, row, node) -> (bottom, top) of the met1 over its mcons
        pad_metal = {}  # (stage, level, column) -> (bottom, top)
        for index, ((stage, x), layout) in enumerate(zip(self.stages, self.layouts)):
            origin = x - layout["left"]
            islands = {"n": (y["n_base"], y["n_base"] + kit.nm(stage.width_of("n"))),
                       "p": (y["p_top"] - kit.nm(stage.width_of("p")), y["p_top"])}
            left, right = origin + layout["left"], origin + layout["right"]
            for row in ROWS:
                box("diff", left, islands[row][0], right, islands[row][1])

            # Gates, the template holding the channel and the cell the poly beyond it
            for row, column, gate, left_net, right_net in stage.devices():
                length, width = kit.nm(gate.l), kit.nm(gate.w)
                half_left, _ = r.halves(length)
                centre = origin + layout["columns"][column]
                name = f"{'n' if row == 'n' else 'p'}gate_w{gate.w:g}_l{gate.l:g}".replace(".", "p")
                template = Template(name, length, width, [Shape("diff", (0, 0, length, width)),
                                                          Shape("poly", (0, 0, length, width))])
                body = self.ground if row == "n" else self.supply
                cell.add(Device(gate.name, "nfet" if row == "n" else "pfet",
                                {"d": left_net, "g": gate.net, "s": right_net, "b": body},
                                params={"w": gate.w, "l": gate.l}, template=template,
                                at=Transform(centre - half_left, islands[row][0])))
                poly = (centre - half_left, centre - half_left + length)
                split = stage.columns[column].split
                if row == "n":
                    box("poly", poly[0], islands[row][0] - r.endcap, poly[1], islands[row][0])
                    box("poly", poly[0], islands[row][1], poly[1], y["A"] + r.licon + r.pad_end)
                else:
                    box("poly", poly[0], islands[row][1], poly[1], islands[row][1] + r.endcap)
                    bottom = (y["B"] if split else y["A"]) - r.pad_end
                    box("poly", poly[0], bottom, poly[1], islands[row][0])

            # Poly contacts in the channel
            for column, at in enumerate(layout["columns"]):
                centre = origin + at
                levels = ("A", "B") if stage.columns[column].split else ("A",)
                # Rounded up, because a gate of an odd number of grid steps has no half width on the grid
                half = max(r.pad_width, layout["lengths"][column]) // 2
                half = -(-half // step) * step
                for level in levels:
                    bottom = y[level]
                    box("poly", centre - half, bottom - r.pad_end, centre + half, bottom + r.licon + r.pad_end)
                    box("licon", centre - r.licon // 2, bottom, centre + r.licon // 2, bottom + r.licon)
                    box("li", centre - r.licon // 2, bottom - r.li_over, centre + r.licon // 2, bottom + r.licon + r.li_over)
                    box("mcon", centre - r.mcon // 2, bottom, centre + r.mcon // 2, bottom + r.mcon)
                    pad_metal[(index, level, column)] = (bottom - r.stub_end, bottom + r.mcon + r.stub_end)

            # Diffusion contacts
            for node, at in enumerate(layout["nodes"]):
                centre = origin + at
                for row in ROWS:
                    if not stage.contacted(row, node):
                        continue
                    low, high = islands[row][0] + r.diff_enclose, islands[row][1] - r.diff_enclose
                    ys = cuts(low, high, r.licon, r.licon)
                    cx = (centre - r.licon // 2, centre + r.licon // 2)
                    for cut in ys:
                        box("licon", cx[0], cut, cx[1], cut + r.licon)
                    li = (ys[0] - r.li_over, ys[-1] + r.licon + r.li_over)
                    box("li", cx[0], li[0], cx[1], li[1])
                    if stage.nodes[row][node] == stage.rails[row]:
                        reach = tap_li[row]
                        if row == "n":
                            box("li", cx[0], (reach[1] + reach[3]) // 2, cx[1], li[0] + r.li_over)
                        else:
                            box("li", cx[0], li[1] - r.li_over, cx[1], (reach[1] + reach[3]) // 2)
                        continue
                    if stage.metal(row, node):
                        mcons = cuts(li[0], li[1], r.mcon, r.mcon_space)
                        for cut in mcons:
                            box("mcon", centre - r.mcon // 2, cut, centre + r.mcon // 2, cut + r.mcon)
                        metal[(index, row, node)] = (mcons[0] - r.stub_end, mcons[-1] + r.mcon + r.stub_end)

        # STUBS, TRACKS AND RISERS
        by_pin = {key: (pin, []) for key, pin in self.pins.items()}
        for segment in self.segments:
            for pin in segment.pins:
                by_pin[(pin.net, pin.x)][1].append(segment)
        self.riser_points = []
        reach = r.via1 // 2 + r.stub_end
        for (net, x), (pin, attached) in by_pin.items():
            spans = []
            for feature in pin.features:
                if feature[0] == "diff":
                    spans.append(metal[(feature[2], feature[1], feature[3])])
                else:
                    spans.append(pad_metal[(feature[2], feature[1], feature[3])])
            for segment in attached:
                level_y = self.track_y[(segment.group, segment.level)]
                spans.append((level_y - reach, level_y + reach))
                box("via1", x - r.via1 // 2, level_y - r.via1 // 2, x + r.via1 // 2, level_y + r.via1 // 2, net)
            low, high = min(s[0] for s in spans), max(s[1] for s in spans)
            box("met1", x - r.stub // 2, low, x + r.stub // 2, high, net)
        for segment in self.segments:
            level_y = self.track_y[(segment.group, segment.level)]
            low, high = segment.span(r.track_end)
            box("met2", low, level_y - r.track // 2, high, level_y + r.track // 2, segment.net)
            for x in segment.risers:
                box("via2", x - r.via2 // 2, level_y - r.via2 // 2, x + r.via2 // 2, level_y + r.via2 // 2, segment.net)
                self.riser_points.append((segment.net, x, level_y))
        self.height = y["height"]
        self.ptap, self.ntap = ptap, ntap
        return cell

    def rails(self):
        """(net, met1 box) of both rails in the row's frame."""
        x0, x1 = self.span
        low = self.ptap.pins["t"][0]
        high = self.ntap.pins["t"][0]
        return [(self.ground, (x0, low[1], x1, low[3])), (self.supply, (x0, self.y["ntap"] + high[1], x1, self.y["ntap"] + high[3]))]


def check_sizes(kit, table, part, keys=("wn", "wp")):
    """W and L in um of a part of a sizes table, each checked against the kit."""
    if part not in table:
        raise SizeError(part, "is missing from the kit's sizes")
    entry = table[part]
    sizes = {}
    for key in ("wn", "wp", "ln", "lp"):
        if key in ("wn", "wp"):
            if key not in entry:
                raise SizeError(f"{part}.{key}", "is missing from the kit's sizes")
            kit.check_size(f"{part}.{key}", entry[key], "gate_width_min", "gate width")
            sizes[key] = entry[key]
        else:
            sizes[key] = entry.get(key, 0.15)
            kit.check_size(f"{part}.{key}", sizes[key], "poly_width", "gate length")
    unknown = set(entry) - {"wn", "wp", "ln", "lp"}
    if unknown:
        raise SizeError(part, f"has unknown keys {', '.join(sorted(unknown))}")
    return sizes
