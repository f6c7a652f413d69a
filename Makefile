# SCPA build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# Python with the klayout module
PYTHON_EXE ?= python3
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists layout sequencer trim wiring layout-plot tests signoff test tx plots clean crossed rtl logic flow \
        model-curves model-typical model-inl-check

all: netlists layout sequencer

netlists: $(NETLISTS)

# netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

layout: build/gds/cap_array.gds

# sequencer for the whole circuit's d_cosim
sequencer: build/rtl/scpa_ctrl.vvp

build/rtl/scpa_ctrl.vvp: rtl/scpa_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# floorplan of the capacitor array
layout/floorplan.tcl: layout/floorplan.py
	python3 layout/floorplan.py

# draw the capacitor array
build/gds/cap_array.gds: layout/cap_array.tcl layout/floorplan.tcl layout/trim.tcl
	@mkdir -p build/gds
	@rm -f $@
	@echo "magic layout/cap_array.tcl, log in build/gds/cap_array.log"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/cap_array.tcl < /dev/null > build/gds/cap_array.log 2>&1 \
	  || { tail -n 40 build/gds/cap_array.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# size the bridge trim again from a fresh extraction, after any change to the array
trim: layout netlists
	signoff extract signoff/cap_array.toml
	python3 layout/trim.py

# bottom-plate wiring resistance from the drawing, into spice/array_wiring.spice
wiring: layout
	$(PYTHON_EXE) layout/wiring.py

# picture of the array for the datasheet
layout-plot: doc/plots/layout.png

doc/plots/layout.png: build/gds/cap_array.gds doc/plots/layout_plot.py
	klayout -zz -r doc/plots/layout_plot.py -rd gds=build/gds/cap_array.gds -rd png=$@

# own tests of the measurement scripts; the wiring test reads the drawing
tests: layout
	python3 -m pytest -v tests

# every configuration, whole
signoff: netlists layout sequencer
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: rtl tests signoff

# main job: transmit at the typical corner
tx: netlists layout
	signoff sim signoff/scpa.toml tx --corner tt

# lint and compile the sequencer and its test-pin model
rtl:
	verilator --lint-only -Wall rtl/scpa_ctrl.sv
	iverilog -g2012 -o /dev/null rtl/scpa_ctrl.sv
	iverilog -g2012 -o /dev/null model/scpa_testpin.sv

# sequencer testbench and reset test
logic: rtl netlists layout
	signoff sim signoff/scpa.toml logic

# sequencer through the stock OpenROAD flow, in build/signoff
flow: rtl netlists layout
	signoff sim signoff/scpa.toml flow

# datasheet plots from the last signoff run, and the layout plot
plots: layout-plot
	python3 doc/plots/make_plots.py $(PLOTS)

clean:
	rm -rf build

# crossed corners, outside CI; logs in build/crossed
CROSSED_CORNERS := x_ss_cold_rclow x_ss_hot_rclow x_ff_lowv_hot x_ff_cold_rchigh \
                   x_sf_lowv_cold x_sf_lowv_hot x_fs_lowv_cold x_fs_lowv_hot
CROSSED_BENCHES ?= buffer_ac settle rx_startup slice_delay tx

crossed: netlists layout
	@mkdir -p build/crossed
	@status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  echo "crossed: $$bench at $$corner"; \
	  signoff sim signoff/crossed/crossed.toml $$bench --corner $$corner > build/crossed/$$bench.$$corner.log 2>&1 || status=1; \
	  grep -E "^$$bench |^row " build/crossed/$$bench.$$corner.log || status=1; \
	done; done; exit $$status

# model bench at every corner, outside CI; runs in build/model_curves, plots and record in doc
MODEL_CORNERS := tt ss_hot ss_cold ff_cold ff_hot

model-curves: netlists layout
	@mkdir -p build/model_curves
	@status=0; for corner in $(MODEL_CORNERS); do \
	  echo "model-curves: model at $$corner"; \
	  rm -rf build/model_curves/$$corner; \
	  signoff sim signoff/scpa.toml model --corner $$corner > build/model_curves/$$corner.log 2>&1 || status=1; \
	  grep -E "^model |^row " build/model_curves/$$corner.log || status=1; \
	  cp -r build/signoff/scpa.sim.model/spec/model/$$corner build/model_curves/$$corner || status=1; \
	done; \
	python3 doc/plots/model_curves.py build/model_curves $(MODEL_CORNERS) || status=1; \
	exit $$status

# typical parameter file of the model, from the tt run of model-curves
model-typical:
	python3 model/typical.py build/model_curves/tt

# INL of the model on the array of this working copy, typical corner
model-inl-check: layout
	signoff extract signoff/cap_array.toml
	python3 benches/model/inl_check.py --extraction build/extracted/cap_array.spice
