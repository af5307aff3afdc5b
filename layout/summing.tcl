# Clutchbuffer summing stage, placed from the kit's device generators and wired by hand rules
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/summing.tcl
#
# Writes $LAYOUT_OUT/summing.gds (build/gds by default). Lengths are in um.

source [file join [file dirname [info script]] common.tcl]
load summing

# DN_P and DP_P take the Miller current and GP and GN are the high-impedance outputs,
# so their tracks sit at the channel edges, the fold node on top and the output at
# the bottom, each beside a rail where it can.
set track_rank [dict create DN_P 0 DP_P 0 VDD 1 VSS 1 GP 9 GN 9]

# FOLD_EDGE and ON_DELAY are slow timing nodes. FOLD_EDGE runs below the rails, and at
# the top of the gate channel, where no gate stub crosses it.
dict set track_rank FOLD_EDGE 2

# Two rows of cross-coupled fingers for a matched pair, count fingers of each device
# per row. Neighbouring fingers are mirrored, so that each drain faces a drain of its
# own device and each source a source. The left half is an end finger, drain pairs
# and half of the middle pair, given to A and B in turn; the right half mirrors it,
# and the second row swaps A and B. A dummy closes each end.
proc centroid_rows {make w l count first second rail} {
    lassign $first source_a drain_a gate_a
    lassign $second source_b drain_b gate_b
    set units [expr {$count / 2 + 1}]
    set dummy [$make $w $l $rail $rail $rail]
    set rows {}
    foreach swap {0 1} {
        set left {}
        for {set unit 0} {$unit < $units} {incr unit} {
            set device [expr {($unit + $swap) % 2 ? "b" : "a"}]
            set size [expr {$unit == 0 || $unit == $units - 1 ? 1 : 2}]
            for {set finger 0} {$finger < $size} {incr finger} {
                lappend left $device
            }
        }
        set slots {}
        set index 0
        foreach device [concat $left [lreverse $left]] {
            set source [set source_$device]
            set drain [set drain_$device]
            if {$index % 2 == 0} {
                lappend slots [$make $w $l $drain $source [set gate_$device]]
            } else {
                lappend slots [$make $w $l $source $drain [set gate_$device]]
            }
            incr index
        }
        lappend rows [concat [list $dummy] $slots [list $dummy]]
    }
    return $rows
}

# a device of equal fingers
proc fingers {count slot} {
    return [lrepeat $count $slot]
}

# a MIM's top plate on a TopMetal1 tab, left to a trunk at trunk_x
proc mim_top_tab {cap_x plate_half tab_y trunk_x} {
    rect metal6 [expr {$cap_x - $plate_half + 0.8}] [expr {$tab_y - 1.0}] [expr {$trunk_x - 1.0}] [expr {$tab_y + 1.0}]
    square metal5 $trunk_x $tab_y 1.4
    square via5 $trunk_x $tab_y 1.0
    square via4 $trunk_x $tab_y 0.3
    square metal4 $trunk_x $tab_y 0.6
}

# The matched arrays use 10 um fingers. MP1 and MP2 then take 28 fingers each, in two
# rows of 158 um that the schematic's 5 um fingers would stretch to 306 um, and the
# shorter rows keep the centroid tight and the fold tracks short. LVS merges the
# fingers, so only total W and L are compared.
set finger_w 10

# folding sources MP1 (A) and MP2 (B), cascodes MPC1 (A) and MPC2 (B)
set source_rows [centroid_rows p $finger_w 4 14 {VDD DN_M PB} {VDD DN_P PB} VDD]
set p_cascode_rows [centroid_rows p $finger_w 1 8 {DN_M MA VCP} {DN_P GP VCP} VDD]

# cascodes MNC1 (A) and MNC2 (B), folding sinks MN1 (A) and MN2 (B)
set n_cascode_rows [centroid_rows n $finger_w 1 4 {DP_M MB VCN} {DP_P GN VCN} VSS]
set sink_rows [centroid_rows n $finger_w 4 8 {VSS DP_M MB} {VSS DP_P MB} VSS]

# The floating sources MPF and MNF open each small row, beside the trunks, so that MA
# and MB stay short; the off clamps follow, fold nodes first.
set small_p_row [list [p 4 0.4 MA MB VFP] [p 4 0.4 MB MA VFP]]
# The hold clamps follow the off clamp of their fold node, mirrored, so that the
# fold node's track ends at the hold clamp and no other stub crosses it.
foreach net {DN_P DN_M MA XP PB VCP VFP} {
    lappend small_p_row [p 1 0.4 VDD $net ACTIVE]
    if {$net in {DN_P DN_M}} {
        lappend small_p_row [p 1 0.4 $net VDD HOLD_B]
    }
}
set small_n_row [list [n 4 1 MA MB VFN]]
foreach net {DP_P DP_M MB XN NB VCN VFN} {
    lappend small_n_row [n 1 0.45 VSS $net ACTIVE_B]
    if {$net in {DP_P DP_M}} {
        lappend small_n_row [n 1 0.45 $net VSS HOLD]
    }
}

