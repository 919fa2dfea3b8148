#!/usr/bin/env tclsh
# Front end testbenches

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches chain.tcl]

namespace eval frontend {
    variable benches {op ac noise thd dr}
    variable ports {inp inn ref out mid gain hpsel1 hpsel0 fast vdd vss}

    # The bias cell, in the form of chain::cells
    variable bias {bias xbias eng_bias {ref ref cmref cmref mid mid hpref hpref pre_bias pre_bias
        hp_bias hp_bias dda_bias dda_bias vdd vdd vss vss}}

    # Levels printed by the op bench, each with its net
    variable levels {ref_v ref cmref_v cmref mid_v mid hpref_v hpref out_v out gate_v xhp.g}

    # The device of each cell that takes its bias input, the figure of its current and its scale
    variable bias_inputs {pre M6 pre_bias_ua 1e6 hp MA6 hp_bias_na 1e9 dda MD dda_bias_ua 1e6}

    variable record_periods 5
    variable window_periods 2
    variable step_s 2e-6
    variable thd_limit_pct 1.0
    variable search_start_v 0.005
    variable search_growth 1.25
    variable search_count 5
    variable search_refinements 3
    variable bench ""
}

proc frontend::report {message} {
    variable bench
    quise::say "[string trimright "frontend $bench"]: $message"
}

# Name a net of the chain as the bench sees it
proc frontend::node {net} {
    variable ports
    if {[lindex [split $net .] 0] in $ports} {
        return $net
    }
    return xdut.$net
}

# List the cells inside the front end, the bias cell last
proc frontend::cells {} {
    variable bias
    return [concat $chain::cells $bias]
}

# Read the bias cell's size report
#
# Besides its ports and resistors, the report must name the devices whose
# current the op bench prints (branches) and the nodes that its operating
# point starts from (starts, pairs of a net inside the cell and a voltage).
# Either list may be empty.
proc frontend::bias_size {path} {
    set size [quise::read_settings $path size]
    foreach key {block ports resistors branches starts} {
        if {![dict exists $size $key]} {
            quise::fail "$path gives no $key"
        }
    }
    if {[llength [dict get $size starts]] % 2} {
        quise::fail "$path gives starts as '[dict get $size starts]', not pairs of a net and a voltage"
    }
    foreach {net voltage} [dict get $size starts] {
        if {![quise::measure::is_finite $voltage]} {
            quise::fail "$path starts $net at '$voltage', not a voltage"
        }
    }
    foreach name [dict get $size branches] {
        if {![dict exists $size $name.type]} {
            quise::fail "$path lists $name among the branches but gives no $name.type"
        }
    }
    return $size
}

# Read the size reports of every cell inside the front end
proc frontend::read_sizes {} {
    set sizes [chain::read_sizes]
    chain::check_levels $sizes
    dict set sizes bias [bias_size [file join $::root build size eng_bias.tcl]]
    return $sizes
}

# Refuse a front end whose ports are not in the order the bench connects
proc frontend::check_ports {netlist} {
    variable ports
    foreach line [split [quise::read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq "eng_frontend"} {
            if {[lrange $words 2 end] ne $ports} {
                quise::fail "$netlist: eng_frontend has the ports '[lrange $words 2 end]', not '$ports'"
            }
            return
        }
    }
    quise::fail "$netlist holds no subcircuit eng_frontend"
}

# List the device instances of each subcircuit of a netlist
proc frontend::netlist_devices {netlist} {
    set devices {}
    set cell ""
    foreach line [split [quise::read_file $netlist] \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt { set cell [lindex $words 1] }
            .ends { set cell "" }
            x* - m* {
                if {$cell ne ""} {
                    dict lappend devices $cell [lindex $words 0]
                }
            }
        }
    }
    return $devices
}

# Prepare a run from the settings that signoff passes
proc frontend::setup {bench} {
    set run [dict create header [setting SIGNOFF_HEADER] celsius [setting SIGNOFF_TEMP]]
    set folder [file join [setting SIGNOFF_DIR] $bench]
    file delete -force $folder
    file mkdir $folder
    dict set run folder $folder
    dict set run sizes [read_sizes]

    # Copy the cells with the resistors at the run's temperature
    set given [setting SIGNOFF_NETLIST]
    check_ports $given
    set netlist [file join $folder cells_at_temperature.spice]
    quise::write_file $netlist [correct_resistors [quise::read_file $given] [dict get $run celsius] $given]
    dict set run netlist $netlist
    return $run
}

