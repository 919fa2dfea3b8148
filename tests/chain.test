# Signal chain testbench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches chain.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc changed {dictionary args} {
    dict set dictionary {*}$args
    return $dictionary
}

# Give a band-pass response of first-order edges, 50 points a decade from 1 Hz to 1 MHz
proc band {gain low high} {
    set response {}
    for {set step 0} {$step <= 300} {incr step} {
        set hz [expr {10.0 ** ($step / 50.0)}]
        set magnitude [expr {$gain * $hz / hypot($hz, $low) / hypot(1.0, $hz / $high)}]
        lappend response [list $hz $magnitude]
    }
    return $response
}

# Give the responses of the five ac settings, with the corners given
proc responses {hp_corners lp_corners} {
    set result {}
    foreach level {0 1} gain {100 200} low $lp_corners {
        dict set result level${level}_code3 [band $gain [lindex $hp_corners 3] $low]
    }
    foreach code {0 1 2} {
        dict set result level0_code$code [band 100 [lindex $hp_corners $code] [lindex $lp_corners 0]]
    }
    return $result
}

# Levels and corners

test chain-level-at {the level between two points follows a straight line in log frequency and dB} -body {
    puts "chain: level at 1 kHz between 1 at 100 Hz and 100 at 10 kHz"
    format %.6g [chain::level_at {{100 1} {10000 100}} 1000]
} -result 10

test chain-level-end {the level at the last point of the sweep is read} -body {
    format %.6g [chain::level_at {{100 1} {10000 100}} 10000]
} -result 100

test chain-level-past-end {a frequency just past the end of the sweep fails} -body {
    chain::level_at {{100 1} {10000 100}} 10000.01
} -returnCodes error -result {quise: the sweep from 100 Hz to 10000 Hz does not reach 10000 Hz}

test chain-level-before-start {a frequency just below the start of the sweep fails} -body {
    chain::level_at {{100 1} {10000 100}} 99.99
} -returnCodes error -result {quise: the sweep from 100 Hz to 10000 Hz does not reach 99.99 Hz}

test chain-level-garbled {a point that is not a frequency and a magnitude fails} -body {
    chain::level_at {{100 1} {1000 abc} {10000 100}} 3000
} -returnCodes error -result {quise: point '1000 abc' of the response is not a frequency and a magnitude}

test chain-hp-edge {the lower corner of a band-pass response lies at its first-order edge} -body {
    set corner [chain::hp_edge [band 100 130 27000] 1000]
    puts [format "  130 Hz edge found at %.4g Hz" $corner]
    near $corner 130 0.02
} -result 1

test chain-lp-edge {the upper corner of a band-pass response lies at its first-order edge} -body {
    set corner [chain::lp_edge [band 100 130 27000] 1000]
    puts [format "  27 kHz edge found at %.5g Hz" $corner]
    near $corner 27000 0.02
} -result 1

test chain-hp-just-reached {a response whose first point is just under 3 dB down gives a corner near it} -body {
    set corner [chain::hp_edge [list [list 10 [expr {0.9999 / sqrt(2.0)}]] {100 1} {1000 1}] 1000]
    expr {$corner > 10 && $corner < 10.1}
} -result 1

test chain-hp-not-reached {a response whose first point is just over 3 dB down fails} -body {
    chain::hp_edge [list [list 10 [expr {1.0001 / sqrt(2.0)}]] {100 1} {1000 1}] 1000
} -returnCodes error -match glob -result {quise: below 1000 Hz: the response never falls 3 dB below its level at 1000 Hz, so its corner lies below the sweep, which starts at 10 Hz}

test chain-lp-just-reached {a response whose last point is just under 3 dB down gives a corner near it} -body {
    set corner [chain::lp_edge [list {1000 1} {10000 1} [list 100000 [expr {0.9999 / sqrt(2.0)}]]] 1000]
    expr {$corner < 100000 && $corner > 99000}
} -result 1

test chain-lp-not-reached {a response whose last point is just over 3 dB down fails} -body {
    chain::lp_edge [list {1000 1} {10000 1} [list 100000 [expr {1.0001 / sqrt(2.0)}]]] 1000
} -returnCodes error -result {quise: the response never falls 3 dB below its level at 1000 Hz, so its upper corner lies above the sweep, which ends at 100000 Hz}

