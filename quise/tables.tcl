# gm/ID and resistor tables

namespace eval quise::tables {
    variable columns {
        l_um vds_v vgs_v id_a_per_um gm_id gds_id vth_v
        thermal_a2_hz_um flicker_a2_hz_um flicker_slope ft_hz gmb_id
    }
    variable deck_columns {v-sweep l_um w_um vds_v vgs_v id_a gm_s gds_s vth_v cgg_f gmb_s}
    variable noise_columns {
        sample vds_v vgs_v low_hz high_hz thermal_a2_hz flicker_low_a2_hz flicker_high_a2_hz
    }

    # The kit bins its 1.8 V FETs only up to L = 20.2 um, and ngspice
    # refuses a longer device, so 16 um is the longest length here.
    variable lengths {0.5 1 2 4 8 16}
    variable finger_width_um 6
    variable flicker_reference_hz 1
    variable current_floor 1e-13
    variable plateau_slope 0.07
    variable run_limit_s 900

    # Devices and how the deck biases them
    variable devices {
        pfet_01v8 {
            model sky130_fd_pr__pfet_01v8 source_v 1.8
            gate_nodes {s g} drain_nodes {s dd}
        }
        nfet_01v8 {
            model sky130_fd_pr__nfet_01v8 source_v 0
            gate_nodes {g s} drain_nodes {dd s}
        }
        pfet_01v8_lvt {
            model sky130_fd_pr__pfet_01v8_lvt source_v 1.8
            gate_nodes {s g} drain_nodes {s dd}
        }
    }

    # Resistors, their sweep and the range of their lines
    variable resistors {
        xhigh_po_1p41 {model sky130_fd_pr__res_xhigh_po_1p41 w_um 1.41 body sky130_fd_pr__res_xhigh_po}
        xhigh_po_0p35 {model sky130_fd_pr__res_xhigh_po_0p35 w_um 0.35 body sky130_fd_pr__res_xhigh_po}
        xhigh_po_5p73 {model sky130_fd_pr__res_xhigh_po_5p73 w_um 5.73 body sky130_fd_pr__res_xhigh_po}
    }
    variable resistor_columns {l_um r_ohm}
    variable resistor_lengths {2 5 20 100 500 2000}
    variable resistor_bias_v 0.1
    variable resistor_range_um {1 5000}
    variable resistor_fit_limit 0.005

    variable runs {}
    variable finished 0
}

proc quise::tables::path {device corner {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $quise::root build tables]
    }
    return [file join $folder ${device}_$corner.tsv]
}

proc quise::tables::build {{corners {}} {devices ""} {resistors ""}} {
    variable lengths
    if {$devices eq ""} {
        set devices [dict keys $quise::tables::devices]
    }
    if {[llength $corners] == 0} {
        set corners [dict keys [quise::corners::all]]
    }
    if {$resistors eq ""} {
        set resistors [dict keys $quise::tables::resistors]
    }
    set result [characterise [file join $quise::root build tables] $corners $devices [list $lengths] $resistors]
    return [dict get $result tables]
}

