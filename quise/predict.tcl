# Device predictions

namespace eval quise::predict {
    variable op_columns {device id_a vds_v vgs_v gm_s gds_s}
    variable fet_models {
        sky130_fd_pr__pfet_01v8 pfet_01v8 sky130_fd_pr__nfet_01v8 nfet_01v8
        sky130_fd_pr__pfet_01v8_lvt pfet_01v8_lvt
    }
    variable cache {}
    variable resistor_cache {}
    variable roles {resistor switch logic}
    variable off_current_a 1e-9
    variable rail_vds_v 1e-3
}

# Keep each table read once per process
proc quise::predict::table {type corner} {
    variable cache
    if {![dict exists $cache $type $corner]} {
        dict set cache $type $corner [quise::tables::load $type $corner]
    }
    return [dict get $cache $type $corner]
}

# Keep each resistor table read once per process
proc quise::predict::resistor {name corner} {
    variable resistor_cache
    if {![dict exists $resistor_cache $name $corner]} {
        dict set resistor_cache $name $corner [quise::tables::load_resistor $name $corner]
    }
    return [dict get $resistor_cache $name $corner]
}

# Read the sized devices from a size report
#
# A pseudo-resistor or switch rests at zero VDS, where it may carry no current,
# so only its length and width must be positive.
proc quise::predict::size_devices {size source} {
    foreach key {devices input_devices band_low_hz band_high_hz} {
        if {![dict exists $size $key]} {
            quise::fail "$source has no entry '$key'"
        }
    }
    set devices {}
    foreach name [dict get $size devices] {
        set device {}
        foreach key {type nets l w id_ua vds_v} {
            if {![dict exists $size $name.$key]} {
                quise::fail "$source has no entry '$name.$key'"
            }
            dict set device $key [dict get $size $name.$key]
        }
        set device [dict merge $device [role $size $source $name]]
        foreach key {l w id_ua vds_v} {
            set value [dict get $device $key]
            if {[dict exists $device role] && $key in {id_ua vds_v}} {
                if {![string is double -strict $value] || $value < 0} {
                    quise::fail "$source: '$name.$key' must be a number, 0 or more, not '$value'"
                }
            } elseif {![string is double -strict $value] || $value <= 0} {
                quise::fail "$source: '$name.$key' must be a positive number, not '$value'"
            }
        }
        if {[llength [dict get $device nets]] != 4} {
            quise::fail "$source: '$name.nets' must give drain, gate, source and body"
        }
        foreach key {common_mode degeneration after_gain} {
            if {[dict exists $size $name.$key]} {
                dict set device $key [dict get $size $name.$key]
            }
        }
        if {[dict exists $device degeneration] && [llength [dict get $device degeneration]] != 2} {
            quise::fail "$source: '$name.degeneration' must give a resistor table and a length"
        }
        dict set devices $name $device
    }
    if {[dict size $devices] == 0} {
        quise::fail "$source lists no devices"
    }
    foreach name [dict get $size input_devices] {
        if {![dict exists $devices $name]} {
            quise::fail "$source: input device '$name' is not among the devices"
        }
        if {[dict exists $devices $name role]} {
            quise::fail "$source: input device '$name' is a [dict get $devices $name role], which has no gm"
        }
    }
    return $devices
}

# Read the role, state and gate voltage of a pseudo-resistor or switch
proc quise::predict::role {size source name} {
    variable roles
    set keys {role on vgs_v}
    set given {}
    foreach key $keys {
        if {[dict exists $size $name.$key]} {
            lappend given $key
        }
    }
    if {[llength $given] == 0} {
        return {}
    }
    foreach key $keys {
        if {$key ni $given} {
            quise::fail "$source: $name has '$name.[lindex $given 0]' but no entry '$name.$key'"
        }
    }
    set role [dict get $size $name.role]
    set on [dict get $size $name.on]
    set vgs [dict get $size $name.vgs_v]
    if {$role ni $roles} {
        quise::fail "$source: '$name.role' must be [join [lrange $roles 0 end-1] {, }] or [lindex $roles end], not '$role'"
    }
    if {$on ni {0 1}} {
        quise::fail "$source: '$name.on' must be 0 or 1, not '$on'"
    }
    if {![string is double -strict $vgs] || $vgs < 0} {
        quise::fail "$source: '$name.vgs_v' must be a number of volts, 0 or more, not '$vgs'"
    }
    return [dict create role $role on $on vgs_v $vgs]
}

