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
    set segment_length [format %.2f [expr {round($length / $count * 100.0) / 100.0}]]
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
    if {$west_x > $x} {
        fail "resistor group $name: its tracks start at x = $west_x um, east of its west edge at $x um"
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
        resistor_stub $geometry $side $index $track_y $west_x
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
