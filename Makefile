# polethrow

PYTHON ?= python3
CONFIG := signoff/polethrow.toml
RANGE ?= fast
PORT ?= all
VDD ?= 1.62
SEQUENCER := build/logic/pt_sequencer.sp

.PHONY: all build setup sim-typ sim-corners mc test logic layout layout-gds layout-draw model signoff clean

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

test: setup
	$(PYTHON) -m pytest -v tests
	bash logic/run_bench.sh

logic:
	bash logic/run_bench.sh
	@echo "logic: the OpenROAD flow of the sequencer is not built yet (signoff/pending)" >&2; exit 2

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Drawn core: GDS from the Magic script
layout-gds:
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pt_core.tcl </dev/null
	@test -s build/layout/pt_core.gds || { echo "layout: Magic wrote no build/layout/pt_core.gds" >&2; exit 1; }

# Magic's extraction with each arm's fingers merged
layout-draw: layout-gds
	signoff extract signoff/core.toml -D merged= pt_core
	$(PYTHON) layout/merge_fingers.py build/extracted/pt_core.spice build/layout/pt_core.spice

# Drawn core with its DRC, LVS and extraction checks
layout: layout-draw
	signoff run signoff/core.toml --only drawn

model:
	@echo "model: the Verilog-A model is not built yet (signoff/pending)" >&2; exit 2

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf build
