# Layout tests

package require tcltest
namespace import -force ::tcltest::*

# Load the helpers when run alone
set layout_here [file dirname [file normalize [info script]]]
set layout_root [file dirname $layout_here]
set layout_alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {[info commands ::quise::say] eq ""} {
    source [file join $layout_root quise util.tcl]
}
if {$layout_alone && "-verbose" ni $::argv} {
    configure -verbose {start pass body error}
}

# Work in a fresh folder under build
set layout_work [file join $layout_root build tests layout_[pid]]
file delete -force $layout_work
file mkdir $layout_work
set layout_case_size [file join $layout_here cases eng_pair_size.tcl]

# Run a Magic script with some environment settings and return its exit
# code and output. A Magic that cannot be started raises an error.
proc layout_magic {script settings} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic's sky130A rc file cannot be found"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output options]
    foreach {name value} $settings {
        unset ::env($name)
    }
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "Magic did not run: $output"
        }
        set code [lindex $reason 2]
    }
    return [list $code $output]
}

# Draw the pair with the generator in a layout folder
proc layout_build {layout size out} {
    quise::say "  drawing [file tail $size] with $layout/eng_pair.tcl into $out"
    lassign [layout_magic [file join $layout eng_pair.tcl] \
        [list QUISE_SIZE $size QUISE_OUT $out]] code output
    set lines [lsearch -all -inline [split $output \n] eng_pair:*]
    foreach line $lines {
        quise::say "    $line"
    }
    if {$code != 0} {
        error "generator exited with $code: [join $lines {; }]"
    }
    return [file join $out eng_pair.mag]
}

# Run the layout check and return its exit code and its own lines
proc layout_check {mag} {
    set settings [expr {$mag eq "" ? {} : [list QUISE_MAG $mag]}]
    lassign [layout_magic [file join $::layout_root layout check_pair.tcl] $settings] code output
    set lines [lsearch -all -inline [split $output \n] check_pair:*]
    foreach line $lines {
        quise::say "    $line"
    }
    quise::say "    exit code $code"
    return [list $code $lines]
}

# Tell whether any line matches a pattern
proc layout_says {lines pattern} {
    return [expr {[llength [lsearch -all -glob $lines $pattern]] > 0}]
}

# Copy the layout sources and apply a fault patch to the copy
proc layout_patched {name} {
    set tree [file join $::layout_work $name]
    file mkdir $tree
    file copy [file join $::layout_root layout] $tree
    set patch [file join $::layout_root tests faults $name.patch]
    quise::say "  applying tests/faults/$name.patch to a copy in $tree"
    exec patch -p1 --dry-run -d $tree -i $patch
    exec patch -p1 -d $tree -i $patch
    return [file join $tree layout]
}

# Copy the clean cell folder
proc layout_copy_clean {name} {
    set folder [file join $::layout_work $name]
    file copy [file join $::layout_work clean] $folder
    return $folder
}

