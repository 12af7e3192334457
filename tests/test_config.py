# ------------------------------------------------------------------------------
# test_config.py  sign-off configuration of a design of the user's own
# ------------------------------------------------------------------------------

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
import tomli_w

from wakref import cli, config
from wakref.config import ConfigError

ROOT   = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "signoff" / "wakref.toml"
LIMITS = ROOT / "signoff" / "wakref.limits.toml"
FUSE_ROWS = ["fuse_word", "fuse_supply_current", "fuse_kick", "fuse_word_mismatch", "fuse_rearm", "fuse_settle"]


@pytest.fixture
def user(tmp_path, monkeypatch):
    """An empty folder of the user's, with a fit folder, as the working directory."""
    (tmp_path / "fit").mkdir()
    monkeypatch.chdir(tmp_path)
    return tmp_path


def load(path):
    return tomllib.loads(Path(path).read_text())


def source_with(tmp_path, old, new):
    text = SOURCE.read_text()
    assert old in text
    path = tmp_path / "source.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ------------------------------------------------------------------------------
# Written configuration
# ------------------------------------------------------------------------------

def test_configuration_of_the_user(user):
    written, rows = config.write("vref5", "fit")
    assert written == [Path("signoff/vref5.toml"), Path("signoff/vref5.limits.toml"), Path("signoff/pending")]
    own, project = load(user / "signoff" / "vref5.toml"), load(SOURCE)

    assert "fault" not in own and "fault" in project
    assert own["include"] == "signoff/vref5.limits.toml"
    assert own["vars"] == {"repo": str(ROOT), "python": sys.executable}
    assert own["library"] == {"cells": ["vref"], "layout": "build/gds/{cell}.gds", "schematic": "netlist/{cell}.spice"}
    assert own["spec"] == project["spec"] and own["corner"] == project["corner"] and own["cell"] == project["cell"]
    assert own["spice"] == project["spice"]
    assert [bench["name"] for bench in own["bench"]] == [bench["name"] for bench in project["bench"]]

    # the repository's decks, this environment's python, the user's fit
    for mine, theirs in zip(own["bench"], project["bench"]):
        if "deck" in theirs:
            assert mine["deck"] == f"$repo/{theirs['deck']}" and (ROOT / theirs["deck"]).is_file()
        for key in ("command", "post"):
            if key in theirs:
                assert mine[key] == theirs[key].replace("python3", "$python", 1).replace("runs/fit", "fit")
    dc = next(bench for bench in own["bench"] if bench["name"] == "dc")
    assert dc["command"] == "$python -m wakref.bench dc --fits fit"


def test_limits_equal_the_specification(user):
    config.write("vref5", "fit")
    assert load(user / "signoff" / "vref5.limits.toml") == load(LIMITS)
    text = (user / "signoff" / "vref5.limits.toml").read_text()
    assert text.startswith(config.RULE + "\n# vref5.limits.toml  limits of vref5, copied\n")
    assert "wakref.limits.toml  specification" not in text


def test_limits_given_are_included_and_not_copied(user):
    (user / "own.limits.toml").write_text(LIMITS.read_text().replace("max    = 120\n", "max    = 100\n"))
    written, rows = config.write("vref5", "fit", limits="own.limits.toml")
    assert written == [Path("signoff/vref5.toml"), Path("signoff/pending")]
    assert load(user / "signoff" / "vref5.toml")["include"] == "own.limits.toml"
    assert not (user / "signoff" / "vref5.limits.toml").exists()
    assert len(rows) == len(FUSE_ROWS)


def test_user_paths_of_the_views(user):
    config.write("vref5", "fit", schematic="views/{cell}.spice", layout="/gds/{cell}.gds")
    assert load(user / "signoff" / "vref5.toml")["library"] == {
        "cells": ["vref"], "layout": "/gds/{cell}.gds", "schematic": "views/{cell}.spice"}


def test_pending_rows_of_the_cells_the_design_lacks(user):
    (user / "signoff").mkdir()
    (user / "signoff" / "pending").write_text("other:spec:noise  another design's row\n"
                                              "vref5:spec:tc_trimmed  a row of an earlier configuration\n")
    _, rows = config.write("vref5", "fit")
    lines = (user / "signoff" / "pending").read_text().splitlines()
    assert lines[0] == "other:spec:noise  another design's row"
    assert [line.split()[0] for line in lines[1:]] == [f"vref5:spec:{row}" for row in FUSE_ROWS]
    assert lines[1:] == rows
    assert all(line.endswith("the cell fuse_read is not part of this design (vref)") for line in rows)


def test_no_pending_list_without_missing_cells(user, tmp_path):
    source = source_with(tmp_path, 'cells     = ["vref"]', 'cells     = ["vref", "fuse_read"]')
    written, rows = config.write("vref5", "fit", source=source)
    assert rows == [] and not (user / "signoff" / "pending").exists()


