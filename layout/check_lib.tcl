# Layout check library

namespace eval quise::check {
    namespace export *
    variable name check
    variable problems {}
    variable micron

    # Line forms of a Magic layout file
    variable line_forms {
        {^magic$}
        {^tech \S+$}
        {^magscale \d+ \d+$}
        {^timestamp -?\d+$}
        {^<< [A-Za-z0-9_]+ >>$}
        {^rect -?\d+ -?\d+ -?\d+ -?\d+$}
        {^tri -?\d+ -?\d+ -?\d+ -?\d+ [nsew]+$}
        {^use \S+ +\S+( \S+)?$}
        {^array -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$}
        {^transform -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ -?\d+$}
        {^box -?\d+ -?\d+ -?\d+ -?\d+$}
        {^rlabel \S+ (s )?-?\d+ -?\d+ -?\d+ -?\d+ -?\d+ \S.*$}
        {^flabel \S+ (s )?-?\d+ -?\d+ -?\d+ -?\d+ -?\d+ \S+ -?\d+ -?\d+ -?\d+ -?\d+ \S.*$}
        {^port \d+ \S+( \S+)*$}
        {^string \S+ .*$}
    }

    # Device classes of a sky130A extraction and their fewest terminals
    variable device_classes {msubckt 3 rsubckt 3 csubckt 2}

    # Device kinds as extraction class and model pattern
    variable kinds {
        pfet {msubckt *pfet*}
        nfet {msubckt *nfet*}
        xhigh_po {rsubckt *xhigh_po*}
        mim {csubckt *cap_mim_m3_1*}
    }

    # Devices within this distance in y stand at one height, in microns
    variable level 0.1
}

proc quise::check::say {message} {
    variable name
    puts stdout "$name: $message"
    flush stdout
}

# Record a problem and go on with the other checks
proc quise::check::problem {message} {
    variable problems
    lappend problems $message
    say "FAIL: $message"
}

proc quise::check::um {value} {
    variable micron
    return [format %.3f [expr {$value * $micron}]]
}

# Read a Magic layout file and refuse any line that is not one of its forms
proc quise::check::read_layout_text {path} {
    variable line_forms
    if {![file exists $path]} {
        error "layout $path does not exist"
    }
    if {[catch {open $path r} channel]} {
        error "layout $path cannot be read: $channel"
    }
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    if {[lindex $lines 0] ne "magic"} {
        error "layout $path does not start with the line 'magic'"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "layout $path does not end with '<< end >>'; it may be cut short"
    }
    set number 0
    set uses {}
    foreach line $lines {
        incr number
        set known 0
        foreach form $line_forms {
            if {[regexp $form $line]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "layout $path line $number does not read as Magic layout: '[string range $line 0 60]'"
        }
        if {[regexp {^use (\S+) +\S+(?: (\S+))?$} $line -> child folder]} {
            lappend uses [list [file tail $child] $folder]
        }
    }
    return [lsort -unique $uses]
}

# Read a layout and every subcell below it. Magic reads a subcell from the
# folder its use line names, even when a copy sits beside the parent, so
# the text is read from there too.
proc quise::check::read_layout_tree {path} {
    set seen {}
    set queue [lmap use [read_layout_text $path] {concat $use [list $path]}]
    while {[llength $queue] > 0} {
        set queue [lassign $queue use]
        lassign $use child folder parent
        if {$child in $seen} continue
        lappend seen $child
        set child_path [file join [file dirname $parent] $folder $child.mag]
        if {![file exists $child_path]} {
            error "subcell $child of $path has no layout at $child_path"
        }
        foreach grandchild [read_layout_text $child_path] {
            lappend queue [concat $grandchild [list $child_path]]
        }
    }
    return $seen
}

# Flatten and extract the cell in a work folder
proc quise::check::extract_flat {path work} {
    variable name
    set folder [file dirname [file normalize $path]]
    set cell [file rootname [file tail $path]]
    path search [concat $folder [path search]]
    load [file join $folder $cell]
    if {[cellname list self] ne $cell} {
        error "Magic did not load $cell from $path"
    }
    set flat ${name}_flat
    flatten $flat
    load $flat

    # Write into the work folder only, never beside the layout
    save [file join $work $flat]
    set here [pwd]
    cd $work
    extract no all
    extract all
    cd $here
    return [list [file join $work $flat.mag] [file join $work $flat.ext]]
}

# Read the devices and the substrate node of a flat extraction. A device
# keeps its first terminal as its gate and the others as its channel; for a
# resistor these are its body and its two ends, for a MIM capacitor its top
# and bottom plates.
proc quise::check::read_devices {path} {
    variable device_classes
    if {![file exists $path]} {
        error "Magic wrote no extraction at $path"
    }
    set channel [open $path r]
    set devices {}
    set substrate ""
    foreach line [split [read $channel] "\n"] {
        switch -- [lindex $line 0] {
            device {
                lassign $line - class model
                if {![dict exists $device_classes $class]} {
                    close $channel
                    error "device class $class in $path is not one this check reads: $line"
                }
                set fields [lrange $line 3 end]
                lassign $fields x y
                set rest [lrange $fields 4 end]
                while {[llength $rest] > 0 && [string match *=* [lindex $rest 0]]} {
                    set rest [lrange $rest 1 end]
                }
                set body [lindex $rest 0]
                set terminals {}
                foreach {node length attributes} [lrange $rest 1 end] {
                    lappend terminals $node
                }
                if {[llength $terminals] < [dict get $device_classes $class]} {
                    close $channel
                    error "device line in $path has [llength $terminals] terminals: $line"
                }
                lappend devices [dict create class $class model $model x $x y $y body $body \
                    gate [lindex $terminals 0] channel [lrange $terminals 1 end]]
            }
            substrate {
                set substrate [lindex $line 1]
            }
        }
    }
    close $channel
    return [list $devices $substrate]
}

# Read the rectangles of some layers from a flat Magic layout
proc quise::check::read_rects {path layers} {
    set channel [open $path r]
    set rects {}
    set inside 0
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set inside [expr {$layer in $layers}]
        } elseif {$inside && [lindex $line 0] eq "rect"} {
            lappend rects [lrange $line 1 4]
        }
    }
    close $channel
    return $rects
}

