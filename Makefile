CONFIG  := signoff/pixtherm.toml
CORNER  ?= typ
BENCH   ?= chain
VENV    ?= build/venv
PYTHON  ?= $(VENV)/bin/python
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

CROSSINGS_CONFIG  := bench/crossings.toml
CROSSINGS_OUT     := build/crossings
CROSSINGS_CORNERS := slow_cold fast_hot_low slow_cold_bcs fast_cold_wcs sf_cold_high typ slow_hot fast_cold
# the timing bench holds the clock path (level_up, phase_generator, level_down,
# reference_mux) and the integrator; the integrator's own modulator bench is left out
# because it ran over 20 CPU minutes at typ alone
CROSSINGS_BENCHES := startup ota frontend comparator timing level_up

.PHONY: all chain chain_checks model model_build trim_noise plots sim test pytest signoff pending budget venv lock clean layout layout_drc layout_png crossings flow flow_power

all: test

# one conversion of the whole chain at the typical corner, controller co-simulated
chain: layout model_build
	signoff sim $(CONFIG) chain --corner typ

# outside CI: the gap settling, the integrator's hold over a gap and the modulator's offset at
# every locked corner, the figures that the chain's conversion takes as given
chain_checks: layout model_build
	signoff sim $(CONFIG) chain_checks --corner typ,slow_hot,slow_cold,fast_cold --out build/chain_checks

# one full 16 ms conversion of the real-number model at typical, on that corner's block simulations
model: layout model_build
	signoff sim $(CONFIG) model_conversion --corner typ --out build/model_conversion

# outside CI: trims from single and from 16-averaged model conversions over 200 seeds at the
# trim bench's corners (design review R5)
trim_noise: layout model_build
	signoff sim $(CONFIG) trim_noise --corner typ,slow_hot,fast_cold --out build/trim_noise

# the datasheet's pictures from a sign-off run's folders, outside CI:
# make plots RUN="run P" [SPEC=path/to/build/signoff/pixtherm/spec]
SPEC ?= build/signoff/pixtherm/spec
PLOT_VENV ?= build/plotvenv
plots:
	@test -n "$(RUN)" || { echo "plots: name the run, RUN=\"run X\""; exit 1; }
	test -x $(PLOT_VENV)/bin/python || python3 -m venv --system-site-packages $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet matplotlib
	$(PLOT_VENV)/bin/python scripts/datasheet_plots.py $(SPEC) doc "$(RUN)"

