# Rolna LNA: benches, tests, sign-off and records

SIGNOFF ?= signoff
TCLSH ?= tclsh
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op sp noise twotone vcb_loop mirror_loop
MODE_BENCHES := off off_absent noref sp_low noise_low lowgain_rf wakeup gainstep \
	mode_wake mode_wakelow mode_gain mode_off mode_offlow
JOBS ?= $(shell nproc)

.PHONY: all sim unit test signoff model model_power model_vcb model_vcb_schematic model_ct model_split model_plots layout rules plots records vcb_sweep cex_sweep convergence_sweep blocker_sweep record_plots crossings clean

all: sim

# whole LNA at typical, every bench once, on the extracted core
sim: layout
	$(SIGNOFF) sim signoff/rolna.toml $(BENCHES) $(MODE_BENCHES) --corner tt --at vdd=2.5 --at temp=27 --samples 0 -j $(JOBS)

unit:
	$(TCLSH) tests/all.tcl

signoff:
	@test -n "$(CONFIGS)" || { echo "signoff: no configuration in signoff/" >&2; exit 1; }
	@set -e; for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config -j $(JOBS); \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

test: unit model layout rules signoff

# drawn core: kit devices from KLayout's PCells, then one Magic script a cell.
# The kit's PCell library writes its preprocessed modules under the temporary
# folder with fixed names, so two builds at once (signoff's fault copies) break
# each other's: each build gets its own TMPDIR. Magic only warns when a
# generator clamps a size ("must be"), so such a line fails the build.
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech
LAYOUT_CELLS := rolna_amp rolna_mirror rolna_vcb
layout:
	rm -rf build/layout
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp KLAYOUT_PATH=$(KIT)/klayout klayout -zz -r layout/kit_cells.py -rd out=build/layout
	@set -e; for cell in $(LAYOUT_CELLS); do \
		echo "magic: $$cell"; \
		(cd build/layout && magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc \
			../../layout/$$cell.tcl < /dev/null > $$cell.log 2>&1) || { tail -20 build/layout/$$cell.log; exit 1; }; \
		if grep -n -i "must be\|^error\|invalid command\|can't read" build/layout/$$cell.log; then \
			echo "layout: $$cell: see build/layout/$$cell.log" >&2; exit 1; fi; \
		test -s build/layout/$$cell.gds || { echo "layout: no build/layout/$$cell.gds" >&2; exit 1; }; \
	done

# Verilog-A model of the whole LNA, loaded by the model bench and the control files
model: build/rolna.osdi

build/rolna.osdi: models/rolna.va
	mkdir -p build
	openvaf $< -o $@

# own measurement of LU.b, the wide-metal spacing and the DC current of the
# main straps of rolna_amp (design currents in mA) on the built cells
STRAPS := c2:3.4:Metal5,TopMetal1,TopMetal2 e1:3.4:Metal5,TopMetal1,TopMetal2 \
	x:3.4:Metal3 vld:3.4:TopMetal1 vcc:4.0:TopMetal1 gnd:4.0:TopMetal2
rules:
	$(PYTHON) tools/rule_margins.py $(STRAPS:%=--strap rolna_amp:%) $(LAYOUT_CELLS:%=build/layout/%.gds)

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

# extracted core, so it reads build/layout as built and does not rebuild it
blocker_sweep:
	$(TCLSH) tools/sweep.tcl blocker

# every record, curve and picture that the circuit moves, outside CI, on the
# core that make layout draws first; RECORD_RUNS ngspice runs at once
RECORD_RUNS ?= 3
export RECORD_RUNS
RECORDS := vcb_sweep cex_sweep convergence_sweep blocker_sweep \
	model_power model_vcb model_vcb_schematic model_ct model_split \
	noise_split datasheet_plots wakeup_plot compression stability crossings
.PHONY: records
records: layout
	@set -e; for record in $(RECORDS); do echo "== $$record"; $(MAKE) --no-print-directory $$record; done
	$(MAKE) --no-print-directory record_plots model_plots plots

# plots of the records, into doc/
record_plots:
	$(PYTHON) tools/plot_records.py doc/records doc

# records of the model, from the control files in benches/control
model_power model_vcb model_vcb_schematic model_ct model_split: model
	$(TCLSH) tools/model_records.tcl $(@:model_%=%)

model_plots:
	$(PYTHON) tools/plot_model_records.py doc/records doc

