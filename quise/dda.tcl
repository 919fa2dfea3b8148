# Differential difference amplifier sizing

namespace eval quise::size {
    variable gain_levels {0 1}
}

# Read the gain settings as gain input level and G2
proc quise::size::gain_settings {spec source} {
    variable gain_levels
    set settings [spec_value $spec dda.g2 $source]
    if {[catch {dict size $settings} count] || [llength $settings] % 2} {
        quise::fail "$source: 'dda.g2' must pair each gain level with a G2, not '$settings'"
    }
    foreach {level g2} $settings {
        if {$level ni $gain_levels} {
            quise::fail "$source: gain level '$level' in 'dda.g2' is not one of [join $gain_levels {, }]"
        }
        if {![string is double -strict $g2] || $g2 <= 1} {
            quise::fail "$source: gain level $level in 'dda.g2' has G2 '$g2', not a number above 1"
        }
    }
    if {$count != [llength $gain_levels] || [llength $settings] != 2 * [llength $gain_levels]} {
        quise::fail "$source: 'dda.g2' must give each gain level [join $gain_levels {, }] once, not '$settings'"
    }
    set result {}
    foreach level $gain_levels {
        dict set result $level [dict get $settings $level]
    }
    if {[dict get $result 1] <= [dict get $result 0]} {
        quise::fail "$source: gain level 1 must give a higher G2 than level 0, not [dict get $result 1]\
            against [dict get $result 0]"
    }
    return $result
}

# Read and check the DDA targets
proc quise::size::dda_targets {spec source} {
    set targets [dict create source $source]
    foreach key {dda.pair_device dda.load_device dda.mirror_device dda.resistor dda.switch_device} {
        dict set targets [string map {dda. {}} $key] [spec_value $spec $key $source]
    }
    dict set targets logic_p_device [spec_value $spec switch.device $source]
    dict set targets logic_n_device [spec_value $spec switch.n_device $source]
    foreach key {dda.g2_window_db dda.gbw_hz dda.mim_spread dda.resistor_spread dda.loop_gain dda.loop_hz dda.margin_deg dda.gm_id_max dda.gm_id_margin dda.current_ua dda.hot_current_ua
            dda.noise_uv2 dda.mid_v dda.swing_low_v dda.swing_high_v dda.load_pf dda.input_pf dda.margin_v
            dda.unit_ua dda.tail_units dda.output_units dda.mirror_l_um dda.mirror_fingers
            dda.pair_l_min_um dda.pair_max_fingers dda.load_l_min_um dda.load_max_fingers dda.divider_share
            dda.switch_l_um dda.switch_w_um next.hpref_v preamp.g1_db band_low_hz band_high_hz} {
        dict set targets [string map {dda. {} next. {} preamp. {}} $key] [number $spec $key $source]
    }
    foreach key {dda.tail_units dda.output_units dda.mirror_fingers dda.pair_max_fingers dda.load_max_fingers} {
        if {![string is integer -strict [dict get $spec $key]]} {
            quise::fail "$source: '$key' must be a whole number, not '[dict get $spec $key]'"
        }
    }
    dict set targets g2 [gain_settings $spec $source]
    dict with targets {}
    if {$swing_low_v >= $mid_v || $swing_high_v <= $mid_v} {
        quise::fail "$source: the output swing $swing_low_v to $swing_high_v V must hold mid ($mid_v V)"
    }
    if {$divider_share >= 1} {
        quise::fail "$source: 'dda.divider_share' must be below 1, not $divider_share"
    }

    # Check the current plan against the branch budget
    set planned [expr {$unit_ua * (1 + 2 * $tail_units + $output_units)}]
    if {$planned > $current_ua * 1.0001} {
        quise::fail [format "%s: the DDA's diode, two tails of %d units and output of %d units draw %.4g uA,\
            over the %g uA of dda.current_ua" $source $tail_units $output_units $planned $current_ua]
    }
    dict set targets planned_ua $planned
    dict set targets swing_v [expr {max($swing_high_v - $mid_v, $mid_v - $swing_low_v)}]
    return $targets
}

# Predict one degenerated pair device at one corner
#
# Each pair sits in a p-well of its own on its tail, so that the two pairs
# see the same body effect and G2 stays a resistor ratio. For the
# differential signal the tail is still, so the source resistor takes the
# device to an effective transconductance of gm / (1 + (gm + gmb) R), and
# its noise reaches the gate as ((gm + gmb) / gm)^2 4kT R. The body sits
# only the resistor's drop below the source, so the tables' gmb holds.
proc quise::size::degenerated_at {table l w current resistance vds celsius low high} {
    set point [quise::predict::lookup $table $l [clamp_vds $vds] $current $w]
    set gm [dict get $point gm_s]
    set body [expr {1.0 + [dict get $point gmb_s] / $gm}]
    set effective [expr {$gm / (1.0 + $body * $gm * $resistance)}]
    set kt [expr {$::quise::boltzmann * ($celsius + 273.15)}]
    lassign [quise::predict::band_current $point $low $high] thermal flicker
    return [dict merge $point [dict create body $body id_a $current resistance $resistance \
        gm_eff_s $effective gm_eff_id [expr {$effective / $current}] \
        device_v2 [expr {($thermal + $flicker) / $gm ** 2}] \
        resistor_v2 [expr {$body ** 2 * 4.0 * $kt * $resistance * ($high - $low)}] \
        cgg_f [expr {$gm / (2.0 * acos(-1) * [dict get $point ft_hz])}]]]
}

