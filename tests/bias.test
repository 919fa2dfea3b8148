# Bias block and front end sizing tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root quise main.tcl]
source [file join $root benches lib.tcl]
set spec_file [file join $root spec eng_frontend.tcl]
set spec [quise::read_settings $spec_file spec]

# Size once per change list, since each sizing reads every corner's table
proc size_with {changes} {
    if {![dict exists $::sized $changes]} {
        dict set ::sized $changes [quise::size::eng_bias [dict merge $::spec $changes] eng_frontend.tcl]
    }
    return [dict get $::sized $changes]
}
set sized {}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Run a deck at tt in a folder of its own and return its printed values
proc run_at_tt {name text} {
    set folder [file join $::root build test bias $name]
    file delete -force $folder
    file mkdir $folder
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    set celsius [quise::tables::corner_setting tt temperature]
    set deck [file join $folder $name.spice]
    set header ".lib $kit [quise::tables::corner_setting tt process]\n.temp $celsius\n"
    quise::write_file $deck [correct_resistors "* $name\n$header$text" $celsius $deck]
    lassign [run_deck $deck] log values
    return [list $values $log]
}

# Sizing

test bias-size-report {the bias block meets its headroom and start-up bounds at every corner} -body {
    puts "bias: sizing from spec/eng_frontend.tcl"
    set size [size_with {}]
    set leaks [lmap key [dict keys $size startup_na.*] {dict get $size $key}]
    set tails [lmap key [dict keys $size *_tail_vds_v.*] {dict get $size $key}]
    puts [format "  multiplier %s uA, start-up at most %.3g nA running, tails at least %.3g V" \
        [dict get $size multiplier_ua] [tcl::mathfunc::max {*}$leaks] [tcl::mathfunc::min {*}$tails]]
    list [dict get $size multiplier_ua] [expr {[tcl::mathfunc::max {*}$leaks] < 0.005 * 250}] \
        [dict get $size MPD.units] [dict get $size MNH.units] [dict get $size MPS.units]
} -result {0.25 1 4 5 5}

test bias-divider-taps {the divider's sections put each tap at its level} -body {
    set size [size_with {}]
    set total 0.0
    foreach name {RD4 RD3 RD2 RD1 RD0} {
        set total [expr {$total + [dict get $size $name.ohm]}]
    }
    set below 0.0
    set taps {}
    foreach name {RD0 RD1 RD2 RD3} {
        set below [expr {$below + [dict get $size $name.ohm]}]
        lappend taps [format %.4f [expr {1.8 * $below / $total}]]
    }
    puts "  taps $taps V from [format %.4g $total] ohm"
    list {*}$taps [near $total 9e6 0.001]
} -result {0.4500 0.6000 0.9000 1.2500 1}

test bias-levels-order {levels that do not rise from ref to hpref stop the tool} -body {
    size_with {dda.mid_v 0.55}
} -returnCodes error -result {quise: eng_frontend.tcl: the levels must rise from ref to hpref, but mid is 0.55 V}

