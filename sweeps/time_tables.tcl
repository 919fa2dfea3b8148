# Table build timing

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {util corners tables} {
    source [file join $root quise $part.tcl]
}

# Sum the CPU seconds of this process's reaped children
# The kernel adds a child's user and system time to cutime and cstime once it
# is waited for, which Tcl does when it closes an ngspice pipe.
proc children_cpu_seconds {} {
    set ticks [exec getconf CLK_TCK]
    set text [quise::read_file /proc/self/stat]
    if {![regexp {\)\s+(.*)$} $text -> rest]} {
        error "cannot read /proc/self/stat"
    }
    lassign [lrange [regexp -all -inline {\S+} $rest] 13 14] user system
    return [expr {($user + $system) / double($ticks)}]
}

proc main {} {
    global root
    quise::kit_root
    set corners [dict keys [quise::corners::all]]
    set devices {pfet_01v8 nfet_01v8}
    set lengths $quise::tables::lengths
    set scratch [file join $root build timing]
    set jobs [quise::tables::jobs]
    set measure_cpu [expr {![catch {children_cpu_seconds} why]}]
    if {!$measure_cpu} {
        quise::say "timing: CPU time will not be reported: $why"
    }

    # Build the same tables both ways
    set ways [list \
        whole "all lengths in one run per device and corner" [list $lengths] \
        split "one run per length" [lmap length $lengths {list $length}]]
    set figures {}
    foreach {way label groups} $ways {
        set folder [file join $scratch $way]
        file delete -force $folder
        quise::say "timing: $label, [expr {[llength $groups] * [llength $corners] * [llength $devices]}]\
            runs, up to $jobs at a time, into [quise::tables::shown $folder]"
        set cpu_before [expr {$measure_cpu ? [children_cpu_seconds] : 0}]
        set result [quise::tables::characterise $folder $corners $devices $groups]
        set cpu [expr {$measure_cpu ? [children_cpu_seconds] - $cpu_before : ""}]
        dict set figures $way [dict merge $result [dict create label $label cpu $cpu]]
    }

    # Report both builds and their ratio
    quise::say "timing: [llength $corners] corners x [llength $devices] devices, QUISE_JOBS $jobs"
    foreach way {whole split} {
        set figure [dict get $figures $way]
        set line [format "  %-46s %3d runs, wall %6.1f s, runs summed %6.1f s" \
            [dict get $figure label] [dict get $figure runs] [dict get $figure seconds] \
            [dict get $figure run_seconds]]
        if {$measure_cpu} {
            append line [format ", ngspice CPU %6.1f s" [dict get $figure cpu]]
        }
        quise::say $line
    }
    set whole [dict get $figures whole]
    set split [dict get $figures split]
    set line [format "  one run per length over all lengths per run: wall %.2f" \
        [expr {[dict get $split seconds] / [dict get $whole seconds]}]]
    if {$measure_cpu} {
        append line [format ", CPU %.2f" [expr {[dict get $split cpu] / [dict get $whole cpu]}]]
    }
    quise::say $line
}

if {[catch {main} message]} {
    puts stderr $message
    exit 1
}
