# ------------------------------------------------------------------------------
# test_vref_equations.py  sizing equations of the core and load
# ------------------------------------------------------------------------------

import math
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from wakref import acm
from wakref import vref_equations as equations
from wakref.fit import read_results
from wakref.vref_equations import SizeError

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
PAPER     = ROOT / "tests" / "fixtures" / "paper_table1.toml"
COMMITTED = ROOT / "runs" / "fit"
DEVICE    = "nfet_01v8_lvt"
CORNERS   = ["tt", "ss", "ff", "sf", "fs"]

# slope factor that the design review assumes for the paper's process
N_PAPER = 1.3


@pytest.fixture(scope="module")
def paper():
    return tomllib.loads(PAPER.read_text())


# ------------------------------------------------------------------------------
# Hand versions of F and its inverse
# ------------------------------------------------------------------------------

def hand_f(i):
    return math.sqrt(1.0 + i) - 2.0 + math.log(math.sqrt(1.0 + i) - 1.0)


def bisect(function, low, high, steps=200):
    rising = function(high) > function(low)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if (function(middle) > 0) == rising:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def hand_f_inv(value):
    return math.exp(bisect(lambda x: hand_f(math.exp(x)) - value, math.log(1e-6), math.log(1e4)))


def hand_branch(m1, m2, n3, n4):
    """y of (14) and (17), bisected on log y."""
    def balance(x):
        y = math.exp(x)
        return hand_f(y / m1) - hand_f(y / m2) - hand_f(n3 * y + 2 * n4 * y) + hand_f(n3 * y)
    return math.exp(bisect(balance, math.log(1e-4), math.log(100.0)))


# ------------------------------------------------------------------------------
# Paper's trim design
# ------------------------------------------------------------------------------

def test_paper_trim_step(paper):
    step = equations.trim_step(paper["i_f_min"], paper["i_f_max"], paper["bits"])
    assert step["delta"] == pytest.approx(22.0 / 63.0, rel=1e-12)
    assert step["n_total"] == 169
    assert step["fixed"] == paper["load"]["fixed"]
    assert step["segments"] == paper["load"]["segments"]


def test_paper_eq26_margin(paper):
    step = equations.trim_step(paper["i_f_min"], paper["i_f_max"], paper["bits"])
    bound = equations.eq26_bound(paper["i_f_min"], paper["alpha_t"], N_PAPER)
    assert bound == pytest.approx(0.67, abs=0.01)
    hand = 4 * 300.0 * 3.65e-6 * (math.sqrt(38.0) - 1.0) / (N_PAPER * acm.U_TR)
    assert bound == pytest.approx(hand, rel=1e-12)

    margin = equations.check_eq26(step["delta"], paper["i_f_min"], paper["alpha_t"], N_PAPER)
    assert margin == pytest.approx(bound - 22.0 / 63.0, rel=1e-12)
    assert margin > 0


def test_eq26_just_past_bound(paper):
    delta = 22.0 / 63.0
    per_volt = equations.eq26_bound(paper["i_f_min"], 1.0, N_PAPER)
    alpha = 0.99 * delta / per_volt
    assert equations.eq26_bound(paper["i_f_min"], alpha, N_PAPER) == pytest.approx(0.99 * delta, rel=1e-12)
    with pytest.raises(SizeError, match=r"0\.3492.*0\.3457"):
        equations.check_eq26(delta, paper["i_f_min"], alpha, N_PAPER)


def test_trim_step_too_wide():
    with pytest.raises(SizeError, match="fixed units"):
        equations.trim_step(0.01, 59.0, 6)


def test_trim_step_falling_range():
    with pytest.raises(SizeError, match="does not rise"):
        equations.trim_step(59.0, 37.0, 6)


# ------------------------------------------------------------------------------
# Current source
# ------------------------------------------------------------------------------

def test_current_source_paper(paper):
    core = paper["core"]
    source = equations.current_source(core["m1"], core["m2"], core["n3"], core["n4"], paper["a"])
    y = hand_branch(core["m1"], core["m2"], core["n3"], core["n4"])
    assert source["y"] == pytest.approx(y, rel=1e-9)
    assert source["y"] == pytest.approx(0.1565, abs=0.0005)
    assert source["i_f1"] == pytest.approx(0.078, abs=0.001)
    assert source["i_f2"] == pytest.approx(0.0098, abs=0.0001)
    assert source["i_f3"] == pytest.approx(3.13, abs=0.01)
    assert source["i_f4"] == pytest.approx(10.0, abs=0.05)
    assert source["output"] == pytest.approx(2.0 * y, rel=1e-9)

    # (14) and (17) hold at the solution
    assert 2 * source["i_f1"] == pytest.approx(16 * source["i_f2"], rel=1e-12)
    assert (source["i_f4"] - source["i_f3"]) / 44 == pytest.approx(source["i_f3"] / 20, rel=1e-12)
    assert hand_f(source["i_f1"]) - hand_f(source["i_f2"]) == pytest.approx(
        hand_f(source["i_f4"]) - hand_f(source["i_f3"]), abs=1e-10)


