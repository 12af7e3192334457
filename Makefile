# ------------------------------------------------------------------------------
# Makefile  views, tests and sign-off of wakref
# ------------------------------------------------------------------------------

PYTHON   ?= python3
WAKREF   ?= $(PYTHON) -m wakref.cli
PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DESIGN   := designs/vref.toml
SOURCES  := $(wildcard wakref/*.py)
NETLIST  := netlist/vref.spice
SCRIPT   := layout/vref.tcl
GDS      := build/gds/vref.gds
CONFIG   := signoff/wakref.toml

export PDK_ROOT

.PHONY: design signoff views test fit size lock clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

design: signoff

signoff: views
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests || { status=$$?; \
	  [ $$status -ne 5 ] || echo "pytest collected no tests" >&2; exit $$status; }
	$(MAKE) signoff

# ------------------------------------------------------------------------------
# Fit and sizing
# ------------------------------------------------------------------------------

# Both rewrite committed results (runs/fit, designs/vref.toml, runs/size), so
# they are run on purpose, not as dependencies of the views.
fit:
	$(WAKREF) fit

size:
	$(WAKREF) size

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: $(NETLIST) $(SCRIPT) $(GDS)

$(NETLIST): $(DESIGN) $(SOURCES)
	$(WAKREF) netlist

$(SCRIPT): $(DESIGN) $(SOURCES)
	$(WAKREF) layout

# Magic exits 0 even when the script stops on an error, so the old GDS is
# removed first and the new one must exist afterwards.
$(GDS): $(SCRIPT) | build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $(SCRIPT) < /dev/null
	@test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

build/gds:
	mkdir -p $@

# ------------------------------------------------------------------------------
# Maintenance
# ------------------------------------------------------------------------------

# Only the limits are copied. The pending list is narrowed after its first copy.
lock:
	cp -f ../shared/lock/signoff/wakref.limits.toml signoff/

clean:
	rm -rf build
