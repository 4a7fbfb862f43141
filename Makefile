PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := function thd gm_load zout noise pm_tc pm_cm pm_buffer startup trim

.PHONY: test unit layout latchup signoff sim gmid pending datasheet

# WHAT CI RUNS
test: unit pending layout latchup signoff

unit:
	$(PYTHON) -m pytest -q tests

layout:
	$(PYTHON) layout/core.py

# Latch-up spacing from every part of the active (LU.a, LU.b); the kit's main DRC deck passes a
# shape whole once any part of it is near a tie. Fails on any marker.
latchup:
	klayout -b -r layout/latchup.drc -rd gds=build/gds/waidrive_core.gds -rd cell=waidrive_core -rd report=build/latchup.lyrdb

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# TYPICAL CORNER, EVERY BENCH
sim:
	@for bench in $(TYPICAL_BENCHES); do signoff sim signoff/waidrive.toml $$bench --corner tt || exit 1; done

# GM/ID TABLES, written to build/gmid
gmid:
	$(PYTHON) gmid/sweep.py

# DATASHEET TABLES AND PLOTS, from the last whole run in build/ (plots need matplotlib)
datasheet:
	@test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="..." SCHEMATIC_RUN="..."'; exit 1; }
	@test -n "$(SCHEMATIC_RUN)" || { echo 'name the schematic run: make datasheet RUN="..." SCHEMATIC_RUN="..."'; exit 1; }
	$(PYTHON) doc/tables.py --run "$(RUN)" --schematic-run "$(SCHEMATIC_RUN)" --schematic-values build/schematic/spec/values.csv
	$(PYTHON) doc/plots.py --stamp "$(RUN)"

# THE MARGINS ON THE SCHEMATIC, outside CI, beside the extracted ones in the datasheet
# signoff sim fails on a missed row as on a crash; it writes the values it has either way.
.PHONY: schematic layout-png
schematic:
	signoff sim signoff/waidrive.toml thd zout servo gm_load pm_tc pm_cm pm_cm_trim pm_buffer pm_follower pm_servo \
	    --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic -j $(JOBS) --out build/schematic

# LAYOUT PLOT, outside CI, written from the GDS with KLayout
layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/waidrive_core.gds doc/img/core_layout.png 700

# CROSSINGS OF THE CORNERS, outside CI, written to doc/crossings.md
.PHONY: crossings
crossings:
	$(PYTHON) runs/crossings.py

# TRIM MODE, outside CI, written to doc/trimmode.md
# Power-up over ramps, pin states and loads at every corner and crossing, and the pin's fall at a
# trimmed code on mismatch samples, JOBS at a time.
.PHONY: trimmode
trimmode:
	$(PYTHON) runs/trimmode.py -j $(JOBS) --command "make $@"

# The corners that a stopped make trimmode on commit FROM left unfinished, run again whole; the
# table is written from both runs' folders.
.PHONY: trimmode-rest
trimmode-rest:
	@test -n "$(FROM)" || { echo "make trimmode-rest needs FROM=COMMIT, the commit of the stopped run"; exit 2; }
	$(PYTHON) runs/trimmode.py -j $(JOBS) --from-runs $(FROM) --rest --command "make trimmode"

# The same table again from both runs' folders, the rest having run on commit RAN, without simulating
.PHONY: trimmode-table
trimmode-table:
	@test -n "$(FROM)" -a -n "$(RAN)" || { echo "make trimmode-table needs FROM=COMMIT and RAN=COMMIT"; exit 2; }
	$(PYTHON) runs/trimmode.py -j $(JOBS) --from-runs $(FROM) --rest-ran $(RAN) --command "make trimmode"

# DEVICE STRESS AND OUTPUT HEADROOM, outside CI, written to doc/stress.md and doc/headroom.md
# Both run on the extracted core. The table is written even when a step fails, and then says so.
# Magic numbers the extracted devices itself, so headroom first writes its vdss saves from an
# extraction of the same layout, and its post script fails on an output device without one.
.PHONY: stress headroom
stress:
	@rm -rf build/stress; \
	signoff sim runs/devices.toml stress --corner ff_cold --out build/stress; \
	$(PYTHON) runs/stress.py --table doc/stress.md --run build/stress/spec/stress/ff_cold --status $$? --command "make $@"

headroom:
	@rm -rf build/headroom build/benches/headroom_vdss.inc; \
	signoff extract signoff/core.toml waidrive_core && \
	$(PYTHON) runs/headroom.py saves --netlist build/extracted/waidrive_core.spice --out build/benches/headroom_vdss.inc && \
	signoff sim runs/devices.toml headroom --corner ss_hot,ss_cold -j 2 --out build/headroom; \
	$(PYTHON) runs/headroom.py --table doc/headroom.md --run build/headroom/spec/headroom --status $$? --command "make $@"

# TRIMMED MISMATCH SAMPLES, outside CI, written to doc/mismatch.md and doc/drift.md
# Each trims 16 samples and then runs THD and gm_load on them, JOBS at a time.
.PHONY: mismatch drift
JOBS ?= 4
mismatch drift:
	$(PYTHON) runs/mismatch.py $@ -j $(JOBS) --command "make $@"

# TRIM OVER A POPULATION, outside CI, written to doc/population.md and two plots in doc/img
# The DAC's steps come from the model runs of RUN and the spreads from the trim runs of TRIM_RUN,
# which is RUN unless named. COMMIT and TRIM_COMMIT name the runs' commits where the folder is not in a clone.
.PHONY: record-population
record-population:
	$(PYTHON) runs/population.py --run "$(or $(RUN),build/signoff/waidrive)" \
	    --trim-run "$(or $(TRIM_RUN),$(RUN),build/signoff/waidrive)" \
	    $(if $(COMMIT),--commit $(COMMIT)) $(if $(TRIM_COMMIT),--trim-commit $(TRIM_COMMIT)) \
	    --command "make $@$(if $(RUN), RUN=$(RUN))$(if $(TRIM_RUN), TRIM_RUN=$(TRIM_RUN))"

# THD OF THE MODEL, outside CI, written to doc/distortion.md and doc/img/thd_*.png
# Reads the model bench's model.json at every corner of a signoff run folder, and the row thd of
# the same run beside it. COMMIT names the run's commit where the clone has moved on since.
.PHONY: record-thd
record-thd: RUN ?= build/signoff/waidrive
record-thd:
	$(PYTHON) runs/distortion.py --run "$(RUN)" $(if $(COMMIT),--commit "$(COMMIT)") --command "make $@"

# OUTPUT SPECTRA, outside CI, written to doc/spectra.md, doc/img/zout.png and doc/img/noise.png
# The model's Zout and output noise at every corner from the model bench's records in RUN, beside
# the transistors'. COMMIT is that of the run, by default the HEAD of the clone that holds RUN.
.PHONY: record-spectra
record-spectra: RUN ?= build/signoff/waidrive
record-spectra: RUN_COMMAND ?= signoff run signoff/waidrive.toml
record-spectra:
	$(PYTHON) runs/spectra.py --run "$(RUN)" --commit "$(COMMIT)" --run-command "$(RUN_COMMAND)" \
	    --command "make $@ RUN=$(RUN)"

# ALL THREE MODEL RECORDS, from one run folder
.PHONY: records
records: record-thd record-spectra record-population
