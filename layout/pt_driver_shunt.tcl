# polethrow shunt driver layout

# leg rows: ten unit fingers and a dummy at each end
set pitch 0.79
set row_fingers 10
set row_pitch 2.4
set leg_x 6.2
set n_rows {2.2 4.6 7.0 9.4 11.8}
set p_rows {14.0 16.4 18.8 21.2 23.6}

# buses beside the leg rows, spines over them
set source_bus {0.3 1.15}
set drain_bus {11.25 11.85}
set spine_half 0.25

# output switches and input inverter
set switch_x 13.6
set swn_y 10.3
set swp_y 16.3
set inverter_x 16.2
set inn_y 11.0
set inp_y 15.5
set inb_x 16.75
set out_y 12.6
set jumper_y 13.15

set cell_width 17.4
set cell_height 25.8
set well_bottom 13.0
set rail 1.1

source layout/common.tcl
set out_dir build/magic/pt_driver_shunt
# Start from empty cells, because load reads any copy left from an earlier run
file delete -force $out_dir
file mkdir $out_dir build/layout
cd $out_dir

# device cells, every one unrotated with its gate poly vertical
# XNF copies pt_bias XNF, the fast NMOS root: its one finger of 1 um by 0.5 um
set n_leg [make_device sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf [expr {$row_fingers + 2}] guard 0]
# XPF copies pt_bias XPF, the fast PMOS root: its one finger of 1 um by 0.5 um
set p_leg [make_device sky130::sky130_fd_pr__pfet_01v8 w 1 l 0.5 nf [expr {$row_fingers + 2}] guard 0]
# Each single-finger device keeps only the gate contact that its wire reaches.
set n_switch [make_device sky130::sky130_fd_pr__nfet_01v8 w 3 l 0.15 nf 1 guard 0 botc 0]
set p_switch [make_device sky130::sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 2 guard 0]
set n_inverter [make_device sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0]
set p_inverter [make_device sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 0 topc 0]

load pt_driver_shunt -force

# Place via1 on a 0.23 um stripe, with the metal1 that the via needs around it
proc stripe_via {x low} {
    rect metal1 [expr {$x - 0.13}] [expr {$low - 0.04}] [expr {$x + 0.13}] [expr {$low + 0.3}]
    rect via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$low + 0.26}]
}

# Draw one leg: rows wired in parallel, sources to the left bus, drains to the right bus,
# gates through the bands between rows to an m3 spine. pad is the gate pad's offset from the
# row's centre line, which differs between the two generators.
proc draw_leg {device rows pad} {
    global pitch row_fingers row_pitch leg_x source_bus drain_bus spine_half
    set stripes [expr {$row_fingers + 2}]
    set half_span [expr {$stripes / 2.0 * $pitch}]
    lassign $source_bus source_left source_right
    lassign $drain_bus drain_left drain_right

    foreach y $rows {
        place $device $leg_x $y

        # via1 on drain stripes (upper half) and source stripes (lower half)
        for {set j 0} {$j <= $stripes} {incr j} {
            set x [expr {$leg_x - $half_span + $j * $pitch}]
            set drain [expr {$j % 2 == 0 && $j > 0 && $j < $stripes}]
            stripe_via $x [expr {$drain ? $y + 0.16 : $y - 0.42}]
        }

        # drain and source straps
        rect metal2 [expr {$leg_x - $half_span + 2 * $pitch - 0.13}] [expr {$y + 0.08}] $drain_right [expr {$y + 0.5}]
        rect metal2 $source_left [expr {$y - 0.5}] [expr {$leg_x + $half_span + 0.13}] [expr {$y - 0.08}]
    }

    # gate bands between rows, each dummy tied to its outer source stripe
    set band_left [expr {$leg_x - ($row_fingers / 2.0 - 0.5) * $pitch - 0.23}]
    set band_right [expr {$leg_x + ($row_fingers / 2.0 - 0.5) * $pitch + 0.23}]
    set dummy_x [expr {($row_fingers / 2.0 + 0.5) * $pitch}]
    set outer_x [expr {$half_span}]
    foreach y [lrange $rows 0 end-1] {
        set low [expr {$y + $pad}]
        set high [expr {$y + $row_pitch - $pad}]
        rect metal1 $band_left $low $band_right $high
        foreach side {-1 1} {
            set dummy [expr {$leg_x + $side * $dummy_x}]
            set outer [expr {$leg_x + $side * $outer_x}]
            rect metal1 [expr {min($dummy - 0.23 * $side, $outer + 0.115 * $side)}] $low \
                        [expr {max($dummy - 0.23 * $side, $outer + 0.115 * $side)}] $high
            rect metal1 [expr {$outer - 0.115}] [expr {$y + 0.4}] [expr {$outer + 0.115}] [expr {$y + $row_pitch - 0.4}]
        }
        rect metal2 [expr {$leg_x - 1.25}] [expr {$y + 0.8}] [expr {$leg_x + $spine_half}] [expr {$y + 1.6}]
        rect via1 [expr {$leg_x - 1.13}] [expr {$y + 1.07}] [expr {$leg_x - 0.87}] [expr {$y + 1.33}]
        rect via2 [expr {$leg_x - 0.14}] [expr {$y + 1.06}] [expr {$leg_x + 0.14}] [expr {$y + 1.34}]
    }

    # spine and buses
    set first [lindex $rows 0]
    set last [lindex $rows end]
    rect metal3 [expr {$leg_x - $spine_half}] [expr {$first + 0.8}] [expr {$leg_x + $spine_half}] [expr {$last - $row_pitch + 1.6}]
    rect metal2 $drain_left [expr {$first + 0.08}] $drain_right [expr {$last + 0.5}]
    rect metal2 $source_left [expr {$first - 0.5}] $source_right [expr {$last - 0.08}]
}

