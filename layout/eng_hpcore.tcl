# High-pass core layout

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval quise::eng_hpcore {
    namespace import ::quise::layout::*

    # Routing widths and clearances in microns
    variable trunk 0.4
    variable trunk_pitch 0.8
    variable track 0.3
    variable stack_pitch 0.6
    variable channel_pitch 0.6
    variable ring 0.5
    variable ring_clearance 0.6
    variable nwell_over_ring 0.3
    variable block_gap 2.0
    variable band_gap 2.5
    variable lane_pitch 0.8
    variable mim_gap 0.4

    # Keep each ladder section within this share of its sized length, so
    # that LVS, which allows 1 %, matches it after the segments are merged
    variable ladder_tolerance 0.005
    variable ladder_longest 30.0
    variable ladder_shortest 5.0

    # Channel trunks from west to east. The coupling capacitors' bottom
    # plates reach inp and inn on metal 3, so those two come last.
    variable channel_nets {
        vdd vss hpsel1 hpsel0 fast sel1_n sel1_p sel0_n sel0_p fast_n
        t3 t2 t1 t0 ibias tail awake da ao n1 g s1 vbp hpref hpn hpp inp inn
    }

    variable devices {
        MP1 MP2 MPRP MPRN MN1 MN2 MN3 MA1 MA2 MA3 MA4 MA5 MA6 MP0 MSA MSK MSI
        MS0 MS1 MS2 MS3 MS4 MS5 MFP MFN
        MIS1NN MIS1NP MIS1PN MIS1PP MIS0NN MIS0NP MIS0PN MIS0PP MIFN MIFP
    }
    variable resistors {RP0 RP1 RP2 RP3}
    variable capacitors {CCP CCN CM}
}

# Read and check the size report
proc quise::eng_hpcore::read_sizes {path} {
    variable devices
    variable resistors
    variable capacitors
    set keys {}
    foreach name $devices {
        lappend keys $name.type $name.nets $name.w $name.l $name.units
    }
    foreach name $resistors {
        lappend keys $name.model $name.nets $name.l
    }
    foreach name $capacitors {
        lappend keys $name.model $name.nets $name.w $name.l $name.units
    }
    set sizes [read_size_file $path eng_hpcore $keys]
    if {[lsort [dict get $sizes ports]] ne [lsort {inp inn hpp hpn hpref hpsel1 hpsel0 fast ibias vdd vss}]} {
        fail "size file $path gives the ports '[dict get $sizes ports]', not the high-pass core's"
    }
    return $sizes
}

# Give one unit of a sized device as {w l}
proc quise::eng_hpcore::unit {sizes name} {
    set w [expr {double([dict get $sizes $name.w]) / [dict get $sizes $name.units]}]
    return [list [to_grid $w] [dict get $sizes $name.l]]
}

# Give a device's drain, gate and source
proc quise::eng_hpcore::terminals {sizes name} {
    return [lrange [dict get $sizes $name.nets] 0 2]
}

# Describe one row of a block: its unit, its order and the nets of its labels
proc quise::eng_hpcore::row {sizes order body} {
    set names [lsort -unique [lsearch -all -inline -not -exact $order dummy]]
    set first [lindex $names 0]
    set nets [dict create dummy $body]
    foreach name $names {
        if {[unit $sizes $name] ne [unit $sizes $first] || [dict get $sizes $name.type] ne [dict get $sizes $first.type]} {
            fail "$name is a [dict get $sizes $name.type] of [unit $sizes $name] um, but $first is a\
                [dict get $sizes $first.type] of [unit $sizes $first] um; one row holds one unit"
        }
        if {[lindex [dict get $sizes $name.nets] 3] ne $body} {
            fail "$name has its body on [lindex [dict get $sizes $name.nets] 3], not on $body, the well of its row"
        }
        dict set nets $name [terminals $sizes $name]
    }
    set count [llength [lsearch -all -exact $order $first]]
    foreach name $names {
        set drawn [llength [lsearch -all -exact $order $name]]
        if {$drawn > [dict get $sizes $name.units]} {
            fail "a row draws $drawn units of $name, which has [dict get $sizes $name.units]"
        }
    }
    lassign [unit $sizes $first] w l
    return [dict create device sky130_fd_pr__[dict get $sizes $first.type] w $w l $l order $order nets $nets]
}

