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

# Run a generator's main procedure and exit with 0, or with 1 and its
# message. An error that the generator did not raise itself also prints
# its trace.
proc quise::layout::run_generator {name main} {
    if {[catch {$main} message options]} {
        puts stderr "$name: FAIL: $message"
        if {[lindex [dict get $options -errorcode] 0] ne "QUISE"} {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
    exit 0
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

# Read a whole file, failing with what it is when it is missing
proc quise::layout::read_text {path what} {
    if {![file isfile $path]} {
        fail "$what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a size report in a safe interpreter and check that it is the block's
# and gives every key listed, with positive lengths and whole unit counts
proc quise::layout::read_size_file {path block keys} {
    set text [read_text $path "size file"]
    set reader [interp create -safe]
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        fail "size file $path does not read as Tcl: $message"
    }
    if {[catch {$reader eval {array get size}} sizes]} {
        interp delete $reader
        fail "size file $path sets no size array"
    }
    interp delete $reader
    foreach key [concat block ports $keys] {
        if {![dict exists $sizes $key]} {
            fail "size file $path has no size($key)"
        }
        set value [dict get $sizes $key]
        if {[regexp {\.(w|l)$} $key] && (![string is double -strict $value] || $value <= 0)} {
            fail "size file $path gives size($key) as '$value', not a positive length"
        }
        if {[string match *.units $key] && (![string is integer -strict $value] || $value < 1)} {
            fail "size file $path gives size($key) as '$value', not a positive count"
        }
    }
    if {[dict get $sizes block] ne $block} {
        fail "size file $path is for [dict get $sizes block], not $block"
    }
    return $sizes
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

# Take a row's track heights from a plan shared with the rows beside it.
# The plan gives each channel net an offset from the row's centre and each
# gate net an offset on or beyond a gate bar; a gate beyond its bar is
# reached by a metal 1 riser from the bar. Returns the tracks and the
# heights below and above the centre that the row needs.
proc quise::layout::planned_tracks {name geometry gate_nets channel_nets plan track pitch} {
    set gate_y [dict get $geometry gate_y]
    set reach [expr {[dict get $geometry stripe_half_height] - $track / 2.0 - 0.05}]
    set tracks {}
    set below [dict get $geometry poly_half_height]
    set above $below
    foreach net $gate_nets {
        if {![dict exists $plan gate $net]} {
            fail "row $name has a gate on $net, which its track plan does not place"
        }
        set offset [dict get $plan gate $net]
        if {abs($offset) < $gate_y - 0.05} {
            fail "row $name: the track of gate net $net at [format %.3f $offset] um lies inside the gate bars at +-$gate_y um"
        }
        dict set tracks gate $net [to_grid $offset]
        if {$offset > 0} {
            set above [expr {max($above, $offset + $track / 2.0)}]
        } else {
            set below [expr {max($below, -$offset + $track / 2.0)}]
        }
    }
    foreach net $channel_nets {
        if {![dict exists $plan channel $net]} {
            fail "row $name has a source or drain on $net, which its track plan does not place"
        }
        set offset [dict get $plan channel $net]
        if {abs($offset) > $reach + 1e-6} {
            fail "row $name: the track of $net at [format %.3f $offset] um lies beyond the contact stripes' +-[format %.3f $reach] um"
        }
        dict set tracks channel $net [to_grid $offset]
    }
    set used [concat {*}[lmap kind {gate channel} {
        expr {[dict exists $tracks $kind] ? [dict values [dict get $tracks $kind]] : {}}
    }]]
    set used [lsort -real $used]
    foreach low [lrange $used 0 end-1] high [lrange $used 1 end] {
        if {$high - $low < $track + 0.14 - 1e-6} {
            fail "row $name: two of its tracks at $low and $high um are closer than [expr {$track + 0.14}] um"
        }
    }
    foreach side {below above} {
        if {[dict exists $plan $side]} {
            if {[dict get $plan $side] < [set $side] - 1e-6} {
                fail "row $name needs [format %.3f [set $side]] um $side its centre, more than the plan's [dict get $plan $side] um"
            }
            set $side [dict get $plan $side]
        }
    }
    return [list $tracks $below $above]
}

# Draw a row of equal transistor units, interdigitated in the given order,
# with every source, drain and gate tied to a metal 2 track that runs west to
# west_x (one place, or a dict of places by net). The order names a device
# for each unit from west to east, dummy for a dummy, and nets gives each
# device its drain, gate and source and the dummies their one net. A track
# plan (see planned_tracks) lets rows side by side share their tracks. Returns
# the row's outline and its tracks as {net y} pairs.
proc quise::layout::transistor_row {name device w l nf order nets x y west_x {plan {}}} {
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
    if {[llength $plan] == 0} {
        set tracks [row_tracks $name $geometry $gate_nets $channel_nets $track $pitch]
        set below [expr {max([dict get $geometry gate_y] + $track / 2.0, [dict get $geometry poly_half_height])}]
        set above $below
    } else {
        lassign [planned_tracks $name $geometry $gate_nets $channel_nets $plan $track $pitch] tracks below above
    }

    # Place the units
    set half [dict get $geometry diff_half_width]
    set step [expr {2 * $half + $unit_gap}]
    set unit [device_cell $device w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 1 viasrc 100 viadrn 100 viagate 100 poverlap 0 doverlap 1]
    set x0 [expr {$x + $half}]
    set y0 [expr {$y + $below}]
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
        paint_rect nwell [expr {$x - 0.18}] [expr {$y0 - $below - 0.2}] \
            [expr {$east + 0.18}] [expr {$y0 + $above + 0.2}]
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
    return [dict create outline [list $x $y $east [expr {$y0 + $above}]] \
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
    set track_y [dict get $tracks gate $gate]
    set bar_y [expr {$track_y > 0 ? [dict get $geometry gate_y] : -[dict get $geometry gate_y]}]
    foreach gate_x [dict get $geometry gates] {
        if {abs($track_y - $bar_y) > 1e-6} {
            segment m1 0.26 [expr {$x + $gate_x}] [expr {$y + $bar_y}] [expr {$x + $gate_x}] [expr {$y + $track_y}]
        }
        via via1 [expr {$x + $gate_x}] [expr {$y + $track_y}]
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

# MIM capacitor arrays

namespace eval quise::layout {
    # Offsets of a generated MIM unit from its capm rectangle, in microns,
    # as the kit's generator draws them: the top plate's inset, the bottom
    # plate's margin, and the metal-4 strip that brings the bottom plate up
    # at the unit's east edge (x from capm's east edge, y beyond capm)
    variable mim_models {
        cap_mim_m3_1 {
            plate_inset 0.195
            bottom_margin 0.2
            strip_west 1.16
            strip_east 1.64
            strip_overhang 0.14
            bottom_east 1.66
        }
    }

    # Routing track width and metal-4 spacing; the spacing is the one to
    # metal wider than 3 um (m4.5a), because every top plate is that wide
    variable mim_track 0.5
    variable mim_space 0.4

    # Keep capm this far inside the outline, so that other metal 3 kept
    # 0.4 um outside it is 1.34 um from capm (capm.11 in Magic's rules)
    variable mim_edge 0.94

    # Via 2 to capm, from Magic's rules (capm.8)
    variable mim_via2_space 0.1
}

# Check the model and the unit size, and return the unit's offsets
proc quise::layout::mim_unit {name model unit_w unit_l} {
    variable mim_models
    set device sky130_fd_pr__$model
    if {$model eq "cap_mim_m3_2"} {
        fail "MIM array $name: $device has its plates on m4 and m5, but the array\
            routes top plates on m4 over an m3 bottom plate; use cap_mim_m3_1"
    }
    if {![dict exists $mim_models $model]} {
        fail "MIM array $name: no MIM model '$model' (known: [dict keys $mim_models])"
    }
    if {[info commands ::sky130::${device}_defaults] eq ""} {
        fail "MIM array $name: Magic has no generator for $device; load the sky130A rc file"
    }
    set defaults [::sky130::${device}_defaults]

    # Refuse what the generator would clamp or draw off the grid
    foreach {side value} [list w $unit_w l $unit_l] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "MIM array $name: unit $side '$value' is not a positive length"
        }
        set smallest [dict get $defaults ${side}min]
        set largest [dict get $defaults ${side}max]
        if {$value < $smallest || $value > $largest} {
            fail "MIM array $name: unit $side = $value um is outside $device's\
                $smallest to $largest um"
        }
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            fail "MIM array $name: unit $side = $value um is not a multiple of 0.01 um,\
                so $device's plate edges would fall off the 5 nm grid"
        }
    }
    return [dict get $mim_models $model]
}

# Check a plan and return its nets in order of first use
proc quise::layout::mim_plan_nets {name plan bottom_net} {
    if {[llength $plan] == 0} {
        fail "MIM array $name: the plan is empty"
    }
    set columns [llength [lindex $plan 0]]
    if {$columns == 0} {
        fail "MIM array $name: the plan's first row has no units"
    }
    set nets {}
    set row_index 0
    foreach row $plan {
        if {[llength $row] != $columns} {
            fail "MIM array $name: plan row $row_index has [llength $row] units,\
                but row 0 has $columns"
        }
        foreach label $row {
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $label]} {
                fail "MIM array $name: plan label '$label' is not a net name"
            }
            if {$label eq $bottom_net} {
                fail "MIM array $name: plan label $label is the bottom net; use dummy"
            }
            if {$label ne "dummy" && $label ni $nets} {
                lappend nets $label
            }
        }
        incr row_index
    }
    if {[llength $nets] == 0} {
        fail "MIM array $name: the plan holds only dummies"
    }
    return $nets
}

# Work out the capm corners, the routing channels and the outline of an
# array. Channel k of the rows runs south of row k, channel j of the
# columns west of column j; both have one more channel than units.
proc quise::layout::mim_frame {unit w l rows columns x y} {
    variable mim_track
    variable mim_space
    variable mim_edge
    dict with unit {}

    set pitch_x [expr {$w + $strip_east + 2 * $mim_space + $mim_track - $plate_inset}]
    set pitch_y [expr {$l + 2 * $strip_overhang + 2 * $mim_space + $mim_track}]
    set first_x [expr {$x + max($mim_track + $mim_space - $plate_inset, $mim_edge)}]
    set first_y [expr {$y + max($mim_track + $mim_space + $strip_overhang, $mim_edge)}]

    # Place the capm corners
    set capm_x {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend capm_x [to_grid [expr {$first_x + $c * $pitch_x}]]
    }
    set capm_y {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend capm_y [to_grid [expr {$first_y + $r * $pitch_y}]]
    }

    # Place the tracks past each strip, at the outline on the west and south
    set track_x [list [to_grid $x]]
    foreach corner $capm_x {
        lappend track_x [to_grid [expr {$corner + $w + $strip_east + $mim_space}]]
    }
    set track_y [list [to_grid $y]]
    foreach corner $capm_y {
        lappend track_y [to_grid [expr {$corner + $l + $strip_overhang + $mim_space}]]
    }

    set east [to_grid [expr {[lindex $track_x end] + $mim_track}]]
    set north [to_grid [expr {[lindex $track_y end] + $mim_track}]]
    return [dict create w $w l $l rows $rows columns $columns \
        pitch [list [to_grid $pitch_x] [to_grid $pitch_y]] \
        capm_x $capm_x capm_y $capm_y track_x $track_x track_y $track_y \
        outline [list [to_grid $x] [to_grid $y] $east $north]]
}

# List the routing nodes next to one node. A node is a unit {u row column},
# the piece of a row channel beside one column {h channel column}, the
# piece of a column channel beside one row {v row channel}, or a crossing
# of two channels {x channel channel}.
proc quise::layout::mim_neighbours {node rows columns} {
    lassign $node kind i j
    set found {}
    switch -- $kind {
        u {
            lappend found [list h [expr {$i + 1}] $j] [list h $i $j] [list v $i $j]
        }
        h {
            lappend found [list x $i $j] [list x $i [expr {$j + 1}]]
            if {$i > 0} {lappend found [list u [expr {$i - 1}] $j]}
            if {$i < $rows} {lappend found [list u $i $j]}
        }
        v {
            lappend found [list x $i $j] [list x [expr {$i + 1}] $j]
            if {$j < $columns} {lappend found [list u $i $j]}
        }
        x {
            if {$j > 0} {lappend found [list h $i [expr {$j - 1}]]}
            if {$j < $columns} {lappend found [list h $i $j]}
            if {$i > 0} {lappend found [list v [expr {$i - 1}] $j]}
            if {$i < $rows} {lappend found [list v $i $j]}
        }
    }
    return $found
}

# Find the shortest free path from a net's tree to another of its units,
# or with goal edge to a channel piece of the edge column (0 for the west
# edge). Return the new nodes, or nothing when none can be reached.
proc quise::layout::mim_path {owners tree net goal rows columns {edge_column 0}} {
    set queue $tree
    foreach node $tree {
        set from($node) ""
    }
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set node [lindex $queue $head]
        foreach next [mim_neighbours $node $rows $columns] {
            if {[info exists from($next)]} {
                continue
            }
            set owner [expr {[dict exists $owners $next] ? [dict get $owners $next] : ""}]
            if {$owner ne "" && $owner ne $net} {
                continue
            }
            set from($next) $node
            lassign $next kind i j
            if {$goal eq "unit" && $kind eq "u" || $goal eq "edge" && $kind eq "v" && $j == $edge_column} {
                set path {}
                for {set step $next} {$step ni $tree} {set step $from($step)} {
                    lappend path $step
                }
                return $path
            }
            lappend queue $next
        }
    }
    return {}
}

# Route the nets in one order, each as a tree that reaches the edge column.
# Return the owner of every node, or the net that found no path.
proc quise::layout::mim_route_order {plan order {edge_column 0}} {
    set rows [llength $plan]
    set columns [llength [lindex $plan 0]]
    set owners {}
    set units {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set label [lindex $plan $r $c]
            dict set owners [list u $r $c] $label
            dict lappend units $label [list u $r $c]
        }
    }

    foreach net $order {
        set tree [lrange [dict get $units $net] 0 0]
        set remaining [expr {[llength [dict get $units $net]] - 1}]
        while {$remaining > 0} {
            set path [mim_path $owners $tree $net unit $rows $columns]
            if {[llength $path] == 0} {
                return [list {} $net]
            }
            incr remaining -1
            lappend tree {*}$path
        }
        if {[llength [lsearch -all -regexp $tree "^v \\d+ $edge_column\$"]] == 0} {
            set path [mim_path $owners $tree $net edge $rows $columns $edge_column]
            if {[llength $path] == 0} {
                return [list {} $net]
            }
            lappend tree {*}$path
        }
        foreach node $tree {
            dict set owners $node $net
        }
    }
    return [list $owners ""]
}

# List every order of some items
proc quise::layout::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set orders {}
    foreach item $items {
        foreach rest [permutations [lsearch -all -inline -exact -not $items $item]] {
            lappend orders [concat [list $item] $rest]
        }
    }
    return $orders
}

