# MIM array layout tests

package require tcltest
namespace import -force ::tcltest::*

# Load the helpers when run alone
set mim_here [file dirname [file normalize [info script]]]
set mim_root [file dirname $mim_here]
set mim_alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {[info commands ::quise::say] eq ""} {
    source [file join $mim_root quise util.tcl]
}
if {$mim_alone && "-verbose" ni $::argv} {
    configure -verbose {start pass body error}
}

# Work in a fresh folder under build
set mim_work [file join $mim_root build tests mim_layout_[pid]]
file delete -force $mim_work
file mkdir $mim_work

# Draw one array in a test cell, label its nets at the places it returns,
# run Magic's full DRC, then flatten and extract the cell
set mim_script {
    source @LIB@
    namespace import ::quise::layout::*

    proc case_say {message} {
        puts stdout "mim_case: $message"
        flush stdout
    }

    cd @FOLDER@
    cellname create mim_case
    load mim_case
    box values 0 0 0 0
    set status [catch {mim_array test @MODEL@ @W@ @L@ {@PLAN@} 0 0 vss} result options]
    if {$status != 0} {
        if {[lindex [dict get $options -errorcode] 0] eq "QUISE"} {
            case_say "refused: $result"
            quit -noprompt
        }
        case_say "FAIL: $result"
        exit 1
    }
    case_say "outline [dict get $result outline], pitch [dict get $result pitch]"

    # Label the nets where a caller would land
    dict for {net rect} [dict get $result top] {
        box_to {*}$rect
        label $net c m4
        case_say "top $net on m4 at $rect"
    }
    dict for {net rect} [dict get $result bottom] {
        box_to {*}$rect
        label $net c m3
        case_say "bottom $net on m3 at $rect"
    }
    save mim_case
    save [dict get $result cell]

    drc style drc(full)
    select top cell
    drc check
    drc catchup
    case_say "drc [drc listall count total]"

    flatten mim_case_flat
    load mim_case_flat
    extract no all
    extract all
    ext2spice lvs
    ext2spice -o mim_case_flat.spice
    case_say "extracted [file join @FOLDER@ mim_case_flat.spice]"
    quit -noprompt
}

# Run one case in Magic and return its own lines. A Magic that does not
# start or ends badly raises an error.
proc mim_case {name model w l plan} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so Magic's sky130A rc file cannot be found"
    }
    set folder [file join $::mim_work $name]
    file mkdir $folder
    set script [file join $folder case.tcl]
    set channel [open $script w]
    puts $channel [string map [list @LIB@ [file join $::mim_root layout lib.tcl] \
        @FOLDER@ $folder @MODEL@ $model @W@ $w @L@ $l @PLAN@ $plan] $::mim_script]
    close $channel
    quise::say "  drawing $name: $model, $w x $l um, plan $plan"

    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output options]} {
        error "Magic did not finish case $name: $output"
    }
    set lines [lsearch -all -inline [split $output \n] mim_case:*]
    foreach line $lines {
        quise::say "    $line"
    }
    if {[llength $lines] == 0} {
        error "Magic printed nothing for case $name: $output"
    }
    return $lines
}

# Return the value after a line's prefix, or fail when no line has it
proc mim_value {lines prefix} {
    set line [lsearch -inline -glob $lines "mim_case: $prefix *"]
    if {$line eq ""} {
        error "no line 'mim_case: $prefix' among: [join $lines {; }]"
    }
    return [string range $line [string length "mim_case: $prefix "] end]
}

# Read the MIM capacitors of an extracted netlist, counted by top net,
# bottom net and size, as {top bottom w l count}
proc mim_read_caps {path} {
    if {![file exists $path]} {
        error "Magic wrote no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set counts {}
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        if {![regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 (.*)$} $line -> top bottom rest]} {
            error "device line in $path does not read as a MIM capacitor: $line"
        }
        set sizes {}
        foreach pair $rest {
            lassign [split $pair =] key value
            dict set sizes $key $value
        }
        if {![dict exists $sizes w] || ![dict exists $sizes l]} {
            error "MIM capacitor in $path has no w or l: $line"
        }
        dict incr counts [list $top $bottom [dict get $sizes w] [dict get $sizes l]]
    }
    set found {}
    dict for {key count} $counts {
        lappend found [concat $key $count]
    }
    return [lsort $found]
}