test bias-dda-fingers {a DDA bias current that is no whole number of source fingers stops the tool} -body {
    size_with {dda.unit_ua 0.21}
} -returnCodes error -result {quise: eng_frontend.tcl: the DDA's bias current of 0.21 uA is not a whole number of 0.05 uA units}

test bias-hp-fingers {a core current that one finger over hp_fingers does not give stops the tool} -body {
    size_with {bias.hp_fingers 4}
} -returnCodes error -result {quise: eng_frontend.tcl: a source finger of 0.05 uA over 4 fingers gives 0.0125 uA, not the core's 0.01 uA}

test bias-startup-leak-just-past {a start-up bound just under the largest running share stops the tool} -body {
    set size [size_with {}]
    set worst 0.0
    set corner ""
    foreach key [dict keys $size startup_na.*] {
        set name [string range $key 11 end]
        set share [expr {[dict get $size $key] / (1e3 * [dict get $size unit_ua] * [dict get $size bias_scale.$name])}]
        if {$share > $worst} {
            set worst $share
            set corner $name
        }
    }
    puts [format "  largest running share %.3g of the unit at %s" $worst $corner]
    list [catch {size_with [list bias.startup_leak [expr {$worst * 0.98}]]} message] \
        [string match "*the start-up carries * at $corner with the multiplier running*" $message] \
        [catch {size_with [list bias.startup_leak [expr {$worst * 1.02}]]}]
} -result {1 1 0}

test bias-follower-margin {a margin over the smallest follower headroom stops the tool and names the follower} -body {
    size_with {refs.margin_v 0.2}
} -returnCodes error -match glob -result {quise: eng_frontend.tcl: the * follower's * has * V at *, under its * V and 0.2 V of margin}

test bias-unit-count {a fraction of a finger is refused} -body {
    size_with {bias.source_fingers 2.5}
} -returnCodes error -result {quise: eng_frontend.tcl: 'bias.source_fingers' must be a whole number, not '2.5'}

# Front end assembly

test frontend-levels-disagree {size reports that disagree on a shared level stop the tool} -body {
    quise::size::frontend_check_levels {eng_bias {mid_v 0.9} eng_dda {mid_v 0.95}} {eng_bias.mid_v eng_dda.mid_v}
} -returnCodes error -result {quise: eng_bias.mid_v is 0.9 V but eng_dda.mid_v is 0.95 V, so the cells do not join}

test frontend-levels-garbled {a level that is no number stops the tool} -body {
    quise::size::frontend_check_levels {eng_bias {mid_v 0.9} eng_dda {mid_v x}} {eng_bias.mid_v eng_dda.mid_v}
} -returnCodes error -result {quise: the eng_dda size report gives mid_v as 'x', not a number}

test frontend-levels-missing {a missing level stops the tool} -body {
    quise::size::frontend_check_levels {eng_bias {mid_v 0.9} eng_dda {}} {eng_bias.mid_v eng_dda.mid_v}
} -returnCodes error -result {quise: the eng_dda size report gives no mid_v}

test frontend-unconnected {an instance that leaves a port open stops the tool} -body {
    quise::size::frontend_wiring {eng_dda {ports {hpp hpn out}}} {xdda eng_dda {hpp hpp hpn hpn}}
} -returnCodes error -result {quise: xdda leaves port out of eng_dda unconnected}

test frontend-cell-supply {a cell's supply is the sum of its devices on vdd at the corner's scale} -body {
    set size {block eng_test devices {MA MB MC} MA.nets {d g vdd vdd} MA.id_ua 2.0 MB.nets {d g s vss}
        MB.id_ua 5.0 MC.nets {x y vdd vdd} MC.id_ua 0.5 scale.hot 1.2}
    format %.4g [quise::size::cell_supply $size hot]
} -result 3

test frontend-cell-supply-no-scale {a cell without the corner's scale stops the tool} -body {
    quise::size::cell_supply {block eng_test devices {} scale.tt 1} hot
} -returnCodes error -result {quise: the eng_test size report gives no bias scale at hot}

# Against ngspice

test bias-against-op {the tool's multiplier current and front end supply against the operating point at tt} -body {
    set frontend [quise::read_settings [file join $root build size eng_frontend.tcl] size]
    set netlist [quise::read_file [file join $root build netlist eng_frontend.spice]]
    lassign [run_at_tt op "$netlist
vdd vdd 0 1.8
binp inp 0 v = v(ref)
binn inn 0 v = v(ref)
vgain gain 0 0
vsel1 hpsel1 0 1.8
vsel0 hpsel0 0 1.8
vfast fast 0 0
cload out 0 2p
xdut inp inn ref out mid gain hpsel1 hpsel0 fast vdd 0 eng_frontend
.option gmin=1e-14
.nodeset v(xdut.outp)=0.6 v(xdut.outn)=0.6 v(out)=0.9 v(xdut.xhp.s1)=1.25 v(xdut.xbias.vp)=1.0 v(xdut.xbias.vn)=0.55
.control
set num_threads=1
op
let supply_ua = -i(vdd) * 1e6
let multiplier_ua = @m.xdut.xbias.xmnb.msky130_fd_pr__nfet_01v8\[id\] * 1e6
print supply_ua multiplier_ua
.endc
.end
"] values log
    set multiplier [printed $values multiplier_ua $log]
    set supply [printed $values supply_ua $log]
    set budget [expr {5.0 + 0.5 + 3.0 + 0.8 + 1.2 + 1.5}]
    puts [format "  multiplier %.4g uA simulated, %s uA from the tool; supply %.4g uA simulated, %s uA from the tool,\
        %.4g uA in the branch budgets" $multiplier [dict get $frontend multiplier_ua] $supply \
        [dict get $frontend supply_ua.tt] $budget]
    list [near $multiplier [dict get $frontend multiplier_ua] 0.05] [near $supply [dict get $frontend supply_ua.tt] 0.05] \
        [expr {$supply <= $budget}]
} -result {1 1 1}

test bias-mid-against-loop {the mid follower's crossover from the tool against its loop testbench at tt} -body {
    source [file join $root benches bias.tcl]
    set size [quise::read_settings [file join $root build size eng_bias.tcl] size]
    set folder [makeDirectory bias_mid_run]
    set header [file join $folder header.spice]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    quise::write_file $header ".lib $kit tt\n.temp 27\n.param vdd=1.8\n"
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST [file join $root build netlist eng_bias.spice] \
        SIGNOFF_DIR $folder SIGNOFF_TEMP 27 SIGNOFF_CORNER tt]
    puts "bias: mid testbench at tt on build/netlist/eng_bias.spice"
    set figures [bias::run mid]
    puts [format "  crossover %.4g Hz from gm1 / 2 pi CMC, %.4g Hz in the loop testbench; margin %.3g degrees" \
        [dict get $size mid_unity_hz] [dict get $figures unity_hz] [dict get $figures margin_deg]]
    near [dict get $figures unity_hz] [dict get $size mid_unity_hz] 0.3
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP) \
        ::env(SIGNOFF_CORNER)
    removeDirectory bias_mid_run
} -result 1

cleanupTests
