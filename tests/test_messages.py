# ------------------------------------------------------------------------------
# test_messages.py  wording of the tool's one-line failures and progress
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from wakref import cli, fit, progress, spice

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
    assert "[mirror] m1 must be an integer, not '2'" in capsys.readouterr().err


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