# PMOS bias: PB diode MPB and switch, cascode bias, floating-source bias
lappend small_p_row {*}[fingers 8 [p 5 2 VDD PB PB]] [p 4 0.4 IBP PB ACTIVE_B] \
    [p 3.5 1.5 VDD VCP VCP] {*}[fingers 4 [p 5 2 VDD VCN PB]] {*}[fingers 4 [p 5 2 VDD VFN PB]] \
    {*}[fingers 5 [p 10 0.4 VDD XP XP]] [p 4 0.4 XP VFP VFP]

# NMOS bias: NB diode MNB and switch, cascode bias, floating-source bias
lappend small_n_row {*}[fingers 4 [n 4 2 VSS NB NB]] [n 2 0.45 IBN NB ACTIVE] \
    {*}[fingers 2 [n 4 2 VSS VCP NB]] [n 1.8 2 VSS VCN VCN] \
    [n 8 1 VSS XN XN] [n 2 1 XN VFN VFN] {*}[fingers 2 [n 4 2 VSS VFP NB]]

# wake-up row, NMOS: kick MNKICK, MNKSW and MCLKICK; detector MNUP and MCLUP; MNH;
# then, nearest the trunks, the FOLD_EDGE and ON_DELAY devices MCLFE, MNDONE, MNHB,
# the NOR MNNORFOLD, MNNORACT and MNNORDLY, MCLOD, MNONSW and MNONSINK; MNONB
set wake_n_row [list [n 8 0.5 KICK PB NB] [n 8 0.5 PB KICK NB] [n 2 0.45 KICK VSS HOLD] \
    [n 1 0.45 VSS KICK ACTIVE_B] [n 1 2 VSS BIAS_UP NB] [n 1 0.45 BIAS_UP VSS ACTIVE_B] \
    [n 1 0.45 VSS HOLD HOLD_B] [n 0.5 10 VSS FOLD_EDGE ACTIVE_B] [n 1 0.45 FOLD_EDGE VSS BIAS_UP] \
    [n 1 0.45 VSS HOLD_B FOLD_EDGE] [n 4 0.45 VSS OUT_ON FOLD_EDGE] [n 1 0.45 OUT_ON VSS ACTIVE_B] \
    [n 1 0.45 VSS OUT_ON ON_DELAY] [n 1 0.45 VSS ON_DELAY ACTIVE_B] [n 1 0.45 ON_DELAY ON_SINK HOLD_B] \
    [n 2 2 ON_SINK VSS NB] [n 1 0.45 VSS OUT_ON_B OUT_ON]]

# wake-up row, PMOS: MPUP, MPH, MPHB, MPPRE, the NOR stack MPNORACT, MPNORFOLD and
# MPNORDLY, MPONB
set wake_p_row [list [p 4 2 VDD BIAS_UP PB] [p 2 0.4 HOLD VDD HOLD_B] [p 2 0.4 VDD HOLD_B FOLD_EDGE] \
    [p 2 0.4 VDD ON_DELAY HOLD_B] [p 6 0.4 VDD ON_STACK ACTIVE_B] [p 6 0.4 ON_STACK ON_STACK2 FOLD_EDGE] \
    [p 6 0.4 ON_STACK2 OUT_ON ON_DELAY] [p 2 0.4 VDD OUT_ON_B OUT_ON]]

# Nets of the wake-up row on their own trunks right of it. FOLD_EDGE is last, beside
# CFOLD, and OUT_ON stays off its trunk, since the edge must not reach OUT_ON.
set wake_trunks {ON_DELAY OUT_ON_B OUT_ON BIAS_UP FOLD_EDGE}

set ports {DN_P DN_M DP_P DP_M GP GN IBN IBP ACTIVE ACTIVE_B OUT_ON OUT_ON_B VDD VSS}

# layout, top to bottom

set x0 0.0
set y 0.0
set channel_lanes {}

# PMOS well at VDD: folding sources, cascodes, bias
set y [ring_group well $x0 [expr {$x0 + 2.2}] $y [concat $source_rows $p_cascode_rows [list $small_p_row]]]

# Wake-up row between the two groups, outside the trunks of DN_P, DP_P, GP and GN:
# the NMOS in a substrate ring, then the PMOS in an n-well ring, on shared channels.
set wake_groups [list [list $wake_n_row substrate VSS] [list $wake_p_row well VDD]]
lassign [slot_nets [concat {*}[lmap group $wake_groups {lindex $group 0}]]] gate_nets strip_nets
set wake_half [expr {[row_height [concat $wake_n_row $wake_p_row]] / 2.0}]