# Find the current per um where the inversion coefficient is 1
#
# The EKV relation gm/ID = (1/n UT) 2 / (1 + sqrt(1 + 4 IC)) puts IC = 1 at
# 0.618 of the weak-inversion plateau.
proc quise::predict::specific_current {table l vds} {
    set weak [quise::tables::weak_gm_id $table $l $vds]
    set point [quise::tables::solve $table $l $vds gm_id [expr {$weak * 2.0 / (1.0 + sqrt(5.0))}]]
    return [dict get $point id_a_per_um]
}

proc quise::predict::nearest {value choices} {
    set best [lindex $choices 0]
    foreach choice $choices {
        if {abs($choice - $value) < abs($best - $value)} {
            set best $choice
        }
    }
    return $best
}

# Look a device up in a table at its drain current and drain voltage
proc quise::predict::lookup {table l vds id w} {
    set path [dict get $table path]
    set voltages [quise::tables::drain_voltages $table $l]
    set lowest [lindex $voltages 0]
    set highest [lindex $voltages end]
    if {$vds < $lowest - 1e-6 || $vds > $highest + 1e-6} {
        quise::fail "VDS $vds V is outside the drain voltages of $path ($lowest to $highest V)"
    }
    set density [expr {double($id) / $w}]

    # Interpolate between the drain voltages on either side
    set below $lowest
    set above $highest
    foreach voltage $voltages {
        if {$voltage <= $vds + 1e-9} {
            set below $voltage
        }
    }
    foreach voltage [lreverse $voltages] {
        if {$voltage >= $vds - 1e-9} {
            set above $voltage
        }
    }
    set point [quise::tables::solve $table $l $below id_a_per_um $density]
    if {$above - $below > 1e-9} {
        set upper [quise::tables::solve $table $l $above id_a_per_um $density]
        set fraction [expr {($vds - $below) / ($above - $below)}]
        dict for {column value} $point {
            dict set point $column [expr {$value + $fraction * ([dict get $upper $column] - $value)}]
        }
    }

    # Scale to the device and place it
    set near [nearest $vds $voltages]
    set ic [expr {$density / [specific_current $table $l $near]}]
    set thermal_voltage [quise::thermal_voltage [quise::tables::temperature $table]]
    lassign [region $ic $vds $thermal_voltage] region saturation
    set meta [dict get $table meta]
    if {![dict exists $meta flicker_reference_hz] || ![quise::tables::is_number [dict get $meta flicker_reference_hz]]} {
        quise::fail "$path does not give its flicker_reference_hz"
    }
    return [dict create \
        vgs_v [dict get $point vgs_v] \
        vth_v [dict get $point vth_v] \
        gm_id [dict get $point gm_id] \
        gm_s [expr {[dict get $point gm_id] * $id}] \
        gds_s [expr {[dict get $point gds_id] * $id}] \
        gmb_s [expr {[dict get $point gmb_id] * $id}] \
        ft_hz [dict get $point ft_hz] \
        thermal_a2_hz [expr {[dict get $point thermal_a2_hz_um] * $w}] \
        flicker_a2_hz [expr {[dict get $point flicker_a2_hz_um] * $w}] \
        flicker_reference_hz [dict get $meta flicker_reference_hz] \
        flicker_slope [dict get $point flicker_slope] \
        ic $ic vdsat_v $saturation region $region]
}

# Name the region of a device and give its saturation voltage
proc quise::predict::region {ic vds thermal_voltage} {
    set saturation [expr {$thermal_voltage * (2.0 * sqrt($ic + 0.25) + 3.0)}]
    if {$ic < 0.1} {
        set inversion weak
    } elseif {$ic <= 10.0} {
        set inversion moderate
    } else {
        set inversion strong
    }
    return [list "$inversion, [expr {$vds >= $saturation ? {saturation} : {triode}}]" $saturation]
}

# Integrate a drain noise current over the band, in A^2
proc quise::predict::band_current {point low high} {
    set thermal [expr {[dict get $point thermal_a2_hz] * ($high - $low)}]
    set slope [dict get $point flicker_slope]
    set reference [dict get $point flicker_reference_hz]
    set scale [expr {[dict get $point flicker_a2_hz] * pow($reference, $slope)}]
    if {abs(1.0 - $slope) < 1e-6} {
        set flicker [expr {$scale * log(double($high) / $low)}]
    } else {
        set flicker [expr {$scale * (pow($high, 1.0 - $slope) - pow($low, 1.0 - $slope)) / (1.0 - $slope)}]
    }
    return [list $thermal $flicker]
}

