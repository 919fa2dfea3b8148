# Bias block sizing

# Read and check the bias block's targets
proc quise::size::bias_targets {spec source} {
    set targets [dict create source $source]
    foreach key {bias.device bias.resistor bias.mirror_device bias.startup_device bias.source_device refs.resistor
            refs.p_device refs.ref_device refs.n_device dda.load_device} {
        dict set targets [string map {. _} $key] [spec_value $spec $key $source]
    }
    foreach key {bias.unit_ua bias.mirror_l_um bias.mirror_fingers bias.startup_l_um bias.startup_fingers
            bias.startup_leak bias.k bias.source_l_um bias.source_fingers bias.hp_fingers
            refs.divider_ua refs.filter_pf refs.load_pf refs.follower_units refs.pair_l_um refs.pair_fingers
            refs.load_l_um refs.margin_v refs.mid_output_units refs.mid_gbw_hz refs.mid_zero_factor
            refs.mid_load_pf preamp.ref_v preamp.out_cm_v dda.mid_v next.hpref_v dda.unit_ua amp.tail_na
            band_low_hz band_high_hz} {
        dict set targets [string map {. _} $key] [number $spec $key $source]
    }
    foreach key {bias.mirror_fingers bias.startup_fingers bias.source_fingers bias.hp_fingers refs.follower_units
            refs.pair_fingers refs.mid_output_units} {
        if {![string is integer -strict [dict get $spec $key]]} {
            quise::fail "$source: '$key' must be a whole number, not '[dict get $spec $key]'"
        }
    }
    dict with targets {}
    set levels [list ref $preamp_ref_v cmref $preamp_out_cm_v mid $dda_mid_v hpref $next_hpref_v]
    set previous 0.0
    foreach {name level} $levels {
        if {$level <= $previous} {
            quise::fail "$source: the levels must rise from ref to hpref, but $name is $level V"
        }
        set previous $level
    }
    dict set targets levels $levels

    # Check that every output is a whole number of fingers
    set finger_ua [expr {$bias_unit_ua / $bias_source_fingers}]
    dict set targets finger_ua $finger_ua
    dict set targets dda_fingers [units $dda_unit_ua $finger_ua "the DDA's bias current" $source]
    set hp_ua [expr {$amp_tail_na * 1e-3}]
    if {abs($finger_ua / $bias_hp_fingers - $hp_ua) > 1e-9} {
        quise::fail [format "%s: a source finger of %.4g uA over %d fingers gives %.4g uA, not the core's %.4g uA" \
            $source $finger_ua $bias_hp_fingers [expr {$finger_ua / $bias_hp_fingers}] $hp_ua]
    }
    dict set targets hp_ua $hp_ua
    return $targets
}

# Place the beta multiplier and its start-up at every corner
#
# The multiplier is the one the preamplifier was sized with. The start-up
# MSU is a PMOS diode from vp down to vn, with its well on vp. Once the
# multiplier runs, the gates sit only a few hundred mV apart and MSU must
# carry under startup_leak of the unit. Its current with vn at vss and vp a
# threshold under vdd is reported but not held, because a dead multiplier's
# vp climbs above that, and the start-up testbench is what shows it wakes.
proc quise::size::bias_multiplier {targets corners multiplier} {
    dict with targets {}
    set points {}
    foreach corner [dict keys $corners] {
        set scale [dict get $corners $corner scale]
        set vdd [dict get $corners $corner vdd]
        set id [expr {$bias_unit_ua * 1e-6 * $scale}]
        set pfet [quise::predict::table $bias_device $corner]
        set small [quise::predict::lookup $pfet [dict get $multiplier pair_l] 0.9 $id [dict get $multiplier multiplier_w]]
        set mirror_table [quise::predict::table $bias_mirror_device $corner]
        set mirror_w [expr {$bias_mirror_fingers * [finger_width $mirror_table]}]
        set diode [quise::predict::lookup $mirror_table $bias_mirror_l_um 0.5 $id $mirror_w]
        set vp [expr {$vdd - [dict get $small vgs_v]}]
        set vn [dict get $diode vgs_v]

        # Hold the start-up's current when up and when dead
        set startup_table [quise::predict::table $bias_startup_device $corner]
        set startup_w [expr {$bias_startup_fingers * [finger_width $startup_table]}]
        set voltages [quise::tables::drain_voltages $startup_table $bias_startup_l_um]
        set running_vsg [expr {$vp - $vn}]
        set running [startup_current $startup_table $bias_startup_l_um $voltages $running_vsg $startup_w]
        if {$running > $bias_startup_leak * $id} {
            quise::fail [format "%s: the start-up carries %.3g nA at %s with the multiplier running (%.3g V across it),\
                over %g of the unit" $source [expr {$running * 1e9}] $corner $running_vsg $bias_startup_leak]
        }
        set dead_vsg [expr {$vdd - [dict get $small vth_v]}]
        set dead [startup_current $startup_table $bias_startup_l_um $voltages $dead_vsg $startup_w]
        dict set points $corner [dict create id $id vp $vp vn $vn running $running dead $dead \
            running_vsg $running_vsg dead_vsg $dead_vsg small $small diode $diode]
    }
    return $points
}

