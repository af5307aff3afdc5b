# Clutchbuffer input core, placed from the kit's device generators and wired by hand rules
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/input_core.tcl
#
# Writes $LAYOUT_OUT/input_core.gds (build/gds by default). Lengths are in um.

set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
file mkdir $out_dir

drc off
snap internal
load input_core

# grid and shapes

proc g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um \
        [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical wire of width 0.2 (metal2 stubs) or any width
proc vwire {layer width x y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer width y x1 x2} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# devices

# A generator cell made once and left unplaced: gencell draws an instance, which is
# removed so that getcell can place the cell by its origin.
proc generated_cell {device args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$device scratch {*}$args
    select cell scratch
    set cell [instance list celldef scratch]
    delete
    return $cell
}

# One finger of a kit MOS per cell, cached by size. The generator puts its cell's
# origin at the middle of the gate, so getcell places fingers by their centre.
array set device_cells {}

proc device_cell {kind w l} {
    global device_cells
    set key "$kind/$w/$l"
    if {![info exists device_cells($key)]} {
        set gate_via [expr {$l < 1.0 ? 0 : 100}]
        set device_cells($key) [generated_cell $kind w $w l $l nf 1 m 1 guard 0 doports 0 \
            topc 1 botc 0 full_metal 1 conn_gates 0 viasrc 100 viadrn 100 viagate $gate_via]
    }
    return $device_cells($key)
}

proc place_cell {cell x y} {
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent [g $x]um [g $y]um
}

# channels of metal3 tracks, one per net, joined by metal4 trunks at the left

set track_pitch 0.8
set device_gap 0.6
array set net_tracks {}
array set track_reach {}

# The shifter nodes carry the p-pair's drive above the follower pole, so their tracks
# sit at the channel edges next to their own follower net, away from each other.
set track_rank [dict create SHIFT_P 0 FOLLOW_P 1 FOLLOW_M 8 SHIFT_M 9]

proc rank {net} {
    global track_rank
    return [expr {[dict exists $track_rank $net] ? [dict get $track_rank $net] : 5}]
}

# Records the tracks of one channel, top track at y_top, and returns net -> y
proc channel {nets y_top} {
    global track_pitch net_tracks
    set ordered [lsort -command {apply {{a b} {expr {[rank $a] - [rank $b]}}}} $nets]
    set lanes [dict create]
    set index 0
    foreach net $ordered {
        set y [g [expr {$y_top - $index * $track_pitch}]]
        dict set lanes $net $y
        lappend net_tracks($net) $y
        incr index
    }
    return $lanes
}

proc channel_height {nets} {
    global track_pitch
    return [expr {[llength $nets] * $track_pitch}]
}

# a track runs between its trunk and its farthest via
proc reach {x track_y} {
    global track_reach
    set key [g $track_y]
    if {[info exists track_reach($key)]} {
        lassign $track_reach($key) low high
        set track_reach($key) [list [expr {min($low, $x - 0.3)}] [expr {max($high, $x + 0.3)}]]
    } else {
        set track_reach($key) [list [expr {$x - 0.3}] [expr {$x + 0.3}]]
    }
}

# metal2 stub from a terminal at (x, y) to its track, via2 on the track
proc stub {x y track_y} {
    if {$track_y < $y} {
        vwire metal2 0.2 $x [expr {$track_y - 0.15}] $y
    } else {
        vwire metal2 0.2 $x $y [expr {$track_y + 0.15}]
    }
    square via2 $x $track_y 0.2
    reach $x $track_y
}

# unique nets of a list, first seen first
proc nets_of {items} {
    set nets {}
    foreach net $items {
        if {[lsearch -exact $nets $net] < 0} {
            lappend nets $net
        }
    }
    return $nets
}

# A row of single fingers, gates up and strips down. A slot is
# {kind w l left right gate}. Returns the gate and strip ends as {x y net}.
proc place_row {x0 y_centre slots} {
    global device_gap
    set x $x0
    set gate_ends {}
    set strip_ends {}
    foreach slot $slots {
        lassign $slot kind w l left right gate
        set half [expr {$l / 2.0 + 0.34}]
        set x [expr {$x + $half}]
        place_cell [device_cell $kind $w $l] $x $y_centre
        set offset [expr {$l / 2.0 + 0.19}]
        set strip_y [expr {$y_centre - $w / 2.0 - 0.065}]
        lappend strip_ends [list [expr {$x - $offset}] $strip_y $left] \
            [list [expr {$x + $offset}] $strip_y $right]
        set gate_y [expr {$y_centre + $w / 2.0 + 0.125}]

        # A short gate's contact is as wide as its strips, so its via to Metal2 is
        # lifted above them on a Metal1 finger to keep the Metal2 space.
        if {$l < 1.0} {
            rect metal1 [expr {$x - 0.13}] [expr {$gate_y - 0.08}] [expr {$x + 0.13}] [expr {$gate_y + 0.6}]
            set gate_y [expr {$gate_y + 0.375}]
            square via1 $x $gate_y 0.2
            rect metal2 [expr {$x - 0.1}] [expr {$gate_y - 0.15}] [expr {$x + 0.1}] [expr {$gate_y + 0.15}]
        }
        lappend gate_ends [list $x $gate_y $gate]
        set x [expr {$x + $half + $device_gap}]
    }
    return [list $gate_ends $strip_ends [expr {$x - $device_gap}]]
}

proc row_height {slots} {
    set tallest 0
    foreach slot $slots {
        set tallest [expr {max($tallest, [lindex $slot 1])}]
    }
    return $tallest
}

proc end_nets {ends} {
    set nets {}
    foreach end $ends {
        lappend nets [lindex $end 2]
    }
    return [nets_of $nets]
}

proc wire_ends {ends lanes} {
    foreach end $ends {
        lassign $end x y net
        stub $x $y [dict get $lanes $net]
    }
}

# Stacks rows below y_top: gate channel, fingers, strip channel. extra_gate adds
# nets to the first gate channel. Returns the y below the last channel.
proc stack_rows {x0 y_top rows {extra_gate {}}} {
    global channel_lanes tie_bars
    set tie_bars {}
    set y $y_top
    set count [llength $rows]
    set index 0
    foreach slots $rows {
        set tallest [row_height $slots]
        set gate_nets {}
        set strip_nets {}
        foreach slot $slots {
            lappend gate_nets [lindex $slot 5]
            lappend strip_nets [lindex $slot 3] [lindex $slot 4]
        }
        if {$index == 0} { set gate_nets [concat $extra_gate $gate_nets] }
        set gate_nets [nets_of $gate_nets]
        set strip_nets [nets_of $strip_nets]

        set gate_lanes [channel $gate_nets [expr {$y - 0.4}]]
        set y [expr {$y - [channel_height $gate_nets] - 0.4}]
        set centre [expr {$y - $tallest / 2.0 - 0.3}]
        lassign [place_row $x0 $centre $slots] gate_ends strip_ends
        wire_ends $gate_ends $gate_lanes
        set y [expr {$centre - $tallest / 2.0 - 0.6}]
        set strip_lanes [channel $strip_nets [expr {$y - 0.4}]]
        wire_ends $strip_ends $strip_lanes
        set y [expr {$y - [channel_height $strip_nets] - 0.4}]
        lappend channel_lanes [list $gate_lanes $strip_lanes]
        incr index

        # room for a tie bar between rows, drawn with the ring
        if {$index < $count} {
            lappend tie_bars [expr {$y - 0.5}]
            set y [expr {$y - 1.6}]
        }
    }
    return $y
}

# tie rings: 0.6 um of tap diffusion with contacts and Metal1

proc tap {diffusion contact x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        tap $diffusion $contact $a $b $c $d
    }
}

