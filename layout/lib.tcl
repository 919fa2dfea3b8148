# Magic drawing library

namespace eval quise::layout {
    namespace export *
    variable grid 0.005

    # Via cuts as Magic paints them, with the pads drawn on the metal
    # below and above as {layer long short}
    variable vias {
        mcon {cut mcon size 0.17 below {li 0.29 0.23} above {m1 0.29 0.23}}
        via1 {cut via1 size 0.26 below {m1 0.32 0.26} above {m2 0.32 0.26}}
        via2 {cut via2 size 0.28 below {m2 0.37 0.28} above {m3 0.33 0.33}}
        via3 {cut via3 size 0.32 below {m3 0.32 0.32} above {m4 0.38 0.38}}
    }

    # Tap layers for each ring kind
    variable taps {
        n {diffusion nsd contact nsc}
        p {diffusion psd contact psc}
    }
}

# Stop with a message that names what is wrong
proc quise::layout::fail {message} {
    return -code error -errorcode {QUISE LAYOUT} $message
}

proc quise::layout::say {message} {
    puts stdout $message
    flush stdout
}

# Round a length in microns to the manufacturing grid
proc quise::layout::to_grid {value} {
    variable grid
    return [format %.3f [expr {round(double($value) / $grid) * $grid}]]
}

# Set the cursor box to a rectangle in microns
proc quise::layout::box_to {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [to_grid $x1]um [to_grid $y1]um [to_grid $x2]um [to_grid $y2]um
}

proc quise::layout::paint_rect {layer x1 y1 x2 y2} {
    box_to $x1 $y1 $x2 $y2
    paint $layer
}

# Paint a straight wire between two points on one axis
proc quise::layout::segment {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        paint_rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        paint_rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        fail "wire on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
}

