# Input pair layout check

namespace eval quise::check_pair {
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
}

proc quise::check_pair::say {message} {
    puts stdout "check_pair: $message"
    flush stdout
}

# Record a problem and go on with the other checks
proc quise::check_pair::problem {message} {
    variable problems
    lappend problems $message
    say "FAIL: $message"
}

proc quise::check_pair::um {value} {
    variable micron
    return [format %.3f [expr {$value * $micron}]]
}

# Read a Magic layout file and refuse any line that is not one of its forms
proc quise::check_pair::read_layout_text {path} {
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
        if {[regexp {^use (\S+)} $line -> child]} {
            lappend uses [file tail $child]
        }
    }
    return [lsort -unique $uses]
}

# Flatten and extract the cell in a work folder
proc quise::check_pair::extract_flat {path work} {
    set folder [file dirname [file normalize $path]]
    set cell [file rootname [file tail $path]]
    path search [concat $folder [path search]]
    load [file join $folder $cell]
    if {[cellname list self] ne $cell} {
        error "Magic did not load $cell from $path"
    }
    flatten check_pair_flat
    load check_pair_flat

    # Write into the work folder only, never beside the layout
    save [file join $work check_pair_flat]
    set here [pwd]
    cd $work
    extract no all
    extract all
    cd $here
    return [list [file join $work check_pair_flat.mag] [file join $work check_pair_flat.ext]]
}

# Read the devices and the substrate node of a flat extraction
proc quise::check_pair::read_devices {path} {
    if {![file exists $path]} {
        error "Magic wrote no extraction at $path"
    }
    set channel [open $path r]
    set devices {}
    set substrate ""
    foreach line [split [read $channel] "\n"] {
        switch -- [lindex $line 0] {
            device {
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
                if {[llength $terminals] < 3} {
                    close $channel
                    error "device line in $path has [llength $terminals] terminals: $line"
                }
                lappend devices [dict create x $x y $y body $body \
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
proc quise::check_pair::read_rects {path layers} {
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

# Return the first point that can be reached from outside without crossing
# any of the rectangles, or an empty list when every point is enclosed.
# The plane is cut on the rectangles' edges and flooded cell by cell, with
# diagonal steps, so two pieces that meet only at a corner leave a gap.
proc quise::check_pair::first_open_point {rects points} {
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

# Tell whether gate, source and drain of a device are one node
proc quise::check_pair::shorted {device} {
    foreach node [dict get $device channel] {
        if {$node ne [dict get $device gate]} {
            return 0
        }
    }
    return 1
}

# Count a finding by its text and keep the place where it was first seen
proc quise::check_pair::tally {name text x y} {
    upvar 1 $name findings
    if {[dict exists $findings $text]} {
        dict with findings $text {incr count}
    } else {
        dict set findings $text [dict create count 1 x $x y $y]
    }
}

# Check that the dummies ring the active devices
proc quise::check_pair::check_dummies {devices} {
    variable micron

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
        problem "dummy missing: there are [llength $rows] rows of devices, too few for a dummy row above and below the active rows"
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
                tally findings "dummy missing: $where has no device" $x $row_y
            } else {
                tally findings "device missing: $where has no device" $x $row_y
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
                tally findings "dummy missing: $where has a device with its gate on $gate where a dummy belongs" $x $row_y
            } elseif {$gate ne "vdd"} {
                tally findings "dummy not tied to vdd: $where has a dummy on $gate" $x $row_y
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
proc quise::check_pair::check_inputs {devices} {
    set gates [lmap device $devices {dict get $device gate}]
    foreach net {inp inn} {
        if {$net ni $gates} {
            problem "no device has its gate on $net"
        }
    }
}

# Check that each tap ring is closed around what it guards
proc quise::check_pair::check_rings {devices substrate flat} {
    set points [lmap device $devices {list [dict get $device x] [dict get $device y]}]

    set ntaps [read_rects $flat {nsubdiff nsubdiffcont}]
    if {[llength $ntaps] == 0} {
        problem "n-well guard ring is not closed: the layout has no n-tap (nsubdiff)"
    } else {
        set open [first_open_point $ntaps $points]
        if {[llength $open] > 0} {
            lassign $open x y
            problem "n-well guard ring is not closed: the device at ([um $x], [um $y]) um can be reached from outside the n-tap"
        }
    }
    foreach device $devices {
        if {[dict get $device body] ne "vdd"} {
            problem "n-well guard ring is not tied to vdd: the device at ([um [dict get $device x]], [um [dict get $device y]]) um has its well on [dict get $device body]"
            break
        }
    }

    set ptaps [read_rects $flat {psubdiff psubdiffcont}]
    if {[llength $ptaps] == 0} {
        problem "p-substrate ring is not closed: the layout has no p-tap (psubdiff)"
    } else {
        foreach rect $ntaps {
            lassign $rect x1 y1 x2 y2
            lappend points [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        }
        set open [first_open_point $ptaps $points]
        if {[llength $open] > 0} {
            lassign $open x y
            problem "p-substrate ring is not closed: the point ([um $x], [um $y]) um inside it can be reached from outside the p-tap"
        }
    }
    if {$substrate ne "vss"} {
        problem "p-substrate ring is not tied to vss: the substrate is on '$substrate'"
    }
}

proc quise::check_pair::main {} {
    variable problems
    variable micron
    if {![info exists ::env(QUISE_MAG)] || $::env(QUISE_MAG) eq ""} {
        error "QUISE_MAG does not name a layout"
    }
    set path $::env(QUISE_MAG)
    say "checking $path"

    # Read the layout and its subcells as text
    set uses [read_layout_text $path]
    foreach child $uses {
        set child_path [file join [file dirname $path] $child.mag]
        if {![file exists $child_path]} {
            error "subcell $child of $path has no layout at $child_path"
        }
        read_layout_text $child_path
    }
    say "read [llength $uses] subcell layouts"

    # Extract the flattened cell
    set micron [magic::i2u 1]
    set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set work [file join $temporary check_pair_[pid]]
    file delete -force $work
    file mkdir $work
    set code [catch {
        lassign [extract_flat $path $work] flat ext
        lassign [read_devices $ext] devices substrate
        if {[llength $devices] == 0} {
            error "no devices were extracted from $path"
        }
        say "extracted [llength $devices] devices"

        # Check the dummies, the pair and the rings
        lassign [check_dummies $devices] rows dummies
        check_inputs $devices
        check_rings $devices $substrate $flat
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
    say "PASS: [llength $devices] devices in $rows rows; the $dummies fingers at the row ends and in the top and bottom rows are dummies tied to vdd; n-well guard ring and p-substrate ring closed"
    return 0
}

if {[catch {quise::check_pair::main} status]} {
    quise::check_pair::say "FAIL: $status"
    exit 2
}
exit $status
