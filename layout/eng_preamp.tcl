# Preamplifier layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval quise::eng_preamp {
    namespace import ::quise::layout::*

    # Routing widths and clearances in microns
    variable trunk 0.6
    variable trunk_pitch 1.2
    variable stub 0.4
    variable track 0.3
    variable lane_pitch 0.8
    variable ring 0.5
    variable ring_clearance 0.6
    variable nwell_over_ring 0.3
    variable band_gap 2.5
    variable group_gap 2.0
    variable longest_segment 30

    # Channel trunks from west to east. vdd comes first so that the pair's
    # well reaches it on metal 2 without crossing another net's track, and vss
    # last so that the capacitors' bottom plates reach it on metal 3.
    variable channel_nets {vdd outn tail outp bias cmref gate d7 cm sa sb s3 s4 s12 s13 vss}
}

# Read and check the size report
proc quise::eng_preamp::read_sizes {path} {
    set keys XPAIR.nets
    foreach name {M5 M6 M9A M9B M7 M8 M3 M4 M12 M13} {
        lappend keys $name.type $name.nets $name.w $name.l $name.units
    }
    foreach name {RL1 RL2 RS3 RS4 RS12 RS13 RD} {
        lappend keys $name.model $name.nets $name.l
    }
    foreach name {CO1 CO2} {
        lappend keys $name.model $name.nets $name.w $name.l $name.units
    }
    set sizes [read_size_file $path eng_preamp $keys]
    if {[lsort [dict get $sizes ports]] ne [lsort {inp inn outp outn cmref bias vdd vss}]} {
        fail "size file $path gives the ports '[dict get $sizes ports]', not the preamplifier's"
    }
    return $sizes
}

# Give one unit of a sized device as {w l}
proc quise::eng_preamp::unit {sizes name} {
    set w [expr {double([dict get $sizes $name.w]) / [dict get $sizes $name.units]}]
    return [list [to_grid $w] [dict get $sizes $name.l]]
}

# Give a device's drain, gate and source
proc quise::eng_preamp::terminals {sizes name} {
    return [lrange [dict get $sizes $name.nets] 0 2]
}

# Check that the devices of one row share their unit
proc quise::eng_preamp::same_unit {sizes names} {
    set first [unit $sizes [lindex $names 0]]
    foreach name [lrange $names 1 end] {
        if {[unit $sizes $name] ne $first} {
            fail "$name has units of w, l = [unit $sizes $name] um, but [lindex $names 0] has $first; one row holds one unit"
        }
        if {[dict get $sizes $name.type] ne [dict get $sizes [lindex $names 0].type]} {
            fail "$name is a [dict get $sizes $name.type], but [lindex $names 0] is a [dict get $sizes [lindex $names 0].type]"
        }
    }
    return $first
}

# Read the pair cell's outline and port places
proc quise::eng_preamp::pair_geometry {mag} {
    set text [read_text $mag "pair layout"]
    set ports {}
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set ports $name [list $layer [expr {($x1 + $x2) / 2.0 * 0.005}] [expr {($y1 + $y2) / 2.0 * 0.005}]]
    }
    foreach name {inp inn dp dn tail vdd vss} {
        if {![dict exists $ports $name]} {
            fail "pair layout $mag has no port $name"
        }
    }
    path search [concat [file dirname [file normalize $mag]] [path search]]
    load [file rootname [file tail $mag]]
    select top cell
    lassign [box values] x1 y1 x2 y2
    set outline [lmap value [list $x1 $y1 $x2 $y2] {magic::i2u $value}]
    return [dict create ports $ports outline $outline]
}

# Work out the trunk places of the routing channel
proc quise::eng_preamp::plan_channel {west} {
    variable trunk
    variable trunk_pitch
    variable channel_nets
    set trunks {}
    set x [expr {$west + $trunk / 2.0}]
    foreach net $channel_nets {
        dict set trunks $net [to_grid $x]
        set x [expr {$x + $trunk_pitch}]
    }
    return $trunks
}

# Give the western end of each net's tracks: just past its trunk
proc quise::eng_preamp::track_ends {trunks} {
    variable trunk
    return [dict map {net x} $trunks {expr {$x - $trunk / 2.0}}]
}

