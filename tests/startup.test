# Start-up testbench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches startup.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Give a record of a value that steps from low to high at a time, a point every 10 us up to 1 ms
proc stepped {low high at} {
    set wave {}
    for {set point 0} {$point <= 100} {incr point} {
        set time [expr {$point * 1e-5}]
        lappend wave [list $time [expr {$time < $at ? $low : $high}]]
    }
    return $wave
}

# Give a flat record up to 1 ms
proc flat {value} {
    return [stepped $value $value 0]
}

# Give the seven records of a start-up that ends at the given levels
proc records {multiplier pr_bias out mid hpp hpn hpref} {
    return [dict create multiplier [stepped 0 $multiplier 1e-4] pr_bias [stepped 0 $pr_bias 2e-4] \
        out [stepped 1.2 $out 3e-4] mid [flat $mid] hpp [stepped 0.6 $hpp 5e-4] hpn [stepped 0.6 $hpn 4e-4] \
        hpref [flat $hpref]]
}

set reference [dict create multiplier_na 250.0 pr_bias_na 10.0 mid_v 0.9]

# Give the printed values of a reference operating point
proc op_values {multiplier pr_bias gate source} {
    set probes [dict create multiplier {@m.xdut.xbias.xmnb.msky130_fd_pr__nfet_01v8[id]} \
        pr_bias {@m.xdut.xhp.xmp1.msky130_fd_pr__pfet_01v8[id]}]
    set values [dict create [string tolower [dict get $probes multiplier]] $multiplier \
        [string tolower [dict get $probes pr_bias]] $pr_bias v(out) 0.8997 v(mid) 0.9001 v(xdut.hpref) 1.25 \
        v(xdut.xhp.g) $gate v(xdut.xhp.s1) $source]
    return [list $values $probes]
}

# Settling time

test startup-settle-rise {a rising record settles where it last crosses into the band} -body {
    puts "startup: settling of 0, 0.5, 0.99, 1, 1 within 0.02 of 1"
    set time [startup::settle_time {{0 0} {1 0.5} {2 0.99} {3 1.0} {4 1.0}} 0.5 0.02]
    puts [format "  %.6g after the start at 0.5" $time]
    format %.6f $time
} -result [format %.6f [expr {1.0 + 0.48 / 0.49 - 0.5}]]

test startup-settle-fall {a falling record settles on the upper edge of the band} -body {
    set time [startup::settle_time {{0 2} {1 1.5} {2 1.01} {3 1.0}} 0 0.02]
    format %.6f $time
} -result [format %.6f [expr {1.0 + 0.48 / 0.49}]]

test startup-settle-already {a record inside the band from the start gives 0} -body {
    startup::settle_time {{0 1.001} {1 0.999} {2 1.0}} 0 0.02
} -result 0.0

test startup-settle-before-start {a record that settles before the start gives 0} -body {
    startup::settle_time {{0 0} {1 1.0} {2 1.0} {3 1.0}} 2 0.02
} -result 0.0

test startup-settle-just-inside {a point just inside the band does not hold the settling back} -body {
    set time [startup::settle_time {{0 0} {1 0.98001} {2 1.0} {3 1.0}} 0 0.02]
    expr {$time > 0.999 && $time < 1.0}
} -result 1

test startup-settle-just-outside {a point just outside the band holds the settling back} -body {
    set time [startup::settle_time {{0 0} {1 0.97999} {2 1.0} {3 1.0}} 0 0.02]
    expr {$time > 1.0 && $time < 1.01}
} -result 1

test startup-settle-late-excursion {an excursion after settling counts, not the first entry into the band} -body {
    set time [startup::settle_time {{0 0} {1 1.0} {2 1.1} {3 1.0} {4 1.0}} 0 0.02]
    format %.4f $time
} -result [format %.4f [expr {2.0 + 0.08 / 0.1}]]

test startup-settle-band-zero {a band of zero fails} -body {
    startup::settle_time {{0 0} {1 1.0}} 0 0
} -returnCodes error -result {quise: the settling band '0' is not a positive number}

test startup-settle-start-outside {a start past the end of the record fails} -body {
    startup::settle_time {{0 0} {1 1.0}} 1.5 0.02
} -returnCodes error -result {quise: the settling start '1.5' s lies outside the record, from 0 s to 1 s}

test startup-settle-garbled {a point that is not a time and a value fails} -body {
    startup::settle_time {{0 0} {1 abc} {2 1.0}} 0 0.02
} -returnCodes error -result {quise: point 2 of the record is '1 abc', not a time and a value}

