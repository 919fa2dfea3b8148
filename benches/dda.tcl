#!/usr/bin/env tclsh
# DDA testbenches

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root quise main.tcl]
source [file join $root benches lib.tcl]

namespace eval dda {
    variable benches {op loop ac thd noise step}
    variable logic_v 1.8
    variable signal_hz 1000
    variable signal_periods 4
    variable settle_periods 1
    variable full_scale_v 0.5
    variable settle_v 0.005
    variable step_times {100e-6 300e-6 500e-6}
}

# Name a device's operating-point value inside the cell
proc dda::probe {size name key} {
    return "@m.xdut.x[string tolower $name].msky130_fd_pr__[dict get $size $name.type]\[$key\]"
}

# Give the level of the gain input for a gain setting
proc dda::gain_v {size level} {
    variable logic_v
    if {$level ni [dict get $size levels]} {
        quise::fail "gain level '$level' is not one of [join [dict get $size levels] {, }]"
    }
    return [expr {$level ? $logic_v : 0}]
}

# Find the bias current of this run's corner
proc dda::bias_current {size} {
    return [corner_bias $size unit_ua]
}

# Write the prints of the operating point
proc dda::op_prints {size} {
    set lines [list "print -i(vdut)"]
    foreach name {MD MTA MTB MS MO} {
        lappend lines "print [probe $size $name id]"
    }
    foreach name {MTA MTB MA1 MA2 MB1 MB2} {
        lappend lines "print [probe $size $name vdsat]"
    }
    foreach name {MA1 MB1} {
        lappend lines "print [probe $size $name id]" "print [probe $size $name gm]" "print [probe $size $name gmbs]"
    }
    foreach net {x y ta tb sa1 sa2 sb1 sb2} {
        lappend lines "print v(xdut.$net)"
    }
    lappend lines "print v(out) v(mid)"
    return $lines
}

# Work out the operating-point figures from the printed values
#
# The pair headroom is that of the worst of the four input devices.
proc dda::op_figures {size values log} {
    set get [list printed $values]
    foreach name {MD MTA MTB MS MO} {
        set id($name) [expr {abs([{*}$get [probe $size $name id] $log])}]
    }
    foreach name {MTA MTB MA1 MA2 MB1 MB2} {
        set vdsat($name) [expr {abs([{*}$get [probe $size $name vdsat] $log])}]
    }
    foreach net {x y ta tb sa1 sa2 sb1 sb2} {
        set v($net) [{*}$get v(xdut.$net) $log]
    }
    foreach net {out mid} {
        set v($net) [{*}$get v($net) $log]
    }
    set pair_room [list [expr {$v(y) - $v(sa1) - $vdsat(MA1)}] [expr {$v(x) - $v(sa2) - $vdsat(MA2)}] \
        [expr {$v(x) - $v(sb1) - $vdsat(MB1)}] [expr {$v(y) - $v(sb2) - $vdsat(MB2)}]]

    # Work out each pair's gm/ID with its source resistor, from the drop across it
    set ratios {}
    foreach name {MA1 MB1} source {sa1 sb1} tail {ta tb} {
        set current [expr {abs([{*}$get [probe $size $name id] $log])}]
        set gm [{*}$get [probe $size $name gm] $log]
        set gmb [{*}$get [probe $size $name gmbs] $log]
        if {$current <= 0 || $gm <= 0} {
            quise::fail "$log: $name carries $current A with a gm of $gm S, so its gm/ID cannot be taken"
        }
        set resistance [expr {($v($source) - $v($tail)) / $current}]
        lappend ratios $name [expr {$gm / (1.0 + ($gm + $gmb) * $resistance) / $current}]
    }
    lassign [quise::measure::worst_setting $ratios greatest] worst pair_gm_id
    return [dict create \
        supply_ua [expr {([{*}$get -i(vdut) $log] + $id(MD)) * 1e6}] \
        cell_supply_ua [expr {[{*}$get -i(vdut) $log] * 1e6}] \
        tail_a_ua [expr {$id(MTA) * 1e6}] \
        tail_b_ua [expr {$id(MTB) * 1e6}] \
        output_ua [expr {$id(MS) * 1e6}] \
        out_rest_mv [expr {($v(out) - $v(mid)) * 1e3}] \
        out_offset_mv [expr {abs($v(out) - $v(mid)) * 1e3}] \
        tail_a_headroom_v [expr {$v(ta) - $vdsat(MTA)}] \
        tail_b_headroom_v [expr {$v(tb) - $vdsat(MTB)}] \
        pair_headroom_v [tcl::mathfunc::min {*}$pair_room] \
        pair_gm_id $pair_gm_id \
        first_stage_v [expr {($v(x) + $v(y)) / 2.0}]]
}

