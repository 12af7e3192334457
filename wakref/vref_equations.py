# ------------------------------------------------------------------------------
# vref_equations.py  sizing equations of the reference, without ngspice
# ------------------------------------------------------------------------------

# Equation numbers follow "Nanopower, Sub-1 V, CMOS Voltage References with
# Digitally-Trimmable Temperature Coefficient", Sections II-B and III.

import math
import numbers

import numpy as np
from scipy.optimize import brentq

from . import WakrefError, acm

SCAN = 400


class SizeError(WakrefError):
    pass


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not float(value).is_integer():
        raise SizeError(f"{name} = {value!r} is not a whole number of units")
    if value < 1:
        raise SizeError(f"{name} = {value} is below one unit")
    return int(value)


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise SizeError(f"{name} = {value!r} is not a positive number")
    return float(value)


# ------------------------------------------------------------------------------
# Current source
# ------------------------------------------------------------------------------

def _levels(y, m1, m2, n3, n4):
    i_f3 = n3 * y
    return y / m1, y / m2, i_f3, i_f3 + 2.0 * n4 * y


def _balance(log_y, m1, m2, n3, n4):
    i_f1, i_f2, i_f3, i_f4 = _levels(math.exp(log_y), m1, m2, n3, n4)
    return acm.F(i_f1) - acm.F(i_f2) - acm.F(i_f4) + acm.F(i_f3)


def current_source(m1, m2, n3, n4, a=2.0):
    """Branch current of the core from (14) and (17), in units of I_SQ S_U."""
    m1, m2 = _count(m1, "m1"), _count(m2, "m2")
    n3, n4 = _count(n3, "n3"), _count(n4, "n4")
    a = _positive(a, "a")
    if m2 <= m1:
        raise SizeError(f"M2 ({m2}P) is not wider than M1 ({m1}P), so the core has no positive operating point")

    # every level must stay inside the range that acm.F accepts
    low = math.log(acm.I_MIN * m2) + 1e-9
    high = math.log(acm.I_MAX / (n3 + 2 * n4)) - 1e-9
    if low >= high:
        raise SizeError(f"counts {m1}P, {m2}P, {n3}S, {n4}S span more inversion levels than the model covers")

    # sign change of (17), then brentq
    grid = np.linspace(low, high, SCAN)
    values = np.array([_balance(log_y, m1, m2, n3, n4) for log_y in grid])
    crossings = np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) <= 0)[0]
    if crossings.size == 0:
        raise SizeError(f"equation (17) has no solution for {m1}P, {m2}P, {n3}S, {n4}S")
    k = int(crossings[0])
    log_y = brentq(_balance, grid[k], grid[k + 1], args=(m1, m2, n3, n4), xtol=1e-14, rtol=1e-14)

    y = math.exp(log_y)
    i_f1, i_f2, i_f3, i_f4 = _levels(y, m1, m2, n3, n4)
    return {
        "y":      y,
        "i_f1":   i_f1,
        "i_f2":   i_f2,
        "i_f3":   i_f3,
        "i_f4":   i_f4,
        "output": a * y,
    }


def load_level(y, a, n_units):
    """i_FV of (20) for a chain of n_units series units."""
    return _positive(a, "a") * _positive(y, "y") * _count(n_units, "n_units")


# ------------------------------------------------------------------------------
# Trim range and step
# ------------------------------------------------------------------------------

def trim_range(levels, allowance):
    if not levels:
        raise SizeError("no zero-TC levels to span")
    if not math.isfinite(allowance) or allowance < 0:
        raise SizeError(f"mismatch allowance {allowance} is negative")
    values = [float(level) for level in levels.values()]
    i_fmin, i_fmax = min(values) - allowance, max(values) + allowance
    if i_fmin <= 0:
        raise SizeError(f"trim range starts at i_F = {i_fmin:.4g}, an allowance of {allowance:.4g} is too wide")
    return i_fmin, i_fmax


def trim_step(i_fmin, i_fmax, bits=6):
    """Step, total units and segments of M_V from (28) and (29) with 2^N - 1 steps."""
    bits = _count(bits, "bits")
    i_fmin, i_fmax = _positive(i_fmin, "i_fmin"), _positive(i_fmax, "i_fmax")
    if i_fmax <= i_fmin:
        raise SizeError(f"trim range {i_fmin:.4g} to {i_fmax:.4g} does not rise")

    steps = 2 ** bits - 1
    n_total = round(steps * i_fmax / (i_fmax - i_fmin))
    fixed = n_total - steps
    if fixed < 1:
        raise SizeError(f"trim range {i_fmin:.4g} to {i_fmax:.4g} is too wide for {bits} bits: "
                        f"N_T = {n_total} leaves {fixed} fixed units")
    return {
        "delta":    (i_fmax - i_fmin) / steps,
        "n_total":  n_total,
        "fixed":    fixed,
        "segments": [2 ** bit for bit in range(bits - 1, -1, -1)],
    }


