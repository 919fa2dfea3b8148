#!/usr/bin/env tclsh
# Predictions against ngspice

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root quise main.tcl]
source [file join $root benches lib.tcl]
source [file join $root benches hpcore.tcl]
source [file join $root benches dda.tcl]

proc main {block} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [setting SIGNOFF_DIR]
    set corner [setting SIGNOFF_CORNER]
    set limits [file join $::root signoff eng_frontend.limits.toml]
    set bound [dict get [quise::corners::row $limits gm_error_pct] max]

    # Match the netlist's FETs to the sized devices
    set size_file [file join $::root build size $block.tcl]
    set source [file join build size $block.tcl]
    set size [quise::read_settings $size_file size]
    set devices [quise::predict::size_devices $size $source]
    set cell [dict get $size block]
    set fets [quise::predict::fets $netlist $cell]
    set matched [quise::predict::match $fets $devices [file tail $netlist]]
    set counts [lmap {name list} [dict get $matched devices] {string cat $name " " [llength $list]}]
    quise::say "predict: $cell at $corner, [llength $fets] FETs, fingers [join $counts {, }],\
        [dict get $matched dummies] dummies left out"

    # Print each finger's operating point and each net's voltage
    set prints {}
    set nets {}
    dict for {name fets} [dict get $matched devices] {
        foreach fet $fets {
            set instance "m.xdut.[dict get $fet name].m[dict get $fet model]"
            foreach key {id gm gds} {
                lappend prints "print @$instance\[$key\]"
            }
        }
        foreach net [lrange [dict get $devices $name nets] 0 2] {
            dict set nets $net [expr {$net in [dict get $size ports] ? "v($net)" : "v(xdut.$net)"}]
        }
    }
    dict for {net expression} $nets {
        lappend prints "print $expression"
    }

    # Add up each pseudo-resistor's conductance over its devices
    if {$cell eq "eng_hpcore"} {
        lappend prints {*}[hpcore::conductance_lines [hpcore::find_roles $netlist {MPRP MPRN}]]
    }

    # Fill the cell's testbench fixture, where it has one, with the resistors
    # at the run's temperature
    if {$cell in {eng_preamp eng_hpcore eng_dda eng_bias}} {
        set celsius [setting SIGNOFF_TEMP]
        set corrected [file join $folder cells_at_temperature.spice]
        quise::write_file $corrected [correct_resistors [quise::read_file $netlist] $celsius $netlist]
        set netlist $corrected
    }
    if {$cell in {eng_preamp eng_hpcore eng_dda}} {
        if {$cell eq "eng_hpcore"} {
            set fixture [hpcore::write_fixture $size $folder $header $netlist]
        } elseif {$cell eq "eng_dda"} {
            set fixture [dda::write_fixture $size $folder $header $netlist]
        } else {
            set fixture [file join $folder preamp_fixture.spice]
            set text [quise::read_file [file join $::root benches preamp_fixture.spice]]
            set text [fill_deck $text [dict merge $size [fixture_settings $size]] $header $netlist {}]
            quise::write_file $fixture [correct_resistors $text $celsius $fixture]
        }
        dict set size fixture $fixture
    }

    # Run the testbench
    set template [quise::read_file [file join $::root benches predict_$cell.spice]]
    set deck [file join $folder predict_$cell.spice]
    quise::write_file $deck [fill_deck $template $size $header $netlist $prints]
    lassign [run_deck $deck] log values

    # Sum the fingers and keep the operating point beside the deck
    set simulated {}
    dict for {name fets} [dict get $matched devices] {
        foreach fet $fets {
            set instance "@m.xdut.[dict get $fet name].m[dict get $fet model]"
            foreach key {id gm gds} {
                dict set simulated [dict get $fet name] $key [printed $values "$instance\[$key\]" $log]
            }
        }
    }
    set voltages {}
    dict for {net expression} $nets {
        dict set voltages $net [printed $values $expression $log]
    }
    set op [quise::predict::sum_fingers [dict get $matched devices] $simulated $voltages $devices]
    set op_file [file join $folder op.tsv]
    quise::write_file $op_file [quise::predict::format_op $op]
    set op [quise::predict::read_op $op_file [dict keys $devices] [quise::predict::role_names $devices]]

    # Predict at the simulated bias and compare
    set prediction [quise::predict::block $size $source $corner $op]
    set gm [quise::predict::compare_gm [dict get $prediction devices] $op $bound]

    # Compare gm alone in the bias block, which has no input to refer noise to
    if {$cell eq "eng_bias"} {
        return [list $gm $prediction]
    }

    # Compare the pseudo-resistors' noise alone in the high-pass core
    if {$cell eq "eng_hpcore"} {
        set nodes [node_capacitances $size $source [setting SIGNOFF_NETLIST] $cell [dict get $size fixture]]
        return [list $gm $prediction {*}[pseudo_resistor_noise $size $source $corner $values $log $celsius $nodes]]
    }

    # Square the total, which ngspice gives in volts rms
    set noise_rms [printed $values inoise_total $log]
    set noise_line [format "input noise %.4g uV^2 predicted, %.4g uV^2 simulated" \
        [expr {[dict get $prediction noise_v2] * 1e12}] [expr {$noise_rms ** 2 * 1e12}]]
    return [list $gm $prediction [dict get $prediction noise_v2] [expr {$noise_rms ** 2}] $noise_line]
}

