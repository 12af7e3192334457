# ------------------------------------------------------------------------------
# bench.py  command benches of vref for the sign-off
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import sys
from pathlib import Path

from . import WakrefError, acm, fit, spice
from .vref_equations import SizeError, temperature_law

CODE         = 31
HEADROOM_VDD = 1.2

NMOS     = "sky130_fd_pr__nfet_01v8_lvt"
PMOS     = "sky130_fd_pr__pfet_01v8_lvt"
INJECTOR = "sky130_fd_pr__nfet_01v8_lvt"

# A device with a terminal on one of these nets belongs to the start-up
STARTUP_NETS = {"st", "suk", "sus", "sui"}

# NMOS devices of the headroom row by the two nets of their channel, and the
# PMOS mirror branches by the nets that their stacks end on. M1C is a diode,
# so its V_DS is its V_GS and it is not judged.
SINGLES  = {"M1": {"vss", "g12"}, "M2": {"x", "d2"}, "M2C": {"d2", "gp"}}
BRANCHES = {"MP1": {"gc"}, "MP2": {"gp"}, "MP3": {"g34"}, "MPO": {"vref"}}


class BenchError(WakrefError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def number(name):
    value = setting(name)
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"{name} = {value!r} is not a number") from None


# ------------------------------------------------------------------------------
# Devices of the netlist
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    w: float
    l: float


@dataclasses.dataclass(frozen=True)
class Judged:
    """A device or stack of the headroom row, whose |V_DS| is |V(a) - V(b)| and whose current is that of probe."""
    role: str
    probe: Device
    ratio: float
    a: str
    b: str
    units: int = 1


def lines_of(netlist):
    """The netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def transistors(lines):
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        places = [index for index, word in enumerate(words) if "fet_" in word.lower()]
        if not places:
            continue
        if places != [5]:
            raise BenchError(f"garbled device line {line.strip()!r}")
        fields = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        try:
            w, l = float(fields["w"]), float(fields["l"])
        except (KeyError, ValueError):
            raise BenchError(f"no readable w and l in {line.strip()!r}") from None
        if not (w > 0 and l > 0):
            raise BenchError(f"w and l must be positive in {line.strip()!r}")
        found.append(Device(words[0], *(word.lower() for word in words[1:4]), words[5].lower(), w, l))
    return found


def without(lines, instances, ties=()):
    """The netlist without instances, with each net of ties held to VSS through 1 Gohm before the first .ends."""
    kept, tied = [], False
    for line in lines:
        words = line.split()
        if words and words[0] in instances:
            continue
        if words and words[0].lower() == ".ends" and not tied:
            kept += [f"RTIE{index} {net} VSS 1e9" for index, net in enumerate(ties)]
            tied = True
        kept.append(line)
    if ties and not tied:
        raise BenchError("the netlist has no .ends to hold the start-up nets")
    return "\n".join(kept)


# ------------------------------------------------------------------------------
# Stacks of the mirror unit
# ------------------------------------------------------------------------------

def is_unit(device):
    return device.model == PMOS and device.gate == "gp"


def stacks(devices, start, ends, skip=frozenset()):
    """[(units, end)] of every stack of GP-gated lvt PMOS units that leaves the net start.

    An inner net must carry exactly two terminals in the whole netlist, both of
    them channel ends of units. Any other net that is not in ends stops the walk
    with an error, so a broken or shorted stack is never judged as a shorter one.
    """
    terminals = {}
    for device in devices:
        for net in (device.drain, device.gate, device.source):
            terminals.setdefault(net, []).append(device)

    found = []
    for first in (device for device in devices if is_unit(device) and start in (device.drain, device.source)):
        if first.name in skip:
            continue
        units, net = [first], start
        while True:
            unit = units[-1]
            if unit.drain == unit.source:
                raise BenchError(f"stack from {first.name}: {unit.name} has both channel ends on {unit.drain}")
            net = unit.source if unit.drain == net else unit.drain
            if net in ends:
                break
            others = [device for device in terminals[net] if device is not unit]
            if len(terminals[net]) != 2 or len(others) != 1 or not is_unit(others[0]) or others[0] in units:
                raise BenchError(f"stack from {first.name} cannot be traced past {net}: "
                                 f"it carries {', '.join(device.name for device in terminals[net])}")
            units.append(others[0])
        found.append((units, net))
    return found


def startup_devices(devices):
    """The instances of the start-up circuit; fails unless it has the three injectors, their switch and a traced SUQ."""
    injectors = [device for device in devices
                 if device.model == INJECTOR and device.gate == "st" and "sui" in (device.drain, device.source)]
    fed = sorted(({device.drain, device.source} - {"sui"}).pop() for device in injectors)
    if fed != ["g12", "g34", "gc"]:
        raise BenchError(f"expected three start-up injectors (gate ST, from SUI to GC, G34 and G12) in the netlist, "
                         f"found {len(injectors)}, feeding {', '.join(fed) or 'nothing'}")
    switches = [device for device in devices if device.gate == "suk" and {device.drain, device.source} == {"vdd", "sui"}]
    if len(switches) != 1:
        raise BenchError(f"expected one injector switch (gate SUK, from VDD to SUI) in the netlist, "
                         f"found {len(switches)}")
    found = {device.name for device in devices if {device.drain, device.gate, device.source} & STARTUP_NETS}

    # SUQ, whose inner units have no terminal on a start-up net
    copies = stacks(devices, "suk", {"vdd"})
    if not copies:
        raise BenchError("no stack of GP-gated pfet_01v8_lvt units between SUK and VDD (SUQ) in the netlist")
    for units, _ in copies:
        found |= {unit.name for unit in units}
    return found | hanging(devices, found)


def hanging(devices, removed):
    """Devices gated by VREF or a start-up net with a channel end on a net that only removed devices touch.

    These are the inner units of the pull-up stack, whose nets would float
    once the stack's ends are gone."""
    touching = {}
    for device in devices:
        for net in (device.drain, device.gate, device.source):
            touching.setdefault(net, set()).add(device.name)
    found, rails = set(removed), {"vdd", "vss", "0"}
    while True:
        more = {device.name for device in devices if device.name not in found
                and device.gate in STARTUP_NETS | {"vref"}
                and any(net not in rails and touching[net] & found and touching[net] - {device.name} <= found
                        for net in (device.drain, device.source))}
        if not more:
            return found - set(removed)
        found |= more


