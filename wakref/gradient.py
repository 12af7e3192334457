# ------------------------------------------------------------------------------
# gradient.py  threshold gradient check of the vref placement
# ------------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from . import WakrefError, kit, measure, progress, spice

SLOPE      = 1e-4       # V/um, 0.1 mV/um
DIRECTIONS = ("x", "y")

# The devices that set VREF: core, load and mirror. Their centroid is the
# origin of the gradient; the trim switches and the start-up follow it.
REFERENCE  = ("M1", "M2", "M3", "M4", "MV", "MP")
SERIES     = ("x_series", "y_series")
SUPPLIES   = ("vdd", "vss")
CONFIG     = "signoff/wakref.toml"
BENCH      = "benches/tc.sp"
NETLIST    = "build/extracted/vref.spice"
BUILD      = Path("build/gradient")
CELL       = "vref"
OWN_BENCH  = "tc_gradient"
FIGURES    = ("tc_ppm", "trim_code", "vhat0_mv")
ROOM       = 27.0       # C
KIT_FETS   = "sky130A/libs.tech/combined/continuous/models_fet.spice"

# second method against delvto, change of VREF at codes 0 and 63: the larger
# of the two bounds holds
AGREEMENT  = 0.20       # relative difference
FLOOR      = 10e-6      # V, absolute difference
SIZE_SLACK = 0.01       # relative, extracted against schematic w and l

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)


class GradientError(WakrefError):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Element:
    """A MOS device (nets drain, gate, source, body) or a capacitor (top, bottom) of a netlist."""
    name: str
    model: str
    nets: tuple
    w: float
    l: float

    @property
    def is_mos(self):
        return len(self.nets) == 4

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"

    @property
    def drain(self):
        return self.nets[0]

    @property
    def gate(self):
        return self.nets[1]

    @property
    def source(self):
        return self.nets[2]

    @property
    def body(self):
        return self.nets[3]


def spice_number(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise GradientError(f"{where}: cannot read {text!r} as a number")
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise GradientError(f"{where}: {text} is not a finite number")
    return value


def joined(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise GradientError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def element(words, where):
    """The MOS device or MIM capacitor of an X line."""
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    params = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise GradientError(f"{where}: garbled parameter {word!r}")
        params[key.lower()] = value
    if len(positional) < 3:
        raise GradientError(f"{where}: garbled device line {' '.join(words)!r}")

    model = positional[-1].lower()
    nets = tuple(net.lower() for net in positional[1:-1])
    if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
        expected = 4
    elif model.startswith("sky130_fd_pr__cap_mim"):
        expected = 2
    else:
        raise GradientError(f"{where}: {positional[-1]!r} is neither a MOS nor a MIM model, so the line is garbled "
                            f"or holds a device that this check does not know")
    if len(nets) != expected:
        raise GradientError(f"{where}: {len(nets)} nets where {model} has {expected}")
    try:
        w, l = (spice_number(params[key], where) for key in ("w", "l"))
    except KeyError:
        raise GradientError(f"{where}: no w and l on {positional[0]}") from None
    for value in params.values():
        spice_number(value, where)
    if not (w > 0 and l > 0):
        raise GradientError(f"{where}: w and l of {positional[0]} must be positive")

    # one line must be one drawn gate, which has one position
    for key in ("m", "mult", "nf"):
        if key in params and spice_number(params[key], where) != 1:
            raise GradientError(f"{where}: {positional[0]} has {key}={params[key]}, not one device")
    return Element(positional[0], model, nets, w, l)


def read_netlist(text, source, cell=CELL):
    """The X elements of one subcircuit. Parasitic R and C lines are read and left out."""
    found, inside, seen = [], False, False
    for number, line in joined(text):
        where = f"{source}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or seen or len(words) < 2 or words[1].lower() != cell:
                raise GradientError(f"{where}: expected one .subckt {cell}, found {line.strip()!r}")
            inside = seen = True
        elif keyword == ".ends":
            if not inside:
                raise GradientError(f"{where}: .ends outside .subckt {cell}")
            inside = False
        elif keyword == ".end" and not inside:
            continue
        elif not inside:
            raise GradientError(f"{where}: {line.strip()!r} lies outside .subckt {cell}")
        elif keyword[0] == "x":
            found.append(element(words, where))
        elif keyword[0] in "cr":
            if len(words) != 4:
                raise GradientError(f"{where}: garbled parasitic line {line.strip()!r}")
            spice_number(words[3], where)
        else:
            raise GradientError(f"{where}: garbled line {line.strip()!r}")
    if not seen or inside:
        raise GradientError(f"{source}: no complete .subckt {cell}")
    names = [item.name.lower() for item in found]
    if len(set(names)) != len(names):
        raise GradientError(f"{source}: a device name is used twice")
    return found


def schematic_elements(circuit):
    """The devices and capacitors of the design, named as in the positions (no leading X)."""
    devices = [Element(device.name, device.model.lower(),
                       tuple(net.lower() for net in (device.drain, device.gate, device.source, device.body)),
                       device.w, device.l) for device in circuit.devices]
    capacitors = [Element(cap.name, cap.model.lower(), (cap.top.lower(), cap.bottom.lower()), cap.w, cap.l)
                  for cap in circuit.capacitors]
    return devices + capacitors


# ------------------------------------------------------------------------------
# Matching
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Matching:
    pairs: dict             # extracted name: schematic element
    extracted: dict         # extracted name: element
    dummies: int
    capacitors: int


def is_dummy(item):
    return item.is_mos and item.drain == item.gate == item.source and item.drain in SUPPLIES


def key_of(item):
    return item.model, item.gate, frozenset((item.drain, item.source)), item.body


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name.lower())]


