# ------------------------------------------------------------------------------
# test_antenna.py  Magic antenna check on drawn gates
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from wakref import antenna, cli, kit
from wakref.antenna import AntennaError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "antenna"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The GDS files of gate_wire.tcl, one per cell."""
    folder = tmp_path_factory.mktemp("gates")
    rcfile = kit.installed_root() / kit.MAGICRC
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(CASES / "gate_wire.tcl")],
                   cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, check=True)
    return folder


def run_cli(folder, gds, cell, monkeypatch):
    monkeypatch.chdir(folder)
    return cli.main(["antenna", "--gds", str(gds), "--cell", cell])


# ------------------------------------------------------------------------------
# Drawn cases
# ------------------------------------------------------------------------------

def test_long_wire_is_flagged(drawn, tmp_path, monkeypatch, capsys):
    assert run_cli(tmp_path, drawn / "gate_long.gds", "gate_long", monkeypatch) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "gate_long: 1 antenna violation"
    assert lines[0].startswith("gate_long: metal1: ratio ")


@pytest.mark.parametrize("cell", ["gate_short", "gate_tied"])
def test_clean_cases_pass(drawn, tmp_path, cell):
    result = antenna.check(drawn / f"{cell}.gds", cell, tmp_path)
    assert result.violations == ()
    assert result.marked == 0


def test_limit_is_straddled(drawn, tmp_path):
    over = antenna.check(drawn / "gate_over.gds", "gate_over", tmp_path)
    under = antenna.check(drawn / "gate_under.gds", "gate_under", tmp_path)
    assert len(over.violations) == 1
    violation = over.violations[0]
    assert violation.plane == "metal1"
    assert 1.0 < violation.ratio / violation.limit < 1.02
    assert under.violations == ()


def test_run_stays_in_its_folder(drawn, tmp_path):
    antenna.check(drawn / "gate_short.gds", "gate_short", tmp_path)
    assert (tmp_path / "gate_short" / "gate_short.ext").is_file()
    assert not list(drawn.glob("*.ext"))


# ------------------------------------------------------------------------------
# Checks that cannot run
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, monkeypatch, capsys):
    assert run_cli(tmp_path, tmp_path / "none.gds", "vref", monkeypatch) == 2
    assert "no GDS file" in capsys.readouterr().err


def test_wrong_cell_fails(drawn, tmp_path, monkeypatch, capsys):
    assert run_cli(tmp_path, drawn / "gate_long.gds", "vref", monkeypatch) == 2
    assert "no cell vref" in capsys.readouterr().err


def test_magic_missing_fails(drawn, tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "wakref.cli", "antenna", "--gds", str(drawn / "gate_long.gds"),
                             "--cell", "gate_long"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 2
    assert "magic is not on PATH" in result.stderr


# ------------------------------------------------------------------------------
# Parser
# ------------------------------------------------------------------------------

def test_parser_reads_captured_run():
    result = antenna.parse((CASES / "magic_long.txt").read_text(), "gate_long")
    (violation,) = result.violations
    assert (violation.plane, violation.ratio, violation.limit) == ("metal1", 1150.4, 400.0)
    assert violation.gate == pytest.approx((0.43, 0.0, 0.58, 0.42))
    assert result.marked == 6


def test_parser_fails_on_garbled_line():
    with pytest.raises(AntennaError, match="Effective antenna ratio 1150.4 > lim'"):
        antenna.parse((CASES / "magic_garbled.txt").read_text(), "gate_long")


@pytest.mark.parametrize("cut", ["wakref-antenna: summary", "antennacheck finished.", "Antenna rect"])
def test_parser_fails_on_cut_run(cut):
    text = (CASES / "magic_long.txt").read_text()
    with pytest.raises(AntennaError):
        antenna.parse(text[:text.index(cut)], "gate_long")


def test_parser_fails_on_script_error():
    text = (CASES / "magic_long.txt").read_text().replace(
        "Reading extract file.", 'Error parsing "antenna.tcl": invalid command name "antennacheck"')
    with pytest.raises(AntennaError, match="reported an error"):
        antenna.parse(text, "gate_long")
