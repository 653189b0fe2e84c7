import json
import re
from dataclasses import dataclass, field

ROLES = ("active", "dummy", "tap", "ring")
KINDS = ("nfet", "pfet", "resistor", "ntap", "ptap")
ORIENTATIONS = ("R0", "MX", "MY", "R180")


@dataclass(frozen=True)
class Transform:
    x: int = 0
    y: int = 0
    orient: str = "R0"

    def point(self, x, y):
        if self.orient in ("MY", "R180"):
            x = -x
        if self.orient in ("MX", "R180"):
            y = -y
        return x + self.x, y + self.y

    def box(self, box):
        x1, y1 = self.point(box[0], box[1])
        x2, y2 = self.point(box[2], box[3])
        return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    def then(self, outer):
        """This transform followed by outer."""
        x, y = outer.point(self.x, self.y)
        flips = {"R0": (False, False), "MX": (False, True), "MY": (True, False), "R180": (True, True)}
        mine, theirs = flips[self.orient], flips[outer.orient]
        both = (mine[0] != theirs[0], mine[1] != theirs[1])
        return Transform(x, y, {value: key for key, value in flips.items()}[both])


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = None


@dataclass
class Label:
    text: str
    layer: str
    x: int
    y: int


@dataclass
class Template:
    """Geometry of one drawn device, in its own frame, with its boundary at (0, 0, width, height)."""

    name: str
    width: int
    height: int
    shapes: list
    pins: dict = field(default_factory=dict)

    def pin(self, terminal):
        return self.pins[terminal]

    def extent(self):
        boxes = [(0, 0, self.width, self.height)] + [shape.box for shape in self.shapes]
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


@dataclass
class Device:
    name: str
    kind: str  # one of KINDS
    terminals: dict
    role: str = "active"
    rail: str = None  # every terminal of a dummy goes here
    params: dict = field(default_factory=dict)
    template: Template = None
    at: Transform = Transform()
    group: str = None  # owner in a matched array, for its own checks only
    model: str = None  # in place of the kit's model of the kind

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"device {self.name}: kind {self.kind!r} is not one of {', '.join(KINDS)}")
        if self.role not in ROLES:
            raise ValueError(f"device {self.name}: role {self.role!r} is not one of {', '.join(ROLES)}")
        if self.role == "dummy" and not self.rail:
            raise ValueError(f"dummy {self.name} names no rail")

    @property
    def is_transistor(self):
        return self.kind in ("nfet", "pfet")

    @property
    def is_resistor(self):
        return self.kind == "resistor"

    def netlist_terminals(self):
        """A dummy's terminals come from its role, never from the nets that it is drawn on."""
        if self.role == "dummy":
            return {terminal: self.rail for terminal in self.terminals}
        return dict(self.terminals)

    def pin_box(self, terminal, index=0):
        return self.at.box(self.template.pins[terminal][index])


@dataclass
class Instance:
    name: str
    cell: "Cell"
    at: Transform = Transform()


@dataclass
class Ring:
    """The ring that an array needs, declared by kind (analogue or digital) and nets.

    members matches the names of the array's devices in the cell that declares the ring. By default they are the
    devices of the instance named after the array.
    """

    array: str
    kind: str
    nets: tuple
    members: str = None

    def matches(self, name):
        return re.fullmatch(self.members or rf"{re.escape(self.array)}_.*", name) is not None


@dataclass
class Guard:
    """A guard ring as drawn: its kit kind, nets and outer box."""

    name: str
    kind: str
    nets: tuple
    box: tuple