# Write the loop sweeps of both gain settings
#
# The loop is broken at the gate of MB1. Each setting's figures carry its
# gain level in their names.
proc dda::loop_sweeps {size} {
    set lines {}
    foreach level [dict get $size levels] {
        lappend lines "alter vgain dc = [gain_v $size $level]" "op" "let out_$level = v(out)" "print out_$level" \
            "ac dec 50 10 100meg" \
            "let loop = -v(xdut.fb) / v(xdut.fb_loop)" "let loop_db = db(loop)" "let loop_deg = 180 / pi * cph(loop)" \
            "let beta = mag(v(xdut.fb) / v(out))" \
            "meas ac low_gain_db_$level find loop_db at=10" \
            "meas ac loop_1k_db_$level find loop_db at=@SIGNAL_HZ@" \
            "meas ac beta_$level find beta at=@SIGNAL_HZ@" \
            "meas ac unity_hz_$level when loop_db=0" \
            "meas ac phase_deg_$level find loop_deg when loop_db=0"
    }
    return [join $lines \n]
}

# Work out the margin, crossover and GBW of each setting, and the worse
proc dda::loop_figures {size values log} {
    set figures {}
    set margins {}
    set unities {}
    foreach level [dict get $size levels] {
        foreach name {low_gain_db loop_1k_db beta unity_hz phase_deg} {
            set value($name) [printed $values ${name}_$level $log]
        }
        if {$value(low_gain_db) <= 0} {
            quise::fail "$log: the loop gain at 10 Hz is $value(low_gain_db) dB at gain level $level, so it has no crossover"
        }
        if {$value(beta) <= 0 || $value(unity_hz) <= 0} {
            quise::fail "$log: the feedback factor $value(beta) or crossover $value(unity_hz) Hz at gain level $level is not positive"
        }
        set margin [expr {180.0 + $value(phase_deg)}]
        dict set figures margin_${level}_deg $margin
        dict set figures unity_${level}_hz $value(unity_hz)
        dict set figures gbw_${level}_hz [expr {$value(unity_hz) / $value(beta)}]
        dict set figures loop_1k_${level}_db $value(loop_1k_db)
        lappend margins level$level $margin
        lappend unities $value(unity_hz)
    }
    lassign [quise::measure::worst_setting $margins least] worst margin
    return [dict merge $figures [dict create \
        margin_deg $margin \
        margin_spread_deg [expr {abs([dict get $figures margin_1_deg] - [dict get $figures margin_0_deg])}] \
        unity_ratio [expr {[dict get $figures unity_1_hz] / [dict get $figures unity_0_hz]}] \
        loop_1k_db [expr {min([dict get $figures loop_1k_0_db], [dict get $figures loop_1k_1_db])}]]]
}

# Write the closed-loop sweeps of both gain settings
proc dda::ac_sweeps {size} {
    set lines {}
    foreach level [dict get $size levels] {
        lappend lines "alter vgain dc = [gain_v $size $level]" "op" "let out_$level = v(out)" "print out_$level" \
            "ac dec 50 10 10meg" \
            "meas ac g2_$level find vm(out) at=@SIGNAL_HZ@" \
            "let edge = g2_$level / sqrt(2)" \
            "meas ac lp_hz_$level when vm(out)=edge fall=1" \
            "let peak_$level = vecmax(vm(out))" "print peak_$level"
    }
    return [join $lines \n]
}

