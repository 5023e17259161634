namespace eval reports {

    # Tcl's own test for a double takes nan and inf, which no report may hold
    proc is_number {value} {
        return [regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]
    }

    proc read_text {path} {
        if {![file isfile $path]} {
            error "no report $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return $text
    }

    # "name = integer" lines of a testbench's output; every name must be there, once
    proc counts {text names source} {
        set found {}
        foreach line [split $text \n] {
            if {![regexp {^(\w+) = (.*)$} [string trim $line] -> name value] || $name ni $names} continue
            if {![string is integer -strict $value] || $value < 0} {
                error "unread count in $source: $line"
            }
            if {[dict exists $found $name]} {
                error "$name printed twice in $source"
            }
            dict set found $name $value
        }
        foreach name $names {
            if {![dict exists $found $name]} {
                error "no $name in $source"
            }
        }
        return $found
    }

    # lines "CORNER setup|hold SLACK" for every corner named; {corner {setup s hold h}}
    proc corner_slack {path corners} {
        set found {}
        foreach line [split [read_text $path] \n] {
            set line [string trim $line]
            if {$line eq ""} continue
            if {![regexp {^(\S+) (setup|hold) (\S+)$} $line -> corner check value]
                || ![is_number $value]} {
                error "unread line in $path: $line"
            }
            if {$corner ni $corners} continue
            dict set found $corner $check $value
        }
        foreach corner $corners {
            foreach check {setup hold} {
                if {![dict exists $found $corner $check]} {
                    error "no $check slack for corner $corner in $path"
                }
            }
        }
        return $found
    }

    proc worst {slack check} {
        set values {}
        dict for {corner checks} $slack {
            lappend values [dict get $checks $check]
        }
        return [tcl::mathfunc::min {*}$values]
    }

    # "name value" lines of the design summary
    proc design {path names} {
        set found {}
        foreach line [split [read_text $path] \n] {
            if {[regexp {^(\S+) (\S+)$} [string trim $line] -> name value] && $name in $names} {
                if {![is_number $value]} {
                    error "unread value in $path: $line"
                }
                dict set found $name $value
            }
        }
        foreach name $names {
            if {![dict exists $found $name]} {
                error "no $name in $path"
            }
        }
        return $found
    }

    # The detailed router prints a count after every iteration; only the last one counts, and a log
    # without the router's closing line has not finished.
    proc route_violations {path} {
        set count ""
        set finished 0
        foreach line [split [read_text $path] \n] {
            if {[regexp {Number of violations = (\S+?)\.?$} $line -> value]} {
                if {![string is integer -strict $value]} {
                    error "unread count in $path: $line"
                }
                set count $value
            }
            if {[regexp {DRT-0198\]\s+Complete detail routing} $line]} {
                set finished 1
            }
        }
        if {$count eq ""} {
            error "no violation count in $path"
        }
        if {!$finished} {
            error "detailed routing did not finish in $path"
        }
        return $count
    }

}
