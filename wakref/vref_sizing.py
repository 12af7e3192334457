# ------------------------------------------------------------------------------
# vref_sizing.py  wakref size, from specification to design file
# ------------------------------------------------------------------------------

import concurrent.futures
import time
from pathlib import Path

import numpy as np

from . import design as designs
from . import files, progress
from . import vref_equations as equations
from . import vref_sweeps as sweeps
from .fit import read_results
from .vref_equations import SizeError, fitted_at

SPREAD_ROUNDS    = 3
SPREAD_TOLERANCE = 0.03


def code_spread(design, counts, mismatch, step, workers=5):
    """Spread of the code of equation (32) of a design over mismatch, in codes and in level, and its mean code."""
    positions = sweeps.mismatch_codes(design, mismatch["samples"], mismatch["seed"], workers=workers, step=step)
    sigma_code = float(np.std(positions, ddof=1))
    per_code = (counts["i_f_high"] - counts["i_f_low"]) / (2 ** designs.BITS - 1)
    return {"positions": positions, "sigma_code": sigma_code, "sigma_level": sigma_code * per_code,
            "mean_code": float(np.mean(positions))}


# ------------------------------------------------------------------------------
# Sizing steps
# ------------------------------------------------------------------------------

def plan(spec, fits, levels, allowance, core=None):
    """The range, load and current source for the levels; core keeps the counts of an earlier plan."""
    # Before the mismatch allowance is known, the range is widened by the
    # model tolerance, so that the chain of the first rounds has a length near
    # that of the final design; the final range is the corners' spread and
    # the allowance.
    tolerance = spec.get("model_tolerance", 0.0) if allowance == 0 else 0.0
    low = min(levels.values()) * (1.0 - tolerance)
    high = max(levels.values()) * (1.0 + tolerance)
    i_fmin, i_fmax = equations.trim_range({"low": low, "high": high}, allowance)
    n_tt = fitted_at(fits["tt"], "n", 27.0)
    need = i_fmax - i_fmin
    # the rounded core reaches a step of its own; a range planned too narrow
    # for it is widened about its middle and planned again
    for _ in range(6):
        step = equations.trim_step(i_fmin, i_fmax, spec["bits"])
        margin = equations.check_eq26(step["delta"], i_fmin, spec["alpha_t_max"], n_tt)
        if core is not None:
            counts = dict(core)
            break
        counts = equations.core_counts(i_fmin, step["fixed"], spec["a"], spec["core"]["m1"], spec["core"]["m2"],
                                       spec["core"]["ratio3"], spec["bits"])
        span = (2 ** spec["bits"] - 1) * spec["a"] * counts["source"]["y"]
        if span >= need:
            break
        middle, half = (i_fmin + i_fmax) / 2.0, (i_fmax - i_fmin) / 2.0 * need / span * 1.01
        i_fmin, i_fmax = middle - half, middle + half
    # The rounded core reaches a y of its own, so the fixed part of M_V is
    # chosen again to put the middle code on the middle of the range
    a, top = spec["a"], 2 ** spec["bits"] - 1
    reached = counts["source"]["y"]
    fixed = round((i_fmin + i_fmax) / 2.0 / (a * reached) - top / 2.0)
    if fixed < 1:
        raise SizeError(f"the core's step {a * reached:.4g} leaves no fixed units for the range "
                        f"{i_fmin:.4g} to {i_fmax:.4g}")
    if fixed != step["fixed"] or core is not None:
        step = dict(step, fixed=fixed, n_total=fixed + top, delta=a * reached)
        counts["i_f_low"] = equations.load_level(reached, a, fixed)
        counts["i_f_high"] = equations.load_level(reached, a, fixed + top)
        margin = equations.check_eq26(step["delta"], counts["i_f_low"], spec["alpha_t_max"], n_tt)
    unit = spec["unit"]
    s_unit = unit["w"] / unit["l"]
    branch = counts["source"]["y"] * fitted_at(fits["tt"], "isq", 27.0) * s_unit
    hot = counts["source"]["y"] * fitted_at(fits["ff"], "isq", 80.0) * s_unit
    return {
        "levels": levels, "i_fmin": i_fmin, "i_fmax": i_fmax, "allowance": allowance, "step": step,
        "eq26_margin": margin, "eq26_bound": equations.eq26_bound(i_fmin, spec["alpha_t_max"], n_tt), "n_tt": n_tt,
        "counts": counts, "branch_tt": branch, "output_tt": spec["a"] * branch, "output_ff_hot": spec["a"] * hot,
    }