# ON_DELAY takes the bottom of the gate channel and the top of the strip channel, so
# that it never runs beside FOLD_EDGE
dict set track_rank ON_DELAY 8
set gate_lanes [channel $gate_nets [expr {$y - 0.4}]]
set y [expr {$y - [channel_height $gate_nets] - 0.4 - 2.4}]
set centre [expr {$y - $wake_half}]
set ring_bottom [expr {$centre - $wake_half - 1.6}]
set ring_top [expr {$centre + $wake_half + 1.6}]
set x [expr {$x0 + 2.2}]
set wake_strip_ends {}
set ring_ends {}
foreach group $wake_groups {
    lassign $group slots kind net
    lassign [place_row $x $centre $slots] gate_ends strip_ends right
    wire_ends $gate_ends $gate_lanes
    lappend wake_strip_ends {*}$strip_ends
    ${kind}_ring [expr {$x - 1.6}] $ring_bottom [expr {$right + 1.6}] $ring_top
    lappend ring_ends [list [expr {$x - 1.3}] [expr {$ring_bottom + 0.3}] $net]
    set wake_right $right
    set x [expr {$right + 6.2}]
}
set y [expr {$ring_bottom - 0.6 - 1.0}]
dict set track_rank ON_DELAY 0
set strip_lanes [channel $strip_nets [expr {$y - 0.4}]]
wire_ends $wake_strip_ends $strip_lanes
foreach end $ring_ends {
    lassign $end x_tap y_tap net
    ring_tap $x_tap $y_tap [dict get $strip_lanes $net]
}
set y [expr {$y - [channel_height $strip_nets] - 2.6}]

# ACTIVE reaches CFOLD on Metal5 in the gap under the strip channel, which no trunk
# of the wake-up row enters, so it runs beside no FOLD_EDGE wire.
set active_y [expr {$y + 1.2}]

# NMOS: bias, cascodes, folding sinks
set y [ring_group substrate $x0 [expr {$x0 + 2.2}] $y [concat [list $small_n_row] $n_cascode_rows $sink_rows]]

# wake-up trunks, FOLD_EDGE a wider step from its neighbour
set local_trunks [dict create]
set x [expr {$wake_right + 2.0}]
foreach net $wake_trunks {
    if {$net eq "FOLD_EDGE"} {
        set x [expr {$x + 0.8}]
    }
    dict set local_trunks $net $x
    set x [expr {$x + 0.8}]
}
foreach net {KICK ON_SINK ON_STACK ON_STACK2} {
    local_track $net
}

# HOLD and HOLD_B run left of every other trunk, so that no trunk of the stage moves
dict set local_trunks HOLD 0
dict set local_trunks HOLD_B 0
set x [expr {$x0 - 2.0 - [llength [trunk_order {DN_P DP_P GP GN} $local_trunks]] * $track_pitch}]
dict set local_trunks HOLD $x
dict set local_trunks HOLD_B [expr {$x - $track_pitch}]
set active_x [expr {$x0 - 2.0 - [lsearch [trunk_order {DN_P DP_P GP GN} $local_trunks] ACTIVE] * $track_pitch}]

# Caps right of the wake-up trunks, CFOLD low beside the strip channel and CDELAY above
# it. Each top plate leaves on a TopMetal1 tab to its trunk, and each bottom plate on a
# Metal5 tab.
set fold_x [dict get $local_trunks FOLD_EDGE]
set delay_x [dict get $local_trunks ON_DELAY]
set cap_x [expr {$fold_x + 7.2}]

set fold_cell [generated_cell cap_cmim w 8 l 8 doports 0]
set fold_y [expr {$active_y + 5.9}]
place_cell $fold_cell $cap_x $fold_y
set tab_x [expr {$cap_x - 2.0}]
rect metal5 [expr {$tab_x - 0.5}] [expr {$fold_y - 4.0}] [expr {$tab_x + 0.5}] [expr {$active_y - 0.3}]
hwire metal5 0.6 $active_y [expr {$active_x - 0.3}] [expr {$tab_x + 0.5}]
square metal5 $active_x $active_y 0.6
square via4 $active_x $active_y 0.3
square metal4 $active_x $active_y 0.6

# FOLD_EDGE's trunk is carried down to the tab, below its last track
set fold_tab_y [expr {$fold_y + 2.5}]
mim_top_tab $cap_x 3.8 $fold_tab_y $fold_x
vwire metal4 0.3 $fold_x [expr {$fold_tab_y - 0.3}] [tcl::mathfunc::min {*}$net_tracks(FOLD_EDGE)]

# CDELAY's bottom plate drops onto the VSS track at the top of the strip channel
set vss_y [dict get $strip_lanes VSS]
set delay_cell [generated_cell cap_cmim w 5 l 5 doports 0]
set delay_y [expr {$vss_y + 4.1}]
place_cell $delay_cell $cap_x $delay_y
set tab_x [expr {$cap_x + 1.5}]
rect metal5 [expr {$tab_x - 0.5}] [expr {$delay_y - 2.5}] [expr {$tab_x + 0.5}] [expr {$vss_y - 0.3}]
square via4 $tab_x $vss_y 0.3
square metal4 $tab_x $vss_y 0.6
square via3 $tab_x $vss_y 0.2
reach $tab_x $vss_y
mim_top_tab $cap_x 2.3 [expr {$delay_y + 1.0}] $delay_x

draw_trunks [expr {$x0 - 2.0}] $ports {DN_P DP_P GP GN} $local_trunks
write_block summing
