# ------------------------------------------------------------------------------
# acm.py  ACM model and parameter extraction
# ------------------------------------------------------------------------------

# Equation numbers follow "Nanopower, Sub-1 V, CMOS Voltage References with
# Digitally-Trimmable Temperature Coefficient", Section II-A (device model) and
# Section II-B (reference equations).

import math

import numpy as np
from scipy.optimize import least_squares

from . import WakrefError

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

K_B    = 1.380649e-23       # J/K
Q      = 1.602176634e-19    # C
T_R    = 300.0              # K
ZERO_C = 273.15             # K
U_TR   = K_B * T_R / Q      # V

I_MIN  = 1e-6
I_MAX  = 1e4

METHOD = "full-curve ACM least squares"
PASSES = 3
POINTS = 10
N_LOW  = 0.5
N_HIGH = 10.0


class AcmError(WakrefError, ValueError):
    pass


def thermal_voltage(temp_c):
    return K_B * (np.asarray(temp_c, dtype=float) + ZERO_C) / Q


def _scalar(values):
    return float(values) if np.ndim(values) == 0 else values


def _checked(values, low, high, name):
    values = np.asarray(values, dtype=float)
    if np.isnan(values).any():
        raise AcmError(f"{name} is NaN")
    outside = (values < low) | (values > high)
    if outside.any():
        raise AcmError(f"{name} {values[outside].flat[0]:.6g} outside [{low:.6g}, {high:.6g}]")
    return values


# ------------------------------------------------------------------------------
# Inversion level
# ------------------------------------------------------------------------------

def _log_u(target):
    """x = ln(sqrt(1 + i) - 1) from F + 1 = e^x + x, by Newton."""
    # The start is never left of the root and e^x + x is convex, so the
    # iterates fall monotonically onto it and never overflow.
    target = np.asarray(target, dtype=float)
    x = np.where(target < 1.0, target, np.log(np.maximum(target, 1.0)))
    for _ in range(60):
        grown = np.exp(x)
        step = (grown + x - target) / (grown + 1.0)
        x = x - step
        if np.all(np.abs(step) <= 4e-16 * (1.0 + np.abs(x))):
            break
    return x


def F(i):
    i = _checked(i, I_MIN, I_MAX, "inversion level")
    # sqrt(1 + i) - 1 written without the cancellation at low i
    u = i / (np.sqrt(1.0 + i) + 1.0)
    return _scalar(u - 1.0 + np.log(u))


F_MIN = F(I_MIN)
F_MAX = F(I_MAX)


def F_inv(value):
    value = _checked(value, F_MIN, F_MAX, "F")
    u = np.exp(_log_u(value + 1.0))
    return _scalar(u * (u + 2.0))


# ------------------------------------------------------------------------------
# Drain current
# ------------------------------------------------------------------------------

def current(vg, vs, vd, isq, n, vt, s, temp_c, sigma=0.0):
    """I_D of an NMOS from (1) and (3), terminals referred to the bulk.

    vd None means saturation, with i_R neglected. sigma lowers V_T by sigma
    (V_D - V_S), the drain-induced barrier lowering of the ACM model. The
    model is evaluated at any finite bias, beyond the range that F_inv accepts.
    """
    vg = np.asarray(vg, dtype=float)
    if not np.isfinite(vg).all():
        raise AcmError("V_G is not finite")
    ut = thermal_voltage(temp_c)
    if sigma:
        if vd is None:
            raise AcmError("a DIBL sigma needs the drain voltage")
        vt = vt - sigma * (np.asarray(vd, dtype=float) - vs)

    u_f = np.exp(_log_u(((vg - vt) / n - vs) / ut + 1.0))
    u_r = 0.0 if vd is None else np.exp(_log_u(((vg - vt) / n - vd) / ut + 1.0))
    # i_F - i_R = (u_F - u_R)(u_F + u_R + 2) with u = sqrt(1 + i) - 1
    return _scalar(s * isq * (u_f - u_r) * (u_f + u_r + 2.0))


def _log_current(vg, log_isq, n, vt, s, ut, vs, vd):
    x_f = _log_u(((vg - vt) / n - vs) / ut + 1.0)
    if vd is None:
        level = x_f + np.logaddexp(x_f, math.log(2.0))
    else:
        x_r = _log_u(((vg - vt) / n - vd) / ut + 1.0)
        level = x_f + np.log(-np.expm1(x_r - x_f)) + np.log(np.exp(x_f) + np.exp(x_r) + 2.0)
    return math.log(s) + log_isq + level


