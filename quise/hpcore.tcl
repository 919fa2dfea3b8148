# High-pass core sizing

namespace eval quise::size {
    variable codes {0 1 2 3}
}

# Read the cut-off settings as hpsel code and nominal corner
proc quise::size::cutoff_settings {spec source} {
    variable codes
    set settings [spec_value $spec hp.cutoff_hz $source]
    if {[catch {dict size $settings} count] || [llength $settings] % 2} {
        quise::fail "$source: 'hp.cutoff_hz' must pair each hpsel code with a corner, not '$settings'"
    }
    foreach {code hz} $settings {
        if {$code ni $codes} {
            quise::fail "$source: hpsel code '$code' in 'hp.cutoff_hz' is not one of [join $codes {, }]"
        }
        if {![string is double -strict $hz] || $hz <= 0} {
            quise::fail "$source: hpsel code $code in 'hp.cutoff_hz' has corner '$hz', not a positive number"
        }
    }
    if {$count != [llength $codes] || [llength $settings] != 2 * [llength $codes]} {
        quise::fail "$source: 'hp.cutoff_hz' must give each hpsel code [join $codes {, }] once, not '$settings'"
    }
    set result {}
    set last 0.0
    foreach code $codes {
        set hz [dict get $settings $code]
        if {$hz <= $last} {
            quise::fail "$source: hpsel code $code has corner $hz Hz, not above the $last Hz of the code below it"
        }
        dict set result $code $hz
        set last $hz
    }
    return $result
}

# Find the current of MP1 in the pseudo-resistor bias at one corner
#
# The resistor carries D + 1 times the current of MP1 and takes up the gate
# voltage difference of MP1 and MP2, which carries N times that current. The
# difference grows only slowly with the current, so a few substitutions settle.
proc quise::size::pseudo_bias_current {table l w n d resistance guess} {
    set current $guess
    for {set step 0} {$step < 50} {incr step} {
        set drop [pseudo_bias_drop $table $l $w $n $current]
        set next [expr {$drop / (($d + 1.0) * $resistance)}]
        if {abs($next / $current - 1.0) < 1e-7} {
            return $next
        }
        set current $next
    }
    quise::fail [format "the pseudo-resistor bias with %.4g ohm did not settle in %s" $resistance [dict get $table path]]
}

# Give the gate voltage difference of MP2 and MP1 at the current of MP1
proc quise::size::pseudo_bias_drop {table l w n current} {
    set one [quise::predict::lookup $table $l 0.9 $current $w]
    set many [quise::predict::lookup $table $l 0.9 [expr {$n * $current}] $w]
    return [expr {[dict get $many vgs_v] - [dict get $one vgs_v]}]
}

# Give the current of a mirror output at VDS_OUT against its diode
#
# MN3 sits at hpref while MN1 is a diode, so MN3 carries a little more than D
# times MP1's current. The ratio follows gds/ID of the diode's curve between
# the two drain voltages.
proc quise::size::mirror_gain {table l w current vds_out} {
    set diode [quise::predict::lookup $table $l [clamp_vds 0.5] $current $w]
    set vgs [dict get $diode vgs_v]
    set middle [quise::predict::lookup $table $l [clamp_vds [expr {($vgs + $vds_out) / 2.0}]] $current $w]
    return [list [expr {exp([dict get $middle gds_s] / $current * ($vds_out - $vgs))}] $vgs]
}

# Give the on-resistance of one ladder switch with its source at VBP
proc quise::size::switch_resistance {table l w vbp} {
    return [expr {1.0 / [dict get [quise::predict::zero_vds_conductance $table $l $vbp $w] g0_s]}]
}

# Give the fewest fingers of MSA that hold awake at vdd
#
# Each finger carries its share of MP0's current. The least of the settings'
# outputs must outrun MSK by the margin, and at the highest setting, where the
# benches run, MSA's triode drop at MSK's current must stay within the rest
# voltage. MSA can be no wider than MP0.
proc quise::size::start_fingers {sink outputs top margin rest thermal_voltage output_fingers} {
    if {[llength $outputs] == 0} {
        quise::fail "no output current of MP0 to size MSA from"
    }
    foreach output [concat $outputs [list $top]] {
        if {![string is double -strict $output] || $output <= 0} {
            quise::fail "MP0's output current '$output' is not a positive number"
        }
    }
    set least [tcl::mathfunc::min {*}$outputs]
    set by_margin [expr {int(ceil($margin * $sink * $output_fingers / $least - 1e-9))}]
    set forward [expr {$sink / (1.0 - exp(-$rest / $thermal_voltage))}]
    set by_rest [expr {int(ceil($forward * $output_fingers / $top - 1e-9))}]
    set count [expr {max(1, $by_margin, $by_rest)}]
    if {$count > $output_fingers} {
        quise::fail [format "MSA needs %d fingers to hold awake at vdd against %.4g nA of MSK, more than MP0's %d" \
            $count [expr {$sink * 1e9}] $output_fingers]
    }
    return $count
}

