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
foreach net {DN_P DN_M MA XP PB VCP VFP} {
    lappend small_p_row [p 1 0.4 VDD $net ACTIVE]
}
set small_n_row [list [n 4 1 MA MB VFN]]
foreach net {DP_P DP_M MB XN NB VCN VFN} {
    lappend small_n_row [n 1 0.45 VSS $net ACTIVE_B]
}

# PMOS bias: PB diode MPB and switch, cascode bias, floating-source bias
lappend small_p_row {*}[fingers 8 [p 5 2 VDD PB PB]] [p 4 0.4 IBP PB ACTIVE_B] \
    [p 3.5 1.5 VDD VCP VCP] {*}[fingers 4 [p 5 2 VDD VCN PB]] {*}[fingers 4 [p 5 2 VDD VFN PB]] \
    {*}[fingers 5 [p 10 0.4 VDD XP XP]] [p 4 0.4 XP VFP VFP]

# NMOS bias: NB diode MNB and switch, cascode bias, floating-source bias
lappend small_n_row {*}[fingers 4 [n 4 2 VSS NB NB]] [n 2 0.45 IBN NB ACTIVE] \
    {*}[fingers 2 [n 4 2 VSS VCP NB]] [n 1.8 2 VSS VCN VCN] \
    [n 8 1 VSS XN XN] [n 2 1 XN VFN VFN] {*}[fingers 2 [n 4 2 VSS VFP NB]]

# layout, top to bottom

set x0 0.0
set y 0.0
set channel_lanes {}

# PMOS well at VDD: folding sources, cascodes, bias
set y [ring_group well $x0 [expr {$x0 + 2.2}] $y [concat $source_rows $p_cascode_rows [list $small_p_row]]]

# NMOS: bias, cascodes, folding sinks
set y [ring_group substrate $x0 [expr {$x0 + 2.2}] $y [concat [list $small_n_row] $n_cascode_rows $sink_rows]]

draw_trunks [expr {$x0 - 2.0}] {DN_P DN_M DP_P DP_M GP GN IBN IBP ACTIVE ACTIVE_B VDD VSS} \
    {DN_P DP_P GP GN}
write_block summing
