# Corners of the limits files

namespace eval quise::corners {
    variable keys {name process vdd temp}
}

# Read the entries of one array of tables, such as [[corner]], in their order
#
# Each entry maps its keys to their raw values, strings unquoted, and keeps
# the number of its header line under "line".
proc quise::corners::entries {path header} {
    set entries {}
    set current ""
    set number 0
    foreach line [split [quise::read_file $path] \n] {
        incr number
        set line [string trim [regsub {\s#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Start an entry, or leave one at any other table
        if {[string index $line 0] eq "\["} {
            if {$current ne ""} {
                lappend entries $current
            }
            set current [expr {$line eq "\[\[$header\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            quise::fail "$path:$number: cannot read '$line' in a \[\[$header\]\]"
        }
        regexp {^"([^"]*)"$} $value -> value
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend entries $current
    }
    return $entries
}

# Read the [[corner]] tables of one limits file, in their order
proc quise::corners::read {path} {
    variable keys
    set corners {}
    foreach entry [entries $path corner] {
        set corner [dict create line [dict get $entry line]]
        foreach key $keys {
            if {[dict exists $entry $key]} {
                dict set corner $key [dict get $entry $key]
            }
        }
        lappend corners [finish $path $corner]
    }
    if {[llength $corners] == 0} {
        quise::fail "$path has no \[\[corner\]\]"
    }
    return $corners
}

proc quise::corners::finish {path corner} {
    variable keys
    foreach key $keys {
        if {![dict exists $corner $key]} {
            quise::fail "$path:[dict get $corner line]: corner has no '$key'"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            quise::fail "$path:[dict get $corner line]: corner '$key' must be a number"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        quise::fail "$path:[dict get $corner line]: process '[dict get $corner process]' is not a sky130 corner"
    }
    return [dict remove $corner line]
}

# Gather the corners of every limits file, refusing one name defined two ways
proc quise::corners::all {{paths ""}} {
    if {$paths eq ""} {
        set paths [lsort [glob -nocomplain -directory [file join $::quise::root signoff] *.limits.toml]]
    }
    if {[llength $paths] == 0} {
        quise::fail "no signoff/*.limits.toml gives the corners"
    }
    set result {}
    foreach path $paths {
        foreach corner [read $path] {
            set name [dict get $corner name]
            set settings [dict remove $corner name]
            if {[dict exists $result $name]} {
                if {[dict get $result $name] ne $settings} {
                    quise::fail "corner '$name' of $path differs from an earlier limits file:\
                        [dict get $result $name] against $settings"
                }
                continue
            }
            dict set result $name $settings
        }
    }
    return $result
}

# Read the bounds of one [[spec]] row of a limits file
proc quise::corners::row {path name} {
    foreach entry [entries $path spec] {
        if {![dict exists $entry name] || [dict get $entry name] ne $name} {
            continue
        }
        set row [dict create name $name]
        foreach key {min max} {
            if {![dict exists $entry $key]} {
                continue
            }
            set value [dict get $entry $key]
            if {![string is double -strict $value]} {
                quise::fail "$path:[dict get $entry line]: '$key' of spec row $name holds '$value', which is not a number"
            }
            dict set row $key $value
        }
        return $row
    }
    quise::fail "$path has no \[\[spec\]\] row named '$name'"
}
