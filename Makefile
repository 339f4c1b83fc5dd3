PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

CELLS := pitmix_gm pitmix_pair pitmix_load pitmix_bias pitmix_lobuf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
BLOCKS := pitmix_gm pitmix_pair pitmix_load pitmix_bias
CORE_GDS := build/layout/pitmix_core/pitmix_core.gds

# block bench cells and corner, for runs outside signoff
BLOCKCELLS ?= $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
BLOCKNETS = $(BLOCKCELLS:%=build/xschem/%.spice)
PROCESS ?= tt
RES ?= nom
CAP ?= nom
TEMP ?= 27
VDD ?= 1.8

.PHONY: all netlists layout test check signoff conversion tester-trim touchstone plots crossings clean block-%

all: netlists layout

netlists: $(NETLISTS)

layout: $(CORE_GDS)

# xschem exits 1 now and then when several start at once without a ~/.xschem
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# each block's script reads its sizes from the netlist, and starts from an empty folder
build/layout/%/done: layout/%.tcl layout/netlist.tcl layout/draw.tcl build/xschem/%.spice
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl > magic.log 2>&1
	@test -s build/layout/$*/$*.mag || { echo "magic drew no $*"; exit 1; }
	@touch $@

$(CORE_GDS): layout/pitmix_core.tcl layout/draw.tcl $(BLOCKS:%=build/layout/%/done)
	@mkdir -p build/layout/pitmix_core
	cd build/layout/pitmix_core && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/pitmix_core.tcl > magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# one block bench at one corner: make block-lobuf_tb PROCESS=ss TEMP=-20 VDD=1.62
block-%: $(BLOCKNETS)
	@rm -rf build/blocks/$*/$(PROCESS)_$(RES)_$(CAP)_$(TEMP)_$(VDD)
	@mkdir -p build/blocks/$*/$(PROCESS)_$(RES)_$(CAP)_$(TEMP)_$(VDD)
	cd build/blocks/$*/$(PROCESS)_$(RES)_$(CAP)_$(TEMP)_$(VDD) && \
	  sh $(CURDIR)/benches/blocks/header.sh $(PROCESS) $(RES) $(CAP) $(TEMP) $(VDD) > corner.spice && \
	  cat $(addprefix $(CURDIR)/,$(BLOCKNETS)) > cells.spice && \
	  cp $(CURDIR)/benches/blocks/$*.sp run.sp && cp $(CURDIR)/benches/spiceinit .spiceinit && \
	  ngspice -b run.sp > run.log 2>&1; rc=$$?; grep -E '^[a-z_0-9]+ *= ' run.log; exit $$rc

# the block benches at the crossings of the ranges, recorded in doc/crossings.txt
crossings: netlists
	sh benches/blocks/crossings.sh doc/crossings.txt

# unit tests of the measurements, the trim procedure and the netlist reader
test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole
signoff: netlists layout
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config; done

# the RF_IN one-port for the integrator, from the s11 benches of the whole run
check: netlists layout test signoff
	$(PYTHON) -m pitmix.rfport build/signoff/pitmix/spec build/touchstone

# the main job: typical conversion after trim
conversion: netlists layout
	signoff sim signoff/pitmix.toml conversion --corner tt

# the tester's trim procedure against the application on the extracted core: the load
# characterisation (pitmix/tester_load.json), the cases (tests/cases/tester_trim_*.json)
# and the table doc/sweeps/tester_trim.txt, on two ngspice processes
tester-trim: netlists layout
	rm -rf build/tester/extract
	signoff sim signoff/pitmix.toml power --corner tt --out build/tester/extract
	@test -s build/tester/extract/netlists/pitmix_core.spice || { echo "signoff left no extracted core"; exit 1; }
	env PYTHONPATH=. $(PYTHON) benches/tester.py build/tester/extract/netlists/pitmix_core.spice doc/sweeps/tester_trim.txt --out build/tester/run

# the RF_IN one-port at tt, ss and ff, bare and behind the pad, as Touchstone files under build/touchstone
touchstone: netlists layout
	signoff sim signoff/pitmix.toml s11 s11_pad --corner tt,ss,ff --out build/touchstone/run
	$(PYTHON) -m pitmix.rfport build/touchstone/run/spec build/touchstone

# the datasheet's figures from the last whole signoff run, and the drawn core
plots: $(CORE_GDS)
	$(PYTHON) doc/plots/gain_corners.py build/signoff/pitmix/spec/values.csv doc/gain_corners.png
	$(PYTHON) -m pitmix.rfport build/signoff/pitmix/spec build/touchstone
	env PYTHONPATH=. $(PYTHON) doc/plots/s11.py build/touchstone doc/s11.png
	$(PYTHON) doc/plots/model_nf.py build/signoff/pitmix/spec/model doc/model_nf.png
	$(PYTHON_EXE) doc/plots/layout.py $(CORE_GDS) $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/layout.png

clean:
	rm -rf build

# the recorded sweeps, outside CI
include benches/sweeps.mk
