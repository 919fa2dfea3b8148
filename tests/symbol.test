# Symbol writer tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util netlist symbol} {
    source [file join $root quise $part.tcl]
}
set cases [file join $root tests cases]
set pair_ports {inp inn dp dn tail vdd vss}
set preamp_ports {inp inn outp outn cmref bias vdd vss}

# Scratch folder for symbols, testbenches and netlists
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] quise-symbol-[pid]]
file delete -force $scratch
file mkdir $scratch

# Give each pin as name, direction and side
proc symbol_sides {path} {
    lmap pin [quise::symbol::pins $path] {
        dict with pin {}
        if {abs($x) >= abs($y)} {
            set side [expr {$x < 0 ? "left" : "right"}]
        } else {
            set side [expr {$y < 0 ? "top" : "bottom"}]
        }
        list $name $dir $side
    }
}

# Place one instance with a wire and a pin label on each of its pins
proc symbol_testbench {symbol} {
    set cell [file rootname [file tail $symbol]]
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}" \
        "C {[file normalize $symbol]} 0 0 0 0 {name=x1}"]
    set number 0
    foreach pin [quise::symbol::pins $symbol] {
        dict with pin {}
        incr number
        if {abs($x) >= abs($y)} {
            set end_x [expr {$x + ($x < 0 ? -40 : 40)}]
            set end_y $y
        } else {
            set end_x $x
            set end_y [expr {$y + ($y < 0 ? -40 : 40)}]
        }
        set label [dict get {in ipin out opin inout iopin} $dir]
        lappend lines [format "N %g %g %g %g {lab=%s}" $x $y $end_x $end_y $name]
        lappend lines [format "C {%s.sym} %g %g 0 0 {name=p%d lab=%s}" $label $end_x $end_y $number $name]
    }
    set path [file join [file dirname $symbol] tb_$cell.sch]
    quise::write_file $path "[join $lines \n]\n"
    return $path
}

# Netlist a testbench with xschem in batch mode and return the netlist
proc symbol_xschem {schematic} {
    set xschem [quise::need_tool xschem]
    set folder [file dirname $schematic]
    set netlist [file join $folder [file rootname [file tail $schematic]].spice]
    file delete $netlist

    # Point HOME at the scratch folder, because xschem makes ~/.xschem even when no rc file is read
    set home [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) $folder
    set status [catch {exec $xschem --pipe -i -q -x -n -s -o $folder $schematic </dev/null 2>@1} output]
    if {$home eq ""} { unset ::env(HOME) } else { set ::env(HOME) $home }
    if {$status} {
        error "xschem failed on [file tail $schematic]: [string trim $output]"
    }
    return [quise::read_file $netlist]
}

# Netlist one instance of a symbol and hold its nodes against the ports
proc symbol_round_trip {symbol ports} {
    set cell [file rootname [file tail $symbol]]
    set schematic [symbol_testbench $symbol]
    puts "symbol: netlisting [file tail $schematic] with xschem"
    set text [symbol_xschem $schematic]
    set nodes [quise::symbol::instance_nodes $text x1 $cell [file tail $schematic]]
    puts "symbol: x1 nodes '[join $nodes { }]', subcircuit ports '[join $ports { }]'"
    quise::symbol::compare $ports $nodes [file tail $schematic]
}

test symbol-pair-pins {the pair symbol has its ports as pins in order, each on its side} -body {
    puts "symbol: writing eng_pair from build/netlist/eng_pair.spice"
    set symbol [quise::symbol::write eng_pair [file join $scratch pair]]
    set first [lindex [split [quise::read_file $symbol] \n] 0]
    puts "symbol: first line '$first'"
    list [string equal $first \
        "v \{xschem version=3.4.7 file_version=1.2 * written by quise symbol eng_pair from build/netlist/eng_pair.spice"] \
        [symbol_sides $symbol]
} -result {1 {{inp in left} {inn in left} {dp out right} {dn out right} {tail out right} {vdd inout top} {vss inout bottom}}}

test symbol-pair-xschem {xschem netlists an instance of the pair symbol in port order} -body {
    set ports [quise::symbol::ports [quise::netlist::path eng_pair] eng_pair]
    set symbol [quise::symbol::write eng_pair [file join $scratch pair]]
    list [expr {$ports eq $pair_ports}] [symbol_round_trip $symbol $ports]
} -result {1 7}

test symbol-preamp-pins {the preamplifier symbol has its ports as pins in order, each on its side} -body {
    puts "symbol: writing eng_preamp from tests/cases/symbol_eng_preamp.spice"
    set symbol [quise::symbol::write eng_preamp [file join $scratch preamp] [file join $cases symbol_eng_preamp.spice]]
    symbol_sides $symbol
} -result {{inp in left} {inn in left} {outp out right} {outn out right} {cmref in left} {bias in left}\
    {vdd inout top} {vss inout bottom}}

