# Input pair layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval quise::eng_pair {
    namespace import ::quise::layout::*

    # Routing widths and clearances in microns
    variable track 0.4
    variable bar 0.3
    variable unit_gap 0.5
    variable tap_clearance 0.3
    variable trunk 0.6
    variable trunk_gap 0.6
    variable channel_margin 0.8
    variable ring 0.5
    variable nwell_over_ring 0.3
    variable nwell_to_ptap 0.5
}

# Read and check the size file
proc quise::eng_pair::read_sizes {path} {
    if {![file isfile $path]} {
        fail "size file $path does not exist"
    }
    set reader [interp create -safe]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        fail "size file $path does not read as Tcl: $message"
    }
    set keys {device l finger_w unit_fingers rows columns units fingers dummy_units ports}
    foreach key $keys {
        if {[catch {$reader eval [list set size($key)]} value]} {
            interp delete $reader
            fail "size file $path has no size($key)"
        }
        dict set sizes $key $value
    }
    interp delete $reader

    dict with sizes {
        if {![string match sky130_fd_pr__pfet_01v8* $device]} {
            fail "size(device) is $device; the pair's n-well and guard ring suit only a 1.8 V pfet"
        }
        foreach key {l finger_w} {
            if {![string is double -strict [set $key]] || [set $key] <= 0} {
                fail "size($key) is '[set $key]', not a positive length"
            }
        }
        foreach key {unit_fingers rows columns units fingers dummy_units} {
            if {![string is integer -strict [set $key]] || [set $key] < 1} {
                fail "size($key) is '[set $key]', not a positive count"
            }
        }
        if {$rows % 2 != 0} {
            fail "size(rows) is $rows; the common centroid needs an even row count"
        }
        if {$columns % 4 != 0} {
            fail "size(columns) is $columns; ABBA needs a multiple of 4"
        }
        if {$units != $rows * $columns / 2} {
            fail "size(units) is $units, but $rows rows of $columns hold [expr {$rows * $columns / 2}] per device"
        }
        if {$fingers != $units * $unit_fingers} {
            fail "size(fingers) is $fingers, but $units units of $unit_fingers hold [expr {$units * $unit_fingers}]"
        }
        set ring_units [expr {($rows + 2) * ($columns + 2) - $rows * $columns}]
        if {$dummy_units != $ring_units} {
            fail "size(dummy_units) is $dummy_units, but the dummy ring holds $ring_units"
        }
        if {[lsort $ports] ne [lsort {inp inn dp dn tail vdd vss}]} {
            fail "size(ports) is '$ports', not the pair's inp inn dp dn tail vdd vss"
        }
    }
    return $sizes
}

# Name the device of an active unit, A or B
proc quise::eng_pair::device_of {row column} {
    set outer [expr {$column % 4 == 0 || $column % 4 == 3}]
    if {$row % 2 == 1} {
        set outer [expr {!$outer}]
    }
    return [expr {$outer ? "A" : "B"}]
}