# a bar across a ring, top edge at y, so that no device is far from a tie
proc tie_bar {diffusion contact x1 x2 y} {
    tap $diffusion $contact $x1 [expr {$y - 0.6}] $x2 $y
}

proc substrate_ring {x1 y1 x2 y2} {
    ring hvpsd hvpsc $x1 $y1 $x2 $y2
}

proc well_ring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.8}]
    ring hvnsd hvnsc $x1 $y1 $x2 $y2
}

# via1 on a ring's Metal1 at (x, y), with a stub to the track
proc ring_tap {x y track_y} {
    square via1 $x $y 0.2
    square metal2 $x $y 0.4
    stub $x $y $track_y
}

# slots

proc n {w l left right gate} { return [list sg13_hv_nmos $w $l $left $right $gate] }
proc p {w l left right gate} { return [list sg13_hv_pmos $w $l $left $right $gate] }

# a device's fingers with source and drain mirrored on the right half of an array
proc pair_slots {make w l source drain gate} {
    return [list [$make $w $l $source $drain $gate] [$make $w $l $drain $source $gate]]
}

# n-array: A = MNP, B = MNM, T = MTN, in two rows of cross-coupled fingers
lassign [pair_slots n 5 2 VSS TAIL_N VBN] tail_l tail_r
lassign [pair_slots n 5 2 TAIL_N DN_P IN] plus_l plus_r
lassign [pair_slots n 5 2 TAIL_N DN_M SENSE] minus_l minus_r
set n_dummy [n 5 2 VSS VSS VSS]
set n_dummy_small [n 4 2 VSS VSS VSS]
set rep_n [n 4 2 REP_NT REP_N REP_N]
set rep_nt [n 4 2 VSS REP_NT VBN]
set n_rows [list \
    [list $n_dummy $tail_l $tail_l $plus_l $minus_l $minus_r $plus_r $tail_r $tail_r $n_dummy $rep_n $rep_n $n_dummy_small] \
    [list $n_dummy $tail_l $tail_l $minus_l $plus_l $plus_r $minus_r $tail_r $tail_r $n_dummy $rep_nt $rep_nt $n_dummy_small]]

