# gm/ID table tests

package require tcltest
namespace import -force ::tcltest::*

# Load the sources when run alone
set tables_here [file dirname [file normalize [info script]]]
set tables_alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {![namespace exists ::quise::tables]} {
    foreach part {util corners tables} {
        source [file join $tables_here .. quise $part.tcl]
    }
}
if {$tables_alone && "-verbose" ni $::argv} {
    configure -verbose {start pass body error}
}

# Load the hand-line case with its slope as written, before the body's
# temperature coefficients scale it
proc tables_hand_line {} {
    set table [quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_line.tsv]]
    dict set table ohm_per_um [dict get $table simulated_ohm_per_um]
    return $table
}

proc tables_case {name} {
    return [file join $::tables_here cases $name]
}

# Scratch folder for copied and generated tables and data files
set tables_scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
    quise-tables-[pid]]

proc tables_scratch_clean {} {
    file delete -force $::tables_scratch
    file mkdir $::tables_scratch
}

proc tables_write {name text} {
    quise::write_file [file join $::tables_scratch $name] $text
}

# Give the text of table_small.tsv without one column
proc tables_without {column} {
    set lines [split [quise::read_file [tables_case table_small.tsv]] \n]
    set index [lsearch -exact [split [lsearch -inline -glob $lines l_um*] \t] $column]
    set kept [lmap line $lines {
        if {$line eq "" || [string index $line 0] eq "#"} {
            set line
        } else {
            join [lreplace [split $line \t] $index $index] \t
        }
    }]
    return [join $kept \n]
}

# Write the data files of one length as a two-point ngspice run would
proc tables_run_files {{dc_changes {}} {noise_changes {}}} {
    set dc [join {
        "v-sweep l_um w_um vds_v vgs_v id_a gm_s gds_s vth_v cgg_f gmb_s"
        "0.5 1 6 0.9 0.5 6e-9 1.2e-7 2.4e-10 1.02 1.2e-14 3e-8"
        "0.6 1 6 0.9 0.6 6e-8 1e-6 2.4e-9 1.02 1.3e-14 2.4e-7"
    } \n]
    set noise [join [list \
        "sample vds_v vgs_v low_hz high_hz thermal_a2_hz flicker_low_a2_hz flicker_high_a2_hz" \
        "0 0.9 0.5 1 1000 3e-27 6e-24 6e-27" \
        [format "1 0.9 0.6 1 1000 3e-26 6e-22 %.10e" [expr {6e-22 * pow(1000, -0.85)}]]] \n]
    tables_write l1.dat "[string map $dc_changes $dc]\n"
    if {$noise_changes ne "absent"} {
        tables_write l1.noise.dat "[string map $noise_changes $noise]\n"
    }
    return $::tables_scratch
}

# Compare within a relative tolerance and report the pair
proc tables_close {what expected actual tolerance} {
    set error [expr {abs($actual - $expected) / abs($expected)}]
    quise::say [format "  %s: expected %.6g, got %.6g (%.3f %%)" $what $expected $actual [expr {100 * $error}]]
    return [expr {$error <= $tolerance}]
}

test tables-read-1 {reader keeps the comments, columns, lengths and drain voltages} -body {
    quise::say "  reading tests/cases/table_small.tsv"
    set table [quise::tables::read [tables_case table_small.tsv]]
    list [dict get $table meta corner] [dict get $table meta temperature_c] \
        [dict get $table columns] [quise::tables::lengths $table] \
        [quise::tables::drain_voltages $table 2]
} -result {tt 27 {l_um vds_v vgs_v id_a_per_um gm_id gds_id vth_v thermal_a2_hz_um flicker_a2_hz_um flicker_slope ft_hz gmb_id} {1 2} {0.3 0.9}}

test tables-read-3 {reader keeps the noise and fT columns and the flicker reference} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    set point [quise::tables::at $table 2 0.9 0.6]
    quise::say "  l 2 um, vds 0.9 V, vgs 0.6 V: thermal [dict get $point thermal_a2_hz_um],\
        flicker [dict get $point flicker_a2_hz_um], fT [dict get $point ft_hz]"
    list [dict get $table meta flicker_reference_hz] [dict get $point thermal_a2_hz_um] \
        [dict get $point flicker_a2_hz_um] [dict get $point flicker_slope] [dict get $point ft_hz]
} -result {1 7.62e-31 9.61e-31 1 5.34e+03}

test tables-read-2 {reader sorts each curve by vgs} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    lmap row [dict get $table curves 2 0.9] {lindex $row 2}
} -result {0.4 0.5 0.6 0.7}

test tables-at-1 {lookup at a sweep point returns that row} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    set point [quise::tables::at $table 2 0.9 0.6]
    quise::say "  l 2 um, vds 0.9 V, vgs 0.6 V: $point"
    list [dict get $point id_a_per_um] [dict get $point gm_id] [dict get $point gds_id]
} -result {4e-12 24 0.03}

test tables-at-2 {lookup a quarter of the way from vgs 0.5 to 0.6} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    set point [quise::tables::at $table 2.0 0.9 0.525]
    quise::say "  l 2 um, vds 0.9 V, vgs 0.525 V: $point"

    # Expected from the rows: x = x(0.5) + 0.25 * (x(0.6) - x(0.5))
    list [tables_close id_a_per_um 1.15e-12 [dict get $point id_a_per_um] 1e-9] \
        [tables_close gm_id 27 [dict get $point gm_id] 1e-9] \
        [tables_close gds_id 0.0375 [dict get $point gds_id] 1e-9] \
        [dict get $point vgs_v] [dict get $point l_um] [dict get $point vds_v]
} -result {1 1 1 0.525 2.0 0.9}

