#!/usr/bin/env tclsh
# Front end start-up testbench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root quise main.tcl]
source [file join $root benches lib.tcl]

namespace eval startup {
    # Each ramp's tag and its rise time from 0 V to the corner's supply
    variable ramps {10us 10e-6 1ms 1e-3}
    variable fast_hold_s 2e-3
    variable fast_edge_s 1e-6
    variable settle_window_s 20e-3
    variable step_s 1e-6
    variable max_step_s 2e-6
    variable current_band 0.01
    variable voltage_band_v 0.005
    variable ports {inp inn ref out mid gain hpsel1 hpsel0 fast vdd vss}
    variable corner ""

    # Records written by each ramp, with the vector behind each
    variable currents {multiplier pr_bias}
    variable signals {
        multiplier @MULTIPLIER@
        pr_bias @PR_BIAS@
        out v(out)
        mid v(mid)
        hpp v(xdut.hpp)
        hpn v(xdut.hpn)
        hpref v(xdut.hpref)
    }
}

proc startup::report {message} {
    variable corner
    quise::say "startup $corner: $message"
}

# Name the drain current of a kit device inside one of the front end's cells
proc startup::device_current {size instance name} {
    if {![dict exists $size $name.type]} {
        quise::fail "the [dict get $size block] size report gives no device $name"
    }
    return "@m.xdut.$instance.x[string tolower $name].msky130_fd_pr__[dict get $size $name.type]\[id\]"
}

# Refuse a front end whose ports are not in the order the fixture wires
proc startup::check_ports {size} {
    variable ports
    if {![dict exists $size ports]} {
        quise::fail "the eng_frontend size report gives no ports"
    }
    if {[dict get $size ports] ne $ports} {
        quise::fail "eng_frontend has the ports '[dict get $size ports]', but the fixture wires '$ports'"
    }
}

# Write the prints of the reference operating point
proc startup::op_prints {probes} {
    set lines {}
    foreach vector [list [dict get $probes multiplier] [dict get $probes pr_bias] v(out) v(mid) v(xdut.hpref) \
            v(xdut.xhp.g) v(xdut.xhp.s1)] {
        lappend lines "print $vector"
    }
    return $lines
}

# Take the reference currents and levels from the operating point
#
# The operating point is refused unless both bias loops carry current,
# because a ratio to a dead reference would pass a dead start.
proc startup::reference {values log probes unit_a} {
    set get [list printed $values]
    set multiplier [expr {abs([{*}$get [dict get $probes multiplier] $log])}]
    set pr_bias [expr {abs([{*}$get [dict get $probes pr_bias] $log])}]
    foreach {name vector} {out v(out) mid v(mid) hpref v(xdut.hpref) gate v(xdut.xhp.g) source v(xdut.xhp.s1)} {
        set level($name) [{*}$get $vector $log]
    }
    if {$multiplier < 0.5 * $unit_a || $multiplier > 2.0 * $unit_a} {
        quise::fail [format "%s: the beta multiplier carries %.4g nA at the operating point, not within a factor\
            of 2 of the corner's %.4g nA" $log [expr {$multiplier * 1e9}] [expr {$unit_a * 1e9}]]
    }
    if {$level(gate) > $level(hpref) - 0.3} {
        quise::fail [format "%s: the gate of MP1 sits at %.4g V, within 0.3 V of hpref (%.4g V), so the\
            pseudo-resistor bias carries no current at the operating point" $log $level(gate) $level(hpref)]
    }
    if {abs($level(out) - $level(mid)) > 0.05} {
        quise::fail [format "%s: out sits at %.4g V, more than 50 mV from mid (%.4g V), so the operating point is\
            not the front end's" $log $level(out) $level(mid)]
    }
    if {abs($level(source) - $level(hpref)) > 0.02} {
        quise::fail [format "%s: the source of MP1 sits at %.4g V, more than 20 mV from hpref (%.4g V)" \
            $log $level(source) $level(hpref)]
    }
    return [dict create multiplier_na [expr {$multiplier * 1e9}] pr_bias_na [expr {$pr_bias * 1e9}] \
        out_v $level(out) mid_v $level(mid) out_offset_mv [expr {abs($level(out) - $level(mid)) * 1e3}]]
}

