# ------------------------------------------------------------------------------
# margins.py  margin of each binding row of a sign-off run
# ------------------------------------------------------------------------------

# Run from the project's root on the report of a sign-off run:
#
#     python3 -m wakref.margins build/signoff/closing/report.json
#
# It prints a reStructuredText table of every measured binding row, its worst
# figure and where, its limit and its margin. The worst figure and its place
# are signoff's own. Rows that stand in the pending list unmeasured are named
# below the table.

import json
import re
import sys
from pathlib import Path

from . import WakrefError

ITEM = re.compile(r"^(?P<value>[-+\d.eE]+) (?P<unit>\S+) \((?P<sense>at most|at least) (?P<limit>[-+\d.eE]+)\) "
                  r"at (?P<where>[^;]+?)(?:; .*)?$")
SKIP = {"corners"}


class MarginError(WakrefError):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise MarginError(f"{what}: {text!r} is not a number") from None


def margin(value, limit, sense):
    """Room left to the limit in the row's unit, and as a share of the limit where the limit is not zero."""
    room = limit - value if sense == "at most" else value - limit
    share = room / abs(limit) if limit != 0 else None
    return room, share


def rows(report):
    """Measured binding rows of the spec check, and the names of those that are pending."""
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise MarginError("the report has no spec check with items") from None
    measured, pending = [], []
    for item in items:
        name, text = item.get("name"), item.get("text")
        if not isinstance(name, str) or not isinstance(text, str):
            raise MarginError(f"spec item {item!r} has no name and text")
        if name in SKIP:
            continue
        if item.get("pending"):
            pending.append(name)
            continue
        found = ITEM.match(text)
        if not found:
            raise MarginError(f"{name}: unreadable figure {text!r}")
        value = number(found["value"], name)
        limit = number(found["limit"], name)
        room, share = margin(value, limit, found["sense"])
        if (room >= 0) != (item.get("status") == "pass"):
            raise MarginError(f"{name}: {text!r} is {item.get('status')} in the report, but its room is {room:g}")
        measured.append({"name": name, "value": value, "unit": found["unit"], "sense": found["sense"],
                         "limit": limit, "where": found["where"].strip(), "room": room, "share": share})
    if not measured:
        raise MarginError("the spec check has no measured row")
    return measured, pending


def shown(value, digits):
    return f"{value:.0f}" if abs(value) >= 10 ** digits else f"{value:.{digits}g}"


def table(measured):
    head = ("row", "worst", "limit", "where", "margin")
    lines = [(entry["name"], f"{shown(entry['value'], 4)} {entry['unit']}",
              f"{'≤' if entry['sense'] == 'at most' else '≥'} {entry['limit']:g}", entry["where"],
              f"{shown(entry['room'], 3)} {entry['unit']}" + (f", {entry['share'] * 100:.1f} %"
                                                              if entry["share"] is not None else ""))
             for entry in measured]
    widths = [max(len(head[column]), *(len(line[column]) for line in lines)) for column in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(out + [rule])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m wakref.margins REPORT_JSON", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        try:
            report = json.loads(path.read_text())
        except OSError:
            raise MarginError(f"{path}: report not found") from None
        except json.JSONDecodeError as error:
            raise MarginError(f"{path}: not valid JSON ({error})") from None
        measured, pending = rows(report)
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print(table(measured))
    if pending:
        print(f"\npending, not measured: {', '.join(pending)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
