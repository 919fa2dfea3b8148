# Preamplifier layout check

source [file join [file dirname [file normalize [info script]]] check_lib.tcl]

namespace eval quise::check_preamp {
    namespace import ::quise::check::*

    # Device kinds as extraction class and model pattern
    variable kinds {
        pfet {msubckt *pfet*}
        nfet {msubckt *nfet*}
        xhigh_po {rsubckt *xhigh_po*}
    }

    # Matched groups: how their active devices are found and where their
    # dummies are tied. A group with sources ties each row's dummies to the
    # one of these nets that is the source of its devices.
    variable groups {
        {input pair} {kind pfet gates {inp inn} dummy vdd}
        {tail mirror} {kind pfet gates bias dummy vdd}
        sinks {kind nfet gates {gate d7} dummy vss}
        {CMFB pair} {kind pfet gates {cm cmref} sources {sa sb}}
        {R_L halves} {kind xhigh_po touches {any cm} dummy vss}
        {sink degeneration} {kind xhigh_po touches {any {s3 s4}} dummy vss}
        {diode degeneration} {kind xhigh_po touches {any {s12 s13}} dummy vss}
        {CMFB degeneration RD} {kind xhigh_po touches {all {sa sb}} dummy vss}
    }

    # Devices within this distance in y stand at one height, in microns
    variable level 0.1
}

# Keep the devices of one kind
proc quise::check_preamp::of_kind {devices kind} {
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
proc quise::check_preamp::chains {resistors} {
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
# nets, or the resistors of the chains that reach its nets. Dummies never
# count as active.
proc quise::check_preamp::group_devices {devices group} {
    set candidates [of_kind $devices [dict get $group kind]]
    set found {}
    if {[dict exists $group gates]} {
        foreach device $candidates {
            if {[dict get $device gate] in [dict get $group gates]} {
                lappend found $device
            }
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

proc quise::check_preamp::plural {count word {words ""}} {
    if {$count == 1} {
        return $word
    }
    return [expr {$words eq "" ? "${word}s" : $words}]
}

# Say what a group's active devices are, for a message
proc quise::check_preamp::describe {group} {
    set kind [dict get $group kind]
    if {[dict exists $group gates]} {
        return "no $kind with its gate on [join [dict get $group gates] { or }]"
    }
    lassign [dict get $group touches] rule nets
    return "no $kind resistor reaching [join $nets [expr {$rule eq "all" ? { and } : { or }}]]"
}

# Sort devices into rows of one height, from the south
proc quise::check_preamp::rows_of {devices} {
    variable level
    set apart [expr {round($level / [magic::i2u 1])}]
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
proc quise::check_preamp::dummy_net {name group row} {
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
        if {[llength $sources] == 0} {
            set what "no device with its source on [join [dict get $group sources] { or }]"
        } else {
            set what "devices with their sources on [join $sources { and }]"
        }
        problem "no source found: $name, the row at y = [um [dict get $device y]] um has $what"
        return ""
    }
    return [lindex $sources 0]
}

# Describe a device that stands where a dummy belongs
proc quise::check_preamp::misfit {device} {
    if {[dict get $device class] eq "rsubckt"} {
        return "a resistor from [join [dict get $device channel] { to }]"
    }
    return "a device with its gate on [dict get $device gate]"
}

# Check the devices next beyond both ends of one row of a group. They must
# stand at the row's height within one unit pitch and be dummies on the
# given net. The pitch is the smallest spacing among the row's devices and
# its two neighbours, so a row of one device takes it from the nearer one.
proc quise::check_preamp::check_row {name row devices net} {
    variable level
    set row_y [dict get [lindex $row 0] y]
    set model [dict get [lindex $row 0] model]
    set apart [expr {round($level / [magic::i2u 1])}]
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

# Check the pair on its own well: its dummy ring and its two tap rings
proc quise::check_preamp::check_pair {name actives devices substrate flat} {
    set wells [read_rects $flat nwell]
    set well {}
    foreach rect $wells {
        foreach device $actives {
            if {[on_rects [list $rect] [dict get $device x] [dict get $device y]]} {
                lappend well $rect
                break
            }
        }
    }

    # Take in the wells that touch the pair's
    set grown 1
    while {$grown} {
        set grown 0
        foreach rect $wells {
            if {$rect in $well} continue
            lassign $rect x1 y1 x2 y2
            foreach other $well {
                lassign $other a1 b1 a2 b2
                if {$x1 <= $a2 && $a1 <= $x2 && $y1 <= $b2 && $b1 <= $y2} {
                    lappend well $rect
                    set grown 1
                    break
                }
            }
        }
    }
    set members {}
    foreach device [of_kind $devices pfet] {
        if {[on_rects $well [dict get $device x] [dict get $device y]]} {
            lappend members $device
        }
    }
    lassign [check_dummies $members $name] rows dummies
    check_inputs $actives $name
    check_rings $members $substrate $flat $name $well
    return [list $rows $dummies]
}

# Check every matched group
proc quise::check_preamp::check {path devices substrate flat} {
    variable groups
    set passed {}
    dict for {name group} $groups {
        set actives [group_devices $devices $group]
        if {[llength $actives] == 0} {
            problem "no active device found: $name has [describe $group], so its dummies cannot be checked"
            continue
        }
        if {$name eq "input pair"} {
            lassign [check_pair $name $actives $devices $substrate $flat] rows dummies
            lappend passed "$name [llength $actives] devices in a ring of $dummies dummy fingers"
            say "$name: [llength $actives] devices, $rows rows with the dummy rows"
            continue
        }
        set rows [rows_of $actives]
        set dummies 0
        foreach row $rows {
            set net [dummy_net $name $group $row]
            if {$net ne ""} {
                incr dummies [check_row $name $row $devices $net]
            }
        }
        lappend passed "$name [llength $actives] devices in [llength $rows] [plural [llength $rows] row]"
        say "$name: [llength $actives] devices in [llength $rows] [plural [llength $rows] row], $dummies row-end [plural $dummies dummy dummies]"
    }
    return "[join $passed {, }]; every row ends in dummies on its net; the pair's n-well guard ring and p-substrate ring closed"
}

quise::check::run check_preamp quise::check_preamp::check
