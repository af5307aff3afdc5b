# Clutchbuffer output stage, placed from the kit's device generators and wired by hand rules
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/output_stage.tcl
#
# Writes $LAYOUT_OUT/output_stage.gds (build/gds by default). Lengths are in um.

source [file join [file dirname [info script]] common.tcl]
load output_stage

set ports {GP GN OUT CASC_P CASC_N IB_AB ACTIVE ACTIVE_B VDD VSS}

# OUT sits next to its fingers in every strip channel and GP and GN next to theirs in
# the gate channels, so OUT never shares a channel edge with a gate net
set track_rank [dict create OUT 0 XB 1 XA 1 GP 9 GN 9]

# One slot per letter of a pattern. Fingers right of the middle are mirrored, so the
# pattern's point symmetry holds for sources and drains too.
proc pattern_slots {pattern fingers} {
    set slots {}
    set middle [expr {([string length $pattern] - 1) / 2.0}]
    set index 0
    foreach letter [split $pattern ""] {
        lassign [dict get $fingers $letter] make w l source drain gate
        if {$index <= $middle} {
            lappend slots [$make $w $l $source $drain $gate]
        } else {
            lappend slots [$make $w $l $drain $source $gate]
        }
        incr index
    }
    return $slots
}

proc pattern_rows {patterns fingers} {
    set rows {}
    foreach pattern $patterns {
        lappend rows [pattern_slots $pattern $fingers]
    }
    return $rows
}

# p-array: O = MP, D = MPAD1, x = dummy. Three rows of 41 fingers, D point-symmetric
# about the middle finger, so MP and its copy share one centroid.
set p_array [pattern_rows {
    xOODOOOODOOODOOOODOOOODOOODOOOODOOODOOOODOx
    xOODOOODOOOODOOODOOOODOOOODOOODOOOODOOODOOx
    xODOOOODOOODOOOODOOODOOOODOOOODOOODOOOODOOx
} [dict create O {p 10 0.4 VDD OUT GP} D {p 10 0.4 VDD XB XB} x {p 10 0.4 VDD VDD VDD}]]

# n-array: O = MN, D = MNAD1, M = MNAM, x = dummy. Three rows of 17 fingers with a
# dummy in the middle, and D and M each centred on the middle finger.
set n_array [pattern_rows {
    xOODOMOODOMOODOMOOx
    xOODMOOOMxDOOODMOOx
    xOOMODOOMODOOMODOOx
} [dict create O {n 10 0.45 VSS OUT GN} D {n 10 0.45 VSS XA XA} M {n 10 0.45 VSS VABP XA} \
       x {n 10 0.45 VSS VSS VSS}]]

# class-AB stacks: D = MPAD2 or MNAD2, A = MPAB or MNAB, interleaved
set small_p_row [pattern_slots xDADADADADx \
    [dict create D {p 8 0.4 XB VABP VABP} A {p 8 0.4 GP GN VABP} x {p 8 0.4 VDD VDD VDD}]]
set small_n_row [pattern_slots xDADADADADx \
    [dict create D {n 4 0.45 XA VABN VABN} A {n 4 0.45 GN GP VABN} x {n 4 0.45 VSS VSS VSS}]]
lappend small_n_row [n 2 0.45 VABN IB_AB ACTIVE]

# off clamps: every node that loses its DC path when ACTIVE is low goes to a rail
foreach {net w} {VABP 1 GP 4 XB 1} {
    lappend small_p_row [p $w 0.4 VDD $net ACTIVE]
}
foreach {net w} {VABN 1 XA 1 GN 2} {
    lappend small_n_row [n $w 0.45 VSS $net ACTIVE_B]
}

proc group_right {x_rows rows} {
    set right 0
    foreach slots $rows {
        set right [expr {max($right, $x_rows + [row_width $slots] + 1.0)}]
    }
    return $right
}

# layout, top to bottom: the PMOS well, then the NMOS with the Miller caps on its right

set channel_lanes {}
set p_rows [concat $p_array [list $small_p_row]]
set n_rows [concat [list $small_n_row] $n_array]
set y [ring_group well 0.0 2.2 0.0 $p_rows]
set n_top $y
set y [ring_group substrate 0.0 2.2 $y $n_rows]

# Supply and OUT trunks on the right, away from the gate trunks on the left. OUT comes
# past the end of the p-rows, so it crosses no GP track.
set p_right [group_right 2.2 $p_rows]
set n_right [group_right 2.2 $n_rows]
set out_x [expr {$p_right + 3.5}]
wide_trunk VDD [expr {$p_right + 1.5}] 1.2 0.5 $ports
wide_trunk VSS [expr {$n_right + 1.5}] 1.2 0.5 $ports
wide_trunk OUT $out_x 1.2 0.5 $ports

# Miller caps beside the n-rows, bottom plates to OUT on Metal5. The top plates leave
# on TopMetal1 at opposite ends, so CASC_P and CASC_N stay far apart.
set cap_cell [generated_cell cap_cmim w 30 l 30 doports 0]
set cap_x [expr {$n_right + 23.0}]
foreach {net centre_y tab_offset} [list CASC_P [expr {$n_top - 16.6}] 8.0 \
                                      CASC_N [expr {$n_top - 55.0}] -8.0] {
    place_cell $cap_cell $cap_x $centre_y
    rect metal5 [expr {$cap_x + 15.0}] [expr {$centre_y - 0.5}] [expr {$out_x + 0.6}] [expr {$centre_y + 0.5}]
    rect via4 [expr {$out_x - 0.5}] [expr {$centre_y - 0.4}] [expr {$out_x + 0.5}] [expr {$centre_y + 0.4}]

    set x [expr {$cap_x - 18.2}]
    set tab_y [expr {$centre_y + $tab_offset}]
    rect metal6 [expr {$cap_x - 14.0}] [expr {$tab_y - 1.0}] [expr {$x - 1.0}] [expr {$tab_y + 1.0}]
    square metal5 $x $tab_y 1.4
    square via5 $x $tab_y 1.0
    square via4 $x $tab_y 0.3
    square metal4 $x $tab_y 0.6
    port_label $net metal4 $x $tab_y $ports
}

# gate and bias trunks on the left, GP and GN nearest
draw_trunks -2.0 $ports {GP GN}
write_block output_stage