def orphans(devices, removed):
    """Nets of the removed devices that no remaining device touches, which would float without them."""
    kept, lost = set(), set()
    for device in devices:
        nets = {device.drain, device.gate, device.source}
        (lost if device.name in removed else kept).update(nets)
    return sorted(lost - kept - {"vdd", "vss", "0"})


def judged(devices, startup):
    """The devices and stacks of the headroom row; fails when a role has none or a unit lies outside them."""
    found = []
    for role, nets in SINGLES.items():
        chosen = [device for device in devices if device.model == NMOS and {device.drain, device.source} == nets]
        if not chosen:
            raise BenchError(f"headroom: no {NMOS} between {' and '.join(sorted(nets))} ({role}) in the netlist")
        a, b = sorted(nets)
        found += [Judged(role, device, device.w / device.l, a, b) for device in chosen]

    mirror = stacks(devices, "vdd", set().union(*BRANCHES.values()), startup)
    for role, ends in BRANCHES.items():
        branch = [(units, net) for units, net in mirror if net in ends]
        if not branch:
            raise BenchError(f"headroom: no stack of {PMOS} between vdd and {' or '.join(sorted(ends))} ({role}) "
                             "in the netlist")
        for units, end in branch:
            if {(unit.w, unit.l) for unit in units} != {(units[0].w, units[0].l)}:
                raise BenchError(f"headroom: the stack from {units[0].name} ({role}) has units of unequal size")
            found.append(Judged(role, units[0], units[0].w / (len(units) * units[0].l), "vdd", end, len(units)))

    traced = startup | {unit.name for units, _ in mirror for unit in units}
    if stray := [device.name for device in devices if is_unit(device) and device.name not in traced]:
        raise BenchError(f"headroom: units on no stack traced from VDD: {', '.join(stray)}")
    return found


# ------------------------------------------------------------------------------
# Saturation margin
# ------------------------------------------------------------------------------

def specific_current(model, process, temp, folder):
    """I_SQ of the model at the process and temperature, from the ACM fit in folder."""
    path = Path(folder) / f"{model.removeprefix('sky130_fd_pr__')}-{process}.toml"
    try:
        return temperature_law(fit.read_result(path), "isq", temp, log=True)
    except (fit.FitError, SizeError) as error:
        raise BenchError(f"headroom: {error}") from None


def saturation_voltage(current, isq, ratio, temp):
    """ACM saturation voltage U_T (3 + sqrt(1 + i_f)), with i_f = |I_D| / (I_SQ W/L)."""
    if not (isq > 0 and ratio > 0 and math.isfinite(current)):
        raise BenchError(f"headroom: no inversion level for {current} A with I_SQ {isq} A and W/L {ratio}")
    level = abs(current) / (isq * ratio)
    return float(acm.thermal_voltage(temp)) * (3.0 + math.sqrt(1.0 + level))


def vector(device):
    return f"@m.x1.{device.name.lower()}.m{device.model}[id]"


def voltage(net):
    return {"vdd": "v(vdd)", "vref": "v(vref)"}.get(net, f"v(x1.{net})")


