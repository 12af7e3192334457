# ------------------------------------------------------------------------------
# cli.py  the wakref command
# ------------------------------------------------------------------------------

import argparse
import sys
import time
from pathlib import Path

from . import WakrefError
from . import design as designs

# The range reported for sizing runs with 5 workers. No timed run is kept, so
# the command prints its own time at the end.
SIZE_TIME = "about 30 minutes on 5 cores with 400 mismatch samples, by the count of rounds it needs"


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def circuit_of(path):
    """The expanded design, with every model checked against the kit first."""
    from . import kit
    design = designs.load(path)
    designs.check_models(design, path, kit.devices(), kit.root())
    return designs.expand(design)


def netlist(args):
    from . import netlist as netlists
    write(args.output, netlists.spice(circuit_of(args.design), args.design))


def layout(args):
    from . import layout as layouts
    write(args.output, layouts.script(circuit_of(args.design), args.design, args.gds))


def gds(args):
    from . import gds as streams
    path, drc = streams.write(args.script, args.gds)
    print(f"wrote {path}" + (f", {drc}" if drc else ""))


def config(args):
    from . import config as configs
    command = f"wakref config --name {args.name} --fits {args.fits}" + "".join(
        f" --{key} {value}" for key, value in (("schematic", args.schematic), ("layout", args.layout),
                                               ("limits", args.limits)) if value)
    written, rows = configs.write(args.name, args.fits, args.schematic, args.layout, args.limits,
                                  command=command)
    for path in written:
        print(f"wrote {path}")
    if rows:
        print(f"{len(rows)} pending rows for the rows of cells that this design does not hold")
    print(f"run from here: signoff run {written[0]}")


def fit(args):
    from . import fit as fits
    temps = fits.temperatures(args.temps) if args.temps is not None else None
    corners = fits.corner_names(args.corners) if args.corners is not None else None
    command = "wakref fit" + "".join(f" --{key} {value}" for key, value in
                                     (("corners", args.corners), ("temps", args.temps)) if value)
    results, runs, elapsed = fits.fit(args.settings, args.output, args.build, corners, temps, args.workers,
                                      not args.no_plots, command, benchmark=args.benchmark)
    for result in results:
        print(f"{result['device']:14} {result['corner']:3} V0 {result['v0'] * 1e3:7.1f} mV  "
              f"k_VT {result['kvt'] * 1e3:7.1f} mV  residual {result['residual_median'] * 100:.2f} % median, "
              f"{result['residual_worst'] * 100:.2f} % worst")
    print(f"{runs} ngspice runs in {elapsed:.1f} s, results in {args.output}")


def size(args):
    from . import vref_sizing
    print(f"size: sizing from {args.spec}, {SIZE_TIME}", flush=True)
    started = time.monotonic()
    Path(args.design).parent.mkdir(parents=True, exist_ok=True)
    final, design = vref_sizing.size_reference(args.spec, args.design, args.report)
    counts = final["counts"]
    print(f"i_F {final['i_fmin']:.2f} to {final['i_fmax']:.2f}, M_V {design['load']['fixed']} + 63 units, "
          f"M1..M4 {counts['m1']}P {counts['m2']}P {counts['n3']}S {counts['n4']}S, "
          f"branch {final['branch_tt'] * 1e9:.2f} nA at tt")
    print(f"wrote {args.design} and {args.report}/ in {(time.monotonic() - started) / 60:.0f} min")


def antenna(args):
    from . import antenna as antennas
    result = antennas.check(args.gds, args.cell)
    for violation in result.violations:
        print(f"{args.cell}: {violation.line()}")
    count = len(result.violations)
    warnings = f" ({result.extraction_warnings} extraction warnings)" if result.extraction_warnings else ""
    print(f"{args.cell}: {count} antenna violation{'' if count == 1 else 's'}{warnings}")
    return 1 if count else 0


def gradient(args):
    from . import gradient as gradients
    from . import layout as layouts
    circuit = circuit_of(args.design)
    outcome = gradients.check(args.label, circuit, layouts.positions(circuit), args.netlist, args.workers)
    print(gradients.console(outcome))
    command = f"wakref gradient --label {args.label}" + "".join(
        f" --{key} {value}" for key, value, default in (("design", args.design, "designs/vref.toml"),
                                                        ("netlist", args.netlist, gradients.NETLIST))
        if value != default)
    write(args.report or gradients.BUILD / f"{args.label}.md", gradients.report(outcome, command))
    if not outcome.agreed:
        raise gradients.GradientError("the gate sources do not agree with delvto, so the figures are not trusted")
    return 0


def optimize(args):
    from . import optimize as optimizer
    if args.check is not None:
        return optimizer.check(args.check)
    command = f"wakref optimize --sampler {args.sampler}" + "".join(
        f" --{key} {value}" for key, value in (("trials", args.trials), ("workers", args.workers)) if value)
    return optimizer.optimize(args.sampler, args.trials, args.workers, command, args.output)


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