# Route every net on metal 4, trying other net orders when one blocks
proc quise::layout::mim_route {name plan nets {edge_column 0}} {
    set orders [expr {[llength $nets] <= 4 ? [permutations $nets] : [list $nets]}]
    foreach order $orders {
        lassign [mim_route_order $plan $order $edge_column] owners blocked
        if {$blocked eq ""} {
            return $owners
        }
    }
    fail "MIM array $name: net $blocked finds no free metal-4 path between its units\
        and to the routed edge, one net to a channel piece; rearrange the plan"
}

# Return the metal-4 rectangle of a channel piece or crossing. A piece
# stops short of a crossing that another net owns or nobody uses.
proc quise::layout::mim_piece {frame owners node} {
    variable mim_track
    variable mim_space
    lassign $node kind i j
    set track_x [dict get $frame track_x]
    set track_y [dict get $frame track_y]
    set net [dict get $owners $node]
    foreach end {0 1} {
        set crossing [expr {$kind eq "h" ? [list x $i [expr {$j + $end}]] : [list x [expr {$i + $end}] $j]}]
        set joined [expr {[dict exists $owners $crossing] && [dict get $owners $crossing] eq $net}]
        set trim($end) [expr {$joined ? 0 : $mim_space}]
    }
    switch -- $kind {
        h {
            set y1 [lindex $track_y $i]
            set rect [list [expr {[lindex $track_x $j] + $mim_track + $trim(0)}] $y1 \
                [expr {[lindex $track_x [expr {$j + 1}]] - $trim(1)}] [expr {$y1 + $mim_track}]]
        }
        v {
            set x1 [lindex $track_x $j]
            set rect [list $x1 [expr {[lindex $track_y $i] + $mim_track + $trim(0)}] \
                [expr {$x1 + $mim_track}] [expr {[lindex $track_y [expr {$i + 1}]] - $trim(1)}]]
        }
        x {
            set x1 [lindex $track_x $j]
            set y1 [lindex $track_y $i]
            set rect [list $x1 $y1 [expr {$x1 + $mim_track}] [expr {$y1 + $mim_track}]]
        }
    }
    return [lmap value $rect {to_grid $value}]
}

