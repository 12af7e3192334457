# ------------------------------------------------------------------------------
# test_noise_hand.py  closed forms and figures of the noise estimate
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "noise_hand"

SPEC = importlib.util.spec_from_file_location("noise_hand", ROOT / "runs" / "hand" / "noise.py")
noise = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise)

POLES = (3.0, 364.0, 2e4, 5e5)


def integrate(function, f_low=noise.F_LOW, f_high=noise.F_HIGH, points=400001):
    """Trapezoid rule on ln f, fine enough for 1e-6 on these integrands."""
    grid = np.linspace(np.log(f_low), np.log(f_high), points)
    frequency = np.exp(grid)
    values = function(frequency) * frequency
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))


@pytest.mark.parametrize("pole", POLES)
def test_thermal_term_is_the_single_pole_integral(pole):
    numeric = integrate(lambda f: 1 / (1 + (f / pole) ** 2))
    assert noise.thermal_term(pole) == pytest.approx(numeric, rel=1e-6)


@pytest.mark.parametrize("pole", POLES)
def test_flicker_term_is_the_filtered_log_integral(pole):
    numeric = integrate(lambda f: 1 / (f * (1 + (f / pole) ** 2)))
    assert noise.flicker_term(pole) == pytest.approx(numeric, rel=1e-6)


def test_terms_reach_their_limits():
    assert noise.thermal_term(1e12) == pytest.approx(noise.F_HIGH - noise.F_LOW, rel=1e-6)
    assert noise.flicker_term(1e12) == pytest.approx(np.log(noise.F_HIGH / noise.F_LOW), rel=1e-9)


def test_diode_capacitance_limits():
    # strong inversion with n = 1 is the 2/3 - 4/15 of Ward-Dutton, weak inversion only the depletion part
    assert noise.diode_capacitance(1e7, 1.0) == pytest.approx(0.4, rel=1e-5)
    assert noise.diode_capacitance(0.0, 1.25) == pytest.approx(0.2)


def test_long_channel_gamma_limits():
    u_t, current = 0.025, 1e-9
    weak = current / u_t
    assert noise.long_channel_gamma(current, weak / 1.3, weak, 0.0, u_t) == pytest.approx(1.3 / 2)
    charge = 1e4
    gms = 2 * current / (u_t * (charge + 2))
    assert noise.long_channel_gamma(current, gms / 1.3, gms, 0.0, u_t) == pytest.approx(2 * 1.3 / 3, rel=1e-3)


def test_figures_are_read():
    figures = noise.read_figures((CASES / "post_good.txt").read_text())
    assert figures == {"vn_uvrms": 115.207, "noise_code": 33}


@pytest.mark.parametrize("case, message", [
    ("post_missing.txt", "has no vn_uvrms"),
    ("post_garbled.txt", "line 3 .* not 'name = number'"),
    ("post_nan.txt",     "line 1 .* not 'name = number'"),
])
def test_bad_figures_fail(case, message):
    with pytest.raises(noise.HandError, match=message):
        noise.read_figures((CASES / case).read_text())


def test_empty_output_fails():
    with pytest.raises(noise.HandError, match="has no vn_uvrms and no noise_code"):
        noise.read_figures("")
