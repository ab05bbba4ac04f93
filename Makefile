# ostiq build and test

PYTHON ?= python3
# The prescaler's own configuration is short and runs first.
CONFIGS := signoff/prescaler.toml $(filter-out signoff/prescaler.toml %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
JOBS ?= $(shell nproc)
# Configurations whose corners run one after another in `make signoff` (see that target)
SERIAL_CONFIGS ?=

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all deps rtl layout test pytest signoff pending loop loop-full quick crossings chain-margin flow clean

all: rtl layout

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Co-simulation images for the loop decks
MASH_WORD := -Pmash_cosim.NINT=26 -Pmash_cosim.FRAC=5592405 -Pmash_cosim.DITHER=1

rtl: build/mash/mash_cosim.vvp build/mash/mash_cosim_expected.inc

build/mash/mash_cosim.vvp: rtl/mash111.sv benches/mash_cosim.sv
	@mkdir -p build/mash
	iverilog -g2012 $(MASH_WORD) -o $@ $^

build/mash/mash_cosim_expected.inc: benches/mash_expected.py model/mash.py
	@mkdir -p build/mash
	$(PYTHON) benches/mash_expected.py --nint 26 --frac 5592405 --dither 1 --count 60 --out $@

# The drawn prescaler, from its klayout.db script, and its picture for the docs
layout: build/layout/prescaler.gds

build/layout/prescaler.gds: layout/prescaler.py
	@mkdir -p build/layout
	$(PYTHON) layout/prescaler.py $@

doc/prescaler_layout.png: layout/prescaler.py
	$(PYTHON) layout/prescaler.py build/layout/prescaler.gds --png $@

pytest: rtl
	$(PYTHON) -m pytest -q tests

# Run every sign-off configuration at once, each line marked with its configuration, then give
# the CPU minutes of each bench run, each verdict and the pending list; SIGNOFF OPEN passes
# The corners of each configuration in SERIAL_CONFIGS run one after another, so that they do not
# crowd the loop bench's corners, which set the end. None needs it at present.
signoff: rtl layout
	@mkdir -p build/signoff; rm -f build/signoff/cpu.csv; \
	$(PYTHON) benches/cpu_minutes.py watch build/signoff/cpu.csv & watcher=$$!; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case " $(SERIAL_CONFIGS) " in *" $$config "*) jobs=1;; *) jobs=$(JOBS);; esac; \
	  echo "== signoff run -j $$jobs $$config"; \
	  ( signoff run -j $$jobs $$config 2>&1 | tee build/signoff/$$name.log | sed -u "s/^/[$$name] /" ) & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	kill -TERM $$watcher; wait $$watcher || status=1; \
	echo "== CPU minutes of each bench run"; $(PYTHON) benches/cpu_minutes.py table build/signoff/cpu.csv || status=1; \
	for config in $(CONFIGS); do \
	  echo "== $$config"; tail -n 1 build/signoff/$$(basename $$config .toml).log; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

test: pytest signoff

# Typical-corner loop and VCO benches, then the plots and every row's verdict
# A failing row does not stop the stages. Only a stage that prints no figure at all, or plots
# that cannot be drawn, make the target fail. The bench's progress is followed from its log.
LOOP_STAGES ?= loop vco

