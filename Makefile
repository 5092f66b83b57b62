PYTHON ?= python3
CORNER ?= tt
BUILD := build

.PHONY: deps test unit pytest model loop power run signoff pending plots clean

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

power: deps
	$(PYTHON) benches/logic_power.py --corner $(CORNER) --out $(BUILD)/logic_power

run: model loop

signoff:
	bash .ci/signoff.sh

pending:
	@cat signoff/pending

plots: deps
	$(PYTHON) benches/plot_tuning.py
	$(PYTHON) model/plot_lock.py
	$(PYTHON) benches/plot_loop.py $(BUILD)/signoff/perlite/spec/loop/tt

clean:
	rm -rf $(BUILD)
