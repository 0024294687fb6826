CONFIGS := $(filter-out %.limits.toml %/corners.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all sim test measure-test signoff pending lo-sweep ifbuf-sweep injector-sweep clean

all: test

# conversion gain of the whole channel at typical
sim:
	$(SIGNOFF) sim signoff/susfmtia.toml conversion --corner typical --out build/sim

measure-test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: measure-test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

# block runs kept outside CI, results recorded in doc/
lo-sweep:
	$(SIGNOFF) sim signoff/susfmtia.toml lo_sweep --corner typical --at loamp=0.2,0.4,0.6 --out build/lo_sweep | tee build/lo_sweep_amplitude.log
	$(SIGNOFF) sim signoff/susfmtia.toml lo_sweep -j $(JOBS) --corner typical,slow,fast,slow_cold,fast_hot --out build/lo_sweep | tee build/lo_sweep_corners.log

ifbuf-sweep:
	$(SIGNOFF) sim signoff/susfmtia.toml ifbuf_ac -j $(JOBS) --corner typical,slow,fast,slow_cold,fast_hot --out build/ifbuf | tee build/ifbuf_corners.log

injector-sweep:
	$(SIGNOFF) sim signoff/susfmtia.toml injector_dc -j $(JOBS) --corner typical,slow,fast,slow_cold,fast_hot --out build/injector | tee build/injector_corners.log

clean:
	rm -rf build
