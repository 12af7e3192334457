# ------------------------------------------------------------------------------
# fit.py  ACM fit of the unit devices from ngspice sweeps
# ------------------------------------------------------------------------------

import concurrent.futures
import dataclasses
import os
import shutil
import time
from pathlib import Path

import numpy as np
import tomli_w

from . import WakrefError, acm, spice
from . import kit as kits
from . import progress
from . import design as designs
from .files import kind_name, read_toml


class FitError(WakrefError):
    pass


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

    @property
    def name(self):
        return f"{self.device['name']}-{self.corner}"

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
                      ("workers", int), ("window", list), ("sweep", dict), ("device", list)):
        if not isinstance(settings.get(key), kind):
            raise FitError(f"{path}: {key} is missing or not {kind_name(kind)}")
    for key in ("vds", "start", "stop", "step"):
        if not isinstance(settings["sweep"].get(key), (int, float)):
            raise FitError(f"{path}: [sweep] {key} is missing")
    if settings["sweep"]["step"] <= 0 or settings["sweep"]["stop"] <= settings["sweep"]["start"]:
        raise FitError(f"{path}: [sweep] must run upwards in positive steps")
    window = settings["window"]
    if len(window) != 2 or not all(isinstance(value, (int, float)) for value in window) or not 0 < window[0] < window[1]:
        raise FitError(f"{path}: window must be two rising inversion levels, not {window}")
    if settings["workers"] < 1:
        raise FitError(f"{path}: workers must be at least 1")
    for device in settings["device"]:
        for key in ("name", "model", "polarity", "unit"):
            if not isinstance(device.get(key), str):
                raise FitError(f"{path}: a [[device]] has no {key}")
        if device["polarity"] not in ("n", "p"):
            raise FitError(f"{path}: device {device['name']} has polarity {device['polarity']!r}, not n or p")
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


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def deck(job):
    sweep, sign = job.sweep, (1 if job.device["polarity"] == "n" else -1)
    temps = " ".join(f"{temp:g}" for temp in job.temps)
    return "\n".join([
        f"* {job.name} transfer sweep",
        f".lib {job.library} {job.corner}",
        f"Vd d 0 {sign * sweep['vds']:g}",
        "Vg g 0 0",
        f"X1 d g 0 0 {job.device['model']} w={job.w:g} l={job.l:g}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"foreach celsius {temps}",
        "  option temp=$celsius",
        f"  dc Vg {sign * sweep['start']:g} {sign * sweep['stop']:g} {sign * sweep['step']:g}",
        "  let drain = abs(i(Vd))",
        "  wrdata sweep_{$celsius}.txt drain",
        "end",
        ".endc",
        ".end",
        "",
    ])


def run(job):
    """One ngspice run in its own folder; returns {temp: (vg, id)}."""
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    spice.run(job.folder, "sweep", deck(job), FitError)
    return {temp: read_sweep(job.folder / f"sweep_{temp:g}.txt", job.points) for temp in job.temps}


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

def fit_job(job, sweeps):
    points = []
    for temp in job.temps:
        vg, drain = sweeps[temp]
        try:
            found = acm.extract(vg, drain, job.w / job.l, temp, window=job.window)
        except acm.AcmError as error:
            raise FitError(f"{job.name} at {temp:g} C: {error}") from None
        points.append({"temp": float(temp), "isq": found["isq"], "n": found["n"], "vt": found["vt"],
                       "residual_median": found["residual_median"], "residual_worst": found["residual_worst"],
                       "points": int(found["points"])})
    try:
        line = acm.vt_line([point["temp"] for point in points], [point["vt"] for point in points])
    except acm.AcmError as error:
        raise FitError(f"{job.name}: {error}") from None
    return {
        "device": job.device["name"], "model": job.device["model"], "corner": job.corner,
        "w": job.w, "l": job.l, "method": found["method"], "window": list(job.window),
        "v0": line["v0"], "kvt": line["kvt"], "quadratic": line["quadratic"], "line_worst": line["line_worst"],
        "residual_median": float(np.median([point["residual_median"] for point in points])),
        "residual_worst": float(max(point["residual_worst"] for point in points)),
        "point": points,
    }


def one(job):
    return fit_job(job, run(job))


