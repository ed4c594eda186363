PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEM ?= xschem
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# leaf cells
CELLS := $(basename $(notdir $(filter-out xschem/cells/_%,$(wildcard xschem/cells/*.py))))
CELL_HELPERS := $(wildcard xschem/cells/_*.py)
NETLISTS := $(CELLS:%=build/netlists/%.spice)
SCHEMATIC_TOOLS := xschem/generate.py xschem/check_netlist.py xschem/xschemrc

.DELETE_ON_ERROR:

.PHONY: netlists
netlists: $(NETLISTS)
	@test -n "$(CELLS)" || { echo "make netlists: no cell tables in xschem/cells" >&2; exit 1; }

# xschem gives up without a netlist when $HOME/.xschem is missing, and it
# prints nothing when its output is not a terminal unless -r is given.
build/netlists/%.spice: xschem/cells/%.py $(CELL_HELPERS) $(SCHEMATIC_TOOLS)
	$(PYTHON) xschem/generate.py $*
	@mkdir -p $(@D) "$$HOME/.xschem"
	@rm -f $@
	$(XSCHEM) -r -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
		-o $(@D) -N $(@F) xschem/$*.sch
	$(PYTHON) xschem/check_netlist.py $< $@

# Python environment of the benches. signoff starts every bench with the
# python3 found on PATH, and the sign-off targets put build/venv/bin first.
# The editable install of aucro picks up edits without a reinstall.
VENV := build/venv
VENV_PYTHON := $(VENV)/bin/python
SIGNOFF := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff

.PHONY: venv
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install -q --upgrade pip
	$(VENV_PYTHON) -m pip install -q pytest
	$(VENV_PYTHON) -m pip install -q -e .
	@touch $@

# drawn core
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/gds/aucro_core.gds

build/gds/aucro_core.gds: layout/aucro_core.tcl
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< $@ </dev/null
	@test -s $@

# Magic's extraction of the drawn core, and the same with each group of
# parallel fingers merged into one instance (m = mult = fingers), which the
# whole-IP benches simulate three times faster with the same waveforms
.PHONY: extraction
extraction: build/pex/aucro_core.spice

build/extracted/aucro_core.spice: build/gds/aucro_core.gds build/netlists/aucro_core.spice signoff/aucro_core.toml
	signoff extract signoff/aucro_core.toml aucro_core --to build/extracted
	@test -s $@

build/pex/aucro_core.spice: build/extracted/aucro_core.spice tools/merge_fingers.py
	$(PYTHON) tools/merge_fingers.py $< $@

# the eight extracted ring-node capacitances and their spread
.PHONY: node-caps
node-caps: build/extracted/aucro_core.spice
	$(PYTHON) tools/node_caps.py $<

# the drawn core on its own: DRC, LVS, the core row and the layout fault
.PHONY: core-signoff
core-signoff: venv netlists layout
	$(SIGNOFF) run signoff/aucro_core.toml

.PHONY: png
png: docs/aucro_core.png docs/aucro_core_bus.png

docs/aucro_core.png: build/gds/aucro_core.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@

# the node bus round the hole, with the node devices of quadrant 0 below it
docs/aucro_core_bus.png: build/gds/aucro_core.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py --window -12 -18 12 6 --size 800 $< $@

# main job: the osc bench at the typical corner
.DEFAULT_GOAL := osc
SIGNOFF_CONFIG := signoff/aucro.toml

.PHONY: osc headroom park crossing static sensitivity modulation mismatch200 test check
osc: venv netlists extraction
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) osc --corner tt_27C_1v80 --samples 0 --out build/signoff/osc

# largest DAC currents at the slow, cold, low-supply corner
headroom: venv netlists
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) headroom --corner ss_n40C_1v62 --samples 0 --schematic --out build/signoff/headroom

# ring parked with iref open
park: venv netlists extraction
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) park --corner tt_27C_1v80 --samples 0 --out build/signoff/park

# stacks that drive n1, at its crossings, at every corner
crossing: venv netlists
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) crossing --samples 0 --schematic -j 3 --out build/signoff/crossing

# the static latched pattern with run high, coarse 31 and fine 15
static: venv netlists extraction
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) static --corner tt_27C_1v80 --samples 0 --out build/signoff/static

# 10 mV threshold steps in stage 0 of the core and in the buffer of ph0
# (outside CI)
sensitivity: venv netlists
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) sensitivity --corner tt_27C_1v80 --samples 0 --schematic --out build/signoff/sensitivity

# 0.1% of iref at 1 MHz against the pushing gain (outside CI)
modulation: venv netlists extraction
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) modulation --corner tt_27C_1v80 --samples 0 --out build/signoff/modulation

# the osc bench over 200 mismatch samples (outside CI)
mismatch200: venv netlists extraction
	$(SIGNOFF) sim $(SIGNOFF_CONFIG) osc --corner tt_27C_1v80 --samples 200 --out build/signoff/mismatch200

test: venv
	$(VENV_PYTHON) -m pytest -q tests

# the whole check of CI; signoff runs only benches that a row reads, so the
# park, headroom, crossing and static benches are run here
check: netlists layout extraction test park headroom crossing static
	@status=0; $(SIGNOFF) run $(SIGNOFF_CONFIG) || status=$$?; \
	$(SIGNOFF) run signoff/aucro_core.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
