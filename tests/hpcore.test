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
proc op_values {start peak final} {
    set values [dict create -i(vdut) 4.5e-7 v(xdut.g) 0.47 v(xdut.s1) 1.25005 v(xdut.vbp) 1.376 v(xdut.ao) 0.8 \
        v(xdut.awake) 1.7995 v(hpp) 1.25 v(hpn) 1.2501 v(hpref) 1.25 \
        s1_start_low $start s1_peak_low $peak s1_final_low $final s1_start_top 1.25 s1_peak_top 1.26 s1_final_top 1.26]
    foreach name {MP1 MP2 MN3 MP0 MA5 MA6 MSA MSK MSI} \
            current {3.4e-8 3.4e-7 3.7e-8 4.2e-7 3.1e-8 3.1e-8 5e-9 5e-9 -6.8e-13} {
        dict set values [string tolower [hpcore::probe $::op_size $name id]] $current
    }
    return $values
}
set op_size [dict create MP1.type pfet_01v8 MP2.type pfet_01v8 MN3.type nfet_01v8 MP0.type pfet_01v8 \
    MA5.type nfet_01v8 MA6.type nfet_01v8 MSA.type pfet_01v8 MSK.type nfet_01v8 MSI.type pfet_01v8]

test hpcore-op-figures {the operating point gives the branch, the gate, the rest level and the overshoot} -body {
    set figures [hpcore::op_figures $op_size [op_values 1.25 1.262 1.26] op.log]
    lmap name {supply_ua branch_ua gate_v rest_mv overshoot_pct} {format %.4g [dict get $figures $name]}
} -result {0.481 0.456 0.47 0.1 20}

test hpcore-op-start-up {the start-up's draw and MSI's leak against MP1 come from the operating point} -body {
    set figures [hpcore::op_figures $op_size [op_values 1.25 1.26 1.26] op.log]
    lmap name {start_na inject_pa inject_pct awake_v} {format %.4g [dict get $figures $name]}
} -result {5 0.68 0.002 1.8}