# p-array: A = MPP, B = MPM, T = MTP, with the replica MRP and MRPT at the end
lassign [pair_slots p 10 2 VDD TAIL_P VBP] tail_l tail_r
lassign [pair_slots p 10.5 1.4 TAIL_P DP_P SHIFT_P] plus_l plus_r
lassign [pair_slots p 10.5 1.4 TAIL_P DP_M SHIFT_M] minus_l minus_r
set p_dummy [p 10 2 VDD VDD VDD]
set rep_p [p 8.4 1.4 REP_PT REP_P REP_P]
set rep_pt [p 8 2 VDD REP_PT VBP]
set p_rows [list \
    [list $p_dummy $tail_l $tail_l $plus_l $minus_l $minus_r $plus_r $tail_r $tail_r $p_dummy $rep_p $rep_p [p 8.4 1.4 VDD VDD VDD]] \
    [list $p_dummy $tail_l $tail_l $minus_l $plus_l $plus_r $minus_r $tail_r $tail_r $p_dummy $rep_pt $rep_pt [p 8 2 VDD VDD VDD]]]

# shifter mirror: P = MSP, M = MSM, MPASS in the middle of the top row
lassign [pair_slots p 16 12 VDD SHIFT_P VSHIFT] shift_plus_l shift_plus_r
lassign [pair_slots p 16 12 VDD SHIFT_M VSHIFT] shift_minus_l shift_minus_r
set mirror_dummy [p 16 12 VDD VDD VDD]
set pass [p 15.7 12 REP_B VDD VSHIFT]
set mirror_rows [list \
    [list $mirror_dummy $shift_plus_l $shift_minus_l $shift_plus_l $shift_minus_l $pass \
         $shift_minus_r $shift_plus_r $shift_minus_r $shift_plus_r $mirror_dummy] \
    [list $mirror_dummy $shift_minus_l $shift_plus_l $shift_minus_l $shift_plus_l $mirror_dummy \
         $shift_plus_r $shift_minus_r $shift_plus_r $shift_minus_r $mirror_dummy]]

# bias, switches and the replica buffer
set buffer_load_w 12
set buffer_load_l 6
set buffer_pair_w 3
set buffer_pair_l 12
set buffer_tail [n 4 2 VSS OTA_T VBN]

set bias_p [p 8 2 VDD VBP VBP]
set small_p_row [list [p $buffer_load_w $buffer_load_l VDD VDD VDD] \
    [p $buffer_load_w $buffer_load_l OTA_D VDD OTA_D] [p $buffer_load_w $buffer_load_l VDD VSHIFT OTA_D] \
    [p $buffer_load_w $buffer_load_l VDD VDD VDD] \
    [p 6 2 VDD REP_N VBP] $bias_p $bias_p $bias_p $bias_p \
    [p 4 0.4 VBP IBP ACTIVE_B] [p 1 0.4 VDD VBP ACTIVE] [p 1 0.4 VDD VSHIFT ACTIVE]]