# Build tables in folder
# Each device, corner and group of lengths gets one ngspice run, and each
# corner one more run for all the resistors. All runs share the job limit.
proc quise::tables::characterise {folder corners devices groups {resistors {}}} {
    variable runs
    variable finished
    variable resistor_lengths

    # Check the request before starting anything
    # Drop repeated names, since two runs of one name would share a folder
    set corners [lsort -unique $corners]
    set devices [lsort -unique $devices]
    set resistors [lsort -unique $resistors]
    if {[llength $corners] == 0 || [llength $devices] + [llength $resistors] == 0
            || [llength $devices] > 0 && [llength $groups] == 0} {
        quise::fail "tables need at least one corner, one device or resistor, and a group of lengths when there are devices"
    }
    foreach corner $corners {
        corner_setting $corner process
    }
    foreach device $devices {
        device_setting $device model
    }
    foreach resistor $resistors {
        resistor_setting $resistor model
    }
    foreach group $groups {
        if {[llength $group] == 0} {
            quise::fail "a group of lengths is empty"
        }
        foreach length $group {
            if {![is_number $length] || $length <= 0} {
                quise::fail "length '$length' is not a positive number of um"
            }
        }
    }
    set ngspice [quise::need_tool ngspice]
    set kit [quise::kit_root]
    set templates {}
    set points 0
    if {[llength $devices] > 0} {
        set deck [file join $quise::root sweeps fet_table.spice]
        dict set templates fet [quise::read_file $deck]
        set points [deck_points $deck [dict get $templates fet]]
    }
    if {[llength $resistors] > 0} {
        dict set templates resistor [quise::read_file [file join $quise::root sweeps res_table.spice]]
    }

    # Queue the runs of each table
    # Drop the previous table too, so a failed run cannot leave a stale one in use.
    set queue {}
    set members {}
    set owners {}
    foreach corner $corners {
        foreach device $devices {
            set table ${device}_$corner
            dict set owners $table [list fet $device $corner]
            file delete -force [path $device $corner $folder]
            foreach group $groups {
                set name $table
                if {[llength $groups] > 1} {
                    append name _[join [lmap length $group {instance_name $length}] _]
                }
                lappend queue [list $name fet $corner [list $device $group]]
                dict lappend members $table $name
            }
        }
        if {[llength $resistors] > 0} {
            set name resistors_$corner
            lappend queue [list $name resistor $corner [list $resistors $resistor_lengths]]
            foreach resistor $resistors {
                set table ${resistor}_$corner
                dict set owners $table [list resistor $resistor $corner]
                file delete -force [path $resistor $corner $folder]
                dict lappend members $table $name
            }
        }
    }
    set limit [jobs]
    quise::say "tables: [llength $queue] runs for [dict size $members] tables, up to $limit at a time"
    set start [clock milliseconds]
    set runs {}
    set failures {}
    set written {}
    set active 0

    # Keep up to the job limit running until the queue drains
    while {[llength $queue] > 0 || $active > 0} {
        while {[llength $queue] > 0 && $active < $limit} {
            lassign [lindex $queue 0] name kind corner request
            set queue [lrange $queue 1 end]
            set template [dict get $templates $kind]
            if {$kind eq "fet"} {
                lassign $request device group
                start_run $ngspice $kit $template $name $device $corner $group $folder
            } else {
                lassign $request names lengths
                start_resistor_run $ngspice $kit $template $name $names $corner $lengths $folder
            }
            incr active
        }
        set finished 0
        vwait [namespace current]::finished
        dict for {name run} $runs {
            if {[dict get $run state] ne "ended"} {
                continue
            }
            incr active -1
            dict set runs $name state done
            if {[catch {finish_run $name $points} message]} {
                regsub {^quise: } $message {} message
                quise::say "tables: $name FAILED: $message"
                dict set runs $name state failed
                lappend failures "run $name: $message"
            }
        }

        # Write each table whose runs have all passed
        dict for {table names} $members {
            set states [lmap name $names {
                expr {[dict exists $runs $name] ? [dict get $runs $name state] : "queued"}
            }]
            if {[lsort -unique $states] ne "converted"} {
                continue
            }
            dict unset members $table
            lassign [dict get $owners $table] kind owner corner
            set writer [expr {$kind eq "fet" ? "write_table" : "write_resistor_table"}]
            if {[catch {$writer $owner $corner $names $folder} result]} {
                regsub {^quise: } $result {} result
                quise::say "tables: $table FAILED: $result"
                lappend failures "table $table: $result"
                continue
            }
            lappend written $result
        }
    }

    if {[llength $failures] > 0} {
        quise::fail "[llength $failures] table run(s) failed:\n[join $failures \n]"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set run_seconds 0.0
    dict for {name run} $runs {
        set run_seconds [expr {$run_seconds + [dict get $run seconds]}]
    }
    quise::say "tables: all [llength $written] tables written in [format %.1f $seconds] s\
        ([dict size $runs] runs, [format %.1f $run_seconds] s summed)"
    return [dict create tables $written seconds $seconds runs [dict size $runs] run_seconds $run_seconds]
}

# Look a corner up in the limits files; temperature is the table's name for temp
proc quise::tables::corner_setting {corner key} {
    set corners [quise::corners::all]
    if {![dict exists $corners $corner]} {
        quise::fail "corner '$corner' is not known to signoff/*.limits.toml\
            (known: [join [dict keys $corners] {, }])"
    }
    if {$key eq "temperature"} {
        set key temp
    }
    return [dict get $corners $corner $key]
}

proc quise::tables::device_setting {device key} {
    variable devices
    if {![dict exists $devices $device]} {
        quise::fail "device '$device' is not known (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $device $key]
}

proc quise::tables::resistor_setting {resistor key} {
    variable resistors
    if {![dict exists $resistors $resistor]} {
        quise::fail "resistor '$resistor' is not known (known: [join [dict keys $resistors] {, }])"
    }
    return [dict get $resistors $resistor $key]
}

proc quise::tables::instance_name {length} {
    return l[string map {. p} [format %g $length]]
}

# Write the deck's device lines, one instance per length
proc quise::tables::device_lines {model lengths} {
    variable finger_width_um
    set lines {}
    foreach length $lengths {
        lappend lines [format "x%s d g s s %s w=%g l=%g nf=1" \
            [instance_name $length] $model $finger_width_um $length]
    }
    return [join $lines \n]
}

# Write the resistor deck's lines, a source and a resistor per model and length
proc quise::tables::resistor_lines {resistors lengths} {
    variable resistor_bias_v
    set lines {}
    foreach resistor $resistors {
        set model [resistor_setting $resistor model]
        foreach length $lengths {
            set name ${resistor}_[instance_name $length]
            lappend lines [format "v%s top_%s 0 %g" $name $name $resistor_bias_v] \
                [format "x%s top_%s 0 0 %s l=%g" $name $name $model $length]
        }
    }
    return [join $lines \n]
}

# Count the points of the deck's nested dc sweep
proc quise::tables::deck_points {deck template} {
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line "^\\s*dc\\s+vgs\\s+($number)\\s+($number)\\s+($number)\\s+vds\\s+($number)\\s+($number)\\s+($number)\\s*\$" \
            $template -> gate_start gate_stop gate_step drain_start drain_stop drain_step]} {
        quise::fail "$deck has no 'dc vgs START STOP STEP vds START STOP STEP' line"
    }
    set gate_points [expr {round(($gate_stop - $gate_start) / $gate_step) + 1}]
    set drain_points [expr {round(($drain_stop - $drain_start) / $drain_step) + 1}]
    return [expr {$gate_points * $drain_points}]
}

