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
