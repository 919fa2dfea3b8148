# Testbench helpers

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        quise::fail "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Fill the testbench deck from the size report
proc fill_deck {template size header netlist prints} {
    set map [list @HEADER@ $header @NETLIST@ $netlist @PRINTS@ [join $prints \n]]
    dict for {key value} $size {
        lappend map @[string toupper $key]@ $value @$key@ $value
    }
    set text [string map $map $template]
    if {[regexp {@[A-Za-z0-9_.]+@} $text placeholder]} {
        quise::fail "testbench has an unfilled placeholder $placeholder"
    }
    return $text
}

# Read the printed values of an ngspice log
proc printed_values {log} {
    set values {}
    set number 0
    foreach line [split [quise::read_file $log] \n] {
        incr number
        if {[regexp -nocase {^\s*error} $line]} {
            quise::fail "ngspice reported '[string trim $line]' at $log:$number"
        }
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

# Run a deck beside its log and return the log and the values it printed
#
# The messages go to a file of their own, because they can land inside a
# printed line, and an error among them fails the run. ngspice runs in the
# deck's folder, because the kit's BSIM4 models write their parameter
# warnings (bsim4v5.out) into the working folder.
proc run_deck {deck} {
    set deck [file normalize $deck]
    set stem [file rootname $deck]
    set log $stem.log
    set messages $stem.messages
    set ngspice [quise::need_tool ngspice]
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec $ngspice -b $deck > $log 2> $messages} message]
    cd $here
    if {$failed} {
        quise::fail "ngspice failed on $deck: $message; see $log and $messages"
    }
    printed_values $messages
    return [list $log [printed_values $log]]
}

proc printed {values name log} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        quise::fail "$log does not print $name"
    }
    set value [dict get $values $name]
    if {![quise::tables::is_number $value]} {
        quise::fail "$log prints $name as '$value', which is not a number"
    }
    return $value
}

# Give the settings that the preamplifier fixture needs beside the size report
#
# Each bench may change the differential drive, the offset source, the nodes
# added to the cell's instance or the state of the next stage.
proc fixture_settings {size {changes {}}} {
    set result [dict merge {dm_source {dc 0 ac 1} off_source {dc 0} dut_extra {} load fast} $changes]
    dict set result load_lines [next_stage $size [dict get $result load]]
    return $result
}

# Write the next stage as the preamplifier outputs see it
#
# With fast asserted the coupling capacitors sit on hpref. While it records,
# each sits on its high-pass node, which has its own capacitance to ground
# and the pseudo-resistor of the highest cut-off setting to hpref.
proc next_stage {size state} {
    set cc [dict get $size load_pf]
    switch -- $state {
        fast {
            return "cload_p outp hpref ${cc}p\ncload_n outn hpref ${cc}p"
        }
        record {
            set node [dict get $size node_pf]
            set resistance [dict get $size pseudo_resistor_ohm]
            set lines {}
            foreach side {p n} {
                lappend lines "cload_$side out$side hp_$side ${cc}p" "cnode_$side hp_$side 0 ${node}p" \
                    "rpseudo_$side hp_$side hpref $resistance"
            }
            return [join $lines \n]
        }
        default {
            quise::fail "the next stage has no state '$state' (states: fast, record)"
        }
    }
}