# Join a unit's top plate to each channel piece of its net beside it, or
# tie a dummy's top plate to its own bottom-plate strip
proc quise::layout::mim_stubs {frame unit owners r c} {
    variable mim_track
    dict with unit {}
    set w [dict get $frame w]
    set l [dict get $frame l]
    set x1 [lindex [dict get $frame capm_x] $c]
    set y1 [lindex [dict get $frame capm_y] $r]
    set middle_x [expr {$x1 + $w / 2.0}]
    set middle_y [expr {$y1 + $l / 2.0}]
    set net [dict get $owners [list u $r $c]]
    if {$net eq "dummy"} {
        segment m4 $mim_track [expr {$x1 + $w - $plate_inset - $mim_track}] $middle_y \
            [expr {$x1 + $w + ($strip_west + $strip_east) / 2.0}] $middle_y
        return
    }

    # Reach into the plate by one track width
    set plate_south [expr {$y1 + $plate_inset + $mim_track}]
    set plate_north [expr {$y1 + $l - $plate_inset - $mim_track}]
    set plate_west [expr {$x1 + $plate_inset + $mim_track}]
    foreach node [mim_neighbours [list u $r $c] [dict get $frame rows] [dict get $frame columns]] {
        if {![dict exists $owners $node] || [dict get $owners $node] ne $net} {
            continue
        }
        lassign [mim_piece $frame $owners $node] px1 py1 px2 py2
        lassign $node kind i j
        if {$kind eq "v"} {
            segment m4 $mim_track $px1 $middle_y $plate_west $middle_y
        } elseif {$i == $r} {
            segment m4 $mim_track $middle_x $py1 $middle_x $plate_south
        } else {
            segment m4 $mim_track $middle_x $plate_north $middle_x $py2
        }
    }
}

