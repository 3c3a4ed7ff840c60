source [file join [file dirname [info script]] clock_reports.tcl]

proc spice_value {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*$} \
              [string tolower $text] -> mantissa suffix]} {
        error "$what is not a SPICE number: '$text'"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# bench deck
proc bench_lines {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# An instance's nodes are its words between its name and its cell, and the
# cell is the last word that is no parameter. Every library cell lists its
# output last, and its first pin is the one that the path follows: A of a
# buffer, CLK of a flip-flop.
proc bench_instances {lines} {
    set instances {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "x"} {
            continue
        }
        set words [lsearch -all -inline -not $words *=*]
        if {[llength $words] < 3} {
            error "bench instance '$line' has no nodes"
        }
        lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
    }
    return $instances
}

proc bench_parameters {lines} {
    set parameters {}
    foreach line $lines {
        if {[string match -nocase .param* $line]} {
            foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} [string range $line 6 end]] {
                dict set parameters [string tolower $name] $value
            }
        }
    }
    return $parameters
}

proc bench_path {instances output path} {
    set cells {}
    set net $output
    for {set step 0} {$step <= [llength $instances]} {incr step} {
        set drivers {}
        foreach instance $instances {
            lassign $instance name nodes cell
            if {[lindex $nodes end] eq $net} {
                lappend drivers $instance
            }
        }
        if {[llength $drivers] == 0} {
            if {[llength $cells] == 0} {
                error "$path has no instance that drives $output"
            }
            return [lreverse $cells]
        }
        if {[llength $drivers] > 1} {
            error "$path drives $net from [llength $drivers] instances"
        }
        lassign [lindex $drivers 0] name nodes cell
        lappend cells $cell
        set net [lindex $nodes 0]
    }
    error "$path has a loop on the path of $output"
}

proc bench_load {lines parameters output path} {
    set farads 0.0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string index [lindex $words 0] 0] ne "c" || [llength $words] < 4} {
            continue
        }
        lassign $words name first second value
        if {!($first eq $output && $second eq "0") && !($first eq "0" && $second eq $output)} {
            continue
        }
        if {[regexp {^\{(\w+)\}$} $value -> parameter]} {
            if {![dict exists $parameters $parameter]} {
                error "$path gives $name the parameter $parameter, which it does not set"
            }
            set value [dict get $parameters $parameter]
        }
        set farads [expr {$farads + [spice_value $value "the value of $name in $path"]}]
    }
    return $farads
}

# The cells that the bench simulates are the clock buffer that drives the
# register, the register and every cell after it.
proc report_path {report output edge} {
    set clock {}
    set data {}
    foreach arc [dict get $report arcs [list $output $edge]] {
        lassign $arc role instance cell delay
        if {$role eq "clock"} {
            if {[llength $data] > 0} {
                error "the $edge path of $output goes back from data to clock at $instance"
            }
            set clock $cell
        } else {
            lappend data $cell
        }
    }
    if {$clock eq ""} {
        return $data
    }
    return [list $clock {*}$data]
}

proc check_corner {report corner outputs limits bench} {
    set failures {}
    set skew_limit [dict get $limits pwm_clock_skew_limit_ns]
    set distortion_limit [dict get $limits pwm_duty_distortion_limit_ns]

    set sinks [lsort -real -stride 2 -index 1 [dict get $report sinks]]
    lassign [lrange $sinks 0 1] earliest earliest_latency
    lassign [lrange $sinks end-1 end] latest latest_latency
    set skew [expr {$latest_latency - $earliest_latency}]
    puts [format "  clock skew %.6f ns over %d clock pins, limit %.6f ns, earliest %s, latest %s" \
              $skew [dict size [dict get $report sinks]] $skew_limit $earliest $latest]
    if {[over $skew $skew_limit]} {
        lappend failures [format "clock skew of %.6f ns at %s is over its limit of %.6f ns, from %s to %s" \
                              $skew $corner $skew_limit $earliest $latest]
    }

    foreach output $outputs {
        set rise [dict get $report arrivals $output rise]
        set fall [dict get $report arrivals $output fall]
        set signed [expr {$rise - $fall}]
        puts [format "  %s rise %.6f ns, fall %.6f ns, rise minus fall %+.6f ns, limit %.6f ns" \
                  $output $rise $fall $signed $distortion_limit]
        if {[over [expr {abs($signed)}] $distortion_limit]} {
            lappend failures [format "distortion of %s, %+.6f ns at %s, is over its limit of %.6f ns" \
                                  $output $signed $corner $distortion_limit]
        }
        foreach edge {rise fall} {
            set cells [report_path $report $output $edge]
            if {$cells ne [dict get $bench $output]} {
                lappend failures "the cells on the $edge path of $output at $corner, $cells, differ\
                                  from the distortion bench's, [dict get $bench $output]"
            }
        }
        puts "  $output path [dict get $bench $output]"
    }
    return $failures
}

proc clock_check {arguments} {
    set options [options $arguments {--limits --bench --outputs --corners --reports}]
    set outputs [dict get $options --outputs]
    set corners [dict get $options --corners]
    set limits [read_limits [dict get $options --limits] \
                    {pwm_clock_skew_limit_ns pwm_duty_distortion_limit_ns pwm_output_load_pf}]

    set deck [dict get $options --bench]
    set lines [bench_lines $deck]
    set instances [bench_instances $lines]
    set parameters [bench_parameters $lines]
    set failures {}
    set load_limit [expr {[dict get $limits pwm_output_load_pf] * 1e-12}]
    foreach output $outputs {
        dict set bench $output [bench_path $instances $output $deck]
        set load [bench_load $lines $parameters $output $deck]
        if {abs($load - $load_limit) > 1e-6 * $load_limit} {
            lappend failures [format "the bench loads %s with %.6g F, not the limits' port load of %.6g F" \
                                  $output $load $load_limit]
        }
    }

    foreach corner $corners {
        set path [file join [dict get $options --reports] $corner.rpt]
        puts "corner $corner"
        lappend failures {*}[check_corner [read_report $path $corner $outputs] $corner $outputs $limits $bench]
    }
    return $failures
}

conclude "clock check" {clock_check $argv}
