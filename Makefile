# ==============================================================================
# Makefile: rouleau-clock benches, tests and sign-off
# ==============================================================================
CONFIG  ?= signoff/pll.toml
CORNER  ?= typical
NOISE_CORNER ?= slow
OUT     ?= build/sim
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := $(shell $(PYTHON) -c "import tomllib; print(*(c['name'] for c in tomllib.load(open('signoff/pll.limits.toml', 'rb'))['corner']))")

# Targets that read a committed parameter file or a corner's run folder stop on a
# corner that the limits do not define.
check_corner = $(if $(filter $(CORNER),$(CORNERS)),,$(error CORNER=$(CORNER) is not a corner; the corners are $(CORNERS)))

BENCHES := osc loop model divider filter spur char ring_tran pfd_tran divider_tran pump_dc pump_tran pump_cm bias_op \
           opamp_ac filter_ac filter_preset filter_swing rail_recovery ring_cap loop_behavioural logic

.PHONY: help setup test unit signoff main plots records crossings wires cold_start from_state compare loop_whole logic_synth flow flow_plot run_times plots_from pushing $(BENCHES)

# ------------------------------------------------------------------------------
# a bare make lists the targets; the sign-off run is make test
# ------------------------------------------------------------------------------
help:
	@echo "make main                  model cold start at typical through pll_ctrl, N = 7, 8, 9 (about 15 s)"
	@echo "make test                  measurement tests, then signoff run on every configuration (about 112 min on 8 cores)"
	@echo "make BENCH CORNER=slow     one bench at one corner; benches: $(BENCHES)"
	@echo "make cold_start CORNER=slow NSEL=2"
	@echo "                           model cold start from a committed parameter file (NSEL 0, 1, 2 is N = 7, 8, 9)"
	@echo "make from_state BAND=4 ICP=16 VD=-0.048 PHASE=100e-12 [FSTEP=0.0025]"
	@echo "                           model run from a given state"
	@echo "make loop_whole CORNER=slow  whole transistor loop from calibrated lock, with the model beside it"
	@echo "make compare CORNER=slow   the model beside a loop_whole run folder"
	@echo "make records CORNER=slow   block bench figures into doc/records"
	@echo "make run_times             bench times of the last sign-off run into doc/records"
	@echo "make crossings             block benches at the corner crossings into doc/records (about 25 min at one core)"
	@echo "make wires                 row margins with wire loads doubled, against make test of this commit"
	@echo "make -j2 pushing           ring supply pushing at three corners into doc/records (about 3 CPU min a corner)"
	@echo "make power                 supply power by block in lock at three corners into doc/records (about 5 CPU min a corner)"
	@echo "make plots                 datasheet plots into doc/plots"
	@echo "make plots_from SPEC=build/signoff/pll/spec RUN=\"...\""
	@echo "                           the same plots from a sign-off run's folders, and the phase-noise"
	@echo "                           and supply-noise records of its noise budget"
	@echo "make logic_synth           synthesis check of pll_ctrl in Yosys"
	@echo "make flow                  pll_ctrl through the OpenROAD flow, bench flow (about 10 min on 2 threads)"
	@echo "make flow_plot             picture of the routed pll_ctrl from make flow into doc/plots"
	@echo "corners: $(CORNERS)"

# ------------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

# ------------------------------------------------------------------------------
# main job: the model's cold start at typical through the real logic
# ------------------------------------------------------------------------------
main: setup
	$(PYTHON) -m rouleau.coldstart tests/cases/typical.params build/main

# ------------------------------------------------------------------------------
# tests: measurement code, then every configuration signed off whole
# ------------------------------------------------------------------------------
test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Each run folder gets commit.txt, the commit and whether the tree was clean from start to
# end, because report.json names no commit and make wires must compare against this one.
tree_state = $$(git rev-parse --short HEAD) $$(git status --porcelain --untracked-files=no | grep -q . && echo dirty || echo clean)

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  before="$(tree_state)"; \
	  $(SIGNOFF) run $$config; status=$$?; \
	  after="$(tree_state)"; \
	  folder=build/signoff/$$(basename $$config .toml); \
	  if [ -d $$folder ]; then \
	    if [ "$$before" = "$$after" ]; then echo "$$after" > $$folder/commit.txt; \
	    else echo "$${after% *} dirty" > $$folder/commit.txt; fi; \
	  fi; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

# ------------------------------------------------------------------------------
# one bench at one corner: make osc CORNER=slow
# ------------------------------------------------------------------------------
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(OUT)/$@-$(CORNER)

# ------------------------------------------------------------------------------
# loop model in Icarus: make cold_start CORNER=slow NSEL=2
# ------------------------------------------------------------------------------
NSEL   ?= 1
CYCLES ?= 4800
PARAMS ?= tests/cases/$(CORNER).params