def count(text):
    """A whole number of at least 1, for --workers, --trials and --check."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is less than 1")
    return value


def command(commands, name, run, help, description=None):
    step = commands.add_parser(name, help=help, description=description or help)
    step.set_defaults(run=run)
    return step


def option(step, flag, help, **settings):
    """An option whose help ends in its default; an option without one says in its help what stands in."""
    if settings.get("default") is not None:
        help += " (default: %(default)s)"
    step.add_argument(flag, help=help, **settings)


# Every default output lies under build/. The committed views and results
# (netlist/, layout/, designs/vref.toml, runs/) are written only when their
# path is given, as the Makefile does.
def parser():
    top = argparse.ArgumentParser(prog="wakref", description="nanopower reference flow")
    commands = top.add_subparsers(dest="command", required=True)

    step = command(commands, "netlist", netlist, "write the SPICE netlist of vref")
    option(step, "--design", "design file", default="designs/vref.toml")
    option(step, "--output", "netlist to write, committed as netlist/vref.spice", default="build/netlist/vref.spice")

    step = command(commands, "layout", layout, "write the Magic script of vref")
    option(step, "--design", "design file", default="designs/vref.toml")
    option(step, "--output", "Magic script to write, committed as layout/vref.tcl", default="build/layout/vref.tcl")
    option(step, "--gds", "GDS that the script writes", default="build/gds/vref.gds")

    step = command(commands, "gds", gds, "run Magic on a layout script to write its GDS",
                   "Run Magic on a layout script to write its GDS, with Magic's log beside the GDS "
                   "(NAME.magic.log for NAME.gds).")
    option(step, "--script", "Magic script, committed as layout/vref.tcl", default="build/layout/vref.tcl")
    option(step, "--gds", "GDS to write, which must be the one that the script names "
           "(default: the script's)")

    step = command(commands, "config", config, "write the sign-off configuration of a design of your own",
                   "Write signoff/NAME.toml under the working directory, a sign-off configuration with the "
                   "benches and rows of the project's own but no faults, together with its limits "
                   "signoff/NAME.limits.toml and, in signoff/pending, a row for every spec row of a cell that "
                   "the design does not hold. The benches are the repository's, run by this environment's "
                   "python. signoff runs it from the working directory.")
    option(step, "--name", "name of the configuration (required)", required=True)
    option(step, "--fits", "fit folder of the design's units, read by the dc bench (required)", required=True)
    option(step, "--schematic", "netlist of each cell (default: that of the project's configuration, "
           "netlist/{cell}.spice)")
    option(step, "--layout", "GDS of each cell (default: that of the project's configuration, "
           "build/gds/{cell}.gds)")
    option(step, "--limits", "limits file to include (default: a copy of the specification's limits as "
           "signoff/NAME.limits.toml)")

    step = command(commands, "fit", fit, "fit ACM parameters from ngspice sweeps")
    option(step, "--settings", "fit settings", default="designs/fit.toml")
    option(step, "--output", "folder of the results, committed as runs/fit", default="build/fit/results")
    option(step, "--build", "folder of the ngspice runs", default="build/fit")
    option(step, "--corners", "comma-separated subset of the corners (default: those of the settings)")
    option(step, "--temps", "comma-separated temperatures in C (default: those of the settings)")
    option(step, "--workers", "parallel ngspice runs (default: workers of the settings)", type=count)
    option(step, "--no-plots", "leave out the plots (default: plots are drawn)", action="store_true")
    option(step, "--benchmark", "also write the wall time of the fit to FILE (default: none)", metavar="FILE")

    step = command(commands, "size", size, "size the reference from the fit",
                   f"Size the reference from the fit. It takes {SIZE_TIME}, and prints a line for every "
                   "finished part.")
    option(step, "--spec", "sizing specification", default="designs/vref_spec.toml")
    option(step, "--design", "design file to write, committed as designs/vref.toml", default="build/size/vref.toml")
    option(step, "--report", "folder of the report, committed as runs/size", default="build/size/report")

    step = command(commands, "antenna", antenna, "check the antenna rules of a GDS cell with Magic")
    option(step, "--gds", "GDS to check", default="build/gds/vref.gds")
    option(step, "--cell", "cell to check", default="vref")

    step = command(commands, "gradient", gradient, "trim vref again under a threshold gradient along x and y")
    option(step, "--label", "name of the run folder and of the report (required)", required=True)
    option(step, "--design", "design file", default="designs/vref.toml")
    option(step, "--netlist", "extracted netlist", default="build/extracted/vref.spice")
    option(step, "--report", "report to write, committed in runs/gradient (default: build/gradient/LABEL.md)")
    option(step, "--workers", "parallel ngspice runs", type=count, default=2)

    step = command(commands, "optimize", optimize, "Optuna study of unit width and MIM tiles against noise")
    option(step, "--sampler", "sampler of the study", choices=("nsga", "random"), default="nsga")
    option(step, "--trials", "trials of the study (default: the count of designs/optimize.toml)", type=count)
    option(step, "--workers", "trials run at once", type=count, default=1)
    option(step, "--output", "folder of the tables and report, committed as runs/optimize",
           default="build/optimize/results")
    option(step, "--check", "run the first K trials again against runs/optimize/trials.csv (default: no check)",
           type=count, metavar="K")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        status = args.run(args)
    except WakrefError as error:
        print(f"wakref: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
