# ------------------------------------------------------------------------------
# pmos_n_window.py  PMOS model check with n fitted about the zero
# ------------------------------------------------------------------------------
#
# Run from the repository root after 'wakref fit'. The committed results hold
# n over the window of designs/fit.toml only, so the sweeps of pfet_01v8_lvt
# are run again in build/pmos_n_window. Writes pmos_n_window.md beside this
# script and leaves the results of runs/fit as they are.

import concurrent.futures
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from wakref import acm, fit, vref_equations, vref_sweeps  # noqa: E402
from wakref.vref_equations import temperature_law  # noqa: E402

HERE = Path(__file__).resolve().parent
BUILD = Path("build/pmos_n_window")
DEVICE = "pfet_01v8_lvt"
WIDTHS = (2.0, math.sqrt(10.0))
STEPS = 12


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# n over a window of levels
# ------------------------------------------------------------------------------

def n_points(result, sweeps, window):
    s = result["w"] / result["l"]
    points = []
    for point in result["point"]:
        diode = acm.extract_n(*sweeps[point["temp"]]["diode"], s, point["temp"], point["isq"], point["vt"], window)
        points.append({**point, "n": diode["n"]})
    return points


def settle(result, sweeps, width, start, level_of):
    """Level and points after STEPS passes of fitting n over level/width to level*width.

    The count is fixed because the window gains or loses whole sweep points,
    which leaves the last passes alternating by a few tenths of a per cent."""
    level, previous = start, start
    for _ in range(STEPS):
        points = n_points(result, sweeps, (level / width, level * width))
        previous, level = level, level_of({**result, "point": points})
    return level, points, abs(level / previous - 1.0)


def eq11(result):
    return vref_equations.zero_tc_levels({result["corner"]: result})[result["corner"]]


def with_dn_dt(result):
    """F of the zero where V_T'(T) + (k/q) F (n + T dn/dT) vanishes, at 27 C."""
    n = temperature_law(result, "n", 27.0)
    step = 1.0
    dn_dt = (temperature_law(result, "n", 27.0 + step) - temperature_law(result, "n", 27.0 - step)) \
        / (2.0 * step)
    return float(acm.F_inv(-result["kvt"] / (acm.U_TR * (n + acm.T_R * dn_dt))))


def reach(result, sweeps):
    """Highest level that the diode sweep carries at every temperature."""
    s = result["w"] / result["l"]
    return min(float(sweeps[point["temp"]]["diode"][1].max()) / (s * point["isq"]) for point in result["point"])


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def check(job):
    committed = fit.read_result(HERE / f"{job.name}.toml")
    sweeps = fit.run(job)
    window = tuple(committed["n_window"])
    for point, again in zip(committed["point"], n_points(committed, sweeps, window)):
        if abs(point["n"] - again["n"]) > 1e-9:
            raise StudyError(f"{job.name} at {point['temp']:g} C: the sweeps give n = {again['n']:.6f} over "
                             f"{window}, the committed fit {point['n']:.6f}")

    predicted = eq11(committed)
    swept = vref_sweeps.unit_zero_tc(committed, job.corner, predicted, vref_sweeps.PMOS_FACTORS)
    row = {"corner": job.corner, "reach": reach(committed, sweeps), "swept": swept, "window": window,
           "fitted": {"level": predicted, "n": temperature_law(committed, "n", 27.0), "settled": 0.0}}
    for width in WIDTHS:
        level, points, settled = settle(committed, sweeps, width, predicted, eq11)
        row[width] = {"level": level, "n": temperature_law({**committed, "point": points}, "n", 27.0),
                      "settled": settled}
    level, points, settled = settle(committed, sweeps, WIDTHS[0], predicted, with_dn_dt)
    changed = {**committed, "point": points}
    row["dn_dt"] = {"level": level, "n": temperature_law(changed, "n", 27.0), "settled": settled,
                    "slope": (temperature_law(changed, "n", 28.0) - temperature_law(changed, "n", 26.0))
                    / 2.0}
    return row


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main():
    settings = fit.load_settings("designs/fit.toml")
    jobs = [dataclasses.replace(job, folder=BUILD / job.name)
            for job in fit.jobs(settings, fit.kit_library(settings), BUILD) if job.device["name"] == DEVICE]
    with concurrent.futures.ProcessPoolExecutor(max_workers=settings["workers"]) as pool:
        rows = list(pool.map(check, jobs))

    low, high = rows[0]["window"]
    lines = [
        "<!-- generated by runs/fit/pmos_n_window.py; do not edit -->",
        "",
        "# PMOS model check with n fitted about the zero",
        "",
        "Written by `python3 runs/fit/pmos_n_window.py`. The diode sweeps of `wakref fit` were run again on",
        f"`{DEVICE}` at W/L = {jobs[0].w:g}/{jobs[0].l:g} um, and they give the committed n over the levels",
        f"{low:g} to {high:g} at every temperature. Equation (11) is compared with the swept zero-TC level of",
        "one diode-connected unit fed by i_F S I_SQ(T), as `tests/test_zero_tc.py` does, first with the",
        "committed n and then with n fitted over a window about the level that equation (11) gives, in",
        f"{STEPS} passes. I_SQ, V_T and k_VT are those of the committed fit, and n is given at 27 C. The sweep",
        "column is the highest level that the diode sweep (|V_G| up to 1.2 V) carries at every temperature,",
        "above which a window is cut short.",
        "",
        f"| corner | swept | sweep | n, {low:g} to {high:g} | equation (11) | ratio | n, level/2 to 2 level "
        "| equation (11) | ratio | n, level/3.16 to 3.16 level | equation (11) | ratio |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        cells = [row["corner"], f"{row['swept']:.2f}", f"{row['reach']:.0f}"]
        for key in ("fitted",) + WIDTHS:
            cells += [f"{row[key]['n']:.3f}", f"{row[key]['level']:.2f}", f"{row[key]['level'] / row['swept']:.3f}"]
        lines.append("| " + " | ".join(cells) + " |")
        print(f"{row['corner']}: swept {row['swept']:.2f}, equation (11) {row['fitted']['level']:.2f} "
              f"(ratio {row['fitted']['level'] / row['swept']:.3f}), with n about the level "
              + ", ".join(f"{row[width]['level']:.2f} (ratio {row[width]['level'] / row['swept']:.3f})"
                          for width in WIDTHS)
              + f", with dn/dT {row['dn_dt']['level']:.2f} (ratio {row['dn_dt']['level'] / row['swept']:.3f})")
    lines += [
        "",
        "Equation (11) takes n constant in T. The following table keeps the term U_T F dn/dT of equation (6),",
        "with n and dn/dT at 27 C from a quadratic in T through the n fitted over level/2 to 2 level. It is a",
        "diagnostic of the miss, not the model check.",
        "",
        "| corner | n | dn/dT (1e-4/K) | zero with dn/dT | ratio to swept | last pass |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        extended = row["dn_dt"]
        lines.append(f"| {row['corner']} | {extended['n']:.3f} | {extended['slope'] * 1e4:.2f} | "
                     f"{extended['level']:.2f} | {extended['level'] / row['swept']:.3f} | "
                     f"{extended['settled'] * 100:.2f} % |")
    worst = max(row[key]["settled"] for row in rows for key in WIDTHS)
    lines += ["", f"The last pass of every window fit moved equation (11) by at most {worst * 100:.2f} %.", ""]
    (HERE / "pmos_n_window.md").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