# Record where a track of a net meets its trunk
proc quise::eng_preamp::land {net y {layer m2}} {
    variable landings
    lappend landings [list $net [to_grid $y] $layer]
}

# Tie a tap ring to the tracks of its net where they cross its west side
proc quise::eng_preamp::tie_ring {row ring_x net} {
    foreach entry [dict get $row tracks] {
        lassign $entry name y
        if {$name eq $net} {
            via via1 $ring_x $y
        }
    }
}

# Draw the sinks M3, M4 and the CMFB diodes M12, M13 in one row
proc quise::eng_preamp::draw_sinks {sizes x y ends} {
    variable ring
    variable ring_clearance
    lassign [same_unit $sizes {M3 M4 M12 M13}] w l
    set count [dict get $sizes M3.units]
    if {[dict get $sizes M4.units] != $count || $count % 2 != 0} {
        fail "sinks of [dict get $sizes M3.units] and [dict get $sizes M4.units] units do not split into a symmetric row"
    }

    # Interleave the sinks ABBA on each side of the diodes and mirror the
    # east side, so M3 and M4 share one centroid for any count
    set west {}
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend west {*}[expr {$k % 2 == 0 ? {M3 M4} : {M4 M3}}]
    }
    set east [lreverse $west]
    set order [concat dummy $west M12 M13 $east dummy]
    set nets [dict create dummy vss]
    foreach name {M3 M4 M12 M13} {
        dict set nets $name [terminals $sizes $name]
    }

    set inner_x [expr {$x + $ring}]
    set inner_y [expr {$y + $ring}]
    set row [transistor_row sinks sky130_fd_pr__[dict get $sizes M3.type] $w $l 1 $order $nets \
        [expr {$inner_x + $ring_clearance}] [expr {$inner_y + $ring_clearance}] $ends]
    lassign [dict get $row outline] - - row_x2 row_y2
    set inner_x2 [expr {$row_x2 + $ring_clearance}]
    set inner_y2 [expr {$row_y2 + $ring_clearance}]
    tap_ring p $inner_x $inner_y $inner_x2 $inner_y2 $ring
    tie_ring $row [expr {$inner_x - $ring / 2.0}] vss
    foreach entry [dict get $row tracks] {
        land {*}$entry
    }
    say "eng_preamp: sinks row of [llength $order] units, w = $w um, l = $l um"
    return [list [expr {$x + 2 * $ring + $inner_x2 - $inner_x}] [expr {$inner_y2 + $ring}]]
}

# Draw the tail, its diode and the CMFB sources in two rows of one well
proc quise::eng_preamp::draw_tail {sizes x y ends} {
    variable ring
    variable ring_clearance
    variable nwell_over_ring
    lassign [same_unit $sizes {M5 M6 M9A M9B}] w l
    set count [dict get $sizes M5.units]
    if {$count % 4 != 0} {
        fail "tail of $count units does not split into two symmetric rows"
    }
    set side [lrepeat [expr {$count / 4}] M5]
    set orders [list [concat dummy $side M9A M6 M9B $side dummy] [concat dummy $side dummy dummy dummy $side dummy]]
    set nets [dict create dummy vdd]
    foreach name {M5 M6 M9A M9B} {
        dict set nets $name [terminals $sizes $name]
    }

    # Put M9A and M9B on each side of M6, so the CMFB sources share one
    # centroid and the same neighbours, and stack the rows with a well tap
    # between them
    set inner_x [expr {$x + $ring + $nwell_over_ring}]
    set inner_y [expr {$y + $ring + $nwell_over_ring}]
    set row_y [expr {$inner_y + $ring_clearance}]
    set rows {}
    foreach order $orders suffix {a b} {
        set row [transistor_row tail_$suffix sky130_fd_pr__[dict get $sizes M5.type] $w $l 1 $order $nets \
            [expr {$inner_x + $ring_clearance}] $row_y $ends]
        lappend rows $row
        lassign [dict get $row outline] - - row_x2 row_y2
        set row_y [expr {$row_y2 + 2 * $ring_clearance + $ring}]
    }
    set inner_x2 [expr {$row_x2 + $ring_clearance}]
    set inner_y2 [expr {$row_y2 + $ring_clearance}]
    set middle [expr {[lindex [dict get [lindex $rows 0] outline] 3] + $ring_clearance}]
    tap_strip n [expr {$inner_x - $ring}] $middle [expr {$inner_x2 + $ring}] [expr {$middle + $ring}]
    tap_ring n $inner_x $inner_y $inner_x2 $inner_y2 $ring
    paint_rect nwell $x $y [expr {$inner_x2 + $ring + $nwell_over_ring}] [expr {$inner_y2 + $ring + $nwell_over_ring}]
    foreach row $rows {
        tie_ring $row [expr {$inner_x - $ring / 2.0}] vdd
        foreach entry [dict get $row tracks] {
            land {*}$entry
        }
    }
    say "eng_preamp: tail rows of [llength [lindex $orders 0]] units, w = $w um, l = $l um"
    return [list [expr {$inner_x2 + $ring + $nwell_over_ring}] [expr {$inner_y2 + $ring + $nwell_over_ring}]]
}

