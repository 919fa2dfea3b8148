#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set passed 0
set failed 0
set skipped 0
set broken {}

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
    incr failed $fail
    if {$fail > 0 || $status != 0 && $fail == 0 && $pass == 0} {
        lappend broken $name
    }
}

if {$skipped > 0} {
    puts "$skipped skipped; a skip is not a pass"
}
if {[llength $broken] > 0} {
    puts "failing files: [join $broken {, }]"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $skipped > 0 || $passed == 0}]