test chain-lp-no-sweep {a sweep that ends at the midband frequency fails} -body {
    chain::lp_edge {{10 1} {1000 1}} 1000
} -returnCodes error -result {quise: the sweep ends at 1000 Hz, so it has no upper corner above it}

# Figures of the settings

test chain-response-figures {the gains, the corner of each setting and the binding corners} -body {
    puts "chain: five responses, cut-offs 40 60 90 130 Hz, upper edges 27 and 26 kHz"
    set figures [chain::response_figures [responses {40 60 90 130} {27000 26000}] {0 1} {0 1 2 3} 3]
    foreach name {gain_db gain_1_db hp_corner_hz lp_corner_hz} {
        puts [format "  %s = %.5g" $name [dict get $figures $name]]
    }
    set midband [expr {1000.0 / hypot(1000.0, 130) / hypot(1.0, 1000.0 / 27000)}]
    list [format %.4f [expr {[dict get $figures gain_db] - 20.0 * log10(100 * $midband)}]] \
        [near [dict get $figures hp_0_hz] 40 0.02] [near [dict get $figures hp_corner_hz] 130 0.02] \
        [near [dict get $figures lp_0_hz] 27000 0.02] [near [dict get $figures lp_corner_hz] 26000 0.02]
} -result {0.0000 1 1 1 1}

# Pick the named figure and say which setting's figure it equals
proc picked {figures name candidates} {
    set value [dict get $figures $name]
    return [lmap candidate $candidates {
        if {[dict get $figures $candidate] != $value} continue
        set candidate
    }]
}

test chain-hp-highest-first {the highest lower corner is picked when the lowest code has it} -body {
    set figures [chain::response_figures [responses {180 60 90 130} {27000 26000}] {0 1} {0 1 2 3} 3]
    picked $figures hp_corner_hz {hp_0_hz hp_1_hz hp_2_hz hp_3_hz}
} -result hp_0_hz

test chain-hp-highest-last {the highest lower corner is picked when the highest code has it} -body {
    set figures [chain::response_figures [responses {40 60 90 180} {27000 26000}] {0 1} {0 1 2 3} 3]
    picked $figures hp_corner_hz {hp_0_hz hp_1_hz hp_2_hz hp_3_hz}
} -result hp_3_hz

test chain-lp-least-first {the lower upper corner is picked when the 40 dB setting has it} -body {
    set figures [chain::response_figures [responses {40 60 90 130} {9000 26000}] {0 1} {0 1 2 3} 3]
    picked $figures lp_corner_hz {lp_0_hz lp_1_hz}
} -result lp_0_hz

test chain-lp-least-last {the lower upper corner is picked when the 46 dB setting has it} -body {
    set figures [chain::response_figures [responses {40 60 90 130} {27000 9000}] {0 1} {0 1 2 3} 3]
    picked $figures lp_corner_hz {lp_0_hz lp_1_hz}
} -result lp_1_hz

test chain-response-missing {a setting without a response fails and names it} -body {
    chain::response_figures [dict remove [responses {40 60 90 130} {27000 26000}] level1_code3] {0 1} {0 1 2 3} 3
} -returnCodes error -result {quise: no response was given at setting level1_code3}

test chain-response-flat {a setting whose response never falls fails and names the setting} -body {
    set flat {}
    foreach point [band 100 130 27000] {
        lappend flat [list [lindex $point 0] 100]
    }
    chain::response_figures [dict replace [responses {40 60 90 130} {27000 26000}] level0_code0 $flat] \
        {0 1} {0 1 2 3} 3
} -returnCodes error -result {quise: setting level0_code0: below 1000 Hz: the response never falls 3 dB below its level at 1000 Hz, so its corner lies below the sweep, which starts at 1 Hz}

test chain-responses-garbled {a garbled line in a response file fails} -body {
    chain::read_responses [file join $cases chain_garbled] level0_code3
} -returnCodes error -match glob -result {quise: *level0_code3.dat:31: '1.00000000e+03  7.9e-01 9.9e-01' is not a time and a value}

