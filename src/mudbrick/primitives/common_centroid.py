import numpy

from .unit_array import UnitArray


def mirrored_order(elements, per_element):
    """Owner of each column, the right half a mirror image of the left, every owner spread along each half.

    Each owner then has its centroid on the array's centre line. An odd number of columns per owner can't be
    split into mirrored halves, so it is refused.
    """
    if elements < 1 or per_element < 1:
        raise ValueError("a common-centroid array needs at least one owner and one column each")
    if per_element % 2:
        raise ValueError(f"{per_element} columns for each owner can't be split into mirrored halves")
    half = []
    for turn in range(per_element // 2):
        sweep = list(range(elements))
        half += sweep if turn % 2 == 0 else sweep[::-1]
    return half + half[::-1]


def centroid(order, owner):
    columns = [index for index, value in enumerate(order) if value == owner]
    return sum(columns) / len(columns)


class CommonCentroid:
    """Source arrays of several owners, one series chain to a column, columns ordered about the centre."""

    def __init__(self, kit, polarity, width, length, elements, series, parallel, dummies, name, gate, rail, body, ends):
        self.order = mirrored_order(elements, parallel)
        centre = (len(self.order) - 1) / 2
        for owner in range(elements):
            if abs(centroid(self.order, owner) - centre) > 1e-9:
                raise AssertionError(f"owner {owner} is off the centre of {name}")
        self.array = UnitArray(kit, polarity, width, length, self.order, series, dummies, name, gate, rail, body, ends)

    def cell(self):
        cell = self.array.cell()
        check_centroids(cell)
        return cell

    @property
    def ends(self):
        return self.array.ends


def check_centroids(cell, tolerance=1):
    """Every owner's placed units have their centroid, in x and y, within tolerance (nm) of that of all units."""
    devices = [device for device in cell.flat()[0] if device.role == "active"]
    boxes = numpy.array([device.at.box((0, 0, device.template.width, device.template.height)) for device in devices],
                        dtype=float)
    centres = numpy.column_stack(((boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2))
    groups = numpy.array([device.group for device in devices])
    middle = centres.mean(axis=0)
    for group in sorted(set(groups)):
        offset = numpy.abs(centres[groups == group].mean(axis=0) - middle)
        if (offset > tolerance).any():
            raise AssertionError(f"{cell.name}: owner {group} has its centroid {offset.round(1).tolist()} nm off the centre")
    return middle
