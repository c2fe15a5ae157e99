# noscal7 make targets. Every simulation goes through signoff, which supplies models, corners and parameters.

CONFIG := signoff/noscal7.toml
CORNER ?= tt
BLOCK ?= ring
PYTHON ?= python3
SIM_OUT = build/signoff/noscal7.sim.$(1)

.PHONY: setup loop loop-calibration bench test pytest signoff lint flow cal modes ringcheck wire2x datasheet crossings \
	clean

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@mkdir -p build && touch $@

# lock runs at one corner with normal wires and their plot, in the band and at the code of the model's calibration;
# a missed row or a failed bench still fails the target after the plot (make wire2x runs the doubled wires)
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER) --at wire_scale=1.0; status=$$?; \
	$(PYTHON) -m noscal7.plots lock $(call SIM_OUT,loop)/spec/loop/$(CORNER) doc/lock_transient_$(CORNER).png \
	&& exit $$status

# one block bench at one corner; the ring plot is drawn at the corner's own temperature
RING_TEMP_tt := 25
RING_TEMP_ss := 125
RING_TEMP_ff := -40
bench: setup
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER); status=$$?; \
	if [ "$(BLOCK)" = ring ]; then $(PYTHON) -m noscal7.plots ring \
	$(call SIM_OUT,ring)/spec/ring/$(CORNER)_temp_$(RING_TEMP_$(CORNER)) doc/ring_tuning_$(CORNER).png || exit 1; fi; \
	exit $$status

# RTL lint, unit tests, then the whole sign-off and the open items
test: lint pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# The whole run is timed, and the CPU table by bench and corner is read from its run folders
signoff: setup
	$(PYTHON) -m noscal7.cputime run -- signoff run $(CONFIG); status=$$?; \
	$(PYTHON) -m noscal7.cputime table build/signoff/noscal7/spec --faults build/signoff/noscal7/faults || status=1; \
	echo "open items (signoff/pending):"; \
	grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

