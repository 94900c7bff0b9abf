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

# A file the tool wrote as one Tcl dict, with comment lines.
proc ::pirefsizer::dict_file {path what} {
    set body {}
    foreach line [split [contents $path $what] \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend body $line
        }
    }
    set data [join $body \n]
    if {[catch {dict size $data}]} {
        error "$what $path: not a Tcl dict"
    }
    return $data
}

foreach module {
    flow/spec flow/run flow/characterise flow/sizing flow/area flow/centroids cells/cell cells/pnp_array/pnp_array flow/layout
    cells/r_array/r_array cells/trim/trim cells/startup/startup cells/filter/filter cells/core/core
    benches/bench cells/vref/vref flow/check flow/measure
    studies/study studies/startup_study studies/mismatch flow/law benches/rows benches/smallsignal flow/calibrate
} {
    source [file join $::pirefsizer::libdir {*}[split $module /].tcl]
}

# COMMAND LINE
proc ::pirefsizer::usage {} {
    return "usage: pirefsizer characterise|size|emit|check|layout|all SPEC,\
        pirefsizer bench trim|rows|psrr|loop|smallsignal SPEC,\
        pirefsizer bench rows SPEC ?--law sim|card? ?--target sim|card? ?--seeds FIRST-LAST|LIST?,\
        pirefsizer calibrate SPEC VOLTS ?--law card|sim? ?--meter-ohm OHMS?,\
        pirefsizer study startup SPEC, pirefsizer study mismatch SPEC,\
        or pirefsizer study core SPEC ?CANDIDATE ...?"
}

# A design is named after its spec file, so that several specs of one block
# keep their builds and records apart; the block names the cells and the
# limits table.
proc ::pirefsizer::design {spec} {
    if {![dict exists $spec path]} {
        return [dict get $spec block]
    }
    set name [file rootname [file tail [dict get $spec path]]]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "spec [dict get $spec path]: the file name '$name' names the build folder and must\
            be lower-case letters, digits and underscores, starting with a letter"
    }
    return $name
}

proc ::pirefsizer::builddir {spec} {
    set dir [file join [pwd] build [design $spec]]
    file mkdir $dir
    return $dir
}

# The cells' symbols are written from their netlists, after them. An old
# symbol beside a changed schematic stops xschem, so it goes first.
proc ::pirefsizer::emit {spec} {
    set folder [builddir $spec]
    set sizing [sizing::load [file join $folder sizing.tcl]]
    foreach cell {pnp_array r_array trim startup filter core} {
        file delete [file join $folder $cell.sym]
    }
    schematic::main $spec [dict get $sizing core devices Q2 units]
    r_array::schematic $spec [dict get $sizing r_array]
    trim::schematic $spec [dict get $sizing trim_cell]
    startup::schematic $spec [startup::parameters $sizing]
    filter::schematic $spec [filter::parameters $sizing]
    core::schematic $spec [core::parameters $sizing]
    vref::schematic $spec $sizing
}

proc ::pirefsizer::draw {spec} {
    set sizing [sizing::load [file join [builddir $spec] sizing.tcl]]
    layout::main $spec [dict get $sizing core devices Q2 units]
    r_array::layout $spec [dict get $sizing r_array]
    trim::layout $spec [dict get $sizing trim_cell]
    startup::layout $spec [startup::parameters $sizing]
    filter::layout $spec [filter::parameters $sizing]
    core::layout $spec [core::parameters $sizing]
    vref::layout $spec $sizing
    centroids::main $spec $sizing
}

proc ::pirefsizer::main {argv} {
    if {[lindex $argv 0] eq "study" && [llength $argv] == 3 && [lindex $argv 1] eq "startup"} {
        return [startup_study::main [spec::read [lindex $argv 2]]]
    }
    if {[lindex $argv 0] eq "study" && [llength $argv] == 3 && [lindex $argv 1] eq "mismatch"} {
        return [mismatch::main [spec::read [lindex $argv 2]]]
    }
    if {[lindex $argv 0] eq "study" && [llength $argv] >= 3} {
        set spec [spec::read [lindex $argv 2]]
        return [study::main $spec [lindex $argv 1] [lrange $argv 3 end]]
    }
    if {[lrange $argv 0 1] eq {bench rows} && [llength $argv] > 3} {
        return [rows::main [spec::read [lindex $argv 2]] [lrange $argv 3 end]]
    }
    if {[lindex $argv 0] eq "calibrate" && [llength $argv] >= 2} {
        return [calibrate::main [spec::read [lindex $argv 1]] {*}[lrange $argv 2 end]]
    }
    if {[lindex $argv 0] eq "bench" && [llength $argv] == 3} {
        set spec [spec::read [lindex $argv 2]]
        switch -- [lindex $argv 1] {
            trim    { return [bench::trim $spec] }
            rows    { return [rows::main $spec] }
            psrr    { return [rows::psrr $spec] }
            loop    { return [smallsignal::loop $spec] }
            smallsignal { return [smallsignal::main $spec] }
            default { error [usage] }
        }
    }
    if {[llength $argv] != 2} {
        error [usage]
    }
    lassign $argv step path
    set spec [spec::read $path]
    switch -- $step {
        characterise { characterise::main $spec }
        size         { sizing::main $spec }
        emit         { emit $spec }
        check        { check::main $spec }
        layout       { draw $spec }
        all {
            characterise::main $spec
            sizing::main $spec
            emit $spec
            check::main $spec
            draw $spec
            bench::trim $spec
        }
        default { error [usage] }
    }
}

package provide pirefsizer 0.1
