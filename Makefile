CONFIG := signoff/moisa.toml
CORNER ?= tt
VENV   := build/venv
PYTHON := $(VENV)/bin/python

# benches run python3 from the path, so the environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: setup build rtl test unit signoff main dco settle loop model plots clkmux-sweep clean \
	divider-sweep pfd-sweep settle-fold-check loop-checks loop-drift loop-halving dco-checks duty-halving detector-halving

setup: $(VENV)/ok

$(VENV)/ok: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

build: setup rtl

rtl: build/rtl/moisa_logic.vvp build/rtl/lint.ok build/rtl/synth.ok

build/rtl/moisa_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s moisa_logic -o $@ $(RTL)

build/rtl/lint.ok: $(RTL)
	mkdir -p build/rtl
	verilator --lint-only -Wall --top-module moisa_logic $(RTL)
	touch $@

build/rtl/synth.ok: $(RTL)
	mkdir -p build/rtl
	yosys -q -p "read_slang $(RTL); synth -top moisa_logic; stat" > build/rtl/synth.log
	touch $@

unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

# the unit tests take about a minute of one core, so they run beside the sign-off run
test: build
	$(MAKE) --no-print-directory -j2 unit signoff

# main job at one corner: tuning curves, model and lock transient, the three benches side by side
main: build
	$(MAKE) --no-print-directory -j3 dco model settle
	$(MAKE) --no-print-directory plots

dco settle loop model: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

plots:
	mkdir -p doc/plots
	cp build/signoff/moisa.sim.dco/spec/dco/$(CORNER)/dco_tuning.png doc/plots/
	cp build/signoff/moisa.sim.model/spec/model/$(CORNER)/model_startup.png doc/plots/
	cp build/signoff/moisa.sim.model/spec/model/$(CORNER)/model_phase_noise.png doc/plots/
	cp build/signoff/moisa.sim.settle/spec/settle/$(CORNER)/settle_lock.png doc/plots/

# returning reference swept around force_dco at ss_hot, on the multiplexer of CLKMUX_BEFORE
# (the last one whose reference leg raced the close latch) and on this one; about 40 minutes
CLKMUX_BEFORE ?= dfe74fd
SWEEP := build/clkmux_sweep

clkmux-sweep: build
	rm -rf $(SWEEP)
	mkdir -p $(SWEEP)
	git show $(CLKMUX_BEFORE):spice/clkmux.sp > $(SWEEP)/clkmux_before.sp
	MOISA_CLKMUX_BEFORE=$(CURDIR)/$(SWEEP)/clkmux_before.sp signoff sim $(CONFIG) clkmux --corner ss_hot --out $(SWEEP)/run
	cp $(SWEEP)/run/spec/clkmux/ss_hot/clkmux_sweep.txt $(SWEEP).txt
	cat $(SWEEP).txt

# whole sweeps of the divider and detector benches and the settling fit's fold check at
# CORNER, CI running only their points of least margin; the printed figures are kept in
# build/TARGET_CORNER.txt, failures included
divider-sweep pfd-sweep settle-fold-check: build
	rm -rf build/$@_$(CORNER)
	$(RECORD_$@) signoff sim $(CONFIG) $(BENCH_$@) --corner $(CORNER) --out build/$@_$(CORNER); \
	status=$$?; \
	cp build/$@_$(CORNER)/spec/$(BENCH_$@)/$(CORNER)/command.log build/$@_$(CORNER).txt || exit 1; \
	cat build/$@_$(CORNER).txt; \
	grep -q "$(SHOWN_$@)" build/$@_$(CORNER).txt || { echo "$@: no $(SHOWN_$@) line"; exit 1; }; \
	exit $$status

BENCH_divider-sweep := divider
RECORD_divider-sweep := MOISA_DIVIDER_SWEEP=full
SHOWN_divider-sweep := ^power_uw =
BENCH_pfd-sweep := pfd
RECORD_pfd-sweep := MOISA_PFD_SWEEP=full
SHOWN_pfd-sweep := ^sweep_points = 31$$
BENCH_settle-fold-check := settle
RECORD_settle-fold-check := MOISA_SETTLE_FOLD_CHECK=1
SHOWN_settle-fold-check := ^fit_fold_error_fs =