def first_prediction(spec, fits, levels, rounds=5):
    """Levels of the tool's circuit prediction for the core that a plan on them gives, until its counts repeat."""
    counts = None
    for _ in range(rounds):
        planned = plan(spec, fits, levels, 0.0)["counts"]
        if counts and all(planned[key] == counts[key] for key in ("m1", "m2", "n3", "n4")):
            break
        counts = planned
        levels = equations.circuit_zero_tc_levels(fits, counts)
    return levels


def simulated_level(job):
    """Zero-TC level of one corner, in units of the design's a y N, from the swept copy of the output branch."""
    design, corner, expected_gain, units = job
    circuit = designs.expand(design)
    # a prediction that misses the zero by more than the swept span moves the
    # span by a factor of four, at most three times
    for _ in range(4):
        gains = [expected_gain * factor for factor in (0.4, 0.55, 0.7, 0.85, 1.0, 1.2, 1.45, 1.75, 2.1, 2.6)]
        sweep = sweeps.zero_tc_sweep(circuit, gains, units, corner=corner, temps=sweeps.BOX_TEMPS)
        if np.all(sweep["slope"] > 0):
            expected_gain /= 4.0
        elif np.all(sweep["slope"] <= 0):
            expected_gain *= 4.0
        else:
            break
    current = sweeps.zero_crossing(sweep)
    gain = float(np.interp(current, sweep["current"], sweep["gain"]))
    return corner, gain


def wide_level(spec, planned, source, units=50, factors=(0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.85, 1.0, 1.2, 1.45)):
    """Zero-TC level at tt of the planned design over a wide span below and about its plan."""
    design = design_of(spec, planned, source)
    y, a = planned["counts"]["source"]["y"], spec["a"]
    branch_units = design["mirror"]["m1"]
    expected = planned["levels"]["tt"] / (a * y) * branch_units * a / units
    sweep = sweeps.zero_tc_sweep(designs.expand(design), [expected * factor for factor in factors], units,
                                 temps=sweeps.BOX_TEMPS)
    current = sweeps.zero_crossing(sweep)
    gain = float(np.interp(current, sweep["current"], sweep["gain"]))
    return a * y * gain * units / (branch_units * a)


def simulated_levels(spec, planned, source, units=50, workers=5, step="size"):
    """Zero-TC levels of the design at every corner, by the sweep of the zero-TC check."""
    design = design_of(spec, planned, source)
    y, a = planned["counts"]["source"]["y"], spec["a"]
    branch_units = design["mirror"]["m1"]
    jobs = []
    for corner, level in planned["levels"].items():
        expected = level / (a * y) * branch_units * a / units
        jobs.append((design, corner, expected, units))
    found = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulated_level, job) for job in jobs]
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            corner, gain = future.result()
            found[corner] = gain
            progress.report(step, done, len(jobs), f"zero-TC sweep at {corner}")
    found = {corner: found[corner] for corner in planned["levels"]}
    # the copy carries gain / branch_units of I into `units` units, the output a I into N0 units
    return {corner: a * y * gain * units / (branch_units * a) for corner, gain in found.items()}


def design_key(planned):
    counts = planned["counts"]
    return tuple(counts[key] for key in ("m1", "m2", "n3", "n4")) + (planned["step"]["fixed"],)


def settle(spec, fits, levels, allowance, source, history, rounds=6, tolerance=0.02):
    """Plan, sweep the planned core, and plan again until its zero-TC levels move by under 2 %.

    Rounded unit counts can make the rounds alternate between designs. When a
    plan repeats a design already swept, its core is kept with its own swept
    levels, and its fixed units are centred on them. The swept chain is a
    copy apart from M_V, so its levels do not move with the fixed units."""
    seen = {}
    for index in range(rounds):
        planned = plan(spec, fits, levels, allowance)
        key = design_key(planned)
        if key in seen:
            swept, earlier = seen[key]
            print(f"size: round {index + 1} plans the design of an earlier round again (M1 to M4 {key[:4]}, "
                  f"{key[4]} fixed units); its core is kept with its swept levels and M_V is centred on them",
                  flush=True)
            return swept, plan(spec, fits, swept, allowance, core=earlier["counts"])
        print(f"size: round {index + 1} of at most {rounds}, zero-TC sweeps at {len(planned['levels'])} corners",
              flush=True)
        swept = simulated_levels(spec, planned, source, step=f"size: round {index + 1} of at most {rounds}")
        seen[key] = (swept, planned)
        history.append(swept)
        change = max(abs(swept[corner] / levels[corner] - 1.0) for corner in swept)
        levels = swept
        print("size: swept zero-TC levels " + ", ".join(f"{corner} {level:.3f}" for corner, level in swept.items()),
              flush=True)
        print(f"size: round {index + 1} moved the zero-TC levels by {change * 100:.1f} %, "
              f"{'settled' if change < tolerance else f'at most {rounds - index - 1} rounds left'}", flush=True)
        if change < tolerance:
            return levels, plan(spec, fits, levels, allowance)
    raise SizeError(f"zero-TC levels still moved by {change * 100:.1f} % after {rounds} rounds of sizing")