# Paint one via cut with its pads, pads long along the given axis
proc quise::layout::via {kind x y {axis horizontal}} {
    variable vias
    if {![dict exists $vias $kind]} {
        fail "no via kind '$kind' (known: [dict keys $vias])"
    }
    foreach side {below above} {
        lassign [dict get $vias $kind $side] layer long short
        if {$axis eq "horizontal"} {
            set half_x [expr {$long / 2.0}]
            set half_y [expr {$short / 2.0}]
        } else {
            set half_x [expr {$short / 2.0}]
            set half_y [expr {$long / 2.0}]
        }
        paint_rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
            [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    set half [expr {[dict get $vias $kind size] / 2.0}]
    paint_rect [dict get $vias $kind cut] [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Make a cell of one device with the kit's own generator
proc quise::layout::device_cell {device args} {
    if {[info commands ::sky130::${device}_draw] eq ""} {
        fail "Magic has no generator for $device; load the sky130A rc file"
    }
    return [magic::gencell_makecell sky130::$device {*}$args]
}

# Work out positions inside one generated multi-finger device, relative to
# its centre, in microns. The values follow the generator's own rules for
# gates of at least 0.33 um and fingers of at least 0.29 um, where neither
# the poly nor the diffusion contacts move out.
proc quise::layout::device_geometry {device w l nf} {
    set rules $::sky130::ruleset
    set gate_to_polycont [dict get $rules gate_to_polycont]

    # Move the poly contact out as the kit's pfet generators do
    if {[string match *pfet* $device]} {
        set gate_to_polycont 0.32
    }
    set contact [dict get $rules contact_size]
    set diff_surround [dict get $rules diff_surround]
    set poly_surround [dict get $rules poly_surround]
    set gate_to_diffcont [dict get $rules gate_to_diffcont]
    if {$l < $contact + 2 * $poly_surround} {
        fail "$device gate length $l um is shorter than its poly contact"
    }
    if {$w < $contact + 2 * $diff_surround} {
        fail "$device finger width $w um is narrower than its diffusion contact"
    }

    set pitch [expr {$l + 2 * $gate_to_diffcont}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set gate_y [expr {$w / 2.0 + $gate_to_polycont}]
    return [dict create \
        pitch $pitch \
        columns $columns \
        gates $gates \
        stripe_half_width [expr {$contact / 2.0 + 0.03}] \
        stripe_half_height [expr {$w / 2.0}] \
        diff_half_width [expr {[lindex $columns end] + $gate_to_diffcont}] \
        gate_y $gate_y \
        gate_pad_half_width [expr {$l / 2.0 - 0.02}] \
        poly_half_height [expr {$gate_y + $contact / 2.0 + $poly_surround}]]
}

# Place an instance of a cell with its origin at (x, y) in microns
proc quise::layout::place {cell instance x y} {
    box_to $x $y $x $y
    getcell $cell child 0 0
    identify $instance
    return $instance
}

# Place a row of instances from a list of names at a fixed pitch
proc quise::layout::device_row {cell names x0 y pitch} {
    set x $x0
    foreach name $names {
        place $cell $name $x $y
        set x [expr {$x + $pitch}]
    }
    return $names
}

# Paint the gate bars along the top and bottom poly contacts of a device
proc quise::layout::gate_bars {geometry x y height {full 0}} {
    set gate_y [dict get $geometry gate_y]
    if {$full} {
        set half [expr {[lindex [dict get $geometry columns] end] \
            + [dict get $geometry stripe_half_width]}]
    } else {
        set half [expr {[lindex [dict get $geometry gates] end] \
            + [dict get $geometry gate_pad_half_width]}]
    }
    foreach side {1 -1} {
        segment m1 $height [expr {$x - $half}] [expr {$y + $side * $gate_y}] \
            [expr {$x + $half}] [expr {$y + $side * $gate_y}]
    }
}

# Tie gate, source and drain of a device to its gate bars as a dummy
proc quise::layout::dummy {geometry x y bar_height} {
    gate_bars $geometry $x $y $bar_height 1
    set half_width [dict get $geometry stripe_half_width]
    set stripe [dict get $geometry stripe_half_height]
    set reach [expr {[dict get $geometry gate_y] - $bar_height / 2.0}]
    foreach column [dict get $geometry columns] {
        set left [expr {$x + $column - $half_width}]
        set right [expr {$x + $column + $half_width}]
        paint_rect m1 $left [expr {$y + $stripe}] $right [expr {$y + $reach}]
        paint_rect m1 $left [expr {$y - $reach}] $right [expr {$y - $stripe}]
    }
}

# Work out the track heights of a transistor row: the gate nets on the gate
# bars, the others spread over the contact stripes. A diode's net gets one
# track of each kind.
proc quise::layout::row_tracks {name geometry gate_nets channel_nets track pitch} {
    if {[llength $gate_nets] > 2} {
        fail "row $name has gates on [join $gate_nets {, }]; a row has room for two gate nets"
    }
    set tracks {}
    set gate_y [dict get $geometry gate_y]
    foreach net $gate_nets side {1 -1} {
        if {$net ne ""} {
            dict set tracks gate $net [expr {$side * $gate_y}]
        }
    }
    set count [llength $channel_nets]
    set reach [expr {[dict get $geometry stripe_half_height] - $track / 2.0 - 0.05}]
    if {($count - 1) * $pitch > 2 * $reach} {
        fail "row $name needs $count source and drain tracks, but its [format %.3g [expr {2 * [dict get $geometry stripe_half_height]}]] um fingers hold [expr {int(2 * $reach / $pitch) + 1}]"
    }
    set k 0
    foreach net $channel_nets {
        dict set tracks channel $net [to_grid [expr {($k - ($count - 1) / 2.0) * $pitch}]]
        incr k
    }
    return $tracks
}

# Draw a row of equal transistor units, interdigitated in the given order,
# with every source, drain and gate tied to a metal 2 track that runs west to
# west_x (one place, or a dict of places by net). The order names a device
# for each unit from west to east, dummy for a dummy, and nets gives each
# device its drain, gate and source and the dummies their one net. Returns
# the row's outline and its tracks as {net y} pairs.
proc quise::layout::transistor_row {name device w l nf order nets x y west_x} {
    set track 0.3
    set pitch 0.6
    set unit_gap 0.5
    if {[llength $order] < 3 || [lindex $order 0] ne "dummy" || [lindex $order end] ne "dummy"} {
        fail "row $name must hold a device between a dummy at each end, not '$order'"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        fail "row $name of $device has $nf fingers a unit"
    }
    set defaults [::sky130::${device}_defaults]
    if {$l < [dict get $defaults lmin] || $w < [dict get $defaults wmin]} {
        fail "$device of w = $w um, l = $l um is below the kit's smallest"
    }
    set geometry [device_geometry $device $w $l $nf]

    # Keep the gate bars 0.14 um from the contact stripes (met1.2)
    set room [expr {[dict get $geometry gate_y] - [dict get $geometry stripe_half_height] - 0.14}]
    set bar [expr {min(0.3, floor(200 * $room) / 100.0)}]

    # Sort the nets onto tracks
    set gate_nets {}
    set channel_nets {}
    foreach label [lsort -unique $order] {
        if {![dict exists $nets $label]} {
            fail "row $name has no nets for $label"
        }
        if {$label eq "dummy"} {
            lappend channel_nets [dict get $nets dummy]
            continue
        }
        lassign [dict get $nets $label] drain gate source
        if {$source eq ""} {
            fail "row $name gives $label '[dict get $nets $label]', not its drain, gate and source"
        }
        lappend gate_nets $gate
        lappend channel_nets $drain $source
    }
    set gate_nets [lsort -unique $gate_nets]
    set channel_nets [lsort -unique $channel_nets]
    set tracks [row_tracks $name $geometry $gate_nets $channel_nets $track $pitch]

    # Place the units
    set half [dict get $geometry diff_half_width]
    set step [expr {2 * $half + $unit_gap}]
    set row_half [expr {max([dict get $geometry gate_y] + $track / 2.0, [dict get $geometry poly_half_height])}]
    set unit [device_cell $device w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 1 viasrc 100 viadrn 100 viagate 100 poverlap 0 doverlap 1]
    set x0 [expr {$x + $half}]
    set y0 [expr {$y + $row_half}]
    set east [expr {$x0 + ([llength $order] - 1) * $step + $half}]
    set index 0
    foreach label $order {
        set ux [expr {$x0 + $index * $step}]
        place $unit ${name}_${index}_$label $ux $y0
        row_unit $geometry $ux $y0 $bar $label $nets $tracks
        incr index
    }

    # Join the wells of a PMOS row
    if {[string match *pfet* $device]} {
        paint_rect nwell [expr {$x - 0.18}] [expr {$y0 - $row_half - 0.2}] \
            [expr {$east + 0.18}] [expr {$y0 + $row_half + 0.2}]
    }

    # Run the tracks west
    set ends {}
    foreach kind {gate channel} {
        if {![dict exists $tracks $kind]} continue
        dict for {net offset} [dict get $tracks $kind] {
            set track_y [expr {$y0 + $offset}]
            segment m2 $track [west_end $west_x $net] $track_y $east $track_y
            lappend ends [list $net $track_y]
        }
    }
    return [dict create outline [list $x $y $east [expr {$y0 + $row_half}]] \
        centre $y0 tracks $ends unit $unit]
}

# Give the western end of a net's track: one place for every net, or a
# dict of places by net
proc quise::layout::west_end {west_x net} {
    if {[string is double -strict $west_x]} {
        return $west_x
    }
    if {![dict exists $west_x $net]} {
        fail "no western end is given for the track of $net"
    }
    return [dict get $west_x $net]
}

# Tie one unit of a row to its tracks
proc quise::layout::row_unit {geometry x y bar label nets tracks} {
    if {$label eq "dummy"} {
        dummy $geometry $x $y $bar
        set net [dict get $nets dummy]
        via via1 [expr {$x + [lindex [dict get $geometry columns] 0]}] \
            [expr {$y + [dict get $tracks channel $net]}] vertical
        return
    }
    lassign [dict get $nets $label] drain gate source
    gate_bars $geometry $x $y $bar
    foreach gate_x [dict get $geometry gates] {
        via via1 [expr {$x + $gate_x}] [expr {$y + [dict get $tracks gate $gate]}]
    }
    set k 0
    foreach column [dict get $geometry columns] {
        set net [expr {$k % 2 == 0 ? $source : $drain}]
        via via1 [expr {$x + $column}] [expr {$y + [dict get $tracks channel $net]}] vertical
        incr k
    }
}

# Paint a tap strip of the given kind (n or p) with contacts, local
# interconnect and metal 1 along its middle
proc quise::layout::tap_strip {kind x1 y1 x2 y2} {
    variable taps
    if {![dict exists $taps $kind]} {
        fail "no tap kind '$kind' (known: [dict keys $taps])"
    }
    set width [expr {min(abs($x2 - $x1), abs($y2 - $y1))}]
    if {$width < 0.41} {
        fail "tap strip $width um wide leaves no room for its contacts"
    }
    set layers [list [dict get $taps $kind diffusion] 0 m1 0 \
        li [expr {($width - 0.33) / 2.0}] \
        [dict get $taps $kind contact] [expr {($width - 0.17) / 2.0}] \
        mcon [expr {($width - 0.17) / 2.0}]]
    foreach {layer inset} $layers {
        paint_rect $layer [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# Paint a closed tap ring of the given kind (n or p) whose inner edge is
# the rectangle given. The sides overlap at the corners, so the contact
# strips meet there too.
proc quise::layout::tap_ring {kind x1 y1 x2 y2 width} {
    set outer_x1 [expr {$x1 - $width}]
    set outer_y1 [expr {$y1 - $width}]
    set outer_x2 [expr {$x2 + $width}]
    set outer_y2 [expr {$y2 + $width}]
    tap_strip $kind $outer_x1 $outer_y1 $outer_x2 $y1
    tap_strip $kind $outer_x1 $y2 $outer_x2 $outer_y2
    tap_strip $kind $outer_x1 $outer_y1 $x1 $outer_y2
    tap_strip $kind $x2 $outer_y1 $outer_x2 $outer_y2
}

# Label a port on metal in the current cell and give it its attributes
proc quise::layout::port_label {name layer x1 y1 x2 y2 index {class inout} {use signal}} {
    box_to $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $index
    port class $class
    port use $use
    select clear
}
