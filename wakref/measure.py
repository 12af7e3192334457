# ------------------------------------------------------------------------------
# measure.py  figures of the reference testbenches
# ------------------------------------------------------------------------------

# Equation numbers follow "Nanopower, Sub-1 V, CMOS Voltage References with
# Digitally-Trimmable Temperature Coefficient", Sections IV-A, IV-B and IV-E.
#
# Run as the post script of a bench, python3 -m wakref.measure BENCH, it reads
# these files from $SIGNOFF_DIR:
#
#   bench    files                                       columns
#   line     line_0.txt  line_63.txt                     v-sweep     vref
#   tc       tc_0.txt  tc_63.txt  tc_trim.txt            temp-sweep  vref
#            tc_steps.txt, the codes measured at 27 C    search_step trial_code vref_27
#            tc_code.txt, the code the deck swept        trim_code, one value
#   tcscan   scan_0.txt ... scan_63.txt                  temp-sweep  vref
#   noise    tc_0.txt  tc_63.txt                         temp-sweep  vref
#            tc_steps.txt, the codes measured at 27 C    search_step trial_code vref_27
#            tc_code.txt, the code the deck ran          trim_code, one value
#            noise_trim.txt                              frequency   onoise_spectrum
#   startup  startup_fast.txt  _slow.txt  _zero.txt      time        vref
#            startup_final.txt  startup_ramps.txt        fast slow zero, one value each
#   startup_zero  as startup, the zero case alone
#
# startup_final.txt holds the final DC VREF of each case, startup_ramps.txt the
# time at which VDD reaches its corner value. Both may be one wrdata row (any
# leading scale column is ignored) or lines of "name value" from echo.

import math
import numbers
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import WakrefError

BITS       = 6
TOP        = 2 ** BITS - 1
ROOM       = 27.0       # C, where V_out,MIN and V_out,MAX are taken
NEVER_MS   = 1e3        # printed for a case that never settles
SLACK_V    = 1e-6       # V, sweep ends that ngspice lands near but not on
SLACK_F    = 1e-9       # relative, band ends of a frequency sweep
STARTUPS   = ("fast", "slow", "zero")


class MeasureError(WakrefError):
    pass


# ------------------------------------------------------------------------------
# Data files
# ------------------------------------------------------------------------------

def _key(name):
    name = name.strip().lower()
    probe = re.fullmatch(r"v\((.+)\)", name)
    if probe:
        name = probe.group(1)
    return name.removesuffix("-sweep")


def _find(path, header, data, name):
    """Column of name in header: exact first, then as v(name) or name-sweep."""
    exact = [index for index, field in enumerate(header) if field.lower() == name.strip().lower()]
    found = exact or [index for index, field in enumerate(header) if _key(field) == _key(name)]
    if not found:
        raise MeasureError(f"{path}: no column {name!r} among {' '.join(header)}")

    # A repeated scale is harmless. A complex vector is written as two
    # columns of one name (real, imaginary), and neither is a magnitude.
    first = data[:, found[0]]
    if any(not np.array_equal(first, data[:, index]) for index in found[1:]):
        raise MeasureError(f"{path}: column {name!r} appears {len(found)} times with different values "
                           f"(a complex vector? write its magnitude)")
    return found[0]


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            lines.append((number, line.split()))
    return lines