def describe(key):
    model, gate, channel, body = key
    return f"{model} gate {gate}, channel {'/'.join(sorted(channel))}, body {body}"


def match(schematic, extracted):
    """Every extracted MOS device paired with a schematic device of the same model and nets.

    Parallel devices with the same nets are paired in name order, because any
    assignment of them is equivalent."""
    dummies = [item for item in extracted if is_dummy(item)]
    active = [item for item in extracted if item.is_mos and not is_dummy(item)]
    wanted = [item for item in schematic if item.is_mos]

    # capacitors by model
    counts = {}
    for item in schematic:
        if not item.is_mos:
            counts[item.model] = counts.get(item.model, 0) + 1
    for item in extracted:
        if not item.is_mos:
            counts[item.model] = counts.get(item.model, 0) - 1
    if any(counts.values()):
        raise GradientError("capacitor counts differ: " + ", ".join(
            f"{model} {count:+d} in the schematic" for model, count in sorted(counts.items()) if count))

    groups = {}
    for side, items in ((0, wanted), (1, active)):
        for item in items:
            groups.setdefault(key_of(item), ([], []))[side].append(item)

    problems, pairs = [], {}
    for key, (ours, theirs) in sorted(groups.items(), key=lambda entry: describe(entry[0])):
        if not ours:
            problems.append(f"no schematic device for {', '.join(item.name for item in theirs)} ({describe(key)})")
        elif len(ours) != len(theirs):
            problems.append(f"{len(ours)} schematic and {len(theirs)} extracted devices of {describe(key)}")
        for mine, found in zip(sorted(ours, key=lambda item: natural(item.name)),
                               sorted(theirs, key=lambda item: natural(item.name))):
            for size in ("w", "l"):
                drawn, extracted_size = getattr(mine, size), getattr(found, size)
                if abs(extracted_size - drawn) > SIZE_SLACK * drawn:
                    problems.append(f"{found.name} has {size}={extracted_size:g} where {mine.name} has {drawn:g}")
            pairs[found.name] = mine
    if problems:
        raise GradientError("extracted devices do not match the schematic:\n  " + "\n  ".join(problems))
    if len(pairs) != len(wanted) or len(pairs) + len(dummies) != sum(item.is_mos for item in extracted):
        raise GradientError(f"{len(pairs)} devices matched of {len(wanted)} in the schematic")
    return Matching(pairs, {item.name: item for item in extracted}, len(dummies),
                    sum(not item.is_mos for item in extracted))


# ------------------------------------------------------------------------------
# Shifts
# ------------------------------------------------------------------------------

