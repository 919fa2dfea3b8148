# Device sizing

namespace eval quise::size {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

proc quise::size::spec_path {block} {
    switch -- $block {
        eng_pair { set name eng_frontend }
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

proc quise::size::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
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

# Size the input pair from the tables
proc quise::size::eng_pair {spec source} {
    variable boltzmann
    set device [quise::size::spec_value $spec pair.device $source]
    set corners [quise::size::spec_value $spec size_corners $source]
    set tail_ua [quise::size::number $spec pair.tail_ua $source]
    set noise_share [quise::size::number $spec pair.noise_uv2 $source]
    set ic_max [quise::size::number $spec pair.ic_max $source]
    set vds [quise::size::number $spec pair.vsd_v $source]
    set finger_w [quise::size::number $spec pair.finger_w_um $source]
    set l_min [quise::size::number $spec pair.l_min_um $source]
    set offset [quise::size::number $spec pair.offset_3sigma_mv $source]
    set max_rows [quise::size::number $spec pair.max_rows $source]
    set low [quise::size::number $spec band_low_hz $source]
    set high [quise::size::number $spec band_high_hz $source]
    set id [expr {$tail_ua * 1e-6 / 2.0}]

    # Set the gate area from the offset budget
    set avt [quise::size::avt_mv_um $device]
    set area_min [expr {pow(3.0 * sqrt(2.0) * $avt / $offset, 2)}]

    # Try each table length and keep the smallest gate area
    # Refuse a corner list the sizing would not honour
    if {[llength $corners] != 1} {
        quise::fail "$source: size_corners lists '$corners', but the pair is sized at one corner only"
    }
    set corner [lindex $corners 0]
    set table [quise::tables::read [quise::tables::path $device $corner]]
    set celsius [quise::tables::temperature $table]
    set thermal [quise::size::thermal_voltage $celsius]
    set best {}
    foreach l [quise::tables::lengths $table] {
        if {$l < $l_min} {
            continue
        }
        set weak [quise::tables::weak_gm_id $table $l $vds]
        set slope [expr {1.0 / ($weak * $thermal)}]
        set target [expr {$weak * 2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic_max))}]
        set point [quise::tables::solve $table $l $vds gm_id $target]
        set w_inversion [expr {$id / [dict get $point id_a_per_um]}]
        set w [expr {max($w_inversion, $area_min / $l)}]
        set area [expr {$w * $l}]
        if {$best eq "" || $area < [dict get $best area] * 0.999} {
            set best [dict create l $l w $w area $area slope $slope w_inversion $w_inversion]
        }
    }
    if {$best eq ""} {
        quise::fail "no table length of $device at $corner is $l_min um or longer"
    }

    # Round to whole units
    set l [dict get $best l]
    set fingers [expr {int(ceil([dict get $best w] / $finger_w - 1e-9))}]
    set layout [quise::size::arrange $fingers $l $finger_w $max_rows]
    set w_total [expr {[dict get $layout fingers] * $finger_w}]

    # Read the sized device back from the table
    set density [expr {$id / $w_total}]
    set point [quise::tables::solve $table $l $vds id_a_per_um $density]
    set gm_id [dict get $point gm_id]
    set gm [expr {$gm_id * $id}]
    set slope [dict get $best slope]
    set ic [expr {[dict get $best w_inversion] / $w_total * $ic_max}]
    set kt4 [expr {4.0 * $boltzmann * ($celsius + 273.15)}]
    set thermal_uv2 [expr {$kt4 * $slope / $gm * ($high - $low) * 1e12}]
    if {$thermal_uv2 > $noise_share} {
        quise::fail "pair thermal noise [format %.3g $thermal_uv2] uV^2 exceeds its share of $noise_share uV^2 at $corner"
    }
    set sigma [expr {sqrt(2.0) * $avt / sqrt($w_total * $l)}]

    return [dict merge [dict create block eng_pair device sky130_fd_pr__$device corner $corner \
        l $l finger_w $finger_w w_total $w_total] $layout [dict create \
        ports {inp inn dp dn tail vdd vss} \
        id_ua [format %.4g [expr {$id * 1e6}]] \
        vsg_v [format %.4g [dict get $point vgs_v]] \
        gm_id [format %.4g $gm_id] \
        gm_us [format %.4g [expr {$gm * 1e6}]] \
        slope_n [format %.4g $slope] \
        ic [format %.3g $ic] \
        gate_area_um2 [format %.5g [expr {$w_total * $l}]] \
        offset_sigma_mv [format %.3g $sigma] \
        thermal_uv2 [format %.4g $thermal_uv2]]]
}

proc quise::size::run {block} {
    set spec_file [quise::size::spec_path $block]
    set spec [quise::read_settings $spec_file spec]
    set source [file join spec [file tail $spec_file]]
    set size [quise::size::$block $spec $source]
    set target [file join $::quise::root build size $block.tcl]
    quise::write_file $target [quise::format_settings size $size "$block sizes, written by quise size $block from $source"]
    quise::say "size: $block at [dict get $size corner]: L [dict get $size l] um, W [dict get $size w_total] um\
        in [dict get $size fingers] fingers of [dict get $size finger_w] um,\
        [dict get $size rows] x [dict get $size columns] units of [dict get $size unit_fingers],\
        gm/ID [dict get $size gm_id] /V, IC [dict get $size ic], thermal [dict get $size thermal_uv2] uV^2"
    quise::say "size: wrote [file join build size $block.tcl]"
    return $target
}
