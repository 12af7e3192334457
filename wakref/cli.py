# ------------------------------------------------------------------------------
# cli.py  the wakref command
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import design as designs


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def netlist(args):
    from . import netlist as netlists
    circuit = designs.expand(designs.load(args.design))
    write(args.output, netlists.spice(circuit, args.design))


def layout(args):
    from . import layout as layouts
    circuit = designs.expand(designs.load(args.design))
    write(args.output, layouts.script(circuit, args.design, args.gds))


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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except designs.DesignError as error:
        print(f"wakref: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
