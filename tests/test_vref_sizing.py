# ------------------------------------------------------------------------------
# test_vref_sizing.py  plans of wakref size and its spread against the Monte Carlo report
# ------------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from wakref import vref_sizing
from wakref.files import read_spec
from wakref.fit import read_results

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "runs" / "fit"
DEVICE    = "nfet_01v8_lvt"
CORNERS   = ["tt", "ss", "ff", "sf", "fs"]


# ------------------------------------------------------------------------------
# Plans of the sizing rounds
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sizing_inputs():
    spec = read_spec(ROOT / "designs" / "vref_spec.toml")
    return spec, read_results(COMMITTED, DEVICE, CORNERS)


def levels_at(value):
    return {corner: value + 0.1 * index for index, corner in enumerate(CORNERS)}


def middle_code(planned):
    counts = planned["counts"]
    middle = (planned["i_fmin"] + planned["i_fmax"]) / 2.0
    return (middle - counts["i_f_low"]) / ((counts["i_f_high"] - counts["i_f_low"]) / 63)


@pytest.mark.parametrize("shift", [-0.8, 0.8])
def test_kept_core_is_centred_on_other_levels(sizing_inputs, shift):
    # a core kept from an earlier plan keeps its counts, and M_V moves so
    # that code 31.5 lies on the middle of the new levels, above or below
    spec, fits = sizing_inputs
    first = vref_sizing.plan(spec, fits, levels_at(20.0), 4.4)
    kept = vref_sizing.plan(spec, fits, levels_at(20.0 + shift), 4.4, core=first["counts"])
    assert all(kept["counts"][key] == first["counts"][key] for key in ("m1", "m2", "n3", "n4"))
    assert kept["counts"]["source"] == first["counts"]["source"]
    assert abs(middle_code(kept) - 31.5) <= 0.5
    assert (kept["step"]["fixed"] - first["step"]["fixed"]) * shift > 0
    assert kept["step"]["n_total"] == kept["step"]["fixed"] + 63
    assert first["counts"]["i_f_low"] == pytest.approx(vref_sizing.plan(spec, fits, levels_at(20.0), 4.4)["counts"]
                                                        ["i_f_low"])


def test_plan_is_centred_on_its_levels(sizing_inputs):
    spec, fits = sizing_inputs
    assert abs(middle_code(vref_sizing.plan(spec, fits, levels_at(20.0), 4.4)) - 31.5) <= 0.5


# ------------------------------------------------------------------------------
# Sizing report against the Monte Carlo report of the same design
# ------------------------------------------------------------------------------

def monte_carlo():
    text = (ROOT / "runs" / "mc" / "README.md").read_text()
    found = re.search(r"^- code: mean ([\d.]+), standard deviation ([\d.]+), from", text, re.M)
    assert found, "runs/mc/README.md gives no mean and standard deviation of the code"
    return float(found.group(1)), float(found.group(2))


@pytest.mark.xfail(strict=True, reason="listed miss miss:trim:range_centring: the code of equation (32) over 200 "
                                       "samples has a mean of 27.9 and a standard deviation of 7.21 codes, so four "
                                       "standard deviations reach code -0.94")
def test_four_sigmas_of_the_monte_carlo_fit_either_side():
    mean, sigma = monte_carlo()
    assert mean - 4 * sigma >= 0
    assert mean + 4 * sigma <= 63


@pytest.mark.xfail(strict=True, reason="listed miss miss:sizing:spread_prediction: the sizing predicts 6.46 codes "
                                       "against 7.21 codes of the 200-sample run, a ratio of 0.896")
def test_predicted_spread_within_ten_percent_of_the_monte_carlo():
    predicted = tomllib.loads((ROOT / "runs" / "size" / "report.toml").read_text())["code_sigma"]
    assert abs(predicted / monte_carlo()[1] - 1.0) <= 0.10