# Draw one CMFB device between dummies in a well of its own source
proc quise::eng_preamp::draw_cmfb_device {sizes name x y ends} {
    variable ring
    variable ring_clearance
    variable nwell_over_ring
    lassign [unit $sizes $name] w l
    lassign [terminals $sizes $name] drain gate source
    set body [lindex [dict get $sizes $name.nets] 3]
    if {$body ne $source} {
        fail "$name has its body on $body, not on its source $source; its well would need a net of its own"
    }
    set order [concat dummy [lrepeat [dict get $sizes $name.units] $name] dummy]
    set nets [dict create dummy $source $name [list $drain $gate $source]]
    set inner_x [expr {$x + $ring + $nwell_over_ring}]
    set inner_y [expr {$y + $ring + $nwell_over_ring}]
    set row [transistor_row cmfb_$name sky130_fd_pr__[dict get $sizes $name.type] $w $l 1 $order $nets \
        [expr {$inner_x + $ring_clearance}] [expr {$inner_y + $ring_clearance}] $ends]
    lassign [dict get $row outline] - - row_x2 row_y2
    set inner_x2 [expr {$row_x2 + $ring_clearance}]
    set inner_y2 [expr {$row_y2 + $ring_clearance}]
    tap_ring n $inner_x $inner_y $inner_x2 $inner_y2 $ring
    paint_rect nwell $x $y [expr {$inner_x2 + $ring + $nwell_over_ring}] [expr {$inner_y2 + $ring + $nwell_over_ring}]
    tie_ring $row [expr {$inner_x - $ring / 2.0}] $source
    foreach entry [dict get $row tracks] {
        land {*}$entry
    }
    say "eng_preamp: $name between dummies in a well on $source"
    return [list [expr {$inner_x2 + $ring + $nwell_over_ring}] [expr {$inner_y2 + $ring + $nwell_over_ring}]]
}

# Plan one resistor group: its order, terminal nets and the sides they land on
proc quise::eng_preamp::plan_resistors {sizes names} {
    variable longest_segment
    set model [dict get $sizes [lindex $names 0].model]
    set length [dict get $sizes [lindex $names 0].l]
    foreach name $names {
        if {[dict get $sizes $name.model] ne $model || [dict get $sizes $name.l] != $length} {
            fail "$name is [dict get $sizes $name.model] of [dict get $sizes $name.l] um, but [lindex $names 0] is $model of $length um; a matched group needs equal resistors"
        }
    }
    lassign [resistor_segments $length $longest_segment] count segment

    # Interleave a matched pair ABBA, in an even count of segments so that
    # both share one centroid
    if {[llength $names] == 2 && $count % 2 != 0} {
        incr count
        set segment [format %.2f [expr {round(double($length) / $count * 100.0) / 100.0}]]
    }
    set order dummy
    for {set k 0} {$k < $count} {incr k} {
        if {[llength $names] == 2 && $k % 2 == 1} {
            lappend order {*}[lreverse $names]
        } else {
            lappend order {*}$names
        }
    }
    lappend order dummy

    # Put the outer net first, so that a tap of a matched pair lands last
    set ends [dict create dummy vss]
    set sides {below {} above {}}
    foreach name $names {
        lassign [dict get $sizes $name.nets] first second
        if {$first in {cm vss} || $second in {outn outp}} {
            lassign [list $second $first] first second
        }
        dict set ends $name [list $first $second]
        dict lappend sides below $first
        dict lappend sides [expr {$count % 2 == 0 ? "below" : "above"}] $second
    }
    dict lappend sides below vss
    return [dict create model $model segment $segment order $order ends $ends sides $sides]
}