# Fill the fixture around the front end, at the 40 dB and highest cut-off settings unless changed
proc frontend::write_fixture {run folder {changes {}}} {
    variable ports
    set sizes [dict get $run sizes]
    set settings [chain::drive_settings $sizes $changes]
    dict set settings dut "xdut [join $ports] eng_frontend"
    set starts [lmap {net voltage} [dict get $sizes bias starts] {format "v(xdut.xbias.%s)=%s" $net $voltage}]
    dict set settings bias_starts [expr {[llength $starts] ? ".nodeset [join $starts]" : ""}]
    dict set settings inside xdut.
    return [chain::fixture_around $sizes $folder [dict get $run header] [dict get $run netlist] \
        [dict get $run celsius] frontend_cells.spice $settings]
}

# Fill a deck of benches/ into the run's folder and run it
proc frontend::run_bench {run folder template extra prints} {
    set sizes [dict get $run sizes]
    set text [quise::read_file [file join $::root benches $template]]
    set deck [file join $folder $template]
    set extra [dict merge [dict create solve [join [chain::solve_lines frontend::node] \n]] $extra]
    quise::write_file $deck [fill_deck $text [dict merge [chain::deck_keys $sizes] $extra] \
        [dict get $run header] [dict get $run netlist] $prints]
    return [run_deck $deck]
}

proc frontend::top_setting {sizes {level 0}} {
    return [chain::setting_name $level [dict get $sizes hp top_code]]
}

# Operating point

proc frontend::device_probe {sizes key instance name} {
    set type [dict get $sizes $key $name.type]
    return "@m.xdut.$instance.x[string tolower $name].msky130_fd_pr__$type\[id\]"
}

# List the device currents that the op bench prints
#
# Each is the figure's name, its scale and the probe. A device that the
# netlist does not hold under its cell's name, as after extraction, is
# left out and named.
proc frontend::current_probes {sizes netlist} {
    variable bias_inputs
    set devices [netlist_devices $netlist]
    set wanted $bias_inputs
    foreach name [dict get $sizes bias branches] {
        lappend wanted bias $name bias_[string tolower $name]_ua 1e6
    }
    set probes {}
    foreach {key name figure scale} $wanted {
        set instance [dict get {pre xpre hp xhp dda xdda bias xbias} $key]
        set cell [dict get $sizes $key block]
        if {![dict exists $devices $cell] || "x[string tolower $name]" ni [dict get $devices $cell]} {
            report "$cell holds no device X$name in this netlist, so $figure is not printed"
            continue
        }
        lappend probes $figure $scale [device_probe $sizes $key $instance $name]
    }
    return $probes
}

proc frontend::op_prints {probes} {
    variable levels
    set lines [list "print -i(vdut)"]
    foreach {figure net} $levels {
        lappend lines "print v([node $net])"
    }
    foreach {figure scale probe} $probes {
        lappend lines "print $probe"
    }
    return $lines
}

proc frontend::op_figures {values log probes} {
    variable levels
    set figures [dict create supply_ua [expr {[printed $values -i(vdut) $log] * 1e6}]]
    foreach {figure net} $levels {
        dict set figures $figure [printed $values v([node $net]) $log]
    }
    foreach {figure scale probe} $probes {
        dict set figures $figure [expr {abs([printed $values $probe $log]) * $scale}]
    }
    return $figures
}

proc frontend::run_op {run} {
    set folder [dict get $run folder]
    set sizes [dict get $run sizes]
    report "operating point at the 40 dB and highest cut-off settings"
    set fixture [write_fixture $run $folder]
    set probes [current_probes $sizes [dict get $run netlist]]
    set name [top_setting $sizes]
    set prints [concat [op_prints $probes] [chain::op_lines $name frontend::node]]
    lassign [run_bench $run $folder frontend_op.spice [dict create fixture $fixture] $prints] log values
    chain::check_setting $sizes $values $log $name
    return [op_figures $values $log $probes]
}

# Response

# Find a corner, or the end of the sweep that fails its row when the sweep does not hold it
#
# The lower corner fails high, so the top of the sweep stands in for it,
# and the upper corner fails low, so the bottom does.
proc frontend::corner_or_end {kind response hz} {
    if {![catch {chain::${kind}_edge $response $hz} corner]} {
        return $corner
    }
    if {![string match "*never falls 3 dB*" $corner]} {
        return -code error -errorcode {QUISE} $corner
    }
    set end [lindex $response [expr {$kind eq "hp" ? "end" : 0}] 0]
    regsub {^quise: } $corner {} corner
    report [format "%s, so the %s corner is printed as %.6g Hz" $corner [expr {$kind eq "hp" ? "lower" : "upper"}] $end]
    return $end
}

