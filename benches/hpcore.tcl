#!/usr/bin/env tclsh
# High-pass core testbenches

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root quise main.tcl]
source [file join $root benches lib.tcl]

namespace eval hpcore {
    variable benches {op ac noise thd rest}
    variable logic_v 1.8
    variable step_v 0.01
    variable step_s 50e-6
    variable step_stop_s 600e-6
    variable signal_hz 1000
    variable signal_periods 4
    variable settle_s 10e-3
    variable thd_peak_v 0.025
    variable inject_max_pct 1.0
}

# Roles of the devices that the benches probe: kind, gate and a channel net
namespace eval hpcore {
    variable roles {
        MP1 {pfet_01v8 g n1} MP2 {pfet_01v8 g vbp} MN3 {nfet_01v8 n1 s1} MP0 {pfet_01v8 ao vbp}
        MA5 {nfet_01v8 ibias tail} MA6 {nfet_01v8 ibias ibias} MSA {pfet_01v8 ao awake}
        MSK {nfet_01v8 ibias awake} MSI {pfet_01v8 awake n1} MPRP {pfet_01v8 g hpp} MPRN {pfet_01v8 g hpn}
    }
    variable op_roles {MP1 MP2 MN3 MP0 MA5 MA6 MSA MSK MSI}
}

# Read the kit transistors of the high-pass core from a netlist as
# {path kind nets width}
proc hpcore::transistors {netlist} {
    lassign [read_subcircuits $netlist] ports bodies
    if {![dict exists $bodies eng_hpcore]} {
        quise::fail "$netlist holds no subcircuit eng_hpcore"
    }
    set found {}
    foreach words [dict get $bodies eng_hpcore] {
        set transistor [kit_transistor $words]
        if {$transistor ne ""} {
            lappend found $transistor
        }
    }
    return $found
}

# Sort the probed devices of a netlist into their roles, or into the named
# roles alone
proc hpcore::find_roles {netlist {names {}}} {
    variable roles
    set wanted $roles
    if {[llength $names] > 0} {
        set wanted [dict filter $roles key {*}$names]
    }
    return [match_roles $wanted [transistors $netlist] $netlist]
}

# Add up the conductance of each pseudo-resistor's devices as gds_p and gds_n
proc hpcore::conductance_lines {roles} {
    set lines {}
    foreach {name role} {gds_p MPRP gds_n MPRN} {
        lappend lines {*}[sum_lines $name 0 [role_probes $roles $role gds]]
    }
    lappend lines "print gds_p gds_n"
    return $lines
}

# Give the levels of hpsel1 and hpsel0 for a code
proc hpcore::code_levels {size code} {
    variable logic_v
    if {$code ni [dict get $size codes]} {
        quise::fail "hpsel code '$code' is not one of [join [dict get $size codes] {, }]"
    }
    return [list [expr {($code >> 1) & 1 ? $logic_v : 0}] [expr {$code & 1 ? $logic_v : 0}]]
}

# Find the bias current of this run's corner
proc hpcore::bias_current {size} {
    return [corner_bias $size tail_ua]
}

# Write the prints of the operating point
proc hpcore::op_prints {roles} {
    variable op_roles
    set lines [list "print -i(vdut)"]
    foreach name $op_roles {
        foreach probe [role_probes $roles $name id] {
            lappend lines "print $probe"
        }
    }
    foreach net {g s1 vbp ao awake} {
        lappend lines "print v(xdut.$net)"
    }
    lappend lines "print v(hpp) v(hpn) v(hpref)"
    return $lines
}

