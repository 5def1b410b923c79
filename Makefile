PDK_ROOT ?= /opt/pdk
CELLS := bandgap_core bandgap_opamp bandgap_startup error_amp power_on gate_buffer pass_array trim_divider
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := error_amp gate_buffer pass_array
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all netlist layout sim unit signoff test clean
all: netlist layout

netlist: $(NETLISTS)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1 || (cat $(@D)/$*.log; false)
	@test -s $@

# xschem exits 0 on some schematic warnings, so its log is checked too
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(@D) $< > $(@D)/$*.log 2>&1 || (cat $(@D)/$*.log; rm -f $@; false)
	@if grep -iE 'warning|error' $(@D)/$*.log; then rm -f $@; false; fi
	@test -s $@

# wake-up load step at the typical corner
sim: netlist
	signoff sim signoff/bitreg.toml step --corner tt

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlist unit signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
