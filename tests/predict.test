# Prediction tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util corners tables predict size preamp} {
    source [file join $root quise $part.tcl]
}

proc predict_case {name} {
    return [file join $::root tests cases $name]
}

proc pair_size {} {
    return [quise::read_settings [predict_case pair_split_size.tcl] size]
}

# Two devices with the given simulated gm against a predicted 50 uS each
proc gm_pair {first second} {
    set predicted [dict create M1 {gm_s 5e-05} M2 {gm_s 5e-05}]
    set measured [dict create M1 [list gm_s $first] M2 [list gm_s $second]]
    return [list $predicted $measured]
}

# Comparison
test predict-gm-over {a device 10.1 % off fails the 10 % bound} -body {
    set simulated [expr {5e-05 / 1.101}]
    lassign [gm_pair 5e-05 $simulated] predicted measured
    set result [quise::predict::compare_gm $predicted $measured 10]
    foreach line [dict get $result lines] {
        puts "  $line"
    }
    list [format %.2f [dict get $result gm_error_pct]] [dict get $result over] [dict get $result worst]
} -result {10.10 M2 M2}

test predict-gm-within {a device 9.9 % off stays within the 10 % bound} -body {
    lassign [gm_pair 5e-05 [expr {5e-05 / 1.099}]] predicted measured
    set result [quise::predict::compare_gm $predicted $measured 10]
    list [format %.2f [dict get $result gm_error_pct]] [dict get $result over]
} -result {9.90 {}}

test predict-gm-worst-1 {the larger error is reported, first device worse} -body {
    lassign [gm_pair [expr {5e-05 / 1.08}] [expr {5e-05 / 1.03}]] predicted measured
    set result [quise::predict::compare_gm $predicted $measured 10]
    list [format %.1f [dict get $result gm_error_pct]] [dict get $result worst]
} -result {8.0 M1}

test predict-gm-worst-2 {the larger error is reported, second device worse} -body {
    lassign [gm_pair [expr {5e-05 / 1.03}] [expr {5e-05 / 1.08}]] predicted measured
    set result [quise::predict::compare_gm $predicted $measured 10]
    list [format %.1f [dict get $result gm_error_pct]] [dict get $result worst]
} -result {8.0 M2}

test predict-gm-missing {a sized device without a simulated gm fails} -body {
    quise::predict::compare_gm [dict create M1 {gm_s 5e-05}] [dict create M2 {gm_s 5e-05}] 10
} -returnCodes error -result {quise: no simulated gm for sized device M1}

test predict-gm-after-off {a device after one that is off is still judged against the gm bound} -body {
    set predicted [dict create MS {role switch on 0} M1 {gm_s 5e-05}]
    set measured [dict create MS {id_a 1e-12} M1 [list gm_s [expr {5e-05 / 1.05}]]]
    set result [quise::predict::compare_gm $predicted $measured 10]
    foreach line [dict get $result lines] {
        puts "  $line"
    }
    list [dict get $result over] [string match "*within the 10 % bound*" [lindex [dict get $result lines] 1]]
} -result {{} 1}

test predict-noise-error {the noise error is taken against the simulated noise} -body {
    list [format %.1f [quise::predict::noise_error 12.5e-12 10e-12]] \
        [format %.1f [quise::predict::noise_error 7.5e-12 10e-12]]
} -result {25.0 25.0}

test predict-noise-garbled {a simulated noise that is not a positive number fails} -body {
    quise::predict::noise_error 1e-12 nan
} -returnCodes error -result {quise: simulated input noise 'nan' is not a positive number}

# Operating-point file
test predict-op-read {the operating point is read per sized device} -body {
    set op [quise::predict::read_op [predict_case pair_op.tsv] {M1 M2}]
    list [dict get $op M1 gm_s] [dict get $op M2 gds_s]
} -result {4.900000e-05 1.100000e-08}

test predict-op-missing {a missing operating-point file fails} -body {
    quise::predict::read_op [predict_case pair_op_none.tsv] {M1 M2}
} -returnCodes error -match glob -result {quise: *pair_op_none.tsv is missing}

test predict-op-garbled {a garbled operating-point file fails} -body {
    quise::predict::read_op [predict_case pair_op_garbled.tsv] {M1 M2}
} -returnCodes error -match glob -result {quise: *pair_op_garbled.tsv:2: gm_s of M1 is 'abc', which is not a number}