loop: rtl layout
	@crashed=0; \
	for bench in $(LOOP_STAGES); do \
	  out=build/signoff/ostiq.sim.$$bench; \
	  log=$$out/spec/$$bench/$(CORNER)/command.log; \
	  rm -rf $$out; mkdir -p build/signoff; \
	  echo "== $$bench at $(CORNER): started $$(date -u +%H:%M:%S)"; \
	  ( until [ -f $$log ]; do sleep 1; done; exec tail -s 0.5 -n +1 -F $$log 2>/dev/null ) & \
	  follower=$$!; \
	  status=0; \
	  signoff sim signoff/ostiq.toml $$bench --corner $(CORNER) --out $$out > $$out.txt 2>&1 || status=$$?; \
	  sleep 1; kill $$follower 2>/dev/null || true; wait $$follower 2>/dev/null || true; \
	  cat $$out.txt || true; \
	  if grep -Eq "^$$bench $(CORNER): [A-Za-z0-9_]+=" $$out.txt; then \
	    echo "== $$bench at $(CORNER): finished $$(date -u +%H:%M:%S), signoff sim status $$status"; \
	  else \
	    echo "== $$bench at $(CORNER): no figures, the stage crashed (signoff sim status $$status)"; \
	    crashed=1; \
	  fi; \
	done; \
	echo "== plots: started $$(date -u +%H:%M:%S)"; \
	if $(PYTHON) doc/plots.py $(CORNER); then \
	  echo "== plots: finished $$(date -u +%H:%M:%S)"; \
	else \
	  echo "== plots: failed"; crashed=1; \
	fi; \
	for bench in $(LOOP_STAGES); do \
	  echo "== rows of $$bench at $(CORNER)"; \
	  cat build/signoff/ostiq.sim.$$bench/spec/table.md 2>/dev/null || echo "no table"; \
	done; \
	exit $$crashed

# Block decks at the corner crossings, outside CI: make crossings CROSSING_JOBS=2
CROSSING_JOBS ?= 1
crossings: rtl layout
	$(PYTHON) benches/crossings.py --jobs $(CROSSING_JOBS) $(if $(CROSSING_BENCHES),--benches $(CROSSING_BENCHES))

# Divider chain above the railed oscillator at ss, 1.14 V, 125 C with bcs passives, outside CI
# The prescaler is extracted with wire resistance. The railed oscillator takes about 12 CPU-minutes
# and each 20 MHz step about 3, and the run stops at the first miss.
chain-margin: rtl layout
	@mkdir -p build
	@echo "== chain-margin: started $$(date -u '+%Y-%m-%d %H:%M:%S')"
	signoff sim benches/chain_margin.toml chain_margin --corner slow_passives_fast -j 1 \
	  --out build/chain-margin 2>&1 | tee build/chain-margin.txt
	@echo "== chain-margin: finished $$(date -u '+%Y-%m-%d %H:%M:%S')"
	@grep -q "margin_pct" build/chain-margin.txt

# One block deck at one corner: make quick BENCH=pfd_quick CORNER=slow
quick: rtl layout
	signoff sim signoff/ostiq.toml $(BENCH) --corner $(CORNER)

# Logic bench around the plant, and the latch check on every rtl/*.sv
.PHONY: logic logic-lint

logic:
	$(PYTHON) benches/logic.py

logic-lint:
	yosys -q -p 'read_slang $(wildcard rtl/*.sv) --top pll_ctrl; proc; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr'

# Whole chip on transistors from the settling run's start, typical corner, several hours
FULL_US ?= 2

loop-full: rtl layout
	@echo "== loop-full: $(FULL_US) us of the whole chip at typical, started $$(date -u +%H:%M:%S)"
	@rm -rf build/loop-full; mkdir -p build/loop-full/spec/loop/typical; \
	( until [ -f build/loop-full/spec/loop/typical/command.log ]; do sleep 1; done; \
	  exec tail -s 5 -n +1 -F build/loop-full/spec/loop/typical/command.log 2>/dev/null ) & follower=$$!; \
	status=0; LOOP_FULL_US=$(FULL_US) signoff sim benches/loop_full.toml loop --corner typical \
	  --out build/loop-full > build/loop-full.txt 2>&1 || status=$$?; \
	kill $$follower 2>/dev/null || true; cat build/loop-full.txt; \
	echo "== loop-full: finished $$(date -u +%H:%M:%S), signoff sim status $$status"; \
	grep -q "^loop typical: .*lock_faults=" build/loop-full.txt

# pll_ctrl through the OpenROAD flow, timed at slow and fast
flow:
	$(PYTHON) flow/run.py

clean:
	rm -rf build