def _level(vg, n, vt, ut, vs):
    u = np.exp(_log_u(((vg - vt) / n - vs) / ut + 1.0))
    return u * (u + 2.0)


# ------------------------------------------------------------------------------
# Extraction from one transfer sweep
# ------------------------------------------------------------------------------

def _sweep(vg, id_):
    vg = np.asarray(vg, dtype=float).ravel()
    drain = np.asarray(id_, dtype=float).ravel()
    if vg.size != drain.size:
        raise AcmError(f"V_G has {vg.size} points and I_D has {drain.size}")
    if vg.size < POINTS:
        raise AcmError(f"too few points in the sweep: {vg.size}, at least {POINTS} needed")
    if not np.isfinite(vg).all():
        raise AcmError("V_G contains NaN or infinite values")
    bad = ~np.isfinite(drain)
    if bad.any():
        raise AcmError(f"I_D is NaN or infinite at V_G = {vg[bad][0]:.4g} V")

    order = np.argsort(vg, kind="stable")
    vg, drain = vg[order], drain[order]
    if (np.diff(vg) == 0).any():
        raise AcmError("V_G repeats in the sweep")
    if drain[-1] <= drain[0]:
        raise AcmError("I_D does not increase with V_G")
    return vg, drain


def _start(vg, drain, s, ut, vs):
    """First guess from gm/ID at i_F = 3, two thirds of its weak-inversion peak."""
    positive = drain > 0
    if positive.sum() < POINTS:
        raise AcmError(f"too few positive currents in the sweep: {positive.sum()}")
    vg, log_drain = vg[positive], np.log(drain[positive])

    # gm/ID, lightly smoothed against simulator noise
    ratio = np.gradient(log_drain, vg)
    kernel = np.ones(5)
    ratio = np.convolve(ratio, kernel, mode="same") / np.convolve(np.ones_like(ratio), kernel, mode="same")
    peak = int(np.argmax(ratio))
    if ratio[peak] <= 0:
        raise AcmError("I_D does not increase with V_G")
    n = 1.0 / (ut * ratio[peak])

    # first crossing of 2/3 of the peak above it
    level = 2.0 / 3.0 * ratio[peak]
    below = np.nonzero(ratio[peak:] < level)[0]
    if below.size == 0:
        raise AcmError("sweep does not reach moderate inversion (gm/ID never falls to 2/3 of its peak)")
    k = peak + int(below[0])
    share = (ratio[k - 1] - level) / (ratio[k - 1] - ratio[k])
    vg3 = vg[k - 1] + share * (vg[k] - vg[k - 1])
    log_drain3 = log_drain[k - 1] + share * (log_drain[k] - log_drain[k - 1])

    n = min(max(n, 1.1 * N_LOW), 0.9 * N_HIGH)
    return log_drain3 - math.log(3.0 * s), n, vg3 - n * vs


