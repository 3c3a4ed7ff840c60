# Every option is given once, and none is empty.
proc options {arguments names} {
    set words [lmap name $names {string cat $name " " [string toupper [string range $name 2 end]]}]
    set usage "usage: [file tail $::argv0] [join $words]"
    if {[llength $arguments] != 2 * [llength $names]} {
        error $usage
    }
    set options {}
    foreach {name value} $arguments {
        if {$name ni $names || [dict exists $options $name] || [llength $value] == 0} {
            error $usage
        }
        dict set options $name $value
    }
    return $options
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc number {text what} {
    if {![string is double -strict $text]} {
        error "$what is not a number: '$text'"
    }
    return $text
}

# The limits file is Tcl, so it is sourced in a safe interpreter that can set
# variables and do nothing else.
proc read_limits {path names} {
    set text [read_text $path]
    set interpreter [interp create -safe]
    set failed [catch {$interpreter eval $text} message]
    set limits {}
    foreach name $names {
        if {$failed} {
            break
        }
        if {![$interpreter eval [list info exists $name]]} {
            set failed 1
            set message "it sets no $name"
            break
        }
        dict set limits $name [$interpreter eval [list set $name]]
    }
    interp delete $interpreter
    if {$failed} {
        error "$path cannot be read: $message"
    }
    dict for {name value} $limits {
        number $value "$name in $path"
    }
    return $limits
}

# clock report
proc read_report {path corner outputs} {
    set report [dict create sinks {} arrivals {} arcs {}]
    set number 0
    set ended 0
    set named 0
    foreach line [split [string trimright [read_text $path] \n] \n] {
        incr number
        set where "line $number of $path"
        if {$ended} {
            error "$where follows the end line"
        }
        if {$number == 1} {
            if {![regexp {^corner (\S+)$} $line -> name]} {
                error "$where is not the corner line"
            }
            if {$name ne $corner} {
                error "$path is of corner $name, not $corner"
            }
            continue
        }
        if {[regexp {^sink (\S+) (\S+)$} $line -> pin latency]} {
            if {[dict exists $report sinks $pin]} {
                error "$where gives $pin a second time"
            }
            dict set report sinks $pin [number $latency $where]
        } elseif {[regexp {^arrival (\S+) (rise|fall) (\S+)$} $line -> output edge arrival]} {
            if {$output ni $outputs} {
                error "$where gives the output $output, which is not checked"
            }
            if {[dict exists $report arrivals $output $edge]} {
                error "$where gives the $edge of $output a second time"
            }
            dict set report arrivals $output $edge [number $arrival $where]
        } elseif {[regexp {^arc (\S+) (rise|fall) (clock|data) (\S+) (\S+) (\S+)$} $line -> \
                       output edge role instance cell delay]} {
            if {![dict exists $report arrivals $output $edge]} {
                error "$where comes before the arrival of its path"
            }
            number $delay $where
            set arcs [dict get $report arcs]
            dict lappend arcs [list $output $edge] [list $role $instance $cell $delay]
            dict set report arcs $arcs
        } elseif {$line eq "end"} {
            set ended 1
        } else {
            error "$where cannot be parsed: '$line'"
        }
    }
    if {$number == 0} {
        error "$path is empty"
    }
    if {!$ended} {
        error "$path has no end line"
    }
    if {[dict size [dict get $report sinks]] == 0} {
        error "$path gives no register clock pin"
    }
    foreach output $outputs {
        foreach edge {rise fall} {
            if {![dict exists $report arrivals $output $edge]} {
                error "$path gives no $edge arrival of $output"
            }
            if {![dict exists $report arcs [list $output $edge]]} {
                error "$path gives no arc on the $edge path of $output"
            }
        }
    }
    return $report
}


proc over {figure limit} {
    # A figure equal to its limit passes. The reports give six decimals, so a
    # difference below 1e-9 is rounding.
    return [expr {$figure - $limit > 1e-9}]
}


# Prints each failure and the verdict, and exits with 1 on a failure or an
# error, so that a check that cannot run fails.
proc conclude {name body} {
    if {[catch {uplevel 1 $body} failures]} {
        puts "error: $failures"
        puts "$name: fail"
        exit 1
    }
    foreach failure $failures {
        puts "fail: $failure"
    }
    if {[llength $failures] > 0} {
        puts "$name: fail"
        exit 1
    }
    puts "$name: pass"
}
