# gm/ID table tests

package require tcltest
namespace import -force ::tcltest::*

# Load the sources when run alone
set tables_here [file dirname [file normalize [info script]]]
set tables_alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {![namespace exists ::quise::tables]} {
    source [file join $tables_here .. quise util.tcl]
    source [file join $tables_here .. quise tables.tcl]
}
if {$tables_alone && "-verbose" ni $::argv} {
    configure -verbose {start pass body error}
}

proc tables_case {name} {
    return [file join $::tables_here cases $name]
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
} -result {tt 27 {l_um vds_v vgs_v id_a_per_um gm_id gds_id vth_v} {1 2} {0.3 0.9}}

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
    quise::tables::solve $table 2 0.9 ft_hz 1e9
} -returnCodes error -match glob -result {*column 'ft_hz' is not in *}

test tables-weak-1 {weak-inversion gm/ID is the plateau nearest strong inversion} -body {
    puts "  pfet-like curve with a low-current slope (31 /V) below a 17.6 /V plateau"
    puts "  nfet-like curve that is flat down to the floor (27 /V)"
    set table [quise::tables::read [tables_case table_plateau.tsv]]
    list [quise::tables::weak_gm_id $table 2 0.9] [quise::tables::weak_gm_id $table 1 0.9]
} -result {17.6 27}

test tables-weak-2 {a curve with no flat stretch fails} -body {
    puts "  curve whose gm/ID falls by more than 3 % per e-fold of current everywhere"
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
} -returnCodes error -match glob -result {*corner 'hot' is not known (known: tt)}

test tables-error-7 {an unknown device fails naming it} -body {
    quise::tables::build {tt} {pfet_99v9}
} -returnCodes error -match glob -result {*device 'pfet_99v9' is not known*}

test tables-kit-1 {the kit nokit is refused by name} -body {
    quise::kit_root nokit
} -returnCodes error -match glob -result {*kit 'nokit' is not supported*}

test tables-spice-1 {pfet table points match a direct ngspice operating point within 2 %} -setup {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        quise-tables-[pid]]
    file delete -force $folder
    file mkdir $folder
} -body {
    set path [quise::tables::path pfet_01v8 tt]
    if {![file isfile $path]} {
        error "$path is missing; run 'make tables' first"
    }
    set table [quise::tables::read $path]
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
            "let gm_$index = @m.xcheck$index.m$model\[gm\]" "print id_$index gm_$index"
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
                || ![regexp -line "^gm_$index = (\\S+)" $output -> gm]} {
            error "ngspice printed no id_$index or gm_$index:\n$output"
        }
        set point [quise::tables::at $table 2 0.9 $vgs]
        set width [dict get $table meta finger_width_um]
        set table_id [expr {[dict get $point id_a_per_um] * $width}]
        set table_gm [expr {[dict get $point gm_id] * $table_id}]
        quise::say "  l 2 um, vds 0.9 V, vgs $vgs V"
        lappend results [tables_close "ID (A)" $id $table_id 0.02] \
            [tables_close "gm (S)" $gm $table_gm 0.02]
    }
    set results
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

# Report and stop when run alone
if {$tables_alone} {
    set failed $::tcltest::numTests(Failed)
    cleanupTests
    exit [expr {$failed > 0}]
}
