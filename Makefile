# lagoon-txclk
#   make sim [RATIO=8|10|12]   the whole transistor loop at tt, started locked, with its phase step
#   make test                  what CI runs: the unit tests beside the whole sign-off run
#   make plots                 the datasheet's plots from the last runs (see tools/)
#   make logic                 the cocotb bench of the RTL and the C bring-up code alone
#   make crossings             the corner crossings, outside CI (doc/design/crossings.md)
#   make layout                the GDS of vco_core (build/gds/vco_core.gds) from its KLayout script
#   make flow                  the logic through the stock OpenROAD flow, its DRC and gate-level reset run (not in CI yet)
#   make acquire               the whole transistor acquisition at tt, N = 8, 10, 12 (not in CI: about 85 minutes on three cores)
#   make settle                the settling run at every corner and N (not in CI: about 15 minutes on 8 cores)
#   make jitter                the jitter estimate at every corner and its phase-noise plot (not in CI: about 25 minutes on five cores)
#   make fits                  the logic bench's fits (tests/cases/fits) remade by the model bench
SHELL := /bin/bash
CONFIG := signoff/txclk.toml
RATIO ?= 12

# an empty or missing HOME gets one of its own under build/ (pip, matplotlib and cocotb write there)
ifeq ($(shell test -n "$$HOME" -a -w "$$HOME" && echo ok),)
export HOME := $(abspath build/home)
$(shell mkdir -p build/home)
endif

# python packages in a venv of the clone, made from requirements.txt when missing; every
# target runs with it first on PATH, so the benches that signoff starts find it too
VENV := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: sim test unit signoff pending plots logic crossings layout layout-rules fits flow acquire settle jitter

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

sim: $(VENV)/ready layout
	@case "$(RATIO)" in 8|10|12) ;; *) echo "make sim: RATIO=$(RATIO) is not a ratio of this PLL (8, 10 or 12)" >&2; exit 2;; esac
	signoff sim $(CONFIG) loop --corner tt --at ratio=$(RATIO)

# The unit tests run beside the sign-off run (one core of eight for about two minutes, which
# CI's time limit needs); their output is printed when both have ended, and either failing
# fails the target.
test: $(VENV)/ready
	@mkdir -p build; rm -f build/unit.rc; \
	( $(PYTHON) -m pytest -q tests > build/unit.log 2>&1; echo $$? > build/unit.rc ) & \
	$(MAKE) --no-print-directory signoff; signoff_rc=$$?; wait; \
	echo "== unit tests (run beside the sign-off run) =="; cat build/unit.log; \
	unit_rc=$$(cat build/unit.rc 2>/dev/null || echo "no exit code"); \
	if [ "$$unit_rc" != 0 ]; then echo "make: the unit tests ended with $$unit_rc" >&2; exit 1; fi; \
	exit $$signoff_rc

unit: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