def centroids(devices, positions, axis, reference=None):
    """Mean coordinate of the devices of each polarity, from (name, polarity) pairs.

    With reference, a tuple of name prefixes, only the devices it names count."""
    index = "xy".index(axis)
    sums = {}
    for name, polarity in devices:
        if name not in positions:
            raise GradientError(f"the layout gives no position for {name}")
        if reference and not name.startswith(reference):
            continue
        total, count = sums.get(polarity, (0.0, 0))
        sums[polarity] = (total + float(positions[name][index]), count + 1)
    missing = {polarity for _, polarity in devices} - set(sums)
    if missing:
        raise GradientError(f"no reference device of polarity {', '.join(sorted(missing))} to take a centroid from")
    return {polarity: total / count for polarity, (total, count) in sums.items()}


def shifts(devices, positions, axis, slope=SLOPE, reference=None):
    """Threshold shift in V of each device, slope times its distance from its polarity's centroid."""
    if axis not in DIRECTIONS:
        raise GradientError(f"direction {axis!r} is not x or y")
    centre = centroids(devices, positions, axis, reference)
    index = "xy".index(axis)
    return {name: slope * (float(positions[name][index]) - centre[polarity]) for name, polarity in devices}


def delvto(shift, polarity):
    """BSIM4 delvto for a rise of |V_T| by shift: vth0 of a PMOS model is negative."""
    return shift if polarity == "n" else -shift


def check_positions(matching, positions):
    names = {item.name for item in matching.pairs.values()}
    missing = sorted(names - set(positions), key=natural)
    extra = sorted(set(positions) - names, key=natural)
    if missing or extra:
        raise GradientError("the layout positions and the matched devices differ: "
                            + "; ".join(part for part in (
                                f"no position for {', '.join(missing[:8])}" if missing else "",
                                f"positions of no matched device: {', '.join(extra[:8])}" if extra else "")
                                        if part))


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def inner_names(path=None):
    """Name of the BSIM4 instance inside each MOS subcircuit of the kit."""
    path = Path(path) if path else kit.installed_root() / KIT_FETS
    if not path.is_file():
        raise GradientError(f"{path}: kit MOS models not found")
    names, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
        elif words[0].lower() == ".ends":
            current = None
        elif current and current not in names and words[0][0] in "mM":
            names[current] = words[0].lower()
    return names


def bench_instance(deck):
    """Name of the one instance of vref in a bench, and the index of its line."""
    found = [(index, line.split()[0]) for index, line in enumerate(deck)
             if line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower() == CELL]
    if len(found) != 1:
        raise GradientError(f"{BENCH}: expected one instance of {CELL}, found {len(found)}")
    return found[0]


def control_index(deck):
    found = [index for index, line in enumerate(deck) if line.strip().lower() == ".control"]
    if len(found) != 1:
        raise GradientError(f"{BENCH}: expected one .control line, found {len(found)}")
    return found[0]


def delvto_deck(bench, values, inner):
    """The bench with the shifts added to the kit's own delvto of each device before its first analysis.

    values maps extracted device names to (model, delvto). Each device echoes
    the delvto added, read back from the instance."""
    deck = bench.splitlines()
    _, instance = bench_instance(deck)
    lines = ["* threshold gradient, added to the kit's delvto"]
    for name, (model, value) in sorted(values.items(), key=lambda entry: natural(entry[0])):
        if model not in inner:
            raise GradientError(f"the kit defines no subcircuit {model}")
        vector = f"@m.{instance.lower()}.{name.lower()}.{inner[model]}[delvto]"
        lines += [f"let gradient_base = {vector}",
                  f"alter {vector} = gradient_base + {value:.9e}",
                  f"let gradient_read = {vector} - gradient_base",
                  f'echo "gradient_delvto {name} $&gradient_read"']
    at = control_index(deck) + 1
    return "\n".join(deck[:at] + lines + deck[at:]) + "\n"