def _number(path, number, field):
    try:
        value = float(field)
    except ValueError:
        raise MeasureError(f"{path}:{number}: cannot read {field!r} as a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{number}: {field} is not a finite number")
    return value


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    """Columns of a wrdata file (wr_vecnames), by name; the first name is the scale.

    Lines that begin with # are skipped. ngspice writes none, and the test
    cases carry their origin on such a line.
    """
    lines = _lines(path)
    if not lines:
        raise MeasureError(f"{path}: empty file")
    _, header = lines[0]
    if all(_is_number(field) for field in header):
        raise MeasureError(f"{path}: no line of vector names (set wr_vecnames before wrdata)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}, "
                               f"so the file is truncated or garbled")
        rows.append([_number(path, number, field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, at least 2 are needed")
    data = np.array(rows)

    columns = list(columns)
    if not columns:
        raise MeasureError(f"{path}: no columns asked for")
    found = {name: _find(path, header, data, name) for name in columns}
    if found[columns[0]] != 0:
        raise MeasureError(f"{path}: the scale is {header[0]!r}, not {columns[0]!r}")

    steps = np.diff(data[:, 0])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError(f"{path}: scale {header[0]!r} is not strictly monotonic")
    return {name: data[:, index].copy() for name, index in found.items()}


def read_values(path, names):
    """One value per name, from one wrdata row or from lines of "name value"."""
    lines = _lines(path)
    table = {}
    if (len(lines) == 2 and len(lines[0][1]) == len(lines[1][1])
            and all(_is_number(field) for field in lines[1][1])
            and not all(_is_number(field) for field in lines[0][1])):
        number, fields = lines[1]
        header = lines[0][1]
        data = np.array([[_number(path, number, field) for field in fields]])
        for name in names:
            table[name] = float(data[0, _find(path, header, data, name)])
        return table

    pairs = {}
    for number, fields in lines:
        if len(fields) != 2 or _is_number(fields[0]):
            raise MeasureError(f"{path}:{number}: expected one wrdata row or lines of 'name value', "
                               f"got {' '.join(fields)!r}")
        value = _number(path, number, fields[1])
        key = _key(fields[0])
        if key in pairs and pairs[key] != value:
            raise MeasureError(f"{path}:{number}: {fields[0]} is given twice with different values")
        pairs[key] = value
    for name in names:
        if _key(name) not in pairs:
            raise MeasureError(f"{path}: no value for {name!r}")
        table[name] = pairs[_key(name)]
    return table


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _curve(x, y, x_name, y_name):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{x_name} and {y_name} must be numbers") from None
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise MeasureError(f"{x_name} and {y_name} must be one-dimensional and of equal length, "
                           f"not {x.shape} and {y.shape}")
    if len(x) < 2:
        raise MeasureError(f"{len(x)} points of {y_name}, at least 2 are needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{x_name} or {y_name} holds a value that is not finite")
    return x, y


def _value(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {value} is not finite")
    return value


def _sorted(x, y):
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise MeasureError("the sweep repeats a point")
    return x, y


# ------------------------------------------------------------------------------
# Temperature coefficient and trim, equations (31) and (32)
# ------------------------------------------------------------------------------

def box_tc_ppm(temps, vref):
    """Box TC of equation (31) over the sweep, in ppm/C."""
    temps, vref = _curve(temps, vref, "temps", "vref")
    mean = vref.mean()
    if mean <= 0:
        raise MeasureError(f"mean VREF is {mean:g} V, the box TC needs a positive mean")
    span = temps.max() - temps.min()
    if span <= 0:
        raise MeasureError("the sweep holds a single temperature")
    return float((vref.max() - vref.min()) / (mean * span) * 1e6)


def line_fit(temps, vref):
    """Least-squares line of VREF against T: (slope in V/K, VREF at 0 C)."""
    temps, vref = _curve(temps, vref, "temps", "vref")
    centred = temps - temps.mean()
    spread = np.sum(centred ** 2)
    if spread <= 0:
        raise MeasureError("the sweep holds a single temperature")
    slope = np.sum(centred * (vref - vref.mean())) / spread
    return float(slope), float(vref.mean() - slope * temps.mean())


def vhat0(temps, vref_low, vref_high):
    """V-hat-0 where the fitted lines of codes 0 and 63 cross: (V, T in C)."""
    slope_low, intercept_low = line_fit(temps, vref_low)
    slope_high, intercept_high = line_fit(temps, vref_high)
    if abs(slope_low - slope_high) <= 1e-9:
        raise MeasureError(f"codes 0 and 63 have the same slope ({slope_low * 1e6:.4g} uV/K), "
                           f"so the trim does not act on the TC")
    crossing = (intercept_high - intercept_low) / (slope_low - slope_high)
    return float(intercept_low + slope_low * crossing), float(crossing)


def stepped_code(vhat0, vref_at, bits=BITS):
    """Code of equation (32) from the steps of the trim at 27 C, and the codes it measured.

    vref_at(code) gives VREF at 27 C. Each bit from the top is kept while
    VREF stays at or below V-hat-0, and the nearer of that code and the next
    is taken, the lower one on a tie. The steps are measured rather than
    taken as the mean step of codes 0 and 63, because the staircase is not
    linear in code."""
    vhat0 = _value(vhat0, "vhat0")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise MeasureError(f"bits = {bits!r} is not a positive whole number")
    highest = 2 ** bits - 1
    measured = []

    def at(code):
        value = _value(vref_at(code), f"VREF at 27 C of code {code}")
        measured.append((code, value))
        return value

    code = 0
    for bit in reversed(range(bits)):
        trial = code + 2 ** bit
        if at(trial) <= vhat0:
            code = trial
    below = at(code)
    upper = min(code + 1, highest)
    above = at(upper)
    if abs(above - vhat0) < abs(below - vhat0):
        code = upper
    return code, measured


def code_from_steps(vhat0, codes, values, bits=BITS):
    """The code of stepped_code from the codes and values that a deck measured, which must be its own."""
    codes, values = list(codes), list(values)
    if len(codes) != len(values):
        raise MeasureError(f"{len(codes)} codes against {len(values)} values of VREF at 27 C")
    position = 0

    def vref_at(code):
        nonlocal position
        if position >= len(codes):
            raise MeasureError(f"the deck measured {len(codes)} codes, fewer than the search needs")
        found = codes[position]
        if found != code:
            raise MeasureError(f"step {position}: the deck measured code {found:g} where the search "
                               f"measures code {code}")
        position += 1
        return values[position - 1]

    code, _ = stepped_code(vhat0, vref_at, bits)
    if position != len(codes):
        raise MeasureError(f"the deck measured {len(codes)} codes, more than the {position} of the search")
    return code


def _rising(vout_min, vout_max, bits=BITS):
    # A reversed sense would clamp to one end at every corner and still print
    # a plausible code, so it is refused here.
    vout_min, vout_max = _value(vout_min, "vout_min"), _value(vout_max, "vout_max")
    if vout_max <= vout_min:
        raise MeasureError(f"VREF at code {2 ** bits - 1} ({vout_max * 1e3:.4f} mV) is not above VREF at code 0 "
                           f"({vout_min * 1e3:.4f} mV), so the trim sense is reversed or dead")
    return vout_min, vout_max


def trimmed_tc(temps, scan, ambient, bits=BITS):
    """Code of (32) and its box TC, beside the best code of the full scan.

    scan maps each code to VREF over temps, and ambient maps codes to their
    VREF at 27 C, at least codes 0 and 2**bits - 1 and those of the search.
    """
    highest = 2 ** bits - 1
    for code in (0, highest):
        if code not in scan:
            raise MeasureError(f"the scan has no sweep at code {code}")
        if code not in ambient:
            raise MeasureError(f"no VREF at 27 C for code {code}")
    tcs = {code: box_tc_ppm(temps, vref) for code, vref in scan.items()}

    estimate, _ = vhat0(temps, scan[0], scan[highest])
    vout_min, vout_max = _rising(ambient[0], ambient[highest], bits)

    def vref_at(code):
        if code not in ambient:
            raise MeasureError(f"no VREF at 27 C for code {code}")
        return ambient[code]

    code, _ = stepped_code(estimate, vref_at, bits)
    if code not in tcs:
        raise MeasureError(f"the scan has no sweep at the trimmed code {code}")
    best = min(tcs, key=lambda candidate: (tcs[candidate], candidate))
    return {
        "tc_ppm":      tcs[code],
        "trim_code":   code,
        "tc_best_ppm": tcs[best],
        "best_code":   int(best),
        "vhat0_mv":    estimate * 1e3,
        "vout_min_mv": vout_min * 1e3,
        "vout_max_mv": vout_max * 1e3,
    }


# ------------------------------------------------------------------------------
# Supply, equation (33)
# ------------------------------------------------------------------------------

def line_sensitivity(vdd, vref, low=1.2, high=1.8):
    """Line sensitivity of equation (33) between two supplies, in %/V."""
    vdd, vref = _sorted(*_curve(vdd, vref, "vdd", "vref"))
    low, high = _value(low, "low"), _value(high, "high")
    if high <= low:
        raise MeasureError(f"the supply range {low:g} to {high:g} V is empty")
    if vdd[0] > low + SLACK_V or vdd[-1] < high - SLACK_V:
        raise MeasureError(f"the sweep covers {vdd[0]:g} to {vdd[-1]:g} V, not {low:g} to {high:g} V")
    at_low, at_high = np.interp([low, high], vdd, vref)
    smaller = min(at_low, at_high)
    if smaller <= 0:
        raise MeasureError(f"VREF is {smaller:g} V at one end of the supply range")
    return float(abs(at_high - at_low) / (high - low) / smaller * 100.0)


def vdd_min(vdd, vref, top=1.8, tolerance=0.005):
    """Lowest VDD above which VREF stays within tolerance of VREF at top."""
    vdd, vref = _sorted(*_curve(vdd, vref, "vdd", "vref"))
    top, tolerance = _value(top, "top"), _value(tolerance, "tolerance")
    below = np.nonzero(vdd <= top + SLACK_V)[0]
    if len(below) == 0 or vdd[below[-1]] < top - SLACK_V:
        raise MeasureError(f"the sweep does not reach {top:g} V")
    start = below[-1]
    reference = vref[start]
    if reference <= 0:
        raise MeasureError(f"VREF is {reference:g} V at {top:g} V")

    band = tolerance * reference
    lowest = vdd[start]
    for index in range(start, -1, -1):
        if abs(vref[index] - reference) > band:
            break
        lowest = vdd[index]
    return float(lowest)


def worst(values):
    """The larger of the figures, which is the worse one for every row here."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to compare")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value):
            raise MeasureError(f"figure {value!r} is not a number")
    return max(values)


# ------------------------------------------------------------------------------
# Start-up, noise and PSRR
# ------------------------------------------------------------------------------

def settle_time(time, vref, final, t_start, window=1e-3):
    """Time from t_start until VREF stays within window of final, or inf."""
    time, vref = _curve(time, vref, "time", "vref")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise strictly")
    final, t_start, window = _value(final, "final"), _value(t_start, "t_start"), _value(window, "window")
    if window <= 0:
        raise MeasureError(f"window = {window:g} V is not positive")
    if t_start > time[-1]:
        raise MeasureError(f"the record ends at {time[-1]:g} s, before t_start = {t_start:g} s")

    outside = np.abs(vref - final) > window
    if outside[-1]:
        return math.inf
    if not outside.any():
        return max(0.0, float(time[0] - t_start))

    # Crossing of the band edge between the last sample outside and the next,
    # so the figure does not follow the simulator's time step.
    last = np.nonzero(outside)[0][-1]
    edge = final + math.copysign(window, vref[last] - final)
    fraction = (edge - vref[last]) / (vref[last + 1] - vref[last])
    settled = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, float(settled - t_start))


def integrated_noise(frequency, spectrum, f_low=1.0, f_high=1e5):
    """RMS noise in V from a density in V/sqrt(Hz) over f_low .. f_high.

    The power density is integrated by the trapezoid rule in log-frequency
    (of S^2 f over ln f), which is exact for 1/f noise and reads a flat
    density 0.2 % high in RMS at 10 points per decade. The density at the band
    ends is interpolated linearly in ln f.
    """
    frequency, spectrum = _sorted(*_curve(frequency, spectrum, "frequency", "spectrum"))
    f_low, f_high = _value(f_low, "f_low"), _value(f_high, "f_high")
    if not 0 < f_low < f_high:
        raise MeasureError(f"the band {f_low:g} to {f_high:g} Hz is empty")
    if frequency[0] <= 0:
        raise MeasureError("the frequencies must be positive")
    if frequency[0] > f_low * (1 + SLACK_F) or frequency[-1] < f_high * (1 - SLACK_F):
        raise MeasureError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {f_low:g} to {f_high:g} Hz")

    log_f = np.log(frequency)
    inside = (frequency > f_low) & (frequency < f_high)
    grid = np.concatenate(([math.log(f_low)], log_f[inside], [math.log(f_high)]))
    power = np.interp(grid, log_f, spectrum ** 2)
    integrand = power * np.exp(grid)
    return float(math.sqrt(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid))))


def psrr_db(magnitude):
    """PSRR in dB from |v(vref)| for a 1 V AC source on VDD."""
    magnitude = _value(magnitude, "magnitude")
    if magnitude <= 0:
        raise MeasureError(f"magnitude = {magnitude:g} must be positive")
    return -20.0 * math.log10(magnitude)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def _at_room(temps, vref, name):
    if not temps.min() <= ROOM <= temps.max():
        raise MeasureError(f"{name}: the sweep does not include {ROOM:g} C")
    order = np.argsort(temps)
    return float(np.interp(ROOM, temps[order], vref[order]))


def _sweep(folder, code, temps=None, prefix="tc"):
    name = f"{prefix}_{code}.txt"
    table = read_table(folder / name, ("temp-sweep", "vref"))
    if temps is not None and (len(table["temp-sweep"]) != len(temps)
                              or not np.allclose(table["temp-sweep"], temps, rtol=0, atol=1e-9)):
        raise MeasureError(f"{name} is swept over other temperatures than {prefix}_0.txt")
    return table["temp-sweep"], table["vref"]


def _end_codes(folder):
    """Sweeps at codes 0 and 63 and their VREF at 27 C."""
    temps, low = _sweep(folder, 0)
    _, high = _sweep(folder, TOP, temps)
    vout27 = {0: _at_room(temps, low, "tc_0.txt"), TOP: _at_room(temps, high, f"tc_{TOP}.txt")}
    return temps, {0: low, TOP: high}, vout27


def bench_line(folder):
    sensitivity, lowest = {}, {}
    for code in (0, TOP):
        table = read_table(folder / f"line_{code}.txt", ("v-sweep", "vref"))
        sensitivity[code] = line_sensitivity(table["v-sweep"], table["vref"])
        lowest[code] = vdd_min(table["v-sweep"], table["vref"])
    return {
        "ls_pct_per_v":   worst(sensitivity.values()),
        "vdd_min_v":      worst(lowest.values()),
        "ls0_pct_per_v":  sensitivity[0],
        "ls63_pct_per_v": sensitivity[TOP],
    }


def _deck_code(folder):
    """The code of equation (32) from the end sweeps and the steps, which must be the one the deck went on with."""
    temps, ends, vout27 = _end_codes(folder)
    estimate, _ = vhat0(temps, ends[0], ends[TOP])
    _rising(vout27[0], vout27[TOP])
    steps = read_table(folder / "tc_steps.txt", ("search_step", "trial_code", "vref_27"))
    try:
        code = code_from_steps(estimate, steps["trial_code"], steps["vref_27"])
    except MeasureError as error:
        raise MeasureError(f"{folder / 'tc_steps.txt'}: {error}") from None
    swept = read_values(folder / "tc_code.txt", ("trim_code",))["trim_code"]
    if swept != code:
        raise MeasureError(f"the deck went on with code {swept:g}, but equation (32) gives {code}")
    return temps, code, estimate


def bench_tc(folder):
    temps, code, estimate = _deck_code(folder)
    _, trimmed = _sweep(folder, "trim", temps)
    return {"tc_ppm": box_tc_ppm(temps, trimmed), "trim_code": code, "vhat0_mv": estimate * 1e3}


def bench_tcscan(folder):
    temps, first = _sweep(folder, 0, prefix="scan")
    boxes = {0: box_tc_ppm(temps, first)}
    for code in range(1, TOP + 1):
        _, values = _sweep(folder, code, temps, prefix="scan")
        boxes[code] = box_tc_ppm(temps, values)
    best = min(boxes, key=lambda code: (boxes[code], code))
    return {"tc_best_ppm": boxes[best], "best_code": best}


def bench_noise(folder):
    _, code, _ = _deck_code(folder)
    table = read_table(folder / "noise_trim.txt", ("frequency", "onoise_spectrum"))
    noise = integrated_noise(table["frequency"], table["onoise_spectrum"])
    return {"vn_uvrms": noise * 1e6, "noise_code": code}


def bench_startup(folder, cases=STARTUPS):
    finals = read_values(folder / "startup_final.txt", cases)
    ramps = read_values(folder / "startup_ramps.txt", cases)
    times = {}
    for case in cases:
        table = read_table(folder / f"startup_{case}.txt", ("time", "vref"))
        seconds = settle_time(table["time"], table["vref"], finals[case], ramps[case])
        times[case] = NEVER_MS if math.isinf(seconds) else min(seconds * 1e3, NEVER_MS)
    return {"t_settle_ms": worst(times.values()), **{f"t_{case}_ms": times[case] for case in cases}}


def bench_startup_zero(folder):
    """The zero-current case alone, for decks that run only the first transient of startup.sp."""
    return bench_startup(folder, ("zero",))


BENCHES = {
    "line":         bench_line,
    "tc":           bench_tc,
    "tcscan":       bench_tcscan,
    "noise":        bench_noise,
    "startup":      bench_startup,
    "startup_zero": bench_startup_zero,
}


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    try:
        if len(argv) != 1 or argv[0] not in BENCHES:
            raise MeasureError(f"usage: python3 -m wakref.measure {{{','.join(BENCHES)}}}, not {' '.join(argv)!r}")
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        figures = BENCHES[argv[0]](Path(folder))
    except MeasureError as error:
        print(f"measure: ERROR {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