# Tell whether a point lies on any of the rectangles
proc quise::check::on_rects {rects x y} {
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return 1
        }
    }
    return 0
}

# Return the first point that can be reached from outside without crossing
# any of the rectangles, or an empty list when every point is enclosed.
# The plane is cut on the rectangles' edges and flooded cell by cell, with
# diagonal steps, so two pieces that meet only at a corner leave a gap.
proc quise::check::first_open_point {rects points} {
    set xs {}
    set ys {}
    foreach rect [concat $rects [lmap point $points {concat $point $point}]] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 10}] $xs [expr {[lindex $xs end] + 10}]]
    set ys [concat [expr {[lindex $ys 0] - 10}] $ys [expr {[lindex $ys end] + 10}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]

    # Mark the cells that the rectangles cover
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [lsearch -sorted -integer $xs $x1]
        set i2 [lsearch -sorted -integer $xs $x2]
        set j1 [lsearch -sorted -integer $ys $y1]
        set j2 [lsearch -sorted -integer $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {
                set covered($i,$j) 1
            }
        }
    }

    # Flood from the outer corner
    set reached(0,0) 1
    set queue {{0 0}}
    set head 0
    while {$head < [llength $queue]} {
        lassign [lindex $queue $head] i j
        incr head
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} continue
            if {[info exists covered($a,$b)] || [info exists reached($a,$b)]} continue
            set reached($a,$b) 1
            lappend queue [list $a $b]
        }
    }

    foreach point $points {
        lassign $point x y
        set i [lsearch -bisect -integer $xs $x]
        set j [lsearch -bisect -integer $ys $y]
        if {[info exists reached($i,$j)]} {
            return $point
        }
    }
    return {}
}

# Give the one net of a shorted device, or an empty string. A transistor is
# shorted when gate, source and drain are one node, a resistor when its two
# ends are.
proc quise::check::tied_net {device} {
    set nodes [dict get $device channel]
    if {[dict get $device class] ne "rsubckt"} {
        lappend nodes [dict get $device gate]
    }
    if {[llength [lsort -unique $nodes]] == 1} {
        return [lindex $nodes 0]
    }
    return ""
}

proc quise::check::shorted {device} {
    return [expr {[tied_net $device] ne ""}]
}

