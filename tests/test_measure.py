# ------------------------------------------------------------------------------
# test_measure.py  figures of the reference testbenches
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wakref import measure
from wakref.measure import MeasureError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"

# trim family of make_cases.py
V0       = 0.600
STEP     = 1.2e-3
SLOPE_0  = -150e-6
SLOPE_63 = 150e-6
CURVE    = 0.8e-6
TEMPS    = np.arange(-20.0, 80.1, 5.0)


def family(code, slope_0=SLOPE_0, slope_63=SLOPE_63, temps=TEMPS):
    slope = slope_0 + code * (slope_63 - slope_0) / 63
    return V0 + code * STEP + slope * (temps - 27.0) + CURVE * (temps - 30.0) ** 2


def scan_of(slope_0=SLOPE_0, slope_63=SLOPE_63):
    return {code: family(code, slope_0, slope_63) for code in range(64)}


def at_27(vref):
    return float(np.interp(27.0, TEMPS, vref))


def write_table(path, names, columns):
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def figures(text):
    lines = [line.split(" = ") for line in text.strip().splitlines()]
    return {name: float(value) for name, value in lines}


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def test_read_real_temperature_sweep():
    table = measure.read_table(CASES / "diode_lvt_tc.txt", ("temp-sweep", "v(d)"))
    assert np.allclose(table["temp-sweep"], TEMPS)
    assert np.all(np.diff(table["v(d)"]) < 0)
    assert 0.28 < table["v(d)"][-1] < table["v(d)"][0] < 0.38

    # the probe may be named without v(), in any case
    other = measure.read_table(CASES / "diode_lvt_tc.txt", ("TEMP-SWEEP", "d"))
    assert np.array_equal(other["d"], table["v(d)"])


def test_read_real_noise():
    table = measure.read_table(CASES / "diode_lvt_noise.txt", ("frequency", "onoise_spectrum"))
    assert len(table["frequency"]) == 11
    assert table["frequency"][0] == 1.0 and table["frequency"][-1] == 1e5
    noise = measure.integrated_noise(table["frequency"], table["onoise_spectrum"])
    assert 0.26e-6 * math.sqrt(1e5) < noise < 2.2e-6 * math.sqrt(1e5)