# leg rows
draw_leg $n_leg $n_rows 0.66
draw_leg $p_leg $p_rows 0.705

# bias inputs to the left edge
foreach rows [list $n_rows $p_rows] {
    set y [lindex $rows 0]
    rect metal3 0 [expr {$y + 0.95}] [expr {$leg_x + $spine_half}] [expr {$y + 1.45}]
}

# supply rails with their taps
set top_rail [expr {$cell_height - $rail}]
foreach {low high bus_low bus_high diff contact} [list 0 $rail $rail [lindex $n_rows 0] psubdiff psubdiffcont \
        $top_rail $cell_height [expr {[lindex $p_rows end] - 0.5}] $top_rail nsubdiff nsubdiffcont] {
    set middle [expr {($low + $high) / 2.0}]
    rect metal1 0 $low $cell_width $high
    rect metal2 0 $low $cell_width $high
    patches via1 0.4 [expr {$middle - 0.3}] [expr {$cell_width - 0.4}] [expr {$middle + 0.3}]
    rect $diff 0.4 [expr {$middle - 0.25}] [expr {$cell_width - 0.4}] [expr {$middle + 0.25}]
    rect $contact 0.55 [expr {$middle - 0.085}] [expr {$cell_width - 0.55}] [expr {$middle + 0.085}]
    rect locali 0.45 [expr {$middle - 0.17}] [expr {$cell_width - 0.45}] [expr {$middle + 0.17}]
    rect mcon 0.6 [expr {$middle - 0.085}] [expr {$cell_width - 0.6}] [expr {$middle + 0.085}]
    rect metal2 {*}[lindex $source_bus 0] $bus_low [lindex $source_bus 1] $bus_high
}

# n-well over every PMOS device and the top tap
rect nwell 0 $well_bottom $cell_width $cell_height

# output switches
# A generator device with one gate contact is centred on its new outline, off its diffusion's
# centre, so it is placed by the diffusion.
set n_shift 0.155
set p_shift 0.18
place $n_switch $switch_x [expr {$swn_y + $n_shift}]
place $p_switch $switch_x $swp_y
set drain_right [lindex $drain_bus 1]

# XSWN source to the NMOS leg's drain bus
stripe_via [expr {$switch_x - 0.22}] [expr {$swn_y - 1.28}]
rect metal2 $drain_right [expr {$swn_y - 1.35}] [expr {$switch_x - 0.09}] [expr {$swn_y - 0.95}]

# XSWP sources to the PMOS leg's drain bus
foreach dx {-0.48 0.48} {
    set x [expr {$switch_x + $dx}]
    stripe_via $x [expr {$swp_y + 0.8}]
}
rect metal2 $drain_right [expr {$swp_y + 0.6}] [expr {$switch_x + 0.61}] [expr {$swp_y + 1.3}]

