# DDA sizing and testbench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches dda.tcl]
set spec_file [file join $root spec eng_frontend.tcl]
set spec [quise::read_settings $spec_file spec]

# Size once per change list, since each sizing reads every corner's table
proc size_with {changes} {
    if {![dict exists $::sized $changes]} {
        dict set ::sized $changes [quise::size::eng_dda [dict merge $::spec $changes] eng_frontend.tcl]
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

test dda-size-report {the sizing meets its targets at every corner} -body {
    puts "dda: sizing from spec/eng_frontend.tcl"
    set size [size_with {}]
    puts "  pairs W [dict get $size MA1.w] um L [dict get $size MA1.l] um, gm/ID [dict get $size pair_gm_eff_id]\
        with its resistors ([dict get $size pair_gm_id] without), gate [dict get $size pair_cgg_pf] pF"
    puts "  worst: GBW [worst $size gbw_hz.*.0 min] Hz, margin [worst $size margin_deg.* min] degrees,\
        [worst $size current_ua.* max] uA, [worst $size noise_uv2.* max] uV^2"
    list [expr {[worst $size gm_eff_id.* max] <= 12 * 1.001}] [expr {[worst $size gbw_hz.*.0 min] >= 260e3}] \
        [expr {[worst $size margin_deg.* min] >= 60}] [expr {[worst $size current_ua.* max] <= 4.1}] \
        [expr {[worst $size noise_uv2.* max] <= 3.6}] [expr {[dict get $size pair_cgg_pf] <= 0.5}] \
        [dict get $size g2.0] [dict get $size g2.1]
} -result {1 1 1 1 1 1 10 20}

test dda-halves-alike {the two Miller halves are equal and the tap takes one of them} -body {
    set size [size_with {}]
    list [expr {[dict get $size CC1.w] == [dict get $size CC2.w]}] [dict get $size CC2.nets] [dict get $size MCON.nets]
} -result {1 {mc out} {mc gain y y}}

test dda-divider-ratio {the divider's sections give G2 of 10 and 20 from their lengths} -body {
    set size [size_with {}]
    set top [dict get $size RT.ohm]
    set middle [dict get $size RM.ohm]
    set bottom [dict get $size RBT.ohm]
    set total [expr {$top + $middle + $bottom}]
    list [near [expr {$total / ($middle + $bottom)}] 10 0.002] [near [expr {$total / $bottom}] 20 0.002]
} -result {1 1}

test dda-gain-level-bad {a gain level other than 0 or 1 stops the tool and names it} -body {
    size_with {dda.g2 {0 10 2 20}}
} -returnCodes error -result {quise: eng_frontend.tcl: gain level '2' in 'dda.g2' is not one of 0, 1}

test dda-gain-level-missing {a missing gain level stops the tool} -body {
    size_with {dda.g2 {0 10}}
} -returnCodes error -result {quise: eng_frontend.tcl: 'dda.g2' must give each gain level 0, 1 once, not '0 10'}

test dda-gain-level-twice {a gain level given twice stops the tool} -body {
    size_with {dda.g2 {0 10 0 20}}
} -returnCodes error -result {quise: eng_frontend.tcl: 'dda.g2' must give each gain level 0, 1 once, not '0 10 0 20'}

test dda-gain-order {a 46 dB setting that is not above the 40 dB one stops the tool} -body {
    size_with {dda.g2 {0 20 1 10}}
} -returnCodes error -result {quise: eng_frontend.tcl: gain level 1 must give a higher G2 than level 0, not 10 against 20}

test dda-gain-garbled {a G2 that is not a number stops the tool} -body {
    size_with {dda.g2 {0 ten 1 20}}
} -returnCodes error -result {quise: eng_frontend.tcl: gain level 0 in 'dda.g2' has G2 'ten', not a number above 1}

test dda-entry-missing {a spec without the bias unit stops the tool and names the entry} -body {
    puts "dda: dropping dda.unit_ua"
    quise::size::eng_dda [dict remove $spec dda.unit_ua] eng_frontend.tcl
} -returnCodes error -result {quise: eng_frontend.tcl has no entry 'dda.unit_ua'}

test dda-units-whole {a fractional tail unit count stops the tool} -body {
    size_with {dda.tail_units 4.5}
} -returnCodes error -result {quise: eng_frontend.tcl: 'dda.tail_units' must be a whole number, not '4.5'}

test dda-current-over {a branch budget just under the planned 3.0 uA stops the tool} -body {
    size_with {dda.current_ua 2.99}
} -returnCodes error -result {quise: eng_frontend.tcl: the DDA's diode, two tails of 5 units and output of 4 units draw 3 uA, over the 2.99 uA of dda.current_ua}

test dda-current-at {a branch budget of exactly the planned current passes the plan} -body {
    set targets [quise::size::dda_targets [dict merge $spec {dda.current_ua 3.0}] eng_frontend.tcl]
    format %.4g [dict get $targets planned_ua]
} -result 3

# Give the check one corner whose figures sit at the targets, with changes
#
# Each gain level carries the loop with the passives nominal, high and low.
proc check_case {changes} {
    set targets [quise::size::dda_targets $::spec eng_frontend.tcl]
    set figures [dict merge {scale 1.0 margin_0 60 margin_1 60 g2_0 10 g2_1 20 gbw 260e3 noise 3.6 loop 27.96
        low_margin 60 high_loop 27.96 high_gbw 260e3} $changes]
    dict with figures {}
    set corners [dict create tt [dict create scale $scale celsius 27 vdd 1.8]]
    set compensation {}
    foreach level {0 1} margin [list $margin_0 $margin_1] g2 [list $g2_0 $g2_1] {
        set loop [dict create margin_deg $margin g2 $g2 gbw_hz [expr {$gbw * ($level + 1)}] loop_1k_db $loop]
        dict set loop high [dict create margin_deg 70 g2 $g2 gbw_hz [expr {$high_gbw * ($level + 1)}] \
            loop_1k_db $high_loop]
        dict set loop low [dict create margin_deg $low_margin g2 $g2 gbw_hz 400e3 loop_1k_db 30]
        dict set compensation tt $level $loop
    }
    set noise [dict create tt [dict create referred_uv2 $noise]]
    quise::size::dda_check $targets $corners $compensation $noise
}

test dda-check-at-targets {a corner exactly at every target passes} -body {
    check_case {scale 1.3667}
} -result {}

test dda-check-current {a corner just over the hot budget fails} -body {
    check_case {scale 1.37}
} -returnCodes error -result {quise: the DDA draws 4.11 uA at tt, over the 4.1 uA of dda.hot_current_ua}

test dda-check-margin {a margin just under 60 degrees at either setting fails} -body {
    list [catch {check_case {margin_0 59.9}} first] $first [catch {check_case {margin_1 59.9}} second] $second
} -result {1 {quise: the DDA loop has 59.9 degrees of margin at tt with G2 = 10, under 60} 1 {quise: the DDA loop has 59.9 degrees of margin at tt with G2 = 20, under 60}}

test dda-check-gbw {a GBW just under 260 kHz fails, with the passives nominal or high} -body {
    list [catch {check_case {gbw 259.9e3}} first] $first [catch {check_case {high_gbw 259.9e3}} second] $second
} -result {1 {quise: the DDA's GBW is 2.599e+05 Hz at tt, under 260000 Hz} 1 {quise: the DDA's GBW is 2.599e+05 Hz at tt with the passives high, under 260000 Hz}}

test dda-check-loop-gain {a loop gain at 1 kHz just under 25 fails, with the passives nominal or high} -body {
    list [catch {check_case {loop 27.95}} first] $first [catch {check_case {high_loop 27.95}} second] $second
} -result {1 {quise: the DDA's loop gain at 1000 Hz is 27.9 dB at tt with G2 = 10, under 25} 1 {quise: the DDA's loop gain at 1000 Hz is 27.9 dB at tt with the passives high with G2 = 10, under 25}}

test dda-check-margin-low {a margin just under 60 degrees with the passives low fails} -body {
    check_case {low_margin 59.9}
} -returnCodes error -result {quise: the DDA loop has 59.9 degrees of margin at tt with the passives low with G2 = 10, under 60}

test dda-check-g2 {a divider just outside 0.3 dB of its G2 fails, on either side, and one just inside passes} -body {
    list [catch {check_case {g2_0 10.352}} first] $first [catch {check_case {g2_0 10.34}}] \
        [catch {check_case {g2_1 19.30}} second] $second
} -result {1 {quise: the divider gives G2 = 10.35 at tt, 0.3 dB from 10} 0 1 {quise: the divider gives G2 = 19.3 at tt, -0.309 dB from 20}}

test dda-check-noise {a noise just over the 3.6 uV^2 share fails} -body {
    check_case {noise 3.61}
} -returnCodes error -result {quise: the DDA gives 3.61 uV^2 at the front-end input at tt, over its 3.6 uV^2 share}

test dda-input-too-small {a node share that no pair can meet stops the tool} -body {
    set size [size_with {}]
    set targets [quise::size::dda_targets [dict merge $spec {dda.input_pf 0.01}] eng_frontend.tcl]
    set scales [dict map {key value} [dict filter $size key bias_scale.*] {set value}]
    set scales [dict create {*}[concat {*}[lmap {key value} $scales {list [string range $key 11 end] $value}]]]
    quise::size::dda_pairs $targets [quise::size::dda_corners $targets $scales] 0.5
} -returnCodes error -result {quise: no pair from L 2 um up loads the high-pass node by 0.01 pF or less}

test dda-degeneration-hand {the source resistor holds gm/ID at 12 by gm / (1 + (gm + gmb) R)} -body {
    set size [size_with {}]
    set table [quise::predict::table nfet_01v8 tt_cold]
    set l [dict get $size MA1.l]
    set w [dict get $size MA1.w]
    set id [expr {[dict get $size MA1.id_ua] * 1e-6 * [dict get $size bias_scale.tt_cold]}]
    set point [quise::predict::lookup $table $l [quise::size::clamp_vds [dict get $size MA1.vds_v]] $id $w]
    set r [quise::tables::resistance [quise::predict::resistor xhigh_po_1p41 tt_cold] [dict get $size RA1.l]]
    set hand [expr {[dict get $point gm_id] / (1.0 + ([dict get $point gm_s] + [dict get $point gmb_s]) * $r)}]
    puts [format "  gm/ID %.4g alone, %.4g with %.4g ohm and gmb/gm = %.3f at tt_cold; the tool gives %s" \
        [dict get $point gm_id] $hand $r [expr {[dict get $point gmb_s] / [dict get $point gm_s]}] \
        [dict get $size gm_eff_id.tt_cold]]
    list [near $hand [dict get $size gm_eff_id.tt_cold] 0.01] [expr {$hand <= 12 * 1.001}]
} -result {1 1}

# Picking the worse setting

test dda-worst-least-1 {the least figure is picked when it comes first} -body {
    quise::measure::worst_setting {level0 61 level1 75} least
} -result {level0 61}

test dda-worst-least-2 {the least figure is picked when it comes second} -body {
    quise::measure::worst_setting {level0 75 level1 61} least
} -result {level1 61}

test dda-worst-greatest-1 {the greatest figure is picked when it comes first} -body {
    quise::measure::worst_setting {level0 0.51 level1 0.49} greatest
} -result {level0 0.51}

test dda-worst-greatest-2 {the greatest figure is picked when it comes second} -body {
    quise::measure::worst_setting {level0 0.49 level1 0.51} greatest
} -result {level1 0.51}

test dda-worst-garbled {a figure that is not a number fails and names its setting} -body {
    quise::measure::worst_setting {level0 0.49 level1 nan} greatest
} -returnCodes error -result {quise: setting level1 has the figure 'nan', not a number}

test dda-worst-empty {no settings fail} -body {
    quise::measure::worst_setting {} least
} -returnCodes error -result {quise: no setting given, so there is no worst}

test dda-worst-twice {a setting given twice fails} -body {
    quise::measure::worst_setting {level0 1 level0 2} least
} -returnCodes error -result {quise: a setting is given twice in 'level0 1 level0 2'}

test dda-worst-pick {a pick other than least or greatest fails} -body {
    quise::measure::worst_setting {level0 1} worst
} -returnCodes error -result {quise: 'worst' is not least or greatest}

# Testbench post-processing

proc loop_values {phase0 phase1 {low 40}} {
    return [dict create low_gain_db_0 $low loop_1k_db_0 29 beta_0 0.1 unity_hz_0 3e4 phase_deg_0 $phase0 \
        low_gain_db_1 $low loop_1k_db_1 28 beta_1 0.05 unity_hz_1 2.9e4 phase_deg_1 $phase1]
}

test dda-loop-figures {the margin is 180 degrees on the phase at crossover, GBW the crossover over beta} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    set figures [dda::loop_figures $size [loop_values -100 -105] loop.log]
    list [dict get $figures margin_0_deg] [dict get $figures margin_deg] [format %.4g [dict get $figures gbw_0_hz]] \
        [format %.4g [dict get $figures gbw_1_hz]] [format %.3g [dict get $figures unity_ratio]] \
        [dict get $figures margin_spread_deg] [dict get $figures loop_1k_db]
} -result {80.0 75.0 3e+05 5.8e+05 0.967 5.0 28}

test dda-loop-worse-first {the worse margin is the 40 dB setting's when it is lower} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    dict get [dda::loop_figures $size [loop_values -120.1 -110] loop.log] margin_deg
} -result 59.900000000000006

test dda-loop-worse-second {the worse margin is the 46 dB setting's when it is lower} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    dict get [dda::loop_figures $size [loop_values -110 -120.1] loop.log] margin_deg
} -result 59.900000000000006

test dda-loop-no-gain {a loop without gain at 10 Hz fails} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    dda::loop_figures $size [loop_values -100 -100 -0.5] loop.log
} -returnCodes error -result {quise: loop.log: the loop gain at 10 Hz is -0.5 dB at gain level 0, so it has no crossover}

test dda-loop-missing {a loop without a printed crossover fails} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    dda::loop_figures $size [dict remove [loop_values -100 -100] unity_hz_1] loop.log
} -returnCodes error -result {quise: loop.log does not print unity_hz_1}

