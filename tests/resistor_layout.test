# Resistor group layout tests

package require tcltest
namespace import -force ::tcltest::*

# Load the helpers when run alone
set resistor_here [file dirname [file normalize [info script]]]
set resistor_root [file dirname $resistor_here]
set resistor_alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {[info commands ::quise::say] eq ""} {
    source [file join $resistor_root quise util.tcl]
}
source [file join $resistor_root layout lib.tcl]
if {$resistor_alone && "-verbose" ni $::argv} {
    configure -verbose {start pass body error}
}

# Work in a fresh folder under build
set resistor_work [file join $resistor_root build tests resistor_layout_[pid]]
file delete -force $resistor_work
file mkdir $resistor_work

# Draw one group in Magic, label its tracks, count DRC errors and write a
# flat netlist, or report the group's refusal
set resistor_script {
    source @LIB@
    cd @FOLDER@
    cellname create @CELL@
    load @CELL@
    set model @MODEL@
    set segment_length @LENGTH@
    set order @ORDER@
    set clearance $quise::layout::resistor_lane_clearance

    # Place the tracks above an outline that the group may yet refuse
    if {[catch {quise::layout::resistor_outline @CELL@ $model $segment_length [llength $order]} size]} {
        set size {0 0}
    }
    set top [expr {3 + [lindex $size 1] + $clearance}]
    set bottom [expr {3 - $clearance}]
    set lanes {}
    foreach side {above below} nets [list @ABOVE@ @BELOW@] start [list $top $bottom] step {0.8 -0.8} {
        set y $start
        foreach net $nets {
            dict set lanes $side $net $y
            set y [expr {$y + $step}]
        }
    }

    if {[catch {quise::layout::resistor_group @CELL@ $model $segment_length $order @ENDS@ \
            2 3 $lanes 0} result]} {
        puts "resistor_test: REFUSED: $result"
        quit -noprompt
    }

    # Label every track at its west end
    dict for {side tracks} [dict get $result tracks] {
        dict for {net track} $tracks {
            set y [lindex $track 0]
            quise::layout::box_to 0.1 [expr {$y - 0.1}] 0.3 [expr {$y + 0.1}]
            label $net c m2
        }
    }
    select top cell
    drc check
    drc catchup
    puts "resistor_test: DRC [drc list count total] [drc listall why]"
    writeall force

    # Extract before any GDS is written, which stops Magic seeing the
    # resistors as devices
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice -o @CELL@.spice
    quit -noprompt
}

# Run a Magic script and return its exit code and output. A Magic that
# cannot be started raises an error.
proc resistor_magic {script} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic's sky130A rc file cannot be found"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output options]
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

# Draw one group in its own folder and return its DRC count and netlist,
# or the refusal as {refused MESSAGE}
proc resistor_draw {cell model length order ends above below} {
    set folder [file join $::resistor_work $cell]
    file mkdir $folder
    set script [file join $folder draw.tcl]
    set channel [open $script w]
    puts $channel [string map [list @LIB@ [list [file join $::resistor_root layout lib.tcl]] \
        @FOLDER@ [list $folder] @CELL@ $cell @MODEL@ [list $model] @LENGTH@ [list $length] \
        @ORDER@ [list $order] @ENDS@ [list $ends] @ABOVE@ [list $above] @BELOW@ [list $below]] \
        $::resistor_script]
    close $channel
    quise::say "  drawing $cell: $model, $length um, order $order"
    lassign [resistor_magic $script] code output
    set lines [lsearch -all -inline -regexp [split $output \n] {^(resistor_test|resistor group)}]
    foreach line $lines {
        quise::say "    $line"
    }
    if {$code != 0} {
        error "Magic exited with $code:\n$output"
    }
    set refusal [lsearch -inline $lines "resistor_test: REFUSED: *"]
    if {$refusal ne ""} {
        return [list refused [string range $refusal [string length "resistor_test: REFUSED: "] end]]
    }
    set drc [lsearch -inline $lines "resistor_test: DRC *"]
    if {![regexp {^resistor_test: DRC (\d+)} $drc -> count]} {
        error "Magic reported no DRC count for $cell:\n$output"
    }
    return [list $count [resistor_devices [file join $folder $cell.spice]]]
}

