# runs of the model's driver (build/model/model_bench), shared by the model bench and the loop
# bench's agreement job

source [file join [file dirname [info script]] spectrum.tcl]

namespace eval model_run {
    namespace export run mean
}

proc model_run::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One run of cycles clocks after settle clocks of settling. Returns the codes, one a clock, the
# largest PFD phase in cycles and the run's CPU seconds.
proc model_run::run {binary parameters folder name cycles settle seed arguments} {
    set codes [file join $folder $name.txt]
    set peak [file join $folder $name.peak]
    set times [file join $folder $name.cpu]
    file delete $codes $peak $times
    if {![file executable $binary]} {
        error "$binary is not built (make model)"
    }
    set command [list $binary +params=$parameters +codes=$codes +peak=$peak +cycles=$cycles \
        +settle=$settle +seed=$seed {*}$arguments]
    if {[catch {
        exec bash -c "{ time -p [join $command] > [file join $folder $name.log] 2>&1 ; } 2> $times"
    } message]} {
        error "the model run $name failed: $message"
    }
    set text [read_text $times]
    if {![regexp {user\s+([0-9.]+)} $text -> user] || ![regexp {sys\s+([0-9.]+)} $text -> system]} {
        error "no CPU time for the model run $name"
    }
    set values [spectrum::read_codes $codes $cycles]
    set text [string trim [read_text $peak]]
    if {![string is double -strict $text]} {
        error "the model run $name wrote no PFD peak: '$text'"
    }
    list $values $text [expr {$user + $system}]
}

proc model_run::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / [llength $values]}
}
