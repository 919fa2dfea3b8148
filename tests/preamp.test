# Preamplifier sizing and testbench tests

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches preamp.tcl]
set spec_file [file join $root spec eng_frontend.tcl]
set spec [quise::read_settings $spec_file spec]

# Size once per change list, since each sizing reads every corner's table
proc size_with {changes} {
    if {![dict exists $::sized $changes]} {
        dict set ::sized $changes [quise::size::eng_preamp [dict merge $::spec $changes] eng_frontend.tcl]
    }
    return [dict get $::sized $changes]
}
set sized {}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Sizing

test preamp-size-report {the sizing holds G1, the load share and the budget at every corner} -body {
    puts "preamp: sizing from spec/eng_frontend.tcl"
    set size [size_with {}]
    set corners [lmap key [dict keys $size g1_db.*] {string range $key 6 end}]
    set result {}
    foreach corner $corners {
        puts "  $corner: G1 [dict get $size g1_db.$corner] dB, load [dict get $size load_noise_uv2.$corner] uV^2,\
            [dict get $size current_ua.$corner] uA"
        lappend result [expr {abs([dict get $size g1_db.$corner] - 20.0) <= 0.8
            && [dict get $size load_noise_uv2.$corner] <= 2.0
            && [dict get $size current_ua.$corner] <= 7.6}]
    }
    list [llength $corners] [lsort -unique $result] [dict get $size M5.units] [dict get $size M3.units] \
        [dict get $size M12.units]
} -result {7 1 20 10 1}

test preamp-size-nominal-g1 {G1 at the nominal corner is the target} -body {
    set size [size_with {}]
    puts "  G1 at tt [dict get $size g1_db.tt] dB for a 20 dB target"
    expr {abs([dict get $size g1_db.tt] - 20.0) < 0.01}
} -result 1

test preamp-units-whole {a current that is a whole number of units passes} -body {
    quise::size::units 5.0 0.25 "the tail current" spec
} -result 20

test preamp-units-fraction {a current just off a whole number of units fails} -body {
    puts "preamp: 5.1 uA of tail in 0.25 uA units"
    quise::size::units 5.1 0.25 "the tail current" spec
} -returnCodes error -result {quise: spec: the tail current of 5.1 uA is not a whole number of 0.25 uA units}

test preamp-plan-mismatch {a branch total that is not tail plus CMFB fails} -body {
    puts "preamp: preamp.current_ua set to 6.0 uA"
    size_with {preamp.current_ua 6.0}
} -returnCodes error -match glob -result {quise: eng_frontend.tcl: the tail (5.0 uA) and the two CMFB sides (0.25 uA each)*not the 6.0 uA*}

test preamp-missing-entry {a spec without the sink's resistor drop fails and names it} -body {
    puts "preamp: dropping sink.vrs_v"
    quise::size::eng_preamp [dict remove $spec sink.vrs_v] eng_frontend.tcl
} -returnCodes error -result {quise: eng_frontend.tcl has no entry 'sink.vrs_v'}

test preamp-fingers-whole {a fractional finger count fails} -body {
    puts "preamp: bias.fingers 1.5"
    size_with {bias.fingers 1.5}
} -returnCodes error -result {quise: eng_frontend.tcl: 'bias.fingers' must be a whole number, not '1.5'}

test preamp-budget-over {a budget just under the hottest corner's current fails} -body {
    set size [size_with {}]
    set hottest 0.0
    dict for {key value} $size {
        if {[string match current_ua.* $key]} {
            set hottest [expr {max($hottest, $value)}]
        }
    }
    puts "  hottest corner draws $hottest uA; budget set 0.5 % under it"
    size_with [list preamp.hot_current_ua [format %.4g [expr {$hottest * 0.995}]]]
} -returnCodes error -match glob -result {quise: preamplifier current * exceeds the * uA budget}

test preamp-noise-share-over {a load share just under the predicted worst fails} -body {
    set size [size_with {}]
    set worst 0.0
    dict for {key value} $size {
        if {[string match load_noise_uv2.* $key]} {
            set worst [expr {max($worst, $value)}]
        }
    }
    puts "  worst load noise $worst uV^2; share set 1 % under it"
    set result [size_with [list preamp.noise_uv2 [format %.4g [expr {$worst * 0.99}]]]]
    # A smaller share moves the sink to a larger size, or fails if none is left
    expr {[dict get $result M3.w] * [dict get $result M3.l] > [dict get $size M3.w] * [dict get $size M3.l]}
} -result 1