test startup-settle-one-point {a record of one point fails} -body {
    startup::settle_time {{0 1.0}} 0 0.02
} -returnCodes error -result {quise: the record holds 1 points, too few to measure}

# Figures of one ramp

test startup-ramp-figures {a clean start gives its ratios, its offsets from mid at the operating point and hpref, and settling times} -body {
    puts "startup: a clean start, 250 and 10 nA against a reference of 250 and 10 nA"
    set figures [startup::ramp_figures [records 250e-9 10e-9 0.9003 0.9001 1.2502 1.2497 1.25] 10e-6 1e-3 \
        $reference 0.01 0.005]
    dict for {name value} $figures {
        puts [format "  %s = %.6g" $name $value]
    }
    list [format %.4f [dict get $figures multiplier_ratio]] [format %.4f [dict get $figures pr_bias_ratio]] \
        [format %.3f [dict get $figures out_offset_mv]] [format %.3f [dict get $figures hp_rest_mv]] \
        [expr {[dict get $figures multiplier_settle_us] > 80 && [dict get $figures multiplier_settle_us] < 90}] \
        [expr {[dict get $figures pr_bias_settle_us] > 180 && [dict get $figures pr_bias_settle_us] < 190}] \
        [expr {[dict get $figures out_settle_us] > 280 && [dict get $figures out_settle_us] < 290}] \
        [expr {[dict get $figures hp_settle_ms] > 0.48 && [dict get $figures hp_settle_ms] < 0.49}]
} -result {1.0000 1.0000 0.300 0.300 1 1 1 1}

test startup-ramp-dead-loop {a pseudo-resistor bias that stays dead gives a ratio near 0 and a node far from hpref} -body {
    set figures [startup::ramp_figures [records 250e-9 1e-17 0.8993 0.9001 0.6 0.6 1.25] 10e-6 1e-3 \
        $reference 0.01 0.005]
    list [expr {[dict get $figures pr_bias_ratio] < 1e-6}] [format %.1f [dict get $figures hp_rest_mv]]
} -result {1 650.0}

test startup-ramp-mid-astray {a start that leaves mid and out together far from mid's operating point fails by out's offset} -body {
    set figures [startup::ramp_figures [records 250e-9 10e-9 0.0072 -0.7152 1.25 1.25 1.25] 10e-6 1e-3 \
        $reference 0.01 0.005]
    format %.1f [dict get $figures out_offset_mv]
} -result 892.8

test startup-ramp-ratio-low {a current 2.1 % under the reference gives a ratio just under 0.98} -body {
    set figures [startup::ramp_figures [records 244.75e-9 10e-9 0.9 0.9 1.25 1.25 1.25] 10e-6 1e-3 \
        $reference 0.01 0.005]
    format %.4f [dict get $figures multiplier_ratio]
} -result 0.9790

test startup-ramp-ratio-high {a current 2.1 % over the reference gives a ratio just over 1.02} -body {
    set figures [startup::ramp_figures [records 250e-9 10.21e-9 0.9 0.9 1.25 1.25 1.25] 10e-6 1e-3 \
        $reference 0.01 0.005]
    format %.4f [dict get $figures pr_bias_ratio]
} -result 1.0210

test startup-ramp-hp-worse {the high-pass node farther from hpref is reported, whichever side it is} -body {
    set first [startup::ramp_figures [records 250e-9 10e-9 0.9 0.9 1.262 1.247 1.25] 10e-6 1e-3 $reference 0.01 0.005]
    set second [startup::ramp_figures [records 250e-9 10e-9 0.9 0.9 1.247 1.262 1.25] 10e-6 1e-3 $reference 0.01 0.005]
    list [format %.1f [dict get $first hp_rest_mv]] [format %.1f [dict get $second hp_rest_mv]]
} -result {12.0 12.0}

test startup-ramp-hp-slower {the high-pass node that settles later sets the settling time, whichever it is} -body {
    set waves [records 250e-9 10e-9 0.9 0.9 1.25 1.25 1.25]
    dict set waves hpp [stepped 0.6 1.25 7e-4]
    dict set waves hpn [stepped 0.6 1.25 2e-4]
    set first [dict get [startup::ramp_figures $waves 10e-6 1e-3 $reference 0.01 0.005] hp_settle_ms]
    dict set waves hpp [stepped 0.6 1.25 2e-4]
    dict set waves hpn [stepped 0.6 1.25 7e-4]
    set second [dict get [startup::ramp_figures $waves 10e-6 1e-3 $reference 0.01 0.005] hp_settle_ms]
    list [expr {$first > 0.68 && $first < 0.69}] [expr {$second == $first}]
} -result {1 1}

