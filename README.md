# wakref

wakref is a nanopower, MOS-only voltage reference on sky130A and the Python tool that sizes, builds and signs it off. The reference follows the constant-inversion-level method of "Nanopower, Sub-1 V, CMOS Voltage References with Digitally-Trimmable Temperature Coefficient" (Sections II and III), with a six-bit trim of its temperature coefficient. The trim word is read on chip from poly eFuses.

The design contains the two blocks listed below.

| block | function |
|---|---|
| `vref` | trimmed reference, VREF from a 1.2 to 1.8 V supply |
| `fuse_read` | eFuse read path that latches the trim word TRIM0 to TRIM5 (not built yet, requirements in `doc/fuse_read.rst`) |

## 1. Use

Every step runs from the repository root through the following commands.

| command | action |
|---|---|
| `make design` | builds the netlist, layout script and GDS of `vref`, then prints the sign-off verdict |
| `make test` | runs the unit tests, then the sign-off of `make design` |

Sizes are taken from the design files under `designs/`. Netlists and layout scripts are generated from them by the `wakref` command and must not be edited. The design file `designs/vref.toml` is itself generated: `make fit` refits the ACM parameters into `runs/fit/` and `make size` sizes the reference from them and `designs/vref_spec.toml`. Both rewrite committed files and are run only when their inputs change (see `doc/acm_fit.rst` and `doc/sizing.rst`).

## 2. Tools

The following tools must be installed on the machine.

| tool | use |
|---|---|
| ngspice | testbenches and fits |
| Magic | layout, GDS and extraction |
| Netgen | LVS |
| KLayout | GDS checks |
| sky130A PDK | models and tool setup, under `PDK_ROOT` (default `/opt/pdk`) |
| Python 3.11 | the `wakref` package and its tests, with the dependencies of `pyproject.toml` |
| `signoff` | the project's sign-off |

Only a run whose last line is `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`, one row each, and are still run and printed.

## 3. Repository layout

The repository is arranged as follows. Build products go to `build/`, which is not committed.

| folder | contents |
|---|---|
| `wakref/` | Python package of the tool |
| `designs/` | design files, the single source of sizes |
| `netlist/` | generated SPICE netlists |
| `layout/` | generated Magic scripts |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet and design notes |
| `tests/` | pytest unit tests |
| `runs/` | kept results of fits, studies and corner runs |
