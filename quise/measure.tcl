# Waveform measurements

namespace eval quise::measure {
    variable least_points 16
    variable grid_per_period 64
}

proc quise::measure::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {![catch {expr {abs($value) < Inf}} finite] && $finite}]
}

# Read the time and value columns that ngspice wrdata writes
proc quise::measure::read_wave {path} {
    variable least_points
    set wave {}
    set number 0
    set last ""
    foreach line [split [quise::read_file $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields time value
        if {[llength $fields] != 2 || ![is_finite $time] || ![is_finite $value]} {
            quise::fail "$path:$number: '[string trim $line]' is not a time and a value"
        }
        if {$last ne "" && $time <= $last} {
            quise::fail "$path:$number: time $time does not follow $last"
        }
        lappend wave [list [expr {double($time)}] [expr {double($value)}]]
        set last $time
    }
    if {[llength $wave] == 0} {
        quise::fail "$path holds no points"
    }
    if {[llength $wave] < $least_points} {
        quise::fail "$path holds [llength $wave] points, fewer than $least_points"
    }
    return $wave
}

proc quise::measure::check_wave {wave} {
    set number 0
    set last ""
    foreach point $wave {
        incr number
        if {[catch {llength $point} size] || $size != 2
                || ![is_finite [lindex $point 0]] || ![is_finite [lindex $point 1]]} {
            quise::fail "point $number of the record is '$point', not a time and a value"
        }
        set time [lindex $point 0]
        if {$last ne "" && $time <= $last} {
            quise::fail "point $number of the record is at $time s, which does not follow $last s"
        }
        set last $time
    }
    if {$number < 2} {
        quise::fail "the record holds $number points, too few to measure"
    }
}

# Measure harmonics 1 to COUNT over the last PERIODS periods
proc quise::measure::harmonics {wave f0 periods count} {
    variable grid_per_period

    # Check the arguments
    if {![is_finite $f0] || $f0 <= 0} {
        quise::fail "fundamental '$f0' is not a positive frequency"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        quise::fail "'$periods' is not a positive whole number of periods"
    }
    if {![string is integer -strict $count] || $count < 2} {
        quise::fail "harmonic count '$count' is not a whole number of at least 2"
    }
    check_wave $wave

    # Take the window from the end of the record
    set span [expr {$periods / double($f0)}]
    set first [lindex $wave 0 0]
    set end [lindex $wave end 0]
    set start [expr {$end - $span}]
    # Accept a record that falls short by rounding only, because a deck
    # run for exactly the window length can end a few ulps early
    if {$start < $first - 1e-9 * $span} {
        quise::fail [format "the record spans %.6g s, shorter than %d periods of %.6g Hz (%.6g s)" \
            [expr {$end - $first}] $periods $f0 $span]
    }
    set start [expr {max($start, $first)}]

    # Resample onto a uniform grid by linear interpolation
    set size [expr {$grid_per_period * $count * $periods}]
    set step [expr {$span / $size}]
    set last [expr {[llength $wave] - 2}]
    set index 0
    set samples {}
    for {set point 0} {$point < $size} {incr point} {
        set time [expr {$start + $point * $step}]
        while {$index < $last && [lindex $wave $index+1 0] < $time} {
            incr index
        }
        lassign [lindex $wave $index] time0 value0
        lassign [lindex $wave $index+1] time1 value1
        lappend samples [expr {$value0 + ($value1 - $value0) * ($time - $time0) / ($time1 - $time0)}]
    }

    # Build one period of cosine and sine on the grid
    set cosines {}
    set sines {}
    set pi [expr {acos(-1.0)}]
    for {set point 0} {$point < $size} {incr point} {
        set angle [expr {2.0 * $pi * $point / $size}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }

    # Take the DFT at each harmonic
    set amplitudes {}
    for {set harmonic 1} {$harmonic <= $count} {incr harmonic} {
        set bin [expr {$harmonic * $periods}]
        set real 0.0
        set imaginary 0.0
        set phase 0
        foreach sample $samples {
            set real [expr {$real + $sample * [lindex $cosines $phase]}]
            set imaginary [expr {$imaginary + $sample * [lindex $sines $phase]}]
            set phase [expr {($phase + $bin) % $size}]
        }
        lappend amplitudes [expr {2.0 * hypot($real, $imaginary) / $size}]
    }
    return $amplitudes
}

# Take the THD in percent from the amplitudes, fundamental first
proc quise::measure::distortion {amplitudes} {
    set fundamental [lindex $amplitudes 0]
    if {![is_finite $fundamental] || $fundamental <= 0} {
        quise::fail "the fundamental amplitude is '$fundamental', so THD cannot be taken"
    }
    set sum 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set sum [expr {$sum + $amplitude ** 2}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

proc quise::measure::thd {wave f0 periods {count 10}} {
    set amplitudes [harmonics $wave $f0 $periods $count]

    # Treat a fundamental at rounding level as none, because the THD of
    # a record with only DC in it would otherwise read as a large number
    set peak 0.0
    foreach point $wave {
        set peak [expr {max($peak, abs([lindex $point 1]))}]
    }
    set fundamental [lindex $amplitudes 0]
    if {[is_finite $fundamental] && $fundamental <= 1e-9 * $peak} {
        quise::fail [format "the record has no fundamental at %.6g Hz (%.3g against a peak of %.3g)" \
            $f0 $fundamental $peak]
    }
    return [distortion $amplitudes]
}

# Find the high-pass corner below the level at the top of the sweep
proc quise::measure::hp_corner {response} {
    # Check the points
    if {[catch {llength $response}]} {
        quise::fail "the response '$response' is not a list of points"
    }
    set number 0
    set last ""
    foreach point $response {
        incr number
        if {[catch {llength $point} size] || $size != 2
                || ![is_finite [lindex $point 0]] || ![is_finite [lindex $point 1]]} {
            quise::fail "point $number of the response is '$point', not a frequency and a magnitude"
        }
        lassign $point frequency magnitude
        if {$frequency <= 0} {
            quise::fail [format "point %d of the response is at %.6g Hz, which is not a positive frequency" $number $frequency]
        }
        if {$last ne "" && $frequency <= $last} {
            quise::fail [format "point %d of the response is at %.6g Hz, which does not follow %.6g Hz" $number $frequency $last]
        }
        if {$magnitude < 0} {
            quise::fail [format "the response is %.6g at %.6g Hz, and a magnitude cannot be negative" $magnitude $frequency]
        }
        set last $frequency
    }
    if {$number < 2} {
        quise::fail "the response holds $number [expr {$number == 1 ? "point" : "points"}], too few to find a corner"
    }

    # Take the passband from the top of the sweep
    lassign [lindex $response end] top reference
    if {$reference <= 0} {
        quise::fail [format "the response is %.6g at %.6g Hz, the top of the sweep, so it has no passband level" $reference $top]
    }
    set target [expr {$reference / sqrt(2.0)}]

    # Scan down for the first point under the target
    for {set index [expr {$number - 2}]} {$index >= 0} {incr index -1} {
        if {[lindex $response $index 1] < $target} {
            break
        }
    }
    if {$index < 0} {
        quise::fail [format "the response never falls 3 dB below its level at %.6g Hz, so its corner lies below the sweep, which starts at %.6g Hz" \
            $top [lindex $response 0 0]]
    }

    # Interpolate in log frequency and dB
    lassign [lindex $response $index] frequency0 magnitude0
    lassign [lindex $response $index+1] frequency1 magnitude1
    if {$magnitude0 == 0} {
        quise::fail [format "the response is 0 at %.6g Hz, next to its corner, so it cannot be taken to dB" $frequency0]
    }
    set x0 [expr {log10($frequency0)}]
    set x1 [expr {log10($frequency1)}]
    set y0 [expr {20.0 * log10($magnitude0)}]
    set y1 [expr {20.0 * log10($magnitude1)}]
    set y [expr {20.0 * log10($target)}]
    return [expr {10.0 ** ($x0 + ($x1 - $x0) * ($y - $y0) / ($y1 - $y0))}]
}

proc quise::measure::check_corners {corners} {
    if {[catch {llength $corners}]} {
        quise::fail "'$corners' is not a list of settings and corners"
    }
    foreach pair $corners {
        if {[catch {llength $pair} size] || $size != 2} {
            quise::fail "'$pair' is not a setting name and a corner"
        }
        lassign $pair name value
        if {![is_finite $value] || $value <= 0} {
            quise::fail "setting $name has a corner of '$value', not a positive frequency"
        }
    }
}

# Take the least ratio between neighbouring settings, lowest code first
proc quise::measure::setting_steps {corners} {
    check_corners $corners
    if {[llength $corners] < 2} {
        quise::fail "fewer than two settings given ('$corners'), so there is no step between settings"
    }
    set step_ratio ""
    set out_of_order {}
    foreach below [lrange $corners 0 end-1] above [lrange $corners 1 end] {
        set ratio [expr {double([lindex $above 1]) / [lindex $below 1]}]
        if {$step_ratio eq "" || $ratio < $step_ratio} {
            set step_ratio $ratio
        }
        if {[lindex $above 1] <= [lindex $below 1]} {
            lappend out_of_order [list [lindex $below 0] [lindex $above 0]]
        }
    }
    return [dict create step_ratio $step_ratio out_of_order $out_of_order]
}

proc quise::measure::highest_corner {corners} {
    check_corners $corners
    if {[llength $corners] == 0} {
        quise::fail "no setting given, so there is no highest corner"
    }
    set highest [lindex $corners 0]
    foreach pair [lrange $corners 1 end] {
        if {[lindex $pair 1] > [lindex $highest 1]} {
            set highest $pair
        }
    }
    return $highest
}

# Pick the setting with the least or greatest figure, the first on a tie
proc quise::measure::worst_setting {values pick} {
    if {$pick ni {least greatest}} {
        quise::fail "'$pick' is not least or greatest"
    }
    if {[catch {dict size $values} count] || [llength $values] % 2} {
        quise::fail "'$values' is not a list of settings and figures"
    }
    if {$count == 0} {
        quise::fail "no setting given, so there is no worst"
    }
    if {$count * 2 != [llength $values]} {
        quise::fail "a setting is given twice in '$values'"
    }
    set worst {}
    foreach {name value} $values {
        if {![is_finite $value]} {
            quise::fail "setting $name has the figure '$value', not a number"
        }
        if {$worst eq "" || ($pick eq "least" && $value < [lindex $worst 1])
                || ($pick eq "greatest" && $value > [lindex $worst 1])} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# Measure how far each high-pass node rests from the reference
#
# Values are the printed voltages, v(NODE), of the two nodes and the
# reference. The farther node gives rest_mv, and pass says whether it lies
# within the bound.
proc quise::measure::rest_levels {values nodes reference bound_mv} {
    if {[llength $nodes] != 2} {
        quise::fail "'$nodes' is not a pair of high-pass nodes"
    }
    if {![is_finite $bound_mv] || $bound_mv <= 0} {
        quise::fail "rest bound '$bound_mv' mV is not a positive number"
    }
    if {[catch {dict size $values}]} {
        quise::fail "'$values' is not a list of printed names and values"
    }

    # Read the three levels
    foreach node [concat $nodes [list $reference]] {
        set key "v([string tolower $node])"
        if {![dict exists $values $key]} {
            quise::fail "no value is given for $key"
        }
        set value [dict get $values $key]
        if {![is_finite $value]} {
            quise::fail "$key is '$value', not a number"
        }
        set level($node) $value
    }

    # Take each node's rest and the farther one
    set result {}
    set worst ""
    foreach node $nodes {
        set rest [expr {($level($node) - $level($reference)) * 1e3}]
        dict set result ${node}_rest_mv $rest
        if {$worst eq "" || abs($rest) > [dict get $result rest_mv]} {
            set worst $node
            dict set result rest_mv [expr {abs($rest)}]
        }
    }
    lassign $nodes first second
    dict set result worst $worst
    dict set result rest_offset_mv [expr {abs($level($first) - $level($second)) * 1e3}]
    dict set result pass [expr {[dict get $result rest_mv] <= $bound_mv}]
    return $result
}

# Compare each step between neighbouring settings with its nominal ratio
#
# Nominals give each code's nominal corner in setting order, lowest first,
# and corners the measured ones by code. Step k is the ratio of the k-th
# setting's corner to the one below it; its error is signed, in percent.
proc quise::measure::step_errors {corners nominals bound_pct} {
    if {![is_finite $bound_pct] || $bound_pct <= 0} {
        quise::fail "step tolerance '$bound_pct' % is not a positive number"
    }
    foreach {name list} [list corners $corners nominals $nominals] {
        if {[catch {dict size $list}] || [llength $list] % 2} {
            quise::fail "the $name '$list' are not a list of codes and corners"
        }
    }
    if {[dict size $nominals] < 2} {
        quise::fail "fewer than two nominal settings given ('$nominals'), so there is no step between settings"
    }

    # Check every code's corners
    foreach {code nominal} $nominals {
        if {![is_finite $nominal] || $nominal <= 0} {
            quise::fail "code $code has a nominal corner of '$nominal', not a positive frequency"
        }
        if {![dict exists $corners $code]} {
            quise::fail "no corner is given for code $code"
        }
        set corner [dict get $corners $code]
        if {![is_finite $corner] || $corner <= 0} {
            quise::fail "code $code has a corner of '$corner', not a positive frequency"
        }
    }

    # Take each step's error and the largest in magnitude
    set codes [dict keys $nominals]
    set errors {}
    set worst ""
    set largest 0.0
    set off {}
    foreach below [lrange $codes 0 end-1] above [lrange $codes 1 end] {
        set measured [expr {double([dict get $corners $above]) / [dict get $corners $below]}]
        set nominal [expr {double([dict get $nominals $above]) / [dict get $nominals $below]}]
        set error [expr {($measured / $nominal - 1.0) * 100.0}]
        dict set errors $above [dict create below $below measured $measured nominal $nominal error_pct $error]
        if {$worst eq "" || abs($error) > $largest} {
            set worst $above
            set largest [expr {abs($error)}]
        }
        if {abs($error) > $bound_pct} {
            lappend off $above
        }
    }
    return [dict create steps $errors step_error_pct $largest worst $worst off $off pass [expr {[llength $off] == 0}]]
}