proc quise::tables::jobs {} {
    if {[info exists ::env(QUISE_JOBS)]} {
        if {![string is integer -strict $::env(QUISE_JOBS)] || $::env(QUISE_JOBS) < 1} {
            quise::fail "QUISE_JOBS must be a positive whole number, not '$::env(QUISE_JOBS)'"
        }
        return $::env(QUISE_JOBS)
    }
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 2
    }
    return $count
}

proc quise::tables::start_run {ngspice kit template name device corner lengths folder} {
    set model [device_setting $device model]
    set instances [lmap length $lengths {instance_name $length}]
    set text [string map [list \
        @MODEL@ $model \
        @CORNER@ $corner \
        @KIT@ $kit \
        @PROCESS@ [corner_setting $corner process] \
        @TEMPERATURE@ [corner_setting $corner temperature] \
        @SOURCE_V@ [device_setting $device source_v] \
        @GATE_NODES@ [device_setting $device gate_nodes] \
        @DRAIN_NODES@ [device_setting $device drain_nodes] \
        @DEVICES@ [device_lines $model $lengths] \
        @INSTANCES@ $instances] $template]
    launch $ngspice $name $corner fet_table.spice $text $folder \
        [dict create kind fet device $device instances $instances widths {}]
}

proc quise::tables::start_resistor_run {ngspice kit template name resistors corner lengths folder} {
    set text [string map [list \
        @CORNER@ $corner \
        @KIT@ $kit \
        @PROCESS@ [corner_setting $corner process] \
        @TEMPERATURE@ [corner_setting $corner temperature] \
        @RESISTORS@ [resistor_lines $resistors $lengths] \
        @NAMES@ $resistors \
        @LENGTH_NAMES@ [lmap length $lengths {instance_name $length}] \
        @LENGTHS@ $lengths] $template]
    launch $ngspice $name $corner res_table.spice $text $folder \
        [dict create kind resistor resistors $resistors lengths $lengths]
}

# Start one ngspice run on a filled-in deck; details go into the run's record
proc quise::tables::launch {ngspice name corner deck_name text folder details} {
    variable runs
    variable run_limit_s

    if {[regexp {@[A-Z_]+@} $text placeholder]} {
        quise::fail "deck template $deck_name has an unfilled placeholder $placeholder"
    }

    # Write the deck into a clean run folder
    set run_folder [file join $folder run $name]
    file delete -force $run_folder
    file mkdir $run_folder
    quise::write_file [file join $run_folder $deck_name] $text
    set log [file join $run_folder ngspice.log]

    # Start ngspice inside the run folder, where the deck writes its data
    quise::say "tables: $name started ([corner_setting $corner process],\
        [corner_setting $corner temperature] C) in [shown $run_folder]"
    set here [pwd]
    cd $run_folder
    try {
        set channel [open |[list $ngspice -b $deck_name 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    set log_channel [open $log w]

    # Stop a run that hangs so the build cannot wait forever
    set timer [after [expr {$run_limit_s * 1000}] [list [namespace current]::stop_run $name]]

    dict set runs $name [dict merge $details [dict create corner $corner folder $run_folder \
        log $log channel $channel log_channel $log_channel timer $timer \
        start [clock milliseconds] state running status "" rows {}]]
    fileevent $channel readable [list [namespace current]::collect $name]
}

proc quise::tables::collect {name} {
    variable runs
    variable finished

    set channel [dict get $runs $name channel]
    puts -nonewline [dict get $runs $name log_channel] [::read $channel]
    if {![eof $channel]} {
        return
    }

    # Close in blocking mode so the exit status is reported
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "ngspice exited with code [lindex $code 2]"}
            CHILDKILLED {set status "ngspice was killed by [lindex $code 2]"}
            default {set status "ngspice failed: $message"}
        }
        dict set runs $name status $status
    }
    close [dict get $runs $name log_channel]
    after cancel [dict get $runs $name timer]
    dict set runs $name seconds [expr {([clock milliseconds] - [dict get $runs $name start]) / 1000.0}]
    dict set runs $name state ended
    set finished 1
}

proc quise::tables::stop_run {name} {
    variable runs
    variable run_limit_s
    set channel [dict get $runs $name channel]
    dict set runs $name status "ngspice did not finish within $run_limit_s s"
    foreach id [pid $channel] {
        catch {exec kill $id}
    }
}

proc quise::tables::finish_run {name points} {
    variable runs
    set run [dict get $runs $name]
    set log [dict get $run log]

    # Name a geometry outside the kit's model bins before the exit status
    set lines [split [quise::read_file $log] \n]
    set number [lsearch -regexp $lines {could not find a valid modelname}]
    if {$number >= 0} {
        set element "a device"
        regexp {^\s*(\S+)\s.*\sl=\s*(\S+)\s+w=\s*(\S+)} [lindex $lines [expr {$number - 1}]] \
            -> element l w
        if {[info exists l] && [is_number $l] && [is_number $w]} {
            append element [format " (l %g um, w %g um)" $l $w]
        }
        quise::fail "no model bin of the kit covers $element\
            (ngspice could not find a valid modelname at $log:[expr {$number + 1}])"
    }

    # Check the exit and the log
    if {[dict get $run status] ne ""} {
        quise::fail "[dict get $run status]; see $log"
    }
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {^\s*error} $line]} {
            quise::fail "ngspice reported '[string trim $line]' at $log:$number"
        }
    }

    # Convert the data files into table rows
    if {[dict get $run kind] eq "fet"} {
        lassign [convert [dict get $run folder] [dict get $run instances] $points] rows widths
        dict set runs $name widths $widths
    } else {
        set rows [convert_resistors [dict get $run folder] [dict get $run resistors] [dict get $run lengths]]
    }
    dict set runs $name rows $rows
    dict set runs $name state converted
    quise::say "tables: $name finished in [format %.1f [dict get $run seconds]] s"
}