def test_halved_m4_raises_current(paper):
    core = paper["core"]
    full = equations.current_source(core["m1"], core["m2"], core["n3"], core["n4"])
    half = equations.current_source(core["m1"], core["m2"], core["n3"], core["n4"] // 2)
    assert half["y"] == pytest.approx(hand_branch(core["m1"], core["m2"], core["n3"], 11), rel=1e-9)
    assert 4.8 <= half["y"] / full["y"] <= 5.2


@pytest.mark.parametrize("counts", [(16, 16, 20, 22), (16, 2, 20, 22)])
def test_current_source_m2_not_wider(counts):
    with pytest.raises(SizeError, match="not wider"):
        equations.current_source(*counts)


@pytest.mark.parametrize("counts", [(0, 16, 20, 22), (2, 16, 0, 22), (2, 16, 20, -1), (2, 16, 20.5, 22)])
def test_current_source_bad_counts(counts):
    with pytest.raises(SizeError, match="unit"):
        equations.current_source(*counts)


def test_current_source_no_solution():
    # with M3 short and M4 long, the M3-M4 side of (17) stays above the M1-M2 side
    with pytest.raises(SizeError, match="no solution"):
        equations.current_source(2, 3, 1, 50)


def test_load_level():
    assert equations.load_level(0.1565, 2.0, 106) == pytest.approx(2.0 * 0.1565 * 106, rel=1e-15)
    with pytest.raises(SizeError):
        equations.load_level(0.1565, 2.0, 0)


# ------------------------------------------------------------------------------
# Core design round trip
# ------------------------------------------------------------------------------

def test_core_counts_near_paper(paper):
    design = equations.core_counts(37.0, 106, 2.0, 2, 16, 40.0)

    # The paper rounded M4 its own way, so only M3 is held exactly.
    assert (design["m1"], design["m2"]) == (2, 16)
    assert design["n3"] == paper["core"]["n3"]
    assert abs(design["n4"] - paper["core"]["n4"]) <= 2

    levels = design["design"]
    assert levels["y"] == pytest.approx(37.0 / 212.0, rel=1e-12)
    assert hand_f(levels["i_f4"]) == pytest.approx(
        hand_f(levels["i_f3"]) + hand_f(levels["i_f1"]) - hand_f(levels["i_f2"]), abs=1e-10)

    reached = equations.current_source(design["m1"], design["m2"], design["n3"], design["n4"], 2.0)
    assert design["source"] == reached
    assert design["i_f_low"] == pytest.approx(2.0 * reached["y"] * 106, rel=1e-12)
    assert design["i_f_high"] == pytest.approx(2.0 * reached["y"] * 169, rel=1e-12)
    assert design["i_f_low"] == pytest.approx(37.0, rel=0.02)


def test_core_counts_m1_not_weak():
    with pytest.raises(SizeError, match="weak inversion"):
        equations.core_counts(37.0, 10, 2.0, 1, 16, 40.0)


def test_core_counts_m2_not_wider():
    with pytest.raises(SizeError, match="wider than M1"):
        equations.core_counts(37.0, 106, 2.0, 4, 4, 40.0)


# ------------------------------------------------------------------------------
# Trim range and bias current
# ------------------------------------------------------------------------------

def test_trim_range_ignores_order():
    forward = equations.trim_range({"tt": 19.7, "ss": 19.1, "ff": 20.4}, 2.5)
    backward = equations.trim_range({"ff": 20.4, "ss": 19.1, "tt": 19.7}, 2.5)
    assert forward == backward
    assert forward == pytest.approx((16.6, 22.9), rel=1e-12)


def test_trim_range_allowance():
    assert equations.trim_range({"tt": 19.7}, 0.0) == (19.7, 19.7)
    with pytest.raises(SizeError, match="negative"):
        equations.trim_range({"tt": 19.7, "ss": 19.1}, -1e-12)
    with pytest.raises(SizeError, match="too wide"):
        equations.trim_range({"tt": 19.7, "ss": 19.1}, 19.1)


def test_eq30_current():
    leak, off, delta, i_fmax = 2.0e-12, 0.5e-12, 22.0 / 63.0, 59.0
    assert equations.eq30_current(leak, off, delta, i_fmax) == pytest.approx(2.5e-12 * 59.0 * 63.0 / 22.0, rel=1e-12)
    with pytest.raises(SizeError):
        equations.eq30_current(leak, off, 0.0, i_fmax)


# ------------------------------------------------------------------------------
# Fit results and zero-TC levels
# ------------------------------------------------------------------------------

def test_zero_tc_levels_committed():
    levels = equations.zero_tc_levels(read_results(COMMITTED, DEVICE, CORNERS))
    assert sorted(levels) == sorted(CORNERS)
    for corner, level in levels.items():
        assert 5.0 < level < 60.0, corner


def test_zero_tc_level_by_hand():
    result = tomllib.loads((COMMITTED / f"{DEVICE}-tt.toml").read_text())
    below = max((point for point in result["point"] if point["temp"] <= 27.0), key=lambda point: point["temp"])
    above = min((point for point in result["point"] if point["temp"] >= 27.0), key=lambda point: point["temp"])
    share = (27.0 - below["temp"]) / (above["temp"] - below["temp"])
    n = below["n"] + share * (above["n"] - below["n"])
    thermal = 1.380649e-23 * 300.0 / 1.602176634e-19
    hand = hand_f_inv(-result["kvt"] / (n * thermal))

    levels = equations.zero_tc_levels({"tt": result})
    assert levels["tt"] == pytest.approx(hand, rel=1e-9)


def test_zero_tc_levels_outside_fit():
    result = tomllib.loads((COMMITTED / f"{DEVICE}-tt.toml").read_text())
    with pytest.raises(SizeError, match="no points around 120 C"):
        equations.zero_tc_levels({"tt": result}, temp=120.0)


# ------------------------------------------------------------------------------
# Circuit prediction
# ------------------------------------------------------------------------------

def test_core_level_without_dibl_is_equation_17():
    assert equations.core_level(2, 16, 20, 30) == pytest.approx(equations.current_source(2, 16, 20, 30)["y"], rel=1e-9)


def test_core_level_falls_with_dibl():
    # M1 gains current over M2, so less V(X) is needed and y falls
    assert equations.core_level(2, 16, 20, 30, sigma=0.02, n=1.2) < equations.core_level(2, 16, 20, 30)


def test_circuit_prediction_committed():
    fit = read_results(COMMITTED, DEVICE, ["tt"])["tt"]
    level = equations.circuit_zero_tc(fit, 2, 16, 20, 30)
    assert 5.0 < level < equations.zero_tc_levels({"tt": fit})["tt"]


def test_temperature_law_needs_the_parameter():
    fit = read_results(COMMITTED, DEVICE, ["tt"])["tt"]
    with pytest.raises(SizeError, match="no n_chain_typo"):
        equations.temperature_law(fit, "n_chain_typo", 27.0)
    with pytest.raises(SizeError, match="outside the fitted temperatures"):
        equations.temperature_law(fit, "vt", 95.0)


# ------------------------------------------------------------------------------
# Centring of the trim range
# ------------------------------------------------------------------------------

# 63 codes from 15 to 25.08 give 0.16 per code; a level sigma of 0.4 is 2.5
# codes, so every zero must lie within 31.5 - 10 = 21.5 codes of code 31.5
LOW, HIGH, SIGMA_LEVEL = 15.0, 25.08, 0.4


def level_at(code):
    return LOW + code * (HIGH - LOW) / 63


@pytest.mark.parametrize("code, passes", [(52.9, True), (53.1, False), (10.1, True), (9.9, False)])
def test_trim_codes_just_past_the_room(code, passes):
    levels = {"tt": level_at(31.5), "ss": level_at(code)}
    if passes:
        found = equations.trim_codes(levels, LOW, HIGH, SIGMA_LEVEL)
        assert found["sigma_code"] == pytest.approx(2.5)
        assert found["codes"]["ss"] == pytest.approx(code)
    else:
        with pytest.raises(SizeError, match="ss at code"):
            equations.trim_codes(levels, LOW, HIGH, SIGMA_LEVEL)


@pytest.mark.parametrize("order", [("tt", "ff"), ("ff", "tt")])
def test_trim_codes_names_the_corner_off_centre(order):
    levels = dict(zip(order, (level_at(31.5), level_at(60.0)) if order[0] == "tt" else (level_at(60.0),
                                                                                           level_at(31.5))))
    with pytest.raises(SizeError, match="ff at code 60.0") as error:
        equations.trim_codes(levels, LOW, HIGH, SIGMA_LEVEL)
    assert "tt at code" not in str(error.value)


def test_trim_codes_range_narrower_than_the_spread():
    with pytest.raises(SizeError, match="more than 31.5 - 4 x"):
        equations.trim_codes({"tt": level_at(31.5)}, LOW, HIGH, 2.0)
