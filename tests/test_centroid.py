import pytest

from mudbrick.primitives.common_centroid import centroid, mirrored_order


@pytest.mark.parametrize("elements, per_element", [(7, 2), (7, 6), (7, 8), (3, 4), (1, 2)])
def test_every_owner_sits_on_the_centre(elements, per_element):
    order = mirrored_order(elements, per_element)
    assert len(order) == elements * per_element
    assert order == order[::-1]
    middle = (len(order) - 1) / 2
    for owner in range(elements):
        assert order.count(owner) == per_element
        assert centroid(order, owner) == pytest.approx(middle)


def test_odd_columns_per_owner_are_refused():
    with pytest.raises(ValueError, match="mirrored halves"):
        mirrored_order(7, 5)


def test_centroid_tells_the_sides_apart():
    assert centroid([0, 1, 1, 1], 0) < centroid([0, 1, 1, 1], 1)
    assert centroid([1, 1, 1, 0], 0) > centroid([1, 1, 1, 0], 1)


def test_placed_arrays_have_every_centroid_on_the_centre(kit):
    from mudbrick.primitives import CommonCentroid
    from mudbrick.primitives.common_centroid import check_centroids

    array = CommonCentroid(kit, "n", 4, 2, 3, 2, 4, 1, "m", "vbn", "avss", "avss", ["a", "b", "c"])
    cell = array.cell()
    check_centroids(cell)

    # One unit of owner 0 moved by a column: its centroid leaves the centre
    unit = next(device for device in cell.devices if device.group == "0")
    unit.at = type(unit.at)(unit.at.x + unit.template.width, unit.at.y)
    with pytest.raises(AssertionError, match="owner 0"):
        check_centroids(cell)