# Draw the resistors in one band: R_L, the sink and diode degeneration, RD
proc quise::eng_preamp::draw_resistors {sizes x y west} {
    variable lane_pitch
    variable track
    variable group_gap
    set groups {}
    foreach names {{RL1 RL2} {RS3 RS4} {RS12 RS13} RD} {
        lappend groups [plan_resistors $sizes $names]
    }

    # Give each net one lane on each side it lands on
    set lanes {below {} above {}}
    foreach side {below above} {
        set nets {}
        foreach group $groups {
            lappend nets {*}[dict get $group sides $side]
        }
        set nets [lsort -unique $nets]
        set k 0
        foreach net $nets {
            dict set lanes $side $net $k
            incr k
        }
    }
    set clearance $::quise::layout::resistor_lane_clearance
    set below [dict size [dict get $lanes below]]
    set group_y [expr {$y + ($below - 1) * $lane_pitch + $track + $clearance}]
    dict for {net k} [dict get $lanes below] {
        dict set lanes below $net [expr {$group_y - $clearance - $track / 2.0 - $k * $lane_pitch}]
    }

    # Draw the groups from west to east
    set group_x $x
    set top $group_y
    set drawn {}
    foreach group $groups names {{RL1 RL2} {RS3 RS4} {RS12 RS13} RD} {
        lassign [resistor_outline [join $names _] [dict get $group model] [dict get $group segment] \
            [llength [dict get $group order]]] - height
        set top [expr {max($top, $group_y + $height)}]
    }
    dict for {net k} [dict get $lanes above] {
        dict set lanes above $net [expr {$top + $clearance + $track / 2.0 + $k * $lane_pitch}]
    }
    foreach group $groups names {{RL1 RL2} {RS3 RS4} {RS12 RS13} RD} {
        set result [resistor_group [join $names _] [dict get $group model] [dict get $group segment] \
            [dict get $group order] [dict get $group ends] $group_x $group_y $lanes $west]
        set group_x [expr {[lindex [dict get $result outline] 2] + $group_gap}]
        say "eng_preamp: [join $names /] in [expr {([llength [dict get $group order]] - 2) / [llength $names]}] segments each of [dict get $group segment] um"
    }
    foreach side {below above} {
        dict for {net lane_y} [dict get $lanes $side] {
            land $net $lane_y
        }
    }
    set lanes_top [expr {$top + $clearance + $track + ([dict size [dict get $lanes above]] - 1) * $lane_pitch}]
    return [list [expr {$group_x - $group_gap}] $lanes_top]
}

# Place the pair and bring its drains, tail and well out to the channel
proc quise::eng_preamp::draw_pair {pair trunks} {
    variable stub
    lassign [dict get $pair outline] x1 y1 x2 y2
    place eng_pair pair [expr {-$x1}] [expr {-$y1}]
    set ports [dict map {name place} [dict get $pair ports] {
        lassign $place layer x y
        list $layer [expr {$x - $x1}] [expr {$y - $y1}]
    }]
    set east [expr {$x2 - $x1}]

    # Cross the channel on metal 4 from the pair's own trunks
    set offset -3.0
    foreach {port net} {dp outn tail tail dn outp} {
        lassign [dict get $ports $port] - x y
        set y [to_grid [expr {$y + $offset}]]
        via via3 $x $y
        segment m4 $stub $x $y [dict get $trunks $net] $y
        land $net $y m4
        set offset [expr {$offset + 3.0}]
    }

    # Reach the well ring from its east side on metal 2
    lassign [dict get $ports vdd] - vdd_x vdd_y
    set ring_x [expr {$east - $vdd_x}]
    via via1 $ring_x $vdd_y
    segment m2 0.3 $ring_x $vdd_y [dict get $trunks vdd] $vdd_y
    land vdd $vdd_y

    # Join the substrate ring to the sinks' ring along the bottom edge
    lassign [dict get $ports vss] - vss_x -
    return [dict create ports $ports east $east height [expr {$y2 - $y1}] ring [expr {2 * $vss_x}]]
}