# Beta multiplier

test preamp-multiplier-hand {the multiplier resistor is ln K times the mean 1/(gm/ID) over the current} -body {
    set size [size_with {}]
    set table [quise::predict::table pfet_01v8 tt]
    set current [expr {[dict get $size multiplier.id_ua] * 1e-6}]
    set l [dict get $size multiplier.l]
    set w [dict get $size multiplier.w]
    set k [dict get $size multiplier.k]
    # The two devices sit an e-fold ln K apart in current density, so take
    # 1/(gm/ID) at both ends and average, as the trapezoid rule does
    set small [quise::predict::lookup $table $l 0.9 $current $w]
    set wide [quise::predict::lookup $table $l 0.9 $current [expr {$w * $k}]]
    set inverse [expr {(1.0 / [dict get $small gm_id] + 1.0 / [dict get $wide gm_id]) / 2.0}]
    set hand [expr {log($k) * $inverse / $current}]
    set tool [dict get $size multiplier.ohm]
    puts "  gm/ID [format %.2f [dict get $small gm_id]] and [format %.2f [dict get $wide gm_id]] /V at\
        [dict get $size multiplier.id_ua] uA: ln K <ID/gm> / I [format %.4g $hand] ohm, tool [format %.4g $tool] ohm"
    near $tool $hand 0.03
} -result 1

test preamp-multiplier-balance {the solved current balances the loop} -body {
    set size [size_with {}]
    set table [quise::predict::table pfet_01v8 tt]
    set l [dict get $size multiplier.l]
    set w [dict get $size multiplier.w]
    set k [dict get $size multiplier.k]
    set resistance [dict get $size multiplier.ohm]
    set current [quise::size::multiplier_current $table $l $w $k $resistance 0.25e-6]
    set small [quise::predict::lookup $table $l 0.9 $current $w]
    set wide [quise::predict::lookup $table $l 0.9 $current [expr {$w * $k}]]
    set drop [expr {[dict get $small vgs_v] - [dict get $wide vgs_v]}]
    puts "  [format %.4g $current] A: gate difference [format %.5g $drop] V, I R [format %.5g [expr {$current * $resistance}]] V"
    near $drop [expr {$current * $resistance}] 1e-4
} -result 1

test preamp-multiplier-no-root {a resistor too small for any current in the bracket fails} -body {
    puts "preamp: multiplier with 1 ohm"
    quise::size::multiplier_current [quise::predict::table pfet_01v8 tt] 1 78 8 1.0 0.25e-6
} -returnCodes error -match glob -result {quise: the beta multiplier of 1 ohm has no current between*}

test preamp-mim-simulated {the output capacitor that the tool sizes reads its value in ngspice} -body {
    set size [size_with {}]
    set folder [makeDirectory preamp_mim]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    set deck [file join $folder mim.spice]
    quise::write_file $deck "output capacitor\n.lib $kit tt\nxc a 0 sky130_fd_pr__cap_mim_m3_1 w=[dict get $size CO1.w] l=[dict get $size CO1.l] m=[dict get $size CO1.units] mult=[dict get $size CO1.units]\nva a 0 dc 0 ac 1\n.control\nset num_threads=1\nac lin 1 1k 1k\nprint mag(i(va))/(2*pi*1000)\n.endc\n.end\n"
    set output [exec [quise::need_tool ngspice] -b $deck 2>@1]
    if {![regexp {mag\(i\(va\)\)/\(2\*pi\*1000\)\s*=\s*([-+0-9.eE]+)} $output -> farads]} {
        error "ngspice printed no capacitance"
    }
    puts [format "  %s units of %s by %s um: tool %s pF, ngspice %.4g pF" [dict get $size CO1.units] \
        [dict get $size CO1.w] [dict get $size CO1.l] [dict get $size CO1.pf] [expr {$farads * 1e12}]]
    near [expr {$farads * 1e12}] [dict get $size CO1.pf] 0.01
} -cleanup {
    removeDirectory preamp_mim
} -result 1

# Noise of the load

