# Distortion measurement tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root quise util.tcl]
source [file join $root quise measure.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] quise_measure_[pid]]
file delete -force $scratch
file mkdir $scratch

# Sample a function of time with steps that alternate between two sizes
proc sampled {duration short long function} {
    set wave {}
    set time 0.0
    set index 0
    while {$time < $duration} {
        lappend wave [list $time [apply $function $time]]
        set time [expr {$time + ($index % 2 ? $long : $short)}]
        incr index
    }
    lappend wave [list $duration [apply $function $duration]]
    return $wave
}

# Sample a 1 kHz sine with the given fractions of second and third harmonic
proc distorted {amplitude second third {duration 5e-3}} {
    set function [list time [string map [list @A@ $amplitude @H2@ $second @H3@ $third] {
        set angle [expr {2.0 * $::pi * 1e3 * $time + 0.3}]
        expr {@A@ * (sin($angle) + @H2@ * sin(2.0 * $angle + 0.7) + @H3@ * sin(3.0 * $angle - 1.1))}
    }]]
    return [sampled $duration 0.6e-6 1.4e-6 $function]
}

proc relative {value expected} {
    return [expr {abs($value / $expected - 1.0)}]
}

# Measurement
test measure-pure-sine {a pure sine on uneven steps reads below 1e-3 % THD} -body {
    set thd [quise::measure::thd [distorted 0.5 0 0] 1e3 5]
    puts "  pure sine, steps of 0.6 and 1.4 us: THD [format %.3g $thd] %"
    expr {$thd < 1e-3}
} -result 1

test measure-two-harmonics {1 % second and 0.5 % third harmonic read as their root sum of squares} -body {
    set thd [quise::measure::thd [distorted 0.5 0.01 0.005] 1e3 5]
    set expected [expr {hypot(1.0, 0.5)}]
    puts "  THD [format %.6f $thd] %, expected [format %.6f $expected] %"
    expr {[relative $thd $expected] < 1e-3}
} -result 1

test measure-amplitude {the amplitudes of the fundamental and the third harmonic are recovered} -body {
    set amplitudes [quise::measure::harmonics [distorted 0.25 0 0.012] 1e3 5 4]
    puts "  amplitudes [lmap amplitude $amplitudes {format %.6g $amplitude}] V"
    list [expr {[relative [lindex $amplitudes 0] 0.25] < 1e-4}] \
        [expr {[relative [lindex $amplitudes 2] 0.003] < 1e-3}] \
        [expr {[lindex $amplitudes 1] < 1e-8 && [lindex $amplitudes 3] < 1e-8}]
} -result {1 1 1}

test measure-settling {a DC offset and a settling transient before the last periods do not disturb the THD} -body {
    set clean [quise::measure::thd [distorted 0.5 0.01 0 10e-3] 1e3 5]
    set function {time {
        set angle [expr {2.0 * $::pi * 1e3 * $time + 0.3}]
        expr {0.9 + 0.4 * exp(-$time / 0.2e-3) + 0.5 * (sin($angle) + 0.01 * sin(2.0 * $angle + 0.7))}
    }}
    set wave [sampled 10e-3 0.6e-6 1.4e-6 $function]
    set settled [quise::measure::thd $wave 1e3 5]
    set whole [quise::measure::thd $wave 1e3 10]
    puts "  THD [format %.6f $clean] % without offset, [format %.6f $settled] % with 0.9 V offset and settling,\
        [format %.4g $whole] % over the whole record"
    list [expr {[relative $settled $clean] < 1e-4}] [expr {[relative $settled 1.0] < 1e-3}] \
        [expr {[relative $whole $clean] > 0.1}]
} -result {1 1 1}

test measure-partial-periods {a record of 10.37 periods is measured over its last 4 whole periods} -body {
    # Halve the amplitude at 6.3 ms, so a window ending or starting elsewhere sees the step
    set function {time {
        set amplitude [expr {$time < 6.3e-3 ? 2.0 : 1.0}]
        expr {$amplitude * sin(2.0 * $::pi * 1e3 * $time + 0.3)}
    }}
    set wave [sampled 10.37e-3 0.6e-6 1.4e-6 $function]
    set amplitudes [quise::measure::harmonics $wave 1e3 4 10]
    set thd [quise::measure::distortion $amplitudes]
    set early [quise::measure::thd [lrange $wave 0 [lsearch -exact -index 0 -real -bisect $wave 10e-3]] 1e3 4]
    puts "  fundamental [format %.6f [lindex $amplitudes 0]] V, THD [format %.3g $thd] %,\
        [format %.3g $early] % over 4 periods ending at 10 ms"
    list [expr {[relative [lindex $amplitudes 0] 1.0] < 1e-4}] [expr {$thd < 1e-3}] [expr {$early > 1.0}]
} -result {1 1 1}