test predict-op-short {an operating point without a sized device fails} -body {
    quise::predict::read_op [predict_case pair_op_short.tsv] {M1 M2}
} -returnCodes error -match glob -result {quise: *pair_op_short.tsv has no operating point for sized device M2}

test predict-op-header {an operating point with another header fails} -body {
    quise::predict::read_op [predict_case pair_split.spice] {M1 M2}
} -returnCodes error -match glob -result {quise: *pair_split.spice:*: header is *}

# Device matching
test predict-match-sum {split and reversed fingers add up to the sized gm, dummies left out} -body {
    set devices [quise::predict::size_devices [pair_size] pair_split_size.tcl]
    set fets [quise::predict::fets [predict_case pair_split.spice] eng_pair]
    set matched [quise::predict::match $fets $devices pair_split.spice]

    # Give each finger gm in proportion to its width
    set values {}
    foreach fet $fets {
        set share [expr {[dict get $fet w] * [dict get $fet count] / 24.0}]
        dict set values [dict get $fet name] [dict create id [expr {-2.5e-06 * $share}] \
            gm [expr {4.9e-05 * $share}] gds [expr {1e-08 * $share}]]
    }
    set voltages {dp 0.35 dn 0.35 inp 0.45 inn 0.45 tail 1.25}
    set op [quise::predict::sum_fingers [dict get $matched devices] $values $voltages $devices]
    foreach name {M1 M2} {
        puts "  $name: [llength [dict get $matched devices $name]] FETs,\
            gm [format %.4g [expr {[dict get $op $name gm_s] * 1e6}]] uS, vds [dict get $op $name vds_v] V"
    }
    list [dict get $matched dummies] \
        [lmap fet [dict get $matched devices M1] {dict get $fet name}] \
        [lmap fet [dict get $matched devices M1] {dict get $fet reversed}] \
        [format %.4g [dict get $op M1 gm_s]] [format %.4g [dict get $op M2 gm_s]] \
        [format %.4g [dict get $op M1 id_a]] [format %.3g [dict get $op M1 vds_v]] \
        [format %.3g [dict get $op M1 vgs_v]]
} -result {2 {x0 x1 x2} {0 1 0} 4.9e-05 4.9e-05 2.5e-06 0.9 0.8}

test predict-match-short {a sized device missing a finger fails} -body {
    set size [dict replace [pair_size] M2.w 30]
    set devices [quise::predict::size_devices $size pair_split_size.tcl]
    set fets [quise::predict::fets [predict_case pair_split.spice] eng_pair]
    quise::predict::match $fets $devices pair_split.spice
} -returnCodes error -result {quise: pair_split.spice: the FETs of M2 add up to W = 24 um, sized 30 um}

test predict-match-stranger {a FET that matches no sized device and is no dummy fails} -body {
    set size [dict replace [pair_size] M1.l 2]
    set devices [quise::predict::size_devices $size pair_split_size.tcl]
    set fets [quise::predict::fets [predict_case pair_split.spice] eng_pair]
    quise::predict::match $fets $devices pair_split.spice
} -returnCodes error -match glob -result {quise: pair_split.spice: x0 (pfet_01v8, nets dp inp tail vdd, L 1.0 um) matches no sized device}

test predict-match-nested {FETs of a subcell are found under its instance name} -body {
    set path [file join [tcltest::temporaryDirectory] nested.spice]
    set channel [open $path w]
    puts $channel "* nested case\n.subckt half d g s b\nXA d g s b sky130_fd_pr__pfet_01v8 w=6 l=1\n.ends half"
    puts $channel ".subckt eng_pair inp inn dp dn tail vdd vss\nX1 dp inp tail vdd half\nX2 mid inn tail vdd half\n.ends eng_pair"
    close $channel
    lmap fet [quise::predict::fets $path eng_pair] {list [dict get $fet name] [dict get $fet nets]}
} -cleanup {
    file delete [file join [tcltest::temporaryDirectory] nested.spice]
} -result {{x1.xa {dp inp tail vdd}} {x2.xa {mid inn tail vdd}}}

