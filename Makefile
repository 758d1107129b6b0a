# Sagvane build and checks

CELLS := esd monitor lshift tgate idle rnet ota cmfb bias idle8 rshift vboost refstop bootswitch
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(LAYOUTS:%=build/gds/%.gds)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all schematics netlists layout model logic flow channel crossings extended plots sweeps load test check clean

all: netlists layout model logic flow

# Type out the regular rnet schematic from its table
schematics:
	tclsh cells/rnet.tcl

netlists: $(NETLISTS)

# Netlist one leaf cell
# xschem can exit 10 after writing a good netlist, so the run is judged by
# the .subckt line it must contain.
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	@xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/$(@D) $< || true
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* failed, see $@.log"; cat $@.log; rm -f $@; exit 1; }
	@echo "netlisted $*"

layout: $(GDS)

# Draw one block in Magic
# Each layout script runs in build/gds and writes CELL.gds there. Magic can
# exit 0 after a failed script, so the run is judged by the GDS it writes.
build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null || true
	@test -s $@ || { echo "layout of $* failed, see $(@D)/$*.log"; tail -n 20 $(@D)/$*.log; exit 1; }
	@echo "drew $*"

model: build/model/sagvane.osdi

# Compile the channel model
build/model/sagvane.osdi: model/sagvane.va
	@mkdir -p $(@D)
	@rm -f $@
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }
	@test -s $@

# Compile the select logic of each channel count for d_cosim
logic: build/logic/select.vvp build/logic/select8.vvp

build/logic/select.vvp: logic/select.sv
	@mkdir -p $(@D)
	@rm -f $@
	iverilog -g2012 -P sagvane_select.CHANNELS=4 -o $@ $<

build/logic/select8.vvp: logic/select.sv
	@mkdir -p $(@D)
	@rm -f $@
	iverilog -g2012 -P sagvane_select.CHANNELS=8 -o $@ $<

# Harden the select logic with the stock flow, four channels into build/flow
# and eight into build/flow8
flow:
	tclsh scripts/flow.tcl harden 4
	tclsh scripts/flow.tcl harden 8

channel: netlists logic
	signoff sim signoff/sagvane.toml channel --corner tt

# Run the crossing corners outside CI and keep the log for doc/crossings.rst
crossings: netlists layout logic
	signoff run crossings/crossings.toml 2>&1 | tee build/crossings.txt

# Run the eight-channel rows too long for CI, outside it
extended: netlists layout logic
	signoff run extended/sagvane8.toml 2>&1 | tee build/extended.txt

# Draw the datasheet plots from runs at tt; gnuplot is Debian's gnuplot-nox
plots: netlists layout
	signoff sim signoff/sagvane.toml settle --corner tt
	signoff sim signoff/sagvane.toml stability --corner tt
	signoff sim signoff/sagvane.toml startup --corner tt
	gnuplot doc/plots/plots.gp
	signoff sim signoff/sagvane8.toml ron --corner tt,ss_cold,ff_hot
	gnuplot doc/plots/ron.gp
	klayout -zz -r doc/plots/layout.py

# Sweep the model's distortion and crosstalk at each corner, outside CI
sweeps: netlists layout model
	signoff sim signoff/sagvane.toml sweeps --corner tt,ss_cold,ff_hot -j 3 --out build/sweeps 2>&1 | tee build/sweeps.txt
	gnuplot doc/plots/sweeps.gp

# Compare the model with the channel at twice the ADC load, outside CI
load: netlists layout model
	signoff sim signoff/sagvane.toml model_load --corner tt 2>&1 | tee build/load.txt

test:
	tclsh tests/all.tcl

check:
	bash scripts/check.sh $(CONFIGS)

clean:
	rm -rf build
