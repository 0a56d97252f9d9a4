# ==============================================================================
# Makefile: rouleau-clock benches, tests and sign-off
# ==============================================================================
CONFIG  ?= signoff/pll.toml
CORNER  ?= typical
OUT     ?= build/sim
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BENCHES := osc loop ring_tran pfd_tran divider_tran pump_dc pump_tran bias_op \
           opamp_ac filter_ac filter_preset loop_behavioural

.PHONY: all setup test unit signoff main plots $(BENCHES)

all: test

# ------------------------------------------------------------------------------
# set-up
# ------------------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy pytest

# ------------------------------------------------------------------------------
# main job: the whole transistor loop at typical, and its results table
# ------------------------------------------------------------------------------
main: setup
	$(SIGNOFF) sim $(CONFIG) loop --corner typical --out build/main
	cat build/main/spec/table.md

# ------------------------------------------------------------------------------
# tests: measurement code, then every configuration signed off whole
# ------------------------------------------------------------------------------
test: setup unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# one bench at one corner: make osc CORNER=slow
# ------------------------------------------------------------------------------
$(BENCHES):
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(CORNER) --out $(OUT)/$@-$(CORNER)

# ------------------------------------------------------------------------------
# datasheet plots, from the oscillator bench at three corners and the loop
# ------------------------------------------------------------------------------
plots:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib
	for corner in typical slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) osc --corner $$corner --out $(OUT)/osc-$$corner || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) loop --corner typical --out $(OUT)/loop-typical
	$(PYTHON) -m rouleau.plots tuning doc/plots/tuning.png \
	  typical=$(OUT)/osc-typical/spec/osc/typical slow=$(OUT)/osc-slow/spec/osc/slow fast=$(OUT)/osc-fast/spec/osc/fast
	$(PYTHON) -m rouleau.plots lock doc/plots/lock.png $(OUT)/loop-typical/spec/loop/typical