# any bench at one corner while designing: make sim BENCH=ota CORNER=slow_cold
sim: layout model_build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the project's test command: the bias array's layout with Magic's full DRC and the model's
# builds, then beside one another the measurement tests, the controller's flow, the whole sign-off
# of the IP and that of the drawn bias array, then the open items. The flow holds build/flow.lock
# until it ends, and the sign-off's flow and power benches wait for it there. The flow and the
# tests run at a lower priority than the sign-off, as its command benches do but for the chain's
# run through the gaps at typ, its longest serial run; the array's sign-off runs at the lowest,
# so that it takes the cores the IP's chain leaves idle at its end
test: venv layout layout_drc model_build
	status=0; \
	exec 9> build/flow.lock; flock -x 9; \
	{ nice -n 10 $(MAKE) --no-print-directory flow > build/flow.log 2>&1; echo $$? > build/flow.status; } & flow=$$!; \
	exec 9>&-; \
	nice -n 10 $(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & tests=$$!; \
	nice -n 19 signoff run signoff/bias_array.toml -j 2 > build/bias_array_signoff.log 2>&1 & array=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$array || status=$$?; cat build/bias_array_signoff.log; \
	wait $$tests || status=$$?; tail -n 3 build/pytest.log; \
	wait $$flow; grep "^flow: finished" build/flow.log || { status=1; tail -n 40 build/flow.log; }; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# the bias array's GDS, drawn by Magic from the kit's device generators
layout:
	rm -f build/layout/bias_array.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_array.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/bias_array.gds || { tail -n 20 build/layout/magic.log; echo "layout: magic wrote no GDS"; exit 1; }

# Magic's full DRC on the array's GDS, rule by rule; it fails on any error of a rule that
# layout/bias_array_drc.tcl does not exempt, LU.b among them, and on a report cut short
layout_drc: layout
	rm -f build/layout/bias_array_drc.txt
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias_array_drc.tcl </dev/null >build/layout/magic_drc.log 2>&1
	@grep -qx "end of check" build/layout/bias_array_drc.txt 2>/dev/null || \
	  { tail -n 20 build/layout/magic_drc.log; echo "layout_drc: the check did not run to its end"; exit 1; }
	@cat build/layout/bias_array_drc.txt
	@awk '$$0 == "end of check" { done = 1; next } \
	  $$1 !~ /^(blocking|exempt)$$/ || $$2 !~ /^[0-9]+$$/ { print "layout_drc: unread line: " $$0; bad = 1; next } \
	  $$1 == "blocking" && /\(LU\.b\)$$/ { latchup = 1 } \
	  $$1 == "blocking" && $$2 > 0 { print "layout_drc: " $$2 " errors of " substr($$0, index($$0, $$3)); bad = 1 } \
	  END { if (!done) print "layout_drc: the check did not run to its end"; \
	    if (!latchup) print "layout_drc: no count for LU.b"; exit !(done && latchup && !bad) }' \
	  build/layout/bias_array_drc.txt

# the controller through the kit's stock OpenROAD flow, RTL to the finished database in
# build/flow, on NUM_CORES cores (2 unless set)
flow:
	flow/flow.sh

# outside CI: the routed controller's power at typical over a conversion of ideal modulator bits
flow_power:
	python3 flow/power.py build/flow build/flow_power/bits.txt build/flow_power --write-ideal 0.55

# the picture in doc/, from the built GDS; commit layout/ first so that its caption names the commit
layout_png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bias_array.gds doc/bias_array_layout.png

venv: $(VENV)/bin/pytest

# both simulators' builds of the real-number model around the controller, which the benches run;
# rebuilt only when a source changes, because a rebuild removes the builds that running benches use
MODEL_SOURCES := rtl/controller.sv model/pixtherm_model.sv model/conversion_tb.sv model/run_model.py
MODEL_BUILT := build/model/verilator/verilator/conversion_tb build/model/icarus/conversion_tb.vvp

model_build: $(MODEL_BUILT)

$(MODEL_BUILT) &: $(MODEL_SOURCES)
	python3 model/run_model.py --build-only

$(VENV)/bin/pytest:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet pytest

pytest: venv model_build
	$(PYTHON) -m pytest -q tests

signoff: layout model_build flow
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

lock:
	signoff lock

budget:
	python3 scripts/budget.py $(wildcard build/signoff/pixtherm/spec/*/*/run.log)

# each block's shortest bench at the crossings and the locked corners, outside CI,
# two simulations at a time; the table goes to build/crossings/table.rst
crossings: layout
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	{ echo "command: make crossings"; date -u "+date: %Y-%m-%d %H:%M UTC"; \
	  echo "sources: $$(git describe --always --dirty --abbrev=12)"; } > $(CROSSINGS_OUT)/run.txt
	status=0; \
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) -j 2 --out $(CROSSINGS_OUT)/runs \
	  --corner $$(echo $(CROSSINGS_CORNERS) | tr ' ' ,) > $(CROSSINGS_OUT)/sim.log 2>&1 || status=$$?; \
	echo "signoff sim: exit $$status" >> $(CROSSINGS_OUT)/run.txt; \
	python3 scripts/crossings.py $(CROSSINGS_OUT)/runs --corners $(CROSSINGS_CORNERS) \
	  --benches $(CROSSINGS_BENCHES) > $(CROSSINGS_OUT)/table.rst || status=1; \
	cat $(CROSSINGS_OUT)/run.txt $(CROSSINGS_OUT)/table.rst; exit $$status

clean:
	rm -rf build