# Count a finding by its text and keep the place where it was first seen
proc quise::check::tally {name text x y} {
    upvar 1 $name findings
    if {[dict exists $findings $text]} {
        dict with findings $text {incr count}
    } else {
        dict set findings $text [dict create count 1 x $x y $y]
    }
}

# Check that the dummies ring the active devices of an array. A group name
# goes into every message after the kind of problem.
proc quise::check::check_dummies {devices {group ""}} {
    variable micron
    set lead [expr {$group eq "" ? "" : "$group, "}]

    # Sort the fingers into rows, which lie microns apart
    foreach device $devices {
        dict lappend by_y [dict get $device y] $device
    }
    set rows {}
    set last ""
    set apart [expr {round(0.5 / $micron)}]
    foreach y [lsort -integer [dict keys $by_y]] {
        if {$last eq "" || $y - $last > $apart} {
            lappend rows [dict get $by_y $y]
        } else {
            lset rows end [concat [lindex $rows end] [dict get $by_y $y]]
        }
        set last $y
    }
    if {[llength $rows] < 3} {
        problem "dummy missing: ${lead}there are [llength $rows] rows of devices, too few for a dummy row above and below the active rows"
    }

    # Find the columns that hold dummies in the active rows
    set xs [lsort -integer -unique [lmap device $devices {dict get $device x}]]
    foreach x $xs {
        set dummy_column($x) 1
    }
    foreach row [lrange $rows 1 end-1] {
        foreach device $row {
            if {![shorted $device]} {
                set dummy_column([dict get $device x]) 0
            }
        }
    }
    set first_x [lindex $xs 0]
    set last_x [lindex $xs end]

    set findings {}
    set dummies 0
    set index 0
    foreach row $rows {
        set outer [expr {$index == 0 || $index == [llength $rows] - 1}]
        if {$index == 0} {
            set where "the bottom dummy row"
        } elseif {$outer} {
            set where "the top dummy row"
        } else {
            set where "active row $index"
        }
        set row_y [dict get [lindex $row 0] y]
        set here {}
        foreach device $row {
            dict set here [dict get $device x] $device
        }

        # Find holes in the row
        foreach x $xs {
            if {[dict exists $here $x]} continue
            if {$outer || $dummy_column($x) || $x == $first_x || $x == $last_x} {
                tally findings "dummy missing: $lead$where has no device" $x $row_y
            } else {
                tally findings "device missing: $lead$where has no device" $x $row_y
            }
        }

        # Check that the edge devices are dummies tied to vdd
        set present [lsort -integer [dict keys $here]]
        foreach x $present {
            if {!$outer && $x != [lindex $present 0] && $x != [lindex $present end]} {
                continue
            }
            set device [dict get $here $x]
            set gate [dict get $device gate]
            if {![shorted $device]} {
                tally findings "dummy missing: $lead$where has a device with its gate on $gate where a dummy belongs" $x $row_y
            } elseif {$gate ne "vdd"} {
                tally findings "dummy not tied to vdd: $lead$where has a dummy on $gate" $x $row_y
            } else {
                incr dummies
            }
        }
        incr index
    }

    dict for {text place} $findings {
        dict with place {
            set fingers [expr {$count == 1 ? "1 finger" : "$count fingers"}]
            problem "$text ($fingers, the first at ([um $x], [um $y]) um)"
        }
    }
    return [list [llength $rows] $dummies]
}

# Check that both inputs drive devices
proc quise::check::check_inputs {devices {group ""}} {
    set within [expr {$group eq "" ? "" : " in the $group"}]
    set gates [lmap device $devices {dict get $device gate}]
    foreach net {inp inn} {
        if {$net ni $gates} {
            problem "no device has its gate on $net$within"
        }
    }
}

# Keep the devices of one kind
proc quise::check::of_kind {devices kind} {
    variable kinds
    lassign [dict get $kinds $kind] class pattern
    set kept {}
    foreach device $devices {
        if {[dict get $device class] eq $class && [string match $pattern [dict get $device model]]} {
            lappend kept $device
        }
    }
    return $kept
}

