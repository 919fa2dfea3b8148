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
