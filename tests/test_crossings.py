# ------------------------------------------------------------------------------
# test_crossings.py  configuration and report of the corner crossings
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
HERE  = ROOT / "runs" / "crossings"
NAMES = ["tt", "ss_cold_1v8", "fs_hot"]


def module(name):
    spec = importlib.util.spec_from_file_location(f"crossings_{name}", HERE / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


make_config = module("make_config")
report = module("report")
ReportError = report.ReportError


def values_csv(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def full_values(row="tc_trimmed", unit="ppm/C"):
    return [f"{row},{name},{20 + index},{unit},layout" for index, name in enumerate(NAMES)]


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_committed_configuration_is_in_step(tmp_path):
    make_config.main(["--out", str(tmp_path)])
    for name in ("crossings.toml", "crossings.limits.toml"):
        assert (tmp_path / name).read_text() == (HERE / name).read_text(), f"{name}: rerun make_config.py"


def test_signoff_reads_the_configuration():
    result = subprocess.run(["signoff", "validate", "runs/crossings/crossings.toml"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_rows_keep_the_four_benches_and_leave_out_mismatch():
    limits = {"spec": [
        {"name": "a", "figure": "line.vdd_min_v"},
        {"name": "b", "figure": "tc.tc_ppm", "samples": 40, "corners": ["tt"]},
        {"name": "c", "figure": "noise.vn_uvrms"},
        {"name": "d", "figure": "line.vdd_min_v", "stretch": True},
        {"name": "e", "figure": "fuse.word_errors", "corners": ["tt"]},
    ]}
    config = {"spec": [{"name": "f", "figure": "dc.headroom_mv"}, {"name": "g", "figure": "tcscan.tc_best_ppm"}]}
    assert [row["name"] for row in make_config.rows(config, limits)] == ["a", "d", "f"]


def test_configuration_rows_and_corners():
    limits = report.load_toml(HERE / "crossings.limits.toml")
    assert [corner["name"] for corner in limits["corner"]] == \
        ["tt", "ss_cold_1v8", "ff_hot_1v2", "ss_low_rc", "ff_high_rc", "sf_cold", "fs_hot"]
    assert [row["name"] for row in limits["spec"]] == \
        ["supply_range", "supply_current", "tc_trimmed", "line_sensitivity", "startup", "supply_0v9",
         "startup_residue", "startup_current", "headroom"]
    assert "include" not in limits


# ------------------------------------------------------------------------------
# Judgement of one corner
# ------------------------------------------------------------------------------

HIGH = {"name": "tc_trimmed", "max": 50}
LOW  = {"name": "headroom", "min": 0}


@pytest.mark.parametrize("values", [[("a", "10"), ("b", "30")], [("b", "30"), ("a", "10")]])
def test_max_row_takes_the_greatest_in_either_order(values):
    assert report.judge(HIGH, values)[:2] == ("b", "30")


@pytest.mark.parametrize("values", [[("a", "10"), ("b", "30")], [("b", "30"), ("a", "10")]])
def test_min_row_takes_the_least_in_either_order(values):
    assert report.judge(LOW, values)[:2] == ("a", "10")


@pytest.mark.parametrize("row, text, status", [
    (HIGH, "50",        "pass"),
    (HIGH, "50.001",    "FAIL"),
    (LOW,  "0",         "pass"),
    (LOW,  "-0.001",    "FAIL"),
    (HIGH, "-1",        "FAIL"),
    ({**HIGH, "stretch": True}, "50.001", "missed (stretch)"),
    ({**HIGH, "stretch": True}, "49.999", "met (stretch)"),
])
def test_limit_ends(row, text, status):
    assert report.judge(row, [("", text)])[3] == status


def test_margin_is_positive_when_met():
    assert report.judge(HIGH, [("", "40")])[2] == pytest.approx(10)
    assert report.judge(LOW, [("", "-2")])[2] == pytest.approx(-2)


@pytest.mark.parametrize("text", ["", "nan", "abc", "inf"])
def test_garbled_figure_fails(text):
    with pytest.raises(ReportError):
        report.judge(HIGH, [("", text)])


# ------------------------------------------------------------------------------
# Files of the run
# ------------------------------------------------------------------------------

def test_values_are_read_with_their_points(tmp_path):
    path = values_csv(tmp_path / "values.csv", full_values() + [
        "supply_current,tt temp=-20 vdd=1.2,15.3,nA,layout", "supply_current,tt temp=80 vdd=1.8,26.3,nA,layout",
        "supply_current,ss_cold_1v8 temp=80 vdd=1.8,26.0,nA,layout", "supply_current,fs_hot temp=80 vdd=1.8,26.4,nA,layout",
        "other,tt,1,V,layout"])
    found = report.read_values(path, ["tc_trimmed", "supply_current"], NAMES)
    assert found["tc_trimmed"]["fs_hot"] == [("", "22")]
    assert found["supply_current"]["tt"] == [("temp=-20 vdd=1.2", "15.3"), ("temp=80 vdd=1.8", "26.3")]


@pytest.mark.parametrize("lines, message", [
    (full_values()[:2], "no value of row tc_trimmed at fs_hot"),
    (full_values() + ["tc_trimmed,ff_hot,20,ppm/C,layout"], "unknown corner"),
    (full_values()[:2] + ["tc_trimmed,fs_hot,20,ppm/C,schematic"], "not from the extracted netlist"),
    (full_values()[:2] + ["tc_trimmed,fs_hot,twenty,ppm/C,layout"], "not a number"),
])
def test_incomplete_or_garbled_values_fail(tmp_path, lines, message):
    path = values_csv(tmp_path / "values.csv", lines)
    with pytest.raises(ReportError, match=message):
        report.read_values(path, ["tc_trimmed"], NAMES)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        report.read_values(tmp_path / "values.csv", ["tc_trimmed"], NAMES)


def tc_logs(folder, text):
    for name in NAMES:
        (folder / name).mkdir(parents=True)
        (folder / name / "post.log").write_text(text)


def test_trim_code_is_read(tmp_path):
    tc_logs(tmp_path, "tc_ppm = 22.0182\ntrim_code = 31\nvhat0_mv = 550.221\n")
    assert report.read_tc(tmp_path, NAMES)["fs_hot"] == {"trim_code": "31", "vhat0_mv": "550.221", "tc_ppm": "22.0182"}


@pytest.mark.parametrize("text", ["tc_ppm = 22.0\nvhat0_mv = 550.2\n", "tc_ppm = 22.0\ntrim_code = x\nvhat0_mv = 1\n", ""])
def test_missing_or_garbled_trim_code_fails(tmp_path, text):
    tc_logs(tmp_path, text)
    with pytest.raises(ReportError):
        report.read_tc(tmp_path, NAMES)


def test_netlist_devices(tmp_path):
    path = tmp_path / "vref.spice"
    path.write_text("X1 a b sky130_fd_pr__cap_mim_m3_1 l=20 w=20\nC1 a b 1f\nX2 a b c d sky130_fd_pr__nfet_01v8 w=1\n")
    assert report.count_devices(path) == (0, 1)
    path.write_text("R1 a b 10\nX3 a b c sky130_fd_pr__res_generic_po w=1 l=1\n")
    assert report.count_devices(path) == (2, 0)
    with pytest.raises(ReportError):
        report.count_devices(tmp_path / "none.spice")


# ------------------------------------------------------------------------------
# Agreement with signoff
# ------------------------------------------------------------------------------

ROWS = [HIGH, {"name": "supply_0v9", "max": 0.9, "stretch": True}]


def judged(status):
    return {"tc_trimmed": {"tt": ("", "1", 1, "pass"), "fs_hot": ("", "1", 1, status)},
            "supply_0v9": {"tt": ("", "1", -0.1, "missed (stretch)"), "fs_hot": ("", "1", -0.1, "missed (stretch)")}}


def test_agreement_with_signoff():
    report.agree(ROWS, judged("pass"), [{"name": "tc_trimmed", "status": "pass"}])
    report.agree(ROWS, judged("FAIL"), [{"name": "tc_trimmed", "status": "fail"}])


@pytest.mark.parametrize("status, theirs", [("pass", "fail"), ("FAIL", "pass")])
def test_disagreement_with_signoff_fails(status, theirs):
    with pytest.raises(ReportError, match="signoff says"):
        report.agree(ROWS, judged(status), [{"name": "tc_trimmed", "status": theirs}])


def test_row_without_a_verdict_of_signoff_fails():
    with pytest.raises(ReportError, match="no verdict"):
        report.agree(ROWS, judged("pass"), [])
