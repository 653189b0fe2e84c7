from ..placement import Shape, Template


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
    """A transistor with its diffusion upright, gate across, and the gate contact in the gap on its right.

    The top and bottom diffusion ends are strapped on met1 up to the boundary, so units abutted in a column are in
    series. In an array (gate_line) the gate contact lands on a met1 line that runs the full height of the gap, so
    units abutted in a column share their gate; otherwise it lands on a met1 pad. A dummy has no met1: its
    diffusion ends and gate are tied on li, and an li line in the gap runs to the top and bottom of the boundary
    to reach a tap strip.
    """

    def __init__(self, kit, polarity, width, length, dummy=False, gate_line=True):
        self.kit, self.polarity, self.dummy, self.gate_line = kit, polarity, dummy, gate_line
        self.w, self.l = kit.nm(width), kit.nm(length)
        rule = kit.rule
        if self.w < rule("gate_width_min"):
            raise ValueError(f"unit width {width} um is under the kit's {kit.rules['gate_width_min'].value} um")
        self.licon, self.licon_space = rule("licon_size"), rule("licon_space")
        self.end = rule("licon_to_gate") + self.licon + rule("diff_enclose_licon_one")
        if self.end < rule("diff_past_gate"):
            self.end = rule("diff_past_gate")
        self.margin = kit.up(rule("diff_space") / 2 / 1000)
        self.height = 2 * self.margin + self.l + 2 * self.end

        # Gap on the right: poly contact, kept off both implants and both diffusions
        implant = rule("implant_enclose_diff")
        self.gate_cut = max(implant + rule("psdm_to_poly_licon"), rule("poly_licon_to_diff"))
        pad_right = self.gate_cut + self.licon + rule("poly_enclose_licon_one")
        gap = max(pad_right + rule("poly_space") + rule("poly_endcap"),
                  self.gate_cut + self.licon + rule("psdm_to_poly_licon") + implant,
                  self.gate_cut + self.licon + rule("poly_licon_to_diff"))
        self.gap = kit.up((gap + 50) / 1000)  # 50 nm more than the tightest rule, for the met1 gate line
        self.width = self.w + self.gap
        style = "_dummy" if dummy else "" if gate_line else "_pad"
        self.name = f"{'p' if polarity == 'p' else 'n'}mos_w{width:g}_l{length:g}{style}".replace(".", "p")

    def template(self):
        kit, rule = self.kit, self.kit.rule
        shapes, pins = [], {}
        w, l, m, end = self.w, self.l, self.margin, self.end
        bottom_cut = (m + rule("diff_enclose_licon_one"), m + rule("diff_enclose_licon_one") + self.licon)
        gate = (bottom_cut[1] + rule("licon_to_gate"), bottom_cut[1] + rule("licon_to_gate") + l)
        top_cut = (gate[1] + rule("licon_to_gate"), gate[1] + rule("licon_to_gate") + self.licon)

        # DEVICE
        shapes.append(Shape("diff", (0, m, w, m + l + 2 * end)))
        implant = "psdm" if self.polarity == "p" else "nsdm"
        shapes.append(Shape(implant, (-rule("implant_enclose_diff"), 0, w + rule("implant_enclose_diff"), self.height)))
        gate_cut_x = (w + self.gate_cut, w + self.gate_cut + self.licon)
        pad_right = gate_cut_x[1] + rule("poly_enclose_licon_one")
        shapes.append(Shape("poly", (-rule("poly_endcap"), gate[0], pad_right, gate[1])))
        middle = (gate[0] + gate[1]) // 2
        middle -= middle % 5
        gate_cut_y = (middle - self.licon // 2 - 5, middle - self.licon // 2 - 5 + self.licon)
        pad = (gate_cut_y[0] - rule("poly_enclose_licon"), gate_cut_y[1] + rule("poly_enclose_licon"))
        if pad[0] < gate[0] or pad[1] > gate[1]:
            # A short gate is widened into a pad around its contact, clear of the diffusion.
            shapes.append(Shape("poly", (w + self.gate_cut - rule("poly_enclose_licon_one"), min(pad[0], gate[0]),
                                         pad_right, max(pad[1], gate[1]))))
        shapes.append(Shape("licon", (gate_cut_x[0], gate_cut_y[0], gate_cut_x[1], gate_cut_y[1])))
        npc = rule("npc_enclose_poly_licon")
        shapes.append(Shape("npc", (gate_cut_x[0] - npc, gate_cut_y[0] - npc, gate_cut_x[1] + npc, gate_cut_y[1] + npc)))

        # DIFFUSION CONTACTS
        xs = cuts(rule("diff_enclose_licon_one"), w - rule("diff_enclose_licon_one"), self.licon, self.licon_space)
        for row in (bottom_cut, top_cut):
            for x in xs:
                shapes.append(Shape("licon", (x, row[0], x + self.licon, row[1])))
        li_left = xs[0] - rule("li_enclose_licon_one")
        li_right = xs[-1] + self.licon + rule("li_enclose_licon_one")

        if self.dummy:
            # TIES ON LI
            for row in (bottom_cut, top_cut):
                shapes.append(Shape("li", (li_left, row[0], gate_cut_x[1], row[1])))
            shapes.append(Shape("li", (gate_cut_x[0], 0, gate_cut_x[1], self.height)))
            pins["tie"] = [(gate_cut_x[0], 0, gate_cut_x[1], self.height)]
        else:
            # STRAPS ON MET1
            mcon, mcon_space = rule("mcon_size"), rule("mcon_space")
            strap_left = self.kit.up(0.15)
            strap_right = w - strap_left
            one = rule("met1_enclose_mcon_one")
            mx = cuts(max(li_left, strap_left + one), min(li_right, strap_right - one), mcon, mcon_space)
            enclose = rule("met1_enclose_mcon")
            for row, edge in ((bottom_cut, "bottom"), (top_cut, "top")):
                shapes.append(Shape("li", (li_left, row[0], li_right, row[1])))
                for x in mx:
                    shapes.append(Shape("mcon", (x, row[0], x + mcon, row[1])))
                box = (strap_left, 0, strap_right, row[1] + enclose) if edge == "bottom" else \
                      (strap_left, row[0] - enclose, strap_right, self.height)
                shapes.append(Shape("met1", box))
                pins[edge] = [box]
            li_pad = (gate_cut_x[0], gate_cut_y[0] - 100, gate_cut_x[1], gate_cut_y[1] + 100)
            shapes.append(Shape("li", li_pad))
            shapes.append(Shape("mcon", (gate_cut_x[0], gate_cut_y[0], gate_cut_x[1], gate_cut_y[1])))
            one = rule("met1_enclose_mcon_one")
            if self.gate_line:
                line = (gate_cut_x[0] - one, 0, gate_cut_x[1] + one, self.height)
            else:
                line = (gate_cut_x[0] - one, gate_cut_y[0] - one, gate_cut_x[1] + one, gate_cut_y[1] + one)
            shapes.append(Shape("met1", line))
            pins["gate"] = [line]
        return Template(self.name, self.width, self.height, shapes, pins)