# Give MSA's drop in weak-inversion triode at MSK's current
proc quise::size::start_drop {sink forward thermal_voltage} {
    return [expr {$thermal_voltage * log($forward / ($forward - $sink))}]
}

# Add square MIM capacitors to the report in the caller's result, top plate first
proc quise::size::add_mims {entries} {
    upvar result result
    set names {}
    foreach {name nets side pf} $entries {
        lappend names $name
        dict set result $name.model cap_mim_m3_1
        dict set result $name.nets $nets
        dict set result $name.w [format %.6g $side]
        dict set result $name.l [format %.6g $side]
        dict set result $name.pf [format %.4g $pf]
    }
    dict set result capacitors $names
}

# Size a square MIM plate for a capacitance
proc quise::size::mim_side {pf} {
    lassign [mim_constants] density shrink
    set side [round_up [expr {sqrt($pf * 1e-12 / $density) - $shrink}] 0.01]
    return [list $side [expr {$density * ($side + $shrink) ** 2 * 1e12}]]
}

# Size the high-pass core
#
# Each side is Cc into a PMOS pseudo-resistor to hpref, biased by the circuit
# of the thesis Fig. 4.7. The equation is coded with 1/n, because with the
# well at the source the conductance of MPR at zero VDS is I_F / UT. MP1 and
# MPR run at one current density scaled by length, and n is read from the
# tables as the gate voltage step of MP1 and MP2 over UT ln N.
proc quise::size::eng_hpcore {spec source} {
    set targets [hpcore_targets $spec $source]
    set bias [hpcore_bias $targets]
    set ladder [hpcore_ladder $targets $bias]
    set predictions [hpcore_predict $targets $bias $ladder]
    set amplifier [hpcore_amplifier $targets $predictions]
    set scales [dict get [multiplier $spec $source] scales]
    set start [hpcore_start $targets $predictions $amplifier $scales]
    set budget [hpcore_budget $targets $predictions $amplifier $start $scales]
    set noise [hpcore_noise $targets $predictions]
    set voltages [hpcore_voltages $targets $ladder $predictions $amplifier $start]

    # Write the report
    set result [hpcore_report $targets $bias $ladder $predictions $amplifier $noise]
    set devices {}
    hpcore_add_core $targets $bias $ladder $amplifier $voltages
    hpcore_add_start $targets $amplifier $start $voltages
    hpcore_add_switches $targets $voltages
    dict set result devices $devices
    dict set result cell_devices $devices
    dict set result instances {}
    hpcore_add_ladder $targets $ladder
    hpcore_add_capacitors $targets $amplifier
    hpcore_add_corners $targets $predictions $start $budget $noise $scales $voltages
    return $result
}

# Read and check the high-pass core's targets
proc quise::size::hpcore_targets {spec source} {
    set targets [dict create source $source]
    foreach key {hp.device hp.mirror_device hp.resistor amp.device amp.load_device bias.mirror_device
            switch.device switch.n_device} {
        dict set targets [string map {. _} $key] [spec_value $spec $key $source]
    }
    foreach key {next.cc_pf next.node_pf next.hpref_v preamp.g1_db preamp.out_cm_v band_low_hz band_high_hz
            hp.n hp.d hp.bias_na hp.l_um hp.pr_l_um hp.pr_fingers hp.mirror_l_um hp.mirror_fingers
            hp.current_ua hp.corner_max_hz hp.gate_min_v hp.noise_uv2 hp.cc_units
            amp.l_um amp.output_l_um amp.fingers amp.load_fingers amp.tail_na amp.unity_hz amp.miller_units
            bias.mirror_l_um bias.mirror_fingers start.sink_l_um start.margin start.rest_mv start.inject_l_um
            switch.w_um switch.l_um switch.n_w_um switch.p_w_um mim.max_side_um} {
        dict set targets [string map {. _} $key] [number $spec $key $source]
    }
    foreach key {hp.n hp.d hp.pr_fingers hp.mirror_fingers amp.fingers amp.load_fingers bias.mirror_fingers} {
        if {![string is integer -strict [dict get $spec $key]]} {
            quise::fail "$source: '$key' must be a whole number, not '[dict get $spec $key]'"
        }
    }
    dict with targets {}
    if {$start_margin <= 1.0} {
        quise::fail "$source: 'start.margin' must be above 1, so that MSA outruns MSK once the loop is up"
    }
    if {$start_rest_mv <= 0 || $start_rest_mv * 1e-3 >= $quise::predict::rail_vds_v} {
        quise::fail [format "%s: 'start.rest_mv' must lie above 0 and below the %g mV that an on logic device may drop" \
            $source [expr {$quise::predict::rail_vds_v * 1e3}]]
    }
    if {$hp_n < 2} {
        quise::fail "$source: 'hp.n' must be at least 2, so that the resistor carries a voltage"
    }

    # Add the settings, the corners and the node
    set settings [cutoff_settings $spec $source]
    set corners [dict keys [quise::corners::all]]
    dict set targets settings $settings
    dict set targets codes [dict keys $settings]
    dict set targets top [lindex [dict keys $settings] end]
    dict set targets corners $corners
    dict set targets nominal [lindex $corners 0]
    dict set targets node_f [expr {($next_cc_pf + $next_node_pf) * 1e-12}]
    dict set targets pi [expr {acos(-1)}]
    return $targets
}

