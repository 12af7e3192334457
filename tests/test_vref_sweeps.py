# ------------------------------------------------------------------------------
# test_vref_sweeps.py  zero crossing and unit deck of the zero-TC sweeps
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from wakref import spice, vref_sweeps
from wakref.vref_equations import SizeError, fitted_at


def sweep(slopes, currents):
    return {"slope": np.array(slopes), "current": np.array(currents)}


def test_zero_crossing_by_hand():
    # slope -10 uV/K at 4 nA and +30 uV/K at 8 nA cross a quarter of the way
    assert vref_sweeps.zero_crossing(sweep([-30e-6, -10e-6, 30e-6], [2e-9, 4e-9, 8e-9])) == pytest.approx(5e-9)


def test_zero_crossing_at_a_point():
    assert vref_sweeps.zero_crossing(sweep([-1e-6, 0.0, 2e-6], [1e-9, 2e-9, 3e-9])) == pytest.approx(2e-9)


@pytest.mark.parametrize("slopes", [[-3e-6, -2e-6, -1e-9], [1e-9, 2e-6, 3e-6], [3e-6, 1e-6, -1e-6]])
def test_zero_crossing_missing_fails(slopes):
    # all below zero, all above (just past each end), and a falling slope, which is not a reference's
    with pytest.raises(vref_sweeps.SimError, match="does not cross zero"):
        vref_sweeps.zero_crossing(sweep(slopes, [1e-9, 2e-9, 3e-9]))


def test_fit_value_outside_the_fitted_temperatures_fails():
    fit = {"device": "nfet_01v8_lvt", "corner": "tt",
           "point": [{"temp": -20.0, "isq": 1e-7}, {"temp": 80.0, "isq": 2e-7}]}
    assert fitted_at(fit, "isq", 30.0) == pytest.approx(1.5e-7)
    with pytest.raises(SizeError, match="outside the fitted temperatures"):
        fitted_at(fit, "isq", 80.5)


# ------------------------------------------------------------------------------
# Unrounded code of equation (32)
# ------------------------------------------------------------------------------

TEMPS = np.arange(-20.0, 81.0, 5.0)


def lines(slope_low, slope_high, crossing=0.0, at_crossing=0.55):
    """Straight sweeps at codes 0 and 63 that cross at the given temperature and VREF."""
    return (at_crossing + slope_low * (TEMPS - crossing), at_crossing + slope_high * (TEMPS - crossing))


def test_code_position_by_hand():
    # the lines cross at 0 C and 0.55 V; at 27 C code 0 lies 27 K x 60 uV/K below, code 63 27 K x 40 uV/K above
    low, high = lines(-60e-6, 40e-6)
    vout_min, vout_max = 0.55 - 27 * 60e-6, 0.55 + 27 * 40e-6
    expected = (0.55 - vout_min) / ((vout_max - vout_min) / 63)
    assert vref_sweeps.code_positions(TEMPS, low, high)[0] == pytest.approx(expected)
    assert expected == pytest.approx(63 * 0.6)


def test_code_position_is_not_clipped():
    # both slopes positive puts the crossing below code 0, both negative above code 63
    assert vref_sweeps.code_positions(TEMPS, *lines(20e-6, 60e-6))[0] == pytest.approx(-31.5)
    assert vref_sweeps.code_positions(TEMPS, *lines(-60e-6, -20e-6))[0] == pytest.approx(94.5)


def test_code_positions_keep_sample_order():
    first, second = lines(-60e-6, 40e-6), lines(-40e-6, 60e-6)
    positions = vref_sweeps.code_positions(TEMPS, [first[0], second[0]], [first[1], second[1]])
    assert positions[0] == pytest.approx(63 * 0.6)
    assert positions[1] == pytest.approx(63 * 0.4)
    reversed_order = vref_sweeps.code_positions(TEMPS, [second[0], first[0]], [second[1], first[1]])
    assert list(reversed_order) == pytest.approx(list(positions[::-1]))


@pytest.mark.parametrize("change", ["reversed", "parallel", "nan", "short"])
def test_garbled_code_sweeps_fail(change):
    low, high = lines(-60e-6, 40e-6)
    if change == "reversed":
        low, high = high, low
    elif change == "parallel":
        high = low + 1e-3
    elif change == "nan":
        high = high.copy()
        high[4] = float("nan")
    else:
        low, high = low[:-1], high[:-1]
    with pytest.raises(vref_sweeps.SimError):
        vref_sweeps.code_positions(TEMPS, low, high)


# ------------------------------------------------------------------------------
# Deck of the unit zero-TC sweep
# ------------------------------------------------------------------------------

def unit_fit(model):
    points = [{"temp": temp, "isq": 1e-8 * math.exp(0.01 * temp)} for temp in (-20.0, 30.0, 80.0)]
    return {"device": model, "corner": "tt", "model": model, "w": 0.42, "l": 20.0, "point": points}


def captured_deck(monkeypatch, model, levels, values):
    decks = []

    def run(deck, name, folder=None):
        decks.append(deck)
        return {"v(d)": values}

    monkeypatch.setattr(spice, "library", lambda: "models.lib")
    monkeypatch.setattr(vref_sweeps, "run", run)
    sweep = vref_sweeps.unit_zero_tc_sweep(unit_fit(model), levels, "tt")
    return decks[0], sweep


@pytest.mark.parametrize("model, terminals", [
    ("sky130_fd_pr__nfet_01v8_lvt", "XU d d 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20"),
    ("sky130_fd_pr__pfet_01v8_lvt", "XU 0 0 d d sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20"),
])
def test_unit_sweep_drives_the_diode_node(monkeypatch, model, terminals):
    # the current enters d, the drain of an NMOS diode and the source of a PMOS one
    deck, sweep = captured_deck(monkeypatch, model, [10.0, 20.0], [0.60, 0.61, 0.62, 0.70, 0.70, 0.70])
    assert terminals in deck.splitlines()
    assert "IU 0 d DC 1n" in deck.splitlines()
    assert sweep["slope"] == pytest.approx([0.002, 0.0])
    assert list(sweep["current"]) == [10.0, 20.0]


def test_unit_sweep_current_follows_isq(monkeypatch):
    deck, _ = captured_deck(monkeypatch, "sky130_fd_pr__pfet_01v8_lvt", [10.0], [0.6, 0.6, 0.6])
    currents = [float(line.split("dc=")[1]) for line in deck.splitlines() if line.startswith("alter IU")]
    s = 0.42 / 20.0
    assert currents == pytest.approx([10.0 * s * 1e-8 * math.exp(0.01 * temp) for temp in (22.0, 27.0, 32.0)],
                                     rel=1e-4)


def test_unit_sweep_needs_a_known_polarity(monkeypatch):
    with pytest.raises(vref_sweeps.SimError, match="neither an nfet nor a pfet"):
        captured_deck(monkeypatch, "sky130_fd_pr__res_generic_nd", [10.0], [0.6, 0.6, 0.6])


@pytest.mark.parametrize("values", [[0.6, 0.6], [0.6, 0.6, 0.6, 0.6], []])
def test_unit_sweep_short_or_long_output_fails(monkeypatch, values):
    with pytest.raises(vref_sweeps.SimError, match="expected 3"):
        captured_deck(monkeypatch, "sky130_fd_pr__pfet_01v8_lvt", [10.0], values)
