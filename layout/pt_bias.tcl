# polethrow bias layout

source layout/common.tcl
set out_dir build/magic/pt_bias
# Start from empty cells, because load reads any copy left from an earlier run
file delete -force $out_dir
file mkdir $out_dir build/layout
cd $out_dir

set track_width 0.3
set track_pitch 0.6
set rail_width 1.2
set ring_margin 0.6
set finger_gap 0.4
set row_gap 1.4
set well_gap 2.2

# Make each finger cell once; keep its gate box about the cell origin
# The bottom gate contact is left off, so the drain and source stripes can run down past the gate.
array set device {}
proc finger_cell {type width length} {
    global device
    set key "$type $width $length"
    if {[info exists device($key)]} { return $key }
    set generator [expr {$type eq "n" ? "sky130::sky130_fd_pr__nfet_01v8" : "sky130::sky130_fd_pr__pfet_01v8"}]
    set cell [make_device $generator w $width l $length nf 1 guard 0 botc 0]
    load $cell
    select top cell
    select clear
    select area [expr {$type eq "n" ? "nmos" : "pmos"}]
    lassign [select bbox] x1 y1 x2 y2
    set device($key) [list $cell [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
    load pt_bias_scratch
    return $key
}

# scratch cell for the generators
load pt_bias_scratch -force

# finger lists: type width length source gate drain
# Dummies tie every terminal to the rail, so LVS drops them as shorted devices.
proc dummy {type width length} {
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    return [list $type $width $length $rail $rail $rail dummy]
}
proc unit {type width length source gate drain} {
    return [list $type $width $length $source $gate $drain]
}

# NMOS L=1: XN1 and XN2 copy the reference diode XNREF, common centroid
set ref [unit n 1 1 VSS IREF IREF]
set leg1 [unit n 1 1 VSS IREF VBPG]
set leg2 [unit n 1 1 VSS IREF VBPF]
set row_reference [list [dummy n 1 1] $ref $leg1 $ref $leg2 $ref $leg2 $ref $leg1 $ref [dummy n 1 1]]

# PMOS L=2: XP3 and the replica feed XPPR copy the gentle root XPG, common centroid
set root [unit p 1 2 VDD VBPG VBPG]
set copy [unit p 1 2 VDD VBPG VBNF]
set feed [unit p 1 2 VDD VBPG VPRE]
set row_gentle [list [dummy p 1 2]]
foreach finger [list $root $copy $root $copy $root $copy $root $copy $feed] { lappend row_gentle $finger }
foreach finger [list $feed $copy $root $copy $root $copy $root $copy $root] { lappend row_gentle $finger }
lappend row_gentle [dummy p 1 2]

# NMOS W=6: the replica XNRP and its cascode XNRC match the arm's fingers,
# and the level device XNLV matches the drivers' followers
set level [unit n 6 0.5 PREP VPRE VPRE]
set cascode [unit n 6 0.15 PRED PREP PREP]
set replica [unit n 6 0.15 VSS PREP PRED]
set row_replica [list [dummy n 6 0.5] $level $cascode $replica $replica $cascode $level [dummy n 6 0.5]]

# fast roots, a dummy on each side; the drivers' fast legs copy these fingers
set row_fast_n [list [dummy n 1 0.5] [unit n 1 0.5 VSS VBNF VBNF] [dummy n 1 0.5]]
set row_fast_p [list [dummy p 1 0.5] [unit p 1 0.5 VDD VBPF VBPF] [dummy p 1 0.5]]

# range select buffers
set row_buffer_n [list [unit n 1 0.15 VSS FAST FASTB] [unit n 2 0.15 VSS FASTB FASTP]]
set row_buffer_p [list [unit p 2 0.15 VDD FAST FASTB] [unit p 4 0.15 VDD FASTB FASTP]]

# gate filter resistor, laid horizontally
set gate_filter [make_device sky130::sky130_fd_pr__res_high_po_0p35 l 54 guard 0]

# MIM cells
set mim_large [make_device sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set mim_small [make_device sky130::sky130_fd_pr__cap_mim_m3_1 w 16 l 16]

# bands, bottom up: rows or resistors, then bottom and top track nets
# VBNG and the extra VSS track in the third band serve the MIM above it.
# The buffers sit at the channel end and a rail track runs between their tracks and the bias
# tracks, so a range change kicks the roots and VPRE as little as possible.
set bands [list \
    [list [list [list rows $row_buffer_n $row_fast_n $row_replica $row_reference]] \
          {VBPF VBPG IREF VPRE PREP PRED VBNF VSS FASTB FASTP} {IREF PREP VPRE VBNF VSS FASTB FAST}] \
    [list [list [list resistor $gate_filter 54 IREF VBNG]] {IREF VBNG} {}] \
    [list [list [list rows $row_buffer_p $row_fast_p]] \
          {VSS VBNG VPRE VBPF VDD FASTB FASTP} {VBPF VDD FASTB FAST}] \
    [list [list [list rows $row_gentle]] {VPRE VBNF VBPG VDD} {VBPG}]]

# finger cells before the top cell is opened, since measuring one loads it
foreach band $bands {
    foreach item [lindex $band 0] {
        if {[lindex $item 0] ne "rows"} { continue }
        foreach row [lrange $item 1 end] {
            foreach finger $row { finger_cell {*}[lrange $finger 0 2] }
        }
    }
}

# channel nets, left to right; every port runs down to the bottom edge
set ports {IREF FAST FASTP FASTB VBNF VBPF VBNG VBPG VPRE VDD VSS}
set channel_nets {IREF FAST FASTP FASTB VBNF VBPF VBNG VBPG VPRE PREP VDD VSS}
set x 0.3
foreach net $channel_nets {
    set width [expr {$net in {VDD VSS} ? $rail_width : $track_width}]
    set channel($net) [expr {$x + $width / 2.0}]
    set channel_width($net) $width
    set x [expr {$x + $width + 0.3}]
}
set channel_right $x
set band_left [expr {$channel_right + 1.0}]

# Draw one finger centred at x y; return its terminals
proc draw_finger {finger x y} {
    global device
    lassign $finger type width length source gate drain role
    lassign $device([finger_cell $type $width $length]) cell gate_x gate_y
    place $cell [expr {$x - $gate_x}] [expr {$y - $gate_y}]
    set offset [expr {$length / 2.0 + 0.145}]
    set top [expr {$y + $width / 2.0}]
    if {$role eq "dummy"} {
        # short the gate pad to the source stripe
        set stripe [expr {$x - $offset}]
        rect metal1 [expr {$stripe - 0.115}] [expr {$top - 0.1}] [expr {$stripe + 0.115}] [expr {$top + 0.37}]
        rect metal1 [expr {$stripe - 0.115}] [expr {$top + 0.1}] $x [expr {$top + 0.37}]
        return [list [list $source [expr {$x - $offset}] $y down] [list $drain [expr {$x + $offset}] $y down]]
    }
    return [list [list $source [expr {$x - $offset}] $y down] [list $drain [expr {$x + $offset}] $y down] \
                 [list $gate $x [expr {$top + 0.25}] up]]
}

# Draw a row of fingers and its tap ring from x; return the terminals and the right end
proc draw_row {fingers x y} {
    global finger_gap ring_margin
    set terminals {}
    set type [lindex $fingers 0 0]
    set left $x
    set x [expr {$x + $ring_margin}]
    set high 0
    set low 0
    foreach finger $fingers {
        lassign $finger - width length
        set half [expr {$length / 2.0 + 0.29}]
        set x [expr {$x + $half}]
        lappend terminals {*}[draw_finger $finger $x $y]
        set x [expr {$x + $half + $finger_gap}]
        set high [expr {max($high, $width / 2.0 + 0.435)}]
        set low [expr {max($low, $width / 2.0)}]
    }
    set right [expr {$x - $finger_gap + $ring_margin}]
    set bottom [expr {$y - $low - $ring_margin}]
    box [snap5 $left]um [snap5 $bottom]um [snap5 $right]um [snap5 [expr {$y + $high + $ring_margin}]]um
    if {$type eq "n"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }

    # tie the ring to its rail at its lower left corner
    set rail [expr {$type eq "n" ? "VSS" : "VDD"}]
    rect mcon [expr {$left - 0.085}] [expr {$bottom + 0.35}] [expr {$left + 0.085}] [expr {$bottom + 0.65}]
    rect metal1 [expr {$left - 0.115}] [expr {$bottom + 0.29}] [expr {$left + 0.115}] [expr {$bottom + 0.71}]
    lappend terminals [list $rail $left [expr {$bottom + 0.5}] down]
    return [list $terminals $right]
}

# Draw a horizontal resistor from x; return its terminals and the right end
proc draw_resistor {cell length low high x y} {
    set reach [expr {$length / 2.0 + 1.03}]
    set centre [expr {$x + $reach + 1.2}]
    place $cell $centre $y 90
    set terminals [list [list $low [expr {$centre - $reach}] $y down] [list $high [expr {$centre + $reach}] $y down]]
    return [list $terminals [expr {$centre + $reach + 1.2}]]
}

# Draw the bands and their tracks
load pt_bias -force
set y 0.6
set band_index 0
foreach band $bands {
    lassign $band items bottom_nets top_nets

    # rows share one centre line above the bottom tracks
    set tallest 0.2
    foreach item $items {
        if {[lindex $item 0] eq "rows"} {
            foreach row [lrange $item 1 end] {
                foreach finger $row { set tallest [expr {max($tallest, [lindex $finger 1] / 2.0)}] }
            }
        }
    }
    set track_top [expr {$y + [llength $bottom_nets] * $track_pitch}]
    set centre [expr {$track_top + 0.3 + $ring_margin + $tallest + 0.3}]
    for {set i 0} {$i < [llength $bottom_nets]} {incr i} {
        set track([lindex $bottom_nets $i],$band_index,down) [expr {$track_top - ($i + 0.5) * $track_pitch}]
    }

    set x $band_left
    set terminals {}
    foreach item $items {
        if {[lindex $item 0] eq "rows"} {
            foreach row [lrange $item 1 end] {
                lassign [draw_row $row $x $centre] found x
                lappend terminals {*}$found
                # n-well rows keep 1.27 um between their wells (nwell.2a)
                set x [expr {$x + ([lindex $row 0 0] eq "p" ? $well_gap : $row_gap)}]
            }
        } else {
            lassign $item - cell length low high
            lassign [draw_resistor $cell $length $low $high $x $centre] found x
            lappend terminals {*}$found
            set x [expr {$x + $row_gap}]
        }
    }

    set zone_top [expr {$centre + $tallest + 0.435 + $ring_margin + 0.4}]
    for {set i 0} {$i < [llength $top_nets]} {incr i} {
        set track([lindex $top_nets $i],$band_index,up) [expr {$zone_top + ($i + 0.5) * $track_pitch}]
    }
    set y [expr {$zone_top + [llength $top_nets] * $track_pitch + 0.3}]

    # rail tracks with no terminal run the band's length as shields
    foreach net [concat $bottom_nets $top_nets] direction [concat [lrepeat [llength $bottom_nets] down] [lrepeat [llength $top_nets] up]] {
        if {$net in {VDD VSS}} { lappend reach($net,$band_index,$direction) [expr {$x - $row_gap}] }
    }

    # terminals down or up to their tracks
    foreach terminal $terminals {
        lassign $terminal net tx ty direction
        set key $net,$band_index,$direction
        if {![info exists track($key)]} { error "pt_bias: no $direction track for $net in band $band_index" }
        set level $track($key)
        if {$direction eq "down"} {
            rect metal1 [expr {$tx - 0.115}] [expr {$level - 0.18}] [expr {$tx + 0.115}] $ty
        } else {
            rect metal1 [expr {$tx - 0.115}] $ty [expr {$tx + 0.115}] [expr {$level + 0.18}]
        }
        rect metal1 [expr {$tx - 0.13}] [expr {$level - 0.19}] [expr {$tx + 0.13}] [expr {$level + 0.19}]
        rect via1 [expr {$tx - 0.13}] [expr {$level - 0.13}] [expr {$tx + 0.13}] [expr {$level + 0.13}]
        lappend reach($key) $tx
    }
    incr band_index
}

# MIM field over the bands, two columns
# Islands carrying a top plate down to its track sit 1.34 um clear of every MIM (capm.11).
set field_left [expr {$channel_right + 2.7}]
set column_gap 4.6
set field_bottom 0.6
set row_gap_mim 2.0
set mims [list \
    [list $mim_large 22 0 0 VBNF VSS] \
    [list $mim_large 22 1 0 VPRE VSS] \
    [list $mim_large 22 0 1 VDD VBPF] \
    [list $mim_small 16 1 1 VBNG VSS]]

# Find a track of net between two heights; return its key
proc track_between {net low high} {
    global track
    foreach key [array names track $net,*] {
        if {$track($key) > $low && $track($key) < $high} { return $key }
    }
    error "pt_bias: no track of $net between $low and $high"
}

foreach mim $mims {
    lassign $mim cell size column row top_net bottom_net
    set capm_left [expr {$field_left + $column * (22 + $column_gap)}]
    set capm_bottom [expr {$field_bottom + $row * (22 + $row_gap_mim)}]
    set capm_right [expr {$capm_left + $size}]
    place $cell [expr {$capm_left + $size / 2.0 + 0.73}] [expr {$capm_bottom + $size / 2.0}]

    # bottom plate down to its track beside the plate's via strip
    set key [track_between $bottom_net [expr {$capm_bottom + 0.6}] [expr {$capm_bottom + $size - 0.6}]]
    set level $track($key)
    set via_x [expr {$capm_right + 0.5}]
    rect via2 [expr {$via_x - 0.14}] [expr {$level - 0.14}] [expr {$via_x + 0.14}] [expr {$level + 0.14}]
    lappend reach($key) [expr {$via_x + 0.1}]

    # top plate over to an island on its left
    set key [track_between $top_net [expr {$capm_bottom + 0.6}] [expr {$capm_bottom + $size - 0.6}]]
    set level $track($key)
    set island_right [expr {$capm_left - 1.4}]
    set island_left [expr {$island_right - 1.0}]
    rect metal3 $island_left [expr {$level - 0.25}] $island_right [expr {$level + 0.25}]
    rect via2 [expr {$island_left + 0.1}] [expr {$level - 0.14}] [expr {$island_left + 0.38}] [expr {$level + 0.14}]
    rect via3 [expr {$island_right - 0.42}] [expr {$level - 0.16}] [expr {$island_right - 0.1}] [expr {$level + 0.16}]
    rect metal4 [expr {$island_right - 0.5}] [expr {$level - 0.25}] [expr {$capm_left + 1.0}] [expr {$level + 0.25}]
    lappend reach($key) [expr {$island_left + 0.4}]
}

# tracks, from the channel or their first terminal to the last
foreach key [array names track] {
    lassign [split $key ,] net band direction
    if {![info exists reach($key)]} { continue }
    set xs [lsort -real $reach($key)]
    set start [expr {$net in $channel_nets ? $channel($net) : [lindex $xs 0]}]
    rect metal2 [expr {$start - 0.2}] [expr {$track($key) - $track_width / 2.0}] \
        [expr {[lindex $xs end] + 0.2}] [expr {$track($key) + $track_width / 2.0}]
    if {$net in $channel_nets} {
        rect via1 [expr {$start - 0.13}] [expr {$track($key) - 0.13}] [expr {$start + 0.13}] [expr {$track($key) + 0.13}]
        lappend levels($net) $track($key)
    }
}

# channel lines, ports to the bottom edge
foreach net $channel_nets {
    set ys [lsort -real $levels($net)]
    set low [expr {$net in $ports ? 0 : [lindex $ys 0] - 0.18}]
    set half [expr {$channel_width($net) / 2.0}]
    rect metal1 [expr {$channel($net) - $half}] $low [expr {$channel($net) + $half}] [expr {[lindex $ys end] + 0.18}]
}

# port labels on the bottom edge, in the subcircuit's order
foreach net $ports {
    set half [expr {$channel_width($net) / 2.0}]
    box [snap5 [expr {$channel($net) - $half}]]um 0um [snap5 [expr {$channel($net) + $half}]]um 0.3um
    label $net c metal1
    port make
}
save pt_bias

# checks and outputs
finish pt_bias
