# ------------------------------------------------------------------------------
# test_zero_tc.py  predicted against swept zero-TC inversion level
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from wakref import design, size, sizesim, sizing

ROOT = Path(__file__).resolve().parent.parent
UNITS = 50
TOLERANCE = 0.15


@pytest.fixture(scope="module")
def levels():
    os.chdir(ROOT)
    circuit = design.expand(design.load("designs/vref.toml"))
    fits = size.load_fits("runs/fit", "nfet_01v8_lvt", ["tt"])
    predicted = size.zero_tc_levels(fits)["tt"]

    # the copy carries gain / branch units of I; sweep it around the predicted level
    unit = circuit.design["unit"]
    s_unit = unit["w"] / unit["l"]
    isq = sizing.at(fits["tt"], "isq", 27.0)
    reference = sizesim.run(sizesim.reference_deck(circuit, "branch current", "tt", 1.5, 0, [
        "option temp=27", "op", "print @m.x1.xm1_1_1.msky130_fd_pr__nfet_01v8_lvt[id]"]), "branch")
    per_unit = reference["@m.x1.xm1_1_1.msky130_fd_pr__nfet_01v8_lvt[id]"][0]
    expected = predicted * s_unit * isq / UNITS / per_unit
    gains = [expected * factor for factor in (0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0)]
    sweep = sizesim.zero_tc_sweep(circuit, gains, UNITS)
    swept = sizesim.zero_crossing(sweep) * UNITS / (s_unit * isq)
    print(f"\nzero-TC level at tt: equation (11) {predicted:.2f}, swept {swept:.2f}, "
          f"ratio {predicted / swept:.3f} (I_SQ {isq * 1e9:.1f} nA at 27 C, {UNITS} units, "
          f"M1 unit current {per_unit * 1e9:.3f} nA)")
    return predicted, swept


def test_zero_tc_sweep_decides(levels):
    predicted, swept = levels
    assert 1.0 < swept < 200.0
    assert 1.0 < predicted < 200.0


@pytest.mark.xfail(strict=False, reason="listed miss: equation (11) with the full-curve fit lies far above the "
                                        "swept level; see doc/sizing.rst, Section 3")
def test_zero_tc_agreement(levels):
    predicted, swept = levels
    assert predicted == pytest.approx(swept, rel=TOLERANCE)
