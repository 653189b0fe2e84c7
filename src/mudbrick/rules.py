import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .draw import NAME_PROPERTY
from .kit import Kit, KitError

KINDS = ("analogue", "digital")
WIDEST_GAP = 20000  # nm; a ring open by more than this is reported as absent, not as a gap


class CheckError(Exception):
    """An input that the check cannot read: exit 2."""


@dataclass
class Loop:
    """A closed ring of tap diffusion on one net, with its hole."""

    net: str
    hole: db.Region
    area: int
    isolated: bool  # the kit's isolation layer covers the hole


@dataclass
class Verdict:
    cell: str
    array: str
    kind: str
    nets: tuple
    problems: list

    def line(self):
        state = "closed" if not self.problems else "open: " + "; ".join(self.problems)
        return f"{self.cell}  {self.array}  {self.kind} {','.join(self.nets)}  {state}"


def um(value, dbu):
    return f"{value * dbu:.3f}"


def where(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}) to ({um(box.right, dbu)}, {um(box.top, dbu)}) um"


# INPUTS
def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(record, dict):
        raise CheckError(f"{path}: not a placement record")
    for key, kind in (("cell", str), ("kit", str), ("rings", list), ("guards", list)):
        if not isinstance(record.get(key), kind):
            raise CheckError(f"{path}: no {key} of the right form")
    for ring in record["rings"]:
        if not (isinstance(ring, dict) and isinstance(ring.get("array"), str) and ring.get("kind") in KINDS
                and isinstance(ring.get("nets"), list) and ring["nets"] and all(isinstance(net, str) for net in ring["nets"])
                and isinstance(ring.get("devices"), list) and ring["devices"]
                and all(isinstance(name, str) for name in ring["devices"])):
            raise CheckError(f"{path}: ring {ring!r} needs an array, a kind ({' or '.join(KINDS)}), nets and devices")
    for guard in record["guards"]:
        if not (isinstance(guard, dict) and isinstance(guard.get("name"), str) and isinstance(guard.get("nets"), list)
                and isinstance(guard.get("box"), list) and len(guard["box"]) == 4
                and all(isinstance(value, int) for value in guard["box"])):
            raise CheckError(f"{path}: guard {guard!r} needs a name, nets and a box of four whole numbers")
    return record


def connectivity(kit):
    """(tap layer, [(conductor, cut, conductor)], {conductor: label layer}, isolation layer) of the kit file."""
    table = kit.connectivity
    stack, labels = table.get("stack"), table.get("labels")
    if not (isinstance(stack, list) and len(stack) >= 1 and len(stack) % 2 == 1 and all(isinstance(x, str) for x in stack)):
        raise CheckError(f"kit {kit.name}: [connectivity] stack must list conductors and cuts in turn, from the tap up")
    if stack[0] != table.get("tap"):
        raise CheckError(f"kit {kit.name}: [connectivity] stack must begin with its tap layer")
    if not (isinstance(labels, dict) and all(key in stack[::2] and isinstance(value, str) for key, value in labels.items())):
        raise CheckError(f"kit {kit.name}: [connectivity] labels must map conductors of the stack to text layers")
    isolation = table.get("isolation")
    for layer in stack + list(labels.values()) + [isolation]:
        if layer not in kit.layers:
            raise CheckError(f"kit {kit.name}: [connectivity] names {layer!r}, which is not a layer of the kit")
    steps = [(stack[index], stack[index + 1], stack[index + 2]) for index in range(0, len(stack) - 2, 2)]
    return stack[0], steps, labels, isolation


