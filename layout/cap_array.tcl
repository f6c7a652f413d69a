# Split capacitor array

set here [file dirname [file normalize [info script]]]
source [file join $here floorplan.tcl]
source [file join $here trim.tcl]
if {![info exists gds_out]} {
    set gds_out [file join $here .. build gds cap_array.gds]
}

# pitches in um
set pitch_x 9.2
set pitch_y 4.2
# Extra height of the row gaps. The two bus gaps, between the MSB rows and the bridge rows, carry the
# SUB buses and the trim pads, which reach up to the 1.34 um capm rule. The two shield gaps carry a VSS
# line between the bridge rows and the LSB rows.
set pad_height 3.8
set bus_gap [expr {$pad_height + 1.12}]
set shield_gap 1.2
set slot_pitch 0.5
set track_half 0.18
# Bottom-plate buses. The width of each sets its share of the wiring resistance, wide for the segments that
# reach the outer columns and narrow for those in the middle, so that every segment sees about the same
# (layout/wiring.py prints the result). The spacing keeps the coupling between neighbours low.
set bus_space 0.4
set bus_widths {PM13 0.61 PM14 0.61 PM15 0.61 NM13 0.45 NM14 0.62 NM15 0.50
    M1 1.45 M2 1.62 M3 1.90 M4 1.91 M5 1.90 M6 1.94 M7 2.00 M8 2.01 M9 1.68 M10 1.80 M11 1.80 M12 1.89
    L0 0.30 L1 0.30 L2 0.40 L3 0.62 L4 0.80 L5 1.20}
# Each bus is fed near its middle by a met1 riser to its port at the edge of the cell.
set riser_width 2.0
set riser_space 0.4
set grid_columns [llength $halves]
set grid_rows [llength $floorplan]
# the SUB_P bus runs under the sub-array block, the SUB_N bus over it
set lower_gap 2
set upper_gap [expr {$grid_rows - 4}]
set gaps [list $lower_gap $bus_gap [expr {$lower_gap + 1}] $shield_gap \
    [expr {$upper_gap - 1}] $shield_gap $upper_gap $bus_gap]

set ports_p {BPM_P1 BPM_P2 BPM_P3 BPM_P4 BPM_P5 BPM_P6 BPM_P7 BPM_P8 BPM_P9 BPM_P10 BPM_P11 BPM_P12 BPM_P13 BPM_P14 BPM_P15
    BPL_P0 BPL_P1 BPL_P2 BPL_P3 BPL_P4 BPL_P5}
set ports_n {BPM_N1 BPM_N2 BPM_N3 BPM_N4 BPM_N5 BPM_N6 BPM_N7 BPM_N8 BPM_N9 BPM_N10 BPM_N11 BPM_N12 BPM_N13 BPM_N14 BPM_N15
    BPL_N0 BPL_N1 BPL_N2 BPL_N3 BPL_N4 BPL_N5}
set port_order [concat TOP_P TOP_N SUB_P SUB_N $ports_p $ports_n VSS]

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# port label, numbered in the order of the subcircuit
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [expr {[lsearch $::port_order $name] + 1}]
}

# lower left corner of a unit's capm
proc unit_x {column} {
    return [expr {$column * $::pitch_x}]
}

proc unit_y {row} {
    set y [expr {$row * $::pitch_y}]
    foreach {after extra} $::gaps {
        if {$row > $after} {
            set y [expr {$y + $extra}]
        }
    }
    return $y
}

proc token {column row} {
    return [lindex $::floorplan $row $column]
}

proc side_of {column} {
    return [string toupper [lindex $::halves $column]]
}

proc side_of_net {net} {
    return [string index [lindex [split $net _] 1] 0]
}

# bottom-plate net of a unit, as its port name
proc bottom_net {column row} {
    set side [side_of $column]
    set name [token $column $row]
    switch -glob $name {
        m* { return "BPM_${side}[string range $name 1 end]" }
        l* { return "BPL_${side}[string range $name 1 end]" }
        b { return "TOP_${side}" }
    }
    error "no bottom plate net for $name"
}