# Work out the operating-point figures from the printed values
#
# A role drawn as several devices adds the magnitudes of their currents,
# since a device drawn source first prints its current negative.
# The rest level reports the high-pass node farther from hpref. A start-up
# that still drives n1 would move MP1's current, so the run fails there.
proc hpcore::op_figures {roles values log} {
    variable step_v
    variable inject_max_pct
    variable op_roles
    set get [list printed $values]
    foreach name $op_roles {
        set id($name) 0.0
        foreach probe [role_probes $roles $name id] {
            set id($name) [expr {$id($name) + abs([{*}$get $probe $log])}]
        }
    }
    foreach net {g s1 vbp ao awake} {
        set v($net) [{*}$get v(xdut.$net) $log]
    }
    foreach net {hpp hpn hpref} {
        set v($net) [{*}$get v($net) $log]
    }
    set inject_pct [expr {$id(MSI) / $id(MP1) * 100.0}]
    if {$inject_pct > $inject_max_pct} {
        quise::fail [format "%s: MSI drives %.3g nA into n1, %.3g %% of MP1's current, over %g %%" \
            $log [expr {$id(MSI) * 1e9}] $inject_pct $inject_max_pct]
    }
    set rest [list [expr {abs($v(hpp) - $v(hpref))}] [expr {abs($v(hpn) - $v(hpref))}]]
    set overshoots {}
    foreach setting {top low} {
        set start [{*}$get s1_start_$setting $log]
        set peak [{*}$get s1_peak_$setting $log]
        set final [{*}$get s1_final_$setting $log]
        set settled [expr {$final - $start}]
        if {$settled < 0.9 * $step_v} {
            quise::fail [format "%s: at the %s setting the source of MP1 moved %.3g mV for a %.3g mV step of hpref" \
                $log [dict get {top highest low lowest} $setting] [expr {$settled * 1e3}] [expr {$step_v * 1e3}]]
        }
        dict set overshoots $setting [expr {max(0.0, ($peak - $final) / $settled * 100.0)}]
    }
    return [dict create \
        supply_ua [expr {([{*}$get -i(vdut) $log] + $id(MA6)) * 1e6}] \
        cell_supply_ua [expr {[{*}$get -i(vdut) $log] * 1e6}] \
        branch_ua [expr {($id(MP0) + $id(MA5) + $id(MSK)) * 1e6}] \
        mp1_na [expr {$id(MP1) * 1e9}] \
        mp2_na [expr {$id(MP2) * 1e9}] \
        mn3_na [expr {$id(MN3) * 1e9}] \
        amp_na [expr {$id(MA5) * 1e9}] \
        start_na [expr {$id(MSK) * 1e9}] \
        inject_pa [expr {$id(MSI) * 1e12}] \
        inject_pct $inject_pct \
        awake_v $v(awake) \
        gate_v $v(g) \
        source_error_mv [expr {($v(s1) - $v(hpref)) * 1e3}] \
        rp_v [expr {$v(vbp) - $v(s1)}] \
        rest_mv [expr {[tcl::mathfunc::max {*}$rest] * 1e3}] \
        overshoot_pct [expr {max([dict get $overshoots top], [dict get $overshoots low])}] \
        overshoot_top_pct [dict get $overshoots top] \
        overshoot_low_pct [dict get $overshoots low]]
}

# Write the ac sweeps of the four settings
#
# Each setting's operating point is printed under names of its own, so that
# each can be checked.
proc hpcore::ac_sweeps {size folder} {
    set lines {}
    foreach code [dict get $size codes] {
        lassign [code_levels $size $code] sel1 sel0
        lappend lines "alter vsel1 dc = $sel1" "alter vsel0 dc = $sel0" "op"
        foreach {name net} {hpp hpp hpn hpn g xdut.g s1 xdut.s1} {
            lappend lines "let ${name}_$code = v($net)" "print ${name}_$code"
        }
        lappend lines "ac dec 100 1 1meg" "let h = mag(v(hpp) - v(hpn))" "wrdata [file join $folder ac_$code.dat] h"
    }
    return [join $lines \n]
}

# Check the operating point of every setting of the ac bench
proc hpcore::check_settings {size values log} {
    foreach code [dict get $size codes] {
        set renamed {}
        foreach {name net} {hpp v(hpp) hpn v(hpn) g v(xdut.g) s1 v(xdut.s1)} {
            dict set renamed $net [printed $values ${name}_$code $log]
        }
        if {[catch {check_op $size $renamed $log} message]} {
            regsub {^quise: } $message {} message
            quise::fail "$message (hpsel code $code)"
        }
    }
}

