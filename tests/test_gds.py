# ------------------------------------------------------------------------------
# test_gds.py  GDS of a layout script through Magic
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from wakref import cli, gds

ROOT = Path(__file__).resolve().parent.parent

# a metal1 square, its DRC count and the stream out
TINY = """\
drc off
snap internal
load tiny -silent
box 0um 0um 2um 2um
paint metal1
select top cell
drc on
drc catchup
drc check
drc catchup
puts "tiny: [drc list count total] Magic DRC errors"
{body}
quit -noprompt
"""


def script(folder, body="gds write out/tiny.gds"):
    path = Path(folder) / "tiny.tcl"
    path.write_text(TINY.format(body=body))
    return path


def run(folder, monkeypatch, *options):
    monkeypatch.chdir(folder)
    return cli.main(["gds", "--script", "tiny.tcl", *options])


# ------------------------------------------------------------------------------
# Magic runs
# ------------------------------------------------------------------------------

def test_good_script_writes_its_gds(tmp_path, monkeypatch, capsys):
    script(tmp_path)
    assert run(tmp_path, monkeypatch) == 0
    assert capsys.readouterr().out == "wrote out/tiny.gds, tiny: 0 Magic DRC errors\n"
    assert (tmp_path / "out" / "tiny.gds").stat().st_size > 0
    assert "Generating output for cell tiny" in (tmp_path / "out" / "tiny.magic.log").read_text()


def test_gds_named_as_the_script_does(tmp_path, monkeypatch):
    script(tmp_path)
    assert run(tmp_path, monkeypatch, "--gds", str(tmp_path / "out" / "tiny.gds")) == 0


@pytest.mark.parametrize("body, message", [
    ("nosuchcommand\ngds write out/tiny.gds", "magic stopped on an error, see out/tiny.magic.log"),
    ("if {0} {\ngds write out/tiny.gds\n}", "magic wrote no out/tiny.gds, see out/tiny.magic.log"),
    ("exit 3\ngds write out/tiny.gds", "magic exited with status 3, see out/tiny.magic.log"),
], ids=["tcl_error", "no_gds", "exit_status"])
def test_failed_run_fails_and_leaves_no_old_gds(tmp_path, monkeypatch, capsys, body, message):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "tiny.gds").write_text("old")
    script(tmp_path, body)
    assert run(tmp_path, monkeypatch) == 2
    assert capsys.readouterr().err == f"wakref: {message}\n"
    assert (tmp_path / "out" / "tiny.magic.log").is_file()
    assert not (tmp_path / "out" / "tiny.gds").exists()


def test_tcl_error_after_the_stream_out_fails(tmp_path, monkeypatch, capsys):
    script(tmp_path, "gds write out/tiny.gds\nputs [nosuchcommand]")
    assert run(tmp_path, monkeypatch) == 2
    assert "magic stopped on an error" in capsys.readouterr().err


def test_missing_magic_fails(tmp_path):
    script(tmp_path)
    env = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "wakref.cli", "gds", "--script", "tiny.tcl"], cwd=tmp_path,
                            env=env, capture_output=True, text=True)
    assert (result.returncode, result.stderr) == (2, "wakref: magic is not on PATH\n")
    assert not (tmp_path / "out").exists()


def test_missing_rc_file_fails(tmp_path, monkeypatch, capsys):
    script(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert run(tmp_path, monkeypatch) == 2
    assert "no Magic rc file at" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Script and target
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("body, message", [
    ("", "tiny.tcl: 0 'gds write' lines, not one"),
    ("gds write out/tiny.gds\ngds write out/other.gds", "tiny.tcl: 2 'gds write' lines, not one"),
])
def test_script_without_one_stream_out_fails(tmp_path, monkeypatch, capsys, body, message):
    script(tmp_path, body)
    assert run(tmp_path, monkeypatch) == 2
    assert capsys.readouterr().err == f"wakref: {message}\n"


def test_other_gds_than_the_script_names_fails(tmp_path, monkeypatch, capsys):
    script(tmp_path)
    assert run(tmp_path, monkeypatch, "--gds", "out/other.gds") == 2
    assert capsys.readouterr().err == "wakref: tiny.tcl writes out/tiny.gds, not out/other.gds\n"


def test_missing_script_fails(tmp_path, monkeypatch, capsys):
    assert run(tmp_path, monkeypatch) == 2
    assert capsys.readouterr().err == "wakref: tiny.tcl: layout script not found\n"


def test_target_and_log_of_the_project_script():
    assert gds.target(ROOT / "layout" / "vref.tcl") == Path("build/gds/vref.gds")
    assert gds.log_of(Path("build/gds/vref.gds")) == Path("build/gds/vref.magic.log")