def read_layout(path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot be read ({error})") from None
    cell = layout.cell(name) if layout.has_cell(name) else None
    if cell is None:
        raise CheckError(f"{path}: holds no cell {name}")
    return layout, cell


# NETS OF THE TAP DIFFUSION
def tap_nets(kit, layout, cell, layers):
    """Net name to the merged tap diffusion on it, read from the drawn layers and the labels on the metals."""
    tap, steps, labels, _ = layers
    flat = db.Layout()
    flat.dbu = layout.dbu
    copy = flat.create_cell(cell.name)
    copy.copy_tree(cell)
    copy.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, copy, []))
    regions = {}

    def region(name):
        if name not in regions:
            index = flat.find_layer(*kit.layers[name])
            if index is None:
                index = flat.layer(*kit.layers[name])
            regions[name] = l2n.make_polygon_layer(index, name)
        return regions[name]

    region(tap)
    for lower, cut, upper in steps:
        l2n.connect(region(lower))
        l2n.connect(region(cut))
        l2n.connect(region(upper))
        l2n.connect(region(lower), region(cut))
        l2n.connect(region(cut), region(upper))
    for conductor, text in labels.items():
        index = flat.find_layer(*kit.layers[text])
        if index is None:
            continue
        texts = l2n.make_text_layer(index, text)
        l2n.connect(region(conductor), texts)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(copy.name)
    found = {}
    for net in circuit.each_net() if circuit else []:
        shapes = l2n.shapes_of_net(net, regions[tap], True)
        if shapes.is_empty():
            continue
        for name in (net.name or "").split(","):
            if name:
                found.setdefault(name, db.Region()).insert(shapes)
    return {name: shapes.merged() for name, shapes in found.items()}


def label_texts(kit, layout, cell, labels):
    """Every text on the kit's label layers, whether or not it lies on metal."""
    texts = set()
    for layer in labels.values():
        index = layout.find_layer(*kit.layers[layer])
        if index is None:
            continue
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                texts.add(shape.shape().text_string)
    return texts


def drawn(kit, layout, cell, layer):
    """Everything on one layer of the kit in the cell and below it, merged."""
    index = layout.find_layer(*kit.layers[layer])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def loops(kit, layout, cell, nets, isolation):
    """Every closed ring of tap diffusion in the cell, on each net."""
    covered = drawn(kit, layout, cell, isolation)
    found = []
    for net, shapes in nets.items():
        for polygon in shapes.each():
            for index in range(polygon.holes()):
                hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
                found.append(Loop(net, hole, hole.area(), (hole - covered).is_empty()))
    return found


def device_boxes(layout, cell, prefix):
    """Box of every named instance in the cell, by the name of its placement device."""
    boxes = {}
    for instance in cell.each_inst():
        if not instance.prop_id:
            continue
        for key, value in layout.properties_array(instance.prop_id):
            if key == NAME_PROPERTY and isinstance(value, str) and value.startswith(prefix):
                boxes[value[len(prefix):]] = instance.bbox()
    return boxes


def encloses(loop, boxes):
    return all((db.Region(box) - loop.hole).is_empty() for box in boxes)


def opening(piece, hole):
    """Length of a bridge along the ring: the length of its edge on the hole."""
    edge = (db.Region(piece) & hole.sized(1)).bbox()
    return max(edge.width(), edge.height())


