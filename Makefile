PYTHON ?= python3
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
