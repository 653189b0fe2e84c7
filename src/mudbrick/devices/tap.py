from ..placement import Shape, Template
from .mos import cuts


class TapStrip:
    """A well or substrate tap of one length (nm), contacted up to met1 along its whole length."""

    def __init__(self, kit, kind, length, upright=False, inset=0):
        if kind not in ("n", "p"):
            raise ValueError(f"tap kind {kind!r} is n or p")
        self.kit, self.kind, self.upright = kit, kind, upright
        self.inset = kit.snap(inset)
        self.length = kit.snap(length)
        rule = kit.rule
        self.along = rule("tap_enclose_licon_one")
        self.across = kit.up(0.12)
        self.thick = rule("licon_size") + 2 * self.across
        self.name = f"{kind}tap_{self.length}{'_up' if upright else ''}"

    def template(self):
        rule = self.kit.rule
        licon = rule("licon_size")
        length, thick = self.length, self.thick
        boxes = []
        implant = rule("implant_enclose_diff")
        boxes.append(("tap", (0, 0, length, thick)))
        boxes.append(("nsdm" if self.kind == "n" else "psdm", (-implant, -implant, length + implant, thick + implant)))
        low, high = self.across, self.across + licon
        xs = cuts(self.along + self.inset, length - self.along - self.inset, licon, rule("licon_space"))
        for x in xs:
            boxes.append(("licon", (x, low, x + licon, high)))
        li_one = rule("li_enclose_licon_one")
        boxes.append(("li", (xs[0] - li_one, low, xs[-1] + licon + li_one, high)))
        mcon = rule("mcon_size")
        for x in cuts(xs[0] - li_one, xs[-1] + licon + li_one, mcon, rule("mcon_space")):
            boxes.append(("mcon", (x, low, x + mcon, high)))
        # A strap wide enough for a via1 on it, so a tap strip can be reached from met2 anywhere along it
        enclose = max(rule("met1_enclose_mcon"), (rule("via1_size") + 2 * rule("met1_enclose_via1_one") - licon + 1) // 2)
        enclose += enclose % 5
        strap = (0, low - enclose, length, high + enclose)
        boxes.append(("met1", strap))
        pins = {"t": [strap], "li": [(xs[0] - li_one, low, xs[-1] + licon + li_one, high)]}

        if self.upright:
            flip = lambda box: (box[1], box[0], box[3], box[2])
            boxes = [(layer, flip(box)) for layer, box in boxes]
            pins = {key: [flip(box) for box in value] for key, value in pins.items()}
            return Template(self.name, thick, length, [Shape(layer, box) for layer, box in boxes], pins)
        return Template(self.name, length, thick, [Shape(layer, box) for layer, box in boxes], pins)