# Join resistor segments in series through their unlabelled nodes, which
# Magic names after a point on them ending in '#'. Returns each chain as
# {resistor indices} {labelled nets it reaches}.
proc quise::check::chains {resistors} {
    set by_node {}
    set index 0
    foreach resistor $resistors {
        foreach node [lsort -unique [dict get $resistor channel]] {
            dict lappend by_node $node $index
        }
        incr index
    }
    set chains {}
    for {set start 0} {$start < [llength $resistors]} {incr start} {
        if {[info exists chained($start)]} continue
        set chained($start) 1
        set members {}
        set nets {}
        set queue [list $start]
        while {[llength $queue] > 0} {
            set queue [lassign $queue member]
            lappend members $member
            foreach node [dict get [lindex $resistors $member] channel] {
                if {![string match *# $node]} {
                    lappend nets $node
                    continue
                }
                foreach other [dict get $by_node $node] {
                    if {![info exists chained($other)]} {
                        set chained($other) 1
                        lappend queue $other
                    }
                }
            }
        }
        lappend chains [list $members [lsort -unique $nets]]
    }
    return $chains
}

# Find the active devices of a group: the devices of its kind on its gate
# nets, and on one of its channel nets if it lists them, or the resistors
# of the chains that reach its nets. Dummies never count as active.
proc quise::check::group_devices {devices group} {
    set candidates [of_kind $devices [dict get $group kind]]
    set found {}
    if {[dict exists $group gates]} {
        foreach device $candidates {
            if {[dict get $device gate] ni [dict get $group gates]} continue
            if {[dict exists $group channels] && ![reaches $device [dict get $group channels]]} continue
            lappend found $device
        }
    } else {
        lassign [dict get $group touches] rule nets
        foreach chain [chains $candidates] {
            lassign $chain members reached
            set hits 0
            foreach net $nets {
                incr hits [expr {$net in $reached}]
            }
            if {$hits == [llength $nets] || ($rule eq "any" && $hits > 0)} {
                foreach member $members {
                    lappend found [lindex $candidates $member]
                }
            }
        }
    }
    set actives {}
    foreach device $found {
        if {![shorted $device]} {
            lappend actives $device
        }
    }
    return $actives
}

# Tell whether a device's channel is on any of the nets
proc quise::check::reaches {device nets} {
    foreach node [dict get $device channel] {
        if {$node in $nets} {
            return 1
        }
    }
    return 0
}

# Split the rows of a group's devices wherever a device of the same model
# that is not one of them stands between two of them, from the south and
# the west. Each piece is a row that must end in dummies of its own.
proc quise::check::runs_of {actives devices} {
    variable level
    variable micron
    set apart [expr {round($level / $micron)}]
    foreach device $actives {
        set active([dict get $device x],[dict get $device y]) 1
    }
    set runs {}
    foreach row [rows_of $actives] {
        set models [lsort -unique [lmap device $row {dict get $device model}]]
        set ys [lmap device $row {dict get $device y}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - $apart}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $apart}]
        set line {}
        foreach device $devices {
            set y [dict get $device y]
            if {[dict get $device model] in $models && $y >= $low && $y <= $high} {
                lappend line [list [dict get $device x] $device]
            }
        }
        set run {}
        foreach entry [lsort -integer -index 0 $line] {
            set device [lindex $entry 1]
            if {[info exists active([dict get $device x],[dict get $device y])]} {
                lappend run $device
            } elseif {[llength $run] > 0} {
                lappend runs $run
                set run {}
            }
        }
        if {[llength $run] > 0} {
            lappend runs $run
        }
    }
    return $runs
}

proc quise::check::plural {count word {words ""}} {
    if {$count == 1} {
        return $word
    }
    return [expr {$words eq "" ? "${word}s" : $words}]
}

# Say what a group's active devices are, for a message
proc quise::check::describe {group} {
    variable kinds
    set kind [dict get $group kind]
    if {[dict exists $group gates]} {
        set terminal [expr {[lindex [dict get $kinds $kind] 0] eq "csubckt" ? "top plate" : "gate"}]
        set text "no $kind with its $terminal on [join [dict get $group gates] { or }]"
        if {[dict exists $group channels]} {
            append text " and its channel on [join [dict get $group channels] { or }]"
        }
        return $text
    }
    lassign [dict get $group touches] rule nets
    return "no $kind resistor reaching [join $nets [expr {$rule eq "all" ? { and } : { or }}]]"
}