# Read a diode-connected device's current at a gate voltage from the tables
proc quise::size::startup_current {table l voltages vgs w} {
    set curve [quise::tables::curve $table $l [quise::predict::nearest $vgs $voltages]]
    set index [lsearch -exact [dict get $table columns] vgs_v]
    set lowest [lindex $curve 0 $index]
    if {$vgs < $lowest} {
        set vgs $lowest
    }
    set row [quise::tables::at $table $l [quise::predict::nearest $vgs $voltages] $vgs]
    return [expr {[dict get $row id_a_per_um] * $w}]
}

# Cut the divider into its sections, from vdd down to vss
#
# Each tap sits at its level of a 1.8 V supply, and the whole string draws
# divider_ua there. The sections are one resistor type, so the taps hold
# their ratios over temperature and corner.
proc quise::size::bias_divider {targets vdd corner} {
    dict with targets {}
    set table [quise::predict::resistor $refs_resistor $corner]
    set total [expr {$vdd / ($refs_divider_ua * 1e-6)}]
    set taps [lreverse [dict keys $levels]]
    set above $vdd
    set sections {}
    foreach name $taps {
        set level [dict get $levels $name]
        lappend sections $name [expr {($above - $level) / $vdd * $total}]
        set above $level
    }
    lappend sections vss [expr {$above / $vdd * $total}]
    set lengths {}
    foreach {name ohm} $sections {
        lappend lengths $name [format %.6g [quise::tables::resistor_length $table $ohm]]
    }
    return [dict create total_ohm $total sections $sections lengths $lengths]
}

# Check a follower's headroom at every corner
#
# A follower with a PMOS pair takes its tail from the PMOS source and
# mirrors into NMOS diodes, and one with an NMOS pair the other way round.
# Each pair device runs half the tail, and the tail and pair keep their
# saturation voltage and margin.
proc quise::size::bias_follower {targets corners name level pair_type units pair_device} {
    dict with targets {}
    set points {}
    foreach corner [dict keys $corners] {
        set scale [dict get $corners $corner scale]
        set vdd [dict get $corners $corner vdd]
        set tail_id [expr {$units * $bias_unit_ua * 1e-6 * $scale}]
        set id [expr {$tail_id / 2.0}]
        if {$pair_type eq "p"} {
            set pair_table [quise::predict::table $pair_device $corner]
            set load_table [quise::predict::table $bias_mirror_device $corner]
            set tail_table [quise::predict::table $bias_source_device $corner]
            set tail_l $bias_source_l_um
            set tail_fingers [expr {$units * $bias_source_fingers}]
        } else {
            set pair_table [quise::predict::table $pair_device $corner]
            set load_table [quise::predict::table $refs_p_device $corner]
            set tail_table [quise::predict::table $bias_mirror_device $corner]
            set tail_l $bias_mirror_l_um
            set tail_fingers [expr {$units * $bias_mirror_fingers}]
        }
        set pair_w [expr {$refs_pair_fingers * [finger_width $pair_table]}]
        set load_w [finger_width $load_table]
        set pair [quise::predict::lookup $pair_table $refs_pair_l_um 0.5 $id $pair_w]
        set load [quise::predict::lookup $load_table $refs_load_l_um 0.5 $id $load_w]
        set source_v [expr {$pair_type eq "p" ? $level + [dict get $pair vgs_v] : $level - [dict get $pair vgs_v]}]
        set tail_vds [expr {$pair_type eq "p" ? $vdd - $source_v : $source_v}]
        set tail [quise::predict::lookup $tail_table $tail_l [clamp_vds $tail_vds] $tail_id \
            [expr {$tail_fingers * [finger_width $tail_table]}]]
        set diode_v [expr {$pair_type eq "p" ? [dict get $load vgs_v] : $vdd - [dict get $load vgs_v]}]
        set pair_vds [expr {abs($source_v - $diode_v)}]
        foreach {what vds vdsat} [list tail $tail_vds [dict get $tail vdsat_v] pair $pair_vds [dict get $pair vdsat_v]] {
            if {$vds < $vdsat + $refs_margin_v} {
                quise::fail [format "%s: the %s follower's %s has %.3g V at %s, under its %.3g V and %g V of margin" \
                    $source $name $what $vds $corner $vdsat $refs_margin_v]
            }
        }
        dict set points $corner [dict create pair $pair load $load tail $tail source_v $source_v \
            diode_v $diode_v tail_vds $tail_vds pair_vds $pair_vds id $id]
    }
    return $points
}