test predict-match-untabled {a kit FET of a type without a table fails} -body {
    set path [file join [tcltest::temporaryDirectory] lvt.spice]
    set channel [open $path w]
    puts $channel "* lvt case\n.subckt eng_pair inp inn dp dn tail vdd vss"
    puts $channel "X0 dp inp tail vdd sky130_fd_pr__nfet_01v8_lvt w=6 l=1\nR0 dp dn 1k\n.ends eng_pair"
    close $channel
    quise::predict::fets $path eng_pair
} -cleanup {
    file delete [file join [tcltest::temporaryDirectory] lvt.spice]
} -returnCodes error -match glob -result {quise: *lvt.spice: FET x0 is a sky130_fd_pr__nfet_01v8_lvt, which has no table}

test predict-match-no-cell {a netlist without the cell fails} -body {
    quise::predict::fets [predict_case pair_split.spice] eng_preamp
} -returnCodes error -match glob -result {quise: *pair_split.spice has no subcircuit eng_preamp}

test predict-spice-number {SPICE scale suffixes are read} -body {
    lmap text {6 2.2644k 1.5u 3meg 4m 12e-3} {format %.6g [quise::predict::spice_number $text]}
} -result {6 2264.4 1.5e-06 3e+06 0.004 0.012}

# Hand calculation in weak inversion
#
# Compare the prediction at one bias with gm = ID / (n UT) and a gate-referred
# thermal noise of 4kT n / (2 gm), with n from the drain-current slope of the
# two sweep points around the bias.
proc hand_check {device l id w} {
    set table [quise::tables::load $device tt]
    set thermal_voltage [quise::thermal_voltage 27]
    set point [quise::predict::lookup $table $l 0.9 $id $w]
    set lower [expr {floor([dict get $point vgs_v] * 100.0) / 100.0}]
    set low [quise::tables::at $table $l 0.9 $lower]
    set high [quise::tables::at $table $l 0.9 [expr {$lower + 0.01}]]
    set n [expr {0.01 / ($thermal_voltage * log([dict get $high id_a_per_um] / [dict get $low id_a_per_um]))}]
    set gm_hand [expr {$id / ($n * $thermal_voltage)}]
    set noise_hand [expr {4.0 * $::quise::boltzmann * 300.15 * $n / (2.0 * $gm_hand)}]
    set noise_tool [expr {[dict get $point thermal_a2_hz] / [dict get $point gm_s] ** 2}]
    set gm_error [expr {abs([dict get $point gm_s] / $gm_hand - 1.0) * 100.0}]
    set noise_error [expr {abs($noise_tool / $noise_hand - 1.0) * 100.0}]
    puts [format "  %s at %.3g A/um: VGS %.3f V, IC %.3g (%s), n %.3f from the slope" \
        $device [expr {$id / $w}] [dict get $point vgs_v] [dict get $point ic] [dict get $point region] $n]
    puts [format "  gm %.4g uS from ID / (n UT), %.4g uS predicted, %.1f %%" \
        [expr {$gm_hand * 1e6}] [expr {[dict get $point gm_s] * 1e6}] $gm_error]
    puts [format "  thermal %.4g nV^2/Hz from 4kT n / (2 gm), %.4g nV^2/Hz predicted, %.1f %%" \
        [expr {$noise_hand * 1e18}] [expr {$noise_tool * 1e18}] $noise_error]
    return [list [expr {$gm_error < 10.0}] [expr {$noise_error < 10.0}] [string match weak* [dict get $point region]]]
}

test predict-hand-deep {a pfet deep in weak inversion agrees with the hand calculation} -body {
    hand_check pfet_01v8 1 6.4e-10 6.0
} -result {1 1 1}

test predict-hand-pair {the pair device at its own bias agrees with the hand calculation} -body {
    hand_check pfet_01v8 1 2.5e-06 768.0
} -result {1 1 1}

test predict-hand-nfet {an nfet in weak inversion agrees with the hand calculation} -body {
    hand_check nfet_01v8 1 2.5e-06 768.0
} -result {1 1 1}

test predict-band {the band integral of a 1/f density is S(1 Hz) ln(fh / fl)} -body {
    set point {thermal_a2_hz 2e-28 flicker_a2_hz 1e-24 flicker_reference_hz 1 flicker_slope 1.0}
    lassign [quise::predict::band_current $point 300 5000] thermal flicker
    list [format %.4g $thermal] [format %.4g $flicker] [format %.4g [expr {1e-24 * log(5000.0 / 300)}]]
} -result {9.4e-25 2.813e-24 2.813e-24}

