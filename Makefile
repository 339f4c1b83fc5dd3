PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := pitmix_gm pitmix_pair pitmix_load pitmix_bias pitmix_lobuf
NETLISTS := $(CELLS:%=build/xschem/%.spice)

# block bench cells and corner, for runs outside signoff
BLOCKCELLS ?= $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
BLOCKNETS = $(BLOCKCELLS:%=build/xschem/%.spice)
PROCESS ?= tt
RES ?= nom
CAP ?= nom
TEMP ?= 27
VDD ?= 1.8

.PHONY: all netlists test check signoff conversion plots clean block-%

all: netlists

LEVELS := spice/pitmix.spice spice/pitmix_core.spice spice/wires.spice

netlists: $(NETLISTS) build/spice/pitmix.spice

# the macro's hand-written levels as one file, the schematic that signoff reads for pitmix
build/spice/pitmix.spice: $(LEVELS)
	@mkdir -p build/spice
	cat $(LEVELS) > $@

# xschem exits 1 now and then when several start at once without a ~/.xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# one block bench at one corner: make block-lobuf_tb PROCESS=ss TEMP=-20 VDD=1.62
block-%: $(BLOCKNETS)
	@rm -rf build/blocks/$*/$(PROCESS)_$(RES)_$(CAP)_$(TEMP)_$(VDD)
	@mkdir -p build/blocks/$*/$(PROCESS)_$(RES)_$(CAP)_$(TEMP)_$(VDD)
	cd build/blocks/$*/$(PROCESS)_$(RES)_$(CAP)_$(TEMP)_$(VDD) && \
	  sh $(CURDIR)/benches/blocks/header.sh $(PROCESS) $(RES) $(CAP) $(TEMP) $(VDD) > corner.spice && \
	  cat $(addprefix $(CURDIR)/,$(BLOCKNETS)) > cells.spice && \
	  cp $(CURDIR)/benches/blocks/$*.sp run.sp && cp $(CURDIR)/benches/spiceinit .spiceinit && \
	  ngspice -b run.sp > run.log 2>&1; rc=$$?; grep -E '^[a-z_0-9]+ *= ' run.log; exit $$rc

# unit tests of the measurements, the trim procedure and the netlist reader
test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlists
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config; done

check: netlists test signoff

# the main job: typical conversion after trim
conversion: netlists
	signoff sim signoff/pitmix.toml conversion --corner tt

# the README's figure, from the values of the last whole signoff run
plots:
	$(PYTHON) doc/plots/gain_corners.py build/signoff/pitmix/spec/values.csv doc/gain_corners.png

clean:
	rm -rf build
