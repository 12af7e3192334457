# ------------------------------------------------------------------------------
# fit.py  ACM fit of the unit devices from ngspice sweeps
# ------------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import math
import os
import shutil
import time
from pathlib import Path

import numpy as np

from . import WakrefError, acm, spice
from . import kit as kits
from . import progress
from .files import beside, kind_name, read_toml, write_toml


class FitError(WakrefError):
    pass


METHOD = "ACM definition: I_SQ and V_T at the 0.531 point at V_DS = U_T/2, n from the diode sweep"
FULL_CURVE = "full_curve"


@dataclasses.dataclass
class Job:
    device: dict
    corner: str
    temps: list
    sweep: dict
    library: Path
    folder: Path
    w: float
    l: float
    window: tuple = (0.01, 20.0)
    n_window: tuple = (5.0, 50.0)
    sigma_level: float = 1.0

    @property
    def name(self):
        return f"{self.device['name']}-{self.corner}"

    @property
    def chain(self):
        return int(self.device.get("chain", 0))

    @property
    def sweeps(self):
        return ("sweep", "linear", "diode") + (("chain",) if self.chain else ())

    @property
    def points(self):
        sweep = self.sweep
        return int(round((sweep["stop"] - sweep["start"]) / sweep["step"])) + 1


# ------------------------------------------------------------------------------
# Settings and kit
# ------------------------------------------------------------------------------

def load_settings(path):
    settings = read_toml(path, FitError, "fit settings")
    for key, kind in (("kit", str), ("library", str), ("design", str), ("corners", list), ("temps", list),
                      ("workers", int), ("window", list), ("n_window", list), ("sigma_level", float),
                      ("sweep", dict), ("device", list)):
        if not isinstance(settings.get(key), kind):
            raise FitError(f"{path}: {key} is missing or not {kind_name(kind)}")
    for key in ("vds", "start", "stop", "step"):
        if not isinstance(settings["sweep"].get(key), (int, float)):
            raise FitError(f"{path}: [sweep] {key} is missing")
    if settings["sweep"]["step"] <= 0 or settings["sweep"]["stop"] <= settings["sweep"]["start"]:
        raise FitError(f"{path}: [sweep] must run upwards in positive steps")
    for key in ("window", "n_window"):
        window = settings[key]
        if len(window) != 2 or not all(isinstance(value, (int, float)) for value in window) \
                or not 0 < window[0] < window[1]:
            raise FitError(f"{path}: {key} must be two rising inversion levels, not {window}")
    if settings["sigma_level"] <= 0:
        raise FitError(f"{path}: sigma_level must be a positive inversion level")
    if settings["workers"] < 1:
        raise FitError(f"{path}: workers must be at least 1")
    for device in settings["device"]:
        for key in ("name", "model", "polarity", "unit"):
            if not isinstance(device.get(key), str):
                raise FitError(f"{path}: a [[device]] has no {key}")
        if device["polarity"] not in ("n", "p"):
            raise FitError(f"{path}: device {device['name']} has polarity {device['polarity']!r}, not n or p")
        chain = device.get("chain", 0)
        if isinstance(chain, bool) or not isinstance(chain, int) or chain < 0:
            raise FitError(f"{path}: device {device['name']} has chain = {chain!r}, not a unit count")
    settings["design"] = beside(path, settings["design"])
    return settings


def kit_library(settings, pdk_root=None):
    """The model library of the kit; a missing or uninstalled kit stops the fit."""
    root = Path(pdk_root) if pdk_root is not None else kits.root()
    if not root.is_dir():
        raise FitError(f"PDK_ROOT {root} does not exist")
    kit = root / settings["kit"]
    if not kit.is_dir():
        raise FitError(f"kit {settings['kit']} is not installed under {root}")
    library = kit / settings["library"]
    if not library.is_file():
        raise FitError(f"kit {settings['kit']} has no model library {settings['library']}")
    return library