# Measure the corner of every setting and the divider above them
proc hpcore::ac_figures {size folder} {
    set corners {}
    set top_level ""
    foreach code [dict get $size codes] {
        set path [file join $folder ac_$code.dat]
        set response [quise::measure::read_wave $path]
        if {[catch {quise::measure::hp_corner $response} corner]} {
            regsub {^quise: } $corner {} corner
            quise::fail "$path: $corner"
        }
        lappend corners [list code$code $corner]
        set level [lindex $response end 1]
        if {$top_level eq "" || $level < $top_level} {
            set top_level $level
        }
    }
    set steps [quise::measure::setting_steps $corners]
    foreach pair [dict get $steps out_of_order] {
        quise::say "hpcore: [lindex $pair 1] does not lie above [lindex $pair 0]"
    }
    set figures [dict create \
        hp_corner_hz [lindex [quise::measure::highest_corner $corners] 1] \
        step_ratio [dict get $steps step_ratio] \
        divider_db [expr {20.0 * log10($top_level)}]]
    foreach pair $corners {
        dict set figures hp_[string range [lindex $pair 0] 4 end]_hz [lindex $pair 1]
    }
    return [dict merge $figures [step_figures [step_errors $size $figures]]]
}

# Compare each cut-off step with its nominal ratio
proc hpcore::step_errors {size figures} {
    set spec [quise::read_settings [file join $::root spec eng_frontend.tcl] spec]
    set tolerance [quise::size::number $spec hp.step_tolerance_pct spec/eng_frontend.tcl]
    set nominals {}
    set corners {}
    foreach code [dict get $size codes] {
        if {![dict exists $size cutoff_hz.$code]} {
            quise::fail "the size report gives no nominal corner cutoff_hz.$code"
        }
        dict set nominals $code [dict get $size cutoff_hz.$code]
        if {[dict exists $figures hp_${code}_hz]} {
            dict set corners $code [dict get $figures hp_${code}_hz]
        }
    }
    return [dict merge [quise::measure::step_errors $corners $nominals $tolerance] \
        [dict create tolerance_pct $tolerance]]
}

# Give the step errors as figures of the ac bench
proc hpcore::step_figures {steps} {
    set figures {}
    dict for {code step} [dict get $steps steps] {
        dict set figures step_${code}_error_pct [dict get $step error_pct]
    }
    dict set figures step_error_pct [dict get $steps step_error_pct]
    return $figures
}

# Print each cut-off step and give a line for each one out of tolerance
proc hpcore::check_steps {size figures} {
    set steps [step_errors $size $figures]
    set tolerance [dict get $steps tolerance_pct]
    set problems {}
    dict for {code step} [dict get $steps steps] {
        dict with step {}
        set text [format "step %s, code %s to %s, is %.4f against %.4f" $code $below $code $measured $nominal]
        if {abs($error_pct) > $tolerance} {
            lappend problems [format "%s, %+.2f %% off its nominal ratio, over the %g %% of\
                hp.step_tolerance_pct" $text $error_pct $tolerance]
        } else {
            quise::say [format "hpcore: %s, %+.2f %%, within %g %%" $text $error_pct $tolerance]
        }
    }
    return $problems
}

# Measure the rest of the high-pass nodes from the printed operating point
proc hpcore::rest_figures {values log} {
    set spec [quise::read_settings [file join $::root spec eng_frontend.tcl] spec]
    set bound [quise::size::number $spec hp.rest_max_mv spec/eng_frontend.tcl]
    set levels {}
    foreach name {v(hpp) v(hpn) v(hpref)} {
        dict set levels $name [printed $values $name $log]
    }
    set rest [quise::measure::rest_levels $levels {hpp hpn} hpref $bound]
    quise::say [format "hpcore: %s rests %.4g mV from hpref, %s the %g mV of hp.rest_max_mv" \
        [dict get $rest worst] [dict get $rest rest_mv] \
        [expr {[dict get $rest pass] ? "within" : "over"}] $bound]
    return [dict filter $rest key *_mv]
}