cold_start:
	$(call check_corner)
	$(PYTHON) -m rouleau.icarus cold-start --params=$(PARAMS) --nsel=$(NSEL) --cycles=$(CYCLES) \
	  --out build/model/cold_start-$(CORNER)-$(NSEL)

# make from_state BAND=4 ICP=16 VD=-0.048 PHASE=100e-12 FSTEP=0.0025
FSTEP  ?= 0

# Values go in the --name=value form, so that a negative one written with an
# exponent (PHASE=-2e-10) is not taken for an option.
from_state:
	$(call check_corner)
	$(PYTHON) -m rouleau.icarus from-state --params=$(PARAMS) --nsel=$(NSEL) --cycles=$(CYCLES) \
	  --band=$(BAND) --icp=$(ICP) --vd=$(VD) --phase=$(PHASE) --fstep=$(FSTEP) --out=build/model/from_state-$(CORNER)-$(NSEL)

# ------------------------------------------------------------------------------
# model against the whole transistor loop: make compare CORNER=slow
# ------------------------------------------------------------------------------
LOOP_RUN ?= $(OUT)/loop_whole-$(CORNER)/spec/loop_whole/$(CORNER)

compare:
	$(call check_corner)
	$(PYTHON) -m rouleau.compare $(LOOP_RUN) $(PARAMS) doc/records/model_vs_loop-$(CORNER).txt \
	  --corner $(CORNER) --work build/compare

# the whole transistor loop from calibrated lock, with the model beside it:
# make loop_whole CORNER=slow
loop_whole:
	$(SIGNOFF) sim $(CONFIG) loop_whole --corner $(CORNER) --out $(OUT)/loop_whole-$(CORNER)
	$(MAKE) compare CORNER=$(CORNER)

# ------------------------------------------------------------------------------
# bench times of the last sign-off run: doc/records/run_times.txt
# ------------------------------------------------------------------------------
run_times:
	$(PYTHON) -m rouleau.runtimes build/signoff/pll $$(git rev-parse --short HEAD) > doc/records/run_times.txt

# ------------------------------------------------------------------------------
# controller synthesis check
# ------------------------------------------------------------------------------
LOGIC_SOURCES := rtl/pll_ctrl_pkg.sv $(filter-out rtl/pll_ctrl_pkg.sv,$(sort $(wildcard rtl/*.sv)))

logic_synth:
	yosys -q -p 'read_slang $(LOGIC_SOURCES); synth -top pll_ctrl; check -assert; tee -o $(OUT)/logic_synth.txt stat'

# ------------------------------------------------------------------------------
# controller through the OpenROAD flow, and its picture
# ------------------------------------------------------------------------------
FLOW_RUN   := $(OUT)/flow
PYTHON_EXE ?= /opt/eda/bin/python3

flow:
	$(SIGNOFF) sim $(CONFIG) flow --out $(FLOW_RUN)

flow_plot:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON_EXE) -m rouleau.layout_plot $$(ls $(FLOW_RUN)/spec/flow/*/results/asap7/pll_ctrl/base/6_final.gds) $(OUT)/pll_ctrl_routed_bare.png
	$(PYTHON) -m rouleau.plots routed doc/plots/pll_ctrl_routed.png "layout from make flow, commit $$(git rev-parse --short HEAD)" \
	  $(OUT)/pll_ctrl_routed_bare.png

# ------------------------------------------------------------------------------
# datasheet plots, from the oscillator bench at three corners and the loop
# ------------------------------------------------------------------------------
plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	for corner in typical slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) osc --corner $$corner --out $(OUT)/osc-$$corner || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) loop --corner typical --out $(OUT)/loop-typical
	$(PYTHON) -m rouleau.plots tuning doc/plots/tuning.png "make plots, commit $$(git rev-parse --short HEAD)" \
	  typical=$(OUT)/osc-typical/spec/osc/typical slow=$(OUT)/osc-slow/spec/osc/slow fast=$(OUT)/osc-fast/spec/osc/fast
	$(PYTHON) -m rouleau.plots lock doc/plots/lock.png "make plots, commit $$(git rev-parse --short HEAD)" \
	  $(OUT)/loop-typical/spec/loop/typical/loop_early
	$(SIGNOFF) sim $(CONFIG) model --corner $(NOISE_CORNER) --out $(OUT)/model-$(NOISE_CORNER)
	$(PYTHON) -m rouleau.plots phase_noise doc/plots/phase_noise.png "make plots, commit $$(git rev-parse --short HEAD)" \
	  $(OUT)/model-$(NOISE_CORNER)/spec/model/$(NOISE_CORNER)/phase_noise.txt

