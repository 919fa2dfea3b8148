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
        "XM1 dp inp tail vdd $device $geometry [quise::netlist::multiple $fingers]" \
        "XM2 dn inn tail vdd $device $geometry [quise::netlist::multiple $fingers]" \
        "XMD vdd vdd vdd vdd $device $geometry [quise::netlist::multiple $dummy_fingers]" \
        ".ends $block"]
    return "[join $lines \n]\n"
}

# Write the preamplifier around the pair subcircuit
#
# The pair comes first, from its own size report, so that the file stands
# alone in a testbench.
proc quise::netlist::preamp_text {size source pair pair_source} {
    quise::netlist::require $size {block ports instances cell_devices resistors capacitors} $source
    foreach key {w l} pair_key {w_total l} {
        if {![dict exists $pair $pair_key] || ![dict exists $size M1.$key]
                || abs([dict get $pair $pair_key] - [dict get $size M1.$key]) > 1e-6} {
            quise::fail "$source sizes the pair at M1.$key\
                [expr {[dict exists $size M1.$key] ? [dict get $size M1.$key] : {(none)}}],\
                but $pair_source has [expr {[dict exists $pair $pair_key] ? [dict get $pair $pair_key] : {none}}]"
        }
    }
    set block [dict get $size block]
    set lines [list "* $block, written by quise netlist $block from $source and $pair_source" \
        [string trimright [quise::netlist::pair_text $pair $pair_source] \n] ""]
    lappend lines {*}[quise::netlist::cell_lines $size $source]
    return "[join $lines \n]\n"
}

# Write a cell with no subcircuit of its own inside
proc quise::netlist::cell_text {size source} {
    quise::netlist::require $size {block} $source
    set block [dict get $size block]
    set lines [list "* $block, written by quise netlist $block from $source"]
    lappend lines {*}[quise::netlist::cell_lines $size $source]
    return "[join $lines \n]\n"
}

# Write the subcircuit of a sized cell: instances, FETs, resistors, capacitors
proc quise::netlist::cell_lines {size source} {
    quise::netlist::require $size {block ports instances cell_devices resistors capacitors} $source
    set block [dict get $size block]
    set lines [list ".subckt $block [dict get $size ports]"]
    foreach name [dict get $size instances] {
        quise::netlist::require $size [list $name.cell $name.nets] $source
        lappend lines "$name [dict get $size $name.nets] [dict get $size $name.cell]"
    }
    foreach name [dict get $size cell_devices] {
        quise::netlist::require $size [list $name.type $name.nets $name.l $name.w $name.units] $source
        set units [dict get $size $name.units]
        if {![string is integer -strict $units] || $units < 1} {
            quise::fail "$source: '$name.units' must be a whole number of at least 1, not '$units'"
        }
        set width [expr {[dict get $size $name.w] / $units}]
        set line "X$name [dict get $size $name.nets] sky130_fd_pr__[dict get $size $name.type]\
            w=[quise::netlist::number $width] l=[quise::netlist::number [dict get $size $name.l]]"
        if {$units > 1} {
            append line " [quise::netlist::multiple $units]"
        }
        lappend lines $line
    }
    foreach name [dict get $size resistors] {
        quise::netlist::require $size [list $name.model $name.nets $name.l] $source
        lappend lines "X$name [dict get $size $name.nets] sky130_fd_pr__res_[dict get $size $name.model]\
            l=[quise::netlist::number [dict get $size $name.l]]"
    }
    foreach name [dict get $size capacitors] {
        quise::netlist::require $size [list $name.model $name.nets $name.w $name.l] $source
        set line "X$name [dict get $size $name.nets] sky130_fd_pr__[dict get $size $name.model]\
            w=[quise::netlist::number [dict get $size $name.w]] l=[quise::netlist::number [dict get $size $name.l]]"
        if {[dict exists $size $name.units] && [dict get $size $name.units] != 1} {
            append line " [quise::netlist::multiple [dict get $size $name.units]]"
        }
        lappend lines $line
    }
    lappend lines ".ends $block"
    return $lines
}

# Repeat a kit device
#
# The kit's FET models take their mismatch from mult and ignore m, so a device
# repeated with m alone would carry the mismatch of one finger.
proc quise::netlist::multiple {count} {
    return "m=$count mult=$count"
}

proc quise::netlist::number {value} {
    return [format %.6g $value]
}

# Write the front end with every cell it holds, so that the file stands alone
proc quise::netlist::frontend_text {size source} {
    quise::netlist::require $size {block cells} $source
    set lines [list "* eng_frontend, written by quise netlist eng_frontend from $source and the size reports of its cells"]
    foreach cell [dict get $size cells] {
        set cell_file [quise::netlist::size_path $cell]
        set cell_size [quise::read_settings $cell_file size]
        if {$cell eq "eng_preamp"} {
            set pair_file [quise::netlist::size_path eng_pair]
            set text [quise::netlist::preamp_text $cell_size [file tail $cell_file] \
                [quise::read_settings $pair_file size] [file tail $pair_file]]
        } else {
            set text [quise::netlist::cell_text $cell_size [file tail $cell_file]]
        }
        lappend lines "" [string trimright $text \n]
    }
    lappend lines "" {*}[quise::netlist::cell_lines [dict merge $size {cell_devices {} resistors {} capacitors {}}] $source]
    return "[join $lines \n]\n"
}

proc quise::netlist::write {block {size_file ""}} {
    if {$size_file eq ""} {
        set size_file [quise::netlist::size_path $block]
    }
    set size [quise::read_settings $size_file size]
    switch -- $block {
        eng_pair { set text [quise::netlist::pair_text $size [file tail $size_file]] }
        eng_preamp {
            set pair_file [quise::netlist::size_path eng_pair]
            set pair [quise::read_settings $pair_file size]
            set text [quise::netlist::preamp_text $size [file tail $size_file] $pair [file tail $pair_file]]
        }
        eng_hpcore - eng_dda - eng_bias { set text [quise::netlist::cell_text $size [file tail $size_file]] }
        eng_frontend { set text [quise::netlist::frontend_text $size [file tail $size_file]] }
        default { quise::fail "no netlist writer for block '$block'" }
    }
    set target [quise::netlist::path $block]
    quise::write_file $target $text
    quise::say "netlist: wrote [file join build netlist $block.spice]"
    return $target
}
