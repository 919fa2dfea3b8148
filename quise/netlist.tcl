# Netlist writer

namespace eval quise::netlist {}

proc quise::netlist::size_path {block} {
    return [file join $::quise::root build size $block.tcl]
}

proc quise::netlist::path {cell} {
    return [file join $::quise::root build netlist $cell.spice]
}

# Check the keys a pair netlist needs
proc quise::netlist::require {size keys source} {
    foreach key $keys {
        if {![dict exists $size $key]} {
            quise::fail "$source has no entry '$key'"
        }
    }
}

# Write the pair subcircuit with its dummies
proc quise::netlist::pair_text {size source} {
    quise::netlist::require $size {block device l finger_w fingers unit_fingers dummy_units ports} $source
    dict with size {}
    foreach key {l finger_w fingers unit_fingers dummy_units} {
        set value [dict get $size $key]
        if {![string is double -strict $value] || $value <= 0} {
            quise::fail "$source: '$key' must be a positive number, not '$value'"
        }
    }
    set dummy_fingers [expr {$dummy_units * $unit_fingers}]
    set geometry "w=[quise::netlist::number $finger_w] l=[quise::netlist::number $l]"
    set lines [list "* $block, written by quise netlist $block from $source" \
        ".subckt $block $ports" \
        "XM1 dp inp tail vdd $device $geometry m=$fingers" \
        "XM2 dn inn tail vdd $device $geometry m=$fingers" \
        "XMD vdd vdd vdd vdd $device $geometry m=$dummy_fingers" \
        ".ends $block"]
    return "[join $lines \n]\n"
}

proc quise::netlist::number {value} {
    return [format %.6g $value]
}

proc quise::netlist::write {block {size_file ""}} {
    if {$size_file eq ""} {
        set size_file [quise::netlist::size_path $block]
    }
    set size [quise::read_settings $size_file size]
    switch -- $block {
        eng_pair { set text [quise::netlist::pair_text $size [file tail $size_file]] }
        default { quise::fail "no netlist writer for block '$block'" }
    }
    set target [quise::netlist::path $block]
    quise::write_file $target $text
    quise::say "netlist: wrote [file join build netlist $block.spice]"
    return $target
}