# the same plots from the run folders of a sign-off run (SPEC=build/signoff/pll/spec RUN="...")
plots_from:
	$(if $(SPEC),,$(error SPEC=build/signoff/pll/spec and RUN="sign-off run on commit ..." are needed))
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	$(PYTHON) -m rouleau.plots tuning doc/plots/tuning.png "$(RUN)" \
	  typical=$(SPEC)/osc/typical slow=$(SPEC)/osc/slow fast=$(SPEC)/osc/fast
	$(PYTHON) -m rouleau.plots lock doc/plots/lock.png "$(RUN)" $(SPEC)/loop/typical/loop_early
	$(PYTHON) -m rouleau.plots phase_noise doc/plots/phase_noise.png "$(RUN)" $(SPEC)/model/$(NOISE_CORNER)/phase_noise.txt
	for corner in $(CORNERS); do cp $(SPEC)/model/$$corner/phase_noise.txt doc/records/phase_noise-$$corner.txt || exit 1; done
	$(PYTHON) -m rouleau.pushing supply doc/records/supply_pushing.txt $(SPEC) "$(RUN)" > doc/records/supply_noise.txt.new
	mv doc/records/supply_noise.txt.new doc/records/supply_noise.txt

# ------------------------------------------------------------------------------
# recorded block figures at one corner: doc/records/blocks-CORNER.txt
# ------------------------------------------------------------------------------
BLOCK_BENCHES := pfd_tran divider_tran pump_dc pump_tran pump_cm bias_op opamp_ac filter_ac filter_preset ring_cap ring_tran

records:
	mkdir -p doc/records
	{ echo "# Generated by 'make records CORNER=$(CORNER)' from the schematic benches, default parameters, on commit $$(git rev-parse --short HEAD)."; \
	  echo "# Each line is the figures that 'signoff sim $(CONFIG) BENCH --corner $(CORNER)' printed."; \
	  for bench in $(BLOCK_BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --out $(OUT)/records-$$bench-$(CORNER) | grep "^$$bench " || echo "$$bench $(CORNER): no figures (run failed)"; \
	  done; } > doc/records/blocks-$(CORNER).txt
	cat doc/records/blocks-$(CORNER).txt

# ------------------------------------------------------------------------------
# block benches at the corner crossings: doc/records/crossings.txt
# ------------------------------------------------------------------------------
crossings:
	mkdir -p doc/records
	$(PYTHON) -m rouleau.crossings $(OUT)/crossings doc/records/crossings.txt

# ------------------------------------------------------------------------------
# row margins with every wire load doubled: doc/records/wires.txt
# ------------------------------------------------------------------------------
# WIRES_BENCHES=opamp_ac limits the run to some benches while trying it out.
WIRES_BENCHES ?=

wires:
	mkdir -p doc/records
	$(PYTHON) -m rouleau.wire_margins build/signoff/pll $(OUT)/wires doc/records/wires.txt $(WIRES_BENCHES)

# ------------------------------------------------------------------------------
# ring supply pushing at three corners: doc/records/supply_pushing.txt
# ------------------------------------------------------------------------------
# One ngspice process a corner; make -j2 pushing runs two corners at once.
PUSHING_CORNERS := typical slow fast

pushing: $(addprefix pushing-,$(PUSHING_CORNERS))
	mkdir -p doc/records
	$(PYTHON) -m rouleau.pushing record $(OUT) > $(OUT)/supply_pushing.txt
	cp $(OUT)/supply_pushing.txt doc/records/supply_pushing.txt
	cat doc/records/supply_pushing.txt

pushing-%:
	ROULEAU_PROCESSES=1 ROULEAU_THREADS=1 $(SIGNOFF) sim $(CONFIG) pushing --corner $* -j 1 --out $(OUT)/pushing-$*

# ------------------------------------------------------------------------------
# supply power by block in lock at 3.2 GHz: doc/records/power.txt
# ------------------------------------------------------------------------------
# The bench runs through a configuration written into build/ that adds it to the
# sign-off one, so the sign-off run never sees it. Corners run one after another
# on one ngspice process (about 5 CPU minutes each).
.PHONY: power
POWER_CORNERS := typical slow fast

power:
	mkdir -p build doc/records
	$(PYTHON) -m rouleau.power config build/power.toml
	status=0; for corner in $(POWER_CORNERS); do \
	  ROULEAU_PROCESSES=1 $(SIGNOFF) sim build/power.toml power --corner $$corner -j 1 --out $(OUT)/power-$$corner \
	    || status=1; \
	done; \
	$(PYTHON) -m rouleau.power record doc/records/power.txt \
	  $(foreach corner,$(POWER_CORNERS),$(corner)=$(OUT)/power-$(corner)/spec/power/$(corner)/command.log) \
	  && exit $$status