# Work out G2, the upper corner and the peaking of each setting
#
# The upper corner held is the lower of the two settings'.
proc dda::ac_figures {size values log} {
    set figures {}
    set corners {}
    foreach level [dict get $size levels] {
        set g2 [printed $values g2_$level $log]
        set lp [printed $values lp_hz_$level $log]
        set peak [printed $values peak_$level $log]
        if {$g2 <= 0} {
            quise::fail "$log: G2 at gain level $level is $g2, not positive"
        }
        dict set figures g2_${level}_db [expr {20.0 * log10($g2)}]
        dict set figures lp_${level}_hz $lp
        dict set figures peaking_${level}_db [expr {20.0 * log10($peak / $g2)}]
        lappend corners level$level $lp
    }
    lassign [quise::measure::worst_setting $corners least] worst lp
    return [dict merge $figures [dict create lp_corner_hz $lp \
        peaking_db [expr {max([dict get $figures peaking_0_db], [dict get $figures peaking_1_db])}]]]
}

# Work out how far and how long out moves after each write to the gain input
#
# Each settling time runs from the write to the last moment out is farther
# than settle_v from mid, and out must rest within settle_v before the
# next write.
proc dda::step_figures {values log} {
    variable settle_v
    variable step_times
    lassign $step_times up down stop
    foreach name {low_v high_v settle_up_s settle_down_s rest_up_v rest_down_v} {
        set value($name) [printed $values $name $log]
    }
    foreach name {rest_up_v rest_down_v} {
        if {$value($name) >= $settle_v} {
            quise::fail [format "%s: out rests %.3g mV from mid after a gain write, not within %g mV" \
                $log [expr {$value($name) * 1e3}] [expr {$settle_v * 1e3}]]
        }
    }
    set settles [list up [expr {($value(settle_up_s) - $up) * 1e6}] down [expr {($value(settle_down_s) - $down) * 1e6}]]
    lassign [quise::measure::worst_setting $settles greatest] worst slowest
    return [dict create gain_settle_us $slowest settle_up_us [dict get $settles up] \
        settle_down_us [dict get $settles down] kick_low_v $value(low_v) kick_high_v $value(high_v)]
}

# Give the differential input that drives out to full scale at a setting
proc dda::full_scale_input {size level} {
    variable full_scale_v
    return [expr {$full_scale_v / [dict get $size g2.$level]}]
}

# Work out the input noise, referred to the front-end input through G1
proc dda::noise_figures {size values log} {
    set total [printed $values noise_v2 $log]
    set fets [printed $values fet_noise_v2 $log]
    foreach {name value} [list noise_v2 $total fet_noise_v2 $fets] {
        if {$value <= 0} {
            quise::fail "$log: $name is $value, not a positive noise"
        }
    }
    set g1 [dict get $size g1]
    return [dict create \
        noise_uv2 [expr {$total / $g1 ** 2 * 1e12}] \
        input_noise_uv2 [expr {$total * 1e12}] \
        fet_noise_uv2 [expr {$fets * 1e12}] \
        resistor_noise_uv2 [expr {($total - $fets) * 1e12}]]
}

# Refuse an operating point away from the sized one
proc dda::check_op {size values log {name v(out)}} {
    set mid [dict get $size mid_v]
    set value [printed $values $name $log]
    if {abs($value - $mid) > 0.2} {
        quise::fail [format "%s: out sits at %.4g V, more than 0.2 V from mid at %.3g V,\
            so the operating point is not the amplifier's" $log $value $mid]
    }
}

# Fill the fixture for one run, at the 40 dB setting unless changed
#
# Changes may set level, gain_v (a source in place of the level's),
# dm_source or dut_extra; other keys pass through.
proc dda::write_fixture {size folder header netlist {changes {}}} {
    set settings [dict merge [dict create level 0 dm_source "dc 0 ac 1" dut_extra ""] $changes]
    if {![dict exists $changes gain_v]} {
        dict set settings gain_v [gain_v $size [dict get $settings level]]
    }
    dict set settings ibias_a [format %.6g [bias_current $size]]
    return [fill_fixture dda $size $settings $folder $header $netlist]
}