def temperatures(text):
    """Temperatures in C from the comma-separated text of --temps."""
    values = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise FitError(f"--temps: {item.strip()!r} in {text!r} is not a temperature in C") from None
        if not np.isfinite(value):
            raise FitError(f"--temps: {item.strip()!r} in {text!r} is not a temperature in C")
        if value in values:
            raise FitError(f"--temps: {item.strip()} is given twice in {text!r}")
        values.append(value)
    return values


def corner_names(text):
    """Corner names from the comma-separated text of --corners."""
    names = [item.strip() for item in text.split(",")]
    for name in names:
        if not name:
            raise FitError(f"--corners: empty corner name in {text!r}")
        if names.count(name) > 1:
            raise FitError(f"--corners: {name} is given twice in {text!r}")
    return names


def check_kit(settings, path, library, corners=None):
    """Corners and devices of the settings, and the corners asked for, against the kit, before any run."""
    sections = kits.corners(library)
    for corner in settings["corners"]:
        if corner not in sections:
            raise FitError(f"{path}: corner {corner!r} is not a section of {library}")
    for name in corners or []:
        if name not in settings["corners"]:
            raise FitError(f"--corners: {name!r} is not a corner of {path} ({', '.join(settings['corners'])})")
    devices = kits.devices(library)
    for device in settings["device"]:
        if device["model"].lower() not in devices:
            raise FitError(f"{path}: device {device['name']} has model {device['model']!r}, "
                           f"which is not a device of {library}")


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def deck(job):
    """Four sweeps of one gate source: small V_DS, V_DS of the full-curve fit, a diode and a diode chain.

    Each current is read at the source, where no junction or gmin current
    flows, because the small-V_DS sweep reaches below a picoampere."""
    sweep, sign = job.sweep, (1 if job.device["polarity"] == "n" else -1)
    model, size = job.device["model"], f"w={job.w:g} l={job.l:g}"
    lines = [
        f"* {job.name} transfer sweeps",
        f".lib {job.library} {job.corner}",
        "Vg g 0 0",
        "Vlinear dl 0 0",
        f"Xlinear dl g sl 0 {model} {size}",
        "Vsl sl 0 0",
        f"Vsweep ds 0 {sign * sweep['vds']:g}",
        f"Xsweep ds g ss 0 {model} {size}",
        "Vss ss 0 0",
        f"Xdiode g g sd 0 {model} {size}",
        "Vsd sd 0 0",
    ]
    previous = "g"
    for index in range(job.chain):
        following = "sc" if index == job.chain - 1 else f"c{index + 1}"
        lines.append(f"Xchain{index + 1} {previous} g {following} 0 {model} {size}")
        previous = following
    if job.chain:
        lines.append("Vsc sc 0 0")
    sources = {"sweep": "Vss", "linear": "Vsl", "diode": "Vsd", "chain": "Vsc"}
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    for temp in job.temps:
        lines += [
            f"option temp={temp:g}",
            f"alter Vlinear dc={sign * linear_vds(temp):.6e}",
            f"dc Vg {sign * sweep['start']:g} {sign * sweep['stop']:g} {sign * sweep['step']:g}",
        ]
        for name in job.sweeps:
            lines += [f"let i_{name} = abs(i({sources[name]}))", f"wrdata {name}_{temp:g}.txt i_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def linear_vds(temp):
    """U_T/2, the drain voltage of the ACM definition."""
    return float(acm.thermal_voltage(temp)) / 2.0


def run(job):
    """One ngspice run in its own folder; returns {temp: {sweep: (vg, id)}}."""
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    spice.run(job.folder, "sweep", deck(job), FitError)
    return {temp: {name: read_sweep(job.folder / f"{name}_{temp:g}.txt", job.points) for name in job.sweeps}
            for temp in job.temps}


def read_sweep(path, points):
    """Gate voltage and drain current magnitudes of one sweep file."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: sweep file missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: garbled line {line.strip()!r}") from None
        if len(values) != 2 or not all(np.isfinite(values)):
            raise FitError(f"{path}:{number}: expected two finite numbers, got {line.strip()!r}")
        rows.append(values)
    if len(rows) != points:
        raise FitError(f"{path}: {len(rows)} points, expected {points}; the sweep is truncated or garbled")
    data = np.array(rows)
    return np.abs(data[:, 0]), data[:, 1]


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def extract_point(job, temp, sweeps):
    """The ACM parameters at one temperature, and the full-curve fit of the same sweeps beside them."""
    s = job.w / job.l
    linear = acm.extract_linear(*sweeps["linear"], s, temp, linear_vds(temp))
    isq, vt = linear["isq"], linear["vt"]
    diode = acm.extract_n(*sweeps["diode"], s, temp, isq, vt, job.n_window)
    sigma = acm.extract_sigma(sweeps["diode"], sweeps["sweep"], job.sweep["vds"], job.sigma_level * s * isq)
    point = {"temp": float(temp), "isq": isq, "vt": vt, "n": diode["n"], "n_weak": linear["n_weak"],
             "sigma": float(sigma)}
    if job.chain:
        point["n_chain"] = acm.extract_n(*sweeps["chain"], s / job.chain, temp, isq, vt, job.n_window)["n"]

    # model against the diode sweep over the levels that set n
    vg, drain = sweeps["diode"]
    model = acm.current(vg, 0.0, None, isq, point["n"], vt, s, temp)
    level = drain / (s * isq)
    inside = (level >= job.n_window[0]) & (level <= job.n_window[1])
    error = np.abs(model[inside] / drain[inside] - 1.0)
    point.update({"residual_median": float(np.median(error)), "residual_worst": float(error.max()),
                  "points": int(inside.sum())})

    full = acm.extract(*sweeps["sweep"], s, temp, window=job.window)
    return point, {"temp": float(temp), "isq": full["isq"], "n": full["n"], "vt": full["vt"],
                   "residual_median": full["residual_median"], "residual_worst": full["residual_worst"],
                   "points": int(full["points"])}


def fit_job(job, sweeps):
    points, full_points = [], []
    for temp in job.temps:
        try:
            point, full = extract_point(job, temp, sweeps[temp])
        except acm.AcmError as error:
            raise FitError(f"{job.name} at {temp:g} C: {error}") from None
        points.append(point)
        full_points.append(full)

    results = []
    for method, found, extra in (
        (METHOD, points, {"n_window": list(job.n_window), "sigma_level": job.sigma_level, "chain": job.chain}),
        (acm.METHOD, full_points, {"window": list(job.window)}),
    ):
        try:
            line = acm.vt_line([point["temp"] for point in found], [point["vt"] for point in found])
        except acm.AcmError as error:
            raise FitError(f"{job.name}: {error}") from None
        results.append({
            "device": job.device["name"], "model": job.device["model"], "corner": job.corner,
            "w": job.w, "l": job.l, "method": method, **extra,
            "v0": line["v0"], "kvt": line["kvt"], "quadratic": line["quadratic"], "line_worst": line["line_worst"],
            "residual_median": float(np.median([point["residual_median"] for point in found])),
            "residual_worst": float(max(point["residual_worst"] for point in found)),
            "point": found,
        })
    return tuple(results)


def one(job):
    return fit_job(job, run(job))


def unit_geometry(path, device):
    """W and L of the device's unit table in a design file or a sizing specification."""
    unit = read_toml(path, FitError, "design or sizing specification").get(device["unit"])
    if not isinstance(unit, dict):
        raise FitError(f"{path}: [{device['unit']}] is missing, so {device['name']} has no unit geometry")
    for key in ("w", "l"):
        value = unit.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise FitError(f"{path}: [{device['unit']}] {key} must be a positive number, not {value!r}")
    if unit.get("model", device["model"]) != device["model"]:
        raise FitError(f"{path}: [{device['unit']}] is a {unit['model']}, not the {device['model']} of "
                       f"device {device['name']}")
    return float(unit["w"]), float(unit["l"])


def jobs(settings, library, build, corners=None, temps=None):
    result = []
    for device in settings["device"]:
        # the unit table gives the geometry; the device fitted is the one named here
        w, l = unit_geometry(settings["design"], device)
        for corner in corners or settings["corners"]:
            job = Job(device, corner, list(temps or settings["temps"]), settings["sweep"], library,
                      Path(build) / f"{device['name']}-{corner}", w, l, tuple(settings["window"]),
                      tuple(settings["n_window"]), settings["sigma_level"])
            result.append(job)
    return result


def fit(settings_path="designs/fit.toml", output="build/fit/results", build="build/fit", corners=None, temps=None,
        workers=None, plots=True, command="wakref fit", pdk_root=None, benchmark=None):
    settings = load_settings(settings_path)
    library = kit_library(settings, pdk_root)
    check_kit(settings, settings_path, library, corners)
    todo = jobs(settings, library, build, corners, temps)
    workers = workers or settings["workers"]
    started = time.monotonic()
    results = [None] * len(todo)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(one, job): index for index, job in enumerate(todo)}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
                index = futures[future]
                results[index] = future.result()
                progress.report("fit", done, len(todo), todo[index].name)
        except FitError as error:
            pool.shutdown(cancel_futures=True)
            raise FitError(f"{error}; the runs so far are left in {build}") from None
    elapsed = time.monotonic() - started

    output = Path(output)
    (output / FULL_CURVE).mkdir(parents=True, exist_ok=True)
    results, full_curves = [pair[0] for pair in results], [pair[1] for pair in results]
    for folder, found in ((output, results), (output / FULL_CURVE, full_curves)):
        for result in found:
            write_result(folder / f"{result['device']}-{result['corner']}.toml", result, settings_path, command)
    if plots:
        for device in settings["device"]:
            mine = [result for result in results if result["device"] == device["name"]]
            plot(device, mine, todo, output / f"{device['name']}.png", command)
    write_summary(output / "README.md", results, full_curves, command)
    if benchmark:
        write_benchmark(benchmark, len(todo), elapsed, workers, command)
    return results, len(todo), elapsed


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def write_result(path, result, source, command):
    write_toml(path, "ACM parameters, generated", result, f"Written by '{command}' from {source}. Do not edit.")