# Check that the rows of all blocks draw every unit of the listed devices
proc quise::eng_hpcore::check_units {sizes bands} {
    set drawn {}
    foreach band $bands {
        foreach block [dict get $band blocks] {
            dict for {level spec} [dict get $block rows] {
                foreach label [dict get $spec order] {
                    if {$label ne "dummy"} {
                        dict incr drawn $label
                    }
                }
            }
        }
    }
    dict for {name count} $drawn {
        if {$count != [dict get $sizes $name.units]} {
            fail "the rows draw $count units of $name, but the size report gives it [dict get $sizes $name.units]"
        }
    }
    return $drawn
}

# Split a count into rows as evenly as possible, longer rows first
proc quise::eng_hpcore::split_rows {count rows} {
    set result {}
    for {set k 0} {$k < $rows} {incr k} {
        lappend result [expr {$count / $rows + ($k < $count % $rows)}]
    }
    return $result
}

# Give the orders of a device spread over rows, each row padded with
# dummies to the longest so that the rows end together
proc quise::eng_hpcore::spread {name count rows} {
    set counts [split_rows $count $rows]
    set longest [lindex $counts 0]
    return [lmap k $counts {
        concat dummy [lrepeat $k $name] [lrepeat [expr {$longest - $k + 1}] dummy]
    }]
}

# List the transistor bands from south to north, each a list of levels and
# the blocks that share them. A block is one well or one substrate ring,
# with its body net and a row for each level it spans.
proc quise::eng_hpcore::plan_bands {sizes} {
    # Spread MP1 and MP2 over four rows in wells of their own sources,
    # with the pseudo-resistors and fast switches in a well on hpref
    # between them, so that the three share rows and a centre line
    set mp1 [spread MP1 [dict get $sizes MP1.units] 4]
    set mp2 [spread MP2 [dict get $sizes MP2.units] 4]
    set pair_band [dict create levels 4 blocks [list \
        [block MP1 n s1 $sizes [dict create 1 [lindex $mp1 0] 2 [lindex $mp1 1] 3 [lindex $mp1 2] 4 [lindex $mp1 3]]] \
        [block pseudo n hpref $sizes [dict create 2 {dummy MPRP MPRN dummy} 3 {dummy MFP MFN dummy}]] \
        [block MP2 n vbp $sizes [dict create 1 [lindex $mp2 0] 2 [lindex $mp2 1] 3 [lindex $mp2 2] 4 [lindex $mp2 3]]]]]

    # Interleave the mirror with MN1 and MN3 at its centre
    set half [expr {[dict get $sizes MN2.units] / 2}]
    set mirror [concat dummy [lrepeat $half MN2] MN1 MN3 [lrepeat [expr {[dict get $sizes MN2.units] - $half}] MN2] dummy]
    set pair [concat [lrepeat [expr {[dict get $sizes MA1.units] / 2}] {MA1 MA2 MA2 MA1}]]
    set pair [concat {*}$pair]
    set output [concat dummy [lrepeat [dict get $sizes MP0.units] MP0] [lrepeat [dict get $sizes MSA.units] MSA] dummy]
    set amplifier_band [dict create levels 2 blocks [list \
        [block nmos p vss $sizes [dict create 1 $mirror 2 [concat dummy $pair dummy MA5 MA6 dummy]]] \
        [block MSK p vss $sizes [dict create 1 {dummy MSK dummy}]] \
        [block loads n vdd $sizes [dict create 1 {dummy MA3 MA4 MA4 MA3 dummy MSI dummy} 2 $output]]]]

    # Keep the switch tree next to the ladder and the inverters at the edge
    set switch_band [dict create levels 1 blocks [list \
        [block switches n vbp $sizes [dict create 1 {dummy MS0 MS1 MS2 MS3 MS4 MS5 dummy}]]]]
    set logic_band [dict create levels 1 blocks [list \
        [block inverters_p n vdd $sizes [dict create 1 {dummy MIS1NP MIS1PP MIS0NP MIS0PP MIFP dummy}]] \
        [block inverters_n p vss $sizes [dict create 1 {dummy MIS1NN MIS1PN MIS0NN MIS0PN MIFN dummy}]]]]
    return [list $logic_band $switch_band $amplifier_band $pair_band]
}

