from ..devices import TapStrip
from ..placement import Cell, Device, Guard, Transform
from .unit_array import UnitArray


class GuardRing:
    """Closed tap rings around the bounding box of an array, or of a Cell that carries its kit.

    Kind 'deep' puts deep n-well under everything inside, with an n-well ring on its edge tapped to the supply,
    and a p-tap ring just inside it that ties the isolated p-well to the well net. The content keeps the n-well
    spacing from the outer ring, so an n-well of its own stays an island inside. A digital kind (the kit's
    digital_ring_kinds, 'plain' on SKY130) draws the same two rings with no deep n-well, so the well net inside is
    the substrate.

    An array's tap strips on the well net are linked on met1 to the p-tap ring, and those on the supply on met2
    across it to the n-tap ring. The ring then exports the array's ports with its own two nets. A Cell is placed
    as it is, and its block links and labels it.
    """

    def __init__(self, content, supply="avdd", well="avss", kind=None, clearance=0.5, name=None):
        """clearance (um) from the content to the ring's n-well, at least the n-well spacing, or a tuple (left,
        bottom, right, top) taken as it is."""
        if not isinstance(content, (UnitArray, Cell)):
            raise ValueError(f"a guard ring holds an array or a Cell, not {type(content).__name__}")
        kit = content.kit
        if kit is None:
            raise ValueError(f"{content.name}: a guard ring needs content that carries its kit")
        if kind is None:
            if not kit.ring_kinds:
                raise ValueError(f"kit {kit.name} has no ring kinds")
            kind = kit.ring_kinds[0]
        kinds = kit.ring_kinds + kit.digital_ring_kinds
        if kind not in kinds:
            raise ValueError(f"kit {kit.name} has no ring kind {kind!r} (it has {', '.join(kinds) or 'none'})")
        if isinstance(content, UnitArray):
            # Every n-well inside deep n-well joins it, and the p-well inside is the p-tap ring's.
            own = {"p": supply, "n": well}[content.polarity]
            if content.devices.body != own:
                raise ValueError(f"{content.name}: a {content.polarity}MOS body inside a {kind} ring is {own}, "
                                 f"not {content.devices.body}")
        self.kit, self.content, self.kind = kit, content, kind
        self.buried = kind not in kit.digital_ring_kinds
        self.supply, self.well = supply, well
        if isinstance(clearance, tuple):
            # Left, bottom, right and top are taken as given, because the content answers for its own n-well spacing
            self.clearance = tuple(kit.snap(kit.nm(value)) for value in clearance)
        else:
            self.clearance = (max(kit.up(clearance), kit.rule("nwell_space")),) * 4
        self.name = name or f"{content.name}_ring"

    def rectangle(self, cell, box, kind, net, prefix):
        return tap_rectangle(self.kit, cell, box, kind, net, prefix)

    def cell(self):
        kit, rule = self.kit, self.kit.rule
        array = isinstance(self.content, UnitArray)
        content = self.content.cell() if array else self.content
        inner = content.bbox()
        tap_thick = TapStrip(kit, "n", 1000).thick
        if self.buried:
            outside = rule("nwell_over_dnwell_out")
            tap_at = outside + kit.up(0.1)
            width = max(outside + rule("nwell_over_dnwell_in"), tap_at + tap_thick + rule("nwell_enclose_ntap"))
        else:
            tap_at = rule("nwell_enclose_ntap")
            width = max(rule("nwell_width"), tap_at + tap_thick + rule("nwell_enclose_ntap"))
        width = kit.up(width / 1000)
        left, bottom, right, top = self.clearance
        x0, y0 = inner[0] - left - width, inner[1] - bottom - width
        x1, y1 = inner[2] + right + width, inner[3] + top + width
        x0, y0, x1, y1 = kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1)
        self.box = (x0, y0, x1, y1)
        self.hole = (x0 + width, y0 + width, x1 - width, y1 - width)

        cell = Cell(self.name, kit)
        # Placed without a name, so the content's devices keep theirs and the ring adds no level to the path
        cell.place("", content)

        # WELLS
        if self.buried:
            cell.draw("dnwell", (x0 + outside, y0 + outside, x1 - outside, y1 - outside), self.supply)
        for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                    (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)):
            cell.draw("nwell", box, self.supply)

        # N-TAP RING ON THE N-WELL, P-TAP RING INSIDE IT
        self.outer = self.rectangle(cell, (x0 + tap_at, y0 + tap_at, x1 - tap_at, y1 - tap_at), "n", self.supply, "ring")
        gap = rule("ptap_to_nwell") + kit.up(0.12)
        hole = self.hole
        self.well_box = (hole[0] + gap, hole[1] + gap, hole[2] - gap, hole[3] - gap)  # outer edge of the p-tap ring
        self.inner = self.rectangle(cell, self.well_box, "p", self.well, "well")
        if hole[0] + gap + tap_thick + kit.up(0.3) > inner[0]:
            raise AssertionError(f"{self.name}: no room for the p-tap ring inside the n-well ring")
        self.tap_at, self.tap_thick, self.width = tap_at, tap_thick, width
        cell.guards.append(Guard(self.name, self.kind, (self.supply, self.well), self.box))
        if array:
            self.link(cell, self.content.taps)
            for label in content.labels:
                cell.label(label.text, label.layer, label.x, label.y)
            middle = (x0 + x1) // 2
            middle -= middle % kit.step
            cell.label(self.supply, "met1_label", middle, y1 - tap_at - tap_thick // 2)
            cell.label(self.well, "met1_label", middle, hole[3] - gap - tap_thick // 2)
            cell.port(*content.ports, self.supply, self.well)
        return cell

    def link(self, cell, taps):
        """Tap strips of the content (net, met1 box) to the ring of their net."""
        up, size = self.kit.up, self.kit.rule("via1_size")
        inner_left, inner_right = self.inner[0][0], self.inner[1][1]
        outer_left, outer_right = (sum(self.outer[0]) // 2, sum(self.outer[1]) // 2)
        step = self.kit.step
        outer_left, outer_right = outer_left - outer_left % step, outer_right - outer_right % step
        for net, (left, low, right, high) in taps:
            if net == self.well:
                cell.draw("met1", (inner_left, low, left + up(0.2), high), net)
                cell.draw("met1", (right - up(0.2), low, inner_right, high), net)
            elif net == self.supply:
                middle = (low + high) // 2
                middle -= middle % step
                for x, end in ((left + up(0.2), outer_left), (right - up(0.2), outer_right)):
                    for at in (x, end):
                        cell.draw("via1", (at - size // 2, middle - size // 2, at - size // 2 + size, middle - size // 2 + size), net)
                    cell.draw("met2", (min(x, end) - up(0.16), middle - up(0.16), max(x, end) + up(0.16), middle + up(0.16)), net)


def tap_rectangle(kit, cell, box, kind, net, prefix):
    """Four tap strips on the edges of box, as one closed ring of diffusion, li and met1.

    Returns the x spans of the met1 of the left and right sides.
    """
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
