package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. tcl slots.tcl]

# every case works in a folder of its own under the system's temporary folder, and this test
# file's own process stands in for a live loop bench
set program slots.test
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] marvix_slots_test_[pid]]

proc fresh {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc put {folder name text} {
    set channel [open [file join $folder $name] w]
    puts $channel $text
    close $channel
}

# a process id that runs no loop bench and no test: the first free id above this one
proc dead_pid {} {
    set candidate 4000000
    while {[file exists /proc/$candidate]} {
        incr candidate
    }
    return $candidate
}

test slots-capacity {no more runs hold slots than there are slots} -body {
    set folder [fresh capacity]
    set first [slots::claim $folder 2 a 10 $program]
    set second [slots::claim $folder 2 b 10 $program]
    set third [slots::claim $folder 2 c 10 $program]
    list [file tail $first] [file tail $second] $third [llength [glob -directory $folder slot_*]]
} -result {slot_0 slot_1 {} 2}

test slots-release {a released slot goes to the run that waited} -body {
    set folder [fresh release]
    set first [slots::claim $folder 1 a 10 $program]
    set waited [slots::claim $folder 1 b 10 $program]
    slots::release $first
    set second [slots::claim $folder 1 b 10 $program]
    list $waited [file tail $second] [llength [glob -nocomplain -directory $folder wait_*]]
} -result {{} slot_0 0}

test slots-priority {a run of lower priority waits while a higher one waits for the only free slot} -body {
    set folder [fresh priority]
    slots::claim $folder 2 a 10 $program
    put $folder wait_[pid]_long "90 [clock milliseconds]"
    set short [slots::claim $folder 2 short 20 $program]
    set long [slots::claim $folder 2 long 90 $program]
    list $short [file tail $long]
} -result {{} slot_1}

test slots-room {a run of lower priority takes a slot when there are more free slots than runs ahead of it} -body {
    set folder [fresh room]
    put $folder wait_[pid]_long "90 [clock milliseconds]"
    set short [slots::claim $folder 3 short 20 $program]
    file tail $short
} -result slot_0

test slots-earlier {of two runs of equal priority the one that waited first goes first} -body {
    set folder [fresh earlier]
    slots::claim $folder 2 a 10 $program
    put $folder wait_[pid]_first "50 [expr {[clock milliseconds] - 5000}]"
    set later [slots::claim $folder 2 later 50 $program]
    set first [slots::claim $folder 2 first 50 $program]
    list $later [file tail $first]
} -result {{} slot_1}

test slots-stale-slot {a slot held by a process that has ended is taken again} -body {
    set folder [fresh stale_slot]
    put $folder slot_0 "[dead_pid] gone"
    set claimed [slots::claim $folder 1 a 10 $program]
    list [file tail $claimed] [string trim [slots::read_text $claimed]]
} -result [list slot_0 "[pid] a"]

test slots-stale-wait {a wait left by a process that has ended neither blocks nor stays} -body {
    set folder [fresh stale_wait]
    put $folder wait_[dead_pid]_gone "999 0"
    set claimed [slots::claim $folder 1 a 10 $program]
    list [file tail $claimed] [glob -nocomplain -directory $folder wait_*]
} -result {slot_0 {}}

test slots-other-program {a slot held by a live process that is not a loop bench counts as stale} -body {
    set folder [fresh other_program]
    put $folder slot_0 "[pid] other"
    set claimed [slots::claim $folder 1 a 10 no_such_bench.tcl]
    file tail $claimed
} -result slot_0

test slots-shared-programs {a slot held by any of the programs that share the slots stays held} -body {
    set folder [fresh shared_programs]
    put $folder slot_0 "[pid] other"
    slots::claim $folder 1 a 10 [list no_such_bench.tcl $program]
} -result {}

test slots-unwritten {a slot whose holder has not written its id yet stays held for a minute} -body {
    set folder [fresh unwritten]
    close [open [file join $folder slot_0] w]
    slots::claim $folder 1 a 10 $program
} -result {}

test slots-count-set {MARVIX_SLOTS sets the count} -body {
    set env(MARVIX_SLOTS) 3
    slots::count
} -cleanup {
    unset env(MARVIX_SLOTS)
} -result 3

test slots-count-garbled {a count that is not a whole number of at least 1 fails} -body {
    set env(MARVIX_SLOTS) 0
    slots::count
} -cleanup {
    unset env(MARVIX_SLOTS)
} -returnCodes error -match glob -result {MARVIX_SLOTS must be*}

test slots-count-cores {without MARVIX_SLOTS the count is the machine's cores, whatever OMP_NUM_THREADS says} -body {
    set env(OMP_NUM_THREADS) 1
    expr {[slots::count] == [exec env -u OMP_NUM_THREADS nproc]}
} -cleanup {
    unset env(OMP_NUM_THREADS)
} -result 1

test slots-wait {a wait returns once a slot is free} -body {
    set folder [fresh wait]
    file tail [slots::wait $folder 1 a 10]
} -result slot_0

file delete -force $scratch
cleanupTests
