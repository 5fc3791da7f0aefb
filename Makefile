# haadelta

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/haadelta.toml
CORNER ?= tt_1p20V_27C
RANGE ?= 1
# run ten simulations at once even on fewer cores, so that the ten density runs share one wave
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 10 ] && echo $$n || echo 10)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup convert test pytest signoff bench clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Convert the five DC inputs at one corner and range
convert: setup
	signoff sim $(CONFIG) density --corner $(CORNER) --at range=$(RANGE)

# Run one bench at one corner: make bench BENCH=ota_gain
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at range=$(RANGE)

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG) -j $(JOBS)

test: pytest signoff

clean:
	rm -rf build $(VENV)
