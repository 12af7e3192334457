#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py  hand estimate of the output noise of vref
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from wakref import kit  # noqa: E402
from wakref.measure import MeasureError, read_table  # noqa: E402

COMMAND  = "python3 runs/hand/noise.py"
CONFIG   = "signoff/wakref.toml"
SIM_OUT  = "build/noisehand/sim"
WORK     = "build/noisehand/hand"
SIGNOFF  = ["signoff", "sim", CONFIG, "noise", "--corner", "tt", "--schematic",
            "--samples", "0", "--out", SIM_OUT]
RUN      = "spec/noise/tt"

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
VACUUM    = 8.8541878128e-12
F_LOW     = 1.0
F_HIGH    = 1e5
F_KNEE    = 10.0
TOLERANCE = 2.0
BIAS_SLIP = 0.02

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
PORTS = ["vdd", "vss", "vref"] + [f"trim{bit}" for bit in range(6)]


class HandError(Exception):
    pass

# ------------------------------------------------------------------------------
# Closed-form integrals
# ------------------------------------------------------------------------------


def thermal_term(pole, f_low=F_LOW, f_high=F_HIGH):
    """Integral of 1 / (1 + (f/pole)^2) over f_low .. f_high, in Hz."""
    return pole * (math.atan(f_high / pole) - math.atan(f_low / pole))


def flicker_term(pole, f_low=F_LOW, f_high=F_HIGH):
    """Integral of 1 / (f (1 + (f/pole)^2)) over f_low .. f_high."""
    return math.log(f_high / f_low) - 0.5 * math.log((1 + (f_high / pole) ** 2) / (1 + (f_low / pole) ** 2))

# ------------------------------------------------------------------------------
# Long-channel relations
# ------------------------------------------------------------------------------


def charge_levels(current, gms, gds, u_t):
    """Normalized inversion charges at source and drain from I, g_ms and g_ds."""
    ratio = gds / gms
    source = 2 * (current / (u_t * gms) - (1 - ratio)) / (1 - ratio ** 2)
    source = max(source, 0.0)
    return source, ratio * source


def long_channel_gamma(current, gm, gms, gds, u_t):
    """gamma of S = 4kT gamma gm for a long channel (charge sheet, ACM)."""
    source, drain = charge_levels(current, gms, gds, u_t)
    ratio = drain / source if source > 0 else gds / gms
    numerator = source / 3 * (1 - ratio ** 3) + (1 - ratio ** 2) / 2
    denominator = (source / 2 * (1 - ratio ** 2) + (1 - ratio)) ** 2
    return current * numerator / denominator / (u_t * gm)


def diode_capacitance(charge, slope):
    """Input capacitance of a saturated diode-connected device over C_ox W L.

    Gate charge with linearized depletion charge, plus the Ward-Dutton drain
    share of the inversion charge, because the drain is on the gate node too.
    """
    mean_rate = 2 * (charge + 1) * (charge + 3) / (3 * (charge + 2) ** 2)
    share_rate = 2 * (3 * charge ** 3 + 18 * charge ** 2 + 35 * charge + 20) / (15 * (charge + 2) ** 3)
    inversion = charge / (1 + charge) * ((1 / slope - 1) * mean_rate + share_rate)
    return (1 - 1 / slope) + inversion

# ------------------------------------------------------------------------------
# Files of the runs
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*")


