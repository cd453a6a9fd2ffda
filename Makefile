PYTHON ?= python3.11
VENV := .venv
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := tinsel_cmp tinsel_dac tinsel_qdac
NETLISTS := $(CELLS) tinsel_int1 tinsel_gm2 tinsel_bias tinsel_pd400
CONFIG := signoff/photodiode_400m.toml
SPEC := specs/photodiode_400m.toml

DESIGN_CORNERS ?= tt,slow,fast
JOBS ?= 2
BENCH_CORE ?= 0

.PHONY: demo check netlists records layout signoff venv clean runtime design benchmark sndr sndr-probe overload startup

demo: venv netlists layout signoff

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

check: venv
	$(VENV)/bin/python -m pytest -q

# Writes the netlists and the sizing table again from the specification and fails on any difference
netlists: venv
	@mkdir -p build/size
	$(VENV)/bin/tinsel size $(SPEC) --out build/size/cells --table build/size/sizing.md
	for cell in $(NETLISTS); do diff -u cells/$$cell.spice build/size/cells/$$cell.spice || exit 1; done
	diff -u doc/sizing_photodiode_400m.md build/size/sizing.md

# Runs the operating points and the loop filter's testbenches again on the written netlists and fails
# when a figure of runs/ differs; only the first line, which names the run, may differ
records: venv
	@mkdir -p build/size/records
	$(VENV)/bin/tinsel size $(SPEC) --out build/size/records/cells --table build/size/records/sizing.md \
	  --vce build/size/records/vce.txt --cells-record build/size/records/cells.txt \
	  --operating-points --cell-benches -j $(JOBS)
	for record in vce cells; do \
	  tail -n +2 runs/$${record}_photodiode_400m.txt > build/size/records/$$record.committed; \
	  tail -n +2 build/size/records/$$record.txt > build/size/records/$$record.again; \
	  diff -u build/size/records/$$record.committed build/size/records/$$record.again || exit 1; \
	done

# Closed-loop runs of the block on the schematic, each corner on its own core, and their record; about
# half an hour (doc/budget.md, Run time of the block)
SNDR_CORNERS ?= tt slow fast
sndr: venv
	@mkdir -p build/sndr
	for corner in $(SNDR_CORNERS); do \
	  $(VENV)/bin/python -m tinsel.sndr --corner $$corner --out build/sndr/sndr_$$corner > build/sndr/sndr_$$corner.txt 2>&1 & \
	done; \
	wait
	$(VENV)/bin/python -m tinsel.sndr record $(SNDR_CORNERS:%=build/sndr/sndr_%) --out runs/sndr_photodiode_400m.txt

# The overload runs, +3 dBFS for 400 cycles and then zero, at slow and fast
OVERLOAD_CORNERS ?= slow fast
overload: venv
	@mkdir -p build/sndr
	for corner in $(OVERLOAD_CORNERS); do \
	  $(VENV)/bin/python -m tinsel.sndr --overload --corner $$corner --out build/sndr/overload_$$corner & \
	done; \
	wait

# The start-up runs of the block and their record: at three corners, ibias taken to zero for 200 ns and
# brought back over 1 us (the vce_startup row's run) or in 5 ns, the power-up with a 2 us supply ramp and
# ibias after it (vce_powerup), the idled block given ibias back over 1 us or in 5 ns (vce_idle), and the
# supply ramped from zero with ibias following it in 20 ns, 200 ns, 500 ns, 1 us and 2 us; at fast, the
# power-up and the ramp with ibias following over 10 us, which start first because they are the longest.
# About 290 core-minutes (doc/budget.md, Start-up of the block).
STARTUP_CORNERS ?= tt slow fast
STARTUP_RUNS = startup:--rise=1e-6 startup_step:--rise=5e-9 powerup_2us:--powerup=2e-6 idle:--idle \
  idle_step:--idle:--rise=5e-9 ramp_20ns:--ramp=20e-9 ramp_200ns:--ramp=200e-9 ramp_500ns:--ramp=500e-9 \
  ramp_1us:--ramp=1e-6 ramp_2us:--ramp=2e-6
STARTUP_FAST_RUNS = powerup_10us:--powerup=1e-5 ramp_10us:--ramp=1e-5
startup: venv
	@mkdir -p build/startup
	{ for run in $(STARTUP_FAST_RUNS); do echo "$$run fast"; done; \
	  for run in $(STARTUP_RUNS); do for corner in $(STARTUP_CORNERS); do echo "$$run $$corner"; done; done; } | \
	  while read run corner; do \
	  echo "$(VENV)/bin/python -m tinsel.startup --name $${run%%:*} $$(echo $${run#*:} | tr : ' ') --corner $$corner \
	    --out build/startup/$${run%%:*}_$$corner > build/startup/$${run%%:*}_$$corner.txt 2>&1"; \
	done | xargs -P $(JOBS) -I{} sh -c {}
	$(VENV)/bin/python -m tinsel.sndr record $(foreach run,$(STARTUP_RUNS),$(STARTUP_CORNERS:%=build/startup/$(firstword $(subst :, ,$(run)))_%)) \
	  $(foreach run,$(STARTUP_FAST_RUNS),build/startup/$(firstword $(subst :, ,$(run)))_fast) \
	  --out runs/startup_photodiode_400m.txt

# The first 20 cycles of the sndr testbench at tt, which CI runs (about 15 core-seconds)
sndr-probe: venv
	$(VENV)/bin/python -m tinsel.sndr --cycles 20 --attempt 0 --out build/sndr/probe_tt

layout: build/gds/.built

build/gds/.built: $(CELLS:%=cells/%.spice) $(wildcard src/tinsel/layout/*.py) src/tinsel/spice.py
	@mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r src/tinsel/layout/generate.py
	touch $@

signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build

# Design decks of tinsel_qdac on the schematic: writes build/design/CORNER/RUN/ and build/design/report.md
design: venv
	$(VENV)/bin/python -m tinsel.design --corners $(DESIGN_CORNERS) -j $(JOBS) --out build/design

# Run-time probe of design review R5: one microsecond of the extracted tinsel_qdac per maximum step
# The extraction has folders of its own, because signoff extract empties its --out folder first
runtime: layout
	@mkdir -p build/runtime
	signoff extract $(CONFIG) tinsel_qdac --out build/runtime/extract --to build/runtime/extracted
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/runtime/
	for step in 25p 100p; do \
	  sed -e "s|@MAXSTEP@|$$step|" -e "s|@NETLIST@|$(CURDIR)/build/runtime/extracted/tinsel_qdac.spice|" benches/runtime.sp > build/runtime/runtime_$$step.sp; \
	  (cd build/runtime && PDK=ihp-sg13g2 /usr/bin/time -f "runtime $$step: %U s user, %e s wall" ngspice -b runtime_$$step.sp > runtime_$$step.out 2>&1; tail -1 runtime_$$step.out); \
	done

# Speed of the DT simulator on one core: the kernels and the sweep of Fig. 7 of the ELD paper
benchmark: venv
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 taskset -c $(BENCH_CORE) $(VENV)/bin/python benchmarks/dtsim.py
