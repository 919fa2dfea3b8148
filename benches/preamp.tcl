#!/usr/bin/env tclsh
# Preamplifier testbenches

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root quise main.tcl]
source [file join $root benches lib.tcl]

namespace eval preamp {
    variable benches {op ac noise thd cmfb}
    variable signal_hz 1000
    variable signal_periods 4
    variable thd_peak_v 0.005
    variable offset_v 0.003
}

# Name a device's operating-point value inside the cell
proc preamp::probe {size name key} {
    return "@m.xdut.x[string tolower $name].msky130_fd_pr__[dict get $size $name.type]\[$key\]"
}

proc preamp::voltage {size net} {
    return "v([cell_node $size $net])"
}

# Write the prints of the operating point
proc preamp::op_prints {size} {
    set lines [list "print -i(vdut)"]
    foreach name {M5 M9A M9B M3 M4} {
        lappend lines "print [probe $size $name id]"
    }
    foreach name {M5 M3 M4} {
        lappend lines "print [probe $size $name vdsat]"
    }
    foreach net {outp outn vdd tail s3 s4 sa sb gate} {
        lappend lines "print [voltage $size $net]"
    }
    return $lines
}

# Work out the operating-point figures from the printed values
#
# The sinks and the CMFB sides report the worse of their two devices.
proc preamp::op_figures {size values log} {
    set get [list printed $values]
    foreach net {outp outn vdd tail s3 s4 sa sb gate} {
        set v($net) [{*}$get [voltage $size $net] $log]
    }
    foreach name {M5 M9A M9B M3 M4} {
        set id($name) [expr {abs([{*}$get [probe $size $name id] $log])}]
    }
    foreach name {M5 M3 M4} {
        set vdsat($name) [expr {abs([{*}$get [probe $size $name vdsat] $log])}]
    }
    set swing [dict get $size swing_v]
    set sink_vds [list [expr {$v(outn) - $v(s3)}] [expr {$v(outp) - $v(s4)}]]
    set sink_room [list [expr {[lindex $sink_vds 0] - $swing - $vdsat(M3)}] \
        [expr {[lindex $sink_vds 1] - $swing - $vdsat(M4)}]]
    set tail_vsd [expr {$v(vdd) - $v(tail)}]
    set gain [{*}$get adm $log]
    if {$gain <= 0} {
        quise::fail "$log: differential gain $gain is not positive, so the offset cannot be referred to the input"
    }
    return [dict create \
        supply_ua [expr {[{*}$get -i(vdut) $log] * 1e6}] \
        branch_ua [expr {($id(M5) + $id(M9A) + $id(M9B)) * 1e6}] \
        tail_ua [expr {$id(M5) * 1e6}] \
        cmfb_ua [expr {($id(M9A) + $id(M9B)) * 1e6}] \
        sink_ua [expr {($id(M3) + $id(M4)) / 2.0 * 1e6}] \
        out_cm_v [expr {($v(outp) + $v(outn)) / 2.0}] \
        offset_mv [expr {($v(outp) - $v(outn)) * 1e3}] \
        input_offset_mv [expr {($v(outp) - $v(outn)) * 1e3 / $gain}] \
        tail_vsd_v $tail_vsd \
        tail_vdsat_v $vdsat(M5) \
        tail_headroom_v [expr {$tail_vsd - $vdsat(M5)}] \
        sink_vds_v [tcl::mathfunc::min {*}$sink_vds] \
        sink_vdsat_v [expr {max($vdsat(M3), $vdsat(M4))}] \
        sink_headroom_v [tcl::mathfunc::min {*}$sink_room] \
        source_drop_v [expr {max($v(s3), $v(s4))}] \
        cmfb_tail_vsd_v [expr {$v(vdd) - max($v(sa), $v(sb))}] \
        gate_v $v(gate)]
}