# Put back the temperature coefficients of the kit's poly resistor bodies
#
# ngspice keeps each body at its value at tnom, so the length of every
# xhigh_po instance is scaled by the body's factor at the run's temperature.
# The model's 0.06 um length offset is scaled with it, which moves each
# resistor here by less than 0.01 %.
proc correct_resistors {text celsius source} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        # A kit resistor with no known body fails in body_factor rather than passing unscaled
        if {[regexp -nocase {sky130_fd_pr__res_(\w+)} $line -> name]} {
            if {![regexp -nocase {\ml=([-+0-9.eE]+)\M} $line -> length]} {
                quise::fail "$source:$number: resistor line has no length on it: $line"
            }
            set factor [quise::tables::body_factor [string tolower $name] $celsius]
            regsub -nocase {\ml=[-+0-9.eE]+\M} $line "l=[format %.6g [expr {$length * $factor}]]" line
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Name a cell net as the testbench sees it
proc cell_node {size net} {
    if {$net in [dict get $size ports]} {
        return $net
    }
    return "xdut.$net"
}

# Stand a noisy ngspice resistor beside each kit resistor
#
# The kit's poly resistor bodies carry no thermal noise in ngspice, so each
# gets a plain resistor of the same value whose noise current is copied across
# it. The value comes from a replica of the kit resistor at the same corner.
proc noise_generators {size} {
    set lines {}
    set values {}
    set alters {}
    foreach name [dict get $size resistors] {
        set tag [string tolower $name]
        lassign [dict get $size $name.nets] first second
        lappend lines \
            "xrep_$tag rep_$tag 0 0 sky130_fd_pr__res_[dict get $size $name.model] l=[dict get $size $name.l]" \
            "vrep_$tag rep_$tag 0 0.1" \
            "rgen_$tag gen_$tag 0 1e15" \
            "vgen_$tag gen_$tag 0 0" \
            "fgen_$tag [cell_node $size $first] [cell_node $size $second] vgen_$tag 1"
        lappend values "let r_$tag = -0.1 / i(vrep_$tag)" "print r_$tag"
        lappend alters "alter rgen_$tag = \$&r_$tag"
    }
    return [list [join $lines \n] [join $values \n] [join $alters \n]]
}

# Stand the noise generators beside the kit resistors of one cell of a chain
#
# The resistors take the instance's name in front of their own and their
# nets the bench's names, given for each port in nodes, so noise_generators
# can serve several cells in one deck. A net inside the cell is reached
# through path, the instance itself unless the cell sits deeper.
proc instance_noise_generators {size instance nodes {path ""}} {
    if {$path eq ""} {
        set path $instance
    }
    set renamed [dict create ports {} resistors {}]
    foreach name [dict get $size resistors] {
        set nets {}
        foreach net [dict get $size $name.nets] {
            if {$net ni [dict get $size ports]} {
                lappend nets $path.$net
            } elseif {[dict exists $nodes $net]} {
                lappend nets [dict get $nodes $net]
            } else {
                quise::fail "$instance: port $net of [dict get $size block] is not given a node of the bench"
            }
        }
        set tag ${instance}_$name
        dict lappend renamed resistors $tag
        dict set renamed $tag.model [dict get $size $name.model]
        dict set renamed $tag.l [dict get $size $name.l]
        dict set renamed $tag.nets $nets
        dict set renamed ports [lsort -unique [concat [dict get $renamed ports] $nets]]
    }
    return [noise_generators $renamed]
}

# Break a loop at one device's gate in a copy of the netlist
#
# A large inductor carries the operating point to the gate and a large
# capacitor brings the test signal in through an added port, inject, so the
# loop is driven where its only load is a gate.
proc break_loop {netlist folder cell instance gate} {
    set lines [split [quise::read_file $netlist] \n]
    set inside 0
    set done 0
    set result {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            lappend result "$line inject"
            continue
        }
        if {$inside && $keyword eq $instance} {
            if {[lindex $words 2] ne $gate} {
                quise::fail "$netlist: [string toupper $instance] has its gate on '[lindex $words 2]', not on $gate"
            }
            lappend result [join [lreplace $words 2 2 ${gate}_loop] " "]
            incr done
            continue
        }
        if {$inside && $keyword eq ".ends"} {
            lappend result "lbreak $gate ${gate}_loop 1g" "cinject ${gate}_loop inject 1"
            set inside 0
        }
        lappend result $line
    }
    if {$done != 1} {
        quise::fail "$netlist: found $done gates of [string toupper $instance] in $cell to break the loop at, not one"
    }
    set target [file join $folder broken.spice]
    quise::write_file $target "[join $result \n]\n"
    return $target
}

# Give a cell's bias input current at this run's corner
#
# The bias input follows the beta multiplier, so the size report's unit
# current (key) takes the multiplier's predicted scale at the corner.
# Mismatch samples run at their corner's scale.
proc corner_bias {size key} {
    set corner [setting SIGNOFF_CORNER]
    regsub {_sample_[0-9]+$} $corner {} corner
    if {![dict exists $size bias_scale.$corner]} {
        quise::fail "the size report gives no bias scale at corner '$corner'"
    }
    return [expr {[dict get $size $key] * 1e-6 * [dict get $size bias_scale.$corner]}]
}

# Fill a cell's testbench fixture, benches/CELL_fixture.spice, into a run folder
proc fill_fixture {cell size settings folder header netlist} {
    set fixture [file join $folder ${cell}_fixture.spice]
    set template [quise::read_file [file join $::root benches ${cell}_fixture.spice]]
    quise::write_file $fixture [fill_deck $template [dict merge $size $settings] $header $netlist {}]
    return $fixture
}

