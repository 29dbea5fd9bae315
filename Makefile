# ----------------------------------------------------------------------------
# Makefile  Adaptive ring clock generator
# ----------------------------------------------------------------------------

PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIG  := signoff/clockgen.toml
TYPICAL := tt_0p70v_25c
LOOP    := build/signoff/clockgen.sim.loop/spec/loop/$(TYPICAL)

include rtl/rtl.mk

.PHONY: all loop loop-whole cold-start-plot test unit signoff ring droop counter flow wire-study crossings droop-study noise-plot clean

# ----------------------------------------------------------------------------
# Main job: closed loop at typical with its lock transient
# ----------------------------------------------------------------------------
all: loop

# signoff sim exits non-zero while the loop bench prints no model agreement,
# so the lock figures themselves decide whether this job passed
LOCKED := ^(unlocked_cycles|count_errors|wrong_sign|code_errors) = 0$$

loop:
	-$(SIGNOFF) sim $(CONFIG) loop --corner $(TYPICAL)
	$(PYTHON) bench/plot_lock.py $(LOOP)/settle_acquire.log build/lock_transient.png \
	  "Acquisition at 3.0 GHz, model fitted at typical (loop bench, settle_acquire)"
	@echo "lock transient: build/lock_transient.png"
	@test "$$(grep -cE '$(LOCKED)' $(LOOP)/command.log)" = 4 \
	  || { echo "loop: not locked, see $(LOOP)/command.log"; exit 1; }
	@echo "loop: locked, with no count error, wrong sign or code error"

# whole transistor deck from presets through lock and the hold window, about
# an hour of CPU, outside CI
WHOLE := build/signoff/clockgen.sim.loop_whole/spec/loop_whole/$(TYPICAL)

loop-whole:
	-$(SIGNOFF) sim $(CONFIG) loop_whole --corner $(TYPICAL)
	$(PYTHON) bench/plot_lock.py $(WHOLE)/whole_log.txt doc/lock_transient.png \
	  "Lock at 3.0 GHz, whole transistor deck, typical corner (make loop-whole)"
	@test "$$(grep -cE '$(LOCKED)' $(WHOLE)/command.log)" = 4 \
	  || { echo "loop-whole: not locked, see $(WHOLE)/command.log"; exit 1; }

# cold start of the model at typical: search, trim and lock at 3.0 GHz
COLD := build/cold

cold-start-plot:
	@mkdir -p $(COLD)
	$(IVERILOG) -g2012 -s model_run -o $(COLD)/model_run.vvp $(RTL_SRCS) $(sort $(wildcard model/*.sv))
	cd $(COLD) && $(VVP) -n model_run.vvp +params=../../model/params_typical.txt \
	  +log=cold.log +target=768 +cycles=4600 > cold.out
	$(PYTHON) bench/plot_lock.py $(COLD)/cold.log doc/cold_start.png \
	  "Cold start at 3.0 GHz, model at typical (make cold-start-plot)"

# phase noise by source at typical, from a jitter bench run
JITTER := build/signoff/clockgen.sim.jitter/spec/jitter/$(TYPICAL)

noise-plot:
	-$(SIGNOFF) sim $(CONFIG) jitter --corner $(TYPICAL)
	$(PYTHON) bench/plot_noise.py $(JITTER)/phase_noise.txt doc/phase_noise.png \
	  "Phase noise at the leaf by source, typical, estimate (make noise-plot)"

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
test: unit rtl-test

unit:
	$(PYTHON) -m pytest -q tests

# ----------------------------------------------------------------------------
# Sign-off, whole, with the list of what is still open
# ----------------------------------------------------------------------------
signoff:
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	@echo "-------------------------"
	$(SIGNOFF) run $(CONFIG)

# ----------------------------------------------------------------------------
# Studies outside CI
# ----------------------------------------------------------------------------
# Every bench at every corner with the wire estimate doubled, and each block's
# shortest bench at the crossings of the supply, temperature and capacitor
# ranges. Each run keeps its own folder under build/study; bench/study.py
# wires BASE and bench/study.py crossings print the tables.
STUDY_JOBS ?= 8

wire-study:
	$(PYTHON) bench/study.py run wires --parallel $(STUDY_JOBS)

crossings:
	$(PYTHON) bench/study.py run crossings --parallel $(STUDY_JOBS)

# The model bench's droops at every target and 16 places over the phase
# sweep, on the parameters of a model bench run (PARAMS=.../params.txt)
droop-study:
	@test -n "$(PARAMS)" || { echo "droop-study needs PARAMS=<params.txt of a model bench run>"; exit 1; }
	$(PYTHON) bench/study.py droops $(PARAMS) build/study/droops --parallel $(STUDY_JOBS)

# single benches at typical, for design work
ring droop counter:
	$(SIGNOFF) sim $(CONFIG) $@ --corner $(TYPICAL)

# the stock OpenROAD flow of the logic on four threads, about half an hour
flow:
	$(SIGNOFF) sim $(CONFIG) flow

clean:
	rm -rf build