# Track sides: a column with sub-array units puts its SUB track on the side of its neighbour of the same
# half, which keeps SUB_P away from SUB_N, and its TOP track on the other side.
proc has_sub {column} {
    foreach row $::floorplan {
        if {[string match {[lb]*} [lindex $row $column]]} {
            return 1
        }
    }
    return 0
}

proc track_x {column which} {
    set x [unit_x $column]
    set sub_left [expr {[has_sub $column] && [lindex $::halves [expr {$column - 1}]] eq [lindex $::halves $column]}]
    if {($which eq "sub") == $sub_left} {
        return [expr {$x - 0.9}]
    }
    return [expr {$x + 2.44}]
}

# one unit: met3 bottom plate with room for a via below the capm, capm, via3 and met4 top plate
proc unit {x y} {
    rect m3 [expr {$x - 0.14}] [expr {$y - 0.59}] [expr {$x + 2.38}] [expr {$y + 2.38}]
    rect mimcap $x $y [expr {$x + 2.24}] [expr {$y + 2.24}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 2.04}] [expr {$y + 2.04}]
    rect m4 [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x + 2.12}] [expr {$y + 2.12}]
}

# met4 stub from a unit's top plate to a track
proc stub {x y track} {
    if {$track < $x} {
        rect m4 $track [expr {$y + 0.87}] [expr {$x + 0.12}] [expr {$y + 1.37}]
    } else {
        rect m4 [expr {$x + 2.12}] [expr {$y + 0.87}] [expr {$track + 0.4}] [expr {$y + 1.37}]
    }
}

# via3 and via2 from a met4 track at x down to a met2 bus at y
proc via_down {x y} {
    rect m3 [expr {$x - 0.05}] [expr {$y + 0.1}] [expr {$x + 0.45}] [expr {$y + 0.7}]
    rect via3 [expr {$x + 0.04}] [expr {$y + 0.24}] [expr {$x + 0.36}] [expr {$y + 0.56}]
    rect via2 [expr {$x + 0.06}] [expr {$y + 0.26}] [expr {$x + 0.34}] [expr {$y + 0.54}]
}

proc slot_x {column slot} {
    return [expr {[unit_x $column] - 1.7 - $slot * $::slot_pitch}]
}

