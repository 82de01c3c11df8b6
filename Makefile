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

.PHONY: all setup tools cosim loop bench test signoff check pending clean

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

# any one bench while designing: make bench BENCH=vco CORNER=slow
bench: setup cosim
	signoff sim signoff/needlo.toml $(BENCH) --corner $(CORNER)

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