# Fill the bottom-plate metal 3 between the units' own plates, so that it
# covers the outline without painting over any capm
proc quise::layout::mim_bottom_sheet {frame unit} {
    dict with unit {}
    lassign [dict get $frame outline] x1 y1 x2 y2
    set w [dict get $frame w]
    set l [dict get $frame l]
    set overlap 0.05
    set west $x1
    foreach corner [dict get $frame capm_x] {
        paint_rect m3 $west $y1 [expr {$corner - $bottom_margin + $overlap}] $y2
        set west [expr {$corner + $w + $bottom_east - $overlap}]
    }
    paint_rect m3 $west $y1 $x2 $y2
    set south $y1
    foreach corner [dict get $frame capm_y] {
        paint_rect m3 $x1 $south $x2 [expr {$corner - $bottom_margin + $overlap}]
        set south [expr {$corner + $l + $bottom_margin - $overlap}]
    }
    paint_rect m3 $x1 $south $x2 $y2
}

# Draw an array of equal MIM units into the edit cell. The plan lists rows
# from south to north, each a list of top-plate nets or dummy, one for each
# column; a dummy's top plate goes to the bottom net. Return the unit cell,
# the outline, the pitch, a metal-4 landing for each top net at the routed
# edge (west or east), a metal-3 via-2 region at the west edge for the
# bottom net, and the unit counts.
proc quise::layout::mim_array {name model unit_w unit_l plan x y bottom_net {edge west}} {
    variable mim_via2_space
    set unit [mim_unit $name $model $unit_w $unit_l]
    set nets [mim_plan_nets $name $plan $bottom_net]
    foreach value [list $x $y] {
        if {![string is double -strict $value]} {
            fail "MIM array $name: corner '$x $y' is not a point in microns"
        }
    }
    set rows [llength $plan]
    set columns [llength [lindex $plan 0]]
    if {$edge ni {west east}} {
        fail "MIM array $name: edge '$edge' is neither west nor east"
    }
    set edge_column [expr {$edge eq "west" ? 0 : $columns}]
    set frame [mim_frame $unit $unit_w $unit_l $rows $columns $x $y]
    set owners [mim_route $name $plan $nets $edge_column]

    # Place the units by their centres, which the generator puts midway
    # across the bottom plate and its strip
    set cell [device_cell sky130_fd_pr__$model w $unit_w l $unit_l nx 1 ny 1]
    set offset_x [expr {($unit_w + [dict get $unit bottom_east] - [dict get $unit bottom_margin]) / 2.0}]
    set instances {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set centre_x [expr {[lindex [dict get $frame capm_x] $c] + $offset_x}]
            set centre_y [expr {[lindex [dict get $frame capm_y] $r] + $unit_l / 2.0}]
            lappend instances [place $cell ${name}_${r}_$c $centre_x $centre_y]
        }
    }

    # Paint the channel pieces, then the stubs and the bottom plate
    set top {}
    dict for {node net} $owners {
        lassign $node kind i j
        if {$kind eq "u"} {
            continue
        }
        set rect [mim_piece $frame $owners $node]
        paint_rect m4 {*}$rect
        if {$kind eq "v" && $j == $edge_column && ![dict exists $top $net]} {
            dict set top $net $rect
        }
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            mim_stubs $frame $unit $owners $r $c
        }
    }
    mim_bottom_sheet $frame $unit

    # Count the units of each net
    set units {}
    foreach net [concat $nets dummy] {
        dict set units $net [llength [lsearch -all -exact [concat {*}$plan] $net]]
    }
    lassign [dict get $frame outline] x1 y1 x2 y2
    set via2_east [expr {[lindex [dict get $frame capm_x] 0] - $mim_via2_space}]
    return [dict create cell $cell instances $instances \
        outline [dict get $frame outline] pitch [dict get $frame pitch] \
        top $top bottom [dict create $bottom_net [list $x1 $y1 [to_grid $via2_east] $y2]] \
        units $units capm_x [dict get $frame capm_x] capm_y [dict get $frame capm_y]]
}