# collect the bottom-plate nets of each column for its channel
set slots [dict create]
for {set column 1} {$column < $grid_columns - 1} {incr column} {
    set nets {}
    for {set row 1} {$row < $grid_rows - 1} {incr row} {
        if {[token $column $row] eq "b"} {
            continue
        }
        set net [bottom_net $column $row]
        if {[lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }
    dict set slots $column $nets
}
set last_slot [expr {[tcl::mathfunc::max {*}[lmap nets [dict values $slots] {llength $nets}]] - 1}]
puts "channel slots: [expr {$last_slot + 1}]"

# Edges of the drawing. A VSS plane on met3 covers the bottom-plate buses above and below the array and
# screens them from the TOP tracks, which cross over it to the TOP buses outside.
set left [expr {[unit_x 0] - 2.5}]
set right [expr {[unit_x [expr {$grid_columns - 1}]] + 2.24 + 2.5}]
set plane_low [expr {[unit_y 0] - 1.6}]
set plane_high [expr {[unit_y [expr {$grid_rows - 1}]] + 2.24 + 1.6}]
proc bus_width {net} {
    regexp {^BP([ML])_([PN])(\d+)$} $net -> kind side index
    if {[dict exists $::bus_widths $side$kind$index]} {
        return [dict get $::bus_widths $side$kind$index]
    }
    return [dict get $::bus_widths $kind$index]
}

# stack the buses outward from the array, the same order on both halves
set band_depth 0.0
foreach nets [list $ports_p $ports_n] {
    set edge 0.0
    foreach net $nets {
        set bus_depth($net) [expr {$edge + [bus_width $net] / 2}]
        set edge [expr {$edge + [bus_width $net] + $bus_space}]
    }
    set band_depth [expr {max($band_depth, $edge - $bus_space)}]
}
# The TOP buses run between the array and the bottom-plate buses, so that no TOP track crosses a
# bottom-plate bus or riser.
set top_bus_low(P) [expr {$plane_low - 2.0}]
set top_bus_low(N) [expr {$plane_low - 5.0}]
set top_bus_high(N) [expr {$plane_high + 1.5}]
set top_bus_high(P) [expr {$plane_high + 4.5}]
set band_offset 8.5
set ring_bottom [expr {$plane_low - $band_offset - $band_depth - 2.0}]
set ring_top [expr {$plane_high + $band_offset + $band_depth + 2.0}]
set sub_bus(P) [expr {[unit_y $lower_gap] + 2.24 + 1.74}]
set sub_bus(N) [expr {[unit_y [expr {$upper_gap + 1}]] - 1.74 - 0.8}]
# trim pads widen the SUB bus under the trim fingers toward the bridge rows, up to the capm rule
set pad_y(P) $sub_bus(P)
set pad_y(N) [expr {$sub_bus(N) + 0.8 - $pad_height}]

proc bus_y {net} {
    if {[lsearch $::ports_p $net] >= 0} {
        return [expr {$::plane_low - $::band_offset - $::bus_depth($net)}]
    }
    if {[lsearch $::ports_n $net] >= 0} {
        return [expr {$::plane_high + $::band_offset + $::bus_depth($net)}]
    }
    error "no bus for $net"
}

# ports at the edge of the cell, below the array for P and above it for N
set port_y(P) $ring_bottom
set port_y(N) $ring_top

cellname rename (UNNAMED) cap_array
snap internal

# draw the units and their stubs
set stubs [dict create]
set top_rows [dict create]
set sub_rows [dict create]
for {set row 0} {$row < $grid_rows} {incr row} {
    for {set column 0} {$column < $grid_columns} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        unit $x $y
        set name [token $column $row]
        if {$name eq "d"} {
            continue
        }

        # top plate to its track
        if {[string match m* $name]} {
            stub $x $y [track_x $column top]
            dict lappend top_rows $column $row
        } else {
            stub $x $y [track_x $column sub]
            dict lappend sub_rows $column $row
        }

        # The bridge's bottom plate is TOP: a via3 in the corner of its met3 joins the TOP track beside it.
        if {$name eq "b"} {
            set track [track_x $column top]
            if {$track < $x} {
                rect via3 [expr {$x - 0.1}] [expr {$y - 0.55}] [expr {$x + 0.22}] [expr {$y - 0.23}]
                rect m4 $track [expr {$y - 0.59}] [expr {$x + 0.26}] [expr {$y - 0.19}]
            } else {
                rect via3 [expr {$x + 2.02}] [expr {$y - 0.55}] [expr {$x + 2.34}] [expr {$y - 0.23}]
                rect m4 [expr {$x + 1.98}] [expr {$y - 0.59}] [expr {$track + 0.4}] [expr {$y - 0.19}]
            }
            dict lappend top_rows $column $row
            continue
        }

        # every other bottom plate goes down through via2 to its slot in the channel
        set net [bottom_net $column $row]
        set xs [slot_x $column [lsearch [dict get $slots $column] $net]]
        rect via2 $x [expr {$y - 0.52}] [expr {$x + 0.28}] [expr {$y - 0.24}]
        rect m2 [expr {$xs - 0.19}] [expr {$y - 0.87}] [expr {$x + 0.33}] [expr {$y - 0.21}]
        rect via1 [expr {$xs - 0.13}] [expr {$y - 0.84}] [expr {$xs + 0.13}] [expr {$y - 0.24}]
        dict lappend stubs "$column $net" [expr {$y - 0.54}]
    }
}

# tie the dummy ring to the VSS planes and side strips
set ring_left_edge [expr {[unit_x 0] - 1.5}]
set ring_right_edge [expr {[unit_x [expr {$grid_columns - 1}]] + 2.24 + 1.5}]
# VSS rails along the array's edges, and between the TOP buses and the bottom-plate buses, where the
# first bus would otherwise couple a few fF to the TOP bus of the other half. The two TOP buses of a side
# stay 2.5 um apart, because their coupling counts twice for the differential signal.
rect m3 $left [expr {$plane_low - 1.0}] $right $plane_low
rect m3 $left $plane_high $right [expr {$plane_high + 1.0}]
rect m3 $left [expr {$plane_low - 7.0}] $right [expr {$plane_low - 6.0}]
rect m3 $left [expr {$plane_high + 6.0}] $right [expr {$plane_high + 7.0}]

# A VSS sheet on met2 lies under the other half's TOP bus and the TOP tracks that run to it, where the
# channel tracks of the central columns cross them. They would couple to that TOP, which steps with them at
# sort and against them in transmit.
# Via2 ties it to the outer rail.
rect m2 $left [expr {$plane_low - 6.8}] $right [expr {$plane_low - 2.2}]
rect m2 $left [expr {$plane_high + 2.2}] $right [expr {$plane_high + 6.8}]
for {set x [expr {$left + 1.0}]} {$x < $right - 1.0} {set x [expr {$x + 9.2}]} {
    rect via2 $x [expr {$plane_low - 6.7}] [expr {$x + 0.28}] [expr {$plane_low - 6.42}]
    rect via2 $x [expr {$plane_high + 6.42}] [expr {$x + 0.28}] [expr {$plane_high + 6.7}]
}
rect m3 $left $ring_bottom $ring_left_edge $ring_top
rect m3 $ring_right_edge $ring_bottom $right $ring_top
for {set column 0} {$column < $grid_columns} {incr column} {
    set x [unit_x $column]
    set y [unit_y 0]
    rect m3 [expr {$x - 0.14}] [expr {$plane_low - 0.5}] [expr {$x + 2.38}] [expr {$y - 0.59}]
    rect m4 [expr {$x + 0.87}] [expr {$plane_low - 0.8}] [expr {$x + 1.37}] [expr {$y + 0.12}]
    rect via3 [expr {$x + 0.96}] [expr {$plane_low - 0.66}] [expr {$x + 1.28}] [expr {$plane_low - 0.34}]
    set y [unit_y [expr {$grid_rows - 1}]]
    rect m3 [expr {$x - 0.14}] [expr {$y + 2.38}] [expr {$x + 2.38}] [expr {$plane_high + 0.5}]
    rect m4 [expr {$x + 0.87}] [expr {$y + 2.12}] [expr {$x + 1.37}] [expr {$plane_high + 0.8}]
    rect via3 [expr {$x + 0.96}] [expr {$plane_high + 0.34}] [expr {$x + 1.28}] [expr {$plane_high + 0.66}]
}
for {set row 1} {$row < $grid_rows - 1} {incr row} {
    set y [unit_y $row]
    set x [unit_x 0]
    rect m3 [expr {$ring_left_edge - 0.5}] [expr {$y - 0.59}] [expr {$x - 0.14}] [expr {$y + 2.38}]
    rect m4 [expr {$left + 0.2}] [expr {$y + 0.87}] [expr {$x + 0.12}] [expr {$y + 1.37}]
    rect via3 [expr {$left + 0.34}] [expr {$y + 0.96}] [expr {$left + 0.66}] [expr {$y + 1.28}]
    set x [unit_x [expr {$grid_columns - 1}]]
    rect m3 [expr {$x + 2.38}] [expr {$y - 0.59}] [expr {$ring_right_edge + 0.5}] [expr {$y + 2.38}]
    rect m4 [expr {$x + 2.12}] [expr {$y + 0.87}] [expr {$right - 0.2}] [expr {$y + 1.37}]
    rect via3 [expr {$right - 0.66}] [expr {$y + 0.96}] [expr {$right - 0.34}] [expr {$y + 1.28}]
}
pin VSS m3 $left $ring_bottom $ring_left_edge $ring_top

# TOP tracks. A run of MSB and bridge rows in a central column joins the TOP bus at its edge. The
# full-height tracks of the outer columns join the bus at one edge, P at the bottom and N at the top,
# except the two nearest the centre, which join both buses of their half. The buses then stay short.
proc runs_of {rows} {
    set rows [lsort -integer $rows]
    set runs {}
    set run [list [lindex $rows 0]]
    foreach row [lrange $rows 1 end] {
        if {$row == [lindex $run end] + 1} {
            lappend run $row
        } else {
            lappend runs $run
            set run [list $row]
        }
    }
    lappend runs $run
    return $runs
}

set pad_x(P) {}
set pad_x(N) {}
set primary(P) low
set primary(N) high
set centre [expr {([unit_x 0] + [unit_x [expr {$grid_columns - 1}]] + 2.24) / 2}]
foreach side {P N} {
    set joins($side) {}
    set left_join ""
    set right_join ""
    dict for {column rows} $top_rows {
        if {[side_of $column] ne $side || [llength [runs_of $rows]] != 1 || [has_sub $column]} {
            continue
        }
        set x [unit_x $column]
        if {$x < $centre && ($left_join eq "" || $x > [unit_x $left_join])} {
            set left_join $column
        }
        if {$x > $centre && ($right_join eq "" || $x < [unit_x $right_join])} {
            set right_join $column
        }
    }
    lappend joins($side) $left_join $right_join
    set bus_x($side,low) {}
    set bus_x($side,high) {}
}

dict for {column rows} $top_rows {
    set side [side_of $column]
    set x [track_x $column top]
    set full [expr {![has_sub $column]}]
    foreach run [runs_of $rows] {
        set first [lindex $run 0]
        set last [lindex $run end]
        if {$first != 1 && $last != $grid_rows - 2} {
            error "MSB units of column $column reach neither edge"
        }
        set low [expr {$first == 1 && (!$full || $primary($side) eq "low" || $column in $joins($side))}]
        set high [expr {$last == $grid_rows - 2 && (!$full || $primary($side) eq "high" || $column in $joins($side))}]
        if {$low} {
            set y1 $top_bus_low($side)
            rect via3 [expr {$x + 0.04}] [expr {$y1 + 0.09}] [expr {$x + 0.36}] [expr {$y1 + 0.41}]
            lappend bus_x($side,low) $x
        } else {
            set y1 [expr {[unit_y $first] - 0.9}]
        }
        if {$high} {
            set y2 [expr {$top_bus_high($side) + 0.5}]
            rect via3 [expr {$x + 0.04}] [expr {$y2 - 0.41}] [expr {$x + 0.36}] [expr {$y2 - 0.09}]
            lappend bus_x($side,high) $x
        } else {
            set y2 [expr {[unit_y $last] + 2.74}]
        }
        rect m4 $x $y1 [expr {$x + 0.4}] $y2

        # Trim: where the track crosses the own SUB bus, a met4 finger lies over a met3 pad on the bus.
        # It couples SUB to TOP as wiring does, so the bridge stays at 9 units plus Cp/7 while the MIM
        # corners move.
        set other [expr {$side eq "P" ? "N" : "P"}]
        set crossing(P) [expr {!$full && $first <= $lower_gap && $last > $lower_gap}]
        set crossing(N) [expr {!$full && $first <= $upper_gap && $last > $upper_gap}]
        if {$crossing($side)} {
            set length $trim_length($side)
            set y1 $pad_y($side)
            set y2 [expr {$y1 + $pad_height}]
            if {$x < [unit_x $column]} {
                rect m3 $x $y1 [expr {$x + 0.5 + $length}] $y2
                rect m4 $x $y1 [expr {$x + 0.4 + $length}] $y2
            } else {
                rect m3 [expr {$x - 0.1 - $length}] $y1 [expr {$x + 0.4}] $y2
                rect m4 [expr {$x - $length}] $y1 [expr {$x + 0.4}] $y2
            }
            rect via2 [expr {$x + 0.06}] [expr {$sub_bus($side) + 0.26}] [expr {$x + 0.34}] [expr {$sub_bus($side) + 0.54}]
            lappend pad_x($side) $x
        }

        # Over the other half's SUB bus a VSS patch, tied to the nearest channel shield, screens the track.
        if {$crossing($other)} {
            set gap [expr {$other eq "P" ? $lower_gap : $upper_gap}]
            set y1 [expr {max($sub_bus($other) - 0.8, [unit_y $gap] + 2.24 + 1.34)}]
            set y2 [expr {min($sub_bus($other) + 1.6, [unit_y [expr {$gap + 1}]] - 1.34)}]
            if {$x < [unit_x $column]} {
                rect m3 [expr {[slot_x $column 0]}] $y1 [expr {$x + 2.0}] $y2
            } else {
                rect m3 [expr {$x - 1.6}] $y1 [expr {[slot_x [expr {$column + 1}] $last_slot]}] $y2
            }
        }
    }
}
foreach side {P N} {
    foreach edge {low high} {
        set x1 [expr {[tcl::mathfunc::min {*}$bus_x($side,$edge)] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$bus_x($side,$edge)] + 0.7}]
        if {$edge eq "low"} {
            set y $top_bus_low($side)
        } else {
            set y $top_bus_high($side)
        }
        rect m3 $x1 $y $x2 [expr {$y + 0.5}]
        if {$edge ne $primary($side)} {
            continue
        }
        pin TOP_$side m3 $x1 $y [expr {$x1 + 1.0}] [expr {$y + 0.5}]
    }
}

