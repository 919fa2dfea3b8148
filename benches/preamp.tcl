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

# Roles of the devices that the benches probe: kind, gate and a channel net
namespace eval preamp {
    variable roles {
        M1 {pfet_01v8 inp outn} M2 {pfet_01v8 inn outp} M5 {pfet_01v8 bias tail}
        M9A {pfet_01v8 bias sa} M9B {pfet_01v8 bias sb} M3 {nfet_01v8 gate outn} M4 {nfet_01v8 gate outp}
        M7 {pfet_01v8 cm d7}
    }
}

# Read the kit transistors of the preamplifier from a netlist, with those
# of a pair subcircuit under their instance path and on the nets that the
# instance ties their ports to, as {path kind nets width}
proc preamp::transistors {netlist} {
    lassign [read_subcircuits $netlist] ports bodies
    if {![dict exists $bodies eng_preamp]} {
        quise::fail "$netlist holds no subcircuit eng_preamp"
    }
    set found {}
    foreach words [dict get $bodies eng_preamp] {
        set transistor [kit_transistor $words]
        if {$transistor ne ""} {
            lappend found $transistor
            continue
        }
        set connections [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set child [lindex $connections end]
        if {$child eq "eng_pair" && [dict exists $bodies eng_pair]} {
            set outer {}
            foreach port [dict get $ports eng_pair] net [lrange $connections 0 end-1] {
                dict set outer $port $net
            }
            foreach inner [dict get $bodies eng_pair] {
                set transistor [kit_transistor $inner]
                if {$transistor eq ""} {
                    continue
                }
                lassign $transistor path kind nets w
                set nets [lmap net $nets {
                    expr {[dict exists $outer $net] ? [dict get $outer $net] : $net}
                }]
                lappend found [list [string tolower [lindex $words 0]].$path $kind $nets \
                    [expr {$w * [device_multiple $words]}]]
            }
        }
    }
    return $found
}

# Sort the probed devices of a netlist into their roles
proc preamp::find_roles {netlist} {
    variable roles
    return [match_roles $roles [transistors $netlist] $netlist]
}

proc preamp::voltage {size net} {
    return "v([cell_node $size $net])"
}

# Write the prints of the operating point
proc preamp::op_prints {size roles} {
    set lines [list "print -i(vdut)"]
    foreach name {M5 M9A M9B M3 M4} {
        foreach probe [role_probes $roles $name id] {
            lappend lines "print $probe"
        }
    }
    foreach name {M5 M3 M4} {
        foreach probe [role_probes $roles $name vdsat] {
            lappend lines "print $probe"
        }
    }
    foreach net {outp outn vdd tail s3 s4 sa sb gate} {
        lappend lines "print [voltage $size $net]"
    }
    return $lines
}

# Work out the operating-point figures from the printed values
#
# A role drawn as several devices adds their currents and takes the highest
# saturation voltage. The sinks and the CMFB sides report the worse of their
# two devices.
proc preamp::op_figures {size roles values log} {
    set get [list printed $values]
    foreach net {outp outn vdd tail s3 s4 sa sb gate} {
        set v($net) [{*}$get [voltage $size $net] $log]
    }
    foreach name {M5 M9A M9B M3 M4} {
        set id($name) 0.0
        foreach probe [role_probes $roles $name id] {
            set id($name) [expr {$id($name) + abs([{*}$get $probe $log])}]
        }
    }
    foreach name {M5 M3 M4} {
        set vdsat($name) [tcl::mathfunc::max {*}[lmap probe [role_probes $roles $name vdsat] {
            expr {abs([{*}$get $probe $log])}
        }]]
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

# Add up the pair's output noise over every device of M1 and M2, a few
# terms a line, and refer it to the input
proc preamp::pair_noise_prints {roles} {
    set terms {}
    foreach name {M1 M2} {
        set kind [dict get $roles $name kind]
        foreach path [dict get $roles $name paths] {
            lappend terms "onoise.m.xdut.$path.msky130_fd_pr__$kind ^ 2"
        }
    }
    set lines [sum_lines pair_density "0 * onoise_spectrum" $terms]
    lappend lines "let running = integ(pair_density / gain_squared)" \
        "let pair_noise_v2 = running\[length(running) - 1\]" "print pair_noise_v2"
    return $lines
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
    set roles [find_roles $netlist]
    check_widths $roles $size $netlist

    # Fill the fixture with this bench's drive and the next stage's state
    set drive [expr {$bench eq "thd" ? "dc 0 sin(0 $thd_peak_v $signal_hz)" : "dc 0 ac 1"}]
    set half_s [expr {(2.0 + $signal_periods) / $signal_hz}]
    set offset [expr {$bench eq "thd" ? "dc 0 pwl(0 0 $half_s 0 [expr {$half_s + 1e-6}] $offset_v)" : "dc 0"}]
    set fixture [file join $folder preamp_fixture.spice]
    set template [quise::read_file [file join $::root benches preamp_fixture.spice]]
    set extra_node ""
    if {$bench eq "cmfb"} {
        set loop_device [dict get $roles M7 paths]
        if {[llength $loop_device] != 1} {
            quise::fail "$netlist: the CMFB loop is broken at one gate, but M7 is drawn as [llength $loop_device] devices"
        }
        set netlist [break_loop $netlist $folder eng_preamp [lindex $loop_device 0] cm]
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
        op { set prints [op_prints $size $roles] }
        noise {
            lassign [noise_generators $size] lines values alters
            dict set extra generators [correct_resistors $lines $celsius "the noise generators"]
            dict set extra generator_values $values
            dict set extra generator_alters $alters
            lappend prints {*}[pair_noise_prints $roles]
        }
    }
    set template [quise::read_file [file join $::root benches preamp_$bench.spice]]
    set deck [file join $folder preamp_$bench.spice]
    quise::write_file $deck [fill_deck $template [dict merge $size $extra] $header $netlist $prints]

    lassign [run_deck $deck] log values
    check_op $size $values $log
    switch -- $bench {
        op { return [op_figures $size $roles $values $log] }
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
