# ------------------------------------------------------------------------------
# design.py  design file of vref and its devices
# ------------------------------------------------------------------------------

import dataclasses

from . import WakrefError
from .files import kind_name, read_toml

# ------------------------------------------------------------------------------
# Drawn diffusion
# ------------------------------------------------------------------------------

# Lengths along a strip, in um: the uncontacted diffusion between two gates of a
# stack and a contacted tap. The layout draws exactly these, and the netlist
# takes its junction areas from them.
GAP = 0.30
TAP = 0.45

PORTS = ["VDD", "VSS", "VREF"] + [f"TRIM{bit}" for bit in range(6)]
BITS = 6


class DesignError(WakrefError):
    pass


@dataclasses.dataclass
class Strip:
    """One diffusion island: taps at nodes[i], counts[i] gates between nodes[i] and nodes[i + 1]."""

    name: str
    model: str
    w: float
    l: float
    gate: str
    nodes: list
    counts: list
    body: str = "VSS"

    @property
    def gates(self):
        return sum(self.counts)

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"


@dataclasses.dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: float
    l: float
    ad: float
    as_: float
    pd: float
    ps: float


@dataclasses.dataclass
class Capacitor:
    name: str
    model: str
    top: str
    bottom: str
    w: float
    l: float


@dataclasses.dataclass
class Circuit:
    design: dict
    strips: list
    capacitors: list

    @property
    def devices(self):
        return [device for strip in self.strips for device in strip_devices(strip)]

    def strip(self, name):
        for strip in self.strips:
            if strip.name == name:
                return strip
        raise KeyError(name)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

SCHEMA = {
    "unit": {"model": str, "w": float, "l": float},
    "pmos_unit": {"model": str, "w": float, "l": float},
    "core": {name: dict for name in ("m1", "m2", "m3", "m4", "m5", "m1c", "m2c", "m5c")},
    "mirror": {"m1": int, "m2": int, "m3": int, "output": int},
    "cascode_bias": {"series": int},
    "load": {"fixed": int, "segments": list},
    "switch": {"model": str, "w": float, "l": float},
    "inverter": {"nmodel": str, "pmodel": str, "wn": float, "wp": float, "l": float},
    "startup": {"sense": str, "pullup_model": str, "pullup_w": float, "pullup_l": float, "pullup_series": int,
                "pulldown_model": str, "pulldown_w": float, "pulldown_l": float,
                "injector_model": str, "injector_w": float, "injector_l": float},
    "capacitor": {"model": str, "w": float, "l": float, "tiles": int},
}
SERIES = {"m3", "m4"}


def load(path):
    design = read_toml(path, DesignError, "design file")
    check(design, path)
    return design


def check(design, path="design"):
    for table, keys in SCHEMA.items():
        if not isinstance(design.get(table), dict):
            raise DesignError(f"{path}: table [{table}] is missing")
        for key, kind in keys.items():
            value = design[table].get(key)
            if value is None:
                raise DesignError(f"{path}: [{table}] has no {key}")
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                value = design[table][key] = float(value)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise DesignError(f"{path}: [{table}] {key} must be {kind_name(kind)}, not {value!r}")
            if kind in (int, float) and value <= 0:
                raise DesignError(f"{path}: [{table}] {key} must be positive, not {value}")
    for name, entry in design["core"].items():
        arrangement = "series" if name in SERIES else "parallel"
        count = entry.get(arrangement)
        if set(entry) != {arrangement} or not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise DesignError(f"{path}: [core] {name} must be {{{arrangement} = N}} with N at least 1")
    if design["startup"]["sense"] not in ("VREF", "G34"):
        raise DesignError(f"{path}: [startup] sense must be VREF or G34, not {design['startup']['sense']!r}")
    segments = design["load"]["segments"]
    if segments != [2 ** bit for bit in reversed(range(BITS))]:
        raise DesignError(f"{path}: [load] segments must be {[2 ** bit for bit in reversed(range(BITS))]}, not {segments}")
    if not 8.0 < design["unit"]["l"] < 20.2:
        raise DesignError(f"{path}: [unit] l = {design['unit']['l']} leaves the 8 to 20 um model bin")
    return design


