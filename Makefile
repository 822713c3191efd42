# ==============================================================================
# Makefile   Build, test and sign off spokelay and classe_pa
# ==============================================================================

PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
$(info make: PDK_ROOT $(PDK_ROOT) ($(if $(filter file,$(origin PDK_ROOT)),default,$(origin PDK_ROOT))))

# Magic, in the kit's flow and in sign-off, crashes where HOME is unset
ifeq ($(origin HOME),undefined)
HOME := $(CURDIR)/build/home
$(shell mkdir -p $(HOME))
$(info make: HOME $(HOME) (default))
endif
export HOME

PYTHON_BASE ?= python3
VENV        := .venv
PYTHON      := $(VENV)/bin/python
XSCHEMRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG      := signoff/classe_pa.toml
DESIGN      := design/classe_pa

PRIMITIVES := design/primitives
GDS        := build/gds/classe_switch.gds build/gds/switch_array.gds build/gds/spiral_feed.gds \
              build/gds/iso_ring.gds build/gds/mim_array.gds
NETLISTS   := build/netlist/classe_switch.spice build/netlist/switch_array.spice \
              build/netlist/spiral_feed.spice build/netlist/iso_ring.spice \
              build/netlist/mim_array.spice build/netlist/gate_generators.spice \
              build/netlist/input_match.spice build/netlist/preamplifier.spice \
              build/netlist/interstage_match.spice
MOSCOPIES  := build/gds/classe_switch_mos_copy.gds build/gds/iso_ring_mos_copy.gds \
              build/netlist/classe_switch_mos_copy.spice build/netlist/iso_ring_mos_copy.spice
EXTRACTED  := build/extracted_own/spiral_feed.spice build/extracted_own/iso_ring.spice \
              build/extracted_own/classe_switch.spice

.PHONY: all build layout netlist moscopy sizing model extract signoff test check-straps check-rings \
        check-wells cost wiring enable enable-fault levels lv-gate off burst late drive reflection \
        mismatch spurs precharge schematics clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: build signoff

build: sizing model layout netlist moscopy extract

# Each part's wall time goes to build/ci_times.txt, which .ci/run prints.
TIMES := build/ci_times.txt
define timed
	@mkdir -p build && start=$$(date +%s) && $(2) \
	    && echo "$(1) $$(( $$(date +%s) - start )) s" >> $(TIMES)
endef

test:
	@mkdir -p build && rm -f $(TIMES)
	$(call timed,build,$(MAKE) --no-print-directory build)
	$(call timed,pytest,$(PYTHON) -m pytest -q tests)
	$(call timed,layout_checks,$(MAKE) --no-print-directory check-straps check-rings check-wells)
	$(call timed,signoff_run,signoff run $(CONFIG))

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

build/sizing/sizing_table.toml: $(DESIGN)/sizing.toml $(DESIGN)/switch.toml spokelay/sizing.py \
                                spokelay/inductor.py spokelay/spiral.py $(VENV)/installed
	$(PYTHON) -m spokelay.sizing $(DESIGN)/sizing.toml $@

# ------------------------------------------------------------------------------
# Inductor model
# ------------------------------------------------------------------------------

# sign-off holds the committed copy in design/models equal to this one
model: build/models/inductor2.spice

build/models/inductor2.spice: spokelay/inductor.py spokelay/spiral.py spokelay/kit.py $(VENV)/installed
	$(PYTHON) -m spokelay.inductor model $@

# ------------------------------------------------------------------------------
# Layouts
# ------------------------------------------------------------------------------

layout: $(GDS)

