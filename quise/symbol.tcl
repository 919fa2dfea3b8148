# Schematic symbols

namespace eval quise::symbol {
    # File format the symbols were checked against with xschem 3.4.7
    variable xschem_version 3.4.7
    variable file_version 1.2
    variable pitch 20
    variable least_half_width 70
}

proc quise::symbol::folder {} {
    return [file join $::quise::root xschem]
}

# Name a file by its path under the project, or in full outside it
proc quise::symbol::project_path {path} {
    set path [file normalize $path]
    set prefix "$::quise::root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# Join SPICE continuation lines onto the line they continue
proc quise::symbol::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Read the port list of one subcircuit from a netlist
proc quise::symbol::ports {path block} {
    set source [quise::symbol::project_path $path]
    set names {}
    set found {}
    foreach line [quise::symbol::spice_lines [quise::read_file $path]] {
        if {![regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            continue
        }
        lappend names $name
        if {$name eq $block} {
            if {[llength $found] > 0} {
                quise::fail "$source defines subcircuit '$block' twice"
            }
            set found [list $rest]
        }
    }
    if {[llength $names] == 0} {
        quise::fail "$source has no .subckt line"
    }
    if {[llength $found] == 0} {
        quise::fail "$source defines subcircuit '[join $names {', '}]', not '$block'"
    }

    # Stop at the first parameter
    set ports {}
    foreach word [regexp -all -inline {\S+} [lindex $found 0]] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        if {[regexp {[{}"\\]} $word]} {
            quise::fail "$source: port '$word' of '$block' cannot be written into a symbol"
        }
        if {$word in $ports} {
            quise::fail "$source: port '$word' of '$block' is listed twice"
        }
        lappend ports $word
    }
    if {[llength $ports] == 0} {
        quise::fail "$source: subcircuit '$block' has no ports"
    }
    return $ports
}

# Give a port's direction
#
# The bias block drives the levels and bias currents that the other cells
# take in, so its outputs are listed by cell.
proc quise::symbol::direction {port {block ""}} {
    set outputs [dict create eng_bias {ref cmref mid hpref pre_bias hp_bias dda_bias} eng_frontend {ref mid out}]
    if {$port in {vdd vss}} {
        return inout
    }
    if {[dict exists $outputs $block]} {
        return [expr {$port in [dict get $outputs $block] ? "out" : "in"}]
    }
    if {[string match out* $port] || $port in {dp dn tail hpp hpn}} {
        return out
    }
    return in
}

# Give the text of a subcircuit symbol
proc quise::symbol::text {block ports source} {
    variable xschem_version
    variable file_version
    variable pitch
    variable least_half_width

    # Sort the ports onto the sides
    set left {}
    set right {}
    set top {}
    set bottom {}
    foreach port $ports {
        switch -- [quise::symbol::direction $port $block] {
            in { lappend left $port }
            out { lappend right $port }
            default {
                if {$port eq "vss"} { lappend bottom $port } else { lappend top $port }
            }
        }
    }
    set rows [expr {max([llength $left], [llength $right], 1)}]
    set columns [expr {max([llength $top], [llength $bottom], 1)}]
    set half_height [expr {$rows * $pitch / 2 + $pitch / 2}]
    set half_width [expr {max($least_half_width, $columns * $pitch / 2 + $pitch)}]

    # Place each pin end one pitch outside the body
    set places [dict create]
    foreach side {left right top bottom} {
        set count [llength [set $side]]
        set first [expr {-($count - 1) * $pitch / 2.0}]
        set index 0
        foreach port [set $side] {
            set along [expr {round($first + $index * $pitch)}]
            switch -- $side {
                left { set place [list [expr {-$half_width - $pitch}] $along] }
                right { set place [list [expr {$half_width + $pitch}] $along] }
                top { set place [list $along [expr {-$half_height - $pitch}]] }
                bottom { set place [list $along [expr {$half_height + $pitch}]] }
            }
            dict set places $port [linsert $place 0 $side]
            incr index
        }
    }

    # Keep the generator on the first line inside the version record. The
    # words after file_version are read as header text and kept when the
    # symbol is saved again, while a line of its own ahead of the record is
    # dropped on save.
    set note [string map {\\ \\\\ \} \\\}} "written by quise symbol $block from $source"]
    set lines [list "v \{xschem version=$xschem_version file_version=$file_version * $note" "\}" "G {}"]

    # Mark the cell primitive so that xschem writes the instance line only.
    # The cell has no schematic, and without the mark xschem adds an empty
    # .subckt of the same name to the netlist and exits with an error.
    lappend lines "K \{type=subcircuit" \
        "format=\"@name @pinlist @symname\"" \
        "template=\"name=x1\"" \
        "spice_primitive=true" \
        "\}" \
        "V {}" "S {}" "E {}"

    # Draw the body
    set x $half_width
    set y $half_height
    lappend lines "L 4 -$x -$y $x -$y {}" "L 4 -$x $y $x $y {}" "L 4 -$x -$y -$x $y {}" "L 4 $x -$y $x $y {}"

    # Draw the pins in port order, grouped by record type as xschem saves them
    set stubs {}
    set boxes {}
    set labels {}
    set number 0
    foreach port $ports {
        incr number
        lassign [dict get $places $port] side end_x end_y
        lappend boxes [format "B 5 %g %g %g %g {name=%s dir=%s pinnumber=%d}" \
            [expr {$end_x - 2.5}] [expr {$end_y - 2.5}] [expr {$end_x + 2.5}] [expr {$end_y + 2.5}] \
            $port [quise::symbol::direction $port $block] $number]
        switch -- $side {
            left {
                lappend stubs "L 7 $end_x $end_y -$x $end_y {}"
                lappend labels "T {$port} [expr {-$x + 5}] [expr {$end_y - 6}] 0 0 0.2 0.2 {}"
            }
            right {
                lappend stubs "L 7 $x $end_y $end_x $end_y {}"
                lappend labels "T {$port} [expr {$x - 5}] [expr {$end_y - 6}] 0 1 0.2 0.2 {}"
            }
            top {
                lappend stubs "L 7 $end_x $end_y $end_x -$y {}"
                lappend labels "T {$port} [expr {$end_x + 3}] [expr {-$y + 3}] 0 0 0.2 0.2 {}"
            }
            bottom {
                lappend stubs "L 7 $end_x $y $end_x $end_y {}"
                lappend labels "T {$port} [expr {$end_x + 3}] [expr {$y - 15}] 0 0 0.2 0.2 {}"
            }
        }
    }
    lappend lines {*}$stubs {*}$boxes {*}$labels

    # Name the cell and the instance outside the body
    lappend lines "T {@symname} -$x [expr {-$y - 18}] 0 0 0.25 0.25 {}"
    lappend lines "T {@name} -$x [expr {$y + 4}] 0 0 0.2 0.2 {}"
    return "[join $lines \n]\n"
}

proc quise::symbol::write {block {folder ""} {netlist ""}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $block]} {
        quise::fail "'$block' is not a cell name"
    }
    if {$folder eq ""} {
        set folder [quise::symbol::folder]
    }
    if {$netlist eq ""} {
        set netlist [file join $::quise::root build netlist $block.spice]
    }
    set source [quise::symbol::project_path $netlist]
    set ports [quise::symbol::ports $netlist $block]
    set target [file join $folder $block.sym]
    quise::write_file $target [quise::symbol::text $block $ports $source]
    quise::say "symbol: wrote [quise::symbol::project_path $target] with pins [join $ports { }]"
    return $target
}