# Find when a record last enters a band about its final value
#
# The time is counted from start, and a record that is already inside the
# band at start gives 0. The crossing is interpolated between the last
# point outside the band and the next.
proc startup::settle_time {wave start band} {
    quise::measure::check_wave $wave
    if {![quise::measure::is_finite $band] || $band <= 0} {
        quise::fail "the settling band '$band' is not a positive number"
    }
    lassign [lindex $wave 0] first
    lassign [lindex $wave end] end final
    if {![quise::measure::is_finite $start] || $start < $first || $start > $end} {
        quise::fail "the settling start '$start' s lies outside the record, from $first s to $end s"
    }
    for {set index [expr {[llength $wave] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $wave $index 1] - $final) > $band} {
            break
        }
    }
    if {$index < 0} {
        return 0.0
    }
    lassign [lindex $wave $index] time0 value0
    lassign [lindex $wave $index+1] time1 value1
    set edge [expr {$value0 > $final ? $final + $band : $final - $band}]
    set time [expr {$time0 + ($time1 - $time0) * ($edge - $value0) / ($value1 - $value0)}]
    return [expr {max(0.0, $time - $start)}]
}

# Refuse a record that stops before the end of the run
proc startup::check_end {wave stop name} {
    quise::measure::check_wave $wave
    set end [lindex $wave end 0]
    if {$end < $stop * (1 - 1e-6)} {
        quise::fail [format "the record of %s ends at %.9g s, before the run's %.9g s" $name $end $stop]
    }
}

# Work out one ramp's figures from its records and the reference
#
# Currents settle within a share of their final value and voltages within
# a fixed band, each counted from the end of the ramp. out is held against
# mid at the operating point, so that a ramp that leaves mid itself astray
# fails too.
proc startup::ramp_figures {waves ramp_s stop_s reference current_band voltage_band} {
    foreach name {multiplier pr_bias out mid hpp hpn hpref} {
        if {![dict exists $waves $name]} {
            quise::fail "no record of $name was given"
        }
        set wave($name) [dict get $waves $name]
        check_end $wave($name) $stop_s $name
        set final($name) [lindex $wave($name) end 1]
    }
    foreach name {multiplier_na pr_bias_na mid_v} {
        if {![dict exists $reference $name]} {
            quise::fail "the reference gives no $name"
        }
        set value [dict get $reference $name]
        if {![quise::measure::is_finite $value] || $value <= 0} {
            quise::fail "the reference gives $name as '$value', not a positive current"
        }
    }
    set figures {}
    foreach name {multiplier pr_bias} {
        if {$final($name) <= 0} {
            quise::fail [format "the record of %s ends at %.6g A, so it has no band of %g of its final value" \
                $name $final($name) $current_band]
        }
        set band [expr {$current_band * $final($name)}]
        dict set figures ${name}_na [expr {$final($name) * 1e9}]
        dict set figures ${name}_ratio [expr {$final($name) * 1e9 / [dict get $reference ${name}_na]}]
        dict set figures ${name}_settle_us [expr {[settle_time $wave($name) $ramp_s $band] * 1e6}]
    }
    dict set figures out_v $final(out)
    dict set figures out_offset_mv [expr {abs($final(out) - [dict get $reference mid_v]) * 1e3}]
    dict set figures out_settle_us [expr {[settle_time $wave(out) $ramp_s $voltage_band] * 1e6}]
    dict set figures hp_rest_mv [expr {max(abs($final(hpp) - $final(hpref)), abs($final(hpn) - $final(hpref))) * 1e3}]
    dict set figures hp_settle_ms [expr {max([settle_time $wave(hpp) $ramp_s $voltage_band],
        [settle_time $wave(hpn) $ramp_s $voltage_band]) * 1e3}]
    return $figures
}