# Give the bias scale, temperature and supply of every corner
proc quise::size::dda_corners {targets scales} {
    set result {}
    foreach corner [dict keys [quise::corners::all]] {
        dict set result $corner [dict create scale [dict get $scales $corner] \
            celsius [quise::tables::corner_setting $corner temperature] \
            vdd [quise::tables::corner_setting $corner vdd]]
    }
    return $result
}

# List the input pair candidates, quietest first
#
# Each length and finger count gets the source resistor that holds gm/ID at
# the limit at its worst corner. Candidates whose gate loads the high-pass
# node by more than input_pf are dropped, and the smaller gate area goes
# first among equally quiet ones.
proc quise::size::dda_pairs {targets corners vds} {
    dict with targets {}
    set nominal [lindex [dict keys $corners] 0]
    set id [expr {$tail_units * $unit_ua * 1e-6 / 2.0}]
    set finger [finger_width [quise::predict::table $pair_device $nominal]]
    set candidates {}
    foreach l [quise::tables::lengths [quise::predict::table $pair_device $nominal]] {
        if {$l < $pair_l_min_um} {
            continue
        }
        for {set fingers 1} {$fingers <= $pair_max_fingers} {incr fingers} {
            set candidate [dda_pair_candidate $targets $corners $l [expr {$fingers * $finger}] $id $vds]
            if {$candidate eq "" || [dict get $candidate cgg_pf] > $input_pf} {
                continue
            }
            dict set candidate fingers $fingers
            lappend candidates [list [format %.3e [dict get $candidate noise_v2]] [expr {$l * $fingers}] $candidate]
        }
    }
    if {[llength $candidates] == 0} {
        quise::fail "no pair from L $pair_l_min_um um up loads the high-pass node by $input_pf pF or less"
    }
    return [lmap entry [lsort -real -index 0 [lsort -real -index 1 $candidates]] {lindex $entry 2}]
}

# Predict one pair candidate at every corner
#
# The resistor holds gm/ID gm_id_margin under its limit, because ngspice
# reads the pair some 2 % above the tables at the cold corners, where the
# body sits the resistor's drop below the source.
proc quise::size::dda_pair_candidate {targets corners l w id vds} {
    dict with targets {}
    set gm_id_target [expr {$gm_id_max * (1.0 - $gm_id_margin)}]
    set nominal [lindex [dict keys $corners] 0]

    # Find the resistor length that holds gm/ID at the limit at every corner
    set length 1.0
    dict for {corner setting} $corners {
        set current [expr {$id * [dict get $setting scale]}]
        set point [degenerated_at [quise::predict::table $pair_device $corner] $l $w $current 0.0 $vds \
            [dict get $setting celsius] $band_low_hz $band_high_hz]
        set needed [expr {([dict get $point gm_id] / $gm_id_target - 1.0) / ([dict get $point body] * [dict get $point gm_s])}]
        if {$needed > 0} {
            set length [expr {max($length, [quise::tables::resistor_length [quise::predict::resistor $resistor $corner] $needed])}]
        }
    }
    set length [round_up $length 0.01]

    # Predict the pair with that resistor
    set points {}
    set worst_noise 0.0
    set worst_cgg 0.0
    dict for {corner setting} $corners {
        set resistance [quise::tables::resistance [quise::predict::resistor $resistor $corner] $length]
        set point [degenerated_at [quise::predict::table $pair_device $corner] $l $w \
            [expr {$id * [dict get $setting scale]}] $resistance $vds [dict get $setting celsius] $band_low_hz $band_high_hz]
        if {[dict get $point gm_eff_id] > $gm_id_target * 1.001} {
            return ""
        }
        dict set points $corner $point
        set worst_noise [expr {max($worst_noise, [dict get $point device_v2] + [dict get $point resistor_v2])}]
        set worst_cgg [expr {max($worst_cgg, [dict get $point cgg_f] * 1e12)}]
    }
    return [dict create l $l w $w id $id r_length $length points $points \
        noise_v2 $worst_noise cgg_pf $worst_cgg]
}

