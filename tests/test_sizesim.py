# ------------------------------------------------------------------------------
# test_sizesim.py  zero crossing of the swept slope, by hand
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from wakref import acm, sizesim, sizing


def sweep(slopes, currents):
    return {"slope": np.array(slopes), "current": np.array(currents)}


def test_zero_crossing_by_hand():
    # slope -10 uV/K at 4 nA and +30 uV/K at 8 nA cross a quarter of the way
    assert sizesim.zero_crossing(sweep([-30e-6, -10e-6, 30e-6], [2e-9, 4e-9, 8e-9])) == pytest.approx(5e-9)


def test_zero_crossing_at_a_point():
    assert sizesim.zero_crossing(sweep([-1e-6, 0.0, 2e-6], [1e-9, 2e-9, 3e-9])) == pytest.approx(2e-9)


@pytest.mark.parametrize("slopes", [[-3e-6, -2e-6, -1e-9], [1e-9, 2e-6, 3e-6], [3e-6, 1e-6, -1e-6]])
def test_zero_crossing_missing_fails(slopes):
    # all below zero, all above (just past each end), and a falling slope, which is not a reference's
    with pytest.raises(sizesim.SimError, match="does not cross zero"):
        sizesim.zero_crossing(sweep(slopes, [1e-9, 2e-9, 3e-9]))


def test_slope_per_level_by_hand():
    # equations (24) and (25): n U_TR / T_R / (2 (sqrt(1 + i) - 1)) at i = 15 and n = 1.4
    expected = 1.4 * acm.U_TR / acm.T_R / (2 * (math.sqrt(16.0) - 1.0))
    assert sizing.slope_per_level(15.0, 1.4) == pytest.approx(expected)
    assert sizing.slope_per_level(24.0, 1.4) < sizing.slope_per_level(15.0, 1.4)


def test_fit_value_outside_the_fitted_temperatures_fails():
    fit = {"device": "nfet_01v8_lvt", "corner": "tt",
           "point": [{"temp": -20.0, "isq": 1e-7}, {"temp": 80.0, "isq": 2e-7}]}
    assert sizing.at(fit, "isq", 30.0) == pytest.approx(1.5e-7)
    with pytest.raises(Exception, match="outside the fitted temperatures"):
        sizing.at(fit, "isq", 80.5)