# Resistor groups

namespace eval quise::layout {
    variable resistor_models {
        xhigh_po_0p35 xhigh_po_0p69 xhigh_po_1p41 xhigh_po_2p85 xhigh_po_5p73
    }

    # Routing widths in microns. A bridge is as wide as the short side of a
    # via1 pad, so bridge lanes pack at that width plus the m2 spacing.
    variable resistor_track 0.3
    variable resistor_stub 0.26
    variable resistor_bridge 0.26
    variable resistor_bridge_pitch 0.4
    variable m2_spacing 0.14

    # Distance from a group's outline to the centre of its nearest track:
    # half a track plus the m2 spacing to the bridges inside the pads
    variable resistor_lane_clearance 0.3
}

# Split a resistor into the fewest equal segments no longer than a limit.
# Lengths are rounded to 0.01 um. The generator centres each segment on its
# origin, so a length off that grid would be drawn 0.005 um longer.
proc quise::layout::resistor_segments {length longest} {
    foreach {what value} [list length $length "longest segment" $longest] {
        if {![string is double -strict $value] || $value <= 0} {
            fail "resistor $what '$value' is not a positive length in um"
        }
    }
    set limit [expr {floor($longest * 100.0 + 1e-6) / 100.0}]
    if {$limit <= 0} {
        fail "resistor longest segment $longest um is below the 0.01 um grid"
    }
    set count [expr {int(ceil($length / $limit - 1e-9))}]
    set segment_length [format %.2f [expr {round(double($length) / $count * 100.0) / 100.0}]]
    return [list $count $segment_length]
}