test dda-loop-garbled {a crossover printed as text fails} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    dda::loop_figures $size [dict replace [loop_values -100 -100] unity_hz_0 failed] loop.log
} -returnCodes error -result {quise: loop.log prints unity_hz_0 as 'failed', which is not a number}

proc ac_values {lp0 lp1} {
    return [dict create g2_0 10 lp_hz_0 $lp0 peak_0 10.1 g2_1 20 lp_hz_1 $lp1 peak_1 20]
}

test dda-ac-lower-first {the upper corner held is the 40 dB setting's when it is lower} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    set figures [dda::ac_figures $size [ac_values 25999 30000] ac.log]
    list [dict get $figures lp_corner_hz] [dict get $figures g2_0_db] [format %.3f [dict get $figures g2_1_db]] \
        [format %.4f [dict get $figures peaking_db]]
} -result {25999 20.0 26.021 0.0864}

test dda-ac-lower-second {the upper corner held is the 46 dB setting's when it is lower} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    dict get [dda::ac_figures $size [ac_values 30000 25999] ac.log] lp_corner_hz
} -result 25999

test dda-ac-no-gain {a G2 of zero fails} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    dda::ac_figures $size [dict replace [ac_values 3e4 3e4] g2_1 0] ac.log
} -returnCodes error -result {quise: ac.log: G2 at gain level 1 is 0, not positive}

