# ------------------------------------------------------------------------------
# report.py  figures of vref at the corner crossings
# ------------------------------------------------------------------------------
# Runs the crossings configuration and writes runs/crossings/README.md
# (generated). Run from the project's root after 'make views', with the
# environment's python3 first on PATH:
#
#     taskset -c 2,3,4 python3 runs/crossings/report.py --cores 3

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path("runs/crossings")
CONFIG = HERE / "crossings.toml"
LIMITS = HERE / "crossings.limits.toml"
OUT = Path("build/crossings")
TYPICAL = "tt"
TC_FIGURES = ("trim_code", "vhat0_mv", "tc_ppm")

# Least and greatest of each row over the five locked corners and sf_cold in
# the closing run of Design review, Section 10 (extraction of commit fb6e4ee)
CLOSING = {
    "supply_range":     (0.82, 1.06),
    "supply_current":   (26.00, 26.77),
    "tc_trimmed":       (17.94, 22.41),
    "line_sensitivity": (0.222, 0.285),
    "startup":          (2.68, 4.25),
    "startup_residue":  (0.097, 0.118),
    "startup_current":  (0.0024, 0.0082),
    "headroom":         (37.8, 223.0),
}


class ReportError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


def clean_commit():
    """Short hash of HEAD; the tree must not differ from it outside this folder."""
    changed = [line for line in git("status", "--porcelain").splitlines() if not line[3:].startswith(f"{HERE}/")]
    if changed:
        raise ReportError("the tree differs from HEAD, so no commit names the run:\n" + "\n".join(changed))
    return git("rev-parse", "--short", "HEAD")


def run(cores, out):
    command = ["signoff", "run", str(CONFIG), "--only", "spec", "-j", str(cores), "--out", str(out)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - start

    # exit 1 is a verdict with a missed row, which this report must still show
    if result.returncode not in (0, 1):
        raise ReportError(f"signoff exited {result.returncode}:\n{result.stdout}{result.stderr}")
    return " ".join(command), seconds


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def read_values(path, rows, corners):
    """{row: {corner: [(point, text)]}} from signoff's values.csv; every row must have every corner."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    found = {row: {corner: [] for corner in corners} for row in rows}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") not in found:
                continue
            corner, _, point = (line.get("where") or "").partition(" ")
            if corner not in corners:
                raise ReportError(f"{path}: row {line['row']} at unknown corner {corner!r}")
            if line.get("netlist") != "layout":
                raise ReportError(f"{path}: row {line['row']} at {corner} is not from the extracted netlist")
            number(line.get("value"), f"{line['row']} at {corner}")
            found[line["row"]][corner].append((point, line["value"]))
    for row, by_corner in found.items():
        for corner, values in by_corner.items():
            if not values:
                raise ReportError(f"{path}: no value of row {row} at {corner}")
    return found


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: value {text!r} is not finite")
    return value


def read_tc(folder, corners):
    """{corner: {figure: text}} from the post log of each tc run."""
    found = {}
    for corner in corners:
        path = folder / corner / "post.log"
        text = path.read_text() if path.is_file() else ""
        found[corner] = {}
        for name in TC_FIGURES:
            match = re.search(rf"^{name} = (\S+)$", text, re.M)
            if not match:
                raise ReportError(f"{path} printed no {name}")
            number(match.group(1), f"{name} at {corner}")
            found[corner][name] = match.group(1)
    return found


def count_devices(path):
    """(resistors, kit capacitors) of a netlist; bare C elements are parasitics and follow no corner."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    resistors = capacitors = 0
    for line in path.read_text().splitlines():
        resistors += line[:1] in ("R", "r") or "__res_" in line
        capacitors += line[:1] in ("X", "x") and "__cap_" in line
    return resistors, capacitors


def judge(row, values):
    """(point, text, margin, status) of the worst of one corner's values."""
    if "max" in row and "min" in row:
        raise ReportError(f"row {row['name']}: a row with both bounds is not handled here")
    high = "max" in row
    point, text = (max if high else min)(values, key=lambda item: number(item[1], row["name"]))
    value = float(text)
    margin = row["max"] - value if high else value - row["min"]

    # as signoff does, a lone max met only by a negative figure is no pass
    met = margin >= 0 and not (high and value < 0)
    if row.get("stretch"):
        return point, text, margin, "met (stretch)" if met else "missed (stretch)"
    return point, text, margin, "pass" if met else "FAIL"


def agree(rows, judged, items):
    """Each binding row's own verdict must be signoff's."""
    status = {item["name"]: item["status"] for item in items}
    for row in rows:
        if row.get("stretch"):
            continue
        if row["name"] not in status:
            raise ReportError(f"signoff gave no verdict for row {row['name']}")
        mine = all(entry[3] == "pass" for entry in judged[row["name"]].values())
        if mine != (status[row["name"]] == "pass"):
            raise ReportError(f"row {row['name']}: signoff says {status[row['name']]}, the table says "
                              f"{'pass' if mine else 'fail'}")


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def limit_text(row):
    return f"≤ {row['max']:g}" if "max" in row else f"≥ {row['min']:g}"


def describe(corner):
    rc = f"res and cap {corner['res']}" if "res" in corner else "res and cap typical"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} °C, {rc}"


