#!/usr/bin/env tclsh
# Signal chain testbench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches preamp.tcl]
source [file join $root benches hpcore.tcl]
source [file join $root benches dda.tcl]

namespace eval chain {
    variable signal_hz 1000
    variable signal_periods 4
    variable harmonics 10
    variable thd_peak_v 0.005
    variable sweep "dec 100 1 1meg"
    variable most_runs 3
    variable corner ""
    variable finished ""

    # Each cell's size report key, instance, name and the bench node of each port
    variable cells {
        pre xpre eng_preamp {inp inp inn inn outp outp outn outn cmref cmref bias pre_bias vdd vdd vss vss}
        hp xhp eng_hpcore {inp outp inn outn hpp hpp hpn hpn hpref hpref hpsel1 hpsel1 hpsel0 hpsel0
            fast fast ibias hp_bias vdd vdd vss vss}
        dda xdda eng_dda {hpp hpp hpn hpn out out mid mid gain gain ibias dda_bias vdd vdd vss vss}
    }

    # Nodes printed at each setting to check the operating point
    variable probes {outp outp outn outn hpp hpp hpn hpn g xhp.g s1 xhp.s1 out out}

    # Levels that two size reports must give alike
    variable shared {pre.out_cm_v hp.in_cm_v pre.hpref_v hp.hpref_v dda.hpref_v hp.hpref_v}
}

proc chain::report {message} {
    variable corner
    quise::say "chain $corner: $message"
}

proc chain::cell_name {key} {
    variable cells
    foreach {name instance cell nodes} $cells {
        if {$name eq $key} {
            return $cell
        }
    }
    quise::fail "no cell '$key' in the chain"
}

proc chain::read_sizes {} {
    variable cells
    set sizes {}
    foreach {key instance cell nodes} $cells {
        dict set sizes $key [quise::read_settings [file join $::root build size $cell.tcl] size]
    }
    return $sizes
}

# Refuse size reports that disagree on a level the cells share
proc chain::check_levels {sizes} {
    variable shared
    set reports {}
    dict for {key size} $sizes {
        dict set reports [cell_name $key] $size
    }
    set levels [lmap name $shared {
        regexp {^([^.]+)\.(.+)$} $name -> key setting
        string cat [cell_name $key] . $setting
    }]
    quise::size::frontend_check_levels $reports $levels
}

# Find the preamplifier's bias current at a corner
#
# The diode M6 is one unit of the tail mirror, and the unit follows the beta
# multiplier's predicted scale at the corner.
proc chain::preamp_bias {size corner} {
    if {![dict exists $size scale.$corner]} {
        quise::fail "the eng_preamp size report gives no scale at corner '$corner'"
    }
    return [expr {[dict get $size M6.id_ua] * 1e-6 * [dict get $size scale.$corner]}]
}

# Write the cell instances in the order of each cell's ports
proc chain::instance_lines {sizes} {
    variable cells
    set reports {}
    set instances {}
    foreach {key instance cell nodes} $cells {
        dict set reports $cell [dict get $sizes $key]
        lappend instances $instance $cell $nodes
    }
    set lines {}
    foreach {instance cell nets} [quise::size::frontend_wiring $reports $instances] {
        lappend lines "$instance [join $nets] $cell"
    }
    return [join $lines \n]
}

# Give every size report's keys behind its cell's key, as in @HP.GATE_V@
proc chain::deck_keys {sizes} {
    set keys {}
    dict for {cell size} $sizes {
        dict for {key value} $size {
            dict set keys $cell.$key $value
        }
    }
    return $keys
}

proc chain::setting_name {level code} {
    return level${level}_code$code
}

# List the settings of the ac bench
#
# Both gain settings run at the highest cut-off, and the other cut-offs at
# the 40 dB setting.
proc chain::ac_settings {sizes} {
    set top [dict get $sizes hp top_code]
    set settings {}
    foreach level [dict get $sizes dda levels] {
        lappend settings [list $level $top]
    }
    foreach code [dict get $sizes hp codes] {
        if {$code != $top} {
            lappend settings [list 0 $code]
        }
    }
    return $settings
}

# Print the probed nodes of a setting, each net named as the bench sees it by place
proc chain::op_lines {name {place {}}} {
    variable probes
    set lines {}
    foreach {probe net} $probes {
        if {$place ne ""} {
            set net [{*}$place $net]
        }
        lappend lines "let ${probe}_$name = v($net)" "print ${probe}_$name"
    }
    return $lines
}

