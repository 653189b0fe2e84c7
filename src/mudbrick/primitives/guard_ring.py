from ..devices import TapStrip
from ..placement import Cell, Device, Guard, Transform


class GuardRing:
    """A closed tap ring around a cell's bounding box.

    Kind 'deep' puts deep n-well under everything inside, with an n-well ring on its edge tapped to the supply;
    the p-well inside is isolated and is tapped to well_net by the content's own tap strips.
    """

    def __init__(self, kit, content, kind="deep", supply="avdd", well_net="avss", clearance=0.5, name=None):
        if kind not in kit.ring_kinds:
            raise ValueError(f"kit {kit.name} has no ring kind {kind!r} (it has {', '.join(kit.ring_kinds) or 'none'})")
        self.kit, self.content, self.kind = kit, content, kind
        self.supply, self.well_net = supply, well_net
        self.clearance = kit.up(clearance)
        self.name = name or f"{content.name}_ring"

    def cell(self):
        kit, rule = self.kit, self.kit.rule
        inner = self.content.bbox()
        outside = rule("nwell_over_dnwell_out")
        tap_thick = TapStrip(kit, "n", 1000).thick
        tap_at = outside + kit.up(0.1)
        width = max(outside + rule("nwell_over_dnwell_in"), tap_at + tap_thick + rule("nwell_enclose_ntap"))
        width = kit.up(width / 1000)
        x0, y0 = inner[0] - self.clearance - width, inner[1] - self.clearance - width
        x1, y1 = inner[2] + self.clearance + width, inner[3] + self.clearance + width
        x0, y0, x1, y1 = kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1)
        self.box = (x0, y0, x1, y1)
        self.hole = (x0 + width, y0 + width, x1 - width, y1 - width)

        cell = Cell(self.name)
        # The content's devices keep their own names: the ring adds no level to the path.
        cell.place("", self.content)

        # WELLS
        cell.draw("dnwell", (x0 + outside, y0 + outside, x1 - outside, y1 - outside), self.supply)
        for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                    (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)):
            cell.draw("nwell", box, self.supply)

        # TAP RING
        across = x1 - x0 - 2 * tap_at
        up = y1 - y0 - 2 * tap_at - 2 * tap_thick
        level = TapStrip(kit, "n", across).template()
        upright = TapStrip(kit, "n", up, upright=True, inset=kit.up(0.3)).template()
        pieces = (("ring_bottom", level, x0 + tap_at, y0 + tap_at), ("ring_top", level, x0 + tap_at, y1 - tap_at - tap_thick),
                  ("ring_left", upright, x0 + tap_at, y0 + tap_at + tap_thick),
                  ("ring_right", upright, x1 - tap_at - tap_thick, y0 + tap_at + tap_thick))
        for name, template, x, y in pieces:
            cell.add(Device(name, "ntap", {"t": self.supply}, "ring", template=template, at=Transform(x, y)))

        # SIDES JOINED TO TOP AND BOTTOM
        strap = level.pins["t"][0]
        li = level.pins["li"][0]
        for x in (x0 + tap_at, x1 - tap_at - tap_thick):
            cell.draw("met1", (x + strap[1], y0 + tap_at + strap[1], x + strap[3], y1 - tap_at - tap_thick + strap[3]), self.supply)
            cell.draw("li", (x + li[1], y0 + tap_at + li[1], x + li[3], y1 - tap_at - tap_thick + li[3]), self.supply)
        self.strap = strap[3] - strap[1]
        self.tap_at, self.tap_thick, self.width = tap_at, tap_thick, width
        cell.guards.append(Guard(self.name, self.kind, (self.supply, self.well_net), self.box))
        return cell