def eq26_bound(i_fmin, alpha_t_max, n):
    """Largest step allowed by (26)."""
    i_fmin = _positive(i_fmin, "i_fmin")
    alpha_t_max, n = _positive(alpha_t_max, "alpha_t_max"), _positive(n, "n")
    return 4.0 * acm.T_R * alpha_t_max * (math.sqrt(1.0 + i_fmin) - 1.0) / (n * acm.U_TR)


def check_eq26(delta, i_fmin, alpha_t_max, n):
    bound = eq26_bound(i_fmin, alpha_t_max, n)
    margin = bound - delta
    if margin < 0:
        raise SizeError(f"trim step delta i_F = {delta:.4g} exceeds the bound {bound:.4g} of equation (26) "
                        f"at i_FMIN = {i_fmin:.4g}, alpha_T,MAX = {alpha_t_max * 1e6:.4g} uV/K, n = {n:.4g}")
    return margin


# ------------------------------------------------------------------------------
# Core design for the chain
# ------------------------------------------------------------------------------

def core_counts(i_fmin, fixed, a, m1, m2, ratio3, bits=6):
    """Unit counts of M1 to M4 that put the fixed part of M_V at i_fmin (Section III-A)."""
    i_fmin = _positive(i_fmin, "i_fmin")
    fixed, bits = _count(fixed, "fixed"), _count(bits, "bits")
    a, ratio3 = _positive(a, "a"), _positive(ratio3, "ratio3")
    m1, m2 = _count(m1, "m1"), _count(m2, "m2")

    # design levels
    y = i_fmin / (a * fixed)
    i_f1, i_f2 = y / m1, y / m2
    if i_f1 >= 1:
        raise SizeError(f"i_F1 = {i_f1:.4g} is not in weak inversion, M1 needs more than {m1} parallel units")
    if i_f2 >= i_f1:
        raise SizeError(f"i_F2 = {i_f2:.4g} is not below i_F1 = {i_f1:.4g}, M2 must be wider than M1")
    i_f3 = ratio3 * i_f1
    try:
        i_f4 = acm.F_inv(acm.F(i_f3) + acm.F(i_f1) - acm.F(i_f2))
    except acm.AcmError as error:
        raise SizeError(f"equation (17) cannot be met with i_F3 = {i_f3:.4g}: {error}") from None

    # rounded counts
    n3 = round(i_f3 / y)
    n4 = round((i_f4 - i_f3) / (2.0 * y))
    if n3 < 1 or n4 < 1:
        raise SizeError(f"M3 or M4 rounds to no units (n3 = {n3}, n4 = {n4}), raise ratio3 above {ratio3:g}")
    source = current_source(m1, m2, n3, n4, a)

    return {
        "m1":     m1,
        "m2":     m2,
        "n3":     n3,
        "n4":     n4,
        "design": {"y": y, "i_f1": i_f1, "i_f2": i_f2, "i_f3": i_f3, "i_f4": i_f4},
        "source": source,
        "i_f_low":  load_level(source["y"], a, fixed),
        "i_f_high": load_level(source["y"], a, fixed + 2 ** bits - 1),
    }


# ------------------------------------------------------------------------------
# Bias current
# ------------------------------------------------------------------------------

def eq30_current(leak, off, delta, i_fmax):
    """Least I_BIAS of (30) for the summed leakage and off currents."""
    if leak < 0 or off < 0:
        raise SizeError(f"leakage {leak:.4g} A and off current {off:.4g} A must not be negative")
    return (leak + off) * _positive(i_fmax, "i_fmax") / _positive(delta, "delta")


# ------------------------------------------------------------------------------
# Zero-TC level from the fits
# ------------------------------------------------------------------------------

def zero_tc_levels(fits, temp=27.0):
    """i_F0 of (11) per corner, with n taken at temp."""
    levels = {}
    for corner, result in fits.items():
        points = sorted(result["point"], key=lambda point: point["temp"])
        temps = [point["temp"] for point in points]
        if not points or not temps[0] <= temp <= temps[-1]:
            raise SizeError(f"{corner}: fit has no points around {temp:g} C")
        n = float(np.interp(temp, temps, [point["n"] for point in points]))
        try:
            levels[corner] = float(acm.zero_tc_if(result["kvt"], n))
        except acm.AcmError as error:
            raise SizeError(f"{corner}: no zero-TC level for k_VT = {result['kvt']:.4g} V, n = {n:.4g}: "
                            f"{error}") from None
    return levels


def fitted_at(fit, key, temp):
    """A fitted parameter at temp, interpolated between the fit's temperatures."""
    points = sorted(fit["point"], key=lambda point: point["temp"])
    temps = [point["temp"] for point in points]
    if not temps[0] <= temp <= temps[-1]:
        raise SizeError(f"{fit['device']}-{fit['corner']}: {temp:g} C is outside the fitted temperatures")
    return float(np.interp(temp, temps, [point[key] for point in points]))