# Draw the output capacitors over the field and reach their plates
proc quise::eng_preamp::draw_capacitors {sizes x y trunks} {
    variable stub
    foreach name {CO1 CO2} {
        foreach key {model w l units} {
            if {[dict get $sizes $name.$key] ne [dict get $sizes CO1.$key]} {
                fail "CO1 and CO2 differ in $key; the capacitors are drawn as one array of equal units"
            }
        }
    }
    set units [dict get $sizes CO1.units]
    if {$units % 2 != 0} {
        fail "CO1 of $units units does not fill two rows"
    }
    set row_units [expr {$units / 2}]
    set top [lindex [dict get $sizes CO1.nets] 0]
    set bottom_top [lindex [dict get $sizes CO2.nets] 0]
    set plan [list [lrepeat $row_units $bottom_top] [lrepeat $row_units $bottom_top] \
        [lrepeat $row_units $top] [lrepeat $row_units $top]]
    set array [mim_array outputs [dict get $sizes CO1.model] [dict get $sizes CO1.w] [dict get $sizes CO1.l] \
        $plan $x $y vss]

    # Reach the top plates on metal 4 and the bottom plates on metal 3
    dict for {net rect} [dict get $array top] {
        lassign $rect x1 y1 x2 y2
        set stub_y [to_grid [expr {($y1 + $y2) / 2.0}]]
        segment m4 $stub [dict get $trunks $net] $stub_y $x2 $stub_y
        land $net $stub_y m4
    }
    lassign [dict get $array bottom vss] x1 y1 x2 y2
    set stub_y [to_grid [expr {($y1 + $y2) / 2.0}]]
    segment m3 $stub [dict get $trunks vss] $stub_y $x2 $stub_y

    # Find a place on each top plate of the east column for its port
    set east {}
    set w [dict get $sizes CO1.w]
    set l [dict get $sizes CO1.l]
    set capm_x [lindex [dict get $array capm_x] end]
    foreach net [list $bottom_top $top] row {0 end} {
        set capm_y [lindex [dict get $array capm_y] $row]
        dict set east $net [list [expr {$capm_x + $w / 2.0}] [expr {$capm_y + $l / 2.0}]]
    }
    say "eng_preamp: CO1 and CO2 in four rows of $row_units units, $w by $l um"
    return [dict create outline [dict get $array outline] east $east]
}

# Draw the channel trunks and tie every landing to its trunk
proc quise::eng_preamp::draw_trunks {trunks top} {
    variable landings
    variable trunk
    set ports {vdd vss bias cmref}
    dict for {net x} $trunks {
        set ys {}
        foreach landing $landings {
            lassign $landing name y layer
            if {$name ne $net} continue
            lappend ys $y
            via [expr {$layer eq "m4" ? "via3" : "via2"}] $x $y
        }
        if {[llength $ys] == 0} {
            fail "no track of $net reaches the channel"
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set high [expr {$net in $ports ? $top : [tcl::mathfunc::max {*}$ys] + 0.5}]
        segment m3 $trunk $x $low $x $high
        if {$net ni $ports} {
            box_to [expr {$x - 0.2}] [expr {($low + $high) / 2.0 - 0.2}] [expr {$x + 0.2}] [expr {($low + $high) / 2.0 + 0.2}]
            label $net c m3
        }
    }
}

# Label the ports in the order of the size report
proc quise::eng_preamp::label_ports {sizes pair trunks capacitors top} {
    set index 0
    foreach net [dict get $sizes ports] {
        incr index
        switch -- $net {
            inp - inn {
                lassign [dict get $pair ports $net] - x y
                port_label $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index input signal
            }
            outp - outn {
                lassign [dict get $capacitors east $net] x y
                port_label $net m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] $index output signal
            }
            default {
                set x [dict get $trunks $net]
                set use [dict get {vdd power vss ground bias signal cmref signal} $net]
                set class [expr {$net in {bias cmref} ? "input" : "inout"}]
                port_label $net m3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] [expr {$top - 0.2}] $index $class $use
            }
        }
    }
}

