# ------------------------------------------------------------------------------
# test_zero_tc.py  predicted against swept zero-TC inversion levels
# ------------------------------------------------------------------------------

import concurrent.futures
import os
from pathlib import Path

import pytest

from wakref import design, vref_equations, vref_sweeps
from wakref.fit import read_results

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
TOLERANCE = 0.15

PMOS_MISS = ("miss:zero_tc:pmos_model_check: equation (11) lies 1.35 to 1.88 times over the swept zero of "
             "the 0.42/20 um unit, because its n rises by 12 to 20e-4 per K at that level (runs/fit/pmos_n_window.md)")


def levels_of(corner):
    """Equation (11) against one unit, and the circuit prediction against the drawn core's chain."""
    os.chdir(ROOT)
    fit = read_results("runs/fit", "nfet_01v8_lvt", [corner])[corner]
    circuit = design.expand(design.load("designs/vref.toml"))
    core = circuit.design["core"]
    eq11 = vref_equations.zero_tc_levels({corner: fit})[corner]
    unit = vref_sweeps.unit_zero_tc(fit, corner, eq11)
    predicted = vref_equations.circuit_zero_tc(fit, core["m1"]["parallel"], core["m2"]["parallel"],
                                               core["m3"]["series"], core["m4"]["series"])
    chain = vref_sweeps.chain_zero_tc(circuit, fit, corner, predicted)
    return corner, {"eq11": eq11, "unit": unit, "predicted": predicted, "chain": chain}


def pmos_levels_of(corner):
    """Equation (11) against one unit of the PMOS fit, and the n window of that fit."""
    os.chdir(ROOT)
    fit = read_results("runs/fit", "pfet_01v8_lvt", [corner])[corner]
    eq11 = vref_equations.zero_tc_levels({corner: fit})[corner]
    unit = vref_sweeps.unit_zero_tc(fit, corner, eq11, vref_sweeps.PMOS_FACTORS)
    return corner, {"eq11": eq11, "unit": unit, "window": fit["n_window"]}


@pytest.fixture(scope="module")
def levels():
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        found = dict(pool.map(levels_of, CORNERS))
    print()
    for corner, level in found.items():
        print(f"zero-TC level at {corner}: model check equation (11) {level['eq11']:.2f} against one unit "
              f"{level['unit']:.2f} (ratio {level['eq11'] / level['unit']:.3f}), circuit check predicted "
              f"{level['predicted']:.2f} against the chain {level['chain']:.2f} "
              f"(ratio {level['predicted'] / level['chain']:.3f})")
    return found


@pytest.mark.parametrize("corner", CORNERS)
def test_model_check(levels, corner):
    level = levels[corner]
    vref_equations.agreement(level["eq11"], level["unit"], TOLERANCE, f"model check at {corner}")


@pytest.mark.parametrize("corner", CORNERS)
def test_circuit_check(levels, corner):
    level = levels[corner]
    vref_equations.agreement(level["predicted"], level["chain"], TOLERANCE, f"circuit check at {corner}")


# ------------------------------------------------------------------------------
# Model check of the PMOS unit
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def pmos_levels():
    with concurrent.futures.ProcessPoolExecutor(max_workers=2) as pool:
        found = dict(pool.map(pmos_levels_of, CORNERS))
    print()
    for corner, level in found.items():
        low, high = level["window"]
        print(f"PMOS zero-TC level at {corner}: equation (11) {level['eq11']:.2f} against one unit "
              f"{level['unit']:.2f} (ratio {level['eq11'] / level['unit']:.3f}), n fitted over {low:g} to {high:g}")
    return found


@pytest.mark.xfail(strict=True, raises=vref_equations.SizeError, reason=PMOS_MISS)
@pytest.mark.parametrize("corner", CORNERS)
def test_pmos_model_check(pmos_levels, corner):
    level = pmos_levels[corner]
    vref_equations.agreement(level["eq11"], level["unit"], TOLERANCE, f"PMOS model check at {corner}")


# ------------------------------------------------------------------------------
# The 15 % bound of both checks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("what", ["model check", "circuit check"])
@pytest.mark.parametrize("predicted, swept, passes", [
    (11.49, 10.0, True),
    (11.51, 10.0, False),
    (8.51, 10.0, True),
    (8.49, 10.0, False),
])
def test_agreement_bound(what, predicted, swept, passes):
    if passes:
        assert vref_equations.agreement(predicted, swept, TOLERANCE, what) == pytest.approx(predicted / swept)
    else:
        with pytest.raises(vref_equations.SizeError, match=f"{what}: predicted .* outside 15 %"):
            vref_equations.agreement(predicted, swept, TOLERANCE, what)


@pytest.mark.parametrize("swept", [0.0, -3.0, float("nan")])
def test_agreement_needs_a_level(swept):
    with pytest.raises(vref_equations.SizeError):
        vref_equations.agreement(10.0, swept)
