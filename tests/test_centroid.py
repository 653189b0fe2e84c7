import pytest

from mudbrick.primitives import CommonCentroid, Mirror
from mudbrick.primitives.common_centroid import centroid, check_centroids, mirrored_order


@pytest.mark.parametrize("counts", [[2] * 7, [6] * 7, [8] * 7, [4] * 3, [2], [6, 2], [2, 4, 8]])
def test_every_owner_sits_on_the_centre(counts):
    order = mirrored_order(counts)
    assert len(order) == sum(counts)
    assert order == order[::-1]
    middle = (len(order) - 1) / 2
    for owner, count in enumerate(counts):
        assert order.count(owner) == count
        assert centroid(order, owner) == pytest.approx(middle)


def test_equal_counts_sweep_back_and_forth():
    assert mirrored_order([4, 4, 4]) == [0, 1, 2, 2, 1, 0, 0, 1, 2, 2, 1, 0]
    assert mirrored_order([2, 2]) == [0, 1, 1, 0]


@pytest.mark.parametrize("counts, says", [([6, 5], "chain count 5 of owner 1"), ([3], "chain count 3 of owner 0"),
                                          ([2, 0], "at least one owner"), ([], "at least one owner")])
def test_odd_or_missing_columns_are_refused(counts, says):
    with pytest.raises(ValueError, match=says):
        mirrored_order(counts)


def test_centroid_tells_the_sides_apart():
    assert centroid([0, 1, 1, 1], 0) < centroid([0, 1, 1, 1], 1)
    assert centroid([1, 1, 1, 0], 0) > centroid([1, 1, 1, 0], 1)


def test_placed_arrays_have_every_centroid_on_the_centre(kit):
    mirror = Mirror(kit, 4, 2, (4, 4, 4), "n", drains=["a", "b", "c"], name="m")
    cell = CommonCentroid(mirror, rows=2).cell()
    check_centroids(cell)

    # One unit of owner 0 moved by a column: its centroid leaves the centre
    unit = next(device for device in cell.devices if device.group == "0")
    unit.at = type(unit.at)(unit.at.x + unit.template.width, unit.at.y)
    with pytest.raises(AssertionError, match="owner 0"):
        check_centroids(cell)


@pytest.mark.parametrize("polarity", ["p", "n"])
def test_a_folded_pair_of_columns_counts_as_one_chain(kit, polarity):
    mirror = Mirror(kit, 4, 2, (2,) * 7, polarity, drains=[f"d{k}" for k in range(7)], name="m")
    array = CommonCentroid(mirror, rows=12)
    assert array.fold and array.chains == mirrored_order([2] * 7)
    assert array.order == [owner for owner in array.chains for _ in range(2)]
    assert array.order == array.order[::-1] and array.sides == array.sides[::-1]
    assert array.sides[:2] == ["source", "drain"]
    check_centroids(array.cell())

    # Folding keeps the refusal of an odd chain count
    with pytest.raises(ValueError, match="m: chain count 1 of owner 1 can't be split"):
        CommonCentroid(Mirror(kit, 4, 2, (2, 1), polarity, drains=["a", "b"], name="m"), rows=12)


def test_a_column_one_grid_step_off_is_left_to_drc(kit):
    mirror = Mirror(kit, 4, 2, (2,) * 7, "n", drains=[f"d{k}" for k in range(7)], name="m")
    cell = CommonCentroid(mirror, rows=12).cell()
    for device in cell.devices:
        if device.role == "active" and device.at.x == 3 * device.template.width:
            device.at = type(device.at)(device.at.x + kit.step, device.at.y)
    check_centroids(cell, kit.step)
    with pytest.raises(AssertionError, match="owner 1 has its centroid"):
        check_centroids(cell)
