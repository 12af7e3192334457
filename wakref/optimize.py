# ------------------------------------------------------------------------------
# optimize.py  Optuna study of unit width and output capacitor
# ------------------------------------------------------------------------------

import concurrent.futures
import copy
import csv
import dataclasses
import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import warnings
from pathlib import Path

import numpy as np
import tomli_w

from . import WakrefError, kit, progress
from . import design as designs
from . import netlist as netlists
from .files import beside, read_toml

SETTINGS   = Path("designs/optimize.toml")
CONFIG     = Path("signoff/wakref.toml")
STARTUP    = Path("benches/startup.sp")
BUILD      = Path("build/optimize")
RESULTS    = BUILD / "results"
RUNS       = Path("runs/optimize")
CELL       = "vref"
ZERO_BENCH = "startup_zero"
KIT_CAPS   = "sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"

SAMPLERS   = ("nsga", "random")
TITLES     = {"nsga": "NSGA-II study", "random": "random search"}
OUTPUTS    = {"nsga": "trials.csv", "random": "random.csv"}
TABLE      = RUNS / OUTPUTS["nsga"]
AGREEMENT  = 0.005      # relative, --check against the committed trials
WITHIN     = 0.01       # relative, of the final hypervolume

# Sources whose change voids the figures cached for a width
CACHE_SOURCES = (CONFIG, Path("signoff/wakref.limits.toml"), Path("benches/tc.sp"), Path("benches/line.sp"),
                 Path("wakref/measure.py"), Path("wakref/bench.py"))


class OptimizeError(WakrefError):
    pass


class SimulationError(OptimizeError):
    """A run that failed or printed no figure; the trial is recorded as failed with the figures it got."""

    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = dict(figures or {})


# ------------------------------------------------------------------------------
# Objectives and constraints
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Role:
    key: str            # column of the trial tables
    row: str            # row of the sign-off configuration
    source: str         # bench or cell of the row's figure
    bench: str          # bench that is run for it, None for the layout
    figure: str
    every_corner: bool = False


OBJECTIVES = (
    Role("noise_uvrms", "noise", "noise", "noise", "vn_uvrms"),
    Role("idd_na", "supply_current", "dc", "dc", "idd_na"),
    Role("area_um2", "area", CELL, None, "area_um2"),
)
CONSTRAINTS = (
    Role("tc_ppm", "tc_trimmed", "tc", "tc", "tc_ppm", every_corner=True),
    Role("ls_pct_per_v", "line_sensitivity", "line", "line", "ls_pct_per_v", every_corner=True),
    Role("vdd_min_v", "supply_range", "line", "line", "vdd_min_v", every_corner=True),
    Role("t_settle_ms", "startup", "startup", ZERO_BENCH, "t_settle_ms"),
)
ROLES = OBJECTIVES + CONSTRAINTS


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Settings:
    seed: int
    population: int
    trials: int
    widths: tuple
    tiles: tuple
    corners: dict
    point: dict
    limits: dict
    path: str
    design: str


def _entry(table, key, kind, where):
    if key not in table:
        raise OptimizeError(f"{where} has no {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise OptimizeError(f"{where}: {key} must be {'a whole number' if kind is int else 'a number'}, "
                            f"not {value!r}")
    return value


def signoff_rows(config=CONFIG):
    """Corner names and spec rows by name of the sign-off configuration and the files it includes."""
    corners, rows = [], {}

    def read(path, parents):
        if path in parents:
            raise OptimizeError(f"{path} includes itself")
        data = read_toml(path, OptimizeError, "sign-off configuration")
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            read(Path(other), parents + (path,))
        corners.extend(entry["name"] for entry in data.get("corner", []) if entry.get("name") not in corners)
        rows.update({entry["name"]: entry for entry in data.get("spec", []) if "name" in entry})

    read(Path(config), ())
    return corners, rows


def load_settings(path=SETTINGS, config=CONFIG):
    data = read_toml(path, OptimizeError, "study settings")
    where = str(path)
    known = {"design", "seed", "population", "trials", "width", "tiles", "corners", "supply_current"}
    if unknown := sorted(set(data) - known):
        raise OptimizeError(f"{where}: unknown key {', '.join(unknown)}")

    design = data.get("design")
    if not isinstance(design, str) or not design:
        raise OptimizeError(f"{where}: design must name the design file that the trials vary")
    design = str(beside(path, design))
    seed = _entry(data, "seed", int, where)
    population = _entry(data, "population", int, where)
    trials = _entry(data, "trials", int, where)
    if seed < 0 or population < 2 or trials < 1:
        raise OptimizeError(f"{where}: seed must be at least 0, population at least 2 and trials at least 1")

    for table in ("width", "tiles", "corners", "supply_current"):
        if not isinstance(data.get(table), dict):
            raise OptimizeError(f"{where}: table [{table}] is missing")

    # width grid and tiles
    low, high, step = (_entry(data["width"], key, float, f"{where} [width]") for key in ("low", "high", "step"))
    count = (high - low) / step if step > 0 else -1
    if not (0 < low < high and step > 0 and abs(count - round(count)) < 1e-9):
        raise OptimizeError(f"{where} [width]: low {low:g} to high {high:g} um is not a whole number of steps "
                            f"of {step:g} um")
    widths = tuple(round(low + index * step, 6) for index in range(round(count) + 1))

    first, last = (_entry(data["tiles"], key, int, f"{where} [tiles]") for key in ("low", "high"))
    if not 1 <= first < last:
        raise OptimizeError(f"{where} [tiles]: low {first} and high {last} must be 1 <= low < high")

    # rows and their corners
    config_corners, rows = signoff_rows(config)
    corners, limits = {}, {}
    for role in ROLES:
        row = rows.get(role.row)
        if row is None:
            raise OptimizeError(f"{config}: no spec row {role.row}")
        if row.get("figure") != f"{role.source}.{role.figure}":
            raise OptimizeError(f"{config}: row {role.row} judges {row.get('figure')}, "
                                f"not {role.source}.{role.figure}")
        if "max" not in row or "min" in row or not isinstance(row["max"], (int, float)) or row["max"] <= 0:
            raise OptimizeError(f"{config}: row {role.row} needs a positive max and no min")
        limits[role.key] = float(row["max"])
        if role.bench is None:
            continue
        names = data["corners"].get(role.row)
        if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
            raise OptimizeError(f"{where} [corners]: {role.row} must be a list of corner names")
        if missing := [name for name in names if name not in config_corners]:
            raise OptimizeError(f"{where} [corners]: {role.row} names {', '.join(missing)}, which "
                                f"{config} does not define")
        if role.every_corner and "corners" not in row and set(names) != set(config_corners):
            raise OptimizeError(f"{where} [corners]: row {role.row} is judged at every corner "
                                f"({', '.join(config_corners)}), so {role.row} must list them all")
        if role in OBJECTIVES and len(names) != 1:
            raise OptimizeError(f"{where} [corners]: the objective {role.row} takes one corner, not {len(names)}")
        corners[role.row] = tuple(names)
    if extra := sorted(set(data["corners"]) - set(corners)):
        raise OptimizeError(f"{where} [corners]: {', '.join(extra)} is no row of this study")

    # point of the supply current, one of the row's own
    point = {key: _entry(data["supply_current"], key, float, f"{where} [supply_current]") for key in ("vdd", "temp")}
    if extra := sorted(set(data["supply_current"]) - set(point)):
        raise OptimizeError(f"{where} [supply_current]: unknown key {', '.join(extra)}")
    at = rows["supply_current"].get("at", {})
    for key, value in point.items():
        allowed = at.get(key)
        allowed = allowed if isinstance(allowed, list) else [allowed] if allowed is not None else []
        if not any(isinstance(other, (int, float)) and abs(other - value) < 1e-9 for other in allowed):
            raise OptimizeError(f"{where} [supply_current]: {key} = {value:g} is not a point of the "
                                f"supply_current row ({', '.join(f'{other:g}' for other in allowed) or 'none'})")
    return Settings(seed, population, trials, widths, (first, last), corners, point, limits, where, design)


