# ------------------------------------------------------------------------------
# Makefile  views, tests and sign-off of wakref
# ------------------------------------------------------------------------------

# The tool and its tests run from the project's own environment, which the
# first command makes from pyproject.toml. The kit's default location is
# wakref's own, read from its kit module.
VENV     := .venv
PYTHON   := $(VENV)/bin/python
WAKREF   := $(PYTHON) -m wakref.cli
PDK_ROOT ?= $(shell python3 -m wakref.kit)

# Python 3.11 with venv support, found on PATH unless BASE_PYTHON is set. It
# is looked up once, before PATH below puts the environment's own first.
ifeq ($(origin BASE_PYTHON), undefined)
BASE_PYTHON := $(firstword $(shell command -v python3.11) python3)
endif

DESIGN   := designs/vref.toml
SOURCES  := $(wildcard wakref/*.py)
NETLIST  := netlist/vref.spice
SCRIPT   := layout/vref.tcl
GDS      := build/gds/vref.gds
CELL     := vref
CONFIG   := signoff/wakref.toml

# signoff's benches call python3, which must be the environment's
export PDK_ROOT
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: design signoff views antenna test fit size optimize-check lock clean venv

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

design: signoff

# signoff prints nothing until its verdict, so its last measured time is
# given first. The figure is that of the README's table.
signoff: views antenna
	@echo "signoff: spec benches and faults of $(CONFIG), silent until the verdict; the README's table" \
	  "gives 17 min 10 s and 2 min 17 s on 2 cores for them at commit 3133d4f"
	signoff run $(CONFIG)

test: venv
	$(PYTHON) -m pytest -q tests || { status=$$?; \
	  [ $$status -ne 5 ] || echo "pytest collected no tests" >&2; exit $$status; }
	$(MAKE) --no-print-directory optimize-check
	$(MAKE) --no-print-directory signoff

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@$(BASE_PYTHON) -c 'import sys, ensurepip; sys.exit(sys.version_info[:2] != (3, 11))' 2> /dev/null \
	  || { echo "make: $(BASE_PYTHON) is not a Python 3.11 with venv support; set BASE_PYTHON" >&2; exit 1; }
	@[ -x $(PYTHON) ] || $(BASE_PYTHON) -m venv $(VENV)
	@echo "installing wakref and its dependencies into $(VENV)"
	@$(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'
	@touch $@

# ------------------------------------------------------------------------------
# Fit and sizing
# ------------------------------------------------------------------------------

# Both rewrite committed results (runs/fit, designs/vref.toml, runs/size), so
# they are run on purpose, not as dependencies of the views. The tool writes
# them only when their paths are given.
fit: venv
	$(WAKREF) fit --output runs/fit

size: venv
	$(WAKREF) size --spec designs/vref_spec.toml --design $(DESIGN) --report runs/size

# ------------------------------------------------------------------------------
# Width and capacitor study
# ------------------------------------------------------------------------------

# The study writes runs/optimize when given --output runs/optimize, and is run
# by hand (runs/optimize/README.md).
# Its first trial is simulated again in build/optimize/check, on one core in
# about 3 min, and must agree with runs/optimize/trials.csv.
optimize-check: venv
	@echo "optimize-check: first trial of the study again; the README's table gives" \
	  "129 s of simulation on 2 cores for its trial at commit 3133d4f"
	$(WAKREF) optimize --check 1

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

views: $(NETLIST) $(SCRIPT) $(GDS)

$(NETLIST): $(DESIGN) $(SOURCES) | venv
	@$(WAKREF) netlist --design $(DESIGN) --output $@

$(SCRIPT): $(DESIGN) $(SOURCES) | venv
	@$(WAKREF) layout --design $(DESIGN) --output $@ --gds $(GDS)

# Magic's output goes to build/gds/vref.magic.log, and the step fails on an
# error in it, on a missing GDS or on Magic's exit status
$(GDS): $(SCRIPT) | venv
	@$(WAKREF) gds --script $(SCRIPT) --gds $@

# ------------------------------------------------------------------------------
# Antenna check
# ------------------------------------------------------------------------------

# signoff does not judge antennas, so Magic's antenna check of the GDS must
# pass before it runs. Magic's log and .ext files go to build/antenna/$(CELL).
antenna: $(GDS) | venv
	@$(WAKREF) antenna --gds $(GDS) --cell $(CELL)

# ------------------------------------------------------------------------------
# Maintenance
# ------------------------------------------------------------------------------

# Every locked file but the pending list, which is narrowed after its first copy
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