def table(header, lines):
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
           ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines] + [""]


def misses(rows, judged, corners):
    return [(row, corner["name"], judged[row["name"]][corner["name"]]) for corner in corners for row in rows
            if judged[row["name"]][corner["name"]][3] in ("FAIL", "missed (stretch)")]


def write(path, commit, command, cores, seconds, report, rows, corners, judged, codes, devices):
    crossings = [corner for corner in corners if corner["name"] != TYPICAL]
    spec = report["checks"]["spec"]
    missed = misses(rows, judged, crossings)
    failed = [item for item in missed if item[2][3] == "FAIL"]
    summary = ("Every binding row of these benches is met at every crossing." if not failed else
               "Binding rows are missed at the crossings: " +
               ", ".join(f"{row['name']} at {name} ({entry[1]} {row['unit']})" for row, name, entry in failed) + ".")

    lines = [f"<!-- generated by {HERE / 'report.py'}; do not edit -->", "",
             "# vref at the corner crossings", "",
             f"The reference `vref` of commit {commit} is simulated on its extracted netlist by the dc, line, tc "
             f"and startup benches at the crossings of supply, temperature and process corner that the "
             f"specification's ranges allow beside its locked corners (wakref architecture, Section 1.2). "
             + summary, ""]

    lines += ["## 1. Crossings", "",
              f"The crossings are given in the following table. The typical corner {TYPICAL} is run beside them, "
              f"because signoff takes no analog configuration without one, and it repeats the {TYPICAL} column "
              f"of the last closing run.", ""]
    lines += table(["corner", "process", "VDD, V", "temperature, °C", "res, cap"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "typical")] for corner in corners])

    lines += ["## 2. Run", "",
              "The configuration `crossings.toml` and its limits `crossings.limits.toml` are written by "
              "`python3 runs/crossings/make_config.py` from the sign-off configuration of wakref and the "
              "specification's limits. They hold the same library, cells, simulator settings and benches, these "
              "corners, and every row whose figure comes from the four benches, with its limits and points. "
              "The mismatch row `tc_mismatch` and the `tc_best` row of the tcscan bench are left out, and "
              "`supply_0v9` is kept as a stretch row.", "",
              "The run is described in the following table.", ""]
    lines += table(["item", "value"], [
        ["command", f"`python3 runs/crossings/report.py --cores {cores}`, on "
                    f"{len(os.sched_getaffinity(0))} cores"],
        ["signoff command", f"`{command}`"],
        ["commit", commit],
        ["netlist", "extracted from `build/gds/vref.gds` by signoff"],
        ["verdict", f"SIGNOFF {report['verdict']} (only the spec check is run)"],
        ["spec stage", f"{spec['seconds']:.0f} s"],
        ["whole command", f"{seconds // 60:.0f} min {seconds % 60:02.0f} s"],
    ])

    lines += ["## 3. Figures at each crossing", "",
              "A row with points holds at VDD 1.2 and 1.8 V and at -20 and 80 °C whatever the corner's own "
              "supply and temperature, and its figure is the worst of the four points, whose point is given. "
              "The headroom is taken at 1.2 V and the corner's temperature. Benches that sweep temperature or "
              "supply replace the corner's value with their sweep. The margin is the distance to the limit in "
              "the row's unit, positive when the row is met. Figures are as signoff printed them.", ""]
    for index, corner in enumerate(corners, 1):
        name = corner["name"]
        lines += [f"### 3.{index} {name}", "",
                  f"The figures at {name} ({describe(corner)}) are given in the following table.", ""]
        body = []
        for row in rows:
            point, text, margin, status = judged[row["name"]][name]
            where = f" ({point.replace('temp=', '').replace(' vdd=', ' °C, ')} V)" if point else ""
            body.append([f"`{row['name']}`", f"{text}{where}", limit_text(row), f"{margin:.4g}",
                         row["unit"], status])
        lines += table(["row", "figure", "limit", "margin", "unit", "status"], body)

    lines += ["## 4. Trim code", "",
              "The code of equation (32) that the tc bench trims to, its V̂0 and the trimmed TC are given in the "
              "following table. The best code of a full scan is printed by the tcscan bench, which this "
              "configuration does not run.", ""]
    lines += table(["corner", "trim_code", "vhat0_mv", "tc_ppm"],
                   [[corner["name"], *(codes[corner["name"]][figure] for figure in TC_FIGURES)] for corner in corners])

    lines += ["## 5. Against the closing run", "",
              "The last closing run (Design review, Section 10) gave the least and greatest figure of each row "
              "over the five locked corners and sf_cold. They are compared with the least and greatest figure "
              "over the six crossings in the following table.", ""]
    body = []
    for row in rows:
        if row["name"] not in CLOSING:
            continue
        values = [float(judged[row["name"]][corner["name"]][1]) for corner in crossings]
        least, greatest = CLOSING[row["name"]]
        body.append([f"`{row['name']}`", f"{least:g} to {greatest:g}", f"{min(values):.4g} to {max(values):.4g}",
                     row["unit"], limit_text(row)])
    lines += table(["row", "closing run", "crossings", "unit", "limit"], body)
    resistors, capacitors = devices
    if resistors == 0:
        lines += [f"The extracted netlist holds no resistor, and the res and cap corner moves only its "
                  f"{capacitors} capacitors of the kit, which the DC benches do not see. At the same process, supply and temperature a "
                  "crossing of R and C therefore repeats the dc, line and tc figures of a locked corner, and "
                  "only its start-up differs.", ""]

    lines += ["## 6. Misses", ""]
    if missed:
        lines += ["The rows missed at the crossings are given in the following table.", ""]
        lines += table(["row", "corner", "figure", "limit", "unit", "status"],
                       [[f"`{row['name']}`", name, entry[1], limit_text(row), row["unit"], entry[3]]
                        for row, name, entry in missed])
    else:
        lines += ["No row, binding or stretch, is missed at the crossings.", ""]
    notes = [note for note in spec.get("notes", []) if "stretch" not in note]
    if notes:
        lines += ["signoff's notes on the run:", ""] + [f"- {note}" for note in notes] + [""]

    lines += ["## 7. One bench again", "",
              "One bench is run alone at every corner of the configuration by the following command, which "
              "prints its figures and the verdict of its rows (here the tc bench):", "",
              "    taskset -c 2,3,4 signoff sim runs/crossings/crossings.toml tc -j 3 --out build/crossings_tc", "",
              "This README is renewed by the command of Section 2.", ""]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="vref at the corner crossings")
    parser.add_argument("--cores", type=int, default=3)
    args = parser.parse_args()
    try:
        commit = clean_commit()
        command, seconds = run(args.cores, OUT)
        limits = load_toml(ROOT / LIMITS)
        rows, corners = limits["spec"], limits["corner"]
        names = [corner["name"] for corner in corners]
        values = read_values(ROOT / OUT / "spec" / "values.csv", [row["name"] for row in rows], names)
        report = json.loads((ROOT / OUT / "report.json").read_text())
        if "spec" not in report.get("checks", {}):
            raise ReportError(f"{OUT / 'report.json'} holds no spec check")
        judged = {row["name"]: {name: judge(row, values[row["name"]][name]) for name in names} for row in rows}
        agree(rows, judged, report["checks"]["spec"]["items"])
        codes = read_tc(ROOT / OUT / "spec" / "tc", names)
        devices = count_devices(ROOT / OUT / "netlists" / "vref.spice")
        write(ROOT / HERE / "README.md", commit, command, args.cores, seconds, report, rows, corners, judged, codes,
              devices)
    except (ReportError, OSError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"report: {error}")
    print(f"wrote {HERE / 'README.md'}")


if __name__ == "__main__":
    main()