# Find how much of a device's drain noise reaches the output
#
# A device in the common-mode path moves both outputs alike, one behind the
# first stage's gain is left out, and a degenerated one passes its drain
# noise divided by (1 + n gm R) squared.
proc quise::predict::noise_gain {device point table corner vds} {
    foreach key {common_mode after_gain} {
        if {[dict exists $device $key] && [dict get $device $key]} {
            return 0.0
        }
    }
    if {![dict exists $device degeneration]} {
        return 1.0
    }
    lassign [dict get $device degeneration] name length
    set resistance [quise::tables::resistance [resistor $name $corner] $length]
    set l [dict get $device l]
    set voltages [quise::tables::drain_voltages $table $l]
    set weak [quise::tables::weak_gm_id $table $l [nearest $vds $voltages]]
    set n [expr {1.0 / ([quise::thermal_voltage [quise::tables::temperature $table]] * $weak)}]
    return [expr {1.0 / (1.0 + $n * [dict get $point gm_s] * $resistance) ** 2}]
}

# Predict every sized device at one corner
#
# Biases maps a device to its drain current (A), drain voltage (V) and, for a
# pseudo-resistor or switch, gate voltage (V). Each device's noise is referred
# to the block input through the mean effective gm of the input devices.
proc quise::predict::block {size source corner {biases ""}} {
    set devices [size_devices $size $source]
    set low [dict get $size band_low_hz]
    set high [dict get $size band_high_hz]
    set result {}
    dict for {name device} $devices {
        set role [dict exists $device role]
        if {$biases eq ""} {
            set id [expr {[dict get $device id_ua] * 1e-6}]
            set vds [dict get $device vds_v]
            set vgs [expr {$role ? [dict get $device vgs_v] : ""}]
        } else {
            if {![dict exists $biases $name]} {
                quise::fail "no operating point for sized device $name"
            }
            set id [dict get $biases $name id_a]
            set vds [dict get $biases $name vds_v]
            if {$role && ![dict exists $biases $name vgs_v]} {
                quise::fail "no simulated vgs for sized device $name"
            }
            set vgs [expr {$role ? [dict get $biases $name vgs_v] : ""}]
        }
        set table [table [dict get $device type] $corner]
        if {$role} {
            dict set result $name [role_point $device $table $id $vds $vgs]
            continue
        }
        set point [lookup $table [dict get $device l] [table_vds $table [dict get $device l] $vds] $id \
            [dict get $device w]]
        lassign [band_current $point $low $high] thermal flicker
        set gain [noise_gain $device $point $table $corner $vds]
        dict set result $name [dict merge $point [dict create id_a $id vds_v $vds \
            thermal_a2 [expr {$thermal * $gain}] flicker_a2 [expr {$flicker * $gain}] noise_gain $gain]]
    }

    # Refer the noise to the input
    # A degenerated input device counts with its effective gm.
    # A cell with no input, such as the bias block, is predicted without noise.
    if {[llength [dict get $size input_devices]] == 0} {
        dict for {name point} $result {
            dict set result $name thermal_v2 0.0
            dict set result $name flicker_v2 0.0
            dict set result $name noise_v2 0.0
        }
        return [dict create corner $corner devices $result gm_input_s 0.0 noise_v2 0.0]
    }
    set gm_sum 0.0
    foreach name [dict get $size input_devices] {
        set gm_sum [expr {$gm_sum + [dict get $result $name gm_s] * sqrt([dict get $result $name noise_gain])}]
    }
    set gm_input [expr {$gm_sum / [llength [dict get $size input_devices]]}]
    set total 0.0
    dict for {name point} $result {
        set thermal [expr {[dict get $point thermal_a2] / ($gm_input ** 2)}]
        set flicker [expr {[dict get $point flicker_a2] / ($gm_input ** 2)}]
        dict set result $name thermal_v2 $thermal
        dict set result $name flicker_v2 $flicker
        dict set result $name noise_v2 [expr {$thermal + $flicker}]
        set total [expr {$total + $thermal + $flicker}]
    }
    return [dict create corner $corner devices $result gm_input_s $gm_input noise_v2 $total]
}

# Look a saturated device up at no more than the tables' highest VDS
#
# A current source across most of the supply sits above the tables, where its
# gm/ID hardly moves with VDS. A drain voltage below the tables still fails.
proc quise::predict::table_vds {table l vds} {
    return [expr {min([lindex [quise::tables::drain_voltages $table $l] end], $vds)}]
}

# Predict a pseudo-resistor or switch by its conductance at zero VDS
#
# These devices carry no noise to the block input in this prediction. The
# pseudo-resistors' noise is worked out apart, as noise_uv2 of the size report.
proc quise::predict::role_point {device table id vds vgs} {
    set point [dict create role [dict get $device role] on [dict get $device on] \
        id_a $id vds_v $vds vgs_v $vgs thermal_a2 0.0 flicker_a2 0.0 noise_gain 0.0]
    if {![dict get $device on]} {
        return [dict merge $point {region off}]
    }
    set zero [zero_vds_conductance $table [dict get $device l] $vgs [dict get $device w]]
    set thermal_voltage [quise::thermal_voltage [quise::tables::temperature $table]]
    set inversion [lindex [split [lindex [region [dict get $zero ic] 0.0 $thermal_voltage] 0] ,] 0]
    return [dict merge $point [dict create g0_s [dict get $zero g0_s] ic [dict get $zero ic] \
        region "$inversion, zero VDS"]]
}

