# Front end testbench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches frontend.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Give a band-pass response of first-order edges, 50 points a decade from 1 Hz to 1 MHz
proc band {gain low high} {
    set response {}
    for {set step 0} {$step <= 300} {incr step} {
        set hz [expr {10.0 ** ($step / 50.0)}]
        lappend response [list $hz [expr {$gain * $hz / hypot($hz, $low) / hypot(1.0, $hz / $high)}]]
    }
    return $response
}

proc flat {gain} {
    return [lmap point [band 1 1 1e9] {list [lindex $point 0] $gain}]
}

# Give the responses of the five ac settings, with the cut-off corners given
proc responses {hp_corners {lp_corners {27000 26000}}} {
    set result {}
    foreach level {0 1} gain {100 200} high $lp_corners {
        dict set result level${level}_code3 [band $gain [lindex $hp_corners 3] $high]
    }
    foreach code {0 1 2} {
        dict set result level0_code$code [band 100 [lindex $hp_corners $code] [lindex $lp_corners 0]]
    }
    return $result
}

proc corners {values} {
    set index -1
    return [lmap value $values {list code[incr index] $value}]
}

# Nets and netlists

test frontend-node {a net of the chain is reached inside the front end unless it is a port} -body {
    lmap net {out mid outp hpref xhp.g xdda.x} {frontend::node $net}
} -result {out mid xdut.outp xdut.hpref xdut.xhp.g xdut.xdda.x}

test frontend-ports {a front end with its ports in the bench's order passes} -body {
    frontend::check_ports [file join $cases frontend_cells.spice]
} -result {}

test frontend-ports-swapped {a front end with its inputs swapped fails} -body {
    frontend::check_ports [file join $cases frontend_swapped.spice]
} -returnCodes error -match glob -result {quise: *frontend_swapped.spice: eng_frontend has the ports 'inn inp ref *', not 'inp inn ref *'}

test frontend-ports-missing {a netlist without the front end fails} -body {
    frontend::check_ports [file join $cases symbol_no_subckt.spice]
} -returnCodes error -match glob -result {quise: *symbol_no_subckt.spice holds no subcircuit eng_frontend}

test frontend-probes {a device missing from its cell is left out of the op prints and named} -body {
    set sizes {pre {block eng_preamp M6.type pfet_01v8} hp {block eng_hpcore MA6.type nfet_01v8}
        dda {block eng_dda MD.type nfet_01v8} bias {block eng_bias branches MB1 MB1.type nfet_01v8}}
    set probes [frontend::current_probes $sizes [file join $cases frontend_cells.spice]]
    lmap {figure scale probe} $probes {list $figure $probe}
} -output "frontend: eng_dda holds no device XMD in this netlist, so dda_bias_ua is not printed\n" -result {{pre_bias_ua {@m.xdut.xpre.xm6.msky130_fd_pr__pfet_01v8[id]}} {hp_bias_na {@m.xdut.xhp.xma6.msky130_fd_pr__nfet_01v8[id]}} {bias_mb1_ua {@m.xdut.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]}}}

test frontend-bias-size {the bias cell's report gives its branches and starts} -body {
    set size [frontend::bias_size [file join $cases eng_bias_size.tcl]]
    list [dict get $size branches] [dict get $size starts]
} -result {MB1 {n1 0.52}}

test frontend-bias-size-garbled {a start without a voltage fails} -body {
    frontend::bias_size [file join $cases eng_bias_size_garbled.tcl]
} -returnCodes error -match glob -result {quise: *eng_bias_size_garbled.tcl gives starts as 'n1 0.52 n2', not pairs of a net and a voltage}

test frontend-bias-size-missing {a missing report fails} -body {
    frontend::bias_size [file join $cases eng_bias_size_none.tcl]
} -returnCodes error -match glob -result {quise: *eng_bias_size_none.tcl is missing}