# Take the highest lower corner, or the top of the sweep when the corners do not rise with the code
proc frontend::hp_figures {corners top_hz} {
    set steps [quise::measure::setting_steps $corners]
    set figures [dict create hp_corner_hz [lindex [quise::measure::highest_corner $corners] 1] \
        step_ratio [dict get $steps step_ratio]]
    foreach pair [dict get $steps out_of_order] {
        lassign $pair below above
        report [format "the corner of %s does not lie above that of %s, so hp_corner_hz is printed as the\
            top of the sweep, %.6g Hz" $above $below $top_hz]
        dict set figures hp_corner_hz $top_hz
    }
    return $figures
}

# Give a rejection in dB, the differential gain over the gain from another input
proc frontend::rejection_db {gain leak name} {
    foreach {what value} [list "differential gain" $gain "$name gain" $leak] {
        if {![quise::measure::is_finite $value] || $value <= 0} {
            quise::fail "the $what at 1 kHz is '$value', not a positive number, so $name rejection cannot be taken"
        }
    }
    return [expr {20.0 * log10(double($gain) / $leak)}]
}

# Work out the gains, corners and rejections from the responses
proc frontend::ac_figures {responses levels codes top common supply} {
    set figures [chain::response_figures $responses $levels $codes $top frontend::corner_or_end]
    set corners [lmap code $codes {list code$code [dict get $figures hp_${code}_hz]}]
    set top_hz [tcl::mathfunc::max {*}[lmap code $codes {
        lindex [chain::response_of $responses [chain::setting_name 0 $code]] end 0
    }]]
    set gain [expr {10.0 ** ([dict get $figures gain_db] / 20.0)}]
    return [dict merge $figures [hp_figures $corners $top_hz] [dict create \
        cmrr_db [rejection_db $gain $common common-mode] psrr_db [rejection_db $gain $supply supply]]]
}

# Drive the common mode and then the supply at 1 kHz, at the setting in place
proc frontend::rejection_lines {} {
    set hz $chain::signal_hz
    return [list "alter vdm ac = 0" "alter vcm ac = 1" "ac lin 1 $hz $hz" "let common_gain = mag(v(out))" \
        "print common_gain" "alter vcm ac = 0" "alter vdut ac = 1" "ac lin 1 $hz $hz" \
        "let supply_gain = mag(v(out))" "print supply_gain" "alter vdut ac = 0" "alter vdm ac = 1"]
}

proc frontend::run_ac {run} {
    set folder [dict get $run folder]
    set sizes [dict get $run sizes]
    set hp [dict get $sizes hp]
    set settings [chain::ac_settings $sizes]
    report "ac sweeps at [llength $settings] settings, then common-mode and supply drive at 1 kHz"

    # Sweep each setting in a deck of its own, and drive the common mode and
    # supply after the 40 dB one
    # Each setting's operating point is solved from the nodesets in a fresh
    # run, because a solve that followed the one before it settled on a false
    # point under one mismatch sample in ngspice's HSPICE mode.
    set fixture [write_fixture $run $folder]
    set names {}
    foreach pair $settings sweep [chain::sweep_lines $sizes $folder frontend::node] {
        set name [chain::setting_name {*}$pair]
        lappend names $name
        set lines $sweep
        set top [expr {$pair eq [list 0 [dict get $hp top_code]]}]
        if {$top} {
            lappend lines {*}[rejection_lines]
        }
        set setting_folder [file join $folder $name]
        file mkdir $setting_folder
        set extra [dict create fixture $fixture sweeps [join $lines \n]]
        lassign [run_bench $run $setting_folder chain_ac.spice $extra {}] log values

        # Check the setting's operating point
        chain::check_setting $sizes $values $log $name
        if {$top} {
            set common_gain [printed $values common_gain $log]
            set supply_gain [printed $values supply_gain $log]
        }
    }
    if {![info exists common_gain]} {
        quise::fail "no ac setting is the 40 dB one at the highest cut-off, so common-mode and supply drive were not run"
    }
    set responses [chain::read_responses $folder $names]
    return [ac_figures $responses [dict get $sizes dda levels] [dict get $hp codes] [dict get $hp top_code] \
        $common_gain $supply_gain]
}

# Noise

proc frontend::run_noise {run} {
    set folder [dict get $run folder]
    set sizes [dict get $run sizes]
    report "input noise from [dict get $sizes pre band_low_hz] Hz to [dict get $sizes pre band_high_hz] Hz"
    set fixture [write_fixture $run $folder]
    set name [top_setting $sizes]
    set extra [dict merge [dict create fixture $fixture] \
        [chain::generator_keys $sizes [cells] [dict get $run celsius] frontend::node xdut.]]
    lassign [run_bench $run $folder chain_noise.spice $extra [chain::op_lines $name frontend::node]] log values
    chain::check_setting $sizes $values $log $name
    return [chain::noise_figures $values $log]
}

