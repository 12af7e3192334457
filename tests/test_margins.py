# ------------------------------------------------------------------------------
# test_margins.py  margins of the binding rows of a sign-off report
# ------------------------------------------------------------------------------

import json

import pytest

from wakref import margins
from wakref.margins import MarginError


def item(name, text, status="pass", **extra):
    return {"name": name, "status": status, "text": text, **extra}


def report(*items):
    return {"checks": {"spec": {"status": "open", "items": list(items)}}}


GOOD = report(
    item("supply_current", "26.7747 nA (at most 120) at ff_hot temp=80 vdd=1.8; 24 values from 15.199 to 26.775"),
    item("area", "36160.92 um2 (at most 50000) at the bounding box of vref"),
    item("headroom", "37.7573 mV (at least 0) at sf_hot; 6 values from 37.757 to 223"),
    item("fuse_word", "there is no [[bench]] named fuse yet", "fail", pending="the read path is not built"),
    item("corners", "tt, ss_cold, ff_hot, sf_hot, fs_cold and 1 more"),
)


def test_rows_of_a_report():
    measured, pending = margins.rows(GOOD)
    assert [entry["name"] for entry in measured] == ["supply_current", "area", "headroom"]
    assert pending == ["fuse_word"]
    current = measured[0]
    assert current["where"] == "ff_hot temp=80 vdd=1.8"
    assert current["room"] == pytest.approx(120 - 26.7747)
    assert current["share"] == pytest.approx((120 - 26.7747) / 120)
    assert measured[1]["where"] == "the bounding box of vref"
    assert measured[2]["room"] == pytest.approx(37.7573) and measured[2]["share"] is None


@pytest.mark.parametrize("value, sense, limit, room, share", [
    (0.49, "at most", 0.5, 0.01, 0.02),
    (0.51, "at most", 0.5, -0.01, -0.02),
    (41.0, "at least", 40.0, 1.0, 0.025),
    (39.0, "at least", 40.0, -1.0, -0.025),
    (-2.0, "at least", 0.0, -2.0, None),
])
def test_margin_either_side_of_the_limit(value, sense, limit, room, share):
    found = margins.margin(value, limit, sense)
    assert found[0] == pytest.approx(room)
    assert found[1] == (None if share is None else pytest.approx(share))


def test_just_past_a_limit_must_be_a_failed_row():
    text = "0.500001 %/V (at most 0.5) at sf_cold"
    assert margins.rows(report(item("line", text, "fail")))[0][0]["room"] < 0
    with pytest.raises(MarginError, match="is pass in the report"):
        margins.rows(report(item("line", text, "pass")))
    with pytest.raises(MarginError, match="is fail in the report"):
        margins.rows(report(item("line", "0.499999 %/V (at most 0.5) at sf_cold", "fail")))


@pytest.mark.parametrize("broken", [
    {},
    {"checks": {}},
    {"checks": {"spec": {}}},
    report(),
    report(item("corners", "tt")),
    report(item("noise", "85.9 uVrms at most 150 at sf_hot")),
    report(item("noise", "8x.9 uVrms (at most 150) at sf_hot")),
    report({"name": "noise", "status": "pass"}),
])
def test_garbled_reports_fail(broken):
    with pytest.raises(MarginError):
        margins.rows(broken)


def test_table_lists_every_measured_row():
    text = margins.table(margins.rows(GOOD)[0])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) == {"=", " "}
    assert "supply_current  26.77 nA" in text and "93.2 nA, 77.7 %" in text
    assert "37.8 mV" in text and "headroom" in text


def test_main_prints_the_table_and_the_pending_rows(tmp_path, capsys):
    path = tmp_path / "report.json"
    path.write_text(json.dumps(GOOD))
    assert margins.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "supply_current" in out and "pending, not measured: fuse_word" in out


@pytest.mark.parametrize("content", [None, "{not json", json.dumps({"checks": {}})])
def test_main_fails_on_a_missing_or_garbled_report(tmp_path, capsys, content):
    path = tmp_path / "report.json"
    if content is not None:
        path.write_text(content)
    assert margins.main([str(path)]) == 1
    assert capsys.readouterr().err.startswith("margins: ")