# Read an operating point of the sized devices, fingers already summed
#
# Roles lists the pseudo-resistors and switches, whose current, drain voltage
# and gm may be zero.
proc quise::predict::read_op {path names {roles {}}} {
    variable op_columns
    set result {}
    set header {}
    set number 0
    foreach line [split [quise::read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            if {$fields ne $op_columns} {
                quise::fail "$path:$number: header is '[join $fields { }]', expected '[join $op_columns { }]'"
            }
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $op_columns]} {
            quise::fail "$path:$number: expected [llength $op_columns] fields, found [llength $fields]"
        }
        set name [lindex $fields 0]
        if {$name ni $names} {
            quise::fail "$path:$number: '$name' is not a sized device ([join $names {, }])"
        }
        if {[dict exists $result $name]} {
            quise::fail "$path:$number: $name appears twice"
        }
        set row {}
        foreach column [lrange $op_columns 1 end] field [lrange $fields 1 end] {
            if {![quise::tables::is_number $field]} {
                quise::fail "$path:$number: $column of $name is '$field', which is not a number"
            }
            dict set row $column $field
        }
        foreach column {id_a vds_v gm_s} {
            if {$name ni $roles && [dict get $row $column] <= 0} {
                quise::fail "$path:$number: $column of $name is [dict get $row $column], not positive"
            }
        }
        dict set result $name $row
    }
    if {$header eq ""} {
        quise::fail "$path has no header line (expected '[join $op_columns { }]')"
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            quise::fail "$path has no operating point for sized device $name"
        }
    }
    return $result
}

# Hold the predicted gm of each device against the simulated one
#
# A pseudo-resistor or switch that is on is held by its conductance at zero
# VDS against the simulated gds, under the same bound. One that is off must
# carry less than off_current_a, and is listed as leaking when it does not.
proc quise::predict::compare_gm {predicted measured bound} {
    variable off_current_a
    variable rail_vds_v
    set worst ""
    set largest -1.0
    set lines {}
    set over {}
    set leaking {}
    dict for {name point} $predicted {
        # Check an off device by its current, and a logic device that is on
        # by its output sitting at the rail
        # The kit's gds of a strongly inverted FET at exactly zero VDS runs
        # some 10 to 15 % above the slope of its first 0.1 V, so an
        # inverter's on-device is judged by its state rather than its g0.
        set state ""
        if {[dict exists $point role] && ![dict get $point on]} {
            lassign [list off id_a current "|id|" $off_current_a 1e9 nA] state key what label limit scale unit
        } elseif {[dict exists $point role] && [dict get $point role] eq "logic"} {
            lassign [list on vds_v VDS VDS $rail_vds_v 1e3 mV] state key what label limit scale unit
        }
        if {$state ne ""} {
            if {![dict exists $measured $name $key]} {
                quise::fail "no simulated $what for sized device $name"
            }
            set value [expr {abs([dict get $measured $name $key])}]
            set outside [expr {$value >= $limit}]
            if {$outside} {
                lappend over $name
                lappend leaking $name
            }
            lappend lines [format "%s %s, %s %.3g %s simulated (%s the %g %s bound)" $name $state $label \
                [expr {$value * $scale}] $unit [expr {$outside ? "over" : "within"}] [expr {$limit * $scale}] $unit]
            continue
        }

        # Pick gm, or g0 against gds for a device at zero VDS
        if {[dict exists $point role]} {
            lassign {g0 g0_s gds gds_s 1e9 nS} quantity key simulated_name simulated_key scale unit
        } else {
            lassign {gm gm_s gm gm_s 1e6 uS} quantity key simulated_name simulated_key scale unit
        }
        if {![dict exists $measured $name $simulated_key]} {
            quise::fail "no simulated $simulated_name for sized device $name"
        }
        set tool [dict get $point $key]
        set simulated [dict get $measured $name $simulated_key]
        if {$simulated <= 0} {
            quise::fail "simulated $simulated_name of $name is $simulated S, not positive"
        }
        set error [expr {abs($tool - $simulated) / $simulated * 100.0}]
        if {$error > $largest} {
            set largest $error
            set worst $name
        }
        if {$error > $bound} {
            lappend over $name
        }
        set against [expr {$quantity eq $simulated_name ? "simulated" : "simulated $simulated_name"}]
        lappend lines [format "%s %s %.4g %s predicted, %.4g %s %s, %.2f %% (%s the %g %% bound)" \
            $name $quantity [expr {$tool * $scale}] $unit [expr {$simulated * $scale}] $unit $against $error \
            [expr {$error > $bound ? "over" : "within"}] $bound]
        if {[dict exists $point gds_s] && [dict exists $measured $name gds_s] && [dict get $measured $name gds_s] > 0} {
            set tool_gds [dict get $point gds_s]
            set simulated_gds [dict get $measured $name gds_s]
            lappend lines [format "%s gds %.4g nS predicted, %.4g nS simulated, %.1f %% (not bounded)" \
                $name [expr {$tool_gds * 1e9}] [expr {$simulated_gds * 1e9}] \
                [expr {abs($tool_gds - $simulated_gds) / $simulated_gds * 100.0}]]
        }
    }
    if {$worst eq ""} {
        quise::fail "no sized device to compare"
    }
    return [dict create gm_error_pct $largest worst $worst over $over leaking $leaking lines $lines]
}

