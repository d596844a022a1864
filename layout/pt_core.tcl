# polethrow switch core layout

# finger counts and sizes
set series_fingers 36
set shunt_fingers 14
set finger_width 6
set series_gate_length 6.5
set shunt_gate_length 16
set body_length 56
set dc_length 33

# share of each stripe that carries metal1, from its own strap's end
set stripe_metal 50

set pitch 0.48

# half width of the VSS bus
set bus_half 2.5
source layout/common.tcl
set out_dir build/magic/pt_core
# Start from empty cells, because load reads any copy left from an earlier run
file delete -force $out_dir
file mkdir $out_dir build/layout
cd $out_dir

# Arm in its own deep n-well; straps for the two channel nets in the two halves
# lower: the net on odd stripes; upper: the net on even stripes
proc draw_arm {device fingers x y} {
    global finger_width pitch
    set half_x [expr {$fingers * $pitch / 2.0}]
    set guard_x [expr {$half_x + 0.655}]
    set guard_y [expr {$finger_width / 2.0 + 0.87}]
    place $device $x $y

    # deep n-well with its n-well tap ring
    set margin 2.0
    box [snap5 [expr {$x - $guard_x - $margin}]]um [snap5 [expr {$y - $guard_y - $margin}]]um \
        [snap5 [expr {$x + $guard_x + $margin}]]um [snap5 [expr {$y + $guard_y + $margin}]]um
    sky130::deep_nwell_draw

    # Keep each strap over its own half, so neither runs beside the other net's stripes
    # via1 sits near the stripe ends and via2 nearer the middle, never stacked
    set half_w [expr {$finger_width / 2.0}]
    set outer [expr {$half_w - 0.15}]
    set inner [expr {$half_w - 1.2}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set sx [expr {$x - $half_x + $i * $pitch}]
        set sign [expr {$i % 2 ? -1 : 1}]
        rect via1 [expr {$sx - 0.13}] [expr {$y + $sign * $inner}] [expr {$sx + 0.13}] [expr {$y + $sign * $outer}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y + $sign * ($inner - 0.1)}] [expr {$sx + 0.13}] [expr {$y + $sign * $half_w}]
    }
    set left [expr {$x - $half_x - 0.13}]
    set right [expr {$x + $half_x + 0.13}]
    foreach sign {-1 1} {
        rect metal2 $left [expr {$y + $sign * 0.5}] $right [expr {$y + $sign * ($outer + 0.1)}]
        rect metal3 $left [expr {$y + $sign * 0.5}] $right [expr {$y + $sign * $outer}]
        patches via2 [expr {$left + 0.2}] [expr {$y + $sign * 0.65}] [expr {$right - 0.2}] [expr {$y + $sign * ($inner - 0.25)}]
        rect metal4 $left [expr {$y + $sign * 0.5}] $right [expr {$y + $sign * $outer}]
        patches via3 [expr {$left + 0.1}] [expr {$y + $sign * 0.6}] [expr {$right - 0.1}] [expr {$y + $sign * ($outer - 0.1)}]
    }

    # gate bars at both ends, joined beside the last stripe
    set link [expr {$x + $half_x + 0.28}]
    set gate_top [expr {$y + $half_w + 0.16}]
    set gate_bottom [expr {$y - $half_w - 0.39}]
    rect metal1 [expr {$x - $half_x + 0.095}] $gate_top [expr {$link + 0.2}] [expr {$gate_top + 0.23}]
    rect metal1 [expr {$x - $half_x + 0.095}] $gate_bottom [expr {$link + 0.2}] [expr {$gate_bottom + 0.23}]
    rect metal1 $link $gate_bottom [expr {$link + 0.2}] [expr {$gate_top + 0.23}]

    # VDD tap on the n-well ring
    set ring_top [expr {$y + $guard_y + $margin + 0.03}]
    rect mcon [expr {$x - 0.5}] [expr {$ring_top - 0.085}] [expr {$x + 0.5}] [expr {$ring_top + 0.085}]
    rect metal1 [expr {$x - 0.56}] [expr {$ring_top - 0.115}] [expr {$x + 0.56}] [expr {$ring_top + 0.115}]

    return [list $guard_x $guard_y [expr {$link + 0.1}] [expr {$x - $guard_x - 0.03 + 0.115}] $ring_top]
}