# Check a group's model and segment length against the kit's generator and
# return the device and its width
proc quise::layout::resistor_device {name model segment_length} {
    variable resistor_models
    if {$model ni $resistor_models} {
        fail "resistor group $name: model '$model' is not one of [join $resistor_models {, }]"
    }
    set device sky130_fd_pr__res_$model
    if {[info commands ::sky130::${device}_defaults] eq ""} {
        fail "Magic has no generator for $device; load the sky130A rc file"
    }
    set defaults [::sky130::${device}_defaults]
    set lmin [dict get $defaults lmin]
    if {![string is double -strict $segment_length]} {
        fail "resistor group $name: segment length '$segment_length' of $device is not a number"
    }
    if {$segment_length < $lmin} {
        fail "resistor group $name: segment length $segment_length um is below the $lmin um minimum of $device"
    }
    if {abs($segment_length * 100.0 - round($segment_length * 100.0)) > 1e-6} {
        fail "resistor group $name: segment length $segment_length um of $device is off the 0.01 um grid"
    }
    return [list $device [dict get $defaults w]]
}

# Make one generator array of equal segments. The generator draws a wrong
# array when Magic's units are set to microns, so it runs in the default
# units. Equal parameters give the same cell again.
proc quise::layout::resistor_array {device width segment_length count} {
    set saved_units [units]
    units default
    set cell [device_cell $device w $width l $segment_length nx $count \
        guard 0 snake 0 dummy 0 full_metal 1 vias 1]
    units {*}$saved_units
    return $cell
}

# Return the width and height of a group's outline before it is drawn, so
# that the tracks above it can be placed
proc quise::layout::resistor_outline {name model segment_length count} {
    lassign [resistor_device $name $model $segment_length] device width
    if {![string is integer -strict $count] || $count < 3} {
        fail "resistor group $name: $count segments cannot hold two dummies and a resistor"
    }
    set cell [resistor_array $device $width $segment_length $count]
    lassign [dict get [resistor_pads $cell $count 0 0] outline] - - x2 y2
    return [list $x2 $y2]
}

# Work out the series joins and the terminals of a group from its order.
# Each resistor starts at the bottom of its westmost segment and turns at
# the top and the bottom in turn.
proc quise::layout::resistor_plan {name order ends} {
    if {[llength $order] == 0} {
        fail "resistor group $name has no segments"
    }
    if {[lindex $order 0] ne "dummy" || [lindex $order end] ne "dummy"} {
        fail "resistor group $name must start and end with a dummy segment, not '$order'"
    }
    set segments {}
    set index 0
    foreach label $order {
        if {![dict exists $ends $label]} {
            fail "resistor group $name: segment label '$label' has no ends"
        }
        dict lappend segments $label $index
        incr index
    }
    set labels [lsearch -all -inline -not -exact [dict keys $segments] dummy]
    if {[llength $labels] == 0} {
        fail "resistor group $name has no resistor, only dummies"
    }
    set dummy_net [dict get $ends dummy]
    if {[llength $dummy_net] != 1} {
        fail "resistor group $name: the dummies need one net, not '$dummy_net'"
    }

    set joins {}
    set terminals {}
    foreach label $labels {
        set nets [dict get $ends $label]
        if {[llength $nets] != 2} {
            fail "resistor group $name: resistor $label needs ends {net_a net_b}, not '$nets'"
        }
        set chain [dict get $segments $label]
        lappend terminals [list [lindex $nets 0] below [lindex $chain 0]]
        set side above
        foreach from [lrange $chain 0 end-1] to [lrange $chain 1 end] {
            lappend joins [list $label $side $from $to]
            set side [expr {$side eq "above" ? "below" : "above"}]
        }
        lappend terminals [list [lindex $nets 1] $side [lindex $chain end]]
    }
    return [dict create joins $joins terminals $terminals \
        dummies [dict get $segments dummy] dummy_net $dummy_net]
}