proc op_values {room} {
    lassign $room ma1 ma2 mb1 mb2
    set size [quise::read_settings [file join $::root build size eng_dda.tcl] size]
    set values [dict create -i(vdut) 2.8e-6 v(out) 0.905 v(mid) 0.9]
    foreach name {MD MTA MTB MS MO} current {0.2e-6 1e-6 1e-6 0.8e-6 0.8e-6} {
        dict set values [string tolower [dda::probe $size $name id]] $current
    }
    foreach name {MTA MTB MA1 MA2 MB1 MB2} vdsat {0.1 0.1 0.05 0.05 0.05 0.05} {
        dict set values [string tolower [dda::probe $size $name vdsat]] $vdsat
    }
    # Each pair device carries 0.5 uA with gm 10 uS and gmb 2.5 uS over 100 kohm: gm/ID 8.89 /V
    foreach name {MA1 MB1} {
        dict set values [string tolower [dda::probe $size $name gm]] 1e-5
        dict set values [string tolower [dda::probe $size $name gmbs]] 2.5e-6
        dict set values [string tolower [dda::probe $size $name id]] 0.5e-6
    }
    # Each input device's drain sits 0.05 V plus its room above its source
    foreach net {x y ta tb sa1 sa2 sb1 sb2} value [list 1.2 1.2 0.7 0.35 \
            [expr {1.2 - 0.05 - $ma1}] [expr {1.2 - 0.05 - $ma2}] [expr {1.2 - 0.05 - $mb1}] [expr {1.2 - 0.05 - $mb2}]] {
        dict set values v(xdut.$net) $value
    }
    # Hold each pair's source 50 mV over its tail, as 0.5 uA through 100 kohm does
    dict set values v(xdut.ta) [expr {[dict get $values v(xdut.sa1)] - 0.05}]
    dict set values v(xdut.tb) [expr {[dict get $values v(xdut.sb1)] - 0.05}]
    return [list $size $values]
}

