package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set cases [file join [file dirname [file normalize [info script]]] cases layout]

proc centroid_error {name ratio units} {
    set path [file join $::cases $name]
    if {[catch {::pirefsizer::layout::check_centroid $path $ratio $units} message]} {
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

# Ports of a .mag in port order, each as name, layer and box.
proc ports {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {[regexp {^flabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer llx lly urx ury name]} {
            set label [list $name $layer [list $llx $lly $urx $ury]]
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            lappend found [list $index {*}$label]
        }
    }
    set ordered {}
    foreach port [lsort -integer -index 0 $found] {
        lappend ordered [lrange $port 1 end]
    }
    return $ordered
}

# Runs the generator's own placement check in a child interpreter.
proc plan_error {plan ratio units} {
    set child [interp create]
    try {
        $child eval [list source $::pirefsizer::layout::generator]
        $child eval [list pnp_array::plan_check $plan $ratio $units]
        return accepted
    } on error message {
        return $message
    } finally {
        interp delete $child
    }
}

# Centroids of Q1 and Q2 in grid steps, roles counted, and what lies on the edge.
proc grid_report {ratio units} {
    set grid [::pirefsizer::layout::grid $ratio $units]
    set columns [dict get $grid columns]
    set rows [dict get $grid rows]
    set counts [dict create Q1 0 Q2 0 dummy 0]
    set sums [dict create Q1 {0 0} Q2 {0 0}]
    set report {}
    set reach [dict create]
    dict for {position role} [dict get $grid roles] {
        lassign $position column row
        if {$column < 0 || $row < 0 || $column >= $columns || $row >= $rows} {
            lappend report "$role outside the grid at $position"
        }
        dict incr counts $role
        set edge [expr {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1}]
        if {$edge && $role ne "dummy"} {
            lappend report "$role on the edge at $position"
        }
        if {$role ne "dummy"} {
            lassign [dict get $sums $role] x y
            dict set sums $role [list [expr {$x + $column}] [expr {$y + $row}]]
            dict set reach column_$column 1
            dict set reach row_$row 1
        }
    }
    if {[dict size [dict get $grid roles]] != $columns * $rows} {
        lappend report "[dict size [dict get $grid roles]] positions in a $columns by $rows grid"
    }
    # One ring of dummies: actives reach every inner row and column.
    foreach {axis count} [list column $columns row $rows] {
        for {set index 1} {$index < $count - 1} {incr index} {
            if {![dict exists $reach ${axis}_$index]} {
                lappend report "no active unit in $axis $index"
            }
        }
    }
    if {[dict get $counts Q1] != $ratio * $units || [dict get $counts Q2] != $units} {
        lappend report "counts $counts"
    } else {
        lassign [dict get $sums Q1] x1 y1
        lassign [dict get $sums Q2] x2 y2
        set dx [expr {double($x1) / ($ratio * $units) - double($x2) / $units}]
        set dy [expr {double($y1) / ($ratio * $units) - double($y2) / $units}]
        if {hypot($dx, $dy) > 1e-9} {
            lappend report "centroids ($dx, $dy) steps apart"
        }
    }
    return $report
}

# GOOD ARRAYS
test layout-1.1 {a drawn array of one Q2 unit and K=2 passes} -body {
    ::pirefsizer::layout::check_centroid [file join $cases good_k2.units] 2 1
} -result 0.0

test layout-1.2 {a drawn array of one Q2 unit and K=3, with offsets summing to zero, passes} -body {
    expr {[::pirefsizer::layout::check_centroid [file join $cases good_k3.units] 3 1] < 1e-9}
} -result 1

test layout-1.3 {a centroid 0.004 um off passes} -body {
    expr {[::pirefsizer::layout::check_centroid [file join $cases within_tolerance.units] 2 1] < 0.005}
} -result 1

test layout-1.4 {a drawn array of four Q2 units and K=2 passes} -body {
    expr {[::pirefsizer::layout::check_centroid [file join $cases good_u4_k2.units] 2 4] < 1e-9}
} -result 1

test layout-1.5 {four Q2 units and K=2 with the centroid 0.004 um off pass} -body {
    format %.4f [::pirefsizer::layout::check_centroid [file join $cases within_tolerance_u4_k2.units] 2 4]
} -result 0.0040

# BAD ARRAYS
test layout-2.1 {one Q1 unit a pitch away fails} -body {
    centroid_error shifted.units 2 1
} -match glob -result {*Q1 centroid (17.4300, 14.2100) is 3.2200 um from Q2*}

test layout-2.2 {a centroid 0.006 um off fails} -body {
    centroid_error past_tolerance.units 2 1
} -match glob -result {*is 0.0060 um from Q2*}

test layout-2.3 {one Q1 unit missing fails} -body {
    centroid_error missing_q1.units 2 1
} -match glob -result {*Q1 has 1 units, not 2}

test layout-2.4 {the right file with the wrong ratio fails} -body {
    centroid_error good_k2.units 3 1
} -match glob -result {*Q1 has 2 units, not 3}

test layout-2.5 {two Q2 units where one is expected fail, although their centroid is Q1's} -body {
    centroid_error two_q2.units 2 1
} -match glob -result {*Q2 has 2 units, not 1}

test layout-2.6 {no Q2 fails} -body {
    set path [makeFile "Q1 0 0\nQ1 2 0\ndummy 1 0" no_q2.units]
    ::pirefsizer::layout::check_centroid $path 2 1
} -cleanup {
    removeFile no_q2.units
} -returnCodes error -match glob -result {*Q2 has 0 units, not 1}

test layout-2.7 {four Q2 units and K=2 with the centroid 0.006 um off fail} -body {
    centroid_error past_tolerance_u4_k2.units 2 4
} -match glob -result {*Q1 centroid (20.6560, 17.4300) is 0.0060 um from Q2 (20.6500, 17.4300)}

test layout-2.8 {three Q2 units where four are expected fail} -body {
    centroid_error three_q2.units 2 4
} -match glob -result {*Q2 has 3 units, not 4}

test layout-2.9 {five Q2 units where four are expected fail} -body {
    centroid_error five_q2.units 2 4
} -match glob -result {*Q2 has 5 units, not 4}

test layout-2.10 {an array of four Q2 units checked for one fails} -body {
    centroid_error good_u4_k2.units 2 1
} -match glob -result {*Q2 has 4 units, not 1}

test layout-2.11 {an array of one Q2 unit checked for four fails} -body {
    centroid_error good_k2.units 2 4
} -match glob -result {*Q2 has 1 units, not 4}

test layout-2.12 {four Q2 units with the Q1 count of one fail} -body {
    set path [file join $cases good_u4_k2.units]
    set text [string map {"Q1 10.9900 10.9900\n" ""} [::pirefsizer::contents $path units]]
    ::pirefsizer::layout::check_centroid [makeFile $text seven_q1.units] 2 4
} -cleanup {
    removeFile seven_q1.units
} -returnCodes error -match glob -result {*Q1 has 7 units, not 8}

# BAD FILES
test layout-3.1 {a garbled line fails and names its line} -body {
    centroid_error garbled.units 2 1
} -match glob -result {*line 14: expected a role and two coordinates}

test layout-3.2 {an unknown role fails} -body {
    centroid_error unknown_role.units 2 1
} -match glob -result {*line 12: role 'Q3' is unknown}

test layout-3.3 {a coordinate that is not a number fails} -body {
    set path [makeFile "Q2 0 0\nQ1 -1 zero\nQ1 1 0" text.units]
    ::pirefsizer::layout::check_centroid $path 2 1
} -cleanup {
    removeFile text.units
} -returnCodes error -match glob -result {*line 2: '-1 zero' are not coordinates}

test layout-3.4 {a missing file fails} -body {
    centroid_error no_such.units 2 4
} -match glob -result {*cannot read the file}

test layout-3.5 {an empty file fails} -body {
    centroid_error empty.units 2 4
} -match glob -result {*: no units}

# PLACEMENT PLAN
foreach units {1 2 4} {
    foreach ratio {2 3 4} {
        test layout-4.$units$ratio "U=$units and K=$ratio: centroids coincide, every unit once, one dummy ring" -body {
            grid_report $ratio $units
        } -result {}
    }
}

test layout-4.1 {every ratio from 2 to 8 with 1 to 8 Q2 units has a plan} -body {
    set report {}
    for {set units 1} {$units <= 8} {incr units} {
        for {set ratio 2} {$ratio <= 8} {incr ratio} {
            foreach line [grid_report $ratio $units] {
                lappend report "U=$units K=$ratio: $line"
            }
        }
    }
    set report
} -result {}

test layout-4.2 {a ratio outside 2 to 8 has no plan} -body {
    ::pirefsizer::layout::grid 9
} -returnCodes error -result {no placement for emitter ratio 9}

test layout-4.3 {a Q2 count outside 1 to 8 has no plan} -body {
    list [catch {::pirefsizer::layout::grid 2 0} zero] $zero \
        [catch {::pirefsizer::layout::grid 2 9} nine] $nine \
        [catch {::pirefsizer::layout::grid 2 four} text] $text
} -result {1 {no placement for 0 Q2 units} 1 {no placement for 9 Q2 units} 1 {no placement for four Q2 units}}

test layout-4.4 {the grid of one Q2 unit and K=3 is the 3 by 3 triangle in a ring} -body {
    set grid [::pirefsizer::layout::grid 3 1]
    set active {}
    foreach position [lsort -dictionary [dict keys [dict get $grid roles]]] {
        if {[dict get $grid roles $position] ne "dummy"} {
            lappend active [dict get $grid roles $position] $position
        }
    }
    list [dict get $grid columns] [dict get $grid rows] $active
} -result {5 5 {Q1 {1 3} Q1 {2 1} Q2 {2 2} Q1 {3 2}}}

test layout-4.5 {the default grid is four Q2 units} -body {
    expr {[::pirefsizer::layout::grid 2] eq [::pirefsizer::layout::grid 2 4]}
} -result 1

# PLACEMENT PLAN CHECK
set plan {columns 3 rows 1 roles {{0 0} Q1 {1 0} Q2 {2 0} Q1}}

test layout-4.6 {the plan check accepts a good plan} -body {
    plan_error $plan 2 1
} -result accepted

test layout-4.7 {the plan check refuses Q1 off centre} -body {
    plan_error {columns 3 rows 1 roles {{0 0} Q1 {1 0} Q1 {2 0} Q2}} 2 1
} -result {placement puts the centroids of Q1 and Q2 apart}

test layout-4.8 {the plan check refuses a Q2 count above and below} -body {
    list [plan_error $plan 1 2] \
        [plan_error {columns 3 rows 1 roles {{0 0} Q2 {1 0} Q2 {2 0} Q2}} 0 1]
} -result {{placement has 1 Q2 units, not 2} {placement has 3 Q2 units, not 1}}

test layout-4.9 {the plan check refuses a Q1 count above and below} -body {
    list [plan_error $plan 3 1] [plan_error $plan 1 1]
} -result {{placement has 2 Q1 units, not 3} {placement has 2 Q1 units, not 1}}

test layout-4.10 {the plan check refuses a missing position and an unknown role} -body {
    list [plan_error {columns 3 rows 1 roles {{0 0} Q1 {1 0} Q2}} 2 1] \
        [plan_error {columns 3 rows 1 roles {{0 0} Q1 {1 0} Q2 {2 0} Q3}} 2 1]
} -result {{placement fills 2 of 3 positions} {placement has a unit with role 'Q3'}}

# MAGIC
# Runs the generator on the default array, an odd ratio, and one Q2 unit with
# an odd ratio. A missing magic fails here.
foreach {units ratio dummies} {4 2 18 4 3 20 1 3 21} {
    test layout-5.$units$ratio "magic draws a U=$units K=$ratio array that passes the check, ports at the edge" -setup {
        set here [pwd]
        set folder [scratch layout_u${units}k$ratio]
        cd $folder
    } -body {
        set gds [::pirefsizer::layout::main [list block vref kit sky130A emitter_ratio $ratio] $units]
        set positions [file join $folder build vref layout pnp_array.units]
        set mag [file join $folder build vref pnp_array.mag]
        set grid [::pirefsizer::layout::grid $ratio $units]
        set right [expr {round((2.4 + ([dict get $grid columns] - 1) * 6.44 + 6.70) * 200)}]
        set edges {}
        foreach port [ports $mag] {
            lassign $port name layer box
            lassign $box llx lly urx ury
            set sides {}
            foreach {side touches} [list left [expr {$llx == 0}] bottom [expr {$lly == 0}] \
                    right [expr {$urx == $right}]] {
                if {$touches} {
                    lappend sides $side
                }
            }
            lappend edges $name $layer $sides
        }
        list [expr {[file size $gds] > 0}] [file exists $mag] \
            [expr {[::pirefsizer::layout::check_centroid $positions $ratio $units] <= 0.005}] \
            [count_roles $positions] $edges
    } -cleanup {
        cd $here
        file delete -force $folder
    } -result [list 1 1 1 [list Q1 [expr {$ratio * $units}] Q2 $units dummy $dummies] \
        {E1 metal2 left E2 metal2 right VB metal2 bottom VSS metal1 {left bottom}}]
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

test layout-5.6 {a Q2 count of zero stops the magic run} -setup {
    set here [pwd]
    set folder [scratch layout_zero]
    cd $folder
} -body {
    ::pirefsizer::layout::main {block vref kit sky130A emitter_ratio 2} 0
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic failed on pnp_array (Q2 units must be an integer from 1 to 8, not '0'), see *magic.log}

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
