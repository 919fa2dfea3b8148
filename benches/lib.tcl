# Testbench helpers

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        quise::fail "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Fill the testbench deck from the size report
proc fill_deck {template size header netlist prints} {
    set map [list @HEADER@ $header @NETLIST@ $netlist @PRINTS@ [join $prints \n]]
    dict for {key value} $size {
        lappend map @[string toupper $key]@ $value @$key@ $value
    }
    set text [string map $map $template]
    if {[regexp {@[A-Za-z0-9_.]+@} $text placeholder]} {
        quise::fail "testbench has an unfilled placeholder $placeholder"
    }
    return $text
}

# Read the printed values of an ngspice log
proc printed_values {log} {
    set values {}
    set number 0
    foreach line [split [quise::read_file $log] \n] {
        incr number
        if {[regexp -nocase {^\s*error} $line]} {
            quise::fail "ngspice reported '[string trim $line]' at $log:$number"
        }
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc printed {values name log} {
    set name [string tolower $name]
    if {![dict exists $values $name]} {
        quise::fail "$log does not print $name"
    }
    set value [dict get $values $name]
    if {![quise::tables::is_number $value]} {
        quise::fail "$log prints $name as '$value', which is not a number"
    }
    return $value
}

# Give the settings that the preamplifier fixture needs beside the size report
#
# Each bench may change the differential drive, the offset source or the
# nodes added to the cell's instance.
proc fixture_settings {{changes {}}} {
    return [dict merge {dm_source {dc 0 ac 1} off_source {dc 0} dut_extra {}} $changes]
}