# ------------------------------------------------------------------------------
# Feasibility and fronts
# ------------------------------------------------------------------------------

def violations(figures, limits):
    """One value per constraint, figure over limit less one: zero or below holds the row."""
    found = []
    for role in CONSTRAINTS:
        value = figures.get(role.key)
        if value is None or not math.isfinite(value):
            raise OptimizeError(f"no figure {role.key} to judge")
        found.append(value / limits[role.key] - 1.0)
    return found


def broken(figures, limits):
    return [role.row for role, value in zip(CONSTRAINTS, violations(figures, limits)) if value > 0]


def dominates(first, second):
    return all(a <= b for a, b in zip(first, second)) and any(a < b for a, b in zip(first, second))


def sort_fronts(points):
    """Indices of the points in fronts of non-domination, the first front first."""
    left, fronts = list(range(len(points))), []
    while left:
        front = [index for index in left if not any(dominates(points[other], points[index]) for other in left)]
        fronts.append(front)
        left = [index for index in left if index not in front]
    return fronts


def front(points):
    return sort_fronts(points)[0] if points else []


def area_2d(points, reference):
    """Area dominated by 2-D points up to the reference, exactly."""
    inside = sorted((x, y) for x, y in points if x < reference[0] and y < reference[1])
    total, ceiling = 0.0, reference[1]
    for index, (x, y) in enumerate(inside):
        if y < ceiling:
            ceiling = y
        right = inside[index + 1][0] if index + 1 < len(inside) else reference[0]
        total += (right - x) * (reference[1] - ceiling)
    return total


def hypervolume(points, reference=(1.0, 1.0, 1.0)):
    """Volume dominated by 3-D points up to the reference, exactly, by slices along the third axis."""
    inside = sorted((tuple(point) for point in points if all(a < r for a, r in zip(point, reference))),
                    key=lambda point: point[2])
    total = 0.0
    for index, point in enumerate(inside):
        top = inside[index + 1][2] if index + 1 < len(inside) else reference[2]
        if top > point[2]:
            total += area_2d([item[:2] for item in inside[:index + 1]], reference[:2]) * (top - point[2])
    return total


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Result:
    figures: dict
    worst: dict = dataclasses.field(default_factory=dict)
    failure: str = ""
    seconds: float = 0.0


def constraints_of(trial):
    return trial.user_attrs["constraints"]


def batch_seed(seed, batch):
    """Seed of the sampler of one generation, so that a resumed study draws what a whole run draws."""
    return int(np.random.SeedSequence([seed, batch]).generate_state(1)[0])


def sampler_of(name, settings, batch):
    import optuna
    seed = batch_seed(settings.seed, batch)
    if name == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    # Optuna 5 deprecates constraints_func for Trial.set_constraint and drops
    # it in Optuna 7, which pyproject.toml excludes. Its warning is held back.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", FutureWarning)
        return optuna.samplers.NSGAIISampler(population_size=settings.population, seed=seed,
                                             constraints_func=constraints_of)


def search_space(settings):
    import optuna
    return {"w": optuna.distributions.CategoricalDistribution(list(settings.widths)),
            "tiles": optuna.distributions.IntDistribution(*settings.tiles)}


def open_study(name, settings, storage, batch=0):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    return optuna.create_study(study_name=f"wakref-{name}", storage=storage, load_if_exists=True,
                               directions=["minimize"] * len(OBJECTIVES), sampler=sampler_of(name, settings, batch))


def tell(study, trial, result, limits):
    from optuna.trial import TrialState
    trial.set_user_attr("figures", result.figures)
    trial.set_user_attr("worst", result.worst)
    trial.set_user_attr("seconds", round(result.seconds, 1))
    if not result.failure:
        try:
            values = [float(result.figures[role.key]) for role in OBJECTIVES]
            found = violations(result.figures, limits)
        except (KeyError, TypeError, ValueError, OptimizeError) as error:
            result.failure = f"incomplete figures: {error}"
        else:
            if not all(math.isfinite(value) for value in values):
                result.failure = "an objective is not finite"
    if result.failure:
        trial.set_user_attr("failure", result.failure)
        study.tell(trial, state=TrialState.FAIL)
    else:
        trial.set_user_attr("constraints", found)
        study.tell(trial, values)


