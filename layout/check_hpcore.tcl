# High-pass core layout check

source [file join [file dirname [file normalize [info script]]] check_lib.tcl]

namespace eval quise::check_hpcore {
    namespace import ::quise::check::*

    # Matched groups: how their active devices are found and where their
    # dummies are tied. A group with sources ties each row's dummies to the
    # one of these nets on its devices' channels, which for the capacitors
    # is the bottom plate. A group with a well has it on that same net,
    # closed by an n-tap ring.
    variable groups {
        {coupling capacitors} {kind mim gates {hpp hpn} sources {inp inn}}
        pseudo-resistors {kind pfet gates g channels {hpp hpn} dummy hpref well 1}
        {bias pair} {kind pfet gates g channels {n1 vbp} sources {s1 vbp} well 1}
        mirror {kind nfet gates n1 dummy vss}
    }
}

# Check the row ends of one group and return its rows and its row-end
# dummies, and the actives of each well net
proc quise::check_hpcore::check_group {name group actives devices} {
    set runs [runs_of $actives $devices]
    set dummies 0
    set wells {}
    foreach run $runs {
        set net [dummy_net $name $group $run]
        if {$net eq ""} continue
        incr dummies [check_row $name $run $devices $net]
        if {[dict exists $group well]} {
            dict lappend wells $net {*}$run
        }
    }
    return [list [llength $runs] $dummies $wells]
}

# Check every matched group, then the wells' rings
proc quise::check_hpcore::check {path devices substrate flat} {
    variable groups
    set passed {}
    set absent {}
    set checked {}
    dict for {name group} $groups {
        set actives [group_devices $devices $group]
        if {[llength $actives] == 0} {
            lappend absent "$name has [describe $group]"
            say "$name: no active device"
            continue
        }
        lassign [check_group $name $group $actives $devices] rows dummies wells
        lappend passed "$name [llength $actives] devices in $rows [plural $rows row]"
        say "$name: [llength $actives] devices in $rows [plural $rows row], $dummies row-end [plural $dummies dummy dummies]"

        # Check the ring of each well the group stands in
        dict for {net members} $wells {
            check_well_ring $members $flat "$name, " $net "n-tap ring around the $net well"
            lappend checked $net
            say "$name: [llength $members] devices in the $net well"
        }
    }

    # A group without devices leaves its dummies unchecked, so the check
    # cannot pass or fail on them
    if {[llength $absent] > 0} {
        error "no active device found: [join $absent {; }], so the dummies cannot be checked"
    }
    set nets [lsort -unique $checked]
    if {[llength $nets] > 1} {
        set nets "[join [lrange $nets 0 end-1] {, }] and [lindex $nets end]"
    }
    return "[join $passed {, }]; every row ends in dummies on its net; the n-tap rings around the $nets wells closed and tied"
}

quise::check::run check_hpcore quise::check_hpcore::check