# Describe a block: its name, ring kind, body net and the row of each level
proc quise::eng_hpcore::block {name kind body sizes orders} {
    set rows [dict map {level order} $orders {row $sizes $order $body}]
    return [dict create name $name kind $kind body $body rows $rows]
}

# Plan the tracks of one level, shared by every row on it. Gate nets take
# the bars first and then tracks stacked beyond them; the other nets spread
# over the contact stripes.
proc quise::eng_hpcore::plan_level {rows} {
    variable stack_pitch
    variable channel_pitch
    variable track
    set gate_nets {}
    set channel_nets {}
    set gate_y 0.0
    set poly 0.0
    foreach spec $rows {
        set geometry [device_geometry [dict get $spec device] [dict get $spec w] [dict get $spec l] 1]
        set gate_y [expr {max($gate_y, [dict get $geometry gate_y])}]
        set poly [expr {max($poly, [dict get $geometry poly_half_height])}]
        set stripe [dict get $geometry stripe_half_height]
        dict for {label nets} [dict get $spec nets] {
            if {$label ni [dict get $spec order]} continue
            if {$label eq "dummy"} {
                lappend channel_nets $nets
                continue
            }
            lassign $nets drain gate source
            if {$gate ni $gate_nets} {
                lappend gate_nets $gate
            }
            lappend channel_nets $drain $source
        }
    }
    set channel_nets [lsort -unique $channel_nets]
    set count [llength $channel_nets]
    if {($count - 1) * $channel_pitch > 2 * ($stripe - $track / 2.0 - 0.05) + 1e-6} {
        fail "a level needs $count source and drain tracks ([join $channel_nets {, }]), more than its stripes hold"
    }
    set plan [dict create gate {} channel {}]
    set k 0
    foreach net $channel_nets {
        dict set plan channel $net [to_grid [expr {($k - ($count - 1) / 2.0) * $channel_pitch}]]
        incr k
    }
    set above $poly
    set below $poly
    set k 0
    foreach net $gate_nets {
        set offset [expr {$gate_y + ($k / 2) * $stack_pitch}]
        if {$k % 2 == 0} {
            dict set plan gate $net [to_grid $offset]
            set above [expr {max($above, $offset + $track / 2.0)}]
        } else {
            dict set plan gate $net [to_grid [expr {-$offset}]]
            set below [expr {max($below, $offset + $track / 2.0)}]
        }
        incr k
    }
    dict set plan above [to_grid [expr {$above + 0.005}]]
    dict set plan below [to_grid [expr {$below + 0.005}]]
    return $plan
}

# Work out the plan and the centre height of every level of a band
proc quise::eng_hpcore::plan_band_levels {band y} {
    variable ring
    variable ring_clearance
    variable nwell_over_ring
    set plans {}
    for {set level 1} {$level <= [dict get $band levels]} {incr level} {
        set rows {}
        foreach block [dict get $band blocks] {
            if {[dict exists $block rows $level]} {
                lappend rows [dict get $block rows $level]
            }
        }
        if {[llength $rows] == 0} {
            fail "level $level of a band holds no row"
        }
        lappend plans [plan_level $rows]
    }
    set centres {}
    set edge [expr {$y + $nwell_over_ring + $ring + $ring_clearance}]
    foreach plan $plans {
        set centre [expr {$edge + [dict get $plan below]}]
        lappend centres [to_grid $centre]
        set edge [expr {$centre + [dict get $plan above] + 2 * $ring_clearance + $ring}]
    }
    return [list $plans $centres]
}

# Record where a track of a net meets its trunk
proc quise::eng_hpcore::land {net y {layer m2}} {
    variable landings
    lappend landings [list $net [to_grid $y] $layer]
}

