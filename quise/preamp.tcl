# Preamplifier sizing

namespace eval quise::size {
    variable table_vds {0.1 1.3}
}

# Find the current of a beta multiplier
#
# The small device and the one K times wider carry the same current, and the
# resistor in the wide one's source takes up the difference of their gate
# voltages. Bisect on log I, where that difference less I R falls with I.
proc quise::size::multiplier_current {table l width k resistance guess} {
    set low [expr {$guess / 20.0}]
    set high [expr {$guess * 20.0}]
    if {[excess $table $l $width $k $resistance $low] < 0 || [excess $table $l $width $k $resistance $high] > 0} {
        quise::fail [format "the beta multiplier of %.4g ohm has no current between %.3g and %.3g A in %s" \
            $resistance $low $high [dict get $table path]]
    }
    for {set step 0} {$step < 60 && $high / $low > 1.000001} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[excess $table $l $width $k $resistance $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Give the gate-voltage difference of the multiplier's devices less I R
proc quise::size::excess {table l width k resistance current} {
    set small [quise::predict::lookup $table $l 0.9 $current $width]
    set wide [quise::predict::lookup $table $l 0.9 $current [expr {$width * $k}]]
    return [expr {[dict get $small vgs_v] - [dict get $wide vgs_v] - $current * $resistance}]
}

# Keep a drain voltage inside the tables
proc quise::size::clamp_vds {vds} {
    variable table_vds
    lassign $table_vds low high
    return [expr {min($high, max($low, $vds))}]
}

proc quise::size::round_up {value step} {
    return [expr {ceil($value / $step - 1e-9) * $step}]
}

# Check that a current is a whole number of bias units
proc quise::size::units {current unit what source} {
    set count [expr {$current / $unit}]
    if {abs($count - round($count)) > 1e-6 || round($count) < 1} {
        quise::fail "$source: $what of $current uA is not a whole number of $unit uA units"
    }
    return [expr {int(round($count))}]
}

# Find the slope factor n from the weak-inversion gm/ID
proc quise::size::slope_n {table l vds} {
    set thermal_voltage [quise::thermal_voltage [quise::tables::temperature $table]]
    set weak [quise::tables::weak_gm_id $table $l [quise::predict::nearest $vds [quise::tables::drain_voltages $table $l]]]
    return [expr {1.0 / ($thermal_voltage * $weak)}]
}

# Read the finger width that a table was characterised at
#
# Every device is drawn from fingers of that width, because the noise and the
# threshold of narrower fingers differ from the table's.
proc quise::size::finger_width {table} {
    set meta [dict get $table meta]
    if {![dict exists $meta finger_width_um] || ![quise::tables::is_number [dict get $meta finger_width_um]]} {
        quise::fail "[dict get $table path] does not give its finger_width_um"
    }
    return [dict get $meta finger_width_um]
}

# Predict a degenerated sink at one corner
#
# The drain noise of the FET reaches the drain divided by 1 + n gm R, where
# n gm is gm + gmb with the body at vss, and the source resistor's noise
# current reaches it times n gm R over the same.
proc quise::size::sink_at {table l w current resistance vds} {
    set point [quise::predict::lookup $table $l [clamp_vds $vds] $current $w]
    set n [slope_n $table $l $vds]
    set degeneration [expr {1.0 + $n * [dict get $point gm_s] * $resistance}]
    dict set point n $n
    dict set point degeneration $degeneration
    return $point
}

# Predict a sink with its source resistor at one corner, its drain at the
# output common mode
proc quise::size::sink_corner {device resistor length l w current corner out_v} {
    set resistance [quise::tables::resistance [quise::predict::resistor $resistor $corner] $length]
    set drop [expr {$current * $resistance}]
    set sink [sink_at [quise::predict::table $device $corner] $l $w $current $resistance [expr {$out_v - $drop}]]
    return [dict merge $sink [dict create vds_v [expr {$out_v - $drop}] drop_v $drop resistance $resistance]]
}

proc quise::size::band_noise {point low high} {
    return [tcl::mathop::+ {*}[quise::predict::band_current $point $low $high]]
}

# Predict the input-referred noise of the sinks and the gain resistor
proc quise::size::load_noise {sink resistance r_load gm_input celsius low high} {
    set kt [expr {$::quise::boltzmann * ($celsius + 273.15)}]
    set band [expr {$high - $low}]
    set fet [band_noise $sink $low $high]
    set gm_r [expr {[dict get $sink n] * [dict get $sink gm_s] * $resistance}]
    set resistor [expr {4.0 * $kt / $resistance * $band * $gm_r ** 2}]
    set sink_v2 [expr {2.0 * ($fet + $resistor) / [dict get $sink degeneration] ** 2 / $gm_input ** 2}]
    set load_v2 [expr {16.0 * $kt * $band / ($gm_input ** 2 * $r_load)}]
    return [list $sink_v2 $load_v2]
}

# Read the MIM capacitance per um^2 and its edge shrink from the kit
proc quise::size::mim_constants {} {
    set path [file join [quise::kit_root] libs.tech combined continuous parameters_cap_nom.spice]
    set text [quise::read_file $path]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        # The value opens a braced expression, matched as \x7b
        if {![regexp -line [format {^\.param\s+%s\s*=\s*\x7b(%s)\+} $name $number] $text -> value($name)]} {
            quise::fail "$path has no nominal value of $name"
        }
    }
    return [list [expr {$value(sw_cap_mim_ca)}] [expr {$value(sw_cap_mim_dw) * 1e6}]]
}

# Size equal MIM units of the widest plate for a capacitance
#
# Each unit is max_side wide, and its length is rounded up to 0.01 um, so
# the units together come out a little above the capacitance wanted.
proc quise::size::mim_units {pf count key max_side source} {
    if {![string is integer -strict $count] || $count < 1} {
        quise::fail "$source: '$key' must be a positive whole number, not '$count'"
    }
    lassign [mim_constants] density shrink
    set unit_pf [expr {double($pf) / $count}]
    set unit_w $max_side
    set unit_l [round_up [expr {$unit_pf * 1e-12 / $density / ($unit_w + $shrink) - $shrink}] 0.01]
    if {$unit_l > $max_side} {
        quise::fail "$source: [format %.4g $pf] pF in $count MIM units of '$key' needs plates $unit_l um long,\
            over the $max_side um of 'mim.max_side_um'"
    }
    return [list $unit_w $unit_l [expr {$count * $density * ($unit_w + $shrink) * ($unit_l + $shrink) * 1e12}]]
}

# Add the output conductances of the pair and a degenerated sink
proc quise::size::output_conductance {pair_point sink_point} {
    return [expr {[dict get $pair_point gds_s] + [dict get $sink_point gds_s] / [dict get $sink_point degeneration]}]
}

# Add one sized device to the report in the caller's result and devices
proc quise::size::add_device {name type nets l w id vds {extra {}}} {
    upvar result result devices devices
    lappend devices $name
    dict set result $name.type $type
    dict set result $name.nets $nets
    dict set result $name.l [format %.6g $l]
    dict set result $name.w [format %.6g $w]
    dict set result $name.id_ua [format %.6g [expr {$id * 1e6}]]
    dict set result $name.vds_v [format %.4g $vds]
    dict for {key value} $extra {
        dict set result $name.$key $value
    }
}

# Size the input pair and a beta multiplier at its current density
#
# The multiplier's devices share the pair's gm/ID, so its current keeps
# gm1 R_L and G1 flat over temperature. Every branch that takes its current
# scales with it from corner to corner.
proc quise::size::multiplier {spec source} {
    foreach key {bias.unit_ua bias.k pair.tail_ua} {
        set [string map {. _} $key] [number $spec $key $source]
    }
    set bias_resistor [spec_value $spec bias.resistor $source]
    set corners [dict keys [quise::corners::all]]
    set nominal [lindex $corners 0]
    set pair [eng_pair $spec $source]
    set pair_l [dict get $pair l]
    set pair_w [dict get $pair w_total]
    set pair_id [expr {$pair_tail_ua * 1e-6 / 2.0}]
    set pair_type [spec_value $spec pair.device $source]

    # Size the devices and the resistor at the nominal corner
    set unit_id [expr {$bias_unit_ua * 1e-6}]
    set multiplier_table [quise::predict::table $pair_type $nominal]
    set finger [finger_width $multiplier_table]
    set multiplier_w [expr {max(1, round($unit_id / ($pair_id / $pair_w) / $finger)) * $finger}]
    set small [quise::predict::lookup $multiplier_table $pair_l 0.9 $unit_id $multiplier_w]
    set wide [quise::predict::lookup $multiplier_table $pair_l 0.9 $unit_id [expr {$multiplier_w * $bias_k}]]
    set r_multiplier [expr {([dict get $small vgs_v] - [dict get $wide vgs_v]) / $unit_id}]
    set multiplier_length [round_up [quise::tables::resistor_length \
        [quise::predict::resistor $bias_resistor $nominal] $r_multiplier] 0.01]
    set r_multiplier [quise::tables::resistance [quise::predict::resistor $bias_resistor $nominal] $multiplier_length]
    set nominal_id [multiplier_current $multiplier_table $pair_l $multiplier_w $bias_k $r_multiplier $unit_id]

    # Scale the current to each corner
    set scales {}
    foreach corner $corners {
        set table [quise::predict::table $pair_type $corner]
        set resistance [quise::tables::resistance [quise::predict::resistor $bias_resistor $corner] $multiplier_length]
        dict set scales $corner [expr {[multiplier_current $table $pair_l $multiplier_w $bias_k $resistance $unit_id] / $nominal_id}]
    }
    return [dict create pair $pair pair_l $pair_l pair_w $pair_w pair_id $pair_id pair_type $pair_type \
        multiplier_w $multiplier_w r_multiplier $r_multiplier multiplier_length $multiplier_length \
        nominal_id $nominal_id scales $scales]
}

# Size the preamplifier around the input pair
#
# The currents come from one PMOS reference unit. The sinks are degenerated
# NMOS devices whose length and unit width give the smallest gate area that meets
# the noise share and the headroom at every corner. R_L sets G1 with the
# divider of the next stage, and the CMFB pair is degenerated so that its
# loop crosses unity below the pole of the sink gates.
proc quise::size::eng_preamp {spec source} {
    foreach key {pair.device bias.mirror_device bias.device sink.device cmfb.device bias.resistor sink.resistor
            load.resistor cmfb.resistor cmfb.diode_resistor} {
        set [string map {. _} $key] [spec_value $spec $key $source]
    }
    foreach key {preamp.g1_db preamp.g1_window_db preamp.ref_v preamp.out_cm_v preamp.swing_v
            preamp.noise_uv2 preamp.current_ua preamp.hot_current_ua preamp.out_cap_pf preamp.out_cap_units
            mim.max_side_um next.cc_pf next.node_pf
            next.hpref_v next.hp_hz
            bias.unit_ua bias.l_um bias.fingers bias.k bias.mirror_l_um bias.mirror_fingers tail.margin_v
            sink.l_min_um sink.vrs_v sink.max_unit_fingers sink.margin_v
            cmfb.side_ua cmfb.l_um cmfb.fingers cmfb.unity_ratio
            pair.tail_ua band_low_hz band_high_hz} {
        set [string map {. _} $key] [number $spec $key $source]
    }
    foreach key {bias.fingers bias.mirror_fingers sink.max_unit_fingers cmfb.fingers} {
        if {![string is integer -strict [dict get $spec $key]]} {
            quise::fail "$source: '$key' must be a whole number, not '[dict get $spec $key]'"
        }
    }
    set corners [dict keys [quise::corners::all]]
    set nominal [lindex $corners 0]
    set low $band_low_hz
    set high $band_high_hz

    # Check the current plan
    set planned [expr {$pair_tail_ua + 2.0 * $cmfb_side_ua}]
    if {abs($planned - $preamp_current_ua) > 1e-6} {
        quise::fail "$source: the tail ($pair_tail_ua uA) and the two CMFB sides ($cmfb_side_ua uA each)\
            add up to $planned uA, not the $preamp_current_ua uA of preamp.current_ua"
    }
    set tail_units [units $pair_tail_ua $bias_unit_ua "the tail current" $source]
    set side_units [units $cmfb_side_ua $bias_unit_ua "a CMFB side current" $source]
    set sink_ratio [units [expr {$pair_tail_ua / 2.0}] $cmfb_side_ua "a sink current" $source]

    # Size the pair and the beta multiplier that sets its current
    set multiplier [multiplier $spec $source]
    dict with multiplier {}
    set unit_id [expr {$bias_unit_ua * 1e-6}]
    foreach corner $corners {
        set hot [expr {$preamp_current_ua * [dict get $scales $corner]}]
        if {$hot > $preamp_hot_current_ua * 1.0001} {
            quise::fail [format "preamplifier current %.3g uA at %s exceeds the %g uA budget" \
                $hot $corner $preamp_hot_current_ua]
        }
    }

    # Predict the pair, its source and the tail headroom at every corner
    set gm_input {}
    set pair_points {}
    foreach corner $corners {
        set scale [dict get $scales $corner]
        set table [quise::predict::table $pair_type $corner]
        set vsd 0.8
        foreach pass {1 2} {
            set point [quise::predict::lookup $table $pair_l [clamp_vds $vsd] [expr {$pair_id * $scale}] $pair_w]
            set source_v [expr {$preamp_ref_v + [dict get $point vgs_v]}]
            set vsd [expr {$source_v - $preamp_out_cm_v}]
        }
        dict set point source_v $source_v
        dict set point vds_v $vsd
        dict set pair_points $corner $point
        dict set gm_input $corner [dict get $point gm_s]
    }

    # Size the bias unit for the tail headroom
    set bias_table [quise::predict::table $bias_device $nominal]
    set tail_vsd_nominal [expr {[quise::tables::corner_setting $nominal vdd] - [dict get $pair_points $nominal source_v]}]
    set unit_w [expr {$bias_fingers * [finger_width $bias_table]}]
    set tail_w [expr {$unit_w * $tail_units}]
    set side_w [expr {$unit_w * $side_units}]
    set tail_points {}
    foreach corner $corners {
        set scale [dict get $scales $corner]
        set table [quise::predict::table $bias_device $corner]
        set vsd [expr {[quise::tables::corner_setting $corner vdd] - [dict get $pair_points $corner source_v]}]
        set point [quise::predict::lookup $table $bias_l_um [clamp_vds $vsd] \
            [expr {$pair_tail_ua * 1e-6 * $scale}] $tail_w]
        dict set point vds_v $vsd
        if {$vsd - [dict get $point vdsat_v] < $tail_margin_v} {
            quise::fail [format "tail at %s has %.3g V across it and needs %.3g V plus the %g V margin" \
                $corner $vsd [dict get $point vdsat_v] $tail_margin_v]
        }
        dict set tail_points $corner $point
    }

    # Search the sinks over length and unit width
    set sink_id [expr {$pair_id}]
    set r_source [expr {$sink_vrs_v / $sink_id}]
    set sink_nominal [quise::predict::table $sink_device $nominal]
    set r_load_estimate [expr {2.0 * pow(10.0, $preamp_g1_db / 20.0) / [dict get $gm_input $nominal]}]
    set source_length [round_up [quise::tables::resistor_length [quise::predict::resistor $sink_resistor $nominal] $r_source] 0.01]
    set best {}
    set closest {}
    foreach l [quise::tables::lengths $sink_nominal] {
        if {$l < $sink_l_min_um} {
            continue
        }
        for {set fingers 1} {$fingers <= $sink_max_unit_fingers} {incr fingers} {
            set unit [expr {$fingers * [finger_width $sink_nominal]}]
            set w [expr {$unit * $sink_ratio}]
            set worst_noise 0.0
            set worst_room 1e9
            foreach corner $corners {
                set sink [sink_corner $sink_device $sink_resistor $source_length $l $w \
                    [expr {$sink_id * [dict get $scales $corner]}] $corner $preamp_out_cm_v]
                set resistance [dict get $sink resistance]
                set drop [dict get $sink drop_v]
                set celsius [quise::tables::corner_setting $corner temperature]
                set r_load [expr {$r_load_estimate * [quise::tables::resistance [quise::predict::resistor $load_resistor $corner] 100.0] \
                    / [quise::tables::resistance [quise::predict::resistor $load_resistor $nominal] 100.0]}]
                lassign [load_noise $sink $resistance $r_load [dict get $gm_input $corner] $celsius $low $high] sink_v2 load_v2
                set worst_noise [expr {max($worst_noise, ($sink_v2 + $load_v2) * 1e12)}]
                set room [expr {$preamp_out_cm_v - $preamp_swing_v - $drop - [dict get $sink vdsat_v] - $sink_margin_v}]
                set worst_room [expr {min($worst_room, $room)}]
            }
            set area [expr {$w * $l}]
            if {$closest eq "" || $worst_noise < [dict get $closest noise]} {
                set closest [dict create l $l unit $unit noise $worst_noise room $worst_room]
            }
            if {$worst_noise <= $preamp_noise_uv2 && $worst_room >= 0} {
                if {$best eq "" || $area < [dict get $best area] * 0.999} {
                    set best [dict create l $l unit $unit w $w area $area noise $worst_noise room $worst_room]
                }
            }
        }
    }
    if {$best eq ""} {
        quise::fail [format "no sink from L %g um meets the %g uV^2 share with its headroom;\
            the quietest, L %g um with %g um units, gives %.3g uV^2 with %.3g V to spare" \
            $sink_l_min_um $preamp_noise_uv2 [dict get $closest l] [dict get $closest unit] \
            [dict get $closest noise] [dict get $closest room]]
    }
    set sink_l [dict get $best l]
    set sink_unit [dict get $best unit]
    set sink_w [dict get $best w]
    quise::say [format "size: sinks L %g um, W %.4g um in %d units of %.4g um, %.3g uV^2 with %.3g V to spare" \
        $sink_l $sink_w $sink_ratio $sink_unit [dict get $best noise] [dict get $best room]]

    # Set the gain resistor from G1 at the nominal corner
    set divider [expr {$next_cc_pf / ($next_cc_pf + $next_node_pf)}]
    set own_gain [expr {pow(10.0, $preamp_g1_db / 20.0) / $divider}]
    set sink_points {}
    foreach corner $corners {
        dict set sink_points $corner [sink_corner $sink_device $sink_resistor $source_length $sink_l $sink_w \
            [expr {$sink_id * [dict get $scales $corner]}] $corner $preamp_out_cm_v]
    }
    set g_out [output_conductance [dict get $pair_points $nominal] [dict get $sink_points $nominal]]
    set r_half [expr {1.0 / ([dict get $gm_input $nominal] / $own_gain - $g_out)}]
    if {$r_half <= 0} {
        quise::fail "the pair's output conductance alone holds G1 below [format %g $preamp_g1_db] dB"
    }
    set load_length [round_up [quise::tables::resistor_length [quise::predict::resistor $load_resistor $nominal] $r_half] 0.01]

    # Predict G1 and the load noise at every corner
    set g1 {}
    set noise {}
    set load_share {}
    foreach corner $corners {
        set r_corner [quise::tables::resistance [quise::predict::resistor $load_resistor $corner] $load_length]
        set g_out [output_conductance [dict get $pair_points $corner] [dict get $sink_points $corner]]
        set gain [expr {[dict get $gm_input $corner] / (1.0 / $r_corner + $g_out) * $divider}]
        set gain_db [expr {20.0 * log10($gain)}]
        if {abs($gain_db - $preamp_g1_db) > $preamp_g1_window_db} {
            quise::fail [format "G1 of %.3f dB at %s lies outside %g dB +- %g dB" \
                $gain_db $corner $preamp_g1_db $preamp_g1_window_db]
        }
        dict set g1 $corner $gain_db
        set celsius [quise::tables::corner_setting $corner temperature]
        set sink [dict get $sink_points $corner]
        lassign [load_noise $sink [dict get $sink resistance] [expr {2.0 * $r_corner}] \
            [dict get $gm_input $corner] $celsius $low $high] sink_v2 load_v2
        dict set load_share $corner [expr {($sink_v2 + $load_v2) * 1e12}]
        if {[dict get $load_share $corner] > $preamp_noise_uv2} {
            quise::fail [format "sinks and R_L give %.3g uV^2 at %s, over the %g uV^2 share" \
                [dict get $load_share $corner] $corner $preamp_noise_uv2]
        }
    }

    # Size the CMFB pair and the diodes that drive the sink gates
    set side_id [expr {$cmfb_side_ua * 1e-6}]
    set cmfb_nominal [quise::predict::table $cmfb_device $nominal]
    set cmfb_w [expr {$cmfb_fingers * [finger_width $cmfb_nominal]}]
    set diode_length [round_up [quise::tables::resistor_length [quise::predict::resistor $cmfb_diode_resistor $nominal] \
        [expr {$r_source * $sink_ratio}]] 0.01]
    # The common mode is loaded least while the next stage records, when each
    # output sees its own capacitor and Cc in series with the node
    set load_pf [expr {2.0 * ($preamp_out_cap_pf + $next_cc_pf * $next_node_pf / ($next_cc_pf + $next_node_pf))}]
    set cmfb_points {}
    set r_degeneration 0.0
    foreach corner $corners {
        set scale [dict get $scales $corner]
        set celsius [quise::tables::corner_setting $corner temperature]
        set sink [dict get $sink_points $corner]
        set r_diode [quise::tables::resistance [quise::predict::resistor $cmfb_diode_resistor $corner] $diode_length]
        set current [expr {$side_id * $scale}]
        set table [quise::predict::table $sink_device $corner]
        set gate_v [expr {$current * $r_diode + [dict get $sink vgs_v]}]
        set diode [sink_at $table $sink_l $sink_unit $current $r_diode $gate_v]
        dict set diode vds_v $gate_v
        set pair_table [quise::predict::table $cmfb_device $corner]
        set input [quise::predict::lookup $pair_table $cmfb_l_um 0.9 $current $cmfb_w]
        set source_v [expr {$preamp_out_cm_v + [dict get $input vgs_v]}]
        dict set input vds_v [expr {$source_v - $gate_v}]
        dict set input source_v $source_v

        # Place the CMFB loop's unity gain below the sink-gate pole
        set gate_f [expr {(1 + 2 * $sink_ratio) * [dict get $diode gm_s] / (2.0 * acos(-1) * [dict get $diode ft_hz])}]
        set pole_hz [expr {[dict get $diode gm_s] / [dict get $diode degeneration] / (2.0 * acos(-1) * $gate_f)}]
        set target_hz [expr {$cmfb_unity_ratio * $pole_hz}]
        set loop_s [expr {2.0 * acos(-1) * $target_hz * $load_pf * 1e-12}]
        set gm [dict get $input gm_s]
        set needed [expr {2.0 * ($sink_ratio * $gm / $loop_s - 1.0) / $gm}]
        set r_degeneration [expr {max($r_degeneration, $needed)}]
        dict set cmfb_points $corner [dict create diode $diode input $input gate_f $gate_f pole_hz $pole_hz \
            r_diode $r_diode gate_v $gate_v]
    }
    if {$r_degeneration <= 0} {
        quise::fail "the CMFB loop needs no degeneration, which the netlist does not allow for"
    }
    set degeneration_length [round_up [quise::tables::resistor_length [quise::predict::resistor $cmfb_resistor $nominal] $r_degeneration] 0.01]
    foreach corner $corners {
        set r_corner [quise::tables::resistance [quise::predict::resistor $cmfb_resistor $corner] $degeneration_length]
        set gm [dict get $cmfb_points $corner input gm_s]
        set loop_s [expr {$sink_ratio * $gm / (1.0 + $gm * $r_corner / 2.0)}]
        set unity [expr {$loop_s / (2.0 * acos(-1) * $load_pf * 1e-12)}]
        set pole [dict get $cmfb_points $corner pole_hz]
        dict set cmfb_points $corner unity_hz $unity
        dict set cmfb_points $corner margin_deg [expr {90.0 - atan($unity / $pole) * 180.0 / acos(-1)}]
    }

    # Write the report
    set result [dict create block eng_preamp ports {inp inn outp outn cmref bias vdd vss} \
        instances {XPAIR} XPAIR.cell eng_pair XPAIR.nets {inp inn outn outp tail vdd vss} \
        band_low_hz $low band_high_hz $high input_devices {M1 M2} corner $nominal \
        g1_target_db $preamp_g1_db ref_v $preamp_ref_v out_cm_v $preamp_out_cm_v swing_v $preamp_swing_v \
        load_pf $next_cc_pf node_pf $next_node_pf hpref_v $next_hpref_v \
        pseudo_resistor_ohm [format %.4g [expr {1.0 / (2.0 * acos(-1) * $next_hp_hz * ($next_cc_pf + $next_node_pf) * 1e-12)}]]]
    set devices {}
    set pair_point [dict get $pair_points $nominal]
    set tail_point [dict get $tail_points $nominal]
    set sink_point [dict get $sink_points $nominal]
    set cmfb_point [dict get $cmfb_points $nominal]
    add_device M1 $pair_type {outn inp tail vdd} $pair_l $pair_w $pair_id [dict get $pair_point vds_v]
    add_device M2 $pair_type {outp inn tail vdd} $pair_l $pair_w $pair_id [dict get $pair_point vds_v]
    add_device M5 $bias_device {tail bias vdd vdd} $bias_l_um $tail_w [expr {$pair_tail_ua * 1e-6}] \
        [dict get $tail_point vds_v] {common_mode 1}
    set diode_point [quise::predict::lookup $bias_table $bias_l_um 0.9 $unit_id $unit_w]
    add_device M6 $bias_device {bias bias vdd vdd} $bias_l_um $unit_w $unit_id [dict get $diode_point vgs_v] {common_mode 1}
    set cmfb_input [dict get $cmfb_point input]
    set tail_vsd [expr {[quise::tables::corner_setting $nominal vdd] - [dict get $cmfb_input source_v]}]
    add_device M9A $bias_device {sa bias vdd vdd} $bias_l_um $side_w $side_id $tail_vsd {common_mode 1}
    add_device M9B $bias_device {sb bias vdd vdd} $bias_l_um $side_w $side_id $tail_vsd {common_mode 1}
    add_device M7 $cmfb_device {d7 cm sa sa} $cmfb_l_um $cmfb_w $side_id [dict get $cmfb_input vds_v] {common_mode 1}
    add_device M8 $cmfb_device {gate cmref sb sb} $cmfb_l_um $cmfb_w $side_id [dict get $cmfb_input vds_v] {common_mode 1}
    set sink_extra [list degeneration [list $sink_resistor $source_length]]
    add_device M3 $sink_device {outn gate s3 vss} $sink_l $sink_w $sink_id [dict get $sink_point vds_v] $sink_extra
    add_device M4 $sink_device {outp gate s4 vss} $sink_l $sink_w $sink_id [dict get $sink_point vds_v] $sink_extra
    set diode [dict get $cmfb_point diode]
    add_device M12 $sink_device {gate gate s12 vss} $sink_l $sink_unit $side_id [dict get $diode vds_v] {common_mode 1}
    add_device M13 $sink_device {d7 d7 s13 vss} $sink_l $sink_unit $side_id [dict get $diode vds_v] {common_mode 1}
    foreach {name units} [list M5 $tail_units M6 1 M9A $side_units M9B $side_units M7 1 M8 1 \
            M3 $sink_ratio M4 $sink_ratio M12 1 M13 1] {
        dict set result $name.units $units
    }
    dict set result devices $devices
    dict set result cell_devices [lrange $devices 2 end]

    # List the resistors
    set resistors {}
    foreach {name model nets length} [list \
            RL1 $load_resistor {outn cm vss} $load_length \
            RL2 $load_resistor {cm outp vss} $load_length \
            RS3 $sink_resistor {s3 vss vss} $source_length \
            RS4 $sink_resistor {s4 vss vss} $source_length \
            RS12 $cmfb_diode_resistor {s12 vss vss} $diode_length \
            RS13 $cmfb_diode_resistor {s13 vss vss} $diode_length \
            RD $cmfb_resistor {sa sb vss} $degeneration_length] {
        lappend resistors $name
        dict set result $name.model $model
        dict set result $name.nets $nets
        dict set result $name.l [format %.6g $length]
        dict set result $name.ohm [format %.5g [quise::tables::resistance \
            [quise::predict::resistor $model $nominal] [dict get $result $name.l]]]
    }
    dict set result resistors $resistors

    # Size the output capacitors as equal MIM units of the widest plate
    lassign [mim_units $preamp_out_cap_pf $preamp_out_cap_units preamp.out_cap_units $mim_max_side_um $source] \
        unit_w unit_l total_pf
    set capacitors {}
    foreach {name nets} {CO1 {outn vss} CO2 {outp vss}} {
        lappend capacitors $name
        dict set result $name.model cap_mim_m3_1
        dict set result $name.nets $nets
        dict set result $name.w [format %.6g $unit_w]
        dict set result $name.l [format %.6g $unit_l]
        dict set result $name.units $preamp_out_cap_units
        dict set result $name.pf [format %.4g $total_pf]
    }
    dict set result capacitors $capacitors

    # Describe the multiplier that the testbenches stand in for the bias with
    set mirror_table [quise::predict::table $bias_mirror_device $nominal]
    set mirror_w [expr {$bias_mirror_fingers * [finger_width $mirror_table]}]
    dict set result multiplier.device $pair_type
    dict set result multiplier.l [format %.6g $pair_l]
    dict set result multiplier.w [format %.6g $multiplier_w]
    dict set result multiplier.k [format %g $bias_k]
    dict set result multiplier.resistor $bias_resistor
    dict set result multiplier.r_l [format %.6g $multiplier_length]
    dict set result multiplier.ohm [format %.5g $r_multiplier]
    dict set result multiplier.mirror_device $bias_mirror_device
    dict set result multiplier.mirror_l [format %.6g $bias_mirror_l_um]
    dict set result multiplier.mirror_w [format %.6g $mirror_w]
    dict set result multiplier.id_ua [format %.4g [expr {$nominal_id * 1e6}]]

    # Record the corner predictions
    foreach corner $corners {
        dict set result scale.$corner [format %.4g [dict get $scales $corner]]
        dict set result g1_db.$corner [format %.4g [dict get $g1 $corner]]
        dict set result load_noise_uv2.$corner [format %.4g [dict get $load_share $corner]]
        set pair_noise [dict get [lindex [pair_at [dict create device $pair_type \
            id [expr {$pair_id * [dict get $scales $corner]}] vds [clamp_vds [dict get $pair_points $corner vds_v]] \
            low $low high $high l $pair_l] $pair_w $corner] 1] noise_v2]
        dict set result pair_noise_uv2.$corner [format %.4g [expr {$pair_noise * 1e12}]]
        dict set result noise_uv2.$corner [format %.4g [expr {$pair_noise * 1e12 + [dict get $load_share $corner]}]]
        dict set result tail_vsd_v.$corner [format %.3g [dict get $tail_points $corner vds_v]]
        dict set result tail_vdsat_v.$corner [format %.3g [dict get $tail_points $corner vdsat_v]]
        dict set result sink_vds_v.$corner [format %.3g [dict get $sink_points $corner vds_v]]
        dict set result sink_vdsat_v.$corner [format %.3g [dict get $sink_points $corner vdsat_v]]
        dict set result cmfb_unity_hz.$corner [format %.3g [dict get $cmfb_points $corner unity_hz]]
        dict set result cmfb_margin_deg.$corner [format %.3g [dict get $cmfb_points $corner margin_deg]]
        dict set result current_ua.$corner [format %.4g [expr {$preamp_current_ua * [dict get $scales $corner]}]]
    }
    dict set result gm_input_us [format %.4g [expr {[dict get $gm_input $nominal] * 1e6}]]
    dict set result sink_gm_id [format %.4g [dict get $sink_points $nominal gm_id]]
    dict set result divider [format %.4g $divider]
    dict set result tail_v [format %.4g [dict get $pair_points $nominal source_v]]
    dict set result cmfb_source_v [format %.4g [dict get $cmfb_input source_v]]
    dict set result sink_drop_v [format %.4g [dict get $sink_points $nominal drop_v]]
    dict set result gate_v [format %.4g [dict get $cmfb_points $nominal gate_v]]
    dict set result r_load_ohm [format %.5g [expr {2.0 * $r_half}]]
    return $result
}