# off clamps: every node that loses its DC path when ACTIVE is low goes to a rail
foreach net {REP_PT REP_P OTA_T OTA_D TAIL_N} {
    lappend small_p_row [p 1 0.4 VDD $net ACTIVE]
}

# the buffer pair sits right under R_R and MPASS, to keep REP_B short
set buffer_row [list [n $buffer_pair_w $buffer_pair_l VSS VSS VSS] \
    [n $buffer_pair_w $buffer_pair_l OTA_D OTA_T REP_B] [n $buffer_pair_w $buffer_pair_l OTA_T VSHIFT REP_P] \
    [n $buffer_pair_w $buffer_pair_l VSS VSS VSS] $buffer_tail $buffer_tail $buffer_tail \
    $buffer_tail $buffer_tail $buffer_tail]

set bias_n [n 4 2 VSS VBN VBN]
set small_n_row [list $bias_n $bias_n $bias_n $bias_n [n 3 2 VSS REP_P VBN] \
    [n 4 0.45 VBN IBN ACTIVE] [n 1 0.45 VSS VBN ACTIVE_B]]
foreach net {REP_NT REP_N REP_F TAIL_P FOLLOW_P FOLLOW_M} {
    lappend small_n_row [n 1 0.45 VSS $net ACTIVE_B]
}

# followers: MFP and MFM, eight fingers each, and MRF, each in its own n-well
set follower_w 12
set follower_plus {}
set follower_minus {}
foreach {source drain} {FOLLOW_P VSS VSS FOLLOW_P FOLLOW_P VSS VSS FOLLOW_P \
                        FOLLOW_P VSS VSS FOLLOW_P FOLLOW_P VSS VSS FOLLOW_P} {
    lappend follower_plus [p $follower_w 4 $source $drain IN]
}
foreach slot $follower_plus {
    lassign $slot kind w l left right gate
    lappend follower_minus [p $follower_w 4 [string map {FOLLOW_P FOLLOW_M} $left] \
        [string map {FOLLOW_P FOLLOW_M} $right] SENSE]
}
set follower_replica [list [p $follower_w 4 REP_F VSS REP_N]]

# a dummy at each end of each well, every terminal on the well's own net
foreach {name net} {follower_plus FOLLOW_P follower_minus FOLLOW_M follower_replica REP_F} {
    set dummy [p $follower_w 4 $net $net $net]
    set $name [concat [list $dummy] [set $name] [list $dummy]]
}

# resistors: 19 units of four 118.5 um strips in series; R_R in the middle, the
# eight units of each R_S interleaved around it, a dummy unit at each end
set unit_order {D P M P M P M P M R M P M P M P M P D}
set unit_nets [dict create D {VSS VSS} P {SHIFT_P FOLLOW_P} M {SHIFT_M FOLLOW_M} R {REP_B REP_F}]
set strip_length 118.5
set strip_pitch 0.98

# layout, top to bottom

set x0 0.0
set y 0.0
set channel_lanes {}

# Bypass capacitors, two per side, top plate on the shifter node. Their terminals drop on Metal4
# across the resistor array onto its channel.
set cap_cell [generated_cell cap_cmim w 30 l 30 doports 0]
set cap_drops {}
foreach {centre_x top bottom} {15.6 SHIFT_P FOLLOW_P 48.8 SHIFT_M FOLLOW_M 82.0 SHIFT_M FOLLOW_M 115.2 SHIFT_P FOLLOW_P} {
    set centre_y [expr {$y - 15.6}]
    place_cell $cap_cell $centre_x $centre_y
    set tab_y [expr {$centre_y - 17.6}]

    # bottom plate through a Metal5 tab
    set x [expr {$centre_x - 6}]
    rect metal5 [expr {$x - 0.5}] [expr {$centre_y - 15.0}] [expr {$x + 0.5}] $tab_y
    square metal5 $x $tab_y 0.6
    square via4 $x $tab_y 0.3
    lappend cap_drops [list $x $tab_y $bottom]

    # top plate through a TopMetal1 tab and TopVia1
    set x [expr {$centre_x + 6}]
    set via_y [expr {$centre_y - 18.2}]
    rect metal6 [expr {$x - 1.0}] [expr {$centre_y - 14.0}] [expr {$x + 1.0}] [expr {$via_y - 1.0}]
    square metal5 $x $via_y 1.4
    square via5 $x $via_y 1.0
    square via4 $x $via_y 0.3
    lappend cap_drops [list $x $via_y $top]
}
set y [expr {$y - 15.6 - 21.0}]