def test_signoff_reads_the_configuration(user):
    config.write("vref5", "fit")
    for name in ("vref5.toml", "vref5.limits.toml"):
        result = subprocess.run(["signoff", "validate", f"signoff/{name}"], capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr


def test_command_line_of_the_user():
    assert config.command_line("python3 -m wakref.bench dc --fits runs/fit", "fit", "x") == \
        "$python -m wakref.bench dc --fits fit"
    assert config.command_line("python3 runs/mc/spread.py --seed 2", "fit", "x") == \
        "$python $repo/runs/mc/spread.py --seed 2"
    assert config.command_line("ngspice -b run.sp", "fit", "x") == "ngspice -b run.sp"


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, message", [
    ("python3 benches/absent.py", "benches/absent.py is no file of"),
    ("python3 -m wakref.bench dc --fits", "ends in --fits"),
    ("python3 -m wakref.measure tc > out.txt", "shell characters"),
    ("python3 -m wakref.measure tc $ROOT/x", "shell characters"),
])
def test_command_that_cannot_be_carried_over_fails(text, message):
    with pytest.raises(ConfigError, match=message):
        config.command_line(text, "fit", "x")


@pytest.mark.parametrize("old, new, message", [
    ('[library]\n', '[library]\nlef = "lef/{cell}.lef"\n', r"\[library\]: lef is not known to wakref config"),
    ('name    = "dc"\n', 'name    = "dc"\nfiles   = ["benches/x.py"]\n', "dc: files is not known"),
    ('deck = "benches/line.sp"', 'deck = "benches/absent.sp"', "benches/absent.sp is no file of"),
    ('include = "signoff/wakref.limits.toml"', 'include = ["signoff/wakref.limits.toml", "signoff/pending"]',
     "include must name the one limits file"),
    ('include = "signoff/wakref.limits.toml"', 'include = "signoff/absent.limits.toml"', "limits file not found"),
    ('[library]\n', '[[rebuilt]]\ncommitted = "a"\nbuilt = "b"\n\n[library]\n', "rebuilt is not known"),
    ('cells     = ["vref"]\n', '', r"\[library\] with its cells is missing"),
    ('layout    = "build/gds/{cell}.gds"\n', '', "gives no layout and schematic"),
], ids=["library_key", "bench_key", "deck", "two_includes", "missing_limits", "table", "no_cells", "no_layout"])
def test_configuration_that_cannot_be_carried_over_fails(user, tmp_path, old, new, message):
    with pytest.raises(ConfigError, match=message):
        config.write("vref5", "fit", source=source_with(tmp_path, old, new))
    assert not (user / "signoff" / "vref5.toml").exists()


@pytest.mark.parametrize("key, value, message", [
    ("bench", 1, "bench must be an array of tables"),
    ("bench", ["dc"], "bench must be an array of tables"),
    ("spice", "std", r"\[spice\] must be a table"),
    ("spec", {"name": "noise"}, "spec must be an array of tables"),
])
def test_table_of_the_wrong_kind_fails(user, tmp_path, key, value, message):
    data = load(SOURCE) | {key: value}
    path = tmp_path / "source.toml"
    path.write_text(tomli_w.dumps(data))
    with pytest.raises(ConfigError, match=message):
        config.write("vref5", "fit", source=path)


def test_missing_or_garbled_source_fails(user, tmp_path):
    with pytest.raises(ConfigError, match="sign-off configuration not found"):
        config.write("vref5", "fit", source=tmp_path / "absent.toml")
    with pytest.raises(ConfigError, match="not valid TOML"):
        config.write("vref5", "fit", source=source_with(tmp_path, "[library]", "[library"))


def test_limits_row_without_a_name_fails(user):
    (user / "own.limits.toml").write_text('kind = "analog"\n[[spec]]\nfigure = "dc.idd_na"\nmax = 1\n')
    with pytest.raises(ConfigError, match="a spec row without a name"):
        config.write("vref5", "fit", limits="own.limits.toml")


def test_missing_or_garbled_limits_fail(user):
    with pytest.raises(ConfigError, match="own.limits.toml: limits file not found"):
        config.write("vref5", "fit", limits="own.limits.toml")
    (user / "own.limits.toml").write_text("[[spec]\n")
    with pytest.raises(ConfigError, match="own.limits.toml: not valid TOML"):
        config.write("vref5", "fit", limits="own.limits.toml")
    assert not (user / "signoff").exists()


@pytest.mark.parametrize("name", ["", "my ref", "../vref", "-x"])
def test_bad_name_fails(user, name):
    with pytest.raises(ConfigError, match="is not a configuration name"):
        config.write(name, "fit")


def test_missing_fit_folder_fails(user, capsys):
    assert cli.main(["config", "--name", "vref5", "--fits", "absent"]) == 2
    assert capsys.readouterr().err == "wakref: --fits: no fit folder absent\n"
    assert not (user / "signoff").exists()


def test_repository_folder_is_refused(monkeypatch):
    """Run from the repository root, the writer would overwrite the project's own pending list."""
    monkeypatch.chdir(ROOT)
    before = (ROOT / "signoff" / "pending").read_text()
    with pytest.raises(ConfigError, match="holds the project's own configuration"):
        config.write("vref5", "runs/fit")
    assert (ROOT / "signoff" / "pending").read_text() == before
    assert not (ROOT / "signoff" / "vref5.toml").exists()


def test_cli_prints_what_it_wrote(user, capsys):
    assert cli.main(["config", "--name", "vref5", "--fits", "fit"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["wrote signoff/vref5.toml", "wrote signoff/vref5.limits.toml", "wrote signoff/pending",
                   "6 pending rows for the rows of cells that this design does not hold",
                   "run from here: signoff run signoff/vref5.toml"]
    assert "# Written by 'wakref config --name vref5 --fits fit' from" in (user / "signoff" / "vref5.toml").read_text()