proc quise::predict::noise_error {predicted simulated} {
    if {![quise::tables::is_number $simulated] || $simulated <= 0} {
        quise::fail "simulated input noise '$simulated' is not a positive number"
    }
    return [expr {abs($predicted - $simulated) / $simulated * 100.0}]
}

# Read a SPICE number with its scale suffix
proc quise::predict::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> value suffix]} {
        quise::fail "'$text' is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    foreach {name scale} $scales {
        if {[string match $name* $suffix]} {
            return [expr {$value * $scale}]
        }
    }
    return [expr {double($value)}]
}

# Read the lines of a netlist, continuation lines joined and comments left out
proc quise::predict::netlist_lines {path} {
    set lines {}
    foreach line [split [quise::read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                quise::fail "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Read the subcircuits of a netlist
proc quise::predict::subcircuits {path} {
    set result {}
    set current ""
    foreach line [netlist_lines $path] {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                quise::fail "$path: .subckt [lindex $words 1] starts inside $current"
            }
            set current [lindex $words 1]
            set ports [lmap word [lrange $words 2 end] {
                if {[string first = $word] >= 0} continue
                set word
            }]
            dict set result $current [dict create ports $ports instances {}]
            continue
        }
        if {$keyword eq ".ends"} {
            set current ""
            continue
        }
        if {$current ne "" && [string match -nocase x* $keyword]} {
            dict with result $current {
                lappend instances $words
            }
        }
    }
    if {$current ne ""} {
        quise::fail "$path: .subckt $current has no .ends"
    }
    return $result
}

# List the FETs of a cell, flattened, with their nets in the cell's own names
#
# A net inside a subcell is named by its path, and the pieces that an RC
# extraction splits off a net (NET__1 and so on) are named by the net.
proc quise::predict::fets {path cell} {
    set circuits [subcircuits $path]
    if {![dict exists $circuits $cell]} {
        quise::fail "$path has no subcircuit $cell"
    }
    return [flatten $path $circuits $cell "" {}]
}

proc quise::predict::flatten {path circuits cell prefix mapping} {
    variable fet_models
    set result {}
    set ports [dict get $circuits $cell ports]
    foreach words [dict get $circuits $cell instances] {
        set name [string tolower [lindex $words 0]]
        set nets {}
        set parameters {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[dict size $parameters] == 0} {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set nets [lmap net $nets {
            set net [regsub {__[0-9]+$} $net ""]
            if {[dict exists $mapping $net]} {
                dict get $mapping $net
            } elseif {$prefix ne ""} {
                string cat $prefix . $net
            } else {
                set net
            }
        }]

        # Descend into own subcircuits
        if {[dict exists $circuits $model]} {
            set inner [dict get $circuits $model ports]
            if {[llength $inner] != [llength $nets]} {
                quise::fail "$path: $name connects [llength $nets] nets to $model, which has [llength $inner] ports"
            }
            set map {}
            foreach port $inner net $nets {
                dict set map $port $net
            }
            set inner_prefix [expr {$prefix eq "" ? $name : "$prefix.$name"}]
            lappend result {*}[flatten $path $circuits $model $inner_prefix $map]
            continue
        }
        if {![dict exists $fet_models $model]} {
            # Refuse a kit FET that no table covers, so that it cannot slip past the matching
            if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
                quise::fail "$path: FET $name is a $model, which has no table"
            }
            continue
        }
        if {[llength $nets] != 4} {
            quise::fail "$path: FET $name has [llength $nets] nets, expected drain, gate, source and body"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                quise::fail "$path: FET $name has no $key"
            }
        }
        # Only m repeats a kit FET; mult sets the spread of its mismatch
        set count 1.0
        if {[dict exists $parameters m]} {
            set count [spice_number [dict get $parameters m]]
        }
        lappend result [dict create \
            name [expr {$prefix eq "" ? $name : "$prefix.$name"}] \
            model $model type [dict get $fet_models $model] nets $nets \
            w [spice_number [dict get $parameters w]] l [spice_number [dict get $parameters l]] \
            count $count]
    }
    return $result
}