# Read one data file that wrdata wrote, checking its names, fields and length
proc quise::tables::data_rows {data names points folder} {
    if {![file isfile $data]} {
        quise::fail "no [file tail $data] was written; see [file join $folder ngspice.log]"
    }
    set lines [split [string trim [quise::read_file $data]] \n]
    set names [lrange $names 0 end]
    set found [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$found ne $names} {
        quise::fail "$data has columns '$found', expected '$names'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            quise::fail "$data:$number: expected [llength $names] fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                quise::fail "$data:$number: '$field' is not a number"
            }
        }
        lappend rows [list $number $fields]
    }
    if {[llength $rows] != $points} {
        quise::fail "$data has [llength $rows] points, the deck sweeps $points; see [file join $folder ngspice.log]"
    }
    return $rows
}

proc quise::tables::convert {folder instances points} {
    variable deck_columns
    variable noise_columns
    variable flicker_reference_hz
    set pi [expr {acos(-1)}]

    set rows {}
    set widths {}
    foreach instance $instances {
        set data [file join $folder $instance.dat]
        set noise_data [file join $folder $instance.noise.dat]
        set dc_rows [data_rows $data $deck_columns $points $folder]
        set noise_rows [data_rows $noise_data $noise_columns $points $folder]

        # Index the noise points by bias
        set spectra {}
        foreach row $noise_rows {
            lassign $row number fields
            lassign $fields sample vds_v vgs_v low_hz high_hz thermal flicker_low flicker_high
            if {$low_hz != $flicker_reference_hz || $high_hz <= $low_hz} {
                quise::fail "$noise_data:$number: noise at $low_hz and $high_hz Hz,\
                    expected $flicker_reference_hz Hz and a higher frequency"
            }
            foreach column {thermal_a2_hz flicker_low_a2_hz flicker_high_a2_hz} value [lrange $fields 5 7] {
                if {$value <= 0} {
                    quise::fail "$noise_data:$number: $column is $value, not a positive density\
                        (-1 marks a point the noise loop did not reach)"
                }
            }
            set bias [list [format %.6g $vds_v] [format %.6g $vgs_v]]
            if {[dict exists $spectra $bias]} {
                quise::fail "$noise_data:$number: vds_v $vds_v, vgs_v $vgs_v appears twice"
            }
            dict set spectra $bias [list $low_hz $high_hz $thermal $flicker_low $flicker_high]
        }

        # Join each dc point with its noise point
        foreach row $dc_rows {
            lassign $row number fields
            lassign $fields sweep l_um w_um vds_v vgs_v id_a gm_s gds_s vth_v cgg_f gmb_s
            if {$id_a <= 0} {
                quise::fail "$data:$number: drain current is $id_a, so gm/ID is undefined"
            }
            if {$cgg_f <= 0} {
                quise::fail "$data:$number: gate capacitance is $cgg_f, so fT is undefined"
            }
            set bias [list [format %.6g $vds_v] [format %.6g $vgs_v]]
            if {![dict exists $spectra $bias]} {
                quise::fail "$data:$number: $noise_data has no point at vds_v $vds_v, vgs_v $vgs_v"
            }
            lassign [dict get $spectra $bias] low_hz high_hz thermal flicker_low flicker_high
            lappend rows [list [format %.6g $l_um] [format %.6g $vds_v] [format %.6g $vgs_v] \
                [format %.6e [expr {$id_a / $w_um}]] \
                [format %.6g [expr {$gm_s / $id_a}]] \
                [format %.6g [expr {$gds_s / $id_a}]] \
                [format %.6g $vth_v] \
                [format %.6e [expr {$thermal / $w_um}]] \
                [format %.6e [expr {$flicker_low / $w_um}]] \
                [format %.6g [expr {log($flicker_low / $flicker_high) / log($high_hz / $low_hz)}]] \
                [format %.6e [expr {$gm_s / (2 * $pi * $cgg_f)}]] \
                [format %.6g [expr {$gmb_s / $id_a}]]]
            dict set widths [format %.6g $w_um] 1
        }
    }
    return [list $rows [dict keys $widths]]
}

# Read the resistor deck's files, one per resistor with a row per length
proc quise::tables::convert_resistors {folder resistors lengths} {
    variable resistor_columns
    set result {}
    foreach resistor $resistors {
        set data [file join $folder $resistor.dat]
        set rows {}
        foreach row [data_rows $data $resistor_columns [llength $lengths] $folder] length $lengths {
            lassign $row number fields
            lassign $fields l_um r_ohm
            if {abs($l_um - $length) > 1e-9 * $length} {
                quise::fail "$data:$number: length $l_um um, but the deck set $length um there"
            }
            if {$r_ohm <= 0} {
                quise::fail "$data:$number: r_ohm is $r_ohm, not a positive resistance\
                    (-1 marks a length the deck did not reach)"
            }
            lappend rows [list [format %.6g $l_um] [format %.8g $r_ohm]]
        }
        dict set result $resistor $rows
    }
    return $result
}

