# High-pass core sizing and testbench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches hpcore.tcl]
set spec_file [file join $root spec eng_frontend.tcl]
set spec [quise::read_settings $spec_file spec]

# Size once per change list, since each sizing reads every corner's table
proc size_with {changes} {
    if {![dict exists $::sized $changes]} {
        dict set ::sized $changes [quise::size::eng_hpcore [dict merge $::spec $changes] eng_frontend.tcl]
    }
    return [dict get $::sized $changes]
}
set sized {}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Find the worst corner's value of the size report figures whose keys match
proc worst {size pattern pick} {
    set values [lmap key [dict keys $size $pattern] {dict get $size $key}]
    return [tcl::mathfunc::$pick {*}$values]
}

# Sizing

test hpcore-size-report {the sizing meets its settings at tt and its checks at every corner} -body {
    puts "hpcore: sizing from spec/eng_frontend.tcl"
    set size [size_with {}]
    foreach code {0 1 2 3} {
        puts "  code $code: [dict get $size hz.tt.$code] Hz at tt, Rp [dict get $size rp_ohm.$code] ohm"
    }
    puts "  worst: [worst $size hz.*.3 max] Hz, gate [worst $size gate_v.* min] V,\
        [worst $size branch_ua.* max] uA, [worst $size noise_uv2.* max] uV^2"
    list [near [dict get $size hz.tt.0] 40 0.005] [near [dict get $size hz.tt.3] 130 0.005] \
        [expr {[worst $size hz.*.3 max] <= 220}] [expr {[worst $size gate_v.* min] >= 0.25}] \
        [expr {[worst $size branch_ua.* max] <= 0.8}] [expr {[worst $size noise_uv2.* max] <= 1.5}]
} -result {1 1 1 1 1 1}

test hpcore-code-bad {an hpsel code outside 0 to 3 stops the tool and names the code} -body {
    puts "hpcore: hp.cutoff_hz with code 4"
    size_with {hp.cutoff_hz {0 40 1 60 2 90 4 130}}
} -returnCodes error -result {quise: eng_frontend.tcl: hpsel code '4' in 'hp.cutoff_hz' is not one of 0, 1, 2, 3}

test hpcore-code-missing {a missing hpsel code stops the tool} -body {
    puts "hpcore: hp.cutoff_hz with three codes"
    size_with {hp.cutoff_hz {0 40 1 60 2 90}}
} -returnCodes error -result {quise: eng_frontend.tcl: 'hp.cutoff_hz' must give each hpsel code 0, 1, 2, 3 once, not '0 40 1 60 2 90'}

test hpcore-code-twice {an hpsel code given twice stops the tool} -body {
    puts "hpcore: hp.cutoff_hz with code 2 twice"
    size_with {hp.cutoff_hz {0 40 1 60 2 90 2 130}}
} -returnCodes error -match glob -result {quise: eng_frontend.tcl: 'hp.cutoff_hz' must give each hpsel code 0, 1, 2, 3 once*}

test hpcore-code-order {settings that do not rise with the code stop the tool} -body {
    puts "hpcore: hp.cutoff_hz with 90 Hz before 60 Hz"
    size_with {hp.cutoff_hz {0 40 1 90 2 60 3 130}}
} -returnCodes error -result {quise: eng_frontend.tcl: hpsel code 2 has corner 60 Hz, not above the 90 Hz of the code below it}

test hpcore-code-garbled {a corner that is not a number stops the tool} -body {
    size_with {hp.cutoff_hz {0 40 1 sixty 2 90 3 130}}
} -returnCodes error -result {quise: eng_frontend.tcl: hpsel code 1 in 'hp.cutoff_hz' has corner 'sixty', not a positive number}

test hpcore-bias-missing {a spec without the bias current stops the tool and names the entry} -body {
    puts "hpcore: dropping hp.bias_na"
    quise::size::eng_hpcore [dict remove $spec hp.bias_na] eng_frontend.tcl
} -returnCodes error -result {quise: eng_frontend.tcl has no entry 'hp.bias_na'}

test hpcore-bias-unit-missing {a spec without the bias unit stops the tool and names the entry} -body {
    puts "hpcore: dropping bias.unit_ua"
    quise::size::eng_hpcore [dict remove $spec bias.unit_ua] eng_frontend.tcl
} -returnCodes error -result {quise: eng_frontend.tcl has no entry 'bias.unit_ua'}

test hpcore-ratio-whole {a fractional mirror ratio stops the tool} -body {
    size_with {hp.n 9.5}
} -returnCodes error -result {quise: eng_frontend.tcl: 'hp.n' must be a whole number, not '9.5'}

test hpcore-budget-over {a budget just under the worst corner's current fails} -body {
    set hottest [worst [size_with {}] branch_ua.* max]
    puts "  worst corner draws $hottest uA; budget set 0.5 % under it"
    size_with [list hp.current_ua [format %.4g [expr {$hottest * 0.995}]]]
} -returnCodes error -match glob -result {quise: the pseudo-resistor bias draws * uA at *, over the * uA budget}

test hpcore-gate-low {a gate limit just over the lowest corner's gate fails} -body {
    set lowest [worst [size_with {}] gate_v.* min]
    puts "  lowest gate $lowest V; limit set 5 mV over it"
    size_with [list hp.gate_min_v [format %.4g [expr {$lowest + 0.005}]]]
} -returnCodes error -match glob -result {quise: the gate of MP1 and MPR sits at * V at *, below * V}