# Draw the pair into a new top cell
proc quise::eng_pair::draw {sizes} {
    variable track
    variable bar
    variable unit_gap
    variable tap_clearance
    variable trunk
    variable trunk_gap
    variable channel_margin
    variable ring
    variable nwell_over_ring
    variable nwell_to_ptap

    dict with sizes {}
    set w $finger_w
    set nf $unit_fingers
    set geometry [device_geometry $device $w $l $nf]
    set gate_y [dict get $geometry gate_y]
    set stripe [dict get $geometry stripe_half_height]
    set diff_half [dict get $geometry diff_half_width]
    set columns_list [dict get $geometry columns]

    # Place the three drain and source tracks inside the contact stripes
    set offset [expr {max($w / 4.0, $track + 0.14)}]
    if {$offset > min($stripe - $track / 2.0, $gate_y - $track - 0.14)} {
        fail "finger width $w um is too narrow for three tracks between the gate bars"
    }
    set tracks [dict create dp $offset tail 0.0 dn [expr {-$offset}]]

    # Work out pitches and the outline
    set total_rows [expr {$rows + 2}]
    set total_columns [expr {$columns + 2}]
    set pitch_x [expr {2 * $diff_half + $unit_gap}]
    set row_half [expr {max($gate_y + $track / 2.0, [dict get $geometry poly_half_height])}]
    set pitch_y [expr {2 * $row_half + 2 * $tap_clearance + $ring}]
    set west_trunks {inp inn}
    set east_trunks {dp tail dn}
    set channel_west [expr {2 * $channel_margin + [llength $west_trunks] * ($trunk + $trunk_gap) - $trunk_gap}]
    set channel_east [expr {2 * $channel_margin + [llength $east_trunks] * ($trunk + $trunk_gap) - $trunk_gap}]

    set p_inner [expr {$ring}]
    set n_outer [expr {$p_inner + $nwell_to_ptap + $nwell_over_ring}]
    set n_inner [expr {$n_outer + $ring}]
    set array_west [expr {$n_inner + $channel_west}]
    set x0 [expr {$array_west + $diff_half}]
    set array_east [expr {$x0 + ($total_columns - 1) * $pitch_x + $diff_half}]
    set ring_east [expr {$array_east + $channel_east}]
    set y0 [expr {$n_inner + $channel_margin + $row_half}]
    set array_north [expr {$y0 + ($total_rows - 1) * $pitch_y + $row_half}]
    set ring_north [expr {$array_north + $channel_margin}]

    # Make the unit cell
    set unit [device_cell $device w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 1 viasrc 100 viadrn 100 viagate 100 poverlap 0 doverlap 1]
    say "eng_pair: unit $unit, $nf fingers of w = $w um, l = $l um"

    # Start the top cell
    cellname create eng_pair
    load eng_pair
    box values 0 0 0 0

    # Place the units, the outer ring of them as dummies
    for {set r 0} {$r < $total_rows} {incr r} {
        set names {}
        for {set c 0} {$c < $total_columns} {incr c} {
            lappend names unit_${r}_${c}
        }
        device_row $unit $names $x0 [expr {$y0 + $r * $pitch_y}] $pitch_x
    }

    # Cover the array and the guard ring with n-well
    paint_rect nwell [expr {$n_outer - $nwell_over_ring}] [expr {$n_outer - $nwell_over_ring}] \
        [expr {$ring_east + $ring + $nwell_over_ring}] [expr {$ring_north + $ring + $nwell_over_ring}]

    # Draw the n-well guard ring and the substrate ring
    tap_ring n $n_inner $n_inner $ring_east $ring_north $ring
    tap_ring p $p_inner $p_inner [expr {$ring_east + $ring + $nwell_over_ring + $nwell_to_ptap}] \
        [expr {$ring_north + $ring + $nwell_over_ring + $nwell_to_ptap}] $ring

    # Tap the well between rows, because the middle rows would otherwise
    # lie more than 15 um from an n-tap (LU.3)
    for {set r 0} {$r < $total_rows - 1} {incr r} {
        set y [expr {$y0 + ($r + 0.5) * $pitch_y}]
        tap_strip n [expr {$n_inner - $ring}] [expr {$y - $ring / 2.0}] \
            [expr {$ring_east + $ring}] [expr {$y + $ring / 2.0}]
    }

    # Route the dummies to the guard ring
    set ring_west_metal [expr {$n_inner - $ring / 2.0}]
    set ring_east_metal [expr {$ring_east + $ring / 2.0}]
    for {set r 0} {$r < $total_rows} {incr r} {
        set y [expr {$y0 + $r * $pitch_y}]
        set dummy_row [expr {$r == 0 || $r == $total_rows - 1}]
        for {set c 0} {$c < $total_columns} {incr c} {
            if {$dummy_row || $c == 0 || $c == $total_columns - 1} {
                dummy $geometry [expr {$x0 + $c * $pitch_x}] $y $bar
            }
        }
        foreach side {1 -1} {
            set bar_y [expr {$y + $side * $gate_y}]
            if {$dummy_row} {
                segment m1 $bar $ring_west_metal $bar_y $ring_east_metal $bar_y
            } else {
                set reach [lindex $columns_list end]
                segment m1 $bar $ring_west_metal $bar_y [expr {$x0 - $reach}] $bar_y
                segment m1 $bar [expr {$x0 + ($total_columns - 1) * $pitch_x + $reach}] $bar_y \
                    $ring_east_metal $bar_y
            }
        }
    }

    # Place the trunks beside the array
    set trunk_x {}
    set x [expr {$array_west - $channel_margin - $trunk / 2.0}]
    foreach net $west_trunks {
        dict set trunk_x $net $x
        set x [expr {$x - $trunk - $trunk_gap}]
    }
    set x [expr {$array_east + $channel_margin + $trunk / 2.0}]
    foreach net $east_trunks {
        dict set trunk_x $net $x
        set x [expr {$x + $trunk + $trunk_gap}]
    }
    set track_west [expr {[dict get $trunk_x [lindex $west_trunks end]] - $trunk / 2.0 - 0.3}]
    set track_east [expr {[dict get $trunk_x [lindex $east_trunks end]] + $trunk / 2.0 + 0.3}]

    # Route the active rows
    for {set r 1} {$r <= $rows} {incr r} {
        set y [expr {$y0 + $r * $pitch_y}]
        set row_tracks [dict merge $tracks [dict create inp $gate_y inn [expr {-$gate_y}]]]
        dict for {net offset} $row_tracks {
            segment m2 $track $track_west [expr {$y + $offset}] $track_east [expr {$y + $offset}]
        }
        foreach net [concat $west_trunks $east_trunks] {
            via via2 [dict get $trunk_x $net] [expr {$y + [dict get $row_tracks $net]}]
        }
        for {set c 1} {$c <= $columns} {incr c} {
            set x [expr {$x0 + $c * $pitch_x}]
            set kind [device_of [expr {$r - 1}] [expr {$c - 1}]]
            gate_bars $geometry $x $y $bar
            if {$kind eq "A"} {
                set gate inp
                set drain dp
            } else {
                set gate inn
                set drain dn
            }
            foreach gate_x [dict get $geometry gates] {
                via via1 [expr {$x + $gate_x}] [expr {$y + [dict get $row_tracks $gate]}]
            }
            set k 0
            foreach column $columns_list {
                set net [expr {$k % 2 == 0 ? "tail" : $drain}]
                via via1 [expr {$x + $column}] [expr {$y + [dict get $row_tracks $net]}] vertical
                incr k
            }
        }
    }

    # Draw the trunks
    set trunk_bottom [expr {$y0 + $pitch_y - $gate_y - $track / 2.0 - 0.1}]
    set trunk_top [expr {$y0 + $rows * $pitch_y + $gate_y + $track / 2.0 + 0.1}]
    dict for {net x} $trunk_x {
        segment m3 $trunk $x $trunk_bottom $x $trunk_top
    }

    # Label the ports in the order of the size file
    set middle [expr {($trunk_bottom + $trunk_top) / 2.0}]
    set index 0
    foreach net $ports {
        incr index
        switch -- $net {
            inp - inn {
                set x [dict get $trunk_x $net]
                port_label $net m3 [expr {$x - 0.2}] [expr {$middle - 0.2}] \
                    [expr {$x + 0.2}] [expr {$middle + 0.2}] $index input signal
            }
            dp - dn - tail {
                set x [dict get $trunk_x $net]
                set class [expr {$net eq "tail" ? "inout" : "output"}]
                port_label $net m3 [expr {$x - 0.2}] [expr {$middle - 0.2}] \
                    [expr {$x + 0.2}] [expr {$middle + 0.2}] $index $class signal
            }
            vdd {
                set x [expr {$n_inner - $ring / 2.0}]
                port_label vdd m1 [expr {$x - 0.2}] [expr {$middle - 0.2}] \
                    [expr {$x + 0.2}] [expr {$middle + 0.2}] $index inout power
            }
            vss {
                set x [expr {$p_inner - $ring / 2.0}]
                port_label vss m1 [expr {$x - 0.2}] [expr {$middle - 0.2}] \
                    [expr {$x + 0.2}] [expr {$middle + 0.2}] $index inout ground
            }
        }
    }

    select top cell
    set outline [box values]
    return [list $unit $outline]
}

# Write the top cell and the unit cell into the output folder
proc quise::eng_pair::write {unit out} {
    file mkdir $out
    set here [pwd]

    # Save from inside the folder so that the top cell's use lines carry
    # no path and the folder can be moved or copied whole
    cd $out
    foreach cell [list $unit eng_pair] {
        load $cell
        save $cell
    }
    cd $here
}

proc quise::eng_pair::main {} {
    set size_path [expr {[info exists ::env(QUISE_SIZE)] ? $::env(QUISE_SIZE) : "build/size/eng_pair.tcl"}]
    set out [expr {[info exists ::env(QUISE_OUT)] ? $::env(QUISE_OUT) : "build/mag"}]
    say "eng_pair: sizes from $size_path"
    set sizes [read_sizes $size_path]
    lassign [draw $sizes] unit outline
    write $unit $out
    lassign $outline x1 y1 x2 y2
    say [format "eng_pair: wrote %s, %.2f x %.2f um" [file join $out eng_pair.mag] \
        [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
}

quise::layout::run_generator eng_pair quise::eng_pair::main
