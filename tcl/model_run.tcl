# runs of the model's driver (build/model/model_bench), shared by the model bench and the loop
# bench's agreement job

source [file join [file dirname [info script]] spectrum.tcl]
source [file join [file dirname [info script]] characterise.tcl]

namespace eval model_run {
    namespace export characterise run mean agreement
    # clocks of a record and of settling before it
    variable record 65536
    variable settle 512
}

# The blocks at a corner, simulated through the bench's header and netlist in folder/blocks, and
# the model's parameter file written from them. Returns the characterisation and the file's path.
proc model_run::characterise {folder header netlist temperature} {
    set blocks [characterise::all [file join $folder blocks] $header $netlist $temperature]
    set parameters [dict get $blocks parameters]
    set path [file join $folder model_parameters.txt]
    characterise::write_parameters $path $parameters
    dict set blocks parameters $parameters
    list $blocks $path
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

# The agreement job's long-run codes (benches/agreement.tcl, in folder) against the transistors'
# level codes in figures, in % of the transistors' full-scale code
proc model_run::agreement {folder figures} {
    set done [file join $folder done]
    if {![file exists $done]} {
        error "the model's agreement run did not finish: no $done"
    }
    set status [string trim [read_text $done]]
    if {$status ne "0"} {
        error "the model's agreement run failed (status '$status'); see [file join $folder run.log]"
    }
    set path [file join $folder codes.txt]
    if {![file exists $path]} {
        error "the model's agreement run wrote no $path"
    }
    set codes [read_text $path]
    set fs [dict get $figures fs]
    set worst 0.0
    set result {}
    foreach level {positive zero negative} {
        if {![regexp -line "^$level (\\S+)\$" $codes -> model] || ![string is double -strict $model]} {
            error "$path has no model code at the $level level"
        }
        dict set result model_code_$level $model
        set worst [expr {max($worst, abs($model - [dict get $figures code_$level]))}]
    }
    dict set result model_error_pct [expr {100.0 * $worst / $fs}]
    return $result
}