# Method checks of the loop bench at tt, each recorded in build/NAME.txt: the folded deck
# against the written-out one, the open run at the start code over 100 ns with the bias
# started unsettled and settled, and the whole bench on a forced step of 0.25 ps. The first
# two print none of the loop's rows, so signoff's exit is ignored and the bench's own verdict
# file decides.
loop-checks loop-drift: build
	rm -rf build/$(subst -,_,$@) build/$(subst -,_,$@).txt
	-MOISA_LOOP_METHOD=$(subst loop-,,$@) signoff sim $(CONFIG) loop --corner tt --out build/$(subst -,_,$@) \
		> build/$(subst -,_,$@).log 2>&1
	test -f build/$(subst -,_,$@)/spec/loop/tt/loop_run/$(subst -,_,$@).txt || (cat build/$(subst -,_,$@).log; exit 1)
	cat build/$(subst -,_,$@)/spec/loop/tt/command.log build/$(subst -,_,$@)/spec/loop/tt/loop_run/$(subst -,_,$@).txt \
		> build/$(subst -,_,$@).txt
	cat build/$(subst -,_,$@).txt

loop-halving: build
	rm -rf build/loop_halving build/loop_halving.txt
	MOISA_WINDOW_STEP_PS=0.25 signoff sim $(CONFIG) loop --corner tt --out build/loop_halving > build/loop_halving.txt 2>&1 \
		|| (cat build/loop_halving.txt; exit 1)
	cat build/loop_halving.txt

# method checks of bench dco at every corner: folded against written-out deck, and the
# counters against the kit inverters that stand in for them; about 1 minute a corner
CHECK_CORNERS := tt ss_hot ff_cold
DCO_CHECKS := build/dco_checks

dco-checks: build
	rm -rf $(DCO_CHECKS) $(DCO_CHECKS).txt
	set -e; for corner in $(CHECK_CORNERS); do \
	  signoff sim $(CONFIG) dco_checks --corner $$corner --out $(DCO_CHECKS)/$$corner; \
	  sed -n 's/^/'$$corner' /p' $(DCO_CHECKS)/$$corner/spec/dco_checks/$$corner/command.log >> $(DCO_CHECKS).txt; \
	done
	cat $(DCO_CHECKS).txt

# duty bench at tt and ss_hot on its own step and on half of it; about 20 minutes of one core
HALVING_CORNERS := tt ss_hot
HALVING := build/duty_halving

duty-halving: build
	rm -rf $(HALVING) $(HALVING).txt
	set -e; for corner in $(HALVING_CORNERS); do \
	  signoff sim $(CONFIG) duty --corner $$corner --out $(HALVING)/$$corner/step; \
	  MOISA_WINDOW_STEP_PS=0.5 signoff sim $(CONFIG) duty --corner $$corner --out $(HALVING)/$$corner/half; \
	done
	$(PYTHON) -m benches.duty_halving $(HALVING) $(HALVING_CORNERS) | tee $(HALVING).txt

# the detector's trips at tt with the forced window step at 0.5 and at 0.25 ps, one run after the
# other on one core; about 13 minutes
DETECTOR_HALVING := build/detector_halving

detector-halving: build
	rm -rf $(DETECTOR_HALVING)
	MOISA_WORKERS=1 signoff sim $(CONFIG) detector --corner tt --out $(DETECTOR_HALVING)/step_0.5
	MOISA_WORKERS=1 MOISA_WINDOW_STEP_PS=0.25 signoff sim $(CONFIG) detector --corner tt --out $(DETECTOR_HALVING)/step_0.25
	$(PYTHON) -m benches.detector halving $(DETECTOR_HALVING)/step_0.5/spec/detector/tt/command.log \
		$(DETECTOR_HALVING)/step_0.25/spec/detector/tt/command.log > $(DETECTOR_HALVING).txt || (cat $(DETECTOR_HALVING).txt; false)
	cat $(DETECTOR_HALVING).txt

clean:
	rm -rf build
