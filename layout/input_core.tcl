# Clutchbuffer input core, placed from the kit's device generators and wired by hand rules
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/input_core.tcl
#
# Writes $LAYOUT_OUT/input_core.gds (build/gds by default). Lengths are in um.

source [file join [file dirname [info script]] common.tcl]
load input_core

# The shifter nodes carry the p-pair's drive above the follower pole, so their tracks
# sit at the channel edges next to their own follower net, away from each other.
set track_rank [dict create SHIFT_P 0 FOLLOW_P 1 FOLLOW_M 8 SHIFT_M 9]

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

# replica buffer pair and tail
set y [ring_group substrate 48.0 50.2 [expr {$y - 1.0}] [list $buffer_row]]

# PMOS well at VDD: shifter mirror, p-array, bias and buffer loads
set y [ring_group well $x0 [expr {$x0 + 2.2}] $y [concat $mirror_rows $p_rows [list $small_p_row]]]

# followers, one n-well and tie ring each, on shared channels
set follower_groups [list [list $follower_plus FOLLOW_P] [list $follower_replica REP_F] \
    [list $follower_minus FOLLOW_M]]
lassign [slot_nets [concat {*}[lmap group $follower_groups {lindex $group 0}]]] gate_nets strip_nets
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

# trunks, shifter nets nearest; REP_B is the replica loop's slow node, so it runs on
# its own short trunk
draw_trunks [expr {$x0 - 2.0}] {IN SENSE DN_P DN_M DP_P DP_M IBN IBP ACTIVE ACTIVE_B VDD VSS} \
    {SHIFT_P FOLLOW_P FOLLOW_M SHIFT_M} [dict create REP_B 69.3]
write_block input_core
