# ------------------------------------------------------------------------------
# test_spec.py  reading the specification of a reference and the fits it names
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from wakref import vref_sizing
from wakref.files import SpecError, read_spec
from wakref.fit import FitError, read_results

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases"
COMMITTED = ROOT / "runs" / "fit"
DEVICE    = "nfet_01v8_lvt"
CORNERS   = ["tt", "ss", "ff", "sf", "fs"]


# ------------------------------------------------------------------------------
# Sizing inputs
# ------------------------------------------------------------------------------

def test_read_spec_good():
    spec = read_spec(CASES / "vref_spec_good.toml")
    assert spec["corners"] == CORNERS
    assert spec["core"] == {"m1": 2, "m2": 16, "ratio3": 40.0}
    assert spec["alpha_t_max"] == 6.0e-6
    assert spec["unit"] == {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 2.0, "l": 8.5}
    assert spec["pmos_unit"]["model"] == "sky130_fd_pr__pfet_01v8_lvt"


def test_read_spec_garbled():
    with pytest.raises(SpecError, match="not valid TOML"):
        read_spec(CASES / "vref_spec_garbled.toml")


def test_read_spec_missing_key():
    with pytest.raises(SpecError, match="alpha_t_max is missing"):
        read_spec(CASES / "vref_spec_missing_key.toml")


def test_read_spec_missing_file(tmp_path):
    with pytest.raises(SpecError, match="not found"):
        read_spec(tmp_path / "vref_spec.toml")


@pytest.mark.parametrize("old, new, message", [
    ("bits        = 6", 'bits        = "6"', "bits must be an integer"),
    ("ratio3 = 40.0", "ratio3 = true", "core.ratio3 must be a number"),
    ("w     = 2.0\nl     = 8.5", "w     = 2.0", "unit.l is missing"),
    ("[cascodes]", "[cascode]", r"table \[cascodes\] is missing"),
    ("[capacitor]", "[capacitors]", r"table \[capacitor\] is missing"),
    ('"tt", ', "", "the corners must include tt"),
    ('"ff", ', "", "the corners must include ff"),
])
def test_read_spec_wrong_type(tmp_path, old, new, message):
    text = (CASES / "vref_spec_good.toml").read_text()
    assert old in text
    path = tmp_path / "vref_spec.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SpecError, match=message):
        read_spec(path)


# ------------------------------------------------------------------------------
# Paths of the specification and the fit it names
# ------------------------------------------------------------------------------

SPEC = ROOT / "designs" / "vref_spec.toml"


def spec_copy(folder, fits, width=None):
    text = SPEC.read_text().replace('fits        = "../runs/fit"', f'fits        = "{fits}"', 1)
    if width is not None:
        text = text.replace("w     = 4.5\n", f"w     = {width}\n", 1)
    path = Path(folder) / "own_spec.toml"
    path.write_text(text)
    return path


def test_fits_are_read_against_the_spec_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert read_spec(SPEC)["fits"] == COMMITTED
    assert read_spec(spec_copy(tmp_path, "fit"))["fits"] == tmp_path / "fit"
    assert read_spec(spec_copy(tmp_path, str(COMMITTED)))["fits"] == COMMITTED
    (tmp_path / "designs").mkdir()
    assert read_spec(Path("designs") / spec_copy(tmp_path / "designs", "../fit").name)["fits"] == Path("fit")


def test_sizing_from_another_folder_finds_its_fits(tmp_path, monkeypatch):
    """The fits of the project's specification are found from an empty working directory."""
    monkeypatch.chdir(tmp_path)

    def stop(spec, fits, levels):
        raise RuntimeError(sorted((corner, fit["device"], fit["w"]) for corner, fit in fits.items()))

    monkeypatch.setattr(vref_sizing, "first_prediction", stop)
    with pytest.raises(RuntimeError) as error:
        vref_sizing.size_reference(SPEC, tmp_path / "vref.toml", tmp_path / "report")
    assert error.value.args[0] == [(corner, DEVICE, 4.5) for corner in sorted(CORNERS)]


@pytest.mark.parametrize("width", [5.0, 4.5000001, 4.4999999])
def test_sizing_against_the_fit_of_another_unit_fails(tmp_path, width):
    path = spec_copy(tmp_path, str(COMMITTED), width)
    wanted = rf"W/L = 4\.5/8\.5 um, but the unit to size is \S+ W/L = {re.escape(str(width))}/8\.5 um"
    with pytest.raises(FitError, match=wanted):
        vref_sizing.size_reference(path, tmp_path / "vref.toml", tmp_path / "report")


@pytest.mark.parametrize("key, value", [("model", "sky130_fd_pr__nfet_01v8"), ("l", 9.0)])
def test_fit_of_another_model_or_length_fails(key, value):
    unit = {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 4.5, "l": 8.5, key: value}
    with pytest.raises(FitError, match="fit that unit first"):
        read_results(COMMITTED, DEVICE, ["tt"], unit)


def test_fit_without_geometry_fails(tmp_path):
    text = (COMMITTED / f"{DEVICE}-tt.toml").read_text().replace("w = 4.5\n", "", 1)
    (tmp_path / f"{DEVICE}-tt.toml").write_text(text)
    with pytest.raises(FitError, match="gives no unit geometry"):
        read_results(tmp_path, DEVICE, ["tt"], {"model": "sky130_fd_pr__nfet_01v8_lvt", "w": 4.5, "l": 8.5})


# ------------------------------------------------------------------------------
# Fit results
# ------------------------------------------------------------------------------

def test_read_results_missing_corner(tmp_path):
    for corner in ("tt", "ss", "ff", "fs"):
        shutil.copy(COMMITTED / f"{DEVICE}-{corner}.toml", tmp_path)
    with pytest.raises(FitError, match=f"{DEVICE}-sf.toml"):
        read_results(tmp_path, DEVICE, CORNERS)