# Size MP1 and MP2 for the highest setting at the bias current
proc quise::size::hpcore_bias {targets} {
    dict with targets {}
    set table [quise::predict::table $hp_device $nominal]
    set finger [finger_width $table]
    set thermal_voltage [quise::thermal_voltage [quise::tables::temperature $table]]
    set pr_w [expr {double($hp_pr_fingers * $finger)}]
    set pr_ratio [expr {$pr_w / $hp_pr_l_um}]
    set r_top [expr {1.0 / (2.0 * $pi * [dict get $settings $top] * $node_f)}]
    set bias_a [expr {$hp_bias_na * 1e-9}]
    set bias_fingers [expr {max(1, round($r_top * $bias_a * $hp_l_um * $pr_ratio / $thermal_voltage / $finger))}]
    set bias_w [expr {double($bias_fingers * $finger)}]
    set size_ratio [expr {($bias_w / $hp_l_um) / $pr_ratio}]
    return [dict create thermal_voltage $thermal_voltage pr_w $pr_w bias_a $bias_a bias_fingers $bias_fingers \
        bias_w $bias_w size_ratio $size_ratio]
}

# Solve the ladder from the equation with n of each setting
#
# MP1's current follows from R_PR and the size ratio alone, and n comes
# from the tables at that current. D is taken as built, with MN3's drain
# at hpref, and Rp takes in the two switches of the selected path.
proc quise::size::hpcore_ladder {targets bias} {
    dict with targets {}
    dict with bias {}
    set table [quise::predict::table $hp_device $nominal]
    set mirror_table [quise::predict::table $hp_mirror_device $nominal]
    set mirror_w [expr {double($hp_mirror_fingers * [finger_width $mirror_table])}]
    set switch_table [quise::predict::table $switch_device $nominal]
    set r_bias {}
    set slopes {}
    set switches {}
    foreach code $codes {
        set r_pr [expr {1.0 / (2.0 * $pi * [dict get $settings $code] * $node_f)}]
        set current [expr {$thermal_voltage * $size_ratio / $r_pr}]
        set drop [pseudo_bias_drop $table $hp_l_um $bias_w $hp_n $current]
        set slope [expr {$drop / ($thermal_voltage * log($hp_n))}]
        set d_built [expr {$hp_d * [lindex [mirror_gain $mirror_table $hp_mirror_l_um $mirror_w $current $next_hpref_v] 0]}]
        set switch [expr {2.0 * [switch_resistance $switch_table $switch_l_um $switch_w_um [expr {$next_hpref_v + $drop}]]}]
        dict set slopes $code $slope
        dict set switches $code $switch
        dict set r_bias $code [expr {$r_pr * $slope * log($hp_n) / ($size_ratio * ($d_built + 1.0))}]
    }
    set slope [dict get $slopes $top]

    # Cut the ladder into sections, each its own resistor
    # Code 3 takes the first section from s1, and each lower code one more.
    set resistor_table [quise::predict::resistor $hp_resistor $nominal]
    set sections {}
    set below 0.0
    foreach code [lreverse $codes] {
        set part [expr {[dict get $r_bias $code] - $below}]
        if {$below == 0.0} {
            set part [expr {$part - [dict get $switches $code]}]
        }
        lappend sections [round_up [quise::tables::resistor_length $resistor_table $part] 0.01]
        set below [dict get $r_bias $code]
    }
    return [dict create mirror_w $mirror_w r_bias $r_bias slopes $slopes slope $slope sections $sections]
}