test chain-responses-missing {a missing response file fails} -body {
    chain::read_responses [file join $cases chain_garbled] level1_code3
} -returnCodes error -match glob -result {quise: *level1_code3.dat is missing}

# Noise and distortion

test chain-noise-figures {the noise in uVrms and the resistors' share} -body {
    set figures [chain::noise_figures {noise_v2 9e-12 fet_noise_v2 4e-12} noise.log]
    lmap name {noise_uvrms fet_noise_uvrms resistor_noise_uv2} {format %.4g [dict get $figures $name]}
} -result {3 2 5}

test chain-noise-small {a noise just over zero is taken} -body {
    format %.3g [dict get [chain::noise_figures {noise_v2 1e-30 fet_noise_v2 1e-30} noise.log] noise_uvrms]
} -result 1e-09

test chain-noise-zero {a noise of zero fails} -body {
    chain::noise_figures {noise_v2 0 fet_noise_v2 4e-12} noise.log
} -returnCodes error -result {quise: noise.log: noise_v2 is 0, not a positive noise}

test chain-noise-missing {a log that does not print the noise fails} -body {
    chain::noise_figures {fet_noise_v2 4e-12} noise.log
} -returnCodes error -result {quise: noise.log does not print noise_v2}

test chain-noise-garbled {a noise that is not a number fails} -body {
    chain::noise_figures {noise_v2 nan fet_noise_v2 4e-12} noise.log
} -returnCodes error -result {quise: noise.log prints noise_v2 as 'nan', which is not a number}

test chain-thd {a record with a third harmonic at 1 % of the fundamental gives 1 %} -body {
    set figures [chain::thd_figures [file join $cases chain_thd]]
    puts [format "  THD %.4g %%" [dict get $figures thd_pct]]
    near [dict get $figures thd_pct] 1.0 0.01
} -result 1

test chain-thd-missing {a folder without the record fails} -body {
    chain::thd_figures [file join $cases chain_garbled]
} -returnCodes error -match glob -result {quise: *thd.dat is missing}

# Joining the cells

set levels {pre {out_cm_v 0.60 hpref_v 1.25} hp {in_cm_v 0.60 hpref_v 1.25} dda {hpref_v 1.25}}

test chain-levels-join {size reports that agree on the shared levels pass} -body {
    chain::check_levels $levels
} -result {}

test chain-levels-apart {a preamplifier common mode 1 mV off the core's input level fails} -body {
    chain::check_levels [changed $levels pre out_cm_v 0.601]
} -returnCodes error -result {quise: eng_preamp.out_cm_v is 0.601 V but eng_hpcore.in_cm_v is 0.60 V, so the cells do not join}

test chain-levels-missing {a size report without a shared level fails} -body {
    chain::check_levels [changed $levels dda {}]
} -returnCodes error -result {quise: the eng_dda size report gives no hpref_v}

test chain-levels-garbled {a shared level that is not a number fails} -body {
    chain::check_levels [changed $levels hp hpref_v high]
} -returnCodes error -result {quise: the eng_hpcore size report gives hpref_v as 'high', not a number}

test chain-preamp-bias {the preamplifier bias is one unit at the corner's scale} -body {
    format %.6g [chain::preamp_bias {M6.id_ua 0.25 scale.ss_cold 0.8795} ss_cold]
} -result 2.19875e-07

test chain-preamp-bias-unknown {a corner without a scale fails} -body {
    chain::preamp_bias {M6.id_ua 0.25 scale.tt 1} ff_hot
} -returnCodes error -result {quise: the eng_preamp size report gives no scale at corner 'ff_hot'}

set ports {pre {ports {inp inn outp outn cmref bias vdd vss}}
    hp {ports {inp inn hpp hpn hpref hpsel1 hpsel0 fast ibias vdd vss}}
    dda {ports {hpp hpn out mid gain ibias vdd vss}}}

test chain-instances {each cell is joined in its own port order} -body {
    chain::instance_lines $ports
} -result "xpre inp inn outp outn cmref pre_bias vdd vss eng_preamp
xhp outp outn hpp hpn hpref hpsel1 hpsel0 fast hp_bias vdd vss eng_hpcore
xdda hpp hpn out mid gain dda_bias vdd vss eng_dda"