# OUT from both switch drains, out to the right edge on metal3
stripe_via [expr {$switch_x + 0.22}] [expr {$swn_y + 0.7}]
stripe_via $switch_x [expr {$swp_y - 1.3}]
rect metal2 [expr {$switch_x - 0.13}] [expr {$swn_y + 0.62}] [expr {$switch_x + 0.35}] [expr {$swp_y - 0.96}]
rect via2 [expr {$switch_x - 0.03}] [expr {$out_y - 0.14}] [expr {$switch_x + 0.25}] [expr {$out_y + 0.14}]
rect metal3 [expr {$switch_x - 0.13}] [expr {$out_y - 0.3}] $cell_width [expr {$out_y + 0.3}]

# switch gates: XSWN's top pad, XSWP's bottom pad, and XSWP's top pad around its right side
set pad_bottom [expr {$swp_y - 1.935}]
set loop_x [expr {$switch_x + 0.8}]
rect metal1 [expr {$switch_x - 0.385}] [expr {$swn_y + 1.66}] [expr {$switch_x + 0.145}] [expr {$pad_bottom + 0.23}]
rect metal1 [expr {$switch_x - 0.385}] $pad_bottom [expr {$loop_x + 0.26}] [expr {$pad_bottom + 0.23}]
rect metal1 $loop_x [expr {$jumper_y - 0.2}] [expr {$loop_x + 0.26}] [expr {$swp_y + 1.935}]
rect metal1 [expr {$switch_x + 0.095}] [expr {$swp_y + 1.705}] [expr {$loop_x + 0.26}] [expr {$swp_y + 1.935}]

# input inverter
place $n_inverter $inverter_x [expr {$inn_y + $n_shift}]
place $p_inverter $inverter_x [expr {$inp_y - $p_shift}]

# IN joins the two gate pads
set in_low [expr {$inn_y + 0.66}]
set in_high [expr {$inp_y - 1.205}]
rect metal1 [expr {$inverter_x - 0.145}] $in_low [expr {$inverter_x + 0.145}] $in_high

# INB from both right stripes to its own line
set stripe [expr {$inverter_x + 0.22}]
stripe_via $stripe [expr {$inn_y + 0.1}]
rect metal2 [expr {$stripe - 0.13}] [expr {$inn_y + 0.02}] [expr {$inb_x + 0.3}] [expr {$inn_y + 0.44}]
stripe_via $stripe [expr {$inp_y - 0.9}]
rect metal2 [expr {$stripe - 0.13}] [expr {$inp_y - 0.95}] [expr {$inb_x + 0.3}] [expr {$inp_y - 0.55}]
rect metal2 $inb_x [expr {$inn_y + 0.02}] [expr {$inb_x + 0.3}] [expr {$inp_y - 0.55}]

# switch gates from INB, a jumper of their own
rect via1 $loop_x [expr {$jumper_y - 0.13}] [expr {$loop_x + 0.26}] [expr {$jumper_y + 0.13}]
rect metal2 $loop_x [expr {$jumper_y - 0.2}] [expr {$inb_x + 0.3}] [expr {$jumper_y + 0.2}]

# inverter sources to the rails
set stripe [expr {$inverter_x - 0.22}]
stripe_via $stripe [expr {$inn_y - 0.4}]
rect metal2 [expr {$stripe - 0.13}] 0 [expr {$stripe + 0.13}] [expr {$inn_y - 0.08}]
stripe_via $stripe [expr {$inp_y + 0.6}]
rect metal2 [expr {$stripe - 0.13}] [expr {$inp_y + 0.55}] [expr {$stripe + 0.13}] $cell_height

# port labels on metal, in the order of the .subckt line
proc pin {name layer x y} {
    box [snap5 [expr {$x - 0.1}]]um [snap5 [expr {$y - 0.1}]]um [snap5 [expr {$x + 0.1}]]um [snap5 [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
pin IN metal1 $inverter_x 13.8
pin OUT metal3 [expr {$cell_width - 0.3}] $out_y
pin VBNF metal3 0.3 [expr {[lindex $n_rows 0] + 1.2}]
pin VBPF metal3 0.3 [expr {[lindex $p_rows 0] + 1.2}]
pin VDD metal2 [expr {$cell_width / 2.0}] [expr {$cell_height - $rail / 2.0}]
pin VSS metal2 [expr {$cell_width / 2.0}] [expr {$rail / 2.0}]
save pt_driver_shunt

# checks and outputs
finish pt_driver_shunt