# controller RTL: Verilator lint and a Yosys synthesis, both with warnings as errors
RTL := $(wildcard rtl/*.sv)

lint:
	@test -n "$(RTL)" || { echo "make lint: no RTL in rtl/"; exit 1; }
	verilator --lint-only -Wall $(RTL) --top-module noscal7_ctrl
	@mkdir -p build/lint
	TMPDIR=/tmp yosys -q -e "." -l build/lint/yosys.log -p "read_slang $(RTL) -Wextra -Werror --top noscal7_ctrl; hierarchy -top noscal7_ctrl; synth -top noscal7_ctrl; tee -o build/lint/stat.txt stat"
	@grep -E "cells$$" build/lint/stat.txt | head -1

# controller layout: the stock flow to routing and its timing at the slow and fast libraries, then the picture of the
# routed block, drawn even when a row is missed
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

flow: setup
	signoff sim $(CONFIG) flow; status=$$?; \
	$(KLAYOUT_PYTHON) flow/layout_image.py build/flow/work/results/asap7/noscal7_ctrl/base/6_final.gds \
	doc/controller_layout.png && exit $$status

# controller in Icarus around the model of one corner (the blocks characterised there first): calibration and
# lock at one N and mode. The model bench of that corner makes the parameters, with normal wires only. PARAMETERS=file
# takes a set that is already made, PARAMETERS=design the design point. FRAC=F calibrates in fractional mode at
# N + F / 2^16 and adds the fractional figures, for example N=14 FRAC=21845 for 14 + 1/3.
N ?= 16
MODE ?= cal
PARAMETERS ?=
FRAC ?=
MODEL_RUN = build/model.$(1)/spec/model/$(1)_wire_scale_1.0
CHARACTERISE = signoff sim $(CONFIG) model --corner $(1) --at wire_scale=1.0 -j 1 --out build/model.$(1)
CHARACTERISED = $(call MODEL_RUN,$(CORNER))/parameters.json

cal: setup
	@if [ -z "$(PARAMETERS)" ]; then \
	    rm -rf build/model.$(CORNER); \
	    $(call CHARACTERISE,$(CORNER)) >/dev/null || true; \
	    test -f $(CHARACTERISED) || \
	        { echo "make cal: the characterisation at $(CORNER) failed, see build/model.$(CORNER)"; exit 1; }; \
	fi
	$(PYTHON) -m $(if $(FRAC),noscal7.fractional --fraction $(FRAC),noscal7.controller) --n $(N) --mode $(MODE) \
	    $(if $(filter design,$(PARAMETERS)),,--parameters $(or $(PARAMETERS),$(CHARACTERISED))) \
	    --folder build/cal/$(CORNER)_n$(N)$(if $(FRAC),_f$(FRAC))_$(MODE)

# Both calibration modes at every corner: the model bench characterises each corner, the controller calibrates,
# relocks and locks at N = 14 around that model in mode cal and mode fixed, and doc/modes.md collects the figures.
# Run it with -j3, one corner a job. MODEL_RUNS=folder takes the runs of an earlier `make modes` from
# folder/model.C instead of characterising again.
MODES_CORNERS := tt ss ff
MODEL_RUNS ?=
MODES_SOURCES := $(CONFIG) signoff/noscal7.limits.toml $(wildcard spice/*.sp rtl/*.sv tb/*.py noscal7/*.py)
MODES_RUN = $(if $(MODEL_RUNS),$(MODEL_RUNS)/model.$(1)/spec/model/$(1)_wire_scale_1.0,$(call MODEL_RUN,$(1)))

modes: $(MODES_CORNERS:%=build/modes/%.json)
	$(PYTHON) -m noscal7.modes table $^ --out doc/modes.md --command "make -j3 modes"

# A missed row makes signoff sim exit 1, so only a run without parameters stops here.
build/modes/%.json: $(MODES_SOURCES) | build/.setup
	@mkdir -p build/modes
	@if [ -z "$(MODEL_RUNS)" ]; then \
	    rm -rf build/model.$*; \
	    /usr/bin/time -f "%e s wall, %U s user, %S s system" -o build/modes/$*.model.time \
	        $(call CHARACTERISE,$*) > build/modes/$*.model.log 2>&1 || true; \
	fi
	@test -f $(call MODES_RUN,$*)/parameters.json \
	    || { echo "make modes: no parameters at $*, see build/modes/$*.model.log"; exit 1; }
	/usr/bin/time -f "%e s wall, %U s user, %S s system" -o build/modes/$*.time \
	    $(PYTHON) -m noscal7.modes measure --corner $* \
	    --run $(call MODES_RUN,$*) \
	    --folder build/modes/$* --out $@.part > build/modes/$*.log 2>&1 \
	    || { tail -5 build/modes/$*.log; exit 1; }
	@mv $@.part $@

# the band search and gain estimate on the whole transistor top beside the model's calibration, at tt. No row
# reads them, so CI leaves them out and the loop bench runs only the model's calibration.
loop-calibration: setup
	signoff sim $(CONFIG) loop_calibration --corner tt

# the ring's ISF noise estimate against a transient with seeded noise currents, at tt
ringcheck: setup
	signoff sim $(CONFIG) ringcheck --corner tt

# Each block's shortest bench once at the crossings of the ranges, outside CI. A run that exists is kept, so an
# interrupted sweep picks up where it stopped (rm -r build/crossings to start again). The typical runs come
# last and serve as the reference column for the benches without rows. The model and ring testbenches are left out
# there, because CI runs both at tt. Run it with -j2.
CROSSING_BENCHES := model ring ldo buffer bias pump pfd divider loopfilter
CROSSINGS := slow_cold fast_hot_low_supply slow_passives_low fast_passives_high
CROSSING_slow_cold := --corner ss --at temp=-40 --at vdd=0.665
CROSSING_fast_hot_low_supply := --corner ff --at temp=125 --at vdd=0.665
CROSSING_slow_passives_low := --corner ss --at temp=125 --at res_scale=0.8 --at cap_scale=0.8
CROSSING_fast_passives_high := --corner ff --at temp=-40 --at res_scale=1.2 --at cap_scale=1.2
CROSSING_typical := --corner tt --at temp=25
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),\
    build/crossings/$(crossing)/$(bench).status))
CROSSING_RUNS += $(foreach bench,$(filter-out model ring,$(CROSSING_BENCHES)),\
    build/crossings/typical/$(bench).status)

crossings: setup $(CROSSING_RUNS)
	$(PYTHON) -m noscal7.crossings build/crossings doc/crossings.md

# signoff refuses res_scale and cap_scale for a testbench whose deck never names them, even where the cells inside
# use both (the LDO and bias in the ring testbench, the buffer, the pump, the filter). At the passive crossings
# those decks are rerun from the copy that signoff wrote at slow and cold, with only the header changed, and with
# the bench's own post script.
RERUN_BENCHES := ring buffer pump pfd divider loopfilter
RERUN_POST_ring := --post '$(PYTHON) -m noscal7.benchpost ring'
RERUN_POST_buffer := --post '$(PYTHON) -m noscal7.benchpost buffer'
RERUNS := $(foreach bench,$(RERUN_BENCHES),$(foreach crossing,slow_passives_low fast_passives_high,\
    build/crossings/$(crossing)/$(bench).status))

.SECONDEXPANSION:
$(RERUNS): build/crossings/%.status: | build/crossings/slow_cold/$$(*F).status
	@mkdir -p $(@D)
	@echo "$(PYTHON) -m noscal7.crossings rerun build/crossings/slow_cold/$(*F)/spec/$(*F)/ss_temp_-40.0_vdd_0.665" \
	    "$(CROSSING_$(*D)) --out build/crossings/$* $(RERUN_POST_$(*F))" > build/crossings/$*.command
	/usr/bin/time -f "%U %S" -o build/crossings/$*.time sh -c "$$(cat build/crossings/$*.command)" \
	    > build/crossings/$*.out 2>&1; echo $$? > $@

# the exit status is kept and the target goes on, because a failed run is a result of the sweep
build/crossings/%.status:
	@mkdir -p $(@D)
	@echo "signoff sim $(CONFIG) $(*F) $(CROSSING_$(*D)) -j 1 --out build/crossings/$*" > build/crossings/$*.command
	/usr/bin/time -f "%U %S" -o build/crossings/$*.time \
	    signoff sim $(CONFIG) $(*F) $(CROSSING_$(*D)) -j 1 --out build/crossings/$* > build/crossings/$*.out 2>&1; \
	    echo $$? > $@

# doubled wire loads: the benches of the wire2x rows at wire_scale = 2, one run folder a bench and corner, then the
# margin table against the report of the last signoff run. A run is made again only when a circuit, deck or bench
# script is newer than its figures; rm -r build/wire2x/RUN to force one.
REPORT ?= build/signoff/noscal7/report.json
WIRE2X_RUNS := model_tt model_ss model_ff loop_tt buffer_tt buffer_ss buffer_ff ring_tt ring_ss ring_ff
WIRE2X_AT_ring := --at temp=-40,125
WIRE2X_AT_buffer := --at temp=-40,125
WIRE2X_SOURCES := $(CONFIG) signoff/noscal7.limits.toml $(wildcard spice/*.sp benches/*.sp benches/behavioural/*.sp) \
	$(filter-out noscal7/margins.py noscal7/plots.py,$(wildcard noscal7/*.py))

wire2x: $(WIRE2X_RUNS:%=build/wire2x/%/spec/values.csv)
	$(PYTHON) -m noscal7.margins --report $(REPORT) --runs $(WIRE2X_RUNS:%=build/wire2x/%) --out doc/wire2x.md

# A missed row makes signoff sim exit 1, and the table shows the miss, so only a run with no figures stops here.
build/wire2x/%/spec/values.csv: $(WIRE2X_SOURCES) | build/.setup
	@mkdir -p build/wire2x
	signoff sim $(CONFIG) $(word 1,$(subst _, ,$*)) --corner $(word 2,$(subst _, ,$*)) \
	    $(WIRE2X_AT_$(word 1,$(subst _, ,$*))) --at wire_scale=2 -j 1 --out build/wire2x/$* \
	    > build/wire2x/$*.log 2>&1 || true
	@test -f $@ || { echo "make wire2x: no figures from $*, see build/wire2x/$*.log"; exit 1; }
	@for run in build/wire2x/$*/spec/*/*/; do \
	    grep -qs '^\.param wire_scale=2' $$run/header.spice $$run/run.sp || \
	        { echo "make wire2x: $$run was not simulated with wire_scale = 2"; exit 1; }; \
	done

# the datasheet from the last signoff run (SPEC=FOLDER names another) and the modes document, which is printed as
# missing when it is absent
SPEC ?= build/signoff/noscal7/spec
datasheet:
	@test -f $(SPEC)/values.csv || { echo "make datasheet: no signoff run in $(SPEC), run make signoff first"; exit 1; }
	$(PYTHON) -m noscal7.datasheet --spec $(SPEC) --modes doc/modes.md --out doc/datasheet.md --readme README.md

clean:
	rm -rf build
