SWEEPS := twotone compression codes iref crossings lo if
SWEEP_JOBS ?= 4
SWEEP_CORE := build/sweeps/extract/netlists/pitmix_core.spice

.PHONY: sweeps $(SWEEPS:%=sweep-%)

# signoff extracts the core for its short power deck, and the sweeps take that netlist
$(SWEEP_CORE): $(CORE_GDS) $(NETLISTS)
	rm -rf build/sweeps/extract
	signoff sim signoff/pitmix.toml power --corner tt --out build/sweeps/extract
	@test -s $@ || { echo "signoff left no extracted core at $@"; exit 1; }

# each sweep writes its table, failed points too, and then fails if a point failed
$(SWEEPS:%=sweep-%): sweep-%: $(SWEEP_CORE)
	@mkdir -p doc/sweeps
	env PYTHONPATH=. $(PYTHON) benches/sweeps.py $* doc/sweeps/$*.txt --jobs $(SWEEP_JOBS)

# one after the other, so that at most SWEEP_JOBS runs share the machine
sweeps: $(SWEEP_CORE)
	@status=0; for sweep in $(SWEEPS); do $(MAKE) sweep-$$sweep || status=1; done; exit $$status

# LO phase error against the LO at RF_IN, at every corner, with the floor check at tt
.PHONY: sweep-lophase
sweep-lophase: $(SWEEP_CORE)
	@mkdir -p doc/sweeps
	env PYTHONPATH=. $(PYTHON) benches/leakage.py sweep doc/sweeps/lophase.txt --jobs 2