# Draw one block of a band at x: its rows on their levels, a tap ring tied
# to its body, and tap strips between its rows. Returns the block's east
# edge and the tracks of its rows as {net y east}.
proc quise::eng_hpcore::draw_block {block plans centres x ends} {
    variable ring
    variable ring_clearance
    variable nwell_over_ring
    set well [expr {[dict get $block kind] eq "n"}]
    set margin [expr {$well ? $nwell_over_ring : 0.0}]
    set inner_x [expr {$x + $margin + $ring}]
    set levels [lsort -integer [dict keys [dict get $block rows]]]
    set tracks {}
    set east $inner_x
    foreach level $levels {
        set spec [dict get $block rows $level]
        set plan [lindex $plans [expr {$level - 1}]]
        set centre [lindex $centres [expr {$level - 1}]]
        set row [transistor_row [dict get $block name]_$level [dict get $spec device] [dict get $spec w] \
            [dict get $spec l] 1 [dict get $spec order] [dict get $spec nets] \
            [expr {$inner_x + $ring_clearance}] [expr {$centre - [dict get $plan below]}] $ends $plan]
        set row_east [lindex [dict get $row outline] 2]
        set east [expr {max($east, $row_east)}]
        foreach entry [dict get $row tracks] {
            lassign $entry net y
            lappend tracks [list $net $y $row_east]
        }
    }

    # Close the ring around the rows, with a strip between each two levels
    set first [expr {[lindex $levels 0] - 1}]
    set last [expr {[lindex $levels end] - 1}]
    set inner_y [expr {[lindex $centres $first] - [dict get [lindex $plans $first] below] - $ring_clearance}]
    set inner_y2 [expr {[lindex $centres $last] + [dict get [lindex $plans $last] above] + $ring_clearance}]
    set inner_x2 [expr {$east + $ring_clearance}]
    set kind [dict get $block kind]
    foreach level [lrange $levels 0 end-1] {
        set index [expr {$level - 1}]
        set strip [expr {[lindex $centres $index] + [dict get [lindex $plans $index] above] + $ring_clearance}]
        tap_strip $kind [expr {$inner_x - $ring}] $strip [expr {$inner_x2 + $ring}] [expr {$strip + $ring}]
    }
    tap_ring $kind $inner_x $inner_y $inner_x2 $inner_y2 $ring
    set outer_x2 [expr {$inner_x2 + $ring + $margin}]
    if {$well} {
        paint_rect nwell $x [expr {$inner_y - $ring - $margin}] $outer_x2 [expr {$inner_y2 + $ring + $margin}]
    }

    # Tie the ring to the body's tracks on its west side
    set body [dict get $block body]
    set tied 0
    foreach entry $tracks {
        lassign $entry net y
        if {$net eq $body} {
            via via1 [expr {$inner_x - $ring / 2.0}] $y
            incr tied
        }
    }
    if {$tied == 0} {
        fail "block [dict get $block name] has no track of its body $body to tie its ring to"
    }
    return [list $outer_x2 $tracks]
}

# Draw a band of blocks from west to east from its south edge at y. Returns
# the band's east and north edges and its tracks as {net y east}.
proc quise::eng_hpcore::draw_band {band x y ends} {
    variable block_gap
    variable ring
    variable ring_clearance
    variable nwell_over_ring
    lassign [plan_band_levels $band $y] plans centres
    set tracks {}
    set block_x $x
    foreach block [dict get $band blocks] {
        lassign [draw_block $block $plans $centres $block_x $ends] east block_tracks
        lappend tracks {*}$block_tracks
        say "eng_hpcore: block [dict get $block name] from x = [format %.2f $block_x] to [format %.2f $east] um"
        set block_x [expr {$east + $block_gap}]
    }
    foreach entry $tracks {
        lassign $entry net track_y
        land $net $track_y
    }
    set top [expr {[lindex $centres end] + [dict get [lindex $plans end] above] + $ring_clearance + $ring \
        + $nwell_over_ring}]
    return [list [expr {$block_x - $block_gap}] $top $tracks]
}