# Draw the whole cell
proc quise::eng_preamp::draw {sizes pair_mag} {
    variable landings {}
    variable band_gap
    variable trunk
    variable ring

    set pair [pair_geometry $pair_mag]
    cellname create eng_preamp
    load eng_preamp
    box values 0 0 0 0

    # Lay out the channel east of the pair
    lassign [dict get $pair outline] x1 - x2 -
    set trunks [plan_channel [expr {$x2 - $x1 + 1.5}]]
    set ends [track_ends $trunks]
    set field_x [expr {[dict get $trunks vss] + $trunk / 2.0 + 2.0}]
    set placed [draw_pair $pair $trunks]

    # Stack the bands of the field from the south
    lassign [draw_sinks $sizes $field_x 0 $ends] east_1 top
    set ring_x [dict get $placed ring]
    paint_rect m1 [expr {[dict get $placed east] - $ring_x}] 0 [expr {$field_x + $ring}] $ring
    lassign [draw_resistors $sizes $field_x [expr {$top + $band_gap}] $ends] east_2 top
    lassign [draw_tail $sizes $field_x [expr {$top + $band_gap}] $ends] east_3 top
    lassign [draw_cmfb_device $sizes M8 $field_x [expr {$top + $band_gap}] $ends] east_4 top
    lassign [draw_cmfb_device $sizes M7 $field_x [expr {$top + $band_gap}] $ends] east_5 top
    set capacitors [draw_capacitors $sizes $field_x 0 $trunks]

    # Close the channel and label the ports
    set top [expr {max($top, [dict get $placed height], [lindex [dict get $capacitors outline] 3])}]
    draw_trunks $trunks $top
    label_ports $sizes $placed $trunks $capacitors $top
    select top cell
    return [box values]
}

# Write the cell and its generated devices into the output folder
proc quise::eng_preamp::write {out} {
    file mkdir $out
    set here [pwd]

    # Save from inside the folder so that the use lines carry no path
    cd $out
    foreach cell [cellname list allcells] {
        if {$cell in {eng_pair (UNNAMED)} || [string match {*\**} $cell]} continue
        load $cell
        save $cell
    }

    # Drop the folder that Magic writes into the pair's use line when the
    # pair lies beside the cell, so that a copied folder reads its own pair
    set text [read_text eng_preamp.mag "layout"]
    set here_path [file normalize [pwd]]
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^use eng_pair +(\S+) +(\S+)$} $line -> instance folder]
                && [file normalize $folder] eq $here_path} {
            set line "use eng_pair  $instance"
        }
        lappend lines $line
    }
    set channel [open eng_preamp.mag w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    cd $here
}

proc quise::eng_preamp::main {} {
    set size_path [expr {[info exists ::env(QUISE_SIZE)] ? $::env(QUISE_SIZE) : "build/size/eng_preamp.tcl"}]
    set out [expr {[info exists ::env(QUISE_OUT)] ? $::env(QUISE_OUT) : "build/mag"}]
    set pair_mag [expr {[info exists ::env(QUISE_PAIR)] ? $::env(QUISE_PAIR) : [file join $out eng_pair.mag]}]
    say "eng_preamp: sizes from $size_path"
    set sizes [read_sizes $size_path]
    lassign [draw $sizes $pair_mag] x1 y1 x2 y2
    write $out
    set width [magic::i2u [expr {$x2 - $x1}]]
    set height [magic::i2u [expr {$y2 - $y1}]]
    say [format "eng_preamp: wrote %s, %.2f x %.2f um, %.0f um2" [file join $out eng_preamp.mag] \
        $width $height [expr {$width * $height}]]
}

quise::layout::run_generator eng_preamp quise::eng_preamp::main