# Size the load mirror and the output device at one current density
#
# The load carries both pairs' halves, and the output device the output
# sink's current, so their finger counts stand in that ratio. The quietest
# load that leaves each pair its saturation voltage and margin at every
# corner wins.
proc quise::size::dda_load {targets corners pair} {
    dict with targets {}
    set nominal [lindex [dict keys $corners] 0]
    set table [quise::predict::table $load_device $nominal]
    set finger [finger_width $table]
    set load_id [expr {2.0 * [dict get $pair id]}]
    set output_id [expr {$output_units * $unit_ua * 1e-6}]
    set best {}
    set closest {}
    foreach l [quise::tables::lengths $table] {
        if {$l < $load_l_min_um} {
            continue
        }
        for {set fingers 1} {$fingers <= $load_max_fingers} {incr fingers} {
            set output_fingers [expr {$fingers * $output_id / $load_id}]
            if {abs($output_fingers - round($output_fingers)) > 1e-6 || round($output_fingers) < 1} {
                continue
            }
            set candidate [dda_load_candidate $targets $corners $pair $l [expr {$fingers * $finger}] \
                [expr {round($output_fingers) * $finger}]]
            dict set candidate fingers $fingers
            dict set candidate output_fingers [expr {int(round($output_fingers))}]
            if {$closest eq "" || [dict get $candidate room_v] > [dict get $closest room_v]} {
                set closest $candidate
            }
            if {[dict get $candidate room_v] < 0} {
                continue
            }
            if {$best eq "" || [dict get $candidate noise_v2] < [dict get $best noise_v2]} {
                set best $candidate
            }
        }
    }
    if {$best eq ""} {
        quise::fail [format "no %s load leaves the pairs their headroom; the best, L %g um with %d fingers,\
            is %.3g V short" $load_device [dict get $closest l] [dict get $closest fingers] [expr {-[dict get $closest room_v]}]]
    }
    return $best
}

# Predict one load candidate and the pairs' headroom under it at every corner
proc quise::size::dda_load_candidate {targets corners pair l w output_w} {
    dict with targets {}
    set load_id [expr {2.0 * [dict get $pair id]}]
    set output_id [expr {$output_units * $unit_ua * 1e-6}]
    set sink_w [expr {$output_units * $mirror_fingers * [finger_width [quise::predict::table $mirror_device \
        [lindex [dict keys $corners] 0]]]}]
    set points {}
    set worst_room 1e9
    set worst_noise 0.0
    dict for {corner setting} $corners {
        set scale [dict get $setting scale]
        set table [quise::predict::table $load_device $corner]
        set point [quise::predict::lookup $table $l 0.9 [expr {$load_id * $scale}] $w]
        set drain_v [expr {[dict get $setting vdd] - [dict get $point vgs_v]}]
        set pair_point [dict get $pair points $corner]
        set drop [expr {[dict get $pair_point vgs_v] + [dict get $pair_point id_a] * [dict get $pair_point resistance]}]
        set room {}
        foreach gate_v [list $hpref_v $mid_v] {
            lappend room [expr {$drain_v - ($gate_v - $drop) - [dict get $pair_point vdsat_v] - $margin_v}]
        }
        lassign [quise::predict::band_current $point $band_low_hz $band_high_hz] thermal flicker
        set noise [expr {2.0 * ($thermal + $flicker) / [dict get $pair_point gm_eff_s] ** 2}]
        set output [quise::predict::lookup $table $l [clamp_vds [expr {[dict get $setting vdd] - $mid_v}]] \
            [expr {$output_id * $scale}] $output_w]
        set sink [quise::predict::lookup [quise::predict::table $mirror_device $corner] $mirror_l_um \
            [clamp_vds $mid_v] [expr {$output_id * $scale}] $sink_w]
        dict set points $corner [dict create load $point output $output sink $sink drain_v $drain_v \
            pair_a_vds_v [expr {$drain_v - ($hpref_v - $drop)}] pair_b_vds_v [expr {$drain_v - ($mid_v - $drop)}] \
            noise_v2 $noise]
        set worst_room [tcl::mathfunc::min $worst_room {*}$room]
        set worst_noise [expr {max($worst_noise, $noise)}]
    }
    return [dict create l $l w $w output_w $output_w points $points room_v $worst_room noise_v2 $worst_noise]
}

# Check that the output stage swings from swing_low_v to swing_high_v
#
# At the top the output device also feeds the divider, and at the bottom
# the sink also takes the divider's current, each at its full swing.
proc quise::size::dda_swing {targets corners load divider_ohm} {
    dict with targets {}
    set output_id [expr {$output_units * $unit_ua * 1e-6}]
    set sink_w [expr {$output_units * $mirror_fingers * [finger_width [quise::predict::table $mirror_device \
        [lindex [dict keys $corners] 0]]]}]
    set result {}
    dict for {corner setting} $corners {
        set scale [dict get $setting scale]
        set peak [expr {$swing_v / $divider_ohm}]
        set top [quise::predict::lookup [quise::predict::table $load_device $corner] [dict get $load l] \
            [clamp_vds [expr {[dict get $setting vdd] - $swing_high_v}]] [expr {$output_id * $scale + $peak}] \
            [dict get $load output_w]]
        set bottom [quise::predict::lookup [quise::predict::table $mirror_device $corner] $mirror_l_um \
            [clamp_vds $swing_low_v] [expr {$output_id * $scale}] $sink_w]
        set top_room [expr {[dict get $setting vdd] - $swing_high_v - [dict get $top vdsat_v] - $margin_v}]
        set bottom_room [expr {$swing_low_v - [dict get $bottom vdsat_v] - $margin_v}]
        if {$top_room < 0 || $bottom_room < 0} {
            quise::fail [format "the output stage cannot swing from %g to %g V at %s: %.3g V to spare at the top\
                and %.3g V at the bottom" $swing_low_v $swing_high_v $corner $top_room $bottom_room]
        }
        if {$output_id * $scale <= $peak} {
            quise::fail [format "the output sink's %.3g uA at %s cannot take the divider's %.3g uA at full swing" \
                [expr {$output_id * $scale * 1e6}] $corner [expr {$peak * 1e6}]]
        }
        dict set result $corner [dict create top_room_v $top_room bottom_room_v $bottom_room sink $bottom]
    }
    return $result
}