# Predict every setting at every corner
proc quise::size::hpcore_predict {targets bias ladder} {
    dict with targets {}
    dict with bias {}
    dict with ladder {}
    set predictions {}
    foreach corner $corners {
        set table [quise::predict::table $hp_device $corner]
        set thermal [quise::thermal_voltage [quise::tables::temperature $table]]
        set resistors [quise::predict::resistor $hp_resistor $corner]
        set mirrors [quise::predict::table $hp_mirror_device $corner]
        set switch_corner [quise::predict::table $switch_device $corner]
        set total 0.0
        set current $bias_a
        foreach code [lreverse $codes] length $sections {
            set total [expr {$total + [quise::tables::resistance $resistors $length]}]
            for {set pass 0} {$pass < 3} {incr pass} {
                set drop [pseudo_bias_drop $table $hp_l_um $bias_w $hp_n $current]
                set switch [expr {2.0 * [switch_resistance $switch_corner $switch_l_um $switch_w_um [expr {$next_hpref_v + $drop}]]}]
                set d_built [expr {$hp_d * [lindex [mirror_gain $mirrors $hp_mirror_l_um $mirror_w $current $next_hpref_v] 0]}]
                set current [pseudo_bias_current $table $hp_l_um $bias_w $hp_n $d_built [expr {$total + $switch}] $current]
            }
            set drop [pseudo_bias_drop $table $hp_l_um $bias_w $hp_n $current]
            set n [expr {$drop / ($thermal * log($hp_n))}]
            set rp [expr {$total + $switch}]
            set r_pr [expr {$hp_pr_l_um / $pr_w * $bias_w / $hp_l_um * ($d_built + 1.0) * $rp / ($n * log($hp_n))}]
            set point [quise::predict::lookup $table $hp_l_um 0.9 $current $bias_w]
            dict set predictions $corner $code [dict create rp_ohm $rp current_a $current n $n r_pr_ohm $r_pr \
                d_built $d_built switch_ohm $switch \
                hz [expr {1.0 / (2.0 * $pi * $r_pr * $node_f)}] vsg_v [dict get $point vgs_v] \
                gate_v [expr {$next_hpref_v - [dict get $point vgs_v]}]]
        }
    }
    return $predictions
}

# Size the amplifier that holds MP1's source at hpref
proc quise::size::hpcore_amplifier {targets predictions} {
    dict with targets {}
    set unit_table [quise::predict::table $bias_mirror_device $nominal]
    set unit_w [expr {$bias_mirror_fingers * [finger_width $unit_table]}]
    set tail_a [expr {$amp_tail_na * 1e-9}]
    set amp_table [quise::predict::table $amp_device $nominal]
    set pair_w [expr {$amp_fingers * [finger_width $amp_table]}]
    set pair_point [quise::predict::lookup $amp_table $amp_l_um 0.5 [expr {$tail_a / 2.0}] $pair_w]
    set load_table [quise::predict::table $amp_load_device $nominal]
    set load_w [expr {$amp_load_fingers * [finger_width $load_table]}]
    set load_point [quise::predict::lookup $load_table $amp_l_um 0.7 [expr {$tail_a / 2.0}] $load_w]
    set output_a [expr {($hp_n + [dict get $predictions $nominal $top d_built] + 1.0) \
        * [dict get $predictions $nominal $top current_a]}]
    # MP0 rests at the load's gate voltage, so the amplifier sits balanced
    set output_table [quise::predict::table $amp_load_device $nominal]
    set density [dict get [quise::tables::solve $output_table $amp_output_l_um 0.5 vgs_v [dict get $load_point vgs_v]] \
        id_a_per_um]
    set output_fingers [expr {max(1, round($output_a / $density / [finger_width $output_table]))}]
    set output_w [expr {$output_fingers * [finger_width $output_table]}]
    set miller_pf [expr {[dict get $pair_point gm_s] / (2.0 * $pi * $amp_unity_hz) * 1e12}]
    return [dict create unit_w $unit_w tail_a $tail_a pair_w $pair_w pair_point $pair_point load_w $load_w \
        load_point $load_point output_a $output_a output_fingers $output_fingers output_w $output_w \
        miller_pf $miller_pf]
}

