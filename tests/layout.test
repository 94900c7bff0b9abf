package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set cases [file join [file dirname [file normalize [info script]]] cases layout]

proc centroid_error {name ratio} {
    set path [file join $::cases $name]
    if {[catch {::pirefsizer::layout::check_centroid $path $ratio} message]} {
        return $message
    }
    return "passed at $message um"
}

proc scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base pirefsizer-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc count_roles {path} {
    set counts [dict create Q1 0 Q2 0 dummy 0]
    foreach unit [::pirefsizer::layout::read_units $path] {
        dict incr counts [lindex $unit 0]
    }
    return $counts
}

# GOOD ARRAYS
test layout-1.1 {a drawn K=2 array passes} -body {
    ::pirefsizer::layout::check_centroid [file join $cases good_k2.units] 2
} -result 0.0

test layout-1.2 {a drawn K=3 array, with offsets summing to zero, passes} -body {
    expr {[::pirefsizer::layout::check_centroid [file join $cases good_k3.units] 3] < 1e-9}
} -result 1

test layout-1.3 {a centroid 0.004 um off passes} -body {
    expr {[::pirefsizer::layout::check_centroid [file join $cases within_tolerance.units] 2] < 0.005}
} -result 1

# BAD ARRAYS
test layout-2.1 {one Q1 unit a pitch away fails} -body {
    centroid_error shifted.units 2
} -match glob -result {*Q1 centroid (17.4300, 14.2100) is 3.2200 um from Q2*}

test layout-2.2 {a centroid 0.006 um off fails} -body {
    centroid_error past_tolerance.units 2
} -match glob -result {*is 0.0060 um from Q2*}

test layout-2.3 {one Q1 unit missing fails} -body {
    centroid_error missing_q1.units 2
} -match glob -result {*Q1 has 1 units, not 2}

test layout-2.4 {the right file with the wrong ratio fails} -body {
    centroid_error good_k2.units 3
} -match glob -result {*Q1 has 2 units, not 3}

test layout-2.5 {two Q2 units fail, although their centroid is Q1's} -body {
    centroid_error two_q2.units 2
} -match glob -result {*Q2 has 2 units, not 1}

test layout-2.6 {no Q2 fails} -body {
    set path [makeFile "Q1 0 0\nQ1 2 0\ndummy 1 0" no_q2.units]
    ::pirefsizer::layout::check_centroid $path 2
} -cleanup {
    removeFile no_q2.units
} -returnCodes error -match glob -result {*Q2 has 0 units, not 1}

# BAD FILES
test layout-3.1 {a garbled line fails and names its line} -body {
    centroid_error garbled.units 2
} -match glob -result {*line 14: expected a role and two coordinates}

test layout-3.2 {an unknown role fails} -body {
    centroid_error unknown_role.units 2
} -match glob -result {*line 12: role 'Q3' is unknown}

test layout-3.3 {a coordinate that is not a number fails} -body {
    set path [makeFile "Q2 0 0\nQ1 -1 zero\nQ1 1 0" text.units]
    ::pirefsizer::layout::check_centroid $path 2
} -cleanup {
    removeFile text.units
} -returnCodes error -match glob -result {*line 2: '-1 zero' are not coordinates}

test layout-3.4 {a missing file fails} -body {
    centroid_error no_such.units 2
} -match glob -result {*cannot read the file}

test layout-3.5 {an empty file fails} -body {
    centroid_error empty.units 2
} -match glob -result {*: no units}

# PLACEMENT PLAN
test layout-4.1 {every ratio has a plan with Q2 at the centre of a dummy ring} -body {
    set report {}
    for {set ratio 2} {$ratio <= 8} {incr ratio} {
        set grid [::pirefsizer::layout::grid $ratio]
        set columns [dict get $grid columns]
        set rows [dict get $grid rows]
        set counts [dict create Q1 0 Q2 0 dummy 0]
        dict for {position role} [dict get $grid roles] {
            lassign $position column row
            dict incr counts $role
            set edge [expr {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1}]
            if {$edge && $role ne "dummy"} {
                lappend report "$ratio: $role on the edge"
            }
            if {$role eq "Q2" && ($column * 2 + 1 != $columns || $row * 2 + 1 != $rows)} {
                lappend report "$ratio: Q2 off centre"
            }
        }
        if {[dict get $counts Q1] != $ratio || [dict get $counts Q2] != 1} {
            lappend report "$ratio: $counts"
        }
    }
    set report
} -result {}

test layout-4.2 {a ratio outside 2 to 8 has no plan} -body {
    ::pirefsizer::layout::grid 9
} -returnCodes error -result {no placement for emitter ratio 9}

# MAGIC
# Runs the generator for an even and an odd ratio. A missing magic fails here.
foreach {ratio dummies} {2 12 3 21} {
    test layout-5.$ratio "magic draws a K=$ratio array that passes the check" -setup {
        set here [pwd]
        set folder [scratch layout_k$ratio]
        cd $folder
    } -body {
        set gds [::pirefsizer::layout::main [list block vref kit sky130A emitter_ratio $ratio]]
        set units [file join $folder build vref layout pnp_array.units]
        list [expr {[file size $gds] > 0}] \
            [file exists [file join $folder build vref pnp_array.mag]] \
            [expr {[::pirefsizer::layout::check_centroid $units $ratio] <= 0.005}] \
            [count_roles $units]
    } -cleanup {
        cd $here
        file delete -force $folder
    } -result [list 1 1 1 [list Q1 $ratio Q2 1 dummy $dummies]]
}

test layout-5.4 {a magic run that fails is an error} -setup {
    set here [pwd]
    set folder [scratch layout_bad]
    cd $folder
} -body {
    ::pirefsizer::layout::main {block vref kit sky130A emitter_ratio 9}
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic failed on pnp_array (emitter ratio must be an integer from 2 to 8, not '9'), see *magic.log}

test layout-5.5 {a magic that writes no GDS is an error} -setup {
    set here [pwd]
    set folder [scratch layout_silent]
    set bin [file join $folder bin]
    file mkdir $bin
    set channel [open [file join $bin magic] w]
    puts $channel "#!/bin/sh\nexit 0"
    close $channel
    file attributes [file join $bin magic] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    cd $folder
} -body {
    ::pirefsizer::layout::main {block vref kit sky130A emitter_ratio 2}
} -cleanup {
    set ::env(PATH) $path
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic wrote no GDS for pnp_array, see *magic.log}

cleanupTests
