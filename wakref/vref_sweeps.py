# ------------------------------------------------------------------------------
# vref_sweeps.py  ngspice sweeps of vref behind its sizing
# ------------------------------------------------------------------------------

import concurrent.futures

import numpy as np

from . import WakrefError, measure, netlist, progress, spice
from . import design as designs
from .vref_equations import temperature_law


class SimError(WakrefError):
    pass


def run(deck, name, folder=None):
    return spice.run_values(deck, name, SimError, folder)


def trim_sources(code, vdd):
    return [f"VT{bit} trim{bit} 0 {vdd if (code >> bit) & 1 else 0}" for bit in range(designs.BITS)]


def reference_deck(circuit, title, corner, vdd, code, control):
    ports = " ".join(["vdd", "0", "vref"] + [f"trim{bit}" for bit in range(designs.BITS)])
    return "\n".join([
        f"* {title}",
        f".lib {spice.library()} {corner}",
        netlist.spice(circuit),
        f"Vdd vdd 0 {vdd}",
        *trim_sources(code, vdd),
        f"X1 {ports} vref",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Slopes over the box
# ------------------------------------------------------------------------------

# The tc bench trims by the least-squares lines over -20 to 80 C in 5 C steps.
# The slope at 27 C alone put the zero-TC code about four codes above the
# code that the bench picks, because VREF is not a parabola in T.
BOX_TEMPS = tuple(float(temp) for temp in range(-20, 81, 5))
TOP       = 2 ** designs.BITS - 1


def fitted_slopes(table, temps):
    """Least-squares slope of each row of table over temps."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != len(temps) or len(temps) < 2:
        raise SimError(f"slopes: {table.shape} values do not fit {len(temps)} temperatures")
    centred = np.asarray(temps, dtype=float) - np.mean(temps)
    return (table - table.mean(axis=1, keepdims=True)) @ centred / np.dot(centred, centred)


# ------------------------------------------------------------------------------
# Code of equation (32) over mismatch
# ------------------------------------------------------------------------------

def code_positions(temps, low, high):
    """Unrounded code of equation (32) of each row of the sweeps at codes 0 and 63.

    V-hat-0 is where the least-squares lines of the two codes cross, and
    V_out,MIN and V_out,MAX are VREF at 27 C. The step is their mean step,
    where the tc bench measures the steps. The position is not rounded or
    held to 0 to 63, so that its spread is not clipped."""
    low, high = np.atleast_2d(np.asarray(low, dtype=float)), np.atleast_2d(np.asarray(high, dtype=float))
    if low.shape != high.shape or low.shape[1] != len(temps):
        raise SimError(f"codes: sweeps of {low.shape} and {high.shape} do not fit {len(temps)} temperatures")
    if not np.all(np.isfinite(low)) or not np.all(np.isfinite(high)):
        raise SimError("codes: a sweep holds a value that is not a number")
    positions = []
    for row_low, row_high in zip(low, high):
        try:
            estimate, _ = measure.vhat0(temps, row_low, row_high)
        except measure.MeasureError as error:
            raise SimError(f"codes: {error}") from None
        vout_min = float(np.interp(measure.ROOM, temps, row_low))
        vout_max = float(np.interp(measure.ROOM, temps, row_high))
        if not vout_max > vout_min:
            raise SimError(f"codes: VREF at code {TOP} ({vout_max * 1e3:.4f} mV) is not above VREF at code 0 "
                           f"({vout_min * 1e3:.4f} mV)")
        positions.append((estimate - vout_min) / ((vout_max - vout_min) / TOP))
    return np.array(positions)


def mismatch_sweeps(job):
    """VREF over temps at codes 0 and 63 for each sample of one fixed-seed ngspice run."""
    design, samples, seed, corner, vdd, temps = job
    circuit = designs.expand(design)
    control = [f"setseed {seed}", "let sample = 0", f"while sample < {samples}", "  reset"]
    for code in (0, TOP):
        control += [f"  alter VT{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(designs.BITS)]
        control += [f"  dc temp {temps[0]:g} {temps[-1]:g} {temps[1] - temps[0]:g}", "  let sweep = v(vref)",
                    "  let point = 0", f"  while point < {len(temps)}", "    let vout = sweep[point]",
                    "    print vout", "    let point = point + 1", "  end"]
    control += ["  let sample = sample + 1", "end"]
    deck = reference_deck(circuit, "code of equation (32) over mismatch", f"{corner}_mm", vdd, 0, control)
    values = run(deck, f"codes_{seed}").get("vout", [])
    if len(values) != samples * 2 * len(temps):
        raise SimError(f"codes_{seed}: {len(values)} values of VREF, expected {samples * 2 * len(temps)}")
    table = np.array(values).reshape(samples, 2, len(temps))
    return table[:, 0, :], table[:, 1, :]


def mismatch_codes(design, samples, seed, corner="tt", vdd=1.5, temps=BOX_TEMPS, per_run=20, workers=1,
                   step="size"):
    """Unrounded code of equation (32) of each fixed-seed mismatch sample.

    The samples run in ngspice runs of per_run samples each, run k with the
    seed 1000 seed + k, so the draw does not depend on the count of workers."""
    runs = [(design, min(per_run, samples - start), 1000 * seed + index, corner, vdd, temps)
            for index, start in enumerate(range(0, samples, per_run))]
    found = [None] * len(runs)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(mismatch_sweeps, job): index for index, job in enumerate(runs)}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            found[futures[future]] = future.result()
            progress.report(step, done, len(runs), f"mismatch run of {runs[futures[future]][1]} samples")
    low = np.concatenate([sweeps[0] for sweeps in found])
    high = np.concatenate([sweeps[1] for sweeps in found])
    return code_positions(temps, low, high)


# ------------------------------------------------------------------------------
# Hot-end leakage of the load
# ------------------------------------------------------------------------------

def load_chain(circuit, code, current, drawn=True):
    """The load and its switches at one code, fed by an ideal current; bulk on its own node."""
    lines = [f"IV 0 vref DC {current:.6e}", "VSUB sub 0 0"]
    for strip in circuit.strips:
        if not strip.name.startswith(("MV", "SW")):
            continue
        for device in designs.strip_devices(strip):
            if device.name.startswith("SW"):
                bit = int(device.name[2])
                if (code >> bit) & 1:
                    if not drawn:
                        continue
                    gate = "0"
                else:
                    gate = "vdd"
            else:
                gate = device.gate
            junctions = (f" ad={device.ad:g} as={device.as_:g} pd={device.pd:g} ps={device.ps:g}" if drawn
                         else " ad=0 as=0 pd=0 ps=0")
            nets = [net.lower() if net != "VSS" else "0" for net in (device.drain, device.source)]
            lines.append(f"X{device.name} {nets[0]} {gate.lower()} {nets[1]} sub {device.model} "
                         f"w={device.w:g} l={device.l:g}{junctions}")
    return lines


def leakage_shift(circuit, code, current, corner="ff", temp=80.0, vdd=1.8):
    """VREF of the load with its drawn junctions and off switches, less VREF without them."""
    result = {}
    for drawn in (True, False):
        deck = "\n".join([
            "* load leakage at the hot end",
            f".lib {spice.library()} {corner}",
            f".temp {temp:g}",
            f"Vdd vdd 0 {vdd}",
            *load_chain(circuit, code, current, drawn),
            ".control",
            "set num_threads=1",
            "op",
            "print v(vref)",
            "print i(vsub)",
            ".endc",
            ".end",
            "",
        ])
        values = run(deck, "leakage")
        result[drawn] = (values["v(vref)"][0], abs(values["i(vsub)"][0]))
    return {"shift": result[False][0] - result[True][0], "vref": result[True][0], "leak": result[True][1]}


# ------------------------------------------------------------------------------
# Zero-TC level by a swept copy of the output branch
# ------------------------------------------------------------------------------

def zero_tc_sweep(circuit, gains, units, corner="tt", vdd=1.5, temps=(22.0, 27.0, 32.0)):
    """Slope of a unit-geometry chain fed by a copy of the output branch, for each gain.

    The slope is the least-squares one over temps, and the current and VREF
    are those at 27 C.

    The core runs as drawn, with its own output branch and load held at code 0
    so that the start-up senses a live VREF. The copy is one stack of PMOS
    units, whose multiplier is the gain against one stack of the mirror."""
    unit, punit = circuit.design["unit"], circuit.design["pmos_unit"]
    lines = ["* zero-TC sweep", f".lib {spice.library()} {corner}", ".param gain=1"]
    for strip in circuit.strips:
        if strip.name.startswith("INV"):
            continue
        for device in designs.strip_devices(strip):
            nets = []
            for net in (device.drain, device.gate, device.source, device.body):
                nets.append("0" if net == "VSS" else "vdd" if net.startswith("SWG") else net.lower())
            lines.append(f"X{device.name} {' '.join(nets)} {device.model} w={device.w:g} l={device.l:g} "
                         f"ad={device.ad:g} as={device.as_:g} pd={device.pd:g} ps={device.ps:g}")
    series = punit["series"]
    for index in range(series):
        upper = "vdd" if index == 0 else f"copy{index}"
        lower = "out" if index == series - 1 else f"copy{index + 1}"
        lines.append(f"XCOPY{index} {lower} gp {upper} vdd {punit['model']} w={punit['w']:g} l={punit['l']:g} m={{gain}}")
    previous = "out"
    for index in range(units):
        following = "bottom" if index == units - 1 else f"chain{index}"
        lines.append(f"XCHAIN{index} {previous} out {following} 0 {unit['model']} w={unit['w']:g} l={unit['l']:g}")
        previous = following
    lines += ["VBOTTOM bottom 0 0", f"Vdd vdd 0 {vdd}", ".control", "set num_threads=1"]
    for gain in gains:
        lines.append(f"alterparam gain={gain:g}")
        lines.append("reset")
        for temp in temps:
            lines += [f"option temp={temp:g}", "op", "print v(out)"]
        lines += ["option temp=27", "op", "let out27 = v(out)", "print out27", "print i(vbottom)"]
    lines += [".endc", ".end", ""]
    values = run("\n".join(lines), "zero_tc")
    out, current = values.get("v(out)", []), values.get("i(vbottom)", [])
    out27 = values.get("out27", [])
    if len(out) != len(gains) * len(temps) or len(current) != len(gains) or len(out27) != len(gains):
        raise SimError("zero_tc: fewer values than gains and temperatures")
    out = np.array(out).reshape(len(gains), len(temps))
    return {"gain": np.array(gains, dtype=float), "slope": fitted_slopes(out, temps),
            "current": np.abs(np.array(current)), "vout": np.array(out27)}


def unit_zero_tc_sweep(fit, levels, corner, temps=(22.0, 27.0, 32.0)):
    """Slope of one diode-connected unit fed by an ideal level S I_SQ(T) that follows the fitted I_SQ(T).

    The current enters node d, which is the drain and gate of an NMOS and
    the source and body of a PMOS, so v(d) is V_GS or V_SG."""
    s = fit["w"] / fit["l"]
    terminals = {"nfet": "d d 0 0", "pfet": "0 0 d d"}
    kind = [name for name in terminals if name in fit["model"]]
    if len(kind) != 1:
        raise SimError(f"unit_zero_tc: {fit['model']} is neither an nfet nor a pfet")
    lines = [
        "* zero-TC sweep of one unit",
        f".lib {spice.library()} {corner}",
        "IU 0 d DC 1n",
        f"XU {terminals[kind[0]]} {fit['model']} w={fit['w']:g} l={fit['l']:g}",
        ".control",
        "set num_threads=1",
    ]
    for level in levels:
        for temp in temps:
            current = level * s * temperature_law(fit, "isq", temp, log=True)
            lines += [f"option temp={temp:g}", f"alter IU dc={current:.6e}", "op", "print v(d)"]
    lines += [".endc", ".end", ""]
    out = run("\n".join(lines), "unit_zero_tc").get("v(d)", [])
    if len(out) != len(levels) * len(temps):
        raise SimError(f"unit_zero_tc: {len(out)} values, expected {len(levels) * len(temps)}")
    out = np.array(out).reshape(len(levels), len(temps))
    return {"slope": (out[:, -1] - out[:, 0]) / (temps[-1] - temps[0]), "current": np.array(levels, dtype=float)}


# Equation (11) lies 1.4 to 1.9 times over the zero of the PMOS unit, so its
# grid reaches further below the prediction than the default one.
PMOS_FACTORS = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.25, 1.5)


def unit_zero_tc(fit, corner, predicted, factors=(0.5, 0.65, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5, 2.0)):
    """Swept zero-TC level of one unit around a predicted level."""
    return float(zero_crossing(unit_zero_tc_sweep(fit, [predicted * factor for factor in factors], corner)))


def chain_zero_tc(circuit, fit, corner, predicted, units=50, factors=(0.5, 0.65, 0.8, 0.9, 1.0, 1.1, 1.25, 1.5, 2.0)):
    """Swept zero-TC level of the chain fed by the drawn core, in units of S_U I_SQ(27 C) / units.

    The gains of the copy are placed about the predicted level by the
    simulated current of one M1 unit at 27 C. Every corner runs at 1.5 V, as
    the sweeps of the sizing do."""
    unit = circuit.design["unit"]
    isq = temperature_law(fit, "isq", 27.0, log=True)
    s_unit = unit["w"] / unit["l"]
    probe = f"@m.x1.xm1_1_1.m{unit['model']}[id]"
    values = run(reference_deck(circuit, "branch current", corner, 1.5, 0, ["option temp=27", "op",
                                                                            f"print {probe}"]), "branch")
    per_unit = abs(values[probe.lower()][0])
    expected = predicted * s_unit * isq / units / per_unit
    sweep = zero_tc_sweep(circuit, [expected * factor for factor in factors], units, corner=corner)
    return float(zero_crossing(sweep) * units / (s_unit * isq))


def zero_crossing(sweep):
    """Current at which the slope crosses zero, by linear interpolation between neighbours."""
    slopes, currents = sweep["slope"], sweep["current"]
    for index in range(len(slopes) - 1):
        if slopes[index] <= 0 < slopes[index + 1]:
            fraction = -slopes[index] / (slopes[index + 1] - slopes[index])
            return currents[index] + fraction * (currents[index + 1] - currents[index])
    raise SimError(f"zero_tc: the slope does not cross zero over the swept gains ({slopes})")