# corners that the box does not hold, with every short bench
CROSSINGS := slow_devices_fast_passives fast_devices_slow_passives fast_hot_low_supply
crossings: layout
	@set -e; mkdir -p build/crossings; for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim tools/crossings.toml $(BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
			--out build/crossings/$$corner > build/crossings/$$corner.log; \
		grep '^row' build/crossings/$$corner.log; \
	done

# Datasheet records on the extracted core. They simulate the core that
# build/layout holds and never rebuild it, because other runs may read it.
.PHONY: noise_split datasheet_plots datasheet_table wakeup_plot
DATASHEET_POINTS := tt:2.5:27 slow_cold:2.35:0 fast_hot:2.65:70
DATASHEET_CORNERS := tt slow_cold fast_hot
DATASHEET_JOBS := 2
# read once before a record writes anything, so that its own output does not
# count as an uncommitted change
DATASHEET_TREE = commit $$(git rev-parse --short HEAD)$$(test -z "$$(git status --porcelain)" || echo " with uncommitted changes in $$(git status --porcelain | cut -c4- | cut -d/ -f1 | sort -u | paste -sd, - | sed 's/,/, /g')")
DATASHEET_LAYOUT = @for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds \
	|| { echo "no build/layout/$$cell.gds, run make layout first" >&2; exit 1; }; done

noise_split:
	$(DATASHEET_LAYOUT)
	@set -e; tree="$(DATASHEET_TREE)"; mkdir -p build/datasheet/noise_split; runs=; for point in $(DATASHEET_POINTS); do \
		set -- $$(echo $$point | tr : ' '); \
		echo "noise_split: $$1 at $$2 V and $$3 C"; \
		$(SIGNOFF) sim tools/datasheet.toml noise noise_split --corner $$1 --at vdd=$$2 --at temp=$$3 \
			--samples 0 -j $(DATASHEET_JOBS) --out build/datasheet/noise_split/$$1 \
			> build/datasheet/noise_split/$$1.log || { cat build/datasheet/noise_split/$$1.log; exit 1; }; \
		runs="$$runs build/datasheet/noise_split/$$1"; \
	done; \
	$(TCLSH) tools/datasheet_records.tcl noise_split doc/records/noise_split.csv \
		"$$tree, signoff sim tools/datasheet.toml noise noise_split --corner CORNER --at vdd=VDD --at temp=TEMP --samples 0" \
		$$runs
	$(TCLSH) tools/datasheet_records.tcl noise_table doc/records/noise_split.csv doc/datasheet_noise.rst

datasheet_plots:
	$(DATASHEET_LAYOUT)
	@set -e; tree="$(DATASHEET_TREE)"; mkdir -p build/datasheet/curves; runs=; for corner in $(DATASHEET_CORNERS); do \
		echo "datasheet_plots: $$corner"; \
		$(SIGNOFF) sim tools/datasheet.toml sparams_curve nf_curve --corner $$corner --samples 0 \
			-j $(DATASHEET_JOBS) --out build/datasheet/curves/$$corner \
			> build/datasheet/curves/$$corner.log || { cat build/datasheet/curves/$$corner.log; exit 1; }; \
		runs="$$runs build/datasheet/curves/$$corner"; \
	done; \
	$(TCLSH) tools/datasheet_records.tcl curves doc/records/sparams.csv doc/records/nf.csv \
		"$$tree, signoff sim tools/datasheet.toml sparams_curve nf_curve --corner CORNER --samples 0" \
		$$runs
	$(PYTHON) tools/plot_datasheet.py doc/records/sparams.csv doc/records/nf.csv doc

# wake-up timing diagram from one wakeup bench run at tt
wakeup_plot:
	$(DATASHEET_LAYOUT)
	@set -e; tree="$(DATASHEET_TREE)"; mkdir -p build/datasheet; \
	$(SIGNOFF) sim signoff/rolna.toml wakeup --corner tt --samples 0 --out build/datasheet/wakeup \
		> build/datasheet/wakeup.log || { cat build/datasheet/wakeup.log; exit 1; }; \
	$(PYTHON) tools/plot_wakeup.py build/datasheet/wakeup/spec/wakeup/tt/settle.dat \
		"$$tree, signoff sim signoff/rolna.toml wakeup --corner tt --samples 0" doc/wakeup.png

# compression at 2.44 GHz and stability from 0.1 to 60 GHz, the three corners at once
.PHONY: compression stability
compression stability:
	$(DATASHEET_LAYOUT)
	@set -e; tree="$(DATASHEET_TREE)"; mkdir -p build/datasheet/$@; runs=; pids=; for point in $(DATASHEET_POINTS); do \
		set -- $$(echo $$point | tr : ' '); \
		echo "$@: $$1 at $$2 V and $$3 C"; \
		$(SIGNOFF) sim tools/datasheet.toml $(if $(filter stability,$@),stability stability_wideband,$@) \
			--corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0 -j $(DATASHEET_JOBS) \
			--out build/datasheet/$@/$$1 > build/datasheet/$@/$$1.log & \
		pids="$$pids $$!"; \
		runs="$$runs build/datasheet/$@/$$1"; \
	done; \
	failed=; for pid in $$pids; do wait $$pid || failed=1; done; \
	if [ -n "$$failed" ]; then for run in $$runs; do cat $$run.log; done; exit 1; fi; \
	for bench in $(if $(filter stability,$@),stability stability_wideband,$@); do \
		$(TCLSH) tools/datasheet_records.tcl figures $$bench doc/records/$$bench.csv \
			"$$tree, signoff sim tools/datasheet.toml $$bench --corner CORNER --at vdd=VDD --at temp=TEMP --samples 0" \
			$$runs; \
	done

# specification table of the datasheet from the reports of a finished signoff
# run of both configurations; DATASHEET_RUN describes that run, for example
# make datasheet_table DATASHEET_RUN="make test on commit 34d9fe7"
DATASHEET_REPORTS ?= build/signoff
DATASHEET_RUN ?=
datasheet_table:
	@test -n "$(DATASHEET_RUN)" || { echo "set DATASHEET_RUN to a description of the run" >&2; exit 1; }
	$(TCLSH) tools/datasheet_table.tcl --run "$(DATASHEET_RUN)" --pending signoff/pending --out doc/datasheet_spec.rst \
		$(DATASHEET_REPORTS)/rolna $(DATASHEET_REPORTS)/rolna_core

clean:
	rm -rf build
