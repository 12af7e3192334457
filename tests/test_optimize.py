# ------------------------------------------------------------------------------
# test_optimize.py  width and capacitor study with fake evaluations
# ------------------------------------------------------------------------------

import os
import random
import stat
import time
from pathlib import Path

import pytest

from wakref import cli, optimize
from wakref.optimize import OptimizeError, Result, SimulationError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture
def settings(monkeypatch):
    monkeypatch.chdir(ROOT)
    return optimize.load_settings()


def figures_inside(limits):
    found = {"cap_pf": 3.2, "noise_uvrms": 120.0, "idd_na": 15.0, "area_um2": 37000.0}
    found |= {role.key: 0.5 * limits[role.key] for role in optimize.CONSTRAINTS}
    return found


def smooth(params):
    width, tiles = params["w"], params["tiles"]
    return {"cap_pf": 0.8 * tiles, "noise_uvrms": 400.0 / tiles ** 0.5 + width, "idd_na": 4.0 * width,
            "area_um2": 30000.0 + 2000.0 * width + 100.0 * tiles, "tc_ppm": 30.0 + width, "ls_pct_per_v": 0.3,
            "vdd_min_v": 1.0, "t_settle_ms": 0.25 * tiles}


def storage(tmp_path, name):
    return f"sqlite:///{tmp_path / name}.db"


def trials_of(study):
    return [(trial.number, trial.params, trial.values, trial.user_attrs["generation"]) for trial in study.trials]


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

def test_each_constraint_just_past_its_limit_is_infeasible(settings, tmp_path):
    limits = settings.limits
    cases = [(role, scale) for role in optimize.CONSTRAINTS for scale in (1 - 1e-6, 1 + 1e-6)]

    def evaluate(number, params):
        role, scale = cases[number]
        figures = figures_inside(limits)
        figures[role.key] = limits[role.key] * scale
        return Result(figures)

    study, ran = optimize.run_study("nsga", settings, storage(tmp_path, "limits"), len(cases), 2, evaluate)
    items = optimize.records(study, limits)
    assert ran == len(cases) == len(items)
    for item, (role, scale) in zip(items, cases):
        assert item.state == ("feasible" if scale < 1 else "infeasible"), role.key
        if scale > 1:
            assert item.note.startswith(role.row)

    # Optuna's constrained domination sees the same verdict
    for trial, (_, scale) in zip(study.trials, cases):
        assert (max(trial.system_attrs["constraints"]) <= 0) == (scale < 1)


def test_limits_come_from_the_signoff_rows(settings):
    _, rows = optimize.signoff_rows()
    for role in optimize.ROLES:
        assert settings.limits[role.key] == rows[role.row]["max"]


def test_failed_trial_is_never_feasible(settings, tmp_path):
    def evaluate(number, params):
        if number % 2:
            raise SimulationError("noise sf_hot: vn_uvrms=none", {"area_um2": 37000.0})
        return Result(figures_inside(settings.limits))

    study, _ = optimize.run_study("nsga", settings, storage(tmp_path, "failed"), 4, 1, evaluate)
    items = optimize.records(study, settings.limits)
    assert [item.state for item in items] == ["feasible", "failed"] * 2
    assert "vn_uvrms=none" in items[1].note


def test_incomplete_figures_fail_the_trial(settings, tmp_path):
    def evaluate(number, params):
        figures = figures_inside(settings.limits)
        del figures["t_settle_ms"]
        return Result(figures)

    study, _ = optimize.run_study("random", settings, storage(tmp_path, "incomplete"), 2, 1, evaluate)
    assert [item.state for item in optimize.records(study, settings.limits)] == ["failed", "failed"]


# ------------------------------------------------------------------------------
# Fronts and hypervolume
# ------------------------------------------------------------------------------

def test_front_of_two_trials_in_either_order():
    first, second = (1.0, 2.0, 3.0), (2.0, 1.0, 3.0)
    for points in ([first, second], [second, first]):
        assert sorted(points[index] for index in optimize.front(points)) == sorted([first, second])