# Size the two-stage follower of mid
#
# The first stage is a PMOS follower pair into an NMOS mirror, and the
# second an NMOS common source at the mirror's current density with a PMOS
# source above it. The Miller capacitor puts the crossover near mid_gbw_hz,
# and the resistor in series with it, mid_zero_factor over the second
# stage's gm, takes its right-half-plane zero into the left half.
proc quise::size::bias_mid_follower {targets corners} {
    dict with targets {}
    set points [bias_follower $targets $corners mid $dda_mid_v p $refs_follower_units $refs_p_device]
    set nominal [lindex [dict keys $corners] 0]
    set mirror_table [quise::predict::table $bias_mirror_device $nominal]
    set output_fingers [expr {2 * $refs_mid_output_units * $bias_mirror_fingers}]
    set output_id [expr {$refs_mid_output_units * $bias_unit_ua * 1e-6}]
    set output [quise::predict::lookup $mirror_table $bias_mirror_l_um [clamp_vds $dda_mid_v] $output_id \
        [expr {$output_fingers * [finger_width $mirror_table]}]]
    set gm1 [dict get $points $nominal pair gm_s]
    set miller_f [expr {$gm1 / (2.0 * acos(-1) * $refs_mid_gbw_hz)}]
    set zero_ohm [expr {$refs_mid_zero_factor / [dict get $output gm_s]}]
    set zero_l [format %.6g [quise::tables::resistor_length [quise::predict::resistor $bias_resistor $nominal] $zero_ohm]]
    return [dict create points $points output $output output_fingers $output_fingers output_id $output_id \
        miller_f $miller_f zero_ohm $zero_ohm zero_l $zero_l]
}

# Size the bias block
proc quise::size::eng_bias {spec source} {
    set targets [bias_targets $spec $source]
    set multiplier [multiplier $spec $source]
    set corners [dda_corners $targets [dict get $multiplier scales]]
    set nominal [lindex [dict keys $corners] 0]
    set running [bias_multiplier $targets $corners $multiplier]
    set divider [bias_divider $targets [dict get $corners $nominal vdd] $nominal]
    set ref [bias_follower $targets $corners ref [dict get $targets preamp_ref_v] p \
        [dict get $targets refs_follower_units] [dict get $targets refs_ref_device]]
    set hpref [bias_follower $targets $corners hpref [dict get $targets next_hpref_v] n \
        [dict get $targets refs_follower_units] [dict get $targets refs_n_device]]
    set mid [bias_mid_follower $targets $corners]
    quise::say [format "size: bias multiplier %.4g uA at %s, start-up %.3g pA running and %.3g nA dead at worst" \
        [expr {[dict get $multiplier nominal_id] * 1e6}] $nominal \
        [expr {[tcl::mathfunc::max {*}[lmap {corner point} $running {dict get $point running}]] * 1e12}] \
        [expr {[tcl::mathfunc::min {*}[lmap {corner point} $running {dict get $point dead}]] * 1e9}]]
    return [bias_report $targets $corners $multiplier $running $divider $ref $hpref $mid]
}