# Find the longest segment that cuts every ladder section into a whole
# number of segments within the tolerance of its sized length
proc quise::eng_hpcore::ladder_segment {lengths} {
    variable ladder_tolerance
    variable ladder_longest
    variable ladder_shortest
    set best ""
    for {set hundredths [expr {int($ladder_longest * 100)}]} {$hundredths >= int($ladder_shortest * 100)} {incr hundredths -1} {
        set segment [expr {$hundredths / 100.0}]
        set counts {}
        set error 0.0
        foreach length $lengths {
            set count [expr {max(1, round($length / $segment))}]
            lappend counts $count
            set error [expr {max($error, abs($count * $segment / $length - 1.0))}]
        }
        if {$error <= $ladder_tolerance} {
            return [list [format %.2f $segment] $counts $error]
        }
    }
    fail "no segment from $ladder_shortest to $ladder_longest um cuts the ladder sections [join $lengths {, }] um\
        into whole segments within [expr {$ladder_tolerance * 100}] %"
}

# Draw the ladder as one serpentine of its sections, from s1 to t3, with
# each tap and end on a lane that runs west to its trunk
proc quise::eng_hpcore::draw_ladder {sizes x y ends} {
    variable resistors
    variable lane_pitch
    variable track
    set model [dict get $sizes RP0.model]
    set lengths {}
    foreach name $resistors {
        if {[dict get $sizes $name.model] ne $model} {
            fail "$name is [dict get $sizes $name.model], but RP0 is $model; the ladder is one serpentine"
        }
        lappend lengths [dict get $sizes $name.l]
    }
    lassign [ladder_segment $lengths] segment counts error

    # Run each section from its end nearer s1
    set order dummy
    set terminal_ends [dict create dummy vss]
    set sides {below {} above {}}
    foreach name $resistors count $counts {
        lappend order {*}[lrepeat $count $name]
        lassign [dict get $sizes $name.nets] upper lower
        dict set terminal_ends $name [list $lower $upper]
        dict lappend sides below $lower
        dict lappend sides [expr {$count % 2 == 0 ? "below" : "above"}] $upper
    }
    lappend order dummy
    dict lappend sides below vss

    # Give each net one lane on each side it lands on
    set clearance $::quise::layout::resistor_lane_clearance
    lassign [resistor_outline ladder $model $segment [llength $order]] - height
    set below_nets [lsort -unique [dict get $sides below]]
    set above_nets [lsort -unique [dict get $sides above]]
    set group_y [expr {$y + ([llength $below_nets] - 1) * $lane_pitch + $track + $clearance}]
    set lanes {below {} above {}}
    set k 0
    foreach net $below_nets {
        dict set lanes below $net [to_grid [expr {$group_y - $clearance - $track / 2.0 - $k * $lane_pitch}]]
        incr k
    }
    set k 0
    foreach net $above_nets {
        dict set lanes above $net [to_grid [expr {$group_y + $height + $clearance + $track / 2.0 + $k * $lane_pitch}]]
        incr k
    }
    set result [resistor_group ladder $model $segment $order $terminal_ends $x $group_y $lanes $ends]
    foreach side {below above} {
        dict for {net lane_y} [dict get $lanes $side] {
            land $net $lane_y
        }
    }
    say [format "eng_hpcore: ladder of %s in %s segments of %s um, within %.2f %% of each section" \
        $model [join $counts { + }] $segment [expr {$error * 100}]]
    set top [expr {$group_y + $height + $clearance + $track + ([llength $above_nets] - 1) * $lane_pitch}]
    return [list [lindex [dict get $result outline] 2] $top]
}

