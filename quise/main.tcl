# Command-line entry

set here [file dirname [file normalize [info script]]]
foreach part {util corners tables predict size preamp hpcore dda bias frontend netlist symbol measure} {
    source [file join $here $part.tcl]
}

proc quise::usage {} {
    return "usage: quise tables ?CORNER ...? | quise size BLOCK | quise netlist BLOCK\
        | quise symbol BLOCK ?FOLDER? | quise predict BLOCK ?--corner CORNER --op FILE?"
}

proc quise::main {arguments} {
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    switch -- $command {
        tables {
            quise::kit_root
            quise::tables::build $rest
        }
        size {
            if {[llength $rest] != 1} { quise::fail [quise::usage] }
            quise::size::run [lindex $rest 0]
        }
        predict {
            quise::predict::main $rest
        }
        netlist {
            if {[llength $rest] != 1} { quise::fail [quise::usage] }
            quise::netlist::write [lindex $rest 0]
        }
        symbol {
            if {[llength $rest] < 1 || [llength $rest] > 2} { quise::fail [quise::usage] }
            quise::symbol::write {*}$rest
        }
        default {
            quise::fail [quise::usage]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {quise::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
