# needlo: benches, tests and sign-off
SHELL := /bin/bash
BUILD ?= build
VENV ?= $(BUILD)/venv
PY := $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)
export TMPDIR ?= /tmp
export PIP_NO_CACHE_DIR := 1
export MPLCONFIGDIR := $(abspath $(BUILD))/matplotlib
CORNER ?= typical

.PHONY: all setup tools cosim loop loop-whole loop-quarter settling-quarter mmd-long phase-noise crossings bench test signoff check pending clean

all: check

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done tools

tools:
	@for tool in ngspice iverilog vvp verilator yosys signoff patch; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "missing ngspice's ivlng.so (d_cosim)" >&2; exit 1; }

cosim: setup
	bash benches/cosim/build.sh $(BUILD)/cosim

# the closed loop at one corner, with its lock transient plot
loop: setup cosim
	signoff sim signoff/needlo.toml loop --corner $(CORNER)
	mkdir -p doc/plots
	cp $(BUILD)/signoff/needlo.sim.loop/spec/loop/$(CORNER)/lock.png doc/plots/lock_$(CORNER).png

# not in CI: the whole transistor loop through settling (hours of CPU), and the ten cycles
# again at a quarter of the deck's step; their results are kept in doc/notes/loop-run-time.md
loop-whole: setup cosim
	signoff sim signoff/needlo.toml loop_whole --corner $(CORNER)

loop-quarter: setup cosim
	signoff sim signoff/needlo.toml loop_quarter --corner $(CORNER)

# not in CI: the mmd bench with the modulator's own sequence added, 39 periods at each step;
# its results are kept in doc/blocks/mmd.md
mmd-long: setup
	signoff sim signoff/needlo.toml mmd_long --corner $(CORNER)

# the model bench at typical, with its phase noise plot by source
phase-noise: setup
	signoff sim signoff/needlo.toml model --corner typical
	mkdir -p doc/plots
	cp $(BUILD)/signoff/needlo.sim.model/spec/model/typical/phase_noise.png doc/plots/phase_noise.png

# not in CI: the block benches at the four crossings of process, supply, temperature and passives,
# recorded in the datasheet; make crossings BENCHES=pfdcp CROSSINGS=slow_hot_low_rc runs one alone
BENCHES ?= vco lobuf pfdcp tunectl
CROSSINGS ?=
JOBS ?= 1
crossings: setup
	@status=0; for bench in $(BENCHES); do \
	  $(PY) benches/crossings.py $$bench $(CROSSINGS) --jobs $(JOBS) || status=1; done; exit $$status

# any one bench while designing: make bench BENCH=vco CORNER=slow
bench: setup cosim
	signoff sim signoff/needlo.toml $(BENCH) --corner $(CORNER)

# the loop bench's settling run again at a quarter of its steps, with both sets of figures
settling-quarter: setup cosim
	signoff sim signoff/needlo.toml settling_quarter --corner $(CORNER)

test: setup cosim
	$(PY) -m pytest -q

pending:
	@echo "signoff/pending: figures not yet met and parts not yet built"
	@cat signoff/pending

signoff: setup cosim
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; done

check: test pending signoff

clean:
	rm -rf $(BUILD)