test measure-bound-over {a distortion of 1.01 % reads above 1 %} -body {
    set thd [quise::measure::thd [distorted 0.5 0.0101 0] 1e3 5]
    puts "  THD [format %.5f $thd] %"
    expr {$thd > 1.0}
} -result 1

test measure-bound-under {a distortion of 0.99 % reads below 1 %} -body {
    set thd [quise::measure::thd [distorted 0.5 0.0099 0] 1e3 5]
    puts "  THD [format %.5f $thd] %"
    expr {$thd < 1.0}
} -result 1

test measure-order-1 {second harmonic larger than third} -body {
    set amplitudes [quise::measure::harmonics [distorted 0.5 0.02 0.01] 1e3 5 10]
    set thd [quise::measure::distortion $amplitudes]
    puts "  HD2 [format %.4f [expr {200.0 * [lindex $amplitudes 1]}]] %,\
        HD3 [format %.4f [expr {200.0 * [lindex $amplitudes 2]}]] %, THD [format %.5f $thd] %"
    list [expr {[lindex $amplitudes 1] > [lindex $amplitudes 2]}] [expr {[relative $thd [expr {sqrt(5.0)}]] < 1e-3}]
} -result {1 1}

test measure-order-2 {third harmonic larger than second} -body {
    set amplitudes [quise::measure::harmonics [distorted 0.5 0.01 0.02] 1e3 5 10]
    set thd [quise::measure::distortion $amplitudes]
    puts "  HD2 [format %.4f [expr {200.0 * [lindex $amplitudes 1]}]] %,\
        HD3 [format %.4f [expr {200.0 * [lindex $amplitudes 2]}]] %, THD [format %.5f $thd] %"
    list [expr {[lindex $amplitudes 2] > [lindex $amplitudes 1]}] [expr {[relative $thd [expr {sqrt(5.0)}]] < 1e-3}]
} -result {1 1}

test measure-just-long-enough {a record exactly 5 periods long is measured} -body {
    set thd [quise::measure::thd [distorted 0.5 0.01 0 5e-3] 1e3 5]
    puts "  5.000 ms record, 5 periods: THD [format %.5f $thd] %"
    expr {[relative $thd 1.0] < 1e-3}
} -result 1

test measure-too-few-periods {a record just short of 5 periods fails} -body {
    puts "  4.99 ms record, 5 periods asked"
    quise::measure::thd [distorted 0.5 0.01 0 4.99e-3] 1e3 5
} -returnCodes error -result {quise: the record spans 0.00499 s, shorter than 5 periods of 1000 Hz (0.005 s)}

test measure-bad-arguments {a frequency, period count or harmonic count out of range fails} -body {
    set wave [distorted 0.5 0 0 1e-3]
    set messages {}
    foreach {f0 periods count} {0 1 10 1e3 0 10 1e3 1.5 10 1e3 1 1} {
        catch {quise::measure::harmonics $wave $f0 $periods $count} message
        puts "  f0 $f0, periods $periods, count $count: $message"
        lappend messages $message
    }
    set messages
} -result {{quise: fundamental '0' is not a positive frequency}\
    {quise: '0' is not a positive whole number of periods}\
    {quise: '1.5' is not a positive whole number of periods}\
    {quise: harmonic count '1' is not a whole number of at least 2}}

test measure-no-fundamental {a record of DC only fails instead of giving a THD} -body {
    puts "  0.9 V DC record"
    quise::measure::thd [sampled 5e-3 0.6e-6 1.4e-6 {time {expr {0.9}}}] 1e3 5
} -returnCodes error -match glob -result {quise: the record has no fundamental at 1000 Hz *}

test measure-zero-record {a record of zeros fails} -body {
    puts "  record of zeros"
    quise::measure::thd [sampled 5e-3 0.6e-6 1.4e-6 {time {expr {0.0}}}] 1e3 5
} -returnCodes error -match glob -result {quise: the record has no fundamental at 1000 Hz *}