# Give the words of each line of one cell, with equals signs closed up
#
# An empty cell name gives the lines outside every subcircuit, as in a
# testbench fixture that a deck includes.
proc quise::predict::cell_words {path cell} {
    set result {}
    set current ""
    set found [expr {$cell eq ""}]
    foreach line [netlist_lines $path] {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            if {$current eq $cell} {
                set found 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set current ""
            continue
        }
        if {$current eq $cell} {
            lappend result $words
        }
    }
    if {!$found} {
        quise::fail "$path has no subcircuit $cell"
    }
    return $result
}

# Give the capacitance on a net of a cell, in farads
#
# Each kit MIM unit counts at the sizer's density and edge shrink, and each
# plain capacitor counts whatever is at its other end. Only the cell's own
# lines count, not those of its subcells. A capacitor with both ends on the
# net holds no charge, and a piece that an RC extraction splits off a net
# (NET__1 and so on) counts as the net.
proc quise::predict::net_capacitance {path cell net} {
    lassign [quise::size::mim_constants] density shrink
    set place [expr {$cell eq "" ? "the top level" : $cell}]
    set total 0.0
    set count 0
    foreach words [cell_words $path $cell] {
        switch -- [string tolower [string index [lindex $words 0] 0]] {
            c { lassign [plain_capacitor $path $words] ends farads }
            x { lassign [mim_capacitor $path $words $density $shrink] ends farads }
            default { continue }
        }
        set ends [lmap end $ends {regsub {__[0-9]+$} $end ""}]
        if {$net ni $ends || [lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        if {$farads eq ""} {
            quise::fail "$path: [lindex $words 0] on net $net of $place is a kit capacitor other than\
                cap_mim_m3_1, whose value is not known here"
        }
        set total [expr {$total + $farads}]
        incr count
    }
    if {$count == 0} {
        quise::fail "$path: net $net of $place has no capacitance"
    }
    return $total
}

# Read a plain capacitor line, C name n1 n2 value, as its ends and farads
proc quise::predict::plain_capacitor {path words} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?}
    set value [lindex $words 3]
    if {[llength $words] != 4 || ![regexp -nocase "^$number\(?:meg|\[tgkmunpf\])?f?\$" $value]} {
        quise::fail "$path: cannot read the capacitor line '[join $words]'"
    }
    set farads [spice_number $value]
    if {$farads <= 0} {
        quise::fail "$path: capacitor [lindex $words 0] has a value of '$value', not a positive one"
    }
    return [list [lrange $words 1 2] $farads]
}

# Read a kit MIM unit's line as its ends and farads
#
# m repeats the unit, and mult sets only the spread of its mismatch. Another
# kit capacitor gives its ends and no value, and any other line nothing.
proc quise::predict::mim_capacitor {path words density shrink} {
    set nets {}
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] == 0} {
            lappend nets $word
        }
    }
    set model [string tolower [lindex $nets end]]
    if {$model ni {sky130_fd_pr__cap_mim_m3_1 cap_mim_m3_1}} {
        if {[string match sky130_fd_pr__cap_* $model]} {
            return [list [lrange $nets 0 1] ""]
        }
        return {}
    }

    # Check the unit's ends, size and count
    set name [lindex $words 0]
    if {[llength $nets] != 3} {
        quise::fail "$path: MIM unit $name has [expr {[llength $nets] - 1}] nets, expected two"
    }
    dict set sizes m 1
    foreach key {w l m} {
        if {[dict exists $parameters $key]} {
            dict set sizes $key [dict get $parameters $key]
        } elseif {$key ne "m"} {
            quise::fail "$path: MIM unit $name has no $key"
        }
        if {[catch {spice_number [dict get $sizes $key]} value] || $value <= 0} {
            quise::fail "$path: MIM unit $name has $key '[dict get $sizes $key]', not a positive number"
        }
        set $key $value
    }
    return [list [lrange $nets 0 1] [expr {$m * $density * ($w + $shrink) * ($l + $shrink)}]]
}