test dda-op-figures {the current counts the bias input, and the offset is the distance from mid} -body {
    lassign [op_values {0.3 0.3 0.3 0.3}] size values
    set figures [dda::op_figures $size $values op.log]
    list [format %.4g [dict get $figures supply_ua]] [format %.4g [dict get $figures out_offset_mv]] \
        [format %.3g [dict get $figures tail_a_headroom_v]] [format %.3g [dict get $figures tail_b_headroom_v]] \
        [format %.3g [dict get $figures pair_headroom_v]] [format %.4g [dict get $figures pair_gm_id]]
} -result {3 5 0.7 0.7 0.3 8.889}

test dda-op-gm-id-worse {the pair gm/ID held is the worse pair's, whichever it is} -body {
    set result {}
    foreach name {MA1 MB1} {
        lassign [op_values {0.3 0.3 0.3 0.3}] size values
        dict set values [string tolower [dda::probe $size $name gmbs]] 0.0
        lappend result [format %.4g [dict get [dda::op_figures $size $values op.log] pair_gm_id]]
    }
    set result
} -result {10 10}

test dda-op-gm-id-limit {a pair at 12.05 /V reads above 12 and one at 11.95 /V below} -body {
    set result {}
    # 0.5 uA and gm 10 uS without gmb: 10 / (1 + 10 R) / 0.5 over R of 65975 and 67364 ohm
    foreach drop {0.0329876 0.033682} {
        lassign [op_values {0.3 0.3 0.3 0.3}] size values
        dict set values [string tolower [dda::probe $size MA1 gmbs]] 0.0
        dict set values v(xdut.ta) [expr {[dict get $values v(xdut.sa1)] - $drop}]
        lappend result [format %.4g [dict get [dda::op_figures $size $values op.log] pair_gm_id]]
    }
    set result
} -result {12.05 11.95}