# The sign-off run: only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing
# item stands on signoff/pending, which is printed first. FAIL or ERROR fails the target.
# vco_core's own configuration (DRC, LVS, extraction, coverage) runs first: it is short, and
# the whole run simulates the same extracted ring.
signoff: pending layout-rules $(VENV)/ready
	@mkdir -p build
	set -o pipefail; signoff run signoff/vco_core.toml 2>&1 | tee build/signoff_vco_core.log
	set -o pipefail; signoff run $(CONFIG) 2>&1 | tee build/signoff.log
	@for log in build/signoff_vco_core.log build/signoff.log; do \
	  verdict=$$(tail -n 1 $$log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: sign-off ($$log) ended: $$verdict" >&2; exit 1;; esac; \
	done

pending:
	@echo "== signoff/pending: what is not met or not built yet =="
	@cat signoff/pending
	@echo "== end of signoff/pending =="

# From the last whole sign-off run (make test): plots and the README's generated tables (the
# phase-noise plot is make jitter's).
RUN := build/signoff/txclk
plots: $(VENV)/ready
	$(PYTHON) tools/plot_tuning.py $(RUN)/spec/vco/tt_temp_-40/tuning.csv $(RUN)/spec/vco/tt_temp_125/tuning.csv -o doc/plots/tuning_tt.png
	$(PYTHON) tools/plot_step.py $(RUN)/spec/loop/tt_ratio_12/step.txt --title "tt, N = 12" -o doc/plots/step_tt_n12.png
	$(PYTHON) tools/results.py $(RUN)
	$(PYTHON) tools/bench_times.py $(RUN)/spec
	$(PYTHON) tools/datasheet.py $(RUN)/report.json --label "whole run of $$(git rev-parse --short HEAD)"

logic: $(VENV)/ready
	signoff sim $(CONFIG) logic --corner tt

# The logic bench's fits from the present blocks: the model bench at tt, ss, ff and the crossed
# corner ss_bcs (ss devices, best-case passives, 1.14 V, 125 C; the configuration that
# benches/crossings.sh writes) with every band measured across the window
# (TXCLK_FIT_BANDS=all), the four runs side by side on one core each; each fit is copied with
# the hashes of the analog sources it was made from (tests/test_fits.py checks them). signoff sim
# exits 1 when a row is missed, which leaves the fit good; tools/fits.py refuses a fit older
# than the run or a bench that failed (model_error.txt), and the target fails.
FIT_CORNERS := tt ss ff ss_bcs
FIT_OUT := build/fits
fits: layout $(VENV)/ready
	@benches/crossings.sh --config
	@mkdir -p $(FIT_OUT); touch build/fits.stamp
	@for c in $(FIT_CORNERS); do \
	  config=$(CONFIG); [ $$c = ss_bcs ] && config=build/crossings/crossings.toml; \
	  TXCLK_FIT_BANDS=all signoff sim $$config model --corner $$c -j 1 --out $(FIT_OUT)/$$c \
	    > $(FIT_OUT)/$$c.log 2>&1 < /dev/null & \
	done; wait
	@set -e; for c in $(FIT_CORNERS); do \
	  $(PYTHON) tools/fits.py $$c $(FIT_OUT)/$$c/spec/model/$$c build/fits.stamp; \
	done

# The whole transistor acquisition (rows acquire and cosim_lock_rise; signoff/outside.toml), outside
# the whole run: its three runs at tt, one core each, about 85 minutes (the one at N = 8 holds the
# d_cosim deck). The plot of the acquisition is made from its run at N = 12 (signoff names the
# folder of a ratio given on the command line tt_ratio_12.0).
ACQ := build/acquire
acquire: layout $(VENV)/ready
	signoff sim signoff/outside.toml acquire --corner tt --at ratio=8,10,12 -j 3 --out $(ACQ)
	$(PYTHON) tools/plot_acquire.py $$(ls -d $(ACQ)/spec/acquire/tt_ratio_12*) -o doc/plots/acquire_tt_n12.png

# Row settle at every corner and N (signoff/outside.toml), outside the whole run: 15 runs of 7 to
# 10 minutes.
settle: layout $(VENV)/ready
	signoff sim signoff/outside.toml settle --out build/settle

# Rows jitter and jitter_stretch at every corner (signoff/outside.toml), outside the whole run:
# five runs of about 25 minutes; the phase-noise plot from the run at tt and the datasheet's
# jitter table.
JIT := build/jitter
jitter: layout $(VENV)/ready
	signoff sim signoff/outside.toml jitter -j 5 --out $(JIT)
	$(PYTHON) tools/plot_phase_noise.py $(JIT)/spec/jitter/tt/jitter_pn.json --ratio 12 --title "tt, N = 12" -o doc/plots/phase_noise_tt_n12.png
	$(PYTHON) tools/datasheet.py $(JIT) --only jitter --label "jitter run of $$(git rev-parse --short HEAD) (make jitter)"

# the logic's flow, its DRC and the gate-level reset run (flow/flow.py in build/flow; about 37 minutes)
flow: $(VENV)/ready
	$(PYTHON) flow/flow.py --out build/flow

crossings: $(VENV)/ready
	benches/crossings.sh

# The kit's Python carries the klayout module (the venv does not); the script loads SG13_dev
# itself. Without PYTHON_EXE, KLayout's own batch mode runs it with the kit's klayout folder.
layout:
	@mkdir -p build/gds
	if [ -n "$$PYTHON_EXE" ]; then $$PYTHON_EXE layout/vco_core.py; \
	else KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/vco_core.py; fi
	@test -s build/gds/vco_core.gds || { echo "make layout: build/gds/vco_core.gds was not written" >&2; exit 1; }

# the kit's wide-line spacing rules
# Check M1.e, M1.f, Mn.e and Mn.f here: the kit's KLayout deck, which signoff's DRC runs, gives
# no marker for them between two lines of one metal.
layout-rules: layout
	@test -n "$$PYTHON_EXE" || { echo "make layout-rules: PYTHON_EXE (a Python with klayout.db) is not set" >&2; exit 1; }
	$$PYTHON_EXE tools/layout_rules.py build/gds/vco_core.gds vco_core