test predict-band-slope {the band integral follows a slope other than 1} -body {
    set point {thermal_a2_hz 0 flicker_a2_hz 1e-24 flicker_reference_hz 1 flicker_slope 0.8}
    lassign [quise::predict::band_current $point 300 5000] thermal flicker
    format %.4g [expr {$flicker / (1e-24 * (pow(5000, 0.2) - pow(300, 0.2)) / 0.2)}]
} -result 1

test predict-region {the region changes just past IC = 0.1, IC = 10 and the saturation voltage} -body {
    set thermal_voltage 0.025
    set result {}
    foreach ic {0.099 0.101 9.9 10.1} {
        lappend result [lindex [quise::predict::region $ic 0.9 $thermal_voltage] 0]
    }

    # The saturation voltage at IC = 16 is 0.025 (2 sqrt(16.25) + 3) = 0.27656 V
    foreach vds {0.2770 0.2761} {
        lappend result [lindex [quise::predict::region 16 $vds $thermal_voltage] 0]
    }
    set result
} -result {{weak, saturation} {moderate, saturation} {moderate, saturation} {strong, saturation} {strong, saturation} {strong, triode}}

test predict-vds-outside {a drain voltage outside the table fails} -body {
    quise::predict::lookup [quise::tables::load pfet_01v8 tt] 1 1.4 2.5e-06 768
} -returnCodes error -match glob -result {quise: VDS 1.4 V is outside the drain voltages of * (0.1 to 1.3 V)}

test predict-mult-count {a FET repeated with m and mult counts m times, not m times mult} -body {
    set folder [makeDirectory predict_mult]
    set netlist [file join $folder mult.spice]
    quise::write_file $netlist ".subckt cell d g s b\nX1 d g s b sky130_fd_pr__pfet_01v8 w=6 l=8 m=20 mult=20\n.ends cell\n"
    puts "predict: one FET line with m=20 mult=20"
    dict get [lindex [quise::predict::fets $netlist cell] 0] count
} -cleanup {
    removeDirectory predict_mult
} -result 20.0

# Pseudo-resistors and switches
proc role_size {{changes {}}} {
    return [dict merge [quise::read_settings [predict_case hpcore_role_size.tcl] size] $changes]
}

test predict-role-read {a pseudo-resistor and an off switch read with zero current and VDS} -body {
    set devices [quise::predict::size_devices [role_size] hpcore_role_size.tcl]
    puts "predict: MPR [dict get $devices MPR role] on [dict get $devices MPR on], MS [dict get $devices MS role] on [dict get $devices MS on]"
    list [dict get $devices MPR role] [dict get $devices MS on] [quise::predict::role_names $devices]
} -result {resistor 0 {MPR MS}}

test predict-role-saturated-zero {a saturated device at zero VDS still fails} -body {
    quise::predict::size_devices [role_size {M1.vds_v 0}] hpcore_role_size.tcl
} -returnCodes error -result {quise: hpcore_role_size.tcl: 'M1.vds_v' must be a positive number, not '0'}

test predict-role-garbled-role {a role that is not resistor, switch or logic fails} -body {
    quise::predict::size_devices [role_size {MPR.role resister}] hpcore_role_size.tcl
} -returnCodes error -result {quise: hpcore_role_size.tcl: 'MPR.role' must be resistor, switch or logic, not 'resister'}

test predict-role-garbled-on {a state other than 0 or 1 fails} -body {
    quise::predict::size_devices [role_size {MS.on yes}] hpcore_role_size.tcl
} -returnCodes error -result {quise: hpcore_role_size.tcl: 'MS.on' must be 0 or 1, not 'yes'}

test predict-role-garbled-vgs {a gate voltage that is not a number fails} -body {
    quise::predict::size_devices [role_size {MPR.vgs_v 0.78V}] hpcore_role_size.tcl
} -returnCodes error -result {quise: hpcore_role_size.tcl: 'MPR.vgs_v' must be a number of volts, 0 or more, not '0.78V'}

