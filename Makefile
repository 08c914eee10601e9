# JONTO build

XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := preamp_pair shaper_amp discriminator trim_dac bias slvs_driver quad_bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl model test clean layout merged layout-png crossings records datasheet-plots slvs-plot

all: netlists rtl model layout merged

netlists: $(NETLISTS)

# Netlist one leaf cell
# xschem comments out the top-level .subckt line unless it writes an LVS netlist,
# so the subckt and ends lines are restored after netlisting.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt $*' $@

clean:
	rm -rf build

# Calibration logic for d_cosim
rtl: build/rtl/jonto_cal_cosim.vvp build/rtl/jonto_quad_cal_cosim.vvp

build/rtl/jonto_cal_cosim.vvp: rtl/jonto_cal.sv rtl/jonto_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

build/rtl/jonto_quad_cal_cosim.vvp: rtl/jonto_cal.sv rtl/jonto_quad_cal.sv rtl/jonto_quad_cal_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Channel model and its pulse testbench
model: build/model/model_pulse.vvp

build/model/model_pulse.vvp: tb/jonto_model_pulse_tb.sv model/jonto_model.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^

# Own tests of the measurement code
test:
	python3 -m pytest -q tests

# Preamplifier pair layout
# Magic writes rppd without EXTBlock, so extblock.py adds it to the GDS afterwards.
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/preamp_pair.gds

build/layout/preamp_pair.gds: layout/preamp_pair.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/preamp_pair.tcl < /dev/null > magic.log 2>&1 || (cat magic.log; false)
	@if grep -q 'Error' build/layout/magic.log; then cat build/layout/magic.log; rm -f $@; false; fi
	@test -s $@
	klayout -zz -r layout/extblock.py -rd gds=$@

# Preamplifier pair with equal parallel fingers merged
# signoff extract passes a configured extracted netlist through as it is, so it reads
# a copy of the pair's configuration without that key to get Magic's own netlist.
merged: build/merged/preamp_pair.spice

build/merged/preamp_pair.spice: build/layout/preamp_pair.gds build/xschem/preamp_pair.spice signoff/preamp_pair.toml tools/merge_fingers.py
	@mkdir -p build/merged
	rm -f $@
	sed '/^extracted = /d' signoff/preamp_pair.toml > build/merged/magic.toml
	signoff extract build/merged/magic.toml preamp_pair --to build/merged/magic --out build/merged/log
	python3 tools/merge_fingers.py build/merged/magic/preamp_pair.spice $@

# Picture of the layout for the documents
layout-png: build/layout/preamp_pair.gds
	klayout -zz -r tools/layout_png.py -rd gds=$< -rd png=doc/preamp_pair_layout.png

# Crossing runs, outside CI
crossings: all
	signoff run crossings/crossings.toml -j 2

# Model records at every corner, outside CI: linearity from 5 to 100 fC in 1 fC steps
# and time walk at 2 fC-equivalent, each after a model fit at that corner
records: all
	python3 tools/model_records.py --out build/records

# Datasheet plots from the model records and the last whole sign-off run, outside CI
datasheet-plots:
	python3 tools/datasheet_plots.py --records build/records --signoff build/signoff/jonto --out doc/figures

# Plot of the macro's SLVS outputs from the last whole sign-off run, outside CI
slvs-plot:
	python3 tools/datasheet_plots.py --slvs-only --signoff build/signoff/jonto --out doc/figures