# Work out the pseudo-resistors' noise at the input
#
# The kit's channel noise of a FET at zero VDS is below 4kT gds, so the
# figure held is 4kT gds of each device through its node, and the kit's own
# figure is printed beside it.
proc hpcore::noise_figures {size values log celsius} {
    set kt [expr {$::quise::boltzmann * ($celsius + 273.15)}]
    set g1 [dict get $size g1]
    foreach name {gds_p gds_n zp_v2 zn_v2 kit_v2} {
        set value [printed $values $name $log]
        if {$value <= 0} {
            quise::fail "$log: $name is $value, not positive"
        }
        set v($name) $value
    }
    set output [expr {4.0 * $kt * ($v(gds_p) * $v(zp_v2) + $v(gds_n) * $v(zn_v2))}]
    return [dict create \
        noise_uv2 [expr {$output / $g1 ** 2 * 1e12}] \
        kit_noise_uv2 [expr {$v(kit_v2) / $g1 ** 2 * 1e12}] \
        output_uv2 [expr {$output * 1e12}] \
        pseudo_resistor_mohm [expr {2.0 / ($v(gds_p) + $v(gds_n)) / 1e6}]]
}

# Measure distortion over the last periods of the record
proc hpcore::thd_figures {folder} {
    variable signal_hz
    variable signal_periods
    set wave [quise::measure::read_wave [file join $folder thd.dat]]
    return [dict create thd_pct [quise::measure::thd $wave $signal_hz $signal_periods 10]]
}

# Put the weak-inversion law in place of each pseudo-resistor
#
# The kit's pfet near zero VDS is more linear than the exponential law of a
# device in weak inversion with its well at the source, so the distortion is
# also measured with all the devices of MPRP, and of MPRN, replaced by one
# current of that law. Its conductance, given by role in conductances, is
# the one that the kit gives those devices together at the operating point.
proc hpcore::law_netlist {netlist folder conductances celsius} {
    set roles [find_roles $netlist {MPRP MPRN}]
    set owner {}
    dict for {role found} $roles {
        foreach path [dict get $found paths] {
            dict set owner $path $role
        }
    }

    # Take out every device of the two roles, keeping its channel ends
    set ends {}
    set inside 0
    set written 0
    set result {}
    foreach line [split [regsub -all {\n\+} [quise::read_file $netlist] " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq "eng_hpcore"} {
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            lappend result {*}[law_sources $roles $ends $conductances $celsius $netlist]
            set inside 0
            set written 1
        } elseif {$inside && [dict exists $owner $keyword]} {
            dict lappend ends [dict get $owner $keyword] [list [lindex $words 1] [lindex $words 3]]
            continue
        }
        lappend result $line
    }
    if {!$written} {
        quise::fail "$netlist: eng_hpcore has no .ends, so the law currents have no place"
    }
    set target [file join $folder law.spice]
    quise::write_file $target "[join $result \n]\n"
    return $target
}

# Write one law current for each pseudo-resistor role, from its high-pass
# node to the other channel end that all its devices share
proc hpcore::law_sources {found ends conductances celsius netlist} {
    variable roles
    set thermal_voltage [quise::thermal_voltage $celsius]
    set lines {}
    foreach role {MPRP MPRN} {
        set node [lindex [dict get $roles $role] 2]
        set pairs [expr {[dict exists $ends $role] ? [dict get $ends $role] : {}}]
        set count [llength [dict get $found $role paths]]
        if {[llength $pairs] != $count} {
            quise::fail "$netlist: found [llength $pairs] of the $count devices of $role inside eng_hpcore to replace"
        }
        set others {}
        foreach pair $pairs {
            lassign $pair drain source
            set other $drain
            if {[regsub {__.*$} $drain ""] eq $node} {
                set other $source
            }
            dict set others [regsub {__.*$} $other ""] $other
        }
        if {[dict size $others] != 1} {
            quise::fail "$netlist: the devices of $role join $node to [join [dict keys $others] {, }], not to one net"
        }
        set other [lindex [dict values $others] 0]
        set g0 [dict get $conductances $role]
        lappend lines [format "b%s %s %s i = %.6g * %.6g * (exp((v(%s) - v(%s)) / %.6g) - 1)" \
            [string tolower $role] $node $other $g0 $thermal_voltage $node $other $thermal_voltage]
    }
    return $lines
}