# Solve the operating point, and again after a power-up where it is false
#
# In ngspice's HSPICE mode the xhigh_po body's resistance depends on the
# voltage across it and turns negative some hundreds of volts across, and a
# solve from the nodesets can settle on a false point: the DDA's feedback
# taps near 5 kV, or the divider's taps some 30 % low under one mismatch
# sample at tt, where gmin and source stepping settled there too. A
# transient from a zero state brings every loop up as the chip does, and a
# solve from its end finds the true point. Each test is an expression that
# is 1 where the point is false, and the testbench still checks the point.
proc solve_lines {tests} {
    set step_s 2e-6
    set stop_s 3e-3
    return [list "op" "let op_false = ([join $tests {) + (}])" "if op_false gt 0" \
        "tran $step_s $stop_s 0 $step_s uic" "op" "end"]
}

# Read the subcircuits of a netlist as their ports and the words of their
# instance lines, with continued lines joined
proc read_subcircuits {netlist} {
    set ports {}
    set bodies {}
    set cell ""
    set text [regsub -all {\n\+} [quise::read_file $netlist] " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set cell [lindex $words 1]
            dict set ports $cell [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
            dict set bodies $cell {}
        } elseif {$keyword eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [string index $keyword 0] eq "x"} {
            dict lappend bodies $cell $words
        }
    }
    return [list $ports $bodies]
}

# Read a kit transistor's line as {path kind nets width}, or as nothing for
# another device
#
# A piece of a net that RC extraction cut off (NET__...) counts as the net.
proc kit_transistor {words} {
    set model [lsearch -inline -regexp $words {^sky130_fd_pr__[np]fet_01v8$}]
    if {$model eq ""} {
        return {}
    }
    set nets [lmap net [lrange $words 1 4] {regsub {__.*$} $net ""}]
    return [list [string tolower [lindex $words 0]] [string range $model 14 end] $nets [device_width $words]]
}

# Give a device line's multiple, 1 where it has none
proc device_multiple {words} {
    set count 1
    foreach word $words {
        regexp -nocase {^m=([0-9.eE+-]+)$} $word -> count
    }
    return $count
}

# Give the whole width of a device line, its w times its multiple
proc device_width {words} {
    set w ""
    foreach word $words {
        regexp -nocase {^w=([0-9.eE+-]+)$} $word -> w
    }
    if {![string is double -strict $w]} {
        quise::fail "device line '[join $words]' has no width"
    }
    return [expr {$w * [device_multiple $words]}]
}

# Sort transistors into roles, each a kind, a gate net and a channel net,
# failing on a role that no transistor fills
#
# A dummy, with its gate, drain and source on one net, takes no role, even
# where that net is a role's gate and channel.
proc match_roles {roles transistors netlist} {
    set result {}
    dict for {role want} $roles {
        lassign $want kind gate channel
        set paths {}
        set total 0.0
        foreach transistor $transistors {
            lassign $transistor path type nets w
            lassign $nets drain device_gate source
            if {$drain eq $device_gate && $device_gate eq $source} {
                continue
            }
            if {$type eq $kind && $device_gate eq $gate && $channel in [list $drain $source]} {
                lappend paths $path
                set total [expr {$total + $w}]
            }
        }
        if {[llength $paths] == 0} {
            quise::fail "$netlist: no $kind has its gate on $gate and a channel end on $channel, so $role cannot be probed"
        }
        dict set result $role [dict create kind $kind paths $paths w $total]
    }
    return $result
}

# Check that each role holds the whole width that the size report gives it
proc check_widths {roles size netlist} {
    dict for {role found} $roles {
        if {![dict exists $size $role.w]} {
            quise::fail "the size report gives no width for $role"
        }
        set sized [dict get $size $role.w]
        if {abs([dict get $found w] - $sized) > 0.01 * $sized} {
            quise::fail [format "%s: the devices found for %s add up to %.6g um of width, not the sized %.6g um" \
                $netlist $role [dict get $found w] $sized]
        }
    }
}

# Name the operating-point values of every device of a role
proc role_probes {roles name key} {
    set kind [dict get $roles $name kind]
    return [lmap path [dict get $roles $name paths] {
        string cat "@m.xdut.$path.msky130_fd_pr__$kind\[$key\]"
    }]
}

# Add terms up into an ngspice vector, eight terms a line
proc sum_lines {name start terms} {
    set lines [list "let $name = $start"]
    for {set k 0} {$k < [llength $terms]} {incr k 8} {
        lappend lines "let $name = $name + [join [lrange $terms $k [expr {$k + 7}]] { + }]"
    }
    return $lines
}