# Scale a predicted noise to the capacitance on each node
#
# At a given conductance a node's noise falls as 1 / C^2. Each side takes an
# equal share of the predicted total, made on the tool's capacitance, times
# the square of the tool's capacitance over the side's own.
proc quise::predict::noise_at_nodes {predicted tool sides} {
    if {[dict size $sides] == 0} {
        quise::fail "no node to scale the predicted noise to"
    }
    foreach {name value} [list "the predicted noise" $predicted "the tool's capacitance" $tool {*}$sides] {
        if {![quise::tables::is_number $value] || $value <= 0} {
            quise::fail "$name must be a positive number to scale the predicted noise, not '$value'"
        }
    }
    set share [expr {double($predicted) / [dict size $sides]}]
    set scaled {}
    set total 0.0
    dict for {side capacitance} $sides {
        dict set scaled $side [expr {$share * (double($tool) / $capacitance) ** 2}]
        set total [expr {$total + [dict get $scaled $side]}]
    }
    return [dict create sides $scaled total $total]
}

# Match the FETs of a netlist to the sized devices
#
# A FET matches a sized device when its type, gate, body and length agree and
# its drain and source are the sized pair in either order. A FET whose drain
# and source are one net carries no current and is a dummy.
proc quise::predict::match {fets devices path} {
    set result {}
    set dummies 0
    foreach fet $fets {
        lassign [dict get $fet nets] drain gate source body
        set found {}
        dict for {name device} $devices {
            lassign [dict get $device nets] sized_drain sized_gate sized_source sized_body
            if {[dict get $fet type] eq [dict get $device type]
                    && $gate eq $sized_gate && $body eq $sized_body
                    && [lsort [list $drain $source]] eq [lsort [list $sized_drain $sized_source]]
                    && abs([dict get $fet l] - [dict get $device l]) <= 1e-3 * [dict get $device l]} {
                lappend found $name
            }
        }
        if {[llength $found] == 1} {
            set reversed [expr {$drain ne [lindex [dict get $devices [lindex $found 0] nets] 0]}]
            dict lappend result [lindex $found 0] [dict merge $fet [dict create reversed $reversed]]
            continue
        }
        if {[llength $found] > 1} {
            quise::fail "$path: [dict get $fet name] matches several sized devices: [join $found {, }]"
        }
        if {$drain eq $source} {
            incr dummies
            continue
        }
        quise::fail "$path: [dict get $fet name] ([dict get $fet type], nets [dict get $fet nets],\
            L [dict get $fet l] um) matches no sized device"
    }

    # Check that every sized device is there whole
    dict for {name device} $devices {
        if {![dict exists $result $name]} {
            quise::fail "$path has no FET of sized device $name (nets [dict get $device nets], L [dict get $device l] um)"
        }
        set width 0.0
        foreach fet [dict get $result $name] {
            set width [expr {$width + [dict get $fet w] * [dict get $fet count]}]
        }
        if {abs($width - [dict get $device w]) > 1e-3 * [dict get $device w]} {
            quise::fail "$path: the FETs of $name add up to W = [format %.6g $width] um, sized [dict get $device w] um"
        }
    }
    return [dict create devices $result dummies $dummies]
}

# Sum the simulated fingers of each sized device
#
# Values maps a FET name to its simulated id, gm and gds; vds and vgs come
# from the node voltages, because a reversed finger reports them from its
# other end.
proc quise::predict::sum_fingers {matched values voltages devices} {
    set result {}
    dict for {name fets} $matched {
        set id 0.0
        set gm 0.0
        set gds 0.0
        foreach fet $fets {
            set fet_name [dict get $fet name]
            if {![dict exists $values $fet_name]} {
                quise::fail "no simulated values for $fet_name of $name"
            }
            foreach key {id gm gds} {
                if {![dict exists $values $fet_name $key]} {
                    quise::fail "no simulated $key for $fet_name of $name"
                }
            }
            set id [expr {$id + abs([dict get $values $fet_name id])}]
            set gm [expr {$gm + [dict get $values $fet_name gm]}]
            set gds [expr {$gds + [dict get $values $fet_name gds]}]
        }
        lassign [dict get $devices $name nets] drain gate source
        foreach net [list $drain $gate $source] {
            if {![dict exists $voltages $net]} {
                quise::fail "no simulated voltage of net $net of $name"
            }
        }
        dict set result $name [dict create id_a $id gm_s $gm gds_s $gds \
            vds_v [expr {abs([dict get $voltages $drain] - [dict get $voltages $source])}] \
            vgs_v [expr {abs([dict get $voltages $gate] - [dict get $voltages $source])}]]
    }
    return $result
}

proc quise::predict::format_op {op} {
    variable op_columns
    set lines [list [join $op_columns \t]]
    dict for {name row} $op {
        lappend lines [join [list $name \
            [format %.6e [dict get $row id_a]] [format %.6g [dict get $row vds_v]] \
            [format %.6g [dict get $row vgs_v]] [format %.6e [dict get $row gm_s]] \
            [format %.6e [dict get $row gds_s]]] \t]
    }
    return "[join $lines \n]\n"
}