# SUB tracks to their bus
set sub_extent(P) {}
set sub_extent(N) {}
dict for {column rows} $sub_rows {
    set side [side_of $column]
    set x [track_x $column sub]
    set rows [lsort -integer $rows]
    lappend sub_extent($side) $x
    if {$side eq "P"} {
        set y1 $sub_bus(P)
        set y2 [expr {[unit_y [lindex $rows end]] + 2.74}]
    } else {
        set y1 [expr {[unit_y [lindex $rows 0]] - 0.9}]
        set y2 [expr {$sub_bus(N) + 0.8}]
    }
    rect m4 $x $y1 [expr {$x + 0.4}] $y2
    via_down $x $sub_bus($side)
}
foreach side {P N} {
    set x1 [expr {[tcl::mathfunc::min {*}$sub_extent($side) {*}$pad_x($side)] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$sub_extent($side) {*}$pad_x($side)] + 0.7}]
    rect m2 $x1 $sub_bus($side) $x2 [expr {$sub_bus($side) + 0.8}]
    pin SUB_$side m2 $x1 $sub_bus($side) [expr {$x1 + 0.7}] [expr {$sub_bus($side) + 0.8}]
}

# VSS shields on met3 over every channel, over the SUB buses too
for {set column 1} {$column < $grid_columns} {incr column} {
    set x1 [expr {[slot_x $column $last_slot] - 0.28}]
    set x2 [expr {[slot_x $column 0] + 0.28}]
    set xm [expr {($x1 + $x2) / 2}]
    rect m3 $x1 $plane_low $x2 $plane_high

    # A met4 VSS line between sub-array columns of opposite halves keeps SUB_P and SUB_N apart, because
    # the two swing in opposite directions in transmit and their coupling would count twice there.
    set before [expr {$column - 1}]
    if {[has_sub $column] && [has_sub $before] && [lindex $halves $column] ne [lindex $halves $before]} {
        set y1 [expr {$sub_bus(P) + 1.2 + 0.3}]
        set y2 [expr {$sub_bus(N) - 0.4 - 0.3}]
        rect m4 [expr {$xm - 0.2}] $y1 [expr {$xm + 0.2}] $y2
        rect via3 [expr {$xm - 0.16}] [expr {$y1 + 0.04}] [expr {$xm + 0.16}] [expr {$y1 + 0.36}]
        rect via3 [expr {$xm - 0.16}] [expr {$y2 - 0.36}] [expr {$xm + 0.16}] [expr {$y2 - 0.04}]
    }
}

