# ------------------------------------------------------------------------------
# design.py  design file of vref and its devices
# ------------------------------------------------------------------------------

import dataclasses

from . import WakrefError
from .files import check_table, read_toml

# ------------------------------------------------------------------------------
# Drawn diffusion
# ------------------------------------------------------------------------------

# Lengths along a strip, in um: the uncontacted diffusion between two gates of a
# stack and a contacted tap. The layout draws exactly these, and the netlist
# takes its junction areas from them.
GAP = 0.30
TAP = 0.45

# units in a full row of the NMOS array
ROW_UNITS = 17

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
    "pmos_unit": {"model": str, "w": float, "l": float, "series": int},
    "core": {name: dict for name in ("m1", "m2", "m3", "m4", "m1c", "m2c")},
    "mirror": {"m1": int, "m2": int, "m3": int, "output": int},
    "load": {"fixed": int, "segments": list},
    "switch": {"model": str, "w": float, "l": float},
    "inverter": {"nmodel": str, "pmodel": str, "wn": float, "wp": float, "l": float},
    "startup": {"sense": str, "pullup_model": str, "pullup_w": float, "pullup_l": float, "pullup_series": int,
                "pulldown_model": str, "pulldown_w": float, "pulldown_l": float,
                "injector_model": str, "injector_w": float, "injector_l": float,
                "switch_model": str, "switch_w": float, "switch_l": float,
                "pullup_switch_model": str, "pullup_switch_w": float, "pullup_switch_l": float,
                "reset_model": str, "reset_w": float, "reset_l": float,
                "hold_model": str, "hold_w": float, "hold_l": float, "copy_series": int},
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
        # a length or width may be written without a point
        for key, kind in keys.items():
            value = design[table].get(key)
            if kind is float and isinstance(value, int) and not isinstance(value, bool):
                design[table][key] = float(value)
    check_table(path, design, SCHEMA, DesignError)
    for table, keys in SCHEMA.items():
        for key, kind in keys.items():
            if kind in (int, float) and design[table][key] <= 0:
                raise DesignError(f"{path}: {table}.{key} must be positive, not {design[table][key]}")
    for name, entry in design["core"].items():
        arrangement = "series" if name in SERIES else "parallel"
        count = entry.get(arrangement)
        if set(entry) != {arrangement} or not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise DesignError(f"{path}: [core] {name} must be {{{arrangement} = N}} with N at least 1")
    if design["startup"]["sense"] != "VREF":
        raise DesignError(f"{path}: [startup] sense must be VREF, not {design['startup']['sense']!r}")
    segments = design["load"]["segments"]
    if segments != [2 ** bit for bit in reversed(range(BITS))]:
        raise DesignError(f"{path}: [load] segments must be {[2 ** bit for bit in reversed(range(BITS))]}, not {segments}")
    if not 8.0 < design["unit"]["l"] < 20.2:
        raise DesignError(f"{path}: [unit] l = {design['unit']['l']} leaves the 8 to 20 um model bin")
    return design


def models(design):
    """(table, key, model) of every key of the design file that names a model."""
    return [(table, key, value) for table, entries in design.items() if isinstance(entries, dict)
            for key, value in entries.items() if key.endswith("model")]


def check_models(design, path, devices, kit_root):
    """Every model of the design must be a subcircuit of the kit."""
    for table, key, model in models(design):
        if not isinstance(model, str):
            raise DesignError(f"{path}: [{table}] {key} must be a string, not {model!r}")
        if model.lower() not in devices:
            raise DesignError(f"{path}: [{table}] {key} {model!r} is not a device of the kit under {kit_root}")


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


def single_islands(name, count, source, drain):
    """Parallel units one to an island, so that they can be placed apart."""
    return [(f"{name}_{index + 1}", [source, drain], [1]) for index in range(count)]


@dataclasses.dataclass
class Piece:
    """One island of the load chain and the part of the floor plan it belongs to."""

    name: str
    nodes: list
    count: int
    part: str
    bit: int = None