# Read the outline, pads and pitch of a generated resistor array from its
# own paint, in the coordinates it will have when its outline starts at
# (x, y). The pads are the m1 over the end contacts.
proc quise::layout::resistor_pads {cell count x y} {
    set saved_units [units]
    units microns
    pushstack $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set pads {}
    foreach side {above below} low [list 0 $y1] high [list $y2 0] {
        box values ${x1}um ${low}um ${x2}um ${high}um
        select clear
        select area m1,viali
        lassign [select bbox] west bottom east top
        dict set pads $side [list $bottom $top]
    }

    # Take the first pad alone, because no other pad starts within the
    # mean pitch of the array
    box values ${west}um 0um [expr {$west + ($east - $west) / $count}]um ${y2}um
    select clear
    select area m1,viali
    lassign [select bbox] first_west - first_east
    select clear
    popstack
    units {*}$saved_units

    lassign [dict get $pads above] above_bottom
    lassign [dict get $pads below] - below_top
    if {$above_bottom <= 0 || $below_top >= 0} {
        fail "generated cell $cell has no m1 over the contacts at both ends"
    }
    set width [expr {$first_east - $first_west}]
    set pitch [expr {($east - $west - $width) / ($count - 1)}]
    set origin_x [expr {$x - $x1}]
    set origin_y [expr {$y - $y1}]
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        lappend centres [to_grid [expr {$origin_x + $first_west + $width / 2.0 + $k * $pitch}]]
    }
    dict for {side span} $pads {
        dict set pads $side [lmap value $span {to_grid [expr {$origin_y + $value}]}]
    }
    return [dict create origin [list $origin_x $origin_y] \
        outline [lmap value [list $x $y [expr {$origin_x + $x2}] [expr {$origin_y + $y2}]] {to_grid $value}] \
        pitch [to_grid $pitch] pad_width [to_grid $width] centres $centres pads $pads]
}

# Join two segments of one resistor at one end: with m1 across the gap
# between neighbours, otherwise with an m2 bridge in the resistor's lane
proc quise::layout::resistor_join {geometry lane side from to} {
    variable resistor_bridge
    variable resistor_bridge_pitch
    set centres [dict get $geometry centres]
    set half [expr {[dict get $geometry pad_width] / 2.0}]
    lassign [dict get $geometry pads $side] bottom top
    set from_x [lindex $centres $from]
    set to_x [lindex $centres $to]
    if {$to == $from + 1} {
        paint_rect m1 [expr {$from_x + $half}] $bottom [expr {$to_x - $half}] $top
        return
    }

    # Fill the lanes from the pad's outer edge inwards
    set offset [expr {$resistor_bridge / 2.0 + $lane * $resistor_bridge_pitch}]
    set lane_y [expr {$side eq "above" ? $top - $offset : $bottom + $offset}]
    via via1 $from_x $lane_y
    via via1 $to_x $lane_y
    segment m2 $resistor_bridge $from_x $lane_y $to_x $lane_y
}

# Run one pad out to its net's m2 track, which comes from the west
proc quise::layout::resistor_stub {geometry side index track_y west_x} {
    variable resistor_stub
    variable resistor_track
    set pad_x [lindex [dict get $geometry centres] $index]
    lassign [dict get $geometry pads $side] bottom top
    set edge [expr {$side eq "above" ? $top : $bottom}]
    segment m1 $resistor_stub $pad_x $edge $pad_x $track_y
    via via1 $pad_x $track_y
    segment m2 $resistor_track $west_x $track_y $pad_x $track_y
}

