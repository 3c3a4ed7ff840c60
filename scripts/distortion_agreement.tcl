source [file join [file dirname [info script]] clock_reports.tcl]

# ngspice prints each measure as its name, an equals sign and the value.
proc read_measures {path} {
    set measures {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend measures $name $value
        }
    }
    return $measures
}

proc measure {measures name path} {
    if {![dict exists $measures $name]} {
        error "$path gives no $name"
    }
    set values [dict get $measures $name]
    if {[llength $values] > 1} {
        error "$path gives $name [llength $values] times"
    }
    return [number [lindex $values 0] "$name in $path"]
}

# The bench prints seconds for each arc and picoseconds for the difference.
proc bench_figures {measures output path} {
    set figures [dict create signed [measure $measures ${output}_rise_minus_fall_ps $path]]
    foreach arc {register driver} {
        set rise [measure $measures ${output}_${arc}_rise $path]
        set fall [measure $measures ${output}_${arc}_fall $path]
        dict set figures $arc [expr {($rise - $fall) * 1e12}]
    }
    return $figures
}

# The register is the first cell of the data part, and the driver its last.
proc report_figures {report output path} {
    set signed [expr {([dict get $report arrivals $output rise] - [dict get $report arrivals $output fall]) * 1e3}]
    set figures [dict create signed $signed]
    foreach edge {rise fall} {
        set data [lsearch -all -inline -index 0 [dict get $report arcs [list $output $edge]] data]
        if {[llength $data] < 2} {
            error "$path gives [llength $data] data arcs on the $edge path of $output, not a register and a driver"
        }
        dict set delays $edge register [lindex $data 0 3]
        dict set delays $edge driver [lindex $data end 3]
    }
    foreach arc {register driver} {
        dict set figures $arc [expr {([dict get $delays rise $arc] - [dict get $delays fall $arc]) * 1e3}]
    }
    return $figures
}

proc agreement {arguments} {
    set options [options $arguments {--limits --outputs --corners --reports --bench-logs}]
    set limit [expr {[dict get [read_limits [dict get $options --limits] pwm_distortion_model_error_ns] \
                          pwm_distortion_model_error_ns] * 1e3}]
    set outputs [dict get $options --outputs]
    set failures {}
    foreach corner [dict get $options --corners] {
        set report_path [file join [dict get $options --reports] $corner.rpt]
        set log_path [file join [dict get $options --bench-logs] $corner.log]
        set report [read_report $report_path $corner $outputs]
        set measures [read_measures $log_path]
        puts "corner $corner"
        foreach output $outputs {
            set timed [report_figures $report $output $report_path]
            set simulated [bench_figures $measures $output $log_path]
            set difference [expr {abs([dict get $timed signed] - [dict get $simulated signed])}]
            puts [format "  %s rise minus fall, OpenSTA %+.1f ps, bench %+.1f ps, apart %.1f ps, limit %.1f ps" \
                      $output [dict get $timed signed] [dict get $simulated signed] $difference $limit]
            foreach arc {register driver} {
                puts [format "    %s arc, OpenSTA %+.1f ps, bench %+.1f ps" \
                          $arc [dict get $timed $arc] [dict get $simulated $arc]]
            }
            if {[over $difference $limit]} {
                lappend failures [format "%s at %s, OpenSTA %+.1f ps and the bench %+.1f ps are %.1f ps apart,\
                                          over the limit of %.1f ps" $output $corner [dict get $timed signed] \
                                      [dict get $simulated signed] $difference $limit]
            }
        }
    }
    return $failures
}

conclude "agreement" {agreement $argv}
