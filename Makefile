PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CORNER ?= tt
BUILD := build
SHELL := /bin/bash

.PHONY: deps test unit pytest model loop spur isf isf-plot noise noise-plot jitter-bench power jitter run layout extracted flow signoff pending plots plot-spur clean crossings crossing-runs

deps:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

test: deps pytest unit

pytest:
	$(PYTHON) -m pytest -q tests

unit:
	bash tb/unit/run.sh

model: deps
	$(PYTHON) model/run_model.py --params model/params_tt_plan.txt --mode reset --out $(BUILD)/model

loop: deps
	signoff sim signoff/perlite.toml loop --corner $(CORNER)

# the reference spur, at the slow corner that its row sets
spur: deps extracted
	signoff sim signoff/perlite.toml spur --corner slow -j 1 --samples 0

# the isf bench at CORNER, by hand; it needs the extracted band bank
isf: deps extracted
	signoff sim signoff/perlite.toml isf --corner $(CORNER) -j 1 --samples 0 --out $(BUILD)/isf/$(CORNER)

# the isf plot from a run of the isf bench at tt, by default the one that make isf leaves
ISF_RUN ?= $(BUILD)/isf/tt/spec/isf/tt
isf-plot: deps
	$(PYTHON) benches/plot_isf.py $(ISF_RUN)

# the dco_noise bench at CORNER, by hand; it needs the extracted band bank
noise: deps extracted
	signoff sim signoff/perlite.toml dco_noise --corner $(CORNER) -j 1 --samples 0 --out $(BUILD)/dco_noise/$(CORNER)

# the phase noise plot from a run of the dco_noise bench at slow, by default the one that make noise leaves
NOISE_RUN ?= $(BUILD)/dco_noise/slow/spec/dco_noise/slow
noise-plot: deps
	$(PYTHON) benches/plot_noise.py $(NOISE_RUN) --label slow

# the jitter bench at tt: the loop fitted there and the DCO's phase noise from its own dco_noise runs
jitter-bench: deps extracted
	signoff sim signoff/perlite.toml jitter --corner tt -j 1 --samples 0 --out $(BUILD)/jitter_bench

power: deps
	$(PYTHON) benches/logic_power.py --corner $(CORNER) --out $(BUILD)/logic_power

# the jitter budget on the plan's loop and DCO, in seconds
jitter: deps
	$(PYTHON) benches/jitter.py --params model/params_tt_plan.txt --dco plan

run: model loop

# the band bank's GDS, which sign-off reads from build/layout
layout:
	$(KLAYOUT) -r layout/band_bank.py

# the chip's benches simulate the extracted bank with each switch's fingers as one device with m
extracted: layout
	signoff extract signoff/band_bank.toml band_bank
	$(PYTHON) layout/merge_fingers.py $(BUILD)/extracted/band_bank.spice $(BUILD)/extracted/band_bank_merged.spice

# the logic through the stock OpenROAD flow, then its slack at slow and fast and its route violations
flow: deps
	bash flow/run.sh $(BUILD)/flow
	$(PYTHON) benches/flow.py --read $(BUILD)/flow --out $(BUILD)/flow/timing

signoff: extracted
	bash .ci/signoff.sh

# crossings of the specification's ranges, outside CI, two ngspice processes at a time
CROSSINGS := slow_cold fast_hot_low slow_passives_bcs fast_passives_wcs
CROSSING_BENCHES := model tdc divider dco_tune dco_start bias outbuf
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(corner)/$(bench)/spec/table.md))

crossings: deps
	rm -rf $(BUILD)/crossings
	mkdir -p $(BUILD)/crossings
	git rev-parse --short HEAD > $(BUILD)/crossings/commit
	@$(MAKE) --no-print-directory -k -j2 -O crossing-runs; status=$$?; \
	for table in $(CROSSING_RUNS); do echo; echo "$$table"; cat $$table 2>/dev/null || echo "no table: the run failed"; done; \
	exit $$status

crossing-runs: $(CROSSING_RUNS)

# signoff exits 1 on a missed row and leaves its table, which is kept and printed; its --out folder is
# emptied first, so the log sits beside it
$(BUILD)/crossings/%/spec/table.md:
	@mkdir -p $(BUILD)/crossings/$(patsubst %/,%,$(dir $*))
	signoff sim crossings/perlite_crossings.toml $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) -j 1 --samples 0 \
		--out $(BUILD)/crossings/$* 2>&1 | tee $(BUILD)/crossings/$*.log; exit $${PIPESTATUS[0]}

pending:
	@cat signoff/pending

plots: deps layout
	$(KLAYOUT) -r layout/plot_band_bank.py
	$(PYTHON) benches/plot_tuning.py
	$(PYTHON) model/plot_lock.py
	$(PYTHON) benches/plot_loop.py $(BUILD)/signoff/perlite/spec/loop/tt
	$(PYTHON) benches/plot_spur.py $(BUILD)/signoff/perlite/spec/spur/slow
	$(PYTHON) benches/plot_isf.py $(BUILD)/signoff/perlite/spec/isf/tt
	$(PYTHON) benches/plot_noise.py $(BUILD)/signoff/perlite/spec/dco_noise/slow --label slow

plot-spur: deps
	$(PYTHON) benches/plot_spur.py $(BUILD)/signoff/perlite/spec/spur/slow

clean:
	rm -rf $(BUILD)