def read_result(path):
    result = read_toml(path, FitError, "fit result")
    for key in ("device", "corner", "v0", "kvt", "point"):
        if key not in result:
            raise FitError(f"{path}: fit result has no {key}")
    return result


def read_results(folder, device, corners, unit=None):
    """Fit results by corner; with a unit table, each must be a fit of that model and geometry."""
    results = {}
    for corner in corners:
        path = Path(folder) / f"{device}-{corner}.toml"
        result = read_result(path)
        if result["device"] != device or result["corner"] != corner:
            raise FitError(f"{path}: holds {result['device']} at {result['corner']}, not {device} at {corner}")
        if unit is not None:
            same_unit(path, result, unit)
        results[corner] = result
    return results


def same_unit(path, result, unit):
    """The fit result must be of the unit's model, width and length."""
    fitted = tuple(result.get(key) for key in ("model", "w", "l"))
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in fitted[1:]):
        raise FitError(f"{path}: fit result gives no unit geometry w and l")
    if fitted[0] != unit["model"] or not all(math.isclose(fitted[index], unit[key], rel_tol=1e-9)
                                             for index, key in ((1, "w"), (2, "l"))):
        raise FitError(f"{path}: fit of {fitted[0]} W/L = {fitted[1]}/{fitted[2]} um, but the unit to "
                       f"size is {unit['model']} W/L = {unit['w']}/{unit['l']} um; fit that unit first")


