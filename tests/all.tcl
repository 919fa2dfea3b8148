#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set passed 0
set failed 0
set skipped 0
set broken {}
set failures {}

# Read the listed misses
set misses {}
set channel [open [file join $here misses] r]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "tests/misses:$number: a listed miss needs a test name and a reason"
        exit 1
    }
    dict set misses $name $reason
}
close $channel

# Run each test file in its own process
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $file]
    puts "== $name"
    flush stdout
    set status [catch {exec $tclsh $file -verbose e 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        # A file that crashed or printed no summary counts as one failure
        puts "== $name: no tcltest summary, counted as a failure"
        incr failed
        lappend broken $name
        continue
    }
    incr passed $pass
    incr skipped $skip

    # Count a listed miss apart from the failures
    set unlisted 0
    set named [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    foreach {-> test} $named {
        lappend failures $test
        if {![dict exists $misses $test]} {
            incr unlisted
        }
    }
    if {[llength $named] / 2 != $fail} {
        puts "== $name: $fail failed, but [expr {[llength $named] / 2}] failures are named; all count"
        set unlisted [expr {max($unlisted, $fail)}]
    }
    incr failed $unlisted
    if {$unlisted > 0 || $status != 0 && $fail == 0 && $pass == 0} {
        lappend broken $name
    }
}

# Report the listed misses, and fail on one that no longer fails
set missed 0
dict for {test reason} $misses {
    if {$test in $failures} {
        puts "listed miss $test: $reason"
        incr missed
    } else {
        puts "listed miss $test did not fail; drop it from tests/misses"
        incr failed
    }
}

if {$skipped > 0} {
    puts "$skipped skipped; a skip is not a pass"
}
if {[llength $broken] > 0} {
    puts "failing files: [join $broken {, }]"
}
puts "tests: $passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