def test_dominated_pair_in_either_order():
    better, worse = (1.0, 1.0, 1.0), (1.0, 2.0, 1.0)
    for points in ([better, worse], [worse, better]):
        fronts = optimize.sort_fronts(points)
        assert [points[index] for index in fronts[0]] == [better]
        assert [points[index] for index in fronts[1]] == [worse]


@pytest.mark.parametrize("points, volume", [
    ([(0.5, 0.5, 0.5)], 0.125),
    ([(0.5, 0.5, 0.5), (0.25, 0.75, 0.75)], 0.140625),
    ([(0.5, 0.5, 0.5), (0.25, 0.75, 0.75), (0.75, 0.25, 0.9)], 0.146875),
    ([(0.5, 0.5, 0.5), (0.6, 0.6, 0.6), (0.2, 0.2, 1.5)], 0.125),
])
def test_hypervolume_by_hand(points, volume):
    assert optimize.hypervolume(points) == pytest.approx(volume, abs=1e-12)
    assert optimize.hypervolume(list(reversed(points))) == pytest.approx(volume, abs=1e-12)


def test_trials_to_reach_the_final_volume():
    assert optimize.reached([0.0, 0.5, 0.99, 1.0], 0.99) == 3
    assert optimize.reached([0.0, 0.5], 0.99) is None


# ------------------------------------------------------------------------------
# Ask and tell
# ------------------------------------------------------------------------------

def test_same_trials_with_one_and_three_workers(settings, tmp_path):
    draw = random.Random(3)

    def evaluate(number, params):
        time.sleep(draw.random() * 0.01)
        return Result(smooth(params))

    found = {}
    for workers in (1, 3):
        study, _ = optimize.run_study("nsga", settings, storage(tmp_path, f"workers{workers}"), 20, workers, evaluate)
        found[workers] = trials_of(study)
    assert found[1] == found[3]
    assert [generation for *_, generation in found[1]] == [0] * 8 + [1] * 8 + [2] * 4


def test_interrupted_generation_resumes_as_a_whole_run(settings, tmp_path):
    def evaluate(number, params):
        return Result(smooth(params))

    whole, _ = optimize.run_study("nsga", settings, storage(tmp_path, "whole"), 16, 2, evaluate)

    # stop after the second generation was asked but before any of it was told
    cut = storage(tmp_path, "cut")
    optimize.run_study("nsga", settings, cut, 8, 2, evaluate)
    study = optimize.open_study("nsga", settings, cut)
    study.sampler = optimize.sampler_of("nsga", settings, 1)
    for _ in range(settings.population):
        study.ask(optimize.search_space(settings)).set_user_attr("generation", 1)
    resumed, ran = optimize.run_study("nsga", settings, cut, 16, 3, evaluate)
    assert ran == 8
    assert trials_of(resumed) == trials_of(whole)


def test_random_search_starts_where_nsga_starts(settings, tmp_path):
    def evaluate(number, params):
        return Result(smooth(params))

    nsga, _ = optimize.run_study("nsga", settings, storage(tmp_path, "nsga"), 8, 1, evaluate)
    search, _ = optimize.run_study("random", settings, storage(tmp_path, "random"), 8, 1, evaluate)
    assert [trial.params for trial in nsga.trials] == [trial.params for trial in search.trials]
    assert all(trial.params["w"] in settings.widths for trial in nsga.trials)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

GARBLED_TABLES = [
    "",
    "trial,generation\n0,0\n",
    "# generated by 'wakref optimize'; do not edit\ntrial,generation\n0,0\n",
    "# generated by 'wakref optimize'; do not edit\n" + ",".join(optimize.COLUMNS) + "\n0,0,4,12\n",
    "# generated by 'wakref optimize'; do not edit\n" + ",".join(optimize.COLUMNS)
    + "\n0,0,4,twelve,9.7,110,15,37000,20,0.3,1.0,5,feasible,80.0,\n",
    "# generated by 'wakref optimize'; do not edit\n" + ",".join(optimize.COLUMNS)
    + "\n0,0,4,12,9.7,110,15,37000,20,0.3,1.0,5,fine,80.0,\n",
    "# generated by 'wakref optimize'; do not edit\n" + ",".join(optimize.COLUMNS)
    + "\n0,0,4,12,9.7,,15,37000,20,0.3,1.0,5,feasible,80.0,\n",
]


