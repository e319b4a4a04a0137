# magpie-wake build and checks

PYTHON ?= python3
CORNER ?= tt

JOBS ?= 2

.PHONY: all rtl layout test wake-tt logic flow signoff plots step-check low-threshold-tt cal-30 startup-cm startup-crossings aggressors clean

all: rtl layout

# Controller for co-simulation
rtl:
	$(MAKE) -C rtl all

# Preamplifier and trim DAC layout, GDS in build/layout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/preamp.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	grep '^layout:' build/layout.log
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/extract.log 2>&1 || (tail -20 build/extract.log; exit 1)
	grep '^extract:' build/extract.log
	$(PYTHON) layout/merge.py build/layout/trimdac.flat.spice cells/trimdac.spice build/layout/trimdac.spice
	$(PYTHON) layout/merge.py build/layout/preamp.flat.spice cells/preamp.spice build/layout/preamp.spice

# Measurement and model tests
test: rtl
	$(PYTHON) -m pytest -q tests

# One wake run at one corner without mismatch, 100 mVppd trapezoid at mid-rail
# signoff sim judges every wake row at this one setting, so its exit status means nothing here; the run's own
# figures are printed from its folder, and a run that gave none fails.
WAKE_RUN = build/wake-$(CORNER)
wake-tt: all
	@echo "wake: one run at $(CORNER), 100 mVppd at mid-rail (about a minute; log in $(WAKE_RUN).log)"
	@signoff sim signoff/wakerx.toml wake --corner $(CORNER) --samples 0 --at cmsel=0.5 --at vppd=0.1 \
		--at shape=0 --at shift=0 --at ripple=0 --at cmstep=0 -j 1 --out $(WAKE_RUN) > $(WAKE_RUN).log 2>&1 || true
	@grep -hE '^(wake_ns|wake_count|cal_cycles|idle_ua) = ' $(WAKE_RUN)/spec/wake/*/post.log \
		|| (tail -20 $(WAKE_RUN).log; echo "wake: the run gave no figures"; exit 1)

# Controller testbenches, and its place and route with timing and power
logic:
	signoff sim signoff/wakerx.toml logic

flow:
	signoff sim signoff/wakerx.toml flow

# Whole sign-off
signoff: rtl
	signoff run signoff/wakerx.toml

# Time step of the benches with the controller: each case at the bench's largest step and at half of it, and at
# a fine step with ngspice's truncation tolerance of 1 for XSPICE devices; every figure must agree with the
# finest run of its case. Several minutes of JOBS cores.
STEP_RUN = build/step
IDLE = --at shape=0 --at shift=0 --at ripple=0 --at cmstep=0

# name, bench, corner, samples, settings, fine step
define step_case
	-signoff sim signoff/wakerx.toml $(2) --corner $(3) --samples $(4) $(5) --at tmax=200p,400p --at truncation=7 \
		-j $(JOBS) --out $(STEP_RUN)/$(1) > $(STEP_RUN)/$(1).log 2>&1
	-signoff sim signoff/wakerx.toml $(2) --corner $(3) --samples $(4) $(5) --at tmax=$(6) --at truncation=1 \
		-j $(JOBS) --out $(STEP_RUN)/$(1)-fine > $(STEP_RUN)/$(1)-fine.log 2>&1
endef

step-check: all
	mkdir -p $(STEP_RUN)
	$(call step_case,sine,wake,ss_cold,4,$(IDLE) --at cmsel=0 --at vppd=0.1 --at shape=1,50p)
	$(call step_case,quiet,wake,ff_hot,2,$(IDLE) --at cmsel=1 --at vppd=0.04,50p)
	$(call step_case,ripple,wake,ff_hot,0,$(IDLE) --at cmsel=0 --at vppd=0 --at ripple=0.05 --at shift=2.5n,50p)
	$(call step_case,cmstep,wake,tt,0,$(IDLE) --at cmsel=0.25 --at vppd=0 --at cmstep=0.2,50p)
	$(call step_case,startup,startup,tt,3,,100p)
	$(call step_case,calibration,offset,ss_cold,4,--at cmsel=0,100p)
	$(PYTHON) -m measure.step_compare $(STEP_RUN)/*/

# The trapezoid threshold's mismatch rows at tt as well as ff_hot: at the highest common mode the two corners lie
# within 5 % of each other, and CI runs ff_hot only, within its CPU time. The model's runs also give the idle
# margin at tt. signoff sim judges every row of the bench at these settings, so only the rows named here are
# printed, and the target fails where one of them was not measured. About ten core-minutes.
LOW_RUN = build/low-threshold-tt
low-threshold-tt: all
	mkdir -p $(LOW_RUN)
	-signoff sim signoff/wakerx.toml model --corner tt --samples 10 --at cmsel=1 --at transistors=0 \
		-j $(JOBS) --out $(LOW_RUN)/model > $(LOW_RUN)/model.log 2>&1
	-signoff sim signoff/wakerx.toml wake --corner tt --samples 10 --at cmsel=1 --at vppd=0.04 $(IDLE) \
		-j $(JOBS) --out $(LOW_RUN)/wake > $(LOW_RUN)/wake.log 2>&1
	grep -E '^row model_threshold_trapezoid_mismatch, (met|missed) ' $(LOW_RUN)/model.log
	grep -E '^row model_threshold_trapezoid_3sigma, (met|missed) ' $(LOW_RUN)/model.log
	grep -E '^row idle_margin_sigma, (met|missed) ' $(LOW_RUN)/model.log
	grep -E '^row nowake_40mvppd_mismatch_high_cm, (met|missed) ' $(LOW_RUN)/wake.log

