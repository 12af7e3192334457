# ------------------------------------------------------------------------------
# test_extract.py  ACM extraction by definition, on synthetic curves
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from wakref import acm
from wakref.acm import AcmError

# ------------------------------------------------------------------------------
# Synthetic devices
# ------------------------------------------------------------------------------

S      = 4 / 8.5
GATE   = np.linspace(0.0, 1.2, 241)
TEMPS  = (-20.0, 27.0, 80.0)
SIGMAS = (0.005, 0.02)
VDS    = 1.0
I_R    = 2.1196

# n, I_SQ (A), V_T (V)
DEVICES = [
    (1.1,  50e-9, 0.4),
    (1.3, 200e-9, 0.5),
    (1.1, 200e-9, 0.5),
    (1.3,  50e-9, 0.4),
]

N, ISQ, VT = DEVICES[1]


def half_ut(temp_c):
    return 0.5 * float(acm.thermal_voltage(temp_c))


def linear_sweep(temp_c, n, isq, vt, gate=GATE):
    return acm.current(gate, 0.0, half_ut(temp_c), isq, n, vt, S, temp_c)


def diode_sweep(temp_c, n, isq, vt, sigma=0.0):
    return acm.current(GATE, 0.0, GATE, isq, n, vt, S, temp_c, sigma=sigma)


def hand_f(i):
    return math.sqrt(1.0 + i) - 2.0 + math.log(math.sqrt(1.0 + i) - 1.0)


# ------------------------------------------------------------------------------
# ACM point
# ------------------------------------------------------------------------------

def test_linear_point_at_half_ut():
    fall, level = acm.linear_point(half_ut(27.0), 27.0)
    assert round(fall, 3) == 0.531
    assert round(level, 3) == 0.880


def test_linear_point_by_hand():
    assert hand_f(I_R) == pytest.approx(-0.5, abs=1e-4)
    assert acm.F_inv(-0.5) == pytest.approx(I_R, abs=1e-4)

    fall, level = acm.linear_point(half_ut(27.0), 27.0)
    assert fall == pytest.approx(2.0 / (2.0 + math.sqrt(1.0 + I_R)), abs=1e-4)
    assert level == pytest.approx(3.0 - I_R, abs=1e-4)


# ------------------------------------------------------------------------------
# Recovery of known parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp_c", TEMPS)
@pytest.mark.parametrize("n, isq, vt", DEVICES)
def test_linear_recovery(temp_c, n, isq, vt):
    drain = linear_sweep(temp_c, n, isq, vt)
    fit = acm.extract_linear(GATE, drain, S, temp_c, half_ut(temp_c))
    assert fit["isq"] == pytest.approx(isq, rel=0.01)
    assert fit["vt"] == pytest.approx(vt, abs=0.5e-3)


@pytest.mark.parametrize("temp_c", TEMPS)
@pytest.mark.parametrize("n, isq, vt", DEVICES)
def test_n_recovery(temp_c, n, isq, vt):
    drain = diode_sweep(temp_c, n, isq, vt)
    fit = acm.extract_n(GATE, drain, S, temp_c, isq, vt, window=(5.0, 50.0))
    assert fit["n"] == pytest.approx(n, rel=0.01)
    assert fit["points"] >= acm.POINTS


@pytest.mark.parametrize("sigma", SIGMAS)
@pytest.mark.parametrize("temp_c", TEMPS)
@pytest.mark.parametrize("n, isq, vt", DEVICES)
def test_sigma_recovery(sigma, temp_c, n, isq, vt):
    diode = (GATE, diode_sweep(temp_c, n, isq, vt, sigma))
    saturated = (GATE, acm.current(GATE, 0.0, VDS, isq, n, vt, S, temp_c, sigma=sigma))
    assert acm.extract_sigma(diode, saturated, VDS, S * isq) == pytest.approx(sigma, rel=0.01)


# ------------------------------------------------------------------------------
# Order of the sweep points
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp_c", TEMPS)
def test_linear_independent_of_order(temp_c):
    drain = linear_sweep(temp_c, N, ISQ, VT)
    forward = acm.extract_linear(GATE, drain, S, temp_c, half_ut(temp_c))
    backward = acm.extract_linear(GATE[::-1], drain[::-1], S, temp_c, half_ut(temp_c))
    assert backward == forward


def test_gate_independent_of_order():
    drain = diode_sweep(27.0, N, ISQ, VT)
    forward = acm.gate_at(GATE, drain, S * ISQ)
    assert acm.gate_at(GATE[::-1], drain[::-1], S * ISQ) == forward


# ------------------------------------------------------------------------------
# Garbled and truncated sweeps
# ------------------------------------------------------------------------------

EXTRACTORS = {
    "extract_linear": lambda vg, drain: acm.extract_linear(vg, drain, S, 27.0, half_ut(27.0)),
    "extract_n":      lambda vg, drain: acm.extract_n(vg, drain, S, 27.0, ISQ, VT),
    "gate_at":        lambda vg, drain: acm.gate_at(vg, drain, S * ISQ),
}


@pytest.mark.parametrize("name", EXTRACTORS)
def test_nan_current(name):
    drain = linear_sweep(27.0, N, ISQ, VT)
    drain[120] = np.nan
    with pytest.raises(AcmError, match="NaN"):
        EXTRACTORS[name](GATE, drain)


@pytest.mark.parametrize("name", EXTRACTORS)
def test_too_few_points(name):
    count = acm.POINTS - 1
    drain = linear_sweep(27.0, N, ISQ, VT)
    with pytest.raises(AcmError, match="too few points"):
        EXTRACTORS[name](GATE[-count:], drain[-count:])


@pytest.mark.parametrize("name", EXTRACTORS)
def test_unequal_lengths(name):
    drain = linear_sweep(27.0, N, ISQ, VT)
    with pytest.raises(AcmError, match="241 points and I_D has 240"):
        EXTRACTORS[name](GATE, drain[:-1])


# ------------------------------------------------------------------------------
# Bias and window limits
# ------------------------------------------------------------------------------

def test_sweep_stops_in_weak_inversion():
    gate = GATE[GATE <= 0.3 + 1e-9]
    drain = linear_sweep(27.0, N, ISQ, VT, gate)
    with pytest.raises(AcmError, match="does not reach the ACM point"):
        acm.extract_linear(gate, drain, S, 27.0, half_ut(27.0))


def test_drain_voltage_not_small():
    drain = acm.current(GATE, 0.0, 0.5, ISQ, N, VT, S, 27.0)
    with pytest.raises(AcmError, match="not a small positive"):
        acm.extract_linear(GATE, drain, S, 27.0, 0.5)


def test_n_window_too_narrow():
    drain = diode_sweep(27.0, N, ISQ, VT)
    with pytest.raises(AcmError, match="too few points in the window"):
        acm.extract_n(GATE, drain, S, 27.0, ISQ, VT, window=(5.0, 5.5))


@pytest.mark.parametrize("current", [1e-30, 1.0])
def test_current_outside_sweep(current):
    drain = diode_sweep(27.0, N, ISQ, VT)
    with pytest.raises(AcmError, match="does not carry"):
        acm.gate_at(GATE, drain, current)


def test_sigma_needs_drain_voltage():
    with pytest.raises(AcmError, match="drain voltage"):
        acm.current(GATE, 0.0, None, ISQ, N, VT, S, 27.0, sigma=0.01)