# Solve the operating point, checking the levels of every cell
proc chain::solve_lines {{place {}}} {
    set nets {}
    foreach net {out mid xhp.s1 hpref outp outn cmref hpp hpn} {
        lappend nets [expr {$place eq "" ? $net : [{*}$place $net]}]
    }
    lassign $nets out mid source hpref outp outn cmref hpp hpn
    return [::solve_lines [list "abs(v($out) - v($mid)) gt 0.1" "abs(v($source) - v($hpref)) gt 0.02" \
        "abs(v($outp) - v($cmref)) gt 0.1" "abs(v($outn) - v($cmref)) gt 0.1" \
        "abs(v($hpp) - v($hpref)) gt 0.1" "abs(v($hpn) - v($hpref)) gt 0.1"]]
}

# Refuse a false operating point in any cell at one setting
proc chain::check_setting {sizes values log name} {
    if {[catch {
        set get [list printed $values]
        preamp::check_op [dict get $sizes pre] [dict create \
            v(outp) [{*}$get outp_$name $log] v(outn) [{*}$get outn_$name $log]] $log
        hpcore::check_op [dict get $sizes hp] [dict create \
            v(hpp) [{*}$get hpp_$name $log] v(hpn) [{*}$get hpn_$name $log] \
            v(xdut.g) [{*}$get g_$name $log] v(xdut.s1) [{*}$get s1_$name $log]] $log
        dda::check_op [dict get $sizes dda] $values $log out_$name
    } message]} {
        regsub {^quise: } $message {} message
        quise::fail "$message (setting $name)"
    }
}

# Give the logic levels of a setting, the 40 dB and highest cut-off unless changed
proc chain::drive_settings {sizes changes} {
    set hp [dict get $sizes hp]
    set settings [dict merge [dict create level 0 code [dict get $hp top_code] dm_source "dc 0 ac 1"] $changes]
    lassign [hpcore::code_levels $hp [dict get $settings code]] sel1 sel0
    dict set settings sel1_v $sel1
    dict set settings sel0_v $sel0
    dict set settings gain_v [dda::gain_v [dict get $sizes dda] [dict get $settings level]]
    return $settings
}

# Fill the shared fixture around a bench's own supplies and cells
#
# The cells template, benches/CELLS, is filled first and takes the place of
# @CELLS@. Nets inside the cells are named with the prefix inside.
proc chain::fixture_around {sizes folder header netlist celsius cells settings} {
    set keys [dict merge [deck_keys $sizes] $settings]
    set template [quise::read_file [file join $::root benches $cells]]
    dict set keys cells [string trimright [fill_deck $template $keys $header $netlist {}]]
    set template [quise::read_file [file join $::root benches chain_fixture.spice]]
    set fixture [file join $folder chain_fixture.spice]
    set text [fill_deck $template $keys $header $netlist {}]
    quise::write_file $fixture [correct_resistors $text $celsius $fixture]
    return $fixture
}

# Fill the fixture with ideal references and bias currents
proc chain::write_fixture {sizes folder header netlist celsius {changes {}}} {
    variable corner
    set settings [drive_settings $sizes $changes]
    dict set settings pre_bias_a [format %.6g [preamp_bias [dict get $sizes pre] $corner]]
    dict set settings hp_bias_a [format %.6g [hpcore::bias_current [dict get $sizes hp]]]
    dict set settings dda_bias_a [format %.6g [dda::bias_current [dict get $sizes dda]]]
    dict set settings instances [instance_lines $sizes]
    dict set settings inside ""
    return [fixture_around $sizes $folder $header $netlist $celsius chain_cells.spice $settings]
}

proc chain::run_bench {sizes folder bench header netlist extra prints} {
    set template [quise::read_file [file join $::root benches chain_$bench.spice]]
    set deck [file join $folder chain_$bench.spice]
    set extra [dict merge [dict create solve [join [solve_lines] \n]] $extra]
    quise::write_file $deck [fill_deck $template [dict merge [deck_keys $sizes] $extra] $header $netlist $prints]
    return [run_deck $deck]
}