# Refuse an operating point away from the sized one
#
# The bias loop also rests with no current, where the gate of MPR floats and
# no figure would mean anything.
proc hpcore::check_op {size values log} {
    set hpref [dict get $size hpref_v]
    foreach net {hpp hpn} {
        set value [printed $values v($net) $log]
        if {abs($value - $hpref) > 0.1} {
            quise::fail [format "%s: %s sits at %.4g V, more than 0.1 V from hpref" $log $net $value]
        }
    }
    set gate [printed $values v(xdut.g) $log]
    if {$gate > $hpref - 0.3} {
        quise::fail [format "%s: the gate of MPR sits at %.4g V, within 0.3 V of hpref, so the bias\
            loop has no current" $log $gate]
    }
    set source [printed $values v(xdut.s1) $log]
    if {abs($source - $hpref) > 0.02} {
        quise::fail [format "%s: the source of MP1 sits at %.4g V, more than 20 mV from hpref,\
            so the amplifier does not hold it" $log $source]
    }
}

# Find the code of the lowest setting, where the pseudo-resistors are largest
proc hpcore::lowest_code {size} {
    set lowest ""
    foreach code [dict get $size codes] {
        if {![dict exists $size cutoff_hz.$code]} {
            quise::fail "the size report gives no nominal corner cutoff_hz.$code"
        }
        set corner [dict get $size cutoff_hz.$code]
        if {$lowest eq "" || $corner < [dict get $size cutoff_hz.$lowest]} {
            set lowest $code
        }
    }
    if {$lowest eq ""} {
        quise::fail "the size report gives no hpsel codes"
    }
    return $lowest
}

# Fill the fixture for one run, at the highest setting unless changed
#
# Changes may set hpref_source, dm_source or code; other keys pass through.
proc hpcore::write_fixture {size folder header netlist {changes {}}} {
    set hpref [dict get $size hpref_v]
    set settings [dict merge [dict create hpref_source "dc $hpref" dm_source "dc 0 ac 1" \
        code [dict get $size top_code]] $changes]
    lassign [code_levels $size [dict get $settings code]] sel1 sel0
    dict set settings sel1_v $sel1
    dict set settings sel0_v $sel0
    dict set settings ibias_a [format %.6g [bias_current $size]]
    return [fill_fixture hpcore $size $settings $folder $header $netlist]
}