# Gather the rows of a table's runs and write it
proc quise::tables::write_table {device corner names folder} {
    variable runs
    variable columns
    variable flicker_reference_hz

    set rows {}
    set widths {}
    foreach name $names {
        lappend rows {*}[dict get $runs $name rows]
        lappend widths {*}[dict get $runs $name widths]
    }
    set widths [lsort -unique -real $widths]
    if {[llength $widths] != 1} {
        quise::fail "several finger widths were simulated: $widths"
    }

    # Order by length, drain voltage, gate voltage
    set rows [lsort -real -index 2 $rows]
    set rows [lsort -real -index 1 $rows]
    set rows [lsort -real -index 0 $rows]

    set lines [list \
        "# written by quise tables" \
        "# device: $device" \
        "# model: [device_setting $device model]" \
        "# kit: [file tail [quise::kit_root]]" \
        "# corner: $corner" \
        "# process: [corner_setting $corner process]" \
        "# temperature_c: [corner_setting $corner temperature]" \
        "# finger_width_um: $widths" \
        "# signs: voltages and current are magnitudes" \
        "# noise: drain current densities per um of finger width" \
        "# flicker_reference_hz: $flicker_reference_hz" \
        [join $columns \t]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    set table [path $device $corner $folder]
    quise::write_file $table "[join $lines \n]\n"
    read $table
    quise::say "tables: ${device}_$corner written: [shown $table]"
    return $table
}

# Write the table of one resistor at one corner and check its line
proc quise::tables::write_resistor_table {resistor corner names folder} {
    variable runs
    variable resistor_columns
    variable resistor_bias_v

    set rows {}
    foreach name $names {
        lappend rows {*}[dict get $runs $name rows $resistor]
    }
    set lines [list \
        "# written by quise tables" \
        "# resistor: $resistor" \
        "# model: [resistor_setting $resistor model]" \
        "# kit: [file tail [quise::kit_root]]" \
        "# corner: $corner" \
        "# process: [corner_setting $corner process]" \
        "# temperature_c: [corner_setting $corner temperature]" \
        "# w_um: [resistor_setting $resistor w_um]" \
        "# bias: $resistor_bias_v V from r0 to r1, with r1 and sub at 0 V" \
        [join $resistor_columns \t]]
    foreach row [lsort -real -index 0 $rows] {
        lappend lines [join $row \t]
    }
    set table [path $resistor $corner $folder]
    quise::write_file $table "[join $lines \n]\n"
    set line [load_resistor $resistor $corner $folder]
    quise::say [format "tables: %s_%s written: %s (%.6g ohm/um, %.6g ohm in the ends)" \
        $resistor $corner [shown $table] [dict get $line ohm_per_um] [dict get $line end_ohm]]
    return $table
}

proc quise::tables::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc quise::tables::shown {path} {
    set prefix "$quise::root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc quise::tables::key {value} {
    return [format %.10g $value]
}

# Read a tab-separated table with '# key: value' metadata and the given columns
#
# Gives the metadata, the header and each data row with its line number.
proc quise::tables::parse {path columns what} {
    if {![file isfile $path]} {
        quise::fail "$what $path is missing; build it with 'make tables'"
    }
    set meta {}
    set header {}
    set rows {}
    set number 0
    foreach line [split [quise::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }

        # Keep '# key: value' comments as metadata
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*([A-Za-z_]+):\s*(.*?)\s*$} $line -> key value]} {
                dict set meta $key $value
            }
            continue
        }

        # Check the header
        set fields [split $line \t]
        if {[llength $header] == 0} {
            if {[is_number [string trim [lindex $fields 0]]]} {
                quise::fail "$path:$number: data before the header line (expected columns: [join $columns { }])"
            }
            foreach column $columns {
                if {$column ni $fields} {
                    quise::fail "$path:$number: header has no column '$column'"
                }
            }
            foreach column $fields {
                if {[llength [lsearch -all -exact $fields $column]] > 1} {
                    quise::fail "$path:$number: column '$column' appears twice in the header"
                }
            }
            set header $fields
            continue
        }

        # Check one data row
        if {[llength $fields] != [llength $header]} {
            quise::fail "$path:$number: expected [llength $header] fields, found [llength $fields]"
        }
        foreach column $header field $fields {
            if {![is_number $field]} {
                quise::fail "$path:$number: column '$column' holds '$field', which is not a number"
            }
        }
        lappend rows [list $number $fields]
    }
    if {[llength $header] == 0} {
        quise::fail "$path has no header line (expected columns: [join $columns { }])"
    }
    if {[llength $rows] == 0} {
        quise::fail "$path is empty: it has a header but no data rows"
    }
    return [list $meta $header $rows]
}

proc quise::tables::read {path} {
    variable columns
    lassign [parse $path $columns "gm/ID table"] meta header rows

    # Group by length and drain voltage
    set l_index [lsearch -exact $header l_um]
    set vds_index [lsearch -exact $header vds_v]
    set vgs_index [lsearch -exact $header vgs_v]
    set grouped {}
    foreach row $rows {
        lassign $row number fields
        set pair [list [key [lindex $fields $l_index]] [key [lindex $fields $vds_index]]]
        dict lappend grouped $pair [list $number $fields]
    }

    # Sort each curve by gate voltage and refuse repeated points
    set curves {}
    dict for {pair points} $grouped {
        lassign $pair l vds
        set points [lsort -real -index [list 1 $vgs_index] $points]
        set previous ""
        foreach point $points {
            lassign $point number fields
            set vgs [lindex $fields $vgs_index]
            if {$previous ne "" && $vgs == $previous} {
                quise::fail "$path:$number: vgs_v $vgs appears twice at l_um $l, vds_v $vds"
            }
            set previous $vgs
        }
        dict set curves $l $vds [lmap point $points {lindex $point 1}]
    }
    return [dict create path $path meta $meta columns $header curves $curves]
}