test preamp-load-noise-hand {sink and R_L noise follow the hand formulas} -body {
    puts "preamp: a sink of gm 20 uS, n 1.3, 80 kohm, 4e-25 A^2/Hz thermal, no flicker"
    set degeneration [expr {1.0 + 1.3 * 20e-6 * 80e3}]
    set sink [dict create gm_s 20e-6 n 1.3 degeneration $degeneration thermal_a2_hz 4e-25 flicker_a2_hz 0.0 \
        flicker_reference_hz 1 flicker_slope 1.0]
    lassign [quise::size::load_noise $sink 80e3 440e3 50e-6 27 300 5000] sink_v2 load_v2
    # The resistor's noise current reaches the drain as (gm + gmb) R / (1 + (gm + gmb) R)
    set kt [expr {1.380649e-23 * 300.15}]
    set resistor [expr {4.0 * $kt / 80e3 * (1.3 * 20e-6 * 80e3) ** 2}]
    set hand_sink [expr {2.0 * (4e-25 + $resistor) * 4700 / $degeneration ** 2 / (50e-6) ** 2}]
    set hand_load [expr {16.0 * $kt * 4700 / ((50e-6) ** 2 * 440e3)}]
    puts "  sinks [format %.4g $sink_v2] V^2 (hand [format %.4g $hand_sink]),\
        R_L [format %.4g $load_v2] V^2 (hand [format %.4g $hand_load])"
    list [near $sink_v2 $hand_sink 1e-9] [near $load_v2 $hand_load 1e-9]
} -result {1 1}

test preamp-noise-gain-common {a common-mode device passes none of its noise} -body {
    quise::predict::noise_gain {common_mode 1} {gm_s 1e-6} {} tt 0.5
} -result 0.0

test preamp-noise-gain-plain {a plain device passes all of its noise} -body {
    quise::predict::noise_gain {} {gm_s 1e-6} {} tt 0.5
} -result 1.0

test preamp-noise-gain-degenerated {a degenerated sink passes 1 / (1 + n gm R)^2} -body {
    set size [size_with {}]
    set table [quise::predict::table nfet_01v8 tt]
    set device [dict create l [dict get $size M3.l] degeneration [dict get $size M3.degeneration]]
    set point [quise::predict::lookup $table [dict get $size M3.l] 0.4 2.5e-6 [dict get $size M3.w]]
    set gain [quise::predict::noise_gain $device $point $table tt 0.4]
    set n [quise::size::slope_n $table [dict get $size M3.l] 0.4]
    lassign [dict get $size M3.degeneration] resistor length
    set resistance [quise::tables::resistance [quise::predict::resistor $resistor tt] $length]
    set hand [expr {1.0 / (1.0 + $n * [dict get $point gm_s] * $resistance) ** 2}]
    puts "  n [format %.3f $n], gm [format %.4g [dict get $point gm_s]] S, R [format %.4g $resistance] ohm:\
        gain [format %.4g $gain], hand [format %.4g $hand]"
    near $gain $hand 1e-9
} -result 1

# Testbench figures

set drawn_roles [preamp::find_roles [file join $root tests cases preamp_drawn.spice]]

# Print made-up operating-point values for the drawn case, whose tail is
# two devices that share its current
proc op_values {m3_vdsat m4_vdsat} {
    set roles $::drawn_roles
    set values {}
    foreach {name value} [list -i(vdut) 5.5e-6 \
            {*}[concat {*}[lmap probe [role_probes $roles M5 id] {list $probe 2.5e-6}]] \
            [lindex [role_probes $roles M9A id] 0] 0.25e-6 [lindex [role_probes $roles M9B id] 0] 0.25e-6 \
            [lindex [role_probes $roles M3 id] 0] 2.5e-6 [lindex [role_probes $roles M4 id] 0] 2.5e-6 \
            {*}[concat {*}[lmap probe [role_probes $roles M5 vdsat] {list $probe -0.1}]] \
            [lindex [role_probes $roles M3 vdsat] 0] $m3_vdsat [lindex [role_probes $roles M4 vdsat] 0] $m4_vdsat \
            v(outp) 0.61 v(outn) 0.59 v(vdd) 1.8 v(xdut.tail) 1.4 v(xdut.s3) 0.2 v(xdut.s4) 0.21 \
            v(xdut.sa) 1.5 v(xdut.sb) 1.52 v(xdut.gate) 0.8 adm 10.0] {
        dict set values [string tolower $name] $value
    }
    return $values
}

test preamp-roles-drawn {the probed devices of a drawn cell are found by their nets, either way round} -body {
    lmap role {M1 M2 M5 M9A M9B M3 M4 M7} {dict get $drawn_roles $role paths}
} -result {x2 x1 {x3 x4} x5 x6 x7 x8 x9}

