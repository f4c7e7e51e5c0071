import math

import pytest

from hagrect.steady import NotSteady, steady


def test_small_net_currents_are_steady():
    assert steady(0.5e-6, 12e-6, 0.1e-6, 10e-6)


def test_rail_drift_is_caught_either_sign():
    assert not steady(2e-6, 12e-6, 0.0, 10e-6)
    assert not steady(-2e-6, 12e-6, 0.0, 10e-6)


def test_output_drift_is_caught():
    assert not steady(0.0, 12e-6, 3e-6, 10e-6)
    assert steady(0.0, 12e-6, 0.15e-6, 0.0)


@pytest.mark.parametrize("numbers", [(math.nan, 1e-6, 0, 0), (0, None, 0, 0), (0, -1e-6, 0, 0)])
def test_missing_or_reversed_currents_fail(numbers):
    with pytest.raises(NotSteady):
        steady(*numbers)