# ------------------------------------------------------------------------------
# Expansion into strips
# ------------------------------------------------------------------------------

def split_chain(name, taps, counts, row_units):
    """Break a series chain into islands of at most row_units gates.

    A run that fits the room left in an island joins it. One that fits a whole
    island starts a new one, and only a longer run is cut, at an added tap."""
    islands, nodes, run, cut = [], [taps[0]], [], 0

    def close():
        nonlocal nodes, run
        islands.append((nodes, run))
        nodes, run = [nodes[-1]], []

    for index, count in enumerate(counts):
        if run and count > row_units - sum(run):
            close()
        left = count
        while left > row_units - sum(run):
            take = row_units - sum(run)
            run.append(take)
            left -= take
            cut += 1
            nodes.append(f"{name}_CUT{cut}")
            close()
        run.append(left)
        nodes.append(taps[index + 1])
    close()
    return islands


def parallel_islands(name, count, outer, inner):
    """Parallel units as two-gate islands (outer, inner, outer), with a single unit left over."""
    islands = [(f"{name}_{index + 1}", [outer, inner, outer], [1, 1]) for index in range(count // 2)]
    if count % 2:
        islands.append((f"{name}_{count // 2 + 1}", [outer, inner], [1]))
    return islands


def expand(design, row_units=17, pullup_row_units=6):
    unit, punit = design["unit"], design["pmos_unit"]
    core = design["core"]
    if core["m4"]["series"] < 3:
        raise DesignError("[core] m4 needs at least 3 series units, one for each of its three islands")
    strips = []

    def add(name, model, w, l, gate, nodes, counts, body):
        strips.append(Strip(name, model, w, l, gate, list(nodes), list(counts), body))

    def nunit(name, gate, nodes, counts):
        add(name, unit["model"], unit["w"], unit["l"], gate, nodes, counts, "VSS")

    def punit_(name, gate, nodes, counts):
        add(name, punit["model"], punit["w"], punit["l"], gate, nodes, counts, "VDD")

    # core stacks
    m3, m4 = core["m3"]["series"], core["m4"]["series"]
    nunit("M3A", "G34", ["G34", "M3_MID"], [m3 // 2])
    nunit("M3B", "G34", ["M3_MID", "X"], [m3 - m3 // 2])
    thirds = [m4 // 3 + (1 if index < m4 % 3 else 0) for index in range(3)]
    nunit("M4A", "G34", ["X", "M4_MID1"], [thirds[0]])
    nunit("M4B", "G34", ["M4_MID1", "M4_MID2"], [thirds[1]])
    nunit("M4C", "G34", ["M4_MID2", "VSS"], [thirds[2]])

    # core parallel units
    for name, count, outer, inner, gate in (
        ("M2", core["m2"]["parallel"], "X", "D2", "G12"),
        ("M1", core["m1"]["parallel"], "VSS", "D1", "G12"),
        ("M1C", core["m1c"]["parallel"], "D1", "G12", "G34"),
        ("M2C", core["m2c"]["parallel"], "D2", "GP", "G34"),
        ("M5", core["m5"]["parallel"], "VSS", "D5", "G12"),
        ("M5C", core["m5c"]["parallel"], "D5", "PCAS", "G34"),
    ):
        for island, nodes, counts in parallel_islands(name, count, outer, inner):
            nunit(island, gate, nodes, counts)

    # load chain, from VREF down to the LSB segment at VSS
    segments = design["load"]["segments"]
    taps = ["VREF"] + [f"T{BITS - 1 - index}" for index in range(BITS)] + ["VSS"]
    counts = [design["load"]["fixed"]] + segments
    for index, (nodes, run) in enumerate(split_chain("MV", taps, counts, row_units)):
        nunit(f"MV{index + 1}", "VREF", nodes, run)

    # trim switches and inverters
    switch, inverter = design["switch"], design["inverter"]
    for bit in range(BITS):
        lower = f"T{bit - 1}" if bit else "VSS"
        add(f"SW{bit}", switch["model"], switch["w"], switch["l"], f"SWG{bit}", [f"T{bit}", lower], [1], "VSS")
        add(f"INVN{bit}", inverter["nmodel"], inverter["wn"], inverter["l"], f"TRIM{bit}", [f"SWG{bit}", "VSS"], [1], "VSS")
        add(f"INVP{bit}", inverter["pmodel"], inverter["wp"], inverter["l"], f"TRIM{bit}", [f"SWG{bit}", "VDD"], [1], "VDD")

    # start-up
    startup = design["startup"]
    sense = startup["sense"]
    add("SUPD", startup["pulldown_model"], startup["pulldown_w"], startup["pulldown_l"], sense, ["ST", "VSS"], [1], "VSS")
    add("SUI1", startup["injector_model"], startup["injector_w"], startup["injector_l"], "ST", ["GP", "VSS"], [1], "VSS")
    add("SUI2", startup["injector_model"], startup["injector_w"], startup["injector_l"], "ST", ["PCAS", "VSS"], [1], "VSS")
    pullup = split_chain("SUPU", ["VDD", "ST"], [startup["pullup_series"]], pullup_row_units)
    for index, (nodes, run) in enumerate(pullup):
        add(f"SUPU{index + 1}", startup["pullup_model"], startup["pullup_w"], startup["pullup_l"], sense, nodes, run, "VDD")

    # PMOS mirror and cascodes
    mirror = design["mirror"]
    for branch, inner, drain in (("1", "P1", "G12"), ("2", "P2", "GP"), ("3", "P3", "G34"), ("O", "PO", "VREF")):
        count = mirror["output" if branch == "O" else f"m{branch}"]
        for island, nodes, counts in parallel_islands(f"MP{branch}", count, "VDD", inner):
            punit_(island, "GP", nodes, counts)
        for island, nodes, counts in parallel_islands(f"MP{branch}C", count, inner, drain):
            punit_(island, "PCAS", nodes, counts)
    for index, (nodes, run) in enumerate(split_chain("MPB", ["VDD", "PCAS"], [design["cascode_bias"]["series"]],
                                                     pullup_row_units)):
        punit_(f"MPB{index + 1}", "PCAS", nodes, run)

    cap = design["capacitor"]
    capacitors = [Capacitor(f"C{index + 1}", cap["model"], "VREF", "VSS", cap["w"], cap["l"]) for index in range(cap["tiles"])]
    return Circuit(design, strips, capacitors)


# ------------------------------------------------------------------------------
# Devices with drawn junctions
# ------------------------------------------------------------------------------

def strip_devices(strip):
    """The devices of a strip, with each shared diffusion split evenly between its two gates."""
    sequence, gaps = [], 0
    for index, count in enumerate(strip.counts):
        sequence.append(("tap", strip.nodes[index]))
        for gate in range(count):
            if gate:
                gaps += 1
                sequence.append(("gap", f"{strip.name}_N{gaps}"))
            sequence.append(("gate", None))
    sequence.append(("tap", strip.nodes[-1]))

    def junction(position):
        kind, _ = sequence[position]
        length = TAP if kind == "tap" else GAP
        end = position in (0, len(sequence) - 1)
        share = 1.0 if end else 0.5
        area = strip.w * length * share
        perimeter = 2 * length * share + (strip.w if end else 0.0)
        return area, perimeter

    devices = []
    for position, (kind, _) in enumerate(sequence):
        if kind != "gate":
            continue
        left, right = sequence[position - 1][1], sequence[position + 1][1]
        ad, pd = junction(position - 1)
        as_, ps = junction(position + 1)
        devices.append(Device(f"{strip.name}_{len(devices) + 1}", strip.model, left, strip.gate, right, strip.body,
                              strip.w, strip.l, round(ad, 6), round(as_, 6), round(pd, 6), round(ps, 6)))
    return devices