# Read the table of one device at one corner and check that it is that corner's
proc quise::tables::load {device corner {folder ""}} {
    variable flicker_reference_hz
    device_setting $device model
    set process [corner_setting $corner process]
    set temperature [corner_setting $corner temperature]
    set path [path $device $corner $folder]
    if {![file isfile $path]} {
        quise::fail "there is no table of $device at corner $corner ([shown $path]);\
            build it with 'make tables'"
    }
    set table [read $path]

    # Compare the metadata with the limits files' corner
    set meta [dict get $table meta]
    foreach {key expected} [list device $device corner $corner process $process \
            temperature_c $temperature flicker_reference_hz $flicker_reference_hz] {
        if {![dict exists $meta $key]} {
            quise::fail "$path gives no $key, so it cannot be checked as the table of $device at corner $corner"
        }
        set value [dict get $meta $key]
        if {[is_number $expected] ? !([is_number $value] && $value == $expected) : $value ne $expected} {
            quise::fail "$path gives $key '$value', but the table of $device at corner $corner\
                needs '$expected'; rebuild it with 'make tables'"
        }
    }
    return $table
}

# Curve is a list of rows sorted by vgs_v
proc quise::tables::curve {table l vds} {
    set curves [dict get $table curves]
    set path [dict get $table path]
    set l_key [match $l [dict keys $curves] "length l_um" $path]
    set vds_key [match $vds [dict keys [dict get $curves $l_key]] "drain voltage vds_v" $path]
    return [dict get $curves $l_key $vds_key]
}

proc quise::tables::match {value keys what path} {
    set available [join [lsort -real $keys] { }]
    if {![is_number $value]} {
        quise::fail "$what '$value' is not a number (available in $path: $available)"
    }
    foreach key $keys {
        if {abs($key - $value) <= 1e-9 * max(1.0, abs($key))} {
            return $key
        }
    }
    quise::fail "$what $value is not in $path (available: $available)"
}

proc quise::tables::lengths {table} {
    return [lsort -real [dict keys [dict get $table curves]]]
}

proc quise::tables::drain_voltages {table l} {
    set curves [dict get $table curves]
    set l_key [match $l [dict keys $curves] "length l_um" [dict get $table path]]
    return [lsort -real [dict keys [dict get $curves $l_key]]]
}

proc quise::tables::row_dict {table fields} {
    set result {}
    foreach column [dict get $table columns] field $fields {
        dict set result $column $field
    }
    return $result
}

# Blend two rows column by column, a fraction of the way from first to second
proc quise::tables::blend {first second fraction} {
    return [lmap a $first b $second {expr {$a + $fraction * ($b - $a)}}]
}

proc quise::tables::at {table l vds vgs} {
    set points [curve $table $l $vds]
    set path [dict get $table path]
    set vgs_index [lsearch -exact [dict get $table columns] vgs_v]
    set low [lindex $points 0 $vgs_index]
    set high [lindex $points end $vgs_index]
    if {![is_number $vgs] || $vgs < $low || $vgs > $high} {
        quise::fail "vgs_v '$vgs' is outside $path at l_um $l, vds_v $vds (range $low to $high)"
    }

    # Find the sweep interval holding vgs
    set index 0
    while {$index < [llength $points] - 1
            && [lindex $points [expr {$index + 1}] $vgs_index] <= $vgs} {
        incr index
    }
    set first [lindex $points $index]
    set vgs_first [lindex $first $vgs_index]
    if {$index == [llength $points] - 1 || $vgs == $vgs_first} {
        return [row_dict $table $first]
    }
    set second [lindex $points [expr {$index + 1}]]
    set fraction [expr {double($vgs - $vgs_first) / ([lindex $second $vgs_index] - $vgs_first)}]
    set result [row_dict $table [blend $first $second $fraction]]
    dict set result vgs_v [expr {double($vgs)}]
    return $result
}

proc quise::tables::solve {table l vds column target} {
    variable current_floor
    set path [dict get $table path]
    set columns [dict get $table columns]
    set index [lsearch -exact $columns $column]
    if {$index < 0} {
        quise::fail "column '$column' is not in $path (columns: [join $columns { }])"
    }
    if {![is_number $target]} {
        quise::fail "target '$target' for $column is not a number"
    }

    # Drop points under the leakage floor when solving for gm/ID
    set points [curve $table $l $vds]
    if {$column eq "gm_id"} {
        set id_index [lsearch -exact $columns id_a_per_um]
        set points [lmap point $points {
            if {[lindex $point $id_index] < $current_floor} continue
            set point
        }]
    }
    if {[llength $points] == 0} {
        quise::fail "$path has no points above $current_floor A/um at l_um $l, vds_v $vds"
    }

    # Take the first crossing from low to high vgs
    set previous [lindex $points 0]
    if {[lindex $previous $index] == $target} {
        return [row_dict $table $previous]
    }
    foreach point [lrange $points 1 end] {
        set below [expr {[lindex $previous $index] - $target}]
        set above [expr {[lindex $point $index] - $target}]
        if {$above == 0} {
            return [row_dict $table $point]
        }
        if {$below * $above < 0} {
            set fraction [expr {double($below) / ($below - $above)}]
            set result [row_dict $table [blend $previous $point $fraction]]
            dict set result $column [expr {double($target)}]
            return $result
        }
        set previous $point
    }
    set values [lmap point $points {lindex $point $index}]
    quise::fail "$column never reaches $target at l_um $l, vds_v $vds in $path\
        (range [tcl::mathfunc::min {*}$values] to [tcl::mathfunc::max {*}$values])"
}