test tables-at-3 {lookup at a length that is not in the table fails and lists the lengths} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    quise::tables::at $table 3 0.9 0.5
} -returnCodes error -match glob -result {*length l_um 3 is not in *table_small.tsv (available: 1 2)}

test tables-at-4 {lookup at a drain voltage that is not in the table fails and lists them} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    quise::tables::at $table 2 0.5 0.5
} -returnCodes error -match glob -result {*drain voltage vds_v 0.5 is not in *(available: 0.3 0.9)}

test tables-at-5 {lookup outside the vgs sweep fails with the range} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    quise::tables::at $table 2 0.9 0.8
} -returnCodes error -match glob -result {*vgs_v '0.8' is outside *(range 0.4 to 0.7)}

test tables-solve-1 {solve for gm/ID 21 between vgs 0.6 (24) and 0.7 (18)} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    set point [quise::tables::solve $table 2 0.9 gm_id 21]
    quise::say "  gm/ID 21 at l 2 um, vds 0.9 V: $point"

    # Expected from the rows: halfway, so vgs 0.65 and id (4e-12 + 6e-11) / 2
    list [tables_close vgs_v 0.65 [dict get $point vgs_v] 1e-9] \
        [tables_close id_a_per_um 3.2e-11 [dict get $point id_a_per_um] 1e-9] \
        [tables_close gds_id 0.025 [dict get $point gds_id] 1e-9] \
        [dict get $point gm_id]
} -result {1 1 1 21.0}

test tables-solve-2 {solve for a current density between two points} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    set point [quise::tables::solve $table 2 0.9 id_a_per_um 1e-11]
    quise::say "  1e-11 A/um at l 2 um, vds 0.9 V: $point"

    # Expected from the rows: fraction (1e-11 - 4e-12) / (6e-11 - 4e-12) = 3/28
    list [tables_close vgs_v [expr {0.6 + 0.1 * 3.0 / 28.0}] [dict get $point vgs_v] 1e-9] \
        [tables_close gm_id [expr {24 - 6 * 3.0 / 28.0}] [dict get $point gm_id] 1e-9]
} -result {1 1}

test tables-solve-3 {solve for a gm/ID that is never reached fails} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    quise::tables::solve $table 2 0.9 gm_id 40
} -returnCodes error -match glob -result {*gm_id never reaches 40 at l_um 2, vds_v 0.9 in *table_small.tsv (range 18 to 28)}

test tables-solve-4 {gm/ID under the 1e-13 A/um floor is ignored} -body {
    # The point at vgs 0.4 has gm/ID 30 but only 1e-14 A/um, so 29 has no crossing
    set table [quise::tables::read [tables_case table_small.tsv]]
    quise::tables::solve $table 2 0.9 gm_id 29
} -returnCodes error -match glob -result {*gm_id never reaches 29 *}

test tables-solve-5 {solve for a column that is not in the table fails naming it} -body {
    set table [quise::tables::read [tables_case table_small.tsv]]
    quise::tables::solve $table 2 0.9 cgg_f 1e-14
} -returnCodes error -match glob -result {*column 'cgg_f' is not in *}

test tables-weak-1 {weak-inversion gm/ID is the plateau nearest strong inversion} -body {
    puts "  pfet-like curve with a low-current slope (31 /V) below a 17.6 /V plateau"
    puts "  nfet-like curve that is flat down to the floor (27 /V)"
    set table [quise::tables::read [tables_case table_plateau.tsv]]
    list [quise::tables::weak_gm_id $table 2 0.9] [quise::tables::weak_gm_id $table 1 0.9]
} -result {17.6 27}

test tables-weak-3 {a shoulder nearest strong inversion is taken before a flatter stretch below it} -body {
    puts "  hot pfet-like curve: a shoulder falling 4 % per e-fold at 16.2 /V, flat again near 31 /V"
    set table [quise::tables::read [tables_case table_plateau.tsv]]
    quise::tables::weak_gm_id $table 4 0.9
} -result 16.2

test tables-weak-2 {a curve with no flat stretch fails} -body {
    puts "  curve whose gm/ID changes by more than 7 % per e-fold of current everywhere"
    set table [quise::tables::read [tables_case table_plateau.tsv]]
    quise::tables::weak_gm_id $table 1 0.3
} -returnCodes error -match glob -result {*shows no weak-inversion plateau of gm/ID at l_um 1, vds_v 0.3}

test tables-error-1 {a missing table fails naming the file} -body {
    quise::tables::read [tables_case table_absent.tsv]
} -returnCodes error -match glob -result {*table_absent.tsv is missing; build it with 'make tables'}

test tables-error-2 {a non-numeric field fails naming the line and column} -body {
    quise::tables::read [tables_case table_garbled.tsv]
} -returnCodes error -match glob -result {*table_garbled.tsv:14: column 'gm_id' holds '2x8', which is not a number}

test tables-error-3 {a table without the gds_id column fails naming the column} -body {
    quise::tables::read [tables_case table_no_column.tsv]
} -returnCodes error -match glob -result {*table_no_column.tsv:10: header has no column 'gds_id'}

test tables-error-4 {a table without a header line fails} -body {
    quise::tables::read [tables_case table_no_header.tsv]
} -returnCodes error -match glob -result {*table_no_header.tsv:10: data before the header line*}

test tables-error-5 {a table with no data rows fails} -body {
    quise::tables::read [tables_case table_empty.tsv]
} -returnCodes error -match glob -result {*table_empty.tsv is empty: it has a header but no data rows}