@pytest.mark.parametrize("name, message", [
    ("bad_truncated.txt",  "truncated or garbled"),
    ("bad_garbled.txt",    "cannot read '6.09050000x-01'"),
    ("bad_nan.txt",        "not a finite number"),
    ("bad_one_row.txt",    "1 rows, at least 2"),
    ("bad_no_header.txt",  "set wr_vecnames"),
    ("bad_repeated.txt",   "not strictly monotonic"),
    ("absent.txt",         "file missing"),
])
def test_read_broken_files(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(CASES / name, ("temp-sweep", "vref"))


def test_read_missing_column():
    with pytest.raises(MeasureError, match="no column 'vref' among temp-sweep v\\(d\\)"):
        measure.read_table(CASES / "diode_lvt_tc.txt", ("temp-sweep", "vref"))
    with pytest.raises(MeasureError, match="no column 'time'"):
        measure.read_table(CASES / "diode_lvt_tc.txt", ("time", "v(d)"))
    with pytest.raises(MeasureError, match="the scale is 'temp-sweep', not 'v\\(d\\)'"):
        measure.read_table(CASES / "diode_lvt_tc.txt", ("v(d)", "temp-sweep"))


def test_read_complex_vector_refused():
    with pytest.raises(MeasureError, match="complex vector"):
        measure.read_table(CASES / "bad_complex.txt", ("frequency", "vref"))


def test_read_repeated_scale_accepted(tmp_path):
    # wrdata without wr_singlescale repeats the scale before every vector
    path = tmp_path / "pairs.txt"
    time = np.linspace(0.0, 1e-3, 5)
    write_table(path, ["time", "vref", "time", "v(vdd)"], [time, time * 600, time, time * 1800])
    table = measure.read_table(path, ("time", "vref", "vdd"))
    assert np.allclose(table["vdd"], time * 1800)


def test_read_downward_sweep():
    table = measure.read_table(CASES / "line" / "line_0.txt", ("v-sweep", "vref"))
    assert table["v-sweep"][0] == 1.8 and table["v-sweep"][-1] == 0.6


def test_read_values_both_forms(tmp_path):
    finals = measure.read_values(CASES / "startup" / "startup_final.txt", ("fast", "slow", "zero"))
    assert finals == {"fast": 0.6, "slow": 0.6, "zero": 0.6}
    ramps = measure.read_values(CASES / "startup" / "startup_ramps.txt", ("fast", "slow", "zero"))
    assert ramps == {"fast": 1e-5, "slow": 1e-2, "zero": 0.0}

    path = tmp_path / "ramps.txt"
    path.write_text("fast 1E-05\nslow 0.01\n")
    with pytest.raises(MeasureError, match="no value for 'zero'"):
        measure.read_values(path, ("fast", "slow", "zero"))
    path.write_text("fast 1E-05\nslow 0.0l\nzero 0\n")
    with pytest.raises(MeasureError, match="cannot read '0.0l'"):
        measure.read_values(path, ("fast", "slow", "zero"))
    with pytest.raises(MeasureError, match="file missing"):
        measure.read_values(tmp_path / "absent.txt", ("fast",))


# ------------------------------------------------------------------------------
# Box TC and line fit
# ------------------------------------------------------------------------------

def test_box_tc_by_hand():
    # box 602 - 599 = 3 mV, mean 600 mV, span 100 C: 3e-3 / (0.6 * 100) = 50 ppm/C
    assert measure.box_tc_ppm([-20.0, 30.0, 80.0], [0.599, 0.602, 0.599]) == pytest.approx(50.0, rel=1e-9)


def test_box_tc_limits():
    assert measure.box_tc_ppm([-20.0, 80.0], [0.600, 0.601]) == pytest.approx(1e-3 / (0.6005 * 100) * 1e6)
    with pytest.raises(MeasureError, match="1 points"):
        measure.box_tc_ppm([27.0], [0.6])
    assert measure.box_tc_ppm([0.0, 1.0], [-0.1, 0.1 + 1e-9]) > 0
    with pytest.raises(MeasureError, match="positive mean"):
        measure.box_tc_ppm([0.0, 1.0], [-0.1, 0.1])
    with pytest.raises(MeasureError, match="single temperature"):
        measure.box_tc_ppm([27.0, 27.0], [0.6, 0.601])


@pytest.mark.parametrize("temps, vref", [
    ([-20.0, 80.0], [0.6, float("nan")]),
    ([-20.0, 30.0, 80.0], [0.6, 0.6]),
    ([-20.0, 80.0], ["0.6", "x"]),
])
def test_box_tc_garbled(temps, vref):
    with pytest.raises(MeasureError):
        measure.box_tc_ppm(temps, vref)


def test_line_fit():
    slope, intercept = measure.line_fit(TEMPS, 0.6 + 2e-4 * TEMPS)
    assert slope == pytest.approx(2e-4) and intercept == pytest.approx(0.6)
    assert measure.line_fit([0.0, 10.0], [0.6, 0.61]) == pytest.approx((1e-3, 0.6))
    with pytest.raises(MeasureError, match="single temperature"):
        measure.line_fit([5.0, 5.0], [0.6, 0.61])
    with pytest.raises(MeasureError):
        measure.line_fit([5.0], [0.6])


# ------------------------------------------------------------------------------
# V-hat-0 and equation (32)
# ------------------------------------------------------------------------------

def ambient_of(scan):
    return {code: at_27(vref) for code, vref in scan.items()}


def test_vhat0_within_two_codes_of_best():
    scan = scan_of()
    tcs = {code: measure.box_tc_ppm(TEMPS, vref) for code, vref in scan.items()}
    best = min(tcs, key=tcs.get)
    assert best == 32

    estimate, crossing = measure.vhat0(TEMPS, scan[0], scan[63])
    code, _ = measure.stepped_code(estimate, ambient_of(scan).__getitem__)
    assert abs(code - best) <= 2
    assert code == 32

    # A line through 27 and 80 C takes the curvature as extra slope. On this
    # family it puts V-hat-0 10.2 mV low, the code at 24 against a best of
    # 32, and doubles the TC (66 against 33 ppm/C).
    lines = {}
    for end in (0, 63):
        slope = (scan[end][-1] - at_27(scan[end])) / (80.0 - 27.0)
        lines[end] = (slope, at_27(scan[end]) - slope * 27.0)
    two_point = (lines[63][1] - lines[0][1]) / (lines[0][0] - lines[63][0])
    two_point_v = lines[0][1] + lines[0][0] * two_point
    two_point_code, _ = measure.stepped_code(two_point_v, ambient_of(scan).__getitem__)
    assert estimate - two_point_v == pytest.approx(10.2e-3, abs=0.1e-3)
    assert two_point_code == 24
    assert tcs[best] == pytest.approx(33.2, abs=0.1)
    assert tcs[two_point_code] == pytest.approx(66.4, abs=0.1)


def test_vhat0_straight_lines_cross_exactly():
    low = 0.7 - 1e-4 * (TEMPS + 273.15)
    high = 0.7 + 2e-4 * (TEMPS + 273.15)
    estimate, crossing = measure.vhat0(TEMPS, low, high)
    assert estimate == pytest.approx(0.7, abs=1e-12)
    assert crossing == pytest.approx(-273.15, abs=1e-6)


def test_vhat0_parallel_lines():
    low = 0.60 + 1e-4 * TEMPS
    with pytest.raises(MeasureError, match="same slope"):
        measure.vhat0(TEMPS, low, 0.61 + (1e-4 + 0.5e-9) * TEMPS)
    estimate, crossing = measure.vhat0(TEMPS, low, 0.61 + (1e-4 + 2e-9) * TEMPS)
    assert crossing == pytest.approx(-0.01 / 2e-9, rel=1e-3)


def test_vhat0_garbled():
    with pytest.raises(MeasureError):
        measure.vhat0(TEMPS, family(0), family(63)[:-1])
    broken = family(63)
    broken[3] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        measure.vhat0(TEMPS, family(0), broken)


def linear_steps(code):
    # 1 mV a code from 0.600 V at code 0
    return 0.600 + code * 1e-3


def test_stepped_code_nearest_step():
    assert measure.stepped_code(0.6321, linear_steps)[0] == 32
    assert measure.stepped_code(0.63249, linear_steps)[0] == 32
    assert measure.stepped_code(0.63251, linear_steps)[0] == 33
    assert isinstance(measure.stepped_code(0.6321, linear_steps)[0], int)


def test_stepped_code_tie_takes_the_lower_code():
    # codes 2 and 3 lie at 0.5 and 0.75, exactly 0.125 either side of 0.625
    assert measure.stepped_code(0.625, lambda code: code * 0.25)[0] == 2
    assert measure.stepped_code(0.625 + 1e-9, lambda code: code * 0.25)[0] == 3
    assert measure.stepped_code(0.625 - 1e-9, lambda code: code * 0.25)[0] == 2


def test_stepped_code_measures_the_search_in_order():
    code, measured = measure.stepped_code(0.6311, linear_steps)
    assert code == 31
    assert [entry[0] for entry in measured] == [32, 16, 24, 28, 30, 31, 31, 32]
    assert [entry[0] for entry in measure.stepped_code(0.6321, linear_steps)[1]] == [32, 48, 40, 36, 34, 33,
                                                                                     32, 33]
    assert all(value == pytest.approx(linear_steps(entry)) for entry, value in measured)


def test_stepped_code_ends():
    assert measure.stepped_code(0.6004, linear_steps)[0] == 0
    assert measure.stepped_code(0.6006, linear_steps)[0] == 1
    assert measure.stepped_code(0.5994, linear_steps)[0] == 0
    assert measure.stepped_code(0.6624, linear_steps)[0] == 62
    assert measure.stepped_code(0.6626, linear_steps)[0] == 63
    assert measure.stepped_code(0.8, linear_steps)[0] == 63
    assert [entry[0] for entry in measure.stepped_code(0.8, linear_steps)[1]][-2:] == [63, 63]


def test_stepped_code_follows_an_uneven_staircase():
    # Steps shrink from 1.5 to 0.5 mV across the range. The mean step of codes
    # 0 and 63 would put 0.63 V at code 30, the staircase has it at code 23.
    def shrinking(code):
        return 0.600 + 1.5e-3 * code - 0.5e-3 * code * code / 63
    mean_step = (shrinking(63) - shrinking(0)) / 63
    assert round((0.63 - shrinking(0)) / mean_step) == 30
    code, _ = measure.stepped_code(0.63, shrinking)
    assert code == min(range(64), key=lambda other: abs(shrinking(other) - 0.63)) == 23


@pytest.mark.parametrize("arguments", [
    (float("nan"), linear_steps),
    ("low", linear_steps),
    (0.63, lambda code: float("nan")),
    (0.63, lambda code: "x"),
    (0.63, linear_steps, 0),
])
def test_stepped_code_garbled(arguments):
    with pytest.raises(MeasureError):
        measure.stepped_code(*arguments)


def search_rows(vhat, steps=linear_steps):
    measured = measure.stepped_code(vhat, steps)[1]
    return [entry[0] for entry in measured], [entry[1] for entry in measured]


def test_code_from_steps_of_the_deck():
    codes, values = search_rows(0.6321)
    assert measure.code_from_steps(0.6321, codes, values) == 32
    assert measure.code_from_steps(0.6321, [float(code) for code in codes], values) == 32


def test_code_from_steps_refuses_another_search():
    codes, values = search_rows(0.6321)
    with pytest.raises(MeasureError, match="step 2: the deck measured code 41 where the search measures code 40"):
        measure.code_from_steps(0.6321, codes[:2] + [41] + codes[3:], values)
    with pytest.raises(MeasureError, match="fewer than the search needs"):
        measure.code_from_steps(0.6321, codes[:-1], values[:-1])
    with pytest.raises(MeasureError, match="more than the 8 of the search"):
        measure.code_from_steps(0.6321, codes + [33], values + [0.633])
    with pytest.raises(MeasureError, match="8 codes against 7 values"):
        measure.code_from_steps(0.6321, codes, values[:-1])


def test_trimmed_tc_on_the_family():
    scan = scan_of()
    result = measure.trimmed_tc(TEMPS, scan, ambient_of(scan))
    assert result["trim_code"] == 32 and result["best_code"] == 32
    assert result["tc_ppm"] == pytest.approx(measure.box_tc_ppm(TEMPS, scan[32]))
    assert result["tc_best_ppm"] == result["tc_ppm"]
    assert result["vout_min_mv"] == pytest.approx(at_27(scan[0]) * 1e3)
    assert result["vout_max_mv"] == pytest.approx(at_27(scan[63]) * 1e3)
    assert result["vhat0_mv"] == pytest.approx(measure.vhat0(TEMPS, scan[0], scan[63])[0] * 1e3)


@pytest.mark.parametrize("slope_0, slope_63, best", [
    (-60e-6, 240e-6, 13),
    (-240e-6, 60e-6, 50),
])
def test_trimmed_tc_best_code_either_side(slope_0, slope_63, best):
    scan = scan_of(slope_0, slope_63)
    backwards = dict(reversed(list(scan.items())))
    for order in (scan, backwards):
        result = measure.trimmed_tc(TEMPS, order, ambient_of(scan))
        assert result["best_code"] == best
        assert abs(result["trim_code"] - best) <= 2
        assert result["tc_best_ppm"] <= result["tc_ppm"]


def test_trimmed_tc_missing_codes():
    scan = scan_of()
    room = ambient_of(scan)
    with pytest.raises(MeasureError, match="no sweep at code 63"):
        measure.trimmed_tc(TEMPS, {code: scan[code] for code in range(63)}, room)
    with pytest.raises(MeasureError, match="no sweep at the trimmed code 32"):
        measure.trimmed_tc(TEMPS, {0: scan[0], 63: scan[63]}, room)
    with pytest.raises(MeasureError, match="no VREF at 27 C for code 0"):
        measure.trimmed_tc(TEMPS, scan, {63: room[63]})
    with pytest.raises(MeasureError, match="no VREF at 27 C for code 48"):
        measure.trimmed_tc(TEMPS, scan, {0: room[0], 63: room[63], 32: room[32]})


def test_trimmed_tc_reversed_family():
    scan = {code: family(63 - code, SLOPE_63, SLOPE_0) for code in range(64)}
    with pytest.raises(MeasureError, match="reversed"):
        measure.trimmed_tc(TEMPS, scan, ambient_of(scan))


# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

def test_line_sensitivity_by_hand():
    # VREF = 0.6 V + 3 mV/V (VDD - 1.2 V): (1.8 mV / 0.6 V) / 0.6 V = 0.5 %/V,
    # read between points that bracket 1.2 and 1.8 V
    vdd = np.array([1.9, 1.7, 1.3, 1.1])
    rising = 0.6 + 3e-3 * (vdd - 1.2)
    assert measure.line_sensitivity(vdd, rising) == pytest.approx(0.5, rel=1e-9)

    # falling VREF, so V_REFMIN is the value at 1.8 V
    falling = 0.6018 - 3e-3 * (vdd - 1.2)
    assert measure.line_sensitivity(vdd, falling) == pytest.approx(0.5, rel=1e-9)


def test_line_sensitivity_coverage():
    vdd = np.round(1.8 - 0.01 * np.arange(61), 2)
    vref = 0.6 + 1e-3 * vdd
    assert measure.line_sensitivity(vdd, vref) == pytest.approx(0.6e-3 / 0.6 / 0.6012 * 100)
    assert measure.line_sensitivity(vdd + 0.5e-6, vref) == pytest.approx(0.6e-3 / 0.6 / 0.6012 * 100)
    with pytest.raises(MeasureError, match="covers 1.21 to 1.81 V"):
        measure.line_sensitivity(vdd + 0.01, vref)
    with pytest.raises(MeasureError, match="covers 1.19 to 1.79 V"):
        measure.line_sensitivity(vdd - 0.01, vref)


def test_line_sensitivity_garbled():
    with pytest.raises(MeasureError, match="equal length"):
        measure.line_sensitivity([1.2, 1.8], [0.6])
    with pytest.raises(MeasureError, match="not finite"):
        measure.line_sensitivity([1.2, 1.8], [0.6, float("nan")])
    with pytest.raises(MeasureError, match="repeats"):
        measure.line_sensitivity([1.2, 1.8, 1.8], [0.6, 0.6, 0.6])
    with pytest.raises(MeasureError, match="VREF is 0"):
        measure.line_sensitivity([1.2, 1.8], [0.0, 0.6])


SWEEP = np.round(1.8 - 0.01 * np.arange(101), 2)


def dropping(edge, depth):
    """VREF flat at 0.6 V down to 1.0 V, then depth below it at edge and under."""
    vref = np.full(len(SWEEP), 0.6)
    vref[SWEEP < 1.0 - 1e-9] = 0.6 * (1 - 0.004)
    vref[SWEEP <= edge + 1e-9] = 0.6 * (1 - depth)
    return vref


def test_vdd_min_just_inside_and_outside():
    assert measure.vdd_min(SWEEP, dropping(0.98, 0.00499)) == pytest.approx(0.8)
    assert measure.vdd_min(SWEEP, dropping(0.98, 0.00501)) == pytest.approx(0.99)
    assert measure.vdd_min(SWEEP, dropping(0.99, 0.00501)) == pytest.approx(1.0)


def test_vdd_min_first_exit_counts():
    vref = dropping(0.98, 0.00501)
    vref[SWEEP < 0.95] = 0.6
    assert measure.vdd_min(SWEEP, vref) == pytest.approx(0.99)

    # order of the points does not matter
    shuffle = np.random.default_rng(1).permutation(len(SWEEP))
    assert measure.vdd_min(SWEEP[shuffle], vref[shuffle]) == pytest.approx(0.99)


def test_vdd_min_sweep_limits():
    assert measure.vdd_min(SWEEP, np.full(len(SWEEP), 0.6)) == pytest.approx(0.8)
    with pytest.raises(MeasureError, match="does not reach 1.8 V"):
        measure.vdd_min(SWEEP[1:], np.full(len(SWEEP) - 1, 0.6))
    above = np.concatenate(([1.9], SWEEP))
    assert measure.vdd_min(above, np.concatenate(([0.5], dropping(0.98, 0.00501)))) == pytest.approx(0.99)
    with pytest.raises(MeasureError):
        measure.vdd_min(SWEEP, np.full(len(SWEEP) - 1, 0.6))


@pytest.mark.parametrize("values", [[0.3, 0.5], [0.5, 0.3]])
def test_worst_either_order(values):
    assert measure.worst(values) == 0.5
    assert measure.worst(np.array(values)) == 0.5


def test_worst_limits():
    assert measure.worst([1.0, math.inf]) == math.inf
    assert measure.worst([0.95, 0.95 + 1e-12]) == 0.95 + 1e-12
    with pytest.raises(MeasureError, match="no figures"):
        measure.worst([])
    with pytest.raises(MeasureError, match="not a number"):
        measure.worst([0.3, float("nan")])
    with pytest.raises(MeasureError, match="not a number"):
        measure.worst([0.3, "0.5"])


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

RECORD = np.arange(0.0, 10.01e-3, 0.25e-3)


def test_settle_time_by_hand():
    # VREF = 0.6 V t / 1 ms up to 1 ms: it enters the 1 mV band at 0.599 / 0.6 ms,
    # and the ramp of VDD ended at 10 us
    vref = 0.6 * np.clip(RECORD / 1e-3, 0.0, 1.0)
    assert measure.settle_time(RECORD, vref, 0.6, 10e-6) == pytest.approx(0.599 / 0.6 * 1e-3 - 10e-6)


def test_settle_time_band_at_the_end():
    vref = np.full(len(RECORD), 0.6)
    vref[:4] = 0.0
    vref[-1] = 0.6 + 0.999e-3
    assert measure.settle_time(RECORD, vref, 0.6, 0.0) < 1e-3
    vref[-1] = 0.6 + 1.001e-3
    assert measure.settle_time(RECORD, vref, 0.6, 0.0) == math.inf
    vref[-1] = 0.6 - 1.001e-3
    assert measure.settle_time(RECORD, vref, 0.6, 0.0) == math.inf


def test_settle_time_never_and_ringing():
    assert measure.settle_time(RECORD, np.zeros(len(RECORD)), 0.6, 0.0) == math.inf

    # a later excursion restarts the count from its band crossing
    vref = np.full(len(RECORD), 0.6)
    vref[20] = 0.603
    assert measure.settle_time(RECORD, vref, 0.6, 1e-3) == pytest.approx(RECORD[20] + 2 / 3 * 0.25e-3 - 1e-3)

    # settled before VDD reached its value
    assert measure.settle_time(RECORD, np.full(len(RECORD), 0.6), 0.6, 2e-3) == 0.0


def test_settle_time_garbled():
    vref = np.full(len(RECORD), 0.6)
    with pytest.raises(MeasureError, match="before t_start"):
        measure.settle_time(RECORD, vref, 0.6, 20e-3)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.settle_time(RECORD[::-1], vref, 0.6, 0.0)
    with pytest.raises(MeasureError, match="final"):
        measure.settle_time(RECORD, vref, float("nan"), 0.0)
    with pytest.raises(MeasureError, match="equal length"):
        measure.settle_time(RECORD, vref[1:], 0.6, 0.0)


# ------------------------------------------------------------------------------
# Noise and PSRR
# ------------------------------------------------------------------------------

def test_noise_flat_density():
    frequency = np.logspace(0, 5, 501)
    noise = measure.integrated_noise(frequency, np.full(501, 1e-6))
    assert noise == pytest.approx(math.sqrt(1e5 - 1) * 1e-6, rel=1e-4)


def test_noise_flicker_exact_on_a_coarse_grid():
    # S = k / sqrt(f) gives k^2 ln(1e5) over the band, whatever the grid
    frequency = np.logspace(-1, 6, 15)
    noise = measure.integrated_noise(frequency, 2e-6 / np.sqrt(frequency))
    assert noise == pytest.approx(2e-6 * math.sqrt(math.log(1e5)), rel=1e-12)


def test_noise_band_coverage():
    frequency = np.logspace(0, 5, 51)
    density = np.full(51, 1e-6)
    assert measure.integrated_noise(frequency * (1 + 1e-12), density) > 0
    with pytest.raises(MeasureError, match="covers 1.01 to"):
        measure.integrated_noise(frequency * 1.01, density)
    with pytest.raises(MeasureError, match="not 1 to 100000 Hz"):
        measure.integrated_noise(frequency * 0.99, density)


def test_noise_garbled():
    with pytest.raises(MeasureError, match="positive"):
        measure.integrated_noise([-1.0, 1.0, 1e5], [1e-6, 1e-6, 1e-6])
    with pytest.raises(MeasureError, match="not finite"):
        measure.integrated_noise([1.0, 1e5], [1e-6, float("nan")])
    with pytest.raises(MeasureError, match="empty"):
        measure.integrated_noise([1.0, 1e5], [1e-6, 1e-6], f_low=1e5, f_high=1.0)


def test_psrr():
    assert measure.psrr_db(1e-3) == pytest.approx(60.0)
    assert measure.psrr_db(1.0) == 0.0
    assert measure.psrr_db(1e-12) == pytest.approx(240.0)
    for magnitude in (0.0, -1e-3, float("nan"), "high"):
        with pytest.raises(MeasureError):
            measure.psrr_db(magnitude)


# ------------------------------------------------------------------------------
# Bench scripts
# ------------------------------------------------------------------------------

def run(monkeypatch, capsys, bench, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main([bench])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def test_main_line(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, "line", CASES / "line")
    assert status == 0 and not err
    printed = figures(out)
    assert list(printed) == ["ls_pct_per_v", "vdd_min_v", "ls0_pct_per_v", "ls63_pct_per_v"]

    # code 0: (2.5 mV/V / 0.5 V) = 0.5 %/V, in band down to 0.95 V
    # code 63: (1.2 mV/V / 0.6 V) = 0.2 %/V, in band down to 0.90 V
    assert printed["ls0_pct_per_v"] == pytest.approx(0.5, rel=1e-6)
    assert printed["ls63_pct_per_v"] == pytest.approx(0.2, rel=1e-6)
    assert printed["ls_pct_per_v"] == printed["ls0_pct_per_v"]
    assert printed["vdd_min_v"] == 0.95


def test_main_line_codes_swapped(monkeypatch, capsys, tmp_path):
    shutil.copy(CASES / "line" / "line_0.txt", tmp_path / "line_63.txt")
    shutil.copy(CASES / "line" / "line_63.txt", tmp_path / "line_0.txt")
    status, out, _ = run(monkeypatch, capsys, "line", tmp_path)
    printed = figures(out)
    assert status == 0
    assert printed["ls_pct_per_v"] == printed["ls63_pct_per_v"] == pytest.approx(0.5, rel=1e-6)
    assert printed["vdd_min_v"] == 0.95


def write_tc_folder(folder, shape):
    """The files of the tc deck for a family: the end sweeps, the code it went on with and that sweep."""
    for code in (0, 63):
        write_table(folder / f"tc_{code}.txt", ["temp-sweep", "vref"], [TEMPS, shape(code, TEMPS)])
    low, high = shape(0, TEMPS), shape(63, TEMPS)
    estimate, _ = measure.vhat0(TEMPS, low, high)
    code, measured = measure.stepped_code(estimate, lambda other: float(shape(other, np.array([27.0]))[0]))
    write_table(folder / "tc_steps.txt", ["search_step", "trial_code", "vref_27"],
                [np.arange(len(measured)), [entry[0] for entry in measured], [entry[1] for entry in measured]])
    write_table(folder / "tc_trim.txt", ["temp-sweep", "vref"], [TEMPS, shape(code, TEMPS)])
    write_table(folder / "tc_code.txt", ["yes", "trim_code"], [[1.0], [float(code)]])
    return code


def test_main_tc(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, "tc", CASES / "trim")
    assert status == 0 and not err
    printed = figures(out)
    assert list(printed) == ["tc_ppm", "trim_code", "vhat0_mv"]
    assert "trim_code = 32\n" in out

    scan = scan_of()
    assert printed["tc_ppm"] == pytest.approx(measure.box_tc_ppm(TEMPS, scan[32]), rel=1e-5)
    estimate, _ = measure.vhat0(TEMPS, scan[0], scan[63])
    assert printed["vhat0_mv"] == pytest.approx(estimate * 1e3, rel=1e-5)


def test_main_tc_deck_went_on_with_another_code(monkeypatch, capsys, tmp_path):
    code = write_tc_folder(tmp_path, lambda other, temps: family(other, temps=temps))
    write_table(tmp_path / "tc_code.txt", ["yes", "trim_code"], [[1.0], [float(code + 1)]])
    status, out, err = run(monkeypatch, capsys, "tc", tmp_path)
    assert status == 1 and not out
    assert f"the deck went on with code {code + 1}" in err


def test_main_tc_trimmed_sweep_missing(monkeypatch, capsys, tmp_path):
    write_tc_folder(tmp_path, lambda other, temps: family(other, temps=temps))
    (tmp_path / "tc_trim.txt").unlink()
    status, out, err = run(monkeypatch, capsys, "tc", tmp_path)
    assert status == 1 and "tc_trim.txt" in err


def test_main_tc_reversed_sense_fails(monkeypatch, capsys, tmp_path):
    for code in (0, 63):
        shutil.copy(CASES / "trim" / f"tc_{code}.txt", tmp_path / f"tc_{63 - code}.txt")
    status, out, err = run(monkeypatch, capsys, "tc", tmp_path)
    assert status == 1 and not out
    assert err.startswith("measure: ERROR ") and "reversed" in err


def test_main_tc_clamped_code_is_printed(monkeypatch, capsys, tmp_path):
    # every code has a falling slope, so the zero-TC code lies past 63
    code = write_tc_folder(tmp_path, lambda other, temps: family(other, -300e-6, -100e-6, temps))
    status, out, _ = run(monkeypatch, capsys, "tc", tmp_path)
    printed = figures(out)
    assert status == 0 and code == 63
    assert printed["trim_code"] == 63
    assert printed["tc_ppm"] > 100


def test_main_tcscan(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, "tcscan", CASES / "scan")
    assert status == 0 and not err
    printed = figures(out)
    boxes = {code: measure.box_tc_ppm(TEMPS, values) for code, values in scan_of().items()}
    assert printed["best_code"] == min(boxes, key=boxes.get) == 32
    assert printed["tc_best_ppm"] == pytest.approx(boxes[32], rel=1e-5)


@pytest.mark.parametrize("slope_0, slope_63", [(-150e-6, 150e-6), (150e-6, -150e-6)])
def test_main_tcscan_best_either_side(monkeypatch, capsys, tmp_path, slope_0, slope_63):
    for code in range(64):
        write_table(tmp_path / f"scan_{code}.txt", ["temp-sweep", "vref"],
                    [TEMPS, family(code, slope_0, slope_63)])
    status, out, _ = run(monkeypatch, capsys, "tcscan", tmp_path)
    boxes = {code: measure.box_tc_ppm(TEMPS, family(code, slope_0, slope_63)) for code in range(64)}
    assert status == 0 and figures(out)["best_code"] == min(boxes, key=lambda code: (boxes[code], code))


def test_main_tcscan_file_missing(monkeypatch, capsys, tmp_path):
    for code in range(63):
        shutil.copy(CASES / "scan" / f"scan_{code}.txt", tmp_path)
    status, _, err = run(monkeypatch, capsys, "tcscan", tmp_path)
    assert status == 1 and "scan_63.txt" in err


def test_main_noise(monkeypatch, capsys):
    folder = CASES / "trim"
    status, out, err = run(monkeypatch, capsys, "noise", folder)
    assert status == 0 and not err
    printed = figures(out)

    # code 32 has k = 33e-7 V, and k / sqrt(f) gives k sqrt(ln 1e5)
    assert printed["noise_code"] == 32
    assert printed["vn_uvrms"] == pytest.approx(33e-7 * math.sqrt(math.log(1e5)) * 1e6, rel=1e-5)


def test_main_noise_spectrum_missing(monkeypatch, capsys, tmp_path):
    for name in ("tc_0.txt", "tc_63.txt", "tc_code.txt", "tc_steps.txt"):
        shutil.copy(CASES / "trim" / name, tmp_path)
    status, _, err = run(monkeypatch, capsys, "noise", tmp_path)
    assert status == 1 and "noise_trim.txt: file missing" in err


def test_main_startup(monkeypatch, capsys):
    status, out, err = run(monkeypatch, capsys, "startup", CASES / "startup")
    assert status == 0 and not err
    printed = figures(out)

    # fast: 0.599 / 0.6 ms - 10 us, slow: 0.599 / 0.6 * 12 ms - 10 ms,
    # zero: 3 ms + 0.599 / 0.6 ms
    assert printed["t_fast_ms"] == pytest.approx(0.599 / 0.6 - 0.01, rel=1e-5)
    assert printed["t_slow_ms"] == pytest.approx(0.599 / 0.6 * 12 - 10, rel=1e-5)
    assert printed["t_zero_ms"] == pytest.approx(3 + 0.599 / 0.6, rel=1e-5)
    assert printed["t_settle_ms"] == printed["t_zero_ms"]


def test_main_startup_never_settles(monkeypatch, capsys, tmp_path):
    for name in ("fast", "slow", "final", "ramps"):
        shutil.copy(CASES / "startup" / f"startup_{name}.txt", tmp_path)
    time = np.linspace(0.0, 20e-3, 81)
    write_table(tmp_path / "startup_zero.txt", ["time", "vref"], [time, np.zeros(81)])
    status, out, _ = run(monkeypatch, capsys, "startup", tmp_path)
    printed = figures(out)
    assert status == 0
    assert printed["t_zero_ms"] == 1000 and printed["t_settle_ms"] == 1000


def test_main_errors(monkeypatch, capsys, tmp_path):
    status, _, err = run(monkeypatch, capsys, "psrr", CASES / "line")
    assert status == 1 and err.startswith("measure: ERROR usage")

    shutil.copy(CASES / "line" / "line_0.txt", tmp_path)
    status, out, err = run(monkeypatch, capsys, "line", tmp_path)
    assert status == 1 and not out and "line_63.txt: file missing" in err

    monkeypatch.delenv("SIGNOFF_DIR")
    assert measure.main(["line"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_module_entry_point():
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / "line"))
    result = subprocess.run([sys.executable, "-m", "wakref.measure", "line"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "vdd_min_v = 0.95\n" in result.stdout

    environment["SIGNOFF_DIR"] = str(CASES / "absent")
    result = subprocess.run([sys.executable, "-m", "wakref.measure", "line"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "measure: ERROR" in result.stderr


# ------------------------------------------------------------------------------
# Equation (32) on the reference itself
# ------------------------------------------------------------------------------

def trim_against_best(folder):
    """The code of equation (32) on the kept scan, its steps at 27 C read off the scan between 25 and 30 C."""
    temps, _ = measure._sweep(folder, 0, prefix="scan")
    scan = {code: measure._sweep(folder, code, temps, prefix="scan")[1] for code in range(64)}
    ambient = {code: float(np.interp(27.0, temps, vref)) for code, vref in scan.items()}
    result = measure.trimmed_tc(temps, scan, ambient)
    print(f"\ncode of equation (32) {result['trim_code']} at {result['tc_ppm']:.2f} ppm/C, "
          f"best code {result['best_code']} at {result['tc_best_ppm']:.2f} ppm/C")
    return result["trim_code"], result["best_code"]


# The sweeps of vref_tt come from a design three changes back and are kept
# as they were written.
@pytest.mark.xfail(strict=True, reason="listed miss miss:trim:eq32_code: on the tt sweeps of a former design the "
                                       "code of equation (32) lies 3 codes above the best code of the scan, "
                                       "against a budget of 2")
def test_trim_code_near_best_code_on_former_vref():
    code, best = trim_against_best(CASES / "vref_tt")
    assert abs(code - best) <= 2


def test_trim_code_near_best_code_on_present_vref():
    code, best = trim_against_best(CASES / "vref_tt_present")
    assert abs(code - best) <= 2