@pytest.mark.parametrize("text", GARBLED_TABLES)
def test_garbled_trials_table_fails(tmp_path, text):
    path = tmp_path / "trials.csv"
    path.write_text(text)
    with pytest.raises(OptimizeError):
        optimize.read_trials(path)


def test_check_without_a_readable_table_exits_2(settings, tmp_path, monkeypatch, capsys):
    for text in (None, "0,0,4,12\n"):
        path = tmp_path / "trials.csv"
        path.unlink(missing_ok=True)
        if text is not None:
            path.write_text(text)
        monkeypatch.setattr(optimize, "TABLE", path)
        assert cli.main(["optimize", "--check", "1"]) == 2
        assert "trials.csv" in capsys.readouterr().err


@pytest.mark.parametrize("scale, status", [(1.0, 0), (1.004, 0), (1.006, 1)])
def test_check_against_the_table(settings, tmp_path, monkeypatch, capsys, scale, status):
    def evaluate(number, params):
        return Result(smooth(params))

    study, _ = optimize.run_study("nsga", settings, storage(tmp_path, "committed"), 3, 1, evaluate)
    table = tmp_path / "trials.csv"
    optimize.write_trials(table, optimize.records(study, settings.limits), "wakref optimize")

    class Rerun:
        def __init__(self, ctx, name):
            pass

        def __call__(self, number, params):
            figures = smooth(params)
            figures["noise_uvrms"] *= scale
            return Result(figures)

    monkeypatch.setattr(optimize, "BUILD", tmp_path / "build")
    monkeypatch.setattr(optimize, "Evaluator", Rerun)
    monkeypatch.setattr(optimize, "TABLE", table)
    assert cli.main(["optimize", "--check", "2"]) == status
    assert ("FAIL" in capsys.readouterr().out) == bool(status)


def test_trials_table_round_trip(settings, tmp_path):
    def evaluate(number, params):
        if number == 2:
            raise SimulationError("startup_zero ss_cold: no line for the run")
        return Result(smooth(params))

    study, _ = optimize.run_study("nsga", settings, storage(tmp_path, "table"), 4, 1, evaluate)
    items = optimize.records(study, settings.limits)
    optimize.write_trials(tmp_path / "trials.csv", items, "wakref optimize")
    again = optimize.read_trials(tmp_path / "trials.csv")
    assert [(item.width, item.tiles, item.state) for item in again] == \
        [(item.width, item.tiles, item.state) for item in items]
    for mine, theirs in zip(items, again):
        for key, value in theirs.figures.items():
            assert value == pytest.approx(mine.figures[key], rel=1e-5)


SETTINGS = (ROOT / "designs" / "optimize.toml").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("seed       = 7", "seed       = [", "not valid TOML"),
    ("seed       = 7\n", "", "has no seed"),
    ('design     = "../runs/optimize/base.toml"\n', "", "design must name the design file"),
    ("population = 8", 'population = "8"', "population must be a whole number"),
    ("step = 0.5", "step = 0.4", "whole number of steps"),
    ("high = 48", "high = 1", "low < high"),
    ('noise            = ["sf_hot"]', 'noise            = ["sf_warm"]', "does not define"),
    ('noise            = ["sf_hot"]', 'noise            = ["sf_hot", "tt"]', "takes one corner"),
    ('tc_trimmed       = ["tt", ', 'tc_trimmed       = [', "must list them all"),
    ("temp = 80", "temp = 27", "not a point of the supply_current row"),
    ("[tiles]", "[tile]", "unknown key"),
])
def test_garbled_settings_fail(monkeypatch, tmp_path, old, new, message):
    monkeypatch.chdir(ROOT)
    assert old in SETTINGS
    path = tmp_path / "optimize.toml"
    path.write_text(SETTINGS.replace(old, new, 1))
    with pytest.raises(OptimizeError, match=message):
        optimize.load_settings(path)