# device and resistor cells
# Drain (odd) stripes carry metal1 on their lower part and source stripes on their upper part,
# so the two nets' metal1 faces only over the middle of each finger.
set stripes [list viadrn -$stripe_metal viasrc +$stripe_metal]
set series_device [make_device sky130::sky130_fd_pr__nfet_01v8 w $finger_width l 0.15 nf $series_fingers guard 1 viagl 100 {*}$stripes]
set shunt_device [make_device sky130::sky130_fd_pr__nfet_01v8 w $finger_width l 0.15 nf $shunt_fingers guard 1 viagl 100 {*}$stripes]
set series_gate_res [make_device sky130::sky130_fd_pr__res_high_po_0p35 l $series_gate_length]
set shunt_gate_res [make_device sky130::sky130_fd_pr__res_high_po_0p35 l $shunt_gate_length]
set body_res [make_device sky130::sky130_fd_pr__res_high_po_0p35 l $body_length]
set dc_res [make_device sky130::sky130_fd_pr__res_high_po_0p35 l $dc_length]

# Place a vertical resistor by its lower guard edge; return its terminals (bottom, top)
proc place_res {cell length x base} {
    place $cell $x [expr {$base + $length / 2.0 + 2.855}]
    return [list [expr {$base + 0.805}] [expr {$base + $length + 4.905}]]
}

# throw cell: series arm next to ANT, shunt arm outboard, resistors above
load pt_throw -force
set gap 3.2
set half_s [expr {$series_fingers * $pitch / 2.0}]
set half_h [expr {$shunt_fingers * $pitch / 2.0}]
set guard_y [expr {$finger_width / 2.0 + 0.87}]
set xs [expr {$gap + 2.0 + $half_s + 0.655}]
set ys [expr {$gap + 2.0 + $guard_y}]
set s_well_right [expr {$xs + $half_s + 0.655 + 2.0}]
set xh [expr {$s_well_right + 6.4 + 2.0 + $half_h + 0.655}]
set h_well_right [expr {$xh + $half_h + 0.655 + 2.0}]
set half_w [expr {$finger_width / 2.0}]

lassign [draw_arm $series_device $series_fingers $xs $ys] - - s_gate s_body s_ring
lassign [draw_arm $shunt_device $shunt_fingers $xh $ys] - - h_gate h_body h_ring

# resistor row
set base [expr {$ys + $guard_y + 2.0 + 3.1}]
set x_dc [expr {$h_well_right + 2.6}]
lassign [place_res $series_gate_res $series_gate_length $s_gate $base] s_gate_low s_gate_top
lassign [place_res $body_res $body_length $s_body $base] s_body_low s_body_top
lassign [place_res $shunt_gate_res $shunt_gate_length $h_gate $base] h_gate_low h_gate_top
lassign [place_res $body_res $body_length $h_body $base] h_body_low h_body_top
lassign [place_res $dc_res $dc_length $x_dc $base] dc_low dc_top

# gate and body wires up to the resistors
foreach {x from to} [list $s_gate [expr {$ys + $half_w + 0.2}] $s_gate_low  $h_gate [expr {$ys + $half_w + 0.2}] $h_gate_low \
                          $s_body [expr {$ys + 3.5}] $s_body_low  $h_body [expr {$ys + 3.5}] $h_body_low] {
    rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] [expr {$to + 0.5}]
}

# VDD line over the n-well rings
set vdd_low [expr {$s_ring + 0.75}]
rect metal2 0 $vdd_low [expr {$h_well_right + 0.4}] [expr {$vdd_low + 0.8}]
foreach x [list $xs $xh] {
    rect metal1 [expr {$x - 0.3}] $s_ring [expr {$x + 0.3}] [expr {$vdd_low + 0.8}]
    rect via1 [expr {$x - 0.3}] [expr {$vdd_low + 0.1}] [expr {$x + 0.3}] [expr {$vdd_low + 0.7}]
}

