from dataclasses import dataclass

from .placement import Transform


class Tiler:
    """Places unit cells on the manufacturing grid, abutted on a pitch equal to their boundary."""

    def __init__(self, kit):
        self.kit = kit

    def snap(self, value):
        return self.kit.snap(value)

    def at(self, x, y, orient="R0"):
        return Transform(self.snap(x), self.snap(y), orient)

    def pitch(self, template):
        step = self.kit.step
        if template.width % step or template.height % step:
            raise ValueError(f"{template.name}: boundary {template.width} x {template.height} is off the {step} grid")
        return template.width, template.height

    def grid(self, template, columns, rows, x0=0, y0=0):
        """(column, row, Transform) for every slot, row 0 at the bottom."""
        width, height = self.pitch(template)
        x0, y0 = self.snap(x0), self.snap(y0)
        return [(column, row, Transform(x0 + column * width, y0 + row * height))
                for row in range(rows) for column in range(columns)]


class RouteError(ValueError):
    pass


@dataclass
class Route:
    """A wire of one net on one layer, drawn along the centreline through points, with its ends squared off."""

    net: str
    layer: str
    width: int
    points: list

    def __post_init__(self):
        if len(self.points) < 2:
            raise RouteError(f"route {self.net}: a route needs two points or more, not {len(self.points)}")
        for (x0, y0), (x1, y1) in zip(self.points, self.points[1:]):
            if (x0 != x1) == (y0 != y1):
                raise RouteError(f"route {self.net}: segment ({x0}, {y0}) to ({x1}, {y1}) is not one straight step "
                                 f"along x or y")

    @property
    def length(self):
        return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(self.points, self.points[1:]))

    def boxes(self):
        half = self.width // 2
        return [(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
                for (x0, y0), (x1, y1) in zip(self.points, self.points[1:])]

    def record(self, bus):
        return {"bus": bus, "net": self.net, "layer": self.layer, "width": self.width,
                "points": [list(point) for point in self.points], "length": self.length}


def unequal_routes(routes):
    """Routes of a bus that are shorter than its longest, as (net, length, longest); empty when all match."""
    if not routes:
        raise RouteError("a bus with no routes can't be matched")
    longest = max(route.length for route in routes)
    return [(route.net, route.length, longest) for route in routes if route.length != longest]


def check_matched(routes):
    short = unequal_routes(routes)
    if short:
        names = ", ".join(f"{net} {length} nm" for net, length, _ in short)
        raise RouteError(f"routes shorter than the bus's longest ({short[0][2]} nm): {names}")


class MatchedBus:
    """Straight rising routes (x, start) to (x, end), the shorter ones padded with a hairpin to the longest.

    A hairpin leaves the route's column below its end, rises beside the end pad (pad nm wide), and comes back
    down onto it from above, so that the route still lands on its end pad last. Every route ends on the pad's centre or one grid
    step above it, because a rectilinear route on the grid has the parity of its straight distance.
    """

    def __init__(self, kit, layer, width, space, pad=0):
        self.kit, self.layer, self.width = kit, layer, width
        reach = max(width, pad)  # the end pad, or the line where no wider pad is drawn
        self.jog = kit.up((reach // 2 + space + width // 2 + width // 2) / 1000)  # beside the pad and clear of the landing line
        self.clear = kit.up((reach // 2 + space + width // 2) / 1000)  # where the column below the end is cut short

    def least_pad(self):
        return 2 * self.jog + 2 * self.clear

    def routes(self, ends):
        """ends: (net, x, start, end) with start below end, all nm on the grid."""
        step = self.kit.step
        lengths = {net: end - start for net, x, start, end in ends}
        if any(length <= 0 for length in lengths.values()):
            raise RouteError("every route must rise from its start to its end")
        target = max(lengths.values())
        if any(0 < target - length < self.least_pad() for length in lengths.values()):
            target += self.least_pad() + 2 * step
        routes = []
        for net, x, start, end in ends:
            extra = target - (end - start)
            if extra == 0:
                routes.append(Route(net, self.layer, self.width, [(x, start), (x, end)]))
                continue
            if extra % (2 * step):
                end += step
                extra -= step
            if end - start < self.clear + step:
                raise RouteError(f"route {net}: too short to leave its column below the end")
            rise = (extra - 2 * self.jog) // 2
            leave = end - self.clear
            top = end + rise
            routes.append(Route(net, self.layer, self.width,
                                [(x, start), (x, leave), (x + self.jog, leave), (x + self.jog, top), (x, top), (x, end)]))
        check_matched(routes)
        return routes