test predict-role-missing-vgs {a role without a gate voltage fails} -body {
    quise::predict::size_devices [dict remove [role_size] MS.vgs_v] hpcore_role_size.tcl
} -returnCodes error -result {quise: hpcore_role_size.tcl: MS has 'MS.role' but no entry 'MS.vgs_v'}

test predict-role-block {an on pseudo-resistor gets g0 and an off switch only its bias, both without noise} -body {
    set prediction [quise::predict::block [role_size] hpcore_role_size.tcl tt]
    set lines [quise::predict::report $prediction]
    foreach line $lines {
        puts "  $line"
    }
    set devices [dict get $prediction devices]
    list [llength $lines] [dict get $devices MPR region] [dict exists $devices MPR g0_s] \
        [dict get $devices MS region] [dict exists $devices MS g0_s] \
        [dict get $devices MPR noise_v2] [dict get $devices MS noise_v2]
} -result {5 {weak, zero VDS} 1 off 0 0.0 0.0}

test predict-vds-above {a saturated device just above the tables' highest VDS is predicted there, at its own VDS} -body {
    set at [dict get [quise::predict::block [role_size {M2.vds_v 1.3}] hpcore_role_size.tcl tt] devices M2]
    set above [dict get [quise::predict::block [role_size {M2.vds_v 1.31}] hpcore_role_size.tcl tt] devices M2]
    puts [format "predict: M2 gm %.4g uS at 1.3 V and %.4g uS at 1.31 V" [expr {[dict get $at gm_s] * 1e6}] \
        [expr {[dict get $above gm_s] * 1e6}]]
    list [expr {[dict get $at gm_s] == [dict get $above gm_s]}] [dict get $above vds_v]
} -result {1 1.31}

test predict-vds-below {a device just below the tables' lowest VDS still fails} -body {
    quise::predict::block [role_size {M2.vds_v 0.099}] hpcore_role_size.tcl tt
} -returnCodes error -match glob -result {quise: VDS 0.099 V is outside the drain voltages of * (0.1 to 1.3 V)}

test predict-role-op {zero current, VDS and gm pass for a role device and fail for any other} -body {
    set op [quise::predict::read_op [predict_case hpcore_role_op.tsv] {M1 M2 MPR MS} {MPR MS}]
    puts "predict: MS id [dict get $op MS id_a] A, MPR vds [dict get $op MPR vds_v] V"
    list [dict get $op MS id_a] \
        [catch {quise::predict::read_op [predict_case hpcore_role_op.tsv] {M1 M2 MPR MS} {MPR}} message] $message
} -match glob -result {0.000000e+00 1 {quise: *hpcore_role_op.tsv:5: id_a of MS is 0.000000e+00, not positive}}

# An off switch beside a pair device matched exactly
proc off_case {current} {
    set predicted [dict create M1 {gm_s 5e-05} MS {role switch on 0}]
    set measured [dict create M1 {gm_s 5e-05} MS [list id_a $current]]
    set result [quise::predict::compare_gm $predicted $measured 10]
    puts "  [lindex [dict get $result lines] end]"
    return [list [dict get $result over] [dict get $result leaking]]
}

test predict-off-within {an off device at 0.9 nA passes} -body {
    off_case -0.9e-09
} -result {{} {}}

test predict-off-over {an off device at 1.1 nA fails} -body {
    off_case -1.1e-09
} -result {MS MS}

# An inverter's on-device with the given simulated VDS beside a saturated one
proc logic_case {vds} {
    set predicted [dict create MIN {role logic on 1 g0_s 2.8e-03} MA1 {gm_s 1e-6}]
    set measured [dict create MIN [list id_a 0 vds_v $vds gds_s 3.2e-03 gm_s 0] MA1 {gm_s 1e-6 id_a 1e-8}]
    set result [quise::predict::compare_gm $predicted $measured 10]
    list [dict get $result over] [dict get $result leaking] [format %.3g [dict get $result gm_error_pct]]
}

test predict-logic-within {an inverter's on-device 0.9 mV from its rail passes, and its g0 is not bounded} -body {
    logic_case -0.9e-03
} -result {{} {} 0}

test predict-logic-over {an inverter's on-device 1.1 mV from its rail fails} -body {
    logic_case 1.1e-03
} -result {MIN MIN 0}

