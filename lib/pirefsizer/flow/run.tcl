namespace eval ::pirefsizer::run {
    variable jobs ""             ;# override for the number of simultaneous runs
    variable cores ""
    variable marker run_complete
    variable finished
}

# RUN FOLDERS AND DECKS
proc ::pirefsizer::run::slots {} {
    variable jobs
    variable cores
    if {$jobs ne ""} {
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "run: jobs must be a positive integer, not \"$jobs\""
        }
        return $jobs
    }
    if {$cores eq ""} {
        if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
            set count 1
        }
        set cores $count
    }
    return $cores
}

proc ::pirefsizer::run::folder {spec name} {
    set dir [file join [::pirefsizer::builddir $spec] runs $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Every deck ends its control block with the marker, so a log without it
# belongs to a run that stopped early. Iteration limits are set explicitly
# and no run is ever stopped on wall-clock time.
proc ::pirefsizer::run::deck {title netlist control} {
    variable marker
    return [join [list \
        "* $title" \
        ".options itl1=200 itl2=100 itl4=20" \
        [string trim $netlist] \
        ".control" \
        [string trim $control] \
        "echo $marker" \
        ".endc" \
        ".end"] \n]\n
}

proc ::pirefsizer::run::write_files {dir deck} {
    set init [open [file join $dir .spiceinit] w]
    puts $init "set ngbehavior=hsa"
    puts $init "set ng_nomodcheck"
    puts $init "set num_threads=1"
    close $init

    set out [open [file join $dir deck.cir] w]
    puts -nonewline $out $deck
    close $out
}

# LOG PARSER
proc ::pirefsizer::run::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# A failed operating point does not stop the control block, so the marker
# still prints. Its Error lines are what fail the run.
proc ::pirefsizer::run::parse_log {log names {status 0}} {
    variable marker
    set dir [file dirname [file normalize $log]]
    if {![file readable $log]} {
        error "run $dir: no log [file tail $log]"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel

    set values [dict create]
    set measure ""
    set failure ""
    set complete 0
    foreach line $lines {
        set line [string trim $line]
        if {$line eq $marker} {
            set complete 1
        } elseif {[regexp {^meas\S*\s+\S+\s+(\S+)\s.*failed!$} $line -> name]} {
            if {$measure eq ""} {
                set measure [string tolower $name]
            }
        } elseif {[regexp {^Error:\s*measure\s+(\S+)} $line -> name]} {
            if {$measure eq ""} {
                set measure [string tolower $name]
            }
        } elseif {[regexp -nocase {^error\M} $line]} {
            if {$failure eq ""} {
                set failure $line
            }
        } elseif {[regexp {^(\S+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }

    if {$measure ne ""} {
        error "run $dir: measure $measure failed"
    }
    if {$failure ne ""} {
        error "run $dir: ngspice error \"$failure\""
    }
    if {$status != 0} {
        error "run $dir: ngspice exited with status $status"
    }
    if {!$complete} {
        error "run $dir: run did not finish (no $marker in the log)"
    }

    set result [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            error "run $dir: no value for $name in the log"
        }
        set value [dict get $values $key]
        if {![number $value]} {
            error "run $dir: $name is not a number ($value)"
        }
        dict set result $name $value
    }
    return $result
}

# BATCH EXECUTION
proc ::pirefsizer::run::start {name dir executable} {
    set here [pwd]
    cd $dir
    try {
        set channel [open |[list {*}$executable -b -o run.log deck.cir 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable \
        [list ::pirefsizer::run::collect $name $dir $channel]
}

proc ::pirefsizer::run::collect {name dir channel} {
    variable finished
    set text [read $channel]
    set out [open [file join $dir console.txt] a]
    puts -nonewline $out $text
    close $out
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status "killed by [lindex $code 2]" }
            default     { set status "unknown ($message)" }
        }
    }
    dict set finished $name $status
}

# Every run is left to finish before the first failure is raised, so no
# ngspice is left writing into a folder that is about to be rewritten.
# With FAILED, the name of a dict in the caller, a run that fails to parse
# goes there with its message instead of stopping the batch.
proc ::pirefsizer::run::batch {jobs {failed ""}} {
    variable finished
    if {$failed ne ""} {
        upvar 1 $failed failures
        set failures [dict create]
    }
    set finished [dict create]
    if {[dict size $jobs] == 0} {
        return {}
    }

    set executable [auto_execok ngspice]
    if {$executable eq ""} {
        set first [dict get [lindex [dict values $jobs] 0] folder]
        error "run [file normalize $first]: ngspice not found on PATH"
    }

    dict for {name job} $jobs {
        set dir [dict get $job folder]
        file mkdir $dir
        file delete [file join $dir run.log] [file join $dir console.txt]
        write_files $dir [dict get $job deck]
    }

    set queue [dict keys $jobs]
    set active 0
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < [slots] && [llength $queue] > 0} {
            set queue [lassign $queue name]
            start $name [dict get $jobs $name folder] $executable
            incr active
        }
        set before [dict size $finished]
        vwait ::pirefsizer::run::finished
        incr active [expr {$before - [dict size $finished]}]
    }

    set results [dict create]
    dict for {name job} $jobs {
        set log [file join [dict get $job folder] run.log]
        if {$failed eq ""} {
            dict set results $name [parse_log $log [dict get $job names] \
                [dict get $finished $name]]
        } elseif {[catch {parse_log $log [dict get $job names] [dict get $finished $name]} values]} {
            dict set failures $name $values
        } else {
            dict set results $name $values
        }
    }
    return $results
}

proc ::pirefsizer::run::one {dir deck names} {
    set results [batch [dict create run [dict create \
        folder $dir deck $deck names $names]]]
    return [dict get $results run]
}
