# SLIQ: benches, plots and checks
PYTHON ?= python3
CONFIG := signoff/sliq.toml
CORNER ?= typical
SIM := build/signoff/sliq.sim
SCAFFOLD := ring_vco tap_buffer doubler out_buffer divider pfd charge_pump loop_filter bias_gen duty_detector

.PHONY: deps lock lock-full test unit signoff ring divider doubler trial scaffold fo4 plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# main job: the typical loop as CI runs it (settling run, then ten cycles on transistors),
# its figures and its plot. signoff sim exits 1 while model_agreement has no model to
# compare (it stands in signoff/pending), so its status is not taken; a failed run leaves
# no lock.csv to plot.
lock: deps
	rm -f $(SIM).loop/spec/loop/typical/lock.csv
	-signoff sim $(CONFIG) loop --corner typical
	$(PYTHON) -m sliq.plots lock $(SIM).loop/spec/loop/typical/lock.csv doc/plots/lock_typical.png \
		"Lock: loop bench settling run, typical, schematic, behavioural ring"

# the whole settling on transistors in one run, about 25 CPU minutes at a corner
lock-full: deps
	rm -f $(SIM).loop/spec/loop/$(CORNER)/lock.csv
	-SLIQ_LOOP_FORM=full signoff sim $(CONFIG) loop --corner $(CORNER)
	$(PYTHON) -m sliq.plots lock $(SIM).loop/spec/loop/$(CORNER)/lock.csv doc/plots/lock_full_$(CORNER).png \
		"Lock transient: loop bench, one transistor run (make lock-full), $(CORNER), schematic"

# the whole CI: unit tests, then every check of the configuration
test: deps unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$' | sed 's/^/  /'
	signoff run $(CONFIG)

# one bench at one corner while designing
ring divider doubler: deps
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# 50 ns of the one-run transistor loop, to price a full run at a corner
trial: deps
	SLIQ_LOOP_FORM=full SLIQ_LOOP_NS=50 signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop with behavioural blocks from benches/scaffold; set SCAFFOLD to swap fewer
scaffold: deps
	SLIQ_SCAFFOLD="$(SCAFFOLD)" signoff sim $(CONFIG) loop --corner $(CORNER)

fo4: deps
	signoff sim $(CONFIG) fo4 --corner typical

plots: deps
	$(PYTHON) -m sliq.plots tuning $(SIM).ring/spec/ring/typical/tuning.csv doc/plots/tuning_typical.png
	$(PYTHON) -m sliq.plots lock $(SIM).loop/spec/loop/typical/lock.csv doc/plots/lock_typical.png

clean:
	rm -rf build