def series_deck(bench, netlist, values):
    """The bench on a copy of the netlist with a source of -delvto between each gate net and its gate."""
    copy, sources, ports, ends = [], [], [], None
    for _, line in joined(netlist):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            words[1] = f"{CELL}_series"
            ports = [port.lower() for port in words[2:]]
        elif keyword == ".ends":
            words[1:] = [f"{CELL}_series"]
            ends = len(copy)
        elif words and words[0] in values:
            _, value = values[words[0]]
            inner = f"gradient_{words[0].lower()}"
            sources.append(f"Vgradient_{words[0].lower()} {inner} {words[2]} {-value:.9e}")
            words[2] = inner
        elif keyword in (".end", ""):
            continue
        copy.append(" ".join(words))
    if not ports or ends is None:
        raise GradientError(f"the netlist has no complete .subckt {CELL}")
    if len(sources) != len(values):
        raise GradientError(f"{len(sources)} of the {len(values)} shifted devices were found in the netlist")
    copy[ends:ends] = sources

    deck = bench.splitlines()
    index, _ = bench_instance(deck)
    words = deck[index].split()
    if CELL not in ports or len(words) != len(ports) + 2:
        raise GradientError(f"the instance {words[0]} of {BENCH} does not fit the ports of the netlist")

    # signoff refuses a bench without an instance of the cell, so an idle copy
    # of vref is kept on an output of its own
    idle = words[:-1] + [CELL]
    idle[0], idle[1 + ports.index(CELL)] = "Xidle", f"idle_{CELL}"
    deck[index:index + 1] = [" ".join(words[:-1] + [f"{CELL}_series"]), " ".join(idle)]
    at = control_index(deck)
    return "\n".join(deck[:at] + ["* the netlist with a source in series with each shifted gate"] + copy
                     + deck[at:]) + "\n"


