# Common helpers

namespace eval quise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kits {sky130A}
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Stop with a message that names what is wrong
proc quise::fail {message} {
    return -code error -errorcode {QUISE} "quise: $message"
}

proc quise::say {message} {
    puts stdout $message
    flush stdout
}

# Find a tool on PATH or stop
proc quise::need_tool {name} {
    set found [auto_execok $name]
    if {$found eq ""} {
        quise::fail "$name is not on PATH; install it before running this step"
    }
    return [lindex $found 0]
}

# Resolve the process kit
proc quise::kit_root {{kit ""}} {
    variable kits
    if {$kit eq ""} {
        set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    }
    if {$kit ni $kits} {
        quise::fail "kit '$kit' is not supported (supported: [join $kits {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        quise::fail "PDK_ROOT is not set, so kit '$kit' cannot be found"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $path]} {
        quise::fail "kit '$kit' is not installed under $::env(PDK_ROOT)"
    }
    return $path
}

# Write a file through a temporary name so no half-written file is left
proc quise::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary "$path.partial"
    set channel [open $temporary w]
    if {[catch {puts -nonewline $channel $text} message]} {
        close $channel
        file delete -force $temporary
        quise::fail "cannot write $path: $message"
    }
    close $channel
    file rename -force $temporary $path
    return $path
}

proc quise::read_file {path} {
    if {![file isfile $path]} {
        quise::fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a file of 'set NAME(KEY) VALUE' lines into a dict, without running it
proc quise::read_settings {path name} {
    set result [dict create]
    set number 0
    foreach line [split [quise::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3 || [lindex $line 0] ne "set"
                || ![regexp "^${name}\\((\[^)\]+)\\)\$" [lindex $line 1] -> key]} {
            quise::fail "$path:$number: cannot read '$line'"
        }
        dict set result $key [lindex $line 2]
    }
    return $result
}

proc quise::format_settings {name values {title ""}} {
    set lines {}
    if {$title ne ""} {
        lappend lines "# $title"
    }
    dict for {key value} $values {
        lappend lines [list set ${name}($key) $value]
    }
    return "[join $lines \n]\n"
}

proc quise::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}