# Write the bias block's size report
proc quise::size::bias_report {targets corners multiplier running divider ref hpref mid} {
    dict with targets {}
    set nominal [lindex [dict keys $corners] 0]
    set vdd [dict get $corners $nominal vdd]
    set unit_id [expr {$bias_unit_ua * 1e-6}]
    set finger_id [expr {$finger_ua * 1e-6}]
    set pfet [quise::predict::table $bias_device $nominal]
    set mirror_table [quise::predict::table $bias_mirror_device $nominal]
    set source_table [quise::predict::table $bias_source_device $nominal]
    set mirror_w [expr {$bias_mirror_fingers * [finger_width $mirror_table]}]
    set source_finger_w [finger_width $source_table]
    set point [dict get $running $nominal]
    set vp [dict get $point vp]
    set vn [dict get $point vn]
    set source_diode [quise::predict::lookup $source_table $bias_source_l_um 0.9 $unit_id \
        [expr {$bias_source_fingers * $source_finger_w}]]
    set pr [expr {$vdd - [dict get $source_diode vgs_v]}]
    set result [dict create block eng_bias ports {ref cmref mid hpref pre_bias hp_bias dda_bias vdd vss} \
        corner $nominal band_low_hz $band_low_hz band_high_hz $band_high_hz input_devices {} \
        unit_ua $bias_unit_ua vp_v [format %.4g $vp] vn_v [format %.4g $vn] pr_v [format %.4g $pr] \
        multiplier_ua [format %.4g [expr {[dict get $multiplier nominal_id] * 1e6}]] \
        divider_ohm [format %.5g [dict get $divider total_ohm]] mid_load_pf $refs_mid_load_pf]
    dict for {name level} $levels {
        dict set result ${name}_v $level
    }

    # List the multiplier, its start-up and the outputs
    set devices {}
    set pair_l [dict get $multiplier pair_l]
    set small_w [dict get $multiplier multiplier_w]
    set wide_w [expr {$small_w * $bias_k}]
    set finger [finger_width $pfet]
    add_device MBA $bias_device {vp vp vdd vdd} $pair_l $small_w $unit_id [expr {$vdd - $vp}]
    add_device MBB $bias_device {vn vp sr sr} $pair_l $wide_w $unit_id [expr {$vdd - $unit_id * [dict get $multiplier r_multiplier] - $vn}]
    add_device MNA $bias_mirror_device {vp vn vss vss} $bias_mirror_l_um $mirror_w $unit_id $vp
    add_device MNB $bias_mirror_device {vn vn vss vss} $bias_mirror_l_um $mirror_w $unit_id $vn
    set startup_w [expr {$bias_startup_fingers * [finger_width [quise::predict::table $bias_startup_device $nominal]]}]
    add_device MSU $bias_startup_device {vn vn vp vp} $bias_startup_l_um $startup_w 0.0 0.0 \
        [list role switch on 0 vgs_v [format %.4g [expr {$vp - $vn}]]]
    add_device MNR $bias_mirror_device {pr vn vss vss} $bias_mirror_l_um $mirror_w $unit_id $pr
    add_device MPS $bias_source_device {pr pr vdd vdd} $bias_source_l_um [expr {$bias_source_fingers * $source_finger_w}] \
        $unit_id [expr {$vdd - $pr}]
    add_device MNP $bias_mirror_device {pre_bias vn vss vss} $bias_mirror_l_um $mirror_w $unit_id 0.7
    add_device MPD $bias_source_device {dda_bias pr vdd vdd} $bias_source_l_um [expr {$dda_fingers * $source_finger_w}] \
        [expr {$dda_fingers * $finger_id}] 1.2
    set hp_id [expr {$hp_ua * 1e-6}]
    set hn [dict get [quise::predict::lookup $mirror_table $bias_mirror_l_um 0.5 $finger_id \
        [expr {$bias_hp_fingers * $mirror_w}]] vgs_v]
    set hk [expr {$vdd - [dict get [quise::predict::lookup $source_table $bias_source_l_um 0.9 $hp_id $source_finger_w] vgs_v]}]
    add_device MPH $bias_source_device {hn pr vdd vdd} $bias_source_l_um $source_finger_w $finger_id [expr {$vdd - $hn}]
    add_device MNH $bias_mirror_device {hn hn vss vss} $bias_mirror_l_um [expr {$bias_hp_fingers * $mirror_w}] $finger_id $hn
    add_device MNK $bias_mirror_device {hk hn vss vss} $bias_mirror_l_um $mirror_w $hp_id $hk
    add_device MPK $bias_source_device {hk hk vdd vdd} $bias_source_l_um $source_finger_w $hp_id [expr {$vdd - $hk}]
    add_device MPO $bias_source_device {hp_bias hk vdd vdd} $bias_source_l_um $source_finger_w $hp_id 1.2
    foreach {name units} [list MBA [expr {round($small_w / $finger)}] MBB [expr {round($wide_w / $finger)}] \
            MNA $bias_mirror_fingers MNB $bias_mirror_fingers MSU $bias_startup_fingers MNR $bias_mirror_fingers \
            MPS $bias_source_fingers MNP $bias_mirror_fingers MPD $dda_fingers MPH 1 \
            MNH [expr {$bias_hp_fingers * $bias_mirror_fingers}] MNK $bias_mirror_fingers MPK 1 MPO 1] {
        dict set result $name.units $units
    }

    # List the followers
    bias_follower_devices MR ref tref [dict get $ref $nominal] p $refs_ref_device $targets $vdd $pr $vn
    bias_follower_devices MH hpref thpref [dict get $hpref $nominal] n $refs_n_device $targets $vdd $pr $vn
    bias_follower_devices MM mid tmid [dict get $mid points $nominal] p $refs_p_device $targets $vdd $pr $vn
    set output_fingers [dict get $mid output_fingers]
    set source_units [expr {$refs_mid_output_units * $bias_source_fingers}]
    add_device MM5 $bias_mirror_device {mid mmo vss vss} $bias_mirror_l_um [expr {$output_fingers * [finger_width $mirror_table]}] \
        [dict get $mid output_id] $dda_mid_v
    add_device MM6 $bias_source_device {mid pr vdd vdd} $bias_source_l_um [expr {$source_units * $source_finger_w}] \
        [dict get $mid output_id] [expr {$vdd - $dda_mid_v}]
    dict set result MM5.units $output_fingers
    dict set result MM6.units $source_units
    dict set result devices $devices
    dict set result cell_devices $devices
    dict set result instances {}

    # Name the branches an operating point prints and the nodes it starts from
    set mid_output [dict get $mid points $nominal]
    dict set result branches {MNB MNP MPD MPO MRT MHT MMT MM6}
    dict set result starts [list vp [format %.4g $vp] vn [format %.4g $vn] pr [format %.4g $pr] \
        tref $preamp_ref_v tmid $dda_mid_v thpref $next_hpref_v \
        mmt [format %.4g [dict get $mid_output source_v]] mma [format %.4g [dict get $mid_output diode_v]] \
        mmo [format %.4g [dict get $mid_output diode_v]] mz [format %.4g [dict get $mid_output diode_v]] \
        sr [format %.4g [expr {$vdd - $unit_id * [dict get $multiplier r_multiplier]}]]]

    # List the multiplier's resistor, the divider and the Miller resistor
    set resistors {RB}
    dict set result RB.model $bias_resistor
    dict set result RB.nets {vdd sr vss}
    dict set result RB.l [dict get $multiplier multiplier_length]
    dict set result RB.ohm [format %.5g [dict get $multiplier r_multiplier]]
    set table [quise::predict::resistor $refs_resistor $nominal]
    set above vdd
    set index [llength [dict keys $levels]]
    foreach {name length} [dict get $divider lengths] {
        set below [expr {$name eq "vss" ? "vss" : $name eq "cmref" ? "cmref" : "t$name"}]
        set resistor RD$index
        lappend resistors $resistor
        dict set result $resistor.model $refs_resistor
        dict set result $resistor.nets [list $above $below vss]
        dict set result $resistor.l $length
        dict set result $resistor.ohm [format %.5g [quise::tables::resistance $table $length]]
        set above $below
        incr index -1
    }
    lappend resistors RZ
    dict set result RZ.model $bias_resistor
    dict set result RZ.nets {mmo mz vss}
    dict set result RZ.l [dict get $mid zero_l]
    dict set result RZ.ohm [format %.5g [dict get $mid zero_ohm]]
    dict set result resistors $resistors

    # List the tap filters, the follower loads and the Miller capacitor
    lassign [mim_side $refs_filter_pf] filter_side filter_pf
    lassign [mim_side $refs_load_pf] load_side load_pf
    lassign [mim_side [expr {[dict get $mid miller_f] * 1e12}]] miller_side miller_pf
    add_mims [list CF0 {tref vss} $filter_side $filter_pf CF1 {cmref vss} $filter_side $filter_pf \
        CF2 {tmid vss} $filter_side $filter_pf CF3 {thpref vss} $filter_side $filter_pf \
        CR {ref vss} $load_side $load_pf CH {hpref vss} $load_side $load_pf CMC {mz mid} $miller_side $miller_pf]
    set gm1 [dict get $mid points $nominal pair gm_s]
    dict set result mid_unity_hz [format %.4g [expr {$gm1 / (2.0 * acos(-1) * $miller_pf * 1e-12)}]]

    # Record the corner predictions
    set fixed_ua [expr {$vdd / [dict get $divider total_ohm] * 1e6}]
    set scaled_units [expr {2.0 + 1.0 + double($dda_fingers) / $bias_source_fingers + 1.0 / $bias_source_fingers
        + 2.0 * $hp_ua / $bias_unit_ua + 3.0 * $refs_follower_units + $refs_mid_output_units}]
    dict set result scaled_units [format %.6g $scaled_units]
    foreach corner [dict keys $corners] {
        set scale [dict get $corners $corner scale]
        set point [dict get $running $corner]
        dict set result bias_scale.$corner [format %.4g $scale]
        dict set result supply_ua.$corner [format %.4g [expr {$scaled_units * $bias_unit_ua * $scale + $fixed_ua}]]
        dict set result startup_na.$corner [format %.3g [expr {[dict get $point running] * 1e9}]]
        dict set result startup_vsg_v.$corner [format %.3g [dict get $point running_vsg]]
        dict set result kick_na.$corner [format %.3g [expr {[dict get $point dead] * 1e9}]]
        foreach {name points} [list ref $ref hpref $hpref mid [dict get $mid points]] {
            dict set result ${name}_tail_vds_v.$corner [format %.3g [dict get $points $corner tail_vds]]
            dict set result ${name}_pair_vds_v.$corner [format %.3g [dict get $points $corner pair_vds]]
        }
    }
    return $result
}

