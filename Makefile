# SLIQ: benches, plots and checks
PYTHON ?= python3
CONFIG := signoff/sliq.toml
CORNER ?= typical
SIM := build/signoff/sliq.sim
FULL = build/signoff/sliq.lock-full.$(CORNER)
TRIAL = build/signoff/sliq.trial.$(CORNER)
SCAFFOLD := ring_vco tap_buffer doubler out_buffer divider pfd charge_pump loop_filter bias_gen duty_detector

.PHONY: deps lock lock-full test unit signoff release ring divider doubler trial scaffold trim-sweep fo4 plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# main job: the typical loop as CI runs it (settling run, then ten cycles on transistors, and
# the model against both), its figures and its plot
lock: deps
	rm -f $(SIM).loop/spec/loop/typical/settle.csv
	signoff sim $(CONFIG) loop --corner typical
	$(PYTHON) -m sliq.plots lock $(SIM).loop/spec/loop/typical/settle.csv doc/plots/lock_typical.png \
		"Lock: loop bench settling run, typical, schematic, behavioural ring"

# The whole settling on transistors in one run. Each corner has its own output folder, so
# the three corners can run side by side:
#   for corner in typical slow fast; do make lock-full CORNER=$corner & done; wait
lock-full: deps
	SLIQ_LOOP_FORM=full signoff sim $(CONFIG) loop --corner $(CORNER) --out $(FULL)
	$(PYTHON) -m sliq.plots lock $(FULL)/spec/loop/$(CORNER)/loop.csv doc/plots/lock_full_$(CORNER).png \
		"Lock transient: loop bench, one transistor run (make lock-full), $(CORNER), schematic"

# the whole CI: unit tests, then every check of the configuration
test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'
	signoff run $(CONFIG)

# the release bars: nothing may stand open
release: deps
	signoff run $(CONFIG) --release

# one bench at one corner while designing
ring divider doubler: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# 50 ns of the one-run transistor loop, after the fit and the 70 ns pre-run, to price a
# full run at a corner (run_cpu_s_per_ns)
trial: deps
	-SLIQ_LOOP_FORM=full SLIQ_LOOP_NS=50 signoff sim $(CONFIG) loop --corner $(CORNER) --out $(TRIAL)

# the loop with behavioural blocks from benches/scaffold; set SCAFFOLD to swap fewer
scaffold: deps
	SLIQ_SCAFFOLD="$(SCAFFOLD)" signoff sim $(CONFIG) loop --corner $(CORNER)

# The trim bench on the 64 seeds of mismatch.SWEEP_SEEDS at one corner. Its figures and
# trim.csv in the output folder are the record, failures included.
TRIM_SWEEP = build/signoff/sliq.trim-sweep.$(CORNER)
trim-sweep: deps
	SLIQ_TRIM_SEEDS=sweep signoff sim $(CONFIG) trim --corner $(CORNER) --out $(TRIM_SWEEP)

# The ring bench with ph180's delay and duty trims stepped through all 64 codes, at each corner
# into its own folder (about 20 CPU minutes a corner); CI steps them at the bits' carries only.
.PHONY: tap-sweeps
tap-sweeps: deps
	for corner in typical slow fast; do \
		SLIQ_TAP_CODES=all signoff sim $(CONFIG) ring --corner $$corner --out build/signoff/sliq.tap-sweeps.$$corner || exit 1; \
	done

# The pump bench on the 64 seeds of mismatch.SWEEP_SEEDS at one corner, about 20 CPU minutes.
# Its figures and pump.csv in the output folder are the record, failures included.
.PHONY: pump-sweep
PUMP_SWEEP = build/signoff/sliq.pump-sweep.$(CORNER)
pump-sweep: deps
	SLIQ_PUMP_SEEDS=sweep signoff sim $(CONFIG) pump --corner $(CORNER) --out $(PUMP_SWEEP)

# The loop in the two-run form at both end channels, 10 and 13, at every corner, 13 to 15 CPU
# minutes a run on one ngspice process (doc/sweeps.rst). Each run has its own folder
# (build/signoff/sliq.loop-ends.CORNER.CHANNEL), and the bench measures the band that the model
# bench would pick for the channel. make -j3 -k loop-ends runs three at a time.
LOOP_ENDS := $(foreach corner,typical slow fast,$(foreach channel,10 13,loop-end.$(corner).$(channel)))
.PHONY: loop-ends $(LOOP_ENDS)
loop-ends: $(LOOP_ENDS)
$(LOOP_ENDS): loop-end.%: deps
	SLIQ_LOOP_CHANNEL=$(lastword $(subst ., ,$*)) signoff sim $(CONFIG) loop \
		--corner $(firstword $(subst ., ,$*)) --out build/signoff/sliq.loop-ends.$*