class Cell:
    def __init__(self, name, kit=None):
        self.name, self.kit = name, kit
        self.devices = []
        self.names = set()
        self.instances = []
        self.shapes = []
        self.labels = []
        self.ports = []
        self.rings = []
        self.guards = []
        self.routes = []  # (bus, Route) drawn in this cell

    def add(self, device):
        if device.name in self.names:
            raise ValueError(f"cell {self.name} already has a device {device.name}")
        self.names.add(device.name)
        self.devices.append(device)
        return device

    def place(self, name, cell, at=Transform()):
        instance = Instance(name, cell, at)
        self.instances.append(instance)
        return instance

    def draw(self, layer, box, net=None):
        x1, y1, x2, y2 = box
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"cell {self.name}: empty box {box} on {layer}")
        self.shapes.append(Shape(layer, (x1, y1, x2, y2), net))

    def wire(self, bus, route):
        """Draw a route and keep it, with the bus it belongs to, for the placement file."""
        for box in route.boxes():
            self.draw(route.layer, box, route.net)
        self.routes.append((bus, route))

    def label(self, text, layer, x, y):
        self.labels.append(Label(text, layer, x, y))

    def port(self, *names):
        for name in names:
            if name not in self.ports:
                self.ports.append(name)

    def flat(self, at=Transform(), prefix="", nets=None):
        """(devices, shapes, labels) in this cell's frame, with devices named by their path.

        A named instance keeps its ports' nets and renames every other net of its own with its name, so that
        two placed cells never share an inner net by chance. An unnamed instance (the content of a ring) shares
        every net with the cell that places it.

        Only this cell's own labels are kept. A placed cell's labels name its ports, and the cell that places it
        labels again whichever of them it exports.
        """
        nets = nets or (lambda net: net)
        devices, shapes, labels = [], [], []
        for device in self.devices:
            copy = Device(prefix + device.name, device.kind, {key: nets(net) for key, net in device.terminals.items()},
                          device.role, nets(device.rail) if device.rail else None, dict(device.params), device.template,
                          device.at.then(at), device.group, device.model)
            devices.append(copy)
        shapes += [Shape(shape.layer, at.box(shape.box), nets(shape.net) if shape.net else None) for shape in self.shapes]
        labels += [Label(label.text, label.layer, *at.point(label.x, label.y)) for label in self.labels]
        for instance in self.instances:
            inner_nets = nets
            if instance.name:
                def inner_nets(net, name=instance.name, ports=set(instance.cell.ports)):
                    return nets(net if net in ports else f"{name}_{net}")
            inner = instance.cell.flat(instance.at.then(at), f"{prefix}{instance.name}_" if instance.name else prefix,
                                       inner_nets)
            devices += inner[0]
            shapes += inner[1]
        if not prefix:
            seen = set()
            for device in devices:
                if device.name in seen:
                    raise ValueError(f"cell {self.name}: two devices are named {device.name}")
                seen.add(device.name)
        return devices, shapes, labels

    def all_rings(self, prefix=""):
        """(path prefix, Ring) of every ring declared in this cell and the cells it places."""
        found = [(prefix, ring) for ring in self.rings]
        for instance in self.instances:
            found += instance.cell.all_rings(f"{prefix}{instance.name}_" if instance.name else prefix)
        return found

    def ring_members(self, devices):
        """Each declared ring as a record, with the named devices of its array. A ring without one is refused."""
        records = []
        for prefix, ring in self.all_rings():
            members = [device.name for device in devices
                       if (device.is_transistor or device.is_resistor) and device.name.startswith(prefix)
                       and ring.matches(device.name[len(prefix):])]
            if not members:
                raise ValueError(f"cell {self.name}: the ring of {prefix}{ring.array} holds no device of its array")
            records.append({"array": ring.array, "kind": ring.kind, "nets": list(ring.nets), "devices": members})
        return records

    def all_guards(self):
        found = list(self.guards)
        for instance in self.instances:
            found += instance.cell.all_guards()
        return found

    def bbox(self):
        """Extent of everything drawn, implants and wells of the devices included."""
        devices, shapes, _ = self.flat()
        boxes = [shape.box for shape in shapes] + [device.at.box(device.template.extent())
                                                    for device in devices if device.template]
        if not boxes:
            return (0, 0, 0, 0)
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    def record(self, kit):
        """The placement file: every device with its terminals, role and place, and the rings."""
        devices, _, _ = self.flat()
        return {
            "cell": self.name,
            "kit": kit.name,
            "ports": self.ports,
            "devices": [
                {"name": device.name, "kind": device.kind, "model": device.model, "role": device.role,
                 "rail": device.rail, "terminals": device.terminals, "params": device.params,
                 "template": device.template.name if device.template else None,
                 "x": device.at.x, "y": device.at.y, "orient": device.at.orient}
                for device in devices
            ],
            "rings": self.ring_members(devices),
            "guards": [{"name": guard.name, "kind": guard.kind, "nets": list(guard.nets), "box": list(guard.box)}
                       for guard in self.all_guards()],
            "routes": [route.record(bus) for bus, route in self.routes],
        }

    def write_record(self, kit, path):
        path.write_text(json.dumps(self.record(kit), indent=1) + "\n")
