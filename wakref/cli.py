# ------------------------------------------------------------------------------
# cli.py  the wakref command
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import WakrefError
from . import design as designs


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
    from . import sizing
    final, design = sizing.size_reference(args.spec, args.design, args.report)
    counts = final["counts"]
    print(f"i_F {final['i_fmin']:.2f} to {final['i_fmax']:.2f}, M_V {design['load']['fixed']} + 63 units, "
          f"M1..M4 {counts['m1']}P {counts['m2']}P {counts['n3']}S {counts['n4']}S, "
          f"branch {final['branch_tt'] * 1e9:.2f} nA at tt")
    print(f"wrote {args.design} and {args.report}/")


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
    write(args.report or gradients.REPORTS / f"{args.label}.md", gradients.report(outcome, command))
    if not outcome.agreed:
        raise gradients.GradientError("the gate sources do not agree with delvto, so the figures are not trusted")
    return 0


def optimize(args):
    from . import optimize as optimizer
    if args.check is not None:
        return optimizer.check(args.check)
    command = f"wakref optimize --sampler {args.sampler}" + "".join(
        f" --{key} {value}" for key, value in (("trials", args.trials), ("workers", args.workers)) if value)
    return optimizer.optimize(args.sampler, args.trials, args.workers, command)


def count(text):
    """A whole number of at least 1, for --workers, --trials and --check."""
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is less than 1")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wakref", description="nanopower reference flow")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("netlist", help="write the SPICE netlist of vref")
    step.add_argument("--design", default="designs/vref.toml")
    step.add_argument("--output", default="netlist/vref.spice")
    step.set_defaults(run=netlist)

    step = commands.add_parser("layout", help="write the Magic script of vref")
    step.add_argument("--design", default="designs/vref.toml")
    step.add_argument("--output", default="layout/vref.tcl")
    step.add_argument("--gds", default="build/gds/vref.gds")
    step.set_defaults(run=layout)

    step = commands.add_parser("fit", help="fit ACM parameters from ngspice sweeps")
    step.add_argument("--settings", default="designs/fit.toml")
    step.add_argument("--output", default="runs/fit")
    step.add_argument("--build", default="build/fit")
    step.add_argument("--corners", help="comma-separated subset of the corners")
    step.add_argument("--temps", help="comma-separated temperatures in C")
    step.add_argument("--workers", type=count)
    step.add_argument("--no-plots", action="store_true")
    step.add_argument("--benchmark", metavar="FILE", help="also write the wall time of the fit to FILE")
    step.set_defaults(run=fit)

    step = commands.add_parser("size", help="size the reference from the fit")
    step.add_argument("--spec", default="designs/vref_spec.toml")
    step.add_argument("--design", default="designs/vref.toml")
    step.add_argument("--report", default="runs/size")
    step.set_defaults(run=size)

    step = commands.add_parser("antenna", help="check the antenna rules of a GDS cell with Magic")
    step.add_argument("--gds", default="build/gds/vref.gds")
    step.add_argument("--cell", default="vref")
    step.set_defaults(run=antenna)

    step = commands.add_parser("gradient", help="trim vref again under a threshold gradient along x and y")
    step.add_argument("--label", required=True, help="name of the run folder and of the report")
    step.add_argument("--design", default="designs/vref.toml")
    step.add_argument("--netlist", default="build/extracted/vref.spice")
    step.add_argument("--report", help="default runs/gradient/LABEL.md")
    step.add_argument("--workers", type=count, default=2)
    step.set_defaults(run=gradient)

    step = commands.add_parser("optimize", help="Optuna study of unit width and MIM tiles against noise")
    step.add_argument("--sampler", choices=("nsga", "random"), default="nsga")
    step.add_argument("--trials", type=count, help="default: the count of designs/optimize.toml")
    step.add_argument("--workers", type=count, default=1)
    step.add_argument("--check", type=count, metavar="K", help="run the first K trials again against runs/optimize")
    step.set_defaults(run=optimize)

    args = parser.parse_args(argv)
    try:
        status = args.run(args)
    except WakrefError as error:
        print(f"wakref: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
