package require Tcl 8.6

namespace eval ::pirefsizer {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

# A file that cannot be read stops the tool with a line naming what it holds.
proc ::pirefsizer::contents {path what} {
    if {![file readable $path]} {
        error "$what $path: cannot read the file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

foreach module {spec run characterise schematic layout measure study} {
    source [file join $::pirefsizer::libdir $module.tcl]
}

# COMMAND LINE
proc ::pirefsizer::usage {} {
    return "usage: pirefsizer characterise|emit|layout|all SPEC, or pirefsizer study core SPEC ?CANDIDATE ...?"
}

proc ::pirefsizer::builddir {spec} {
    set dir [file join [pwd] build [dict get $spec block]]
    file mkdir $dir
    return $dir
}

proc ::pirefsizer::main {argv} {
    if {[lindex $argv 0] eq "study" && [llength $argv] >= 3} {
        set spec [spec::read [lindex $argv 2]]
        return [study::main $spec [lindex $argv 1] [lrange $argv 3 end]]
    }
    if {[llength $argv] != 2} {
        error [usage]
    }
    lassign $argv step path
    set spec [spec::read $path]
    switch -- $step {
        characterise { characterise::main $spec }
        emit         { schematic::main $spec }
        layout       { layout::main $spec }
        all {
            characterise::main $spec
            schematic::main $spec
            layout::main $spec
        }
        default { error [usage] }
    }
}

package provide pirefsizer 0.1