test preamp-roles-pair {the pair's devices are found inside its subcircuit on the nets it is wired to} -body {
    set roles [preamp::find_roles [file join $root tests cases preamp_pair.spice]]
    lmap role {M1 M2 M5 M9A M9B M3 M4 M7} {dict get $roles $role paths}
} -result {xpair.xm1 xpair.xm2 xm5 xm9a xm9b xm3 xm4 xm7}

test preamp-roles-missing {a netlist without a device of some role fails, naming the role} -body {
    set folder [makeDirectory preamp_roles]
    set netlist [file join $folder no_m7.spice]
    quise::write_file $netlist [regsub -line {^X9 .*$} [quise::read_file [file join $root tests cases preamp_drawn.spice]] {}]
    preamp::find_roles $netlist
} -cleanup {
    removeDirectory preamp_roles
} -returnCodes error -match glob -result {quise: *no_m7.spice: no pfet_01v8 has its gate on cm and a channel end on d7, so M7 cannot be probed}

test preamp-roles-no-cell {a netlist without the preamplifier fails} -body {
    set folder [makeDirectory preamp_roles]
    set netlist [file join $folder empty.spice]
    quise::write_file $netlist "* nothing here\n"
    preamp::find_roles $netlist
} -cleanup {
    removeDirectory preamp_roles
} -returnCodes error -match glob -result {quise: *empty.spice holds no subcircuit eng_preamp}

test preamp-roles-width {the devices found for each role add up to its sized width} -body {
    set size {M1.w 6 M2.w 6 M5.w 24 M9A.w 12 M9B.w 12 M3.w 6 M4.w 6 M7.w 6}
    check_widths $drawn_roles $size drawn.spice
    list [dict get $drawn_roles M5 w] [dict get [preamp::find_roles [file join $root tests cases preamp_pair.spice]] M1 w]
} -result {24.0 768.0}

test preamp-roles-short {a role that holds less than its sized width fails, naming the role} -body {
    set size {M1.w 6 M2.w 6 M5.w 240 M9A.w 12 M9B.w 12 M3.w 6 M4.w 6 M7.w 6}
    check_widths $drawn_roles $size drawn.spice
} -returnCodes error -result {quise: drawn.spice: the devices found for M5 add up to 24 um of width, not the sized 240 um}

test preamp-roles-continued {a device line continued on the next line is read whole} -body {
    set folder [makeDirectory preamp_roles]
    set netlist [file join $folder continued.spice]
    quise::write_file $netlist [string map {"X4 vdd bias tail vdd sky130_fd_pr__pfet_01v8 w=12 l=16" \
        "X4 vdd bias tail vdd\n+ sky130_fd_pr__pfet_01v8\n+ w=12 l=16"} \
        [quise::read_file [file join $root tests cases preamp_drawn.spice]]]
    set roles [preamp::find_roles $netlist]
    list [dict get $roles M5 paths] [dict get $roles M5 w]
} -cleanup {
    removeDirectory preamp_roles
} -result {{x3 x4} 24.0}

test preamp-roles-pieces {a device on a piece of a net that RC extraction cut off is found on the net} -body {
    set folder [makeDirectory preamp_roles]
    set netlist [file join $folder pieces.spice]
    quise::write_file $netlist [string map {"X2 tail inp outn vdd" "X2 tail__label1xt228 inp__label12xt115 outn__label0xt13 vdd"} \
        [quise::read_file [file join $root tests cases preamp_drawn.spice]]]
    dict get [preamp::find_roles $netlist] M1 paths
} -cleanup {
    removeDirectory preamp_roles
} -result x2

test preamp-noise-prints {the pair's noise adds every device of M1 and M2, eight terms a line} -body {
    set roles [dict create M1 {kind pfet_01v8 paths {x1 x2 x3 x4 x5 x6 x7 x8 x9}} M2 {kind pfet_01v8 paths {x10}}]
    set lines [preamp::pair_noise_prints $roles]
    list [llength $lines] [regexp -all {onoise\.m\.xdut\.x\d+\.msky130_fd_pr__pfet_01v8 \^ 2} [join $lines]]
} -result {6 10}

