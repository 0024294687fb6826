CONFIGS := $(filter-out %.limits.toml %/corners.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff
PYTHON ?= python3
JOBS ?= $(shell nproc)

KIT := $(PDK_ROOT)/ihp-sg13g2
KLAYOUT_PATH ?= $(KIT)/libs.tech/klayout

.PHONY: all pdk gds extract plots sim test measure-test signoff pending lo-sweep ifbuf-sweep injector-sweep rated crossings core-tails model-params two-tone curves results k1-sweep gain-supply quad-window flow clean

all: test

# conversion gain of the whole channel at typical
sim: extract
	$(SIGNOFF) sim signoff/susfmtia.toml conversion --corner typical --out build/sim

measure-test:
	$(PYTHON) -m pytest -q tests

# the sequencer for the testmode deck's d_cosim
build/cosim/sequencer.vvp: rtl/sequencer.sv tb/sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s sequencer_cosim -o $@ $^

# KLayout hides the layout script's own message and returns 0 when the kit is missing
pdk:
	@for folder in libs.tech/klayout/python libs.tech/ngspice/models libs.tech/magic; do \
	  test -d "$(KIT)/$$folder" || { echo "error: the IHP SG13G2 PDK is not under PDK_ROOT='$(PDK_ROOT)' ($(KIT)/$$folder is missing)" >&2; exit 1; }; \
	done

# drawn cells, built from the script and never committed
gds: pdk
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/draw.py
	@for cell in tnet cmfb core_amp; do test -s build/gds/$$cell.gds || { echo "error: build/gds/$$cell.gds was not written" >&2; exit 1; }; done

# the core's extraction with its fingers merged into the schematic's units, which the channel simulates
extract: gds
	$(SIGNOFF) extract signoff/core_amp.toml core_amp
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/core_amp.spice build/merged/core_amp.spice --schematic cells/core_amp.spice

plots: gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot.py

signoff: extract build/cosim/sequencer.vvp
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config -j $(JOBS) || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: measure-test
	@status=0; $(MAKE) --no-print-directory signoff || status=1; $(MAKE) --no-print-directory pending; exit $$status

# block runs kept outside CI, results recorded in doc/runs
lo-sweep: extract
	mkdir -p build
	$(SIGNOFF) sim signoff/susfmtia.toml lo_sweep -j $(JOBS) --corner typical --at loamp=0.2,0.4,0.6 --out build/lo_sweep_amplitude | tee build/lo_sweep_amplitude.log
	$(SIGNOFF) sim signoff/susfmtia.toml lo_sweep -j $(JOBS) --corner typical,slow,fast,slow_cold,fast_hot --out build/lo_sweep_corners | tee build/lo_sweep_corners.log
	$(SIGNOFF) sim signoff/susfmtia.toml lo_psrr -j $(JOBS) --corner typical,slow,fast,slow_cold,fast_hot --out build/lo_psrr | tee build/lo_psrr.log
	$(PYTHON) doc/tabulate.py "LO driver block runs" "make lo-sweep" build/lo_sweep_amplitude.log build/lo_sweep_corners.log build/lo_psrr.log > build/lo_sweep.rst && mv build/lo_sweep.rst doc/runs/lo_sweep.rst

ifbuf-sweep: extract
	mkdir -p build
	$(SIGNOFF) sim signoff/susfmtia.toml ifbuf_ac -j $(JOBS) --corner typical,slow,fast,slow_cold,fast_hot --out build/ifbuf | tee build/ifbuf.log
	$(PYTHON) doc/tabulate.py "IF buffer block runs" "make ifbuf-sweep" build/ifbuf.log > build/ifbuf_sweep.rst && mv build/ifbuf_sweep.rst doc/runs/ifbuf_sweep.rst

injector-sweep: extract
	mkdir -p build
	$(SIGNOFF) sim signoff/susfmtia.toml injector_dc -j $(JOBS) --corner typical --at code=1,2,3 --out build/injector_codes | tee build/injector_codes.log
	$(SIGNOFF) sim signoff/susfmtia.toml injector_dc -j $(JOBS) --corner typical,slow,fast,slow_cold,fast_hot --out build/injector_corners | tee build/injector_corners.log
	$(PYTHON) doc/tabulate.py "Injector and bias block runs" "make injector-sweep" build/injector_codes.log build/injector_corners.log > build/injector_sweep.rst && mv build/injector_sweep.rst doc/runs/injector_sweep.rst

# the core tails' current per volt of supply, read from device terms that only the schematic has
core-tails: pdk
	mkdir -p build
	$(SIGNOFF) sim signoff/susfmtia.toml core_block --schematic -j $(JOBS) --corner typical,slow,fast,slow_cold,fast_hot --out build/core_block | tee build/core_block.log
	$(PYTHON) doc/tabulate.py "Core amplifier block runs" "make core-tails" build/core_block.log > build/core_block.rst && mv build/core_block.rst doc/runs/core_block.rst

# the rated 2.4 ua input and the injector's third step, where the output swing is largest
rated: extract build/cosim/sequencer.vvp
	mkdir -p build
	$(SIGNOFF) sim signoff/susfmtia.toml conversion -j $(JOBS) --corner typical,slow_cold --at ipd_rf=2.4e-6 --out build/rated_conversion | tee build/rated_conversion.log
	$(SIGNOFF) sim signoff/susfmtia.toml testmode -j $(JOBS) --corner typical,slow_cold --at last_step=3 --out build/rated_testmode | tee build/rated_testmode.log
	$(PYTHON) doc/tabulate.py "Rated input runs" "make rated" build/rated_conversion.log build/rated_testmode.log > build/rated.rst && mv build/rated.rst doc/runs/rated.rst

# conversion gain against the gate drive amplitude at typical, and its straight line
K1_STEPS ?= -50e-6,-35e-6,-20e-6,0,20e-6,40e-6
k1-sweep: extract
	mkdir -p build
	$(SIGNOFF) sim signoff/susfmtia.toml k1_sweep -j 2 --corner typical --at tail_step=$(K1_STEPS) --out build/k1_sweep | tee build/k1_sweep.log
	$(PYTHON) doc/k1_fit.py build/k1_sweep.log
	$(PYTHON) doc/k1_fit.py build/k1_sweep.log --record "make k1-sweep" > build/k1_sweep.rst
	$(PYTHON) doc/k1_plot.py build/k1_sweep.log doc/plots/k1_va.png
	mv build/k1_sweep.rst doc/runs/k1_sweep.rst

# conversion gain at each corner's supply and 5 % either side, and the am sidebands of 20 mv of
# supply ripple at 1 mhz at typical, slow (the largest sensitivity) and fast_hot; outside CI
gain-supply: extract
	mkdir -p build
	$(SIGNOFF) sim signoff/susfmtia.toml gain_supply -j $(JOBS) --corner $(ALL_CORNERS) --at supply_scale=0.95,1,1.05 --out build/gain_supply | tee build/gain_supply.log
	$(SIGNOFF) sim signoff/susfmtia.toml am_sideband -j $(JOBS) --corner typical,slow,fast_hot --at ripple=20e-3 --at stop=2.3e-6 --out build/am_sideband | tee build/am_sideband.log
	$(PYTHON) doc/gain_supply.py build/gain_supply.log build/am_sideband.log
	$(PYTHON) doc/gain_supply.py build/gain_supply.log build/am_sideband.log --record "make gain-supply" > build/gain_supply.rst
	mv build/gain_supply.rst doc/runs/gain_supply.rst

# lo_iq's phase against the offset of lo4x's rising edge from rfclk's, over one lo4x period at
# every corner; the jump of 90 deg marks the window that rfclk's edges must stay out of
WINDOW_STEPS := $(shell seq -f "%.2fn" 0.05 0.1 2.45 | paste -sd,)
quad-window: pdk
	mkdir -p build
	$(SIGNOFF) sim signoff/susfmtia.toml quad_window -j $(JOBS) --corner $(ALL_CORNERS) --at lo4x_delay=$(WINDOW_STEPS) --out build/quad_window | tee build/quad_window.log
	$(PYTHON) doc/tabulate.py "Quadrature LO phase against the lo4x offset" "make quad-window" build/quad_window.log > build/quad_window.rst && mv build/quad_window.rst doc/runs/quad_window.rst

# each block's shortest bench at the corners that cross the specification's ranges
CROSSINGS := --corner ss_hot_bcs,ff_cold_wcs -j $(JOBS)
crossings: pdk
	mkdir -p build
	$(SIGNOFF) sim benches/crossings.toml conversion lodrive lo_sat cmloop ifbuf_ac injector_dc lo_sweep servo_rails core_block $(CROSSINGS) --out build/crossings | tee build/crossings.log
	$(SIGNOFF) sim benches/crossings.toml loop servo_loop $(CROSSINGS) --at lo_extreme=-1,1 --out build/crossings_loop | tee build/crossings_loop.log
	$(PYTHON) doc/tabulate.py "Crossing runs" "make crossings" build/crossings.log build/crossings_loop.log > build/crossings.rst && mv build/crossings.rst doc/runs/crossings.rst

# the model's committed default parameters, from the block runs at typical
model-params: extract
	$(SIGNOFF) sim signoff/susfmtia.toml model_params --corner typical --out build/model_params_run
	cp build/model_params.svh model/model_params.svh

# the model's two-tone test at typical, for the datasheet
two-tone: extract
	$(SIGNOFF) sim signoff/susfmtia.toml iip3 --corner typical --out build/two_tone | tee build/two_tone.log
	$(PYTHON) doc/plot_two_tone.py build/two_tone/spec/iip3/typical/command.log doc/plots/two_tone.png

# the datasheet's curves, from runs of the channel with the core, cmfb and tnet extracted; outside CI,
# so matplotlib is installed here alone, with pip as .ci/run installs pytest
CURVES := build/curves
ALL_CORNERS := typical,slow,fast,slow_cold,fast_hot
curves: extract
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	mkdir -p $(CURVES)
	git describe --always --dirty > $(CURVES)/commit
	$(SIGNOFF) sim signoff/susfmtia.toml conversion -j 2 --corner $(ALL_CORNERS) --out $(CURVES)/conversion | tee $(CURVES)/conversion.log
	$(SIGNOFF) sim signoff/susfmtia.toml loop -j 2 --corner $(ALL_CORNERS) --at lo_extreme=-1,1 --out $(CURVES)/loop | tee $(CURVES)/loop.log
	$(SIGNOFF) sim signoff/susfmtia.toml psrr -j 2 --corner $(ALL_CORNERS) --samples 0 --out $(CURVES)/psrr_corners | tee $(CURVES)/psrr_corners.log
	$(SIGNOFF) sim signoff/susfmtia.toml psrr -j 2 --corner typical --samples 20 --out $(CURVES)/psrr_mismatch | tee $(CURVES)/psrr_mismatch.log
	$(SIGNOFF) sim signoff/susfmtia.toml noise -j 2 --corner typical --at lo_extreme=-1,1 --out $(CURVES)/noise | tee $(CURVES)/noise.log
	$(SIGNOFF) sim signoff/susfmtia.toml quad --corner typical --out $(CURVES)/quad | tee $(CURVES)/quad.log
	$(PYTHON) doc/plot_curves.py $(CURVES) doc/plots

# the datasheet's results at every corner, from the values that make signoff leaves; RUN names that run
RUN ?= make signoff on $(shell git describe --always --dirty)
results:
	$(PYTHON) doc/results_table.py --run "$(RUN)" $(foreach config,susfmtia core_amp cmfb tnet,signoff/$(config).toml build/signoff/$(config)/spec/values.csv) > build/results.rst
	mv build/results.rst doc/results.rst

# the sequencer through the stock flow at the slow and fast corners
flow:
	flow/run.sh

clean:
	rm -rf build
