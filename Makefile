PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL_BENCHES := function thd gm_load zout noise pm_tc pm_cm pm_buffer startup trim

.PHONY: test unit signoff sim gmid pending datasheet

# WHAT CI RUNS
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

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
	@test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="..."'; exit 1; }
	$(PYTHON) doc/tables.py --run "$(RUN)"
	$(PYTHON) doc/plots.py --stamp "$(RUN)"

# CROSSINGS OF THE CORNERS, outside CI, written to doc/crossings.md
.PHONY: crossings
crossings:
	$(PYTHON) runs/crossings.py

# DEVICE STRESS AND OUTPUT HEADROOM, outside CI, written to doc/stress.md and doc/headroom.md
# The table is written even when signoff sim fails, and then says so.
.PHONY: stress headroom
stress:
	@signoff sim runs/devices.toml stress --corner ff_cold --schematic --out build/stress; \
	$(PYTHON) runs/stress.py --table doc/stress.md --run build/stress/spec/stress/ff_cold --status $$? --command "make $@"

headroom:
	@signoff sim runs/devices.toml headroom --corner ss_hot,ss_cold --schematic -j 2 --out build/headroom; \
	$(PYTHON) runs/headroom.py --table doc/headroom.md --run build/headroom/spec/headroom --status $$? --command "make $@"

# TRIMMED MISMATCH SAMPLES, outside CI, written to doc/mismatch.md and doc/drift.md
# Each trims 16 samples and then runs THD and gm_load on them, JOBS at a time.
.PHONY: mismatch drift
JOBS ?= 4
mismatch drift:
	$(PYTHON) runs/mismatch.py $@ -j $(JOBS) --command "make $@"
