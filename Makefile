# gyro_osc build

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

# Sizing target: frequency at tt and trim code 4 in GHz, supply budget in mA
TARGET_GHZ ?= 2.2
BUDGET_MA ?= 2.5
NAME ?= gyro_osc
SIZING_DIR ?= sizing

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CELLS := gyro_tank
SCHEMATICS := gyro_buffer gyro_bias gyro_osc
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(SCHEMATICS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
SIZING := sizing/$(NAME).tcl
GYRO_SIZING := $(abspath $(SIZING))
export GYRO_SIZING

.PHONY: all size sized netlist layout signoff test test-gyrosize sim clean

all: sized signoff

# Size the tank for the target and the budget, then draw, extract and size
# again with the wiring of the drawn tank until its f0 settles
WIRING = $(wildcard $(SIZING_DIR)/$(NAME).wiring)
size:
	tclsh tools/gyrosize.tcl --target $(TARGET_GHZ) --budget $(BUDGET_MA) --name $(NAME) \
	    --outdir $(SIZING_DIR) --work build/gyrosize/$(NAME) --close 4 $(if $(WIRING),--wiring $(WIRING))

# Size the bias cell and the buffer of the default chip for its committed
# tank, with the committed wiring, into build/, where sign-off holds the result
# equal to the committed sizing that the netlists and layouts use
sized:
	tclsh tools/gyrosize.tcl --target 2.2 --budget 2.5 --name gyro_osc \
	    --outdir build/sizing --work build/gyrosize/sized --tank sizing/gyro_osc.tcl \
	    $(if $(wildcard sizing/gyro_osc.wiring),--wiring sizing/gyro_osc.wiring)

# Read the wiring of the drawn tank at the predicted f0 into the sizing's
# wiring table, after the tank has been drawn and extracted
.PHONY: wiring
wiring: netlist layout
	signoff extract signoff/gyro_osc.toml gyro_tank
	tclsh tools/gyrowiring.tcl sizing/$(NAME).param build/extracted/gyro_tank.spice sizing/$(NAME).wiring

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

# Netlist the top cell again when any of its cells changes
build/netlist/gyro_osc.spice: $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)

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

# Run the linearisation study of the tank. STUDY is extracted or schematic, and
# STUDY_NETLIST names another netlist of that kind.
STUDY ?= extracted
STUDY_NETLIST ?=
.PHONY: study-linear
study-linear:
	tclsh benches/study_linear.tcl $(STUDY) $(STUDY_NETLIST)

# Run the three reference cores at every corner
.PHONY: study-reference
study-reference:
	tclsh benches/study_reference.tcl

test:
	tclsh tests/all.tcl

# Run the sizing tool's tests alone
test-gyrosize:
	tclsh tests/all.tcl gyrosize

clean:
	rm -rf build

# Estimate the wires at the tank's npn13G2 terminals from its layout and run
# tank_ac and tank_tran on the extracted tank with and without them.
# HBT_WIRES_FLAGS=--past-hbt traces each wire past the other transistors.
HBT_WIRES_FLAGS ?=
.PHONY: hbt-wires
hbt-wires: netlist layout
	signoff extract signoff/gyro_osc.toml gyro_tank
	tclsh layout/hbt_wires_effect.tcl $(HBT_WIRES_FLAGS)