# Lay out one corner's predictions as a table
#
# A device at zero VDS shows its conductance there under gds, and an off
# device shows only its bias.
proc quise::predict::report {prediction} {
    set lines {}
    dict for {name point} [dict get $prediction devices] {
        set conductance [expr {[dict exists $point g0_s] ? "g0_s" : "gds_s"}]
        lappend lines [format "%-6s %-8s %9.4g %7.4g %7.4g %9s %9s %8s %9.4g %9.4g %9.4g  %s" \
            $name [dict get $prediction corner] \
            [expr {[dict get $point id_a] * 1e6}] [dict get $point vds_v] [dict get $point vgs_v] \
            [field $point gm_s 1e6 %.4g] [field $point $conductance 1e9 %.4g] [field $point ic 1 %.3g] \
            [expr {[dict get $point thermal_v2] * 1e12}] [expr {[dict get $point flicker_v2] * 1e12}] \
            [expr {[dict get $point noise_v2] * 1e12}] [dict get $point region]]
    }
    lappend lines [format "%-6s %-8s noise %.4g uV^2 at the input, referred through a gm of %.4g uS" \
        input [dict get $prediction corner] [expr {[dict get $prediction noise_v2] * 1e12}] \
        [expr {[dict get $prediction gm_input_s] * 1e6}]]
    return $lines
}

# Show a scaled value, or a dash where the device has none
proc quise::predict::field {point key scale form} {
    if {![dict exists $point $key]} {
        return -
    }
    return [format $form [expr {[dict get $point $key] * $scale}]]
}

proc quise::predict::header {} {
    return [format "%-6s %-8s %9s %7s %7s %9s %9s %8s %9s %9s %9s  %s" \
        device corner id_ua vds_v vgs_v gm_us gds_ns ic thermal flicker noise region]
}

# Name the pseudo-resistors and switches among the sized devices
proc quise::predict::role_names {devices} {
    return [dict keys [dict filter $devices script {name device} {dict exists $device role}]]
}

proc quise::predict::main {arguments} {
    set block [lindex $arguments 0]
    if {$block eq "" || [string index $block 0] eq "-"} {
        quise::fail [quise::usage]
    }
    set corner ""
    set op_file ""
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            --corner { set corner $value }
            --op { set op_file $value }
            default { quise::fail [quise::usage] }
        }
        if {$value eq ""} {
            quise::fail [quise::usage]
        }
    }
    if {$op_file ne "" && $corner eq ""} {
        quise::fail "an operating point belongs to one corner: give --corner with --op"
    }
    set size_file [file join $::quise::root build size $block.tcl]
    set size [quise::read_settings $size_file size]
    set source [file join build size $block.tcl]
    set known [quise::corners::all]
    set corners [expr {$corner eq "" ? [dict keys $known] : [list $corner]}]
    foreach name $corners {
        if {![dict exists $known $name]} {
            quise::fail "corner '$name' is not in the limits files (known: [join [dict keys $known] {, }])"
        }
    }
    set biases ""
    if {$op_file ne ""} {
        set devices [size_devices $size $source]
        set biases [read_op $op_file [dict keys $devices] [role_names $devices]]
    }

    quise::say "predict: $block from $source, noise from [dict get $size band_low_hz] Hz to\
        [dict get $size band_high_hz] Hz referred to the input, in uV^2"
    quise::say [header]
    foreach name $corners {
        foreach line [report [block $size $source $name $biases]] {
            quise::say $line
        }
    }
}

# Predict the conductance of a FET at zero VDS from its lowest drain voltage
#
# In weak inversion the drain current follows 1 - exp(-VDS / UT), so the
# conductance at zero VDS is I_F / UT. In strong inversion the triode current
# is nearly a parabola in VDS, so the chord and the slope at the table's
# lowest VDS give it as 2 I / VDS - gds.
proc quise::predict::zero_vds_conductance {table l vgs w} {
    set vds [lindex [quise::tables::drain_voltages $table $l] 0]
    set row [quise::tables::solve $table $l $vds vgs_v $vgs]
    set current [expr {[dict get $row id_a_per_um] * $w}]
    set thermal_voltage [quise::thermal_voltage [quise::tables::temperature $table]]
    set ic [expr {[dict get $row id_a_per_um] / [specific_current $table $l $vds]}]
    if {$ic < 1.0} {
        set conductance [expr {$current / ($thermal_voltage * (1.0 - exp(-$vds / $thermal_voltage)))}]
    } else {
        set conductance [expr {2.0 * $current / $vds - [dict get $row gds_id] * $current}]
    }
    return [dict create g0_s $conductance ic $ic vgs_v $vgs vds_v $vds]
}
