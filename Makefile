PYTHON_BASE ?= /usr/bin/python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: all osc test pytest signoff sizing clean

all: osc

$(VENV)/stamp: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# main job: the whole macro at typical, with a plot of frequency, amplitude and current
osc: $(VENV)/stamp
	signoff sim signoff/vco.toml osc --corner tt --samples 0
	python -m ctank.plot build/signoff/vco.sim.osc/spec/osc/tt/osc.txt doc/osc_tt.png \
		"osc bench at tt, schematic: PD released at 20 ns"

test: pytest signoff

pytest: $(VENV)/stamp
	python -m pytest -q

signoff: $(VENV)/stamp
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		signoff run $$config || exit 1; \
	done

sizing: $(VENV)/stamp
	python -m ctank.sizing

clean:
	rm -rf build
