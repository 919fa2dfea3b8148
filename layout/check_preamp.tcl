# Preamplifier layout check

source [file join [file dirname [file normalize [info script]]] check_lib.tcl]

namespace eval quise::check_preamp {
    namespace import ::quise::check::*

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