# Read a response's level at a frequency, in log frequency and dB
proc chain::level_at {response hz} {
    if {[catch {llength $response} count] || $count < 2} {
        quise::fail "the response '$response' holds too few points to read a level from"
    }
    for {set index 0} {$index < $count - 1} {incr index} {
        set pair [lrange $response $index $index+1]
        foreach point $pair {
            if {[catch {llength $point} size] || $size != 2
                    || ![quise::measure::is_finite [lindex $point 0]] || ![quise::measure::is_finite [lindex $point 1]]} {
                quise::fail "point '$point' of the response is not a frequency and a magnitude"
            }
        }
        lassign $pair point0 point1
        lassign $point0 frequency0 magnitude0
        lassign $point1 frequency1 magnitude1
        if {$frequency0 <= 0 || $frequency1 <= $frequency0} {
            quise::fail [format "the response goes from %.6g Hz to %.6g Hz, not up in positive frequency" \
                $frequency0 $frequency1]
        }
        if {$hz < $frequency0 || $hz > $frequency1} {
            continue
        }
        if {$magnitude0 <= 0 || $magnitude1 <= 0} {
            quise::fail [format "the response is not positive next to %.6g Hz, so its level cannot be taken in dB" $hz]
        }
        set x [expr {(log10($hz) - log10($frequency0)) / (log10($frequency1) - log10($frequency0))}]
        set db [expr {20.0 * log10($magnitude0) + $x * 20.0 * (log10($magnitude1) - log10($magnitude0))}]
        return [expr {10.0 ** ($db / 20.0)}]
    }
    quise::fail [format "the sweep from %.6g Hz to %.6g Hz does not reach %.6g Hz" \
        [lindex $response 0 0] [lindex $response end 0] $hz]
}

# Find the lower corner, 3 dB under the level at a midband frequency
proc chain::hp_edge {response hz} {
    set level [level_at $response $hz]
    set below [lmap point $response {
        if {[lindex $point 0] >= $hz} break
        set point
    }]
    lappend below [list $hz $level]
    if {[catch {quise::measure::hp_corner $below} corner]} {
        regsub {^quise: } $corner {} corner
        quise::fail "below $hz Hz: $corner"
    }
    return $corner
}

# Find the upper corner the same way, on the response mirrored in frequency
proc chain::lp_edge {response hz} {
    set level [level_at $response $hz]
    set mirrored [list [list [expr {1.0 / $hz}] $level]]
    foreach point $response {
        if {[lindex $point 0] > $hz} {
            set mirrored [linsert $mirrored 0 [list [expr {1.0 / [lindex $point 0]}] [lindex $point 1]]]
        }
    }
    if {[llength $mirrored] < 2} {
        quise::fail [format "the sweep ends at %.6g Hz, so it has no upper corner above it" $hz]
    }
    if {[catch {quise::measure::hp_corner $mirrored} corner]} {
        if {[string match "*never falls 3 dB*" $corner]} {
            quise::fail [format "the response never falls 3 dB below its level at %.6g Hz, so its upper corner\
                lies above the sweep, which ends at %.6g Hz" $hz [lindex $response end 0]]
        }
        regsub {^quise: } $corner {} corner
        quise::fail "above $hz Hz: $corner"
    }
    return [expr {1.0 / $corner}]
}

proc chain::edge {kind response hz} {
    return [${kind}_edge $response $hz]
}

# Work out the gains and corners from the response of each setting
#
# The binding gain is the 40 dB setting's, the lower corner the highest over
# the cut-off settings and the upper corner the lower of the two gains'.
# Each corner is found by the command edge, given hp or lp, the response and
# the midband frequency.
proc chain::response_figures {responses levels codes top {edge chain::edge}} {
    variable signal_hz
    set figures {}
    set upper {}
    set lower {}
    foreach level $levels {
        set name [setting_name $level $top]
        set response [response_of $responses $name]
        set midband [at_setting $name {level_at $response $signal_hz}]
        dict set figures gain_${level}_db [expr {20.0 * log10($midband)}]
        set corner [at_setting $name {{*}$edge lp $response $signal_hz}]
        dict set figures lp_${level}_hz $corner
        lappend upper level$level $corner
    }
    foreach code $codes {
        set name [setting_name 0 $code]
        set response [response_of $responses $name]
        set corner [at_setting $name {{*}$edge hp $response $signal_hz}]
        dict set figures hp_${code}_hz $corner
        lappend lower [list code$code $corner]
    }
    if {![dict exists $figures gain_0_db]} {
        quise::fail "no response at the 40 dB setting (gain level 0) was given"
    }
    return [dict merge [dict create \
        gain_db [dict get $figures gain_0_db] \
        hp_corner_hz [lindex [quise::measure::highest_corner $lower] 1] \
        lp_corner_hz [lindex [quise::measure::worst_setting $upper least] 1]] $figures]
}

# Name the setting in a failure of the script run at it
proc chain::at_setting {name script} {
    if {[catch {uplevel 1 $script} value]} {
        regsub {^quise: } $value {} value
        quise::fail "setting $name: $value"
    }
    return $value
}

proc chain::response_of {responses name} {
    if {![dict exists $responses $name]} {
        quise::fail "no response was given at setting $name"
    }
    return [dict get $responses $name]
}

