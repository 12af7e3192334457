# ------------------------------------------------------------------------------
# test_fit.py  ACM fit runner against ngspice and the kit
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wakref import acm, fit, kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "runs" / "fit"
PDK_ROOT = str(kit.root())


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK_ROOT", PDK_ROOT)


# ------------------------------------------------------------------------------
# Kit and settings
# ------------------------------------------------------------------------------

def test_kit_not_installed():
    with pytest.raises(fit.FitError, match="kit nokit is not installed"):
        fit.fit(CASES / "fit_nokit.toml", plots=False)


def test_pdk_root_unset_takes_the_default(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    library = fit.kit_library(fit.load_settings("designs/fit.toml"))
    assert library == Path(kit.DEFAULT_ROOT) / kit.MODELS


def test_pdk_root_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(fit.FitError, match="does not exist"):
        fit.fit("designs/fit.toml", plots=False)


def test_settings_garbled(tmp_path):
    path = tmp_path / "fit.toml"
    path.write_text((ROOT / "designs" / "fit.toml").read_text()[:300] + "\n[sweep\n")
    with pytest.raises(fit.FitError, match="not valid TOML"):
        fit.load_settings(path)
    with pytest.raises(fit.FitError, match="fit settings not found"):
        fit.load_settings(tmp_path / "absent.toml")


def test_ngspice_error_stops_the_fit(tmp_path):
    with pytest.raises(fit.FitError, match="ngspice failed"):
        fit.fit(CASES / "fit_no_model.toml", output=tmp_path / "out", build=tmp_path / "build", plots=False)
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def test_sweep_file_good():
    vg, drain = fit.read_sweep(CASES / "sweep_good.txt", 241)
    assert len(vg) == 241 and vg[-1] == pytest.approx(1.2)


@pytest.mark.parametrize("case, message", [
    ("sweep_truncated.txt", "truncated"),
    ("sweep_garbled.txt", "garbled line"),
    ("sweep_nan.txt", "two finite numbers"),
    ("sweep_absent.txt", "sweep file missing"),
])
def test_sweep_file_bad(case, message):
    with pytest.raises(fit.FitError, match=message):
        fit.read_sweep(CASES / case, 241)


def test_fit_result_garbled(tmp_path):
    path = tmp_path / "nfet_01v8_lvt-tt.toml"
    path.write_text('device = "nfet_01v8_lvt"\ncorner = "tt"\n')
    with pytest.raises(fit.FitError, match="has no v0"):
        fit.read_result(path)


# ------------------------------------------------------------------------------
# Reduced fit against the committed results
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fit")
    os.chdir(ROOT)
    os.environ.setdefault("PDK_ROOT", PDK_ROOT)
    results, runs, _ = fit.fit("designs/fit.toml", output=folder / "out", build=folder / "build",
                               corners=["tt"], temps=[-20, 30, 80], plots=False)
    assert runs == 2
    return {result["device"]: result for result in results}, folder


@pytest.mark.parametrize("device", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_reduced_fit_matches_committed(reduced, device):
    results, _ = reduced
    fresh = results[device]
    committed = fit.read_result(COMMITTED / f"{device}-tt.toml")
    points = {point["temp"]: point for point in committed["point"]}
    keys = ("isq", "n", "vt", "n_weak", "sigma") + (("n_chain",) if "n_chain" in fresh["point"][0] else ())
    for point in fresh["point"]:
        old = points[point["temp"]]
        for key in keys:
            assert point[key] == pytest.approx(old[key], rel=1e-4), (device, point["temp"], key)
    # the line through the same three committed points
    temps = [point["temp"] for point in fresh["point"]]
    line = acm.vt_line(temps, [points[temp]["vt"] for temp in temps])
    assert fresh["v0"] == pytest.approx(line["v0"], abs=1e-5)
    assert fresh["kvt"] == pytest.approx(line["kvt"], rel=1e-4)
    print(f"{device} tt: I_SQ(30 C) {points[30.0]['isq'] * 1e9:.1f} nA, V0 {committed['v0'] * 1e3:.1f} mV, "
          f"k_VT {committed['kvt'] * 1e3:.1f} mV")


def test_acm_point_against_second_simulation(reduced, tmp_path):
    """I_SQ and V_T at tt and 30 C against three operating points of a separate run at V_DS = U_T/2.

    At V_G = V_T the current is 0.880 S I_SQ, and g_m/I_D there is 0.531 of
    its weak-inversion value, which this kit's device reaches at the lowest
    gate voltage of the sweep."""
    results, _ = reduced
    point = next(point for point in results["nfet_01v8_lvt"]["point"] if point["temp"] == 30.0)
    unit = fit.jobs(fit.load_settings("designs/fit.toml"), Path("unused"), tmp_path)[0]
    gates = [0.0, 0.001, point["vt"] - 0.0005, point["vt"] + 0.0005, point["vt"]]
    lines = ["* ACM point check", f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 30",
             f"Vd d 0 {fit.linear_vds(30.0):.6e}", "Vg g 0 0", "Vs s 0 0",
             f"X1 d g s 0 sky130_fd_pr__nfet_01v8_lvt w={unit.w:g} l={unit.l:g}",
             ".control", "set num_threads=1"]
    for gate in gates:
        lines += [f"alter Vg dc={gate:.6f}", "op", "print abs(i(Vs))"]
    (tmp_path / "check.sp").write_text("\n".join(lines + [".endc", ".end", ""]))
    log = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    currents = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("abs(i(vs))")]
    assert len(currents) == len(gates)

    isq = currents[4] / (acm.linear_point(fit.linear_vds(30.0), 30.0)[1] * unit.w / unit.l)
    weak = np.log(currents[1] / currents[0]) / 0.001
    at_vt = np.log(currents[3] / currents[2]) / 0.001
    print(f"I_SQ fitted {point['isq'] * 1e9:.2f} nA, from the V_G = V_T current {isq * 1e9:.2f} nA; "
          f"g_m/I_D at V_T over its weak-inversion value {at_vt / weak:.3f}")
    assert isq == pytest.approx(point["isq"], rel=0.02)
    assert at_vt / weak == pytest.approx(0.531, abs=0.02)


# Median error of the ACM diode current over the n window, loose enough for
# the cold end and tight enough to catch a wrong factor in I_SQ or n. The lvt
# PMOS, which no sizing step uses, bends more than its one n can follow.
FOLLOWS = {"nfet_01v8_lvt": 0.10, "pfet_01v8_lvt": 0.15}


def test_model_follows_diode_sweep(reduced):
    """The ACM curve of every temperature stays near the simulated diode where n is fitted."""
    results, folder = reduced
    for device, result in results.items():
        for point in result["point"]:
            vg, drain = fit.read_sweep(folder / "build" / f"{device}-tt" / f"diode_{point['temp']:g}.txt", 241)
            model = fit.model_current(point, vg, result["w"], result["l"])
            inversion = drain / (point["isq"] * result["w"] / result["l"])
            low, high = result["n_window"]
            window = (inversion > low) & (inversion < high)
            assert np.median(np.abs(model[window] / drain[window] - 1)) < FOLLOWS[device], (device, point["temp"])


def test_summary_carries_no_timing(reduced):
    _, folder = reduced
    summary = (folder / "out" / "README.md").read_text()
    assert " s of wall time" not in summary and "cores" not in summary
    assert not list((folder / "out").glob("*benchmark*"))


# ------------------------------------------------------------------------------
# Unit geometry of the settings' design file or specification
# ------------------------------------------------------------------------------

def own_settings(folder, spec_text):
    """A copy of the project's settings beside a specification of its own."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "vref_spec.toml").write_text(spec_text)
    path = Path(folder) / "fit.toml"
    path.write_text((ROOT / "designs" / "fit.toml").read_text())
    return path


def test_geometry_from_the_specification_beside_the_settings(tmp_path, monkeypatch):
    spec = (ROOT / "designs" / "vref_spec.toml").read_text().replace("w     = 4.5\n", "w     = 5.0\n", 1)
    path = own_settings(tmp_path / "own", spec)
    monkeypatch.chdir(tmp_path)
    settings = fit.load_settings(Path("own") / "fit.toml")
    assert settings["design"] == Path("own") / "vref_spec.toml"
    found = {job.name: (job.w, job.l) for job in fit.jobs(settings, Path("unused"), tmp_path, ["tt"])}
    assert found == {"nfet_01v8_lvt-tt": (5.0, 8.5), "pfet_01v8_lvt-tt": (0.42, 20.0)}


def test_project_settings_take_the_project_specification():
    settings = fit.load_settings(ROOT / "designs" / "fit.toml")
    assert settings["design"] == ROOT / "designs" / "vref_spec.toml"
    assert {(job.w, job.l) for job in fit.jobs(settings, Path("unused"), Path("unused"))} == {(4.5, 8.5), (0.42, 20.0)}


@pytest.mark.parametrize("old, new, message", [
    ("[unit]\n", "[own_unit]\n", r"\[unit\] is missing, so nfet_01v8_lvt has no unit geometry"),
    ("w     = 4.5\n", 'w     = "4.5"\n', r"\[unit\] w must be a positive number, not '4.5'"),
    ("w     = 4.5\n", "w     = 0.0\n", r"\[unit\] w must be a positive number, not 0.0"),
    ('model  = "sky130_fd_pr__pfet_01v8_lvt"', 'model  = "sky130_fd_pr__pfet_01v8"',
     r"\[pmos_unit\] is a sky130_fd_pr__pfet_01v8, not the sky130_fd_pr__pfet_01v8_lvt of device pfet_01v8_lvt"),
])
def test_bad_unit_geometry_fails(tmp_path, old, new, message):
    spec = (ROOT / "designs" / "vref_spec.toml").read_text()
    assert old in spec
    settings = fit.load_settings(own_settings(tmp_path, spec.replace(old, new, 1)))
    with pytest.raises(fit.FitError, match=message):
        fit.jobs(settings, Path("unused"), tmp_path)


def test_missing_or_garbled_geometry_file_fails(tmp_path):
    settings = fit.load_settings(own_settings(tmp_path, "[unit\n"))
    with pytest.raises(fit.FitError, match="not valid TOML"):
        fit.jobs(settings, Path("unused"), tmp_path)
    (tmp_path / "vref_spec.toml").unlink()
    with pytest.raises(fit.FitError, match="design or sizing specification not found"):
        fit.jobs(settings, Path("unused"), tmp_path)