# Find the track of every terminal and every dummy and refuse a missing,
# crowded or too close one. Returns the terminals as {net side index y}.
proc quise::layout::resistor_terminals {name plan geometry lanes} {
    variable resistor_lane_clearance
    variable resistor_track
    variable m2_spacing
    foreach side [dict keys $lanes] {
        if {$side ni {above below}} {
            fail "resistor group $name: lanes side '$side' is neither above nor below"
        }
    }

    # Tie each dummy from its bottom pad, or from its top pad when its net
    # has no track below
    set terminals [dict get $plan terminals]
    set dummy_net [dict get $plan dummy_net]
    set dummy_side [expr {[dict exists $lanes below $dummy_net] ? "below" : "above"}]
    foreach index [dict get $plan dummies] {
        lappend terminals [list $dummy_net $dummy_side $index]
    }

    lassign [dict get $geometry outline] x1 y1 x2 y2
    set found {}
    set used {}
    foreach terminal $terminals {
        lassign $terminal net side index
        if {![dict exists $lanes $side $net]} {
            fail "resistor group $name: net $net has no track $side the group"
        }
        set track_y [dict get $lanes $side $net]
        set reach [expr {$side eq "above" ? $track_y - $y2 : $y1 - $track_y}]
        if {$reach < $resistor_lane_clearance - 1e-6} {
            fail "resistor group $name: track of net $net $side at y = $track_y um is closer\
                than $resistor_lane_clearance um to the group"
        }
        lappend found [list $net $side $index $track_y]
        dict set used $side $net $track_y
    }

    # Keep the tracks in use on each side apart
    set pitch [expr {$resistor_track + $m2_spacing}]
    dict for {side tracks} $used {
        set sorted [lsort -real -stride 2 -index 1 $tracks]
        foreach {net y} [lrange $sorted 0 end-2] {next next_y} [lrange $sorted 2 end] {
            if {$next_y - $y < $pitch - 1e-6} {
                fail "resistor group $name: tracks of $net and $next $side are closer than $pitch um"
            }
        }
    }
    return $found
}

# Give a bridge lane to each resistor that bridges over others and refuse
# more lanes than the pads hold
proc quise::layout::resistor_lanes {name device plan geometry} {
    variable resistor_bridge
    variable resistor_bridge_pitch
    set lane_of {}
    foreach join [dict get $plan joins] {
        lassign $join label side from to
        if {$to != $from + 1 && ![dict exists $lane_of $label]} {
            dict set lane_of $label [dict size $lane_of]
        }
    }
    lassign [dict get $geometry pads above] bottom top
    set room [expr {int(($top - $bottom - $resistor_bridge) / $resistor_bridge_pitch + 1e-6) + 1}]
    if {[dict size $lane_of] > $room} {
        fail "resistor group $name: [dict size $lane_of] resistors need bridge lanes,\
            but the pads of $device hold $room"
    }
    return $lane_of
}

# Draw a group of xhigh_po segments from west to east as one generator
# array, join each resistor's segments in series and run every terminal
# and one pad of every dummy to its m2 track
proc quise::layout::resistor_group {name model segment_length order ends x y lanes west_x} {
    variable resistor_stub
    variable resistor_lane_clearance

    lassign [resistor_device $name $model $segment_length] device width
    set plan [resistor_plan $name $order $ends]
    foreach net [lsort -unique [concat {*}[dict values $ends]]] {
        if {[string is double -strict $west_x] || [dict exists $west_x $net]} {
            if {[west_end $west_x $net] > $x} {
                fail "resistor group $name: the track of $net starts at x = [west_end $west_x $net] um,\
                    east of the group's west edge at $x um"
            }
        }
    }

    # Make the array and read its pads
    set count [llength $order]
    set cell [resistor_array $device $width $segment_length $count]
    set geometry [resistor_pads $cell $count $x $y]
    set terminals [resistor_terminals $name $plan $geometry $lanes]

    set lane_of [resistor_lanes $name $device $plan $geometry]

    # Place the array and join the segments
    lassign [dict get $geometry origin] origin_x origin_y
    set instance [place $cell ${name}_segments $origin_x $origin_y]
    foreach join [dict get $plan joins] {
        lassign $join label side from to
        set lane [expr {[dict exists $lane_of $label] ? [dict get $lane_of $label] : 0}]
        resistor_join $geometry $lane $side $from $to
    }

    # Short every dummy along its body
    set half [expr {$resistor_stub / 2.0}]
    set body_bottom [lindex [dict get $geometry pads below] 1]
    set body_top [lindex [dict get $geometry pads above] 0]
    foreach index [dict get $plan dummies] {
        set centre [lindex [dict get $geometry centres] $index]
        paint_rect m1 [expr {$centre - $half}] $body_bottom [expr {$centre + $half}] $body_top
    }

    # Run the terminals out to their tracks
    set tracks {}
    foreach terminal $terminals {
        lassign $terminal net side index track_y
        resistor_stub $geometry $side $index $track_y [west_end $west_x $net]
        set pad_x [lindex [dict get $geometry centres] $index]
        if {![dict exists $tracks $side $net] || [lindex [dict get $tracks $side $net] 1] < $pad_x} {
            dict set tracks $side $net [list $track_y $pad_x]
        }
    }
    say "resistor group $name: $count segments of $device, l = $segment_length um,\
        [dict size $lane_of] bridge lanes, instance $instance"
    return [dict create cell $cell instance $instance \
        outline [dict get $geometry outline] pitch [dict get $geometry pitch] \
        centres [dict get $geometry centres] pads [dict get $geometry pads] \
        tracks $tracks clearance $resistor_lane_clearance]
}