# Cut the feedback divider into its sections, from out down to mid
#
# The divider's total is set by the share of the output sink's current
# that it may draw at full swing. The tap of the lower G2 sits above the
# tap of the higher one.
proc quise::size::dda_divider {targets} {
    dict with targets {}
    set nominal [lindex [dict keys [quise::corners::all]] 0]
    set table [quise::predict::resistor $resistor $nominal]
    set total [expr {$swing_v / ($divider_share * $output_units * $unit_ua * 1e-6)}]
    set low [dict get $g2 0]
    set high [dict get $g2 1]
    set parts [list [expr {$total * (1.0 - 1.0 / $low)}] [expr {$total * (1.0 / $low - 1.0 / $high)}] \
        [expr {$total / $high}]]
    set lengths [lmap part $parts {round_up [quise::tables::resistor_length $table $part] 0.01}]
    set ohms [lmap length $lengths {quise::tables::resistance $table $length}]
    return [dict create lengths $lengths ohms $ohms total_ohm [tcl::mathop::+ {*}$ohms]]
}

# Give G2 of each gain level from the divider at one corner
proc quise::size::dda_g2 {targets divider corner} {
    set table [quise::predict::resistor [dict get $targets resistor] $corner]
    lassign [lmap length [dict get $divider lengths] {quise::tables::resistance $table $length}] top middle bottom
    set total [expr {$top + $middle + $bottom}]
    return [dict create 0 [expr {$total / ($middle + $bottom)}] 1 [expr {$total / $bottom}]]
}

# Size the Miller capacitor and predict the loop of each gain setting
#
# GBW, read as the loop's crossover times G2 as the loop bench reads it, is
# held at the lower G2 at every corner with the MIM and the resistors at
# the top of their spreads, which no corner varies. High resistors lower
# the beta multiplier's current and raise the source resistors alike, so
# they divide the effective gm by their spread. The capacitor starts from
# gm_eff / (2 pi GBW) and shrinks until the crossover, pulled down by the
# second pole, meets the target. Half of it leaves with the tap, so the
# loop crosses unity near one frequency at both settings, and that half
# then loads out.
proc quise::size::dda_compensation {targets corners pair load divider} {
    dict with targets {}
    set pi [expr {acos(-1)}]
    set current [expr {1.0 + $resistor_spread}]
    set mim [expr {1.0 + $mim_spread}]
    set least 1e9
    dict for {corner setting} $corners {
        set least [expr {min($least, [dict get $pair points $corner gm_eff_s])}]
    }
    set half [expr {$least / (2.0 * $pi * $gbw_hz * $current * $mim) / 2.0}]
    for {set pass 0} {$pass < 20} {incr pass} {
        lassign [mim_side [expr {$half * 1e12}]] side half_pf
        set result [dict create side $side half_pf $half_pf]
        set shortfall 1.0
        dict for {corner setting} $corners {
            foreach level {0 1} {
                dict set result $corner $level [dda_loop $targets $pair $load $divider $corner $level $half_pf 1.0 1.0]
                set high [dda_loop $targets $pair $load $divider $corner $level $half_pf [expr {1.0 / $current}] $mim]
                set low [dda_loop $targets $pair $load $divider $corner $level $half_pf $current [expr {1.0 / $mim}]]
                dict set result $corner $level high $high
                dict set result $corner $level low $low
                if {$level == 0} {
                    set shortfall [expr {max($shortfall, $gbw_hz / [dict get $high gbw_hz])}]
                }
            }
        }
        if {$shortfall <= 1.0} {
            return $result
        }
        set half [expr {$half / $shortfall / 1.001}]
    }
    quise::fail "the Miller capacitor did not settle on a GBW of $gbw_hz Hz"
}

