# polethrow series driver layout

# finger count of the fast break leg XNF, and of the fast make leg XPF
set break_fingers 100
set make_fingers 100

# fast legs in three rows of fingers each
set leg_rows 3

# left edge of the fast leg rows, and the two verticals beside them
set row_left 2.6
set bias_x 0.5
set fast_x 1.5

# right edge rails, VSS below the channel and VDD above it
set edge_left 31.6
set edge_right 32.6

# channel tracks on metal3, from the bottom
set tracks {FASTP VBNG OUT IN INB FASTB FOLG ENB VPRE VBPG}
set track_pitch 0.65
set track_half 0.17

source layout/common.tcl
set out_dir build/magic/pt_driver_series
# Start from empty cells, because load reads any copy left from an earlier run
file delete -force $out_dir
file mkdir $out_dir build/layout
cd $out_dir

load pt_driver_series -force

# Vias with their metal patches, each 0.03 um wider than the cut along y
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.165}] [expr {$y - 0.17}] [expr {$x + 0.165}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Vertical and horizontal wires by centre line
proc vwire {layer x y1 y2 {half 0.14}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}
proc hwire {layer y x1 x2 {half 0.16}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Supply rail on metal1 over a tap strip
proc rail {tap x1 x2 y {half 0.24}} {
    set contact [dict get {psd psc nsd nsc} $tap]
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    rect li [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect $tap [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
}

# Make each generator cell once; make_device finds no new cell on a repeat
proc generate {args} {
    global generated
    if {![info exists generated($args)]} { set generated($args) [make_device {*}$args] }
    return $generated($args)
}

# Place a generator device and record its geometry
# contacts: top or bottom (gate contacts on one side, diffusion edge given on that side),
# or alternate (the generator's own choice for short fingers, edge is the top or bottom
# named by align). x0 is the first diffusion stripe.
proc device {name type w l nf contacts x0 edge {align top}} {
    global dev
    set generator sky130::sky130_fd_pr__${type}_01v8
    switch $contacts {
        top { set cell [generate $generator w $w l $l nf $nf guard 0 topc 1 botc 0] }
        bottom { set cell [generate $generator w $w l $l nf $nf guard 0 topc 0 botc 1] }
        alternate { set cell [generate $generator w $w l $l nf $nf guard 0] }
    }
    # Fingers shorter than 0.26 um are spread to a 0.185 um gate in the generator's pitch
    if {$l >= 0.26} {
        set pitch [expr {$l + 0.29}]
        set pad_half [expr {$l / 2.0 - 0.02}]
    } elseif {$nf > 1 && $l < 0.19} {
        set pitch 0.48
        set pad_half 0.145
    } else {
        set pitch [expr {$l + 0.29}]
        set pad_half 0.145
    }
    # offsets of the generator's diffusion and gate pads, read from its cells
    set shift [expr {$type eq "nfet" ? 0.155 : 0.18}]
    set pad_near [expr {$type eq "nfet" ? 0.16 : 0.205}]
    switch $contacts {
        top { set bottom [expr {$edge - $w}] ; set y0 [expr {$edge - $w / 2.0 + $shift}] }
        bottom { set bottom $edge ; set y0 [expr {$edge + $w / 2.0 - $shift}] }
        alternate {
            set bottom [expr {$align eq "top" ? $edge - $w : $edge}]
            set y0 [expr {$bottom + $w / 2.0}]
        }
    }
    place $cell [expr {$x0 + $nf * $pitch / 2.0}] $y0
    set top [expr {$bottom + $w}]
    dict set dev $name [dict create x0 $x0 pitch $pitch nf $nf bottom $bottom top $top \
        contacts $contacts pad_half $pad_half \
        top_pad [list [expr {$top + $pad_near}] [expr {$top + $pad_near + 0.23}]] \
        bottom_pad [list [expr {$bottom - $pad_near - 0.23}] [expr {$bottom - $pad_near}]]]
}

proc get {name key} { global dev ; return [dict get $dev $name $key] }
proc sx {name i} { return [expr {[get $name x0] + $i * [get $name pitch]}] }
proc gx {name i} { return [expr {[get $name x0] + ($i + 0.5) * [get $name pitch]}] }
proc yc {name} { return [expr {([get $name bottom] + [get $name top]) / 2.0}] }

# Pad rows of a device: the side of finger i, and its metal1 span
proc pad_side {name i} {
    set contacts [get $name contacts]
    if {$contacts eq "alternate"} { return [expr {$i % 2 ? "top" : "bottom"}] }
    return $contacts
}
proc pad_y {name side} { return [get $name ${side}_pad] }

# Run a stripe's metal1 out to a given height
proc stripe_to {name i y} {
    set x [sx $name $i]
    set from [expr {$y < [get $name bottom] ? [get $name bottom] : [get $name top]}]
    vwire metal1 $x $from $y 0.115
}

# Bar over the pads of fingers first to last on one side, stretched to x1 and x2 if given
proc pad_bar {name side first last {x1 ""} {x2 ""}} {
    lassign [pad_y $name $side] low high
    set left [expr {[gx $name $first] - [get $name pad_half]}]
    set right [expr {[gx $name $last] + [get $name pad_half]}]
    if {$x1 ne ""} { set left [expr {min($left, $x1)}] }
    if {$x2 ne ""} { set right [expr {max($right, $x2)}] }
    rect metal1 $left $low $right $high
}

# Via on a pad row at x, its metal1 patch grown away from the device
proc pad_via {name side x} {
    lassign [pad_y $name $side] low high
    if {$side eq "top"} {
        set y [expr {$low + 0.16}]
    } else {
        set y [expr {$high - 0.16}]
    }
    via1 $x $y
    return $y
}

# Join a device's gate pads on both rows by a vertical metal1 loop at loop_x, on whichever side
# of the device it lies; return the height of its via on via_side
proc gate_loop {name loop_x bottom top via_side} {
    set left [expr {$loop_x < [gx $name 0]}]
    set edge [expr {$left ? $loop_x - 0.13 : $loop_x + 0.13}]
    foreach side {bottom top} pads [list $bottom $top] {
        if {$left} { pad_bar $name $side {*}$pads $edge } else { pad_bar $name $side {*}$pads "" $edge }
    }
    vwire metal1 $loop_x [lindex [pad_y $name bottom] 0] [lindex [pad_y $name top] 1] 0.13
    return [pad_via $name $via_side $loop_x]
}

# Tie a dummy finger's gate to the stripe beside it on the outside
proc dummy_tie {name finger stripe} {
    set side [pad_side $name $finger]
    lassign [pad_y $name $side] low high
    set x [sx $name $stripe]
    if {$side eq "top"} { stripe_to $name $stripe $high } else { stripe_to $name $stripe $low }
    set pad_x [gx $name $finger]
    set half [get $name pad_half]
    rect metal1 [expr {min($x - 0.115, $pad_x - $half)}] $low [expr {max($x + 0.115, $pad_x + $half)}] $high
}

# Horizontal metal2 strap over stripes, with a via on each
proc strap {name stripes y x1 x2} {
    foreach i $stripes { via1 [sx $name $i] $y }
    hwire metal2 $y $x1 $x2
}

# fast leg rows: unit fingers of W = 1 um and L = 0.5 um, a dummy at each end
# Each row's sources run down to the rail below it and its drains join on metal2.
proc split_fingers {fingers rows} {
    set pairs [expr {$fingers / 2}]
    set counts {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend counts [expr {2 * ($pairs / $rows + ($r < $pairs % $rows))}]
    }
    return $counts
}

proc leg_rows {prefix type fingers rail_y tap} {
    global leg_rows row_left bias_x fast_x edge_right
    set rows {}
    # The NMOS rows start on the wide VSS edge rail, the PMOS rows on the PMOS row's own rail.
    set half [expr {$type eq "nfet" ? 0.5 : 0.24}]
    set y $rail_y
    set r 0
    foreach count [split_fingers $fingers $leg_rows] {
        rail $tap [expr {$r == 0 ? 0 : $row_left - 0.5}] $edge_right $y $half
        set name $prefix$r
        set bottom [expr {$y + $half + 0.15}]
        device $name $type 1 0.5 [expr {$count + 2}] top $row_left [expr {$bottom + 1}]

        # sources and dummies to the rail
        set last [expr {$count + 2}]
        foreach i [concat 0 [lseq_odd 1 [expr {$count + 1}]] $last] { stripe_to $name $i [expr {$y + $half - 0.05}] }
        dummy_tie $name 0 0
        dummy_tie $name [expr {$count + 1}] $last

        # drains on a metal2 strap to the fast vertical
        set drains {}
        for {set i 2} {$i <= $count} {incr i 2} { lappend drains $i }
        set strap_y [yc $name]
        strap $name $drains $strap_y [expr {$fast_x - 0.14}] [expr {[sx $name $count] + 0.14}]
        via2 $fast_x $strap_y

        # gates on a bar, out to the bias vertical on metal2
        pad_bar $name top 1 $count
        set gate_y [pad_via $name top [gx $name 1]]
        hwire metal2 $gate_y [expr {$bias_x - 0.2}] [gx $name 1]
        lappend rows $strap_y $gate_y

        lassign [pad_y $name top] - high
        set free [expr {$high + 0.09 + 0.14}]
        set half 0.24
        set y [expr {$free + $half}]
        incr r
    }
    return [list $free $rows]
}

proc lseq_odd {from to} {
    set out {}
    for {set i $from} {$i <= $to} {incr i 2} { lappend out $i }
    return $out
}

# fast break leg XNF, copies of the bias's one-finger root XNF
lassign [leg_rows break nfet $break_fingers 0.5 psd] free break_rows
set mixed_rail [expr {$free + 0.24}]
set break_low [lindex $break_rows 0]
set break_high [lindex $break_rows end]
vwire metal3 $fast_x $break_low [expr {$break_high + 0.5}] 0.3
vwire metal2 $bias_x [lindex $break_rows 1] $break_high 0.2

# lower rail of the NMOS row
# The row is aligned on its diffusion tops, 6.77 um up, so the lower pads of the 6 um
# fingers clear the rail.
rail psd [expr {$row_left - 0.5}] $edge_right $mixed_rail
set top_n [expr {$mixed_rail + 6.77}]

# output and fast leg switches
# XNFS: NFAST, BOT, NFAST; XSWN: BOT, OUT, BOT
device XNFS nfet 6 0.15 2 alternate 3.0 $top_n top
device XSWN nfet 3 0.15 2 alternate 4.7 $top_n top
set bot_y [expr {$top_n - 2.2}]
set nfast_y [expr {$top_n - 4.5}]
strap XNFS {0 2} $nfast_y [expr {$fast_x - 0.14}] [expr {[sx XNFS 2] + 0.14}]
via2 $fast_x $nfast_y
vwire metal3 $fast_x $break_high $nfast_y 0.3

# gate loop of XNFS on its left, FASTP up from it
set fastp_via [gate_loop XNFS 2.525 {0 0} {1 1} top]

# gate loop of XSWN on its right, INB up from it
set inb_n_via [gate_loop XSWN 6.33 {0 0} {1 1} top]
set out_n_y [expr {$top_n - 0.75}]
via1 [sx XSWN 1] $out_n_y

# gentle break leg XNG, one finger of the reference diode XNREF between dummies
# stripes VSS, VSS, BOT, BOT; the right dummy sits on BOT
device XNG nfet 1 1 3 top 7.3 $top_n
foreach i {0 1} { stripe_to XNG $i $mixed_rail }
dummy_tie XNG 0 0
dummy_tie XNG 2 3
set join_y [expr {$top_n - 1.4}]
foreach i {2 3} { stripe_to XNG $i [expr {$join_y - 0.16}] }
rect metal1 [expr {[sx XNG 2] - 0.115}] [expr {$join_y - 0.16}] [expr {[sx XNG 3] + 0.115}] [expr {$join_y + 0.07}]
via1 [gx XNG 2] $join_y
vwire metal2 [gx XNG 2] $join_y $bot_y
set vbng_via [pad_via XNG top [gx XNG 1]]

# BOT strap over XNFS, XSWN and XNG
strap XNFS {1} $bot_y [sx XNFS 1] [gx XNG 2]
strap XSWN {0 2} $bot_y [sx XSWN 0] [sx XSWN 2]

# pre-charge follower XFOL, the level device's two fingers between dummies
# stripes VDD, VDD, OUT, VDD, VDD
set vdd_x 19.4
device XFOL nfet 6 0.5 4 top 20.0 $top_n
dummy_tie XFOL 0 0
dummy_tie XFOL 3 4
pad_bar XFOL top 1 2
set folg_n_via [pad_via XFOL top [sx XFOL 2]]
set vdd_strap [expr {$top_n - 1.5}]
strap XFOL {0 1 3 4} $vdd_strap $vdd_x [expr {[sx XFOL 4] + 0.14}]
set out_fol_x 23.8
strap XFOL {2} $nfast_y [sx XFOL 2] $out_fol_x

# input inverter and enable gates, NMOS side
device XINN nfet 1 0.15 1 top 25.2 $top_n
device XEN1 nfet 1 0.15 1 top 26.3 $top_n
device XEN2 nfet 1 0.15 1 top 27.4 $top_n
device XFNS nfet 1 0.15 1 top 28.6 $top_n
foreach {name i} {XINN 0 XEN2 1 XFNS 0} { stripe_to $name $i $mixed_rail }
set in_n_x 24.8
pad_bar XINN top 0 0 [expr {$in_n_x - 0.13}]
pad_bar XEN1 top 0 0 [expr {$in_n_x - 0.13}]
set in_n_via [pad_via XINN top $in_n_x]
set low_y [expr {$top_n - 1.5}]
stripe_to XEN1 1 $low_y
stripe_to XEN2 0 $low_y
rect metal1 [expr {[sx XEN1 1] - 0.115}] $low_y [expr {[sx XEN2 0] + 0.115}] [expr {$low_y + 0.23}]
set fastb_n_via [pad_via XEN2 top [gx XEN2 0]]
set enb_fns_x 28.2
pad_bar XFNS top 0 0 [expr {$enb_fns_x - 0.13}]
set enb_fns_via [pad_via XFNS top $enb_fns_x]
set mid_y [expr {$top_n - 0.5}]
foreach {name i} {XINN 1 XEN1 0 XFNS 1} { via1 [sx $name $i] $mid_y }

# channel tracks
set track_base [expr {$top_n + 1.0}]
set index 0
foreach net $tracks {
    set track($net) [expr {$track_base + $index * $track_pitch}]
    incr index
}
set bottom_p [expr {$track($net) + 1.0}]

# NMOS risers into the channel
foreach {net x y} [list FASTP 2.525 $fastp_via OUT [sx XSWN 1] $out_n_y INB 6.33 $inb_n_via \
        VBNG [gx XNG 1] $vbng_via FOLG [sx XFOL 2] $folg_n_via OUT $out_fol_x $nfast_y \
        IN $in_n_x $in_n_via INB [sx XINN 1] $mid_y ENB [sx XEN1 0] $mid_y \
        FASTB [gx XEN2 0] $fastb_n_via ENB $enb_fns_x $enb_fns_via FOLG [sx XFNS 1] $mid_y] {
    vwire metal2 $x $y $track($net)
    via2 $x $track($net)
    lappend reach($net) $x
}

# PMOS row, gate contacts facing the channel, sources up to the rail above
# XPFS: PFAST on even stripes, TOP on odd; XSWP: TOP, OUT, TOP
device XPFS pfet 6 0.25 7 alternate 3.0 $bottom_p bottom
device XSWP pfet 6 0.15 2 alternate 7.5 $bottom_p bottom
set pfast_y [expr {$bottom_p + 1.5}]
set top_y [expr {$bottom_p + 4.5}]
strap XPFS {0 2 4 6} $pfast_y [expr {$fast_x - 0.14}] [expr {[sx XPFS 6] + 0.14}]
via2 $fast_x $pfast_y

# gate loop of XPFS on its left, FASTB down from it
set fastb_p_via [gate_loop XPFS 2.52 {0 6} {1 5} bottom]

# gate loop of XSWP on its right, INB down from it
set inb_p_via [gate_loop XSWP 8.99 {0 0} {1 1} bottom]
set out_p_y [expr {$bottom_p + 1.0}]
via1 [sx XSWP 1] $out_p_y

# gentle make leg, XPG2 on the outer fingers and XPG1 on the inner pair, two fingers each of
# the gentle root XPG, between dummies; stripes VDD, VDD, PGM, TOP, PGM, VDD, VDD
device XPG pfet 1 2 6 bottom 9.9 $bottom_p
dummy_tie XPG 0 0
dummy_tie XPG 5 6
pad_bar XPG bottom 1 4
set vbpg_via [pad_via XPG bottom [gx XPG 1]]
set pgm_y [expr {[get XPG top] + 0.2}]
foreach i {2 4} { stripe_to XPG $i [expr {$pgm_y + 0.23}] }
rect metal1 [expr {[sx XPG 2] - 0.115}] $pgm_y [expr {[sx XPG 4] + 0.115}] [expr {$pgm_y + 0.23}]
set top_p_via [expr {$bottom_p + 0.5}]
via1 [sx XPG 3] $top_p_via
vwire metal2 [sx XPG 3] $top_p_via $top_y
strap XPFS {1 3 5} $top_y [sx XPFS 1] [sx XPG 3]
strap XSWP {0 2} $top_y [sx XSWP 0] [sx XSWP 2]
strap XPFS {7} $top_y [sx XPFS 7] [sx XPFS 7]

# input inverter, enable gates and follower gate switch, PMOS side
device XINP pfet 2 0.15 1 bottom 24.6 $bottom_p
device XEP1 pfet 1 0.15 1 bottom 25.7 $bottom_p
device XEP2 pfet 1 0.15 1 bottom 26.8 $bottom_p
device XFPS pfet 1 0.15 1 bottom 28.5 $bottom_p
set in_p_x 24.2
pad_bar XINP bottom 0 0 [expr {$in_p_x - 0.13}]
pad_bar XEP1 bottom 0 0 [expr {$in_p_x - 0.13}]
set in_p_via [pad_via XINP bottom $in_p_x]
set enb_y [expr {[get XEP1 top] + 0.2}]
stripe_to XEP1 1 [expr {$enb_y + 0.23}]
stripe_to XEP2 0 [expr {$enb_y + 0.23}]
rect metal1 [expr {[sx XEP1 1] - 0.115}] $enb_y [expr {[sx XEP2 0] + 0.115}] [expr {$enb_y + 0.23}]
set fastb_ep_x 27.6
pad_bar XEP2 bottom 0 0 "" [expr {$fastb_ep_x + 0.13}]
set fastb_ep_via [pad_via XEP2 bottom $fastb_ep_x]
set enb_fps_x 29.4
pad_bar XFPS bottom 0 0 "" [expr {$enb_fps_x + 0.13}]
set enb_fps_via [pad_via XFPS bottom $enb_fps_x]
set low_p [expr {$bottom_p + 0.5}]
foreach {name i} {XINP 1 XEP1 1 XFPS 0 XFPS 1} { via1 [sx $name $i] $low_p }

# PMOS risers into the channel
foreach {net x y} [list FASTB 2.52 $fastb_p_via OUT [sx XSWP 1] $out_p_y INB 8.99 $inb_p_via \
        VBPG [gx XPG 1] $vbpg_via IN $in_p_x $in_p_via INB [sx XINP 1] $low_p \
        ENB [sx XEP1 1] $low_p FASTB $fastb_ep_x $fastb_ep_via VPRE [sx XFPS 0] $low_p \
        FOLG [sx XFPS 1] $low_p ENB $enb_fps_x $enb_fps_via] {
    vwire metal2 $x $y $track($net)
    via2 $x $track($net)
    lappend reach($net) $x
}

# upper rail of the PMOS row
set tallest [expr {$bottom_p + 6}]
set make_rail [expr {$tallest + 0.435 + 0.14 + 0.24}]
foreach {name i} {XPG 0 XPG 1 XPG 5 XPG 6 XINP 0 XEP1 0 XEP2 1} { stripe_to $name $i $make_rail }

# fast make leg XPF, copies of the bias's one-finger root XPF
lassign [leg_rows make pfet $make_fingers $make_rail nsd] free make_rows
set top_rail [expr {$free + 0.5}]
set make_high [lindex $make_rows end]
vwire metal3 $fast_x $pfast_y [expr {$make_high + 0.5}] 0.3
vwire metal2 $bias_x [lindex $make_rows 1] $make_high 0.2
rail nsd 0 $edge_right $top_rail 0.5

# n-well over the PMOS row and the make leg
rect nwell 0 [expr {$bottom_p - 0.9}] $edge_right [expr {$top_rail + 0.7}]

# VDD down to the follower's drain
via1 $vdd_x $make_rail
vwire metal2 $vdd_x $make_rail $vdd_strap

# channel tracks, out to the left edge for the input pins
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    set left [expr {$net in {OUT INB FOLG ENB} ? [lindex $xs 0] - 0.165 : 0}]
    hwire metal3 $track($net) $left [expr {[lindex $xs end] + 0.165}] $track_half
}

# rails joined at the right edge
rect metal1 $edge_left 0 $edge_right $mixed_rail
rect metal1 $edge_left $make_rail $edge_right $top_rail

# hold capacitor XCH, 10 x 10 um MIM over the break leg and the NMOS row
# Its bottom plate is VSS, tied down to the right edge rail; its top plate is OUT on metal4.
set cap [make_device sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]
set cap_x 25.4
set cap_y [expr {$top_n - 5.0}]
place $cap $cap_x $cap_y
rect metal3 [expr {$cap_x + 5.8}] [expr {$cap_y - 4.0}] $edge_right [expr {$cap_y - 2.0}]
set tie_x [expr {($edge_left + $edge_right) / 2.0}]
set tie_y [expr {$cap_y - 3.0}]
rect via2 [expr {$tie_x - 0.14}] [expr {$tie_y - 0.14}] [expr {$tie_x + 0.14}] [expr {$tie_y + 0.14}]
rect via1 [expr {$tie_x - 0.13}] [expr {$tie_y - 0.13}] [expr {$tie_x + 0.13}] [expr {$tie_y + 0.13}]
rect metal2 [expr {$tie_x - 0.3}] [expr {$tie_y - 0.3}] [expr {$tie_x + 0.3}] [expr {$tie_y + 0.3}]

# OUT on metal4 from the top plate up to its track, and down to the pin on the lower edge
set out_x 21.0
rect metal4 [expr {$out_x - 0.5}] 0 [expr {$out_x + 0.5}] [expr {$track(OUT) + 0.2}]
via3 $out_x $track(OUT)

# port labels on metal, in the order of the .subckt line
proc pin {name layer x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
    label $name c $layer
    port make
}
set left_pin 0.3
proc track_pin {net} {
    global track track_half left_pin
    pin $net metal3 0 [expr {$track($net) - $track_half}] $left_pin [expr {$track($net) + $track_half}]
}
track_pin IN
pin OUT metal4 [expr {$out_x - 0.5}] 0 [expr {$out_x + 0.5}] 0.3
track_pin FASTP
track_pin FASTB
pin VBNF metal2 [expr {$bias_x - 0.2}] [lindex $break_rows 1] [expr {$bias_x + 0.2}] [expr {[lindex $break_rows 1] + 0.3}]
pin VBPF metal2 [expr {$bias_x - 0.2}] [lindex $make_rows 1] [expr {$bias_x + 0.2}] [expr {[lindex $make_rows 1] + 0.3}]
track_pin VBNG
track_pin VBPG
track_pin VPRE
pin VDD metal1 0 [expr {$top_rail - 0.5}] $edge_right [expr {$top_rail + 0.5}]
pin VSS metal1 0 0 $edge_right 1.0
save pt_driver_series

# checks and outputs
finish pt_driver_series