test frontend-generators {the bias cell's resistors get generators deep inside the front end} -body {
    set sizes [dict create bias [frontend::bias_size [file join $cases eng_bias_size.tcl]]]
    set keys [chain::generator_keys $sizes [list {*}$frontend::bias] 27 frontend::node xdut.]
    regexp -line -inline {^fgen_\S+ .*$} [dict get $keys generators]
} -result {{fgen_xbias_rdiv ref mid vgen_xbias_rdiv 1}}

# Operating point

test frontend-op {the supply current is read in uA and the levels as printed} -body {
    set values {-i(vdut) 9.04313e-06 v(ref) 0.45 v(xdut.cmref) 0.6 v(mid) 0.9 v(xdut.hpref) 1.25 v(out) 0.8997
        v(xdut.xhp.g) 0.4682 @m.probe 2.5e-07}
    set figures [frontend::op_figures $values op.log {pre_bias_ua 1e6 @m.probe}]
    lmap name {supply_ua gate_v pre_bias_ua} {format %.6g [dict get $figures $name]}
} -result {9.04313 0.4682 0.25}

test frontend-op-missing {a log without the gate voltage fails} -body {
    frontend::op_figures {-i(vdut) 9.04313e-06 v(ref) 0.45 v(xdut.cmref) 0.6 v(mid) 0.9 v(xdut.hpref) 1.25
        v(out) 0.8997} op.log {}
} -returnCodes error -result {quise: op.log does not print v(xdut.xhp.g)}

# Corners and their order

test frontend-hp-order {four rising corners give the highest and the least step} -body {
    set figures [frontend::hp_figures [corners {40 60 90 130}] 1e6]
    list [dict get $figures hp_corner_hz] [format %.4f [dict get $figures step_ratio]]
} -result {130 1.4444}

test frontend-hp-rising-barely {a corner just above the one below passes} -body {
    dict get [frontend::hp_figures [corners {40 60 60.001 130}] 1e6] hp_corner_hz
} -result 130

test frontend-hp-equal {two equal corners give the top of the sweep} -body {
    dict get [frontend::hp_figures [corners {40 60 60 130}] 1e6] hp_corner_hz
} -output "frontend: the corner of code2 does not lie above that of code1, so hp_corner_hz is printed as the top of the sweep, 1e+06 Hz\n" -result 1e6

test frontend-hp-falling {a corner below the one of the lower code gives the top of the sweep} -body {
    dict get [frontend::hp_figures [corners {40 90 60 130}] 1e6] hp_corner_hz
} -match glob -output "*code2 does not lie above that of code1*" -result 1e6

test frontend-hp-garbled {a corner that is not a number fails} -body {
    frontend::hp_figures [corners {40 60 abc 130}] 1e6
} -returnCodes error -result {quise: setting code2 has a corner of 'abc', not a positive frequency}

test frontend-hp-not-found {a lower corner below the sweep is printed as its top} -body {
    frontend::corner_or_end hp [flat 100] 1000
} -match glob -output "*corner lies below the sweep, which starts at 1 Hz, so the lower corner is printed as 1e+06 Hz\n" -result 1000000.0

test frontend-lp-not-found {an upper corner above the sweep is printed as its bottom} -body {
    frontend::corner_or_end lp [flat 100] 1000
} -match glob -output "*lies above the sweep, which ends at 1e+06 Hz, so the upper corner is printed as 1 Hz\n" -result 1.0

test frontend-corner-garbled {a garbled response still fails} -body {
    frontend::corner_or_end hp {{100 1} {1000 abc} {10000 1}} 1000
} -returnCodes error -result {quise: point '1000 abc' of the response is not a frequency and a magnitude}

# Gains, corners and rejections of the ac bench