# Two pseudo-resistors with the given simulated gds against a predicted 16 nS each
proc g0_pair {first second} {
    set predicted [dict create MPRP {role resistor on 1 g0_s 1.6e-08} MPRN {role resistor on 1 g0_s 1.6e-08}]
    set measured [dict create MPRP [list gds_s $first gm_s 0] MPRN [list gds_s $second gm_s 0]]
    set result [quise::predict::compare_gm $predicted $measured 10]
    foreach line [dict get $result lines] {
        puts "  $line"
    }
    return [list [format %.1f [dict get $result gm_error_pct]] [dict get $result worst] [dict get $result over]]
}

test predict-g0-worst-1 {the larger g0 error is reported, first device worse} -body {
    g0_pair [expr {1.6e-08 / 1.12}] [expr {1.6e-08 / 1.03}]
} -result {12.0 MPRP MPRP}

test predict-g0-worst-2 {the larger g0 error is reported, second device worse} -body {
    g0_pair [expr {1.6e-08 / 1.03}] [expr {1.6e-08 / 1.12}]
} -result {12.0 MPRN MPRN}

test predict-g0-no-gds {an on device without a simulated gds fails} -body {
    quise::predict::compare_gm [dict create MPR {role resistor on 1 g0_s 1.6e-08}] [dict create MPR {gm_s 0}] 10
} -returnCodes error -result {quise: no simulated gds for sized device MPR}

test predict-zero-vds-ngspice {g0 of a pfet in weak inversion agrees with ngspice's gds at VDS = 0} -body {
    set folder [makeDirectory predict_zero_vds]
    set header [file join $folder header.spice]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    quise::write_file $header ".lib $kit tt\n.temp 27\n"
    set deck [file join $folder zero_vds.spice]
    set text [quise::read_file [predict_case hpcore_zero_vds.spice]]
    quise::write_file $deck [string map [list @HEADER@ $header @VGS_V@ 0.78 @W@ 6 @L@ 16] $text]
    set output [exec [quise::need_tool ngspice] -b $deck 2> [file join $folder zero_vds.messages]]
    if {![regexp {\[gds\]\s*=\s*([-+0-9.eE]+)} $output -> simulated]} {
        error "ngspice printed no gds; see $deck"
    }
    set tool [quise::predict::zero_vds_conductance [quise::tables::load pfet_01v8 tt] 16 0.78 6]
    set error [expr {abs([dict get $tool g0_s] / $simulated - 1.0) * 100.0}]
    puts [format "  W 6 um L 16 um VGS 0.78 V: IC %.3g, g0 %.4g nS predicted, gds %.4g nS in ngspice, %.2f %%" \
        [dict get $tool ic] [expr {[dict get $tool g0_s] * 1e9}] [expr {$simulated * 1e9}] $error]
    list [expr {[dict get $tool ic] < 0.1}] [expr {$error < 5.0}]
} -cleanup {
    removeDirectory predict_zero_vds
} -result {1 1}

# Capacitance on a node
# The kit gives 2 fF/um^2 and an edge shrink of 0.15 um, so a 30 x 27.49 um
# unit holds 2 fF x 30.15 x 27.64 = 1.666692 pF.
proc node_pf {cell net} {
    set farads [quise::predict::net_capacitance [predict_case node_caps.spice] $cell $net]
    puts [format "  %s of %s: %.6f pF" $net $cell [expr {$farads * 1e12}]]
    return [format %.6f [expr {$farads * 1e12}]]
}

test predict-node-hpp {twelve units by m=12 and four capacitors sum on hpp} -body {
    # 12 x 1.666692 pF + 76 fF + 43 fF + 6.1 fF + 2 fF on the piece hpp__1
    node_pf node_case hpp
} -result 20.127404

test predict-node-hpn {three units and two capacitors sum on hpn, a shorted one left out} -body {
    # 1.666692 pF + 2 fF x 20.15 x 10.15 + 2 fF x 10.15 x 10.15 + 76.4 fF + 43 fF
    node_pf node_case hpn
} -result 2.401182

test predict-node-garbled {a capacitor value that cannot be read fails} -body {
    node_pf node_garbled hpp
} -returnCodes error -match glob -result {quise: *node_caps.spice: cannot read the capacitor line 'C1 hpp inp 7.6e-l4'}