# Pick the worst of each figure over the ramps
#
# The ratios keep both their least and their greatest, because a current
# may settle too low or too high.
proc startup::worst_figures {ramp_figures} {
    set figures {}
    foreach {name picks} {multiplier_ratio {least min greatest max} pr_bias_ratio {least min greatest max}
            out_offset_mv {greatest ""} hp_rest_mv {greatest ""} multiplier_settle_us {greatest ""}
            pr_bias_settle_us {greatest ""} out_settle_us {greatest ""} hp_settle_ms {greatest ""}} {
        set values {}
        dict for {ramp figures_of_ramp} $ramp_figures {
            if {![dict exists $figures_of_ramp $name]} {
                quise::fail "the ramp $ramp gives no $name"
            }
            lappend values $ramp [dict get $figures_of_ramp $name]
        }
        foreach {pick suffix} $picks {
            set key [expr {$suffix eq "" ? $name : "${name}_$suffix"}]
            dict set figures $key [lindex [quise::measure::worst_setting $values $pick] 1]
        }
    }
    return $figures
}

# Read the cost of a transient from the ngspice log
proc startup::run_cost {log} {
    set text [quise::read_file $log]
    if {![regexp -line {^\s*Transient analysis time\s*=\s*(\S+)\s*$} $text -> seconds]
            || ![quise::measure::is_finite $seconds]} {
        quise::fail "$log gives no transient analysis time"
    }
    if {![regexp -line {^\s*Transient timepoints\s*=\s*(\S+)\s*$} $text -> points]
            || ![string is integer -strict $points]} {
        quise::fail "$log gives no count of transient time points"
    }
    return [dict create cpu_s [expr {double($seconds)}] points $points]
}

# Read the records that one ramp wrote
proc startup::read_records {folder tag} {
    variable signals
    set waves {}
    foreach {name vector} $signals {
        dict set waves $name [quise::measure::read_wave [file join $folder ramp_${tag}_$name.dat]]
    }
    return $waves
}

# Run one supply ramp and return its figures
proc startup::run_ramp {tag ramp_s folder header netlist fixture probes reference} {
    variable signals
    variable currents
    variable fast_hold_s
    variable fast_edge_s
    variable settle_window_s
    variable step_s
    variable max_step_s
    variable current_band
    variable voltage_band_v

    # Fill the deck with the records it writes
    set map [list @MULTIPLIER@ [dict get $probes multiplier] @PR_BIAS@ [dict get $probes pr_bias]]
    set saves {}
    set prints {}
    foreach {name vector} $signals {
        set vector [string map $map $vector]
        lappend saves $vector
        if {$name in $currents} {
            set vector "abs($vector)"
        }
        lappend prints "let $name = $vector" "wrdata [file join $folder ramp_${tag}_$name.dat] $name"
    }
    set template [quise::read_file [file join $::root benches startup_ramp.spice]]
    set deck [file join $folder startup_ramp_$tag.spice]
    set release_s [expr {$ramp_s + $fast_hold_s}]
    set stop_s [expr {$release_s + $settle_window_s}]
    set settings [dict create fixture $fixture ramp_s $ramp_s stop_s $stop_s step_s $step_s max_step_s $max_step_s \
        release_s [format %.9g $release_s] released_s [format %.9g [expr {$release_s + $fast_edge_s}]] \
        saves [join $saves]]
    quise::write_file $deck [fill_deck $template $settings $header $netlist $prints]

    # Ramp the supply from a zero state
    report [format "ramp of %s from 0 V, fast released at %g ms, run to %g ms" $tag [expr {$release_s * 1e3}] \
        [expr {$stop_s * 1e3}]]
    set log [lindex [run_deck $deck] 0]

    # Measure the records against the reference
    set figures [ramp_figures [read_records $folder $tag] $ramp_s $stop_s $reference $current_band $voltage_band_v]
    set cost [run_cost $log]
    report [format "ramp of %s took %d time points and %.3g s of CPU" $tag [dict get $cost points] \
        [dict get $cost cpu_s]]
    return [dict merge $figures [dict create points [dict get $cost points] cpu_s [dict get $cost cpu_s]]]
}