test frontend-ac {the binding gain, corners and rejections of five responses} -body {
    puts "frontend: five responses, cut-offs 40 60 90 130 Hz, common-mode gain 1e-4, supply gain 1e-2"
    set figures [frontend::ac_figures [responses {40 60 90 130}] {0 1} {0 1 2 3} 3 1e-4 1e-2]
    foreach name {gain_db hp_corner_hz lp_corner_hz cmrr_db psrr_db} {
        puts [format "  %s = %.5g" $name [dict get $figures $name]]
    }
    # The level at 1 kHz is 100 x 1000 / hypot(1000, 130) / hypot(1, 1000 / 27000) = 99.0976,
    # so the rejections are 20 log10(99.0976 / 1e-4) and 20 log10(99.0976 / 1e-2).
    list [format %.2f [dict get $figures cmrr_db]] [format %.2f [dict get $figures psrr_db]] \
        [near [dict get $figures hp_corner_hz] 130 0.02] [near [dict get $figures lp_corner_hz] 26000 0.02]
} -result {119.92 79.92 1 1}

test frontend-ac-flat-code {a code whose response never falls gives a failing hp_corner_hz} -body {
    set responses [dict replace [responses {40 60 90 130}] level0_code1 [flat 100]]
    dict get [frontend::ac_figures $responses {0 1} {0 1 2 3} 3 1e-4 1e-2] hp_corner_hz
} -match glob -output "*printed as the top of the sweep*" -result 1000000.0

test frontend-psrr-hand {the supply rejection of the tt run, by hand 20 log10(99.48356 / 0.02586791)} -body {
    format %.2f [frontend::rejection_db 99.48356 0.02586791 supply]
} -result 71.70

test frontend-rejection-zero {a common-mode gain of zero fails} -body {
    frontend::rejection_db 99.48 0 common-mode
} -returnCodes error -result {quise: the common-mode gain at 1 kHz is '0', not a positive number, so common-mode rejection cannot be taken}

test frontend-rejection-garbled {a supply gain that is not a number fails} -body {
    frontend::rejection_db 99.48 nan supply
} -returnCodes error -result {quise: the supply gain at 1 kHz is 'nan', not a positive number, so supply rejection cannot be taken}

# Distortion

test frontend-thd-worse-second {the 46 dB level's distortion is taken when it is the worse} -body {
    frontend::thd_figures 0.041 0.049
} -result {thd_pct 0.049 thd_0_pct 0.041 thd_1_pct 0.049}

test frontend-thd-worse-first {the 40 dB level's distortion is taken when it is the worse} -body {
    dict get [frontend::thd_figures 0.064 0.051] thd_pct
} -result 0.064

test frontend-thd-garbled {a distortion that is not a number fails} -body {
    frontend::thd_figures 0.041 abc
} -returnCodes error -result {quise: setting level1 has the figure 'abc', not a number}

test frontend-thd-lines {each gain level measures its phase once and each sine starts at minus it} -body {
    set sizes {hp {top_code 3} dda {levels {0 1}}}
    set lines [frontend::thd_lines $sizes /runs {{a 0 0.005} {b 0 0.006} {c 1 0.0025}}]
    list [llength [lsearch -all $lines {ac lin 1 1000 1000}]] [lsearch -inline $lines {let start_phase *}] \
        [lsearch -all -inline $lines {alter @vdm*}]
} -result {2 {let start_phase = -180 / pi * ph(v(xdut.hpp) - v(xdut.hpn))} {{alter @vdm[sin] = [ 0 0.005 1000 0 0 $start_phase ]} {alter @vdm[sin] = [ 0 0.006 1000 0 0 $start_phase ]} {alter @vdm[sin] = [ 0 0.0025 1000 0 0 $start_phase ]}}}

# Search for the 1 % input

# Give distortions that grow as the fourth power of the amplitude, 0.04 % at 5 mV
proc fourth_power {stage amplitudes} {
    puts "  $stage: [llength $amplitudes] amplitudes"
    return [lmap amplitude $amplitudes {expr {0.04 * ($amplitude / 0.005) ** 4}}]
}

test frontend-search-hand {the search finds the 1 % input of a fourth-power law, by hand 5 mV x 25 ^ (1/4)} -body {
    puts "frontend: search from 5 mV on 0.04 % x (A / 5 mV)^4"
    set peak [frontend::search_amplitude fourth_power 0.005 1.25 5 3 1.0]
    puts [format "  1 %% at %.5g mV" [expr {$peak * 1e3}]]
    format %.4f [expr {$peak * 1e3}]
} -match glob -output "*grow: 5 amplitudes*refine: 3 amplitudes*" -result 11.1803