# resistor array
set strips [expr {4 * [llength $unit_order]}]
set resistor_cell [generated_cell rppd w 0.5 l $strip_length nx $strips snake 0 guard 0 bar 0 doports 0]
set centre_x [expr {$x0 + ($strips - 1) * $strip_pitch / 2.0 + 0.5}]
set centre_y [expr {$y - 0.6 - $strip_length / 2.0 - 0.3}]
place_cell $resistor_cell $centre_x $centre_y
set top_pad [expr {$centre_y + $strip_length / 2.0 + 0.24}]
set bottom_pad [expr {$centre_y - $strip_length / 2.0 - 0.24}]
set resistor_ends {}
for {set unit 0} {$unit < [llength $unit_order]} {incr unit} {
    set first [expr {4 * $unit}]
    foreach index {0 1 2 3} {
        set strip_x($index) [expr {$centre_x + ($first + $index - ($strips - 1) / 2.0) * $strip_pitch}]
    }
    hwire metal2 0.3 $top_pad [expr {$strip_x(0) - 0.18}] [expr {$strip_x(1) + 0.18}]
    hwire metal2 0.3 $bottom_pad [expr {$strip_x(1) - 0.18}] [expr {$strip_x(2) + 0.18}]
    hwire metal2 0.3 $top_pad [expr {$strip_x(2) - 0.18}] [expr {$strip_x(3) + 0.18}]
    lassign [dict get $unit_nets [lindex $unit_order $unit]] one two
    lappend resistor_ends [list $strip_x(0) $bottom_pad $one] [list $strip_x(3) $bottom_pad $two]
}
set y [expr {$bottom_pad - 1.0}]
set resistor_nets [end_nets $resistor_ends]
set lanes [channel $resistor_nets [expr {$y - 0.4}]]
wire_ends $resistor_ends $lanes
foreach drop $cap_drops {
    lassign $drop x top_y net
    set track_y [dict get $lanes $net]
    vwire metal4 0.4 $x [expr {$track_y - 0.2}] [expr {$top_y + 0.3}]
    square via3 $x $track_y 0.2
    reach $x $track_y
}
set y [expr {$y - [channel_height $resistor_nets] - 1.0}]

# rows in a tie ring: an n-well at VDD for PMOS, the substrate for NMOS

proc row_width {slots} {
    global device_gap
    set width 0
    foreach slot $slots {
        set width [expr {$width + [lindex $slot 2] + 0.68 + $device_gap}]
    }
    return $width
}

proc ring_group {kind x0 x_rows y rows} {
    global channel_lanes tie_bars
    set net [expr {$kind eq "well" ? "VDD" : "VSS"}]
    set top $y
    set first [llength $channel_lanes]
    set y [stack_rows $x_rows [expr {$y - 1.2}] $rows $net]
    set bottom [expr {$y - 0.6}]
    set right 0
    foreach slots $rows {
        set right [expr {max($right, $x_rows + [row_width $slots] + 1.0)}]
    }
    if {$kind eq "well"} {
        well_ring $x0 $bottom $right $top
        set types {hvnsd hvnsc}
    } else {
        substrate_ring $x0 $bottom $right $top
        set types {hvpsd hvpsc}
    }
    foreach bar_y $tie_bars {
        tie_bar {*}$types $x0 $right $bar_y
    }
    set lanes [lindex [lindex $channel_lanes $first] 0]
    ring_tap [expr {$x0 + 1.0}] [expr {$top - 0.3}] [dict get $lanes $net]
    return [expr {$bottom - 3.0}]
}

# replica buffer pair and tail
set y [ring_group substrate 48.0 50.2 [expr {$y - 1.0}] [list $buffer_row]]