# Predict the DDA's loop at one corner and gain level
#
# The open-loop gain is that of the first stage into the mirror's output,
# where each degenerated pair device adds gds / (1 + (gm + gmb) R), and of MO into
# its own and the sink's conductance and the resistor string. A spread of
# the passives scales every current, and with it the gms and the
# conductances, by current, so the gains stay, and the MIM by mim. The
# second pole is that of MO into its load and the Miller capacitor in
# series with the node of its gate, and the right-half-plane zero lies at
# MO's gm over the capacitor. Below the second pole the first stage drives
# Cc (1 + 1 / A2) + C_gate / A2 + (C_load + Cc) / (gm_MO R1), because MO's
# gain A2 is finite, which takes some 10 % off gm_eff / (2 pi Cc).
proc quise::size::dda_loop {targets pair load divider corner level half_pf current mim} {
    dict with targets {}
    set pi [expr {acos(-1)}]
    set point [dict get $pair points $corner]
    set gm_eff [expr {[dict get $point gm_eff_s] * $current}]
    set pair_g [expr {[dict get $point gds_s] / (1.0 + [dict get $point body] * [dict get $point gm_s] * [dict get $point resistance])}]
    set mirror [dict get $load points $corner load]
    set output [dict get $load points $corner output]
    set sink [dict get $load points $corner sink]
    set gm_output [dict get $output gm_s]
    set table [quise::predict::resistor $resistor $corner]
    set string_ohm [tcl::mathop::+ {*}[lmap length [dict get $divider lengths] {quise::tables::resistance $table $length}]]
    set first [expr {[dict get $point gm_eff_s] / ([dict get $mirror gds_s] + 2.0 * $pair_g)}]
    set second [expr {$gm_output / ([dict get $output gds_s] + [dict get $sink gds_s] + 1.0 / $string_ohm)}]
    set g2 [dict get [dda_g2 $targets $divider $corner] $level]

    # Place the poles and the zero
    set halves [expr {$level == 0 ? 2 : 1}]
    set cc [expr {$halves * $half_pf * 1e-12 * $mim}]
    set load_f [expr {($load_pf + (2 - $halves) * $half_pf * $mim) * 1e-12}]
    set gate_f [expr {$gm_output / (2.0 * $pi * [dict get $output ft_hz])}]
    set miller [expr {$cc * (1.0 + 1.0 / $second) + $gate_f / $second + ($load_f + $cc) * $gm_eff / ($gm_output * $current * $first)}]
    set ideal [expr {$gm_eff / (2.0 * $pi * $miller)}]
    set pole [expr {$gm_output * $current * $cc / ($gate_f * $load_f + $cc * ($gate_f + $load_f)) / (2.0 * $pi)}]
    set zero [expr {$gm_output * $current / (2.0 * $pi * $cc)}]

    # Find the crossover, where the pole and the zero bend the integrator
    set unity [expr {$ideal / $g2}]
    for {set pass 0} {$pass < 50} {incr pass} {
        set next [expr {$ideal / $g2 * sqrt(1.0 + ($unity / $zero) ** 2) / sqrt(1.0 + ($unity / $pole) ** 2)}]
        if {abs($next / $unity - 1.0) < 1e-9} {
            break
        }
        set unity $next
    }
    set open [expr {$first * $second}]
    set dominant [expr {$ideal / $open}]
    set loop_1k [expr {$open / $g2 / sqrt(1.0 + ($loop_hz / $dominant) ** 2)}]
    return [dict create gbw_hz [expr {$unity * $g2}] unity_hz $unity pole_hz $pole zero_hz $zero g2 $g2 \
        margin_deg [expr {90.0 - (atan($unity / $pole) + atan($unity / $zero)) * 180.0 / $pi}] \
        open_db [expr {20.0 * log10($open)}] loop_1k_db [expr {20.0 * log10($loop_1k)}]]
}

# Predict the noise at the DDA input at the lower gain setting
#
# Both pairs' devices and source resistors count alike, the load's drain
# noise is referred through the effective gm, and the divider adds the
# thermal noise of its two arms in parallel at the tap.
proc quise::size::dda_noise {targets corners pair load divider} {
    dict with targets {}
    set g1 [expr {pow(10.0, $g1_db / 20.0)}]
    set result {}
    dict for {corner setting} $corners {
        set point [dict get $pair points $corner]
        set pairs [expr {4.0 * ([dict get $point device_v2] + [dict get $point resistor_v2])}]
        set loads [dict get $load points $corner noise_v2]
        set table [quise::predict::resistor $resistor $corner]
        lassign [lmap length [dict get $divider lengths] {quise::tables::resistance $table $length}] top middle bottom
        set tap [expr {$top * ($middle + $bottom) / ($top + $middle + $bottom)}]
        set kt [expr {$::quise::boltzmann * ([dict get $setting celsius] + 273.15)}]
        set divider_v2 [expr {4.0 * $kt * $tap * ($band_high_hz - $band_low_hz)}]
        set total [expr {$pairs + $loads + $divider_v2}]
        dict set result $corner [dict create pairs_v2 $pairs load_v2 $loads divider_v2 $divider_v2 \
            total_v2 $total referred_uv2 [expr {$total / $g1 ** 2 * 1e12}]]
    }
    return $result
}

