# gyro_osc build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS := gyro_tank
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SIZING := sizing/gyro_osc.tcl

.PHONY: all netlist layout signoff test sim clean

all: signoff

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# Netlist each cell with the sizes of the sizing file
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(SIZING)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* lacks a symbol"; rm -f $@; exit 1; }

# Draw each cell in Magic from the sizing file
build/gds/%.gds: layout/%.tcl layout/place.tcl layout/fix_gds.py $(SIZING)
	@mkdir -p build/gds build/mag
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	@test -s $@ || { echo "layout of $* wrote no GDS"; exit 1; }

signoff: netlist layout
	signoff run signoff/gyro_osc.toml

# Run the tank benches on the extracted tank
sim: netlist layout
	signoff sim signoff/gyro_osc.toml tank_ac --corner tt
	signoff sim signoff/gyro_osc.toml tank_ac --corner ss_cold
	signoff sim signoff/gyro_osc.toml tank_ac --corner ff_hot
	signoff sim signoff/gyro_osc.toml tank_dc --corner tt --samples 30
	signoff sim signoff/gyro_osc.toml tank_dc --corner ss_cold --samples 30

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
