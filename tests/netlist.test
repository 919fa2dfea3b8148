# Netlist writer tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root quise util.tcl]
source [file join $root quise netlist.tcl]
set cases [file join $root tests cases]

test netlist-pair-text {the pair netlist holds both devices and the dummies} -body {
    puts "netlist: writing the pair from tests/cases/eng_pair_size.tcl"
    set size [quise::read_settings [file join $cases eng_pair_size.tcl] size]
    set text [quise::netlist::pair_text $size eng_pair_size.tcl]
    list [regexp {\.subckt eng_pair inp inn dp dn tail vdd vss} $text] \
        [regexp {XM1 dp inp tail vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=32} $text] \
        [regexp {XM2 dn inn tail vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=32} $text] \
        [regexp {XMD vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 m=96} $text]
} -result {1 1 1 1}

test netlist-missing-entry {a size file without the finger count fails and names it} -body {
    puts "netlist: dropping 'fingers' from the sizes"
    set size [quise::read_settings [file join $cases eng_pair_size.tcl] size]
    quise::netlist::pair_text [dict remove $size fingers] eng_pair_size.tcl
} -returnCodes error -result {quise: eng_pair_size.tcl has no entry 'fingers'}

test netlist-bad-number {a length that is not a number fails} -body {
    puts "netlist: giving the length as text"
    set size [quise::read_settings [file join $cases eng_pair_size.tcl] size]
    quise::netlist::pair_text [dict replace $size l two] eng_pair_size.tcl
} -returnCodes error -result {quise: eng_pair_size.tcl: 'l' must be a positive number, not 'two'}

test netlist-garbled-size {a garbled size file fails and names the line} -body {
    puts "netlist: reading tests/cases/eng_pair_size_garbled.tcl"
    quise::read_settings [file join $cases eng_pair_size_garbled.tcl] size
} -returnCodes error -match glob -result {quise: *eng_pair_size_garbled.tcl:3: cannot read *}

test netlist-missing-size {a missing size file fails} -body {
    puts "netlist: reading a size file that does not exist"
    quise::netlist::write eng_pair [file join $cases no_such_size.tcl]
} -returnCodes error -match glob -result {quise: *no_such_size.tcl is missing}


test netlist-mult {every repeated kit FET carries mult equal to m, so its mismatch is that of its fingers} -body {
    puts "netlist: m and mult of every repeated device of the pair and the preamplifier"
    set size [quise::read_settings [file join $cases eng_pair_size.tcl] size]
    set text [quise::netlist::pair_text $size eng_pair_size.tcl]
    set preamp [file join $root build netlist eng_preamp.spice]
    if {[file isfile $preamp]} {
        append text [quise::read_file $preamp]
    }
    set checked 0
    set bad {}
    foreach line [split $text \n] {
        if {![regexp {sky130_fd_pr__[np]fet_01v8} $line]} continue
        set m [expr {[regexp {\mm=(\S+)} $line -> value] ? $value : 1}]
        set mult [expr {[regexp {\mmult=(\S+)} $line -> value] ? $value : 1}]
        incr checked
        if {$m != $mult} {
            lappend bad $line
        }
    }
    puts "  $checked FET lines checked"
    list [expr {$checked >= 3}] $bad
} -result {1 {}}

cleanupTests