# Distortion

# Write the transient runs, each a list of its name, gain level and peak input
#
# Before the runs of each gain level, its operating point is printed and
# the phase of the high-pass nodes at the signal frequency is measured. Each
# sine starts at minus that phase, where the nodes' steady response passes
# through their rest level, so that the slow transient of the high-pass
# corner is not excited and a few periods give a settled record.
proc frontend::thd_lines {sizes folder runs} {
    variable record_periods
    variable step_s
    set hz $chain::signal_hz
    set stop_s [expr {$record_periods / double($hz)}]
    set top [dict get $sizes hp top_code]
    set difference "v([node hpp]) - v([node hpn])"
    set lines {}
    set level ""
    foreach run $runs {
        lassign $run name run_level peak_v
        if {$run_level ne $level} {
            set level $run_level
            lappend lines "alter vgain dc = [dda::gain_v [dict get $sizes dda] $level]" \
                {*}[chain::solve_lines frontend::node] \
                {*}[chain::op_lines [chain::setting_name $level $top] frontend::node] \
                "ac lin 1 $hz $hz" "let start_phase = -180 / pi * ph($difference)" \
                "set start_phase = \"\$&start_phase\""
        }
        lappend lines "alter @vdm\[sin\] = \[ 0 $peak_v $hz 0 0 \$start_phase \]" \
            "tran $step_s $stop_s 0 $step_s" "wrdata [file join $folder $name.dat] v(out)"
    }
    return $lines
}

# Run the transients in one deck and give the distortion of each, in the order of the runs
proc frontend::thd_batch {run folder runs} {
    set sizes [dict get $run sizes]
    file mkdir $folder
    set fixture [write_fixture $run $folder [dict create dm_source "dc 0 ac 1 sin(0 0 $chain::signal_hz 0 0 0)"]]
    set extra [dict create fixture $fixture runs [join [thd_lines $sizes $folder $runs] \n]]
    lassign [run_bench $run $folder frontend_thd.spice $extra {}] log values
    foreach level [lsort -unique [lmap item $runs {lindex $item 1}]] {
        chain::check_setting $sizes $values $log [chain::setting_name $level [dict get $sizes hp top_code]]
    }
    return [record_thds $folder $runs]
}

# Measure the distortion of each run's record over the last periods
proc frontend::record_thds {folder runs} {
    variable window_periods
    set result {}
    foreach item $runs {
        lassign $item name level peak_v
        set wave [quise::measure::read_wave [file join $folder $name.dat]]
        set thd [quise::measure::thd $wave $chain::signal_hz $window_periods $chain::harmonics]
        report [format "%.4g mV peak at gain level %s gives %.4g %% THD" [expr {$peak_v * 1e3}] $level $thd]
        lappend result $thd
    }
    return $result
}

# Take the worse distortion of the two gain levels
proc frontend::thd_figures {thd_0 thd_1} {
    set worst [quise::measure::worst_setting [list level0 $thd_0 level1 $thd_1] greatest]
    return [dict create thd_pct [lindex $worst 1] thd_0_pct $thd_0 thd_1_pct $thd_1]
}

# Measure distortion at both gain levels
#
# The 46 dB level takes the input that gives the same output as the 40 dB
# level does at its peak, since the full 5 mV would drive out past its range.
proc frontend::run_thd {run} {
    set sizes [dict get $run sizes]
    set dda [dict get $sizes dda]
    set peak_0 $chain::thd_peak_v
    set peak_1 [expr {$peak_0 * [dict get $dda g2.0] / [dict get $dda g2.1]}]
    report [format "distortion at %g mV peak (40 dB) and %g mV peak (46 dB)" [expr {$peak_0 * 1e3}] [expr {$peak_1 * 1e3}]]
    lassign [thd_batch $run [dict get $run folder] [list [list level0 0 $peak_0] [list level1 1 $peak_1]]] thd_0 thd_1
    return [thd_figures $thd_0 $thd_1]
}

# Dynamic range