# Draw a case and return its DRC count and its capacitors
proc mim_drawn {name w l plan} {
    set lines [mim_case $name cap_mim_m3_1 $w $l $plan]
    set caps [mim_read_caps [mim_value $lines extracted]]
    foreach cap $caps {
        quise::say "  [lindex $cap 4] of w = [lindex $cap 2], l = [lindex $cap 3] from [lindex $cap 0] to [lindex $cap 1]"
    }
    return [list [mim_value $lines drc] $caps]
}

# Tell whether a case was refused with a message that matches a pattern
proc mim_refused {name model w l plan pattern} {
    set lines [mim_case $name $model $w $l $plan]
    return [string match $pattern [mim_value $lines refused:]]
}

test mim-rows-1 {two rows of two 10 x 8 um units extract as two capacitors on each net} -body {
    mim_drawn rows 10 8 {{a a} {b b}}
} -result {0 {{a vss 10 8 2} {b vss 10 8 2}}}

test mim-ring-1 {a unit in a ring of dummies extracts alone, with the dummies shorted} -body {
    mim_drawn ring 10 8 {{dummy dummy dummy} {dummy a dummy} {dummy dummy dummy}}
} -result {0 {{a vss 10 8 1} {vss vss 10 8 8}}}

test mim-centroid-1 {a 2 x 2 common centroid joins each diagonal} -body {
    mim_drawn centroid 10 8 {{a b} {b a}}
} -result {0 {{a vss 10 8 2} {b vss 10 8 2}}}

test mim-preamp-1 {the output capacitors, 4 rows of six 30 x 21.9 um units, extract as 12 units each} -body {
    set plan [concat [lrepeat 2 [lrepeat 6 outp]] [lrepeat 2 [lrepeat 6 outn]]]
    mim_drawn preamp 30 21.9 $plan
} -result {0 {{outn vss 30 21.9 12} {outp vss 30 21.9 12}}}

test mim-refuse-1 {a unit side of 31 um is refused, naming the device} -body {
    mim_refused wide cap_mim_m3_1 31 8 {{a a}} "*sky130_fd_pr__cap_mim_m3_1*30*"
} -result 1

test mim-refuse-2 {a ragged plan is refused} -body {
    mim_refused ragged cap_mim_m3_1 10 8 {{a a} {b}} "*plan row 1 has 1 units, but row 0 has 2*"
} -result 1

test mim-refuse-3 {an empty plan is refused} -body {
    mim_refused empty cap_mim_m3_1 10 8 {} "*plan is empty*"
} -result 1

test mim-refuse-4 {an unknown model is refused} -body {
    mim_refused unknown cap_mim_m9 10 8 {{a a}} "*no MIM model 'cap_mim_m9'*"
} -result 1

test mim-refuse-5 {the m4-m5 model is refused, naming the device} -body {
    mim_refused m3_2 cap_mim_m3_2 10 8 {{a a}} "*sky130_fd_pr__cap_mim_m3_2*m4 and m5*"
} -result 1

test mim-refuse-6 {a plan of dummies only is refused} -body {
    mim_refused dummies cap_mim_m3_1 10 8 {{dummy dummy}} "*only dummies*"
} -result 1

test mim-refuse-7 {a plan whose nets cannot all reach the west edge on metal 4 is refused} -body {
    mim_refused latin cap_mim_m3_1 4 4 {{a b c} {c a b} {b c a}} "*finds no free metal-4 path*"
} -result 1

test mim-input-1 {reading a netlist that Magic did not write fails} -body {
    list [catch {mim_read_caps [file join $mim_work nowhere.spice]} message] \
        [string match "Magic wrote no netlist at *" $message]
} -result {1 1}

test mim-input-2 {reading a device line without its nets fails} -body {
    set path [file join $mim_work garbled.spice]
    set channel [open $path w]
    puts $channel "X1 a sky130_fd_pr__cap_mim_m3_1 l=8 w=10"
    close $channel
    list [catch {mim_read_caps $path} message] [string match "*does not read as a MIM capacitor*" $message]
} -result {1 1}

test mim-input-3 {reading a capacitor without its width fails} -body {
    set path [file join $mim_work no_width.spice]
    set channel [open $path w]
    puts $channel "X0 a vss sky130_fd_pr__cap_mim_m3_1 l=8"
    close $channel
    list [catch {mim_read_caps $path} message] [string match "*has no w or l*" $message]
} -result {1 1}

# Keep the work folder only when a test failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $mim_work
    catch {file delete [file dirname $mim_work]}
} else {
    quise::say "mim_layout.test: work folder kept in $mim_work"
}

# Report and stop when run alone
if {$mim_alone} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed > 0}]
}