# Add the switches of the gain tap and their inverter
#
# Each tap switch and the Miller switch is a low-threshold PMOS with its
# well on its source, so that it conducts at the 0.90 V of the taps and at
# the first stage's output at every corner. At the higher G2 the loose half
# of the Miller capacitor is held on vss by an NMOS. Held on out instead,
# its plate would swing up to 0.36 V above the Miller switch's well at
# ss, -20 C, and the junction's current into the first stage's output
# raised the distortion from 0.05 % to 0.63 % in ngspice.
proc quise::size::dda_switches {targets y_v} {
    upvar result result devices devices
    dict with targets {}
    set logic_v [quise::tables::corner_setting [lindex [dict keys [quise::corners::all]] 0] vdd]
    foreach {name type nets on vgs} [list \
            MG10 $switch_device {fb gain t10 t10} 1 $mid_v MG20 $switch_device {fb gain_n t20 t20} 0 0 \
            MCON $switch_device {mc gain y y} 1 $y_v MCOFF $logic_n_device {mc gain vss vss} 0 0] {
        add_device $name $type $nets $switch_l_um $switch_w_um 0.0 0.0 \
            [list role switch on $on vgs_v [format %.4g $vgs]]
        dict set result $name.units 1
    }
    add_device MGIN $logic_n_device {gain_n gain vss vss} $switch_l_um $switch_w_um 0.0 0.0 \
        [list role logic on 0 vgs_v 0]
    add_device MGIP $logic_p_device {gain_n gain vdd vdd} $switch_l_um $switch_w_um 0.0 0.0 \
        [list role logic on 1 vgs_v $logic_v]
    dict set result MGIN.units 1
    dict set result MGIP.units 1
}

# Size the DDA
#
# The input pairs are tried quietest first. Each is sized at a guessed
# drain voltage and again at the one that its load leaves it, and the
# first whose loop keeps its gain at the test frequency is taken. Then
# come the output stage's check, the noise and every corner's targets.
proc quise::size::eng_dda {spec source} {
    set targets [dda_targets $spec $source]
    set multiplier [multiplier $spec $source]
    set corners [dda_corners $targets [dict get $multiplier scales]]
    set divider [dda_divider $targets]
    set design ""
    foreach candidate [dda_pairs $targets $corners 0.5] {
        set design [dda_design $targets $corners $candidate $divider]
        if {$design eq ""} {
            continue
        }
        lassign [dda_least_loop [dict get $design compensation] $corners] least corner level case
        if {$least >= 20.0 * log10([dict get $targets loop_gain])} {
            break
        }
        quise::say [format "size: DDA pairs L %g um, W %g um leave %.3g dB of loop gain at %s (gain level %d, passives %s)" \
            [dict get $candidate l] [dict get $candidate w] $least $corner $level $case]
    }
    if {$design eq ""} {
        quise::fail "no DDA pair leaves its load the headroom it needs"
    }
    dict with design {}
    quise::say [format "size: DDA pairs L %g um, W %g um, source resistors %g um of %s, gate %.3g pF;\
        load L %g um, W %g um" [dict get $pair l] [dict get $pair w] [dict get $pair r_length] \
        [dict get $targets resistor] [dict get $pair cgg_pf] [dict get $load l] [dict get $load w]]
    set swing [dda_swing $targets $corners $load [dict get $divider total_ohm]]
    set noise [dda_noise $targets $corners $pair $load $divider]
    dda_check $targets $corners $compensation $noise
    return [dda_report $targets $corners $pair $load $divider $swing $compensation $noise $multiplier]
}

# Size the load and the Miller capacitor around one pair candidate
#
# The pair is predicted again at the drain voltage that the load leaves
# it. A candidate that then loses its gm/ID or its headroom gives nothing.
proc quise::size::dda_design {targets corners candidate divider} {
    set nominal [lindex [dict keys $corners] 0]
    set load [dda_load $targets $corners $candidate]
    set vds [clamp_vds [dict get $load points $nominal pair_a_vds_v]]
    set pair [dda_pair_candidate $targets $corners [dict get $candidate l] [dict get $candidate w] \
        [dict get $candidate id] $vds]
    if {$pair eq ""} {
        return ""
    }
    dict set pair fingers [dict get $candidate fingers]
    set fingers [dict get $load fingers]
    set output_fingers [dict get $load output_fingers]
    set load [dda_load_candidate $targets $corners $pair [dict get $load l] [dict get $load w] [dict get $load output_w]]
    if {[dict get $load room_v] < 0} {
        return ""
    }
    dict set load fingers $fingers
    dict set load output_fingers $output_fingers
    return [dict create pair $pair load $load compensation [dda_compensation $targets $corners $pair $load $divider]]
}

# Find the least loop gain at the test frequency
#
# Both settings count with the passives nominal, and the 40 dB setting also
# with them high, where GBW is held.
proc quise::size::dda_least_loop {compensation corners} {
    set least {}
    dict for {corner setting} $corners {
        foreach level {0 1} {
            set cases [list nominal [dict get $compensation $corner $level]]
            if {$level == 0} {
                lappend cases high [dict get $compensation $corner $level high]
            }
            foreach {case loop} $cases {
                set value [dict get $loop loop_1k_db]
                if {$least eq "" || $value < [lindex $least 0]} {
                    set least [list $value $corner $level $case]
                }
            }
        }
    }
    return $least
}

