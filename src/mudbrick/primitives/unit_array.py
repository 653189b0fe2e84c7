from ..devices import TapStrip, UprightMos
from ..kit import SizeError, check_whole
from ..placement import Cell, Device, Transform
from ..tiler import Tiler


class UnitArray:
    """Unit transistors in columns, each column one series chain, closed by dummy rows and columns.

    order gives the owner of every active column. A chain runs from the rail (top for pMOS, bottom for nMOS) to
    its owner's end net, which leaves the array on a met2 stub at the other edge. Tap strips run along the top
    and bottom, the dummies are tied to them on li, and the gate lines are joined on met2 over the rail-side dummy row.
    """

    def __init__(self, kit, polarity, width, length, order, series, dummies, name, gate, rail, body, ends):
        label = name.rstrip("_")
        check_whole(f"{label}: series", series)
        check_whole(f"{label}: dummies", dummies)
        if series < 1 or not order:
            raise ValueError(f"{label}: an array needs at least one row and one column")
        if dummies < 1:
            raise ValueError(f"{label}: an array needs at least one dummy row and column, which carry its gate bus and tap ties")
        self.kit, self.polarity, self.order, self.series, self.dummies = kit, polarity, list(order), series, dummies
        self.name, self.gate, self.rail, self.body, self.end_nets = name, gate, rail, body, ends
        self.width, self.length = width, length
        self.unit = UprightMos(kit, polarity, width, length).template()
        self.dummy = UprightMos(kit, polarity, width, length, dummy=True).template()
        self.rail_side = "top" if polarity == "p" else "bottom"
        self.ends = []

        # The middle row must lie within the latch-up distance of the tap strips above and below
        self.gap = kit.up(0.3)
        rows = series + 2 * dummies
        farthest = self.gap + (rows * self.unit.height) // 2
        if farthest > kit.rule("tap_reach"):
            reach = kit.rules["tap_reach"]
            raise SizeError(label, f"has {rows} rows of {self.unit.height / 1000:g} um, which put units {farthest / 1000:.2f} um "
                                   f"from its tap strips, past the kit's {reach.value:g} um ({reach.name})")
        self.columns, self.rows = len(self.order) + 2 * dummies, rows
        self.span = self.columns * self.unit.width

    def node(self, column, index):
        owner = self.order[column]
        if index == 0:
            return self.end_nets[owner] if self.rail_side == "top" else self.rail
        if index == self.series:
            return self.rail if self.rail_side == "top" else self.end_nets[owner]
        return f"{self.name}{owner}_c{column}_{index}"

    def cell(self):
        kit, rule = self.kit, self.kit.rule
        cell = Cell(self.name)
        tiler = Tiler(kit)
        unit, dummy = self.unit, self.dummy
        width, height = tiler.pitch(unit)
        if (dummy.width, dummy.height) != (width, height):
            raise AssertionError("a dummy must have the boundary of the unit it stands beside")
        d, active = self.dummies, len(self.order)
        columns, rows, gap = self.columns, self.rows, self.gap
        tap = TapStrip(kit, "n" if self.polarity == "p" else "p", columns * width).template()
        grid_y = tap.height + gap
        top_tap_y = grid_y + rows * height + gap
        self.height = top_tap_y + tap.height
        kind = "pfet" if self.polarity == "p" else "nfet"
        tap_kind = "ntap" if self.polarity == "p" else "ptap"
        params = {"w": self.width, "l": self.length}

        # TAPS
        for index, y in enumerate((0, top_tap_y)):
            cell.add(Device(f"tap{index}", tap_kind, {"t": self.rail}, "tap", template=tap, at=tiler.at(0, y)))

        # UNITS
        for column, row, at in tiler.grid(unit, columns, rows, 0, grid_y):
            inside = d <= column < d + active and d <= row < d + self.series
            if not inside:
                terminals = {"d": self.rail, "g": self.rail, "s": self.rail, "b": self.body}
                cell.add(Device(f"dummy_r{row}_c{column}", kind, terminals, "dummy", rail=self.rail, params=params,
                                template=dummy, at=at))
                continue
            position = row - d
            below, above = self.node(column - d, position), self.node(column - d, position + 1)
            source, drain = (above, below) if self.rail_side == "top" else (below, above)
            terminals = {"d": drain, "g": self.gate, "s": source, "b": self.body}
            cell.add(Device(f"r{position}_c{column - d}", kind, terminals, params=params, template=unit, at=at,
                            group=str(self.order[column - d])))

        # DUMMY TIES TO THE TAP STRIPS
        tie = dummy.pins["tie"][0]
        tap_li = tap.pins["li"][0]
        for column in range(columns):
            x = column * width
            cell.draw("li", (x + tie[0], tap_li[1], x + tie[2], grid_y), self.rail)
            cell.draw("li", (x + tie[0], grid_y + rows * height, x + tie[2], top_tap_y + tap_li[3]), self.rail)

        # RAIL STRAPS, GATE LINES AND END STUBS
        strap = unit.pins["top"][0]
        line = unit.pins["gate"][0]
        active_low, active_high = grid_y + d * height, grid_y + (d + self.series) * height
        tap_metal = tap.pins["t"][0]
        via, space = rule("via1_size"), rule("met2_enclose_via1_one")
        if self.rail_side == "top":
            rail_strap = (active_high, top_tap_y + tap_metal[3])
            bus_y = (active_high + top_tap_y) // 2
            gate_line = (active_high, bus_y + via // 2 + space)
        else:
            rail_strap = (tap_metal[1], active_low)
            bus_y = (grid_y + active_low) // 2
            gate_line = (bus_y - via // 2 - space, active_low)
        bus_y -= bus_y % 5
        first, last = d * width + line[0], (d + active - 1) * width + line[2]
        self.bus = (first, bus_y - via // 2 - space, last, bus_y + via // 2 + space)
        cell.draw("met2", self.bus, self.gate)
        stub_half = kit.up(0.15)
        for index, owner in enumerate(self.order):
            x = (index + d) * width
            cell.draw("met1", (x + strap[0], rail_strap[0], x + strap[2], rail_strap[1]), self.rail)
            cell.draw("met1", (x + line[0], gate_line[0], x + line[2], gate_line[1]), self.gate)
            centre = x + (line[0] + line[2]) // 2
            cell.draw("via1", (centre - via // 2, bus_y - via // 2, centre - via // 2 + via, bus_y - via // 2 + via), self.gate)

            middle = x + (strap[0] + strap[2]) // 2
            middle -= middle % 5
            if self.rail_side == "top":
                via_y = active_low + kit.up(0.12)
                stub = (middle - stub_half, 0, middle + stub_half, via_y + via + space)
            else:
                via_y = active_high - kit.up(0.12) - via
                stub = (middle - stub_half, via_y - space, middle + stub_half, self.height)
            cell.draw("via1", (middle - via // 2, via_y, middle - via // 2 + via, via_y + via), self.end_nets[owner])
            cell.draw("met2", stub, self.end_nets[owner])
            self.ends.append((owner, middle))

        # SIDE STRAPS JOINING THE TAP STRIPS
        half = kit.up(0.15)
        for x in (width // 2, self.span - width // 2):
            x -= x % 5
            cell.draw("met2", (x - half, tap_metal[1], x + half, top_tap_y + tap_metal[3]), self.rail)
            for y in ((tap_metal[1] + tap_metal[3]) // 2, top_tap_y + (tap_metal[1] + tap_metal[3]) // 2):
                y -= y % 5
                cell.draw("via1", (x - via // 2, y - via // 2, x - via // 2 + via, y - via // 2 + via), self.rail)
        self.tap_metal = [(tap_metal[1], tap_metal[3]), (top_tap_y + tap_metal[1], top_tap_y + tap_metal[3])]

        # WELL
        if self.polarity == "p":
            margin = kit.up(0.3)
            cell.draw("nwell", (-margin, -margin, self.span + margin, self.height + margin), self.body)
        return cell