# Work out the trunk places of the routing channel
proc quise::eng_hpcore::plan_channel {west} {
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

# Give the western end of each net's tracks: just past its trunk, or for a
# net local to one row the field's west edge
proc quise::eng_hpcore::track_ends {trunks field_x} {
    variable trunk
    set ends [dict map {net x} $trunks {expr {$x - $trunk / 2.0}}]
    foreach net {m0 m1} {
        dict set ends $net $field_x
    }
    return $ends
}

# Draw the coupling capacitors as three arrays stacked from y: a row of CCP,
# two rows of CCN and a row of CCP, each row between dummy units, so that
# both share one centroid. Each array's bottom plate reaches its trunk on
# metal 3 and its top plate on metal 4.
proc quise::eng_hpcore::draw_couplers {sizes x y trunks} {
    variable mim_gap
    variable trunk
    foreach key {model w l units} {
        if {[dict get $sizes CCP.$key] ne [dict get $sizes CCN.$key]} {
            fail "CCP and CCN differ in $key; the coupling capacitors are drawn as rows of equal units"
        }
    }
    set units [dict get $sizes CCP.units]
    if {$units % 2 != 0} {
        fail "CCP of $units units does not fill two rows"
    }
    set row_units [expr {$units / 2}]
    lassign [dict get $sizes CCP.nets] p_top p_bottom
    lassign [dict get $sizes CCN.nets] n_top n_bottom
    set p_row [concat dummy [lrepeat $row_units $p_top] dummy]
    set n_row [concat dummy [lrepeat $row_units $n_top] dummy]
    set stack [list south $p_bottom [list $p_row] middle $n_bottom [list $n_row $n_row] north $p_bottom [list $p_row]]
    set arrays {}
    set array_y $y
    foreach {name bottom plan} $stack {
        set array [mim_array couple_$name [dict get $sizes CCP.model] [dict get $sizes CCP.w] [dict get $sizes CCP.l] \
            $plan $x $array_y $bottom]
        dict set arrays $name $array
        lassign [dict get $array outline] x1 y1 x2 y2

        # Bring the top plate out on metal 4 and the bottom plate on metal 3
        dict for {net rect} [dict get $array top] {
            lassign $rect - ry1 - ry2
            set stub_y [to_grid [expr {($ry1 + $ry2) / 2.0}]]
            segment m4 0.4 [dict get $trunks $net] $stub_y [lindex $rect 2] $stub_y
            land $net $stub_y m4
        }
        paint_rect m3 [expr {[dict get $trunks $bottom] - $trunk / 2.0}] [expr {$y1 + 1.0}] \
            [expr {$x1 + 0.3}] [expr {$y2 - 1.0}]
        land $bottom [expr {$y1 + 1.0}] m3
        land $bottom [expr {$y2 - 1.0}] m3
        set array_y [expr {$y2 + $mim_gap}]
    }

    # Find a place on the last active unit of a row of each net for its port
    set ports {}
    foreach {name net} [list south $p_top middle $n_top] {
        set array [dict get $arrays $name]
        set capm_x [lindex [dict get $array capm_x] end-1]
        set capm_y [lindex [dict get $array capm_y] 0]
        dict set ports $net [list [expr {$capm_x + [dict get $sizes CCP.w] / 2.0}] \
            [expr {$capm_y + [dict get $sizes CCP.l] / 2.0}]]
    }
    set east [lindex [dict get [dict get $arrays north] outline] 2]
    set north [lindex [dict get [dict get $arrays north] outline] 3]
    say "eng_hpcore: CCP and CCN in four rows of $row_units units between dummies,\
        [dict get $sizes CCP.w] by [dict get $sizes CCP.l] um"
    return [dict create east $east north $north ports $ports]
}

# Draw the Miller capacitor as one column east of the coupling capacitors,
# with its top plate routed to its east edge, and reach both plates from
# the east ends of an ao track and a vbp track of the bands below it
proc quise::eng_hpcore::draw_miller {sizes x y tracks} {
    lassign [dict get $sizes CM.nets] top bottom
    set plan [lrepeat [dict get $sizes CM.units] [list $top]]
    set array [mim_array miller [dict get $sizes CM.model] [dict get $sizes CM.w] [dict get $sizes CM.l] \
        $plan $x $y $bottom east]
    lassign [dict get $array outline] x1 y1 x2 y2
    set stack_x [to_grid [expr {$x2 + 0.8}]]
    set reach {}
    foreach net [list $top $bottom] {
        set found ""
        foreach entry $tracks {
            lassign $entry name track_y east
            if {$name eq $net && $track_y > $y1 + 2.0 && $track_y < $y2 - 2.0} {
                set found $entry
            }
        }
        if {$found eq ""} {
            fail "no track of $net runs under the Miller capacitor to reach its plate"
        }
        lassign $found - track_y east
        segment m2 0.3 $east $track_y $stack_x $track_y
        via via2 $stack_x $track_y
        dict set reach $net $track_y
    }

    # Climb to metal 4 for the top plate and run along the east edge to it,
    # on a metal 3 pad large enough for via3's overlap and metal 3's area
    set ao_y [dict get $reach $top]
    paint_rect m3 [expr {$stack_x - 0.3}] [expr {$ao_y - 0.25}] [expr {$stack_x + 0.3}] [expr {$ao_y + 0.25}]
    via via3 $stack_x $ao_y
    lassign [dict get $array top $top] lx1 ly1 lx2 ly2
    set landing_y [to_grid [expr {($ly1 + $ly2) / 2.0}]]
    set low [expr {min($ao_y, $landing_y) - 0.2}]
    set high [expr {max($ao_y, $landing_y) + 0.2}]
    paint_rect m4 [expr {$stack_x - 0.25}] $low [expr {$stack_x + 0.25}] $high
    paint_rect m4 $lx1 [expr {$landing_y - 0.2}] [expr {$stack_x + 0.25}] [expr {$landing_y + 0.2}]

    # Join the bottom plate's metal 3 sheet on the vbp track's height
    set vbp_y [dict get $reach $bottom]
    segment m3 0.4 [expr {$x2 - 0.3}] $vbp_y $stack_x $vbp_y
    say "eng_hpcore: CM in one column of [dict get $sizes CM.units] units, [dict get $sizes CM.w] by [dict get $sizes CM.l] um"
    return [list [expr {$stack_x + 0.5}] $y2]
}

# Draw the channel trunks and tie every landing to its trunk. Ports other
# than the capacitor plates run to the south edge for their labels.
proc quise::eng_hpcore::draw_trunks {trunks bottom} {
    variable landings
    variable trunk
    set edge_ports {hpref hpsel1 hpsel0 fast ibias vdd vss}
    dict for {net x} $trunks {
        set ys {}
        foreach landing $landings {
            lassign $landing name y layer
            if {$name ne $net} continue
            lappend ys $y
            switch -- $layer {
                m2 { via via2 $x $y }
                m4 { via via3 $x $y }
            }
        }
        if {[llength $ys] == 0} {
            fail "no track of $net reaches the channel"
        }
        set low [expr {$net in $edge_ports ? $bottom : [tcl::mathfunc::min {*}$ys] - 0.5}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        if {$net in {inp inn}} {
            set low [expr {$low + 0.5}]
            set high [expr {$high - 0.5}]
        }
        segment m3 $trunk $x $low $x $high
        if {$net ni [concat $edge_ports inp inn hpp hpn]} {
            box_to [expr {$x - 0.15}] [expr {($low + $high) / 2.0 - 0.15}] [expr {$x + 0.15}] [expr {($low + $high) / 2.0 + 0.15}]
            label $net c m3
        }
    }
}

# Label the ports in the order of the size report
proc quise::eng_hpcore::label_ports {sizes trunks couplers bottom} {
    variable landings
    set index 0
    foreach net [dict get $sizes ports] {
        incr index
        set x [dict get $trunks $net]
        switch -- $net {
            hpp - hpn {
                # Paint the label's own metal over the unit's top plate, so
                # that the port stays on the net when the cell is extracted
                # without flattening
                lassign [dict get $couplers ports $net] px py
                paint_rect m4 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}]
                port_label $net m4 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$px + 0.2}] [expr {$py + 0.2}] $index output signal
            }
            inp - inn {
                set ys [lmap landing $landings {
                    lassign $landing name y
                    if {$name ne $net} continue
                    set y
                }]
                set middle [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
                port_label $net m3 [expr {$x - 0.15}] [expr {$middle - 0.2}] [expr {$x + 0.15}] [expr {$middle + 0.2}] $index input signal
            }
            default {
                set use [expr {$net eq "vdd" ? "power" : $net eq "vss" ? "ground" : "signal"}]
                set class [expr {$net in {vdd vss} ? "inout" : "input"}]
                port_label $net m3 [expr {$x - 0.15}] [expr {$bottom + 0.2}] [expr {$x + 0.15}] [expr {$bottom + 0.6}] $index $class $use
            }
        }
    }
}

