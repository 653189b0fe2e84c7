import numbers

from ...devices import PolyResistor, TapStrip, UprightMos
from ...kit import KitError, SizeError, check_whole
from ...placement import Cell, Device, Ring, Shape
from ...primitives import CommonCentroid, GuardRing, Mirror, Pair, UnitArray
from ...tiler import Tiler

PORTS = ("avdd", "avss", "vref", "vbp", "vcp", "vbn", "vcn")

# Keys of the kit's [dac3.bias] table, with the fields of those that are tables
TABLE = {
    "rows": None, "reference": None, "tail": None, "feed": None,
    "cascode": ("w", "l", "fingers"), "pair": ("w", "l", "units", "threshold"), "load": ("w", "l", "rows"),
    "replica": ("p_w", "n_w", "l", "p", "n"), "leaker": ("w", "pull_l", "kick_l"), "decap": ("w", "l", "units"),
    "rx": None, "rx_width": None,
}
WORDS = {("pair", "threshold")}  # fields that are names, not numbers

# Met3 lanes below the mirrors' meeting line, from the top, after the tracks of the nMOS mirror's drains. n4 must not
# run beside vcp, because any charge that it picks up from a net that follows avdd ends up on vbn. vx keeps off vcp
# too: charge on vx moves Iref itself. vcn may face vcp, as the sink hardly follows vcn.
LANES = ("tail", "n4", "kick", "vx", "vcn", "vcp")

# Met3 lanes over the pair's bottom tap strip, from the bottom
FLOORS = ("vbn", "vcn")

# Nets whose met4 corridor runs up to the top edge of the ring box; the others run down to the bottom edge
UPWARD = ("vref",)
PAD_LINE = 300  # nm, width of the line that the top cell draws from a pad
PAD_CLEAR = 300  # nm of free met4 on either side of it

CLEAR = 440  # nm between the centres of two met2 lines 0.3 um wide
REACH = 185  # nm of met2 past the centre of a via at the end of a line


def read_sizes(kit):
    """The [dac3.bias] table of the kit, refused when a key is missing or not a number."""
    table = kit.blocks.get("dac3", {}).get("bias")
    if not isinstance(table, dict):
        raise KitError(f"kit {kit.name} gives no [dac3.bias] sizes")
    sizes = {}
    for key, fields in TABLE.items():
        if key not in table:
            raise KitError(f"kit {kit.name}: [dac3.bias] has no {key}")
        value = table[key]
        if fields is None:
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise KitError(f"kit {kit.name}: [dac3.bias] {key} must be a number, not {value!r}")
            sizes[key] = value
            continue
        if not isinstance(value, dict):
            raise KitError(f"kit {kit.name}: [dac3.bias] {key} must be a table of {', '.join(fields)}")
        for field in fields:
            if field not in value:
                raise KitError(f"kit {kit.name}: [dac3.bias] {key} has no {field}")
            if (key, field) in WORDS:
                if not isinstance(value[field], str):
                    raise KitError(f"kit {kit.name}: [dac3.bias] {key}.{field} must be a name, not {value[field]!r}")
                continue
            if isinstance(value[field], bool) or not isinstance(value[field], numbers.Real):
                raise KitError(f"kit {kit.name}: [dac3.bias] {key}.{field} must be a number, not {value[field]!r}")
        sizes[key] = dict(value)
    return sizes