# Hold every corner to the loop, gain, current and noise targets
#
# The margin is held with the passives nominal and low, and GBW and the
# loop gain with them nominal and high, the loop gain with them high at the
# 40 dB setting only.
proc quise::size::dda_check {targets corners compensation noise} {
    dict with targets {}
    set cases {nominal "" low " with the passives low" high " with the passives high"}
    dict for {corner setting} $corners {
        foreach level {0 1} {
            set loops [dict create nominal [dict get $compensation $corner $level] \
                low [dict get $compensation $corner $level low] high [dict get $compensation $corner $level high]]
            foreach case {nominal low} {
                set loop [dict get $loops $case]
                if {[dict get $loop margin_deg] < $margin_deg} {
                    quise::fail [format "the DDA loop has %.3g degrees of margin at %s%s with G2 = %g, under %g" \
                        [dict get $loop margin_deg] $corner [dict get $cases $case] [dict get $g2 $level] $margin_deg]
                }
            }
            foreach case {nominal high} {
                set loop [dict get $loops $case]
                if {($level == 0 || $case eq "nominal") && [dict get $loop loop_1k_db] < 20.0 * log10($loop_gain)} {
                    quise::fail [format "the DDA's loop gain at %g Hz is %.3g dB at %s%s with G2 = %g, under %g" \
                        $loop_hz [dict get $loop loop_1k_db] $corner [dict get $cases $case] [dict get $g2 $level] \
                        $loop_gain]
                }
                if {$level == 0 && [dict get $loop gbw_hz] < $gbw_hz * 0.9999} {
                    quise::fail [format "the DDA's GBW is %.4g Hz at %s%s, under %g Hz" \
                        [dict get $loop gbw_hz] $corner [dict get $cases $case] $gbw_hz]
                }
            }
            set loop [dict get $loops nominal]
            set error_db [expr {20.0 * log10([dict get $loop g2] / [dict get $g2 $level])}]
            if {abs($error_db) > $g2_window_db} {
                quise::fail [format "the divider gives G2 = %.4g at %s, %.3g dB from %g" \
                    [dict get $loop g2] $corner $error_db [dict get $g2 $level]]
            }
        }
        set current [expr {$planned_ua * [dict get $setting scale]}]
        if {$current > $hot_current_ua * 1.0001} {
            quise::fail [format "the DDA draws %.3g uA at %s, over the %g uA of dda.hot_current_ua" \
                $current $corner $hot_current_ua]
        }
        if {[dict get $noise $corner referred_uv2] > $noise_uv2} {
            quise::fail [format "the DDA gives %.3g uV^2 at the front-end input at %s, over its %g uV^2 share" \
                [dict get $noise $corner referred_uv2] $corner $noise_uv2]
        }
    }
}

