# Rolna LNA: benches, tests, sign-off and records

SIGNOFF ?= signoff
TCLSH ?= tclsh
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op sp noise twotone vcb_loop mirror_loop
JOBS ?= $(shell nproc)

.PHONY: all sim unit test signoff layout rules plots vcb_sweep cex_sweep convergence_sweep crossings clean

all: sim

# whole LNA at typical, every bench once, on the extracted core
sim: layout
	$(SIGNOFF) sim signoff/rolna.toml $(BENCHES) --corner tt --at vdd=2.5 --at temp=27 --samples 0 -j $(JOBS)

unit:
	$(TCLSH) tests/all.tcl

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS); \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: unit layout rules signoff

# drawn core: kit devices from KLayout's PCells, then one Magic script a cell.
# Magic only warns when a generator clamps a size ("must be"), so such a line fails the build.
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
LAYOUT_CELLS := rolna_amp rolna_mirror rolna_vcb
layout:
	rm -rf build/layout
	mkdir -p build/layout
	KLAYOUT_PATH=$(KIT)/klayout klayout -zz -r layout/kit_cells.py -rd out=build/layout
	@set -e; for cell in $(LAYOUT_CELLS); do \
		echo "magic: $$cell"; \
		(cd build/layout && magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc \
			../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1) || { tail -20 build/layout/$$cell.log; exit 1; }; \
		if grep -n -i "must be\|^error\|invalid command\|can't read" build/layout/$$cell.log; then \
			echo "layout: $$cell: see build/layout/$$cell.log" >&2; exit 1; fi; \
		test -s build/layout/$$cell.gds || { echo "layout: no build/layout/$$cell.gds" >&2; exit 1; }; \
	done

# own measurement of LU.b and the wide-metal spacing on the built cells
rules:
	$(PYTHON) tools/rule_margins.py $(LAYOUT_CELLS:%=build/layout/%.gds)

# layout pictures for doc/, from a built core
plots:
	$(PYTHON) tools/layout_plots.py $(KIT)/klayout/tech/sg13g2.lyp doc $(LAYOUT_CELLS:%=build/layout/%.gds)

# records outside CI, written into doc/records/
vcb_sweep:
	$(TCLSH) tools/sweep.tcl vcb

cex_sweep:
	$(TCLSH) tools/sweep.tcl cex

convergence_sweep:
	$(TCLSH) tools/sweep.tcl convergence

# corners that the box does not hold, with every short bench
CROSSINGS := slow_devices_fast_passives fast_devices_slow_passives fast_hot_low_supply
crossings: layout
	@set -e; mkdir -p build/crossings; for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim tools/crossings.toml $(BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
			--out build/crossings/$$corner > build/crossings/$$corner.log; \
		grep '^row' build/crossings/$$corner.log; \
	done

clean:
	rm -rf build
