# ==============================================================================
# Makefile   Build, test and sign off spokelay and classe_pa
# ==============================================================================

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG      := signoff/classe_pa.toml
DESIGN      := design/classe_pa

PRIMITIVES := design/primitives
GDS        := build/gds/classe_switch.gds build/gds/switch_array.gds
NETLISTS   := build/netlist/classe_switch.spice build/netlist/switch_array.spice

.PHONY: all build layout netlist sizing signoff test check-straps cost clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: build signoff

build: sizing layout netlist

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory check-straps
	signoff run $(CONFIG)

signoff: build
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# ------------------------------------------------------------------------------
# Sizing table
# ------------------------------------------------------------------------------

# sign-off holds the committed copy in design/classe_pa equal to this one
sizing: build/sizing/sizing_table.toml

build/sizing/sizing_table.toml: $(DESIGN)/sizing.toml $(DESIGN)/switch.toml spokelay/sizing.py $(VENV)/installed
	$(PYTHON) -m spokelay.sizing $(DESIGN)/sizing.toml $@

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

layout: $(GDS)

build/gds/classe_switch.gds: $(DESIGN)/switch.toml $(DESIGN)/classe_switch.py spokelay/*.py $(VENV)/installed
	$(PYTHON) $(DESIGN)/classe_switch.py $< $@

build/gds/switch_array.gds: $(PRIMITIVES)/switch_array.toml $(PRIMITIVES)/switch_array.py spokelay/*.py $(VENV)/installed
	$(PYTHON) $(PRIMITIVES)/switch_array.py $< $@

# strap current check on every drawn cell with a strap table
check-straps: layout
	$(PYTHON) -m spokelay.checks build/gds/classe_switch.gds build/gds/classe_switch.straps.json
	$(PYTHON) -m spokelay.checks build/gds/switch_array.gds build/gds/switch_array.straps.json

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem, so it gets its own.
define xschem_netlist
	@mkdir -p build/netlist build/xschem-home/.xschem
	@rm -f $@
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.xschem.log 2>&1
	$(PYTHON) -m spokelay.netcheck $@ $*
endef

build/netlist/%.spice: $(DESIGN)/%.sch $(VENV)/installed
	$(xschem_netlist)

build/netlist/%.spice: $(PRIMITIVES)/%.sch $(VENV)/installed
	$(xschem_netlist)

# ------------------------------------------------------------------------------
# Cost per period of the extracted switch cell (outside CI)
# ------------------------------------------------------------------------------

# The sign-off extraction carries wiring resistance; a copy of the
# configuration with parasitics = "c" gives the capacitance-only netlist.
cost: build
	@mkdir -p build/cost
	signoff extract $(CONFIG) classe_switch
	cp build/extracted/classe_switch.spice build/cost/classe_switch_rc.spice
	sed 's/^parasitics *= *"rc"/parasitics = "c"/' $(CONFIG) > build/cost/classe_pa_c.toml
	grep -q '^parasitics = "c"' build/cost/classe_pa_c.toml
	signoff extract build/cost/classe_pa_c.toml classe_switch
	cp build/extracted/classe_switch.spice build/cost/classe_switch_c.spice
	signoff extract $(CONFIG) classe_switch
	$(PYTHON) benches/cost/cost_per_period.py build/cost/classe_switch_rc.spice \
	    --periods 4 --workdir build/cost/run_rc | tee build/cost/rc.txt
	$(PYTHON) benches/cost/cost_per_period.py build/cost/classe_switch_c.spice \
	    --periods 10 --workdir build/cost/run_c | tee build/cost/c.txt

clean:
	rm -rf build