# VSS lines between the bridge rows and the LSB rows, joined to the channel shields at their ends
set block_columns [lsort -integer [dict keys $sub_rows]]
set x1 [expr {[slot_x [lindex $block_columns 0] $last_slot] - 0.28}]
set x2 [expr {[slot_x [expr {[lindex $block_columns end] + 1}] 0] + 0.28}]
foreach row [list [expr {$lower_gap + 1}] [expr {$upper_gap - 1}]] {
    set y [expr {[unit_y $row] + 2.24 + 1.34}]
    rect m3 $x1 $y $x2 [expr {$y + 0.3}]
}

# channel tracks: met1 from the stubs to the buses, P down and N up
dict for {key ys} $stubs {
    lassign $key column net
    set side [side_of $column]
    set xs [slot_x $column [lsearch [dict get $slots $column] $net]]
    set x1 [expr {$xs - $track_half}]
    set x2 [expr {$xs + $track_half}]
    set yb [bus_y $net]

    # two cuts where the bus is wide enough
    set half [expr {[bus_width $net] >= 0.62 ? 0.29 : 0.13}]
    set reach [expr {$half + 0.06}]
    rect via1 [expr {$xs - 0.13}] [expr {$yb - $half}] [expr {$xs + 0.13}] [expr {$yb + $half}]
    if {$side eq "P"} {
        rect m1 $x1 [expr {$yb - $reach}] $x2 [expr {[tcl::mathfunc::max {*}$ys] + 0.36}]
    } else {
        rect m1 $x1 [expr {[tcl::mathfunc::min {*}$ys] - 0.36}] $x2 [expr {$yb + $reach}]
    }
    lappend track_extent($net) $x1 $x2
}