# Every long sweep, one after another, about 4 CPU hours: the pump sweep (16 to 19 CPU minutes)
# and the trim sweep (about 30) at each corner, then loop-ends (about 90). A failed run does not
# stop the others, so each leaves its record, and the target fails at the end.
.PHONY: sweeps
sweeps: deps
	status=0; \
	for corner in typical slow fast; do \
		$(MAKE) -k pump-sweep trim-sweep CORNER=$$corner || status=1; \
	done; \
	$(MAKE) -k loop-ends || status=1; \
	exit $$status

# The model bench at each corner, each into its own folder, and its parameter file copied to
# verif/params/CORNER.json for the logic bench. The files name their generator (generated_by).
# signoff's status is not taken, since rows may still stand in signoff/pending. A corner whose
# measurements failed leaves no parameter file, and the copy stops the target.
.PHONY: model-params
MODEL_PARAMS = build/signoff/sliq.model-params
model-params: deps
	mkdir -p verif/params
	for corner in typical slow fast; do \
		rm -f $(MODEL_PARAMS).$$corner/spec/model/$$corner/model_params.json; \
		signoff sim $(CONFIG) model --corner $$corner --out $(MODEL_PARAMS).$$corner; \
		cp $(MODEL_PARAMS).$$corner/spec/model/$$corner/model_params.json verif/params/$$corner.json || exit 1; \
	done

# The C bring-up driver as a static library, built for the generic target, since gcc 12
# miscompiles with host-specific tuning on some hosts.
DRIVER_CXX ?= g++
DRIVER_FLAGS := -O2 -Wall -Wextra -Werror
.PHONY: driver
driver: build/driver/libsliq.a
build/driver/libsliq.a: driver/sliq.c driver/sliq.h
	mkdir -p build/driver
	$(DRIVER_CXX) $(DRIVER_FLAGS) -c driver/sliq.c -o build/driver/sliq.o
	ar rcs $@ build/driver/sliq.o

fo4: deps
	signoff sim $(CONFIG) fo4 --corner typical

# the logic bench (cocotb and Icarus around the loop model)
.PHONY: logic
logic: deps
	signoff sim $(CONFIG) logic --out build/signoff/logic

# the flow bench: the logic through the stock OpenROAD flow on asap7, about 9 CPU minutes on two cores
.PHONY: flow
flow: deps
	signoff sim $(CONFIG) flow --out build/signoff/flow

plots: deps
	$(PYTHON) -m sliq.plots tuning $(SIM).ring/spec/ring/typical/tuning.csv doc/plots/tuning_typical.png
	$(PYTHON) -m sliq.plots lock $(SIM).loop/spec/loop/typical/settle.csv doc/plots/lock_typical.png

clean:
	rm -rf build

# The whole check with the specification's single wire load (0.15 fF a net) in place of the
# doubled load that CI judges, into its own folder. signoff's status is not taken, since it
# judges the single-load state that is not signed off. Its spec/values.csv feeds make margins.
# JOBS=N holds it to N cores.
.PHONY: single-loads margins
SINGLE = build/signoff/sliq.single
single-loads: deps
	-signoff run $(CONFIG) -D wire=single $(if $(JOBS),-j $(JOBS)) --out $(SINGLE)

# doc/margins_table.rst from the single-load run and a doubled-load run (signoff run's folder).
# Figures of a bench run on its own can be added on either side, e.g.
#   make margins SINGLE_VALUES="build/signoff/sliq.single/spec/values.csv other/spec/values.csv"
DOUBLED = build/signoff/sliq
SINGLE_VALUES ?= $(SINGLE)/spec/values.csv
DOUBLED_VALUES ?= $(DOUBLED)/spec/values.csv
SINGLE_RUN ?= make single-loads
DOUBLED_RUN ?= signoff run signoff/sliq.toml
margins:
	$(PYTHON) -m sliq.margins doc/margins_table.rst --single $(SINGLE_VALUES) --doubled $(DOUBLED_VALUES) \
		--single-run "$(SINGLE_RUN)" --doubled-run "$(DOUBLED_RUN)"

