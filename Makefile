PYTHON  ?= python3
SIGNOFF ?= signoff
OPENVAF ?= openvaf
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk

.PHONY: all model gmid layout layout-plot test top signoff calibration-slow dnl-low comparator noise crossings calibrated-steps held-trim flow clean

all: rtl model gmid layout

# Verilog-A models
MODELS := $(patsubst model/%.va,build/model/%.osdi,$(wildcard model/*.va))

model: $(MODELS)

build/model/%.osdi: model/%.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# drawn ladder core
layout:
	$(PYTHON) -c "import gdstk" 2>/dev/null || $(PYTHON) -m pip install --quiet gdstk
	$(PYTHON) layout/ladder.py build/gds/ladder.gds

layout-plot: layout
	$(PYTHON) layout/plot.py build/gds/ladder.gds doc/ladder_layout.png

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the three corners
gmid:
	$(PYTHON) -m mistrim.gmid build --out build/gmid

test: rtl
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory tb

# controller through the kit's stock OpenROAD flow, from a clean run folder
flow:
	rm -rf build/flow
	flow/run.sh build/flow

# whole circuit at the typical corner
top: rtl model layout
	$(SIGNOFF) sim signoff/mistrim.toml top --corner tt

signoff: rtl model layout
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# one calibration run at the slow corner, timed
calibration-slow: rtl model layout
	time $(SIGNOFF) sim signoff/mistrim.toml cal --corner slow

# runs outside CI; each prints its figures and leaves them under build/
# the low range's DNL over the dnl row's 20 seeds at tt and slow (CI runs it at fast)
dnl-low: rtl model layout
	for corner in tt slow; do $(SIGNOFF) sim signoff/mistrim.toml dnl --corner $$corner \
		--at low_range=1 --at hold=1.25u --out build/dnl_low_$$corner; done

comparator: layout
	for corner in tt slow fast; do $(SIGNOFF) sim benches/sweeps.toml comparator --corner $$corner --samples 0 -j 1; done

noise: layout
	for corner in tt slow fast; do $(SIGNOFF) sim benches/sweeps.toml noise --corner $$corner --samples 0 -j 1; done

# each block's shortest bench at the crossings of the supply and temperature ranges, one run at a time;
# each calibration at 1.08 V (the slow corner and three crossings) gives the trims of the step and
# headroom runs there; headroom prints the buffer's gain at the calibrated code 255
CROSSINGS := fast_low_supply fast_low_supply_wcs typical_low_supply slow_high_supply
CALIBRATED := slow fast_low_supply fast_low_supply_wcs typical_low_supply
EXTREMES := fast_low_supply_wcs slow_high_supply
CROSSINGS_OUT := build/crossings

crossings: rtl layout
	@mkdir -p $(CROSSINGS_OUT); status=0; \
	run() { name=$$1; shift; echo "$(SIGNOFF) sim benches/crossings.toml $$* -j 1"; \
		$(SIGNOFF) sim benches/crossings.toml "$$@" -j 1 --out $(CROSSINGS_OUT)/$$name \
			> $(CROSSINGS_OUT)/$$name.txt 2>&1 || status=1; \
		cat $(CROSSINGS_OUT)/$$name.txt; }; \
	for corner in $(CROSSINGS); do \
		for bench in loop step comparator; do run $$bench.$$corner $$bench --corner $$corner; done; \
	done; \
	for corner in $(EXTREMES); do \
		run dnl.$$corner dnl --corner $$corner --samples 0; \
		run xtalk.$$corner xtalk --corner $$corner; \
	done; \
	run headroom.fast_low_supply_wcs headroom --corner fast_low_supply_wcs --at trim=10; \
	for corner in $(CALIBRATED); do \
		run cal.$$corner cal --corner $$corner --samples 0; \
		log="$(CROSSINGS_OUT)/cal.$$corner/spec/cal/*/run.log"; \
		high=$$(sed -n 's/^trim_high = //p' $$log); low=$$(sed -n 's/^trim_low = //p' $$log); \
		run step_calibrated.$$corner step_calibrated --corner $$corner \
			--at trim_high=$$high --at trim_low=$$low; \
		run headroom.$${corner}_cal headroom --corner $$corner --at trim=$$high; \
	done; \
	exit $$status

# host steps to and from code 255 after calibration over 20 seeds, at the 1.08 V corners that
# CI does not run (CI runs fast_low_supply)
CALIBRATED_STEPS := fast_low_supply_wcs typical_low_supply slow

calibrated-steps: rtl layout
	@status=0; for corner in $(CALIBRATED_STEPS); do \
		$(SIGNOFF) sim benches/crossings.toml cal_step --corner $$corner \
			--out build/calibrated_steps/$$corner || status=1; \
	done; exit $$status

# host steps at 85 C with the trim that a search at -20 C and 1.08 V left, without mismatch and
# over 20 seeds, at the slow corner and at ff with rppd and MIM bcs
HELD_TRIM := slow fast_cold_low_supply

held-trim: rtl layout
	@status=0; for corner in $(HELD_TRIM); do \
		for samples in 0 20; do \
			$(SIGNOFF) sim benches/crossings.toml held_trim --corner $$corner --samples $$samples \
				--out build/held_trim/$$corner.$$samples || status=1; \
		done; \
	done; exit $$status

clean:
	rm -rf build