def temperature_law(fit, key, temp, log=False):
    """A fitted parameter at temp from a quadratic in T over the fit's points, smooth enough to differentiate."""
    points = sorted(fit["point"], key=lambda point: point["temp"])
    if len(points) < 3 or key not in points[0]:
        raise SizeError(f"{fit['device']}-{fit['corner']}: the fit has no {key} at three temperatures")
    temps = np.array([point["temp"] for point in points])
    if not temps[0] <= temp <= temps[-1]:
        raise SizeError(f"{fit['device']}-{fit['corner']}: {temp:g} C is outside the fitted temperatures")
    values = np.array([point[key] for point in points])
    values = np.log(values) if log else values
    value = np.polyval(np.polyfit(temps - 27.0, values, 2), temp - 27.0)
    return float(np.exp(value) if log else value)


def core_level(m1, m2, n3, n4, sigma=0.0, n=1.0):
    """y of the core from (14) and (17), with DIBL between M1 and M2.

    The cascodes hold the drains of M1 and M2 at one voltage, so M1 sees
    V(X) more V_DS than M2 and its V_T is lower by sigma V(X). Equation (15)
    then carries V(X) (1 + sigma/n) where (16) carries V(X)."""
    factor = 1.0 + sigma / n

    def balance(log_y):
        i_f1, i_f2, i_f3, i_f4 = _levels(math.exp(log_y), m1, m2, n3, n4)
        return acm.F(i_f1) - acm.F(i_f2) - factor * (acm.F(i_f4) - acm.F(i_f3))

    low = math.log(acm.I_MIN * m2) + 1e-9
    high = math.log(acm.I_MAX / (n3 + 2 * n4)) - 1e-9
    grid = np.linspace(low, high, SCAN)
    values = np.array([balance(log_y) for log_y in grid])
    crossings = np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) <= 0)[0]
    if crossings.size == 0:
        raise SizeError(f"equation (17) has no solution for {m1}P, {m2}P, {n3}S, {n4}S with sigma {sigma:.4g}")
    k = int(crossings[0])
    return math.exp(brentq(balance, grid[k], grid[k + 1], xtol=1e-14, rtol=1e-14))


def circuit_zero_tc(fit, m1, m2, n3, n4, temp=27.0, step=5.0):
    """Zero-TC level of the load chain fed by the drawn core, in units of S I_SQ(temp).

    Equation (11) assumes a chain current that follows I_SQ(T) and the n of
    one unit. Here the chain current follows the core, y(T) S I_SQ(T) with y
    from core_level at the fitted sigma and n of each temperature, and VREF
    follows (6) with the n of the diode-connected chain."""
    temps = (temp - step, temp, temp + step)
    ys = [core_level(m1, m2, n3, n4, temperature_law(fit, "sigma", t), temperature_law(fit, "n_weak", t))
          for t in temps]
    n_key = "n_chain" if "n_chain" in fit["point"][0] else "n"

    def slope(level):
        vref = [temperature_law(fit, "vt", t) + temperature_law(fit, n_key, t) * float(acm.thermal_voltage(t))
                * acm.F(level * y / ys[1]) for t, y in zip(temps, ys)]
        return (vref[2] - vref[0]) / (2.0 * step)

    low, high = 0.05, 2000.0
    if not slope(low) < 0 < slope(high):
        raise SizeError(f"{fit['device']}-{fit['corner']}: the predicted chain slope does not cross zero")
    return float(math.exp(brentq(lambda x: slope(math.exp(x)), math.log(low), math.log(high), xtol=1e-12)))


def circuit_zero_tc_levels(fits, counts):
    return {corner: circuit_zero_tc(fit, counts["m1"], counts["m2"], counts["n3"], counts["n4"])
            for corner, fit in fits.items()}


def agreement(predicted, swept, tolerance=0.15, what="zero-TC level"):
    """predicted/swept, which must lie within tolerance of one."""
    predicted, swept = _positive(predicted, "predicted"), _positive(swept, "swept")
    ratio = predicted / swept
    if abs(ratio - 1.0) > tolerance:
        raise SizeError(f"{what}: predicted {predicted:.4g} against swept {swept:.4g}, ratio {ratio:.3f}, "
                        f"outside {tolerance * 100:g} %")
    return ratio


def trim_codes(levels, low, high, sigma_level, sigmas=4.0, bits=6):
    """Code of each corner's swept zero-TC level, which must lie sigmas standard deviations inside the range.

    low and high are the load levels at codes 0 and 2^bits - 1, and
    sigma_level the standard deviation of the zero-TC level over mismatch."""
    steps = 2 ** bits - 1
    per_code = (_positive(high, "high") - _positive(low, "low")) / steps
    if per_code <= 0:
        raise SizeError(f"load levels {low:.4g} to {high:.4g} do not rise")
    sigma_code = _positive(sigma_level, "sigma_level") / per_code
    centre = steps / 2.0
    room = centre - sigmas * sigma_code
    codes = {corner: (level - low) / per_code for corner, level in levels.items()}
    off = {corner: code for corner, code in codes.items() if abs(code - centre) > room}
    if room <= 0 or off:
        shown = ", ".join(f"{corner} at code {code:.1f}" for corner, code in (off or codes).items())
        raise SizeError(f"swept zero-TC levels lie more than {centre:g} - {sigmas:g} x {sigma_code:.2f} codes "
                        f"from code {centre:g}: {shown}")
    return {"codes": codes, "sigma_code": sigma_code, "room": room}
