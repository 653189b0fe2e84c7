from ..devices import TapStrip
from ..placement import Cell, Device, Guard, Transform


class GuardRing:
    """Closed tap rings around a cell's bounding box.

    Kind 'deep' puts deep n-well under everything inside, with an n-well ring on its edge tapped to the supply,
    and a p-tap ring just inside it that ties the isolated p-well to well_net. The content keeps the n-well
    spacing from the outer ring, so an n-well of its own stays an island inside.
    """

    def __init__(self, kit, content, kind="deep", supply="avdd", well_net="avss", clearance=0.5, name=None):
        if kind not in kit.ring_kinds:
            raise ValueError(f"kit {kit.name} has no ring kind {kind!r} (it has {', '.join(kit.ring_kinds) or 'none'})")
        self.kit, self.content, self.kind = kit, content, kind
        self.supply, self.well_net = supply, well_net
        self.clearance = max(kit.up(clearance), kit.rule("nwell_space"))
        self.name = name or f"{content.name}_ring"

    def rectangle(self, cell, box, kind, net, prefix):
        """Four tap strips on the edges of box, as one closed ring of diffusion, li and met1."""
        kit = self.kit
        x0, y0, x1, y1 = box
        thick = TapStrip(kit, kind, 1000).thick
        level = TapStrip(kit, kind, x1 - x0).template()
        upright = TapStrip(kit, kind, y1 - y0 - 2 * thick, upright=True, inset=kit.up(0.3)).template()
        pieces = ((f"{prefix}_bottom", level, x0, y0), (f"{prefix}_top", level, x0, y1 - thick),
                  (f"{prefix}_left", upright, x0, y0 + thick), (f"{prefix}_right", upright, x1 - thick, y0 + thick))
        for name, template, x, y in pieces:
            cell.add(Device(name, f"{kind}tap", {"t": net}, "ring", template=template, at=Transform(x, y)))

        # Sides joined to top and bottom
        strap, li = level.pins["t"][0], level.pins["li"][0]
        for x in (x0, x1 - thick):
            cell.draw("met1", (x + strap[1], y0 + strap[1], x + strap[3], y1 - thick + strap[3]), net)
            cell.draw("li", (x + li[1], y0 + li[1], x + li[3], y1 - thick + li[3]), net)
        return [(x + strap[1], x + strap[3]) for x in (x0, x1 - thick)]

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

        # N-TAP RING ON THE N-WELL, P-TAP RING INSIDE IT
        self.outer = self.rectangle(cell, (x0 + tap_at, y0 + tap_at, x1 - tap_at, y1 - tap_at), "n", self.supply, "ring")
        gap = rule("ptap_to_nwell") + kit.up(0.12)
        hole = self.hole
        self.inner = self.rectangle(cell, (hole[0] + gap, hole[1] + gap, hole[2] - gap, hole[3] - gap), "p",
                                    self.well_net, "well")
        if hole[0] + gap + tap_thick + kit.up(0.3) > inner[0]:
            raise AssertionError(f"{self.name}: no room for the p-tap ring inside the n-well ring")
        self.tap_at, self.tap_thick, self.width = tap_at, tap_thick, width
        cell.guards.append(Guard(self.name, self.kind, (self.supply, self.well_net), self.box))
        return cell