def gap(shapes, boxes, dbu):
    """Where the tap diffusion on one net would close around the boxes if its gaps were bridged, or None."""
    everything = db.Region()
    for box in boxes:
        everything.insert(box)
    reaches = [5 * 2 ** power for power in range(32) if 5 * 2 ** power < WIDEST_GAP // 2] + [WIDEST_GAP // 2]
    for reach in reaches:
        closed = shapes.sized(reach).sized(-reach).merged()
        for polygon in closed.each():
            for index in range(polygon.holes()):
                hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
                if (everything - hole).is_empty():
                    outside = db.Region(polygon.bbox().enlarged(1, 1)) - db.Region(db.Polygon(list(polygon.each_point_hull())))
                    bridges = [piece for piece in (db.Region(polygon) - shapes).each()
                               if not db.Region(piece).sized(1).interacting(hole).is_empty()
                               and not db.Region(piece).sized(1).interacting(outside).is_empty()]
                    bridges = bridges or list((db.Region(polygon) - shapes).each())
                    return ", ".join(f"gap {um(opening(piece, hole), dbu)} um at {where(piece.bbox(), dbu)}"
                                     for piece in bridges)
    return None


# THE CHECK
def check_cell(kit, layout, cell, record):
    dbu = layout.dbu
    layers = connectivity(kit)
    tap, _, labels, isolation = layers
    nets = tap_nets(kit, layout, cell, layers)
    named = label_texts(kit, layout, cell, labels)
    for ring in record["rings"]:
        for net in ring["nets"]:
            if net not in named:
                raise CheckError(f"{record['cell']}: the ring of {ring['array']} is on {net}, which no label of the GDS names")
    taps = drawn(kit, layout, cell, tap)
    for guard in record["guards"]:
        if (taps & db.Region(db.Box(*guard["box"]))).is_empty():
            raise CheckError(f"{record['cell']}: the ring {guard['name']} on {', '.join(guard['nets'])} has no tap shapes")
    prefix = kit.models.get("prefix", "X")
    boxes = device_boxes(layout, cell, prefix)
    for ring in record["rings"]:
        missing = [name for name in ring["devices"] if name not in boxes]
        if missing:
            raise CheckError(f"{record['cell']}: {ring['array']} names device {missing[0]}, which the GDS lacks")
    every = loops(kit, layout, cell, nets, isolation)

    verdicts = []
    for ring in record["rings"]:
        own, kind = tuple(ring["nets"]), ring["kind"]
        devices = [boxes[name] for name in ring["devices"]]
        problems = []
        around = sorted((loop for loop in every if encloses(loop, devices)), key=lambda loop: loop.area)
        for net in own:
            if not any(loop.net == net for loop in around):
                found = gap(nets[net], devices, dbu) if net in nets else None
                problems.append(f"{net} ring {found}" if found else f"no {net} ring closes around the array")
        if around and not problems:
            inner = around[0]
            if inner.net not in own:
                problems.append(f"the innermost closed ring is on {inner.net}, not on {', '.join(own)}")
            elif inner.isolated != (kind == "analogue"):
                problems.append(f"the innermost closed ring is {'isolated' if inner.isolated else 'not isolated'}, "
                                f"so not {kind}")
        elif around and problems:
            inner = around[0]
            problems.append(f"the innermost closed ring around it is on {inner.net}")
        if kind == "analogue" and not problems:
            # The outermost of the array's own rings bounds the analogue area
            hole = max((loop for loop in around if loop.net in own), key=lambda loop: loop.area).hole
            for other in record["rings"]:
                if other["kind"] != "digital":
                    continue
                for name in other["devices"]:
                    box = boxes[name]
                    if not (db.Region(box) & hole).is_empty():
                        problems.append(f"digital device {name} of {other['array']} inside the hole at {where(box, dbu)}")
        verdicts.append(Verdict(record["cell"], ring["array"], kind, own, problems))
    return verdicts


def check_build(folder):
    """Verdicts of every array of every placement file in the build folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise CheckError(f"{folder}: no such build folder")
    paths = sorted(folder.glob("*.placement.json"))
    if not paths:
        raise CheckError(f"{folder}: holds no placement file")
    verdicts = []
    for path in paths:
        record = read_record(path)
        try:
            kit = Kit.load(record["kit"])
        except KitError as error:
            raise CheckError(f"{path}: {error}") from None
        gds = folder / f"{record['cell']}.gds"
        if not gds.is_file():
            raise CheckError(f"{gds}: no such GDS file")
        layout, cell = read_layout(gds, record["cell"])
        verdicts += check_cell(kit, layout, cell, record)
    return verdicts


def main(folder, out=print):
    try:
        verdicts = check_build(folder)
    except CheckError as error:
        out(f"mudbrick check: {error}")
        return 2
    for verdict in verdicts:
        out(verdict.line())
    failed = [verdict for verdict in verdicts if verdict.problems]
    out(f"mudbrick check: {len(verdicts)} arrays, {len(failed)} open: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