# Size the start-up of the bias loop
#
# MSK is MA6 drawn at the start-up's own length, and each finger of MSA
# copies one of MP0. MSA must outrun MSK at the lowest setting, where MP0
# carries the least, and rest like an inverter's on-device at the highest.
proc quise::size::hpcore_start {targets predictions amplifier scales} {
    dict with targets {}
    dict with amplifier {}
    set output_table [quise::predict::table $amp_load_device $nominal]
    set sinks {}
    set least_outputs {}
    set top_outputs {}
    set thermals {}
    set start_fingers 1
    foreach corner $corners {
        set unit_corner [quise::predict::table $bias_mirror_device $corner]
        set reference [expr {$tail_a * [dict get $scales $corner]}]
        set diode [quise::predict::lookup $unit_corner $bias_mirror_l_um 0.5 $reference $unit_w]
        set vdd [quise::tables::corner_setting $corner vdd]
        set sink [expr {[dict get [quise::tables::solve $unit_corner $start_sink_l_um [clamp_vds $vdd] vgs_v \
            [dict get $diode vgs_v]] id_a_per_um] * $unit_w}]
        dict set sinks $corner $sink
        set outputs [lmap code $codes {
            set point [dict get $predictions $corner $code]
            expr {($hp_n + [dict get $point d_built] + 1.0) * [dict get $point current_a]}
        }]
        set top_output [lindex $outputs [lsearch -exact $codes $top]]
        dict set least_outputs $corner [tcl::mathfunc::min {*}$outputs]
        dict set top_outputs $corner $top_output
        set thermal [quise::thermal_voltage [quise::tables::temperature $unit_corner]]
        dict set thermals $corner $thermal
        set start_fingers [expr {max($start_fingers, [start_fingers $sink $outputs $top_output $start_margin \
            [expr {$start_rest_mv * 1e-3}] $thermal $output_fingers])}]
    }

    # Predict the chosen MSA's margin and drop at every corner
    set start_w [expr {$start_fingers * [finger_width $output_table]}]
    set share [expr {double($start_fingers) / $output_fingers}]
    set start_margins {}
    set start_drops {}
    foreach corner $corners {
        set sink [dict get $sinks $corner]
        dict set start_margins $corner [expr {$share * [dict get $least_outputs $corner] / $sink}]
        dict set start_drops $corner [start_drop $sink [expr {$share * [dict get $top_outputs $corner]}] \
            [dict get $thermals $corner]]
    }
    set least_margin [tcl::mathfunc::min {*}[dict values $start_margins]]
    set worst_drop [tcl::mathfunc::max {*}[dict values $start_drops]]
    return [dict create sinks $sinks start_fingers $start_fingers start_w $start_w start_margins $start_margins \
        start_drops $start_drops least_margin $least_margin worst_drop $worst_drop]
}

# Check the bias branch against its budget at every corner
proc quise::size::hpcore_budget {targets predictions amplifier start scales} {
    dict with targets {}
    dict with amplifier {}
    set sinks [dict get $start sinks]
    set branches {}
    set worst_current 0.0
    set worst_gate 10.0
    set worst_hz 0.0
    foreach corner $corners {
        set highest [dict get $predictions $corner $top]
        # The bias input is counted here, though the bias block draws it from vdd
        set branch [expr {(($hp_n + [dict get $highest d_built] + 1.0) * [dict get $highest current_a] \
            + 2.0 * $tail_a * [dict get $scales $corner] + [dict get $sinks $corner]) * 1e6}]
        dict set branches $corner $branch
        if {$branch > $hp_current_ua * 1.0001} {
            quise::fail [format "the pseudo-resistor bias draws %.3g uA at %s, over the %g uA budget" \
                $branch $corner $hp_current_ua]
        }
        if {[dict get $highest gate_v] < $hp_gate_min_v} {
            quise::fail [format "the gate of MP1 and MPR sits at %.3f V at %s, below %g V" \
                [dict get $highest gate_v] $corner $hp_gate_min_v]
        }
        if {[dict get $highest hz] > $hp_corner_max_hz} {
            quise::fail [format "the highest setting gives %.4g Hz at %s, over %g Hz" \
                [dict get $highest hz] $corner $hp_corner_max_hz]
        }
        set worst_current [expr {max($worst_current, $branch)}]
        set worst_gate [expr {min($worst_gate, [dict get $highest gate_v])}]
        set worst_hz [expr {max($worst_hz, [dict get $highest hz])}]
    }
    return [dict create branches $branches worst_current $worst_current worst_gate $worst_gate worst_hz $worst_hz]
}

# Predict the pseudo-resistors' noise at the input
#
# Each side is 4kT/R_PR into R_PR and the node capacitance, integrated over
# the band and referred through G1.
proc quise::size::hpcore_noise {targets predictions} {
    dict with targets {}
    set g1 [expr {pow(10.0, $preamp_g1_db / 20.0)}]
    set noises {}
    set worst_noise 0.0
    foreach corner $corners {
        set kt [expr {$::quise::boltzmann * ([quise::tables::corner_setting $corner temperature] + 273.15)}]
        set hz [dict get $predictions $corner $top hz]
        set noise [expr {2.0 * 4.0 * $kt * $hz / (2.0 * $pi * $node_f) * (1.0 / $band_low_hz - 1.0 / $band_high_hz) \
            / $g1 ** 2 * 1e12}]
        dict set noises $corner $noise
        if {$noise > $hp_noise_uv2} {
            quise::fail [format "the pseudo-resistors give %.3g uV^2 at the input at %s, over the %g uV^2 share" \
                $noise $corner $hp_noise_uv2]
        }
        set worst_noise [expr {max($worst_noise, $noise)}]
    }
    return [dict create g1 $g1 noises $noises worst_noise $worst_noise]
}