# Solve the reference operating point and run both ramps
proc startup::run {} {
    variable corner
    variable ramps
    set header [setting SIGNOFF_HEADER]
    set folder [setting SIGNOFF_DIR]
    set celsius [setting SIGNOFF_TEMP]
    set corner [setting SIGNOFF_CORNER]
    set frontend [quise::read_settings [file join $::root build size eng_frontend.tcl] size]
    set bias [quise::read_settings [file join $::root build size eng_bias.tcl] size]
    set hpcore [quise::read_settings [file join $::root build size eng_hpcore.tcl] size]
    check_ports $frontend

    # Copy the cells with the resistors at the run's temperature
    set given [setting SIGNOFF_NETLIST]
    set netlist [file join $folder cells_at_temperature.spice]
    quise::write_file $netlist [correct_resistors [quise::read_file $given] $celsius $given]
    set fixture [fill_fixture startup {} {} $folder $header $netlist]
    set probes [dict create multiplier [device_current $bias xbias MNB] pr_bias [device_current $hpcore xhp MP1]]

    # Solve the reference operating point
    set template [quise::read_file [file join $::root benches startup_op.spice]]
    set deck [file join $folder startup_op.spice]
    set preamp [quise::read_settings [file join $::root build size eng_preamp.tcl] size]
    set dda [quise::read_settings [file join $::root build size eng_dda.tcl] size]
    set settings [dict create fixture $fixture vp_v [dict get $bias vp_v] vn_v [dict get $bias vn_v] \
        pr_v [dict get $bias pr_v] gate_v [dict get $hpcore gate_v] hpref_v [dict get $hpcore hpref_v] \
        vbp_v [dict get $hpcore vbp_v] n1_v [dict get $hpcore n1_v] ao_v [dict get $hpcore ao_v] \
        out_cm_v [dict get $preamp out_cm_v] tail_v [dict get $preamp tail_v] \
        sink_drop_v [dict get $preamp sink_drop_v] pre_gate_v [dict get $preamp gate_v] \
        mid_v [dict get $dda mid_v] x_v [dict get $dda x_v] y_v [dict get $dda y_v] ta_v [dict get $dda ta_v] \
        tb_v [dict get $dda tb_v] sa_v [dict get $dda sa_v] sb_v [dict get $dda sb_v] \
        ladder_v [dict get $hpcore ladder_v] awake_v [dict get $hpcore awake_v] \
        cmfb_source_v [dict get $preamp cmfb_source_v] \
        bias_starts ".nodeset [join [lmap {net voltage} [dict get $bias starts] {format v(xdut.xbias.%s)=%s $net $voltage}]]" \
        solve [join [solve_lines [list "abs(v(out) - v(mid)) gt 0.1" "abs(v(xdut.xhp.s1) - v(xdut.hpref)) gt 0.02" \
            "abs(v(xdut.outp) - v(xdut.cmref)) gt 0.1" "abs(v(xdut.outn) - v(xdut.cmref)) gt 0.1"]] \n]]
    quise::write_file $deck [fill_deck $template $settings $header $netlist [op_prints $probes]]
    report "reference operating point"
    lassign [run_deck $deck] log values
    set reference [reference $values $log $probes [corner_bias $bias unit_ua]]
    set figures {}
    dict for {name value} $reference {
        dict set figures op_$name $value
    }

    # Ramp the supply in each rise time
    set ramp_figures {}
    foreach {tag ramp_s} $ramps {
        set result [run_ramp $tag $ramp_s $folder $header $netlist $fixture $probes $reference]
        dict set ramp_figures $tag [dict remove $result points cpu_s]
        dict for {name value} $result {
            dict set figures ${name}_$tag $value
        }
    }
    return [dict merge $figures [worst_figures $ramp_figures]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set figures [startup::run]
        dict for {name value} $figures {
            quise::say [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
