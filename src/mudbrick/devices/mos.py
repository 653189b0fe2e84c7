from ..kit import KitError, SizeError, shown
from ..placement import Shape, Template

STRAP_INSET = 0.15  # um, met1 straps kept off the boundary, so that abutted columns keep their met1 spacing
THRESHOLDS = ("standard", "lvt")
LVT_RULES = ("lvtn_width", "lvtn_space", "lvtn_enclose_gate", "lvt_length_min")


def threshold_model(kit, polarity, threshold, argument="threshold"):
    """The kit's model of a threshold flavour, or None for the standard device of the polarity.

    Only the nMOS has a low-threshold flavour here. A pMOS under lvtn would need the n-well to enclose the marker
    (lvtn.10) and a longer least gate length (poly.1b), which the devices do not draw.
    """
    if isinstance(threshold, bool) or threshold not in THRESHOLDS:
        raise ValueError(f"{argument} {threshold!r} is standard or lvt")
    if threshold == "standard":
        return None
    if polarity != "n":
        raise ValueError(f"{argument} lvt is drawn for nMOS only, not for {polarity}MOS")
    missing = ["model nfet_lvt"] * ("nfet_lvt" not in kit.models) + ["layer lvtn"] * ("lvtn" not in kit.layers)
    missing += [f"rule {key}" for key in LVT_RULES if key not in kit.rules]
    if missing:
        raise KitError(f"kit {kit.name} has no low-threshold nMOS ({argument} lvt): it lacks {', '.join(missing)}")
    return kit.model("nfet_lvt")


def check_length(kit, argument, length, threshold="standard"):
    """A gate length in database units, at least the least length of the flavour."""
    if threshold == "lvt":
        return kit.check_size(argument, length, "lvt_length_min", "gate length of the lvt nMOS")
    return kit.check_size(argument, length, "poly_width", "gate length")


def check_width(kit, argument, width):
    """A finger width in database units, at least the kit's least gate width and wide enough for a strap contact."""
    w = kit.check_size(argument, width, "gate_width_min", "gate width")
    mcon, enclose = kit.rules["mcon_size"], kit.rules["met1_enclose_mcon_one"]
    least = 2 * kit.up(STRAP_INSET) + 2 * kit.rule("met1_enclose_mcon_one") + kit.rule("mcon_size")
    if w < least:
        raise SizeError(argument, f"{shown(width)} um is under {least / 1000:g} um, the least that holds an mcon ({mcon.name}) "
                                  f"with its met1 enclosure ({enclose.name}) inside straps inset by {STRAP_INSET:g} um")
    return w


def cuts(low, high, size, space):
    """Start positions of the most cuts of one size that fit centred between low and high."""
    count = (high - low + space) // (size + space)
    if count < 1:
        raise ValueError(f"no {size} nm cut fits between {low} and {high}")
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 2
    start -= start % 5
    return [start + index * (size + space) for index in range(count)]