# Riser places: the gaps between the channel tracks of the half, nearest the centre first. The nets whose
# units sit in the central columns take the nearest, because the segments of the outer columns see the same
# resistance wherever their riser stands between them.
set riser_order {L5 L4 M13 M14 M15 L3 L2 L1 L0 M9 M10 M11 M12 M5 M6 M7 M8 M1 M2 M3 M4}
foreach side {P N} {
    set blocked {}
    dict for {column nets} $slots {
        if {[side_of $column] ne $side} {
            continue
        }
        foreach net $nets {
            set xs [slot_x $column [lsearch $nets $net]]
            lappend blocked [list [expr {$xs - $track_half - $riser_space}] [expr {$xs + $track_half + $riser_space}]]
        }
    }
    set blocked [lsort -real -index 0 $blocked]
    set places {}
    set from [expr {$left + 3.0}]
    foreach span [concat $blocked [list [list [expr {$right - 3.0}] [expr {$right - 3.0}]]]] {
        lassign $span low high
        for {set x $from} {$x + $riser_width <= $low} {set x [expr {$x + $riser_width + $riser_space}]} {
            lappend places $x
        }
        set from [expr {max($from, $high)}]
    }
    set places [lsort -real -command [list apply {{centre a b} {
        expr {abs($a + $::riser_width / 2 - $centre) < abs($b + $::riser_width / 2 - $centre) ? -1 : 1}
    }} $centre] $places]
    foreach key $riser_order place [lrange $places 0 [expr {[llength $riser_order] - 1}]] {
        regexp {^([ML])(\d+)$} $key -> kind index
        set riser_x(BP${kind}_$side$index) $place
    }
}