def probes(items):
    nets = sorted({net for item in items for net in (item.a, item.b) if net != "vss"})
    return [f"print {voltage(net)}" for net in nets] + [f"print {vector(item.probe)}" for item in items]


def margins(items, values, process, temp, folder):
    """[(margin in V, |V_DS|, V_sat, item)] from the printed op values."""
    isq, found = {}, []
    for item in items:
        model = item.probe.model
        if model not in isq:
            isq[model] = specific_current(model, process, temp, folder)
        try:
            current = values[vector(item.probe)]
            a, b = (0.0 if net == "vss" else values[voltage(net)] for net in (item.a, item.b))
        except KeyError as missing:
            raise BenchError(f"headroom: ngspice printed no {missing} for {item.probe.name} ({item.role})") from None
        if not math.isfinite(a - b):
            raise BenchError(f"headroom: no voltage across {item.probe.name} ({item.role})")
        vsat = saturation_voltage(current, isq[model], item.ratio, temp)
        found.append((abs(a - b) - vsat, abs(a - b), vsat, item))
    return found


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

OP = ["set num_threads=1", "op", "let idd = -i(vdd)*1e9", "let vout = v(vref)*1e3", "print idd", "print vout"]


def lowered(vdd):
    """alter lines that move VDD and the high TRIM bits to vdd."""
    return [f"alter vdd dc={vdd}"] + [f"alter vt{bit} dc={vdd}" for bit in range(6) if (CODE >> bit) & 1]


def deck(header, netlist, vdd, control):
    trim = [f"VT{bit} t{bit} 0 {vdd if (CODE >> bit) & 1 else 0}" for bit in range(6)]
    return "\n".join([
        "* dc bench of vref", header, netlist,
        f"Vdd vdd 0 {vdd}", *trim,
        "X1 vdd 0 vref t0 t1 t2 t3 t4 t5 vref",
        ".control", *control, ".endc", ".end", "",
    ])


def simulate(folder, name, text):
    """The last value printed under each name."""
    found = spice.values(spice.run(folder, name, text, BenchError), name, BenchError)
    return {key: every[-1] for key, every in found.items()}


def dc(fits):
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER")).read_text()
    lines = lines_of(Path(setting("SIGNOFF_NETLIST")).read_text())
    vdd, temp = number("SIGNOFF_VDD"), number("SIGNOFF_TEMP")
    process = setting("SIGNOFF_PROCESS")

    devices = transistors(lines)
    startup = startup_devices(devices)
    items = judged(devices, startup)

    # the operating point at 1.2 V follows in the same run, with VDD and the
    # high TRIM bits altered, and prints only its probes
    netlist = "\n".join(lines)
    full = simulate(folder, "dc", deck(header, netlist, vdd, OP + lowered(HEADROOM_VDD) + ["op"] + probes(items)))
    low = full
    # the start-up nets keep their capacitors, so they are tied down to avoid
    # floating nodes in the operating point
    bare = simulate(folder, "dc_no_startup",
                    deck(header, without(lines, startup, orphans(devices, startup)), vdd, OP))
    for run, source in (("dc", full), ("dc_no_startup", bare)):
        for name in ("idd", "vout"):
            if not math.isfinite(source.get(name, math.nan)):
                raise BenchError(f"{run}: ngspice printed no {name}")

    found = margins(items, low, process, temp, fits)
    print(f"idd_na = {full['idd']:.6g}")
    print(f"vref_mv = {full['vout']:.6g}")
    print(f"startup_shift_mv = {abs(full['vout'] - bare['vout']):.6g}")
    print(f"startup_idd_na = {full['idd'] - bare['idd']:.6g}")
    print(f"headroom_mv = {min(found, key=lambda entry: entry[0])[0] * 1e3:.6g}")

    # least margin of each role, as lines that signoff does not read as figures
    print(f"headroom at {HEADROOM_VDD} V, least margin of each role in mV:")
    for role in (*SINGLES, *BRANCHES):
        margin, vds, vsat, item = min((entry for entry in found if entry[3].role == role), key=lambda entry: entry[0])
        print(f"  {role:4s} {item.probe.name:14s} units {item.units}  |V_DS| {vds * 1e3:8.3f}  "
              f"V_sat {vsat * 1e3:7.3f}  margin {margin * 1e3:8.3f}")


BENCHES = {"dc": dc}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) != 3 or argv[0] not in BENCHES or argv[1] != "--fits":
            raise BenchError(f"usage: python3 -m wakref.bench {{{','.join(BENCHES)}}} --fits FOLDER")
        fits = Path(argv[2])
        if not fits.is_dir():
            raise BenchError(f"--fits: no fit folder {fits}")
        BENCHES[argv[0]](fits)
    except (BenchError, OSError) as error:
        print(f"bench: ERROR {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