test preamp-op-figures {the operating point gives the branch current, common mode and headroom} -body {
    puts "preamp: op figures from made-up prints"
    set figures [preamp::op_figures [size_with {}] $drawn_roles [op_values 0.07 0.06] op.log]
    lmap key {supply_ua branch_ua out_cm_v offset_mv input_offset_mv tail_vsd_v tail_headroom_v cmfb_tail_vsd_v} {
        format %.4g [dict get $figures $key]
    }
} -result {5.5 5.5 0.6 20 2 0.4 0.3 0.28}

test preamp-op-no-gain {an operating point whose gain reads zero fails} -body {
    preamp::op_figures [size_with {}] $drawn_roles [dict replace [op_values 0.07 0.06] adm 0] op.log
} -returnCodes error -result {quise: op.log: differential gain 0 is not positive, so the offset cannot be referred to the input}

test preamp-op-sink-worse-first {the sink headroom is the worse sink's when M3 is worse} -body {
    set figures [preamp::op_figures [size_with {}] $drawn_roles [op_values 0.09 0.06] op.log]
    format %.4g [dict get $figures sink_headroom_v]
} -result 0.275

test preamp-op-sink-worse-second {the sink headroom is the worse sink's when M4 is worse} -body {
    set figures [preamp::op_figures [size_with {}] $drawn_roles [op_values 0.06 0.09] op.log]
    format %.4g [dict get $figures sink_headroom_v]
} -result 0.285

test preamp-op-swapped {the worse of each pair is picked with the two devices' values exchanged} -body {
    puts "preamp: op figures with the sinks' sources and the CMFB sources exchanged"
    set size [size_with {}]
    set values [op_values 0.07 0.06]
    foreach {first second} {v(xdut.s3) v(xdut.s4) v(xdut.sa) v(xdut.sb)} {
        set value [dict get $values $first]
        dict set values $first [dict get $values $second]
        dict set values $second $value
    }
    set original [preamp::op_figures $size $drawn_roles [op_values 0.07 0.06] op.log]
    set swapped [preamp::op_figures $size $drawn_roles $values op.log]
    lmap key {source_drop_v cmfb_tail_vsd_v sink_vdsat_v} {
        expr {[format %.6g [dict get $original $key]] == [format %.6g [dict get $swapped $key]]}
    }
} -result {1 1 1}

test preamp-op-missing {an operating point without a sink's saturation voltage fails} -body {
    set size [size_with {}]
    preamp::op_figures $size $drawn_roles [dict remove [op_values 0.07 0.06] [string tolower [lindex [role_probes $drawn_roles M4 vdsat] 0]]] op.log
} -returnCodes error -match glob -result {quise: op.log does not print @m.xdut.x8.*vdsat*}

test preamp-ac-figures {gain, G1 with the divider and the rejection at 1 kHz} -body {
    puts "preamp: ac figures for a gain of 10.5 and a common-mode gain of 1e-4"
    set figures [preamp::ac_figures [size_with {}] {adm 10.5 acm 1e-4 upper_hz 3e4} ac.log]
    lmap key {gain_db g1_db cmrr_db upper_hz} {format %.4f [dict get $figures $key]}
} -result {20.4238 20.0000 100.4238 30000.0000}

test preamp-ac-no-common {a common-mode gain of zero fails instead of giving a rejection} -body {
    preamp::ac_figures [size_with {}] {adm 10.5 acm 0 upper_hz 3e4} ac.log
} -returnCodes error -result {quise: ac.log: common-mode gain 0 is not positive, so no rejection can be given}

test preamp-ac-garbled {a gain printed as text fails} -body {
    preamp::ac_figures [size_with {}] {adm ten acm 1e-4 upper_hz 3e4} ac.log
} -returnCodes error -result {quise: ac.log prints adm as 'ten', which is not a number}

test preamp-noise-figures {the load share is the total less the pair} -body {
    set figures [preamp::noise_figures [size_with {}] {noise_v2 5e-12 fet_noise_v2 4e-12 pair_noise_v2 3.5e-12} noise.log]
    lmap key {noise_uv2 noise_uvrms fet_noise_uv2 pair_noise_uv2 load_noise_uv2} {format %.4g [dict get $figures $key]}
} -result {5 2.236 4 3.5 1.5}

test preamp-noise-negative {a negative integrated noise fails} -body {
    preamp::noise_figures [size_with {}] {noise_v2 -5e-12 fet_noise_v2 4e-12 pair_noise_v2 3.5e-12} noise.log
} -returnCodes error -result {quise: noise.log: noise_v2 is -5e-12, not a positive noise}