test dda-op-pair-worst {the pair headroom is the worst device's, whichever it is} -body {
    set result {}
    foreach room {{0.09 0.3 0.3 0.3} {0.3 0.09 0.3 0.3} {0.3 0.3 0.09 0.3} {0.3 0.3 0.3 0.09}} {
        lassign [op_values $room] size values
        lappend result [format %.3g [dict get [dda::op_figures $size $values op.log] pair_headroom_v]]
    }
    set result
} -result {0.09 0.09 0.09 0.09}

test dda-op-below-mid {an output below mid reads as a positive distance} -body {
    lassign [op_values {0.3 0.3 0.3 0.3}] size values
    dict set values v(out) 0.849
    format %.4g [dict get [dda::op_figures $size $values op.log] out_offset_mv]
} -result 51

test dda-op-missing {an operating point without a tail's saturation voltage fails} -body {
    lassign [op_values {0.3 0.3 0.3 0.3}] size values
    dda::op_figures $size [dict remove $values [string tolower [dda::probe $size MTB vdsat]]] op.log
} -returnCodes error -match glob -result {quise: op.log does not print @m.xdut.xmtb.*vdsat*}

test dda-check-op {an output 0.2 V off mid is refused} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    list [catch {dda::check_op $size {v(out) 1.099} op.log}] [catch {dda::check_op $size {v(out) 1.101} op.log} message] $message
} -result {0 1 {quise: op.log: out sits at 1.101 V, more than 0.2 V from mid at 0.9 V, so the operating point is not the amplifier's}}

test dda-noise-figures {the noise is referred through G1 squared and split into devices and resistors} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    set figures [dda::noise_figures $size {noise_v2 2e-10 fet_noise_v2 1.5e-10} noise.log]
    list [format %.3g [dict get $figures noise_uv2]] [format %.3g [dict get $figures input_noise_uv2]] \
        [format %.3g [dict get $figures resistor_noise_uv2]]
} -result {2 200 50}

test dda-noise-negative {a negative integrated noise fails} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    dda::noise_figures $size {noise_v2 -2e-10 fet_noise_v2 1.5e-10} noise.log
} -returnCodes error -result {quise: noise.log: noise_v2 is -2e-10, not a positive noise}

