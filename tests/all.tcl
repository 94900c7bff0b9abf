package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# One output file for each run, so two suites run at once never read each other's.
file mkdir [file join $root build tests]
set outfile [file join $root build tests output-[pid].txt]
file delete $outfile
configure -testdir $here -singleproc 1 -outfile $outfile -errfile $outfile {*}$argv

runAllTests

# SUMMARY
# A failing case stays in as a listed miss: tests/misses names it with its reason, and it does not fail the suite.
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s+(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

set channel [open $outfile r]
set output [read $channel]
close $channel
puts -nonewline $output

set failed [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output]
set names {}
foreach {line name} $failed {
    lappend names $name
}
set names [lsort -unique $names]
set misses [read_misses [file join $here misses]]
set unlisted {}
set listed {}
foreach name $names {
    if {[dict exists $misses $name]} {
        lappend listed $name
    } else {
        lappend unlisted $name
    }
}
set passed 0
set skipped 0
set total 0
foreach {line count} [regexp -all -inline -line {Passed\s+(\d+)} $output] { incr passed $count }
foreach {line count} [regexp -all -inline -line {Skipped\s+(\d+)} $output] { incr skipped $count }
foreach {line count} [regexp -all -inline -line {Total\s+(\d+)} $output] { incr total $count }

foreach name $listed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach name [dict keys $misses] {
    if {$name ni $names} {
        puts "listed miss now passes, remove it from tests/misses: $name"
        lappend unlisted $name
    }
}
if {[regexp -line {^Test files? (file )?error|^Test files exiting with errors:} $output]} {
    puts "a test file did not run to its end"
    lappend unlisted sourcing
}
puts "listed misses: [llength $listed]"
puts "tests: $passed passed, [llength $unlisted] failed, $skipped skipped"
if {$total == 0 || [llength $unlisted] > 0 || $skipped > 0} {
    exit 1
}
exit 0