test predict-node-empty {a net with no capacitor on it fails} -body {
    node_pf node_case spare
} -returnCodes error -match glob -result {quise: *node_caps.spice: net spare of node_case has no capacitance}

test predict-node-no-cell {a cell that the netlist lacks fails} -body {
    node_pf node_missing hpp
} -returnCodes error -match glob -result {quise: *node_caps.spice has no subcircuit node_missing}

test predict-node-no-netlist {a missing netlist fails} -body {
    quise::predict::net_capacitance [predict_case node_missing.spice] node_case hpp
} -returnCodes error -match glob -result {quise: *node_missing.spice is missing}

# Each side takes half of 1 uV^2 predicted on 21 pF
proc node_noise {hpp hpn} {
    set result [quise::predict::noise_at_nodes 1.0 21.0 [dict create hpp $hpp hpn $hpn]]
    puts "  hpp $hpp pF, hpn $hpn pF: [dict get $result sides]"
    return [list [format %.6f [dict get $result sides hpp]] [format %.6f [dict get $result sides hpn]] \
        [format %.6f [dict get $result total]]]
}

test predict-node-noise-1 {the larger node takes the smaller share, hpn larger} -body {
    # 0.5 x (21 / 22)^2 = 0.455579
    node_noise 21.0 22.0
} -result {0.500000 0.455579 0.955579}

test predict-node-noise-2 {the larger node takes the smaller share, hpp larger} -body {
    node_noise 22.0 21.0
} -result {0.455579 0.500000 0.955579}

test predict-node-mim-ngspice {one 30 x 27.49 um unit agrees with the kit's model in ngspice} -body {
    set folder [makeDirectory predict_node_mim]
    set unit [file join $folder unit.spice]
    quise::write_file $unit "* One MIM unit\nxunit a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=27.49\n"
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    set deck [file join $folder mim.spice]
    quise::write_file $deck "one MIM unit\n.lib $kit tt\n.include $unit\nva a 0 dc 0 ac 1\n.control\nset num_threads=1\nac lin 1 1k 1k\nprint mag(i(va))/(2*pi*1000)\n.endc\n.end\n"
    set output [exec [quise::need_tool ngspice] -b $deck 2> [file join $folder mim.messages]]
    if {![regexp {mag\(i\(va\)\)/\(2\*pi\*1000\)\s*=\s*([-+0-9.eE]+)} $output -> simulated]} {
        error "ngspice printed no capacitance; see $deck"
    }
    set tool [quise::predict::net_capacitance $unit "" a]
    set error [expr {abs($tool / $simulated - 1.0) * 100.0}]
    puts [format "  tool %.6g pF, ngspice %.6g pF, %.3f %%" [expr {$tool * 1e12}] [expr {$simulated * 1e12}] $error]
    expr {$error < 1.0}
} -cleanup {
    removeDirectory predict_node_mim
} -result 1

# Corners and rows of a limits file
test predict-corners {every corner of the limits files is read in order} -body {
    dict keys [quise::corners::all]
} -result {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot}

test predict-corners-garbled {a corner with a line that cannot be read fails} -body {
    set path [file join [tcltest::temporaryDirectory] garbled.limits.toml]
    set channel [open $path w]
    puts $channel "kind = \"analog\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd 1.8\ntemp = 27"
    close $channel
    quise::corners::read $path
} -cleanup {
    file delete [file join [tcltest::temporaryDirectory] garbled.limits.toml]
} -returnCodes error -match glob -result {quise: *garbled.limits.toml:5: cannot read 'vdd 1.8' in a \[\[corner\]\]}

test predict-corners-clash {one corner name defined two ways fails} -body {
    set first [file join [tcltest::temporaryDirectory] first.limits.toml]
    set second [file join [tcltest::temporaryDirectory] second.limits.toml]
    foreach path [list $first $second] temp {27 25} {
        set channel [open $path w]
        puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\ntemp = $temp"
        close $channel
    }
    quise::corners::all [list $first $second]
} -cleanup {
    file delete $first $second
} -returnCodes error -match glob -result {quise: corner 'tt' of *second.limits.toml differs from an earlier limits file:*}

test predict-row {the gm bound is read from the limits file} -body {
    dict get [quise::corners::row [file join $root signoff eng_frontend.limits.toml] gm_error_pct] max
} -result 10

cleanupTests