test startup-ramp-missing {a missing record fails} -body {
    startup::ramp_figures [dict remove [records 250e-9 10e-9 0.9 0.9 1.25 1.25 1.25] hpref] 10e-6 1e-3 \
        $reference 0.01 0.005
} -returnCodes error -result {quise: no record of hpref was given}

test startup-ramp-short {a record that ends just before the run's end fails} -body {
    startup::ramp_figures [records 250e-9 10e-9 0.9 0.9 1.25 1.25 1.25] 10e-6 1.000002e-3 $reference 0.01 0.005
} -returnCodes error -result {quise: the record of multiplier ends at 0.001 s, before the run's 0.001000002 s}

test startup-ramp-end-rounded {a record that falls short of the run's end by rounding only is read} -body {
    set figures [startup::ramp_figures [records 250e-9 10e-9 0.9 0.9 1.25 1.25 1.25] 10e-6 1.0000009e-3 \
        $reference 0.01 0.005]
    format %.4f [dict get $figures multiplier_ratio]
} -result 1.0000

test startup-ramp-zero-current {a current that ends at zero fails, because its band is empty} -body {
    startup::ramp_figures [records 250e-9 0 0.9 0.9 1.25 1.25 1.25] 10e-6 1e-3 $reference 0.01 0.005
} -returnCodes error -result {quise: the record of pr_bias ends at 0 A, so it has no band of 0.01 of its final value}

test startup-ramp-bad-reference {a reference current that is not positive fails} -body {
    startup::ramp_figures [records 250e-9 10e-9 0.9 0.9 1.25 1.25 1.25] 10e-6 1e-3 \
        [dict create multiplier_na 250.0 pr_bias_na 0] 0.01 0.005
} -returnCodes error -result {quise: the reference gives pr_bias_na as '0', not a positive current}

# Worst over the ramps

test startup-worst-both-orders {the least and greatest ratio and the slowest settling are picked in either order} -body {
    set slow [dict create multiplier_ratio 0.97 pr_bias_ratio 1.01 out_offset_mv 2.0 hp_rest_mv 0.5 \
        multiplier_settle_us 900 pr_bias_settle_us 100 out_settle_us 50 hp_settle_ms 120]
    set fast [dict create multiplier_ratio 1.03 pr_bias_ratio 0.99 out_offset_mv 1.0 hp_rest_mv 0.7 \
        multiplier_settle_us 40 pr_bias_settle_us 300 out_settle_us 80 hp_settle_ms 110]
    set first [startup::worst_figures [dict create 10us $fast 1ms $slow]]
    set second [startup::worst_figures [dict create 10us $slow 1ms $fast]]
    list [expr {$first eq $second}] [dict get $first multiplier_ratio_min] [dict get $first multiplier_ratio_max] \
        [dict get $first pr_bias_ratio_min] [dict get $first pr_bias_ratio_max] [dict get $first out_offset_mv] \
        [dict get $first hp_rest_mv] [dict get $first multiplier_settle_us] [dict get $first pr_bias_settle_us] \
        [dict get $first out_settle_us] [dict get $first hp_settle_ms]
} -result {1 0.97 1.03 0.99 1.01 2.0 0.7 900 300 80 120}

test startup-worst-missing {a ramp without one of the figures fails} -body {
    startup::worst_figures [dict create 10us [dict create multiplier_ratio 1.0]]
} -returnCodes error -result {quise: the ramp 10us gives no pr_bias_ratio}

test startup-worst-garbled {a figure that is not a number fails} -body {
    set figures [dict create multiplier_ratio abc pr_bias_ratio 1 out_offset_mv 1 hp_rest_mv 1 \
        multiplier_settle_us 1 pr_bias_settle_us 1 out_settle_us 1 hp_settle_ms 1]
    startup::worst_figures [dict create 10us $figures]
} -returnCodes error -result {quise: setting 10us has the figure 'abc', not a number}

# Reference operating point

test startup-reference-live {a live operating point gives the reference currents and out's offset} -body {
    lassign [op_values 2.568e-7 1.0712e-8 0.5238 1.2508] values probes
    set result [startup::reference $values op.log $probes 2.5e-7]
    list [format %.1f [dict get $result multiplier_na]] [format %.3f [dict get $result pr_bias_na]] \
        [format %.2f [dict get $result out_offset_mv]]
} -result {256.8 10.712 0.40}

test startup-reference-dead-multiplier {a multiplier just under half the corner's current fails} -body {
    lassign [op_values 1.249e-7 1.0712e-8 0.5238 1.2508] values probes
    startup::reference $values op.log $probes 2.5e-7
} -returnCodes error -match glob -result {quise: op.log: the beta multiplier carries 124.9 nA at the operating point,*}

test startup-reference-half-multiplier {a multiplier just over half the corner's current passes} -body {
    lassign [op_values 1.251e-7 1.0712e-8 0.5238 1.2508] values probes
    format %.1f [dict get [startup::reference $values op.log $probes 2.5e-7] multiplier_na]
} -result 125.1

test startup-reference-dead-loop {a gate of MP1 just within 0.3 V of hpref fails} -body {
    lassign [op_values 2.568e-7 1e-17 0.9501 1.2508] values probes
    startup::reference $values op.log $probes 2.5e-7
} -returnCodes error -match glob -result {quise: op.log: the gate of MP1 sits at 0.9501 V, within 0.3 V of hpref*}

test startup-reference-source-off {a source of MP1 just over 20 mV from hpref fails} -body {
    lassign [op_values 2.568e-7 1.0712e-8 0.5238 1.2701] values probes
    startup::reference $values op.log $probes 2.5e-7
} -returnCodes error -match glob -result {quise: op.log: the source of MP1 sits at 1.27 V, more than 20 mV from hpref*}

test startup-reference-out-off {out just over 50 mV from mid at the operating point fails, just under passes} -body {
    lassign [op_values 2.568e-7 1.0712e-8 0.5238 1.2508] values probes
    dict set values v(out) 0.8502
    set passed [catch {startup::reference $values op.log $probes 2.5e-7}]
    dict set values v(out) 0.8500
    list $passed [catch {startup::reference $values op.log $probes 2.5e-7} message] \
        [string match "*out sits at 0.85 V, more than 50 mV from mid*" $message]
} -result {0 1 1}

test startup-reference-missing {an operating point that does not print a probe fails} -body {
    lassign [op_values 2.568e-7 1.0712e-8 0.5238 1.2508] values probes
    startup::reference [dict remove $values v(xdut.xhp.g)] op.log $probes 2.5e-7
} -returnCodes error -result {quise: op.log does not print v(xdut.xhp.g)}

test startup-reference-garbled {an operating point that prints a probe as no number fails} -body {
    lassign [op_values 2.568e-7 1.0712e-8 0.5238 1.2508] values probes
    dict set values v(out) nan
    startup::reference $values op.log $probes 2.5e-7
} -returnCodes error -result {quise: op.log prints v(out) as 'nan', which is not a number}

# Records, ports and the cost of a run

test startup-records {the seven records of a ramp are read from its folder} -body {
    set waves [startup::read_records [file join $cases startup_records] 10us]
    set figures [startup::ramp_figures $waves 10e-6 2e-3 [dict replace $reference mid_v 0.902] 0.01 0.005]
    list [lsort [dict keys $waves]] [format %.4f [dict get $figures multiplier_ratio]] \
        [format %.1f [dict get $figures out_offset_mv]] [format %.1f [dict get $figures hp_rest_mv]]
} -result {{hpn hpp hpref mid multiplier out pr_bias} 1.0000 2.0 10.4}

test startup-records-garbled {a garbled record fails and names its line} -body {
    startup::read_records [file join $cases startup_records_garbled] 10us
} -returnCodes error -match glob -result {quise: *startup_records_garbled/ramp_10us_multiplier.dat:3: '2.000000000e-05  2.5e-07x' is not a time and a value}

test startup-records-missing {a ramp that wrote no records fails} -body {
    startup::read_records [file join $cases startup_records] 1ms
} -returnCodes error -match glob -result {quise: *startup_records/ramp_1ms_multiplier.dat is missing}

test startup-ports {a front end with its ports in another order fails} -body {
    startup::check_ports [dict create ports {inn inp ref out mid gain hpsel1 hpsel0 fast vdd vss}]
} -returnCodes error -result {quise: eng_frontend has the ports 'inn inp ref out mid gain hpsel1 hpsel0 fast vdd vss', but the fixture wires 'inp inn ref out mid gain hpsel1 hpsel0 fast vdd vss'}

test startup-cost {the CPU time and time points of a transient are read from its log} -body {
    startup::run_cost [file join $cases startup_cost.txt]
} -result {cpu_s 14.3712 points 15096}

test startup-cost-garbled {a garbled analysis time fails} -body {
    startup::run_cost [file join $cases startup_cost_garbled.txt]
} -returnCodes error -match glob -result {quise: *startup_cost_garbled.txt gives no transient analysis time}

test startup-cost-short {a log without the count of time points fails} -body {
    startup::run_cost [file join $cases startup_cost_short.txt]
} -returnCodes error -match glob -result {quise: *startup_cost_short.txt gives no count of transient time points}

cleanupTests