test hpcore-op-inject-edge {MSI at 0.99 % of MP1's current passes and at 1.01 % fails} -body {
    set probe [string tolower [hpcore::probe $op_size MSI id]]
    set under [dict get [hpcore::op_figures $op_size [dict merge [op_values 1.25 1.26 1.26] \
        [list $probe -3.366e-10]] op.log] inject_pct]
    catch {hpcore::op_figures $op_size [dict merge [op_values 1.25 1.26 1.26] [list $probe -3.434e-10]] op.log} message
    list [format %.3g $under] $message
} -result {0.99 {quise: op.log: MSI drives 0.343 nA into n1, 1.01 % of MP1's current, over 1 %}}

test hpcore-op-no-inject {an operating point without MSI's current fails} -body {
    hpcore::op_figures $op_size [dict remove [op_values 1.25 1.26 1.26] \
        [string tolower [hpcore::probe $op_size MSI id]]] op.log
} -returnCodes error -result {quise: op.log does not print @m.xdut.xmsi.msky130_fd_pr__pfet_01v8[id]}

test hpcore-op-overshoot-worse {the overshoot is the worse of the two settings, in either order} -body {
    set low [dict get [hpcore::op_figures $op_size [op_values 1.25 1.261 1.26] op.log] overshoot_pct]
    set values [dict merge [op_values 1.25 1.26 1.26] {s1_peak_top 1.261}]
    set top [dict get [hpcore::op_figures $op_size $values op.log] overshoot_pct]
    list [format %.3g $low] [format %.3g $top]
} -result {10 10}

test hpcore-op-rest-worse {the rest level is the node farther from hpref} -body {
    set values [dict merge [op_values 1.25 1.26 1.26] {v(hpp) 1.2497 v(hpn) 1.2501}]
    set first [dict get [hpcore::op_figures $op_size $values op.log] rest_mv]
    set values [dict merge [op_values 1.25 1.26 1.26] {v(hpp) 1.2501 v(hpn) 1.2497}]
    set second [dict get [hpcore::op_figures $op_size $values op.log] rest_mv]
    list [format %.3g $first] [format %.3g $second]
} -result {0.3 0.3}

test hpcore-op-no-step {a source of MP1 that has not followed the hpref step at the lowest setting fails} -body {
    hpcore::op_figures $op_size [op_values 1.25 1.2589 1.2589] op.log
} -returnCodes error -result {quise: op.log: at the lowest setting the source of MP1 moved 8.9 mV for a 10 mV step of hpref}

test hpcore-op-missing {an operating point without the gate voltage fails} -body {
    hpcore::op_figures $op_size [dict remove [op_values 1.25 1.26 1.26] v(xdut.g)] op.log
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
    set text [quise::read_file [hpcore::law_netlist $netlist $folder {mprp 1.6e-08 mprn 1.7e-08} 27]]
    removeDirectory hpcore_law
    list [regexp -line {^bmprp hpp hpref i = 1.6e-08 \* 0.0258[0-9]* \* \(exp\(\(v\(hpp\) - v\(hpref\)\) / 0.0258[0-9]*\) - 1\)$} $text] \
        [regexp -line {^bmprn hpn hpref i = 1.7e-08 } $text] [regexp -line {^XMP1 n1 g s1 s1 } $text] \
        [regexp -nocase {xmpr} $text]
} -result {1 1 1 0}

test hpcore-law-missing {a netlist without both pseudo-resistors fails} -body {
    set folder [makeDirectory hpcore_law]
    set netlist [file join $folder cell.spice]
    quise::write_file $netlist ".subckt eng_hpcore hpp hpn hpref\nXMPRP hpp g hpref hpref pfet w=6 l=16\n.ends eng_hpcore\n"
    catch {hpcore::law_netlist $netlist $folder {mprp 1.6e-08 mprn 1.7e-08} 27} message
    removeDirectory hpcore_law
    set message
} -match glob -result {quise: *found 1 pseudo-resistors in eng_hpcore to replace, not XMPRP and XMPRN}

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
test hpcore-rest-figures {the rest bench reads the farther node, each node's rest and the offset from its log} -body {
    set figures [hpcore::rest_figures [file join $root tests cases rest_op.txt]]
    lsort -stride 2 [dict map {name value} $figures {format %.4f $value}]
} -result {hpn_rest_mv -6.9000 hpp_rest_mv 12.4000 rest_mv 12.4000 rest_offset_mv 19.3000}

test hpcore-rest-no-node {a rest log without hpn fails} -body {
    hpcore::rest_figures [file join $root tests cases rest_op_no_hpn.txt]
} -returnCodes error -match glob -result {quise: *rest_op_no_hpn.txt does not print v(hpn)}

test hpcore-bench-unknown {an unknown bench name fails} -body {
    hpcore::run loop
} -returnCodes error -result {quise: no high-pass core bench 'loop' (benches: op, ac, noise, thd, rest)}

# The tool's predictions against the testbenches at tt
proc run_at_tt {bench} {
    set folder [makeDirectory hpcore_${bench}_run]
    set header [file join $folder header.spice]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    quise::write_file $header ".lib $kit tt\n.temp 27\n.param vdd=1.8\n"
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [file join $::root build netlist eng_hpcore.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_CORNER) tt
    puts "hpcore: $bench testbench at tt on build/netlist/eng_hpcore.spice"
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

test hpcore-noise-against-tool {the pseudo-resistors' noise at tt against the noise testbench} -body {
    set figures [run_at_tt noise]
    puts [format "  tool %.4g uV^2, simulated %.4g uV^2 (the kit's own channel noise %.4g uV^2)" \
        [dict get $built noise_uv2.tt] [dict get $figures noise_uv2] [dict get $figures kit_noise_uv2]]
    near [dict get $built noise_uv2.tt] [dict get $figures noise_uv2] 0.15
} -result 1

cleanupTests
