# ------------------------------------------------------------------------------
# test_acm.py  ACM model functions and parameter extraction
# ------------------------------------------------------------------------------

import csv
import math
from pathlib import Path

import numpy as np
import pytest

from wakref import acm
from wakref.acm import AcmError

ROOT = Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "acm_synthetic.csv"

# ------------------------------------------------------------------------------
# Device behind acm_synthetic.csv
# ------------------------------------------------------------------------------

S     = 0.25
N     = 1.3
ISQ_R = 100e-9
V0    = 0.55
KVT   = -0.12
TEMPS = (-20.0, 30.0, 80.0)


def true_isq(temp_c):
    return ISQ_R * math.sqrt((temp_c + 273.15) / 300.0)


def true_vt(temp_c):
    kelvin = temp_c + 273.15
    return V0 + KVT * kelvin / 300.0 + 5e-7 * (kelvin - 300.0) ** 2


def hand_f(i):
    return math.sqrt(1.0 + i) - 2.0 + math.log(math.sqrt(1.0 + i) - 1.0)


def sweeps():
    with SYNTHETIC.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    table = {}
    for row in rows:
        vg, drain = table.setdefault(float(row["temp_c"]), ([], []))
        vg.append(float(row["vg_v"]))
        drain.append(float(row["id_a"]))
    return {temp_c: (np.array(vg), np.array(drain)) for temp_c, (vg, drain) in table.items()}


@pytest.fixture(scope="module")
def data():
    return sweeps()


@pytest.fixture(scope="module")
def fits(data):
    return {temp_c: acm.extract(vg, drain, S, temp_c) for temp_c, (vg, drain) in data.items()}


# ------------------------------------------------------------------------------
# F and its inverse
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("i", [0.01, 3.0, 100.0])
def test_f_hand_values(i):
    assert acm.F(i) == pytest.approx(hand_f(i), rel=1e-12, abs=1e-14)
    assert acm.F_inv(hand_f(i)) == pytest.approx(i, rel=1e-12)


def test_f_is_zero_at_three():
    assert acm.F(3.0) == 0.0
    assert acm.F_inv(0.0) == pytest.approx(3.0, rel=1e-15)


def test_round_trip_across_range():
    levels = np.logspace(math.log10(acm.I_MIN), math.log10(acm.I_MAX), 201)
    values = acm.F(levels)
    assert np.all(np.diff(values) > 0)
    assert acm.F_inv(values) == pytest.approx(levels, rel=1e-12)


@pytest.mark.parametrize("i", [acm.I_MIN * 0.99, acm.I_MAX * 1.01])
def test_range_ends(i):
    with pytest.raises(AcmError, match="outside"):
        acm.F(i)
    with pytest.raises(AcmError, match="outside"):
        acm.F_inv(hand_f(i))


def test_range_ends_accepted():
    assert acm.F_inv(acm.F(acm.I_MIN)) == pytest.approx(acm.I_MIN, rel=1e-9)
    assert acm.F_inv(acm.F(acm.I_MAX)) == pytest.approx(acm.I_MAX, rel=1e-12)


def test_nan_raises():
    with pytest.raises(AcmError, match="NaN"):
        acm.F(float("nan"))
    with pytest.raises(AcmError, match="NaN"):
        acm.F_inv(np.array([0.0, np.nan]))


# ------------------------------------------------------------------------------
# Drain current
# ------------------------------------------------------------------------------

def test_current_at_three_and_symmetric():
    vs = 0.1
    vg = 0.45 + N * vs
    assert acm.current(vg, vs, None, ISQ_R, N, 0.45, S, 26.85) == pytest.approx(3 * S * ISQ_R, rel=1e-12)
    assert acm.current(vg, vs, vs, ISQ_R, N, 0.45, S, 26.85) == 0.0
    swept = acm.current(np.linspace(0.0, 1.2, 13), 0.0, 0.05, ISQ_R, N, 0.45, S, 26.85)
    assert swept.shape == (13,) and np.all(np.diff(swept) > 0)


# ------------------------------------------------------------------------------
# Extraction from synthetic sweeps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temp_c", TEMPS)
def test_synthetic_recovery(fits, temp_c):
    fit = fits[temp_c]
    assert fit["isq"] == pytest.approx(true_isq(temp_c), rel=0.02)
    assert fit["n"] == pytest.approx(N, rel=0.02)
    assert fit["vt"] == pytest.approx(true_vt(temp_c), abs=2e-3)
    assert fit["residual_worst"] < 0.01
    assert fit["residual_median"] <= fit["residual_worst"]
    assert fit["points"] >= 10
    assert fit["method"] == "full-curve ACM least squares"


def test_synthetic_line(fits):
    line = acm.vt_line(list(fits), [fit["vt"] for fit in fits.values()])
    assert line["v0"] == pytest.approx(V0, abs=3e-3)
    assert line["kvt"] == pytest.approx(KVT, rel=0.03)
    assert line["quadratic"] > 0
    assert 0 < line["line_worst"] < 2e-3


# ------------------------------------------------------------------------------
# Garbled sweeps
# ------------------------------------------------------------------------------

def test_nan_in_sweep(data):
    vg, drain = data[30.0]
    drain = drain.copy()
    drain[100] = np.nan
    with pytest.raises(AcmError, match="NaN"):
        acm.extract(vg, drain, S, 30.0)


def test_decreasing_current(data):
    vg, drain = data[30.0]
    with pytest.raises(AcmError, match="does not increase"):
        acm.extract(vg, drain[::-1], S, 30.0)


def test_too_few_points(data):
    vg, drain = data[30.0]
    with pytest.raises(AcmError, match="too few points"):
        acm.extract(vg[::30], drain[::30], S, 30.0)


def test_too_few_points_in_window(data):
    vg, drain = data[30.0]
    with pytest.raises(AcmError, match="too few points in the window"):
        acm.extract(vg[::12], drain[::12], S, 30.0)


# ------------------------------------------------------------------------------
# Threshold line and zero-TC level
# ------------------------------------------------------------------------------

def test_line_needs_three_temperatures():
    with pytest.raises(AcmError, match="at least 3"):
        acm.vt_line([-20.0, 80.0], [0.45, 0.41])


def test_line_independent_of_order():
    temps = [-40.0, 27.0, 125.0, 80.0]
    vts = [true_vt(temp_c) for temp_c in temps]
    forward = acm.vt_line(temps, vts)
    backward = acm.vt_line(temps[::-1], vts[::-1])
    for key in ("v0", "kvt", "quadratic", "line_worst"):
        assert backward[key] == pytest.approx(forward[key], rel=1e-9, abs=1e-15)


def test_zero_tc_level_by_hand():
    utr = 1.380649e-23 * 300.0 / 1.602176634e-19
    target = 0.2 / (1.3 * utr)

    # bisection on log10(i)
    low, high = -6.0, 4.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if hand_f(10.0 ** middle) < target:
            low = middle
        else:
            high = middle
    level = 10.0 ** (0.5 * (low + high))

    assert acm.zero_tc_if(-0.2, 1.3) == pytest.approx(level, rel=1e-9)
    assert acm.slope(level, -0.2, 1.3) == pytest.approx(0.0, abs=1e-12)
    assert acm.slope(2 * level, -0.2, 1.3) > 0 > acm.slope(level / 2, -0.2, 1.3)