# Label the nets local to one row on their tracks
proc quise::eng_hpcore::label_local {tracks field_x} {
    foreach net {m0 m1} {
        set found [lsearch -inline -index 0 -exact $tracks $net]
        if {$found eq ""} {
            fail "no track of $net to label"
        }
        lassign $found - y
        box_to [expr {$field_x + 0.2}] [expr {$y - 0.1}] [expr {$field_x + 0.5}] [expr {$y + 0.1}]
        label $net c m2
    }
}

# Draw the whole cell
proc quise::eng_hpcore::draw {sizes} {
    variable landings {}
    variable band_gap
    variable trunk
    variable channel_nets

    cellname create eng_hpcore
    load eng_hpcore
    box values 0 0 0 0

    # Lay out the channel at the west edge and the field east of it
    set trunks [plan_channel 0.0]
    set field_x [expr {[dict get $trunks [lindex $channel_nets end]] + $trunk / 2.0 + 1.5}]
    set ends [track_ends $trunks $field_x]
    set bands [plan_bands $sizes]
    check_units $sizes $bands

    # Stack the bands from the south, with the ladder between the switches
    # and the amplifier
    set tracks {}
    set y 0.5
    set east $field_x
    foreach band $bands index {0 1 2 3} {
        lassign [draw_band $band $field_x $y $ends] band_east top band_tracks
        lappend tracks {*}$band_tracks
        set east [expr {max($east, $band_east)}]
        set y [expr {$top + $band_gap}]
        if {$index == 1} {
            lassign [draw_ladder $sizes $field_x $y $ends] ladder_east top
            set east [expr {max($east, $ladder_east)}]
            set y [expr {$top + $band_gap}]
        }
    }
    set field_top [expr {$y - $band_gap}]
    label_local $tracks $field_x

    # Cover the field with the capacitors
    set couplers [draw_couplers $sizes $field_x 0.0 $trunks]
    lassign [draw_miller $sizes [expr {[dict get $couplers east] + 0.4}] 0.0 $tracks] miller_east miller_top
    set top [expr {max($field_top, [dict get $couplers north], $miller_top)}]

    # Close the channel and label the ports
    draw_trunks $trunks 0.0
    label_ports $sizes $trunks $couplers 0.0
    select top cell
    say [format "eng_hpcore: field %.1f um wide up to %.1f um, capacitors to %.1f um" \
        [expr {$east - $field_x}] $field_top $top]
    return [box values]
}