# the jitter bench at typical and its phase-noise plot
.PHONY: jitter
JITTER = build/signoff/sliq.jitter
jitter: deps
	signoff sim $(CONFIG) jitter --corner typical --out $(JITTER)
	$(PYTHON) -m sliq.plots phase_noise $(JITTER)/spec/jitter/typical/phase_noise.csv doc/plots/phase_noise_typical.png \
		"Phase noise at wck by source: jitter bench, typical, channel 13, estimate from impulse sensitivity and .noise, schematic, doubled wire loads"

# The short benches at the crossings of the specification's ranges, outside CI (doc/crossings.rst),
# each into build/signoff/crossings.CROSSING.BENCH with its CPU time beside it, then the table
# doc/crossings_table.rst from those folders. The runs go one at a time, because the ring, pump
# and trim benches run two ngspice processes each: about 150 CPU minutes in all. A run that misses
# a row or stops still leaves its folder, which the table records. signoff refuses rscale and
# cscale on the FO4 deck, which has no passives, so it runs at two crossings only.
CROSSING_OPTIONS.slow_cold := --corner slow --at temp=-40
CROSSING_OPTIONS.fast_hot_low := --corner fast --at vdd=0.665 --at temp=125
CROSSING_OPTIONS.slow_passive_low := --corner slow --at rscale=0.8 --at cscale=0.8
CROSSING_OPTIONS.fast_passive_high := --corner fast --at rscale=1.2 --at cscale=1.2
CROSSING_RUNS := $(foreach bench,divider doubler fo4 ring pump trim loop,$(foreach crossing,slow_cold fast_hot_low \
	slow_passive_low fast_passive_high,crossing.$(crossing).$(bench)))
CROSSING_RUNS := $(filter-out crossing.slow_passive_low.fo4 crossing.fast_passive_high.fo4,$(CROSSING_RUNS))
.PHONY: crossings crossings-table $(CROSSING_RUNS)
crossings: deps
	$(MAKE) -j1 $(CROSSING_RUNS)
	$(MAKE) crossings-table
crossings-table:
	$(PYTHON) -m sliq.crossings build/signoff doc/crossings_table.rst
$(CROSSING_RUNS): crossing.%: deps
	mkdir -p build/signoff
	-/usr/bin/time -f "%U %S" -o build/signoff/crossings.$*.cpu signoff sim $(CONFIG) $(lastword $(subst ., ,$*)) \
		$(CROSSING_OPTIONS.$(firstword $(subst ., ,$*))) -j 2 --out build/signoff/crossings.$*

# The jitter bench's time-domain check at typical (doc/jitter.rst): seeded channel noise in the
# kick-free ring, four 150-cycle runs two at a time, about 75 CPU minutes. Its configuration
# lengthens signoff's time-outs. signoff's status is not taken, since this form prints no jitter
# row, and the report fails if a figure is missing.
.PHONY: jitter-td
JITTER_TD = build/signoff/sliq.jitter-td
jitter-td: deps
	-SLIQ_JITTER_FORM=td signoff sim signoff/sliq.jitter-td.toml jitter --corner typical --out $(JITTER_TD)
	$(PYTHON) -m benches.jitter_td $(JITTER_TD)/spec/jitter/typical

# doc/datasheet_tables.rst, the datasheet's generated tables, from a whole signoff run's folder and
# the words that name the run, for example
#   make datasheet DATASHEET_RUN=/tmp/ci/build/signoff/sliq DATASHEET_NAME="the whole .ci/run on a clean clone of c0be564 (2026-12-23)"
.PHONY: datasheet
DATASHEET_RUN ?= build/signoff/sliq
DATASHEET_NAME ?= signoff run signoff/sliq.toml
datasheet:
	$(PYTHON) -m sliq.datasheet doc/datasheet_tables.rst --report $(DATASHEET_RUN)/report.json \
		--table $(DATASHEET_RUN)/spec/table.md --values $(DATASHEET_RUN)/spec/values.csv \
		--trim $(foreach corner,typical slow fast,$(corner)=$(DATASHEET_RUN)/spec/trim/$(corner)/trim.csv) \
		--run "$(DATASHEET_NAME)"
