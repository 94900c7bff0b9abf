package require tcltest
namespace import ::tcltest::*

set cli_root [file dirname [file dirname [file normalize [info script]]]]
set cli_cases [file join $cli_root tests cases spec]

# Runs the entry point and returns its exit status and standard error.
proc pirefsizer {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::cli_root bin pirefsizer] {*}$args} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status error
        }
    }
    return [list $status $output]
}

test cli-1.1 {no arguments print the usage and exit 1} -body {
    pirefsizer
} -result {1 {pirefsizer: usage: pirefsizer characterise|size|emit|check|layout|all SPEC, pirefsizer bench trim|rows|psrr|loop|smallsignal SPEC, pirefsizer bench rows SPEC ?--law sim|card? ?--target sim|card? ?--seeds FIRST-LAST|LIST?, pirefsizer calibrate SPEC VOLTS ?--law card|sim? ?--meter-ohm OHMS?, pirefsizer study startup SPEC, pirefsizer study mismatch SPEC, or pirefsizer study core SPEC ?CANDIDATE ...?}}

test cli-1.2 {an unknown step exits 1} -body {
    lindex [pirefsizer route [file join $cli_cases valid.spec]] 0
} -result 1

test cli-1.5 {an unknown bench exits 1 with the usage} -body {
    lassign [pirefsizer bench noise [file join $cli_cases valid.spec]] status output
    list $status [string match "pirefsizer: usage: *" $output]
} -result {1 1}

test cli-1.6 {calibrate without its reading exits 1 with the usage} -body {
    lassign [pirefsizer calibrate [file join $cli_cases valid.spec]] status output
    list $status [string match "pirefsizer: usage: *" $output]
} -result {1 1}

test cli-1.3 {a kit that is not installed stops the tool with one line naming the key} -body {
    lassign [pirefsizer characterise [file join $cli_cases kit_missing.spec]] status output
    list $status [llength [split $output \n]] [string match "pirefsizer: spec *: key kit: 'nokit' is not installed*" $output]
} -result {1 1 1}

test cli-1.4 {a missing spec file stops the tool} -body {
    lassign [pirefsizer layout [file join $cli_cases no_such.spec]] status output
    list $status [string match "*cannot read the file" $output]
} -result {1 1}

cleanupTests