def design_of(spec, planned, source):
    counts, step = planned["counts"], planned["step"]
    design = {
        "cell": "vref",
        "origin": f"sized by 'wakref size' from {source}",
        "unit": dict(spec["unit"]),
        "pmos_unit": dict(spec["pmos_unit"]),
        "core": {
            "m1": {"parallel": counts["m1"]},
            "m2": {"parallel": counts["m2"]},
            "m3": {"series": counts["n3"]},
            "m4": {"series": counts["n4"]},
            **{name: dict(entry) for name, entry in spec["cascodes"].items()},
        },
        "load": {"fixed": step["fixed"], "segments": step["segments"]},
    }
    for table in files.SPEC_PASSED:
        design[table] = dict(spec[table])
    return designs.check(design, source)


def size_reference(spec_path="designs/vref_spec.toml", design_path="designs/vref.toml", report="runs/size",
                   command="wakref size"):
    spec = files.read_spec(spec_path)
    fits = read_results(spec["fits"], spec["device"], spec["corners"], spec["unit"])
    eq11 = equations.zero_tc_levels(fits)
    predicted = first_prediction(spec, fits, eq11)

    # The prediction can miss the swept level by more than one sweep spans,
    # for example when the mirror's branches run at unequal V_SD, which it
    # leaves out, so its levels are scaled by one wide sweep at tt first
    # The wide sweep alone took 118 s at commit 007e6b7 on one free core
    # (designs/vref_spec.toml, taskset -c 6).
    print("size: one wide zero-TC sweep at tt to scale the prediction, one ngspice run of 10 gains "
          "that took 2 min on one core last time", flush=True)
    started = time.monotonic()
    swept_tt = wide_level(spec, plan(spec, fits, predicted, 0.0), spec_path)
    scale = swept_tt / predicted["tt"]
    print(f"size: swept {swept_tt:.3f} at tt against {predicted['tt']:.3f} predicted, scale {scale:.3f}, "
          f"in {(time.monotonic() - started) / 60:.1f} min", flush=True)
    raw, predicted = predicted, {corner: level * scale for corner, level in predicted.items()}

    # zero-TC levels of the real core; the core follows the range, so sweep until they settle
    history = []
    levels, _ = settle(spec, fits, predicted, 0.0, spec_path, history)

    # Mismatch allowance. The code of equation (32) is simulated for each
    # sample, as the tc bench trims it, and its spread is turned into a level
    # by the step of that design. A range widened by the allowance shortens
    # the chain, which spreads the level a little more, so the sized design
    # is simulated again and sized anew while its spread grows by over 3 %.
    mismatch = spec["mismatch"]
    planned = plan(spec, fits, levels, 0.0)
    spreads = []
    for attempt in range(1, SPREAD_ROUNDS + 1):
        spread = code_spread(design_of(spec, planned, spec_path), planned["counts"], mismatch,
                             f"size: code of equation (32) over {mismatch['samples']} mismatch samples, "
                             f"design {attempt} of at most {SPREAD_ROUNDS}")
        spreads.append(spread)
        print(f"size: design {attempt} spreads the code by {spread['sigma_code']:.2f} codes "
              f"({spread['sigma_level']:.4f} in level), mean code {spread['mean_code']:.1f}", flush=True)
        if attempt > 1 and spread["sigma_level"] <= spreads[-2]["sigma_level"] * (1.0 + SPREAD_TOLERANCE):
            break
        # the last design is judged on its own spread by the centring check below
        if attempt == SPREAD_ROUNDS:
            print(f"size: the spread still moves after {SPREAD_ROUNDS} designs; the last is judged on its own "
                  f"spread", flush=True)
            break
        allowance = mismatch["sigmas"] * spread["sigma_level"]
        levels, final = settle(spec, fits, levels, allowance, spec_path, history)
        planned = final
    design = design_of(spec, final, spec_path)
    circuit = designs.expand(design)

    # hot-end leakage of the load at the trimmed code
    code = spec["leakage"].get("code", 31)
    print("size: load leakage at ff and 80 C", flush=True)
    leakage = sweeps.leakage_shift(circuit, code, final["output_ff_hot"])
    eq30 = equations.eq30_current(leakage["leak"], 0.0, final["step"]["delta"], final["i_fmax"])
    final.update({"spreads": spreads, "leakage": leakage, "eq30_current": eq30,
                  "eq11": eq11, "predicted": raw, "scale": scale, "swept_tt": swept_tt, "history": history})
    if leakage["shift"] > spec["leakage"]["shift_max"]:
        raise SizeError(f"load leakage moves VREF by {leakage['shift'] * 1e3:.3f} mV at ff and 80 C, over "
                        f"{spec['leakage']['shift_max'] * 1e3:.3f} mV; widen the unit to raise the current")
    # The floor stands in for the noise study. A design under it is written
    # with the miss in its origin and in the report, and the command still
    # fails, so the miss stays a listed one until the study sets the current.
    floor_miss = None
    if final["branch_tt"] < spec.get("branch_current_min", 0.0):
        floor_miss = (f"branch current {final['branch_tt'] * 1e9:.2f} nA at tt is under "
                      f"{spec['branch_current_min'] * 1e9:.2f} nA; widen the unit")
    final["floor_miss"] = floor_miss

    # the sized core must hold every corner's zero-TC level inside its range
    low, high = final["counts"]["i_f_low"], final["counts"]["i_f_high"]
    outside = {corner: level for corner, level in levels.items() if not low < level < high}
    if outside:
        raise SizeError(f"zero-TC levels {outside} of the sized core fall outside its trim range "
                        f"{low:.2f} to {high:.2f}")

    # every swept zero four standard deviations of the code inside either end
    centring = equations.trim_codes(levels, low, high, spreads[-1]["sigma_level"], mismatch["sigmas"])
    final["centring"] = centring

    if floor_miss:
        design["origin"] += f"; MISS: {floor_miss}"
    write_design(design_path, design, spec_path, command)
    write_report(Path(report), final, spec, spec_path, command)
    if floor_miss:
        raise SizeError(f"{floor_miss}; {design_path} and {report} are written with this miss")
    return final, design


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def written_by(command, source):
    return f"Written by '{command}' from {source}. Do not edit."


