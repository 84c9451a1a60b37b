# Pirlane build and checks

PYTHON := build/venv/bin/python
CORNER ?= tt
CORNERS := tt ss ff

# refuse an unknown corner before any target runs
ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error unknown corner '$(CORNER)': expected one of $(CORNERS))
endif

.PHONY: all venv sizing test lock plots logic-lint logic-reset logic model band-hold params noise startup signoff check clean

all: sizing

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet --disable-pip-version-check numpy matplotlib pytest

# kit device tables; the committed copies in sizing/tables must equal these
sizing: $(PYTHON)
	$(PYTHON) sizing/sweep.py --out build/sizing/tables --work build/sizing/runs

test: $(PYTHON)
	$(PYTHON) -m pytest tests -v

# the closed loop on transistors at one corner, with its lock transient plot
lock: $(PYTHON)
	$(PYTHON) bench/loop.py --corner $(CORNER) --work build/lock/$(CORNER)
	$(PYTHON) doc/plots/plot_lock.py build/lock/$(CORNER)/phase_error.csv doc/plots/lock_transient.png

# tuning curves from the ring bench at the typical corner, at both temperatures
plots: $(PYTHON)
	signoff sim signoff/pirlane.toml ring --corner tt --samples 0
	$(PYTHON) doc/plots/plot_tuning.py build/signoff/pirlane.sim.ring/spec/ring/tt_temp_-40/post.log \
		build/signoff/pirlane.sim.ring/spec/ring/tt_temp_125/post.log doc/plots/tuning_curves.png

# logic lint and reset tests, then the logic bench around the loop model
logic-lint:
	sh tests/logic/lint.sh

logic-reset:
	sh tests/logic/reset.sh
	sh tests/logic/watchdog.sh

logic: $(PYTHON)
	$(PYTHON) bench/logic.py --work build/logic

# the model bench at one corner, and its fitted parameters at tt for the logic bench
model: $(PYTHON)
	$(PYTHON) bench/model.py --corner $(CORNER) --work build/model/bench/$(CORNER)

band-hold: $(PYTHON)
	$(PYTHON) bench/model.py --corner $(CORNER) --work build/model/hold/$(CORNER) --band-hold

params: $(PYTHON)
	$(PYTHON) bench/model.py --corner tt --work build/model/bench/tt --save model/params_tt.json

# random-jitter estimate at one corner through the fitted loop, with the phase noise plot
PARAMS ?= model/params_tt.json
noise: $(PYTHON)
	$(PYTHON) model/noise.py --corner $(CORNER) --params $(PARAMS) --work build/work/noise/$(CORNER) --json build/work/noise/$(CORNER).json
	$(PYTHON) doc/plots/plot_noise.py build/work/noise/$(CORNER).json doc/plots/phase_noise.png

# start-up of bias, ring_bias and the clock from a supply ramp at one corner
startup: $(PYTHON)
	$(PYTHON) model/startup.py --corner $(CORNER) --work build/work/startup/$(CORNER)

# every configuration in signoff/, whole; a failed run stops the build
signoff: sizing
	set -e; for config in signoff/pirlane.toml signoff/ring_stage.toml; do signoff run $$config; done

check: test signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build/signoff build/sizing build/lock build/plots build/work
