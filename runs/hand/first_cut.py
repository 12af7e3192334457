#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# first_cut.py  hand calculation of vref beside an operating point
# ------------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from wakref import kit  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
COMMAND = "python3 runs/hand/first_cut.py"

BOLTZMANN_OVER_Q = 8.617333e-5
TEMPERATURE      = 300.15
VDD              = 1.5
I_F_POINT        = 3.0

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# contacted tap at a strip end, as drawn by wakref layout
TAP = 0.45

# ------------------------------------------------------------------------------
# ACM relations
# ------------------------------------------------------------------------------


def acm_f(i_f):
    root = np.sqrt(1.0 + i_f)
    return root - 2.0 + np.log(root - 1.0)


def ratio(entry):
    return entry.get("parallel", 1) / entry.get("series", 1)


def inversion_levels(x, ratios):
    r1, r2, r3, r4 = ratios
    i_f3 = x / r3
    return x / r1, x / r2, i_f3, i_f3 + 2.0 * x / r4


def solve_core(ratios):
    """Bisection on log x of equation (17), with the levels of equation (14)."""
    def residual(x):
        i_f1, i_f2, i_f3, i_f4 = inversion_levels(x, ratios)
        return acm_f(i_f1) - acm_f(i_f2) - acm_f(i_f4) + acm_f(i_f3)

    low, high = np.log(1e-6), np.log(1e3)
    if residual(np.exp(low)) * residual(np.exp(high)) > 0:
        sys.exit("equation (17) has no root for these unit ratios")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if residual(np.exp(low)) * residual(np.exp(middle)) <= 0:
            high = middle
        else:
            low = middle
    return np.exp(0.5 * (low + high))

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------


