# Distortion and corner measurement tests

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

# Sample a first-order high-pass from 1 Hz to 1 MHz at 100 points a decade
proc highpass {corner {passband 0.95}} {
    set response {}
    for {set point 0} {$point <= 600} {incr point} {
        set frequency [expr {10.0 ** ($point / 100.0)}]
        set ratio [expr {$frequency / $corner}]
        lappend response [list $frequency [expr {$passband * $ratio / sqrt(1.0 + $ratio ** 2)}]]
    }
    return $response
}

proc flat {level} {
    lmap point [highpass 1.0] {list [lindex $point 0] $level}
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

# High-pass corner
test measure-hp-302 {a 302 Hz first-order corner reads above 300 Hz and within 0.3 %} -body {
    set corner [quise::measure::hp_corner [highpass 302.0]]
    puts "  302 Hz high-pass, passband 0.95: corner [format %.4f $corner] Hz"
    list [expr {$corner > 300.0}] [expr {[relative $corner 302.0] < 3e-3}]
} -result {1 1}

test measure-hp-298 {a 298 Hz first-order corner reads below 300 Hz and within 0.3 %} -body {
    set corner [quise::measure::hp_corner [highpass 298.0]]
    puts "  298 Hz high-pass, passband 0.95: corner [format %.4f $corner] Hz"
    list [expr {$corner < 300.0}] [expr {[relative $corner 298.0] < 3e-3}]
} -result {1 1}

test measure-hp-130 {a 130 Hz first-order corner reads within 0.3 %} -body {
    set corner [quise::measure::hp_corner [highpass 130.0]]
    puts "  130 Hz high-pass, passband 0.95: corner [format %.4f $corner] Hz"
    expr {[relative $corner 130.0] < 3e-3}
} -result 1

test measure-hp-flat {a flat response never falls 3 dB and fails} -body {
    puts "  response of 0.5 from 1 Hz to 1 MHz"
    quise::measure::hp_corner [flat 0.5]
} -returnCodes error -result {quise: the response never falls 3 dB below its level at 1e+06 Hz, so its corner lies below the sweep, which starts at 1 Hz}

test measure-hp-not-quite-3db {a flat response whose first point is 0.7072 of the top fails} -body {
    set response [flat 1.0]
    lset response 0 1 0.7072
    puts "  flat response, 0.7072 at 1 Hz"
    quise::measure::hp_corner $response
} -returnCodes error -match glob -result {quise: the response never falls 3 dB below *}

test measure-hp-just-3db {a flat response whose first point is 0.7070 of the top reads a corner between the first two points} -body {
    set response [flat 1.0]
    lset response 0 1 0.7070
    set corner [quise::measure::hp_corner $response]
    puts "  flat response, 0.7070 at 1 Hz: corner [format %.5f $corner] Hz"
    expr {$corner > 1.0 && $corner < [lindex $response 1 0]}
} -result 1

test measure-hp-rising {a response that rises to the top of the sweep reads its corner 3 dB under the top} -body {
    # Below a 1 GHz corner the response rises at 20 dB a decade, so it
    # is 3 dB under its top at 1 MHz / sqrt(2) to well within 1 %
    set corner [quise::measure::hp_corner [highpass 1e9]]
    set expected [expr {1e6 / sqrt(2.0)}]
    puts "  1 GHz high-pass swept to 1 MHz: corner [format %.1f $corner] Hz, expected [format %.1f $expected] Hz"
    expr {[relative $corner $expected] < 0.01}
} -result 1

test measure-hp-bad-response {a response with a zero top, a negative or zero magnitude, a bad frequency or too few points fails} -body {
    set good [highpass 302.0]
    set responses [list \
        [lreplace $good end end [list [lindex $good end 0] 0.0]] \
        [lreplace $good 10 10 [list [lindex $good 10 0] -0.1]] \
        [lreplace $good 250 250 [list [lindex $good 250 0] 0.0]] \
        [lreplace $good 0 0 {0.0 0.1}] \
        [lreplace $good 5 5 {1.0 0.1}] \
        [lreplace $good 20 20 {1.5 abc}] \
        [lrange $good end end] \
        [list 1 2 3]]
    set messages {}
    foreach response $responses {
        catch {quise::measure::hp_corner $response} message
        puts "  $message"
        lappend messages $message
    }
    set messages
} -result {{quise: the response is 0 at 1e+06 Hz, the top of the sweep, so it has no passband level}\
    {quise: the response is -0.1 at 1.25893 Hz, and a magnitude cannot be negative}\
    {quise: the response is 0 at 316.228 Hz, next to its corner, so it cannot be taken to dB}\
    {quise: point 1 of the response is at 0 Hz, which is not a positive frequency}\
    {quise: point 6 of the response is at 1 Hz, which does not follow 1.09648 Hz}\
    {quise: point 21 of the response is '1.5 abc', not a frequency and a magnitude}\
    {quise: the response holds 1 point, too few to find a corner}\
    {quise: point 1 of the response is '1', not a frequency and a magnitude}}

# High-pass response files
test measure-hp-read {a written high-pass response reads back to the same corner} -body {
    set response [highpass 302.0]
    set path [file join $scratch hp.dat]
    quise::write_file $path [join [lmap point $response {format " %.8e  %.8e " {*}$point}] \n]\n
    set corner [quise::measure::hp_corner [quise::measure::read_wave $path]]
    puts "  [file tail $path]: corner [format %.4f $corner] Hz"
    expr {[relative $corner [quise::measure::hp_corner $response]] < 1e-6}
} -result 1

test measure-hp-garbled {an ac file with a word for a magnitude fails and is named} -body {
    puts "  reading tests/cases/hp_garbled.dat"
    quise::measure::hp_corner [quise::measure::read_wave [file join $cases hp_garbled.dat]]
} -returnCodes error -match glob -result {quise: *hp_garbled.dat:9: '1.20226443e+00  magnitude' is not a time and a value}

test measure-hp-missing {a missing ac file fails} -body {
    puts "  reading tests/cases/hp_none.dat"
    quise::measure::hp_corner [quise::measure::read_wave [file join $cases hp_none.dat]]
} -returnCodes error -match glob -result {quise: *hp_none.dat is missing}

# Cut-off settings
test measure-steps-in-order {corners of 40, 60, 90 and 130 Hz step by at least 1.444} -body {
    set steps [quise::measure::setting_steps {{code0 40} {code1 60} {code2 90} {code3 130}}]
    puts "  least step [format %.6f [dict get $steps step_ratio]], out of order '[dict get $steps out_of_order]'"
    list [expr {[relative [dict get $steps step_ratio] [expr {130.0 / 90.0}]] < 1e-12}] [dict get $steps out_of_order]
} -result {1 {}}

test measure-steps-swapped {corners of 40, 90, 60 and 130 Hz report the middle step out of order} -body {
    set steps [quise::measure::setting_steps {{code0 40} {code1 90} {code2 60} {code3 130}}]
    puts "  least step [format %.6f [dict get $steps step_ratio]], out of order '[dict get $steps out_of_order]'"
    list [expr {[relative [dict get $steps step_ratio] [expr {60.0 / 90.0}]] < 1e-12}] [dict get $steps out_of_order]
} -result {1 {{code1 code2}}}

test measure-steps-equal {a setting whose corner equals the one below is out of order, one just above is not} -body {
    set equal [quise::measure::setting_steps {{code0 60} {code1 60}}]
    set above [quise::measure::setting_steps {{code0 60} {code1 60.001}}]
    puts "  60 then 60 Hz: out of order '[dict get $equal out_of_order]',\
        60 then 60.001 Hz: out of order '[dict get $above out_of_order]'"
    list [dict get $equal step_ratio] [dict get $equal out_of_order] [dict get $above out_of_order]
} -result {1.0 {{code0 code1}} {}}

test measure-steps-bad {a zero, negative or non-number corner fails and names its setting} -body {
    set messages {}
    foreach corners {
        {{code0 40} {code1 0} {code2 90} {code3 130}}
        {{code0 40} {code1 60} {code2 -90} {code3 130}}
        {{code0 40} {code1 60} {code2 90} {code3 abc}}
        {{code0 40} {code1}}
    } {
        catch {quise::measure::setting_steps $corners} message
        puts "  $message"
        lappend messages $message
    }
    set messages
} -result {{quise: setting code1 has a corner of '0', not a positive frequency}\
    {quise: setting code2 has a corner of '-90', not a positive frequency}\
    {quise: setting code3 has a corner of 'abc', not a positive frequency}\
    {quise: 'code1' is not a setting name and a corner}}

test measure-steps-one {one setting has no step and fails} -body {
    puts "  one setting at 40 Hz"
    quise::measure::setting_steps {{code0 40}}
} -returnCodes error -result {quise: fewer than two settings given ('{code0 40}'), so there is no step between settings}

test measure-highest-order-1 {the higher of two corners is picked when it comes second} -body {
    set highest [quise::measure::highest_corner {{code0 130} {code1 302}}]
    puts "  130 then 302 Hz: highest $highest"
    set highest
} -result {code1 302}

test measure-highest-order-2 {the higher of two corners is picked when it comes first} -body {
    set highest [quise::measure::highest_corner {{code0 302} {code1 130}}]
    puts "  302 then 130 Hz: highest $highest"
    set highest
} -result {code0 302}

test measure-highest-empty {no settings fail} -body {
    puts "  empty list of settings"
    quise::measure::highest_corner {}
} -returnCodes error -result {quise: no setting given, so there is no highest corner}

test measure-highest-bad {a non-number corner fails and names its setting} -body {
    puts "  corner 'open' for code1"
    quise::measure::highest_corner {{code0 130} {code1 open}}
} -returnCodes error -result {quise: setting code1 has a corner of 'open', not a positive frequency}

# Rest of the high-pass nodes
proc rest_of {hpp hpn {bound 20}} {
    set values [dict create v(hpp) [expr {1.25 + $hpp * 1e-3}] v(hpn) [expr {1.25 + $hpn * 1e-3}] v(hpref) 1.25]
    return [quise::measure::rest_levels $values {hpp hpn} hpref $bound]
}

test measure-rest-over {a node 20.1 mV from hpref fails a 20 mV bound} -body {
    set rest [rest_of 20.1 0.5]
    puts [format "  hpp 20.1 mV off: rest %.4f mV, pass %d" [dict get $rest rest_mv] [dict get $rest pass]]
    list [format %.4f [dict get $rest rest_mv]] [dict get $rest pass]
} -result {20.1000 0}

test measure-rest-under {a node 19.9 mV from hpref passes a 20 mV bound} -body {
    set rest [rest_of 0.5 -19.9]
    puts [format "  hpn -19.9 mV off: rest %.4f mV, pass %d" [dict get $rest rest_mv] [dict get $rest pass]]
    list [format %.4f [dict get $rest rest_mv]] [dict get $rest pass]
} -result {19.9000 1}

test measure-rest-signed {each node's rest keeps its sign and the offset is their difference} -body {
    set rest [rest_of 3.0 -4.5]
    puts [format "  hpp %+.4f mV, hpn %+.4f mV, offset %.4f mV" [dict get $rest hpp_rest_mv] \
        [dict get $rest hpn_rest_mv] [dict get $rest rest_offset_mv]]
    lmap key {hpp_rest_mv hpn_rest_mv rest_offset_mv} {format %.4f [dict get $rest $key]}
} -result {3.0000 -4.5000 7.5000}

test measure-rest-order-1 {hpn, the farther node, is picked whichever node is given first} -body {
    set values {v(hpp) 1.253 v(hpn) 1.2435 v(hpref) 1.25}
    set first [quise::measure::rest_levels $values {hpp hpn} hpref 20]
    set second [quise::measure::rest_levels $values {hpn hpp} hpref 20]
    puts "  hpp 3 mV, hpn -6.5 mV: [dict get $first worst] given hpp first, [dict get $second worst] given hpn first"
    list [dict get $first worst] [format %.4f [dict get $first rest_mv]] \
        [dict get $second worst] [format %.4f [dict get $second rest_mv]]
} -result {hpn 6.5000 hpn 6.5000}

test measure-rest-order-2 {hpp, the farther node, is picked whichever node is given first} -body {
    set values {v(hpn) 1.251 v(hpp) 1.2465 v(hpref) 1.25}
    set first [quise::measure::rest_levels $values {hpp hpn} hpref 20]
    set second [quise::measure::rest_levels $values {hpn hpp} hpref 20]
    puts "  hpp -3.5 mV, hpn 1 mV: [dict get $first worst] given hpp first, [dict get $second worst] given hpn first"
    list [dict get $first worst] [format %.4f [dict get $first rest_mv]] \
        [dict get $second worst] [format %.4f [dict get $second rest_mv]]
} -result {hpp 3.5000 hpp 3.5000}

test measure-rest-bad {a missing node, a value that is not a number or a bad bound fails} -body {
    set messages {}
    foreach {values bound} {
        {v(hpp) 1.25 v(hpref) 1.25} 20
        {v(hpp) 1.25 v(hpn) open v(hpref) 1.25} 20
        {v(hpp) 1.25 v(hpn) 1.25} 20
        {v(hpp) 1.25 v(hpn) 1.25 v(hpref) 1.25} 0
    } {
        catch {quise::measure::rest_levels $values {hpp hpn} hpref $bound} message
        puts "  $message"
        lappend messages $message
    }
    set messages
} -result {{quise: no value is given for v(hpn)} {quise: v(hpn) is 'open', not a number}\
    {quise: no value is given for v(hpref)} {quise: rest bound '0' mV is not a positive number}}

# Cut-off steps against their nominal ratios
set nominal_hz {0 40 1 60 2 90 3 130}

# Give corners whose steps are off their nominal ratios by the given percentages
proc stepped {errors} {
    set corners [dict create 0 40.0]
    set corner 40.0
    foreach below {0 1 2} above {1 2 3} error $errors {
        set ratio [expr {double([dict get $::nominal_hz $above]) / [dict get $::nominal_hz $below]}]
        set corner [expr {$corner * $ratio * (1.0 + $error / 100.0)}]
        dict set corners $above $corner
    }
    return $corners
}

proc step_summary {steps} {
    set errors [lmap code {1 2 3} {format %+.3f [dict get $steps steps $code error_pct]}]
    return [list $errors [format %.3f [dict get $steps step_error_pct]] [dict get $steps worst] \
        [dict get $steps off] [dict get $steps pass]]
}

test measure-steps-nominal {corners on their nominal settings give no step error} -body {
    set steps [quise::measure::step_errors $nominal_hz $nominal_hz 5]
    puts "  40, 60, 90 and 130 Hz: [step_summary $steps]"
    step_summary $steps
} -result {{+0.000 +0.000 +0.000} 0.000 1 {} 1}

test measure-steps-high-over {a step 5.01 % over its nominal ratio fails a 5 % bound} -body {
    set steps [quise::measure::step_errors [stepped {0 5.01 0}] $nominal_hz 5]
    puts "  step 2 at +5.01 %: [step_summary $steps]"
    step_summary $steps
} -result {{+0.000 +5.010 +0.000} 5.010 2 2 0}

test measure-steps-high-under {a step 4.99 % over its nominal ratio passes a 5 % bound} -body {
    set steps [quise::measure::step_errors [stepped {0 4.99 0}] $nominal_hz 5]
    puts "  step 2 at +4.99 %: [step_summary $steps]"
    step_summary $steps
} -result {{+0.000 +4.990 +0.000} 4.990 2 {} 1}

test measure-steps-low-over {a step 5.01 % under its nominal ratio fails a 5 % bound} -body {
    set steps [quise::measure::step_errors [stepped {0 0 -5.01}] $nominal_hz 5]
    puts "  step 3 at -5.01 %: [step_summary $steps]"
    step_summary $steps
} -result {{+0.000 +0.000 -5.010} 5.010 3 3 0}

test measure-steps-low-under {a step 4.99 % under its nominal ratio passes a 5 % bound} -body {
    set steps [quise::measure::step_errors [stepped {-4.99 0 0}] $nominal_hz 5]
    puts "  step 1 at -4.99 %: [step_summary $steps]"
    step_summary $steps
} -result {{-4.990 +0.000 +0.000} 4.990 1 {} 1}

test measure-steps-worst-first {the larger error is picked when its step comes first} -body {
    set steps [quise::measure::step_errors [stepped {3 1 0}] $nominal_hz 5]
    puts "  steps +3, +1 and 0 %: [step_summary $steps]"
    step_summary $steps
} -result {{+3.000 +1.000 +0.000} 3.000 1 {} 1}

test measure-steps-worst-last {the larger error is picked when its step comes last} -body {
    set steps [quise::measure::step_errors [stepped {0 1 3}] $nominal_hz 5]
    puts "  steps 0, +1 and +3 %: [step_summary $steps]"
    step_summary $steps
} -result {{+0.000 +1.000 +3.000} 3.000 3 {} 1}

test measure-steps-negative-larger {a negative error larger in magnitude than a positive one is picked, in either order} -body {
    set before [quise::measure::step_errors [stepped {-4 2 0}] $nominal_hz 5]
    set after [quise::measure::step_errors [stepped {2 0 -4}] $nominal_hz 5]
    puts "  steps -4, +2 and 0 %: [step_summary $before]"
    puts "  steps +2, 0 and -4 %: [step_summary $after]"
    list [step_summary $before] [step_summary $after]
} -result {{{-4.000 +2.000 +0.000} 4.000 1 {} 1} {{+2.000 +0.000 -4.000} 4.000 3 {} 1}}

test measure-steps-two-off {every step out of tolerance is listed} -body {
    set steps [quise::measure::step_errors [stepped {6 -7 1}] $nominal_hz 5]
    puts "  steps +6, -7 and +1 %: [step_summary $steps]"
    step_summary $steps
} -result {{+6.000 -7.000 +1.000} 7.000 2 {1 2} 0}

test measure-steps-error-bad {a missing code, a corner that is not a number or a bad tolerance fails} -body {
    set messages {}
    foreach {corners nominals bound} {
        {0 40 1 60 3 130} {0 40 1 60 2 90 3 130} 5
        {0 40 1 60 2 open 3 130} {0 40 1 60 2 90 3 130} 5
        {0 40 1 60 2 -90 3 130} {0 40 1 60 2 90 3 130} 5
        {0 40 1 60 2 90 3 130} {0 40 1 60 2 ninety 3 130} 5
        {0 40 1 60 2 90 3 130} {0 40} 5
        {0 40 1 60 2 90 3} {0 40 1 60 2 90 3 130} 5
        {0 40 1 60 2 90 3 130} {0 40 1 60 2 90 3 130} -5
    } {
        catch {quise::measure::step_errors $corners $nominals $bound} message
        puts "  $message"
        lappend messages $message
    }
    set messages
} -result {{quise: no corner is given for code 2}\
    {quise: code 2 has a corner of 'open', not a positive frequency}\
    {quise: code 2 has a corner of '-90', not a positive frequency}\
    {quise: code 2 has a nominal corner of 'ninety', not a positive frequency}\
    {quise: fewer than two nominal settings given ('0 40'), so there is no step between settings}\
    {quise: the corners '0 40 1 60 2 90 3' are not a list of codes and corners}\
    {quise: step tolerance '-5' % is not a positive number}}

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

test measure-ngspice-hp {the corner of an RC high-pass swept in ngspice reads within 0.3 % of 1 / (2 pi R C)} -body {
    set ngspice [quise::need_tool ngspice]
    set response_file [file join $scratch rc.dat]
    set deck [file join $scratch rc.spice]
    quise::write_file $deck [string map [list @RESPONSE@ $response_file] {* rc high-pass corner
vin in 0 dc 0 ac 1
c1 in hpp 1n
r1 hpp 0 527k
vref hpn 0 0
.control
set num_threads=1
ac dec 100 1 1meg
let h = mag(v(hpp) - v(hpn))
wrdata @RESPONSE@ h
.endc
.end
}]
    exec $ngspice -b $deck > [file join $scratch rc.messages] 2>@1
    set corner [quise::measure::hp_corner [quise::measure::read_wave $response_file]]
    set expected [expr {1.0 / (2.0 * $pi * 527e3 * 1e-9)}]
    puts "  ngspice RC high-pass: corner [format %.4f $corner] Hz, 1 / (2 pi R C) [format %.4f $expected] Hz"
    expr {[relative $corner $expected] < 3e-3}
} -result 1

file delete -force $scratch
cleanupTests