test hpcore-corner-over {a corner limit just under the highest setting's worst corner fails} -body {
    set highest [worst [size_with {}] hz.*.3 max]
    puts "  highest setting reaches $highest Hz; limit set 0.5 % under it"
    size_with [list hp.corner_max_hz [format %.4g [expr {$highest * 0.995}]]]
} -returnCodes error -match glob -result {quise: the highest setting gives * Hz at *, over * Hz}

test hpcore-noise-over {a noise share just under the worst corner's noise fails} -body {
    set noisiest [worst [size_with {}] noise_uv2.* max]
    puts "  worst noise $noisiest uV^2; share set 0.5 % under it"
    size_with [list hp.noise_uv2 [format %.4g [expr {$noisiest * 0.995}]]]
} -returnCodes error -match glob -result {quise: the pseudo-resistors give * uV^2 at the input at *, over the * uV^2 share}

test hpcore-noise-hand {the noise share follows 2 x 4kT f_hp (1/300 - 1/5000) / (2 pi C G1^2)} -body {
    set size [size_with {}]
    set kt [expr {1.380649e-23 * (85 + 273.15)}]
    set hz [dict get $size hz.tt_hot.3]
    set hand [expr {2.0 * 4.0 * $kt * $hz * (1.0 / 300 - 1.0 / 5000) / (2.0 * acos(-1) * 21e-12 * 100.0) * 1e12}]
    puts [format "  tt_hot: tool %.4g uV^2, from the formula %.4g uV^2 at %.4g Hz" [dict get $size noise_uv2.tt_hot] $hand $hz]
    near [dict get $size noise_uv2.tt_hot] $hand 0.005
} -result 1

# Capacitors

test hpcore-cap-total {each coupling capacitor's units add up to 20 pF within 0.5 %} -body {
    set size [size_with {}]
    lassign [quise::size::mim_constants] density shrink
    set result {}
    foreach name {CCP CCN} {
        set total [expr {[dict get $size $name.units] * $density * ([dict get $size $name.w] + $shrink) \
            * ([dict get $size $name.l] + $shrink) * 1e12}]
        puts [format "hpcore: %s is %d units of %g um by %g um, %.5g pF" $name [dict get $size $name.units] \
            [dict get $size $name.w] [dict get $size $name.l] $total]
        lappend result [near $total 20.0 0.005] [near [dict get $size $name.pf] 20.0 0.005] \
            [expr {[dict get $size $name.w] <= 30 && [dict get $size $name.l] <= 30}]
    }
    set result
} -result {1 1 1 1 1 1}

test hpcore-cap-units-whole {a coupling capacitor of 12.5 units fails and names the key} -body {
    puts "hpcore: hp.cc_units 12.5"
    size_with {hp.cc_units 12.5}
} -returnCodes error -result {quise: eng_frontend.tcl: 'hp.cc_units' must be a positive whole number, not '12.5'}

test hpcore-cap-units-missing {a spec without the Miller capacitor's units stops the tool and names the entry} -body {
    quise::size::eng_hpcore [dict remove $spec amp.miller_units] eng_frontend.tcl
} -returnCodes error -result {quise: eng_frontend.tcl has no entry 'amp.miller_units'}

test hpcore-cap-unit-long {11 units of 20 pF need plates just over 30 um and fail, naming the key} -body {
    puts "hpcore: hp.cc_units 11"
    size_with {hp.cc_units 11}
} -returnCodes error -result {quise: eng_frontend.tcl: 20 pF in 11 MIM units of 'hp.cc_units' needs plates 30.01 um long, over the 30 um of 'mim.max_side_um'}

# Start-up

test hpcore-start-report {the start-up outruns MSK at every setting and rests within its drop at every corner} -body {
    set size [size_with {}]
    set sink [format %.4g [expr {[dict get $size MSK.id_ua] * 1e3}]]
    puts "hpcore: start-up of [dict get $size MSA.units] fingers of MSA against MSK at $sink nA at tt"
    puts "  least margin [dict get $size least_start_margin], worst drop [dict get $size worst_start_drop_mv] mV"
    set branch [expr {[dict get $size branch_ua.tt] - [dict get $size MP0.id_ua] - 2.0 * [dict get $size tail_ua]}]
    puts [format "  branch at tt less MP0 and the amplifier: %.4g nA" [expr {$branch * 1e3}]]
    list [expr {[dict get $size least_start_margin] >= [dict get $spec start.margin]}] \
        [expr {[dict get $size worst_start_drop_mv] <= [dict get $spec start.rest_mv]}] \
        [near [expr {$branch * 1e3}] $sink 0.02] [dict get $size MSI.role] [dict get $size MSI.on] \
        [dict get $size MSA.role] [dict get $size MSA.on]
} -result {1 1 1 switch 0 logic 1}

test hpcore-start-margin-edge {a margin just past a whole count of fingers takes one more} -body {
    set at [quise::size::start_fingers 5e-9 {120e-9 150e-9} 400e-9 4.0 1.0 0.02585 12]
    set past [quise::size::start_fingers 5e-9 {120e-9 150e-9} 400e-9 4.001 1.0 0.02585 12]
    list $at $past
} -result {2 3}

test hpcore-start-least-output {the least of the settings' outputs sizes MSA, in either order} -body {
    list [quise::size::start_fingers 5e-9 {120e-9 60e-9} 400e-9 4.0 1.0 0.02585 12] \
        [quise::size::start_fingers 5e-9 {60e-9 120e-9} 400e-9 4.0 1.0 0.02585 12]
} -result {4 4}

test hpcore-start-rest-edge {a highest setting just short of three fingers' share takes four} -body {
    set forward [expr {5e-9 / (1.0 - exp(-0.5e-3 / 0.02585))}]
    set top [expr {$forward * 4.0}]
    set at [quise::size::start_fingers 5e-9 {1e-6} $top 4.0 0.5e-3 0.02585 12]
    set short [quise::size::start_fingers 5e-9 {1e-6} [expr {$top * 0.999}] 4.0 0.5e-3 0.02585 12]
    list $at $short
} -result {3 4}

