import pytest

from mudbrick.placement import Cell
from mudbrick.tiler import MatchedBus, Route, RouteError, check_matched, unequal_routes


def straight(net, length, x=0):
    return Route(net, "met4", 400, [(x, 0), (x, length)])


def test_equal_routes_pass():
    check_matched([straight("a", 20000), straight("b", 20000, 3000),
                   Route("c", "met4", 400, [(6000, 0), (6000, 12000), (7000, 12000), (7000, 16000), (6000, 16000),
                                            (6000, 14000)])])


@pytest.mark.parametrize("order", [0, 1, 2])
def test_a_route_one_grid_step_short_fails_wherever_it_stands(order):
    routes = [straight("a", 20000), straight("b", 20000, 3000)]
    routes.insert(order, straight("short", 19995, 6000))
    with pytest.raises(RouteError, match="short 19995 nm"):
        check_matched(routes)
    assert unequal_routes(routes) == [("short", 19995, 20000)]


def test_a_route_one_grid_step_long_fails_the_others():
    routes = [straight("a", 20000), straight("long", 20005, 3000)]
    assert unequal_routes(routes) == [("a", 20000, 20005)]
    assert unequal_routes(list(reversed(routes))) == [("a", 20000, 20005)]


def test_an_empty_bus_fails():
    with pytest.raises(RouteError, match="no routes"):
        check_matched([])


@pytest.mark.parametrize("points", [[(0, 0)], [(0, 0), (100, 100)], [(0, 0), (0, 0)], []])
def test_a_garbled_route_is_refused(points):
    with pytest.raises(RouteError):
        Route("bad", "met4", 400, points)


def test_shorter_routes_are_padded_to_the_longest(kit):
    bus = MatchedBus(kit, "met4", 400, 300)
    routes = bus.routes([("n0", 0, 0, 40000), ("p0", 3000, 0, 55000), ("n1", 6000, 0, 40005)])
    assert len({route.length for route in routes}) == 1
    assert routes[1].points == [(3000, 0), (3000, 55000)]
    lengths = [route.length for route in routes]
    assert lengths == [55000] * 3

    # Every route lands on its end from above, and its column below the end stays clear by the spacing
    for route, end in zip(routes, (40000, 55000, 40005)):
        assert route.points[-1][1] in (end, end + 5)
    padded = routes[0].points
    assert padded[1][1] + 200 + 300 <= padded[-1][1] - 200


def test_routes_nearly_equal_are_all_padded(kit):
    bus = MatchedBus(kit, "met4", 400, 300)
    routes = bus.routes([("a", 0, 0, 40000), ("b", 3000, 0, 39000)])
    assert routes[0].length == routes[1].length > 40000
    assert all(len(route.points) == 6 for route in routes)


def test_a_falling_route_is_refused(kit):
    with pytest.raises(RouteError, match="rise"):
        MatchedBus(kit, "met4", 400, 300).routes([("a", 0, 5000, 1000)])


def test_a_wired_route_is_drawn_and_recorded(kit):
    cell = Cell("bus", kit)
    route = Route("a", "met4", 400, [(0, 0), (0, 1000), (1100, 1000)])
    cell.wire("controls", route)
    assert [shape.box for shape in cell.shapes] == [(-200, -200, 200, 1200), (-200, 800, 1300, 1200)]
    assert cell.record(kit)["routes"] == [{"bus": "controls", "net": "a", "layer": "met4", "width": 400,
                                           "points": [[0, 0], [0, 1000], [1100, 1000]], "length": 2100}]