# Sort devices into rows of one height, from the south
proc quise::check::rows_of {devices} {
    variable level
    variable micron
    set apart [expr {round($level / $micron)}]
    set rows {}
    set last ""
    foreach device [lsort -integer -index 1 [lmap device $devices {list $device [dict get $device y]}]] {
        lassign $device device y
        if {$last eq "" || $y - $last > $apart} {
            lappend rows [list $device]
        } else {
            lset rows end [concat [lindex $rows end] [list $device]]
        }
        set last $y
    }
    return $rows
}

# Give the net that the dummies of a row must be tied to, or an empty
# string after recording why there is none
proc quise::check::dummy_net {name group row} {
    if {[dict exists $group dummy]} {
        return [dict get $group dummy]
    }
    set sources {}
    foreach device $row {
        foreach node [dict get $device channel] {
            if {$node in [dict get $group sources]} {
                lappend sources $node
            }
        }
    }
    set sources [lsort -unique $sources]
    if {[llength $sources] != 1} {
        set device [lindex $row 0]
        set terminal [expr {[dict get $device class] eq "csubckt" ? "bottom plate" : "source"}]
        if {[llength $sources] == 0} {
            set what "no device with its $terminal on [join [dict get $group sources] { or }]"
        } else {
            set what "devices with their ${terminal}s on [join $sources { and }]"
        }
        problem "no source found: $name, the row at y = [um [dict get $device y]] um has $what"
        return ""
    }
    return [lindex $sources 0]
}

# Describe a device that stands where a dummy belongs
proc quise::check::misfit {device} {
    switch -- [dict get $device class] {
        rsubckt {
            return "a resistor from [join [dict get $device channel] { to }]"
        }
        csubckt {
            return "a capacitor from [dict get $device gate] to [join [dict get $device channel] { and }]"
        }
    }
    return "a device with its gate on [dict get $device gate]"
}

# Check the devices next beyond both ends of one row of a group. They must
# stand at the row's height within one unit pitch and be dummies on the
# given net. The pitch is the smallest spacing among the row's devices and
# its two neighbours, so a row of one device takes it from the nearer one.
proc quise::check::check_row {name row devices net} {
    variable level
    variable micron
    set row_y [dict get [lindex $row 0] y]
    set model [dict get [lindex $row 0] model]
    set apart [expr {round($level / $micron)}]
    set line {}
    foreach device $devices {
        if {[dict get $device model] eq $model && abs([dict get $device y] - $row_y) <= $apart} {
            lappend line [list [dict get $device x] $device]
        }
    }
    set line [lsort -integer -index 0 $line]
    set xs [lmap entry $line {lindex $entry 0}]
    set row_xs [lsort -integer [lmap device $row {dict get $device x}]]
    set west [lsearch -exact -integer $xs [lindex $row_xs 0]]
    set east [lsearch -exact -integer $xs [lindex $row_xs end]]

    # Take the pitch from the row and its two neighbours
    set span [lrange $xs [expr {max($west - 1, 0)}] [expr {$east + 1}]]
    set pitch ""
    foreach a [lrange $span 0 end-1] b [lrange $span 1 end] {
        if {$pitch eq "" || $b - $a < $pitch} {
            set pitch [expr {$b - $a}]
        }
    }

    set dummies 0
    foreach end {west east} index [list [expr {$west - 1}] [expr {$east + 1}]] {
        set where "$end end of the row at y = [um $row_y] um"
        if {$index < 0 || $index >= [llength $line]} {
            problem "dummy missing: $name, $where has no device beyond it"
            continue
        }
        lassign [lindex $line $index] x device
        set distance [expr {abs($x - [lindex $xs [expr {$end eq "west" ? $west : $east}]])}]
        if {$distance > $pitch} {
            problem "dummy missing: $name, $where has no device within one unit pitch ([um $pitch] um)"
        } elseif {[set tied [tied_net $device]] eq ""} {
            problem "dummy missing: $name, $where has [misfit $device] where a dummy belongs"
        } elseif {$tied ne $net} {
            problem "dummy not tied to $net: $name, $where has a dummy on $tied"
        } else {
            incr dummies
        }
    }
    return $dummies
}