# Read the resistors of a flat netlist as {model length net net}
proc resistor_devices {path} {
    if {![file exists $path]} {
        error "Magic wrote no netlist at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set devices {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] in {* .}} {
            continue
        }
        if {![regexp {^X\S+ (\S+) (\S+) \S+ (sky130_fd_pr__res_\S+) l=(\S+)$} $line -> a b model length]} {
            error "$path has a line that does not read as a resistor: $line"
        }
        lappend devices [list $model $length $a $b]
    }
    quise::say "    [llength $devices] resistors in [file tail $path]"
    return $devices
}

# Follow resistors in series from one net to another and return their
# lengths. Each node on the way must join exactly two resistors.
proc resistor_chain {devices from to} {
    set node $from
    set used {}
    set lengths {}
    while {$node ne $to} {
        set next {}
        set terminals 0
        set index 0
        foreach device $devices {
            lassign $device model length a b
            incr terminals [expr {($a eq $node) + ($b eq $node)}]
            if {$index ni $used && ($a eq $node || $b eq $node)} {
                lappend next $index
            }
            incr index
        }
        if {[llength $next] != 1 || ($node ne $from && $terminals != 2)} {
            error "node $node between $from and $to joins $terminals resistor ends"
        }
        lassign [lindex $devices $next] model length a b
        lappend used $next
        lappend lengths $length
        set node [expr {$a eq $node ? $b : $a}]
    }
    quise::say "    $from to $to: [llength $lengths] resistors of $lengths um"
    return $lengths
}

# Count the resistors with both ends on one net
proc resistor_shorted {devices net} {
    return [llength [lsearch -all -index 2 -exact [lsearch -all -inline -index 3 -exact $devices $net] $net]]
}

proc resistor_kinds {devices} {
    return [lsort -unique [lmap device $devices {lindex $device 0}]]
}

test resistor-group-1 {an interdigitated pair of 1p41 resistors extracts as two series chains and two dummies} -body {
    lassign [resistor_draw pair_1p41 xhigh_po_1p41 10 {dummy A B A B dummy} \
        {A {a1 a2} B {b1 b2} dummy vss} {} {a1 a2 b1 b2 vss}] drc devices
    list $drc [resistor_kinds $devices] [resistor_chain $devices a1 a2] \
        [resistor_chain $devices b1 b2] [resistor_shorted $devices vss] [llength $devices]
} -result {0 sky130_fd_pr__res_xhigh_po_1p41 {10 10} {10 10} 2 6}

test resistor-group-2 {a 5p73 pair of three segments each ends its resistors at the top} -body {
    lassign [resistor_draw pair_5p73 xhigh_po_5p73 10 {dummy A B A B A B dummy} \
        {A {a1 a2} B {b1 b2} dummy vss} {a2 b2} {a1 b1 vss}] drc devices
    list $drc [resistor_kinds $devices] [resistor_chain $devices a1 a2] \
        [resistor_chain $devices b1 b2] [resistor_shorted $devices vss] [llength $devices]
} -result {0 sky130_fd_pr__res_xhigh_po_5p73 {10 10 10} {10 10 10} 2 8}

test resistor-group-3 {a single 0p35 resistor of five neighbouring segments} -body {
    lassign [resistor_draw single_0p35 xhigh_po_0p35 10 {dummy R R R R R dummy} \
        {R {r1 r2} dummy vss} {r2} {r1 vss}] drc devices
    list $drc [resistor_kinds $devices] [resistor_chain $devices r1 r2] \
        [resistor_shorted $devices vss] [llength $devices]
} -result {0 sky130_fd_pr__res_xhigh_po_0p35 {10 10 10 10 10} 2 7}

