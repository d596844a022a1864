# polethrow

PYTHON ?= python3
CONFIG := signoff/polethrow.toml
RANGE ?= fast
PORT ?= all
VDD ?= 1.62
SEQUENCER := build/logic/pt_sequencer.sp
GENTLE_MC_CORNERS := ff_cold ss_hot
JOBS ?= 4

.PHONY: all build setup sim-typ sim-corners mc gentle-mc test logic layout model signoff clean

all: build

# Python packages that the measurements import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Sequencer netlist of kit cells
build: $(SEQUENCER)

$(SEQUENCER): logic/pt_sequencer.sv logic/pt_clock_gate.sv logic/synth.tcl logic/spice_netlist.py
	bash logic/build.sh

sim-typ: setup build
	@case "$(RANGE)" in fast) fast=1 ;; gentle) fast=0 ;; \
	  *) echo "sim-typ: RANGE must be fast or gentle, not '$(RANGE)'" >&2; exit 2 ;; esac; \
	case "$(PORT)" in all) throw=0 ;; 1|2|3|4) throw=$(PORT) ;; \
	  *) echo "sim-typ: PORT must be 1, 2, 3, 4 or all, not '$(PORT)'" >&2; exit 2 ;; esac; \
	echo "sim-typ: S-parameters at tt, $(RANGE) range, throw $(PORT)"; \
	signoff sim $(CONFIG) sparam --corner tt --samples 0 --at throw=$$throw --at fast=$$fast

sim-corners: setup build
	signoff sim $(CONFIG) sparam bbm fast gentle compression --samples 0

mc: setup build
	@case "$(VDD)" in 1.62) ;; \
	  *) echo "mc: the mismatch rows run at the slow corners, whose supply is 1.62 V; VDD=$(VDD) is not one of them" >&2; exit 2 ;; esac
	signoff sim $(CONFIG) sparam bbm --corner ss_cold,ss_hot --samples 30

# 30-sample gentle runs at the corners that bound the climb, outside CI
gentle-mc: setup build
	@status=0; for corner in $(GENTLE_MC_CORNERS); do \
	  echo "gentle-mc: 30 samples at $$corner"; \
	  signoff sim $(CONFIG) gentle --corner $$corner --samples 30 -j $(JOBS) \
	    --out build/signoff/gentle_mc_$$corner || status=1; \
	done; exit $$status

test: setup
	$(PYTHON) -m pytest -v tests
	bash logic/run_bench.sh

logic:
	bash logic/run_bench.sh
	@echo "logic: the OpenROAD flow of the sequencer is not built yet (signoff/pending)" >&2; exit 2

layout:
	@echo "layout: the drawn core is not built yet (signoff/pending)" >&2; exit 2

model:
	@echo "model: the Verilog-A model is not built yet (signoff/pending)" >&2; exit 2

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf build