# Fill and run one testbench
proc dda::run {bench} {
    variable benches
    if {$bench ni $benches} {
        quise::fail "no DDA bench '$bench' (benches: [join $benches {, }])"
    }
    set size [quise::read_settings [file join $::root build size eng_dda.tcl] size]
    if {$bench eq "thd"} {
        set figures {}
        set distortions {}
        foreach level [dict get $size levels] {
            set value [dict get [run_one $size thd [dict create level $level]] thd_pct]
            dict set figures thd_${level}_pct $value
            lappend distortions level$level $value
        }
        lassign [quise::measure::worst_setting $distortions greatest] worst thd
        return [dict merge $figures [dict create thd_pct $thd]]
    }
    return [run_one $size $bench {}]
}

proc dda::run_one {size bench changes} {
    variable signal_hz
    variable signal_periods
    variable settle_periods
    set header [setting SIGNOFF_HEADER]
    set folder [setting SIGNOFF_DIR]
    if {[dict exists $changes level]} {
        set folder [file join $folder level[dict get $changes level]]
        file mkdir $folder
    }
    set celsius [setting SIGNOFF_TEMP]

    # Copy the cell with the resistors at the run's temperature
    set given [setting SIGNOFF_NETLIST]
    set netlist [file join $folder cells_at_temperature.spice]
    quise::write_file $netlist [correct_resistors [quise::read_file $given] $celsius $given]

    # Fill the fixture with this bench's drive
    set stop_s [expr {($settle_periods + $signal_periods) / double($signal_hz)}]
    switch -- $bench {
        loop {
            set netlist [break_loop $netlist $folder eng_dda xmb1 fb]
            dict set changes dut_extra inject
            dict set changes dm_source "dc 0"
        }
        thd {
            dict set changes dm_source [format "dc 0 sin(0 %.6g %g)" \
                [full_scale_input $size [dict get $changes level]] $signal_hz]
        }
        step {
            variable logic_v
            variable step_times
            lassign $step_times up down
            dict set changes gain_v [format "pwl(0 0 %g 0 %g %g %g %g %g 0)" \
                $up [expr {$up + 1e-9}] $logic_v $down $logic_v [expr {$down + 1e-9}]]
        }
    }
    set fixture [write_fixture $size $folder $header $netlist $changes]

    # Fill the bench's own deck
    variable settle_v
    set extra [dict create folder $folder fixture $fixture sweeps "" signal_hz $signal_hz stop_s $stop_s \
        generators "" generator_values "" generator_alters "" settle_v $settle_v]
    set prints {}
    switch -- $bench {
        op { set prints [op_prints $size] }
        loop { dict set extra sweeps [string map [list @SIGNAL_HZ@ $signal_hz] [loop_sweeps $size]] }
        ac { dict set extra sweeps [string map [list @SIGNAL_HZ@ $signal_hz] [ac_sweeps $size]] }
        noise {
            lassign [noise_generators $size] lines values alters
            dict set extra generators [correct_resistors $lines $celsius "the noise generators"]
            dict set extra generator_values $values
            dict set extra generator_alters $alters
        }
    }
    set template [quise::read_file [file join $::root benches dda_$bench.spice]]
    set deck [file join $folder dda_$bench.spice]
    quise::write_file $deck [fill_deck $template [dict merge $size $extra] $header $netlist $prints]

    lassign [run_deck $deck] log values
    if {$bench in {loop ac}} {
        foreach level [dict get $size levels] {
            check_op $size $values $log out_$level
        }
    } else {
        check_op $size $values $log
    }
    switch -- $bench {
        op { return [op_figures $size $values $log] }
        loop { return [loop_figures $size $values $log] }
        ac { return [ac_figures $size $values $log] }
        noise { return [noise_figures $size $values $log] }
        step { return [step_figures $values $log] }
        thd {
            set wave [quise::measure::read_wave [file join $folder thd.dat]]
            return [dict create thd_pct [quise::measure::thd $wave $signal_hz $signal_periods 10]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set figures [dda::run [lindex $argv 0]]
        dict for {name value} $figures {
            quise::say [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
