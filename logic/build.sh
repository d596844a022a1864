#!/usr/bin/env bash
# Sequencer netlist build
set -euo pipefail

out_dir=build/logic

if [[ ! -f logic/pt_sequencer.sv ]]; then
  echo "build: logic/pt_sequencer.sv not found, run from the project root" >&2
  exit 1
fi
mkdir -p "$out_dir"

# Synthesise with a short TMPDIR because abc can hang on long ones
echo "build: synthesising pt_sequencer to sky130_fd_sc_hd cells"
TMPDIR=/tmp yosys -q -l "$out_dir/synth.log" -c logic/synth.tcl
grep -E "cells$|sky130_fd_sc_hd__(df|dl)" "$out_dir/pt_sequencer_stat.txt" | sed 's/^ */build:   /'

# Write the transistor-level netlist
echo "build: writing the SPICE netlist"
python3 logic/spice_netlist.py --json "$out_dir/pt_sequencer.json" --output "$out_dir/pt_sequencer.sp"
echo "build: done"