# Write the DDA's size report
proc quise::size::dda_report {targets corners pair load divider swing compensation noise multiplier} {
    dict with targets {}
    set nominal [lindex [dict keys $corners] 0]
    set unit_id [expr {$unit_ua * 1e-6}]
    set id [dict get $pair id]
    set pair_point [dict get $pair points $nominal]
    set load_point [dict get $load points $nominal]
    set mirror_w [expr {$mirror_fingers * [finger_width [quise::predict::table $mirror_device $nominal]]}]
    set vdd [dict get $corners $nominal vdd]
    set drain_v [dict get $load_point drain_v]
    set drop [expr {[dict get $pair_point vgs_v] + $id * [dict get $pair_point resistance]}]
    set result [dict create block eng_dda ports {hpp hpn out mid gain ibias vdd vss} corner $nominal \
        band_low_hz $band_low_hz band_high_hz $band_high_hz input_devices {MA1 MA2 MB1 MB2} \
        hpref_v $hpref_v mid_v $mid_v load_pf $load_pf g1 [format %.6g [expr {pow(10.0, $g1_db / 20.0)}]] \
        levels {0 1} unit_ua $unit_ua tail_ua [format %.6g [expr {$tail_units * $unit_ua}]] \
        x_v [format %.4g $drain_v] y_v [format %.4g $drain_v] \
        ta_v [format %.4g [expr {$hpref_v - $drop}]] tb_v [format %.4g [expr {$mid_v - $drop}]] \
        sa_v [format %.4g [expr {$hpref_v - [dict get $pair_point vgs_v]}]] \
        sb_v [format %.4g [expr {$mid_v - [dict get $pair_point vgs_v]}]] \
        pair_gm_eff_id [format %.4g [dict get $pair_point gm_eff_id]] pair_gm_id [format %.4g [dict get $pair_point gm_id]] \
        pair_cgg_pf [format %.4g [dict get $pair cgg_pf]]]
    foreach level {0 1} {
        dict set result g2.$level [format %.6g [dict get $g2 $level]]
    }

    # List the FETs
    set devices {}
    set sink_extra [list degeneration [list $resistor [dict get $pair r_length]]]
    add_device MD $mirror_device {ibias ibias vss vss} $mirror_l_um $mirror_w $unit_id \
        [dict get [quise::predict::lookup [quise::predict::table $mirror_device $nominal] $mirror_l_um 0.5 $unit_id $mirror_w] vgs_v] \
        {common_mode 1}
    foreach {name nets gate_v} {MTA {ta ibias vss vss} hpref_v MTB {tb ibias vss vss} mid_v} {
        add_device $name $mirror_device $nets $mirror_l_um [expr {$tail_units * $mirror_w}] [expr {2.0 * $id}] \
            [expr {[set $gate_v] - $drop}] {common_mode 1}
    }
    foreach {name nets gate_v} {MA1 {y hpp sa1 ta} hpref_v MA2 {x hpn sa2 ta} hpref_v
            MB1 {x fb sb1 tb} mid_v MB2 {y mid sb2 tb} mid_v} {
        add_device $name $pair_device $nets [dict get $pair l] [dict get $pair w] $id \
            [expr {$drain_v - ([set $gate_v] - [dict get $pair_point vgs_v])}] $sink_extra
    }
    foreach name {ML1 ML2} nets {{x x vdd vdd} {y x vdd vdd}} {
        add_device $name $load_device $nets [dict get $load l] [dict get $load w] [expr {2.0 * $id}] \
            [expr {$vdd - $drain_v}]
    }
    set output_id [expr {$output_units * $unit_id}]
    add_device MO $load_device {out y vdd vdd} [dict get $load l] [dict get $load output_w] $output_id \
        [expr {$vdd - $mid_v}] {after_gain 1}
    add_device MS $mirror_device {out ibias vss vss} $mirror_l_um [expr {$output_units * $mirror_w}] $output_id \
        $mid_v {after_gain 1}
    foreach {name units} [list MD $mirror_fingers MTA [expr {$tail_units * $mirror_fingers}] \
            MTB [expr {$tail_units * $mirror_fingers}] MS [expr {$output_units * $mirror_fingers}] \
            MA1 [dict get $pair fingers] MA2 [dict get $pair fingers] MB1 [dict get $pair fingers] \
            MB2 [dict get $pair fingers] ML1 [dict get $load fingers] ML2 [dict get $load fingers] \
            MO [dict get $load output_fingers]] {
        dict set result $name.units $units
    }
    dda_switches $targets $drain_v
    dict set result devices $devices
    dict set result cell_devices $devices
    dict set result instances {}

    # List the source resistors and the divider
    set resistors {}
    set table [quise::predict::resistor $resistor $nominal]
    foreach {name nets length} [list RA1 {sa1 ta vss} [dict get $pair r_length] RA2 {sa2 ta vss} [dict get $pair r_length] \
            RB1 {sb1 tb vss} [dict get $pair r_length] RB2 {sb2 tb vss} [dict get $pair r_length] \
            RT {out t10 vss} [lindex [dict get $divider lengths] 0] RM {t10 t20 vss} [lindex [dict get $divider lengths] 1] \
            RBT {t20 mid vss} [lindex [dict get $divider lengths] 2]] {
        lappend resistors $name
        dict set result $name.model $resistor
        dict set result $name.nets $nets
        dict set result $name.l [format %.6g $length]
        dict set result $name.ohm [format %.5g [quise::tables::resistance $table $length]]
    }
    dict set result resistors $resistors

    # List the Miller capacitor's halves, top plate first
    set capacitors {}
    foreach {name nets} {CC1 {y out} CC2 {mc out}} {
        lappend capacitors $name
        dict set result $name.model cap_mim_m3_1
        dict set result $name.nets $nets
        dict set result $name.w [format %.6g [dict get $compensation side]]
        dict set result $name.l [format %.6g [dict get $compensation side]]
        dict set result $name.pf [format %.4g [dict get $compensation half_pf]]
    }
    dict set result capacitors $capacitors

    # Record the corner predictions
    dict for {corner setting} $corners {
        dict set result bias_scale.$corner [format %.4g [dict get $setting scale]]
        dict set result current_ua.$corner [format %.4g [expr {$planned_ua * [dict get $setting scale]}]]
        dict set result gm_eff_id.$corner [format %.4g [dict get $pair points $corner gm_eff_id]]
        dict set result pair_a_vds_v.$corner [format %.3g [dict get $load points $corner pair_a_vds_v]]
        dict set result pair_b_vds_v.$corner [format %.3g [dict get $load points $corner pair_b_vds_v]]
        dict set result top_room_v.$corner [format %.3g [dict get $swing $corner top_room_v]]
        dict set result bottom_room_v.$corner [format %.3g [dict get $swing $corner bottom_room_v]]
        foreach level {0 1} {
            set loop [dict get $compensation $corner $level]
            foreach key {gbw_hz unity_hz margin_deg loop_1k_db open_db} {
                dict set result $key.$corner.$level [format %.4g [dict get $loop $key]]
            }
            dict set result gbw_high_hz.$corner.$level [format %.4g [dict get $loop high gbw_hz]]
            dict set result loop_1k_high_db.$corner.$level [format %.4g [dict get $loop high loop_1k_db]]
            dict set result margin_low_deg.$corner.$level [format %.4g [dict get $loop low margin_deg]]
        }
        dict set result noise_uv2.$corner [format %.4g [dict get $noise $corner referred_uv2]]
        dict set result input_noise_uv2.$corner [format %.4g [expr {[dict get $noise $corner total_v2] * 1e12}]]
    }
    return $result
}