proc step_values {up down {rest 0.001}} {
    return [dict create low_v 0.55 high_v 1.5 settle_up_s [expr {100e-6 + $up}] settle_down_s [expr {300e-6 + $down}] \
        rest_up_v $rest rest_down_v 0.001]
}

test dda-step-slower-first {the settling time held is the write to 46 dB when it is slower} -body {
    set figures [dda::step_figures [step_values 20e-6 15e-6] step.log]
    list [format %.3g [dict get $figures gain_settle_us]] [format %.3g [dict get $figures settle_down_us]]
} -result {20 15}

test dda-step-slower-second {the settling time held is the write back to 40 dB when it is slower} -body {
    format %.3g [dict get [dda::step_figures [step_values 15e-6 20e-6] step.log] gain_settle_us]
} -result 20

test dda-step-not-rested {an output still 5 mV from mid before the next write fails} -body {
    list [catch {dda::step_figures [step_values 15e-6 20e-6 0.00499] step.log}] \
        [catch {dda::step_figures [step_values 15e-6 20e-6 0.005] step.log} message] $message
} -result {0 1 {quise: step.log: out rests 5 mV from mid after a gain write, not within 5 mV}}

test dda-step-missing {a record without a settling time fails} -body {
    dda::step_figures [dict remove [step_values 15e-6 20e-6] settle_down_s] step.log
} -returnCodes error -result {quise: step.log does not print settle_down_s}

test dda-gain-level-bench {a gain level the size report does not list fails} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    dda::gain_v $size 2
} -returnCodes error -result {quise: gain level '2' is not one of 0, 1}

test dda-full-scale {the distortion drive is 50 mV at the 40 dB setting and 25 mV at 46 dB} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    list [dda::full_scale_input $size 0] [dda::full_scale_input $size 1]
} -result {0.05 0.025}

test dda-break-loop {the loop is broken at the gate of MB1 and nowhere else} -body {
    set folder [makeDirectory dda_break]
    set netlist [file join $folder cell.spice]
    quise::write_file $netlist ".subckt eng_dda hpp hpn out mid gain ibias vdd vss\nXMB1 x fb sb1 tb nfet w=1 l=1\nXMB2 y mid sb2 tb nfet w=1 l=1\nXMG10 fb gain t10 t10 pfet w=1 l=1\n.ends eng_dda\n"
    set text [quise::read_file [break_loop $netlist $folder eng_dda xmb1 fb]]
    list [regexp -line {^XMB1 x fb_loop sb1 tb} $text] [regexp -line {^XMG10 fb gain t10 t10} $text] \
        [regexp -line {^lbreak fb fb_loop 1g$} $text] [regexp -line {^\.subckt eng_dda .* vss inject$} $text]
} -cleanup {
    removeDirectory dda_break
} -result {1 1 1 1}

# Predictions of the DDA's devices

test dda-noise-gain-after {a device behind the first stage's gain passes none of its noise} -body {
    list [quise::predict::noise_gain {after_gain 1} {gm_s 1e-6} {} tt 0.5] \
        [quise::predict::noise_gain {after_gain 0} {gm_s 1e-6} {} tt 0.5]
} -result {0.0 1.0}