test hpcore-start-too-wide {a start-up that needs more fingers than MP0 fails} -body {
    quise::size::start_fingers 5e-9 {10e-9} 400e-9 4.0 1.0 0.02585 12
} -returnCodes error -result {quise: MSA needs 24 fingers to hold awake at vdd against 5 nA of MSK, more than MP0's 12}

test hpcore-start-garbled {an output current that is not a number fails} -body {
    quise::size::start_fingers 5e-9 {120e-9 lots} 400e-9 4.0 1.0 0.02585 12
} -returnCodes error -result {quise: MP0's output current 'lots' is not a positive number}

test hpcore-start-drop-hand {MSA's drop follows UT ln(I_F / (I_F - I))} -body {
    format %.4g [expr {[quise::size::start_drop 5e-9 250e-9 0.02585] * 1e3}]
} -result 0.5222

test hpcore-start-margin-one {a margin of 1 fails, because MSA must outrun MSK} -body {
    size_with {start.margin 1}
} -returnCodes error -result {quise: eng_frontend.tcl: 'start.margin' must be above 1, so that MSA outruns MSK once the loop is up}

test hpcore-start-rest-rail {a rest drop at the 1 mV that an on logic device may drop fails} -body {
    size_with {start.rest_mv 1.0}
} -returnCodes error -result {quise: eng_frontend.tcl: 'start.rest_mv' must lie above 0 and below the 1 mV that an on logic device may drop}

test hpcore-start-rest-under {a rest drop just under 1 mV sizes a narrower MSA} -body {
    set size [size_with {start.rest_mv 0.99}]
    puts "hpcore: start.rest_mv 0.99 gives [dict get $size MSA.units] fingers of MSA"
    list [expr {[dict get $size MSA.units] < [dict get [size_with {}] MSA.units]}] \
        [expr {[dict get $size worst_start_drop_mv] <= 0.99}]
} -result {1 1}

test hpcore-start-missing {a spec without the start-up's margin stops the tool and names the entry} -body {
    quise::size::eng_hpcore [dict remove $spec start.margin] eng_frontend.tcl
} -returnCodes error -result {quise: eng_frontend.tcl has no entry 'start.margin'}

test hpcore-start-length-untabled {a sink length that the tables lack fails} -body {
    size_with {start.sink_l_um 12}
} -returnCodes error -match glob -result {quise: length l_um 12 is not in *nfet_01v8_tt.tsv (available: 0.5 1 2 4 8 16)}

test hpcore-mirror-gain {MN3 at hpref carries more than MN1 at its own gate voltage} -body {
    set table [quise::predict::table nfet_01v8 tt]
    lassign [quise::size::mirror_gain $table 8 6.0 35e-9 1.25] gain vgs
    puts [format "  MN3 carries %.4g of MN1's current, diode at %.3f V" $gain $vgs]
    expr {$gain > 1.0 && $gain < 1.2}
} -result 1

# Testbench helpers

test hpcore-code-levels {each code drives hpsel1 and hpsel0 to its bits} -body {
    set size [dict create codes {0 1 2 3}]
    lmap code {0 1 2 3} {hpcore::code_levels $size $code}
} -result {{0 0} {0 1.8} {1.8 0} {1.8 1.8}}

test hpcore-code-levels-bad {a code outside the cell's fails} -body {
    hpcore::code_levels [dict create codes {0 1 2 3}] 4
} -returnCodes error -result {quise: hpsel code '4' is not one of 0, 1, 2, 3}

test hpcore-bias-sample {a mismatch sample takes its corner's bias scale} -body {
    set ::env(SIGNOFF_CORNER) tt_sample_12
    set current [hpcore::bias_current [dict create tail_ua 0.03125 bias_scale.tt 1.2]]
    unset ::env(SIGNOFF_CORNER)
    format %.4g $current
} -result 3.75e-08

test hpcore-bias-unknown {a corner without a bias scale fails} -body {
    set ::env(SIGNOFF_CORNER) nokit_cold
    catch {hpcore::bias_current [dict create tail_ua 0.03125 bias_scale.tt 1.2]} message
    unset ::env(SIGNOFF_CORNER)
    set message
} -result {quise: the size report gives no bias scale at corner 'nokit_cold'}

# Give a set of printed operating-point values, the lowest setting's step
# settling as given and the highest's cleanly
#
# A role's current is shared among its devices, every other one drawn the
# other way round and printing its share negative.
proc op_values {start peak final} {
    set values [dict create -i(vdut) 4.5e-7 v(xdut.g) 0.47 v(xdut.s1) 1.25005 v(xdut.vbp) 1.376 v(xdut.ao) 0.8 \
        v(xdut.awake) 1.7995 v(hpp) 1.25 v(hpn) 1.2501 v(hpref) 1.25 \
        s1_start_low $start s1_peak_low $peak s1_final_low $final s1_start_top 1.25 s1_peak_top 1.26 s1_final_top 1.26]
    foreach name {MP1 MP2 MN3 MP0 MA5 MA6 MSA MSK MSI} \
            current {3.4e-8 3.4e-7 3.7e-8 4.2e-7 3.1e-8 3.1e-8 5e-9 5e-9 -6.8e-13} {
        set probes [role_probes $::op_roles $name id]
        set sign 1
        foreach probe $probes {
            dict set values [string tolower $probe] [expr {$sign * $current / [llength $probes]}]
            set sign [expr {-$sign}]
        }
    }
    return $values
}
set op_roles {}
foreach name {MP1 MP2 MN3 MP0 MA5 MA6 MSA MSK MSI} kind {pfet pfet nfet pfet nfet nfet pfet nfet pfet} {
    set paths [string tolower x$name]
    if {$name in {MP1 MP2}} {
        set paths [list ${paths}a ${paths}b]
    }
    dict set op_roles $name [dict create kind ${kind}_01v8 paths $paths]
}

test hpcore-op-figures {the operating point gives the branch, the gate, the rest level and the overshoot} -body {
    set figures [hpcore::op_figures $op_roles [op_values 1.25 1.262 1.26] op.log]
    lmap name {supply_ua branch_ua gate_v rest_mv overshoot_pct} {format %.4g [dict get $figures $name]}
} -result {0.481 0.456 0.47 0.1 20}

test hpcore-op-start-up {the start-up's draw and MSI's leak against MP1 come from the operating point} -body {
    set figures [hpcore::op_figures $op_roles [op_values 1.25 1.26 1.26] op.log]
    lmap name {start_na inject_pa inject_pct awake_v} {format %.4g [dict get $figures $name]}
} -result {5 0.68 0.002 1.8}

test hpcore-op-inject-edge {MSI at 0.99 % of MP1's current passes and at 1.01 % fails} -body {
    set probe [string tolower [lindex [role_probes $op_roles MSI id] 0]]
    set under [dict get [hpcore::op_figures $op_roles [dict merge [op_values 1.25 1.26 1.26] \
        [list $probe -3.366e-10]] op.log] inject_pct]
    catch {hpcore::op_figures $op_roles [dict merge [op_values 1.25 1.26 1.26] [list $probe -3.434e-10]] op.log} message
    list [format %.3g $under] $message
} -result {0.99 {quise: op.log: MSI drives 0.343 nA into n1, 1.01 % of MP1's current, over 1 %}}

test hpcore-op-no-inject {an operating point without MSI's current fails} -body {
    hpcore::op_figures $op_roles [dict remove [op_values 1.25 1.26 1.26] \
        [string tolower [lindex [role_probes $op_roles MSI id] 0]]] op.log
} -returnCodes error -result {quise: op.log does not print @m.xdut.xmsi.msky130_fd_pr__pfet_01v8[id]}

test hpcore-op-overshoot-worse {the overshoot is the worse of the two settings, in either order} -body {
    set low [dict get [hpcore::op_figures $op_roles [op_values 1.25 1.261 1.26] op.log] overshoot_pct]
    set values [dict merge [op_values 1.25 1.26 1.26] {s1_peak_top 1.261}]
    set top [dict get [hpcore::op_figures $op_roles $values op.log] overshoot_pct]
    list [format %.3g $low] [format %.3g $top]
} -result {10 10}

test hpcore-op-rest-worse {the rest level is the node farther from hpref} -body {
    set values [dict merge [op_values 1.25 1.26 1.26] {v(hpp) 1.2497 v(hpn) 1.2501}]
    set first [dict get [hpcore::op_figures $op_roles $values op.log] rest_mv]
    set values [dict merge [op_values 1.25 1.26 1.26] {v(hpp) 1.2501 v(hpn) 1.2497}]
    set second [dict get [hpcore::op_figures $op_roles $values op.log] rest_mv]
    list [format %.3g $first] [format %.3g $second]
} -result {0.3 0.3}

test hpcore-op-no-step {a source of MP1 that has not followed the hpref step at the lowest setting fails} -body {
    hpcore::op_figures $op_roles [op_values 1.25 1.2589 1.2589] op.log
} -returnCodes error -result {quise: op.log: at the lowest setting the source of MP1 moved 8.9 mV for a 10 mV step of hpref}

test hpcore-op-missing {an operating point without the gate voltage fails} -body {
    hpcore::op_figures $op_roles [dict remove [op_values 1.25 1.26 1.26] v(xdut.g)] op.log
} -returnCodes error -result {quise: op.log does not print v(xdut.g)}

test hpcore-check-op-off {a gate near hpref means the bias loop has no current and fails} -body {
    hpcore::check_op [dict create hpref_v 1.25] {v(hpp) 1.25 v(hpn) 1.25 v(xdut.g) 1.1} op.log
} -returnCodes error -match glob -result {quise: op.log: the gate of MPR sits at 1.1 V, within 0.3 V of hpref*}

test hpcore-check-op-node {a high-pass node away from hpref fails} -body {
    hpcore::check_op [dict create hpref_v 1.25] {v(hpp) 1.25 v(hpn) 1.5 v(xdut.g) 0.47} op.log
} -returnCodes error -result {quise: op.log: hpn sits at 1.5 V, more than 0.1 V from hpref}

test hpcore-noise-figures {4kT gds through each node, referred through G1} -body {
    set values {gds_p 1.6e-8 gds_n 1.6e-8 zp_v2 1e9 zn_v2 1e9 kit_v2 6e-11}
    set figures [hpcore::noise_figures [dict create g1 10] $values noise.log 27]
    set hand [expr {4.0 * 1.380649e-23 * 300.15 * 2.0 * 1.6e-8 * 1e9 / 100.0 * 1e12}]
    list [near [dict get $figures noise_uv2] $hand 1e-6] [format %.4g [dict get $figures pseudo_resistor_mohm]]
} -result {1 62.5}

test hpcore-noise-negative {a transimpedance integral that is not positive fails} -body {
    hpcore::noise_figures [dict create g1 10] {gds_p 1.6e-8 gds_n 1.6e-8 zp_v2 -1 zn_v2 1e9 kit_v2 6e-11} \
        noise.log 27
} -returnCodes error -result {quise: noise.log: zp_v2 is -1, not positive}

test hpcore-check-settings {a false operating point at one setting of the ac bench fails and names it} -body {
    set values {}
    foreach code {0 1 2 3} {
        dict set values hpp_$code 1.25
        dict set values hpn_$code 1.25
        dict set values g_$code 0.47
        dict set values s1_$code [expr {$code == 3 ? 4.41 : 1.2501}]
    }
    hpcore::check_settings [dict create codes {0 1 2 3} hpref_v 1.25] $values ac.log
} -returnCodes error -match glob -result {quise: ac.log: the source of MP1 sits at 4.41 V, more than 20 mV from hpref*(hpsel code 3)}

test hpcore-law-netlist {each pseudo-resistor becomes a current of the weak-inversion law, and nothing else changes} -body {
    set folder [makeDirectory hpcore_law]
    set netlist [file join $folder cell.spice]
    quise::write_file $netlist [join {
        ".subckt eng_hpcore inp inn hpp hpn hpref hpsel1 hpsel0 fast ibias vdd vss"
        "XMPRP hpp g hpref hpref sky130_fd_pr__pfet_01v8 w=6 l=16"
        "XMPRN hpn g hpref hpref sky130_fd_pr__pfet_01v8 w=6 l=16"
        "XMP1 n1 g s1 s1 sky130_fd_pr__pfet_01v8 w=6 l=8 m=39 mult=39"
        ".ends eng_hpcore"} \n]
    set text [quise::read_file [hpcore::law_netlist $netlist $folder {MPRP 1.6e-08 MPRN 1.7e-08} 27]]
    removeDirectory hpcore_law
    list [regexp -line {^bmprp hpp hpref i = 1.6e-08 \* 0.0258[0-9]* \* \(exp\(\(v\(hpp\) - v\(hpref\)\) / 0.0258[0-9]*\) - 1\)$} $text] \
        [regexp -line {^bmprn hpn hpref i = 1.7e-08 } $text] [regexp -line {^XMP1 n1 g s1 s1 } $text] \
        [regexp -nocase {xmpr} $text]
} -result {1 1 1 0}

test hpcore-law-missing {a netlist without both pseudo-resistors fails} -body {
    set folder [makeDirectory hpcore_law]
    set netlist [file join $folder cell.spice]
    quise::write_file $netlist ".subckt eng_hpcore hpp hpn hpref\nXMPRP hpp g hpref hpref sky130_fd_pr__pfet_01v8 w=6 l=16\n.ends eng_hpcore\n"
    catch {hpcore::law_netlist $netlist $folder {MPRP 1.6e-08 MPRN 1.7e-08} 27} message
    removeDirectory hpcore_law
    set message
} -match glob -result {quise: *cell.spice: no pfet_01v8 has its gate on g and a channel end on hpn, so MPRN cannot be probed}

test hpcore-ac-missing {a bench folder without the responses fails} -body {
    set folder [makeDirectory hpcore_ac_empty]
    catch {hpcore::ac_figures [dict create codes {0 1 2 3}] $folder} message
    removeDirectory hpcore_ac_empty
    string match "quise: *ac_0.dat*" $message
} -result 1

# Cut-off steps of the ac bench
set step_size [dict create codes {0 1 2 3} cutoff_hz.0 40 cutoff_hz.1 60 cutoff_hz.2 90 cutoff_hz.3 130]

# Give the ac figures with step 2 off its nominal ratio by the given percentage
proc ac_corners {error} {
    set code2 [expr {60.0 * 1.5 * (1.0 + $error / 100.0)}]
    return [dict create hp_0_hz 40.0 hp_1_hz 60.0 hp_2_hz $code2 hp_3_hz [expr {$code2 * 130.0 / 90.0}]]
}

test hpcore-steps-over {a step 5.01 % off its nominal ratio gives a line that names it, and 4.99 % none} -body {
    set over [hpcore::check_steps $step_size [ac_corners 5.01]]
    set under [hpcore::check_steps $step_size [ac_corners -4.99]]
    puts "  [join $over "\n  "]"
    list [llength $over] [string match "step 2, code 1 to 2, *+5.01 % off its nominal ratio*" [lindex $over 0]] $under
} -result {1 1 {}}

test hpcore-steps-figures {the ac bench gives each step's signed error and the largest magnitude} -body {
    set figures [hpcore::step_figures [hpcore::step_errors $step_size [ac_corners -3]]]
    dict map {name value} $figures {format %.3f $value}
} -result {step_1_error_pct 0.000 step_2_error_pct -3.000 step_3_error_pct 0.000 step_error_pct 3.000}

test hpcore-steps-no-nominal {a size report without a setting's nominal corner fails} -body {
    hpcore::step_errors [dict remove $step_size cutoff_hz.2] [ac_corners 0]
} -returnCodes error -result {quise: the size report gives no nominal corner cutoff_hz.2}

test hpcore-steps-no-corner {ac figures without a setting's corner fail} -body {
    hpcore::step_errors $step_size [dict remove [ac_corners 0] hp_1_hz]
} -returnCodes error -result {quise: no corner is given for code 1}

# Rest of the high-pass nodes
proc rest_of_log {name} {
    set log [file join $::root tests cases $name]
    puts "  reading tests/cases/$name"
    hpcore::rest_figures [printed_values $log] $log
}

test hpcore-rest-figures {the rest bench reads the farther node, each node's rest and the offset from its log} -body {
    set figures [rest_of_log rest_op.txt]
    lsort -stride 2 [dict map {name value} $figures {format %.4f $value}]
} -result {hpn_rest_mv -6.9000 hpp_rest_mv 12.4000 rest_mv 12.4000 rest_offset_mv 19.3000}

test hpcore-rest-no-node {a rest log without hpn fails} -body {
    rest_of_log rest_op_no_hpn.txt
} -returnCodes error -match glob -result {quise: *rest_op_no_hpn.txt does not print v(hpn)}

test hpcore-rest-missing {a missing rest log fails} -body {
    rest_of_log rest_op_none.txt
} -returnCodes error -match glob -result {quise: *rest_op_none.txt*}

test hpcore-rest-garbled {a level printed as nan fails and is named} -body {
    rest_of_log rest_op_garbled.txt
} -returnCodes error -match glob -result {quise: *rest_op_garbled.txt prints v(hpn) as 'nan', which is not a number}

test hpcore-bench-unknown {an unknown bench name fails} -body {
    hpcore::run loop
} -returnCodes error -result {quise: no high-pass core bench 'loop' (benches: op, ac, noise, thd, rest)}

# The tool's predictions against the testbenches at tt
proc run_at_tt {bench {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [file join $::root build netlist eng_hpcore.spice]
    }
    set folder [makeDirectory hpcore_${bench}_run]
    set header [file join $folder header.spice]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    quise::write_file $header ".lib $kit tt\n.temp 27\n.param vdd=1.8\n"
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_CORNER) tt
    puts "hpcore: $bench testbench at tt on [file tail $netlist]"
    set figures [hpcore::run $bench]
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP) \
        ::env(SIGNOFF_CORNER)
    removeDirectory hpcore_${bench}_run
    return $figures
}
set built [quise::read_settings [file join $root build size eng_hpcore.tcl] size]

# Hand check of the coded R_PR
#
# The corner of the ac testbench and the node capacitance that its divider
# gives yield the pseudo-resistor that the circuit has. The tool's R_PR, with
# 1/n, must land within 15 % of it, and the thesis form without 1/n must not.
test hpcore-hand-rpr {the tool's R_PR at tt meets the simulated corner within 15 %, and without 1/n it does not} -body {
    set figures [run_at_tt ac]
    set hz [dict get $figures hp_3_hz]
    set farad [expr {[dict get $built CCP.pf] * 1e-12 / pow(10.0, [dict get $figures divider_db] / 20.0)}]
    set simulated [expr {1.0 / (2.0 * acos(-1) * $hz * $farad)}]
    set tool [dict get $built r_pr_ohm.3]
    set n [dict get $built n.tt]
    set thesis [expr {$tool * $n}]
    puts [format "  corner %.4g Hz on %.4g pF: R_PR %.4g Mohm simulated" $hz [expr {$farad * 1e12}] \
        [expr {$simulated / 1e6}]]
    puts [format "  tool %.4g Mohm with n = %.4g (%+.1f %%), without 1/n %.4g Mohm (%+.1f %%)" \
        [expr {$tool / 1e6}] $n [expr {($tool / $simulated - 1.0) * 100.0}] \
        [expr {$thesis / 1e6}] [expr {($thesis / $simulated - 1.0) * 100.0}]]
    list [near $tool $simulated 0.15] [near $thesis $simulated 0.15]
} -result {1 0}

test hpcore-op-against-tool {gate voltage, MP1's current and the branch at tt against the op testbench} -body {
    set figures [run_at_tt op]
    set pairs [list \
        gate [dict get $built gate_v.tt] [dict get $figures gate_v] 0.05 \
        mp1 [dict get $built bias_na.tt] [dict get $figures mp1_na] 0.05 \
        branch [dict get $built branch_ua.tt] [dict get $figures supply_ua] 0.05]
    set result {}
    foreach {name tool simulated tolerance} $pairs {
        puts [format "  %-6s tool %.4g, simulated %.4g" $name $tool $simulated]
        lappend result [near $tool $simulated $tolerance]
    }
    set result
} -result {1 1 1}

# Hand check of the distortion
#
# Each side's current follows G0 UT (exp(v / UT) - 1), whose odd part gives
# HD3 of x^2 / 24 at x = v / UT. The node filters the third harmonic's
# current by f_hp / 3f against the fundamental's.
test hpcore-thd-hand {the weak-inversion law's distortion at tt meets the hand estimate within 20 %} -body {
    set corner [dict get [run_at_tt ac] hp_3_hz]
    set figures [run_at_tt thd]
    set x [expr {0.025 * 20.0 / 21.0 / [quise::thermal_voltage 27]}]
    set hand [expr {$x ** 2 / 24.0 * $corner / 3000.0 * 100.0}]
    puts [format "  THD %.4g %% with the law, %.4g %% with the kit's MPR, %.4g %% from the formula at %.4g Hz" \
        [dict get $figures thd_pct] [dict get $figures kit_thd_pct] $hand $corner]
    near [dict get $figures thd_pct] $hand 0.2
} -result 1

test hpcore-rest-at-tt {the rest bench at tt on the schematic, which has no diffusion areas, rests within 1 uV} -body {
    set figures [run_at_tt rest]
    puts [format "  hpp %+.3g mV, hpn %+.3g mV, offset %.3g mV" [dict get $figures hpp_rest_mv] \
        [dict get $figures hpn_rest_mv] [dict get $figures rest_offset_mv]]
    list [expr {[dict get $figures rest_mv] < 1e-3}] [expr {[dict get $figures rest_offset_mv] < 1e-3}]
} -result {1 1}

# Hand check of the rest bench's sense and scale
#
# A leak of 50 pA into hpp, written into a copy of the netlist, must raise hpp
# by about 50 pA times the lowest setting's R_PR, which the tool codes, and
# leave hpn where it was.
test hpcore-rest-leak {a 50 pA leak into hpp reads as 50 pA times the lowest setting's R_PR within 30 %} -body {
    set text [quise::read_file [file join $::root build netlist eng_hpcore.spice]]
    set start [string first ".subckt eng_hpcore " $text]
    set end [string first "\n.ends" $text $start]
    if {$start < 0 || $end < 0} {
        error "no eng_hpcore subcircuit in build/netlist/eng_hpcore.spice"
    }
    set leaking [makeFile "" eng_hpcore_leak.spice]
    quise::write_file $leaking "[string range $text 0 $end]ileak 0 hpp dc 50p\n[string range $text [expr {$end + 1}] end]"
    set figures [run_at_tt rest $leaking]
    removeFile eng_hpcore_leak.spice
    set hand [expr {50e-12 * [dict get $built r_pr_ohm.0] * 1e3}]
    puts [format "  hpp %+.4g mV, hpn %+.3g mV, hand %.4g mV from R_PR %.4g Mohm" \
        [dict get $figures hpp_rest_mv] [dict get $figures hpn_rest_mv] $hand \
        [expr {[dict get $built r_pr_ohm.0] / 1e6}]]
    list [near [dict get $figures hpp_rest_mv] $hand 0.3] [expr {abs([dict get $figures hpn_rest_mv]) < 0.01}] \
        [near [dict get $figures rest_offset_mv] $hand 0.3]
} -result {1 1 1}

test hpcore-noise-against-tool {the pseudo-resistors' noise at tt against the noise testbench} -body {
    set figures [run_at_tt noise]
    puts [format "  tool %.4g uV^2, simulated %.4g uV^2 (the kit's own channel noise %.4g uV^2)" \
        [dict get $built noise_uv2.tt] [dict get $figures noise_uv2] [dict get $figures kit_noise_uv2]]
    near [dict get $built noise_uv2.tt] [dict get $figures noise_uv2] 0.15
} -result 1

# Roles in a drawn cell

set drawn [file join $root tests cases hpcore_drawn.spice]
set drawn_roles [hpcore::find_roles $drawn]
set drawn_size {MP1.w 18 MP2.w 18 MN3.w 6 MP0.w 12 MA5.w 6 MA6.w 6 MSA.w 12 MSK.w 6 MSI.w 6 MPRP.w 12 MPRN.w 12}

# Write the drawn case with some lines changed, dropped where the new text is empty
proc drawn_with {folder changes} {
    set text [quise::read_file $::drawn]
    foreach {name line} $changes {
        regsub -line "^$name .*\$" $text $line text
    }
    set netlist [file join $folder drawn.spice]
    quise::write_file $netlist $text
    return $netlist
}

test hpcore-roles-drawn {each role of a drawn cell holds its fingers, either way round, and their summed width} -body {
    puts "hpcore: roles of tests/cases/hpcore_drawn.spice"
    check_widths $drawn_roles $drawn_size hpcore_drawn.spice
    lmap role {MP1 MP2 MN3 MP0 MA5 MA6 MSA MSK MSI MPRP MPRN} {
        list $role [dict get $drawn_roles $role paths] [dict get $drawn_roles $role w]
    }
} -result {{MP1 {x1 x2 x3} 18.0} {MP2 {x5 x6 x7} 18.0} {MN3 x16 6.0} {MP0 {x26 x27} 12.0} {MA5 x22 6.0}\
    {MA6 x23 6.0} {MSA {x28 x29} 12.0} {MSK x24 6.0} {MSI x30 6.0} {MPRP {x9 x11} 12.0} {MPRN {x10 x12} 12.0}}

test hpcore-roles-missing-finger {a role short of one finger fails, naming the role and both widths} -body {
    set folder [makeDirectory hpcore_roles]
    set netlist [drawn_with $folder {X2 {}}]
    check_widths [hpcore::find_roles $netlist] $drawn_size $netlist
} -cleanup {
    removeDirectory hpcore_roles
} -returnCodes error -match glob -result {quise: *drawn.spice: the devices found for MP1 add up to 12 um of width, not the sized 18 um}

test hpcore-roles-width-edge {a role within 1 % of its sized width passes and one just past fails, either side} -body {
    set result {}
    foreach sized {18.18 18.19 17.83 17.82} {
        lappend result [catch {check_widths $drawn_roles [dict replace $drawn_size MP1.w $sized] drawn.spice}]
    }
    set result
} -result {0 1 0 1}

test hpcore-roles-width-unsized {a role that the size report gives no width fails} -body {
    check_widths $drawn_roles [dict remove $drawn_size MSK.w] drawn.spice
} -returnCodes error -result {quise: the size report gives no width for MSK}

test hpcore-roles-no-mprn {a netlist without MPRN fails, naming the role} -body {
    set folder [makeDirectory hpcore_roles]
    set netlist [drawn_with $folder {X10 {} X12 {}}]
    hpcore::find_roles $netlist
} -cleanup {
    removeDirectory hpcore_roles
} -returnCodes error -match glob -result {quise: *drawn.spice: no pfet_01v8 has its gate on g and a channel end on hpn, so MPRN cannot be probed}

test hpcore-roles-no-cell {a netlist without the high-pass core fails} -body {
    set folder [makeDirectory hpcore_roles]
    set netlist [file join $folder empty.spice]
    quise::write_file $netlist "* nothing here\n"
    hpcore::find_roles $netlist
} -cleanup {
    removeDirectory hpcore_roles
} -returnCodes error -match glob -result {quise: *empty.spice holds no subcircuit eng_hpcore}

test hpcore-roles-no-width {a finger line without a width fails} -body {
    set folder [makeDirectory hpcore_roles]
    set netlist [drawn_with $folder {X3 {X3 n1 g s1 s1 sky130_fd_pr__pfet_01v8 l=8}}]
    hpcore::find_roles $netlist
} -cleanup {
    removeDirectory hpcore_roles
} -returnCodes error -result {quise: device line 'X3 n1 g s1 s1 sky130_fd_pr__pfet_01v8 l=8' has no width}

test hpcore-roles-no-dummy {no dummy joins a role, not even one on MA6's gate and channel net} -body {
    set dummies {}
    foreach transistor [hpcore::transistors $drawn] {
        lassign [lindex $transistor 2] drain gate source
        if {$drain eq $gate && $gate eq $source} {
            lappend dummies [lindex $transistor 0]
        }
    }
    set taken [concat {*}[lmap {role found} $drawn_roles {dict get $found paths}]]
    list $dummies [lmap path $dummies {expr {$path in $taken}}]
} -result {{x0 x4 x8 x13 x21 x25} {0 0 0 0 0 0}}

test hpcore-roles-dummy-alone {a role left with nothing but a dummy fails} -body {
    set folder [makeDirectory hpcore_roles]
    set netlist [drawn_with $folder {X23 {}}]
    hpcore::find_roles $netlist
} -cleanup {
    removeDirectory hpcore_roles
} -returnCodes error -match glob -result {quise: *drawn.spice: no nfet_01v8 has its gate on ibias and a channel end on ibias, so MA6 cannot be probed}

test hpcore-roles-op-prints {the op bench prints the current of every finger of each probed role} -body {
    set lines [hpcore::op_prints $drawn_roles]
    list [llength [lsearch -all $lines {*\[id\]}]] [lsearch -all -inline -regexp $lines {x(2|29|23)\.}]
} -result {15 {{print @m.xdut.x2.msky130_fd_pr__pfet_01v8[id]} {print @m.xdut.x23.msky130_fd_pr__nfet_01v8[id]} {print @m.xdut.x29.msky130_fd_pr__pfet_01v8[id]}}}

test hpcore-roles-conductance {each pseudo-resistor's conductance adds up all its fingers} -body {
    hpcore::conductance_lines $drawn_roles
} -result {{let gds_p = 0} {let gds_p = gds_p + @m.xdut.x9.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.x11.msky130_fd_pr__pfet_01v8[gds]} {let gds_n = 0} {let gds_n = gds_n + @m.xdut.x10.msky130_fd_pr__pfet_01v8[gds] + @m.xdut.x12.msky130_fd_pr__pfet_01v8[gds]} {print gds_p gds_n}}

test hpcore-op-figures-fingers {the op figures add the currents of a role's fingers, either way round} -body {
    set values [dict create]
    foreach {name current} {MP1 3.4e-8 MP2 3.4e-7 MN3 3.7e-8 MP0 4.2e-7 MA5 3.1e-8 MA6 3.1e-8 MSA 5e-9 MSK 5e-9 MSI -6.8e-13} {
        set probes [role_probes $drawn_roles $name id]
        foreach probe $probes sign {1 -1 1} {
            if {$probe ne ""} {
                dict set values [string tolower $probe] [expr {$sign * $current / [llength $probes]}]
            }
        }
    }
    set values [dict merge [op_values 1.25 1.262 1.26] $values]
    set figures [hpcore::op_figures $drawn_roles $values op.log]
    lmap name {mp1_na mp2_na branch_ua supply_ua} {format %.4g [dict get $figures $name]}
} -result {34 340 0.456 0.481}

test hpcore-law-drawn {the law replaces exactly the pseudo-resistors' fingers of a drawn cell} -body {
    set folder [makeDirectory hpcore_law]
    set text [quise::read_file [hpcore::law_netlist $drawn $folder {MPRP 3.2e-08 MPRN 3.4e-08} 27]]
    set before [split [string trimright [quise::read_file $drawn] \n] \n]
    set after [split [string trimright $text \n] \n]
    set removed [lmap line [lsearch -all -inline -exact -not $before ""] {
        if {$line in $after} continue
        lindex $line 0
    }]
    set added [lmap line $after {
        if {$line in $before} continue
        string cat [lrange $line 0 6] " ..."
    }]
    list $removed $added [lindex $after end]
} -cleanup {
    removeDirectory hpcore_law
} -result {{X9 X10 X11 X12} {{bmprp hpp hpref i = 3.2e-08 * ...} {bmprn hpn hpref i = 3.4e-08 * ...}} {.ends eng_hpcore}}

test hpcore-law-split {pseudo-resistor fingers that join their node to different nets fail} -body {
    set folder [makeDirectory hpcore_law]
    set netlist [drawn_with $folder {X11 {X11 vbp g hpp hpref sky130_fd_pr__pfet_01v8 w=6 l=16}}]
    hpcore::law_netlist $netlist $folder {MPRP 3.2e-08 MPRN 3.4e-08} 27
} -cleanup {
    removeDirectory hpcore_law
} -returnCodes error -match glob -result {quise: *drawn.spice: the devices of MPRP join hpp to hpref, vbp, not to one net}

test hpcore-law-no-end {a high-pass core without its .ends fails rather than losing the law currents} -body {
    set folder [makeDirectory hpcore_law]
    set netlist [drawn_with $folder {.ends {}}]
    hpcore::law_netlist $netlist $folder {MPRP 3.2e-08 MPRN 3.4e-08} 27
} -cleanup {
    removeDirectory hpcore_law
} -returnCodes error -match glob -result {quise: *drawn.spice: eng_hpcore has no .ends, so the law currents have no place}

cleanupTests
