# Transistor row layout tests

package require tcltest
namespace import -force ::tcltest::*

# Load the helpers when run alone
set row_here [file dirname [file normalize [info script]]]
set row_root [file dirname $row_here]
set row_alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {[info commands ::quise::say] eq ""} {
    source [file join $row_root quise util.tcl]
}
if {$row_alone && "-verbose" ni $::argv} {
    configure -verbose {start pass body error}
}

# Work in a fresh folder under build
set row_work [file join $row_root build tests row_layout_[pid]]
file delete -force $row_work
file mkdir $row_work

# Draw one row in Magic, label its tracks, count DRC errors and write a
# flat netlist, or report the row's refusal
set row_script {
    source @LIB@
    cd @FOLDER@
    cellname create @CELL@
    load @CELL@
    box values 0 0 0 0
    if {[catch {quise::layout::transistor_row @CELL@ @DEVICE@ @W@ @L@ @NF@ @ORDER@ @NETS@ 2 3 0} result]} {
        puts "row_test: REFUSED: $result"
        quit -noprompt
    }
    foreach entry [dict get $result tracks] {
        lassign $entry net y
        quise::layout::box_to 0.1 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
        label $net c m2
    }
    select top cell
    drc check
    drc catchup
    puts "row_test: DRC [drc list count total]"
    writeall force
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -o @CELL@.spice
    quit -noprompt
}

# Draw one row in its own folder and return its DRC count and its fingers
# as {end gate end w l} with the channel ends sorted, or {refused MESSAGE}
proc row_draw {cell device w l nf order nets} {
    set folder [file join $::row_work $cell]
    file mkdir $folder
    set script [file join $folder draw.tcl]
    quise::write_file $script [string map [list @LIB@ [list [file join $::row_root layout lib.tcl]] \
        @FOLDER@ [list $folder] @CELL@ $cell @DEVICE@ $device @W@ $w @L@ $l @NF@ $nf \
        @ORDER@ [list $order] @NETS@ [list $nets]] $::row_script]
    quise::say "  drawing $cell: $device w = $w um, l = $l um, order $order"
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output]} {
        error "Magic failed: $output"
    }
    set refusal [lsearch -inline [split $output \n] "row_test: REFUSED: *"]
    if {$refusal ne ""} {
        quise::say "    $refusal"
        return [list refused [string range $refusal 19 end]]
    }
    if {![regexp {row_test: DRC (\d+)} $output -> errors]} {
        error "Magic printed no DRC count:\n$output"
    }
    set netlist [file join $folder $cell.spice]
    if {![file exists $netlist]} {
        error "Magic wrote no netlist for $cell"
    }
    set devices {}
    foreach line [split [quise::read_file $netlist] \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ (\S+) .*\mw=(\S+) l=(\S+)} $line -> drain gate source model width length]} {
            # Sort the channel ends, since Magic may swap them
            lassign [lsort [list $drain $source]] first second
            lappend devices [list $first $gate $second $width $length]
        }
    }
    quise::say "    DRC $errors, [llength $devices] devices"
    return [list $errors [lsort $devices]]
}

test row-drawn-1 {an nfet row reads back as its devices and shorted dummies, clean in DRC} -body {
    row_draw nrow sky130_fd_pr__nfet_01v8 4 1 1 {dummy A B B A dummy} {A {da g sa} B {db g sb} dummy vss}
} -result {0 {{da g sa 4 1} {da g sa 4 1} {db g sb 4 1} {db g sb 4 1} {vss vss vss 4 1} {vss vss vss 4 1}}}

test row-drawn-2 {a pfet row with a diode and two gate nets reads back, clean in DRC} -body {
    row_draw prow sky130_fd_pr__pfet_01v8 4 2 2 {dummy M D dummy} {M {out in vdd} D {d d vdd} dummy vdd}
} -result {0 {{d d vdd 4 2} {d d vdd 4 2} {out in vdd 4 2} {out in vdd 4 2} {vdd vdd vdd 4 2} {vdd vdd vdd 4 2} {vdd vdd vdd 4 2} {vdd vdd vdd 4 2}}}

test row-refuse-1 {a gate below the kit's shortest is refused, naming the device} -body {
    row_draw short sky130_fd_pr__nfet_01v8 2 0.1 1 {dummy A dummy} {A {d g s} dummy vss}
} -result {refused {sky130_fd_pr__nfet_01v8 of w = 2 um, l = 0.1 um is below the kit's smallest}}

test row-refuse-2 {a row without a dummy at each end is refused} -body {
    row_draw bare sky130_fd_pr__nfet_01v8 2 1 1 {A A dummy} {A {d g s} dummy vss}
} -result {refused {row bare must hold a device between a dummy at each end, not 'A A dummy'}}

test row-refuse-3 {a row of no fingers is refused} -body {
    row_draw empty sky130_fd_pr__nfet_01v8 2 1 0 {dummy A dummy} {A {d g s} dummy vss}
} -result {refused {row empty of sky130_fd_pr__nfet_01v8 has 0 fingers a unit}}

test row-refuse-4 {a device without nets is refused} -body {
    row_draw unnamed sky130_fd_pr__nfet_01v8 2 1 1 {dummy A B dummy} {A {d g s} dummy vss}
} -result {refused {row unnamed has no nets for B}}

test row-refuse-5 {more source and drain nets than the fingers hold are refused} -body {
    row_draw crowded sky130_fd_pr__nfet_01v8 1 1 1 {dummy A B dummy} {A {d1 g s1} B {d2 g s2} dummy vss}
} -match glob -result {refused {row crowded needs 5 source and drain tracks, but its 1 um fingers hold *}}

# Keep the work folder only when a test failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $row_work
    catch {file delete [file dirname $row_work]}
} else {
    quise::say "row_layout.test: work folder kept in $row_work"
}
cleanupTests