test dda-referred-effective {the noise is referred through the pairs' effective gm, not the devices' own} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    set prediction [quise::predict::block $size eng_dda.tcl tt]
    set sum 0.0
    foreach name {MA1 MA2 MB1 MB2} {
        set point [dict get $prediction devices $name]
        set sum [expr {$sum + [dict get $point gm_s] * sqrt([dict get $point noise_gain])}]
    }
    set point [dict get $prediction devices MA1]
    set table [quise::predict::table nfet_01v8 tt]
    set n [quise::size::slope_n $table [dict get $size MA1.l] [dict get $point vds_v]]
    set hand [expr {[dict get $point gm_s] / (1.0 + $n * [dict get $point gm_s] * [dict get $size RA1.ohm])}]
    puts [format "  effective gm %.4g uS against the device's %.4g uS, %.4g uS from gm / (1 + n gm R) with n = %.3f" \
        [expr {[dict get $prediction gm_input_s] * 1e6}] [expr {[dict get $point gm_s] * 1e6}] [expr {$hand * 1e6}] $n]
    list [near [dict get $prediction gm_input_s] [expr {$sum / 4.0}] 1e-9] \
        [expr {[dict get $prediction gm_input_s] < 0.6 * [dict get $point gm_s]}] \
        [near [dict get $prediction gm_input_s] $hand 0.02]
} -result {1 1 1}

# The tool and a second calculation against the testbenches at tt

proc run_at_tt {bench} {
    set folder [makeDirectory dda_${bench}_run]
    set header [file join $folder header.spice]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    quise::write_file $header ".lib $kit tt\n.temp 27\n.param vdd=1.8\n"
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [file join $::root build netlist eng_dda.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_CORNER) tt
    puts "dda: $bench testbench at tt on build/netlist/eng_dda.spice"
    set figures [dda::run $bench]
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP) \
        ::env(SIGNOFF_CORNER)
    return [list $figures $folder]
}

test dda-gbw-against-loop {the tool's GBW, crossover and margin at tt against the loop testbench} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    lassign [run_at_tt loop] figures
    set result {}
    foreach level {0 1} {
        puts [format "  gain level %d: GBW tool %.4g Hz, simulated %.4g Hz; margin tool %.3g, simulated %.3g degrees" \
            $level [dict get $size gbw_hz.tt.$level] [dict get $figures gbw_${level}_hz] \
            [dict get $size margin_deg.tt.$level] [dict get $figures margin_${level}_deg]]
        lappend result [near [dict get $size gbw_hz.tt.$level] [dict get $figures gbw_${level}_hz] 0.15] \
            [expr {abs([dict get $size margin_deg.tt.$level] - [dict get $figures margin_${level}_deg]) < 10}]
    }
    set result
} -cleanup {
    removeDirectory dda_loop_run
} -result {1 1 1 1}

test dda-g2-against-ac {the tool's G2 of both settings at tt against the ac testbench} -body {
    set size [quise::read_settings [file join $root build size eng_dda.tcl] size]
    lassign [run_at_tt ac] figures
    set result {}
    foreach level {0 1} {
        set tool [expr {20.0 * log10([dict get $size g2.$level])}]
        puts [format "  gain level %d: G2 tool %.3f dB, simulated %.3f dB" $level $tool [dict get $figures g2_${level}_db]]
        lappend result [expr {abs($tool - [dict get $figures g2_${level}_db]) < 0.1}]
    }
    set result
} -cleanup {
    removeDirectory dda_ac_run
} -result {1 1}

test dda-thd-fourier {the distortion agrees within 20 % with ngspice's fourier on the same record} -body {
    lassign [run_at_tt thd] figures folder
    set result {}
    foreach level {0 1} {
        set deck [file join $folder level$level dda_thd.spice]
        set text [quise::read_file $deck]
        set text [string map [list "wrdata" "set fourgridsize = 2048\nfourier 1000 vout\nwrdata"] $text]
        set copy [file join $folder level$level fourier.spice]
        quise::write_file $copy $text
        set here [pwd]
        cd [file dirname $copy]
        set failed [catch {exec [quise::need_tool ngspice] -b $copy 2>@1} output]
        cd $here
        if {$failed} {
            error "ngspice failed on $copy: $output"
        }
        if {![regexp {THD:\s*([-+0-9.eE]+)\s*%} $output -> fourier]} {
            error "ngspice printed no THD for $copy"
        }
        set own [dict get $figures thd_${level}_pct]
        puts [format "  gain level %d: THD %.4g %% measured, %.4g %% from ngspice fourier" $level $own $fourier]
        lappend result [near $own $fourier 0.2]
    }
    set result
} -cleanup {
    removeDirectory dda_thd_run
} -result {1 1}

cleanupTests