def model_current(point, vg, w, l):
    """Saturation current of the ACM model, which the diode sweep follows."""
    return acm.current(vg, 0.0, None, point["isq"], point["n"], point["vt"], w / l, point["temp"])


def plot(device, results, todo, path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.2))
    typical = next((result for result in results if result["corner"] == "tt"), results[0])
    job = next(job for job in todo if job.device["name"] == device["name"] and job.corner == typical["corner"])
    for point in typical["point"][::max(1, len(typical["point"]) // 3)]:
        vg, drain = read_sweep(job.folder / f"diode_{point['temp']:g}.txt", job.points)
        keep = drain > 0
        left.semilogy(vg[keep][::4], drain[keep][::4], "o", markersize=2.5)
        left.semilogy(vg, model_current(point, vg, job.w, job.l), "-", linewidth=1,
                      label=f"{point['temp']:g} C", color=left.lines[-1].get_color())
    left.set_xlabel("|V_G| (V)")
    left.set_ylabel("|I_D| (A)")
    left.set_title(f"{device['name']} {typical['corner']} diode: simulated (dots), ACM (lines)")
    left.set_ylim(1e-13, None)
    left.legend(fontsize=8)

    for result in results:
        temps = np.array([point["temp"] for point in result["point"]])
        vts = np.array([point["vt"] for point in result["point"]])
        right.plot(temps, vts * 1e3, "o", markersize=3)
        kelvin = temps + acm.ZERO_C
        right.plot(temps, (result["v0"] + result["kvt"] * kelvin / acm.T_R) * 1e3, "-", linewidth=1,
                   color=right.lines[-1].get_color(), label=result["corner"])
    right.set_xlabel("temperature (C)")
    right.set_ylabel("V_T (mV)")
    right.set_title("V_T(T) and the line of equation (8)")
    right.legend(fontsize=8)
    figure.text(0.01, 0.01, f"generated by {command}", fontsize=7, color="grey")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def write_summary(path, results, full_curves, command):
    lines = [
        "<!-- generated by the fit command below; do not edit -->",
        "",
        "# ACM fit",
        "",
        f"Written by `{command}`. The method is described in `doc/acm_fit.rst`.",
        "I_SQ and V_T are taken where g_m/I_D has fallen to 0.531 of its weak-inversion value, at V_DS = U_T/2,",
        "n from the diode-connected sweep over the levels of the window, sigma from the shift of V_G between the",
        "diode and the sweep at V_DS = 1 V. The full-curve fit at V_DS = 1 V is kept in `full_curve/` for",
        "comparison.",
        "",
        "The following table lists the parameters at the temperature nearest 27 C. n_weak is the subthreshold",
        "slope factor of the same sweep, n_chain the n of a diode-connected chain, and the residual is the",
        "relative error of the ACM current against the diode sweep over the window, as the median over",
        "temperatures and the worst point.",
        "",
        "| device | corner | I_SQ (nA) | V_T (mV) | n | n_weak | n_chain | sigma | V0 (mV) | k_VT (mV) "
        "| quadratic (uV/K^2) | residual median | residual worst | full-curve I_SQ (nA) | full-curve n |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result, full in zip(results, full_curves):
        point = min(result["point"], key=lambda point: abs(point["temp"] - 27))
        other = min(full["point"], key=lambda point: abs(point["temp"] - 27))
        chain = f"{point['n_chain']:.3f}" if "n_chain" in point else "-"
        lines.append(
            f"| {result['device']} | {result['corner']} | {point['isq'] * 1e9:.1f} | {point['vt'] * 1e3:.1f} | "
            f"{point['n']:.3f} | {point['n_weak']:.3f} | {chain} | {point['sigma']:.4f} | "
            f"{result['v0'] * 1e3:.1f} | {result['kvt'] * 1e3:.1f} | {result['quadratic'] * 1e6:.3f} | "
            f"{result['residual_median'] * 100:.2f} % | {result['residual_worst'] * 100:.2f} % | "
            f"{other['isq'] * 1e9:.1f} | {other['n']:.3f} |")
    lines.append("")
    Path(path).write_text("\n".join(lines))


def write_benchmark(path, runs, elapsed, workers, command):
    """Wall time of one fit, written only on request because it changes from run to run."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        "<!-- generated by the fit command below; do not edit -->",
        "",
        "# ACM fit benchmark",
        "",
        f"`{command}` ran {runs} ngspice runs in {elapsed:.1f} s of wall time on {workers} worker(s), "
        f"with {len(os.sched_getaffinity(0))} cores available to it.",
        "",
    ]))
