# Device sizing

namespace eval quise::size {}

proc quise::size::spec_path {block} {
    switch -- $block {
        eng_pair - eng_preamp - eng_hpcore - eng_dda - eng_bias - eng_frontend { set name eng_frontend }
        default { quise::fail "no sizing for block '$block'" }
    }
    return [file join $::quise::root spec $name.tcl]
}

proc quise::size::spec_value {spec key source} {
    if {![dict exists $spec $key]} {
        quise::fail "$source has no entry '$key'"
    }
    return [dict get $spec $key]
}

proc quise::size::number {spec key source} {
    set value [quise::size::spec_value $spec $key $source]
    if {![string is double -strict $value] || $value <= 0} {
        quise::fail "$source: '$key' must be a positive number, not '$value'"
    }
    return $value
}

# Read the Pelgrom threshold coefficient from the kit's mismatch parameters
proc quise::size::avt_mv_um {device} {
    set path [file join [quise::kit_root] libs.tech combined continuous models_global.spice]
    set name sw_mm_vth0_sky130_fd_pr__$device
    foreach line [split [quise::read_file $path] \n] {
        if {[regexp "^\\+?\\s*$name\\s*=\\s*(\[-+0-9.eE\]+)" $line -> value]} {
            return [expr {$value * 1000.0}]
        }
    }
    quise::fail "$path has no mismatch parameter $name"
}

# Arrange the fingers of one device into an ABBA array of equal units
#
# The cost is the outline of the array with its ring of dummy units, from a
# rough pitch of one finger and one unit row.
proc quise::size::arrange {fingers l finger_w max_rows} {
    set best {}
    foreach unit_fingers {2 4 6 8} {
        for {set rows 2} {$rows <= $max_rows} {incr rows 2} {
            set groups [expr {int(ceil(double($fingers) / ($rows * 2 * $unit_fingers)))}]
            set columns [expr {4 * $groups}]
            set units [expr {$rows * $columns / 2}]
            set total [expr {$units * $unit_fingers}]
            set width [expr {($columns + 2) * ($unit_fingers * ($l + 0.7) + 1.5)}]
            set height [expr {($rows + 2) * ($finger_w + 2.5)}]
            set outline [expr {$width * $height * (1.0 + 0.1 * abs(log($width / $height)))}]
            set candidate [list $outline $total $unit_fingers $rows $columns $units]
            if {$best eq "" || $outline < [lindex $best 0] * 0.999} {
                set best $candidate
            }
        }
    }
    lassign $best outline total unit_fingers rows columns units
    return [dict create fingers $total unit_fingers $unit_fingers rows $rows columns $columns units $units \
        dummy_units [expr {($rows + 2) * ($columns + 2) - $rows * $columns}]]
}

# Predict the pair at one width, both devices alike
proc quise::size::pair_at {pair w corner} {
    dict with pair {}
    set size [dict create devices {M1 M2} input_devices {M1 M2} band_low_hz $low band_high_hz $high]
    foreach {name nets} {M1 {dp inp tail vdd} M2 {dn inn tail vdd}} {
        dict set size $name.type $device
        dict set size $name.nets $nets
        dict set size $name.l $l
        dict set size $name.w $w
        dict set size $name.id_ua [format %.6g [expr {$id * 1e6}]]
        dict set size $name.vds_v $vds
    }
    return [list $size [quise::predict::block $size sizing $corner]]
}

# Find the narrowest pair that meets the noise share at every corner
#
# The noise falls as W grows at a fixed L and current, so bisect on log W.
proc quise::size::noise_width {pair corners w_start} {
    set w_low $w_start
    set worst [quise::size::worst_noise $pair $w_low $corners]
    if {[lindex $worst 1] <= [dict get $pair share]} {
        return $w_low
    }
    set w_high $w_low
    set density_floor 1e-12
    while {[lindex [quise::size::worst_noise $pair $w_high $corners] 1] > [dict get $pair share]} {
        set w_high [expr {$w_high * 2.0}]
        if {[dict get $pair id] / $w_high < $density_floor} {
            return ""
        }
    }
    for {set step 0} {$step < 40 && $w_high / $w_low > 1.0001} {incr step} {
        set w_middle [expr {sqrt($w_low * $w_high)}]
        if {[lindex [quise::size::worst_noise $pair $w_middle $corners] 1] > [dict get $pair share]} {
            set w_low $w_middle
        } else {
            set w_high $w_middle
        }
    }
    return $w_high
}

proc quise::size::worst_noise {pair w corners} {
    set noises {}
    foreach corner $corners {
        lappend noises $corner [dict get [lindex [quise::size::pair_at $pair $w $corner] 1] noise_v2]
    }
    return [quise::size::largest $noises]
}