# Work out the input noise with and without the kit resistors' share
proc chain::noise_figures {values log} {
    foreach name {noise_v2 fet_noise_v2} {
        set value [printed $values $name $log]
        if {$value <= 0} {
            quise::fail "$log: $name is $value, not a positive noise"
        }
        set noise($name) $value
    }
    return [dict create \
        noise_uvrms [expr {sqrt($noise(noise_v2)) * 1e6}] \
        fet_noise_uvrms [expr {sqrt($noise(fet_noise_v2)) * 1e6}] \
        resistor_noise_uv2 [expr {($noise(noise_v2) - $noise(fet_noise_v2)) * 1e12}]]
}

# Write the sweep of each ac setting, one list of lines a setting
#
# Each setting prints its operating point, with each net named as the bench
# sees it by place, and writes its response to SETTING.dat in folder.
proc chain::sweep_lines {sizes folder {place {}}} {
    variable sweep
    set result {}
    foreach pair [ac_settings $sizes] {
        lassign $pair level code
        lassign [hpcore::code_levels [dict get $sizes hp] $code] sel1 sel0
        set name [setting_name $level $code]
        lappend result [list "alter vgain dc = [dda::gain_v [dict get $sizes dda] $level]" "alter vsel1 dc = $sel1" \
            "alter vsel0 dc = $sel0" {*}[solve_lines $place] {*}[op_lines $name $place] "ac $sweep" \
            "let response = mag(v(out))" \
            "wrdata [file join $folder $name.dat] response"]
    }
    return $result
}

proc chain::run_ac {sizes folder header netlist celsius} {
    set folder [file join $folder ac]
    file mkdir $folder
    set hp [dict get $sizes hp]
    set dda [dict get $sizes dda]
    set settings [ac_settings $sizes]
    report "ac sweeps at [llength $settings] settings"

    set fixture [write_fixture $sizes $folder $header $netlist $celsius]
    set extra [dict create fixture $fixture sweeps [join [concat {*}[sweep_lines $sizes $folder]] \n]]
    lassign [run_bench $sizes $folder ac $header $netlist $extra {}] log values

    # Check each setting and measure its response
    set names [lmap pair $settings {setting_name {*}$pair}]
    foreach name $names {
        check_setting $sizes $values $log $name
    }
    set responses [read_responses $folder $names]
    return [response_figures $responses [dict get $dda levels] [dict get $hp codes] [dict get $hp top_code]]
}

proc chain::read_responses {folder names} {
    set responses {}
    foreach name $names {
        dict set responses $name [quise::measure::read_wave [file join $folder $name.dat]]
    }
    return $responses
}

# Stand a generator beside each kit resistor of every cell
#
# The cells are listed as in cells. A node of the chain is named as the bench
# sees it by place, and the nets inside an instance sit behind the prefix
# inside.
proc chain::generator_keys {sizes cells celsius {place {}} {inside ""}} {
    set generators {}
    set generator_values {}
    set generator_alters {}
    foreach {key instance cell nodes} $cells {
        if {$place ne ""} {
            set nodes [dict map {port net} $nodes {{*}$place $net}]
        }
        lassign [instance_noise_generators [dict get $sizes $key] $instance $nodes $inside$instance] lines values alters
        lappend generators $lines
        lappend generator_values $values
        lappend generator_alters $alters
    }
    return [dict create generators [correct_resistors [join $generators \n] $celsius "the noise generators"] \
        generator_values [join $generator_values \n] generator_alters [join $generator_alters \n]]
}

proc chain::run_noise {sizes folder header netlist celsius} {
    variable cells
    set folder [file join $folder noise]
    file mkdir $folder
    report "noise from [dict get $sizes pre band_low_hz] Hz to [dict get $sizes pre band_high_hz] Hz"

    set fixture [write_fixture $sizes $folder $header $netlist $celsius]
    set name [setting_name 0 [dict get $sizes hp top_code]]
    set extra [dict merge [dict create fixture $fixture] [generator_keys $sizes $cells $celsius]]
    lassign [run_bench $sizes $folder noise $header $netlist $extra [op_lines $name]] log values
    check_setting $sizes $values $log $name
    return [noise_figures $values $log]
}