def read_back(log, values, source):
    """The delvto that each device reports after the alter, against the value asked for."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["gradient_delvto"]:
            if len(words) != 3:
                raise GradientError(f"{source}: unreadable line {line.strip()!r}")
            found[words[1]] = spice_number(words[2], source)
    wrong = []
    for name, (_, value) in values.items():
        if name not in found:
            wrong.append(f"{name} reported nothing")
        elif abs(found[name] - value) > 1e-5 * abs(value) + 1e-9:
            wrong.append(f"{name} {found[name]:.6g} V, not {value:.6g} V")
    if wrong or len(found) != len(values):
        raise GradientError(f"{source}: the shift did not reach every device ({len(found)} of {len(values)} "
                            f"reported): " + "; ".join(wrong[:6]))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_figures(text, names, source):
    """Lines 'name = number' of a post log; a missing or unreadable figure fails."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise GradientError(f"{source}: unreadable figure in {line.strip()!r}") from None
            if not math.isfinite(value):
                raise GradientError(f"{source}: {match.group(1)} = {match.group(2)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise GradientError(f"{source}: no {', '.join(missing)}")
    return found


def at_room(path):
    try:
        table = measure.read_table(path, ("temp-sweep", "vref"))
    except measure.MeasureError as error:
        raise GradientError(str(error)) from None
    temps, vref = table["temp-sweep"], table["vref"]
    if not temps.min() <= ROOM <= temps.max():
        raise GradientError(f"{path}: the sweep does not include {ROOM:g} C")
    order = np.argsort(temps)
    return float(np.interp(ROOM, temps[order], vref[order]))


@dataclasses.dataclass
class Run:
    name: str
    config: str
    bench: str
    folder: Path
    values: dict = dataclasses.field(default_factory=dict)
    figures: dict = dataclasses.field(default_factory=dict)
    seconds: float = 0.0

    @property
    def out(self):
        return self.folder / "sim"

    @property
    def command(self):
        return ["signoff", "sim", self.config, self.bench, "--corner", "tt", "--samples", "0", "-j", "1",
                "--out", str(self.out)]

    @property
    def results(self):
        return self.out / "spec" / self.bench / "tt"


def device_lines(text, source):
    return sorted((item.name, item.model, item.nets) for item in read_netlist(text, source))


def simulate(run, netlist_lines):
    start = time.monotonic()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(run.command, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GradientError("the program signoff was not found on PATH") from None
    run.seconds = time.monotonic() - start
    (run.folder / "signoff.log").write_text(" ".join(run.command) + "\n" + result.stdout + result.stderr)
    if result.returncode:
        raise GradientError(f"run {run.name}: signoff sim exited {result.returncode}, see {run.folder}/signoff.log")

    folder = run.results
    for name in ("run.log", "post.log", "cells.spice"):
        if not (folder / name).is_file():
            raise GradientError(f"run {run.name}: {folder / name} is missing, see {run.folder}/signoff.log")
    log = (folder / "run.log").read_text()
    bad = next((line for line in log.splitlines() if spice.ERRORS.search(line) or "from checkvalid" in line), None)
    if bad:
        raise GradientError(f"run {run.name}: ngspice reported {bad.strip()!r}")

    # the cells that signoff simulated must be the netlist that was matched
    if device_lines((folder / "cells.spice").read_text(), folder / "cells.spice") != netlist_lines:
        raise GradientError(f"run {run.name}: signoff simulated other devices than the matched netlist; "
                            f"extract the layout again")
    if run.values and run.name in DIRECTIONS:
        read_back(log, run.values, folder / "run.log")

    run.figures = read_figures((folder / "post.log").read_text(), FIGURES, folder / "post.log")
    run.figures["vref_mv"] = at_room(folder / "tc_trim.txt") * 1e3
    for code in (0, measure.TOP):
        run.figures[f"vref{code}_mv"] = at_room(folder / f"tc_{code}.txt") * 1e3
    return run


def own_config(deck):
    return "\n".join([
        "# generated by 'wakref gradient'; do not edit",
        f'include = "{CONFIG}"',
        "",
        "[[bench]]",
        f'name = "{OWN_BENCH}"',
        f'deck = "{deck}"',
        'post = "python3 -m wakref.measure tc"',
        "",
    ])


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

LAYOUT_SOURCES = ("designs", "netlist", "layout", "wakref/design.py", "wakref/layout.py")


def revision():
    """The commit of the work tree, and whether the sources of the layout differ from it."""
    def git(*words):
        result = subprocess.run(["git", *words], capture_output=True, text=True)
        if result.returncode:
            raise GradientError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = git("status", "--porcelain", "--", *LAYOUT_SOURCES)
    except FileNotFoundError:
        raise GradientError("the program git was not found on PATH") from None
    if changed:
        return (f"commit {commit} with uncommitted changes to the design, its generators, the netlist or "
                f"the layout script")
    return f"commit {commit}, with the design, its generators, the netlist and the layout script as committed"


@dataclasses.dataclass
class Outcome:
    label: str
    netlist: str
    matching: Matching
    centres: dict
    runs: dict
    comparison: list
    agreed: bool
    workers: int
    seconds: float
    revision: str


def prepare(circuit, positions, netlist_path):
    path = Path(netlist_path)
    if not path.is_file():
        raise GradientError(f"{path}: extracted netlist not found; run 'make views' and "
                            f"'signoff extract {CONFIG} {CELL}'")
    text = path.read_text()
    matching = match(schematic_elements(circuit), read_netlist(text, path))
    check_positions(matching, positions)
    return text, matching


def plan(label, matching, positions, bench, netlist, inner):
    folder = BUILD / label
    devices = [(item.name, item.polarity) for item in matching.pairs.values()]
    runs = {"none": Run("none", CONFIG, "tc", folder / "none")}
    centres = {}
    for axis in DIRECTIONS:
        shifted = shifts(devices, positions, axis, reference=REFERENCE)
        centres[axis] = centroids(devices, positions, axis, REFERENCE)
        values = {}
        for name, mine in matching.pairs.items():
            values[name] = (matching.extracted[name].model, delvto(shifted[mine.name], mine.polarity))
        for name, deck in ((axis, delvto_deck(bench, values, inner)),
                           (f"{axis}_series", series_deck(bench, netlist, values))):
            run = Run(name, str(folder / name / "gradient.toml"), OWN_BENCH, folder / name, values)
            run.folder.mkdir(parents=True, exist_ok=True)
            (run.folder / "tc.sp").write_text(deck)
            (run.folder / "gradient.toml").write_text(own_config(run.folder / "tc.sp"))
            runs[name] = run
    runs["none"].folder.mkdir(parents=True, exist_ok=True)
    return runs, centres


def compare(runs):
    """Change of VREF at codes 0 and 63 by delvto and by gate sources, and whether every pair agrees."""
    def value(name, figure):
        try:
            return runs[name].figures[figure]
        except KeyError:
            raise GradientError(f"run {name} has no {figure}") from None

    rows, agreed = [], True
    for axis in DIRECTIONS:
        for code in (0, measure.TOP):
            figure = f"vref{code}_mv"
            base = value("none", figure)
            first = (value(axis, figure) - base) * 1e-3
            second = (value(f"{axis}_series", figure) - base) * 1e-3
            difference = abs(first - second)
            good = difference <= max(AGREEMENT * max(abs(first), abs(second)), FLOOR)
            agreed &= good
            rows.append((axis, code, first, second, difference, good))
    return rows, agreed


def check(label, circuit, positions, netlist=NETLIST, workers=2):
    start = time.monotonic()
    state = revision()
    if not re.fullmatch(r"[A-Za-z0-9_-]+", label):
        raise GradientError(f"label {label!r} may hold only letters, digits, '_' and '-'")
    if workers < 1:
        raise GradientError(f"workers must be at least 1, not {workers}")
    for path in (CONFIG, BENCH):
        if not Path(path).is_file():
            raise GradientError(f"{path} not found; run from the project's root")

    text, matching = prepare(circuit, positions, netlist)
    netlist_lines = device_lines(text, netlist)
    shutil.rmtree(BUILD / label, ignore_errors=True)
    runs, centres = plan(label, matching, positions, Path(BENCH).read_text(), text, inner_names())

    # signoff empties only its own out folder, so runs go side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, run, netlist_lines) for run in runs.values()]
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            run = future.result()
            progress.report("gradient", done, len(futures), f"{run.name}, {run.seconds:.1f} s")

    rows, agreed = compare(runs)
    return Outcome(label, str(netlist), matching, centres, runs, rows, agreed, workers, time.monotonic() - start,
                   state)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(outcome, names=("none", *DIRECTIONS)):
    """Rows of run, code, VREF at 27 C, TC and their changes from the run without gradient."""
    base = outcome.runs["none"].figures
    rows = []
    for name in names:
        figures = outcome.runs[name].figures
        rows.append((name, int(figures["trim_code"]), figures["vref_mv"], figures["tc_ppm"],
                     int(figures["trim_code"] - base["trim_code"]), figures["vref_mv"] - base["vref_mv"],
                     figures["tc_ppm"] - base["tc_ppm"]))
    return rows


def verdict(good):
    return "agree" if good else "DISAGREE"


def console(outcome):
    lines = [f"{'run':8} {'code':>4} {'VREF mV':>9} {'TC ppm/C':>9} {'dcode':>6} {'dVREF mV':>9} {'dTC ppm/C':>10}"]
    for name, code, vref, tc, dcode, dvref, dtc in table(outcome, ("none", *DIRECTIONS, *SERIES)):
        lines.append(f"{name:8} {code:4d} {vref:9.3f} {tc:9.2f} {dcode:+6d} {dvref:+9.3f} {dtc:+10.2f}")
    lines.append("change of VREF at 27 C, delvto against gate sources:")
    for axis, code, first, second, difference, good in outcome.comparison:
        lines.append(f"  {axis} code {code:2d}  {first * 1e6:+9.1f} uV  {second * 1e6:+9.1f} uV  "
                     f"difference {difference * 1e6:5.1f} uV  {verdict(good)}")
    return "\n".join(lines)


def report(outcome, command):
    matching, runs = outcome.matching, outcome.runs
    polarities = {"n": 0, "p": 0}
    for item in matching.pairs.values():
        polarities[item.polarity] += 1
    folder = BUILD / outcome.label
    lines = [
        f"<!-- generated by '{command}' on {outcome.netlist}; do not edit -->",
        "",
        f"# Threshold gradient of the vref placement ({outcome.label})",
        "",
        "A linear threshold gradient of 0.1 mV/um is laid over the extracted devices of `vref`, first along x "
        "and then along y, and the reference is trimmed again at the tt corner. The figures below come from "
        f"the extracted netlist `{outcome.netlist}` and from the gate centres that the layout generator draws. "
        f"The runs were made at {outcome.revision}, and each is kept in its own folder under `{folder}`.",
        "",
        "## 1. Method",
        "",
        "Every matched device is given ΔV_T = g (x − x_c), or the same along y, with g = 0.1 mV/um. A positive "
        "ΔV_T raises |V_T| for either polarity. x_c is the centroid of the devices that set VREF (the core M1 "
        "to M4 with M1c and M2c, the load M_V and the mirror) of the same polarity, so the uniform shift of "
        "each polarity, which no placement can cancel, is left out. The trim switches, the inverters and the "
        "start-up are shifted by their own places but do not move the centroid. The shift is added "
        "to the kit's own BSIM4 `delvto` of each device before the first analysis, negated for PMOS because "
        "their vth0 is negative. Every device reports the added value back in the run log, and a run in which "
        "one of them differs fails.",
        "",
        "Each run is the tc testbench at tt through `signoff sim`. The runs with a gradient add their lines at "
        "the start of its control block and change no other line. The code of equation (32) is chosen by the "
        "testbench from codes 0 and 63 and then swept from −20 to 80 C. VREF at 27 C is interpolated between "
        "25 and 30 C. Note that the code moves in whole steps, so the trimmed TC can differ by a few ppm/C "
        "between two runs whose VREF at codes 0 and 63 agree closely.",
        "",
        "## 2. Devices",
        "",
        "The extracted devices were matched to the schematic by model and terminal nets, with the counts below.",
        "",
        "| item | count |",
        "|---|---|",
        f"| extracted MOS devices | {len(matching.pairs) + matching.dummies} |",
        f"| dummies, left out | {matching.dummies} |",
        f"| matched NMOS | {polarities['n']} |",
        f"| matched PMOS | {polarities['p']} |",
        f"| MIM capacitors | {matching.capacitors} |",
        "",
        "The centroids from which the shift is counted are given below in um.",
        "",
        "| polarity | x_c | y_c |",
        "|---|---|---|",
    ]
    for polarity, name in (("n", "NMOS"), ("p", "PMOS")):
        lines.append(f"| {name} | {outcome.centres['x'][polarity]:.2f} | {outcome.centres['y'][polarity]:.2f} |")

    lines += [
        "",
        "## 3. Results",
        "",
        "The figures of the runs without gradient, with the gradient along x and with the gradient along y "
        "are listed below. Each change is taken from the run without gradient.",
        "",
        "| run | code | VREF at 27 C (mV) | trimmed TC (ppm/C) | Δcode | ΔVREF (mV) | ΔTC (ppm/C) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, code, vref, tc, dcode, dvref, dtc in table(outcome):
        lines.append(f"| {name} | {code} | {vref:.3f} | {tc:.2f} | {dcode:+d} | {dvref:+.3f} | {dtc:+.2f} |")

    lines += [
        "",
        "## 4. Second method",
        "",
        "The same shifts were applied a second way, by a source of −delvto in series with each gate in a copy "
        "of the netlist (runs `x_series` and `y_series`). Because the sign-off refuses a testbench without "
        "an instance of `vref`, these runs keep an idle copy of it on an output of its own. The change of VREF "
        "at 27 C at codes 0 and 63 is compared below, because it does not depend on the chosen code. The two "
        f"must agree within {AGREEMENT * 100:.0f} % of the larger change or {FLOOR * 1e6:.0f} uV, whichever "
        "is larger, which catches a factor of 2 or a wrong sign in any change above 10 uV.",
        "",
        "| direction | code | ΔVREF by delvto (uV) | ΔVREF by gate sources (uV) | difference (uV) | verdict |",
        "|---|---|---|---|---|---|",
    ]
    for axis, code, first, second, difference, good in outcome.comparison:
        lines.append(f"| {axis} | {code} | {first * 1e6:+.1f} | {second * 1e6:+.1f} | {difference * 1e6:.1f} "
                     f"| {verdict(good)} |")
    lines += [
        "",
        "The trimmed figures of the runs with gate sources are listed below for reference.",
        "",
        "| run | code | VREF at 27 C (mV) | trimmed TC (ppm/C) | Δcode | ΔVREF (mV) | ΔTC (ppm/C) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, code, vref, tc, dcode, dvref, dtc in table(outcome, SERIES):
        lines.append(f"| {name} | {code} | {vref:.3f} | {tc:.2f} | {dcode:+d} | {dvref:+.3f} | {dtc:+.2f} |")
    lines += [
        "",
        "## 5. Runs",
        "",
        f"The runs below were made by `signoff sim`, with one ngspice thread each and at most {outcome.workers} "
        f"at once. The whole check took {outcome.seconds:.0f} s.",
        "",
        "| run | testbench | wall time (s) |",
        "|---|---|---|",
    ]
    for name, run in runs.items():
        lines.append(f"| {name} | {run.bench} | {run.seconds:.1f} |")
    lines.append("")
    return "\n".join(lines)