test chain-instances-new-port {a cell port that the chain does not connect fails} -body {
    chain::instance_lines [changed $ports dda ports {hpp hpn out mid gain ibias enable vdd vss}]
} -returnCodes error -result {quise: xdda leaves port enable of eng_dda unconnected}

test chain-instances-lost-port {a connection to a port the cell no longer has fails} -body {
    chain::instance_lines [changed $ports hp ports {inp inn hpp hpn hpref hpsel1 hpsel0 ibias vdd vss}]
} -returnCodes error -match glob -result {quise: xhp connects 'fast', which is not a port of eng_hpcore*}

# Operating-point checks

set op_sizes {pre {out_cm_v 0.60} hp {hpref_v 1.25} dda {mid_v 0.90}}

proc op_values {changes} {
    set values {outp_s 0.608 outn_s 0.608 hpp_s 1.25 hpn_s 1.25 g_s 0.47 s1_s 1.25 out_s 0.9}
    return [dict merge $values $changes]
}

test chain-op-good {an operating point near the sized one passes} -body {
    chain::check_setting $op_sizes [op_values {outn_s 0.7999 out_s 1.0999}] ac.log s
} -result {}

test chain-op-preamp {a preamplifier output just over 0.2 V from its common mode fails and names the setting} -body {
    chain::check_setting $op_sizes [op_values {outn_s 0.8001}] ac.log s
} -returnCodes error -match glob -result {quise: ac.log: outn sits at 0.8001 V, more than 0.2 V from the sized 0.6 V*(setting s)}

test chain-op-core {a source of MP1 far from hpref fails and names the setting} -body {
    chain::check_setting $op_sizes [op_values {s1_s 4.41}] ac.log s
} -returnCodes error -match glob -result {quise: ac.log: the source of MP1 sits at 4.41 V*(setting s)}

test chain-op-dda {a DDA output just over 0.2 V from mid fails} -body {
    chain::check_setting $op_sizes [op_values {out_s 1.1001}] ac.log s
} -returnCodes error -match glob -result {quise: ac.log: out sits at 1.1 V, more than 0.2 V from mid*(setting s)}

test chain-op-missing {a setting whose gate voltage was not printed fails} -body {
    chain::check_setting $op_sizes [dict remove [op_values {}] g_s] ac.log s
} -returnCodes error -result {quise: ac.log does not print g_s (setting s)}

# Noise generators of a cell in the chain

test chain-generators {each kit resistor of a cell gets a generator across its bench nodes} -body {
    set size {block eng_dda ports {hpp hpn out mid} resistors {RT RBT}
        RT.model xhigh_po_1p41 RT.l 1530.77 RT.nets {out t10 vss}
        RBT.model xhigh_po_1p41 RBT.l 85.02 RBT.nets {t20 mid vss}}
    lassign [instance_noise_generators $size xdda {out out mid mid}] lines values alters
    list [regexp -all -line {^fgen_\S+ .*$} $lines] [regexp -line -inline {^fgen_xdda_rt .*$} $lines] \
        [regexp -line -inline {^fgen_xdda_rbt .*$} $lines] [regexp -line -inline {^print .*$} $values] \
        [regexp -line -inline {^alter rgen_xdda_rbt .*$} $alters]
} -result {2 {{fgen_xdda_rt out xdda.t10 vgen_xdda_rt 1}} {{fgen_xdda_rbt xdda.t20 mid vgen_xdda_rbt 1}} {{print r_xdda_rt}} {{alter rgen_xdda_rbt = $&r_xdda_rbt}}}

test chain-generators-port {a resistor on a port that has no bench node fails} -body {
    set size {block eng_dda ports {hpp hpn out mid} resistors {RT}
        RT.model xhigh_po_1p41 RT.l 1530.77 RT.nets {out t10 vss}}
    instance_noise_generators $size xdda {mid mid}
} -returnCodes error -result {quise: xdda: port out of eng_dda is not given a node of the bench}

cleanupTests