proc chain::run_thd {sizes folder header netlist celsius} {
    variable signal_hz
    variable signal_periods
    variable thd_peak_v
    set folder [file join $folder thd]
    file mkdir $folder
    set stop_s [expr {$hpcore::settle_s + $signal_periods / double($signal_hz)}]
    report [format "distortion at %g mV peak, %g ms record" [expr {$thd_peak_v * 1e3}] [expr {$stop_s * 1e3}]]

    set fixture [write_fixture $sizes $folder $header $netlist $celsius \
        [dict create dm_source "dc 0 sin(0 $thd_peak_v $signal_hz)"]]
    set name [setting_name 0 [dict get $sizes hp top_code]]
    set extra [dict create fixture $fixture folder $folder stop_s $stop_s]
    lassign [run_bench $sizes $folder thd $header $netlist $extra [op_lines $name]] log values
    check_setting $sizes $values $log $name
    return [thd_figures $folder]
}

# Measure distortion over the last periods of the record
proc chain::thd_figures {folder} {
    variable signal_hz
    variable signal_periods
    variable harmonics
    set wave [quise::measure::read_wave [file join $folder thd.dat]]
    return [dict create thd_pct [quise::measure::thd $wave $signal_hz $signal_periods $harmonics]]
}

# Run every bench of the chain at one corner
proc chain::run {name} {
    variable cells
    variable corner $name
    set started [clock milliseconds]
    set process [quise::tables::corner_setting $corner process]
    set celsius [quise::tables::corner_setting $corner temperature]
    set vdd [quise::tables::corner_setting $corner vdd]
    set folder [file join $::root build chain $corner]
    file delete -force $folder
    file mkdir $folder
    report "$process at $celsius C and $vdd V in build/chain/$corner"

    # Write the corner's header
    set header [file join $folder header.spice]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    quise::write_file $header ".lib $kit $process\n.temp $celsius\n.param vdd=$vdd\n"
    set ::env(SIGNOFF_CORNER) $corner

    set sizes [read_sizes]
    check_levels $sizes

    # Copy the cells with the resistors at the run's temperature
    set text {}
    foreach {key instance cell nodes} $cells {
        set given [file join $::root build netlist $cell.spice]
        append text [correct_resistors [quise::read_file $given] $celsius $given] \n
    }
    set netlist [file join $folder cells_at_temperature.spice]
    quise::write_file $netlist $text

    set figures [run_ac $sizes $folder $header $netlist $celsius]
    set figures [dict merge $figures [run_noise $sizes $folder $header $netlist $celsius]]
    set figures [dict merge $figures [run_thd $sizes $folder $header $netlist $celsius]]

    # Keep the figures beside the runs
    set lines [lmap {key value} $figures {format "%s = %.6g" $key $value}]
    quise::write_file [file join $folder figures.txt] "[join $lines \n]\n"
    report [format "done in %.0f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# Pass a corner's output on as it comes, and note its end
proc chain::follow {channel corner} {
    variable finished
    if {[gets $channel line] >= 0} {
        quise::say $line
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [expr {[catch {close $channel}] ? "failed" : "passed"}]
    set finished [list $corner $status [clock milliseconds]]
}

# Run each corner in a process of its own, a few at a time, then print the figures
proc chain::run_corners {corners} {
    variable most_runs
    variable finished
    if {[llength $corners] == 0} {
        quise::fail "usage: chain.tcl CORNER ?CORNER ...?"
    }
    foreach corner $corners {
        quise::tables::corner_setting $corner process
    }
    set waiting $corners
    set running 0
    set results {}
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $most_runs && [llength $waiting] > 0} {
            set waiting [lassign $waiting corner]
            set command [list [info nameofexecutable] [file join $::root benches chain.tcl] --corner $corner 2>@1]
            set channel [open |$command r]
            fconfigure $channel -blocking 0 -buffering line
            fileevent $channel readable [list chain::follow $channel $corner]
            dict set results $corner started [clock milliseconds]
            incr running
        }
        vwait chain::finished
        lassign $finished corner status ended
        dict set results $corner status $status
        dict set results $corner seconds [expr {($ended - [dict get $results $corner started]) / 1000.0}]
        incr running -1
    }

    # Print each corner's figures
    set failed {}
    foreach corner $corners {
        set seconds [format %.0f [dict get $results $corner seconds]]
        if {[dict get $results $corner status] ne "passed"} {
            quise::say "== $corner: FAILED after $seconds s; see build/chain/$corner"
            lappend failed $corner
            continue
        }
        quise::say "== $corner ($seconds s)"
        quise::say [string trimright [quise::read_file [file join $::root build chain $corner figures.txt]]]
    }
    if {[llength $failed] > 0} {
        quise::fail "the chain failed at [join $failed {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "--corner" && [llength $argv] == 2} {
            chain::run [lindex $argv 1]
        } else {
            chain::run_corners $argv
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