# Remove one instance from a Magic layout file
proc layout_drop_instance {mag instance} {
    set channel [open $mag r]
    set lines [split [read $channel] \n]
    close $channel
    set kept {}
    set skipping 0
    set dropped 0
    foreach line $lines {
        if {[regexp "^use \\S+ +$instance\$" $line]} {
            set skipping 1
            incr dropped
        }
        if {!$skipping} {
            lappend kept $line
        } elseif {[string match "box *" $line]} {
            set skipping 0
        }
    }
    if {$dropped != 1} {
        error "$mag has $dropped instances named $instance"
    }
    set channel [open $mag w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    quise::say "  removed instance $instance from $mag"
}

# Erase some layers in a window across the middle of the cell's top edge
proc layout_erase_top {folder layers depth} {
    set script [file join $folder erase.tcl]
    set channel [open $script w]
    puts $channel [string map [list @FOLDER@ $folder @LAYERS@ $layers @DEPTH@ $depth] {
        path search [concat @FOLDER@ [path search]]
        load @FOLDER@/eng_pair
        select top cell
        units microns
        lassign [box values] x1 y1 x2 y2
        set middle [expr {($x1 + $x2) / 2.0}]
        box values [expr {$middle - 0.5}]um [expr {$y2 - @DEPTH@}]um [expr {$middle + 0.5}]um ${y2}um
        erase @LAYERS@
        save @FOLDER@/eng_pair
        quit -noprompt
    }]
    close $channel
    quise::say "  erasing $layers within $depth um of the top edge of $folder/eng_pair.mag"
    lassign [layout_magic $script {}] code output
    if {$code != 0} {
        error "erase script exited with $code:\n$output"
    }
}

# Write a size file from the hand-written case with some lines replaced
proc layout_size_variant {name replacements} {
    set channel [open $::layout_case_size r]
    set text [read $channel]
    close $channel
    foreach {pattern line} $replacements {
        set text [regsub -line $pattern $text $line]
    }
    set path [file join $::layout_work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test layout-build-1 {the clean pair builds with every unit and every port in size(ports) order} -body {
    set mag [layout_build [file join $layout_root layout] $layout_case_size \
        [file join $layout_work clean]]
    set channel [open $mag r]
    set text [read $channel]
    close $channel
    set units [llength [regexp -all -inline -line {^use } $text]]
    set ports {}
    foreach {line name index} [regexp -all -inline -line {^rlabel \S+ .* (\S+)\nport (\d+) } $text] {
        lappend ports [list $index $name]
    }
    set ports [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
    quise::say "  $units units, ports $ports"
    list $units $ports
} -result {40 {inp inn dp dn tail vdd vss}}

test layout-check-1 {the check passes on the clean pair} -body {
    lassign [layout_check [file join $layout_work clean eng_pair.mag]] code lines
    list $code [layout_says $lines "check_pair: PASS: 160 devices in 4 rows;*"] \
        [layout_says $lines "*FAIL*"]
} -result {0 1 0}

test layout-ring-1 {the check fails on the pair drawn without its n-well guard ring} -body {
    set layout [layout_patched missing_guard_ring]
    set mag [layout_build $layout $layout_case_size [file join $layout_work missing_guard_ring mag]]
    lassign [layout_check $mag] code lines
    list $code [layout_says $lines "check_pair: FAIL: n-well guard ring is not closed:*"]
} -result {1 1}

test layout-ring-2 {the check fails on a 1 um gap in the top side of the n-well guard ring} -body {
    set folder [layout_copy_clean ring_gap_n]
    layout_erase_top $folder nsubdiff,nsubdiffcont 3
    lassign [layout_check [file join $folder eng_pair.mag]] code lines
    list $code [layout_says $lines "check_pair: FAIL: n-well guard ring is not closed:*"] \
        [layout_says $lines "*p-substrate ring*"]
} -result {1 1 0}

test layout-ring-3 {the check fails on a 1 um gap in the top side of the p-substrate ring} -body {
    set folder [layout_copy_clean ring_gap_p]
    layout_erase_top $folder psubdiff,psubdiffcont 3
    lassign [layout_check [file join $folder eng_pair.mag]] code lines
    list $code [layout_says $lines "check_pair: FAIL: p-substrate ring is not closed:*"] \
        [layout_says $lines "*n-well guard ring*"]
} -result {1 1 0}

test layout-dummy-1 {the check fails on the pair drawn without a row-end dummy} -body {
    set layout [layout_patched missing_dummy]
    set mag [layout_build $layout $layout_case_size [file join $layout_work missing_dummy mag]]
    lassign [layout_check $mag] code lines
    list $code [layout_says $lines "check_pair: FAIL: dummy missing: active row 1 *"]
} -result {1 1}

test layout-dummy-2 {the check fails without a dummy in the bottom dummy row} -body {
    set folder [layout_copy_clean drop_bottom]
    layout_drop_instance [file join $folder eng_pair.mag] unit_0_4
    lassign [layout_check [file join $folder eng_pair.mag]] code lines
    list $code [layout_says $lines "check_pair: FAIL: dummy missing: the bottom dummy row has no device (4 fingers,*"]
} -result {1 1}

test layout-dummy-3 {the check fails without the north-east corner dummy} -body {
    set folder [layout_copy_clean drop_corner]
    layout_drop_instance [file join $folder eng_pair.mag] unit_3_9
    lassign [layout_check [file join $folder eng_pair.mag]] code lines
    list $code [layout_says $lines "check_pair: FAIL: dummy missing: the top dummy row has no device (4 fingers,*"]
} -result {1 1}

test layout-dummy-4 {the check fails without the east row-end dummy of the second active row} -body {
    set folder [layout_copy_clean drop_east]
    layout_drop_instance [file join $folder eng_pair.mag] unit_2_9
    lassign [layout_check [file join $folder eng_pair.mag]] code lines
    list $code [layout_says $lines "check_pair: FAIL: dummy missing: active row 2 has no device (4 fingers,*"] \
        [layout_says $lines "check_pair: FAIL: dummy missing: active row 2 has a device with its gate on inn *"]
} -result {1 1 1}

test layout-input-1 {the check fails on a missing layout} -body {
    lassign [layout_check [file join $layout_work nowhere eng_pair.mag]] code lines
    list $code [layout_says $lines "check_pair: FAIL: layout * does not exist"]
} -result {2 1}

test layout-input-2 {the check fails on a garbled layout} -body {
    lassign [layout_check [file join $layout_here cases eng_pair_garbled.mag]] code lines
    list $code [layout_says $lines "check_pair: FAIL: layout * line 13 does not read as Magic layout:*"]
} -result {2 1}

test layout-input-3 {the check fails on a layout cut short} -body {
    set folder [layout_copy_clean cut_short]
    set mag [file join $folder eng_pair.mag]
    set channel [open $mag r]
    set text [read $channel]
    close $channel
    set channel [open $mag w]
    puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
    close $channel
    quise::say "  cut $mag to half its length"
    lassign [layout_check $mag] code lines
    list $code [layout_says $lines "check_pair: FAIL: layout * does not end with '<< end >>'*"]
} -result {2 1}

test layout-input-4 {the check fails when the unit cell's layout is missing} -body {
    set folder [layout_copy_clean no_unit]
    foreach file [glob -directory $folder sky130_fd_pr__pfet_01v8_*.mag] {
        file delete $file
        quise::say "  deleted $file"
    }
    lassign [layout_check [file join $folder eng_pair.mag]] code lines
    list $code [layout_says $lines "check_pair: FAIL: subcell * has no layout at *"]
} -result {2 1}

test layout-input-5 {the check fails when no layout is named} -body {
    lassign [layout_check ""] code lines
    list $code [layout_says $lines "check_pair: FAIL: QUISE_MAG does not name a layout"]
} -result {2 1}

test layout-size-1 {the generator refuses an odd row count} -body {
    set size [layout_size_variant odd_rows {{^set size\(rows\) .*$} {set size(rows) 3}}]
    list [catch {layout_build [file join $layout_root layout] $size [file join $layout_work odd_rows]} message] \
        [string match "*size(rows) is 3; the common centroid needs an even row count*" $message]
} -result {1 1}

test layout-size-2 {the generator refuses a column count that is not a multiple of 4} -body {
    set size [layout_size_variant six_columns {{^set size\(columns\) .*$} {set size(columns) 6}}]
    list [catch {layout_build [file join $layout_root layout] $size [file join $layout_work six_columns]} message] \
        [string match "*size(columns) is 6; ABBA needs a multiple of 4*" $message]
} -result {1 1}

test layout-size-3 {the generator refuses a size file without a length} -body {
    set size [layout_size_variant no_length {{^set size\(l\) .*$} {}}]
    list [catch {layout_build [file join $layout_root layout] $size [file join $layout_work no_length]} message] \
        [string match "*has no size(l)*" $message]
} -result {1 1}

test layout-size-4 {the generator refuses a size file that is not Tcl} -body {
    set size [layout_size_variant not_tcl {{^set size\(ports\) .*$} "set size(ports) \{inp inn dp dn tail vdd vss"}]
    list [catch {layout_build [file join $layout_root layout] $size [file join $layout_work not_tcl]} message] \
        [string match "*does not read as Tcl*" $message]
} -result {1 1}

test layout-size-5 {the generator refuses a unit count that does not fill the array} -body {
    set size [layout_size_variant wrong_units {{^set size\(units\) .*$} {set size(units) 9}}]
    list [catch {layout_build [file join $layout_root layout] $size [file join $layout_work wrong_units]} message] \
        [string match "*size(units) is 9, but 2 rows of 8 hold 8 per device*" $message]
} -result {1 1}

test layout-size-6 {the generator refuses an n-channel device} -body {
    set size [layout_size_variant nfet {{^set size\(device\) .*$} {set size(device) sky130_fd_pr__nfet_01v8}}]
    list [catch {layout_build [file join $layout_root layout] $size [file join $layout_work nfet]} message] \
        [string match "*size(device) is sky130_fd_pr__nfet_01v8; the pair's n-well*" $message]
} -result {1 1}

test layout-size-7 {a 4 by 4 array of 2-finger units builds and passes the check} -body {
    set size [layout_size_variant four_by_four {
        {^set size\(l\) .*$} {set size(l) 0.5}
        {^set size\(finger_w\) .*$} {set size(finger_w) 2}
        {^set size\(unit_fingers\) .*$} {set size(unit_fingers) 2}
        {^set size\(rows\) .*$} {set size(rows) 4}
        {^set size\(columns\) .*$} {set size(columns) 4}
        {^set size\(units\) .*$} {set size(units) 8}
        {^set size\(fingers\) .*$} {set size(fingers) 16}
        {^set size\(dummy_units\) .*$} {set size(dummy_units) 20}
    }]
    set mag [layout_build [file join $layout_root layout] $size [file join $layout_work four_by_four]]
    lassign [layout_check $mag] code lines
    list $code [layout_says $lines "check_pair: PASS: 72 devices in 6 rows;*"]
} -result {0 1}

# Draw the preamplifier and its pair from the size reports in one folder
proc layout_build_preamp {out} {
    set sizes [file join $::layout_root build size]
    set pair [layout_build [file join $::layout_root layout] [file join $sizes eng_pair.tcl] $out]
    set size [file join $sizes eng_preamp.tcl]
    quise::say "  drawing [file tail $size] with layout/eng_preamp.tcl into $out"
    lassign [layout_magic [file join $::layout_root layout eng_preamp.tcl] \
        [list QUISE_SIZE $size QUISE_OUT $out QUISE_PAIR $pair]] code output
    set lines [lsearch -all -inline [split $output \n] eng_preamp:*]
    foreach line $lines {
        quise::say "    $line"
    }
    if {$code != 0} {
        error "generator exited with $code: [join $lines {; }]"
    }
    return [file join $out eng_preamp.mag]
}

# Run the preamplifier check and return its exit code and its own lines
proc layout_check_preamp {mag} {
    lassign [layout_magic [file join $::layout_root layout check_preamp.tcl] \
        [list QUISE_MAG $mag]] code output
    set lines [lsearch -all -inline [split $output \n] check_preamp:*]
    foreach line $lines {
        quise::say "    $line"
    }
    quise::say "    exit code $code"
    return [list $code $lines]
}

# Copy the clean preamplifier folder. The pair's use line carries the folder
# it was drawn in, and Magic reads the pair from there, so the copy's line
# is pointed at the copy.
proc layout_copy_preamp {name} {
    set clean [file join $::layout_work preamp]
    set folder [file join $::layout_work $name]
    file copy $clean $folder
    set mag [file join $folder eng_preamp.mag]
    set channel [open $mag r]
    set text [read $channel]
    close $channel
    set text [regsub -line {^(use eng_pair +\S+) .*$} $text "\\1 $folder"]
    set channel [open $mag w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

# Erase the end segment of a resistor group from its generated cell: every
# shape within the westmost or eastmost resistor body's columns
proc layout_drop_segment {folder group end} {
    set channel [open [file join $folder eng_preamp.mag] r]
    set text [read $channel]
    close $channel
    set uses [regexp -all -inline -line "^use (\\S+) +${group}_\\S*\$" $text]
    if {[llength $uses] != 2} {
        error "eng_preamp.mag has [expr {[llength $uses] / 2}] instances of resistor group $group"
    }
    set mag [file join $folder [lindex $uses 1].mag]
    set channel [open $mag r]
    set lines [split [read $channel] \n]
    close $channel

    # Find the end body and the gap to its neighbour
    set bodies {}
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {$layer eq "xpolyres" && [lindex $line 0] eq "rect"} {
            lappend bodies [lrange $line 1 4]
        }
    }
    set bodies [lsort -integer -index 0 $bodies]
    if {[llength $bodies] < 2} {
        error "$mag has [llength $bodies] resistor bodies"
    }
    if {$end eq "west"} {
        lassign [lindex $bodies 0] x1 - x2
        set gap [expr {[lindex $bodies 1 0] - $x2}]
    } else {
        lassign [lindex $bodies end] x1 - x2
        set gap [expr {$x1 - [lindex $bodies end-1 2]}]
    }
    set low [expr {$x1 - $gap / 2}]
    set high [expr {$x2 + $gap / 2}]

    set kept {}
    set dropped 0
    set layer ""
    foreach line $lines {
        regexp {^<< (\S+) >>$} $line -> layer
        if {$layer ne "checkpaint" && [lindex $line 0] eq "rect"
                && [lindex $line 1] >= $low && [lindex $line 3] <= $high} {
            incr dropped
            continue
        }
        lappend kept $line
    }
    set channel [open $mag w]
    puts -nonewline $channel [join $kept \n]
    close $channel
    quise::say "  erased the $end segment of $group: $dropped shapes from [file tail $mag]"
}

# Tell whether a check found problems and named only the given group
proc layout_names_only {lines group} {
    set fails [lsearch -all -inline -glob $lines "check_preamp: FAIL: *"]
    set others [lsearch -all -inline -not -glob $fails "*: $group, *"]
    return [expr {[llength $fails] > 0 && [llength $others] == 0}]
}

test layout-preamp-build-1 {the preamplifier builds from the size reports} -body {
    set mag [layout_build_preamp [file join $layout_work preamp]]
    set channel [open $mag r]
    set text [read $channel]
    close $channel
    set dummies [llength [regexp -all -inline -line {^use \S+ +\S+_dummy$} $text]]
    quise::say "  $dummies dummy transistor units"
    list [file exists $mag] [expr {$dummies > 0}]
} -result {1 1}

test layout-preamp-check-1 {the check passes on the clean preamplifier} -body {
    lassign [layout_check_preamp [file join $layout_work preamp eng_preamp.mag]] code lines
    list $code [layout_says $lines "check_preamp: PASS: input pair * CMFB degeneration RD *"] \
        [layout_says $lines "*FAIL*"]
} -result {0 1 0}

# Drop one dummy from each group of a copy; the check must name the group
foreach {number group how place expected} {
    1 {input pair} instance {eng_pair.mag unit_1_9} {active row 1 *}
    2 {tail mirror} instance {eng_preamp.mag tail_a_0_dummy} {west end of the row at y = *}
    3 sinks instance {eng_preamp.mag sinks_0_dummy} {west end of the row at y = *}
    4 {CMFB pair} instance {eng_preamp.mag cmfb_M7_0_dummy} {west end of the row at y = *}
    5 {R_L halves} segment {RL1_RL2 west} {west end of the row at y = *}
    6 {sink degeneration} segment {RS3_RS4 east} {east end of the row at y = *}
    7 {diode degeneration} segment {RS12_RS13 west} {west end of the row at y = *}
    8 {CMFB degeneration RD} segment {RD east} {east end of the row at y = *}
} {
    test layout-preamp-dummy-$number "the check names the $group when it lost a dummy" -body {
        set folder [layout_copy_preamp drop_[string map {{ } _} $group]]
        lassign $place first second
        if {$how eq "instance"} {
            layout_drop_instance [file join $folder $first] $second
        } else {
            layout_drop_segment $folder $first $second
        }
        lassign [layout_check_preamp [file join $folder eng_preamp.mag]] code lines
        list $code [layout_says $lines "check_preamp: FAIL: dummy missing: $group, $expected"] \
            [layout_names_only $lines $group]
    } -result {1 1 1}
}

test layout-preamp-ring-1 {the check names the input pair when its n-well guard ring has a gap} -body {
    set folder [layout_copy_preamp pair_ring_gap]
    layout_erase_top $folder nsubdiff,nsubdiffcont 3
    lassign [layout_check_preamp [file join $folder eng_preamp.mag]] code lines
    list $code [layout_says $lines "check_preamp: FAIL: n-well guard ring is not closed: input pair, *"] \
        [layout_names_only $lines "input pair"]
} -result {1 1 1}

test layout-preamp-group-1 {the check fails on each group it finds no device of} -body {
    lassign [layout_check_preamp [file join $layout_work preamp eng_pair.mag]] code lines
    set missing [lsearch -all -inline -glob $lines "check_preamp: FAIL: no active device found: *"]
    list $code [llength $missing] [layout_says $lines "*: sinks has no nfet with its gate on gate or d7,*"] \
        [layout_says $lines "*: CMFB degeneration RD has no xhigh_po resistor reaching sa and sb,*"]
} -result {1 7 1 1}

test layout-preamp-input-1 {the preamplifier check fails on a missing layout} -body {
    lassign [layout_check_preamp [file join $layout_work nowhere eng_preamp.mag]] code lines
    list $code [layout_says $lines "check_preamp: FAIL: layout * does not exist"]
} -result {2 1}

test layout-preamp-input-2 {the preamplifier check fails on a garbled layout} -body {
    set folder [layout_copy_preamp garbled]
    set mag [file join $folder eng_preamp.mag]
    set channel [open $mag r]
    set text [read $channel]
    close $channel
    set channel [open $mag w]
    puts -nonewline $channel [regsub -line {^rect (-?\d+) } $text {rect \1,}]
    close $channel
    quise::say "  garbled the first rectangle of $mag"
    lassign [layout_check_preamp $mag] code lines
    list $code [layout_says $lines "check_preamp: FAIL: layout * does not read as Magic layout:*"]
} -result {2 1}

test layout-preamp-input-3 {the preamplifier check fails when a resistor cell is missing} -body {
    set folder [layout_copy_preamp no_resistor]
    set channel [open [file join $folder eng_preamp.mag] r]
    regexp -line {^use (sky130_fd_pr__res_xhigh_po\S*) } [read $channel] -> cell
    close $channel
    set file [file join $folder $cell.mag]
    file delete $file
    quise::say "  deleted $file"
    lassign [layout_check_preamp [file join $folder eng_preamp.mag]] code lines
    list $code [layout_says $lines "check_preamp: FAIL: subcell * has no layout at *"]
} -result {2 1}

# Keep the work folder only when a test failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $layout_work
    catch {file delete [file dirname $layout_work]}
} else {
    quise::say "layout.test: work folder kept in $layout_work"
}

# Report and stop when run alone
if {$layout_alone} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed > 0}]
}