# Find the weak-inversion gm/ID nearest strong inversion
#
# The sky130 pfet model has a second, steeper subthreshold slope at low current
# (gm/ID near 31 /V at 27 C against 17.4 /V on the main plateau), and at 85 C
# the main plateau shrinks to a shoulder whose gm/ID still falls by about 5 %
# per e-fold of current. Walk down from strong inversion to the first point
# where the relative slope of gm/ID stops falling, and take that point when it
# is flat enough, instead of the largest gm/ID of the sweep.
proc quise::tables::weak_gm_id {table l vds} {
    variable current_floor
    variable plateau_slope
    set columns [dict get $table columns]
    set id_index [lsearch -exact $columns id_a_per_um]
    set gm_id_index [lsearch -exact $columns gm_id]
    set points {}
    foreach point [curve $table $l $vds] {
        set current [lindex $point $id_index]
        if {$current >= $current_floor} {
            lappend points [list [expr {log($current)}] [lindex $point $gm_id_index]]
        }
    }
    if {[llength $points] < 3} {
        quise::fail "[dict get $table path] has fewer than 3 points above $current_floor A/um at l_um $l, vds_v $vds"
    }

    # Take the relative slope of each step, from the highest current down
    set points [lsort -real -decreasing -index 0 $points]
    set steps {}
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] upper_log upper_value
        lassign [lindex $points $index] lower_log lower_value
        set step [expr {$upper_log - $lower_log}]
        if {$step <= 0} {
            continue
        }
        set slope [expr {abs($lower_value - $upper_value) / (0.5 * ($lower_value + $upper_value) * $step)}]
        lappend steps [list $slope [expr {max($upper_value, $lower_value)}]]
    }

    # Stop at the first step that is flatter than the next
    for {set index 0} {$index < [llength $steps]} {incr index} {
        lassign [lindex $steps $index] slope value
        set next [lindex $steps [expr {$index + 1}] 0]
        if {$slope < $plateau_slope && ($next eq "" || $slope <= $next)} {
            return $value
        }
    }
    quise::fail "[dict get $table path] shows no weak-inversion plateau of gm/ID at l_um $l, vds_v $vds"
}

proc quise::tables::temperature {table} {
    set meta [dict get $table meta]
    if {![dict exists $meta temperature_c] || ![is_number [dict get $meta temperature_c]]} {
        quise::fail "[dict get $table path] does not give its temperature_c"
    }
    return [dict get $meta temperature_c]
}

# Read the table of one resistor at one corner, check it is that corner's and fit its line
proc quise::tables::load_resistor {resistor corner {folder ""}} {
    variable resistor_columns
    variable resistor_fit_limit
    set model [resistor_setting $resistor model]
    set width [resistor_setting $resistor w_um]
    set process [corner_setting $corner process]
    set temperature [corner_setting $corner temperature]
    set path [path $resistor $corner $folder]
    if {![file isfile $path]} {
        quise::fail "there is no table of $resistor at corner $corner ([shown $path]);\
            build it with 'make tables'"
    }
    lassign [parse $path $resistor_columns "resistor table"] meta header rows

    # Compare the metadata with the limits files' corner
    foreach {key expected} [list resistor $resistor model $model corner $corner process $process \
            temperature_c $temperature w_um $width] {
        if {![dict exists $meta $key]} {
            quise::fail "$path gives no $key, so it cannot be checked as the table of $resistor at corner $corner"
        }
        set value [dict get $meta $key]
        if {[is_number $expected] ? !([is_number $value] && $value == $expected) : $value ne $expected} {
            quise::fail "$path gives $key '$value', but the table of $resistor at corner $corner\
                needs '$expected'; rebuild it with 'make tables'"
        }
    }

    # Take the points, refusing repeated lengths and values that are not positive
    set l_index [lsearch -exact $header l_um]
    set r_index [lsearch -exact $header r_ohm]
    set points {}
    set seen {}
    foreach row $rows {
        lassign $row number fields
        set l [lindex $fields $l_index]
        set r [lindex $fields $r_index]
        if {$l <= 0 || $r <= 0} {
            quise::fail "$path:$number: l_um $l and r_ohm $r must both be positive"
        }
        if {[dict exists $seen [key $l]]} {
            quise::fail "$path:$number: l_um $l appears twice"
        }
        dict set seen [key $l] 1
        lappend points [list $l $r]
    }
    if {[llength $points] < 2} {
        quise::fail "$path has only [llength $points] row, and a line needs at least two lengths"
    }
    set points [lsort -real -index 0 $points]

    # Fit the line and find its worst relative miss
    lassign [fit_line $points] slope intercept
    if {$slope <= 0} {
        quise::fail "$path gives a line of [format %.6g $slope] ohm/um, which does not grow with length"
    }
    set worst 0.0
    set worst_l ""
    foreach point $points {
        lassign $point l r
        set miss [expr {abs($r - ($slope * $l + $intercept)) / $r}]
        if {$worst_l eq "" || $miss > $worst} {
            set worst $miss
            set worst_l $l
        }
    }
    if {$worst > $resistor_fit_limit} {
        quise::fail [format "%s: the line %.6g ohm/um * l + %.6g ohm misses l_um %s by %.3f %%, over the %g %% limit" \
            $path $slope $intercept $worst_l [expr {100 * $worst}] [expr {100 * $resistor_fit_limit}]]
    }

    # Put back the body's temperature coefficients, which ngspice drops
    set factor [body_factor $resistor $temperature]
    return [dict create name $resistor model $model w_um $width corner $corner process $process \
        temperature_c $temperature ohm_per_um [expr {$slope * $factor}] end_ohm $intercept rows $points \
        path $path worst_miss $worst simulated_ohm_per_um $slope body_factor $factor]
}