# Give the core's node voltages at the highest setting of the nominal corner
proc quise::size::hpcore_voltages {targets ladder predictions amplifier start} {
    dict with targets {}
    dict with amplifier {}
    set mirror_w [dict get $ladder mirror_w]
    set highest [dict get $predictions $nominal $top]
    set bias_id [dict get $highest current_a]
    set gate_v [dict get $highest gate_v]
    set mirror_point [quise::predict::lookup [quise::predict::table $hp_mirror_device $nominal] $hp_mirror_l_um 0.5 \
        $bias_id $mirror_w]
    set n1_v [dict get $mirror_point vgs_v]
    set vbp_v [expr {$next_hpref_v + $bias_id * ($hp_d + 1.0) * [dict get $highest rp_ohm]}]
    set tail_v [expr {$next_hpref_v - [dict get $pair_point vgs_v]}]
    set da_v [expr {[quise::tables::corner_setting $nominal vdd] - [dict get $load_point vgs_v]}]

    # Find where awake rests once the loop is up
    set supply_v [quise::tables::corner_setting $nominal vdd]
    set start_vds [dict get $start start_drops $nominal]
    set awake_v [expr {$supply_v - $start_vds}]
    return [dict create highest $highest bias_id $bias_id gate_v $gate_v n1_v $n1_v vbp_v $vbp_v tail_v $tail_v \
        da_v $da_v supply_v $supply_v start_vds $start_vds awake_v $awake_v]
}

# Begin the report with the core's settings and its ladder
proc quise::size::hpcore_report {targets bias ladder predictions amplifier noise} {
    dict with targets {}
    dict with bias {}
    dict with ladder {}
    dict with amplifier {}
    dict with noise {}
    set ports {inp inn hpp hpn hpref hpsel1 hpsel0 fast ibias vdd vss}
    set result [dict create block eng_hpcore ports $ports corner $nominal \
        band_low_hz $band_low_hz band_high_hz $band_high_hz input_devices {MA1 MA2} \
        cc_pf $next_cc_pf node_pf $next_node_pf hpref_v $next_hpref_v in_cm_v $preamp_out_cm_v \
        g1 [format %.6g $g1] n_ratio $hp_n d_ratio $hp_d codes $codes top_code $top \
        tail_ua [format %.6g [expr {$tail_a * 1e6}]] \
        slope_n [format %.4g $slope] size_ratio [format %.6g $size_ratio]]
    foreach code $codes {
        dict set result cutoff_hz.$code [dict get $settings $code]
        dict set result rp_ohm.$code [format %.6g [dict get $r_bias $code]]
        dict set result r_pr_ohm.$code [format %.6g [dict get $predictions $nominal $code r_pr_ohm]]
        dict set result slope_n.$code [format %.4g [dict get $slopes $code]]
    }
    return $result
}