def jobs(settings, library, build, corners=None, temps=None):
    design = designs.load(settings["design"])
    result = []
    for device in settings["device"]:
        # the unit table gives the geometry; the device fitted is the one named here
        unit = design.get(device["unit"])
        if not isinstance(unit, dict) or not all(isinstance(unit.get(key), float) for key in ("w", "l")):
            raise FitError(f"{settings['design']}: [{device['unit']}] gives no unit geometry")
        for corner in corners or settings["corners"]:
            job = Job(device, corner, list(temps or settings["temps"]), settings["sweep"], library,
                      Path(build) / f"{device['name']}-{corner}", unit["w"], unit["l"], tuple(settings["window"]))
            result.append(job)
    return result


def fit(settings_path="designs/fit.toml", output="runs/fit", build="build/fit", corners=None, temps=None,
        workers=None, plots=True, command="wakref fit", pdk_root=None, benchmark=None):
    settings = load_settings(settings_path)
    library = kit_library(settings, pdk_root)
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
    output.mkdir(parents=True, exist_ok=True)
    for result in results:
        write_result(output / f"{result['device']}-{result['corner']}.toml", result, settings_path, command)
    if plots:
        for device in settings["device"]:
            mine = [result for result in results if result["device"] == device["name"]]
            plot(device, mine, todo, output / f"{device['name']}.png", command)
    write_summary(output / "README.md", results, command)
    if benchmark:
        write_benchmark(benchmark, len(todo), elapsed, workers, command)
    return results, len(todo), elapsed


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def write_result(path, result, source, command):
    banner = "\n".join([
        "# " + "-" * 78,
        f"# {Path(path).name}  ACM parameters, generated",
        "# " + "-" * 78,
        f"# Written by '{command}' from {source}. Do not edit.",
        "",
    ])
    Path(path).write_text(banner + "\n" + tomli_w.dumps(result))


def read_result(path):
    result = read_toml(path, FitError, "fit result")
    for key in ("device", "corner", "v0", "kvt", "point"):
        if key not in result:
            raise FitError(f"{path}: fit result has no {key}")
    return result


def model_current(point, vg, w, l):
    return acm.current(vg, 0.0, None, point["isq"], point["n"], point["vt"], w / l, point["temp"])


def plot(device, results, todo, path, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(11, 4.2))
    typical = next((result for result in results if result["corner"] == "tt"), results[0])
    job = next(job for job in todo if job.device["name"] == device["name"] and job.corner == typical["corner"])
    for point in typical["point"][::max(1, len(typical["point"]) // 3)]:
        vg, drain = read_sweep(job.folder / f"sweep_{point['temp']:g}.txt", job.points)
        keep = drain > 0
        left.semilogy(vg[keep][::4], drain[keep][::4], "o", markersize=2.5)
        left.semilogy(vg, model_current(point, vg, job.w, job.l), "-", linewidth=1,
                      label=f"{point['temp']:g} C", color=left.lines[-1].get_color())
    left.set_xlabel("|V_G| (V)")
    left.set_ylabel("|I_D| (A)")
    left.set_title(f"{device['name']} {typical['corner']}: simulated (dots), ACM (lines)")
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


def write_summary(path, results, command):
    lines = [
        "<!-- generated by the fit command below; do not edit -->",
        "",
        "# ACM fit",
        "",
        f"Written by `{command}`.",
        "The method is a full-curve ACM least-squares fit of each transfer sweep, described in `doc/acm_fit.rst`.",
        "",
        "The following table lists the fitted parameters. I_SQ and n are given at the temperature nearest 27 C,",
        "and the residual is the relative error of the ACM current against the simulated current from weak to",
        "strong inversion, as the median over temperatures and the worst point.",
        "",
        "| device | corner | I_SQ (nA) | n | V0 (mV) | k_VT (mV) | quadratic (uV/K^2) | residual median | residual worst |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        point = min(result["point"], key=lambda point: abs(point["temp"] - 27))
        lines.append(
            f"| {result['device']} | {result['corner']} | {point['isq'] * 1e9:.1f} | {point['n']:.3f} | "
            f"{result['v0'] * 1e3:.1f} | {result['kvt'] * 1e3:.1f} | {result['quadratic'] * 1e6:.3f} | "
            f"{result['residual_median'] * 100:.2f} % | {result['residual_worst'] * 100:.2f} % |")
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
