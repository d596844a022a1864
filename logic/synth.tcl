# Sequencer synthesis
yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set exclude_list $pdk_root/sky130A/libs.tech/openlane/sky130_fd_sc_hd/drc_exclude.cells
set out_dir build/logic
file mkdir $out_dir

# Skip cells the kit excludes from synthesis
set dont_use {}
set exclude_file [open $exclude_list]
foreach cell [split [read $exclude_file] "\n"] {
  if {[string trim $cell] ne ""} { lappend dont_use -dont_use [string trim $cell] }
}
close $exclude_file

# Read the kit cells as black boxes, then the RTL
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top pt_sequencer logic/pt_clock_gate.sv logic/pt_sequencer.sv
hierarchy -check -top pt_sequencer

# Map to kit cells
synth -top pt_sequencer -flatten
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Report and write
check -assert
tee -o $out_dir/pt_sequencer_stat.txt stat -liberty $liberty
write_json $out_dir/pt_sequencer.json
write_verilog -noattr $out_dir/pt_sequencer.v
