from ..devices import TapStrip, UprightMos
from ..kit import SizeError, check_whole
from ..placement import Cell, Device
from ..tiler import Tiler


class UnitArray:
    """The chains of a Mirror or Pair in columns, rows units in each, closed by dummy rows and columns.

    A chain runs from the source at the rail side (top for pMOS, bottom for nMOS) to its owner's drain, which
    leaves the array on a met2 stub at the other edge. Tap strips on the body run along the top and bottom, and
    the dummies are tied to them on li. Over the rail-side dummy rows runs a met2 bus for each gate. A source on
    the body is strapped to the rail-side tap strip on met1, and any other source has a met2 bus over the source
    row of the chains' last units.

    Drains are joined inside the array. A drain on the body is strapped to the far tap strip, a drain on its own
    gate to the column's gate line, and any other drain on met3 tracks across its stubs. A drain on a source off
    the body rises on met3 from its track to the source bus. joined=False leaves the columns of an ordinary
    drain apart, for a block that joins them in its own channel.

    A folded chain takes two adjacent columns of rows / 2 units, joined by a met1 strap over the far dummy rows,
    so that its source and its drain both sit on the rail side. The drain column's stub then runs down the whole
    column to the far edge. fold=None folds exactly when an unfolded chain would put units past the kit's
    latch-up distance from the tap contacts.
    """

    def __init__(self, devices, rows=1, dummies=1, joined=True, fold=None):
        name = devices.name
        check_whole(f"{name}: rows", rows)
        check_whole(f"{name}: dummies", dummies)
        if rows < 1:
            raise ValueError(f"{name}: an array needs at least one row")
        if dummies < 1:
            raise ValueError(f"{name}: an array needs at least one dummy row and column, which carry its buses and tap ties")
        if fold not in (None, True, False):
            raise ValueError(f"{name}: fold {fold!r} is True, False or None (fold only where the tap distance needs it)")
        self.devices, self.kit, self.name = devices, devices.kit, name
        self.polarity, self.series, self.dummies, self.joined = devices.polarity, rows, dummies, joined
        kit, rule = self.kit, self.kit.rule
        flavour = {"threshold": devices.threshold, "marker": False}
        self.mos = UprightMos(kit, self.polarity, devices.w, devices.l, **flavour)
        self.unit = self.mos.template()
        self.dummy = UprightMos(kit, self.polarity, devices.w, devices.l, dummy=True, **flavour).template()
        self.rail_side = "top" if self.polarity == "p" else "bottom"
        self.ends = []

        # FOLDING
        # Every diffusion must lie within the latch-up distance of a tap contact above or below it. With an even
        # number of rows the farthest diffusion ends short of the middle by the unit's margin.
        self.gap = kit.up(0.3)
        reach = kit.needed_rule("a unit array", "tap_reach_grown")
        strip = TapStrip(kit, "n" if self.polarity == "p" else "p", self.unit.width).template()
        to_contact = strip.height - max(shape.box[3] for shape in strip.shapes if shape.layer == "licon")

        def farthest(drawn):
            total = drawn + 2 * dummies
            return to_contact + self.gap + (total * self.unit.height) // 2 - (self.mos.margin if total % 2 == 0 else 0)

        def past(drawn):
            return farthest(drawn) > kit.up(reach.value)

        if fold is None:
            fold = past(rows)
        if fold and rows % 2:
            unfolded = f", and unfolded they put units {farthest(rows) / 1000:.2f} um from its tap contacts, past the " \
                       f"kit's {reach.value:g} um ({reach.name})" if past(rows) else ""
            raise SizeError(f"{name}: rows", f"{rows} units in series can't fold into two columns of equal height{unfolded}")
        if fold and devices.source != devices.body:
            raise ValueError(f"{name}: a folded chain needs its source on the body ({devices.body}), not on "
                             f"{devices.source}, because its drain row would meet the source bus")
        self.fold = fold
        self.rows = rows // 2 if fold else rows
        total = self.rows + 2 * dummies
        if past(self.rows):
            shape = f"{total} rows" + (f" (chains of {rows} folded)" if fold else "")
            raise SizeError(name, f"has {shape} of {self.unit.height / 1000:g} um, which put units "
                                  f"{farthest(self.rows) / 1000:.2f} um from its tap contacts, past the kit's "
                                  f"{reach.value:g} um ({reach.name})")

        # COLUMNS
        # A folded chain in the right half is drawn as the mirror image of its twin on the left, drain column first.
        self.chains = self.column_order(devices.counts)
        self.order, self.chain_of, self.sides = [], [], []
        for index, owner in enumerate(self.chains):
            sides = ["source", "drain"] if fold else [None]
            if fold and 2 * index >= len(self.chains):
                sides.reverse()
            for side in sides:
                self.order.append(owner)
                self.chain_of.append(index)
                self.sides.append(side)
        self.columns, self.all_rows = len(self.order) + 2 * dummies, total
        self.span = self.columns * self.unit.width

        # FRAME
        height = self.unit.height
        self.tap = TapStrip(kit, "n" if self.polarity == "p" else "p", self.columns * self.unit.width).template()
        self.grid_y = self.tap.height + self.gap
        self.top_tap_y = self.grid_y + total * height + self.gap
        self.height = self.top_tap_y + self.tap.height
        self.active_low = self.grid_y + dummies * height
        self.active_high = self.active_low + self.rows * height
        self.edge = 0 if self.rail_side == "top" else self.height

        # BUSES ON THE RAIL SIDE
        source, body = devices.source, devices.body
        for owner, drain in enumerate(devices.drains):
            if drain in devices.gates and drain != devices.gates[owner]:
                raise ValueError(f"{name}: drain {drain} is the gate of another owner, which the array can't join")
        nets = list(dict.fromkeys(devices.gates))
        tap_metal = self.tap.pins["t"][0]
        half = rule("via1_size") // 2 + rule("met2_enclose_via1_one")
        if self.rail_side == "top":
            middle = (self.active_high + self.top_tap_y) // 2
            low, high = self.active_high, self.top_tap_y + tap_metal[1] - rule("met1_space")
            step = kit.up(0.5)
        else:
            middle = (self.grid_y + self.active_low) // 2
            low, high = tap_metal[3] + rule("met1_space"), self.active_low
            step = -kit.up(0.5)

        # A folded drain takes its via on the rail-side row, and its stub must stay clear of the gate buses.
        self.drain_via = kit.up(0.12)
        if fold:
            reach_in = self.drain_via - rule("met2_enclose_via1_one") - rule("met2_space")
            if self.rail_side == "top":
                low = max(low, self.active_high - reach_in)
            else:
                high = min(high, self.active_low + reach_in)
            middle = (low + high) // 2

        # A source off the body has its bus over the source row of the chains' last units, and the gate buses
        # are centred in what is left of the dummy rows.
        limit = self.active_high if self.rail_side == "top" else self.active_low
        source_y = {}
        if source != body:
            row = self.unit.pins["top"][0] if self.rail_side == "top" else self.unit.pins["bottom"][0]
            y = (row[1] + row[3]) // 2 + (self.active_high - height if self.rail_side == "top" else self.active_low)
            source_y[source] = y - y % 5
            if self.rail_side == "top":
                limit = source_y[source] - half
                low = max(low, source_y[source] + half + rule("met2_space"))
            else:
                limit = source_y[source] + half
                high = min(high, source_y[source] - half - rule("met2_space"))
            middle = (low + high) // 2
        middle -= middle % 5
        self.bus_y = {net: middle + (2 * index - len(nets) + 1) * step // 2 for index, net in enumerate(nets)}
        if min(self.bus_y.values()) - half < low or max(self.bus_y.values()) + half > high:
            raise SizeError(f"{name}: dummies", f"{dummies} leaves no room over the dummy rows for {len(nets)} gate buses "
                                                f"({', '.join(nets)})")
        self.bus_y.update(source_y)

        # FOLD STRAPS OVER THE FAR DUMMY ROWS
        # The bar keeps clear of the gate lines, which end at the edge of the active rows.
        bar = kit.up(0.3)
        if self.rail_side == "top":
            self.fold_bar = (self.active_low - 2 * bar, self.active_low - bar)
            room = self.fold_bar[0] - (tap_metal[3] + rule("met1_space"))
        else:
            self.fold_bar = (self.active_high + bar, self.active_high + 2 * bar)
            room = self.top_tap_y + tap_metal[1] - rule("met1_space") - self.fold_bar[1]
        if fold and room < 0:
            raise SizeError(f"{name}: dummies", f"{dummies} leaves no room over the far dummy rows for the fold straps")

        # JOINS OF THE DRAINS
        chains = {}
        for drain, count in zip(devices.drains, devices.counts):
            if drain not in devices.gates and drain != body:
                chains[drain] = chains.get(drain, 0) + count
        # The source's track comes last, so its riser to the bus crosses no other track.
        self.tracked = [drain for drain, count in chains.items() if drain != source and joined and count > 1]
        self.tracked += [source] if source in chains else []
        pitch, first = kit.up(0.65), kit.up(0.325)
        self.land = rule("via2_size") // 2 + rule("met2_enclose_via2_one")
        stub = kit.up(0.12) + rule("via1_size") + rule("met2_enclose_via1_one")
        if fold:
            # A folded stub already spans the column, so its tracks only have to stay below its drain via.
            stub = self.rows * height - stub
            limit = self.active_high if self.rail_side == "top" else self.active_low
        if self.rail_side == "top":
            self.track_y = {net: first + index * pitch for index, net in enumerate(self.tracked)}
            stub_end = max([self.active_low + stub] + [y + self.land for y in self.track_y.values()])
            clear = stub_end + rule("met2_space") <= limit
        else:
            self.track_y = {net: self.height - first - index * pitch for index, net in enumerate(self.tracked)}
            stub_end = min([self.active_high - stub] + [y - self.land for y in self.track_y.values()])
            clear = stub_end - rule("met2_space") >= limit
        if not clear:
            raise SizeError(f"{name}: rows", f"{rows} leaves no room for the met3 joins of {len(self.tracked)} drains")

    def column_order(self, counts):
        """Owner of each chain, with every owner's chains side by side. A folded chain is one place in this order."""
        return [owner for owner, count in enumerate(counts) for _ in range(count)]

    def node(self, column, index):
        """Net at the boundary index (from the bottom) of an active column."""
        owner, side = self.order[column], self.sides[column]
        drain, source = self.devices.drains[owner], self.devices.source
        rail = self.rows if self.rail_side == "top" else 0
        far = self.rows - rail
        if side is None:
            if index == rail:
                return source
            if index == far:
                return drain
        elif index == rail:
            return source if side == "source" else drain
        elif index == far:
            return f"{self.name}_{owner}_k{self.chain_of[column]}_fold"
        return f"{self.name}_{owner}_c{column}_{index}"

    def via(self, cell, layer, x, y, net):
        size = self.kit.rule(f"{layer}_size")
        cell.draw(layer, (x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size), net)

    def cell(self):
        kit, rule = self.kit, self.kit.rule
        devices = self.devices
        source, body = devices.source, devices.body
        cell = Cell(self.name, kit)
        tiler = Tiler(kit)
        unit, dummy, tap = self.unit, self.dummy, self.tap
        width, height = tiler.pitch(unit)
        if (dummy.width, dummy.height) != (width, height):
            raise AssertionError("a dummy must have the boundary of the unit it stands beside")
        d, active = self.dummies, len(self.order)
        columns, rows = self.columns, self.all_rows
        grid_y, top_tap_y = self.grid_y, self.top_tap_y
        top = self.rail_side == "top"
        self.ends = []
        kind = "pfet" if self.polarity == "p" else "nfet"
        tap_kind = "ntap" if self.polarity == "p" else "ptap"
        params = {"w": devices.w, "l": devices.l}
        model = self.mos.model

        # TAPS
        for index, y in enumerate((0, top_tap_y)):
            cell.add(Device(f"tap{index}", tap_kind, {"t": body}, "tap", template=tap, at=tiler.at(0, y)))

        # UNITS
        for column, row, at in tiler.grid(unit, columns, rows, 0, grid_y):
            inside = d <= column < d + active and d <= row < d + self.rows
            if not inside:
                terminals = {"d": body, "g": body, "s": body, "b": body}
                cell.add(Device(f"dummy_r{row}_c{column}", kind, terminals, "dummy", rail=body, params=params,
                                template=dummy, at=at, model=model))
                continue
            position = row - d
            below, above = self.node(column - d, position), self.node(column - d, position + 1)
            upper, lower = (above, below) if top else (below, above)
            terminals = {"d": lower, "g": devices.gates[self.order[column - d]], "s": upper, "b": body}
            cell.add(Device(f"r{position}_c{column - d}", kind, terminals, params=params, template=unit, at=at,
                            group=str(self.order[column - d]), model=model))

        # LOW-THRESHOLD MARKER
        # Units and dummies share one rectangle, so that the dummies keep the units' threshold
        if model:
            x0, y0, x1, y1 = self.mos.lvtn_box()
            cell.draw("lvtn", (x0, grid_y + y0, (columns - 1) * width + x1, grid_y + (rows - 1) * height + y1))

        # DUMMY TIES TO THE TAP STRIPS
        tie = dummy.pins["tie"][0]
        tap_li = tap.pins["li"][0]
        for column in range(columns):
            x = column * width
            cell.draw("li", (x + tie[0], tap_li[1], x + tie[2], grid_y), body)
            cell.draw("li", (x + tie[0], grid_y + rows * height, x + tie[2], top_tap_y + tap_li[3]), body)

        # BUSES
        strap, line = unit.pins["top"][0], unit.pins["gate"][0]
        active_low, active_high = self.active_low, self.active_high
        tap_metal = tap.pins["t"][0]
        via, space = rule("via1_size"), rule("met2_enclose_via1_one")
        half = via // 2 + space

        self.buses = {}
        for net, y in self.bus_y.items():
            if net in devices.gates:
                used = [index + d for index, owner in enumerate(self.order) if devices.gates[owner] == net]
                box = (used[0] * width + line[0], y - half, used[-1] * width + line[2], y + half)
            else:
                middles = [column * width + (strap[0] + strap[2]) // 2 for column in (d, d + active - 1)]
                reach_out = self.land if source in self.tracked else half
                box = (middles[0] - middles[0] % 5 - reach_out, y - half, middles[1] - middles[1] % 5 + reach_out, y + half)
            cell.draw("met2", box, net)
            self.buses[net] = ("met2", box)
        rail_y = top_tap_y if top else 0
        if source == body:
            self.buses[source] = ("met1", (0, rail_y + tap_metal[1], self.span, rail_y + tap_metal[3]))

        # STRAPS, GATE LINES AND END STUBS
        rail_strap = (active_high, top_tap_y + tap_metal[3]) if top else (tap_metal[1], active_low)
        far_strap = (tap_metal[1], active_low) if top else (active_high, top_tap_y + tap_metal[3])

        # Straps over the dummy rows are kept under the wide-metal width where a unit's own rows of short gates
        # come closer than the wide-metal spacing, because the strap and its end row would otherwise make one
        # wide shape.
        rows_of = unit.pins["rows"]
        across = (strap[0], strap[2])
        if strap[2] - strap[0] >= rule("met1_wide") and rows_of[1][1] - rows_of[0][3] < rule("met1_wide_space"):
            trim = -(-(strap[2] - strap[0] - rule("met1_wide") + 2 * kit.step) // 10) * 5
            across = (strap[0] + trim, strap[2] - trim)
        stub_half = kit.up(0.15)
        for index, owner in enumerate(self.order):
            x = (index + d) * width
            side = self.sides[index]
            gate, drain = devices.gates[owner], devices.drains[owner]
            middle = x + (strap[0] + strap[2]) // 2
            middle -= middle % 5
            y = self.bus_y[gate]
            low, high = (active_high, y + half) if top else (y - half, active_low)
            cell.draw("met1", (x + line[0], low, x + line[2], high), gate)
            centre = x + (line[0] + line[2]) // 2
            self.via(cell, "via1", centre, self.bus_y[gate], gate)
            if side != "drain":
                if source == body:
                    cell.draw("met1", (x + across[0], rail_strap[0], x + across[1], rail_strap[1]), source)
                else:
                    self.via(cell, "via1", middle, self.bus_y[source], source)
            if side == "source":
                continue

            # The drain's via sits on the far row, or on the rail-side row of a folded chain, and its stub runs
            # from the via to the far edge.
            on_rail = side == "drain"
            via_y = active_low + self.drain_via if top != on_rail else active_high - self.drain_via - via
            if top:
                stub = [middle - stub_half, 0, middle + stub_half, via_y + via + space]
            else:
                stub = [middle - stub_half, via_y - space, middle + stub_half, self.height]
            if drain in self.track_y:
                y = self.track_y[drain]
                stub[3], stub[1] = max(stub[3], y + self.land), min(stub[1], y - self.land)
                self.via(cell, "via2", middle, y, drain)
            cell.draw("via1", (middle - via // 2, via_y, middle - via // 2 + via, via_y + via), drain)
            cell.draw("met2", tuple(stub), drain)
            self.ends.append((owner, middle))

            # Drains on the body or on their own gate
            if drain == body:
                ends = rail_strap if on_rail else far_strap
                cell.draw("met1", (x + across[0], ends[0], x + across[1], ends[1]), drain)
            elif drain == gate:
                row = unit.pins["top"][0] if top == on_rail else unit.pins["bottom"][0]
                y = active_high - height if top == on_rail else active_low
                cell.draw("met1", (x + row[2], y + row[1], x + line[0], y + row[3]), drain)

        # FOLD STRAPS
        # Legs from both columns' far rows into the dummy rows, and a bar past the end of the gate line between them
        if self.fold:
            edge = active_low if top else active_high
            bar_low, bar_high = self.fold_bar
            for chain in range(len(self.chains)):
                columns = [index for index, value in enumerate(self.chain_of) if value == chain]
                left, right = (columns[0] + d) * width, (columns[-1] + d) * width
                net = self.node(columns[0], 0 if top else self.rows)
                for x in (left, right):
                    cell.draw("met1", (x + across[0], min(edge, bar_low), x + across[1], max(edge, bar_high)), net)
                cell.draw("met1", (left + across[0], bar_low, right + across[1], bar_high), net)

        # MET3 JOINS
        track_half = rule("via2_size") // 2 + rule("met3_enclose_via2")
        self.tracks = {}
        for net, y in self.track_y.items():
            xs = [middle for owner, middle in self.ends if devices.drains[owner] == net]
            if net == source:
                riser = min(xs)
                self.via(cell, "via2", riser, self.bus_y[source], net)
                low, high = sorted((y, self.bus_y[source]))
                cell.draw("met3", (riser - track_half, low - track_half, riser + track_half, high + track_half), net)
            box = (min(xs) - track_half, y - track_half, max(xs) + track_half, y + track_half)
            cell.draw("met3", box, net)
            self.tracks[net] = box

        # SIDE STRAPS JOINING THE TAP STRIPS
        half = kit.up(0.15)
        self.side_straps = []
        for x in (width // 2, self.span - width // 2):
            x -= x % 5
            self.side_straps.append(x)
            cell.draw("met2", (x - half, tap_metal[1], x + half, top_tap_y + tap_metal[3]), body)
            for y in ((tap_metal[1] + tap_metal[3]) // 2, top_tap_y + (tap_metal[1] + tap_metal[3]) // 2):
                y -= y % 5
                cell.draw("via1", (x - via // 2, y - via // 2, x - via // 2 + via, y - via // 2 + via), body)
        self.tap_metal = [(tap_metal[1], tap_metal[3]), (top_tap_y + tap_metal[1], top_tap_y + tap_metal[3])]
        self.taps = [(body, (0, low, self.span, high)) for low, high in self.tap_metal]

        # WELL
        if self.polarity == "p":
            margin = kit.up(0.3)
            cell.draw("nwell", (-margin, -margin, self.span + margin, self.height + margin), body)

        # PORTS
        self.label(cell)
        return cell

    def label(self, cell):
        """Every net that leaves the array, labelled where a block would reach it."""
        devices, up = self.devices, self.kit.up
        for net, (layer, box) in self.buses.items():
            cell.label(net, f"{layer}_label", (box[0] + box[2]) // 2 // 5 * 5, (box[1] + box[3]) // 2 // 5 * 5)
        done = set(self.buses)
        for owner, middle in self.ends:
            drain = devices.drains[owner]
            if drain not in done and drain != devices.body:
                cell.label(drain, "met2_label", middle, self.edge + (up(0.2) if self.edge == 0 else -up(0.2)))
                done.add(drain)
        box = self.taps[0][1] if self.rail_side == "bottom" else self.taps[1][1]
        if devices.body not in done:
            cell.label(devices.body, "met1_label", self.span // 2 // 5 * 5, (box[1] + box[3]) // 2 // 5 * 5)
        cell.port(*dict.fromkeys(devices.gates), devices.source, *devices.drains, devices.body)