# Fill and run one testbench at the highest setting, or every setting for ac
proc hpcore::run {bench} {
    variable benches
    variable step_v
    variable step_s
    variable step_stop_s
    variable signal_hz
    variable signal_periods
    variable settle_s
    variable thd_peak_v
    if {$bench ni $benches} {
        quise::fail "no high-pass core bench '$bench' (benches: [join $benches {, }])"
    }
    set header [setting SIGNOFF_HEADER]
    set folder [setting SIGNOFF_DIR]
    set celsius [setting SIGNOFF_TEMP]
    set size [quise::read_settings [file join $::root build size eng_hpcore.tcl] size]

    # Copy the cells with the resistors at the run's temperature
    set given [setting SIGNOFF_NETLIST]
    set netlist [file join $folder cells_at_temperature.spice]
    quise::write_file $netlist [correct_resistors [quise::read_file $given] $celsius $given]
    set roles [find_roles $netlist]
    check_widths $roles $size $netlist

    # Fill the fixture at the highest setting
    set hpref [dict get $size hpref_v]
    set changes [dict create stop_s [expr {$settle_s + $signal_periods / double($signal_hz)}]]
    switch -- $bench {
        op {
            dict set changes hpref_source "dc $hpref pwl(0 $hpref $step_s $hpref [expr {$step_s + 1e-7}]\
                [expr {$hpref + $step_v}])"
            dict set changes stop_s $step_stop_s
        }
        thd { dict set changes dm_source "dc 0 sin(0 [expr {2.0 * $thd_peak_v}] $signal_hz)" }
        rest { dict set changes code [lowest_code $size] }
    }
    set fixture [write_fixture $size $folder $header $netlist $changes]
    set stop_s [dict get $changes stop_s]

    # Fill the bench's own deck
    set prints {}
    set extra [dict create folder $folder fixture $fixture sweeps "" stop_s $stop_s step_s $step_s \
        final_s [expr {$stop_s - 1e-6}]]
    switch -- $bench {
        op { set prints [op_prints $roles] }
        ac { dict set extra sweeps [ac_sweeps $size $folder] }
        noise - thd { set prints [conductance_lines $roles] }
    }
    set template [quise::read_file [file join $::root benches hpcore_$bench.spice]]
    set deck [file join $folder hpcore_$bench.spice]
    quise::write_file $deck [fill_deck $template [dict merge $size $extra] $header $netlist $prints]

    lassign [run_deck $deck] log values
    if {$bench eq "ac"} {
        check_settings $size $values $log
    } else {
        check_op $size $values $log
    }
    switch -- $bench {
        op { return [op_figures $roles $values $log] }
        rest { return [rest_figures $values $log] }
        ac { return [ac_figures $size $folder] }
        noise { return [noise_figures $size $values $log $celsius] }
        thd { return [thd_both $size $folder $template $extra $header $netlist $values $log $celsius] }
    }
}

# Run the distortion bench again with the weak-inversion law in each MPR
proc hpcore::thd_both {size folder template extra header netlist values log celsius} {
    set conductances {}
    foreach {name role} {gds_p MPRP gds_n MPRN} {
        set value [printed $values $name $log]
        if {$value <= 0} {
            quise::fail "$log: the conductance of $role is $value, not positive"
        }
        dict set conductances $role $value
    }
    set kit [thd_figures $folder]
    set law_folder [file join $folder law]
    file mkdir $law_folder
    set law [law_netlist $netlist $law_folder $conductances $celsius]
    set deck [file join $law_folder hpcore_thd.spice]
    dict set extra folder $law_folder
    quise::write_file $deck [fill_deck $template [dict merge $size $extra] $header $law {}]
    lassign [run_deck $deck] law_log law_values
    check_op $size $law_values $law_log
    return [dict create thd_pct [dict get [thd_figures $law_folder] thd_pct] kit_thd_pct [dict get $kit thd_pct]]
}

# Check the highest setting's corner and the cut-off steps at tt outside sign-off
#
# This runs the ac bench on the built netlist with the kit's tt corner and
# fails when the corner is over the sizing's limit or a step between settings
# is off its nominal ratio by more than the tolerance, so that a fault in the
# netlist writer shows without a sign-off run.
proc hpcore::check_corner {} {
    set folder [file join $::root build check hpcore]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    quise::write_file $header ".lib $kit tt\n.temp 27\n.param vdd=1.8\n"
    set spec [quise::read_settings [file join $::root spec eng_frontend.tcl] spec]
    set limit [quise::size::number $spec hp.corner_max_hz spec/eng_frontend.tcl]
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [file join $::root build netlist eng_hpcore.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_CORNER) tt
    set figures [run ac]
    set corner [dict get $figures hp_corner_hz]
    set off [check_steps [quise::read_settings [file join $::root build size eng_hpcore.tcl] size] $figures]
    if {$corner > $limit} {
        quise::fail [format "high-pass corner %.4g Hz at tt is over the %g Hz of hp.corner_max_hz" $corner $limit]
    }
    quise::say [format "hpcore: high-pass corner %.4g Hz at tt, within the %g Hz of hp.corner_max_hz" $corner $limit]
    if {[llength $off] > 0} {
        quise::fail [join $off \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "check"} {
        if {[catch {hpcore::check_corner} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[catch {
        set figures [hpcore::run [lindex $argv 0]]
        dict for {name value} $figures {
            quise::say [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