def corridor_blockers(cell, x, start, end, own, margin=PAD_CLEAR):
    """Shapes of cell on met4, other than the box own, within margin of a line PAD_LINE wide at x from height start
    to height end."""
    if start == end:
        raise ValueError(f"a corridor from {start} to {end} nm has no length")
    low, high = min(start, end), max(start, end)
    line = (x - PAD_LINE // 2, low, x + PAD_LINE // 2, high)
    devices, shapes, _ = cell.flat()
    shapes += [Shape(shape.layer, device.at.box(shape.box), shape.net)
               for device in devices if device.template for shape in device.template.shapes]
    found = []
    for shape in shapes:
        if shape.layer != "met4" or tuple(shape.box) == tuple(own):
            continue
        dx = max(0, line[0] - shape.box[2], shape.box[0] - line[2])
        dy = max(0, line[1] - shape.box[3], shape.box[1] - line[3])
        if dx * dx + dy * dy < margin * margin:
            found.append(shape)
    return found


class Interleaved(UnitArray):
    """A UnitArray whose first two owners alternate in pairs of columns (ABBA), with every other owner after them."""

    def column_order(self, counts):
        if len(counts) < 2 or counts[0] != counts[1]:
            raise ValueError(f"{self.name}: only two owners of equal chain counts can be interleaved, not {list(counts)}")
        order = [(index + 1) // 2 % 2 for index in range(2 * counts[0])]
        return order + [owner for owner, count in enumerate(counts) if owner > 1 for _ in range(count)]


def centre(box):
    x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
    return x - x % 5, y - y % 5


class Dac3Bias:
    """Bias generator of the DAC: the reference loop of OA_b, M1 and Rx, the copies that set vbn, and the cascode
    references, in one deep n-well ring.

    The pMOS mirror (M1, M3, M5) sits on the nMOS mirror (M4, Mt, M6, Msk), their drain edges facing. The OA_b
    pair lies to the right of the nMOS mirror with its load above it, and the cascodes and start-up devices fill
    the space between the pair and the pMOS mirror. The decoupling, the replica stacks and Rx take the rest of
    the right-hand side. Nets leave the mirrors on met3 lanes under their meeting line, except vbn and vcn, which
    run to the right-hand side on floor lanes over the pair's bottom tap strip.
    """

    def __init__(self, kit, unit_w=4.0, unit_l=2.0, dummies=1, ring="deep"):
        check_whole("dummies", dummies)
        if dummies < 1:
            raise SizeError("dummies", f"{dummies} is under 1: the dummy rows carry the arrays' gate buses and tap ties")
        if ring not in kit.ring_kinds:
            raise ValueError(f"kit {kit.name} has no ring kind {ring!r} (it has {', '.join(kit.ring_kinds) or 'none'})")
        sizes = read_sizes(kit)
        for key in ("rows", "reference", "tail", "feed"):
            check_whole(key, sizes[key])
        for key, field in (("cascode", "fingers"), ("pair", "units"), ("load", "rows"), ("replica", "p"), ("replica", "n"),
                           ("decap", "units")):
            check_whole(f"{key}.{field}", sizes[key][field])
        self.kit, self.sizes, self.dummies, self.ring_kind = kit, sizes, dummies, ring
        self.unit_w, self.unit_l = unit_w, unit_l
        self.tiler = Tiler(kit)

        # MATCHED ARRAYS
        # The floorplan expects one column to a chain, so a chain past the tap distance is refused, not folded.
        rows = sizes["rows"]
        reference, tail, feed = sizes["reference"], sizes["tail"], sizes["feed"]
        # The first drain of each mirror has the track nearest the meeting line. n4 must not face p1, which
        # follows avdd: tail faces p1 when tail has a track, and n4 faces p3 when it has none.
        references = ("p1", "p3") if tail > 1 else ("p3", "p1")
        self.pmirror = Interleaved(Mirror(kit, unit_w, unit_l, (reference, reference, feed), "p", gate="vbp",
                                          source="avdd", drains=(*references, "vcn"), name="pmirror"),
                                   rows=rows, dummies=dummies, fold=False)
        self.nmirror = UnitArray(Mirror(kit, unit_w, unit_l, (tail, reference, feed, feed), "n", gate="vbn",
                                        source="avss", drains=("tail", "n4", "vcp", "kick"), name="nmirror"),
                                 rows=rows, dummies=dummies, fold=False)
        pair, load, replica = sizes["pair"], sizes["load"], sizes["replica"]
        self.pair = CommonCentroid(Pair(kit, pair["w"], pair["l"], "n", gates=("vx", "vref"), drains=("da", "vbp"),
                                        source="tail", body="avss", units=pair["units"], name="pair",
                                        threshold=pair["threshold"]))
        self.load = UnitArray(Mirror(kit, load["w"], load["l"], (1, 1), "p", gate="da", source="avdd",
                                     drains=("da", "vbp"), name="load"), rows=load["rows"], fold=False)
        self.replica_p = UnitArray(Mirror(kit, replica["p_w"], replica["l"], (1,), "p", gate="vcp", source="avdd",
                                          drains=("vcp",), name="vcp_replica"), rows=replica["p"], fold=False)
        self.replica_n = UnitArray(Mirror(kit, replica["n_w"], replica["l"], (1,), "n", gate="vcn", source="avss",
                                          drains=("vcn",), name="vcn_replica"), rows=replica["n"], fold=False)
        self.arrays = (self.pmirror, self.nmirror, self.pair, self.load, self.replica_p, self.replica_n)
        # Drawn now, because the floorplan reads their stubs, buses and tracks
        self.array_cells = {array.name: array.cell() for array in self.arrays}

        # LONE DEVICES
        cascode, leaker, decap = sizes["cascode"], sizes["leaker"], sizes["decap"]
        fingers = cascode["fingers"]
        self.cascode = {"w": cascode["w"], "l": cascode["l"], "fingers": fingers}
        self.devices = {
            "cp": UprightMos(kit, "p", cascode["w"] / fingers, cascode["l"], gate_line=False, fingers=fingers),
            "cn": UprightMos(kit, "n", cascode["w"] / fingers, cascode["l"], gate_line=False, fingers=fingers),
            "pull": UprightMos(kit, "p", leaker["w"], leaker["pull_l"], gate_line=False),
            "kick": UprightMos(kit, "n", leaker["w"], leaker["kick_l"], gate_line=False),
            "dp": UprightMos(kit, "p", decap["w"], decap["l"], gate_line=False, fingers=decap["units"]),
            "dn": UprightMos(kit, "n", decap["w"], decap["l"], gate_line=False, fingers=decap["units"]),
        }
        self.templates = {key: device.template() for key, device in self.devices.items()}
        self.leaker, self.decap = dict(leaker), dict(decap)
        self.rx = PolyResistor(kit, sizes["rx_width"], resistance=sizes["rx"] * 1000)
        self.plan()

    # PARAMETERS OF THE NETLIST
    def cascode_params(self):
        params = {"w": self.cascode["w"], "l": self.cascode["l"]}
        if self.cascode["fingers"] > 1:
            params["nf"] = self.cascode["fingers"]
        return params

    def decap_params(self):
        params = {"w": self.decap["w"] * self.decap["units"], "l": self.decap["l"]}
        if self.decap["units"] > 1:
            params["nf"] = self.decap["units"]
        return params

    @property
    def ports(self):
        return list(PORTS)

    # FLOORPLAN
    def plan(self):
        """Places of every array and device, in nm, checked before anything is drawn."""
        kit, rule, up = self.kit, self.kit.rule, self.kit.up
        t = self.templates
        nmirror, pmirror, pair, load = self.nmirror, self.pmirror, self.pair, self.load
        margin = up(0.3)  # the arrays' n-well past their units
        p_tap, n_diff, p_diff = rule("ptap_to_nwell"), rule("ndiff_to_nwell"), rule("nwell_enclose_pdiff")
        edge = self.devices["cn"].margin  # diffusion inside a lone device's boundary
        place = {}

        # The cascodes stand between the pair and the pMOS mirror: the nMOS one clear of the mirror's n-well and
        # the pair's top tap strip, the pMOS ones clear of that strip's implant and the mirror's bottom tap strip.
        pair_top = pair.height
        implant, implant_space, diff_space = rule("implant_enclose_diff"), rule("implant_space"), rule("diff_space")
        height = t["cn"].height
        below_well = margin + n_diff + height - edge
        self.p_cascode_y = pair_top + implant + implant_space
        under = max(height + implant, height - edge + diff_space)  # from the bottom of a pMOS cascode to the meeting line
        self.meet = kit.snap(max(nmirror.height + p_tap + margin, pair_top + diff_space - edge + below_well,
                                 self.p_cascode_y + under))

        # The pMOS cascodes rise to the meeting line, so that their pins reach the lanes under it
        self.p_cascode_y = self.meet - under
        top = self.meet - margin - p_tap  # top edge of the nMOS mirror
        self.cascode_y = self.meet - below_well
        if t["cp"].height != height:
            raise AssertionError("both cascodes must have one height")
        place["nmirror"] = (0, top - nmirror.height)
        apart = 2 * implant + implant_space  # between two units or strips of one implant
        place["pair"] = (nmirror.span + apart, 0)
        x_pair = place["pair"][0]
        order = nmirror.tracked + [net for net in LANES if net not in nmirror.tracked]
        self.lanes = {net: top - up(0.325) - index * up(0.65) for index, net in enumerate(order)}
        low, high = pair.tap_metal[0]
        floor = place["pair"][1] + (low + high) // 2
        self.floors = {net: floor + index * up(0.65) for index, net in enumerate(FLOORS)}
        order = pmirror.tracked + [net for net in ("p1", "p3") if net not in pmirror.tracked]
        self.p_lanes = {net: self.meet + up(0.325) + index * up(0.65) for index, net in enumerate(order)}

        # Cascodes and start-up devices, from the left: nMOS first, then the n-well of the pMOS ones
        gap = up(0.525)
        x = x_pair + up(0.3)
        place["m4c"] = (x, self.cascode_y)
        x += t["cn"].width + gap
        kick_y = pair_top + margin
        place["msl2"] = (x, kick_y)
        x += t["kick"].width + gap
        # The drain of Msl1 drops to the pair's vbp track, past the pair's side strap and before its first stub
        strap = x_pair + pair.unit.width // 2
        strap -= strap % 5
        first = x_pair + min(stub for _, stub in pair.ends)
        drain = t["kick"].pins["top"][0]
        drain_x = (drain[0] + drain[2]) // 2
        while x + drain_x < strap + CLEAR:
            x += 100
        if x + drain_x > first - CLEAR:
            raise SizeError("pair.w", f"{self.sizes['pair']['w']:g} um leaves no room for the drain of Msl1 between the "
                                      f"pair's side strap and its first stub")
        place["msl1"] = (x, kick_y)
        self.well_left = x + self.devices["kick"].w + n_diff
        x = self.well_left + p_diff - edge + up(0.3)
        place["msw"] = (x, self.meet - margin - t["pull"].height)
        x += t["pull"].width + up(0.6)

        # The pMOS cascodes reach the mirror's p1 and p3 tracks between its stubs, and the mirror moves right
        # until its vcn stub is clear of them.
        pmirror_x = 0
        for _ in range(4):
            stubs = [pmirror_x + stub for _, stub in pmirror.ends]
            stubs += [pmirror_x + strap for strap in (pmirror.unit.width // 2, pmirror.span - pmirror.unit.width // 2)]
            source = centre(t["cp"].pins["odd"][0])[0]
            gate = centre(t["cp"].pins["gate"][0])[0]
            column = x
            # M3c comes first, so that vbn drops from its drain to the floor lane before the pair's da track
            for name in ("m3c", "m1c"):
                while any(abs(column + source - stub) < CLEAR for stub in stubs):
                    column += 100
                place[name] = (column, self.p_cascode_y)
                column += t["cp"].width + up(0.6)
            feed = pmirror_x + pmirror.ends[-1][1]
            needed = place["m1c"][0] + gate + CLEAR + REACH
            if feed >= needed:
                break
            pmirror_x = kit.snap(pmirror_x + needed - feed + 100)
        else:
            raise AssertionError("no place of the pMOS mirror clears its vcn stub of the cascodes")
        place["pmirror"] = (pmirror_x, self.meet)
        self.feed_x = pmirror_x + pmirror.ends[-1][1]
        self.well_right = place["m1c"][0] + t["cp"].width + margin
        # tail and vx drop on met4 to the pair's buses past the vcn stub, and vcn to its floor lane after them
        self.drops, x = {}, self.feed_x
        for net in ("tail", "vx"):
            bus = pair.buses[net][1]
            x = max(x + up(1.0), x_pair + bus[0] + REACH)
            if x > x_pair + bus[2] - REACH:
                raise AssertionError(f"the {net} drop at {x} nm is past the end of the pair's {net} bus")
            self.drops[net] = x
        self.drops["vcn"] = x + up(1.0)

        # RIGHT-HAND SIDE
        # The load stands on the pair, its drain stubs between the pair's stubs and over its da and vbp tracks.
        pair_stubs = [x_pair + stub for _, stub in pair.ends]
        pmirror_well = pmirror_x + pmirror.span + margin
        x = max(pmirror_well + rule("nwell_space") + margin, max(self.drops.values()) + up(1.0))
        while any(abs(x + stub - other) < CLEAR for _, stub in load.ends for other in pair_stubs):
            x += 100
        load_y = pair_top + p_tap + margin
        place["load"] = (x, load_y)
        for owner, stub in load.ends:
            net = load.devices.drains[owner]
            track = pair.tracks[net]
            if not x_pair + track[0] <= x + stub <= x_pair + track[2]:
                raise SizeError("unit_w", f"{self.unit_w:g} um makes the pMOS mirror {pmirror.span / 1000:.2f} um wide, "
                                          f"which puts the load's {net} stub at {(x + stub) / 1000:.2f} um, past the end "
                                          f"of the pair's {net} track at {(x_pair + track[2]) / 1000:.2f} um")
        outline = self.rx.outline()
        place["rx"] = (x - outline[0], load_y + load.height + up(0.6) - outline[1])
        x += load.span + apart
        place["pdecap"] = (x, load_y)
        x += 2 * t["dp"].width + apart
        stub_top = self.replica_p.active_low + up(0.355)
        place["vcp_replica"] = (x, max(load_y, self.lanes["vcp"] + REACH + 50 - stub_top))
        x += self.replica_p.span + margin + n_diff

        # The nMOS decoupling stands against the vcn replica, so that vbn's capacitor faces no n-well. Both stand on
        # the pair, the replica at its right-hand end, and their p-tap strips keep their implant apart from the pair's.
        # When they don't fit there, the replica stands beside the pair and closes the row.
        row_y = pair_top + apart
        place["vcn_replica"] = (x_pair + pair.span - self.replica_n.span, row_y)
        if x > place["vcn_replica"][0] - apart - 2 * t["dn"].width:
            place["vcn_replica"] = (x_pair + pair.span + apart, 0)
        self.replica_on_pair = place["vcn_replica"][1] > 0
        limit = place["vcn_replica"][0] - apart - 2 * t["dn"].width
        if x > limit:
            end = x + 2 * t["dn"].width + apart
            raise SizeError("unit_w", f"{self.unit_w:g} um makes the pMOS mirror {pmirror.span / 1000:.2f} um wide, and "
                                      f"the load, the decoupling and the vcp replica beside it would reach {end / 1000:.2f} "
                                      f"um, past the vcn replica at {place['vcn_replica'][0] / 1000:.2f} um")
        place["ndecap"] = (limit, row_y)
        self.place = place

    # WIRING HELPERS
    def reach_lane(self, net, x):
        """Widen the lane of net to reach x."""
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def cut(self, cell, layer, x, y, net):
        size = self.kit.rule(f"{layer}_size")
        cell.draw(layer, (x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size), net)

    def riser(self, cell, net, x, start, end, via1=True, via2=True):
        """met2 at x from a pin at height start to a lane at height end, with a via1 to the pin and a via2 to the lane.

        The via1 gets a met1 pad of its own, because the gate contact of a single finger is too short to hold it.
        """
        if via1:
            self.cut(cell, "via1", x, start, net)
            half = self.kit.up(0.145)
            cell.draw("met1", (x - half, start - REACH, x + half, start + REACH), net)
        if via2:
            self.cut(cell, "via2", x, end, net)
        half = self.kit.up(0.15)
        cell.draw("met2", (x - half, min(start, end) - REACH, x + half, max(start, end) + REACH), net)

    def lane(self, cell, net, y, left, right):
        half = self.kit.rule("via2_size") // 2 + self.kit.rule("met3_enclose_via2")
        cell.draw("met3", (left - half, y - half, right + half, y + half), net)

    def drop(self, cell, net, x, lane, end, metal="met2"):
        """met4 at x from a met3 lane at height lane to a pin at height end, on met2 or met1."""
        up = self.kit.up
        self.lane_via3(cell, net, x, lane)
        cell.draw("met4", (x - up(0.2), min(lane, end) - up(0.2), x + up(0.2), max(lane, end) + up(0.2)), net)
        self.cut(cell, "via3", x, end, net)
        cell.draw("met3", (x - up(0.25), end - up(0.25), x + up(0.25), end + up(0.25)), net)
        self.cut(cell, "via2", x, end, net)
        if metal == "met1":
            cell.draw("met2", (x - up(0.2), end - up(0.2), x + up(0.2), end + up(0.2)), net)
            self.cut(cell, "via1", x, end, net)

    def lane_via3(self, cell, net, x, y):
        """A via3 on a lane, off its centre line in a pad 20 nm taller than the lane, which gives the cut its
        0.09 um on two adjacent sides (via3.5) and still keeps the neighbouring lanes 0.3 um away."""
        up = self.kit.up
        lane_half = self.kit.rule("via2_size") // 2 + self.kit.rule("met3_enclose_via2")
        cell.draw("met3", (x - up(0.19), y - lane_half, x + up(0.19), y + lane_half + up(0.02)), net)
        self.cut(cell, "via3", x, y + up(0.025), net)

    # CELL
    def cell(self):
        """The content in its deep n-well ring, with labels and ports: the cell that signoff checks as dac3_bias."""
        return self.enclose(self.content())

    def content(self):
        """Every device and wire inside the ring, the met4 pads included, in the frame of the ringed cell."""
        kit, up, rule = self.kit, self.kit.up, self.kit.rule
        t, place, lanes = self.templates, self.place, self.lanes
        content = Cell("dac3_bias_content", kit)
        for array in self.arrays:
            content.rings.append(Ring(array.name, "analogue", ("avdd", "avss")))
        for group, members in (("cascodes", r"m[134]c"), ("start_up", r"msw|msl[12]"), ("decoupling", r"dec_[bc][np]"),
                               ("rx", r"rx_\d+")):
            content.rings.append(Ring(group, "analogue", ("avdd", "avss"), members))
        for array in self.arrays:
            content.place(array.name, self.array_cells[array.name], self.tiler.at(*place[array.name]))

        # CASCODES AND START-UP DEVICES
        lone = {}
        for name, key, terminals, params in (
                ("m4c", "cn", {"d": "vbn", "g": "vcn", "s": "n4", "b": "avss"}, self.cascode_params()),
                ("m1c", "cp", {"d": "vx", "g": "vcp", "s": "p1", "b": "avdd"}, self.cascode_params()),
                ("m3c", "cp", {"d": "vbn", "g": "vcp", "s": "p3", "b": "avdd"}, self.cascode_params()),
                ("msw", "pull", {"d": "kick", "g": "vcn", "s": "avdd", "b": "avdd"},
                 {"w": self.leaker["w"], "l": self.leaker["pull_l"]}),
                ("msl1", "kick", {"d": "vbp", "g": "kick", "s": "avss", "b": "avss"},
                 {"w": self.leaker["w"], "l": self.leaker["kick_l"]}),
                ("msl2", "kick", {"d": "vcp", "g": "kick", "s": "avss", "b": "avss"},
                 {"w": self.leaker["w"], "l": self.leaker["kick_l"]})):
            kind = "pfet" if self.devices[key].polarity == "p" else "nfet"
            lone[name] = content.add(Device(name, kind, terminals, params=params, template=t[key],
                                            at=self.tiler.at(*place[name])))

        def pin(name, key, index=0):
            return lone[name].pin_box(key, index)

        # N-well of the pMOS cascodes and Msw, joined to the pMOS mirror's
        pair_top = self.pair.height
        content.draw("nwell", (self.well_left, pair_top + rule("ptap_to_nwell"), self.well_right, self.meet), "avdd")

        # Sources of the start-up devices onto the tap strips beside them
        pair_x = place["pair"][0]
        pair_tap = self.pair.tap_metal[1]
        for name in ("msl1", "msl2"):
            strap = pin(name, "bottom")
            content.draw("met1", (strap[0], pair_tap[0], strap[2], strap[3]), "avss")
        strap = pin("msw", "top")
        tap = self.pmirror.tap_metal[0]
        content.draw("met1", (strap[0], strap[1], strap[2], self.meet + tap[1] + up(0.1)), "avdd")

        # LANES
        nmirror_x, nmirror_y = place["nmirror"]
        pmirror_x, pmirror_y = place["pmirror"]
        stubs = {self.nmirror.devices.drains[owner]: nmirror_x + x for owner, x in self.nmirror.ends}
        n_stub_low = nmirror_y + self.nmirror.active_high - up(0.355)
        self.spans = {}
        for net in ("n4", "tail", "vcp", "kick"):
            if net in self.nmirror.tracks:
                self.reach_lane(net, nmirror_x + self.nmirror.tracks[net][2])
                continue
            self.riser(content, net, stubs[net], n_stub_low + REACH, lanes[net], via1=False)
            self.reach_lane(net, stubs[net])

        # nMOS cascode: n4 on its odd rows, vbn on its even rows, vcn on its gate
        x, y = centre(pin("m4c", "odd"))
        self.riser(content, "n4", x, y, lanes["n4"], via1=False)
        self.reach_lane("n4", x)
        x = centre(pin("m4c", "even"))[0]
        self.drop(content, "vbn", x, self.floors["vbn"], pin("m4c", "even")[1] + up(0.3))
        x = centre(pin("m4c", "gate"))[0]
        self.riser(content, "vcn", x, lanes["vcn"], lanes["vcn"])
        self.reach_lane("vcn", x)

        # Start-up devices: kick on the gates, drains onto vcp and the pair's vbp track
        for name in ("msl1", "msl2"):
            x, y = centre(pin(name, "gate"))
            self.riser(content, "kick", x, y, lanes["kick"])
            self.reach_lane("kick", x)
        x, y = centre(pin("msl2", "top"))
        self.riser(content, "vcp", x, y, lanes["vcp"])
        self.reach_lane("vcp", x)
        x, y = centre(pin("msl1", "top"))
        track = self.pair.tracks["vbp"]
        track_y = (track[1] + track[3]) // 2
        self.riser(content, "vbp", x, y, track_y)
        self.lane(content, "vbp", track_y, x, pair_x + track[0] + up(0.2))
        x, y = centre(pin("msw", "bottom"))
        self.riser(content, "kick", x, y, lanes["kick"])
        self.reach_lane("kick", x)
        x, y = centre(pin("msw", "gate"))
        self.riser(content, "vcn", x, y, lanes["vcn"])
        self.reach_lane("vcn", x)

        # pMOS cascodes: sources up to the mirror's tracks, gates on vcp, drains on vx and vbn
        p_stubs = {self.pmirror.devices.drains[owner]: pmirror_x + x for owner, x in self.pmirror.ends}
        for name, source, drain in (("m3c", "p3", "vbn"), ("m1c", "p1", "vx")):
            x, y = centre(pin(name, "odd"))
            track_y = self.p_lanes[source]
            self.riser(content, source, x, y, track_y, via1=False)
            if source in self.pmirror.tracks:
                box = self.pmirror.tracks[source]
                left, right = pmirror_x + box[0], pmirror_x + box[2]
            else:
                left = right = p_stubs[source]
                self.cut(content, "via2", left, track_y, source)
            if not left <= x <= right:
                self.lane(content, source, track_y, min(x, left), max(x, right))
            x = centre(pin(name, "gate"))[0]
            self.riser(content, "vcp", x, lanes["vcp"], lanes["vcp"])
            self.reach_lane("vcp", x)
            x = centre(pin(name, "even"))[0]
            if drain == "vbn":
                self.drop(content, "vbn", x, self.floors["vbn"], pin(name, "even")[1] + up(0.3))
                continue
            self.cut(content, "via2", x, lanes[drain], drain)
            self.reach_lane(drain, x)

        # vcn from the pMOS mirror's feed stub, and down to its floor lane
        self.riser(content, "vcn", self.feed_x, pmirror_y + REACH, lanes["vcn"], via1=False)
        x = self.drops["vcn"]
        self.lane_via3(content, "vcn", x, lanes["vcn"])
        self.lane_via3(content, "vcn", x, self.floors["vcn"])
        content.draw("met4", (x - up(0.2), self.floors["vcn"] - up(0.2), x + up(0.2), lanes["vcn"] + up(0.2)), "vcn")
        self.reach_lane("vcn", x)

        # tail and vx down to the pair's buses
        for net in ("tail", "vx"):
            box = self.pair.buses[net][1]
            x = self.drops[net]
            self.drop(content, net, x, lanes[net], (box[1] + box[3]) // 2)
            self.reach_lane(net, x)

        # vbn down to the nMOS mirror's gate bus, and on to its floor lane
        bus = self.nmirror.buses["vbn"][1]
        vbn_x = nmirror_x + bus[2] - up(0.3)
        vbn_x -= vbn_x % 5
        bus_y = nmirror_y + (bus[1] + bus[3]) // 2
        self.cut(content, "via2", vbn_x, bus_y, "vbn")
        half = rule("via2_size") // 2 + rule("met3_enclose_via2")
        content.draw("met3", (vbn_x - half, self.floors["vbn"] - half, vbn_x + half, bus_y + half), "vbn")

        # LOAD
        load_x, load_y = place["load"]
        for owner, stub in self.load.ends:
            net = self.load.devices.drains[owner]
            track = self.pair.tracks[net]
            track_y = (track[1] + track[3]) // 2
            self.riser(content, net, load_x + stub, track_y, load_y + up(0.2), via1=False, via2=False)
            self.cut(content, "via2", load_x + stub, track_y, net)

        # RX
        rx_x, rx_y = place["rx"]
        ends = self.rx.add(content, "rx", ("vx", "avss"), "avss", rx_x, rx_y)
        x, y = centre(ends["vx"])
        self.drop(content, "vx", x, lanes["vx"], y, metal="met1")
        self.reach_lane("vx", x)

        # DECOUPLING
        taps, gates = self.decoupling(content)

        # FLOOR LANES
        # vbn and vcn run to their capacitors and the vcn replica over the bottom tap strips, because on the lanes
        # they would pass over the n-wells and the gates of the load and the pMOS decoupling.
        for net in FLOORS:
            x, y = gates[net]
            self.drop(content, net, x, self.floors[net], y, metal="met1")
        self.lane(content, "vbn", self.floors["vbn"], vbn_x, gates["vbn"][0])

        # vcn up over the pair to the replica's gate bus, on a met2 pad that gives the via2 its enclosure
        replica_x, replica_y = place["vcn_replica"]
        bus = self.replica_n.buses["vcn"][1]
        x, y = centre((replica_x + bus[0], replica_y + bus[1], replica_x + bus[2], replica_y + bus[3]))
        self.drop(content, "vcn", x, self.floors["vcn"], y)
        content.draw("met2", (x - up(0.145), y - up(0.185), x + up(0.145), y + up(0.185)), "vcn")
        self.lane(content, "vcn", self.floors["vcn"], self.drops["vcn"], x)
        margin = up(0.3)
        content.draw("nwell", (load_x + self.load.span, load_y - margin, self.place["pdecap"][0],
                               load_y + self.load.height + margin), "avdd")

        # vcp REPLICA
        x0, y0 = place["vcp_replica"]
        x = x0 + self.replica_p.ends[0][1]
        stub_high = y0 + self.replica_p.active_low + up(0.355)
        y = lanes["vcp"]
        if y0 + REACH <= y <= stub_high - REACH:
            self.cut(content, "via2", x, y, "vcp")
        else:
            self.riser(content, "vcp", x, y0 + REACH if y < y0 else stub_high - REACH, y, via1=False)
        self.reach_lane("vcp", x)

        for net, (left, right) in self.spans.items():
            self.lane(content, net, lanes[net], left, right)

        # vbp over the top of the pMOS mirror to the load and the decoupling
        bus = self.pmirror.buses["vbp"][1]
        vbp_y = pmirror_y + (bus[1] + bus[3]) // 2
        x = pmirror_x + bus[2] - up(0.3)
        x -= x % 5
        self.cut(content, "via2", x, vbp_y, "vbp")
        stub = load_x + self.load.ends[1][1]
        self.drop(content, "vbp", stub, vbp_y, load_y + up(1.0))
        self.riser(content, "vbp", gates["vbp"][0], gates["vbp"][1], vbp_y)
        self.lane(content, "vbp", vbp_y, x, max(stub, gates["vbp"][0]))

        # PADS
        self.draw_pads(content)
        self.ends, self.taps = ends, taps
        return content

    def enclose(self, content):
        """The ring around content, its supply strips linked to it, and the labels and ports of the block."""
        place, lanes, t = self.place, self.lanes, self.templates
        ring = GuardRing(content, "avdd", "avss", self.ring_kind, name="dac3_bias")
        cell = ring.cell()
        self.links(cell, ring, self.ends["avss"], self.taps)

        # LABELS AND PORTS
        cell.label("avdd", "met1_label", (ring.box[0] + ring.box[2]) // 2 // 5 * 5, ring.box[3] - ring.tap_at - ring.tap_thick // 2)
        nmirror_x, nmirror_y = place["nmirror"]
        low, high = self.nmirror.tap_metal[0]
        cell.label("avss", "met1_label", nmirror_x + self.nmirror.span // 2 // 5 * 5, nmirror_y + (low + high) // 2 // 5 * 5)
        for net, array, key in (("vref", self.pair, "vref"), ("vbp", self.pmirror, "vbp"), ("vbn", self.nmirror, "vbn")):
            x, y = centre(array.buses[key][1])
            x0, y0 = place[array.name]
            cell.label(net, "met2_label", x0 + x, y0 + y)
        for net in ("vcp", "vcn", "vx"):
            left, right = self.spans[net]
            cell.label(net, "met3_label", (left + right) // 2 // 5 * 5, lanes[net])
        x = place["m1c"][0] + centre(t["cp"].pins["odd"][0])[0]
        cell.label("p1", "met3_label", x, self.p_lanes["p1"])
        cell.port(*self.ports)
        self.ring, self.box = ring, ring.box
        self.width, self.height = ring.box[2] - ring.box[0], ring.box[3] - ring.box[1]

        # Corridors of the pads to the ring's edges
        for net, (x, y) in self.pads.items():
            end = ring.box[3] if net in UPWARD else ring.box[1]
            blockers = corridor_blockers(cell, x, y, end, self.pad_boxes[net])
            if blockers:
                shape = blockers[0]
                raise AssertionError(f"the met4 corridor of the {net} pad at ({x / 1000:g}, {y / 1000:g}) um passes "
                                     f"within {PAD_CLEAR / 1000:g} um of {shape.net} on met4 at "
                                     f"{tuple(value / 1000 for value in shape.box)}")
        return cell

    def draw_pads(self, content):
        """A via stack from each bias line up to a met4 pad near the left-hand end, with its corridor down to the
        ring free of met4, and one for vref on the pair's bus, with its corridor up.

        vbp comes left from its gate bus on met3 over the top of the pMOS mirror, vcp and vcn run their lanes on
        to the left, and vbn lands on its gate bus. vref takes the first column over its bus that no other met4
        crosses.
        """
        up, place, lanes = self.kit.up, self.place, self.lanes
        self.pads, self.pad_boxes = {}, {}
        half = up(0.25)

        def pad(net, x, y):
            box = (x - half, y - half, x + half, y + half)
            content.draw("met4", box, net)
            self.pads[net], self.pad_boxes[net] = (x, y), box

        def on_bus(net, x, y):
            self.cut(content, "via2", x, y, net)
            content.draw("met3", (x - half, y - half, x + half, y + half), net)
            self.cut(content, "via3", x, y, net)
            pad(net, x, y)

        # Columns of the pads, 1.5 um apart, the last on the nMOS mirror's vbn bus
        nmirror_x, nmirror_y = place["nmirror"]
        vbn_bus = self.nmirror.buses["vbn"][1]
        first = max(up(1.0), nmirror_x + vbn_bus[0] + up(0.45) - up(5.5))
        columns = {"vbp": first, "vcp": first + up(1.5), "vcn": first + up(3.0), "vbn": first + up(5.5)}

        # vbp over the mirror's top dummy row to the left
        pmirror_x, pmirror_y = place["pmirror"]
        bus = self.pmirror.buses["vbp"][1]
        y = pmirror_y + (bus[1] + bus[3]) // 2
        y -= y % 5
        x = pmirror_x + bus[0] + up(0.3)
        x -= x % 5
        self.cut(content, "via2", x, y, "vbp")
        self.lane(content, "vbp", y, columns["vbp"], x)
        self.lane_via3(content, "vbp", columns["vbp"], y)
        pad("vbp", columns["vbp"], y + up(0.025))

        # vcp and vcn on their lanes
        for net in ("vcp", "vcn"):
            x = columns[net]
            self.lane(content, net, lanes[net], x, self.spans[net][0])
            self.lane_via3(content, net, x, lanes[net])
            pad(net, x, lanes[net] + up(0.025))

        # vbn on the nMOS mirror's gate bus
        y = nmirror_y + (vbn_bus[1] + vbn_bus[3]) // 2
        on_bus("vbn", columns["vbn"], y - y % 5)

        # vref on the first clear column over the pair's bus
        pair_x, pair_y = place["pair"]
        bus = self.pair.buses["vref"][1]
        y = pair_y + (bus[1] + bus[3]) // 2
        y -= y % 5
        top = content.bbox()[3]
        for x in range(pair_x + bus[0] + up(0.5), pair_x + bus[2] - up(0.5), 100):
            box = (x - half, y - half, x + half, y + half)
            if not corridor_blockers(content, x, y, top, box, margin=up(0.5)):
                break
        else:
            raise AssertionError("no column over the pair's vref bus is free of met4 up to the ring")
        on_bus("vref", x, y)

    def decoupling(self, content):
        """The MOS capacitors of vbp and vcp (pMOS) and vbn and vcn (nMOS), between tap strips.

        Returns the met1 of both tap strips of each block, and the point on each gate that is reached from above (vbp,
        from its line over the pMOS mirror) or from below (vbn and vcn, from their floor lanes).
        """
        kit, up = self.kit, self.kit.up
        t, place, lanes = self.templates, self.place, self.lanes
        gap = up(0.3)
        taps, gates = {}, {}
        for block, key, kind, rail, nets in (("pdecap", "dp", "n", "avdd", ("vbp", "vcp")),
                                              ("ndecap", "dn", "p", "avss", ("vcn", "vbn"))):
            x0, y0 = place[block]
            template = t[key]
            width = len(nets) * template.width
            tap = TapStrip(kit, kind, width).template()
            device_y = y0 + tap.height + gap
            top_tap = device_y + template.height + gap
            content.add(Device(f"{block}_tap0", f"{kind}tap", {"t": rail}, "tap", template=tap, at=self.tiler.at(x0, y0)))
            content.add(Device(f"{block}_tap1", f"{kind}tap", {"t": rail}, "tap", template=tap, at=self.tiler.at(x0, top_tap)))
            metal = tap.pins["t"][0]
            for index, net in enumerate(nets):
                x = x0 + index * template.width
                name = f"dec_{net[1:]}"
                polarity = self.devices[key].polarity
                device = content.add(Device(name, f"{polarity}fet", {"d": rail, "g": net, "s": rail, "b": rail},
                                            params=self.decap_params(), template=template, at=self.tiler.at(x, device_y)))

                # Both sets of rows on the rail: the outer rows onto the tap strips, the inner ones through met2
                bottom, top = device.pin_box("bottom"), device.pin_box("top")
                content.draw("met1", (bottom[0], y0 + metal[1], bottom[2], bottom[3]), rail)
                content.draw("met1", (top[0], top[1], top[2], top_tap + metal[3]), rail)
                if "odd" in template.pins:
                    even, odd = device.pin_box("even"), device.pin_box("odd")
                    middle = (odd[1] + odd[3]) // 2
                    middle -= middle % 5
                    content.draw("met2", (even[0], middle - up(0.15), odd[2], middle + up(0.15)), rail)

                # Gate onto its lane, or onto the vbp line over the mirror
                gate = device.pin_box("gate")
                x = centre(gate)[0]
                if net == "vbp":
                    gates[net] = (x, gate[3] - up(0.2))
                    continue
                if net in FLOORS:
                    gates[net] = (x, gate[1] + up(0.2))
                    continue
                y = lanes[net]
                self.riser(content, net, x, min(max(y, gate[1] + up(0.2)), gate[3] - up(0.2)), y)
                self.reach_lane(net, x)
            if kind == "n":
                margin = up(0.3)
                well = (x0 - margin, y0 - margin, x0 + width + margin, top_tap + tap.height + margin)
                content.draw("nwell", well, rail)

                # The n-well reaches over to the vcp replica's
                replica_x, replica_y = place["vcp_replica"]
                content.draw("nwell", (well[2] - margin, max(well[1], replica_y - margin), replica_x,
                                       min(well[3], replica_y + self.replica_p.height + margin)), rail)
            taps[block] = ((x0, y0 + metal[1], x0 + width, y0 + metal[3]),
                           (x0, top_tap + metal[1], x0 + width, top_tap + metal[3]))
        return taps, gates

    def links(self, cell, ring, head, taps):
        """Every supply strip to its ring: avss strips on met1 down to the p-tap ring, avdd strips on met2 up across
        it to the n-tap ring. head is the met1 of Rx at its avss end, taps the strips of the decoupling."""
        kit, up, rule = self.kit, self.kit.up, self.kit.rule
        place = self.place
        thick = ring.tap_thick
        strap = TapStrip(kit, "p", 1000).template().pins["t"][0]
        gap = rule("ptap_to_nwell") + up(0.12)
        p_bottom = ring.hole[1] + gap + strap[1]
        p_top = ring.hole[3] - gap - thick + strap[3]
        n_top = ring.box[3] - ring.tap_at - thick // 2
        n_top -= n_top % 5
        half = up(0.15)

        # avss down to the p-tap ring
        for array in (self.nmirror, self.pair) + (() if self.replica_on_pair else (self.replica_n,)):
            x0, y0 = place[array.name]
            low, high = array.tap_metal[0]
            for x in (x0 + up(0.3), x0 + array.span - up(0.6)):
                cell.draw("met1", (x, p_bottom, x + 2 * half, y0 + high), "avss")

        # The decoupling's avss strips onto the pair's top strip, and the vcn replica's when it stands there
        pair_tap = place["pair"][1] + self.pair.tap_metal[1][0]
        x0, y0 = place["vcn_replica"]
        low, high = self.replica_n.tap_metal[0]
        strips = [(*taps["ndecap"][0][::2], taps["ndecap"][0][3])]
        if self.replica_on_pair:
            strips.append((x0, x0 + self.replica_n.span, y0 + high))
        for left, right, top in strips:
            for x in (left + up(0.3), right - up(0.6)):
                cell.draw("met1", (x, pair_tap, x + 2 * half, top), "avss")

        # The far end of Rx up to the p-tap ring
        x = place["rx"][0] + self.rx.outline()[2] + up(0.3)
        cell.draw("met1", (head[0], head[1], x + 2 * half, head[3]), "avss")
        cell.draw("met1", (x, head[1], x + 2 * half, p_top), "avss")

        # The load's avdd strips onto the decoupling's
        load_x, load_y = place["load"]
        bottom = taps["pdecap"][0]
        low, high = self.load.tap_metal[0]
        cell.draw("met1", (load_x + self.load.span - up(0.2), load_y + low, bottom[0] + up(0.2), load_y + high), "avdd")

        # avdd up across the p-tap ring to the n-tap ring
        risers = []
        x0, y0 = place["pmirror"]
        low, high = self.pmirror.tap_metal[1]
        risers += [(x0 + self.pmirror.span // 2, y0 + (low + high) // 2)]
        top = taps["pdecap"][1]
        risers += [(top[0] + up(0.6), (top[1] + top[3]) // 2)]
        x0, y0 = place["vcp_replica"]
        low, high = self.replica_p.tap_metal[1]
        risers += [(x0 + self.replica_p.span // 2, y0 + (low + high) // 2)]
        for x, y in risers:
            x, y = x - x % 5, y - y % 5
            self.cut(cell, "via1", x, y, "avdd")
            self.cut(cell, "via1", x, n_top, "avdd")
            cell.draw("met2", (x - half, y - REACH, x + half, n_top + REACH), "avdd")