# Add the bias loop's devices to the report in the caller's result
proc quise::size::hpcore_add_core {targets bias ladder amplifier voltages} {
    upvar result result devices devices
    dict with targets {}
    dict with bias {}
    dict with ladder {}
    dict with amplifier {}
    dict with voltages {}
    set unit_fingers [list MP1 $bias_fingers MP2 $bias_fingers MPRP $hp_pr_fingers MPRN $hp_pr_fingers \
        MN1 1 MN2 $hp_n MN3 $hp_d MA1 $amp_fingers MA2 $amp_fingers MA3 $amp_load_fingers MA4 $amp_load_fingers \
        MA5 1 MA6 1 MP0 $output_fingers]
    add_device MP1 $hp_device {n1 g s1 s1} $hp_l_um $bias_w $bias_id [expr {$next_hpref_v - $n1_v}]
    add_device MP2 $hp_device {g g vbp vbp} $hp_l_um $bias_w [expr {$hp_n * $bias_id}] [expr {$vbp_v - $gate_v}]
    set pr_extra [list role resistor on 1 vgs_v [format %.4g [dict get $highest vsg_v]]]
    add_device MPRP $hp_device {hpp g hpref hpref} $hp_pr_l_um $pr_w [expr {$bias_id / $size_ratio}] 0.0 $pr_extra
    add_device MPRN $hp_device {hpn g hpref hpref} $hp_pr_l_um $pr_w [expr {$bias_id / $size_ratio}] 0.0 $pr_extra
    add_device MN1 $hp_mirror_device {n1 n1 vss vss} $hp_mirror_l_um $mirror_w $bias_id $n1_v
    add_device MN2 $hp_mirror_device {g n1 vss vss} $hp_mirror_l_um [expr {$mirror_w * $hp_n}] \
        [expr {$hp_n * $bias_id}] $gate_v
    add_device MN3 $hp_mirror_device {s1 n1 vss vss} $hp_mirror_l_um [expr {$mirror_w * $hp_d}] \
        [expr {[dict get $highest d_built] * $bias_id}] $next_hpref_v
    # The tables have the body at the source, so the pair's source is placed
    # some 0.15 V high and its VDS is held at the tables' lowest at least
    set pair_vds [clamp_vds [expr {$da_v - $tail_v}]]
    add_device MA1 $amp_device {da s1 tail vss} $amp_l_um $pair_w [expr {$tail_a / 2.0}] $pair_vds
    add_device MA2 $amp_device {ao hpref tail vss} $amp_l_um $pair_w [expr {$tail_a / 2.0}] $pair_vds
    add_device MA3 $amp_load_device {da da vdd vdd} $amp_l_um $load_w [expr {$tail_a / 2.0}] [dict get $load_point vgs_v]
    add_device MA4 $amp_load_device {ao da vdd vdd} $amp_l_um $load_w [expr {$tail_a / 2.0}] [dict get $load_point vgs_v]
    add_device MA5 $bias_mirror_device {tail ibias vss vss} $bias_mirror_l_um $unit_w $tail_a $tail_v
    set unit_table [quise::predict::table $bias_mirror_device $nominal]
    set diode_point [quise::predict::lookup $unit_table $bias_mirror_l_um 0.5 $tail_a $unit_w]
    add_device MA6 $bias_mirror_device {ibias ibias vss vss} $bias_mirror_l_um $unit_w $tail_a [dict get $diode_point vgs_v]
    add_device MP0 $amp_load_device {vbp ao vdd vdd} $amp_output_l_um $output_w $output_a \
        [expr {[quise::tables::corner_setting $nominal vdd] - $vbp_v}]
    dict for {name units} $unit_fingers {
        dict set result $name.units $units
    }
}

# Add the start-up as it rests once the loop is up
proc quise::size::hpcore_add_start {targets amplifier start voltages} {
    upvar result result devices devices
    dict with targets {}
    dict with amplifier {}
    dict with start {}
    dict with voltages {}
    set output_table [quise::predict::table $amp_load_device $nominal]
    set sink [dict get $sinks $nominal]
    add_device MSA $amp_load_device {awake ao vdd vdd} $amp_output_l_um $start_w $sink $start_vds \
        [list role logic on 1 vgs_v [format %.4g [expr {$supply_v - $da_v}]]]
    add_device MSK $bias_mirror_device {awake ibias vss vss} $start_sink_l_um $unit_w $sink $awake_v
    add_device MSI $amp_load_device {n1 awake vdd vdd} $start_inject_l_um [finger_width $output_table] 0.0 \
        [expr {$supply_v - $n1_v}] [list role switch on 0 vgs_v [format %.4g $start_vds]]
    foreach {name units} [list MSA $start_fingers MSK 1 MSI 1] {
        dict set result $name.units $units
    }
}

# Add the switches and the inverters that drive them
#
# The selected branch of the ladder's switch tree carries the bias
# current at a few millivolts, and every other switch and each
# inverter's idle device rests at zero VDS.
proc quise::size::hpcore_add_switches {targets voltages} {
    upvar result result devices devices
    dict with targets {}
    dict with voltages {}
    set switch_id [expr {([dict get $highest d_built] + 1.0) * $bias_id}]
    set logic_v [quise::tables::corner_setting $nominal vdd]
    foreach {name nets on carries} {
        MS0 {m0 sel0_p t3 vbp} 0 0 MS1 {m0 sel0_n t2 vbp} 1 0 MS2 {m1 sel0_p t1 vbp} 0 0 MS3 {m1 sel0_n t0 vbp} 1 1
        MS4 {vbp sel1_n m1 vbp} 1 1 MS5 {vbp sel1_p m0 vbp} 0 0
        MFP {hpp fast_n hpref hpref} 0 0 MFN {hpn fast_n hpref hpref} 0 0} {
        add_device $name $switch_device $nets $switch_l_um $switch_w_um [expr {$carries * $switch_id}] 0.0 \
            [list role switch on $on vgs_v [expr {$on ? [format %.4g $vbp_v] : 0}]]
        dict set result $name.units 1
    }
    foreach {stem input output} {S1N hpsel1 sel1_n S1P sel1_n sel1_p S0N hpsel0 sel0_n S0P sel0_n sel0_p F fast fast_n} {
        add_device MI${stem}N $switch_n_device [list $output $input vss vss] $switch_l_um $switch_n_w_um 0.0 0.0 \
            [list role logic on [expr {$stem in {S1N S0N}}] vgs_v [expr {$stem in {S1N S0N} ? $logic_v : 0}]]
        add_device MI${stem}P $switch_device [list $output $input vdd vdd] $switch_l_um $switch_p_w_um 0.0 0.0 \
            [list role logic on [expr {$stem ni {S1N S0N}}] vgs_v [expr {$stem ni {S1N S0N} ? $logic_v : 0}]]
        dict set result MI${stem}N.units 1
        dict set result MI${stem}P.units 1
    }
}