def run_deck(name, scratch, values=None):
    fills = {"$PDK_ROOT": str(kit.root()), "$REPO_ROOT": str(ROOT), **(values or {})}
    text = (HERE / name).read_text()
    for key, value in fills.items():
        text = text.replace(key, value)
    left = sorted(set(re.findall(r"\$[A-Z][A-Z_]*", text)))
    if left:
        sys.exit(f"{name}: no value for {' '.join(left)}")
    (scratch / name).write_text(text)
    (scratch / ".spiceinit").write_text(SPICEINIT)

    result = subprocess.run(["ngspice", "-b", name], cwd=scratch, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (scratch / f"{name}.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {name}:\n" + "\n".join(log.splitlines()[-20:]))
    return log


def extract_isq(sweep, s_unit):
    """I_SQ from the point where gm/ID falls to 2/3 of its weak-inversion peak (i_f = 3)."""
    gate, current = sweep[:, 0], sweep[:, 1]
    gm_over_id = np.gradient(np.log(current), gate)
    peak = int(np.argmax(gm_over_id))
    target = gm_over_id[peak] * 2.0 / (1.0 + np.sqrt(1.0 + I_F_POINT))
    if not np.any(gm_over_id[peak:] < target):
        sys.exit("isq.sp does not reach i_f = 3, extend the gate sweep")
    above = peak + int(np.argmax(gm_over_id[peak:] < target))
    bracket = slice(above - 1, above + 1)
    v_point = np.interp(target, gm_over_id[bracket][::-1], gate[bracket][::-1])
    i_point = np.exp(np.interp(v_point, gate, np.log(current)))
    return i_point / (I_F_POINT * s_unit), v_point, gm_over_id[peak]


def fitted_isq(device):
    """I_SQ of the ACM fit at tt, interpolated to 27 C between its neighbouring points."""
    fit = tomllib.loads((ROOT / "runs" / "fit" / f"{device}-tt.toml").read_text())
    points = sorted(fit["point"], key=lambda point: point["temp"])
    temps = [point["temp"] for point in points]
    return float(np.exp(np.interp(TEMPERATURE - 273.15, temps, [np.log(point["isq"]) for point in points])))


def operating_points(log):
    points = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["trim"]:
            values = dict(zip(fields[0::2], fields[1::2]))
            code = 0 if float(values.pop("trim")) == 0.0 else 63
            points[code] = {key: float(value) for key, value in values.items()}
    if set(points) != {0, 63}:
        sys.exit("op.sp did not print both trim codes")
    return points

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------


def table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
             for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def main():
    design = tomllib.loads((ROOT / "designs/vref.toml").read_text())
    core, mirror, load = design["core"], design["mirror"], design["load"]
    unit = design["unit"]
    s_unit = unit["w"] / unit["l"]
    u_t = BOLTZMANN_OVER_Q * TEMPERATURE

    # core levels
    ratios = [ratio(core[name]) for name in ("m1", "m2", "m3", "m4")]
    x = solve_core(ratios)
    i_f1, i_f2, i_f3, i_f4 = inversion_levels(x, ratios)
    v_x_hand = u_t * (acm_f(i_f1) - acm_f(i_f2))

    # mirror gains and load lengths
    gain = mirror["output"] / mirror["m2"]
    supply_factor = 3.0 + gain
    lengths = {0: load["fixed"], 63: load["fixed"] + sum(load["segments"])}

    with tempfile.TemporaryDirectory(prefix="first_cut_") as folder:
        scratch = pathlib.Path(folder)
        run_deck("isq.sp", scratch, {
            "$UNIT_MODEL": unit["model"],
            "$UNIT_W": f"{unit['w']:g}",
            "$UNIT_L": f"{unit['l']:g}",
            "$UNIT_AD": f"{unit['w'] * TAP:g}",
            "$UNIT_PD": f"{unit['w'] + 2 * TAP:g}",
        })
        sweep = np.loadtxt(scratch / "gate_sweep.dat")
        points = operating_points(run_deck("op.sp", scratch))

    i_sq_point, v_point, peak = extract_isq(sweep, s_unit)
    n_hand = 1.0 / (peak * u_t)
    i_sq = fitted_isq(unit["model"].removeprefix("sky130_fd_pr__"))

    # currents, equations (18) and (5)
    branch = ratios[1] * s_unit * i_f2 * i_sq
    output = gain * branch
    supply = supply_factor * branch
    i_fv_hand = {code: output / (i_sq * s_unit / units) for code, units in lengths.items()}
    i_fv_sim = {code: points[code]["iv"] / (i_sq * s_unit / units) for code, units in lengths.items()}
    step_hand = (i_fv_hand[63] - i_fv_hand[0]) / 63
    step_sim = (i_fv_sim[63] - i_fv_sim[0]) / 63

    hand_rows = [
        ["x = I/(I_SQ S_U)", f"{x:.4f}"],
        ["i_F1, M1", f"{i_f1:.4f}"],
        ["i_F2, M2", f"{i_f2:.4f}"],
        ["i_F3, M3", f"{i_f3:.3f}"],
        ["i_F4, M4", f"{i_f4:.3f}"],
        ["peak gm/ID of M_U", f"{peak:.2f} 1/V (n = {n_hand:.3f})"],
        ["V_G at i_f = 3", f"{v_point * 1e3:.1f} mV"],
        ["I_SQ, gm/ID point at V_DS = 1 V", f"{i_sq_point * 1e9:.1f} nA"],
        ["I_SQ, ACM fit at 27 C", f"{i_sq * 1e9:.1f} nA"],
        ["mirror gain a", f"{gain:g}"],
        ["supply factor", f"{supply_factor:g} I"],
    ]
    compare_rows = [
        ["branch current I", f"{branch * 1e9:.2f} nA", f"{points[0]['iv'] / gain * 1e9:.2f} nA (I_V/a)"],
        ["M1 current", f"{branch * 1e9:.2f} nA", f"{points[0]['i1'] * 1e9:.2f} nA"],
        ["output current I_V", f"{output * 1e9:.2f} nA", f"{points[0]['iv'] * 1e9:.2f} nA"],
        ["supply current IDD", f"{supply * 1e9:.1f} nA", f"{points[0]['idd'] * 1e9:.1f} nA"],
        ["V(X), equation (15)", f"{v_x_hand * 1e3:.1f} mV", f"{points[0]['x'] * 1e3:.1f} mV"],
        [f"i_FV, code 0 ({lengths[0]} units)", f"{i_fv_hand[0]:.2f}", f"{i_fv_sim[0]:.2f}"],
        [f"i_FV, code 63 ({lengths[63]} units)", f"{i_fv_hand[63]:.2f}", f"{i_fv_sim[63]:.2f}"],
        ["i_F step per LSB", f"{step_hand:.3f}", f"{step_sim:.3f}"],
        ["VREF, code 0", "not computed", f"{points[0]['vref'] * 1e3:.1f} mV"],
        ["VREF, code 63", "not computed", f"{points[63]['vref'] * 1e3:.1f} mV"],
        ["IDD, code 63", f"{supply * 1e9:.1f} nA", f"{points[63]['idd'] * 1e9:.1f} nA"],
    ]

    hand_table = table(["quantity", "hand value"], hand_rows)
    compare_table = table(["quantity", "hand", "op.sp, tt, 27 °C, 1.5 V"], compare_rows)
    print(hand_table)
    print()
    print(compare_table)

    device = unit["model"].removeprefix("sky130_fd_pr__")
    readme = f"""# Hand calculation of vref

Written by `{COMMAND}`, which overwrites it on every run. Run the command from the repository root.

## 1. Method

The unit ratios of M1 to M4 come from `designs/vref.toml`. Equations (14) and (17) of the paper are solved by bisection on x = I/(I_SQ S_U). I_SQ is a point estimate from `isq.sp`, a gate sweep of one {device} unit at the geometry of `designs/vref.toml` (W {unit['w']:g} µm, L {unit['l']:g} µm, V_DS 1 V, tt, 27 °C), taken where gm/ID has fallen to 2/3 of its weak-inversion peak (i_f = 3), is printed for comparison. The currents use I_SQ of the ACM fit in `runs/fit` at tt, interpolated to 27 °C. `op.sp` runs `netlist/vref.spice` at tt, 27 °C and VDD {VDD} V with every TRIM bit low (code 0) and then high (code 63). The simulated i_FV uses the simulated M_V current and the fitted I_SQ.

## 2. Hand values

The core levels and both values of I_SQ are listed in the following table.

{hand_table}

## 3. Hand against simulation

The hand figures and the operating point are compared in the following table. Rows without a code are at code 0.

{compare_table}
"""
    (HERE / "README.md").write_text(readme)


if __name__ == "__main__":
    main()