test frontend-crossing-just-past {a distortion just past 1 % ends the bracket} -body {
    list [frontend::crossing_index {1 2 3 4} {0.5 0.9999 1.0001 3} 1.0] \
        [frontend::crossing_index {1 2 3 4} {0.5 1.0001 2 3} 1.0] [frontend::crossing_index {1 2 3 4} {0.5 1.0 1.0001 3} 1.0]
} -result {2 1 2}

test frontend-crossing-interpolated {the 1 % input lies between the bracket's ends in log amplitude and log distortion} -body {
    # log(1 / 0.5) / log(2 / 0.5) = 0.5, so the input is 8 x (10 / 8) ^ 0.5
    format %.5f [expr {[frontend::limit_amplitude {0.008 0.010} {0.5 2.0} 1.0] * 1e3}]
} -result 8.94427

test frontend-crossing-first-past {a first amplitude just past 1 % fails} -body {
    frontend::crossing_index {0.005 0.006} {1.0001 2} 1.0
} -returnCodes error -result {quise: the distortion is already 1 % at 5 mV, the first amplitude, so the 1 % input lies below the search}

test frontend-crossing-never-past {distortion that stays just under 1 % fails} -body {
    frontend::crossing_index {0.005 0.006 0.0122} {0.04 0.5 0.9999} 1.0
} -returnCodes error -result {quise: the distortion stays at or under 1 % up to 12.2 mV, the last amplitude}

test frontend-crossing-garbled {a distortion that is not a number fails} -body {
    frontend::crossing_index {0.005 0.006 0.007} {0.04 abc 2} 1.0
} -returnCodes error -result {quise: the distortion at 6 mV is 'abc', not a positive number}

test frontend-crossing-missing {a batch that gives fewer distortions than amplitudes fails} -body {
    frontend::search_amplitude {apply {{stage amplitudes} {lrange [fourth_power $stage $amplitudes] 0 end-1}}} \
        0.005 1.25 5 3 1.0
} -returnCodes error -match glob -result {quise: '0.005 0.00625 *' and '0.04 *' are not two lists of the same length of at least two}

# Dynamic range

test frontend-dr-hand {the dynamic range of the tt run, by hand 20 log10(8.68279 mV / sqrt 2 / 2.87144 uV)} -body {
    format %.2f [frontend::dynamic_range_db 0.00868279 2.87144]
} -result 66.60

test frontend-dr-zero-noise {a noise of zero fails} -body {
    frontend::dynamic_range_db 0.00868279 0
} -returnCodes error -result {quise: the input noise is '0', not a positive number, so the dynamic range cannot be taken}

test frontend-dr-garbled {a peak input that is not a number fails} -body {
    frontend::dynamic_range_db high 2.87144
} -returnCodes error -result {quise: the peak input is 'high', not a positive number, so the dynamic range cannot be taken}

test frontend-record-garbled {a garbled line in a run's record fails and names the file} -body {
    frontend::record_thds [file join $cases chain_garbled] {{level0_code3 0 0.005}}
} -returnCodes error -match glob -result {quise: *level0_code3.dat:31: '1.00000000e+03  7.9e-01 9.9e-01' is not a time and a value}

test frontend-record-missing {a run without its record fails} -body {
    frontend::record_thds [file join $cases chain_garbled] {{level1_code3 1 0.0025}}
} -returnCodes error -match glob -result {quise: *level1_code3.dat is missing}

test frontend-record {a record with a third harmonic at 1 % of the fundamental gives 1 %} -body {
    set thd [frontend::record_thds [file join $cases chain_thd] {{thd 0 0.005}}]
    near $thd 1.0 0.01
} -match glob -output "*5 mV peak at gain level 0 gives 0.99* % THD*" -result 1

cleanupTests
