import numpy

from .unit_array import UnitArray


def mirrored_order(counts):
    """Owner of each chain for counts[owner] chains each, the right half a mirror image of the left.

    Each owner then has its centroid on the array's centre line, and the halves are filled in sweeps that
    spread every owner along each half. An odd chain count can't be split into mirrored halves, so it is
    refused.
    """
    if not len(counts) or min(counts) < 1:
        raise ValueError("a common-centroid array needs at least one owner and one column each")
    for owner, count in enumerate(counts):
        if count % 2:
            raise ValueError(f"chain count {count} of owner {owner} can't be split into mirrored halves")
    left = [count // 2 for count in counts]
    half = []
    turn = 0
    while any(left):
        sweep = [owner for owner, count in enumerate(left) if count]
        for owner in sweep:
            left[owner] -= 1
        half += sweep if turn % 2 == 0 else sweep[::-1]
        turn += 1
    return half + half[::-1]


def centroid(order, owner):
    columns = [index for index, value in enumerate(order) if value == owner]
    return sum(columns) / len(columns)


class CommonCentroid(UnitArray):
    """A UnitArray with its chains ordered about the centre, so every owner shares one centroid.

    A folded chain takes one place in the order, and its mirror image on the right puts its drain column first.
    """

    def column_order(self, counts):
        try:
            order = mirrored_order(counts)
        except ValueError as error:
            raise ValueError(f"{self.name}: {error}") from None
        centre = (len(order) - 1) / 2
        for owner in range(len(counts)):
            if abs(centroid(order, owner) - centre) > 1e-9:
                raise AssertionError(f"owner {owner} is off the centre of {self.name}")
        return order

    def cell(self):
        # The order is checked to one grid step. A column a step off its pitch is a drawing error for DRC, and
        # with few units to an owner it moves that owner's centroid by more than a nanometre.
        cell = super().cell()
        check_centroids(cell, self.kit.step)
        return cell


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