# Work out gain and rejection at the signal frequency
proc preamp::ac_figures {size values log} {
    set differential [printed $values adm $log]
    set common [printed $values acm $log]
    set upper [printed $values upper_hz $log]
    if {$differential <= 0} {
        quise::fail "$log: differential gain $differential is not positive"
    }
    if {$common <= 0} {
        quise::fail "$log: common-mode gain $common is not positive, so no rejection can be given"
    }
    set divider [expr {[dict get $size load_pf] / ([dict get $size load_pf] + [dict get $size node_pf])}]
    set gain_db [expr {20.0 * log10($differential)}]
    return [dict create \
        gain_db $gain_db \
        g1_db [expr {$gain_db + 20.0 * log10($divider)}] \
        cmrr_db [expr {20.0 * log10($differential / $common)}] \
        upper_hz $upper]
}

# Work out the input noise and its parts
proc preamp::noise_figures {size values log} {
    set total [printed $values noise_v2 $log]
    set fets [printed $values fet_noise_v2 $log]
    set pair [printed $values pair_noise_v2 $log]
    foreach {name value} [list noise_v2 $total fet_noise_v2 $fets pair_noise_v2 $pair] {
        if {$value <= 0} {
            quise::fail "$log: $name is $value, not a positive noise"
        }
    }
    return [dict create \
        noise_uv2 [expr {$total * 1e12}] \
        noise_uvrms [expr {sqrt($total) * 1e6}] \
        fet_noise_uv2 [expr {$fets * 1e12}] \
        pair_noise_uv2 [expr {$pair * 1e12}] \
        load_noise_uv2 [expr {($total - $pair) * 1e12}]]
}

# Work out the CMFB loop's crossover and phase margin
proc preamp::cmfb_figures {values log} {
    set unity [printed $values unity_hz $log]
    set phase [printed $values phase_deg $log]
    set low [printed $values low_gain_db $log]
    if {$low <= 0} {
        quise::fail "$log: the CMFB loop gain at low frequency is $low dB, so it has no crossover"
    }
    return [dict create cmfb_unity_hz $unity cmfb_margin_deg [expr {180.0 + $phase}] cmfb_gain_db $low]
}

# Measure distortion without and then with the electrode offset
#
# The record holds both halves, so the first is cut off where the offset
# steps in.
proc preamp::thd_figures {folder} {
    variable signal_hz
    variable signal_periods
    set wave [quise::measure::read_wave [file join $folder thd.dat]]
    set half_s [expr {(2.0 + $signal_periods) / $signal_hz}]
    set first [lmap point $wave {
        if {[lindex $point 0] > $half_s} break
        set point
    }]
    return [dict create \
        thd_pct [quise::measure::thd $first $signal_hz $signal_periods 10] \
        thd_offset_pct [quise::measure::thd $wave $signal_hz $signal_periods 10]]
}

# Refuse an operating point away from the sized one
#
# ngspice can settle with a sink's source at some 1e8 V, where the kit's
# poly resistor body has grown with the voltage across it, and every figure
# from there would be wrong.
proc preamp::check_op {size values log} {
    set target [dict get $size out_cm_v]
    foreach net {outp outn} {
        set value [printed $values v($net) $log]
        if {abs($value - $target) > 0.2} {
            quise::fail [format "%s: %s sits at %.4g V, more than 0.2 V from the sized %.3g V,\
                so the operating point is not the amplifier's" $log $net $value $target]
        }
    }
}

# Fill and run one testbench
#
# The cmfb bench runs once for each state of the next stage and reports the
# worse margin.
proc preamp::run {bench} {
    variable benches
    if {$bench ni $benches} {
        quise::fail "no preamplifier bench '$bench' (benches: [join $benches {, }])"
    }
    if {$bench ne "cmfb"} {
        return [run_state $bench fast]
    }
    set states {}
    foreach state {record fast} {
        dict set states $state [run_state $bench $state]
    }
    return [worse_loop $states]
}

