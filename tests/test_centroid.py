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