test symbol-preamp-xschem {xschem netlists an instance of the preamplifier symbol in port order} -body {
    puts "symbol: writing eng_preamp from build/netlist/eng_preamp.spice"
    set ports [quise::symbol::ports [quise::netlist::path eng_preamp] eng_preamp]
    set symbol [quise::symbol::write eng_preamp [file join $scratch preamp]]
    list [expr {$ports eq $preamp_ports}] [symbol_round_trip $symbol $ports]
} -result {1 8}

test symbol-committed {the committed pair symbol is the one the tool writes now} -body {
    puts "symbol: comparing xschem/eng_pair.sym with a fresh symbol"
    set fresh [quise::symbol::write eng_pair [file join $scratch committed]]
    string equal [quise::read_file [file join $root xschem eng_pair.sym]] [quise::read_file $fresh]
} -result 1

test symbol-committed-preamp {the committed preamplifier symbol is the one the tool writes now} -body {
    puts "symbol: comparing xschem/eng_preamp.sym with a fresh symbol"
    set fresh [quise::symbol::write eng_preamp [file join $scratch committed]]
    string equal [quise::read_file [file join $root xschem eng_preamp.sym]] [quise::read_file $fresh]
} -result 1

test symbol-swapped {a symbol with inp and inn exchanged is reported as a mismatch} -body {
    puts "symbol: netlisting tests/cases/symbol_swapped.sym as eng_pair"
    file mkdir [file join $scratch swapped]
    set symbol [file join $scratch swapped eng_pair.sym]
    file copy -force [file join $cases symbol_swapped.sym] $symbol
    symbol_round_trip $symbol $pair_ports
} -returnCodes error \
    -result {quise: tb_eng_pair.sch: instance nodes 'inn inp dp dn tail vdd vss' do not follow the subcircuit ports 'inp inn dp dn tail vdd vss'}

test symbol-short {an instance with a node fewer than the ports is a mismatch} -body {
    puts "symbol: comparing an instance line that lacks vss"
    set nodes [quise::symbol::instance_nodes "x1 inp inn dp dn tail vdd eng_pair\n" x1 eng_pair short.spice]
    quise::symbol::compare $pair_ports $nodes short.spice
} -returnCodes error \
    -result {quise: short.spice: instance nodes 'inp inn dp dn tail vdd' do not follow the subcircuit ports 'inp inn dp dn tail vdd vss'}

test symbol-no-instance {a netlist without the instance line fails} -body {
    puts "symbol: reading a netlist without x1"
    quise::symbol::instance_nodes "** empty\n.end\n" x1 eng_pair empty.spice
} -returnCodes error -result {quise: empty.spice has no instance line for x1}

test symbol-no-subckt {a netlist without a .subckt line fails} -body {
    puts "symbol: reading tests/cases/symbol_no_subckt.spice"
    quise::symbol::write eng_pair [file join $scratch none] [file join $cases symbol_no_subckt.spice]
} -returnCodes error -result {quise: tests/cases/symbol_no_subckt.spice has no .subckt line}

test symbol-wrong-name {a netlist of another subcircuit fails and names it} -body {
    puts "symbol: asking tests/cases/symbol_eng_preamp.spice for eng_pair"
    quise::symbol::write eng_pair [file join $scratch none] [file join $cases symbol_eng_preamp.spice]
} -returnCodes error -result {quise: tests/cases/symbol_eng_preamp.spice defines subcircuit 'eng_preamp', not 'eng_pair'}

test symbol-no-ports {a subcircuit without ports fails} -body {
    puts "symbol: reading a subcircuit line without ports"
    set netlist [quise::write_file [file join $scratch bare.spice] ".subckt eng_pair\n.ends eng_pair\n"]
    quise::symbol::ports $netlist eng_pair
} -returnCodes error -match glob -result {quise: *bare.spice: subcircuit 'eng_pair' has no ports}

test symbol-missing-netlist {a missing netlist fails} -body {
    puts "symbol: reading a netlist that does not exist"
    quise::symbol::write eng_pair [file join $scratch none] [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {quise: *no_such_netlist.spice is missing}

test symbol-no-file {nothing is written when the netlist cannot be read} -body {
    file exists [file join $scratch none eng_pair.sym]
} -result 0

# Keep the scratch folder only when a test failed
if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $scratch
} else {
    puts "symbol.test: scratch folder kept in $scratch"
}
cleanupTests
