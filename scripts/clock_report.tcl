package require json

# Inputs come from the environment, because sta passes no arguments to a
# script.
proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc readable {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    return $path
}

proc ns {seconds} {
    return [format %.6f [expr {$seconds * 1e9}]]
}

# The JSON report gives each pin of the path with its instance and cell. An
# arc is two neighbouring pins of one instance, and the launching register's
# clock pin closes the clock part while its output opens the data part.
proc arcs {output edge} {
    sta::redirect_string_begin
    report_checks -${edge}_to [get_ports $output] -path_delay max -format json
    set checks [dict get [json::json2dict [sta::redirect_string_end]] checks]
    if {[llength $checks] != 1} {
        error "OpenSTA finds [llength $checks] paths to the $edge of $output"
    }
    set check [lindex $checks 0]

    set lines {}
    foreach part {source_clock_path source_path} {
        foreach point [dict get $check $part] {
            lappend points [list $part [dict get $point instance] [dict get $point cell] [dict get $point arrival]]
        }
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] part_in instance_in cell_in arrival_in
        lassign [lindex $points $i] part instance cell arrival
        if {$instance eq "" || $instance ne $instance_in} {
            continue
        }
        set role [expr {$part eq "source_path" ? "data" : "clock"}]
        lappend lines "arc $output $edge $role $instance $cell [ns [expr {$arrival - $arrival_in}]]"
    }
    return $lines
}

proc latest_arrival {output edge} {
    set ends [find_timing_paths -${edge}_to [get_ports $output] -path_delay max]
    if {[llength $ends] != 1} {
        error "OpenSTA finds [llength $ends] path ends at the $edge of $output"
    }
    return [ns [[lindex $ends 0] data_arrival_time]]
}

proc clock_report {} {
    set corner [required CLOCK_CORNER]
    set report [required CLOCK_REPORT]
    set outputs [required CLOCK_OUTPUTS]

    foreach liberty [required CLOCK_LIBERTY] {
        read_liberty [readable $liberty]
    }
    read_verilog [readable [required CLOCK_NETLIST]]
    link_design [required CLOCK_TOP]
    if {[info exists ::env(CLOCK_SPEF)]} {
        read_spef [readable $::env(CLOCK_SPEF)]
    }
    read_sdc [readable [required CLOCK_SDC]]
    set_propagated_clock [all_clocks]

    set lines [list "corner $corner"]

    # Every register of the library stores on the rising clock edge.
    set sinks [all_registers -clock_pins]
    if {[llength $sinks] == 0} {
        error "the netlist has no register clock pin"
    }
    foreach pin $sinks {
        lappend lines "sink [get_full_name $pin] [format %.6f [get_property $pin arrival_max_rise]]"
    }

    foreach output $outputs {
        foreach edge {rise fall} {
            lappend lines "arrival $output $edge [latest_arrival $output $edge]"
            lappend lines {*}[arcs $output $edge]
        }
    }
    lappend lines end

    set file [open $report w]
    puts $file [join $lines \n]
    close $file
}

if {[catch clock_report message]} {
    puts stderr "clock report: $message"
    exit 1
}
