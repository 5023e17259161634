set here [file dirname [file normalize [info script]]]

# listed misses
set misses {}
set misses_path [file join $here misses.txt]
if {[file exists $misses_path]} {
    set channel [open $misses_path r]
    foreach line [split [read $channel] \n] {
        set reason ""
        regexp {#\s*(.*)$} $line -> reason
        set name [string trim [regsub {#.*$} $line ""]]
        if {$name ne ""} {
            dict set misses $name [string trim $reason]
        }
    }
    close $channel
}

# test files
set passed {}
set failed {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set command [list [info nameofexecutable] $file -verbose {pass skip error}]
    catch {exec {*}$command 2>@1} output
    puts $output

    set file_passed {}
    set file_failed {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend file_passed $name
        } elseif {[regexp {^==== (\S+) FAILED} $line -> name]} {
            lappend file_failed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            lappend file_failed $name
        }
    }

    # a file that stops before its summary has run only some cases, so it counts as a failure of its own
    set total [expr {[llength $file_passed] + [llength $file_failed]}]
    if {![regexp {Total\s+(\d+)\s+Passed} $output -> reported] || $reported != $total} {
        lappend file_failed [file tail $file]
    }
    lappend passed {*}$file_passed
    lappend failed {*}$file_failed
}

# verdict
set unlisted {}
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "failed: $name"
        lappend unlisted $name
    }
}
foreach name $passed {
    if {[dict exists $misses $name]} {
        puts "listed miss passed: $name"
    }
}
dict for {name reason} $misses {
    if {$name ni $passed && $name ni $failed} {
        puts "listed miss not run: $name"
    }
}

puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {[llength $unlisted] > 0}]