test preamp-noise-generators {every kit resistor gets a generator across its own nets} -body {
    set size [size_with {}]
    lassign [noise_generators $size] lines values alters
    puts "  [llength [split $lines \n]] generator lines for [llength [dict get $size resistors]] resistors"
    list [regexp -line {^fgen_rl1 outn xdut.cm vgen_rl1 1$} $lines] \
        [regexp -line {^fgen_rd xdut.sa xdut.sb vgen_rd 1$} $lines] \
        [llength [split $alters \n]] [llength [dict get $size resistors]]
} -result {1 1 7 7}

test preamp-check-op-good {an operating point near the sized common mode passes} -body {
    preamp::check_op [size_with {}] {v(outp) 0.61 v(outn) 0.59} op.log
} -result {}

test preamp-check-op-off {an output far from the sized common mode fails} -body {
    puts "preamp: outn at 1.755 V"
    preamp::check_op [size_with {}] {v(outp) 0.61 v(outn) 1.755} op.log
} -returnCodes error -result {quise: op.log: outn sits at 1.755 V, more than 0.2 V from the sized 0.6 V, so the operating point is not the amplifier's}

test preamp-thd-halves {the first half reads without the offset's harmonic and the whole with it} -body {
    set folder [makeDirectory preamp_thd]
    set lines {}
    set pi [expr {acos(-1.0)}]
    # Pure sine up to 6 ms, then 2 % second harmonic
    for {set step 0} {$step <= 12000} {incr step} {
        set time [expr {$step * 1e-6}]
        set phase [expr {2.0 * $pi * 1000.0 * $time}]
        set value [expr {0.05 * sin($phase) + ($time > 6e-3 ? 0.001 * sin(2.0 * $phase) : 0.0)}]
        lappend lines [format "%.10e %.10e" $time $value]
    }
    quise::write_file [file join $folder thd.dat] "[join $lines \n]\n"
    set figures [preamp::thd_figures $folder]
    puts [format "  first half %.4g %%, second half %.4g %%" [dict get $figures thd_pct] [dict get $figures thd_offset_pct]]
    list [expr {[dict get $figures thd_pct] < 1e-3}] [near [dict get $figures thd_offset_pct] 2.0 1e-3]
} -cleanup {
    removeDirectory preamp_thd
} -result {1 1}

test preamp-thd-missing {a bench folder without the waveform fails} -body {
    set folder [makeDirectory preamp_thd_empty]
    preamp::thd_figures $folder
} -cleanup {
    removeDirectory preamp_thd_empty
} -returnCodes error -match glob -result {quise: *thd.dat*}

test preamp-worse-loop-first {the record state is reported when its margin is the smaller} -body {
    set figures [preamp::worse_loop {record {cmfb_margin_deg 60 cmfb_unity_hz 2e4} fast {cmfb_margin_deg 80 cmfb_unity_hz 7e3}}]
    lmap key {cmfb_margin_deg cmfb_unity_hz cmfb_margin_deg_record cmfb_margin_deg_fast} {dict get $figures $key}
} -result {60 2e4 60 80}

test preamp-worse-loop-second {the fast state is reported when its margin is the smaller} -body {
    set figures [preamp::worse_loop {record {cmfb_margin_deg 80 cmfb_unity_hz 2e4} fast {cmfb_margin_deg 60 cmfb_unity_hz 7e3}}]
    lmap key {cmfb_margin_deg cmfb_unity_hz} {dict get $figures $key}
} -result {60 7e3}

test preamp-worse-loop-none {no state at all fails} -body {
    preamp::worse_loop {}
} -returnCodes error -result {quise: no state of the next stage was run}

test preamp-next-stage-record {while recording, each output sees Cc, its node and the pseudo-resistor} -body {
    set lines [next_stage [size_with {}] record]
    list [regexp -line {^cload_p outp hp_p 20p$} $lines] [regexp -line {^cnode_n hp_n 0 1.0p$} $lines] \
        [regexp -line {^rpseudo_p hp_p hpref 5.83e\+07$} $lines]
} -result {1 1 1}

test preamp-next-stage-unknown {an unknown state of the next stage fails} -body {
    next_stage [size_with {}] blank
} -returnCodes error -result {quise: the next stage has no state 'blank' (states: fast, record)}

test preamp-correct-length {a kit resistor's length is scaled by its body factor at the run's temperature} -body {
    set text "XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 l=100\nXM1 d g s b sky130_fd_pr__nfet_01v8 w=6 l=8"
    set lines [split [correct_resistors $text 85 case] \n]
    regexp {l=(\S+)} [lindex $lines 0] -> length
    puts "  l=100 at 85 C becomes l=$length"
    list [near $length [expr {100 * [quise::tables::body_factor xhigh_po_1p41 85]}] 1e-5] [lindex $lines 1]
} -result {1 {XM1 d g s b sky130_fd_pr__nfet_01v8 w=6 l=8}}

test preamp-correct-no-length {a kit resistor line without a length fails} -body {
    correct_resistors "XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41" 85 case
} -returnCodes error -result {quise: case:1: resistor line has no length on it: XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41}

test preamp-correct-unknown {a kit resistor whose body the tool does not know fails} -body {
    correct_resistors "XR1 a b vss sky130_fd_pr__res_high_po_0p35 l=10" 85 case
} -returnCodes error -match glob -result {quise: resistor 'high_po_0p35' is not known*}

test preamp-correct-simulated {a corrected kit resistor reads 0.866 of its 27 C value at 85 C in ngspice} -body {
    set folder [makeDirectory preamp_resistor]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    set values {}
    foreach celsius {27 85} {
        set line [correct_resistors "xr a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=100" $celsius case]
        set deck [file join $folder r$celsius.spice]
        quise::write_file $deck "resistor at $celsius C\n.lib $kit tt\n.temp $celsius\n$line\nva a 0 0.1\n.control\nset num_threads=1\nop\nprint -0.1/i(va)\n.endc\n.end\n"
        set output [exec [quise::need_tool ngspice] -b $deck 2>@1]
        if {![regexp {=\s*([-+0-9.eE]+)} [lindex [regexp -all -inline -line {^-0.1/i\(va\).*$} $output] end] -> ohms]} {
            error "ngspice printed no resistance at $celsius C"
        }
        lappend values $ohms
    }
    set ratio [expr {[lindex $values 1] / [lindex $values 0]}]
    puts [format "  %.6g ohm at 27 C, %.6g ohm at 85 C, ratio %.4f" {*}$values $ratio]
    near $ratio 0.866 0.01
} -cleanup {
    removeDirectory preamp_resistor
} -result 1

test preamp-fill-unfilled {a testbench with a placeholder left over fails} -body {
    fill_deck "x @NO_SUCH_KEY@" {} header netlist {}
} -returnCodes error -result {quise: testbench has an unfilled placeholder @NO_SUCH_KEY@}

test preamp-bench-unknown {an unknown bench name fails} -body {
    preamp::run dc
} -returnCodes error -result {quise: no preamplifier bench 'dc' (benches: op, ac, noise, thd, cmfb)}

test preamp-cmfb-figures {the margin is 180 degrees plus the phase at crossover} -body {
    set figures [preamp::cmfb_figures {unity_hz 2e4 phase_deg -110 low_gain_db 40} cmfb.log]
    lmap key {cmfb_unity_hz cmfb_margin_deg cmfb_gain_db} {dict get $figures $key}
} -result {2e4 70.0 40}

test preamp-cmfb-no-gain {a loop without gain at low frequency fails} -body {
    preamp::cmfb_figures {unity_hz 2e4 phase_deg -110 low_gain_db -3} cmfb.log
} -returnCodes error -result {quise: cmfb.log: the CMFB loop gain at low frequency is -3 dB, so it has no crossover}

test preamp-cmfb-break {the loop is broken at the gate of M7 and nowhere else} -body {
    set folder [makeDirectory preamp_break]
    set netlist [file join $folder cell.spice]
    quise::write_file $netlist ".subckt eng_preamp inp inn outp outn cmref bias vdd vss\nXM7 d7 cm sa sa nfet w=1 l=1\nXM8 gate cmref sb sb nfet w=1 l=1\n.ends eng_preamp\n"
    set text [quise::read_file [break_loop $netlist $folder eng_preamp xm7 cm]]
    list [regexp -line {^\.subckt eng_preamp .* vss inject$} $text] [regexp -line {^XM7 d7 cm_loop sa sa} $text] \
        [regexp -line {^XM8 gate cmref sb sb} $text] [regexp -line {^lbreak cm cm_loop 1g$} $text]
} -cleanup {
    removeDirectory preamp_break
} -result {1 1 1 1}

test preamp-cmfb-no-gate {a netlist whose M7 is not on cm fails} -body {
    set folder [makeDirectory preamp_break]
    set netlist [file join $folder cell.spice]
    quise::write_file $netlist ".subckt eng_preamp inp inn outp outn cmref bias vdd vss\nXM7 d7 cmref sa sa nfet w=1 l=1\n.ends eng_preamp\n"
    break_loop $netlist $folder eng_preamp xm7 cm
} -cleanup {
    removeDirectory preamp_break
} -returnCodes error -match glob -result {quise: *XM7 has its gate on 'cmref', not on cm}

# The tool's predictions against the testbenches at tt
proc run_at_tt {bench} {
    set folder [makeDirectory preamp_${bench}_run]
    set header [file join $folder header.spice]
    set kit [file join [quise::kit_root] libs.tech combined sky130.lib.spice]
    quise::write_file $header ".lib $kit tt\n.temp 27\n.param vdd=1.8\n"
    set ::env(SIGNOFF_HEADER) $header
    set ::env(SIGNOFF_NETLIST) [file join $::root build netlist eng_preamp.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    puts "preamp: $bench testbench at tt on build/netlist/eng_preamp.spice"
    set figures [preamp::run $bench]
    unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_DIR) ::env(SIGNOFF_TEMP)
    removeDirectory preamp_${bench}_run
    return $figures
}

test preamp-g1-against-ac {the tool's G1 at tt is within 0.3 dB of the ac testbench} -body {
    set size [size_with {}]
    set simulated [dict get [run_at_tt ac] g1_db]
    puts "  G1 [dict get $size g1_db.tt] dB from the tool, [format %.3f $simulated] dB simulated"
    expr {abs($simulated - [dict get $size g1_db.tt]) < 0.3}
} -result 1

test preamp-op-against-tool {current, tail and sink voltages at tt against the op testbench} -body {
    set size [size_with {}]
    set figures [run_at_tt op]
    # The tables have the body at the source, so the tool sees the pair's
    # source about 0.1 V low and the tail's drop that much too large
    set pairs [list \
        current [dict get $size current_ua.tt] [dict get $figures branch_ua] 0.1 \
        tail_vsd [dict get $size tail_vsd_v.tt] [dict get $figures tail_vsd_v] 0.3 \
        sink_vds [dict get $size sink_vds_v.tt] [dict get $figures sink_vds_v] 0.1 \
        sink_drop [dict get $size sink_drop_v] [dict get $figures source_drop_v] 0.05]
    set result {}
    foreach {name tool simulated tolerance} $pairs {
        puts [format "  %-9s tool %.4g, simulated %.4g" $name $tool $simulated]
        lappend result [near $tool $simulated $tolerance]
    }
    set result
} -result {1 1 1 1}

test preamp-noise-against-tool {the load's noise at tt against the noise testbench} -body {
    set size [size_with {}]
    set figures [run_at_tt noise]
    puts [format "  load noise tool %.4g uV^2, simulated %.4g uV^2; total tool %.4g, simulated %.4g" \
        [dict get $size load_noise_uv2.tt] [dict get $figures load_noise_uv2] \
        [dict get $size noise_uv2.tt] [dict get $figures noise_uv2]]
    list [near [dict get $size load_noise_uv2.tt] [dict get $figures load_noise_uv2] 0.2] \
        [near [dict get $size noise_uv2.tt] [dict get $figures noise_uv2] 0.2]
} -result {1 1}

test preamp-cmfb-against-tool {the CMFB crossover at tt against the loop testbench, margin on the safe side} -body {
    set size [size_with {}]
    set figures [run_at_tt cmfb]
    puts [format "  unity tool %.4g Hz, simulated %.4g Hz; margin tool %.3g, simulated %.3g degrees" \
        [dict get $size cmfb_unity_hz.tt] [dict get $figures cmfb_unity_hz] \
        [dict get $size cmfb_margin_deg.tt] [dict get $figures cmfb_margin_deg]]
    list [near [dict get $size cmfb_unity_hz.tt] [dict get $figures cmfb_unity_hz] 0.25] \
        [expr {[dict get $size cmfb_margin_deg.tt] <= [dict get $figures cmfb_margin_deg]}] \
        [expr {[dict get $figures cmfb_margin_deg] < 2.0 * [dict get $size cmfb_margin_deg.tt]}]
} -result {1 1 1}

cleanupTests
