# Pair sizing tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util tables size} {
    source [file join $root quise $part.tcl]
}
set spec_file [file join $root spec eng_frontend.tcl]
set spec [quise::read_settings $spec_file spec]

proc size_with {changes} {
    return [quise::size::eng_pair [dict merge $::spec $changes] eng_frontend.tcl]
}

test size-hand-gm {the sized pair's gm is within 10 % of ID / (n UT)} -body {
    set size [size_with {}]
    set table [quise::tables::read [quise::tables::path pfet_01v8 tt]]
    set thermal [quise::size::thermal_voltage 27]

    # Take n from the subthreshold slope of the two sweep points around the bias
    set vsg [dict get $size vsg_v]
    set lower [expr {floor($vsg * 100.0) / 100.0}]
    set low [quise::tables::at $table [dict get $size l] 0.9 $lower]
    set high [quise::tables::at $table [dict get $size l] 0.9 [expr {$lower + 0.01}]]
    set n [expr {0.01 / ($thermal * log([dict get $high id_a_per_um] / [dict get $low id_a_per_um]))}]
    set hand [expr {[dict get $size id_ua] * 1e-6 / ($n * $thermal) * 1e6}]
    set error [expr {abs([dict get $size gm_us] / $hand - 1.0) * 100.0}]
    puts "  VSG [format %.3f $vsg] V, n from the slope [format %.3f $n], hand gm [format %.2f $hand] uS,\
        tool gm [dict get $size gm_us] uS, error [format %.1f $error] %"
    expr {$error < 10.0}
} -result 1

test size-inversion {the sized pair stays at or below the inversion coefficient limit} -body {
    puts "  offset budget relaxed to 100 mV, so the inversion limit sets W"
    set size [size_with {pair.offset_3sigma_mv 100}]
    set table [quise::tables::read [quise::tables::path pfet_01v8 tt]]
    set weak [quise::tables::weak_gm_id $table [dict get $size l] 0.9]
    puts "  IC [dict get $size ic], W [dict get $size w_total] um, L [dict get $size l] um,\
        gm/ID [dict get $size gm_id] against a plateau of [format %.2f $weak] /V"
    expr {[dict get $size ic] <= 0.1 && [dict get $size gm_id] >= 0.916 * $weak}
} -result 1

test size-offset {the gate area meets the offset budget} -body {
    set size [size_with {}]
    puts "  offset sigma [dict get $size offset_sigma_mv] mV for a 3 sigma budget of [dict get $spec pair.offset_3sigma_mv] mV"
    expr {3.0 * [dict get $size offset_sigma_mv] <= [dict get $spec pair.offset_3sigma_mv]}
} -result 1

test size-noise-limit-pass {a thermal share just above the prediction passes} -body {
    set thermal [dict get [size_with {}] thermal_uv2]
    set share [expr {$thermal * 1.01}]
    puts "  share $share uV^2 against a predicted [format %.4g $thermal] uV^2"
    set size [size_with [list pair.noise_uv2 $share]]
    expr {[dict get $size thermal_uv2] <= $share}
} -result 1

test size-corners {a spec that asks for more than one sizing corner fails} -body {
    size_with {size_corners {tt ss_cold}}
} -returnCodes error -result {quise: eng_frontend.tcl: size_corners lists 'tt ss_cold', but the pair is sized at one corner only}

test size-noise-limit-fail {a thermal share just below the prediction fails} -body {
    set thermal [dict get [size_with {}] thermal_uv2]
    set share [expr {$thermal * 0.99}]
    puts "  share $share uV^2 against a predicted [format %.4g $thermal] uV^2"
    size_with [list pair.noise_uv2 $share]
} -returnCodes error -match glob -result {quise: pair thermal noise * exceeds its share of * at tt}

test size-missing-entry {a spec without the tail current fails and names it} -body {
    quise::size::eng_pair [dict remove $spec pair.tail_ua] eng_frontend.tcl
} -returnCodes error -result {quise: eng_frontend.tcl has no entry 'pair.tail_ua'}

test size-bad-entry {a negative tail current fails} -body {
    size_with {pair.tail_ua -5}
} -returnCodes error -result {quise: eng_frontend.tcl: 'pair.tail_ua' must be a positive number, not '-5'}

test size-arrange {the array holds every finger in ABBA groups with a dummy ring} -body {
    set result {}
    foreach fingers {1 30 104 257} {
        set layout [quise::size::arrange $fingers 1 6 8]
        dict with layout {}
        puts "  $fingers fingers: $rows x $columns units of $unit_fingers, $dummy_units dummies"
        lappend result [expr {$units * $unit_fingers >= $fingers && $columns % 4 == 0 && $rows % 2 == 0
            && $units * 2 == $rows * $columns && $dummy_units == 2 * ($rows + $columns) + 4}]
    }
    set result
} -result {1 1 1 1}

test size-missing-table {a missing table fails and says how to build it} -body {
    quise::tables::read [file join $root build tables nfet_01v8_nocorner.tsv]
} -returnCodes error -match glob -result {*is missing; build it with 'make tables'}

cleanupTests