class UprightMos:
    """A transistor with its diffusion upright, gates across it, and the gate contacts in the gap on its right.

    Contact rows and gates alternate up the diffusion. The bottom and top rows are strapped on met1 out to the
    boundary, so single-finger units abutted in a column are in series. With several fingers the even rows
    (the ends) are one terminal and the odd rows the other; each set is joined on met2 over the diffusion, the
    even rows on the left quarter and the odd rows on the right quarter. In an array (gate_line) the gate contacts
    land on a met1 line that runs the full height of the gap, so units abutted in a column share their gate;
    otherwise on a met1 bar over the contacts. A dummy has no met1: its diffusion rows and gate are tied on li,
    and an li line in the gap runs to the top and bottom of the boundary to reach a tap strip.

    threshold="lvt" draws lvtn over the diffusion with the kit's enclosure of the gate, and model names the kit's
    low-threshold nMOS for the netlist. marker=False leaves lvtn to an array, which covers all its units at once.
    """

    def __init__(self, kit, polarity, width, length, dummy=False, gate_line=True, fingers=1, threshold="standard",
                 marker=True):
        if polarity not in ("n", "p"):
            raise ValueError(f"transistor polarity {polarity!r} is n or p")
        if fingers < 1:
            raise ValueError("a transistor needs at least one finger")
        if fingers > 1 and (dummy or gate_line):
            raise ValueError("only a lone transistor (no gate line, no dummy) has several fingers")
        self.kit, self.polarity, self.dummy, self.gate_line, self.fingers = kit, polarity, dummy, gate_line, fingers
        self.model = threshold_model(kit, polarity, threshold)
        self.threshold, self.marker = threshold, marker and self.model is not None
        self.w = check_width(kit, "finger width", width)
        self.l = check_length(kit, "gate length", length, threshold)
        rule = kit.rule
        self.licon, self.licon_space = rule("licon_size"), rule("licon_space")
        self.to_gate = rule("licon_to_gate")
        self.end = max(self.to_gate + self.licon + rule("diff_enclose_licon_one"), rule("diff_past_gate"))
        self.margin = kit.up(rule("diff_space") / 2 / 1000)
        self.pitch = self.l + 2 * self.to_gate + self.licon
        self.height = 2 * self.margin + 2 * self.end + self.l + (fingers - 1) * self.pitch
        if fingers > 1 and self.pitch - self.licon - 2 * self.strap_reach() < rule("met1_space"):
            raise ValueError(f"gate length {length} um leaves no room between the straps of several fingers")
        if fingers > 1 and self.w < kit.up(1.5):
            raise ValueError("several fingers need a finger width of 1.5 um or more for their two met2 joins")

        # Gap on the right for the poly contact, kept off both implants and both diffusions
        implant = rule("implant_enclose_diff")
        self.gate_cut = max(implant + rule("psdm_to_poly_licon"), rule("poly_licon_to_diff"))
        pad_right = self.gate_cut + self.licon + rule("poly_enclose_licon_one")
        gap = max(pad_right + rule("poly_space") + rule("poly_endcap"),
                  self.gate_cut + self.licon + rule("psdm_to_poly_licon") + implant,
                  self.gate_cut + self.licon + rule("poly_licon_to_diff"))
        self.gap = kit.up((gap + 50) / 1000)  # 50 nm more than the tightest rule, for the met1 gate line
        self.width = self.w + self.gap
        style = "_dummy" if dummy else "" if gate_line else "_pad"
        many = f"_f{fingers}" if fingers > 1 else ""
        # Without its marker an lvt unit is drawn exactly as the standard one, so it keeps that name and cell.
        flavour = "_lvt" if self.marker else ""
        self.name = f"{'p' if polarity == 'p' else 'n'}mos{flavour}_w{width:g}_l{length:g}{many}{style}".replace(".", "p")

    def lvtn_box(self):
        """lvtn over the diffusion, past it on every side by the kit's enclosure of the gate."""
        enclose = self.kit.rule("lvtn_enclose_gate")
        return (-enclose, self.margin - enclose, self.w + enclose, self.height - self.margin + enclose)

    def strap_reach(self):
        """How far an inner row's strap reaches beyond its contacts, to hold a via1."""
        rule = self.kit.rule
        need = (rule("via1_size") + 2 * rule("met1_enclose_via1_one") - self.licon + 1) // 2
        return max(rule("met1_enclose_mcon"), need + need % 5)

    def rows(self):
        """(bottom, top) of every contact row, from the bottom."""
        first = self.margin + self.kit.rule("diff_enclose_licon_one")
        return [(first + index * self.pitch, first + index * self.pitch + self.licon) for index in range(self.fingers + 1)]

    def template(self):
        rule = self.kit.rule
        shapes, pins = [], {"rows": []}
        w, m = self.w, self.margin
        rows = self.rows()
        gates = [(row[1] + self.to_gate, row[1] + self.to_gate + self.l) for row in rows[:-1]]

        # DEVICE
        shapes.append(Shape("diff", (0, m, w, self.height - m)))
        implant = "psdm" if self.polarity == "p" else "nsdm"
        shapes.append(Shape(implant, (-rule("implant_enclose_diff"), 0, w + rule("implant_enclose_diff"), self.height)))
        if self.marker:
            shapes.append(Shape("lvtn", self.lvtn_box()))
        gate_cut_x = (w + self.gate_cut, w + self.gate_cut + self.licon)
        pad_right = gate_cut_x[1] + rule("poly_enclose_licon_one")
        pad_left = w + self.gate_cut - rule("poly_enclose_licon_one")
        cut_ys = []
        for gate in gates:
            shapes.append(Shape("poly", (-rule("poly_endcap"), gate[0], pad_right, gate[1])))
            middle = (gate[0] + gate[1]) // 2
            middle -= middle % 5
            cut_ys.append((middle - self.licon // 2 - 5, middle - self.licon // 2 - 5 + self.licon))
        pad = (cut_ys[0][0] - rule("poly_enclose_licon"), cut_ys[-1][1] + rule("poly_enclose_licon"))
        if pad[0] < gates[0][0] or pad[1] > gates[-1][1] or len(gates) > 1:
            # A short gate is widened into a pad around its contact, and several gates share one bar in the gap.
            shapes.append(Shape("poly", (pad_left, min(pad[0], gates[0][0]), pad_right, max(pad[1], gates[-1][1]))))
        npc = rule("npc_enclose_poly_licon")
        for cut in cut_ys:
            shapes.append(Shape("licon", (gate_cut_x[0], cut[0], gate_cut_x[1], cut[1])))
        shapes.append(Shape("npc", (gate_cut_x[0] - npc, cut_ys[0][0] - npc, gate_cut_x[1] + npc, cut_ys[-1][1] + npc)))

        # DIFFUSION CONTACTS
        xs = cuts(rule("diff_enclose_licon_one"), w - rule("diff_enclose_licon_one"), self.licon, self.licon_space)
        for row in rows:
            for x in xs:
                shapes.append(Shape("licon", (x, row[0], x + self.licon, row[1])))
        li_left = xs[0] - rule("li_enclose_licon_one")
        li_right = xs[-1] + self.licon + rule("li_enclose_licon_one")

        if self.dummy:
            # TIES ON LI
            for row in rows:
                shapes.append(Shape("li", (li_left, row[0], gate_cut_x[1], row[1])))
            shapes.append(Shape("li", (gate_cut_x[0], 0, gate_cut_x[1], self.height)))
            pins["tie"] = [(gate_cut_x[0], 0, gate_cut_x[1], self.height)]
            return Template(self.name, self.width, self.height, shapes, pins)

        # STRAPS ON MET1
        mcon, mcon_space = rule("mcon_size"), rule("mcon_space")
        strap_left = self.kit.up(STRAP_INSET)
        strap_right = w - strap_left
        one = rule("met1_enclose_mcon_one")
        mx = cuts(max(li_left, strap_left + one), min(li_right, strap_right - one), mcon, mcon_space)
        reach = self.strap_reach() if self.fingers > 1 else rule("met1_enclose_mcon")
        for index, row in enumerate(rows):
            shapes.append(Shape("li", (li_left, row[0], li_right, row[1])))
            for x in mx:
                shapes.append(Shape("mcon", (x, row[0], x + mcon, row[1])))
            low = 0 if index == 0 else row[0] - reach
            high = self.height if index == len(rows) - 1 else row[1] + reach
            box = (strap_left, low, strap_right, high)
            shapes.append(Shape("met1", box))
            pins["rows"].append(box)
        pins["bottom"], pins["top"] = [pins["rows"][0]], [pins["rows"][-1]]

        # JOINS OF SEVERAL FINGERS
        if self.fingers > 1:
            via, half = rule("via1_size"), self.kit.up(0.15)
            for parity, x in ((0, w // 4), (1, 3 * w // 4)):
                x -= x % 5
                members = [(box[1] + box[3]) // 2 for index, box in enumerate(pins["rows"]) if index % 2 == parity]
                members = [y - y % 5 for y in members]
                for y in members:
                    shapes.append(Shape("via1", (x - via // 2, y - via // 2, x - via // 2 + via, y - via // 2 + via)))
                low, high = members[0] - via // 2 - 90, members[-1] + via // 2 + 90
                shapes.append(Shape("met2", (x - half, low, x + half, high)))
                pins["even" if parity == 0 else "odd"] = [(x - half, low, x + half, high)]

        # GATE CONTACTS
        li_pad = (gate_cut_x[0], cut_ys[0][0] - 100, gate_cut_x[1], cut_ys[-1][1] + 100)
        shapes.append(Shape("li", li_pad))
        for cut in cut_ys:
            shapes.append(Shape("mcon", (gate_cut_x[0], cut[0], gate_cut_x[1], cut[1])))
        if self.gate_line:
            line = (gate_cut_x[0] - one, 0, gate_cut_x[1] + one, self.height)
        else:
            line = (gate_cut_x[0] - one, cut_ys[0][0] - one, gate_cut_x[1] + one, cut_ys[-1][1] + one)
        shapes.append(Shape("met1", line))
        pins["gate"] = [line]
        pins["gates"] = [(gate_cut_x[0] - one, cut[0] - one, gate_cut_x[1] + one, cut[1] + one) for cut in cut_ys]
        return Template(self.name, self.width, self.height, shapes, pins)
