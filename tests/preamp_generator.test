# Preamplifier generator input tests

package require tcltest
namespace import -force ::tcltest::*

# Load the helpers when run alone
set generator_here [file dirname [file normalize [info script]]]
set generator_root [file dirname $generator_here]
set generator_alone [expr {[file normalize $::argv0] eq [file normalize [info script]]}]
if {[info commands ::quise::say] eq ""} {
    source [file join $generator_root quise util.tcl]
}
if {$generator_alone && "-verbose" ni $::argv} {
    configure -verbose {start pass body error}
}

set generator_work [file join $generator_root build tests preamp_generator_[pid]]
file delete -force $generator_work
file mkdir $generator_work

# Run the generator on a size report and return its exit code and its
# FAIL line
proc generator_run {size} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(QUISE_SIZE) $size
    set ::env(QUISE_OUT) $::generator_work
    quise::say "  drawing eng_preamp from [file tail $size]"
    set status [catch {exec magic -dnull -noconsole -rcfile $rc \
        [file join $::generator_root layout eng_preamp.tcl] </dev/null 2>@1} output options]
    unset ::env(QUISE_SIZE) ::env(QUISE_OUT)
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} {
            error "Magic did not run: $output"
        }
        set code [lindex $reason 2]
    }
    set line [lsearch -inline [split $output \n] "eng_preamp: FAIL: *"]
    quise::say "    exit $code: $line"
    return [list $code $line]
}

test generator-missing-1 {a missing size report stops the generator, naming the file} -body {
    generator_run [file join $generator_work absent.tcl]
} -match glob -result {1 {eng_preamp: FAIL: size file */absent.tcl does not exist}}

test generator-garbled-1 {a size report that is not Tcl stops the generator, naming the file} -body {
    set size [file join $generator_work garbled.tcl]
    quise::write_file $size "set size(block) eng_preamp\nset size(ports) \x7binp inn\n"
    generator_run $size
} -match glob -result {1 {eng_preamp: FAIL: size file */garbled.tcl does not read as Tcl: *}}

test generator-garbled-2 {a size report without a device's width stops the generator, naming the file and key} -body {
    set size [file join $generator_work short.tcl]
    quise::write_file $size [string map {"set size(M3.w)" "set size(M3.width)"} \
        [quise::read_file [file join $generator_here cases eng_preamp_size.tcl]]]
    generator_run $size
} -match glob -result {1 {eng_preamp: FAIL: size file */short.tcl has no size(M3.w)}}

test generator-garbled-3 {a width that is not a number stops the generator, naming the file and key} -body {
    set size [file join $generator_work word.tcl]
    quise::write_file $size [regsub {set size\(M7.l\) \S+} \
        [quise::read_file [file join $generator_here cases eng_preamp_size.tcl]] {set size(M7.l) half}]
    generator_run $size
} -match glob -result {1 {eng_preamp: FAIL: size file */word.tcl gives size(M7.l) as 'half', not a positive length}}

if {$::tcltest::numTests(Failed) == 0} {
    file delete -force $generator_work
    catch {file delete [file dirname $generator_work]}
} else {
    quise::say "preamp_generator.test: work folder kept in $generator_work"
}
cleanupTests