def test_settings_design_is_read_against_the_settings_folder(monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert optimize.load_settings().design == "runs/optimize/base.toml"
    (tmp_path / "designs").mkdir()
    path = tmp_path / "designs" / "optimize.toml"
    path.write_text(SETTINGS)
    assert optimize.load_settings(path).design == str(tmp_path / "runs" / "optimize" / "base.toml")


def test_zero_case_is_measured_as_in_the_startup_bench():
    from wakref import measure
    folder = ROOT / "tests" / "cases" / "measure" / "startup"
    whole, alone = measure.bench_startup(folder), measure.bench_startup_zero(folder)
    assert alone == {"t_settle_ms": whole["t_zero_ms"], "t_zero_ms": whole["t_zero_ms"]}


def test_zero_current_deck_keeps_the_first_transient(monkeypatch):
    monkeypatch.chdir(ROOT)
    bench = optimize.STARTUP.read_text()
    deck = optimize.zero_deck(bench)
    lines = deck.splitlines()
    assert lines[0].startswith("* startup_zero:")
    assert [line for line in lines if line.startswith(".ic")] == [line for line in bench.splitlines()
                                                                 if line.startswith(".ic")]
    assert [line for line in lines if line.startswith("tran")] == ["tran 2u 15m 0 10u uic"]
    assert "wrdata startup_zero.txt vref" in lines and "wrdata startup_ramps.txt fast slow zero" in lines
    with pytest.raises(OptimizeError, match="expected one line"):
        optimize.zero_deck(bench.replace("wrdata startup_zero.txt vref", "wrdata zero.txt vref"))


# ------------------------------------------------------------------------------
# Runs of signoff sim
# ------------------------------------------------------------------------------

def fake_signoff(tmp_path, monkeypatch, console, log=None, status=1):
    """A stand-in for signoff on PATH that prints console and writes log as the post log of noise at sf_hot."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "signoff"
    out = tmp_path / "noise"
    lines = ["#!/bin/sh", f"mkdir -p {out}/spec/noise/sf_hot"]
    if log is not None:
        lines.append(f"printf '{log}' > {out}/spec/noise/sf_hot/post.log")
    lines += [f"echo '{console}'", f"exit {status}"]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return out


def test_printed_figure_is_read_from_the_post_log(tmp_path, monkeypatch):
    out = fake_signoff(tmp_path, monkeypatch, "noise sf_hot: vn_uvrms=123.97, noise_code=34",
                       "vn_uvrms = 123.972\\nnoise_code = 34\\n")
    runs = optimize.simulate("trial.toml", "noise", ["sf_hot"], out, ("vn_uvrms",))
    assert runs == {"sf_hot": {"vn_uvrms": 123.972}}


@pytest.mark.parametrize("console, log, status", [
    ("noise sf_hot: ngspice: Error: no such vector; see run.log", None, 1),
    ("noise sf_hot: vn_uvrms=none", "noise_code = 34\\n", 1),
    ("noise sf_hot: vn_uvrms=123.97", "vn_uvrms = 150.2\\n", 0),
    ("SIGNOFF ERROR", None, 2),
    ("noise tt: vn_uvrms=123.97", "vn_uvrms = 123.97\\n", 0),
])
def test_failed_run_or_missing_figure_raises(tmp_path, monkeypatch, console, log, status):
    out = fake_signoff(tmp_path, monkeypatch, console, log, status)
    with pytest.raises(SimulationError):
        optimize.simulate("trial.toml", "noise", ["sf_hot"], out, ("vn_uvrms",))
