#!/usr/bin/env bash
# Macro pin map
set -euo pipefail

lef=build/layout/polethrow.lef
out_dir=build/views
csv="$out_dir/polethrow_pins.csv"

# Check the working directory, the tool and the inputs
if [[ ! -f views/pins.tcl ]]; then
  echo "pins: views/pins.tcl not found, run from the project root" >&2
  exit 1
fi
if [[ -z "${PDK_ROOT:-}" ]]; then
  echo "pins: PDK_ROOT is not set" >&2
  exit 1
fi
if ! command -v openroad >/dev/null; then
  echo "pins: openroad not found" >&2
  exit 1
fi
tech_lef="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
for file in "$tech_lef" "$lef"; do
  if [[ ! -s "$file" ]]; then
    echo "pins: $file not found" >&2
    exit 1
  fi
done
mkdir -p "$out_dir/runs"

# Read the LEF with OpenROAD and write the pin map
log="$out_dir/runs/pins.log"
rm -f "$csv"
echo "pins: reading $lef after $tech_lef"
if ! PINS_TECH_LEF="$tech_lef" PINS_LEF="$lef" PINS_CSV="$csv" \
    openroad -no_init -no_splash -exit views/pins.tcl >"$log" 2>&1; then
  tail -n 20 "$log" >&2
  echo "pins: OpenROAD failed, see $log" >&2
  exit 1
fi
grep "^pins: " "$log"
if [[ ! -s "$csv" ]]; then
  echo "pins: OpenROAD wrote no $csv" >&2
  exit 1
fi
echo "pins: done"