# Find where a distortion list first rises past the limit
#
# Gives the index of the first amplitude past it. The list must start
# at or under the limit and pass it somewhere.
proc frontend::crossing_index {amplitudes thds limit} {
    if {[llength $amplitudes] != [llength $thds] || [llength $amplitudes] < 2} {
        quise::fail "'$amplitudes' and '$thds' are not two lists of the same length of at least two"
    }
    foreach amplitude $amplitudes thd $thds {
        if {![quise::measure::is_finite $amplitude] || $amplitude <= 0} {
            quise::fail "amplitude '$amplitude' is not a positive number"
        }
        if {![quise::measure::is_finite $thd] || $thd <= 0} {
            quise::fail [format "the distortion at %.4g mV is '%s', not a positive number" [expr {$amplitude * 1e3}] $thd]
        }
    }
    if {[lindex $thds 0] > $limit} {
        quise::fail [format "the distortion is already %.4g %% at %.4g mV, the first amplitude, so the %g %% input\
            lies below the search" [lindex $thds 0] [expr {[lindex $amplitudes 0] * 1e3}] $limit]
    }
    set index 0
    foreach thd $thds {
        if {$thd > $limit} {
            return $index
        }
        incr index
    }
    quise::fail [format "the distortion stays at or under %g %% up to %.4g mV, the last amplitude" \
        $limit [expr {[lindex $amplitudes end] * 1e3}]]
}

# Interpolate the limit's amplitude in log amplitude and log distortion
proc frontend::limit_amplitude {amplitudes thds limit} {
    set index [crossing_index $amplitudes $thds $limit]
    set low [lindex $amplitudes $index-1]
    set high [lindex $amplitudes $index]
    set x [expr {log($limit / [lindex $thds $index-1]) / log(double([lindex $thds $index]) / [lindex $thds $index-1])}]
    return [expr {$low * ($high / $low) ** $x}]
}

# Find the peak input at the distortion limit
#
# The first batch grows the amplitude from the start by a fixed factor. The
# second places a fixed number of amplitudes, evenly in log amplitude, inside
# the pair that brackets the limit. measure takes a batch's name and list of
# amplitudes and gives their distortions.
proc frontend::search_amplitude {measure start growth count refinements limit} {
    set amplitudes {}
    for {set step 0} {$step < $count} {incr step} {
        lappend amplitudes [expr {$start * $growth ** $step}]
    }
    set thds [{*}$measure grow $amplitudes]
    set index [crossing_index $amplitudes $thds $limit]
    set low [lindex $amplitudes $index-1]
    set high [lindex $amplitudes $index]

    # Refine inside the bracket
    set inner {}
    for {set step 1} {$step <= $refinements} {incr step} {
        lappend inner [expr {$low * ($high / $low) ** ($step / ($refinements + 1.0))}]
    }
    set inner_thds [{*}$measure refine $inner]
    return [limit_amplitude [list $low {*}$inner $high] \
        [list [lindex $thds $index-1] {*}$inner_thds [lindex $thds $index]] $limit]
}

# Give the dynamic range, the rms input at the limit over the rms input noise
proc frontend::dynamic_range_db {peak_v noise_uvrms} {
    foreach {what value} [list "peak input" $peak_v "input noise" $noise_uvrms] {
        if {![quise::measure::is_finite $value] || $value <= 0} {
            quise::fail "the $what is '$value', not a positive number, so the dynamic range cannot be taken"
        }
    }
    return [expr {20.0 * log10($peak_v / sqrt(2.0) / ($noise_uvrms * 1e-6))}]
}

proc frontend::dr_batch {run stage amplitudes} {
    set index 0
    set runs [lmap amplitude $amplitudes {list ${stage}_[incr index] 0 $amplitude}]
    return [thd_batch $run [file join [dict get $run folder] $stage] $runs]
}

proc frontend::run_dr {run} {
    variable thd_limit_pct
    variable search_start_v
    variable search_growth
    variable search_count
    variable search_refinements
    set noise [dict get [run_noise $run] noise_uvrms]
    report [format "search for %g %% distortion from %g mV peak, %d amplitudes then %d inside the bracket" \
        $thd_limit_pct [expr {$search_start_v * 1e3}] $search_count $search_refinements]
    set peak [search_amplitude [list frontend::dr_batch $run] $search_start_v $search_growth $search_count \
        $search_refinements $thd_limit_pct]
    return [dict create dynamic_range_db [dynamic_range_db $peak $noise] \
        limit_input_mvpk [expr {$peak * 1e3}] limit_input_mvrms [expr {$peak / sqrt(2.0) * 1e3}] noise_uvrms $noise]
}

# Run one bench
proc frontend::run {name} {
    variable benches
    variable bench $name
    if {$name ni $benches} {
        quise::fail "no front end bench '$name' (benches: [join $benches {, }])"
    }
    set run [setup $name]
    return [run_$name $run]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1} {
            quise::fail "usage: frontend.tcl BENCH"
        }
        set figures [frontend::run [lindex $argv 0]]
        dict for {name value} $figures {
            quise::say [format "%s = %.6g" $name $value]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
