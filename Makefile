# SCPA build

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists tests signoff test tx plots clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf as a subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# own tests of the measurement scripts
tests:
	python3 -m pytest -v tests

# every configuration, whole
signoff: netlists
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test: tests signoff

# main job: transmit at the typical corner
tx: netlists
	signoff sim signoff/scpa.toml tx --corner tt

# datasheet plots from the last signoff run
plots:
	python3 doc/plots/make_plots.py

clean:
	rm -rf build
