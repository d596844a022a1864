#!/usr/bin/env bash
# Sequencer bench runner
set -euo pipefail

run_dir="${SIGNOFF_DIR:-build/logic/bench}"
sources=(logic/pt_clock_gate.sv logic/pt_sequencer.sv logic/tb_pt_sequencer.sv)

# Check the working directory
for source in "${sources[@]}"; do
  if [[ ! -f "$source" ]]; then
    echo "run_bench: $source not found, run from the project root" >&2
    exit 1
  fi
done
mkdir -p "$run_dir"

# Compile
echo "run_bench: compiling into $run_dir"
iverilog -g2012 -Wall -Wno-timescale -o "$run_dir/tb_pt_sequencer.vvp" -s tb_pt_sequencer "${sources[@]}"

# Simulate
echo "run_bench: simulating"
vvp -n "$run_dir/tb_pt_sequencer.vvp" | tee "$run_dir/tb_pt_sequencer.log"

# Require every figure line
for figure in failures checks reset_unknowns; do
  if ! grep -Eq "^$figure = [0-9]+$" "$run_dir/tb_pt_sequencer.log"; then
    echo "run_bench: no '$figure' line in the bench output" >&2
    exit 1
  fi
done
