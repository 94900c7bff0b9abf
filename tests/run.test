package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set run_cases [file join [file dirname [file normalize [info script]]] cases run]

proc run_parse {name names {status 0}} {
    set log [file join $::run_cases $name.txt]
    if {[catch {::pirefsizer::run::parse_log $log $names $status} message]} {
        return $message
    }
    return "parsed without error: $message"
}

proc run_scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base pirefsizer-[pid]-$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# GOOD LOG
test run-1.1 {print and measure lines of a finished run parse} -body {
    ::pirefsizer::run::parse_log [file join $run_cases good.txt] {vdelta dveb_27 veb_1}
} -result {vdelta 2.170242e-02 dveb_27 1.819830e-02 veb_1 6.011349e-01}

test run-1.2 {names are matched without regard to case} -body {
    ::pirefsizer::run::parse_log [file join $run_cases good.txt] {VEB_1}
} -result {VEB_1 6.011349e-01}

test run-1.3 {values only, the at= part of a measure is dropped} -body {
    dict get [::pirefsizer::run::parse_log [file join $run_cases good.txt] vdelta] vdelta
} -result 2.170242e-02

test run-1.4 {numbers as ngspice prints them, and words that are not} -body {
    lmap text {6.011349e-01 -1.8e-02 5 .5 1e3 -inf nan inf 0.0e+00,1.0e+00 1.2.3 {}} {
        ::pirefsizer::run::number $text
    }
} -result {1 1 1 1 1 0 0 0 0 0 0}

# ERRORS, EACH NAMING THE RUN FOLDER
test run-2.1 {an unknown subcircuit is an ngspice error} -body {
    run_parse unknown_subckt {}
} -match glob -result "run $run_cases: ngspice error \"Error: unknown subckt:*"

test run-2.2 {an operating point that fails is an ngspice error} -body {
    run_parse op_failed {va} 1
} -match glob -result "run $run_cases: ngspice error \"Error: Transient op failed*"

test run-2.3 {an error in a control expression is an ngspice error, exit status 0 or not} -body {
    run_parse expression {va}
} -match glob -result "run $run_cases: ngspice error \"Error: argument out of range*"

test run-2.4 {a measure out of its interval fails} -body {
    run_parse measure_interval {va vwhen}
} -result "run $run_cases: measure vwhen failed"

test run-2.5 {a measure of a missing vector fails} -body {
    run_parse measure_vector {va vb}
} -result "run $run_cases: measure va failed"

test run-2.6 {a measure of a node difference fails, named from its failed line} -body {
    run_parse measure_difference {vab va}
} -result "run $run_cases: measure vab failed"

test run-2.7 {the Error: measure wording alone is a failed measure} -setup {
    set channel [open [file join $run_cases measure_interval.txt] r]
    set kept {}
    foreach line [split [read $channel] \n] {
        if {![string match "*failed!*" $line]} {
            lappend kept $line
        }
    }
    close $channel
    set dir [run_scratch measure]
    set log [file join $dir run.log]
    set channel [open $log w]
    puts $channel [join $kept \n]
    close $channel
} -body {
    catch {::pirefsizer::run::parse_log $log {va}} message
    string equal $message "run [file normalize $dir]: measure vwhen failed"
} -cleanup {
    file delete -force $dir
} -result 1

test run-2.8 {minus infinity is not a number} -body {
    run_parse not_number {va vlog}
} -result "run $run_cases: vlog is not a number (-inf)"

test run-2.9 {a complex value is not a number} -body {
    run_parse not_number {vroot}
} -result "run $run_cases: vroot is not a number (0.000000e+00,7.071068e-01)"

test run-2.10 {a vector that was never printed is missing} -body {
    run_parse missing {va vc}
} -result "run $run_cases: no value for vc in the log"

test run-2.11 {a requested name absent from a good log is missing} -body {
    run_parse good {veb_1 dveb_85}
} -result "run $run_cases: no value for dveb_85 in the log"

test run-2.12 {a log without the end marker belongs to a run that did not finish} -body {
    run_parse unfinished {va}
} -result "run $run_cases: run did not finish (no run_complete in the log)"

test run-2.13 {a non-zero exit fails a log that is otherwise good} -body {
    run_parse good {veb_1} 1
} -result "run $run_cases: ngspice exited with status 1"

test run-2.14 {a run killed by a signal fails} -body {
    run_parse good {veb_1} {killed by SIGSEGV}
} -result "run $run_cases: ngspice exited with status killed by SIGSEGV"

test run-2.15 {a missing log fails} -body {
    run_parse absent {veb_1}
} -result "run $run_cases: no log absent.txt"

test run-2.16 {every error is a single line} -body {
    set lines {}
    foreach {name names} {unknown_subckt {} op_failed va expression va
            measure_interval va not_number vroot missing vc unfinished va} {
        lappend lines [llength [split [run_parse $name $names] \n]]
    }
    lsort -unique $lines
} -result 1