# Write the cell and its generated devices into the output folder
proc quise::eng_hpcore::write {out} {
    file mkdir $out
    set here [pwd]

    # Save from inside the folder so that the use lines carry no path
    cd $out
    foreach cell [cellname list allcells] {
        if {$cell eq "(UNNAMED)" || [string match {*\**} $cell]} continue
        load $cell
        save $cell
    }
    cd $here
}

proc quise::eng_hpcore::main {} {
    set size_path [expr {[info exists ::env(QUISE_SIZE)] ? $::env(QUISE_SIZE) : "build/size/eng_hpcore.tcl"}]
    set out [expr {[info exists ::env(QUISE_OUT)] ? $::env(QUISE_OUT) : "build/mag"}]
    say "eng_hpcore: sizes from $size_path"
    set sizes [read_sizes $size_path]
    lassign [draw $sizes] x1 y1 x2 y2
    write $out
    set width [magic::i2u [expr {$x2 - $x1}]]
    set height [magic::i2u [expr {$y2 - $y1}]]
    say [format "eng_hpcore: wrote %s, %.2f x %.2f um, %.0f um2" [file join $out eng_hpcore.mag] \
        $width $height [expr {$width * $height}]]
}

quise::layout::run_generator eng_hpcore quise::eng_hpcore::main