# bottom-plate buses on met2, each fed by its riser and labelled at the riser's end
foreach net [concat $ports_p $ports_n] {
    set side [side_of_net $net]
    set y [bus_y $net]
    set half [expr {[bus_width $net] / 2}]
    set xr $riser_x($net)
    set extent [concat $track_extent($net) $xr [expr {$xr + $riser_width}]]
    rect m2 [expr {[tcl::mathfunc::min {*}$extent] - 0.08}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$extent] + 0.08}] [expr {$y + $half}]
    if {$side eq "P"} {
        rect m1 $xr $port_y(P) [expr {$xr + $riser_width}] [expr {$y + $half}]
        pin $net m1 $xr $port_y(P) [expr {$xr + $riser_width}] [expr {$port_y(P) + 0.5}]
    } else {
        rect m1 $xr [expr {$y - $half}] [expr {$xr + $riser_width}] $port_y(N)
        pin $net m1 $xr [expr {$port_y(N) - 0.5}] [expr {$xr + $riser_width}] $port_y(N)
    }
    rect via1 [expr {$xr + 0.02}] [expr {$y - $half + 0.02}] [expr {$xr + $riser_width - 0.02}] [expr {$y + $half - 0.02}]
}

file mkdir [file dirname $gds_out]
gds write $gds_out
puts "wrote $gds_out"
quit -noprompt
