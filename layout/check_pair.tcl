# Input pair layout check

source [file join [file dirname [file normalize [info script]]] check_lib.tcl]

namespace eval quise::check_pair {
    namespace import ::quise::check::*
}

# Check the dummies, the pair and the rings
proc quise::check_pair::check {path devices substrate flat} {
    lassign [check_dummies $devices] rows dummies
    check_inputs $devices
    check_rings $devices $substrate $flat
    return "[llength $devices] devices in $rows rows; the $dummies fingers at the row ends and in the top and bottom rows are dummies tied to vdd; n-well guard ring and p-substrate ring closed"
}

quise::check::run check_pair quise::check_pair::check