def write_design(path, design, source, command):
    files.write_toml(path, "sized reference, generated", design, written_by(command, source))


def write_report(folder, final, spec, source, command):
    folder.mkdir(parents=True, exist_ok=True)
    counts, step, leak = final["counts"], final["step"], final["leakage"]
    figures = {
        "zero_tc_level_eq11": {corner: float(level) for corner, level in final["eq11"].items()},
        "zero_tc_level_predicted": {corner: float(level) for corner, level in final["predicted"].items()},
        "wide_sweep_tt": final["swept_tt"], "prediction_scale": final["scale"],
        "zero_tc_code": {corner: float(code) for corner, code in final["centring"]["codes"].items()},
        "code_sigma": final["centring"]["sigma_code"],
        "zero_tc_level_rounds": [{corner: float(level) for corner, level in swept.items()}
                                 for swept in final["history"]],
        "n_tt_27": final["n_tt"],
        "code_spread_rounds": [{"sigma_code": item["sigma_code"], "sigma_level": item["sigma_level"],
                                "mean_code": item["mean_code"]} for item in final["spreads"]],
        "code_positions": [float(value) for value in final["spreads"][-1]["positions"]],
        "allowance": final["allowance"],
        "i_fmin": final["i_fmin"], "i_fmax": final["i_fmax"],
        "delta_i_f": step["delta"], "n_total": step["n_total"], "fixed": step["fixed"],
        "eq26_bound": final["eq26_bound"], "eq26_margin": final["eq26_margin"],
        "core": {"m1": counts["m1"], "m2": counts["m2"], "m3": counts["n3"], "m4": counts["n4"]},
        "design_levels": counts["design"], "reached_levels": counts["source"],
        "load_level_code0": counts["i_f_low"], "load_level_code63": counts["i_f_high"],
        "branch_current_tt": final["branch_tt"], "output_current_tt": final["output_tt"],
        "output_current_ff_hot": final["output_ff_hot"],
        "leakage_shift": leak["shift"], "leakage_current": leak["leak"], "eq30_current": final["eq30_current"],
    }
    files.write_toml(folder / "report.toml", "sizing figures, generated", figures, written_by(command, source))
    rows = [
        ("zero-TC levels by equation (11)", ", ".join(f"{corner} {level:.2f}"
                                                      for corner, level in final["eq11"].items())),
        ("zero-TC levels predicted for the drawn core", ", ".join(f"{corner} {level:.2f}"
                                                                  for corner, level in final["predicted"].items())),
        ("wide sweep at tt and the scale it gives the prediction", f"{final['swept_tt']:.2f}, {final['scale']:.3f}"),
        *((f"zero-TC levels swept, round {index + 1}", ", ".join(f"{corner} {level:.2f}"
                                                                 for corner, level in swept.items()))
          for index, swept in enumerate(final["history"])),
        ("model tolerance of the rounds before the allowance", f"{spec.get('model_tolerance', 0.0) * 100:.0f} %"),
        *((f"code of equation (32) over mismatch, design {index + 1}",
           f"mean {item['mean_code']:.1f}, standard deviation {item['sigma_code']:.2f} codes, "
           f"{item['sigma_level']:.4f} in level ({len(item['positions'])} samples at tt, seed "
           f"{spec['mismatch']['seed']})")
          for index, item in enumerate(final["spreads"])),
        (f"mismatch allowance, {spec['mismatch']['sigmas']:g} sigma", f"{final['allowance']:.3f}"),
        ("trim range i_FMIN to i_FMAX", f"{final['i_fmin']:.3f} to {final['i_fmax']:.3f}"),
        ("step delta i_F", f"{step['delta']:.4f}"),
        ("equation (26) bound and margin", f"{final['eq26_bound']:.4f}, {final['eq26_margin']:.4f}"),
        ("N_T and fixed units", f"{step['n_total']}, {step['fixed']}"),
        ("M1, M2, M3, M4", f"{counts['m1']}P, {counts['m2']}P, {counts['n3']}S, {counts['n4']}S"),
        ("i_F1, i_F2, i_F3, i_F4 reached", ", ".join(f"{counts['source'][key]:.4g}"
                                                     for key in ("i_f1", "i_f2", "i_f3", "i_f4"))),
        ("load level at codes 0 and 63", f"{counts['i_f_low']:.3f}, {counts['i_f_high']:.3f}"),
        ("code of the swept zero-TC level", ", ".join(f"{corner} {code:.1f}"
                                                      for corner, code in final["centring"]["codes"].items())),
        ("standard deviation of the code", f"{final['centring']['sigma_code']:.2f} codes, room "
                                           f"{final['centring']['room']:.1f} codes either side of 31.5"),
        ("branch current at tt, 27 C", f"{final['branch_tt'] * 1e9:.3f} nA"
                                       + (f" (MISS: under the floor of {spec['branch_current_min'] * 1e9:.2f} nA)"
                                          if final.get("floor_miss") else "")),
        ("output current at tt, 27 C", f"{final['output_tt'] * 1e9:.3f} nA"),
        ("output current at ff, 80 C", f"{final['output_ff_hot'] * 1e9:.3f} nA"),
        ("load leakage at ff, 80 C", f"{leak['leak'] * 1e12:.2f} pA"),
        ("VREF shift by that leakage", f"{leak['shift'] * 1e6:.2f} uV (limit "
                                       f"{spec['leakage']['shift_max'] * 1e6:.0f} uV)"),
        ("bias current of equation (30)", f"{final['eq30_current'] * 1e9:.3f} nA"),
    ]
    text = ["<!-- generated by the sizing command below; do not edit -->", "", "# Sizing of vref", "",
            f"Written by `{command}` from `{source}` and the fits in `{spec['fits']}`.", "",
            "| figure | value |", "|---|---|"]
    text += [f"| {name} | {value} |" for name, value in rows]
    (folder / "README.md").write_text("\n".join(text) + "\n")