# Thirty samples of the calibration at ss_cold and mid-rail, where its code error is largest, outside CI. signoff
# sim judges every offset row at this one setting, so only the offset and code rows are printed, and the target
# fails where one of them was not measured. About ten core-minutes.
CAL_RUN = build/cal-30
cal-30: all
	mkdir -p $(CAL_RUN)
	-signoff sim signoff/wakerx.toml offset --corner ss_cold --samples 30 --at cmsel=0.5 \
		-j $(JOBS) --out $(CAL_RUN)/offset > $(CAL_RUN)/offset.log 2>&1
	grep -E '^row offset_trimmed, (met|missed) ' $(CAL_RUN)/offset.log
	grep -E '^row offset_trimmed_3sigma, (met|missed) ' $(CAL_RUN)/offset.log
	grep -E '^row offset_untrimmed, measured ' $(CAL_RUN)/offset.log
	grep -E '^row calibration_code_error, (met|missed) ' $(CAL_RUN)/offset.log

# The start-up bench without mismatch at the common modes that CI does not run, from the lowest through the
# hand-over band to the highest, at every corner. signoff sim judges the start-up rows on mismatch samples only,
# so the target prints each run's figures (code_change, wake_count, burst_wake_ns, cal_fail, balance_done_mv),
# and fails where a run printed none. 21 runs, about 60 core-minutes.
STARTUP_RUN = build/startup-cm
startup-cm: all
	mkdir -p $(STARTUP_RUN)
	-signoff sim signoff/wakerx.toml startup --corner tt,ss_cold,ff_hot --samples 0 --at cmsel=0,0.1,0.2,0.3,0.4,0.65,1 \
		-j $(JOBS) --out $(STARTUP_RUN) > $(STARTUP_RUN).log 2>&1
	grep -E '^startup (tt|ss_cold|ff_hot) cmsel=.*burst_wake_ns=' $(STARTUP_RUN).log
	test $$(grep -cE '^startup (tt|ss_cold|ff_hot) cmsel=.*burst_wake_ns=' $(STARTUP_RUN).log) -eq 21

# The start-up bench without mismatch at the twelve crossings of 1.62 and 1.98 V with 0 and 100 C at tt, ss and
# ff, with the idle line at the lowest and highest common modes and at five points through the preamplifier's
# hand-over band. benches/crossings.toml holds the rows it judges; the target prints each run's figures and every
# row's verdict, and fails where a row missed or a run printed no figures. 108 runs, about 230 core-minutes.
CROSSING_STARTUP_RUN = build/startup-crossings
CROSSINGS = tt_cold_low,tt_cold_high,tt_hot_low,tt_hot_high,ss_cold_low,ss_cold_high,ss_hot_low,ss_hot_high,ff_cold_low,ff_cold_high,ff_hot_low,ff_hot_high
startup-crossings: all
	mkdir -p $(CROSSING_STARTUP_RUN)
	-signoff sim benches/crossings.toml startup --corner $(CROSSINGS) --samples 0 --at cmsel=0,0.1,0.2,0.25,0.3,0.35,0.4,0.65,1 \
		-j $(JOBS) --out $(CROSSING_STARTUP_RUN) > $(CROSSING_STARTUP_RUN).log 2>&1
	grep -E '^startup [a-z_]+ cmsel=' $(CROSSING_STARTUP_RUN).log
	grep -E '^row (startup|crossing_startup_[a-z]+), ' $(CROSSING_STARTUP_RUN).log
	test $$(grep -cE '^startup [a-z_]+ cmsel=.*handover_ns=.*burst_wake_ns=' $(CROSSING_STARTUP_RUN).log) -eq 108
	! grep -E '^row (startup|crossing_startup_[a-z]+), (missed|not measured)' $(CROSSING_STARTUP_RUN).log

# Smallest 10 MHz supply ripple and idle common-mode step that wake the part, at every corner of the limits
# file: four spaced levels, then four bisection steps below the first that wakes; at each level the step runs
# at eight idle common modes, two at a time, until one wakes. On the circuits of commit f6c9fa2 it made 144 wake
# runs in 156 core-minutes; the summary is in build/aggressors/summary.txt.
AGGRESSOR_RUN = build/aggressors
aggressors: all
	$(PYTHON) -m measure.aggressors -j $(JOBS) --out $(AGGRESSOR_RUN)

# Datasheet plots: simulations in build/plots, the offset plot from the last signoff run
plots: rtl
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