def row_runs(units, row_units):
    """As few rows of at most row_units as hold units, as even as can be, the longer ones first."""
    rows = -(-units // row_units)
    return [units // rows + (1 if index < units % rows else 0) for index in range(rows)]


def load_pieces(design, row_units=ROW_UNITS):
    """Islands of the load chain in chain order, from VREF down to VSS.

    The fixed part is halved, one half below the core and one above, with the
    shorter rows of each half next to the core. Each segment of two units or
    more is halved the same way, so that a linear gradient leaves the centroid
    of the segment, and with it the trim step, where it is for the whole chain."""
    fixed, segments = design["load"]["fixed"], design["load"]["segments"]
    if fixed < 2:
        raise DesignError("[load] fixed needs at least 2 units, one for each half of the array")
    low = fixed // 2
    runs = [(count, "low", None) for count in row_runs(low, row_units)]
    runs += [(count, "high", None) for count in reversed(row_runs(fixed - low, row_units))]
    ends = {len(runs) - 1: "T5"}
    for index, count in enumerate(segments):
        bit = BITS - 1 - index
        if count > 1:
            runs += [(count // 2, "a", bit), (count - count // 2, "b", bit)]
        else:
            runs.append((count, "lsb", bit))
        ends[len(runs) - 1] = f"T{bit - 1}" if bit else "VSS"

    pieces, node, cuts = [], "VREF", 0
    for index, (count, part, bit) in enumerate(runs):
        if index in ends:
            end = ends[index]
        else:
            cuts += 1
            end = f"MV_CUT{cuts}"
        pieces.append(Piece(f"MV{index + 1}", [node, end], count, part, bit))
        node = end
    return pieces


def expand(design, stack_row_units=6):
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
    # the outer thirds are equal, so that the middle one keeps M4 on the
    # centroid of the core rows whatever the count
    outer = round(m4 / 3)
    thirds = [outer, m4 - 2 * outer, outer]
    nunit("M4A", "G34", ["X", "M4_MID1"], [thirds[0]])
    nunit("M4B", "G34", ["M4_MID1", "M4_MID2"], [thirds[1]])
    nunit("M4C", "G34", ["M4_MID2", "VSS"], [thirds[2]])

    # core parallel units. M1 is a plain diode, because at ff and 80 C its V_GS
    # of about 0.2 V cannot hold the saturation voltages of a self-cascode.
    # The diode M1C stacked on it sets GC, the gate of the cascode M2C, so
    # that the drain of M2 sits near G12 and M1 and M2 see nearly one V_DS.
    # M1, M1C and M2C are single units, so that the floor plan can place them
    # apart about the common centroid of the M2 pairs.
    for island, nodes, counts in parallel_islands("M2", core["m2"]["parallel"], "X", "D2"):
        nunit(island, "G12", nodes, counts)
    for name, count, source, drain, gate in (
        ("M1", core["m1"]["parallel"], "VSS", "G12", "G12"),
        ("M1C", core["m1c"]["parallel"], "G12", "GC", "GC"),
        ("M2C", core["m2c"]["parallel"], "D2", "GP", "GC"),
    ):
        for island, nodes, counts in single_islands(name, count, source, drain):
            nunit(island, gate, nodes, counts)

    # load chain, from VREF down to the LSB segment at VSS
    for piece in load_pieces(design):
        nunit(piece.name, "VREF", piece.nodes, [piece.count])

    # trim switches and inverters
    switch, inverter = design["switch"], design["inverter"]
    for bit in range(BITS):
        lower = f"T{bit - 1}" if bit else "VSS"
        add(f"SW{bit}", switch["model"], switch["w"], switch["l"], f"SWG{bit}", [f"T{bit}", lower], [1], "VSS")
        add(f"INVN{bit}", inverter["nmodel"], inverter["wn"], inverter["l"], f"TRIM{bit}", [f"SWG{bit}", "VSS"], [1], "VSS")
        add(f"INVP{bit}", inverter["pmodel"], inverter["wp"], inverter["l"], f"TRIM{bit}", [f"SWG{bit}", "VDD"], [1], "VDD")

    # start-up. While ST is high, the injectors SUI1 to SUI3 feed GC, G34 and
    # G12 from VDD through the switch SUIS, which turns M2, M2C and M4 on.
    # G12 is fed directly, because through M1C alone it stays near 0.3 V at
    # ss and -20 C, and M2 then takes milliseconds to pull the large gate
    # capacitance of GP down. The pull-up of
    # ST, the VREF-gated stack SUPU, is fed through the switch SUSW. SURS
    # holds SUK, the gate of both switches, low while ST is high. Once the
    # loop runs, VREF pulls ST down through SUPD, SURS lets go, and SUQ, a
    # copy of the mirror, pulls SUK to VDD, which turns both switches off.
    # SUSW is an hvt device: an lvt switch of the same size leaked 1.5 nA
    # through the pull-up at ff, 80 C and 1.8 V once off. SUIS stays lvt, and
    # its leak has no path but the off injectors.
    # SUC holds SUK low during a power-up ramp. An nfet that pulled GP down
    # leaked at ff and 80 C by GIDL, with 1.5 V between GP and its gate, and
    # moved VREF by more than the residue row allows (Design review,
    # Section 5). Here GC, G34 and G12 see only the sources of the injectors,
    # whose gates sit below them.
    startup = design["startup"]
    add("SUPD", startup["pulldown_model"], startup["pulldown_w"], startup["pulldown_l"], "VREF", ["ST", "VSS"], [1], "VSS")
    add("SUIS", startup["switch_model"], startup["switch_w"], startup["switch_l"], "SUK", ["VDD", "SUI"], [1], "VDD")
    add("SUI1", startup["injector_model"], startup["injector_w"], startup["injector_l"], "ST", ["SUI", "GC"], [1], "VSS")
    add("SUI2", startup["injector_model"], startup["injector_w"], startup["injector_l"], "ST", ["SUI", "G34"], [1], "VSS")
    add("SUI3", startup["injector_model"], startup["injector_w"], startup["injector_l"], "ST", ["SUI", "G12"], [1], "VSS")
    add("SURS", startup["reset_model"], startup["reset_w"], startup["reset_l"], "ST", ["SUK", "VSS"], [1], "VSS")
    add("SUC", startup["hold_model"], startup["hold_w"], startup["hold_l"], "SUK", ["VSS", "VSS"], [1], "VSS")
    add("SUSW", startup["pullup_switch_model"], startup["pullup_switch_w"], startup["pullup_switch_l"], "SUK",
        ["VDD", "SUS"], [1], "VDD")
    for index, (nodes, run) in enumerate(split_chain("SUQ", ["VDD", "SUK"], [startup["copy_series"]], stack_row_units)):
        punit_(f"SUQ{index + 1}", "GP", nodes, run)
    pullup = split_chain("SUPU", ["SUS", "ST"], [startup["pullup_series"]], stack_row_units)
    for index, (nodes, run) in enumerate(pullup):
        add(f"SUPU{index + 1}", startup["pullup_model"], startup["pullup_w"], startup["pullup_l"], "VREF", nodes, run, "VDD")

    # PMOS mirror without cascodes. Each branch is a number of parallel
    # stacks of pmos_unit.series units, one island each, with the source at
    # VDD and all gates on GP; MP2 is the diode. A stack works as one long
    # device, whose current moves by 0.1 to 0.2 % between 0.5 and 1.2 V of V_SD.
    mirror = design["mirror"]
    for branch, drain in (("1", "GC"), ("2", "GP"), ("3", "G34"), ("O", "VREF")):
        count = mirror["output" if branch == "O" else f"m{branch}"]
        for index in range(count):
            punit_(f"MP{branch}_{index + 1}", "GP", ["VDD", drain], [punit["series"]])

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

    # The kit's models take the perimeter with the gate edges (permod = 1) and
    # subtract the width from it, as Magic extracts it. A perimeter without
    # them fell below the width, which dropped the sidewall leakage of the
    # load at 80 C and made the schematic's trimmed TC three times too good.
    def junction(position):
        kind, _ = sequence[position]
        length = TAP if kind == "tap" else GAP
        end = position in (0, len(sequence) - 1)
        share = 1.0 if end else 0.5
        area = strip.w * length * share
        perimeter = 2 * (length + strip.w) * share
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