# Pick the state of the next stage that leaves the CMFB loop the least margin
proc preamp::worse_loop {states} {
    set worst ""
    set result {}
    dict for {state figures} $states {
        dict for {name value} $figures {
            dict set result ${name}_$state $value
        }
        if {$worst eq "" || [dict get $figures cmfb_margin_deg] < [dict get $states $worst cmfb_margin_deg]} {
            set worst $state
        }
    }
    if {$worst eq ""} {
        quise::fail "no state of the next stage was run"
    }
    return [dict merge [dict get $states $worst] $result]
}

proc preamp::run_state {bench state} {
    variable signal_hz
    variable signal_periods
    variable thd_peak_v
    variable offset_v
    set header [setting SIGNOFF_HEADER]
    set folder [file join [setting SIGNOFF_DIR] $state]
    file mkdir $folder
    set celsius [setting SIGNOFF_TEMP]
    set size_file [file join $::root build size eng_preamp.tcl]
    set size [quise::read_settings $size_file size]

    # Copy the cells with the resistors at the run's temperature
    set given [setting SIGNOFF_NETLIST]
    set netlist [file join $folder cells_at_temperature.spice]
    quise::write_file $netlist [correct_resistors [quise::read_file $given] $celsius $given]

    # Fill the fixture with this bench's drive and the next stage's state
    set drive [expr {$bench eq "thd" ? "dc 0 sin(0 $thd_peak_v $signal_hz)" : "dc 0 ac 1"}]
    set half_s [expr {(2.0 + $signal_periods) / $signal_hz}]
    set offset [expr {$bench eq "thd" ? "dc 0 pwl(0 0 $half_s 0 [expr {$half_s + 1e-6}] $offset_v)" : "dc 0"}]
    set fixture [file join $folder preamp_fixture.spice]
    set template [quise::read_file [file join $::root benches preamp_fixture.spice]]
    set extra_node ""
    if {$bench eq "cmfb"} {
        set netlist [break_loop $netlist $folder eng_preamp xm7 cm]
        set extra_node inject
    }
    set text [fill_deck $template [dict merge $size [fixture_settings $size [dict create \
        dm_source $drive off_source $offset dut_extra $extra_node load $state]]] $header $netlist {}]
    quise::write_file $fixture [correct_resistors $text $celsius $fixture]

    # Fill the bench's own deck
    set prints {}
    set extra [dict create folder $folder fixture $fixture generators "" generator_values "" generator_alters "" \
        signal_hz $signal_hz offset_v $offset_v \
        stop_s [expr {2.0 * $half_s}]]
    switch -- $bench {
        op { set prints [op_prints $size] }
        noise {
            lassign [noise_generators $size] lines values alters
            dict set extra generators [correct_resistors $lines $celsius "the noise generators"]
            dict set extra generator_values $values
            dict set extra generator_alters $alters
            set terms [lmap name {M1 M2} {
                string cat "onoise.m.xdut.xpair.x[string tolower $name].msky130_fd_pr__[dict get $size $name.type] ^ 2"
            }]
            lappend prints "let running = integ(([join $terms { + }]) / gain_squared)" \
                "let pair_noise_v2 = running\[length(running) - 1\]" "print pair_noise_v2"
        }
    }
    set template [quise::read_file [file join $::root benches preamp_$bench.spice]]
    set deck [file join $folder preamp_$bench.spice]
    quise::write_file $deck [fill_deck $template [dict merge $size $extra] $header $netlist $prints]

    lassign [run_deck $deck] log values
    check_op $size $values $log
    switch -- $bench {
        op { return [op_figures $size $values $log] }
        ac { return [ac_figures $size $values $log] }
        noise { return [noise_figures $size $values $log] }
        thd { return [thd_figures $folder] }
        cmfb { return [cmfb_figures $values $log] }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set figures [preamp::run [lindex $argv 0]]
        dict for {name value} $figures {
            quise::say [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
