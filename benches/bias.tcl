#!/usr/bin/env tclsh
# Bias block testbenches

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root quise main.tcl]
source [file join $root benches lib.tcl]

namespace eval bias {
    variable benches {mid}
    variable level_tolerance_v 0.02
}

# Refuse a follower that rests away from its tap
proc bias::check_mid {values log} {
    variable level_tolerance_v
    set output [printed $values v(mid) $log]
    set tap [printed $values v(xdut.tmid) $log]
    if {abs($output - $tap) > $level_tolerance_v} {
        quise::fail [format "%s: mid rests at %.4g V, %.3g mV from its tap, so the follower is not at its operating point" \
            $log $output [expr {($output - $tap) * 1e3}]]
    }
}

# Run one testbench on the netlist that signoff hands over
proc bias::run {bench} {
    variable benches
    if {$bench ni $benches} {
        quise::fail "no bias block bench '$bench' (benches: [join $benches {, }])"
    }
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [setting SIGNOFF_DIR]
    set celsius [setting SIGNOFF_TEMP]
    set size [quise::read_settings [file join $::root build size eng_bias.tcl] size]
    set dda [quise::read_settings [file join $::root build size eng_dda.tcl] size]

    # Break the loop at the gate of MM1, with the resistors at the run's temperature
    set corrected [file join $folder cells_at_temperature.spice]
    quise::write_file $corrected [correct_resistors [quise::read_file $netlist] $celsius $netlist]
    set broken [break_loop $corrected $folder eng_bias xmm1 mid]

    # Load mid with the DDA's whole string, and run the broken loop and the
    # closed follower each in a folder of its own
    set string_ohm 0.0
    foreach name {RT RM RBT} {
        set string_ohm [expr {$string_ohm + [dict get $dda $name.ohm]}]
    }
    set settings [dict create string_ohm [format %.6g $string_ohm]]
    set figures {}
    foreach {deck_name cells names} [list mid $broken {margin_deg unity_hz loop_1k_db} zout $corrected {zout_1k_ohm}] {
        set run_folder [file join $folder $deck_name]
        file mkdir $run_folder
        set fixture [fill_fixture bias $size $settings $run_folder $header $cells]
        set template [quise::read_file [file join $::root benches bias_$deck_name.spice]]
        set deck [file join $run_folder bias_$deck_name.spice]
        quise::write_file $deck [fill_deck $template [dict merge $size [dict create fixture $fixture]] $header $cells {}]
        lassign [run_deck $deck] log values
        check_mid $values $log
        foreach name $names {
            dict set figures $name [printed $values $name $log]
        }
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        dict for {name value} [bias::run [lindex $argv 0]] {
            quise::say [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