# RF wire along the upper straps, out past the ring, with the DC resistor tap
set ring_right [expr {$x_dc + 2.0}]
set rf_low [expr {$ys + 0.5}]
set rf_high [expr {$ys + $half_w - 0.15}]
rect metal3 [expr {$xs + $half_s}] $rf_low [expr {$ring_right + 1.5}] $rf_high
rect metal4 [expr {$xs + $half_s}] $rf_low [expr {$ring_right + 1.5}] $rf_high
rect metal5 [expr {$xs + $half_s}] $rf_low [expr {$ring_right + 1.5}] $rf_high
patches via3 [expr {$xs + $half_s + 0.4}] [expr {$rf_low + 0.1}] [expr {$ring_right + 1.4}] [expr {$rf_high - 0.1}]
patches via4 [expr {$xs + $half_s + 0.4}] [expr {$rf_low + 0.2}] [expr {$ring_right + 1.3}] [expr {$rf_high - 0.2}]
rect via2 [expr {$x_dc - 0.3}] [expr {$rf_low + 0.4}] [expr {$x_dc + 0.3}] [expr {$rf_high - 0.4}]
rect via1 [expr {$x_dc - 0.3}] [expr {$rf_low + 0.4}] [expr {$x_dc + 0.3}] [expr {$rf_high - 0.4}]
rect metal1 [expr {$x_dc - 0.3}] [expr {$rf_low + 0.3}] [expr {$x_dc + 0.3}] [expr {$rf_high - 0.3}]
rect metal2 [expr {$x_dc - 0.4}] [expr {$rf_low + 0.25}] [expr {$x_dc + 0.4}] [expr {$rf_high - 0.25}]
rect metal1 [expr {$x_dc - 0.115}] $rf_low [expr {$x_dc + 0.115}] [expr {$dc_low + 0.5}]

# ANT neck down to the core's centre line
set s_left [expr {$xs - $half_s - 0.13}]
rect metal3 $s_left 0 [expr {$s_left + 4.0}] [expr {$ys - 0.5}]
rect metal4 $s_left 0 [expr {$s_left + 4.0}] [expr {$ys - 0.5}]
patches via3 [expr {$s_left + 0.1}] 0.1 [expr {$s_left + 3.9}] [expr {$ys - 0.6}]

# substrate tie ring
set top_line [expr {$s_body_top + 1.0}]
set ring_top [expr {$top_line + 1.0}]
box [snap5 1.6]um [snap5 1.6]um [snap5 $ring_right]um [snap5 $ring_top]um
sky130::subconn_guard_draw

# VSS neck from the shunt's source strap down to the bus that pt_core draws
set h_left [expr {$xh - $half_h - 0.13}]
set edge [expr {$ring_right + 1.5}]
rect metal3 $h_left 0 [expr {$h_left + 4.0}] [expr {$ys - 0.5}]

# substrate ring tied to the bus at its far edge only, through the line on its top
rect metal2 [expr {$ring_right - 0.4}] 0 [expr {$ring_right + 0.4}] [expr {$ring_top + 0.5}]
rect via2 [expr {$ring_right - 0.3}] 0.5 [expr {$ring_right + 0.3}] [expr {$bus_half - 0.5}]
rect metal3 [expr {$ring_right - 0.4}] 0.4 [expr {$ring_right + 0.4}] [expr {$bus_half - 0.4}]
rect metal2 0 [expr {$ring_top - 0.5}] [expr {$ring_right + 0.4}] [expr {$ring_top + 0.5}]
rect metal1 1.3 [expr {$ring_top - 0.3}] [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]
rect mcon 1.7 [expr {$ring_top - 0.085}] [expr {$ring_right - 0.1}] [expr {$ring_top + 0.085}]
rect via1 1.7 [expr {$ring_top - 0.15}] [expr {$ring_right - 0.1}] [expr {$ring_top + 0.15}]
foreach {x top} [list $s_body $s_body_top $h_body $h_body_top $x_dc $dc_top] {
    rect metal1 [expr {$x - 0.115}] [expr {$top - 0.5}] [expr {$x + 0.115}] $ring_top
}

