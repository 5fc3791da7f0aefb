# haadelta

VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/haadelta.toml
CORNER ?= tt_1p20V_27C
RANGE ?= 1
VIN ?= 0.6
# one simulation a core that this process may use
JOBS ?= $(shell nproc)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := ota cmfb comparator
CONFIGS := ota cmfb comparator haadelta

.PHONY: setup convert frame test pending pytest signoff bench layout mismatch crossings drivers plots clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# Convert one DC input at one corner and range: make convert VIN=0.65
convert: setup layout
	signoff sim $(CONFIG) convert --corner $(CORNER) --at range=$(RANGE) --at vin=$(VIN) --out build/convert
	cat build/convert/spec/convert/*/post.log

# Convert one DC input over a whole 1024-clock frame, outside CI (about an hour): make frame VIN=0.65
frame: setup layout
	signoff sim $(CONFIG) frame --corner $(CORNER) --at range=$(RANGE) --at vin=$(VIN) --out build/frame
	cat build/frame/spec/frame/*/post.log

# Run one bench at one corner: make bench BENCH=ota_gain
bench: setup layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --at range=$(RANGE)

# Draw the blocks with Magic from their Tcl scripts, and extract them with merged fingers
layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/merged/%.spice)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1; \
	test -s $@ || { tail -n 20 build/layout/$*.log; echo "$@ was not written"; exit 1; }
	@echo "drew $@ (log in build/layout/$*.log)"

build/merged/%.spice: build/layout/%.gds circuits/%.spice | setup
	signoff extract signoff/$*.toml $* --to build/extracted
	$(PYTHON) -m haadelta.merge build/extracted/$*.spice $@

# Print the comparator's trip point and the DDA's common-mode error over 20 mismatch samples
mismatch: setup layout
	signoff sim signoff/comparator.toml comparator_offset --corner tt_1p20V_27C --samples 20
	signoff sim signoff/cmfb.toml cmfb_block --corner tt_1p20V_27C --at range=1 --samples 20

# Run each block's shortest bench at the crossings, outside CI; doc/crossings.md records the results
crossings: setup layout
	signoff sim benches/crossings.toml bias_check --schematic -j 2 --out build/crossings/bias
	signoff sim benches/crossings.toml tgate_check clockgen_check comparator_check ota_gain --at range=0,1 -j 2 --out build/crossings/blocks

# Convert four inputs with user-style clock drivers, outside CI; doc/design_notes.md records the results
DRIVER_INPUTS := vin=0.4292,0.5245,0.6764,0.7708
DRIVER_CASES := ff_1p08V_85C:0 ss_1p08V_m40C:0 ss_1p08V_m40C:1
drivers: setup layout
	for case in $(DRIVER_CASES); do corner=$${case%:*}; range=$${case#*:}; \
	  signoff sim $(CONFIG) convert --corner $$corner --at range=$$range --at $(DRIVER_INPUTS) -j $(JOBS) \
	    --out build/drivers/$$corner/$$range/buffers; \
	  for drive in 100:1e-9 300:2e-9 1000:5e-9; do \
	    signoff sim $(CONFIG) clock_edges --corner $$corner --at range=$$range --at $(DRIVER_INPUTS) \
	      --at rclk=$${drive%:*} --at tedge=$${drive#*:} -j $(JOBS) --out build/drivers/$$corner/$$range/r$${drive%:*}; \
	  done; \
	done
	grep -H -E "^(estimate_pct|hold_mv|step_mv) =" build/drivers/*/*/*/spec/*/*/post.log
	! grep -l -i "timestep too small" build/drivers/*/*/*/spec/*/*/run.log

# Draw the datasheet plots from a signoff run's folder: make plots RUN=build/signoff/haadelta
RUN ?= build/signoff/haadelta
plots: setup layout
	$(PYTHON) -m pip install --quiet -r doc/plots/requirements.txt
	$(PYTHON) doc/plots/datasheet.py $(RUN)
	$${PYTHON_EXE:-python3} doc/plots/layouts.py

pytest: setup
	$(PYTHON) -m pytest -q tests

# Sign off the drawn blocks first, then the whole converter
signoff: setup layout
	status=0; for config in $(CONFIGS); do signoff run signoff/$$config.toml -j $(JOBS) || status=1; done; exit $$status

# Print the open items first, so that every CI log lists them
pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pending pytest signoff

clean:
	rm -rf build $(VENV)
