# Clutchbuffer layout helpers, sourced by every block script: shapes on a 5 nm grid,
# kit device generators, single-finger rows, Metal3 track channels, tie rings and
# Metal4 trunks. Lengths are in um.

drc off
snap internal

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

# track order within a channel: nets with a rank below 5 go first, above 5 last
set track_rank [dict create]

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

# the gate nets and the strip nets of a list of slots, each first seen first
proc slot_nets {slots} {
    set gate_nets {}
    set strip_nets {}
    foreach slot $slots {
        lappend gate_nets [lindex $slot 5]
        lappend strip_nets [lindex $slot 3] [lindex $slot 4]
    }
    return [list [nets_of $gate_nets] [nets_of $strip_nets]]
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
        lassign [slot_nets $slots] gate_nets strip_nets
        if {$index == 0} { set gate_nets [nets_of [concat $extra_gate $gate_nets]] }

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

# left trunks from the nearest out
proc trunk_order {first_nets {local_trunks {}}} {
    global net_tracks
    set order $first_nets
    foreach net [lsort [array names net_tracks]] {
        if {$net ni $first_nets && ![dict exists $local_trunks $net]} {
            lappend order $net
        }
    }
    return $order
}

# trunks: one Metal4 line per net left of the blocks, first_nets nearest. A net in
# local_trunks runs on its own trunk at the given x instead. Ports are labelled and
# numbered in the order given.
proc draw_trunks {trunk_x ports first_nets {local_trunks {}}} {
    global net_tracks track_reach track_pitch
    set trunk_order [trunk_order $first_nets $local_trunks]
    set left_x $trunk_x
    foreach net [concat $trunk_order [dict keys $local_trunks]] {
        set x $left_x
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
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
        if {$x == $left_x} {
            set left_x [expr {$left_x - $track_pitch}]
        }
    }
}

# A net whose terminals all sit on one track needs no trunk: its track is drawn
# between its outer vias and the net is left out of draw_trunks.
proc local_track {net} {
    global net_tracks track_reach
    if {[llength $net_tracks($net)] != 1} {
        error "local_track: $net has [llength $net_tracks($net)] tracks"
    }
    set track_y [lindex $net_tracks($net) 0]
    lassign $track_reach([g $track_y]) low high
    hwire metal3 0.3 $track_y $low $high
    unset net_tracks($net)
}

# a label at a point on the given metal, made a port if the net is one
proc port_label {net layer x y ports} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $net c $layer
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# A wide Metal4 trunk at x for a net that carries supply or load current, its tracks
# widened to track_width with a via3 array at each. The net is then left out of
# draw_trunks, so call this first.
proc wide_trunk {net x width track_width ports} {
    global net_tracks track_reach
    set half [expr {$width / 2.0}]
    foreach track_y $net_tracks($net) {
        reach [expr {$x - $half + 0.3}] $track_y
        reach [expr {$x + $half - 0.3}] $track_y
        lassign $track_reach([g $track_y]) low high
        hwire metal3 $track_width $track_y $low $high
        rect via3 [expr {$x - $half + 0.1}] [expr {$track_y - $track_width / 2.0 + 0.1}] \
            [expr {$x + $half - 0.1}] [expr {$track_y + $track_width / 2.0 - 0.1}]
    }
    set low [expr {[tcl::mathfunc::min {*}$net_tracks($net)] - $track_width}]
    set high [expr {[tcl::mathfunc::max {*}$net_tracks($net)] + $track_width}]
    vwire metal4 $width $x $low $high
    port_label $net metal4 $x [expr {($low + $high) / 2.0}] $ports
    unset net_tracks($net)
}

# ends a script: names the top cell and writes its GDS into LAYOUT_OUT
proc write_block {name} {
    global env
    set out_dir [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/gds"}]
    file mkdir $out_dir
    select top cell
    cellname rename $name $name
    gds write $out_dir/$name.gds
    quit -noprompt
}