# SIMULTANEOUS RUNS
test run-3.1 {the override sets the number of simultaneous runs} -setup {
    set saved $::pirefsizer::run::jobs
} -body {
    set ::pirefsizer::run::jobs 2
    ::pirefsizer::run::slots
} -cleanup {
    set ::pirefsizer::run::jobs $saved
} -result 2

test run-3.2 {a bad override fails} -setup {
    set saved $::pirefsizer::run::jobs
} -body {
    set ::pirefsizer::run::jobs 0
    ::pirefsizer::run::slots
} -cleanup {
    set ::pirefsizer::run::jobs $saved
} -returnCodes error -result {run: jobs must be a positive integer, not "0"}

test run-3.3 {without an override the count comes from nproc} -setup {
    set saved $::pirefsizer::run::jobs
    set ::pirefsizer::run::jobs ""
} -body {
    expr {[::pirefsizer::run::slots] == [exec nproc]}
} -cleanup {
    set ::pirefsizer::run::jobs $saved
} -result 1

test run-3.4 {every deck ends its control block with the marker} -body {
    set lines [split [string trim [::pirefsizer::run::deck divider "R1 a 0 1k" op]] \n]
    lrange $lines end-2 end
} -result {{echo run_complete} .endc .end}

# NGSPICE
test run-4.1 {a resistor divider runs through ngspice in its own folder} -setup {
    set dir [run_scratch divider]
} -body {
    set deck [::pirefsizer::run::deck "resistor divider" \
        "V1 top 0 2\nR1 top mid 1k\nR2 mid 0 3k" "op\nlet vmid = v(mid)\nprint vmid"]
    set values [::pirefsizer::run::one $dir $deck {vmid}]
    set channel [open [file join $dir .spiceinit] r]
    set init [read $channel]
    close $channel
    list [expr {abs([dict get $values vmid] - 1.5) < 1e-9}] \
        [string match "*set num_threads=1*" $init] \
        [lsort [glob -tails -directory $dir *]]
} -cleanup {
    file delete -force $dir
} -result {1 1 {console.txt deck.cir run.log}}

test run-4.2 {two runs at once each return their own values} -setup {
    set dir [run_scratch pair]
    set saved $::pirefsizer::run::jobs
    set ::pirefsizer::run::jobs 2
} -body {
    set jobs [dict create]
    foreach {name ratio} {half 1k third 2k} {
        dict set jobs $name [dict create folder [file join $dir $name] names vmid \
            deck [::pirefsizer::run::deck $name \
                "V1 top 0 3\nR1 top mid $ratio\nR2 mid 0 1k" "op\nlet vmid = v(mid)\nprint vmid"]]
    }
    set results [::pirefsizer::run::batch $jobs]
    list [dict get $results half vmid] [dict get $results third vmid]
} -cleanup {
    set ::pirefsizer::run::jobs $saved
    file delete -force $dir
} -result {1.500000e+00 1.000000e+00}

test run-4.3 {a failing run in a batch names its own folder} -setup {
    set dir [run_scratch failing]
    set saved $::pirefsizer::run::jobs
    set ::pirefsizer::run::jobs 2
} -body {
    set jobs [dict create]
    dict set jobs good [dict create folder [file join $dir good] names vmid \
        deck [::pirefsizer::run::deck good "V1 top 0 2\nR1 top mid 1k\nR2 mid 0 1k" \
            "op\nlet vmid = v(mid)\nprint vmid"]]
    dict set jobs loop [dict create folder [file join $dir loop] names va \
        deck [::pirefsizer::run::deck loop "V1 a 0 1\nV2 a 0 2\nR1 a 0 1k" \
            "op\nlet va = v(a)\nprint va"]]
    catch {::pirefsizer::run::batch $jobs} message
    string match "run [file normalize [file join $dir loop]]: ngspice error*" $message
} -cleanup {
    set ::pirefsizer::run::jobs $saved
    file delete -force $dir
} -result 1

test run-4.4 {with a failure list, a failing run is kept aside and the good one returned} -setup {
    set dir [run_scratch aside]
    set saved $::pirefsizer::run::jobs
    set ::pirefsizer::run::jobs 2
} -body {
    set jobs [dict create]
    dict set jobs good [dict create folder [file join $dir good] names vmid \
        deck [::pirefsizer::run::deck good "V1 top 0 2\nR1 top mid 1k\nR2 mid 0 1k" \
            "op\nlet vmid = v(mid)\nprint vmid"]]
    dict set jobs loop [dict create folder [file join $dir loop] names va \
        deck [::pirefsizer::run::deck loop "V1 a 0 1\nV2 a 0 2\nR1 a 0 1k" \
            "op\nlet va = v(a)\nprint va"]]
    set results [::pirefsizer::run::batch $jobs failed]
    list [dict keys $results] [format %.3f [dict get $results good vmid]] [dict keys $failed] \
        [string match "run [file normalize [file join $dir loop]]: ngspice error*" [dict get $failed loop]]
} -cleanup {
    set ::pirefsizer::run::jobs $saved
    file delete -force $dir
} -result {good 1.000 loop 1}

cleanupTests