def read_figures(text, names=("vn_uvrms", "noise_code")):
    """Figures of a bench's post script, every line 'name = number'."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.fullmatch(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise HandError(f"line {number} of the bench output is not 'name = number': {line.strip()!r}")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise HandError(f"the bench output has no {' and no '.join(missing)}")
    return figures


def read_raw(path):
    """Vectors of an ASCII rawfile, keyed by name without the v( ) wrapper."""
    if not path.is_file():
        raise HandError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
    if len(fields) != 3 or "Variables:" not in lines or "Values:" not in lines:
        raise HandError(f"{path.name} is not an ASCII rawfile")

    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1].lower() for index in range(count)]
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in names]

    values = []
    for line in lines[lines.index("Values:") + 1:]:
        if line.strip():
            parts = line.split()[-1].split(",")
            values.append(complex(float(parts[0]), float(parts[1])) if len(parts) == 2 else float(parts[0]))
    if len(values) != count * points:
        raise HandError(f"{path.name} holds {len(values)} values, not {count} x {points}")
    table = np.array(values).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def run_ngspice(deck, folder, environment):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{deck.stem}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise HandError(f"ngspice failed on {deck.name}, see {folder / (deck.stem + '.log')}")
    return log


def environment(init=None):
    variables = dict(os.environ, OMP_NUM_THREADS="1")
    venv = ROOT / ".venv" / "bin"
    if venv.is_dir():
        variables["PATH"] = f"{venv}{os.pathsep}{variables.get('PATH', '')}"
    if init is not None:
        variables["SPICE_USERINIT_DIR"] = str(init)
    return variables


def tail(text, count=20):
    return "\n".join(text.splitlines()[-count:])

# ------------------------------------------------------------------------------
# Sign-off run
# ------------------------------------------------------------------------------


@dataclass
class Bench:
    folder: Path
    header: list
    init: Path
    cells: Path
    vdd: float
    temp: float
    figure: float
    code: int


def run_bench():
    out = ROOT / SIM_OUT
    if out.exists():
        shutil.rmtree(out)
    result = subprocess.run(SIGNOFF, cwd=ROOT, env=environment(), capture_output=True, text=True)
    if result.returncode != 0:
        raise HandError("signoff sim failed:\n" + tail(result.stdout + result.stderr))

    folder = out / RUN
    for name in ("run.sp", "cells.spice", "post.log"):
        if not (folder / name).is_file():
            raise HandError(f"the sign-off run left no {name} in {folder}")
    init = out / "spice" / ".spiceinit"
    if not init.is_file():
        raise HandError(f"the sign-off run left no {init}")
    figures = read_figures((folder / "post.log").read_text())

    # header of the generated deck, down to its cells
    lines = (folder / "run.sp").read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise HandError("run.sp does not include cells.spice")
    header = lines[:lines.index(".include cells.spice")]
    kit_root = kit.root().resolve()
    values = {}
    for line in header:
        include = re.fullmatch(r"\.(?:include|lib)\s+(\S+).*", line)
        if include and not Path(include.group(1)).resolve().is_relative_to(kit_root):
            raise HandError(f"run.sp includes {include.group(1)}, outside PDK_ROOT {kit_root}")
        setting = re.fullmatch(r"\.(temp)\s+(\S+)|\.param\s+(vdd)=(\S+)", line)
        if setting:
            name, value = (setting.group(1), setting.group(2)) if setting.group(1) else (setting.group(3), setting.group(4))
            values[name] = float(value)
    if set(values) != {"temp", "vdd"}:
        raise HandError("run.sp sets no temperature or no vdd before its cells")

    code = figures["noise_code"]
    if code != int(code) or not 0 <= code <= 63:
        raise HandError(f"noise_code = {code:g} is not a trim code")
    return Bench(folder, header, init, folder / "cells.spice", values["vdd"], values["temp"],
                 figures["vn_uvrms"], int(code))

# ------------------------------------------------------------------------------
# Netlist and groups
# ------------------------------------------------------------------------------


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: list

    def probe(self):
        return f"@m.x1.{self.name}.m{self.model}"


GROUPS = {
    "M_V": (r"xmv\d+_\d+",    NMOS),
    "MPO": (r"xmpo_\d+_\d+",  PMOS),
    "MP1": (r"xmp1_\d+_\d+",  PMOS),
    "MP2": (r"xmp2_\d+_\d+",  PMOS),
    "MP3": (r"xmp3_\d+_\d+",  PMOS),
    "M1":  (r"xm1_\d+_\d+",   NMOS),
    "M2":  (r"xm2_\d+_\d+",   NMOS),
    "M3":  (r"xm3[a-z]_\d+",  NMOS),
    "M4":  (r"xm4[a-z]_\d+",  NMOS),
}
CORE = ("M1", "M2", "M3", "M4", "MP1", "MP2", "MP3")
LOOP_NODES = ("g34", "gp", "g12")


def read_cells(path):
    devices, capacitors, inside = [], [], False
    for line in path.read_text().splitlines():
        fields = line.lower().split()
        if fields[:2] == [".subckt", "vref"]:
            if fields[2:] != PORTS:
                raise HandError(f"the ports of vref are {' '.join(fields[2:])}")
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0].startswith("x"):
            if "cap_mim" in line:
                capacitors.append(fields[0])
            elif len(fields) >= 6 and "fet" in fields[5]:
                devices.append(Device(fields[0], fields[1:5], fields[5], line.split()[6:]))
    if not devices or not capacitors:
        raise HandError(f"no transistors or no capacitors in vref of {path}")
    return devices, capacitors


def design_counts(design, code):
    core, mirror, series = design["core"], design["mirror"], design["pmos_unit"]["series"]
    load = design["load"]["fixed"] + sum(size for bit, size in enumerate(reversed(design["load"]["segments"]))
                                          if code >> bit & 1)
    return {
        "M_V": (load, load),
        "MPO": (mirror["output"] * series, series),
        "MP1": (mirror["m1"] * series, series),
        "MP2": (mirror["m2"] * series, series),
        "MP3": (mirror["m3"] * series, series),
        "M1":  (core["m1"]["parallel"], 1),
        "M2":  (core["m2"]["parallel"], 1),
        "M3":  (core["m3"]["series"], core["m3"]["series"]),
        "M4":  (core["m4"]["series"], core["m4"]["series"]),
    }

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

VALUES = ("id", "gm", "gds", "gmbs", "cgg", "weff", "leff")


def circuit_deck(bench, devices, capacitors, members, gates):
    lines = [f"* vref at tt, {bench.vdd:g} V, {bench.temp:g} C, code {bench.code}"] + bench.header
    lines += [f".include {bench.cells.resolve()}", ""]
    lines += ["* Vdd carries AC 0 because ngspice stops the noise analysis without an",
              "* AC value on its input source. Iprobe drives VREF for the AC run.",
              "Vdd vdd 0 {vdd} AC 0"]
    lines += [f"Vtrim{bit} t{bit} 0 {{vdd*{bench.code >> bit & 1}}}" for bit in range(6)]
    lines += ["X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref", "Iprobe 0 vref DC 0 AC 1", "", ".control",
              "set filetype=ascii", "op", "write op.raw all"]

    for device in members:
        lines.append("print " + " ".join(f"{device.probe()}[{name}]" for name in VALUES))
    for device in gates:
        lines.append(f"print {device.probe()}[cgg]")
    for capacitor in capacitors:
        lines.append(f"print @c.x1.{capacitor}.c1[capacitance]")

    chain = next(device for device in members if device.model == NMOS)
    mirror = next(device for device in members if device.model == PMOS)
    lines += [f"showmod {chain.probe()[1:]} : toxe epsrox ef", f"showmod {mirror.probe()[1:]} : ef",
              "ac lin 1 1 1", "write ac.raw v(vref)",
              "alter iprobe acmag=0",
              f"noise v(vref) vdd dec 10 {F_LOW:g} {F_HIGH:g} 1", "write noise.raw all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def replica_deck(bench, members, voltages):
    lines = [f"* units of vref at their bias, drain noise currents at {F_KNEE:g} Hz and {F_HIGH:g} Hz"]
    lines += bench.header + ["", "Vin in 0 DC 0 AC 1", "Rin in 0 1k", "Gsum sum 0 sum 0 1", ""]
    for index, device in enumerate(members):
        terminals = [f"{kind}{index}" for kind in "dgsb"]
        lines.append(f"X{index} {' '.join(terminals)} {device.model} {' '.join(device.parameters)}")
        lines += [f"V{terminal} {terminal} 0 {voltages[node]:.10g}" for terminal, node in zip(terminals, device.nodes)]
        lines.append(f"F{index} 0 sum Vd{index} 1")
    lines += ["", ".control", "set filetype=ascii", "op"]
    lines += [f"print @m.x{index}.m{device.model}[id]" for index, device in enumerate(members)]
    lines += [f"noise v(sum) vin dec 1 {F_KNEE:g} {F_HIGH:g} 1", "setplot noise1", "write replica.raw all",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"@(?:m|c)\.(x\d+|x1\.x\w+)\.(?:m)?(\w+)\[(\w+)\] = (\S+)")


def printed_values(log):
    values = {}
    for line in log.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match:
            owner = match.group(1).removeprefix("x1.")
            values.setdefault(owner, {})[match.group(3)] = float(match.group(4))
    return values


def model_settings(log):
    found = re.findall(r"^\s*(toxe|epsrox|ef)\s+(\S+)\s*$", log, re.MULTILINE)
    if [name for name, _ in found] != ["toxe", "epsrox", "ef", "ef"]:
        raise HandError("showmod did not print toxe, epsrox and ef of both unit models")
    return {"toxe": float(found[0][1]), "epsrox": float(found[1][1]),
            "ef_nmos": float(found[2][1]), "ef_pmos": float(found[3][1])}


def node_voltages(raw, vdd):
    voltages = {"vss": 0.0, "vdd": vdd}
    for name, vector in raw.items():
        node = name.removeprefix("x1.")
        if "#" not in name and "." not in node:
            voltages[node] = float(vector[0].real)
    return voltages


def simulated_breakdown(raw, names):
    """Integrated simulated noise per group and part, in V^2."""
    parts = {}
    for name, vector in raw.items():
        match = re.fullmatch(r"onoise_total\.m\.x1\.(\w+)\.m\w+\.(\w+)", name)
        if not match:
            continue
        group = names.get(match.group(1), "left out")
        part = {"id": "thermal", "1overf": "flicker"}.get(match.group(2), "other")
        parts[(group, part)] = parts.get((group, part), 0.0) + float(vector[0].real) ** 2
    if "onoise_total" not in raw or not parts:
        raise HandError("the noise run wrote no per-device contributions")
    return parts, float(raw["onoise_total"][0].real)

# ------------------------------------------------------------------------------
# Hand model
# ------------------------------------------------------------------------------


@dataclass
class Composite:
    name: str
    units: int
    series: int
    current: float
    gm: float
    gms: float
    gds: float
    thermal: float
    flicker: float
    gamma_long: float

    @property
    def slope(self):
        return self.gms / self.gm


def physical(device, voltages):
    """Source and drain of a unit by potential, whatever the netlist order."""
    drain, source = voltages[device.nodes[0]], voltages[device.nodes[2]]
    if (drain < source) == (device.model == NMOS):
        drain, source = source, drain
    return source, drain


def composite(name, units, series, values, voltages, noise, u_t):
    """One device from P strings of N units, gm = sum(gm)/N, noise = sum(S)/N^2."""
    ends = [physical(device, voltages) for device in units]
    sign = 1 if units[0].model == NMOS else -1
    low = min(sign * source for source, _ in ends)
    high = max(sign * drain for _, drain in ends)
    bottom = [device for device, (source, _) in zip(units, ends) if abs(sign * source - low) < 1e-6]
    top = [device for device, (_, drain) in zip(units, ends) if abs(sign * drain - high) < 1e-6]

    current = sum(abs(values[device.name]["id"]) for device in units) / series
    gm = sum(values[device.name]["gm"] for device in units) / series
    gms = sum(values[device.name]["gm"] + values[device.name]["gds"] + values[device.name]["gmbs"]
              for device in bottom) / series
    gds = sum(values[device.name]["gds"] for device in top) / series
    knee = sum(noise[device.name][0] for device in units) / series ** 2
    edge = sum(noise[device.name][1] for device in units) / series ** 2
    flicker = (knee - edge) / (1 / F_KNEE - 1 / F_HIGH)
    white = edge - flicker / F_HIGH
    gamma = long_channel_gamma(current, gm, gms, gds, u_t)
    return Composite(name, len(units), series, current, gm, gms, gds, white, flicker, gamma)


def loop_factors(group):
    """Output-current factors of the core sources, at low frequency."""
    m1, m2, m3, m4 = (group[name] for name in ("M1", "M2", "M3", "M4"))
    gain = group["MPO"].gm / group["MP2"].gm
    A = m2.gm / (m1.gm + m1.gds)
    r = m4.gm / (m3.gm + m3.gds)
    B = m2.gms / (r * m3.gms + m4.gds)
    D = 1 - A + B * (2 - r)
    if D <= 0:
        raise HandError(f"the core loop has D = {D:.3f}, no stable low-frequency gain")
    factors = {
        "M_V": 1.0,
        "MPO": 1.0,
        "M2":  gain / D,
        "M1":  gain * A / D,
        "MP1": gain * A / D,
        "M4":  gain * B / D,
        "M3":  gain * B * r / D,
        "MP3": gain * B * abs(r - 1) / D,
        "MP2": gain * (1 + (A + B * (r - 1)) / D),
    }
    return factors, {"a": gain, "A": A, "r": r, "B": B, "D": D}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

PREFIXES = {-18: "a", -15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k"}


def si(value, unit, digits=3):
    if value == 0:
        return f"0 {unit}"
    power = max(-18, min(3, 3 * math.floor(math.log10(abs(value)) / 3)))
    return f"{value / 10 ** power:.{digits}g} {PREFIXES[power]}{unit}"


def table(header, rows):
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |" for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def microvolts(power):
    return f"{math.sqrt(power) * 1e6:.1f}"

def paragraph(*sentences):
    return " ".join(sentences)


def report(result):
    bench, group, factors, loop, power = (result[key] for key in ("bench", "group", "factors", "loop", "power"))
    breakdown, settings = result["breakdown"], result["settings"]
    kt4 = 4 * BOLTZMANN * (bench.temp + 273.15)
    blocks = ["# Output noise of vref by hand"]

    blocks.append(paragraph(
        "The integrated output noise of `vref` at tt is estimated by hand from the operating point of the schematic,"
        " and set beside the figure `vn_uvrms` of the noise bench at the same corner and trim code.",
        f"This file is generated by `{COMMAND}`, run from the repository root, and is overwritten on every run.",
        f"The bench figure comes from `{' '.join(SIGNOFF)}`."))

    # conditions
    blocks += ["## 1. Conditions", paragraph(
        "The estimate and the bench share the conditions in the following table.",
        "The header of the sign-off's generated deck is copied into both decks of the estimate, so the models and"
        " options are those of the bench.")]
    blocks.append(table(["quantity", "value"], [
        ["corner", "tt"],
        ["VDD", f"{bench.vdd:g} V"],
        ["temperature", f"{bench.temp:g} C"],
        ["trim code, equation (32)", f"{bench.code}"],
        ["units of M_V", f"{group['M_V'].units} conducting, {result['shorted']} shorted by the trim switches"],
        ["band", f"{F_LOW:g} Hz to {F_HIGH / 1e3:g} kHz"],
        ["sign-off run", f"`{SIM_OUT}/{RUN}`"],
        ["work folder", f"`{WORK}`"],
    ]))

    # method
    blocks += ["## 2. Method", paragraph(
        "The current source drives VREF, where the diode-connected chain M_V closes the node.",
        "Every noise source is taken as a drain current noise density S(f) = S_w + K/f, with S_w = 4kT gamma gm.",
        "The densities of each unit are read from the kit at its own bias, from a copy of the unit held at its"
        f" operating voltages, at {F_KNEE:g} Hz and {F_HIGH / 1e3:g} kHz.",
        f"The kit's flicker exponent EF is {settings['ef_nmos']:g} for the NMOS unit and {settings['ef_pmos']:g}"
        f" for the PMOS unit, so K is taken at {F_KNEE:g} Hz, near the middle of the flicker band below the output"
        " pole, rather than at the band edge.")]
    blocks.append(paragraph(
        "A string of N units in series is treated as one composite device.",
        "Its gm is the sum of the unit gm over N, its gms is that of the unit at the source end over N, and its gds"
        " that of the unit at the drain end over N.",
        "Each unit's noise current reaches the composite's terminals divided by N, so the composite density is the"
        " sum of the unit densities over N squared. Strings in parallel add."))
    blocks.append(paragraph(
        "The core is solved for small signals at low frequency, with M1c, M2c and the output conductance of M2 and"
        " of the mirror left out.",
        "The mirror copies the current of MP2 into MP1 and MP3 with unity gain and into MPO with gain a.",
        "Each core source reaches the output current with the factor c of Section 4, and MPO and M_V reach it with"
        " a factor of one. The output noise density is then"))
    blocks.append("    S_v(f) = sum of c^2 (S_w + K/f) / (g_out^2 (1 + (f/f_p)^2)),"
                  "  g_out = gm of M_V,  f_p = g_out / (2 pi C_out)")
    blocks.append(f"and the band from f_1 = {F_LOW:g} Hz to f_2 = {F_HIGH / 1e3:g} kHz is integrated in closed form:")
    blocks.append("    thermal:  S_w f_p (atan(f_2/f_p) - atan(f_1/f_p))\n"
                  "    flicker:  K (ln(f_2/f_1) - 1/2 ln((1 + (f_2/f_p)^2) / (1 + (f_1/f_p)^2)))")
    blocks.append(paragraph(
        "C_out holds the MIM tiles, the whole cgg of every gate on VREF whose channel stays near VSS (the shorted"
        " load units and the start-up devices), and the input capacitance of the conducting chain.",
        "The chain's part is the long-channel gate charge with linearized depletion charge, plus the Ward-Dutton"
        " drain share of the inversion charge, because the drain of M_V is on VREF as well.",
        "With q the normalized inversion charge at the source end and n = gms/gm, it is"))
    blocks.append("    C / (C_ox W L) = (1 - 1/n) + q/(1+q) ((1/n - 1) 2(q+1)(q+3) / (3(q+2)^2)"
                  " + 2(3q^3 + 18q^2 + 35q + 20) / (15(q+2)^3))")
    blocks.append("The long-channel gamma of Section 3 is that of the charge-sheet model, for comparison only.")

    # composite devices
    blocks += ["## 3. Composite devices", paragraph(
        "The composite devices of the operating point are listed in the following table.",
        f"S_w is read at {F_HIGH / 1e3:g} kHz and K at {F_KNEE:g} Hz.")]
    rows = []
    for name in GROUPS:
        part = group[name]
        rows.append([name, f"{part.units}", f"{part.series}", si(part.current, "A"), si(part.gm, "S"),
                     si(part.gms, "S"), si(part.gds, "S"), f"{part.thermal / (kt4 * part.gm):.2f}",
                     f"{part.gamma_long:.2f}", f"{part.thermal:.3g}", f"{part.flicker:.3g}"])
    blocks.append(table(["group", "units", "series", "I", "gm", "gms", "gds", "gamma, kit", "gamma, long channel",
                         "S_w (A2/Hz)", "K (A2)"], rows))

    # loop and output node
    blocks += ["## 4. Loop and output node", "The low-frequency terms of the core loop are given in the following table."]
    blocks.append(table(["quantity", "formula", "value"], [
        ["A", "gm2 / (gm1 + gds1)", f"{loop['A']:.4f}"],
        ["r", "gm4 / (gm3 + gds3)", f"{loop['r']:.4f}"],
        ["B", "gms2 / (r gms3 + gds4)", f"{loop['B']:.4f}"],
        ["D", "1 - A + B (2 - r)", f"{loop['D']:.4f}"],
        ["a", "gm of MPO / gm of MP2", f"{loop['a']:.4f}"],
    ]))
    blocks.append("The factors c from each source's noise current to the output current are given in the following table.")
    blocks.append(table(["source", "c", "value"], [
        ["M_V, MPO", "1", "1"],
        ["M2", "a / D", f"{factors['M2']:.2f}"],
        ["M1, MP1", "a A / D", f"{factors['M1']:.2f}"],
        ["M3", "a B r / D", f"{factors['M3']:.2f}"],
        ["M4", "a B / D", f"{factors['M4']:.2f}"],
        ["MP3", "a B abs(r - 1) / D", f"{factors['MP3']:.2f}"],
        ["MP2", "a (1 + (A + B (r - 1)) / D)", f"{factors['MP2']:.2f}"],
    ]))
    admittance = result["admittance"]
    measured = admittance.imag / (2 * math.pi * F_LOW)
    blocks.append("The output node is given in the following table, with the admittance of an AC run at VREF beside it.")
    blocks.append(table(["quantity", "hand", "AC run at 1 Hz"], [
        ["g_out = gm of M_V", si(result["conductance"], "S"), si(admittance.real, "S")],
        ["inversion charge q of M_V", f"{result['charge']:.3f}", ""],
        ["slope factor n of M_V", f"{group['M_V'].slope:.3f}", ""],
        ["C_ox of the NMOS unit", f"{settings['epsrox'] * VACUUM / settings['toxe'] * 1e3:.2f} fF/um2", ""],
        ["C of M_V", si(result["chain_capacitance"], "F"), ""],
        ["C of shorted units and other gates", si(result["other_capacitance"], "F"), ""],
        ["C of MIM tiles", si(result["mim"], "F"), ""],
        ["C_out", si(result["capacitance"], "F"), si(measured, "F")],
        ["f_p = g_out / (2 pi C_out)", si(result["pole"], "Hz"), si(admittance.real / (2 * math.pi * measured), "Hz")],
    ]))

    # contributions
    blocks += ["## 5. Contributions", paragraph(
        "Each group's integrated contribution in uVrms is given in the following table.",
        "The simulated column is the breakdown of ngspice's own noise analysis of the same deck over the same band,"
        " and the row \"left out\" holds the cascodes, trim switches, inverters and start-up devices.",
        f"Its total is {result['simulated_total'] * 1e6:.1f} uVrms, against {bench.figure:.1f} uVrms of the bench,"
        " whose post script integrates on the bench's own frequency points.")]
    rows, summary = [], {"M_V": [0, 0, 0], "MPO": [0, 0, 0], "core": [0, 0, 0]}
    for name in GROUPS:
        hand = power[name]
        simulated = sum(value for (owner, _), value in breakdown.items() if owner == name)
        rows.append([name, f"{factors[name]:.2f}", microvolts(hand[0]), microvolts(hand[1]),
                     microvolts(sum(hand)), microvolts(simulated), f"{math.sqrt(sum(hand) / simulated):.2f}"])
        key = "core" if name in CORE else name
        summary[key] = [summary[key][0] + hand[0], summary[key][1] + hand[1], summary[key][2] + simulated]
    left_out = sum(value for (owner, _), value in breakdown.items() if owner == "left out")
    rows.append(["left out", "", "", "", "", microvolts(left_out), ""])
    blocks.append(table(["group", "c", "thermal", "flicker", "hand", "simulated", "hand / simulated"], rows))

    blocks.append("The load, the output mirror and the rest of the source are summed in the following table, in uVrms.")
    rows = []
    for key, label in (("M_V", "load chain M_V"), ("MPO", "output mirror MPO"), ("core", "rest of the source")):
        thermal, flicker, simulated = summary[key]
        rows.append([label, microvolts(thermal), microvolts(flicker), microvolts(thermal + flicker),
                     microvolts(simulated), f"{math.sqrt((thermal + flicker) / simulated):.2f}"])
    simulated_total = result["simulated_total"] * 1e6
    rows.append(["total", microvolts(sum(value[0] for value in power.values())),
                 microvolts(sum(value[1] for value in power.values())), f"{result['hand']:.1f}",
                 f"{simulated_total:.1f}", f"{result['hand'] / simulated_total:.2f}"])
    blocks.append(table(["part", "thermal", "flicker", "hand", "simulated", "hand / simulated"], rows))

    blocks.append("The output density of the hand model and that of the bench's own spectrum are compared in the"
                  " following table, in uV per root hertz.")
    blocks.append(table(["frequency", "hand", "bench", "hand / bench"],
                        [[si(frequency, "Hz"), f"{hand:.3g}", f"{bench_value:.3g}", f"{hand / bench_value:.2f}"]
                         for frequency, hand, bench_value in result["densities"]]))

    # result
    verdict = "PASS" if result["agree"] else "FAIL"
    blocks += ["## 6. Result", "The hand estimate is set against the bench in the following table."]
    blocks.append(table(["quantity", "value"], [
        ["hand estimate", f"{result['hand']:.1f} uVrms"],
        ["vn_uvrms of the noise bench", f"{bench.figure:.1f} uVrms"],
        ["ratio, hand over bench", f"{result['ratio']:.2f}"],
        ["limit", f"{1 / TOLERANCE:g} to {TOLERANCE:g}"],
        ["verdict", verdict],
    ]))
    if result["agree"]:
        blocks.append(f"The hand estimate of {result['hand']:.1f} uVrms and the bench's {bench.figure:.1f} uVrms agree"
                      f" within a factor of {TOLERANCE:g}, at a ratio of {result['ratio']:.2f}.")
    else:
        blocks.append(f"The hand estimate of {result['hand']:.1f} uVrms and the bench's {bench.figure:.1f} uVrms do not"
                      f" agree within a factor of {TOLERANCE:g}, at a ratio of {result['ratio']:.2f}."
                      " Section 7 names what the hand model leaves out.")

    # limits
    low, high = result["densities"][0], result["densities"][2]
    ratio = {key: math.sqrt(sum(summary[key][:2]) / summary[key][2]) for key in summary}
    weak = [group[name].thermal / (kt4 * group[name].gm) / group[name].gamma_long for name in ("M1", "M2")]
    blocks += ["## 7. Limits of the hand model", paragraph(
        f"The hand contribution of the rest of the source is {ratio['core']:.2f} times the simulated one, that of MPO"
        f" {ratio['MPO']:.2f} times and that of the load {ratio['M_V']:.2f} times.",
        f"At {si(low[0], 'Hz')} the hand density is {low[1] / low[2]:.2f} times the bench's, and at"
        f" {si(high[0], 'Hz')} it is {high[1] / high[2]:.2f} times, so the distance lies in the bandwidth of the"
        " core rather than in its gain.",
        f"The core factors are those at low frequency. The loop returns 1 - D = {1 - loop['D']:.2f} of a change of"
        " its branch current, and the gates on G34, GP and G12 delay that return, so the loop has a pole of its own"
        " at about")]
    blocks.append("    f_c = D / (2 pi (1 - D) sum of C_k / g_k)")
    blocks.append(paragraph(
        "where C_k is the whole cgg of the gates on node k and g_k the conductance of the diode that closes it,"
        " as given in the following table."))
    labels = {"g34": ("G34", "gm3 + gds3"), "gp": ("GP", "gm of MP2"), "g12": ("G12", "gm1 + gds1")}
    blocks.append(table(["node", "C_k", "g_k", "diode", "C_k / g_k"],
                        [[labels[node][0], si(load, "F"), si(diode, "S"), labels[node][1], si(load / diode, "s")]
                         for node, (load, diode) in result["nodes"].items()]))
    blocks.append(paragraph(
        f"This gives f_c = {si(result['core_pole'], 'Hz')}, against the output pole of {si(result['pole'], 'Hz')},"
        " so the core's noise is filtered by two poles near the output pole, and the output pole alone overstates it.",
        "The estimate is rough, because the whole cgg overstates each node's capacitance and the node G34 returns"
        " a pole and a zero rather than a pole."))
    blocks.append(paragraph(
        "The chain M_V is lumped into one device with its capacitance at VREF.",
        "In the simulation its noise falls more slowly than one pole above a few kilohertz, where the gate"
        " capacitance spread along the channel matters, so the load reads low.",
        f"The kit's thermal noise of the weak-inversion devices M1 and M2 stands at {weak[0]:.1f} and"
        f" {weak[1]:.1f} times the long-channel value, and the estimate follows the kit."))
    return "\n\n".join(blocks) + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def simulate(bench, devices, capacitors, candidates, work, variables):
    """Operating point, AC at VREF and the noise breakdown of the whole cell."""
    members = [device for name in GROUPS for device in candidates[name]]
    named = {device.name for device in members}
    gates = [device for device in devices if device.nodes[1] in ("vref",) + LOOP_NODES and device.name not in named]

    deck = work / "circuit.sp"
    deck.write_text(circuit_deck(bench, devices, capacitors, members, gates))
    log = run_ngspice(deck, work, variables)
    values = printed_values(log)
    for device in members:
        if set(values.get(device.name, {})) != set(VALUES):
            raise HandError(f"ngspice printed no operating point of {device.name}")
    for owner in [device.name for device in gates] + capacitors:
        if owner not in values:
            raise HandError(f"ngspice printed no capacitance of {owner}")

    voltages = node_voltages(read_raw(work / "op.raw"), bench.vdd)
    admittance = 1 / complex(read_raw(work / "ac.raw")["vref"][0])
    return values, model_settings(log), voltages, admittance, read_raw(work / "noise.raw")


def unit_noise(bench, members, values, voltages, work, variables):
    """Drain noise current densities of every unit at the knee and at the band end."""
    for node in {node for device in members for node in device.nodes}:
        if node not in voltages:
            raise HandError(f"the operating point has no voltage of {node}")
    deck = work / "replica.sp"
    deck.write_text(replica_deck(bench, members, voltages))
    copies = printed_values(run_ngspice(deck, work, variables))
    spectra = read_raw(work / "replica.raw")
    grid = spectra["frequency"].real
    if len(grid) < 2 or abs(grid[0] / F_KNEE - 1) > 1e-6 or abs(grid[-1] / F_HIGH - 1) > 1e-6:
        raise HandError("replica.raw does not run from the knee to the band end")

    noise = {}
    for index, device in enumerate(members):
        copied = copies.get(f"x{index}", {}).get("id")
        original = values[device.name]["id"]
        if copied is None or abs(abs(copied) / abs(original) - 1) > BIAS_SLIP:
            raise HandError(f"the copy of {device.name} does not carry its current of {original:.4g} A")
        density = spectra.get(f"onoise.m.x{index}.m{device.model}")
        if density is None:
            raise HandError(f"replica.raw has no noise of {device.name}")
        noise[device.name] = (float(density[0].real) ** 2, float(density[-1].real) ** 2)
    return noise


def estimate():
    started = time.monotonic()
    bench = run_bench()
    design = tomllib.loads((ROOT / "designs" / "vref.toml").read_text())
    devices, capacitors = read_cells(bench.cells)
    counts = design_counts(design, bench.code)
    u_t = BOLTZMANN * (bench.temp + 273.15) / CHARGE

    candidates = {}
    for name, (pattern, model) in GROUPS.items():
        candidates[name] = [device for device in devices if re.fullmatch(pattern, device.name)]
        if not candidates[name] or any(device.model != model for device in candidates[name]):
            raise HandError(f"no {name} units of {model} in the netlist")

    work = ROOT / WORK
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    shutil.copy(bench.init, work / ".spiceinit")
    variables = environment(work)
    values, settings, voltages, admittance, integrated = simulate(bench, devices, capacitors, candidates,
                                                                  work, variables)

    # conducting load units carry the output current, the others are shorted
    output = next(abs(values[device.name]["id"]) for device in candidates["M_V"] if device.nodes[0] == "vref")
    shorted = [device for device in candidates["M_V"] if abs(values[device.name]["id"]) <= 0.5 * output]
    candidates["M_V"] = [device for device in candidates["M_V"] if device not in shorted]
    for name, (units, _) in counts.items():
        if len(candidates[name]) != units:
            raise HandError(f"{name} has {len(candidates[name])} conducting units, {units} by the design file")
    membership = {device.name: name for name in GROUPS for device in candidates[name]}
    breakdown, simulated_total = simulated_breakdown(integrated, membership)

    members = [device for name in GROUPS for device in candidates[name]]
    noise = unit_noise(bench, members, values, voltages, work, variables)
    group = {name: composite(name, candidates[name], counts[name][1], values, voltages, noise, u_t)
             for name in GROUPS}
    factors, loop = loop_factors(group)

    # output node
    load = group["M_V"]
    conductance = load.gm
    oxide = settings["epsrox"] * VACUUM / settings["toxe"]
    area = sum(values[device.name]["weff"] * values[device.name]["leff"] for device in candidates["M_V"])
    charge, _ = charge_levels(load.current, load.gms, load.gds, u_t)
    chain_capacitance = oxide * area * diode_capacitance(charge, load.slope)
    parked = [device for device in devices if device.nodes[1] == "vref" and device.name not in membership]
    other_capacitance = sum(values[device.name]["cgg"] for device in parked)
    mim = sum(values[capacitor]["capacitance"] for capacitor in capacitors)
    capacitance = mim + chain_capacitance + other_capacitance
    pole = conductance / (2 * math.pi * capacitance)

    # integration
    thermal, flicker = thermal_term(pole), flicker_term(pole)
    power = {}
    for name in GROUPS:
        scale = (factors[name] / conductance) ** 2
        power[name] = (scale * group[name].thermal * thermal, scale * group[name].flicker * flicker)
    hand = math.sqrt(sum(sum(parts) for parts in power.values())) * 1e6
    ratio = hand / bench.figure

    # output density against the bench's spectrum
    spectrum = read_table(bench.folder / "noise_trim.txt", ("frequency", "onoise_spectrum"))
    white = sum((factors[name] / conductance) ** 2 * group[name].thermal for name in GROUPS)
    knee = sum((factors[name] / conductance) ** 2 * group[name].flicker for name in GROUPS)
    densities = []
    for frequency in (10.0, 100.0, 1e3, 1e4):
        hand_density = math.sqrt((white + knee / frequency) / (1 + (frequency / pole) ** 2))
        bench_density = math.exp(np.interp(math.log(frequency), np.log(spectrum["frequency"]),
                                           np.log(spectrum["onoise_spectrum"])))
        densities.append((frequency, hand_density * 1e6, bench_density * 1e6))

    # first pole of the core loop
    diodes = {"g34": group["M3"].gm + group["M3"].gds, "gp": group["MP2"].gm, "g12": group["M1"].gm + group["M1"].gds}
    nodes = {node: (sum(values[device.name]["cgg"] for device in devices if device.nodes[1] == node), diode)
             for node, diode in diodes.items()}
    delay = sum(node_capacitance / diode for node_capacitance, diode in nodes.values())
    core_pole = loop["D"] / (2 * math.pi * (1 - loop["D"]) * delay)

    return dict(bench=bench, group=group, factors=factors, loop=loop, power=power, hand=hand, ratio=ratio,
                agree=1 / TOLERANCE <= ratio <= TOLERANCE, breakdown=breakdown, simulated_total=simulated_total,
                settings=settings, conductance=conductance, admittance=admittance, mim=mim,
                chain_capacitance=chain_capacitance, other_capacitance=other_capacitance, capacitance=capacitance,
                pole=pole, charge=charge, shorted=len(shorted), densities=densities, nodes=nodes,
                core_pole=core_pole, seconds=time.monotonic() - started)


def main():
    try:
        result = estimate()
    except (HandError, MeasureError, OSError) as error:
        print(f"noise.py: {error}", file=sys.stderr)
        return 2
    (HERE / "noise.md").write_text(report(result))
    bench = result["bench"]
    print(f"code {bench.code}, f_p {result['pole']:.0f} Hz, C_out {result['capacitance'] * 1e12:.2f} pF, "
          f"D {result['loop']['D']:.3f}")
    print(f"hand {result['hand']:.1f} uVrms, bench {bench.figure:.1f} uVrms, ratio {result['ratio']:.2f}, "
          f"{'PASS' if result['agree'] else 'FAIL'} ({result['seconds']:.1f} s)")
    return 0 if result["agree"] else 1


if __name__ == "__main__":
    sys.exit(main())