test tables-error-6 {an unknown corner fails naming it} -body {
    quise::tables::build {hot}
} -returnCodes error -match glob \
    -result {*corner 'hot' is not known to signoff/*.limits.toml (known: tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot)}

test tables-error-7 {an unknown device fails naming it} -body {
    quise::tables::build {tt} {pfet_99v9}
} -returnCodes error -match glob -result {*device 'pfet_99v9' is not known*}

test tables-error-8 {an unknown corner among known ones fails before any run} -body {
    quise::tables::build {tt ss_warm}
} -returnCodes error -match glob -result {*corner 'ss_warm' is not known*}

# Each noise or fT column is required
foreach column {thermal_a2_hz_um flicker_a2_hz_um flicker_slope ft_hz} {
    test tables-column-$column "a table without $column fails naming it" -setup {
        tables_scratch_clean
    } -body {
        quise::say "  table_small.tsv without $column"
        tables_write table.tsv [tables_without $column]
        quise::tables::read [file join $::tables_scratch table.tsv]
    } -cleanup {
        file delete -force $::tables_scratch
    } -returnCodes error -match glob -result "*table.tsv:12: header has no column '$column'"
}

test tables-corners-1 {the corners come from the limits files} -body {
    set corners [quise::corners::all]
    quise::say "  corners: [dict keys $corners]"
    list [quise::tables::corner_setting ss_hot process] [quise::tables::corner_setting ss_hot temperature] \
        [quise::tables::corner_setting tt_cold temperature] [dict size $corners]
} -result {ss 85 -20 7}

test tables-deck-1 {device lines and instance names follow the lengths} -body {
    list [quise::tables::instance_name 0.5] [quise::tables::instance_name 8] \
        [quise::tables::device_lines sky130_fd_pr__pfet_01v8 {0.5 2}]
} -result {l0p5 l8 {xl0p5 d g s s sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1
xl2 d g s s sky130_fd_pr__pfet_01v8 w=6 l=2 nf=1}}

test tables-deck-2 {the FET lengths run from 0.5 um to 16 um, inside the kit's model bins} -body {
    list $quise::tables::lengths [quise::tables::instance_name 16]
} -result {{0.5 1 2 4 8 16} l16}

# Loading a corner's table
test tables-load-1 {the table of a corner loads} -setup {
    tables_scratch_clean
} -body {
    file copy [tables_case table_small.tsv] [file join $::tables_scratch pfet_01v8_tt.tsv]
    set table [quise::tables::load pfet_01v8 tt $::tables_scratch]
    list [dict get $table meta corner] [quise::tables::lengths $table]
} -cleanup {
    file delete -force $::tables_scratch
} -result {tt {1 2}}

test tables-load-2 {a corner whose table is missing fails naming the corner} -setup {
    tables_scratch_clean
} -body {
    quise::tables::load pfet_01v8 ss_hot $::tables_scratch
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob \
    -result {*there is no table of pfet_01v8 at corner ss_hot (*pfet_01v8_ss_hot.tsv); build it with 'make tables'}

test tables-load-3 {an unknown corner fails naming it} -body {
    quise::tables::load nfet_01v8 nocorner
} -returnCodes error -match glob -result {*corner 'nocorner' is not known*}

test tables-load-4 {a table whose metadata names another corner fails naming both} -setup {
    tables_scratch_clean
} -body {
    quise::say "  table of tt_hot copied as pfet_01v8_tt.tsv"
    file copy [tables_case table_wrong_corner.tsv] [file join $::tables_scratch pfet_01v8_tt.tsv]
    quise::tables::load pfet_01v8 tt $::tables_scratch
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob \
    -result {*pfet_01v8_tt.tsv gives corner 'tt_hot', but the table of pfet_01v8 at corner tt needs 'tt'*}

test tables-load-5 {a table at another temperature than its corner's fails naming it} -setup {
    tables_scratch_clean
} -body {
    quise::say "  table of tt_cold that gives 27 C"
    file copy [tables_case table_wrong_temperature.tsv] [file join $::tables_scratch pfet_01v8_tt_cold.tsv]
    quise::tables::load pfet_01v8 tt_cold $::tables_scratch
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob \
    -result {*gives temperature_c '27', but the table of pfet_01v8 at corner tt_cold needs '-20'*}

test tables-load-6 {a table of another process than its corner's fails naming it} -setup {
    tables_scratch_clean
} -body {
    set text [string map {"# process: tt" "# process: ss"} [quise::read_file [tables_case table_small.tsv]]]
    tables_write pfet_01v8_tt.tsv $text
    quise::tables::load pfet_01v8 tt $::tables_scratch
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*gives process 'ss', but * at corner tt needs 'tt'*}

test tables-load-7 {a table without its process fails} -setup {
    tables_scratch_clean
} -body {
    set text [string map {"# process: tt\n" ""} [quise::read_file [tables_case table_small.tsv]]]
    tables_write pfet_01v8_tt.tsv $text
    quise::tables::load pfet_01v8 tt $::tables_scratch
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*pfet_01v8_tt.tsv gives no process*}

test tables-load-8 {a table with flicker at another frequency than 1 Hz fails} -setup {
    tables_scratch_clean
} -body {
    set text [string map {"# flicker_reference_hz: 1\n" "# flicker_reference_hz: 10\n"} \
        [quise::read_file [tables_case table_small.tsv]]]
    tables_write pfet_01v8_tt.tsv $text
    quise::tables::load pfet_01v8 tt $::tables_scratch
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*gives flicker_reference_hz '10', but * needs '1'*}

test tables-load-9 {a table of another device fails naming it} -setup {
    tables_scratch_clean
} -body {
    file copy [tables_case table_small.tsv] [file join $::tables_scratch nfet_01v8_tt.tsv]
    quise::tables::load nfet_01v8 tt $::tables_scratch
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*gives device 'pfet_01v8', but the table of nfet_01v8 *}

# Converting a run's data files
test tables-convert-1 {dc and noise points join into table rows} -setup {
    tables_scratch_clean
} -body {
    lassign [quise::tables::convert [tables_run_files] {l1} 2] rows widths
    foreach row $rows {
        quise::say "  row: $row"
    }

    # Expected from the files: densities over 6 um, fT = gm / (2 pi cgg)
    set first [lindex $rows 0]
    set second [lindex $rows 1]
    list $widths [lrange $first 0 3] \
        [tables_close thermal_a2_hz_um 5e-28 [lindex $first 7] 1e-5] \
        [tables_close flicker_a2_hz_um 1e-24 [lindex $first 8] 1e-5] \
        [tables_close flicker_slope 1 [lindex $first 9] 1e-5] \
        [tables_close ft_hz [expr {1.2e-7 / (2 * acos(-1) * 1.2e-14)}] [lindex $first 10] 1e-5] \
        [tables_close flicker_slope 0.85 [lindex $second 9] 1e-5] \
        [tables_close gmb_id 4 [lindex $second 11] 1e-5]
} -cleanup {
    file delete -force $::tables_scratch
} -result {6 {1 0.9 0.5 1.000000e-09} 1 1 1 1 1 1}

test tables-convert-2 {a run without its noise file fails} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files {} absent] {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*no l1.noise.dat was written*}

test tables-convert-3 {a noise file without a column fails} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files {} {" flicker_high_a2_hz" ""}] {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.noise.dat has columns 'sample * flicker_low_a2_hz', expected*}

test tables-convert-4 {a noise file one point short fails} -setup {
    tables_scratch_clean
} -body {
    set folder [tables_run_files]
    set lines [split [string trim [quise::read_file [file join $folder l1.noise.dat]]] \n]
    tables_write l1.noise.dat "[join [lrange $lines 0 end-1] \n]\n"
    quise::tables::convert $folder {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.noise.dat has 1 points, the deck sweeps 2*}

test tables-convert-5 {a dc file one point short of the deck fails} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files] {l1} 3
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.dat has 2 points, the deck sweeps 3*}

test tables-convert-6 {a garbled noise field fails naming the line} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files {} {3e-27 3e-2x7}] {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.noise.dat:2: '3e-2x7' is not a number}

test tables-convert-7 {a point the noise loop missed fails} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files {} {3e-26 -1}] {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.noise.dat:3: thermal_a2_hz is -1, not a positive density*}

test tables-convert-8 {a zero flicker density fails} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files {} {6e-24 0}] {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.noise.dat:2: flicker_low_a2_hz is 0, not a positive density*}

test tables-convert-9 {noise taken at another frequency than 1 Hz fails} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files {} {"0.5 1 1000" "0.5 2 1000"}] {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.noise.dat:2: noise at 2 and 1000 Hz, expected 1 Hz*}

test tables-convert-10 {a noise point off the dc sweep fails naming the dc point} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files {} {"0.9 0.6 1" "0.9 0.61 1"}] {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.dat:3: *l1.noise.dat has no point at vds_v 0.9, vgs_v 0.6}

test tables-convert-11 {a repeated noise point fails} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files {} {"0.9 0.6 1" "0.9 0.5 1"}] {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.noise.dat:3: vds_v 0.9, vgs_v 0.5 appears twice}

test tables-convert-12 {a zero gate capacitance fails} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert [tables_run_files {1.3e-14 0}] {l1} 2
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*l1.dat:3: gate capacitance is 0, so fT is undefined}

# Resistor tables
proc tables_resistor_case {case {corner tt}} {
    tables_scratch_clean
    file copy [tables_case $case] [file join $::tables_scratch xhigh_po_1p41_$corner.tsv]
    return $::tables_scratch
}

test tables-res-fit-1 {a three-point table fits its hand line} -body {
    quise::say "  res_line.tsv: misses +15, -30, +15 ohm about 1500 ohm/um * l + 120 ohm"
    set table [quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_line.tsv]]
    quise::say [format "  fit: %.6g ohm/um, %.6g ohm in the ends, worst miss %.4f %%" \
        [dict get $table ohm_per_um] [dict get $table end_ohm] [expr {100 * [dict get $table worst_miss]}]]

    # Expected: the misses are orthogonal to 1 and l, so the fit is the hand line
    # The body's temperature coefficients scale the slope that ngspice gives
    list [tables_close simulated_ohm_per_um 1500 [dict get $table simulated_ohm_per_um] 1e-12] \
        [tables_close ohm_per_um [expr {1500 * [quise::tables::body_factor xhigh_po_1p41 27]}] \
            [dict get $table ohm_per_um] 1e-12] \
        [tables_close end_ohm 120 [dict get $table end_ohm] 1e-10] \
        [tables_close worst_miss [expr {30.0 / 30090}] [dict get $table worst_miss] 1e-9] \
        [dict get $table name] [dict get $table model] [dict get $table w_um] [dict get $table corner] \
        [dict get $table process] [dict get $table temperature_c] [dict get $table rows]
} -cleanup {
    file delete -force $::tables_scratch
} -result {1 1 1 1 xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_1p41 1.41 tt tt 27 {{10 15135} {20 30090} {30 45135}}}

test tables-res-fit-2 {a fit that misses its first row by more than 0.5 % fails naming it} -body {
    quise::say "  res_bent_short.tsv: misses +100, -100, -100, +100 ohm, the first 0.657 %"
    quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_bent_short.tsv]
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob \
    -result {*xhigh_po_1p41_tt.tsv: the line 1500 ohm/um * l + 120 ohm misses l_um 10 by 0.657 %, over the 0.5 % limit}

test tables-res-fit-3 {a fit that misses an inner row worst fails naming that row} -body {
    quise::say "  res_bent_middle.tsv: misses 0, -150, +300, -150 ohm, the third 0.661 %"
    quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_bent_middle.tsv]
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob \
    -result {*xhigh_po_1p41_tt.tsv: the line 1500 ohm/um * l + 120 ohm misses l_um 30 by 0.661 %, over the 0.5 % limit}

test tables-res-fit-4 {a table with one row fails} -body {
    quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_one_row.tsv]
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*xhigh_po_1p41_tt.tsv has only 1 row, and a line needs at least two lengths}

test tables-res-fit-5 {a repeated length fails naming the line} -body {
    set folder [tables_resistor_case res_line.tsv]
    set path [file join $folder xhigh_po_1p41_tt.tsv]
    quise::write_file $path [string map {"30\t45135" "20\t45135"} [quise::read_file $path]]
    quise::tables::load_resistor xhigh_po_1p41 tt $folder
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*xhigh_po_1p41_tt.tsv:13: l_um 20 appears twice}

test tables-res-line-1 {resistance and resistor_length invert each other} -body {
    set table [tables_hand_line]
    set results {}
    foreach length {1 2.5 100 5000} {
        set ohms [quise::tables::resistance $table $length]
        set back [quise::tables::resistor_length $table $ohms]
        quise::say [format "  l %g um: %.6g ohm, back to %.10g um" $length $ohms $back]
        lappend results [tables_close "l_um $length" $length $back 1e-12]
    }

    # Expected from the hand line
    lappend results [tables_close "r_ohm at 100 um" 150120 [quise::tables::resistance $table 100] 1e-12] \
        [tables_close "l_um of 30120 ohm" 20 [quise::tables::resistor_length $table 30120] 1e-12]
} -cleanup {
    file delete -force $::tables_scratch
} -result {1 1 1 1 1 1}

test tables-res-line-2 {a length just under 1 um fails} -body {
    set table [quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_line.tsv]]
    quise::tables::resistance $table 0.999
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*length 0.999 um of xhigh_po_1p41 is outside 1 to 5000 um}

test tables-res-line-3 {a length just over 5000 um fails} -body {
    set table [quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_line.tsv]]
    quise::tables::resistance $table 5000.001
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*length 5000.001 um of xhigh_po_1p41 is outside 1 to 5000 um}

test tables-res-line-4 {a length that is not a positive number fails} -body {
    set table [quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_line.tsv]]
    list [catch {quise::tables::resistance $table -5} negative] $negative \
        [catch {quise::tables::resistance $table 1O0} garbled] $garbled
} -cleanup {
    file delete -force $::tables_scratch
} -result {1 {quise: length '-5' of xhigh_po_1p41 is not a positive number of um} 1 {quise: length '1O0' of xhigh_po_1p41 is not a positive number of um}}

test tables-res-line-5 {a resistance whose length falls just under 1 um fails} -body {
    # 1 um is 1620 ohm on the hand line, so 1618.5 ohm needs 0.999 um
    set table [tables_hand_line]
    quise::tables::resistor_length $table 1618.5
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*xhigh_po_1p41 of 1618.5 ohm needs l = 0.999 um, outside 1 to 5000 um}

test tables-res-line-6 {a resistance whose length falls just over 5000 um fails} -body {
    # 5000 um is 7500120 ohm on the hand line, so 7501620 ohm needs 5001 um
    set table [tables_hand_line]
    quise::tables::resistor_length $table 7501620
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*xhigh_po_1p41 of 7501620 ohm needs l = 5001 um, outside 1 to 5000 um}

test tables-res-line-7 {a resistance that is not a positive number fails} -body {
    set table [quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_line.tsv]]
    quise::tables::resistor_length $table 0
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*resistance '0' of xhigh_po_1p41 is not a positive number of ohms}

test tables-res-load-1 {a missing resistor table fails naming the resistor and corner} -setup {
    tables_scratch_clean
} -body {
    quise::tables::load_resistor xhigh_po_0p35 tt_cold $::tables_scratch
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob \
    -result {*there is no table of xhigh_po_0p35 at corner tt_cold (*xhigh_po_0p35_tt_cold.tsv); build it with 'make tables'}

test tables-res-load-2 {a garbled resistance fails naming the line and column} -body {
    quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_garbled.tsv]
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*xhigh_po_1p41_tt.tsv:12: column 'r_ohm' holds '30O90', which is not a number}

test tables-res-load-3 {a table of another corner fails naming both} -body {
    quise::say "  table of tt_hot copied as xhigh_po_1p41_tt.tsv"
    quise::tables::load_resistor xhigh_po_1p41 tt [tables_resistor_case res_wrong_corner.tsv]
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob \
    -result {*xhigh_po_1p41_tt.tsv gives corner 'tt_hot', but the table of xhigh_po_1p41 at corner tt needs 'tt'*}

test tables-res-load-4 {a table at another temperature than its corner's fails naming it} -body {
    quise::say "  res_line.tsv, which gives 27 C, copied as xhigh_po_1p41_tt_cold.tsv"
    set folder [tables_resistor_case res_line.tsv tt_cold]
    set path [file join $folder xhigh_po_1p41_tt_cold.tsv]
    quise::write_file $path [string map {"# corner: tt\n" "# corner: tt_cold\n"} [quise::read_file $path]]
    quise::tables::load_resistor xhigh_po_1p41 tt_cold $folder
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob \
    -result {*gives temperature_c '27', but the table of xhigh_po_1p41 at corner tt_cold needs '-20'*}

test tables-res-load-5 {a table of another process than its corner's fails naming it} -body {
    set folder [tables_resistor_case res_line.tsv]
    set path [file join $folder xhigh_po_1p41_tt.tsv]
    quise::write_file $path [string map {"# process: tt" "# process: ss"} [quise::read_file $path]]
    quise::tables::load_resistor xhigh_po_1p41 tt $folder
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*gives process 'ss', but * at corner tt needs 'tt'*}

test tables-res-load-6 {a table of the other width fails naming the resistor} -body {
    set folder [tables_resistor_case res_line.tsv]
    file rename [file join $folder xhigh_po_1p41_tt.tsv] [file join $folder xhigh_po_0p35_tt.tsv]
    quise::tables::load_resistor xhigh_po_0p35 tt $folder
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*gives resistor 'xhigh_po_1p41', but the table of xhigh_po_0p35 *}

test tables-res-load-7 {an unknown resistor fails naming it} -body {
    quise::tables::load_resistor xhigh_po_9p99 tt
} -returnCodes error -match glob -result {*resistor 'xhigh_po_9p99' is not known (known: xhigh_po_1p41, xhigh_po_0p35, xhigh_po_5p73)}

test tables-res-deck-1 {resistor lines give each model and length its own source} -body {
    quise::tables::resistor_lines {xhigh_po_0p35} {2 500}
} -result {vxhigh_po_0p35_l2 top_xhigh_po_0p35_l2 0 0.1
xxhigh_po_0p35_l2 top_xhigh_po_0p35_l2 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=2
vxhigh_po_0p35_l500 top_xhigh_po_0p35_l500 0 0.1
xxhigh_po_0p35_l500 top_xhigh_po_0p35_l500 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=500}

test tables-res-convert-1 {a resistor data file becomes rows of length and resistance} -setup {
    tables_scratch_clean
} -body {
    tables_write xhigh_po_1p41.dat "l_um r_ohm\n2.0000000000e+00 3.0023221522e+03\n2.0000000000e+01 2.9590619674e+04\n"
    quise::tables::convert_resistors $::tables_scratch {xhigh_po_1p41} {2 20}
} -cleanup {
    file delete -force $::tables_scratch
} -result {xhigh_po_1p41 {{2 3002.3222} {20 29590.62}}}

test tables-res-convert-2 {a length the deck did not reach fails} -setup {
    tables_scratch_clean
} -body {
    tables_write xhigh_po_1p41.dat "l_um r_ohm\n2 3002\n20 -1\n"
    quise::tables::convert_resistors $::tables_scratch {xhigh_po_1p41} {2 20}
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*xhigh_po_1p41.dat:3: r_ohm is -1, not a positive resistance*}

test tables-res-convert-3 {a row at another length than the deck set fails} -setup {
    tables_scratch_clean
} -body {
    tables_write xhigh_po_1p41.dat "l_um r_ohm\n2 3002\n5 7433\n"
    quise::tables::convert_resistors $::tables_scratch {xhigh_po_1p41} {2 20}
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*xhigh_po_1p41.dat:3: length 5 um, but the deck set 20 um there}

test tables-res-convert-4 {a resistor without its data file fails} -setup {
    tables_scratch_clean
} -body {
    quise::tables::convert_resistors $::tables_scratch {xhigh_po_0p35} {2 20}
} -cleanup {
    file delete -force $::tables_scratch
} -returnCodes error -match glob -result {*no xhigh_po_0p35.dat was written; see *ngspice.log}

test tables-run-1 {a device outside the kit's model bins is named from the log} -setup {
    tables_scratch_clean
} -body {
    quise::say "  log of a pfet_01v8 run with an instance of l = 32 um"
    set log [tables_write ngspice.log [join [list "" "Error on line 1137 or its substitute:" \
        "  m.xl32.msky130_fd_pr__pfet_01v8 d g s s xl32:pshort_model l=    3.200000000000000e+01     w=    6.000000000000000e+00     ad=    0" \
        "could not find a valid modelname" "    Simulation interrupted due to error!"] \n]]
    dict set quise::tables::runs binless [dict create kind fet log $log status "ngspice exited with code 1" \
        folder $::tables_scratch instances {l32} seconds 0.1]
    quise::tables::finish_run binless 2
} -cleanup {
    dict unset quise::tables::runs binless
    file delete -force $::tables_scratch
} -returnCodes error -match glob \
    -result {*no model bin of the kit covers m.xl32.msky130_fd_pr__pfet_01v8 (l 32 um, w 6 um) (ngspice could not find a valid modelname at *ngspice.log:4)}


test tables-kit-1 {the kit nokit is refused by name} -body {
    quise::kit_root nokit
} -returnCodes error -match glob -result {*kit 'nokit' is not supported*}

test tables-spice-1 {pfet table points (ID, gm, gmb) match a direct ngspice operating point within 2 %} -setup {
    tables_scratch_clean
    set folder $::tables_scratch
} -body {
    set table [quise::tables::load pfet_01v8 tt]
    set ngspice [quise::need_tool ngspice]
    set model sky130_fd_pr__pfet_01v8

    # Write an op deck with one device per checked point
    set points {0.8 1.3}
    set lines [list "pfet operating points against the gm/ID table" \
        ".lib [quise::kit_root sky130A]/libs.tech/combined/sky130.lib.spice tt" \
        ".temp [dict get $table meta temperature_c]" \
        "vbody s 0 1.8" "vds s d 0.9"]
    set index 0
    foreach vgs $points {
        incr index
        lappend lines "vgs$index s g$index $vgs" \
            "xcheck$index d g$index s s $model w=6 l=2 nf=1"
    }
    lappend lines ".control" "set num_threads=1" "op"
    set index 0
    foreach vgs $points {
        incr index
        lappend lines "let id_$index = abs(@m.xcheck$index.m$model\[id\])" \
            "let gm_$index = @m.xcheck$index.m$model\[gm\]" "let gmb_$index = @m.xcheck$index.m$model\[gmbs\]" \
            "print id_$index gm_$index gmb_$index"
    }
    lappend lines ".endc" ".end"
    set deck [file join $folder op.spice]
    quise::write_file $deck "[join $lines \n]\n"

    # Run the op deck
    quise::say "  running ngspice on $deck"
    set output [exec $ngspice -b $deck 2>@1]

    # Compare ID and gm at each point
    set results {}
    set index 0
    foreach vgs $points {
        incr index
        if {![regexp -line "^id_$index = (\\S+)" $output -> id]
                || ![regexp -line "^gm_$index = (\\S+)" $output -> gm]
                || ![regexp -line "^gmb_$index = (\\S+)" $output -> gmb]} {
            error "ngspice printed no id_$index, gm_$index or gmb_$index:\n$output"
        }
        set point [quise::tables::at $table 2 0.9 $vgs]
        set width [dict get $table meta finger_width_um]
        set table_id [expr {[dict get $point id_a_per_um] * $width}]
        set table_gm [expr {[dict get $point gm_id] * $table_id}]
        quise::say "  l 2 um, vds 0.9 V, vgs $vgs V"
        set table_gmb [expr {[dict get $point gmb_id] * $table_id}]
        lappend results [tables_close "ID (A)" $id $table_id 0.02] \
            [tables_close "gm (S)" $gm $table_gm 0.02] [tables_close "gmb (S)" $gmb $table_gmb 0.02]
    }
    set results
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1 1 1}

test tables-spice-2 {every corner's built table loads with that corner's settings} -body {
    set loaded 0
    dict for {corner settings} [quise::corners::all] {
        foreach device {pfet_01v8 nfet_01v8} {
            set table [quise::tables::load $device $corner]
            quise::say "  $device at $corner: [dict get $table meta process],\
                [dict get $table meta temperature_c] C, lengths [quise::tables::lengths $table]"
            incr loaded
        }
    }
    set loaded
} -result 14

test tables-spice-3 {pfet noise and fT match a lone device on a 1 kohm load within 2 %} -setup {
    tables_scratch_clean
    set folder $::tables_scratch
} -body {
    set table [quise::tables::load pfet_01v8 tt]
    set ngspice [quise::need_tool ngspice]
    set model sky130_fd_pr__pfet_01v8
    set device m.xcheck.m$model

    # Write a noise deck with one device and its own load
    set lines [list "pfet noise against the gm/ID table" \
        ".lib [quise::kit_root sky130A]/libs.tech/combined/sky130.lib.spice tt" \
        ".temp [dict get $table meta temperature_c]" \
        "vbody s 0 1.8" "vgs s g 0.8 ac 1" "vds s dd 0.9" "rload dd d 1k noisy=0" \
        "xcheck d g s s $model w=6 l=2 nf=1" \
        ".control" "set num_threads=1" "op" \
        "let gm = @$device\[gm\]" "let cgg = abs(@$device\[cgg\])" "print gm cgg" \
        "noise v(d) vgs lin 2 1 1000 1" "setplot noise1" \
        "let thermal = onoise.$device.id\[0\] ^ 2" \
        "let flicker_low = onoise.$device.1overf\[0\] ^ 2" \
        "let flicker_high = onoise.$device.1overf\[1\] ^ 2" \
        "print thermal flicker_low flicker_high" ".endc" ".end"]
    set deck [file join $folder noise.spice]
    quise::write_file $deck "[join $lines \n]\n"

    # Run the noise deck
    quise::say "  running ngspice on $deck"
    set output [exec $ngspice -b $deck 2>@1]
    set values {}
    foreach name {gm cgg thermal flicker_low flicker_high} {
        if {![regexp -line "^$name = (\\S+)" $output -> value]} {
            error "ngspice printed no $name:\n$output"
        }
        dict set values $name $value
    }

    # Compare with the table row, densities over the 6 um finger and 1 kohm squared
    set point [quise::tables::at $table 2 0.9 0.8]
    set width [dict get $table meta finger_width_um]
    quise::say "  l 2 um, vds 0.9 V, vgs 0.8 V"
    list [tables_close thermal_a2_hz_um [expr {[dict get $values thermal] / 1e6 / $width}] \
            [dict get $point thermal_a2_hz_um] 0.02] \
        [tables_close flicker_a2_hz_um [expr {[dict get $values flicker_low] / 1e6 / $width}] \
            [dict get $point flicker_a2_hz_um] 0.02] \
        [tables_close flicker_slope \
            [expr {log([dict get $values flicker_low] / [dict get $values flicker_high]) / log(1000)}] \
            [dict get $point flicker_slope] 0.02] \
        [tables_close ft_hz [expr {[dict get $values gm] / (2 * acos(-1) * [dict get $values cgg])}] \
            [dict get $point ft_hz] 0.02]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

test tables-spice-4 {the weak-inversion plateau and gm/ID solve hold at every length and corner} -body {
    set checked 0
    dict for {corner settings} [quise::corners::all] {
        foreach device {pfet_01v8 nfet_01v8} {
            set table [quise::tables::load $device $corner]
            foreach l [quise::tables::lengths $table] {
                foreach vds [quise::tables::drain_voltages $table $l] {
                    set weak [quise::tables::weak_gm_id $table $l $vds]
                    set point [quise::tables::solve $table $l $vds gm_id [expr {$weak / 2.0}]]
                    incr checked
                }
            }
            quise::say [format "  %s at %s, l %s um, vds %s V: plateau %.4g /V, half of it at vgs %.4g V" \
                $device $corner $l $vds $weak [dict get $point vgs_v]]
        }
    }
    list [quise::tables::lengths [quise::tables::load pfet_01v8 tt]] $checked
} -result {{0.5 1 2 4 8 16} 588}

# Resistor tables built by 'make tables'
testConstraint resistorTableBuilt [file isfile [quise::tables::path xhigh_po_1p41 tt]]

test tables-res-spice-1 {a 100 um xhigh_po_1p41 at tt matches the kit's formula within 1 %} -constraints {
    resistorTableBuilt
} -body {
    set table [quise::tables::load_resistor xhigh_po_1p41 tt]
    set simulated [quise::tables::resistance $table 100]

    # Hand value from sky130_fd_pr__res_xhigh_po in the kit's
    # libs.tech/combined/continuous/models_resistors.spice, which the combined
    # library's sky130_fd_pr__res_xhigh_po_1p41 calls with w = 1.41. The
    # libs.ref file of that name builds on sky130_fd_pr__res_xhigh_po__base
    # instead, but the library that the decks load does not include it.
    # Sheet resistance 2000 ohm/sq from parameters_res_nom.spice, and
    # sw_polycd is 0 at tt. Both parts have tnom 25 C, and the body tc1 is
    # -1.47e-3 - 5e-7 * 2000.
    set w 1.41
    set l 100.0
    set celsius [dict get $table temperature_c]
    set weff [expr {$w - 0.056}]
    set leff [expr {$l - 0.0592}]
    set body [expr {2000.0 * $leff / $weff}]
    set head [expr {188.2 / ($weff + 1.41)}]
    set step [expr {$celsius - 25.0}]
    set body_hand [expr {$body * (1 + (-1.47e-3 - 5e-7 * 2000.0) * $step + 2.7e-6 * $step ** 2)}]
    set head_hand [expr {$head * (1 - 4.3e-4 * $step - 1.3e-5 * $step ** 2)}]
    set hand [expr {$body_hand + 2 * $head_hand}]

    # ngspice makes the body a behavioural source, since its value depends on
    # v(t1, t2), and drops the body's tc1 and tc2, so it gives the body at 25 C.
    set untempered [expr {$body + 2 * $head_hand}]
    quise::say [format "  body %.6g ohm, heads 2 x %.6g ohm, at %g C" $body_hand $head_hand $celsius]
    quise::say [format "  with the body left at 25 C, as ngspice evaluates it: %.7g ohm (%.3f %% from the table)" \
        $untempered [expr {100 * ($simulated - $untempered) / $untempered}]]
    tables_close "r_ohm of l 100 um" $hand $simulated 0.01
} -result 1

test tables-res-spice-2 {every corner's built resistor tables load and fit their lines} -constraints {
    resistorTableBuilt
} -body {
    set loaded 0
    dict for {corner settings} [quise::corners::all] {
        foreach resistor {xhigh_po_1p41 xhigh_po_0p35} {
            set table [quise::tables::load_resistor $resistor $corner]
            quise::say [format "  %s at %s (%s, %s C): %.6g ohm/um, %.5g ohm in the ends, worst miss %.3f %%" \
                $resistor $corner [dict get $table process] [dict get $table temperature_c] \
                [dict get $table ohm_per_um] [dict get $table end_ohm] [expr {100 * [dict get $table worst_miss]}]]
            incr loaded
        }
    }
    set loaded
} -result 14

# Report and stop when run alone
if {$tables_alone} {
    set failed $::tcltest::numTests(Failed)
    # Temperature coefficients of the resistor body, read from the kit
test tables-body-coefficients {tc1 takes the sheet resistance in, as the kit writes it} -body {
    puts "tables: body coefficients from tests/cases/kit_body_good"
    set coefficients [quise::tables::body_coefficients xhigh_po_1p41 [tables_case kit_body_good]]
    list [format %.4g [dict get $coefficients tc1]] [dict get $coefficients tc2] [dict get $coefficients tnom]
} -result {-0.002 2e-6 25.0}

test tables-body-garbled {a body model not in the kit's form fails} -body {
    quise::tables::body_coefficients xhigh_po_1p41 [tables_case kit_body_garbled]
} -returnCodes error -match glob -result {quise: *models_resistors.spice: the body model of sky130_fd_pr__res_xhigh_po is not in the form*}

test tables-body-missing {a kit folder without the resistor models fails} -body {
    quise::tables::body_coefficients xhigh_po_1p41 [tables_case no_such_kit]
} -returnCodes error -match glob -result {quise: *models_resistors.spice*}

test tables-body-factor-kit {the kit's body falls to 0.866 of its 27 C value at 85 C and rises to 1.122 at -20 C} -body {
    set base [quise::tables::body_factor xhigh_po_1p41 27]
    set hot [expr {[quise::tables::body_factor xhigh_po_1p41 85] / $base}]
    set cold [expr {[quise::tables::body_factor xhigh_po_1p41 -20] / $base}]
    puts [format "  R(85 C) / R(27 C) %.4f, R(-20 C) / R(27 C) %.4f" $hot $cold]
    list [format %.3f $hot] [format %.3f $cold]
} -result {0.866 1.122}

cleanupTests
    exit [expr {$failed > 0}]
}