test measure-backwards-list {a record whose times fall back fails in the measurement too} -body {
    puts "  in-memory record with a time out of order"
    set wave [distorted 0.5 0 0 1e-3]
    lset wave 5 0 0.0
    quise::measure::harmonics $wave 1e3 1 10
} -returnCodes error -match glob -result {quise: point 6 of the record is at 0.0 s, which does not follow *}

# Waveform files
test measure-read {a written waveform reads back point by point} -body {
    set wave [distorted 0.5 0.01 0 2e-3]
    set path [file join $scratch sine.txt]
    quise::write_file $path [join [lmap point $wave {format " %.15e  %.15e " {*}$point}] \n]\n
    set read [quise::measure::read_wave $path]
    puts "  [llength $read] points read from [file tail $path]"
    list [expr {[llength $read] == [llength $wave]}] \
        [expr {[relative [quise::measure::thd $read 1e3 2] [quise::measure::thd $wave 1e3 2]] < 1e-9}]
} -result {1 1}

test measure-missing {a missing waveform file fails} -body {
    puts "  reading tests/cases/thd_none.txt"
    quise::measure::read_wave [file join $cases thd_none.txt]
} -returnCodes error -match glob -result {quise: *thd_none.txt is missing}

test measure-empty {an empty waveform file fails} -body {
    puts "  reading tests/cases/thd_empty.txt"
    quise::measure::read_wave [file join $cases thd_empty.txt]
} -returnCodes error -match glob -result {quise: *thd_empty.txt holds no points}

test measure-garbled {a line with a value that is not a number fails and is named} -body {
    puts "  reading tests/cases/thd_garbled.txt"
    quise::measure::read_wave [file join $cases thd_garbled.txt]
} -returnCodes error -match glob -result {quise: *thd_garbled.txt:5: '4.00000000e-04  abc' is not a time and a value}

test measure-columns {a file of two vectors, four columns, fails} -body {
    puts "  reading tests/cases/thd_columns.txt"
    quise::measure::read_wave [file join $cases thd_columns.txt]
} -returnCodes error -match glob -result {quise: *thd_columns.txt:1: '0.00000000e+00 * 0.00000000e+00' is not a time and a value}

test measure-backwards {a time that repeats fails} -body {
    puts "  reading tests/cases/thd_backwards.txt"
    quise::measure::read_wave [file join $cases thd_backwards.txt]
} -returnCodes error -match glob -result {quise: *thd_backwards.txt:9: time 7.00000000e-04 does not follow 7.00000000e-04}

test measure-short {a record of 10 points fails} -body {
    puts "  reading tests/cases/thd_short.txt"
    quise::measure::read_wave [file join $cases thd_short.txt]
} -returnCodes error -match glob -result {quise: *thd_short.txt holds 10 points, fewer than 16}

# Post script
test measure-ngspice-fourier {the THD agrees with ngspice's fourier on the same waveform} -body {
    set ngspice [quise::need_tool ngspice]
    set wave_file [file join $scratch tanh.txt]
    set deck [file join $scratch tanh.spice]
    quise::write_file $deck [string map [list @WAVE@ $wave_file] {* tanh distortion against fourier
vin in 0 sin(0 0.2 1k)
bout out 0 v = 0.1 * tanh(2 * v(in) + 0.1)
.control
set num_threads=1
tran 1u 5m 0 1u
wrdata @WAVE@ v(out)
fourier 1k v(out)
.endc
.end
}]
    set output [exec $ngspice -b $deck 2> [file join $scratch tanh.messages]]
    if {![regexp {THD:\s*(\S+)\s*%} $output -> spice]} {
        error "ngspice printed no THD; see $deck"
    }

    # Measure as fourier does: its window is the last period, and its
    # default nfreqs of 10 counts DC and harmonics 1 to 9
    set wave [quise::measure::read_wave $wave_file]
    set tcl [quise::measure::thd $wave 1e3 1 9]
    set longer [quise::measure::thd $wave 1e3 4 10]
    puts "  ngspice fourier THD $spice %, measure.tcl [format %.9g $tcl] % over the last period\
        and harmonics 2 to 9, [format %.6g $longer] % over 4 periods and harmonics 2 to 10"
    list [expr {$spice >= 1.0 && $spice <= 5.0}] [expr {[relative $tcl $spice] < 0.05}]
} -result {1 1}

file delete -force $scratch
cleanupTests
