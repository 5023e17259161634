# Run slots shared by every loop point and model run on the machine.
#
# signoff counts a command bench as one core, but a loop point runs two to four transients side by
# side, so nine points would put about twenty ngspice runs on eight cores, and each run's CPU time
# then rises by a third or more (Simulation cost, Nine points). Every ngspice run of the loop bench
# therefore holds one of a fixed number of slots (the machine's cores) while it runs. The slots are
# files in one folder that all points of a signoff run share; no result passes through it.
#
#   slot_K          a held slot: the holder's process id and the run's name
#   wait_PID_NAME   a run that waits for a slot: its priority and the time it began to wait
#
# A waiting run takes a free slot only while fewer runs of a higher priority wait than slots are
# free, so the slots go to the longest remaining chains first. A file whose process is no longer a
# loop or model bench is stale and is removed.

namespace eval slots {
    namespace export count claim wait release
}

proc slots::read_text {path} {
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    }]} {
        return ""
    }
    return $text
}

# a process id that still runs one of the programs that share the slots
proc slots::alive {pid programs} {
    if {![string is entier -strict $pid]} {
        return 0
    }
    set cmdline [string map [list \0 " "] [read_text /proc/$pid/cmdline]]
    foreach program $programs {
        if {$cmdline ne "" && [string first $program $cmdline] >= 0} {
            return 1
        }
    }
    return 0
}

# the live waiting runs other than this one, each as priority, time and file name
proc slots::waiting {folder self programs} {
    set others {}
    foreach path [glob -nocomplain -directory $folder wait_*] {
        set name [file tail $path]
        if {$name eq $self} {
            continue
        }
        set fields [regexp -all -inline {\S+} [read_text $path]]
        if {![regexp {^wait_([0-9]+)_} $name -> pid] || ![alive $pid $programs]} {
            file delete $path
            continue
        }
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] \
                || ![string is double -strict [lindex $fields 1]]} {
            # a file that its writer has not finished yet
            continue
        }
        lappend others [list {*}$fields $name]
    }
    return $others
}

# 1 when the first of two waiting runs goes first: higher priority, then the earlier wait, then
# the name, so that every process orders the same runs alike
proc slots::before {first second} {
    lassign $first priority_1 time_1 name_1
    lassign $second priority_2 time_2 name_2
    if {$priority_1 != $priority_2} {
        return [expr {$priority_1 > $priority_2}]
    }
    if {$time_1 != $time_2} {
        return [expr {$time_1 < $time_2}]
    }
    expr {[string compare $name_1 $name_2] < 0}
}

# Tries to take a slot for the run called name at the given priority. Returns the slot's path, or
# "" while the run must wait; the first call registers the wait.
proc slots::claim {folder count name priority {programs {loop.tcl model.tcl}}} {
    file mkdir $folder
    set pid [pid]
    set self wait_${pid}_$name
    set path [file join $folder $self]
    if {![file exists $path]} {
        set channel [open $path.new w]
        puts $channel "$priority [clock milliseconds]"
        close $channel
        file rename -force $path.new $path
    }
    set mine [list {*}[regexp -all -inline {\S+} [read_text $path]] $self]

    set free {}
    for {set index 0} {$index < $count} {incr index} {
        set slot [file join $folder slot_$index]
        if {[file exists $slot]} {
            set holder [lindex [regexp -all -inline {\S+} [read_text $slot]] 0]
            if {[alive $holder $programs]} {
                continue
            }
            # a slot whose holder has not written its id yet is left alone for a minute
            if {$holder eq "" && [catch {file mtime $slot} written] == 0 && [clock seconds] - $written < 60} {
                continue
            }
            file delete $slot
        }
        lappend free $slot
    }
    set ahead 0
    foreach other [waiting $folder $self $programs] {
        if {[before $other $mine]} {
            incr ahead
        }
    }
    if {$ahead >= [llength $free]} {
        return ""
    }
    foreach slot $free {
        # the exclusive create makes one claimant the holder when two try the same slot
        if {[catch {open $slot {WRONLY CREAT EXCL}} channel]} {
            continue
        }
        puts $channel "$pid $name"
        close $channel
        file delete $path
        return $slot
    }
    return ""
}

proc slots::release {slot} {
    if {$slot ne ""} {
        file delete $slot
    }
}

# one slot a core; signoff sets OMP_NUM_THREADS=1 for its tools, which nproc would take for the
# count of cores
proc slots::count {} {
    if {[info exists ::env(MARVIX_SLOTS)] && $::env(MARVIX_SLOTS) ne ""} {
        set count $::env(MARVIX_SLOTS)
    } else {
        set count [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    }
    if {![string is entier -strict $count] || $count < 1} {
        error "MARVIX_SLOTS must be a whole number of at least 1, not '$count'"
    }
    return $count
}

# claims a slot, waiting as long as it takes
proc slots::wait {folder count name priority} {
    while {[set slot [claim $folder $count $name $priority]] eq ""} {
        after 2000
    }
    return $slot
}