def run_study(name, settings, storage, count, workers, evaluate, report=None):
    """Ask and tell in whole generations until the study holds count trials.

    evaluate(number, params) returns a Result, or raises SimulationError for a
    failed trial. Every trial of a generation is asked before any is run, so
    the trials do not depend on the workers or on the order in which they end."""
    import optuna
    from optuna.trial import TrialState
    if workers < 1:
        raise OptimizeError(f"workers must be at least 1, not {workers}")
    study = open_study(name, settings, storage)
    ran = 0

    def run(trials):
        nonlocal ran
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = {pool.submit(guarded, evaluate, trial.number, dict(trial.params)): trial for trial in trials}
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                trial = futures[future]
                if report:
                    report(done, len(futures), trial.number, trial.params, future.result())
        for future, trial in futures.items():
            tell(study, trial, future.result(), settings.limits)
        ran += len(trials)

    # a generation cut short is run again from its stored parameters
    stale = [frozen for frozen in study.get_trials(deepcopy=False) if frozen.state == TrialState.RUNNING]
    if stale:
        run([optuna.trial.Trial(study, frozen._trial_id) for frozen in stale])

    space = search_space(settings)
    while len(study.trials) < count:
        batch = -(-len(study.trials) // settings.population)
        study.sampler = sampler_of(name, settings, batch)
        asked = []
        for _ in range(min(settings.population, count - len(study.trials))):
            asked.append(study.ask(space))
            asked[-1].set_user_attr("generation", batch)
        run(asked)
    return study, ran


def guarded(evaluate, number, params):
    start = time.monotonic()
    try:
        result = evaluate(number, params)
    except SimulationError as error:
        result = Result(error.figures, failure=str(error))
    result.seconds = time.monotonic() - start
    return result


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")


def signoff_env():
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # the benches call python3, which must be this environment's
    env["PATH"] = os.pathsep.join([str(Path(sys.executable).parent), env.get("PATH", "")])
    return env


def sim_command(config, bench, corners, out, at=None):
    command = ["signoff", "sim", str(config), bench, "--corner", ",".join(corners), "--schematic",
               "--samples", "0", "-j", "1", "--out", str(out)]
    for key, value in (at or {}).items():
        command += ["--at", f"{key}={value:g}"]
    return command


def printed(text, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SimulationError(f"{source}: unreadable figure in {line.strip()!r}") from None
    return found


def simulate(config, bench, corners, out, figures, at=None):
    """{corner: {figure: value}} of one bench through signoff sim; a failed run or a missing figure raises.

    signoff sim exits 1 when a row is missed, which is a result here, so each
    run is judged by its own summary line and log instead."""
    out = Path(out)
    command = sim_command(config, bench, corners, out, at)
    try:
        result = subprocess.run(command, capture_output=True, text=True, env=signoff_env(), stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise OptimizeError("the program signoff was not found on PATH") from None
    log = out.with_name(out.name + ".log")
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        last = (result.stderr or result.stdout).strip().splitlines()
        raise SimulationError(f"{bench}: signoff sim exited {result.returncode} ({last[-1] if last else 'no output'}), "
                              f"see {log}")

    found = {}
    pattern = re.compile(rf"{re.escape(bench)} (\w+)((?: \w+=\S+)*): (.*)")
    summaries = {}
    for line in result.stdout.splitlines():
        match = pattern.fullmatch(line.strip())
        if match:
            summaries[match.group(1)] = (match.group(1) + match.group(2), match.group(3))
    for corner in corners:
        if corner not in summaries:
            raise SimulationError(f"{bench} {corner}: signoff sim printed no line for the run, see {log}")
        label, summary = summaries[corner]
        words = dict(word.split("=", 1) for word in summary.split(", ") if "=" in word)
        if any(not re.fullmatch(r"[-+\d.eE]+|nan|inf", words.get(name, "")) for name in figures):
            raise SimulationError(f"{bench} {label}: {summary}")
        folder = out / "spec" / bench / re.sub(r"[^\w.+-]", "_", label)
        name = "post.log" if (folder / "post.log").is_file() else "command.log"
        if not (folder / name).is_file():
            raise SimulationError(f"{bench} {label}: no post.log or command.log in {folder}")
        values = printed((folder / name).read_text(), folder / name)
        for figure in figures:
            value = values.get(figure)
            if value is None or not math.isfinite(value):
                raise SimulationError(f"{bench} {label}: {folder / name} gives no finite {figure}")
            shown = float(words[figure])
            if abs(value - shown) > 1e-4 * max(abs(value), abs(shown)) + 1e-12:
                raise SimulationError(f"{bench} {label}: {figure} is {value:g} in {name} but {shown:g} on the console")
        found[corner] = {figure: values[figure] for figure in figures}
    return found


def worst_of(role, corners, runs):
    corner = max(corners, key=lambda name: runs[name][role.figure])
    return runs[corner][role.figure], corner


# ------------------------------------------------------------------------------
# Views of a trial
# ------------------------------------------------------------------------------

def zero_deck(text, source=STARTUP):
    """The startup bench cut to its zero-current case: its instance, .ic lines and first transient."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.strip() and not line.startswith("*")), None)
    if start is None:
        raise OptimizeError(f"{source}: no deck lines")
    body = lines[start:]

    def where(line):
        found = [index for index, item in enumerate(body) if item.strip() == line]
        if len(found) != 1:
            raise OptimizeError(f"{source}: expected one line {line!r}, found {len(found)}")
        return found[0]

    control, cut, tail = where(".control"), where("wrdata startup_zero.txt vref"), where("setplot new")
    transients = [index for index in range(control, cut) if body[index].split()[:1] == ["tran"]]
    instances = [item for item in body[:control] if item.split() and item.split()[0][0] in "xX"
                 and item.split()[-1] == CELL]
    if len(transients) != 1 or len(instances) != 1 or not any(item.startswith(".ic") for item in body[:control]):
        raise OptimizeError(f"{source}: the zero-current case must be its first transient, after one instance "
                            f"of {CELL} and its .ic lines")
    if not control < cut < tail:
        raise OptimizeError(f"{source}: the zero-current case and the ramp times are out of order")
    header = [
        f"* {ZERO_BENCH}: power-up of VREF from the zero-current state, code 31",
        "* " + "-" * 76,
        f"* {ZERO_BENCH}.sp  zero-current case of {source.name}, generated",
        "* " + "-" * 76,
        f"* Generated by 'wakref optimize' from {source}: its instance, .ic lines and",
        "* first transient, with the ramp times that wakref.measure reads. Do not edit.",
        "",
    ]
    return "\n".join(header + body[:cut + 1] + body[tail:]) + "\n"


def trial_design(base, width, tiles):
    design = copy.deepcopy(base)
    design["unit"]["w"] = float(width)
    design["capacitor"]["tiles"] = int(tiles)
    return designs.check(design, "trial design")


def design_text(design, width, tiles, source):
    return "\n".join([
        "# " + "-" * 78,
        "# vref.toml  trial design of the width and capacitor study, generated",
        "# " + "-" * 78,
        f"# Written by 'wakref optimize' from {source} with [unit] w = {width:g} and",
        f"# [capacitor] tiles = {tiles}. Do not edit.",
        "",
        tomli_w.dumps(design),
    ])


def config_text(folder, bench_deck=None):
    lines = [
        "# generated by 'wakref optimize'; do not edit",
        f'include = "{CONFIG}"',
        "",
        "[[cell]]",
        f'name      = "{CELL}"',
        f'schematic = ["{folder / "vref.spice"}"]',
        "",
    ]
    if bench_deck:
        lines += ["[[bench]]", f'name = "{ZERO_BENCH}"', f'deck = "{bench_deck}"',
                  f'post = "python3 -m wakref.measure {ZERO_BENCH}"', ""]
    return "\n".join(lines)


def tile_capacitance(path=None):
    """Capacitance of one tile in F from the kit's nominal MIM area capacitance and width offset."""
    path = Path(path) if path else kit.installed_root() / KIT_CAPS
    if not path.is_file():
        raise OptimizeError(f"{path}: kit capacitor parameters not found")
    text = path.read_text()
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+\d.eE]+)\s*\+", text, re.M)
        if not match:
            raise OptimizeError(f"{path}: no nominal {name}")
        values[name] = float(match.group(1))
    return values


@dataclasses.dataclass
class Context:
    settings: Settings
    base: dict
    deck: str
    caps: dict
    root: Path
    area: object

    def capacitance_pf(self, design):
        cap = design["capacitor"]
        offset = self.caps["sw_cap_mim_dw"] * 1e6
        return cap["tiles"] * self.caps["sw_cap_mim_ca"] * (cap["w"] + offset) * (cap["l"] + offset) * 1e12


def context(settings, root):
    for path in (settings.design, CONFIG, STARTUP):
        if not Path(path).is_file():
            raise OptimizeError(f"{path} not found; run from the project's root")
    from . import layout
    return Context(settings, designs.load(settings.design), zero_deck(STARTUP.read_text()), tile_capacitance(), Path(root),
                   layout.area)


# ------------------------------------------------------------------------------
# Evaluation
# ------------------------------------------------------------------------------

def stamp(netlist, settings):
    digest = hashlib.sha256()
    chosen = json.dumps([settings.corners, settings.point], sort_keys=True)
    for text in [netlist, chosen] + [path.read_bytes().decode(errors="replace") for path in CACHE_SOURCES]:
        digest.update(text.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def width_figures(ctx, width):
    """Supply current and the worst TC, line and supply range over their corners for one width.

    These do not depend on the capacitor, so they run once for each width.
    The lock keeps a second worker, or the other study, waiting for the first."""
    folder = ctx.root / "widths" / f"w_{width:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    design = trial_design(ctx.base, width, ctx.base["capacitor"]["tiles"])
    netlist = netlists.spice(designs.expand(design), str(folder / "vref.toml"))
    key = stamp("\n".join(line for line in netlist.splitlines() if "cap_mim" not in line), ctx.settings)
    saved = folder / "figures.json"
    with open(folder / "lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if saved.is_file():
            try:
                kept = json.loads(saved.read_text())
            except json.JSONDecodeError:
                kept = {}
            if kept.get("stamp") == key:
                if kept.get("failure"):
                    raise SimulationError(f"W {width:g} um: {kept['failure']}")
                return kept["figures"], kept["worst"]

        for item in folder.iterdir():
            if item.name != "lock":
                shutil.rmtree(item) if item.is_dir() else item.unlink()
        (folder / "vref.toml").write_text(design_text(design, width, design["capacitor"]["tiles"], ctx.settings.design))
        (folder / "vref.spice").write_text(netlist)
        (folder / "width.toml").write_text(config_text(folder))
        settings, figures, worst, failure = ctx.settings, {}, {}, ""
        start = time.monotonic()
        try:
            runs = {}
            for bench, names in (("tc", ("tc_ppm",)), ("line", ("ls_pct_per_v", "vdd_min_v"))):
                roles = [role for role in CONSTRAINTS if role.bench == bench]
                corners = list(dict.fromkeys(name for role in roles for name in settings.corners[role.row]))
                runs[bench] = simulate(folder / "width.toml", bench, corners, folder / bench, names)
                for role in roles:
                    figures[role.key], worst[role.key] = worst_of(role, settings.corners[role.row], runs[bench])
            role = OBJECTIVES[1]
            corner = settings.corners[role.row][0]
            current = simulate(folder / "width.toml", "dc", [corner], folder / "dc", (role.figure,), settings.point)
            figures[role.key], worst[role.key] = current[corner][role.figure], corner
        except SimulationError as error:
            failure = str(error)
        saved.write_text(json.dumps({"stamp": key, "width": width, "figures": figures, "worst": worst,
                                     "failure": failure, "seconds": round(time.monotonic() - start, 1)}, indent=1))
        if failure:
            raise SimulationError(f"W {width:g} um: {failure}")
        return figures, worst


class Evaluator:
    """Runs one trial in build/optimize/<sampler>/trial_NNNN."""

    def __init__(self, ctx, name):
        self.ctx, self.name = ctx, name

    def __call__(self, number, params):
        ctx, settings = self.ctx, self.ctx.settings
        width, tiles = float(params["w"]), int(params["tiles"])
        folder = ctx.root / self.name / f"trial_{number:04d}"
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)

        design = trial_design(ctx.base, width, tiles)
        circuit = designs.expand(design)
        (folder / "vref.toml").write_text(design_text(design, width, tiles, settings.design))
        (folder / "vref.spice").write_text(netlists.spice(circuit, str(folder / "vref.toml")))
        (folder / f"{ZERO_BENCH}.sp").write_text(ctx.deck)
        (folder / "trial.toml").write_text(config_text(folder, folder / f"{ZERO_BENCH}.sp"))
        figures = {"cap_pf": ctx.capacitance_pf(design), "area_um2": ctx.area(circuit)}
        worst = {}
        try:
            found, where = width_figures(ctx, width)
            figures |= found
            worst |= where
            for role, out in ((OBJECTIVES[0], "noise"), (CONSTRAINTS[3], "startup")):
                corners = settings.corners[role.row]
                runs = simulate(folder / "trial.toml", role.bench, corners, folder / out, (role.figure,))
                figures[role.key], worst[role.key] = worst_of(role, corners, runs)
        except SimulationError as error:
            raise SimulationError(str(error), figures) from None
        return Result(figures, worst)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

COLUMNS = ("trial", "generation", "w_um", "tiles", "cap_pf", *(role.key for role in ROLES), "state", "seconds", "note")
STATES = ("feasible", "infeasible", "failed")


@dataclasses.dataclass
class Record:
    number: int
    generation: int
    width: float
    tiles: int
    figures: dict
    state: str
    seconds: float
    note: str

    def objectives(self):
        return [self.figures[role.key] for role in OBJECTIVES]


def records(study, limits):
    from optuna.trial import TrialState
    found = []
    for trial in sorted(study.get_trials(deepcopy=False), key=lambda item: item.number):
        if trial.state not in (TrialState.COMPLETE, TrialState.FAIL):
            continue
        attrs = trial.user_attrs
        figures = dict(attrs.get("figures", {}))
        if trial.state == TrialState.FAIL:
            state, note = "failed", attrs.get("failure", "no reason recorded")
        else:
            rows = broken(figures, limits)
            state = "infeasible" if rows else "feasible"
            worst = attrs.get("worst", {})
            note = "; ".join(f"{role.row} missed at {worst.get(role.key, '?')}" for role in CONSTRAINTS
                             if role.row in rows)
        found.append(Record(trial.number, int(attrs.get("generation", -1)), float(trial.params["w"]),
                            int(trial.params["tiles"]), figures, state, float(attrs.get("seconds", 0.0)), note))
    return found


def number_text(value):
    return "" if value is None else f"{value:.6g}"


def write_trials(path, items, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow([f"# generated by '{command}'; do not edit"])
        writer.writerow(COLUMNS)
        for item in items:
            writer.writerow([item.number, item.generation, f"{item.width:g}", item.tiles,
                             number_text(item.figures.get("cap_pf")),
                             *(number_text(item.figures.get(role.key)) for role in ROLES),
                             item.state, f"{item.seconds:.1f}", item.note])
    print(f"wrote {path}")


def read_trials(path):
    """Records of a trials table; a missing or garbled file raises."""
    path = Path(path)
    if not path.is_file():
        raise OptimizeError(f"{path}: trials table not found")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 2 or not rows[0] or not rows[0][0].startswith("# generated by"):
        raise OptimizeError(f"{path}: not a generated trials table (first line {rows[0] if rows else 'missing'})")
    if tuple(rows[1]) != COLUMNS:
        raise OptimizeError(f"{path}: the columns are not {', '.join(COLUMNS)}")
    found = []
    for line, row in enumerate(rows[2:], 3):
        if len(row) != len(COLUMNS):
            raise OptimizeError(f"{path}:{line}: {len(row)} fields where there are {len(COLUMNS)} columns")
        cells = dict(zip(COLUMNS, row))
        try:
            figures = {key: float(cells[key]) for key in ("cap_pf", *(role.key for role in ROLES)) if cells[key]}
            item = Record(int(cells["trial"]), int(cells["generation"]), float(cells["w_um"]), int(cells["tiles"]),
                          figures, cells["state"], float(cells["seconds"]), cells["note"])
        except ValueError as error:
            raise OptimizeError(f"{path}:{line}: {error}") from None
        if item.state not in STATES or not all(map(math.isfinite, figures.values())):
            raise OptimizeError(f"{path}:{line}: state {item.state!r} or a figure is not readable")
        if item.state != "failed" and any(role.key not in figures for role in ROLES):
            raise OptimizeError(f"{path}:{line}: a {item.state} trial without every figure")
        if item.number != len(found):
            raise OptimizeError(f"{path}:{line}: trial {item.number} where trial {len(found)} was expected")
        found.append(item)
    return found


# ------------------------------------------------------------------------------
# Comparison of the two studies
# ------------------------------------------------------------------------------

def normalised(item, limits):
    return tuple(item.figures[role.key] / limits[role.key] for role in OBJECTIVES)


def history(items, limits):
    """Hypervolume of the feasible trials after each trial."""
    points, found = [], []
    for item in items:
        if item.state == "feasible":
            points.append(normalised(item, limits))
        found.append(hypervolume(points))
    return found


def reached(volumes, target):
    return next((index + 1 for index, volume in enumerate(volumes) if volume >= target), None)


@dataclasses.dataclass
class Comparison:
    volumes: dict
    final: float
    target: float
    needed: dict
    joint: list         # (study, record) of the final front
    own: float = 0.0    # hypervolume of the NSGA-II study's own front
    needed_own: dict = dataclasses.field(default_factory=dict)

    @property
    def ratio_own(self):
        if self.own <= 0 or any(self.needed_own.get(name) is None for name in SAMPLERS):
            return None
        return self.needed_own["random"] / self.needed_own["nsga"]

    @property
    def ratio(self):
        if self.final <= 0 or any(self.needed[name] is None for name in SAMPLERS):
            return None
        return self.needed["random"] / self.needed["nsga"]


def compare(studies, limits):
    volumes = {name: history(items, limits) for name, items in studies.items()}
    pool = [(name, item) for name, items in studies.items() for item in items if item.state == "feasible"]
    chosen = front([normalised(item, limits) for _, item in pool])
    final = hypervolume([normalised(pool[index][1], limits) for index in chosen])
    target = (1 - WITHIN) * final
    needed = {name: reached(found, target) if final > 0 else None for name, found in volumes.items()}
    own = volumes["nsga"][-1] if volumes.get("nsga") else 0.0
    needed_own = {name: reached(found, (1 - WITHIN) * own) if own > 0 else None for name, found in volumes.items()}
    return Comparison(volumes, final, target, needed, [pool[index] for index in chosen], own, needed_own)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def plot(path, items, limits, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    feasible = [item for item in items if item.state == "feasible"]
    infeasible = [item for item in items if item.state == "infeasible"]
    chosen = [feasible[index] for index in front([item.objectives() for item in feasible])]
    figure, axes = plt.subplots(figsize=(7.5, 5.0))
    if infeasible:
        axes.scatter([item.figures["area_um2"] for item in infeasible],
                     [item.figures["noise_uvrms"] for item in infeasible],
                     marker="x", color="0.6", label="infeasible")
    if feasible:
        shown = axes.scatter([item.figures["area_um2"] for item in feasible],
                             [item.figures["noise_uvrms"] for item in feasible],
                             c=[item.figures["idd_na"] for item in feasible], cmap="viridis", s=28, label="feasible")
        figure.colorbar(shown, ax=axes, label="supply current at ff_hot (nA)")
        axes.scatter([item.figures["area_um2"] for item in chosen], [item.figures["noise_uvrms"] for item in chosen],
                     s=120, facecolors="none", edgecolors="red", linewidths=1.3, label="front")
    axes.axhline(limits["noise_uvrms"], color="black", linestyle="--", linewidth=0.9)
    axes.axvline(limits["area_um2"], color="black", linestyle=":", linewidth=0.9)
    axes.text(axes.get_xlim()[0], limits["noise_uvrms"], f" noise limit {limits['noise_uvrms']:g} uVrms",
              va="bottom", fontsize=8)
    axes.text(limits["area_um2"], axes.get_ylim()[0], f" area limit {limits['area_um2']:g} um2", rotation=90,
              va="bottom", fontsize=8)
    axes.set_xlabel("area (um2)")
    axes.set_ylabel("output noise at sf_hot (uVrms)")
    axes.set_title(f"vref trials of '{command}'", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
    print(f"wrote {path}")


def minutes(seconds):
    return f"{int(seconds // 60)} min {int(round(seconds % 60)):02d} s"


def same_designs(pairs):
    """(study, records) of each design that (study, record) pairs hold, in order of area."""
    found = {}
    for name, item in pairs:
        found.setdefault((item.width, item.tiles), {}).setdefault(name, []).append(item)
    return sorted(found.values(), key=lambda studies: next(iter(studies.values()))[0].figures["area_um2"])


def front_rows(pairs, named=False):
    rows = []
    for studies in same_designs(pairs):
        item = next(iter(studies.values()))[0]
        label = "; ".join((f"{name} " if named else "") + ", ".join(str(other.number) for other in items)
                          for name, items in studies.items())
        rows.append(f"| {label} | {item.width:g} | {item.tiles} | {item.figures['cap_pf']:.1f} "
                    f"| {item.figures['noise_uvrms']:.1f} | {item.figures['idd_na']:.2f} "
                    f"| {item.figures['area_um2']:.0f} | {item.figures['tc_ppm']:.1f} "
                    f"| {item.figures['ls_pct_per_v']:.3f} | {item.figures['vdd_min_v']:.2f} "
                    f"| {item.figures['t_settle_ms']:.2f} |")
    return rows


def repeat_spread(studies):
    """Designs run more than once, and the largest relative difference of a figure between their runs."""
    pairs = [(name, item) for name, items in studies.items() for item in items if item.state != "failed"]
    spread, repeated = 0.0, 0
    for group in same_designs(pairs):
        items = [item for members in group.values() for item in members]
        if len(items) < 2:
            continue
        repeated += 1
        for role in ROLES:
            values = [item.figures[role.key] for item in items]
            spread = max(spread, (max(values) - min(values)) / max(abs(value) for value in values))
    return repeated, spread


FRONT_HEAD = ["| trial | W (um) | tiles | C (pF) | noise (uVrms) | IDD (nA) | area (um2) | TC (ppm/C) "
              "| LS (%/V) | lowest VDD (V) | start-up (ms) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]


def needed_text(value, count):
    return f"{value}" if value is not None else f"not reached in {count}"


def report(settings, studies, sessions, comparison, length):
    limits = settings.limits
    nsga = studies["nsga"]
    feasible = [item for item in nsga if item.state == "feasible"]
    chosen = sorted((feasible[index] for index in front([item.objectives() for item in feasible])),
                    key=lambda item: item.figures["area_um2"])
    small = [(name, item) for name, items in studies.items() for item in items
             if item.state == "feasible" and item.figures["area_um2"] <= limits["area_um2"]]
    quiet = min(same_designs(small), key=lambda studies: next(iter(studies.values()))[0].figures["noise_uvrms"],
                default=None)
    repeated, spread = repeat_spread(studies)
    counts = {name: {state: sum(item.state == state for item in items) for state in STATES}
              for name, items in studies.items()}
    commands = {name: sessions[name][-1]["command"] if sessions[name] else "" for name in SAMPLERS}
    corners = settings.corners
    width, trial = f"{BUILD}/widths/w_<W>", f"{BUILD}/<sampler>/trial_<NNNN>"

    lines = [
        f"<!-- generated by 'wakref optimize' from {BUILD}/nsga.db and {BUILD}/random.db; do not edit -->",
        "",
        "# Unit width and output capacitor of vref",
        "",
        "The branch current of the reference is set by the width W of the NMOS unit. For fixed unit counts "
        "every inversion level is a ratio of currents to specific currents that both scale with W/L, so a wider "
        "unit raises the current in proportion and keeps the load chain at its zero-TC level. This study varies "
        f"W (L stays {length:g} um) and the count of 20 x 20 um MIM tiles on VREF, and the current "
        f"follows. Every trial is `{settings.design}` with `[unit] w` and `[capacitor] tiles` replaced and every count "
        "kept. Three objectives are minimised under four constraints with an NSGA-II study, and a random search "
        "of the same size is run for comparison.",
        "",
        "## 1. Settings",
        "",
        f"The settings are read from `{settings.path}` and are listed below.",
        "",
        "| setting | value |",
        "|---|---|",
        f"| seed | {settings.seed} |",
        f"| population (trials per generation) | {settings.population} |",
        f"| trials per study | {settings.trials} |",
        f"| W (um) | {settings.widths[0]:g} to {settings.widths[-1]:g} in steps of "
        f"{settings.widths[1] - settings.widths[0]:g} |",
        f"| tiles | {settings.tiles[0]} to {settings.tiles[1]} |",
        "",
        "The objectives and constraints are rows of the sign-off configuration, whose limits are read from it. "
        "A constraint holds when its worst figure over the listed corners is at most the limit.",
        "",
        "| kind | row | figure | corners | limit |",
        "|---|---|---|---|---|",
        f"| objective | noise | noise.vn_uvrms | {', '.join(corners['noise'])} | {limits['noise_uvrms']:g} uVrms |",
        f"| objective | supply_current | dc.idd_na at {settings.point['vdd']:g} V, {settings.point['temp']:g} C "
        f"| {', '.join(corners['supply_current'])} | {limits['idd_na']:g} nA |",
        f"| objective | area | `wakref.layout.area` | none | {limits['area_um2']:g} um2 |",
        f"| constraint | tc_trimmed | tc.tc_ppm | {', '.join(corners['tc_trimmed'])} | {limits['tc_ppm']:g} ppm/C |",
        f"| constraint | line_sensitivity | line.ls_pct_per_v | {', '.join(corners['line_sensitivity'])} "
        f"| {limits['ls_pct_per_v']:g} %/V |",
        f"| constraint | supply_range | line.vdd_min_v | {', '.join(corners['supply_range'])} "
        f"| {limits['vdd_min_v']:g} V |",
        f"| constraint | startup | {ZERO_BENCH}.t_settle_ms, zero-current case | {', '.join(corners['startup'])} "
        f"| {limits['t_settle_ms']:g} ms |",
        "",
        "## 2. Evaluation",
        "",
        "Each trial has its own folder `build/optimize/<sampler>/trial_NNNN/` with the design, the netlist, a "
        f"generated configuration `trial.toml` that includes `{CONFIG}` and points the schematic of `{CELL}` at "
        "the trial netlist, and the outputs of the runs below. Every run is one `signoff sim` on the schematic "
        "with one ngspice thread.",
        "",
        "| runs | command |",
        "|---|---|",
        f"| TC, once per W | `{' '.join(sim_command(f'{width}/width.toml', 'tc', corners['tc_trimmed'], f'{width}/tc'))}` |",
        f"| line, once per W | `{' '.join(sim_command(f'{width}/width.toml', 'line', corners['line_sensitivity'], f'{width}/line'))}` |",
        f"| supply current, once per W | `{' '.join(sim_command(f'{width}/width.toml', 'dc', corners['supply_current'], f'{width}/dc', settings.point))}` |",
        f"| noise, every trial | `{' '.join(sim_command(f'{trial}/trial.toml', 'noise', corners['noise'], f'{trial}/noise'))}` |",
        f"| start-up, every trial | `{' '.join(sim_command(f'{trial}/trial.toml', ZERO_BENCH, corners['startup'], f'{trial}/startup'))}` |",
        "",
        "TC, line sensitivity, supply range and supply current are DC figures that do not depend on the "
        f"capacitor, so they are run once for each W, in `{width}/` with a netlist of the committed tile count, "
        "under a lock that both studies share. They are run again only when the netlist, the sign-off "
        "configuration, a testbench or its measurement code changes. "
        f"The start-up testbench `{ZERO_BENCH}` is generated from the start-up testbench and keeps its instance, "
        ".ic lines and first transient, the start from the zero-current state. Its settling time is taken by "
        "the rule of `python3 -m wakref.measure startup`. A trial whose run fails or prints no figure is "
        "recorded as failed and is never feasible. No testbench prints the branch current, so the tables "
        "do not give it. The capacitance is the drawn tile area at the kit's nominal MIM parameters.",
        "",
        "## 3. Runs",
        "",
        "The two studies ran with the commands below, each with one thread of ngspice per worker. "
        + together(sessions),
        "",
        "| study | command | workers | trials | feasible | infeasible | failed | wall time |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name in SAMPLERS:
        seconds = sum(session["seconds"] for session in sessions[name])
        workers = ", ".join(sorted({str(session["workers"]) for session in sessions[name]})) or "?"
        lines.append(f"| {name} | `{commands[name]}` | {workers} | {len(studies[name])} | {counts[name]['feasible']} "
                     f"| {counts[name]['infeasible']} | {counts[name]['failed']} | {minutes(seconds)} |")
    evaluated = [item.seconds for name in SAMPLERS for item in studies[name]]
    if evaluated:
        lines += ["", f"A trial took {min(evaluated):.0f} to {max(evaluated):.0f} s of one worker, "
                      f"{sum(evaluated) / len(evaluated):.0f} s on average, including the runs of a new W "
                      "or the wait for them."]
    if len(sessions["nsga"]) > 1 or len(sessions["random"]) > 1:
        lines += ["", "A study that was interrupted and resumed adds the wall times of its sessions."]
    failed = [(name, item) for name in SAMPLERS for item in studies[name] if item.state == "failed"]
    if failed:
        lines += ["", "The failed trials are listed below with their reasons.", "",
                  "| study | trial | W (um) | tiles | reason |", "|---|---|---|---|---|"]
        lines += [f"| {name} | {item.number} | {item.width:g} | {item.tiles} | {item.note} |" for name, item in failed]

    done = [(name, item) for name in SAMPLERS for item in studies[name] if item.state != "failed"]
    if done:
        lines += ["", "The worst figure of each constraint over all trials of both studies is given below.", "", "| row | worst figure | limit | study and trial |", "|---|---|---|---|"]
        for role in CONSTRAINTS:
            name, item = max(done, key=lambda pair: (pair[1].figures[role.key], -pair[1].number))
            lines.append(f"| {role.row} | {item.figures[role.key]:.4g} | {limits[role.key]:g} "
                         f"| {name} {item.number} |")
        distinct = {name: len({(item.width, item.tiles) for item in studies[name]}) for name in SAMPLERS}
        lines += ["", f"The NSGA-II study ran {distinct['nsga']} distinct designs in its {len(studies['nsga'])} "
                      f"trials, and the random search {distinct['random']} in {len(studies['random'])}."]
        areas = {}
        for _, item in done:
            areas.setdefault(item.width, set()).add(round(item.figures["area_um2"], 3))
        if all(len(found) == 1 for found in areas.values()):
            most = max(item.tiles for _, item in done)
            lines[-1] += (f" The area of every trial is that of its W alone, so up to {most} tiles fit within the "
                          "drawn cell and the capacitor costs no area.")

    lines += [
        "",
        "## 4. Front",
        "",
        f"The non-dominated feasible trials of the NSGA-II study (`{commands['nsga']}`) are listed below by area. "
        "They are also written to `front.csv`.",
        "",
        *FRONT_HEAD,
        *front_rows([("nsga", item) for item in chosen]),
        "",
        "A design that was run in more than one trial is listed once, with every trial that ran it. "
        + (f"{repeated} designs were run more than once, and "
           + (f"their figures agree within {spread * 100:.2g} %." if spread else "their figures agree exactly.")
           if repeated else "No design was run twice."),
        "",
    ]
    if quiet:
        item = next(iter(quiet.values()))[0]
        trials = " and ".join(f"{'trials' if len(items) > 1 else 'trial'} {', '.join(str(one.number) for one in items)} "
                              f"of the {TITLES[name]}" for name, items in quiet.items())
        lines += [f"The feasible design with the lowest noise within {limits['area_um2']:g} um2 has W = "
                  f"{item.width:g} um and {item.tiles} tiles, with {item.figures['noise_uvrms']:.1f} uVrms, "
                  f"{item.figures['idd_na']:.2f} nA and {item.figures['area_um2']:.0f} um2. It was run in "
                  f"{trials}.", ""]
    else:
        lines += [f"No feasible trial of either study lies within {limits['area_um2']:g} um2.", ""]
    lines += [
        "The figure `front.png` shows the noise of every trial of the NSGA-II study against its area, with the "
        "supply current as colour and the front circled.",
        "",
        "![noise against area](front.png)",
        "",
        "## 5. Hypervolume",
        "",
        "The hypervolume is that of the feasible trials, with each objective divided by its limit "
        f"({limits['noise_uvrms']:g} uVrms, {limits['idd_na']:g} nA, {limits['area_um2']:g} um2) and the "
        "reference point at the limits, so the largest possible value is 1. The final front is the "
        "non-dominated set of the feasible trials of both studies together. A study reaches the final "
        f"hypervolume when it comes within {WITHIN * 100:g} % of it.",
        "",
        "| study | hypervolume after all trials | trials to reach the final hypervolume |",
        "|---|---|---|",
    ]
    for name in SAMPLERS:
        found = comparison.volumes[name]
        lines.append(f"| {name} | {found[-1] if found else 0:.5f} | {needed_text(comparison.needed[name], len(found))} |")
    lines += ["", f"The final hypervolume is {comparison.final:.5f}, and the target is {comparison.target:.5f}. "]
    if comparison.ratio is not None:
        lines[-1] += (f"The random search needs {comparison.ratio:.2f} times as many trials as the NSGA-II study "
                      "to reach it.")
    elif comparison.final <= 0:
        lines[-1] += "No feasible trial lies inside the reference box, so no ratio is given."
    else:
        late = [name for name in SAMPLERS if comparison.needed[name] is None]
        lines[-1] += (f"The {' and the '.join(TITLES[name] for name in late)} "
                      f"{'does' if len(late) == 1 else 'do'} not reach it within "
                      f"{'its' if len(late) == 1 else 'their'} trials, so no ratio is given.")
    lines += ["", f"Taken against the front of the NSGA-II study alone, with a hypervolume of {comparison.own:.5f}, "
              f"the NSGA-II study needs {needed_text(comparison.needed_own.get('nsga'), len(comparison.volumes['nsga']))} "
              f"trials and the random search {needed_text(comparison.needed_own.get('random'), len(comparison.volumes['random']))} "
              "to come within 1 % of it"
              + (f", a ratio of {comparison.ratio_own:.2f} (random over NSGA-II)." if comparison.ratio_own is not None
                 else ", so no ratio is given.")]
    lines += ["", "The final front of both studies is listed below.", "", *FRONT_HEAD,
              *front_rows(comparison.joint, named=True)]
    lines += ["", "The hypervolume after each trial is listed below.", "", "| trial | nsga | random |",
              "|---|---|---|"]
    for index in range(max(len(found) for found in comparison.volumes.values())):
        cells = [f"{comparison.volumes[name][index]:.5f}" if index < len(comparison.volumes[name]) else ""
                 for name in SAMPLERS]
        lines.append(f"| {index + 1} | {cells[0]} | {cells[1]} |")
    lines += [
        "",
        "## 6. Files",
        "",
        "The files of this folder are generated by the commands of Section 3 and are listed below.",
        "",
        "| file | contents |",
        "|---|---|",
        "| `trials.csv` | every trial of the NSGA-II study |",
        "| `random.csv` | every trial of the random search |",
        "| `front.csv` | the front of the NSGA-II study |",
        "| `front.png` | noise against area of the NSGA-II study |",
        "",
        "The trial tables have the columns below. Each figure is the worst over the corners of its row.",
        "",
        "| column | contents |",
        "|---|---|",
        "| trial, generation | trial number and the ask and tell round it was asked in |",
        "| w_um, tiles, cap_pf | unit width, MIM tiles and their capacitance |",
        "| noise_uvrms, idd_na, area_um2 | the three objectives |",
        "| tc_ppm, ls_pct_per_v, vdd_min_v, t_settle_ms | the four constraint figures |",
        "| state | feasible, infeasible or failed |",
        "| seconds | time of the trial on its worker |",
        "| note | the rows missed and their corners, or the reason of a failure |",
        "",
        "`wakref optimize --check K` runs the first K trials of the NSGA-II study again in a fresh storage and "
        f"fails unless W and tiles equal those of `trials.csv` and every figure agrees within "
        f"{AGREEMENT * 100:g} %.",
        "",
    ]
    return "\n".join(lines)


def write_report(settings, storages, output):
    """front.csv, front.png and README.md in output, once both studies hold their trials."""
    studies, sessions = {}, {}
    for name in SAMPLERS:
        study = open_study(name, settings, storages[name])
        studies[name] = records(study, settings.limits)
        sessions[name] = study.user_attrs.get("sessions", [])
    command = sessions["nsga"][-1]["command"] if sessions["nsga"] else "wakref optimize"
    feasible = [item for item in studies["nsga"] if item.state == "feasible"]
    chosen = sorted((feasible[index] for index in front([item.objectives() for item in feasible])),
                    key=lambda item: item.figures["area_um2"])
    write_trials(output / "front.csv", chosen, command)
    plot(output / "front.png", studies["nsga"], settings.limits, command)
    comparison = compare(studies, settings.limits)
    path = output / "README.md"
    path.write_text(report(settings, studies, sessions, comparison, designs.load(settings.design)["unit"]["l"]))
    print(f"wrote {path}")
    return comparison


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def storage_of(folder, name):
    return f"sqlite:///{Path(folder) / f'{name}.db'}"


def console(name):
    def line(done, total, number, params, result):
        state = "failed: " + result.failure if result.failure else \
            ", ".join(f"{role.key} {result.figures[role.key]:.4g}" for role in ROLES if role.key in result.figures)
        progress.report(f"optimize {name}", done, total,
                        f"trial {number}, W {params['w']:g} um, {params['tiles']} tiles, {result.seconds:.0f} s, {state}")
    return line


def together(sessions):
    """Whether the sessions of the studies overlapped in time, and on how many cores, as a sentence."""
    every = [session for items in sessions.values() for session in items]
    if not every or any(key not in session for session in every for key in ("start", "end", "cores")):
        return "The sessions did not record their cores."
    spans = [(session["start"], session["end"]) for session in every]
    overlap = any(first[0] < second[1] and second[0] < first[1] for index, first in enumerate(spans)
                  for second in spans[index + 1:])
    cores = " or ".join(sorted({str(session["cores"]) for session in every}))
    return f"They ran {'at the same time' if overlap else 'one after the other'} on {cores} cores."


def optimize(name, trials=None, workers=1, command="wakref optimize", output=RESULTS):
    if name not in SAMPLERS:
        raise OptimizeError(f"sampler {name!r} is not one of {', '.join(SAMPLERS)}")
    settings = load_settings()
    count = trials if trials is not None else settings.trials
    if count < 1:
        raise OptimizeError(f"trials must be at least 1, not {count}")
    ctx = context(settings, BUILD)
    output = Path(output)
    BUILD.mkdir(parents=True, exist_ok=True)
    output.mkdir(parents=True, exist_ok=True)
    storages = {other: storage_of(BUILD, other) for other in SAMPLERS}

    start, began = time.monotonic(), time.time()
    study, ran = run_study(name, settings, storages[name], count, workers, Evaluator(ctx, name), console(name))
    sessions = study.user_attrs.get("sessions", [])
    if ran:
        sessions.append({"command": command, "workers": workers, "trials": ran, "cores": len(os.sched_getaffinity(0)),
                         "seconds": round(time.monotonic() - start, 1), "start": began, "end": time.time()})
        study.set_user_attr("sessions", sessions)
    items = records(study, settings.limits)
    write_trials(output / OUTPUTS[name], items, command)
    print(f"optimize {name}: {len(items)} trials, {sum(item.state == 'feasible' for item in items)} feasible, "
          f"{sum(item.state == 'failed' for item in items)} failed, {ran} run now in "
          f"{minutes(time.monotonic() - start)}")

    # the report needs both studies, and the one that ends last writes it
    with open(BUILD / "report.lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        other = next(item for item in SAMPLERS if item != name)
        if not (BUILD / f"{other}.db").is_file():
            print(f"optimize: {output}/README.md waits for the {other} study")
            return 0
        done = open_study(other, settings, storages[other])
        if len(done.trials) < count or any(not trial.state.is_finished() for trial in done.trials):
            print(f"optimize: {output}/README.md waits for the {other} study ({len(done.trials)} of {count} trials)")
            return 0
        comparison = write_report(settings, storages, output)
    ratio = f"{comparison.ratio:.2f}" if comparison.ratio is not None else "none"
    print(f"optimize: final hypervolume {comparison.final:.5f}, trials to reach it nsga "
          f"{comparison.needed['nsga']}, random {comparison.needed['random']}, ratio {ratio}")
    return 0


def agree(first, second):
    return abs(first - second) <= AGREEMENT * max(abs(first), abs(second))


def check(count, path=None):
    """Run the first count trials of the NSGA-II study again and compare them with the committed table."""
    path = Path(path) if path else TABLE
    if count < 1:
        raise OptimizeError(f"--check needs at least one trial, not {count}")
    settings = load_settings()
    committed = read_trials(path)
    if len(committed) < count:
        raise OptimizeError(f"{path} holds {len(committed)} trials, fewer than the {count} to check")
    root = BUILD / "check"
    shutil.rmtree(root, ignore_errors=True)
    root.mkdir(parents=True)
    ctx = context(settings, root)
    study, _ = run_study("nsga", settings, storage_of(root, "nsga"), count, 1, Evaluator(ctx, "nsga"),
                         console("check"))
    found = records(study, settings.limits)

    problems = []
    for mine, theirs in zip(found, committed[:count]):
        where = f"trial {mine.number}"
        if (mine.width, mine.tiles) != (theirs.width, theirs.tiles):
            problems.append(f"{where}: W {mine.width:g} um and {mine.tiles} tiles, the table has "
                            f"{theirs.width:g} um and {theirs.tiles}")
            continue
        if mine.state != theirs.state:
            problems.append(f"{where}: {mine.state}, the table has {theirs.state}"
                            + (f" ({mine.note})" if mine.note else ""))
        for role in ROLES:
            ours, committed_value = mine.figures.get(role.key), theirs.figures.get(role.key)
            if ours is None and committed_value is None:
                continue
            if ours is None or committed_value is None or not agree(ours, committed_value):
                problems.append(f"{where}: {role.key} {number_text(ours) or 'none'}, the table has "
                                f"{number_text(committed_value) or 'none'}")
        print(f"check trial {mine.number}: W {mine.width:g} um, {mine.tiles} tiles, {mine.state}, "
              + ", ".join(f"{role.key} {number_text(mine.figures.get(role.key)) or 'none'}" for role in ROLES))
    for problem in problems:
        print(f"optimize check: {problem}")
    if len(found) != count:
        problems.append(f"{len(found)} trials were run, not {count}")
    if problems:
        print(f"optimize check: FAIL, {len(problems)} differences from {path}")
        return 1
    print(f"optimize check: {count} of {count} trials agree with {path} within {AGREEMENT * 100:g} %")
    return 0