build/gds/classe_switch.gds: $(DESIGN)/switch.toml $(DESIGN)/classe_switch.py spokelay/*.py $(VENV)/installed
	$(PYTHON) $(DESIGN)/classe_switch.py $< $@

build/gds/switch_array.gds: $(PRIMITIVES)/switch_array.toml $(PRIMITIVES)/switch_array.py spokelay/*.py $(VENV)/installed
	$(PYTHON) $(PRIMITIVES)/switch_array.py $< $@

build/gds/iso_ring.gds: $(PRIMITIVES)/iso_ring.toml $(PRIMITIVES)/iso_ring.py spokelay/*.py $(VENV)/installed
	$(PYTHON) $(PRIMITIVES)/iso_ring.py $< $@

build/gds/mim_array.gds: $(PRIMITIVES)/mim_array.toml $(PRIMITIVES)/mim_array.py spokelay/*.py $(VENV)/installed
	$(PYTHON) $(PRIMITIVES)/mim_array.py $< $@

build/gds/spiral_feed.gds: $(PRIMITIVES)/spiral_feed.toml $(PRIMITIVES)/spiral_feed.py spokelay/*.py $(VENV)/installed
	$(PYTHON) $(PRIMITIVES)/spiral_feed.py $< $@

# ring continuity check on every drawn cell with a ring table
check-rings: layout
	$(PYTHON) -m spokelay.checks --rings build/gds/classe_switch.gds build/gds/classe_switch.rings.json
	$(PYTHON) -m spokelay.checks --rings build/gds/iso_ring.gds build/gds/iso_ring.rings.json
	$(PYTHON) -m spokelay.checks --rings build/gds/mim_array.gds build/gds/mim_array.rings.json

# isolated wells against the kit deck's isolbox and the schematic; stands in
# for sign-off LVS of these cells, which does not read the kit's isolbox
check-wells: layout netlist
	$(PYTHON) -m spokelay.wells build/gds/iso_ring.gds iso_ring build/gds/iso_ring.rings.json \
	    build/netlist/iso_ring.spice
	$(PYTHON) -m spokelay.wells build/gds/classe_switch.gds classe_switch \
	    build/gds/classe_switch.rings.json build/netlist/classe_switch.spice

# strap current check on every drawn cell with a strap table
check-straps: layout
	$(PYTHON) -m spokelay.checks build/gds/classe_switch.gds build/gds/classe_switch.straps.json
	$(PYTHON) -m spokelay.checks build/gds/switch_array.gds build/gds/switch_array.straps.json

# ------------------------------------------------------------------------------
# Schematic netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# the generated schematics of the gate generators and the drive chain, written in place
schematics: $(VENV)/installed
	$(PYTHON) $(DESIGN)/gate_generators.py
	$(PYTHON) $(DESIGN)/drive_chain.py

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
# Stand-in copies of the isolated-well cells for sign-off's MOS match
# ------------------------------------------------------------------------------

# the drawn cell and its schematic netlist without the isolbox, which
# sign-off refuses; built only, never committed
moscopy: $(MOSCOPIES)

build/gds/%_mos_copy.gds: build/gds/%.gds spokelay/moscopy.py
	$(PYTHON) -m spokelay.moscopy $* --gds $< $@

build/netlist/%_mos_copy.spice: build/netlist/%.spice spokelay/moscopy.py
	$(PYTHON) -m spokelay.moscopy $* --spice $< $@

# ------------------------------------------------------------------------------
# Extraction of cells that hold spirals or isolated wells
# ------------------------------------------------------------------------------

extract: $(EXTRACTED)

build/extracted_own/spiral_feed.spice: build/gds/spiral_feed.gds spokelay/extract.py spokelay/inductor.py
	$(PYTHON) -m spokelay.extract $< spiral_feed $@ --ports "LA LB"

build/extracted_own/iso_ring.spice: build/gds/iso_ring.gds spokelay/extract.py
	$(PYTHON) -m spokelay.extract $< iso_ring $@ --ports "D G S T VSS" --substrate VSS \
	    --rings build/gds/iso_ring.rings.json

build/extracted_own/classe_switch.spice: build/gds/classe_switch.gds spokelay/extract.py
	$(PYTHON) -m spokelay.extract $< classe_switch $@ --ports "D G GC VSS" --substrate VSS \
	    --rings build/gds/classe_switch.rings.json --resistance

# ------------------------------------------------------------------------------
# Cost per period of the extracted switch cell (outside CI)
# ------------------------------------------------------------------------------

# The project's extraction of the cell, with and without wire resistance;
# each carries the isolbox of the cascode well.
cost: build
	@mkdir -p build/cost
	cp build/extracted_own/classe_switch.spice build/cost/classe_switch_rc.spice
	$(PYTHON) -m spokelay.extract build/gds/classe_switch.gds classe_switch \
	    build/cost/classe_switch_c.spice --ports "D G GC VSS" --substrate VSS \
	    --rings build/gds/classe_switch.rings.json --workdir build/cost/extract_c
	$(PYTHON) benches/cost/cost_per_period.py build/cost/classe_switch_rc.spice \
	    --periods 4 --workdir build/cost/run_rc | tee build/cost/rc.txt
	$(PYTHON) benches/cost/cost_per_period.py build/cost/classe_switch_c.spice \
	    --periods 10 --workdir build/cost/run_c | tee build/cost/c.txt

# ------------------------------------------------------------------------------
# Enable bench and gate generator levels (outside CI)
# ------------------------------------------------------------------------------

ENABLE := benches/enable/enable_bench.py
CHAIN := build/netlist/gate_generators.spice build/netlist/input_match.spice \
         build/netlist/preamplifier.spice build/netlist/interstage_match.spice

# EN step at the three corners and both MIM extremes, then at the crossings
enable: build/netlist/gate_generators.spice $(VENV)/installed
	$(PYTHON) $(ENABLE) build/enable/corners.json --workdir build/enable/corners
	$(PYTHON) $(ENABLE) build/enable/crossings.json --workdir build/enable/crossings \
	    --corners slow_cold,fast_hot_low,fast_cold_high,slow_best_pass,fast_worst_pass \
	    --mims mim_low

# disabled stage with the drive absent and forced, burst end, and a late drive
off: $(CHAIN) $(VENV)/installed
	$(PYTHON) $(ENABLE) build/enable/off.json --mode off --corners tt,ss_hot,ff_cold,fast_hot_low \
	    --mims absent,forced --workdir build/enable/off
	$(PYTHON) benches/drive/drive_bench.py build/enable/off_chain.json --off \
	    --corners tt,ss_hot,ff_cold,fast_hot_low --workdir build/enable/off_chain

burst: build/netlist/gate_generators.spice $(VENV)/installed
	$(PYTHON) $(ENABLE) build/enable/burst.json --mode burst --workdir build/enable/burst

late: build/netlist/gate_generators.spice $(VENV)/installed
	$(PYTHON) $(ENABLE) build/enable/late.json --mode late --mims mim_low --workdir build/enable/late

# the tenfold enable-path capacitor on a copy of the schematic, every corner
FAULTED := build/enable_fault
enable-fault: build/netlist/gate_generators.spice $(VENV)/installed
	rm -rf $(FAULTED) && mkdir -p $(FAULTED)/design/classe_pa $(FAULTED)/home/.xschem
	cp $(DESIGN)/gate_generators.sch $(FAULTED)/design/classe_pa/
	cd $(FAULTED) && patch -p1 < $(CURDIR)/tests/faults/enable_cap_tenfold.patch
	HOME=$(CURDIR)/$(FAULTED)/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(FAULTED) \
	    -N gate_generators.spice $(FAULTED)/design/classe_pa/gate_generators.sch \
	    > $(FAULTED)/xschem.log 2>&1
	$(PYTHON) $(ENABLE) build/enable/fault.json --generators $(FAULTED)/gate_generators.spice \
	    --reference-generators build/netlist/gate_generators.spice \
	    --workdir build/enable/fault --window-ns 1500

# the lv gate regulator alone, every corner, crossing and supply
lv-gate: build/netlist/gate_generators.spice $(VENV)/installed
	$(PYTHON) benches/enable/lv_gate_bench.py build/enable/lv_gate.json --workdir build/enable/lv_gate

# steady gate levels over the supply range at every corner and crossing
levels: build/netlist/gate_generators.spice $(VENV)/installed
	$(PYTHON) $(ENABLE) build/enable/levels.json --levels --workdir build/enable/levels

# ------------------------------------------------------------------------------
# Drive chain into the output stage (outside CI)
# ------------------------------------------------------------------------------

DRIVE := benches/drive/drive_bench.py

# both drive levels at every corner and MIM extreme, the source amplitude 15 %
# either way at ff_cold, then the crossings
drive: $(CHAIN) $(VENV)/installed
	$(PYTHON) $(DRIVE) build/drive/corners.json --workdir build/drive/corners
	$(PYTHON) $(DRIVE) build/drive/sweep.json --workdir build/drive/sweep --corners ff_cold \
	    --drives=-6.41,-3.79
	$(PYTHON) $(DRIVE) build/drive/crossings.json --workdir build/drive/crossings \
	    --corners slow_cold,fast_hot_low,fast_cold_high,slow_best_pass,fast_worst_pass \
	    --mims mim_low

# the three band frequencies at every corner and MIM extreme; CI runs mim_low
reflection: $(CHAIN) $(VENV)/installed
	$(PYTHON) $(DRIVE) build/drive/reflection.json --reflection --workdir build/drive/reflection

# twenty mismatch samples of every kit mismatch library at ff_cold and ss_hot,
# each a cold EN step with the drawn chain
mismatch: $(CHAIN) $(VENV)/installed
	$(PYTHON) $(DRIVE) build/drive/mismatch.json --seeds 1-20 --corners ff_cold,ss_hot \
	    --mims mim_low --workdir build/drive/mismatch

# the output's largest spur at each corner and band frequency, and the output's
# sensitivity to a known 70 uA ripple on the lv gate at the pump's clock
spurs: $(CHAIN) $(VENV)/installed
	$(PYTHON) $(DRIVE) build/drive/spurs.json --reflection --precharged --mims mim_low \
	    --inject 70 --workdir build/drive/spurs

# ------------------------------------------------------------------------------
# Precharged starts of the CI runs (outside CI)
# ------------------------------------------------------------------------------

# Cold runs of every steady state that CI reads, a probe run from their node
# levels, and the short precharged form against the cold one. Writes the
# committed benches/precharge.json, which refuses a short form that departs.
precharge: $(CHAIN) $(VENV)/installed
	$(PYTHON) $(ENABLE) build/precharge/enable.json --precharge --workdir build/precharge/enable
	$(PYTHON) $(DRIVE) build/precharge/drive.json --precharge --mims mim_low \
	    --workdir build/precharge/drive

# ------------------------------------------------------------------------------
# Wiring resistance of the switch cell and of the cell grown by rows (outside CI)
# ------------------------------------------------------------------------------

WIRING      := benches/wiring/wiring_resistance.py
SWITCH_RC   := build/extracted_own/classe_switch.spice
STRAPS      := build/gds/classe_switch.straps.json
ROW_CASES   := rows_6_10 rows_9_15 rows_6_5 rows_3_10
ROW_WIDTHS  := "3000 3000" "4500 4500" "3000 1500" "1500 3000"

# The drawn cell is solved again by ngspice, and its figures are carried to
# the widths of the grown cells by the scaling rule.
wiring: $(SWITCH_RC) $(ROW_CASES:%=build/wiring/%.txt)
	$(PYTHON) $(WIRING) $(SWITCH_RC) --straps $(STRAPS) --spice build/wiring/spice \
	    > build/wiring/drawn.txt
	cat build/wiring/drawn.txt
	for widths in $(ROW_WIDTHS); do \
	    $(PYTHON) $(WIRING) $(SWITCH_RC) --straps $(STRAPS) --widths $$widths \
	        > build/wiring/scaled_$${widths% *}_$${widths#* }.txt || exit 1; \
	done
	grep -H _wiring_ohm build/wiring/rows_*.txt
	grep -H _scaled build/wiring/scaled_*.txt

build/wiring/%.txt: benches/wiring/%.toml $(DESIGN)/classe_switch.py $(WIRING) $(VENV)/installed
	@mkdir -p build/wiring/$*
	$(PYTHON) $(DESIGN)/classe_switch.py $< build/wiring/$*/classe_switch.gds
	$(PYTHON) -m spokelay.extract build/wiring/$*/classe_switch.gds classe_switch \
	    build/wiring/$*/classe_switch.spice --ports "D G GC VSS" --substrate VSS \
	    --rings build/wiring/$*/classe_switch.rings.json --resistance
	$(PYTHON) $(WIRING) build/wiring/$*/classe_switch.spice \
	    --straps build/wiring/$*/classe_switch.straps.json > $@

clean:
	rm -rf build