# List the ladder in the caller's result, from s1 up
proc quise::size::hpcore_add_ladder {targets ladder} {
    upvar result result
    dict with targets {}
    set resistor_table [quise::predict::resistor $hp_resistor $nominal]
    set resistors {}
    set nets {s1 t0 t1 t2 t3}
    foreach length [dict get $ladder sections] index {0 1 2 3} {
        set name RP$index
        lappend resistors $name
        dict set result $name.model $hp_resistor
        dict set result $name.nets [list [lindex $nets [expr {$index + 1}]] [lindex $nets $index] vss]
        dict set result $name.l [format %.6g $length]
        dict set result $name.ohm [format %.5g [quise::tables::resistance $resistor_table $length]]
    }
    dict set result resistors $resistors
}

# List the coupling and Miller capacitors in the caller's result, top plate first
#
# Each is drawn as equal units of the widest MIM plate, because the kit's
# generator draws no plate longer than mim.max_side_um.
proc quise::size::hpcore_add_capacitors {targets amplifier} {
    upvar result result
    dict with targets {}
    set capacitors {}
    foreach {name nets pf count key} [list CCP {hpp inp} $next_cc_pf $hp_cc_units hp.cc_units \
            CCN {hpn inn} $next_cc_pf $hp_cc_units hp.cc_units \
            CM {ao vbp} [dict get $amplifier miller_pf] $amp_miller_units amp.miller_units] {
        lassign [mim_units $pf $count $key $mim_max_side_um $source] unit_w unit_l total_pf
        lappend capacitors $name
        dict set result $name.model cap_mim_m3_1
        dict set result $name.nets $nets
        dict set result $name.w [format %.6g $unit_w]
        dict set result $name.l [format %.6g $unit_l]
        dict set result $name.units $count
        dict set result $name.pf [format %.4g $total_pf]
    }
    dict set result capacitors $capacitors
}

# Record the corner predictions and the starting voltages of the benches
proc quise::size::hpcore_add_corners {targets predictions start budget noise scales voltages} {
    upvar result result
    dict with targets {}
    dict with start {}
    dict with budget {}
    dict with noise {}
    dict with voltages {}
    foreach corner $corners {
        foreach code $codes {
            set point [dict get $predictions $corner $code]
            dict set result hz.$corner.$code [format %.4g [dict get $point hz]]
        }
        set point [dict get $predictions $corner $top]
        dict set result bias_na.$corner [format %.4g [expr {[dict get $point current_a] * 1e9}]]
        dict set result n.$corner [format %.4g [dict get $point n]]
        dict set result gate_v.$corner [format %.4g [dict get $point gate_v]]
        dict set result branch_ua.$corner [format %.4g [dict get $branches $corner]]
        dict set result noise_uv2.$corner [format %.4g [dict get $noises $corner]]
        dict set result bias_scale.$corner [format %.4g [dict get $scales $corner]]
        dict set result start_sink_na.$corner [format %.4g [expr {[dict get $sinks $corner] * 1e9}]]
        dict set result start_margin.$corner [format %.4g [dict get $start_margins $corner]]
        dict set result start_drop_mv.$corner [format %.4g [expr {[dict get $start_drops $corner] * 1e3}]]
    }
    dict set result gate_v [format %.4g $gate_v]
    dict set result vbp_v [format %.4g $vbp_v]
    dict set result ladder_v [format %.4g [expr {($vbp_v + [dict get $result hpref_v]) / 2.0}]]
    dict set result n1_v [format %.4g $n1_v]
    dict set result tail_v [format %.4g $tail_v]
    dict set result awake_v [format %.4g $awake_v]
    dict set result least_start_margin [format %.4g $least_margin]
    dict set result worst_start_drop_mv [format %.4g [expr {$worst_drop * 1e3}]]
    dict set result da_v [format %.4g $da_v]
    dict set result ao_v [format %.4g $da_v]
    dict set result worst_branch_ua [format %.4g $worst_current]
    dict set result worst_gate_v [format %.4g $worst_gate]
    dict set result worst_hz [format %.4g $worst_hz]
    dict set result worst_noise_uv2 [format %.4g $worst_noise]
}