test resistor-refuse-1 {a segment below the generator's minimum length is refused} -body {
    set outcome [resistor_draw short_segment xhigh_po_1p41 0.2 {dummy A dummy} \
        {A {a1 a2} dummy vss} {a2} {a1 vss}]
    list [lindex $outcome 0] [string match "*below the 0.50 um minimum of sky130_fd_pr__res_xhigh_po_1p41" \
        [lindex $outcome 1]]
} -result {refused 1}

test resistor-refuse-2 {an order without a dummy at each end is refused} -body {
    set outcome [resistor_draw no_end_dummy xhigh_po_1p41 10 {dummy A B A B} \
        {A {a1 a2} B {b1 b2} dummy vss} {} {a1 a2 b1 b2 vss}]
    list [lindex $outcome 0] [string match "resistor group no_end_dummy must start and end with a dummy*" \
        [lindex $outcome 1]]
} -result {refused 1}

test resistor-refuse-3 {an unknown model is refused} -body {
    set outcome [resistor_draw unknown_model high_po_1p41 10 {dummy A dummy} \
        {A {a1 a2} dummy vss} {a2} {a1 vss}]
    list [lindex $outcome 0] [string match "resistor group unknown_model: model 'high_po_1p41' is not one of*" \
        [lindex $outcome 1]]
} -result {refused 1}

test resistor-refuse-4 {a label without ends is refused} -body {
    set outcome [resistor_draw no_ends xhigh_po_1p41 10 {dummy A B A B dummy} \
        {A {a1 a2} dummy vss} {} {a1 a2 vss}]
    list [lindex $outcome 0] [string match "resistor group no_ends: segment label 'B' has no ends" \
        [lindex $outcome 1]]
} -result {refused 1}

test resistor-refuse-5 {a terminal without a track on its side is refused} -body {
    set outcome [resistor_draw no_track xhigh_po_5p73 10 {dummy A A A dummy} \
        {A {a1 a2} dummy vss} {} {a1 a2 vss}]
    list [lindex $outcome 0] [string match "resistor group no_track: net a2 has no track above the group" \
        [lindex $outcome 1]]
} -result {refused 1}

test resistor-refuse-6 {an empty order and an order of dummies alone are refused} -body {
    set empty [resistor_draw empty_order xhigh_po_1p41 10 {} {dummy vss} {} {vss}]
    set dummies [resistor_draw only_dummies xhigh_po_1p41 10 {dummy dummy} {dummy vss} {} {vss}]
    list $empty $dummies
} -result {{refused {resistor group empty_order has no segments}} {refused {resistor group only_dummies has no resistor, only dummies}}}

test resistor-segments-1 {544.25 um in segments of at most 30 um takes 19 segments} -body {
    lassign [quise::layout::resistor_segments 544.25 30] count segment_length
    quise::say "  $count segments of $segment_length um"
    list $count [expr {$segment_length <= 30}] [expr {abs($count * $segment_length - 544.25) <= 0.005 * $count}]
} -result {19 1 1}

test resistor-segments-3 {a whole number of microns splits into fractional segments} -body {
    lassign [quise::layout::resistor_segments 228 30] count segment_length
    quise::say "  $count segments of $segment_length um"
    list $count $segment_length
} -result {8 28.50}

test resistor-segments-2 {a non-positive length is refused} -body {
    list [catch {quise::layout::resistor_segments 0 30} message] $message \
        [catch {quise::layout::resistor_segments -5 30}] [catch {quise::layout::resistor_segments 100 0}]
} -result {1 {resistor length '0' is not a positive length in um} 1 1}

# Keep the work folder only when a test failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $resistor_work
    catch {file delete [file dirname $resistor_work]}
} else {
    quise::say "resistor_layout.test: work folder kept in $resistor_work"
}

# Report and stop when run alone
if {$resistor_alone} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed > 0}]
}
