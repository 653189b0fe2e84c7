import math

from ..kit import KitError, SizeError, check_whole, shown
from ..placement import Device, Shape, Template, Transform
from .mos import cuts

RULES = ("res_length_min", "res_space", "res_slot_width", "res_slot_length", "res_slot_space", "rpm_width",
         "rpm_enclose_res", "psdm_enclose_res", "npc_enclose_res", "li_enclose_licon_one", "li_space", "mcon_size",
         "mcon_space", "met1_enclose_mcon", "met1_enclose_mcon_one", "met1_space")
LAYERS = ("poly", "poly_res", "rpm", "psdm", "npc", "licon", "li", "mcon", "met1")


def width_code(width):
    """0.35 becomes 0p35, as in the names of the kit's fixed-width models."""
    return f"{width:.2f}".replace(".", "p")


class PolyResistor:
    """The kit's p+ poly resistor as straight segments side by side, joined head to head on met1 into one series resistor.

    Every segment is one device of the kit's fixed-width model, with l the length of its poly.res marker, which is
    how Magic extracts it. Give a target resistance (with or without a segment count), or a segment length and count.
    Without a count, the count that draws the squarest outline is taken.
    """

    def __init__(self, kit, width, segments=None, length=None, resistance=None):
        missing = [f"rule {key}" for key in RULES if key not in kit.rules]
        missing += [f"layer {layer}" for layer in LAYERS if layer not in kit.layers]
        missing += ["model resistor"] * ("resistor" not in kit.models)
        if missing:
            raise KitError(f"kit {kit.name}: a poly resistor needs {', '.join(missing)}")
        if (length is None) == (resistance is None):
            raise ValueError("a poly resistor takes either a length and segment count or a resistance")
        if length is not None and segments is None:
            raise ValueError("a segment length needs a segment count")
        self.kit = kit
        self.code = self.check_width(width)
        self.model = f"{kit.model('resistor')}_{self.code}"
        self.w = kit.nm(width)
        self.layout()

        if segments is not None:
            check_whole("segments", segments)
            if segments < 1:
                raise SizeError("segments", f"{segments} is under 1")
        if length is not None:
            self.segments = segments
            self.l = kit.check_size("length", length, "res_length_min", "resistor length")
        else:
            self.segments, self.l = self.fit(resistance, segments)
        self.name = f"pres_{self.code}_l{shown(self.l / 1000)}".replace(".", "p")

    def check_width(self, width):
        kit = self.kit
        offered = {key[len("res_width_"):]: rule for key, rule in kit.rules.items() if key.startswith("res_width_")}
        if isinstance(width, bool) or not isinstance(width, (int, float)) or not math.isfinite(width):
            raise SizeError("width", f"{width!r} is not a width in um")
        for code, rule in offered.items():
            if kit.nm(width) == kit.nm(rule.value):
                if f"res_slots_{code}" not in kit.rules:
                    raise KitError(f"kit {kit.name}: no rule res_slots_{code} for the resistor of width {rule.value:g} um")
                return code
        names = ", ".join(f"{rule.value:g} ({rule.name})" for rule in offered.values())
        raise SizeError("width", f"{shown(width)} um is not a width of the kit's resistor model, which offers {names or 'none'}")

    def layout(self):
        """Slots, head length and segment pitch, in database units."""
        kit, rule = self.kit, self.kit.rule
        self.slot, self.slot_length = rule("res_slot_width"), rule("res_slot_length")
        self.border = rule("li_enclose_licon_one")
        self.slots = cuts(self.border, self.w - self.border, self.slot, rule("res_slot_space"))
        wanted = kit.rules[f"res_slots_{self.code}"]
        if len(self.slots) != int(wanted.value):
            raise KitError(f"kit {kit.name}: {len(self.slots)} licon slots fit the {self.w / 1000:g} um head, "
                           f"but {wanted.name} allows {wanted.value:g}")
        self.head = self.slot_length + self.border  # poly past the marker, as Magic's xpc extension (licon.1c + li.5) wants
        edges = self.slots[0] + self.w - self.slots[-1] - self.slot
        gap = max(rule("res_space"), rule("res_slot_space") - edges, rule("li_space"), rule("met1_space"))
        self.margin = kit.up(gap / 2 / 1000)
        self.pitch = self.w + 2 * self.margin

    def fit(self, resistance, segments):
        """(segments, segment length in nm) for a target in ohm at tt and 27 C."""
        kit = self.kit
        if isinstance(resistance, bool) or not isinstance(resistance, (int, float)) or not math.isfinite(resistance) \
                or resistance <= 0:
            raise SizeError("resistance", f"{resistance!r} is not a positive resistance in ohm")
        keys = [f"res_{self.code}_per_um", f"res_{self.code}_per_segment"]
        if any(key not in kit.resistance for key in keys):
            raise KitError(f"kit {kit.name}: no resistance {' or '.join(keys)} for the {self.code} resistor")
        per_um, per_segment = (kit.resistance[key].value for key in keys)
        least = kit.rules["res_length_min"]

        def length(count):
            return kit.snap(kit.nm((resistance / count - per_segment) / per_um))

        if segments is not None:
            if length(segments) < kit.nm(least.value):
                raise SizeError("resistance", f"{shown(resistance)} ohm in {segments} segments makes each shorter than "
                                              f"the kit's least resistor length, {least.value:g} um ({least.name})")
            return segments, length(segments)
        counts = [count for count in range(1, 1000) if length(count) >= kit.nm(least.value)]
        if not counts:
            raise SizeError("resistance", f"{shown(resistance)} ohm is under one segment of the kit's least resistor "
                                          f"length, {least.value:g} um ({least.name})")
        best = min(counts, key=lambda count: abs(math.log(count * self.pitch / (2 * self.head + length(count)))))
        return best, length(best)

    def nominal(self):
        """Resistance in ohm at tt and 27 C, from the kit's figures for the width."""
        table = self.kit.resistance
        per_um, per_segment = table[f"res_{self.code}_per_um"].value, table[f"res_{self.code}_per_segment"].value
        return self.segments * (per_segment + per_um * self.l / 1000)

    def outline(self):
        """Extent of the drawn resistor, rpm included, from its origin."""
        extent = self.template().extent()
        return extent[0], extent[1], (self.segments - 1) * self.pitch + extent[2], extent[3]

    def template(self):
        """One segment, poly upright, with its heads contacted up to met1."""
        rule = self.kit.rule
        w, l, x0, head = self.w, self.l, self.margin, self.head
        top = 2 * head + l
        shapes = []

        # BODY, MARKERS AND IMPLANTS
        shapes.append(Shape("poly", (x0, 0, x0 + w, top)))
        shapes.append(Shape("poly_res", (x0, head, x0 + w, head + l)))
        side = max(rule("rpm_enclose_res"), self.kit.up((rule("rpm_width") - w) / 2 / 1000))
        end = rule("rpm_enclose_res")
        shapes.append(Shape("rpm", (x0 - side, -end, x0 + w + side, top + end)))
        # Implant and nitride opening span the whole pitch, so that abutted segments share one of each.
        for layer, enclose in (("psdm", rule("psdm_enclose_res")), ("npc", rule("npc_enclose_res"))):
            shapes.append(Shape(layer, (min(0, x0 - enclose), -enclose, max(self.pitch, x0 + w + enclose), top + enclose)))

        # HEADS
        pins = {}
        mcon, one = rule("mcon_size"), rule("met1_enclose_mcon_one")
        for key, low, high in (("bottom", head - self.slot_length, head), ("top", head + l, head + l + self.slot_length)):
            for x in self.slots:
                shapes.append(Shape("licon", (x0 + x, low, x0 + x + self.slot, high)))
            shapes.append(Shape("li", (x0, low - self.border, x0 + w, high + self.border)))
            rows = cuts(low, high, mcon, rule("mcon_space"))
            for x in self.slots:
                left = x0 + x + (self.slot - mcon) // 2
                left -= left % 5
                for y in rows:
                    shapes.append(Shape("mcon", (left, y, left + mcon, y + mcon)))
            first = x0 + self.slots[0] + (self.slot - mcon) // 2
            last = x0 + self.slots[-1] + (self.slot - mcon) // 2
            first, last = first - first % 5, last - last % 5
            strap = (first - one, rows[0] - rule("met1_enclose_mcon"), last + mcon + one, rows[-1] + mcon + rule("met1_enclose_mcon"))
            shapes.append(Shape("met1", strap))
            pins[key] = [strap]
        return Template(self.name, self.pitch, top, shapes, pins)

    def add(self, cell, name, ends, body, x=0, y=0):
        """Segments NAME_1 to NAME_n from (x, y) to the right, between the nets ends, on the body net.

        Returns the met1 pins of the two ends, as {first end: box, second end: box} in the cell's frame.
        """
        if len(ends) != 2 or ends[0] == ends[1]:
            raise ValueError(f"resistor {name} needs two different end nets, not {ends}")
        template = self.template()
        nets = [ends[0]] + [f"{name}_n{index}" for index in range(1, self.segments)] + [ends[1]]
        for index in range(self.segments):
            cell.add(Device(f"{name}_{index + 1}", "resistor", {"r0": nets[index], "r1": nets[index + 1], "b": body},
                            params={"l": self.l / 1000}, template=template,
                            at=Transform(x + index * self.pitch, y), model=self.model))

        # JOINS, TOP AND BOTTOM IN TURN
        def head(index, key):
            box = template.pins[key][0]
            return (box[0] + x + index * self.pitch, box[1] + y, box[2] + x + index * self.pitch, box[3] + y)

        for index in range(1, self.segments):
            key = "top" if index % 2 else "bottom"
            left, right = head(index - 1, key), head(index, key)
            cell.draw("met1", (left[0], left[1], right[2], right[3]), nets[index])
        last = "top" if self.segments % 2 else "bottom"
        return {ends[0]: head(0, "bottom"), ends[1]: head(self.segments - 1, last)}
