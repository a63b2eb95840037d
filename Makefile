PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/rtl.mk

.PHONY: all gmid test top signoff calibration-slow dnl comparator noise clean

all: rtl gmid

# gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the three corners
gmid:
	$(PYTHON) -m mistrim.gmid build --out build/gmid

test: rtl
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory tb

# whole circuit at the typical corner
top: rtl
	$(SIGNOFF) sim signoff/mistrim.toml top --corner tt

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# one calibration run at the slow corner, timed
calibration-slow: rtl
	time $(SIGNOFF) sim signoff/mistrim.toml cal --corner slow

# sweeps too long for CI; each prints its figures and leaves them in build/signoff/sweeps.sim.*
dnl: rtl
	for corner in tt slow fast; do $(SIGNOFF) sim benches/sweeps.toml dnl --corner $$corner --samples 0 -j 1; done

comparator:
	for corner in tt slow fast; do $(SIGNOFF) sim benches/sweeps.toml comparator --corner $$corner --samples 0 -j 1; done

noise:
	for corner in tt slow fast; do $(SIGNOFF) sim benches/sweeps.toml noise --corner $$corner --samples 0 -j 1; done

clean:
	rm -rf build