# PMOS well at VDD: shifter mirror, p-array, bias and buffer loads
set y [ring_group well $x0 [expr {$x0 + 2.2}] $y [concat $mirror_rows $p_rows [list $small_p_row]]]

# followers, one n-well and tie ring each, on shared channels
set follower_groups [list [list $follower_plus FOLLOW_P] [list $follower_replica REP_F] \
    [list $follower_minus FOLLOW_M]]
set gate_nets {}
set strip_nets {}
foreach group $follower_groups {
    foreach slot [lindex $group 0] {
        lappend gate_nets [lindex $slot 5]
        lappend strip_nets [lindex $slot 3] [lindex $slot 4]
    }
}
set gate_nets [nets_of $gate_nets]
set strip_nets [nets_of $strip_nets]
set gate_lanes [channel $gate_nets [expr {$y - 0.4}]]
set y [expr {$y - [channel_height $gate_nets] - 0.4 - 2.4}]
set follower_half [expr {$follower_w / 2.0}]
set centre [expr {$y - $follower_half}]
set x [expr {$x0 + 2.2}]
set ring_ends {}
foreach group $follower_groups {
    lassign $group slots net
    lassign [place_row $x $centre $slots] gate_ends strip_ends right
    wire_ends $gate_ends $gate_lanes
    lappend follower_strip_ends {*}$strip_ends
    set ring_bottom [expr {$centre - $follower_half - 1.6}]
    well_ring [expr {$x - 1.6}] $ring_bottom [expr {$right + 1.6}] [expr {$centre + $follower_half + 1.6}]
    lappend ring_ends [list [expr {$x - 1.3}] [expr {$ring_bottom + 0.3}] $net]
    set x [expr {$right + 6.0}]
}
set y [expr {$centre - $follower_half - 1.6 - 0.6 - 1.0}]
set strip_lanes [channel $strip_nets [expr {$y - 0.4}]]
wire_ends $follower_strip_ends $strip_lanes
foreach end $ring_ends {
    lassign $end x_tap y_tap net
    ring_tap $x_tap $y_tap [dict get $strip_lanes $net]
}
set y [expr {$y - [channel_height $strip_nets] - 2.0}]

# NMOS: n-array, then bias and switches
set y [ring_group substrate $x0 [expr {$x0 + 2.2}] $y $n_rows]
set y [ring_group substrate $x0 [expr {$x0 + 2.2}] $y [list $small_n_row]]

# trunks: one Metal4 line per net left of the blocks, shifter nets nearest

set ports {IN SENSE DN_P DN_M DP_P DP_M IBN IBP ACTIVE ACTIVE_B VDD VSS}
# REP_B is the replica loop's slow node, so it runs on its own short trunk
set local_trunks [dict create REP_B 69.3]
set shifter_nets {SHIFT_P FOLLOW_P FOLLOW_M SHIFT_M}
set trunk_order $shifter_nets
foreach net [lsort [array names net_tracks]] {
    if {$net ni $shifter_nets && ![dict exists $local_trunks $net]} {
        lappend trunk_order $net
    }
}
set trunk_x [expr {$x0 - 2.0}]
set port_index 0
foreach net [concat $trunk_order [dict keys $local_trunks]] {
    set x $trunk_x
    if {[dict exists $local_trunks $net]} {
        set x [dict get $local_trunks $net]
    }
    foreach track_y $net_tracks($net) {
        reach $x $track_y
        lassign $track_reach([g $track_y]) low high
        hwire metal3 0.3 $track_y $low $high
        square via3 $x $track_y 0.2
    }
    set low [expr {[tcl::mathfunc::min {*}$net_tracks($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$net_tracks($net)] + 0.3}]
    vwire metal4 0.3 $x $low $high
    set middle [g [expr {($low + $high) / 2.0}]]
    box [g $x]um ${middle}um [g $x]um ${middle}um
    label $net c metal4
    if {[lsearch -exact $ports $net] >= 0} {
        incr port_index
        port make $port_index
    }
    if {$x == $trunk_x} {
        set trunk_x [expr {$trunk_x - $track_pitch}]
    }
}

select top cell
cellname rename input_core input_core
gds write $out_dir/input_core.gds
quit -noprompt
