# Front end assembly

namespace eval quise::size {
    # Each instance's cell and the front end's net on each of the cell's ports
    variable frontend_instances {
        xpre eng_preamp {inp inp inn inn outp outp outn outn cmref cmref bias pre_bias vdd vdd vss vss}
        xhp eng_hpcore {inp outp inn outn hpp hpp hpn hpn hpref hpref hpsel1 hpsel1 hpsel0 hpsel0
            fast fast ibias hp_bias vdd vdd vss vss}
        xdda eng_dda {hpp hpp hpn hpn out out mid mid gain gain ibias dda_bias vdd vdd vss vss}
        xbias eng_bias {ref ref cmref cmref mid mid hpref hpref pre_bias pre_bias hp_bias hp_bias
            dda_bias dda_bias vdd vdd vss vss}
    }

    # Levels that two size reports must give alike, as cell.key pairs
    variable frontend_levels {
        eng_preamp.out_cm_v eng_hpcore.in_cm_v eng_preamp.out_cm_v eng_bias.cmref_v
        eng_preamp.hpref_v eng_hpcore.hpref_v eng_dda.hpref_v eng_hpcore.hpref_v
        eng_bias.hpref_v eng_hpcore.hpref_v eng_bias.mid_v eng_dda.mid_v eng_bias.ref_v eng_preamp.ref_v
    }
}

# Read the size reports of the front end's cells
proc quise::size::frontend_sizes {} {
    variable frontend_instances
    set sizes {}
    foreach {instance cell nets} $frontend_instances {
        set path [file join $::quise::root build size $cell.tcl]
        if {![file exists $path]} {
            quise::fail "[file join build size $cell.tcl] is missing; run 'quise size $cell' first"
        }
        dict set sizes $cell [quise::read_settings $path size]
    }
    return $sizes
}

# Refuse size reports that disagree on a level the cells share
proc quise::size::frontend_check_levels {sizes levels} {
    foreach {first second} $levels {
        set values {}
        foreach name [list $first $second] {
            regexp {^([^.]+)\.(.+)$} $name -> cell key
            if {![dict exists $sizes $cell $key]} {
                quise::fail "the $cell size report gives no $key"
            }
            set value [dict get $sizes $cell $key]
            if {![quise::tables::is_number $value]} {
                quise::fail "the $cell size report gives $key as '$value', not a number"
            }
            lappend values $value
        }
        if {abs([lindex $values 0] - [lindex $values 1]) > 1e-6} {
            quise::fail "$first is [lindex $values 0] V but $second is [lindex $values 1] V, so the cells do not join"
        }
    }
}

# Check each instance's ports against its cell
proc quise::size::frontend_wiring {sizes instances} {
    set wiring {}
    foreach {instance cell nodes} $instances {
        set ports [dict get $sizes $cell ports]
        foreach port [dict keys $nodes] {
            if {$port ni $ports} {
                quise::fail "$instance connects '$port', which is not a port of $cell ([join $ports {, }])"
            }
        }
        set nets [lmap port $ports {
            if {![dict exists $nodes $port]} {
                quise::fail "$instance leaves port $port of $cell unconnected"
            }
            dict get $nodes $port
        }]
        lappend wiring $instance $cell $nets
    }
    return $wiring
}

# Predict the current a cell draws from vdd at a corner
#
# Every current that leaves vdd flows through a device whose source is
# vdd, so the cell's own devices on vdd are summed at the corner's scale.
proc quise::size::cell_supply {size corner} {
    if {[dict exists $size supply_ua.$corner]} {
        return [dict get $size supply_ua.$corner]
    }
    set scale_key [expr {[dict exists $size bias_scale.$corner] ? "bias_scale.$corner" : "scale.$corner"}]
    if {![dict exists $size $scale_key]} {
        quise::fail "the [dict get $size block] size report gives no bias scale at $corner"
    }
    set total 0.0
    foreach name [dict get $size devices] {
        if {[lindex [dict get $size $name.nets] 2] eq "vdd"} {
            set total [expr {$total + [dict get $size $name.id_ua]}]
        }
    }
    return [expr {$total * [dict get $size $scale_key]}]
}

# Join the cells into the front end
proc quise::size::eng_frontend {spec source} {
    variable frontend_instances
    variable frontend_levels
    set sizes [frontend_sizes]
    frontend_check_levels $sizes $frontend_levels
    set wiring [frontend_wiring $sizes $frontend_instances]
    set result [dict create block eng_frontend ports {inp inn ref out mid gain hpsel1 hpsel0 fast vdd vss} \
        cells [lmap {instance cell nets} $wiring {set cell}] instances [lmap {instance cell nets} $wiring {set instance}] \
        multiplier_ua [dict get $sizes eng_bias multiplier_ua]]
    foreach {instance cell nets} $wiring {
        dict set result $instance.cell $cell
        dict set result $instance.nets $nets
    }
    foreach corner [dict keys [quise::corners::all]] {
        set total 0.0
        foreach {instance cell nets} $wiring {
            set share [cell_supply [dict get $sizes $cell] $corner]
            dict set result supply_ua.$cell.$corner [format %.4g $share]
            set total [expr {$total + $share}]
        }
        dict set result supply_ua.$corner [format %.4g $total]
    }
    quise::say [format "size: front end draws %.4g uA at %s and %.4g uA at most over the corners" \
        [dict get $result supply_ua.[lindex [dict keys [quise::corners::all]] 0]] \
        [lindex [dict keys [quise::corners::all]] 0] \
        [tcl::mathfunc::max {*}[lmap corner [dict keys [quise::corners::all]] {dict get $result supply_ua.$corner}]]]
    return $result
}
