# ------------------------------------------------------------------------------
# test_messages.py  wording of the tool's one-line failures and progress
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest
import tomli_w

from wakref import cli, fit, kit, progress, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_integer_setting_given_as_text():
    with pytest.raises(fit.FitError, match="workers is missing or not an integer$"):
        fit.load_settings(CASES / "fit_text_workers.toml")


def test_integer_count_given_as_text(tmp_path, capsys):
    status = cli.main(["netlist", "--design", str(CASES / "vref_text_count.toml"), "--output", str(tmp_path / "x")])
    assert status == 2
    assert "mirror.m1 must be an integer, not '2'" in capsys.readouterr().err


def test_missing_ngspice_is_named(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(fit.FitError, match="sweep: the program ngspice was not found on PATH"):
        spice.run(tmp_path / "run", "sweep", "* empty\n.end\n", fit.FitError)


def test_failed_fit_says_where_its_runs_are(tmp_path):
    build = tmp_path / "build"
    with pytest.raises(fit.FitError, match=f"ngspice failed.*the runs so far are left in {build}$"):
        fit.fit(CASES / "fit_no_model.toml", output=tmp_path / "out", build=build, plots=False)
    assert (build / "nfet_01v8_lvt-tt" / "sweep.out").is_file()


def test_progress_line(capsys):
    progress.report("fit", 3, 10, "nfet_01v8_lvt-ss")
    assert capsys.readouterr().out == "fit: 3 of 10 done, 7 left (nfet_01v8_lvt-ss)\n"


# ------------------------------------------------------------------------------
# Models of a design against the kit
# ------------------------------------------------------------------------------

def design_with(tmp_path, table, key, value):
    design = tomllib.loads((CASES / "vref_base.toml").read_text())
    design[table][key] = value
    path = tmp_path / "design.toml"
    path.write_text(tomli_w.dumps(design))
    return path


def run_step(step, design, output, capsys):
    status = cli.main([step, "--design", str(design), "--output", str(output)])
    return status, capsys.readouterr().err


@pytest.mark.parametrize("table, key", [("unit", "model"), ("pmos_unit", "model"), ("inverter", "nmodel"),
                                        ("inverter", "pmodel"), ("startup", "pullup_model"),
                                        ("capacitor", "model")])
@pytest.mark.parametrize("step", ["netlist", "layout"])
def test_model_outside_the_kit_is_named(step, table, key, tmp_path, capsys):
    output = tmp_path / "out"
    status, err = run_step(step, design_with(tmp_path, table, key, "nokit"), output, capsys)
    assert status == 2
    assert err.count("\n") == 1
    assert f"[{table}] {key} 'nokit' is not a device of the kit under {kit.root()}" in err
    assert not output.exists()


def test_model_names_follow_the_kit_in_any_case(tmp_path, capsys):
    design = design_with(tmp_path, "switch", "model", "SKY130_FD_PR__NFET_01V8")
    status, _ = run_step("netlist", design, tmp_path / "out", capsys)
    assert status == 0


@pytest.mark.parametrize("table, key, model", [("switch", "model", "sky130_fd_pr__nfet_g5v0d10v5"),
                                               ("capacitor", "model", "sky130_fd_pr__cap_mim_m3_2")])
def test_kit_device_that_the_layout_cannot_draw(table, key, model, tmp_path, capsys):
    design = design_with(tmp_path, table, key, model)
    assert run_step("netlist", design, tmp_path / "netlist", capsys)[0] == 0
    status, err = run_step("layout", design, tmp_path / "layout", capsys)
    assert status == 2
    assert f"the layout cannot draw {model}" in err
    assert not (tmp_path / "layout").exists()


@pytest.mark.parametrize("step", ["netlist", "layout"])
def test_missing_kit_is_named(step, tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    output = tmp_path / "out"
    status, err = run_step(step, CASES / "vref_base.toml", output, capsys)
    assert status == 2
    assert err == "wakref: PDK_ROOT /nokit does not exist\n"
    assert not output.exists()


def library(tmp_path, text, files):
    for name, body in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(body)
    path = tmp_path / "models.lib.spice"
    path.write_text(text)
    return path


def test_kit_devices_follow_the_includes_of_tt(tmp_path):
    path = library(tmp_path, ".lib tt\n.include one/a.spice\n.endl tt\n.lib ff\n.include b.spice\n.endl ff\n",
                   {"one/a.spice": ".subckt First a b\n.ends\n.include \"../c.spice\"\n",
                    "c.spice": "  .SUBCKT second a b\n.ends\n.model third nmos\n",
                    "b.spice": ".subckt fourth a b\n.ends\n"})
    assert kit.devices(path) == {"first", "second"}
    assert kit.corners(path) == {"tt", "ff"}


@pytest.mark.parametrize("text, files, message", [
    (".lib ff\n.include a.spice\n.endl ff\n", {"a.spice": ""}, "has no tt section"),
    (".lib tt\n.include a.spice\n.endl tt\n", {}, "a.spice not found"),
    (".lib tt\n.include a.spice\n.endl tt\n", {"a.spice": ".include gone.spice\n"}, "gone.spice not found"),
])
def test_kit_library_that_cannot_be_read(tmp_path, text, files, message):
    with pytest.raises(kit.KitError, match=message):
        kit.devices(library(tmp_path, text, files))


def test_missing_kit_library_is_named(tmp_path):
    for read in (kit.devices, kit.corners):
        with pytest.raises(kit.KitError, match=f"no model library at {tmp_path / 'none.spice'}$"):
            read(tmp_path / "none.spice")


# ------------------------------------------------------------------------------
# Fit options
# ------------------------------------------------------------------------------

@pytest.fixture
def no_ngspice(monkeypatch):
    def run(*args):
        raise AssertionError("ngspice was started")
    monkeypatch.setattr(spice, "run", run)


@pytest.mark.parametrize("option, value, message", [
    ("--temps", "abc", "--temps: 'abc' in 'abc' is not a temperature in C"),
    ("--temps", "20,,30", "--temps: '' in '20,,30' is not a temperature in C"),
    ("--temps", "20,nan", "--temps: 'nan' in '20,nan' is not a temperature in C"),
    ("--temps", "", "--temps: '' in '' is not a temperature in C"),
    ("--temps", "20,20.0", "--temps: 20.0 is given twice in '20,20.0'"),
    ("--corners", "nokit", "--corners: 'nokit' is not a corner of designs/fit.toml (tt, ss, ff, sf, fs)"),
    ("--corners", "tt,nokit", "--corners: 'nokit' is not a corner of designs/fit.toml"),
    ("--corners", "ll", "--corners: 'll' is not a corner of designs/fit.toml"),
    ("--corners", "tt,,ss", "--corners: empty corner name in 'tt,,ss'"),
    ("--corners", "tt,tt", "--corners: tt is given twice in 'tt,tt'"),
])
def test_bad_fit_option_is_named_before_any_run(option, value, message, tmp_path, capsys, no_ngspice):
    build, output = tmp_path / "build", tmp_path / "out"
    status = cli.main(["fit", option, value, "--build", str(build), "--output", str(output)])
    err = capsys.readouterr().err
    assert status == 2
    assert err.startswith(f"wakref: {message}")
    assert err.count("\n") == 1
    assert not build.exists() and not output.exists()


def test_fit_settings_checked_against_the_kit():
    settings = fit.load_settings("designs/fit.toml")
    library = fit.kit_library(settings)
    fit.check_kit(settings, "designs/fit.toml", library, ["tt", "fs"])
    settings["corners"] = ["tt", "nokit"]
    with pytest.raises(fit.FitError, match="corner 'nokit' is not a section of"):
        fit.check_kit(settings, "designs/fit.toml", library)
    settings = fit.load_settings("designs/fit.toml")
    settings["device"][1]["model"] = "nokit"
    with pytest.raises(fit.FitError, match="device pfet_01v8_lvt has model 'nokit', which is not a device of"):
        fit.check_kit(settings, "designs/fit.toml", library)


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_worker_count_below_one_is_a_usage_error(value, tmp_path, capsys, no_ngspice):
    with pytest.raises(SystemExit) as stop:
        cli.main(["fit", "--workers", value, "--build", str(tmp_path / "build"), "--output", str(tmp_path / "out")])
    assert stop.value.code == 2
    assert f"argument --workers: '{value}'" in capsys.readouterr().err