def extract(vg, id_, s, temp_c, vs=0.0, vd=None, window=(0.1, 100.0)):
    """I_SQ, n and V_T of one transfer sweep by a least-squares fit of log(I_D)."""
    low, high = (float(limit) for limit in window)
    if not 0 < low < high:
        raise AcmError(f"window {window} is not an increasing pair of positive levels")
    vs = float(vs)
    if vd is not None:
        vd = float(vd)
        if vd <= vs:
            raise AcmError(f"V_D = {vd:.4g} V is not above V_S = {vs:.4g} V")
    if s <= 0:
        raise AcmError(f"aspect ratio S = {s} is not positive")

    vg, drain = _sweep(vg, id_)
    ut = float(thermal_voltage(temp_c))
    params = np.array(_start(vg, drain, s, ut, vs))

    # fit, then move the window onto the fitted model
    used = None
    for _ in range(PASSES):
        level = _level(vg, params[1], params[2], ut, vs)
        inside = (level >= low) & (level <= high)
        if used is not None and np.array_equal(inside, used):
            break
        count = int(inside.sum())
        if count < POINTS:
            raise AcmError(f"too few points in the window {low:g} <= i_f <= {high:g}: "
                           f"{count}, at least {POINTS} needed")
        vg_fit, drain_fit = vg[inside], drain[inside]
        if (drain_fit <= 0).any():
            raise AcmError(f"non-positive I_D at V_G = {vg_fit[drain_fit <= 0][0]:.4g} V in the window")
        if (np.diff(drain_fit) <= 0).any():
            raise AcmError(f"I_D is not increasing in the window near V_G = "
                           f"{vg_fit[1:][np.diff(drain_fit) <= 0][0]:.4g} V")

        log_drain = np.log(drain_fit)
        result = least_squares(
            lambda p: _log_current(vg_fit, p[0], p[1], p[2], s, ut, vs, vd) - log_drain,
            params, bounds=([-np.inf, N_LOW, -np.inf], [np.inf, N_HIGH, np.inf]),
            x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if not result.success or not np.isfinite(result.x).all():
            raise AcmError(f"fit did not converge: {result.message}")
        if not N_LOW * 1.001 < result.x[1] < N_HIGH * 0.999:
            raise AcmError(f"fit did not converge: n ran to its bound ({result.x[1]:.4g})")
        params, used = result.x, inside

    log_isq, n, vt = params
    error = np.abs(np.expm1(_log_current(vg_fit, log_isq, n, vt, s, ut, vs, vd) - log_drain))
    return {
        "isq": float(math.exp(log_isq)),
        "n": float(n),
        "vt": float(vt),
        "residual_median": float(np.median(error)),
        "residual_worst": float(error.max()),
        "points": int(used.sum()),
        "method": METHOD,
    }


# ------------------------------------------------------------------------------
# Extraction by the ACM definition
# ------------------------------------------------------------------------------

def linear_point(vds, temp_c):
    """gm/ID over its weak-inversion value, and I_D/(S I_SQ), at V_G = V_T with V_S = 0 and a small V_DS.

    At V_G = V_T, i_F = 3 and F(i_R) = -V_DS/U_T. With u = sqrt(1 + i),
    gm/ID n U_T = 2/(u_F + u_R), which is 0.531 at V_DS = U_T/2."""
    ut = float(thermal_voltage(temp_c))
    i_r = F_inv(-float(vds) / ut)
    return 2.0 / (2.0 + math.sqrt(1.0 + i_r)), 3.0 - i_r


def _crossing(x, y, level):
    """x where y first falls through level, by linear interpolation."""
    below = np.nonzero(y < level)[0]
    if below.size == 0 or below[0] == 0:
        return None
    k = int(below[0])
    share = (y[k - 1] - level) / (y[k - 1] - y[k])
    return x[k - 1] + share * (x[k] - x[k - 1])


def extract_linear(vg, id_, s, temp_c, vds):
    """I_SQ and V_T from the point where gm/ID has fallen to 0.531 of its weak-inversion value.

    The sweep is a gate sweep at a small V_DS (U_T/2 by the ACM definition),
    with the source and bulk at zero."""
    if s <= 0:
        raise AcmError(f"aspect ratio S = {s} is not positive")
    if not 0 < vds < 0.2:
        raise AcmError(f"V_DS = {vds:.4g} V is not a small positive drain voltage")
    vg, drain = _sweep(vg, id_)
    positive = drain > 0
    if positive.sum() < POINTS:
        raise AcmError(f"too few positive currents in the sweep: {positive.sum()}")
    vg, log_drain = vg[positive], np.log(drain[positive])

    # gm/ID through a five-point running median, because the simulator's
    # steps leave single-point glitches of a few per cent in weak inversion
    ratio = np.gradient(log_drain, vg)
    ratio = np.median(np.lib.stride_tricks.sliding_window_view(np.pad(ratio, 2, mode="edge"), 5), axis=1)
    peak = int(np.argmax(ratio))
    if ratio[peak] <= 0:
        raise AcmError("I_D does not increase with V_G")
    fall, level = linear_point(vds, temp_c)
    vt = _crossing(vg[peak:], ratio[peak:], fall * ratio[peak])
    if vt is None:
        raise AcmError(f"sweep does not reach the ACM point (gm/ID never falls to {fall:.3f} of its peak)")
    log_current = float(np.interp(vt, vg, log_drain))
    ut = float(thermal_voltage(temp_c))
    return {
        "isq": math.exp(log_current) / (level * s),
        "vt": float(vt),
        "n_weak": float(1.0 / (ut * ratio[peak])),
        "method": "ACM point at V_DS = U_T/2",
    }


def extract_n(vg, id_, s, temp_c, isq, vt, window=(5.0, 50.0)):
    """n of a diode-connected device from (6), with I_SQ and V_T given, over a window of levels."""
    low, high = (float(limit) for limit in window)
    if not 0 < low < high:
        raise AcmError(f"window {window} is not an increasing pair of positive levels")
    if s <= 0 or isq <= 0:
        raise AcmError(f"S = {s} and I_SQ = {isq} must be positive")
    vg, drain = _sweep(vg, id_)
    level = drain / (s * isq)
    inside = (level >= low) & (level <= high)
    if inside.sum() < POINTS:
        raise AcmError(f"too few points in the window {low:g} <= i_f <= {high:g}: "
                       f"{int(inside.sum())}, at least {POINTS} needed")
    ut = float(thermal_voltage(temp_c))
    f_values = np.asarray(F(level[inside]))
    overdrive = vg[inside] - vt
    n = float(np.dot(f_values, overdrive) / (ut * np.dot(f_values, f_values)))
    if not N_LOW < n < N_HIGH:
        raise AcmError(f"n = {n:.4g} from the diode sweep is outside {N_LOW:g} to {N_HIGH:g}")
    error = np.abs(overdrive - n * ut * f_values)
    return {"n": n, "residual_mv_median": float(np.median(error) * 1e3),
            "residual_mv_worst": float(error.max() * 1e3), "points": int(inside.sum())}


def gate_at(vg, id_, current):
    """V_G at which a rising transfer sweep carries current, by interpolation of log(I_D)."""
    vg, drain = _sweep(vg, id_)
    positive = drain > 0
    vg, log_drain = vg[positive], np.log(drain[positive])
    if (np.diff(log_drain) <= 0).any():
        raise AcmError("I_D is not increasing over the sweep")
    target = math.log(current)
    if not log_drain[0] <= target <= log_drain[-1]:
        raise AcmError(f"the sweep does not carry {current:.4g} A")
    return float(np.interp(target, log_drain, vg))


def extract_sigma(diode, saturated, vds, current):
    """DIBL sigma from the gate voltages of a diode sweep (V_DS = V_G) and a sweep at a fixed V_DS.

    Both are (vg, id) pairs; sigma is the fall of V_G at the given current
    per volt of V_DS between the two."""
    gate_diode = gate_at(*diode, current)
    gate_saturated = gate_at(*saturated, current)
    if vds <= gate_diode:
        raise AcmError(f"V_DS = {vds:.4g} V is not above the diode's {gate_diode:.4g} V")
    return (gate_diode - gate_saturated) / (vds - gate_diode)


# ------------------------------------------------------------------------------
# Temperature behaviour
# ------------------------------------------------------------------------------

def vt_line(temps_c, vts):
    """V0 and k_VT of (8), with the curvature left over by the straight line."""
    temps = np.asarray(temps_c, dtype=float).ravel()
    vts = np.asarray(vts, dtype=float).ravel()
    if temps.size != vts.size:
        raise AcmError(f"{temps.size} temperatures and {vts.size} threshold voltages")
    if not (np.isfinite(temps).all() and np.isfinite(vts).all()):
        raise AcmError("temperatures or threshold voltages contain NaN")
    if np.unique(temps).size < 3:
        raise AcmError(f"{np.unique(temps).size} distinct temperatures, at least 3 needed")

    kelvin = temps + ZERO_C
    kvt, v0 = np.polyfit(kelvin / T_R, vts, 1)
    # centred on T_R for conditioning, which leaves the T^2 term unchanged
    quadratic = np.polyfit(kelvin - T_R, vts, 2)[0]
    return {
        "v0": float(v0),
        "kvt": float(kvt),
        "quadratic": float(quadratic),
        "line_worst": float(np.abs(vts - (v0 + kvt * kelvin / T_R)).max()),
    }


def zero_tc_if(kvt, n):
    return F_inv(-kvt / (n * U_TR))


def slope(i_f, kvt, n):
    """alpha_T of (21), V/K."""
    return _scalar((n * U_TR * np.asarray(F(i_f)) + kvt) / T_R)