# Pick the name with the largest value from a name-value list
proc quise::size::largest {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2 != 0} {
        quise::fail "cannot pick the largest of '$pairs'"
    }
    set worst {}
    foreach {name value} $pairs {
        if {![string is double -strict $value]} {
            quise::fail "value '$value' of $name is not a number"
        }
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# Size the input pair from the tables
#
# W is the largest of three widths: the one that keeps the inversion
# coefficient at or below its limit at every corner, the one that gives the
# offset budget its gate area, and the one that meets the noise share at the
# worst corner. The length with the smallest gate area wins.
proc quise::size::eng_pair {spec source} {
    set device [quise::size::spec_value $spec pair.device $source]
    set tail_ua [quise::size::number $spec pair.tail_ua $source]
    set share_uv2 [quise::size::number $spec pair.noise_uv2 $source]
    set ic_max [quise::size::number $spec pair.ic_max $source]
    set vds [quise::size::number $spec pair.vsd_v $source]
    set finger_w [quise::size::number $spec pair.finger_w_um $source]
    set l_min [quise::size::number $spec pair.l_min_um $source]
    set offset [quise::size::number $spec pair.offset_3sigma_mv $source]
    set max_rows [quise::size::number $spec pair.max_rows $source]
    set low [quise::size::number $spec band_low_hz $source]
    set high [quise::size::number $spec band_high_hz $source]
    if {$low >= $high} {
        quise::fail "$source: band_low_hz must lie below band_high_hz"
    }
    set id [expr {$tail_ua * 1e-6 / 2.0}]
    set corners [dict keys [quise::corners::all]]

    # Set the gate area from the offset budget
    set avt [quise::size::avt_mv_um $device]
    set area_min [expr {pow(3.0 * sqrt(2.0) * $avt / $offset, 2)}]

    # Try each table length and keep the smallest gate area
    set nominal [quise::tables::load $device [lindex $corners 0]]
    set pair [dict create device $device id $id vds $vds low $low high $high share [expr {$share_uv2 * 1e-12}]]
    set best {}
    foreach l [quise::tables::lengths $nominal] {
        if {$l < $l_min} {
            continue
        }
        dict set pair l $l
        set w_inversion 0.0
        foreach corner $corners {
            set table [quise::tables::load $device $corner]
            set limit [expr {$id / ($ic_max * [quise::predict::specific_current $table $l $vds])}]
            set w_inversion [expr {max($w_inversion, $limit)}]
        }
        set w_offset [expr {$area_min / $l}]
        set w_noise [quise::size::noise_width $pair $corners [expr {max($w_inversion, $w_offset)}]]
        if {$w_noise eq ""} {
            quise::say "size: L $l um cannot meet the noise share at $tail_ua uA"
            continue
        }
        set w [expr {max($w_inversion, $w_offset, $w_noise)}]
        set area [expr {$w * $l}]
        set setter [expr {$w == $w_noise && $w_noise > max($w_inversion, $w_offset) ? "noise"
            : $w == $w_offset ? "offset" : "inversion"}]
        quise::say [format "size: L %g um needs W %.4g um for inversion, %.4g um for offset, %.4g um for noise" \
            $l $w_inversion $w_offset $w_noise]
        if {$best eq "" || $area < [dict get $best area] * 0.999} {
            set best [dict create l $l w $w area $area setter $setter \
                w_inversion $w_inversion w_offset $w_offset w_noise $w_noise]
        }
    }
    if {$best eq ""} {
        quise::fail "no table length of $device from $l_min um up meets the pair's noise share of $share_uv2 uV^2"
    }

    # Round to whole units
    set l [dict get $best l]
    dict set pair l $l
    set fingers [expr {int(ceil([dict get $best w] / $finger_w - 1e-9))}]
    set layout [quise::size::arrange $fingers $l $finger_w $max_rows]
    set w_total [expr {[dict get $layout fingers] * $finger_w}]

    # Predict the sized pair at every corner
    set result [dict merge [dict create block eng_pair device sky130_fd_pr__$device \
        l $l finger_w $finger_w w_total $w_total] $layout \
        [dict create ports {inp inn dp dn tail vdd vss} set_by [dict get $best setter] \
            w_inversion_um [format %.4g [dict get $best w_inversion]] \
            w_offset_um [format %.4g [dict get $best w_offset]] \
            w_noise_um [format %.4g [dict get $best w_noise]]]]
    set noises {}
    set ic_worst 0.0
    foreach corner $corners {
        lassign [quise::size::pair_at $pair $w_total $corner] devices prediction
        set point [dict get $prediction devices M1]
        set noise_uv2 [expr {[dict get $prediction noise_v2] * 1e12}]
        if {$corner eq [lindex $corners 0]} {
            set result [dict merge $result $devices]
            dict set result corner $corner
            dict set result id_ua [format %.4g [expr {$id * 1e6}]]
            dict set result vsg_v [format %.4g [dict get $point vgs_v]]
            dict set result gm_id [format %.4g [dict get $point gm_id]]
            dict set result gm_us [format %.4g [expr {[dict get $point gm_s] * 1e6}]]
        }
        dict set result noise_uv2.$corner [format %.4g $noise_uv2]
        dict set result flicker_uv2.$corner [format %.4g [expr {2.0 * [dict get $point flicker_v2] * 1e12}]]
        lappend noises $corner $noise_uv2
        set ic_worst [expr {max($ic_worst, [dict get $point ic])}]
    }
    lassign [quise::size::largest $noises] worst_corner worst_uv2
    if {$worst_uv2 > $share_uv2} {
        quise::fail "pair noise [format %.4g $worst_uv2] uV^2 at $worst_corner exceeds its share of $share_uv2 uV^2"
    }
    if {$ic_worst > $ic_max * 1.0001} {
        quise::fail "pair inversion coefficient [format %.3g $ic_worst] exceeds its limit of $ic_max"
    }
    set sigma [expr {sqrt(2.0) * $avt / sqrt($w_total * $l)}]
    return [dict merge $result [dict create \
        ic [format %.3g $ic_worst] \
        gate_area_um2 [format %.5g [expr {$w_total * $l}]] \
        offset_sigma_mv [format %.3g $sigma] \
        noise_corner $worst_corner \
        noise_uv2 [format %.4g $worst_uv2]]]
}

proc quise::size::run {block} {
    set spec_file [quise::size::spec_path $block]
    set spec [quise::read_settings $spec_file spec]
    set source [file join spec [file tail $spec_file]]
    set size [quise::size::$block $spec $source]
    set target [file join $::quise::root build size $block.tcl]
    quise::write_file $target [quise::format_settings size $size "$block sizes, written by quise size $block from $source"]
    foreach line [quise::size::summary $size] {
        quise::say $line
    }
    quise::say "size: wrote [file join build size $block.tcl]"
    return $target
}

# Sum up a size report in a few lines
proc quise::size::summary {size} {
    set block [dict get $size block]
    if {$block eq "eng_pair"} {
        return [list "size: $block L [dict get $size l] um, W [dict get $size w_total] um\
            in [dict get $size fingers] fingers of [dict get $size finger_w] um,\
            [dict get $size rows] x [dict get $size columns] units of [dict get $size unit_fingers], set by [dict get $size set_by];\
            gm/ID [dict get $size gm_id] /V at [dict get $size corner], highest IC [dict get $size ic],\
            noise [dict get $size noise_uv2] uV^2 at [dict get $size noise_corner]"]
    }
    if {$block eq "eng_frontend"} {
        return [lmap instance [dict get $size instances] {
            format "size: %-5s %s on %s" $instance [dict get $size $instance.cell] [dict get $size $instance.nets]
        }]
    }
    set lines {}
    foreach name [dict get $size devices] {
        lappend lines [format "size: %-4s %s W %s um L %s um, %s uA, VDS %s V" $name \
            [dict get $size $name.type] [dict get $size $name.w] [dict get $size $name.l] \
            [dict get $size $name.id_ua] [dict get $size $name.vds_v]]
    }
    foreach name [dict get $size resistors] {
        lappend lines [format "size: %-4s %s L %s um, %s ohm" $name \
            [dict get $size $name.model] [dict get $size $name.l] [dict get $size $name.ohm]]
    }
    set corners [lmap key [dict keys $size g1_db.*] {string range $key 6 end}]
    foreach corner $corners {
        lappend lines [format "size: %-8s G1 %s dB, noise %s uV^2 (load %s), tail %s V over %s V,\
            sinks %s V over %s V, CMFB unity %s Hz with %s degrees, %s uA" $corner \
            [dict get $size g1_db.$corner] [dict get $size noise_uv2.$corner] [dict get $size load_noise_uv2.$corner] \
            [dict get $size tail_vsd_v.$corner] [dict get $size tail_vdsat_v.$corner] \
            [dict get $size sink_vds_v.$corner] [dict get $size sink_vdsat_v.$corner] \
            [dict get $size cmfb_unity_hz.$corner] [dict get $size cmfb_margin_deg.$corner] \
            [dict get $size current_ua.$corner]]
    }
    return $lines
}
