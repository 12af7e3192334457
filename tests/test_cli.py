# ------------------------------------------------------------------------------
# test_cli.py  options, defaults and help of the wakref command
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

import pytest

from wakref import cli, vref_sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# options that name what a command writes
OUTPUTS = {"netlist": ["output"], "layout": ["output", "gds"], "fit": ["output", "build"],
           "size": ["design", "report"], "antenna": [], "gradient": [], "optimize": ["output"], "gds": [],
           "config": []}


def subcommands():
    parser = cli.parser()
    action = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    return action.choices


def options(step):
    return [action for action in step._actions if action.option_strings and action.dest != "help"]


def test_every_subcommand_is_listed():
    assert set(subcommands()) == set(OUTPUTS)


@pytest.mark.parametrize("name", sorted(OUTPUTS))
def test_every_option_shows_its_default(name):
    step = subcommands()[name]
    text = " ".join(step.format_help().split())
    for action in options(step):
        assert action.help, action.option_strings
        if action.required:
            assert "(required)" in action.help
            continue
        assert "(default: " in action.help, action.option_strings
        if action.default is not None and not isinstance(action.default, bool):
            assert f"(default: {action.default})" in text, action.dest


@pytest.mark.parametrize("name", sorted(OUTPUTS))
def test_default_outputs_lie_under_build(name):
    defaults = {action.dest: action.default for action in options(subcommands()[name])}
    for dest in OUTPUTS[name]:
        assert defaults[dest].startswith("build/"), dest


@pytest.mark.parametrize("step, written", [("netlist", "build/netlist/vref.spice"),
                                           ("layout", "build/layout/vref.tcl")])
def test_views_go_to_build_by_default(step, written, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert cli.main([step, "--design", str(CASES / "vref_base.toml")]) == 0
    assert (tmp_path / written).is_file()
    assert capsys.readouterr().out == f"wrote {written}\n"


def test_size_help_gives_its_run_time():
    text = " ".join(subcommands()["size"].format_help().split())
    assert "about 30 minutes on 5 cores" in text


def test_size_makes_the_folder_of_its_design_file(tmp_path, monkeypatch, capsys):
    def size_reference(spec, design, report):
        assert Path(design).parent.is_dir()
        final = {"i_fmin": 15.0, "i_fmax": 24.0, "branch_tt": 4e-9,
                 "counts": {"m1": 2, "m2": 16, "n3": 20, "n4": 30}}
        return final, {"load": {"fixed": 105}}

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(vref_sizing, "size_reference", size_reference)
    assert cli.main(["size"]) == 0
    assert "wrote build/size/vref.toml and build/size/report/" in capsys.readouterr().out