# Give the tool's node capacitance and each high-pass node's in the testbench
#
# A node carries the netlist's capacitance on it and the fixture's own, which
# stands in for the next stage's input. All are in pF.
proc node_capacitances {size source netlist cell fixture} {
    foreach key {cc_pf node_pf} {
        if {![dict exists $size $key]} {
            quise::fail "$source has no entry '$key'"
        }
        if {![quise::tables::is_number [dict get $size $key]] || [dict get $size $key] <= 0} {
            quise::fail "$source: '$key' must be a positive number, not '[dict get $size $key]'"
        }
    }
    set result [dict create tool [expr {[dict get $size cc_pf] + [dict get $size node_pf]}]]
    foreach net {hpp hpn} {
        set in_cell [quise::predict::net_capacitance $netlist $cell $net]
        set in_fixture [quise::predict::net_capacitance $fixture "" $net]
        dict set result $net [expr {($in_cell + $in_fixture) * 1e12}]
    }
    return $result
}

# Hold the size report's pseudo-resistor noise against 4kT gds in ngspice
#
# Both are at the preamplifier input, referred through G1. The rest of the
# cell's devices are left out, because the size report predicts only the
# pseudo-resistors' share. The prediction is moved from the tool's node
# capacitance to the one each node carries in the testbench, as gm is
# predicted at the simulated bias.
proc pseudo_resistor_noise {size source corner values log celsius nodes} {
    hpcore::check_op $size $values $log
    set key noise_uv2.$corner
    if {![dict exists $size $key]} {
        quise::fail "$source has no entry '$key'"
    }
    set predicted [dict get $size $key]
    if {![quise::tables::is_number $predicted] || $predicted <= 0} {
        quise::fail "$source: '$key' must be a positive number, not '$predicted'"
    }
    set tool [dict get $nodes tool]
    set sides [dict remove $nodes tool]
    set scaled [dict get [quise::predict::noise_at_nodes $predicted $tool $sides] total]
    set figures [hpcore::noise_figures $size $values $log $celsius]
    set simulated [dict get $figures noise_uv2]
    set line [format "pseudo-resistor noise %.4g uV^2 predicted on %.4g pF, %.4g uV^2 on hpp %.4g pF and\
        hpn %.4g pF, %.4g uV^2 simulated as 4kT gds (the kit's channel noise gives %.4g uV^2), at the input\
        through G1 = %g" $predicted $tool $scaled [dict get $sides hpp] [dict get $sides hpn] $simulated \
        [dict get $figures kit_noise_uv2] [dict get $size g1]]
    return [list [expr {$scaled * 1e-12}] [expr {$simulated * 1e-12}] $line]
}

if {[catch {
    set block [expr {$argc > 0 ? [lindex $argv 0] : "eng_pair"}]
    lassign [main $block] gm prediction predicted_noise simulated_noise noise_line
    foreach line [dict get $gm lines] {
        quise::say "predict: $line"
    }
    foreach line [quise::predict::report $prediction] {
        quise::say "predict: $line"
    }
    if {[llength [dict get $gm leaking]] > 0} {
        quise::fail "devices out of their predicted state: [join [dict get $gm leaking] {, }] (an off device must\
            carry under [format %g [expr {$quise::predict::off_current_a * 1e9}]] nA, a logic device that is on\
            must hold under [format %g [expr {$quise::predict::rail_vds_v * 1e3}]] mV across it)"
    }
    quise::say [format "gm_error_pct = %.3f" [dict get $gm gm_error_pct]]
    if {$block ne "eng_bias"} {
        quise::say "predict: $noise_line"
        quise::say [format "noise_error_pct = %.3f" [quise::predict::noise_error $predicted_noise $simulated_noise]]
    }
} message]} {
    puts stderr $message
    exit 1
}