# Check that each tap ring is closed around what it guards. With a group,
# only the n-taps that lie on the given well count as guarded by the
# p-substrate ring.
proc quise::check::check_rings {devices substrate flat {group ""} {well {}}} {
    set lead [expr {$group eq "" ? "" : "$group, "}]
    check_well_ring $devices $flat $lead vdd "n-well guard ring"
    check_substrate_ring $devices $substrate $flat $lead $well
}

# Check that the n-taps close a ring around each device and that the
# devices' well is on the given net. The lead goes into every message
# after the kind of problem.
proc quise::check::check_well_ring {devices flat lead net ring} {
    set points [lmap device $devices {list [dict get $device x] [dict get $device y]}]
    set ntaps [read_rects $flat {nsubdiff nsubdiffcont}]
    if {[llength $ntaps] == 0} {
        problem "$ring is not closed: ${lead}the layout has no n-tap (nsubdiff)"
    } else {
        set open [first_open_point $ntaps $points]
        if {[llength $open] > 0} {
            lassign $open x y
            problem "$ring is not closed: ${lead}the device at ([um $x], [um $y]) um can be reached from outside the n-tap"
        }
    }
    foreach device $devices {
        if {[dict get $device body] ne $net} {
            problem "$ring is not tied to $net: ${lead}the device at ([um [dict get $device x]], [um [dict get $device y]]) um has its well on [dict get $device body]"
            break
        }
    }
}

# Check that the p-taps close a ring around the devices and the n-taps on
# the well, or every n-tap without one, and that the substrate is on vss
proc quise::check::check_substrate_ring {devices substrate flat lead well} {
    set points [lmap device $devices {list [dict get $device x] [dict get $device y]}]
    set ntaps [read_rects $flat {nsubdiff nsubdiffcont}]
    set ptaps [read_rects $flat {psubdiff psubdiffcont}]
    if {[llength $ptaps] == 0} {
        problem "p-substrate ring is not closed: ${lead}the layout has no p-tap (psubdiff)"
    } else {
        foreach rect $ntaps {
            lassign $rect x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2}]
            set y [expr {($y1 + $y2) / 2}]
            if {[llength $well] == 0 || [on_rects $well $x $y]} {
                lappend points [list $x $y]
            }
        }
        set open [first_open_point $ptaps $points]
        if {[llength $open] > 0} {
            lassign $open x y
            problem "p-substrate ring is not closed: ${lead}the point ([um $x], [um $y]) um inside it can be reached from outside the p-tap"
        }
    }
    if {$substrate ne "vss"} {
        problem "p-substrate ring is not tied to vss: ${lead}the substrate is on '$substrate'"
    }
}

# Run a check on the layout named by QUISE_MAG. The body is called with the
# layout's path, its devices, its substrate node and its flat layout, and
# returns what passed. Exits 0 on a pass, 1 on problems and 2 when the check
# cannot run.
proc quise::check::run {check_name body} {
    variable name $check_name
    if {[catch {main $body} status]} {
        say "FAIL: $status"
        exit 2
    }
    exit $status
}

proc quise::check::main {body} {
    variable problems
    variable micron
    variable name
    if {![info exists ::env(QUISE_MAG)] || $::env(QUISE_MAG) eq ""} {
        error "QUISE_MAG does not name a layout"
    }
    set path $::env(QUISE_MAG)
    say "checking $path"

    # Read the layout and its subcells as text
    set uses [read_layout_tree $path]
    say "read [llength $uses] subcell layouts"

    # Extract the flattened cell
    set micron [magic::i2u 1]
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set work [file join $temporary ${name}_[pid]]
    file delete -force $work
    file mkdir $work
    set code [catch {
        lassign [extract_flat $path $work] flat ext
        lassign [read_devices $ext] devices substrate
        if {[llength $devices] == 0} {
            error "no devices were extracted from $path"
        }
        say "extracted [llength $devices] devices"
        set passed [{*}$body $path $devices $substrate $flat]
    } message options]
    file delete -force $work
    if {$code} {
        return -options $options $message
    }

    if {[llength $problems] > 0} {
        set count [llength $problems]
        say "FAILED with $count [expr {$count == 1 ? "problem" : "problems"}] in $path"
        return 1
    }
    say "PASS: $passed"
    return 0
}