# Read the pin boxes of a symbol in the order xschem lists them
proc quise::symbol::pins {path} {
    set pins {}
    set number 0
    foreach line [split [quise::read_file $path] \n] {
        incr number
        if {![string match "B 5 *" $line]} {
            continue
        }
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 attributes]
                || ![regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            quise::fail "$path:$number: cannot read pin '$line'"
        }
        set dir ""
        regexp {(?:^|\s)dir=(\S+)} $attributes -> dir
        lappend pins [dict create name $name dir $dir \
            x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}]]
    }
    if {[llength $pins] == 0} {
        quise::fail "$path has no pins"
    }
    return $pins
}

# Read the nodes of one instance line of a SPICE netlist
proc quise::symbol::instance_nodes {text instance cell source} {
    foreach line [quise::symbol::spice_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] $instance]} {
            if {[lindex $words end] ne $cell} {
                quise::fail "$source: instance $instance is of '[lindex $words end]', not '$cell'"
            }
            return [lrange $words 1 end-1]
        }
    }
    quise::fail "$source has no instance line for $instance"
}

# Hold the nodes of an instance against the subcircuit's ports
proc quise::symbol::compare {ports nodes source} {
    if {$nodes ne $ports} {
        quise::fail "$source: instance nodes '[join $nodes { }]' do not follow the subcircuit ports '[join $ports { }]'"
    }
    return [llength $ports]
}