# Add one follower's pair, mirror and tail to the report
#
# The pair's first device has its gate on the tap and the second on the
# output. In the two-stage follower of mid the second stage inverts, so the
# tap goes to the output side of the first stage instead.
proc quise::size::bias_follower_devices {prefix output tap point pair_type pair_device targets vdd pr vn} {
    upvar result result devices devices
    dict with targets {}
    set id [dict get $point id]
    set tail [string tolower $prefix]t
    set diode [string tolower $prefix]a
    set first [expr {$prefix eq "MM" ? "[string tolower $prefix]o" : $output}]
    set inputs [expr {$prefix eq "MM" ? [list $output $tap] : [list $tap $output]}]
    set source_v [dict get $point source_v]
    set diode_v [dict get $point diode_v]
    if {$pair_type eq "p"} {
        set load_device $bias_mirror_device
        set tail_device $bias_source_device
        set tail_l $bias_source_l_um
        set tail_units [expr {$refs_follower_units * $bias_source_fingers}]
        set tail_nets [list $tail pr vdd vdd]
        set rail vss
        set tail_vds [expr {$vdd - $source_v}]
    } else {
        set load_device $refs_p_device
        set tail_device $bias_mirror_device
        set tail_l $bias_mirror_l_um
        set tail_units [expr {$refs_follower_units * $bias_mirror_fingers}]
        set tail_nets [list $tail vn vss vss]
        set rail vdd
        set tail_vds $source_v
    }
    set finger [finger_width [quise::predict::table $pair_device [lindex [dict keys [quise::corners::all]] 0]]]
    set pair_body [expr {$pair_type eq "p" ? $tail : "vss"}]
    add_device ${prefix}T $tail_device $tail_nets $tail_l \
        [expr {$tail_units * [finger_width [quise::predict::table $tail_device [lindex [dict keys [quise::corners::all]] 0]]]}] \
        [expr {2.0 * $id}] $tail_vds {common_mode 1}
    add_device ${prefix}1 $pair_device [list $diode [lindex $inputs 0] $tail $pair_body] $refs_pair_l_um \
        [expr {$refs_pair_fingers * $finger}] $id [expr {abs($source_v - $diode_v)}]
    add_device ${prefix}2 $pair_device [list $first [lindex $inputs 1] $tail $pair_body] $refs_pair_l_um \
        [expr {$refs_pair_fingers * $finger}] $id [expr {abs($source_v - $diode_v)}]
    set load_w [finger_width [quise::predict::table $load_device [lindex [dict keys [quise::corners::all]] 0]]]
    add_device ${prefix}3 $load_device [list $diode $diode $rail $rail] $refs_load_l_um $load_w $id \
        [expr {abs($diode_v - ($rail eq "vdd" ? $vdd : 0.0))}]
    add_device ${prefix}4 $load_device [list $first $diode $rail $rail] $refs_load_l_um $load_w $id \
        [expr {abs($diode_v - ($rail eq "vdd" ? $vdd : 0.0))}]
    foreach {name units} [list ${prefix}T $tail_units ${prefix}1 $refs_pair_fingers ${prefix}2 $refs_pair_fingers \
            ${prefix}3 1 ${prefix}4 1] {
        dict set result $name.units $units
    }
}