# gate drive pads
foreach {x top} [list $s_gate $s_gate_top $h_gate $h_gate_top] {
    rect metal1 [expr {$x - 0.3}] [expr {$top - 1.0}] [expr {$x + 0.3}] $top
}
save pt_throw

# core: four throws mirrored about ANT
load pt_core -force
place pt_throw 0 0 0
place pt_throw 0 0 h
place pt_throw 0 0 v
place pt_throw 0 0 180

# ANT bar and its DC resistor
set ant_reach [expr {$s_left + 4.0}]
rect metal3 [expr {-$ant_reach}] -1.2 $ant_reach 1.2
set dc_x [expr {-11.0 - $dc_length / 2.0 - 2.855}]
place $dc_res $dc_x 0 90
set ant_term [expr {$dc_x + $dc_length / 2.0}]
rect metal1 $ant_term -0.35 [expr {-$ant_reach + 1.0}] 0.35
rect via1 [expr {-$ant_reach + 0.2}] -0.3 [expr {-$ant_reach + 0.8}] 0.3
rect via2 [expr {-$ant_reach + 0.2}] -0.3 [expr {-$ant_reach + 0.8}] 0.3
rect metal2 [expr {-$ant_reach + 0.1}] -0.4 [expr {-$ant_reach + 0.9}] 0.4
set vss_term [expr {$dc_x - $dc_length / 2.0 - 1.0}]
rect metal1 [expr {$vss_term - 0.3}] -0.125 [expr {$vss_term + 0.3}] 1.9
rect mcon [expr {$vss_term - 0.2}] 1.515 [expr {$vss_term + 0.2}] 1.685

# VSS bus along the centre line, out to a VSS pin at each side
# Contacts are drawn here only, since Magic refuses contacts that abut across subcells.
# Metal5 alone crosses the ANT bar and the series arms' ANT necks.
foreach sx {-1 1} {
    set inner [expr {$sx * $h_left}]
    set outer [expr {$sx * $edge}]
    rect metal3 $inner -$bus_half $outer $bus_half
    patches via3 [expr {$inner + $sx * 0.1}] [expr {-$bus_half + 0.1}] [expr {$outer - $sx * 0.1}] [expr {$bus_half - 0.1}]
    rect metal4 [expr {$sx * ($ant_reach + 0.5)}] -$bus_half $outer $bus_half
    patches via4 [expr {$sx * ($ant_reach + 0.7)}] [expr {-$bus_half + 0.2}] [expr {$outer - $sx * 0.2}] [expr {$bus_half - 0.2}]
}
rect metal5 -$edge -$bus_half $edge $bus_half

# VDD joins the two rows
rect metal2 -0.5 [expr {-$vdd_low - 0.8}] 0.5 [expr {$vdd_low + 0.8}]

# port labels on metal; throws 1 and 2 above ANT, 1 and 3 on the left
proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [snap5 [expr {$x - 0.1}]]um [snap5 [expr {$y - 0.1}]]um [snap5 [expr {$x + 0.1}]]um [snap5 [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}
pin ANT metal3 0 0
set rf_mid [expr {($rf_low + $rf_high) / 2.0}]
set index 0
foreach {sx sy} {-1 1 1 1 -1 -1 1 -1} {
    incr index
    pin RF$index metal3 [expr {$sx * ($ring_right + 1.0)}] [expr {$sy * $rf_mid}]
    pin GS$index metal1 [expr {$sx * $s_gate}] [expr {$sy * ($s_gate_top - 0.5)}]
    pin GH$index metal1 [expr {$sx * $h_gate}] [expr {$sy * ($h_gate_top - 0.5)}]
    pin BS$index metal1 [expr {$sx * $s_body}] [expr {$sy * ($s_body_low - 0.5)}]
    pin BH$index metal1 [expr {$sx * $h_body}] [expr {$sy * ($h_body_low - 0.5)}]
}
pin VDD metal2 0 [expr {$vdd_low + 0.4}]
pin VSS metal3 [expr {-$ring_right - 1.0}] 0
pin VSS metal3 [expr {$ring_right + 1.0}] 0
save pt_core

# checks and outputs
finish pt_core