# Read the temperature coefficients of a poly resistor's body from the kit
#
# The body's value depends on the voltage across it, so ngspice makes it a
# behavioural element, which keeps the model's value at tnom and ignores its
# tc1 and tc2 (the kit writes tc1 with the sheet resistance in it).
proc quise::tables::body_coefficients {resistor {folder ""}} {
    variable body_cache
    set body [resistor_setting $resistor body]
    if {$folder eq ""} {
        set folder [file join [quise::kit_root] libs.tech combined continuous]
    }
    if {[info exists body_cache] && [dict exists $body_cache $folder $body]} {
        return [dict get $body_cache $folder $body]
    }
    set models [file join $folder models_resistors.spice]
    set text [quise::read_file $models]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp [format {\.subckt\s+%s\s(.*?)\.ends\s+%s} $body $body] $text -> block]} {
        quise::fail "$models has no subcircuit $body"
    }
    # The braces of the kit's expression are matched as \x7b and \x7d
    set pattern [format {\.model\s+resbody\s+r\s+tc1\s*=\s*\x7b(%s)-(%s)\*(\w+)\x7d\s+tc2\s*=\s*(%s)\s+tnom\s*=\s*(%s)} \
        $number $number $number $number]
    if {![regexp $pattern $block -> tc1 slope parameter tc2 tnom]} {
        quise::fail "$models: the body model of $body is not in the form\
            '.model resbody r tc1 = (A-B*PARAMETER) tc2 = C tnom = D'"
    }
    set parameters [file join $folder parameters_res_nom.spice]
    if {![regexp -line [format {^\.param\s+%s\s*=\s*\x7b(%s)\+} $parameter $number] \
            [quise::read_file $parameters] -> sheet]} {
        quise::fail "$parameters has no nominal value of $parameter"
    }
    set result [dict create tc1 [expr {$tc1 - $slope * $sheet}] tc2 [expr {double($tc2)}] tnom [expr {double($tnom)}]]
    dict set body_cache $folder $body $result
    return $result
}

# Scale a body resistance from tnom to a temperature
proc quise::tables::body_factor {resistor celsius} {
    set coefficients [body_coefficients $resistor]
    set delta [expr {$celsius - [dict get $coefficients tnom]}]
    return [expr {1.0 + [dict get $coefficients tc1] * $delta + [dict get $coefficients tc2] * $delta ** 2}]
}

# Fit r = slope * l + intercept by least squares over points of l and r
proc quise::tables::fit_line {points} {
    set count [llength $points]
    set l_sum 0.0
    set r_sum 0.0
    foreach point $points {
        lassign $point l r
        set l_sum [expr {$l_sum + $l}]
        set r_sum [expr {$r_sum + $r}]
    }
    set l_mean [expr {$l_sum / $count}]
    set r_mean [expr {$r_sum / $count}]
    set spread 0.0
    set product 0.0
    foreach point $points {
        lassign $point l r
        set spread [expr {$spread + ($l - $l_mean) ** 2}]
        set product [expr {$product + ($l - $l_mean) * ($r - $r_mean)}]
    }
    if {$spread == 0} {
        quise::fail "a line cannot be fitted to points of one length"
    }
    set slope [expr {$product / $spread}]
    return [list $slope [expr {$r_mean - $slope * $l_mean}]]
}

proc quise::tables::resistance {table l_um} {
    variable resistor_range_um
    lassign $resistor_range_um shortest longest
    set name [dict get $table name]
    if {![is_number $l_um] || $l_um <= 0} {
        quise::fail "length '$l_um' of $name is not a positive number of um"
    }
    if {$l_um < $shortest || $l_um > $longest} {
        quise::fail "length $l_um um of $name is outside $shortest to $longest um"
    }
    return [expr {[dict get $table ohm_per_um] * $l_um + [dict get $table end_ohm]}]
}

# Invert the line; a length within 1e-9 of a bound counts as on it
proc quise::tables::resistor_length {table r_ohm} {
    variable resistor_range_um
    lassign $resistor_range_um shortest longest
    set name [dict get $table name]
    if {![is_number $r_ohm] || $r_ohm <= 0} {
        quise::fail "resistance '$r_ohm' of $name is not a positive number of ohms"
    }
    set length [expr {($r_ohm - [dict get $table end_ohm]) / [dict get $table ohm_per_um]}]
    if {$length < $shortest * (1 - 1e-9) || $length > $longest * (1 + 1e-9)} {
        quise::fail [format "%s of %s ohm needs l = %.6g um, outside %g to %g um" \
            $name $r_ohm $length $shortest $longest]
    }
    return $length
}
