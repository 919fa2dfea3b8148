# Pair sizing tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util corners tables predict size} {
    source [file join $root quise $part.tcl]
}
set spec_file [file join $root spec eng_frontend.tcl]
set spec [quise::read_settings $spec_file spec]

# Size once per change list, since each sizing reads every corner's table
proc size_with {changes} {
    if {![dict exists $::sized $changes]} {
        dict set ::sized $changes [quise::size::eng_pair [dict merge $::spec $changes] eng_frontend.tcl]
    }
    return [dict get $::sized $changes]
}
set sized {}

test size-hand-gm {the sized pair's gm is within 10 % of ID / (n UT)} -body {
    set size [size_with {}]
    set table [quise::tables::read [quise::tables::path pfet_01v8 tt]]
    set thermal [quise::thermal_voltage 27]

    # Take n from the subthreshold slope of the two sweep points around the bias
    set vsg [dict get $size vsg_v]
    set lower [expr {floor($vsg * 100.0) / 100.0}]
    set low [quise::tables::at $table [dict get $size l] 0.9 $lower]
    set high [quise::tables::at $table [dict get $size l] 0.9 [expr {$lower + 0.01}]]
    set n [expr {0.01 / ($thermal * log([dict get $high id_a_per_um] / [dict get $low id_a_per_um]))}]
    set hand [expr {[dict get $size id_ua] * 1e-6 / ($n * $thermal) * 1e6}]
    set error [expr {abs([dict get $size gm_us] / $hand - 1.0) * 100.0}]
    puts "  VSG [format %.3f $vsg] V, n from the slope [format %.3f $n], gm from ID / (n UT) [format %.2f $hand] uS,\
        tool gm [dict get $size gm_us] uS, error [format %.1f $error] %"
    expr {$error < 10.0}
} -result 1

test size-inversion {with offset and noise relaxed, the inversion limit sets W} -body {
    puts "  offset budget relaxed to 100 mV and noise share to 1000 uV^2"
    set size [size_with {pair.offset_3sigma_mv 100 pair.noise_uv2 1000}]
    set at_limit [expr {[dict get $size ic] * [dict get $size w_total] / [dict get $size w_inversion_um]}]
    puts "  highest IC [dict get $size ic] at W [dict get $size w_total] um, L [dict get $size l] um,\
        set by [dict get $size set_by]; [format %.4g $at_limit] at the unrounded [dict get $size w_inversion_um] um"
    list [dict get $size set_by] [expr {[dict get $size ic] <= 0.1}] [expr {abs($at_limit - 0.1) < 0.002}]
} -result {inversion 1 1}

test size-offset {the gate area meets the offset budget} -body {
    set size [size_with {}]
    puts "  offset sigma [dict get $size offset_sigma_mv] mV for a 3 sigma budget of [dict get $spec pair.offset_3sigma_mv] mV"
    expr {3.0 * [dict get $size offset_sigma_mv] <= [dict get $spec pair.offset_3sigma_mv]}
} -result 1

test size-corners {the report gives the noise at every corner, and its worst} -body {
    set size [size_with {}]
    set noises {}
    foreach corner [dict keys [quise::corners::all]] {
        puts "  $corner: [dict get $size noise_uv2.$corner] uV^2, of which flicker [dict get $size flicker_uv2.$corner]"
        lappend noises [dict get $size noise_uv2.$corner]
    }
    puts "  worst [dict get $size noise_uv2] uV^2 at [dict get $size noise_corner]"
    list [llength $noises] [expr {[dict get $size noise_uv2] == [tcl::mathfunc::max {*}$noises]}] \
        [dict get $size noise_uv2.[dict get $size noise_corner]]
} -match glob -result {7 1 *}

test size-noise-share-pass {a share just above the sized noise keeps the sized W} -body {
    set first [size_with {}]
    set share [expr {[dict get $first noise_uv2] * 1.01}]
    set size [size_with [list pair.noise_uv2 $share]]
    puts "  share [format %.4g $share] uV^2, noise [dict get $size noise_uv2] uV^2, set by [dict get $size set_by],\
        W [dict get $size w_total] um"
    list [expr {[dict get $size noise_uv2] <= $share}] [expr {[dict get $size w_total] == [dict get $first w_total]}]
} -result {1 1}

test size-noise-share-grow {a share just below the sized noise makes noise set a larger W} -body {
    set first [size_with {}]
    set share [expr {[dict get $first noise_uv2] * 0.99}]
    set size [size_with [list pair.noise_uv2 $share]]
    puts "  share [format %.4g $share] uV^2, noise [dict get $size noise_uv2] uV^2,\
        W [dict get $first w_total] -> [dict get $size w_total] um at L [dict get $size l] um"
    list [dict get $size set_by] [expr {[dict get $size noise_uv2] <= $share}] \
        [expr {[dict get $size gate_area_um2] > [dict get $first gate_area_um2]}]
} -result {noise 1 1}

test size-noise-share-reach {a share below the thermal floor of the tail current fails} -body {
    size_with {pair.noise_uv2 0.05}
} -returnCodes error -match glob -result {quise: no table length of pfet_01v8 from 1 um up meets the pair's noise share of 0.05 uV^2}

test size-largest-1 {the largest value is picked, first listed larger} -body {
    quise::size::largest {ss_cold 3.2 tt_hot 2.9}
} -result {ss_cold 3.2}

test size-largest-2 {the largest value is picked, second listed larger} -body {
    quise::size::largest {tt_hot 2.9 ss_cold 3.2}
} -result {ss_cold 3.2}

test size-largest-garbled {a value that is not a number fails} -body {
    quise::size::largest {tt 2.9 ss_cold n/a}
} -returnCodes error -result {quise: value 'n/a' of ss_cold is not a number}

test size-devices {the report lists both pair devices with their nets and bias} -body {
    set size [size_with {}]
    list [dict get $size devices] [dict get $size input_devices] [dict get $size M1.nets] \
        [dict get $size M2.nets] [expr {[dict get $size M1.w] == [dict get $size w_total]}] \
        [dict get $size M1.id_ua] [dict get $size M2.vds_v]
} -result {{M1 M2} {M1 M2} {dp inp tail vdd} {dn inn tail vdd} 1 2.5 0.9}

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
