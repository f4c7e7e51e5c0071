import math

import pytest

from hagrect import search


def test_least_passing_finds_threshold():
    calls = []

    def above(x):
        calls.append(x)
        return x >= -11.3

    low, high = search.least_passing(above, -20, -4, 0.25)
    assert low < -11.3 <= high
    assert high - low <= 0.25
    assert calls[0] == -4


def test_least_passing_is_not_fooled_by_a_swapped_test():
    with pytest.raises(search.SearchError):
        search.least_passing(lambda x: x <= -11.3, -20, -4, 0.25)


@pytest.mark.parametrize("low, high, step", [(-4, -20, 0.25), (-20, -4, 0), (-20, math.nan, 0.25), (-20, None, 0.25)])
def test_least_passing_refuses_a_bad_bracket(low, high, step):
    with pytest.raises(search.SearchError):
        search.least_passing(lambda x: True, low, high, step)


def test_least_passing_stops_by_count():
    with pytest.raises(search.SearchError):
        search.least_passing(lambda x: x > 0, -1, 1, 1e-9, limit=5)


def test_nearest_code_both_orders():
    outputs = {0: 1.10, 7: 1.195, 8: 1.207, 15: 1.30}
    assert search.nearest_code(outputs, 1.20) == 7
    assert search.nearest_code(dict(reversed(list(outputs.items()))), 1.20) == 7
    swapped = {0: 1.10, 7: 1.207, 8: 1.195, 15: 1.30}
    assert search.nearest_code(swapped, 1.20) == 8


def test_nearest_code_tie_goes_low():
    assert search.nearest_code({9: 1.21, 4: 1.19}, 1.20) == 4


@pytest.mark.parametrize("outputs", [{}, {3: math.nan}, {"3": 1.2}, {-1: 1.2}, {2: None}])
def test_nearest_code_refuses_garbage(outputs):
    with pytest.raises(search.SearchError):
        search.nearest_code(outputs, 1.20)


def test_crossing_of_a_line_and_a_curve():
    curve = [(1.0, 1e-6), (1.5, 2e-6), (2.0, 10e-6)]
    supply = search.line_through((1.0, 8e-6), (2.0, 4e-6))
    # 8 - 4(v - 1) = 2 + 16(v - 1.5) between 1.5 and 2.0, so v = 1.7
    assert search.crossing(curve, supply) == pytest.approx(1.7, abs=1e-9)


def test_crossing_below_the_curve_and_beyond_it():
    curve = [(1.0, 5e-6), (2.0, 6e-6)]
    assert search.crossing(curve, lambda v: 1e-6) == 1.0
    with pytest.raises(search.SearchError):
        search.crossing(curve, lambda v: 1e-3)


@pytest.mark.parametrize("curve", [[(1.0, 1e-6)], [(2.0, 1e-6), (1.0, 2e-6)], [(1.0, math.nan), (2.0, 1e-6)]])
def test_crossing_refuses_a_bad_curve(curve):
    with pytest.raises(search.SearchError):
        search.crossing(curve, lambda v: 0.0)


def test_interpolate_and_line():
    table = [(0.0, 0.0), (1.0, 2.0), (3.0, 4.0)]
    assert search.interpolate(table, 0.5) == pytest.approx(1.0)
    assert search.interpolate(table, 2.0) == pytest.approx(3.0)
    assert search.interpolate(table, 9.0) == 4.0
    assert search.line_through((1, 3), (3, -1))(2) == pytest.approx(1.0)
    with pytest.raises(search.SearchError):
        search.line_through((1, 3), (1, 4))
    with pytest.raises(search.SearchError):
        search.interpolate([(1.0, 0.0), (0.0, 1.0)], 0.5)


def test_next_rail_secant_finds_a_straight_root():
    # Net current 1 mA/V falling, zero at 1.70 V.
    def net(rail):
        return -1e-3 * (rail - 1.70)
    history = [(1.676, net(1.676)), (1.677, net(1.677))]
    assert search.next_rail(history, -1e-5, 0.6, 2.4) == pytest.approx(1.70, abs=1e-9)


def test_next_rail_first_step_takes_the_model_slope():
    assert search.next_rail([(1.60, 2e-6)], -1e-4, 0.6, 2.4) == pytest.approx(1.62)
    assert search.next_rail([(1.60, -2e-6)], -1e-4, 0.6, 2.4) == pytest.approx(1.58)


def test_next_rail_ignores_a_rising_secant():
    history = [(1.60, 1e-6), (1.61, 2e-6)]
    assert search.next_rail(history, -1e-4, 0.6, 2.4) == pytest.approx(1.63)
    assert search.next_rail(list(reversed(history)), -1e-4, 0.6, 2.4) == pytest.approx(1.61)


def test_next_rail_step_and_bounds_are_held():
    assert search.next_rail([(1.60, 1e-3)], -1e-4, 0.6, 2.4) == pytest.approx(1.65)
    assert search.next_rail([(2.38, 1e-6)], -1e-6, 0.6, 2.4, largest_step=0.5) == pytest.approx(2.4)


@pytest.mark.parametrize("history, slope", [([], -1e-4), ([(1.6, float("nan"))], -1e-4), ([(1.6,)], -1e-4),
                                            ([(1.6, 1e-6)], 1e-4), ([(1.6, 1e-6)], 0.0)])
def test_next_rail_refuses_garbage(history, slope):
    with pytest.raises(search.SearchError):
        search.next_rail(history, slope, 0.6, 2.4)
