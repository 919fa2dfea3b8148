# High-pass core layout tests

package require tcltest
namespace import -force ::tcltest::*

# Load the helpers when run alone
set hpcore_here [file dirname [file normalize [info script]]]
set hpcore_root [file dirname $hpcore_here]
set hpcore_alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {[info commands ::quise::say] eq ""} {
    source [file join $hpcore_root quise util.tcl]
}
if {$hpcore_alone && "-verbose" ni $::argv} {
    configure -verbose {start pass body error}
}
source [file join $hpcore_root layout check_lib.tcl]

# Work in a fresh folder under build
set hpcore_work [file join $hpcore_root build tests hpcore_layout_[pid]]
file delete -force $hpcore_work
file mkdir $hpcore_work
set hpcore_case_size [file join $hpcore_here cases eng_hpcore_size.tcl]

# Run a Magic script with some environment settings and return its exit
# code and output. A Magic that cannot be started raises an error.
proc hpcore_magic {script settings} {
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

# Run the generator of a layout folder on a size report and return its
# exit code and its own lines
proc hpcore_generate {layout size out} {
    quise::say "  drawing [file tail $size] with $layout/eng_hpcore.tcl into $out"
    lassign [hpcore_magic [file join $layout eng_hpcore.tcl] [list QUISE_SIZE $size QUISE_OUT $out]] code output
    set lines [lsearch -all -inline [split $output \n] eng_hpcore:*]
    foreach line $lines {
        quise::say "    $line"
    }
    quise::say "    exit code $code"
    return [list $code $lines]
}

# Draw the core and stop when the generator fails
proc hpcore_build {layout size out} {
    lassign [hpcore_generate $layout $size $out] code lines
    if {$code != 0} {
        error "generator exited with $code: [join $lines {; }]"
    }
    return [file join $out eng_hpcore.mag]
}

# Run the layout check and return its exit code and its own lines
proc hpcore_check {mag} {
    set settings [expr {$mag eq "" ? {} : [list QUISE_MAG $mag]}]
    lassign [hpcore_magic [file join $::hpcore_root layout check_hpcore.tcl] $settings] code output
    set lines [lsearch -all -inline [split $output \n] check_hpcore:*]
    foreach line $lines {
        quise::say "    $line"
    }
    quise::say "    exit code $code"
    return [list $code $lines]
}

# Tell whether any line matches a pattern
proc hpcore_says {lines pattern} {
    return [expr {[llength [lsearch -all -glob $lines $pattern]] > 0}]
}

# Tell whether a check found problems and named only the given group
proc hpcore_names_only {lines group} {
    set fails [lsearch -all -inline -glob $lines "check_hpcore: FAIL: *"]
    set others [lsearch -all -inline -not -glob $fails "*: $group, *"]
    return [expr {[llength $fails] > 0 && [llength $others] == 0}]
}

# Copy the clean cell folder
proc hpcore_copy_clean {name} {
    set folder [file join $::hpcore_work $name]
    file copy [file join $::hpcore_work clean] $folder
    return $folder
}

# Remove the instances whose names match a pattern from a Magic layout file
proc hpcore_drop_instances {mag pattern} {
    set lines [split [quise::read_file $mag] \n]
    set kept {}
    set skipping 0
    set dropped {}
    foreach line $lines {
        if {[regexp {^use \S+ +(\S+)$} $line -> instance] && [string match $pattern $instance]} {
            set skipping 1
            lappend dropped $instance
        }
        if {!$skipping} {
            lappend kept $line
        } elseif {[string match "box *" $line]} {
            set skipping 0
        }
    }
    if {[llength $dropped] == 0} {
        error "$mag has no instance named like $pattern"
    }
    quise::write_file $mag [join $kept \n]
    quise::say "  removed [llength $dropped] instances named like $pattern from $mag"
    return [llength $dropped]
}

# Remove one instance from a Magic layout file
proc hpcore_drop_instance {mag instance} {
    if {[hpcore_drop_instances $mag $instance] != 1} {
        error "$mag has not exactly one instance named $instance"
    }
}

# Erase the n-taps in a 1 um window west of an instance, across its middle,
# which cuts the west side of the tap ring around its row
proc hpcore_cut_ring_west_of {folder instance} {
    set script [file join $folder cut.tcl]
    quise::write_file $script [string map [list @FOLDER@ $folder @INSTANCE@ $instance] {
        path search [concat @FOLDER@ [path search]]
        load @FOLDER@/eng_hpcore
        units microns
        select cell @INSTANCE@
        lassign [select bbox] x1 y1 x2 y2
        select clear
        set middle [expr {($y1 + $y2) / 2.0}]
        box values [expr {$x1 - 1.3}]um [expr {$middle - 0.5}]um [expr {$x1 - 0.3}]um [expr {$middle + 0.5}]um
        erase nsubdiff,nsubdiffcont
        save @FOLDER@/eng_hpcore
        quit -noprompt
    }]
    quise::say "  erasing the n-taps in a 1 um window west of $instance in $folder/eng_hpcore.mag"
    lassign [hpcore_magic $script {}] code output
    if {$code != 0} {
        error "cut script exited with $code:\n$output"
    }
}

test hpcore-build-1 {the clean core builds with a dummy at each end of the matched rows} -body {
    set mag [hpcore_build [file join $hpcore_root layout] $hpcore_case_size [file join $hpcore_work clean]]
    set instances [regexp -all -inline -line {^use \S+ +(\S+)$} [quise::read_file $mag]]
    set instances [lmap {- name} $instances {set name}]
    set ends {
        couple_south_0_0 couple_south_0_7 couple_north_0_7 pseudo_2_0_dummy pseudo_2_3_dummy
        MP1_1_0_dummy MP2_3_11_dummy nmos_1_0_dummy nmos_1_13_dummy
    }
    set found [lmap name $ends {expr {$name in $instances}}]
    quise::say "  [llength $instances] instances"
    list [llength [lsearch -all $instances couple_*]] [lsort -unique $found]
} -result {32 1}

test hpcore-check-1 {the check passes on the clean core and counts the devices of each group} -body {
    lassign [hpcore_check [file join $hpcore_work clean eng_hpcore.mag]] code lines
    list $code [hpcore_says $lines "check_hpcore: PASS: coupling capacitors 24 devices in 4 rows,\
        pseudo-resistors 2 devices in 1 row, bias pair 78 devices in 8 rows, mirror 12 devices in 1 row;\
        every row ends in dummies on its net;*"] [hpcore_says $lines "*FAIL*"]
} -result {0 1 0}

# Drop one row-end dummy of each group from a copy; the check must name the group
foreach {number group instance end} {
    1 {coupling capacitors} couple_south_0_0 west
    2 pseudo-resistors pseudo_2_0_dummy west
    3 {bias pair} MP1_1_0_dummy west
    4 mirror nmos_1_0_dummy west
    5 {coupling capacitors} couple_north_0_7 east
    6 pseudo-resistors pseudo_2_3_dummy east
    7 {bias pair} MP2_3_11_dummy east
    8 mirror nmos_1_13_dummy east
} {
    test hpcore-dummy-$number "the check names the $group without the $end dummy $instance" -body {
        set folder [hpcore_copy_clean drop_$instance]
        hpcore_drop_instance [file join $folder eng_hpcore.mag] $instance
        lassign [hpcore_check [file join $folder eng_hpcore.mag]] code lines
        list $code [hpcore_says $lines "check_hpcore: FAIL: dummy missing: $group, $end end of the row at y = *"] \
            [hpcore_names_only $lines $group]
    } -result {1 1 1}
}

# Extract the clean core without flattening and return the lines of its
# top subcircuit
proc hpcore_extract_top {folder} {
    set script [file join $folder extract_top.tcl]
    quise::write_file $script [join [list "cd $folder" "load eng_hpcore" "extract all" "ext2spice lvs" \
        "ext2spice -o [file join $folder eng_hpcore_top.spice]" "quit -noprompt"] \n]
    lassign [hpcore_magic $script {}] code output
    set netlist [file join $folder eng_hpcore_top.spice]
    if {$code != 0 || ![file exists $netlist]} {
        error "Magic exited with $code and wrote no netlist: $output"
    }
    set text [quise::read_file $netlist]
    set start [string first ".subckt eng_hpcore " $text]
    if {$start < 0} {
        error "no eng_hpcore subcircuit in $netlist"
    }
    return [split [string range $text $start [string first "\n.ends" $text $start]] \n]
}

test hpcore-ports-1 {extracted without flattening, the clean core keeps hpp and hpn on its capacitors and pseudo-resistors} -body {
    set lines [hpcore_extract_top [file join $hpcore_work clean]]
    set result {}
    foreach net {hpp hpn} {
        set units [llength [lsearch -all -regexp $lines "^Xcouple\\S* $net inp|^Xcouple\\S* $net inn"]]
        set devices [llength [lsearch -all -regexp $lines "^Xpseudo\\S*_MPR\\S* .* $net "]]
        quise::say "  $net: $units capacitor units, $devices pseudo-resistors"
        lappend result $units $devices
    }
    set result
} -result {12 1 12 1}

test hpcore-ring-1 {the check names the bias pair when the n-tap ring of MP1's well has a gap} -body {
    set folder [hpcore_copy_clean ring_s1]
    hpcore_cut_ring_west_of $folder MP1_4_0_dummy
    lassign [hpcore_check [file join $folder eng_hpcore.mag]] code lines
    list $code [hpcore_says $lines "check_hpcore: FAIL: n-tap ring around the s1 well is not closed: bias pair, *"] \
        [hpcore_names_only $lines "bias pair"]
} -result {1 1 1}

test hpcore-ring-2 {the check names the pseudo-resistors when the n-tap ring of their well has a gap} -body {
    set folder [hpcore_copy_clean ring_hpref]
    hpcore_cut_ring_west_of $folder pseudo_2_0_dummy
    lassign [hpcore_check [file join $folder eng_hpcore.mag]] code lines
    list $code [hpcore_says $lines "check_hpcore: FAIL: n-tap ring around the hpref well is not closed: pseudo-resistors, *"] \
        [hpcore_names_only $lines pseudo-resistors]
} -result {1 1 1}

test hpcore-group-1 {the check cannot run on a core without its mirror devices, and names the mirror} -body {
    set folder [hpcore_copy_clean no_mirror]
    hpcore_drop_instances [file join $folder eng_hpcore.mag] nmos_1_*_MN?
    lassign [hpcore_check [file join $folder eng_hpcore.mag]] code lines
    set fails [lsearch -all -inline -glob $lines "check_hpcore: FAIL: *"]
    list $code $fails
} -result {2 {{check_hpcore: FAIL: no active device found: mirror has no nfet with its gate on n1, so the dummies cannot be checked}}}

test hpcore-group-2 {the check cannot run on a core without its coupling capacitors, and names them} -body {
    set folder [hpcore_copy_clean no_couplers]
    hpcore_drop_instances [file join $folder eng_hpcore.mag] couple_*
    lassign [hpcore_check [file join $folder eng_hpcore.mag]] code lines
    list $code [hpcore_says $lines "check_hpcore: FAIL: no active device found: coupling capacitors has no mim\
        with its top plate on hpp or hpn*"]
} -result {2 1}

test hpcore-input-1 {the check fails on a missing layout} -body {
    lassign [hpcore_check [file join $hpcore_work nowhere eng_hpcore.mag]] code lines
    list $code [hpcore_says $lines "check_hpcore: FAIL: layout * does not exist"]
} -result {2 1}

test hpcore-input-2 {the check fails when no layout is named} -body {
    lassign [hpcore_check ""] code lines
    list $code [hpcore_says $lines "check_hpcore: FAIL: QUISE_MAG does not name a layout"]
} -result {2 1}

test hpcore-fault-1 {the check catches the core drawn with the missing_hpcore_dummy patch} -body {
    set tree [file join $hpcore_work missing_hpcore_dummy]
    file mkdir $tree
    file copy [file join $hpcore_root layout] $tree
    quise::say "  applying tests/faults/missing_hpcore_dummy.patch to a copy in $tree"
    exec patch -p1 -d $tree -i [file join $hpcore_root tests faults missing_hpcore_dummy.patch]
    set mag [hpcore_build [file join $tree layout] $hpcore_case_size [file join $tree mag]]
    lassign [hpcore_check $mag] code lines
    list $code [hpcore_says $lines "check_hpcore: FAIL: dummy missing: pseudo-resistors, east end of the row at y = *"] \
        [hpcore_names_only $lines pseudo-resistors]
} -result {1 1 1}

# Check the generator's reading of the size report
test hpcore-generator-1 {a missing size report stops the generator, naming the file} -body {
    lassign [hpcore_generate [file join $hpcore_root layout] [file join $hpcore_work absent.tcl] \
        [file join $hpcore_work absent]] code lines
    list $code [hpcore_says $lines "eng_hpcore: FAIL: size file */absent.tcl does not exist"]
} -result {1 1}

test hpcore-generator-2 {a size report that is not Tcl stops the generator, naming the file} -body {
    set size [file join $hpcore_work garbled.tcl]
    quise::write_file $size "set size(block) eng_hpcore\nset size(ports) \x7binp inn\n"
    lassign [hpcore_generate [file join $hpcore_root layout] $size [file join $hpcore_work garbled]] code lines
    list $code [hpcore_says $lines "eng_hpcore: FAIL: size file */garbled.tcl does not read as Tcl: *"]
} -result {1 1}

test hpcore-generator-3 {a size report without CCP.units stops the generator, naming the file and key} -body {
    set size [file join $hpcore_work no_units.tcl]
    set text [quise::read_file $hpcore_case_size]
    quise::write_file $size [regsub -line {^set size\(CCP\.units\) .*$} $text {}]
    lassign [hpcore_generate [file join $hpcore_root layout] $size [file join $hpcore_work no_units]] code lines
    list [regexp -line {^set size\(CCP\.units\) } $text] $code \
        [hpcore_says $lines "eng_hpcore: FAIL: size file */no_units.tcl has no size(CCP.units)"]
} -result {1 1 1}

# Build devices and tap layers by hand for the check library's own cases,
# in Magic's internal units of 5 nm
set ::quise::check::micron 0.005

proc hpcore_device {x gate channel {body s1} {y 0}} {
    return [dict create class msubckt model sky130_fd_pr__pfet_01v8 x $x y $y body $body \
        gate $gate channel $channel]
}

# Run a library step and return what it gave and the problems it recorded
proc hpcore_library {script} {
    set ::quise::check::problems {}
    set result [uplevel 1 $script]
    return [list $result [llength $::quise::check::problems]]
}

# Check a row of MP1 units at the given places between dummies at the ends
proc hpcore_row {west xs east {net s1}} {
    set row [lmap x $xs {hpcore_device $x g {n1 s1}}]
    set devices [concat [list [hpcore_device $west $net [list $net $net]]] $row \
        [list [hpcore_device $east $net [list $net $net]]]]
    hpcore_library {quise::check::check_row {bias pair} $row $devices s1}
}

test hpcore-library-1 {a dummy one unit pitch from its row passes} -body {
    hpcore_row -100 {0 100 200} 300
} -result {2 0}

test hpcore-library-2 {a dummy one unit past the pitch fails} -body {
    list [hpcore_row -100 {0 100 200} 301] [hpcore_row -101 {0 100 200} 300]
} -result {{1 1} {1 1}}

test hpcore-library-3 {the pitch is the smaller spacing, whichever side it is on} -body {
    list [hpcore_row -100 {0 100 250} 400] [hpcore_row -150 {0 150 250} 350]
} -result {{1 1} {1 1}}

test hpcore-library-4 {a dummy on a net other than the well's fails} -body {
    hpcore_row -100 {0 100 200} 300 vdd
} -result {0 2}

test hpcore-library-5 {rows at one height split where another group's device stands between} -body {
    set a [lmap x {0 100 200} {hpcore_device $x g {n1 s1}}]
    set b [lmap x {500 600} {hpcore_device $x g {g vbp} vbp}]
    set between [list [hpcore_device 300 s1 {s1 s1}] [hpcore_device 400 hpref {hpref hpref} hpref]]
    set runs [quise::check::runs_of [concat $b $a] [concat $between $b $a]]
    lmap run $runs {lmap device $run {dict get $device x}}
} -result {{0 100 200} {500 600}}

# Write a flat layout of n-tap rectangles
proc hpcore_taps {name rects} {
    set path [file join $::hpcore_work $name.mag]
    quise::write_file $path "magic\n<< nsubdiff >>\n[join [lmap rect $rects {concat rect $rect}] \n]\n<< end >>\n"
    return $path
}

# A square ring 100 units wide around (500, 500), with its west side in
# two pieces that end at the given heights
proc hpcore_ring {name low high} {
    return [hpcore_taps $name [list {0 0 1000 100} {0 900 1000 1000} {900 0 1000 1000} \
        [list 0 0 100 $low] [list 0 $high 100 1000]]]
}

test hpcore-library-6 {a ring whose pieces touch is closed, and one with a 1-unit gap is not} -body {
    set devices [list [hpcore_device 500 g {n1 s1} s1 500]]
    list [hpcore_library {quise::check::check_well_ring $devices [hpcore_ring touching 499 499] "bias pair, " s1 ring}] \
        [hpcore_library {quise::check::check_well_ring $devices [hpcore_ring apart 499 500] "bias pair, " s1 ring}]
} -result {{{} 0} {{} 1}}

test hpcore-library-7 {a well on a net other than the ring's is reported} -body {
    set devices [list [hpcore_device 500 g {n1 s1} s1 500] [hpcore_device 520 g {n1 s1} vdd 500]]
    hpcore_library {quise::check::check_well_ring $devices [hpcore_ring closed 499 499] "bias pair, " s1 ring}
    lindex $::quise::check::problems 0
} -match glob -result {ring is not tied to s1: bias pair, the device at (2.600, 2.500) um has its well on vdd}

test hpcore-library-8 {a flat layout without n-taps is reported} -body {
    set devices [list [hpcore_device 500 g {n1 s1} s1 500]]
    hpcore_library {quise::check::check_well_ring $devices [hpcore_taps none {}] "bias pair, " s1 ring}
    lindex $::quise::check::problems 0
} -result {ring is not closed: bias pair, the layout has no n-tap (nsubdiff)}

# Keep the work folder only when a test failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $hpcore_work
    catch {file delete [file dirname $hpcore_work]}
} else {
    quise::say "hpcore_layout.test: work folder kept in $hpcore_work"
}

# Report and stop when run alone
if {$hpcore_alone} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed > 0}]
}
