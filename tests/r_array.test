package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set cases [file join [file dirname [file normalize [info script]]] cases r_array]

proc strings {r1 r3 bits} {
    set strings [list [list name R1 top T bottom E1 units $r1] \
        [list name R3 top VREF bottom N$bits units $r3]]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend strings [list name S$bit top N[expr {$bit + 1}] \
            bottom [expr {$bit == 0 ? "E3" : "N$bit"}] units [expr {1 << $bit}]]
    }
    return $strings
}

proc parameters {r1 r3 bits {width 1.41} {length 21.8}} {
    return [list name r_array width $width length $length strings [strings $r1 $r3 $bits]]
}

# The sizing's unit: 0.69 x 8.725 um.
proc narrow {r1 r3 bits} {
    return [parameters $r1 $r3 $bits 0.69 8.725]
}

# The small array of the case files: R1 4, R3 10, two trim bits.
set small [parameters 4 10 2]

proc scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base pirefsizer-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plan_error {parameters} {
    if {[catch {::pirefsizer::r_array::plan $parameters} message]} {
        return $message
    }
    return accepted
}

proc route {parameters} {
    set full [::pirefsizer::r_array::parameters $parameters]
    set plan [::pirefsizer::r_array::generator plan $full]
    return [::pirefsizer::r_array::generator route $full $plan]
}

# Centroids in um of each role, from the unit origins that Magic is given.
proc centroids {parameters} {
    set route [route $parameters]
    set sums [dict create]
    foreach unit [dict get $route units] {
        lassign $unit name role column row
        set x [expr {[lindex [dict get $route column_x] $column] + 0.705}]
        set y [expr {[lindex [dict get $route row_y] $row] + 12.98}]
        if {![dict exists $sums $role]} {
            dict set sums $role {0 0.0 0.0}
        }
        lassign [dict get $sums $role] count sum_x sum_y
        dict set sums $role [list [incr count] [expr {$sum_x + $x}] [expr {$sum_y + $y}]]
    }
    set result [dict create]
    dict for {role sum} $sums {
        lassign $sum count sum_x sum_y
        dict set result $role [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
    return $result
}

proc centroid_error {name} {
    set path [file join $::cases $name]
    set expected [::pirefsizer::r_array::expected [::pirefsizer::r_array::plan $::small]]
    if {[catch {::pirefsizer::r_array::check_centroid $path $expected} message]} {
        return $message
    }
    return "passed at $message"
}

proc netlist_error {text} {
    set path [makeFile $text check.spice]
    try {
        return "accepted [::pirefsizer::r_array::check_netlist $path $::small]"
    } on error message {
        return $message
    } finally {
        removeFile check.spice
    }
}

# PLACEMENT PLAN
# Counts with both strings even, both odd and one odd, for five and six bits.
# The checks run in procedures, so that no variable is left behind for
# the test files that follow.
set counts {16 232 5  17 231 5  17 232 5  16 231 5  15 255 6  22 260 6  4 10 2  3 7 2  4 9 2  2 5 1}

proc centroid_report {counts} {
    set report {}
    foreach {r1 r3 bits} $counts {
        set centroids [centroids [parameters $r1 $r3 $bits]]
        lassign [dict get $centroids R1] x1 y1
        lassign [dict get $centroids R3] x3 y3
        if {abs($x1 - $x3) > 1e-9 || abs($y1 - $y3) > 1e-9} {
            lappend report "$r1 $r3 $bits: R1 ($x1, $y1), R3 ($x3, $y3)"
        }
    }
    return $report
}

proc placement_report {counts} {
    set report {}
    foreach {r1 r3 bits} $counts {
        set plan [::pirefsizer::r_array::plan [parameters $r1 $r3 $bits]]
        set names [lmap unit [dict get $plan units] {lindex $unit 0}]
        set spots [lmap unit [dict get $plan units] {lrange $unit 2 3}]
        set expected [::pirefsizer::r_array::expected $plan]
        set segments 0
        dict for {role count} $expected {
            if {[string match S* $role]} {
                incr segments $count
            }
        }
        if {[llength [lsort -unique $names]] != [llength $names]
                || [llength [lsort -unique $spots]] != [llength $spots]
                || [llength $spots] != [dict get $plan columns] * [dict get $plan rows]
                || [dict get $expected R1] != $r1 || [dict get $expected R3] != $r3
                || $segments != (1 << $bits) - 1} {
            lappend report "$r1 $r3 $bits: $expected"
        }
    }
    return $report
}

proc row_end_report {counts} {
    set report {}
    foreach {r1 r3 bits} $counts {
        set plan [::pirefsizer::r_array::plan [parameters $r1 $r3 $bits]]
        set last [expr {[dict get $plan columns] - 1}]
        for {set row 0} {$row < [dict get $plan rows]} {incr row} {
            foreach column [list 0 $last] {
                if {[dict get $plan roles [list $column $row]] ne "dummy"} {
                    lappend report "$r1 $r3 $bits: row $row column $column"
                }
            }
        }
    }
    return $report
}

# Tracks of one gap that share a track must keep the metal2 spacing, and
# every port must reach a cell edge.
proc track_report {counts {width 1.41} {length 21.8}} {
    set space [dict get [::pirefsizer::r_array::generator defaults] track_space]
    set report {}
    foreach {r1 r3 bits} $counts {
        set route [route [parameters $r1 $r3 $bits $width $length]]
        set tracks [dict create]
        foreach wire [dict get $route wires] {
            lassign $wire name gap low high bottom
            dict lappend tracks [list $gap $bottom] [list $low $high $name]
        }
        dict for {key list} $tracks {
            set end -1.0
            foreach segment [lsort -real -index 0 $list] {
                lassign $segment low high name
                if {$low < $end + $space - 1e-9} {
                    lappend report "$r1 $r3 $bits: $name in gap $key"
                }
                set end $high
            }
        }
        lassign [dict get $route extent] left bottom right top
        foreach port [::pirefsizer::r_array::generator ports \
                [::pirefsizer::r_array::parameters [parameters $r1 $r3 $bits $width $length]]] {
            if {$port eq "VSS"} {
                continue
            }
            set edge 0
            foreach wire [dict get $route wires] {
                lassign $wire name gap low high
                if {$name eq $port && ($low == 0 || $high == $right)} {
                    set edge 1
                }
            }
            if {!$edge} {
                lappend report "$r1 $r3 $bits: $port reaches no edge"
            }
        }
    }
    return $report
}

# Metal2 tracks of different nets, and metal1 fingers against the fingers,
# straps and kit pads of other nets, must keep the metal spacing.
proc apart {first second space} {
    lassign $first low_x low_y high_x high_y
    lassign $second other_low_x other_low_y other_high_x other_high_y
    return [expr {$other_low_x >= $high_x + $space - 1e-9 || $low_x >= $other_high_x + $space - 1e-9
        || $other_low_y >= $high_y + $space - 1e-9 || $low_y >= $other_high_y + $space - 1e-9}]
}

proc clash {report layer boxes others} {
    foreach first $boxes {
        lassign $first name box
        foreach second $others {
            lassign $second other_name other_box
            if {$name ne $other_name && ![apart $box $other_box 0.14]} {
                lappend report "$layer $name $box and $other_name $other_box"
            }
        }
    }
    return $report
}

proc metal_report {parameters} {
    set full [::pirefsizer::r_array::parameters $parameters]
    set route [route $parameters]
    set width [dict get $full width]
    set height [::pirefsizer::r_array::generator unit_height $full]
    lassign [::pirefsizer::r_array::generator kit $full pad] inset far
    set side [::pirefsizer::r_array::generator kit $full inset]
    set column_x [dict get $route column_x]
    set row_y [dict get $route row_y]
    set finger [dict get $route finger]

    set wires {}
    foreach wire [dict get $route wires] {
        lassign $wire name gap low high bottom top
        lappend wires [list $name [list $low $bottom $high $top]]
    }
    set pads [dict create]
    foreach unit [dict get $route units] {
        lassign $unit name role column row top bottom
        set x [lindex $column_x $column]
        set y [lindex $row_y $row]
        dict lappend pads $row [list $top [list [expr {$x + $side}] [expr {$y + $height - $far}] \
            [expr {$x + $width - $side}] [expr {$y + $height - $inset}]]]
        dict lappend pads $row [list $bottom [list [expr {$x + $side}] [expr {$y + $inset}] \
            [expr {$x + $width - $side}] [expr {$y + $far}]]]
    }
    set pad [expr {$width / 2.0 - 0.1}]
    foreach strap [dict get $route straps] {
        lassign $strap name first second
        lassign $first column_a row end
        set column_b [lindex $second 0]
        set y [lindex $row_y $row]
        set low [expr {$end eq "top" ? $y + $height - 1.6 : $y + 0.6}]
        dict lappend pads $row [list $name [list \
            [expr {[lindex $column_x [expr {min($column_a, $column_b)}]] + $width / 2.0 - $pad}] $low \
            [expr {[lindex $column_x [expr {max($column_a, $column_b)}]] + $width / 2.0 + $pad}] \
            [expr {$low + 1.0}]]]
    }
    set fingers [dict create]
    foreach item [dict get $route fingers] {
        lassign $item name gap row end x
        set reached [expr {$end eq "top" ? "below" : "above"}]
        set centre [expr {[dict get $route nets $name track [list $gap $reached]] + 0.13}]
        set y [lindex $row_y $row]
        set anchor [expr {$end eq "top" ? $y + $height - 0.5 : $y + 0.5}]
        dict lappend fingers $row [list $name [list [expr {$x - $finger / 2.0}] \
            [expr {min($anchor, $centre - 0.16)}] [expr {$x + $finger / 2.0}] [expr {max($anchor, $centre + 0.16)}]]]
    }

    set report {}
    for {set index 0} {$index < [llength $wires]} {incr index} {
        set report [clash $report m2 [lrange $wires $index $index] [lrange $wires [expr {$index + 1}] end]]
    }
    dict for {row list} $fingers {
        for {set index 0} {$index < [llength $list]} {incr index} {
            set report [clash $report m1 [lrange $list $index $index] [lrange $list [expr {$index + 1}] end]]
        }
        foreach other [list [expr {$row - 1}] $row [expr {$row + 1}]] {
            if {[dict exists $fingers $other] && $other > $row} {
                set report [clash $report m1 $list [dict get $fingers $other]]
            }
            if {[dict exists $pads $other]} {
                set report [clash $report m1 $list [dict get $pads $other]]
            }
        }
    }
    return $report
}

proc route_figures {parameters} {
    set route [route $parameters]
    set plan [::pirefsizer::r_array::plan $parameters]
    return [list [dict get $plan columns] [dict get $plan rows] [dict get $route heights] \
        [lrange [dict get $route extent] 2 3]]
}

proc exits {parameters} {
    set route [route $parameters]
    set result {}
    foreach name {N6 N5 N4 N3 N2 N1} {
        lappend result $name [dict get $route nets $name side]
    }
    return $result
}

proc stacked {segments {heads 5}} {
    return [::pirefsizer::r_array::generator stack $segments 0.14 $heads]
}

proc trim_rows {parameters} {
    set plan [::pirefsizer::r_array::plan $parameters]
    set rows [lsort -unique [lmap position [dict get $plan trim] {lindex $position 1}]]
    return [list [dict get $plan rows] [dict get $plan columns] $rows \
        [dict get $plan roles [lindex [dict get $plan trim] 0]] \
        [dict get $plan roles [lindex [dict get $plan trim] end]]]
}

proc centre_role {parameters} {
    set plan [::pirefsizer::r_array::plan $parameters]
    return [dict get $plan roles [dict get $plan centre]]
}

test r_array-1.1 {R1 and R3 centroids coincide for every mix of odd and even counts} -body {
    centroid_report $counts
} -result {}

test r_array-1.2 {every unit is placed once and every position holds one unit} -body {
    placement_report $counts
} -result {}

test r_array-1.3 {every row has a dummy at both ends} -body {
    row_end_report $counts
} -result {}

test r_array-1.4 {the example counts give a 5-row array with the trim run on the middle row} -body {
    trim_rows [parameters 16 232 5]
} -result {5 59 2 S4 S0}

test r_array-1.5 {an odd R1 beside an even R3 takes the centre} -body {
    centre_role [parameters 17 232 5]
} -result R1

test r_array-1.6 {an odd R3 beside an even R1 takes the centre} -body {
    centre_role [parameters 16 231 5]
} -result R3

test r_array-1.7 {the routing plan keeps its tracks apart and brings every port out} -body {
    track_report $counts
} -result {}

test r_array-1.8 {the routing plan at 0.69 um keeps its tracks apart and brings every port out} -body {
    track_report $counts 0.69 8.725
} -result {}

test r_array-1.9 {tracks and fingers of different nets keep the metal spacing at 0.69 and 1.41 um} -body {
    concat [metal_report [narrow 20 278 6]] [metal_report [narrow 20 293 6]] \
        [metal_report [narrow 3 7 2]] [metal_report [parameters 22 260 6]] \
        [metal_report [dict merge [narrow 20 278 6] {track_space 0.9}]] \
        [metal_report [dict merge [narrow 17 231 5] {track_space 2.0}]]
} -result {}

test r_array-1.10 {the sizing's array at 0.69 um is 5 rows of 75 with no open track} -body {
    route_figures [narrow 20 278 6]
} -result {75 5 {0.480 0.210 0.210 0.210 0.210 0.480} {70.290 67.070}}

test r_array-1.11 {R3 of 293 fixed units widens the array to 79 columns} -body {
    route_figures [narrow 20 293 6]
} -result {79 5 {0.480 0.210 0.210 0.210 0.210 0.480} {73.890 67.070}}

test r_array-1.12 {a gap with an open track is at least 1.24 um, so the rows keep their own urpm} -body {
    list [lindex [route_figures [dict merge [narrow 20 278 6] {track_space 0.34}]] 2] \
        [lindex [route_figures [dict merge [narrow 20 278 6] {track_space 0.9}]] 2]
} -result {{0.480 0.210 1.240 1.240 0.210 0.480} {0.480 0.210 3.100 3.100 0.210 0.480}}

test r_array-1.13 {N5 leaves by the right edge, so the trim ports fit the tracks over the heads} -body {
    exits [narrow 20 278 6]
} -result {N6 right N5 right N4 left N3 left N2 left N1 left}

test r_array-1.14 {a unit is as tall as the kit draws it, a length on an odd grid step 0.005 um more} -body {
    lmap length {8.72 8.725 8.73 21.8} {
        ::pirefsizer::r_array::generator unit_height [list length $length]
    }
} -result {12.880 12.890 12.890 25.960}

test r_array-1.15 {fingers are 0.4 um at 1.41 um and the via's 0.26 um at 0.69 um} -body {
    list [dict get [route [parameters 4 10 2]] finger] [dict get [route [narrow 4 10 2]] finger]
} -result {0.4 0.26}

# TRACK STACK
test r_array-1.16 {five segments over one place take the five tracks over the heads, a sixth an open track} -body {
    stacked {{a 0 1 below} {b 0 1 below} {c 0 1 below} {d 0 1 below} {e 0 1 below} {f 0.5 1 below}}
} -result {1 {{a below} {below 0} {b below} {below 1} {c below} {below 2} {d below} {below 3} {e below} {below 4} {f below} {open 0}}}

test r_array-1.17 {segments one space apart share a track, 0.005 um closer they do not} -body {
    list [stacked {{a 0 1 above} {b 1.14 2 above}}] [stacked {{a 0 1 above} {b 1.135 2 above}}]
} -result {{0 {{a above} {above 0} {b above} {above 0}}} {0 {{a above} {above 0} {b above} {above 1}}}}

test r_array-1.18 {each row's segments take their own band, in either order} -body {
    list [stacked {{a 0 1 below} {b 0 1 above}}] [stacked {{b 0 1 above} {a 0 1 below}}]
} -result {{0 {{a below} {below 0} {b above} {above 0}}} {0 {{b above} {above 0} {a below} {below 0}}}}

test r_array-1.19 {with no track over the heads every segment takes an open track} -body {
    stacked {{a 0 1 below} {b 0 1 above} {c 2 3 below}} 0
} -result {2 {{a below} {open 0} {b above} {open 1} {c below} {open 0}}}

test r_array-1.20 {a segment on neither side of its gap fails} -body {
    stacked {{a 0 1 below} {b 0 1 both}}
} -returnCodes error -result {track segment b lies on side 'both', not below or above}

# BAD PARAMETERS
test r_array-2.1 {R1 of one unit beside an odd R3 cannot be placed symmetrically} -body {
    plan_error [parameters 1 231 5]
} -result {strings: R1 has 1 unit and the other string an odd count, so R1 cannot be placed symmetrically}

test r_array-2.2 {R3 of one unit beside an odd R1 cannot be placed symmetrically} -body {
    plan_error [parameters 17 1 5]
} -result {strings: R3 has 1 unit and the other string an odd count, so R3 cannot be placed symmetrically}

test r_array-2.3 {a string with no units fails} -body {
    plan_error [parameters 16 0 5]
} -result {strings: R3 has units '0', not a positive integer}

proc replaced {index entry} {
    set parameters [parameters 16 232 5]
    dict set parameters strings [lreplace [dict get $parameters strings] $index $index $entry]
    return $parameters
}

test r_array-2.4 {a string without its unit count fails naming the key} -body {
    plan_error [replaced 1 {name R3 top VREF bottom N5}]
} -result {strings: entry 2 has no key 'units'}

test r_array-2.5 {a missing parameter fails naming the key} -body {
    plan_error [dict remove [parameters 16 232 5] length]
} -result {parameter 'length' is missing}

test r_array-2.6 {an unknown parameter fails naming the key} -body {
    plan_error [dict merge [parameters 16 232 5] {lenght 21.8}]
} -result {parameter 'lenght' is unknown}

test r_array-2.7 {a width with no room for two fingers fails} -body {
    plan_error [dict merge [parameters 16 232 5] {width 0.35}]
} -result {width 0.35 um has a pitch of 0.56 um, too narrow for two fingers of 0.26 um}

test r_array-2.8 {a length off the grid fails} -body {
    plan_error [dict merge [parameters 16 232 5] {length 21.802}]
} -result {length 21.802 um is off the 0.005 um grid}

test r_array-2.9 {a length just past the longest unit fails} -body {
    plan_error [dict merge [parameters 16 232 5] {length 200.005}]
} -result {length '200.005' is not a number from 5 to 200 um}

test r_array-2.10 {a segment that is not a power of two fails} -body {
    plan_error [replaced 4 {name S2 top N3 bottom N2 units 3}]
} -result {strings: S2 has 3 units, not 4}

test r_array-2.11 {R3 that stops short of the trim run fails} -body {
    plan_error [replaced 1 {name R3 top VREF bottom N4 units 232}]
} -result {strings: R3 runs to N4, not to N5}

test r_array-2.12 {seven trim bits do not fit the middle row} -body {
    plan_error [parameters 16 232 7]
} -result {strings: 7 trim segments, not 1 to 6}

test r_array-2.13 {strings that are not a list fail} -body {
    plan_error [dict merge [parameters 16 232 5] {strings "\{"}]
} -result {strings: not a list of strings}

test r_array-2.14 {two odd strings too small to surround the trim run fail} -body {
    plan_error [parameters 13 3 4]
} -result {strings: R1 and R3 have too few units (13 and 3) to fill the rows around a trim run of 15}

test r_array-2.15 {a length snapped by arithmetic reaches the schematic as written on the grid} -body {
    set text [::pirefsizer::r_array::text [dict merge $small {length 21.799999999999997}]]
    list [regexp -all {\nL=21.8\n} $text] [regexp -all {21\.79} $text]
} -cleanup {
    unset -nocomplain text
} -result {27 0}

test r_array-2.16 {a width that the kit does not draw fails} -body {
    plan_error [dict merge [parameters 16 232 5] {width 1.2}]
} -result {width '1.2' is not one of 0.35, 0.69, 1.41, 2.85, 5.73 um}

test r_array-2.17 {a track or jumper narrower than via1 fails, one as wide passes} -body {
    list [plan_error [dict merge [narrow 16 232 5] {track_width 0.255}]] \
        [plan_error [dict merge [narrow 16 232 5] {slot_width 0.255}]] \
        [plan_error [dict merge [narrow 16 232 5] {track_width 0.26 slot_width 0.26}]] \
        [plan_error [dict merge [narrow 16 232 5] {track_width wide}]]
} -result {{track_width 0.255 um is narrower than via1 (0.26 um)} {slot_width 0.255 um is narrower than via1 (0.26 um)} accepted {track_width 'wide' is not a positive number}}

test r_array-2.18 {a finger_width that fills the pitch with its spaces is drawn, 0.005 um more falls back to the via} -body {
    list [dict get [route [dict merge [parameters 4 10 2] {finger_width 0.67}]] finger] \
        [dict get [route [dict merge [parameters 4 10 2] {finger_width 0.675}]] finger]
} -result {0.67 0.26}

test r_array-2.19 {a gap_least between 0.4 and 1.24 um, where urpm leaves notches, fails} -body {
    lmap least {0.4 0.405 1.235 1.24} {
        plan_error [dict merge [narrow 16 232 5] [list gap_least $least]]
    }
} -result {accepted {gap_least 0.405 um lies between 0.4 and 1.24 um, where the rows' urpm leave notches at the row ends} {gap_least 1.235 um lies between 0.4 and 1.24 um, where the rows' urpm leave notches at the row ends} accepted}

# CENTROID CHECK
test r_array-3.1 {the drawn small array passes} -body {
    centroid_error good.positions
} -result {passed at dx 0.0000 dy 0.0000 segments {S1 0.810 S0 1.620}}

test r_array-3.2 {R3 0.004 um off in x and y passes} -body {
    centroid_error within.positions
} -match glob -result {passed at dx 0.0040 dy -0.0040 *}

test r_array-3.3 {R3 one grid step off passes} -body {
    centroid_error one_step.positions
} -match glob -result {passed at dx -0.0050 dy 0.0000 *}

foreach {number name shift} {4 past_right.positions {0.0060, 0.0000} 5 past_left.positions {-0.0060, 0.0000}
        6 past_up.positions {0.0000, 0.0060} 7 past_down.positions {0.0000, -0.0060}
        8 past_r1.positions {-0.0060, 0.0000}} {
    test r_array-3.$number "a centroid 0.006 um off fails ($name)" -body {
        centroid_error $name
    } -match glob -result "*: R3 centroid * is ($shift) um from R1's *"
}

test r_array-3.9 {a missing file fails} -body {
    centroid_error no_such.positions
} -match glob -result {*no_such.positions: cannot read the file}

test r_array-3.10 {an empty file fails} -body {
    centroid_error empty.positions
} -match glob -result {*: no units}

test r_array-3.11 {a line with one coordinate fails and names its line} -body {
    centroid_error garbled.positions
} -match glob -result {*line 12: expected a role and two coordinates}

test r_array-3.12 {an unknown role fails} -body {
    centroid_error unknown_role.positions
} -match glob -result {*line 17: role 'R2' is unknown}

test r_array-3.13 {a coordinate that is not a number fails} -body {
    centroid_error text.positions
} -match glob -result {*line 4: '5.1250 fifteen' are not coordinates}

test r_array-3.14 {one R1 unit missing fails} -body {
    centroid_error missing_r1.positions
} -match glob -result {*: R1 has 3 units, not 4}

test r_array-3.15 {a segment unit too many fails} -body {
    centroid_error extra_s1.positions
} -match glob -result {*: S1 has 3 units, not 2}

# NETLIST CHECK
set good [contents [file join $cases good.spice]]

test r_array-4.1 {the small array's netlist passes} -body {
    netlist_error $good
} -result {accepted 17}

test r_array-4.2 {one unit missing fails} -body {
    netlist_error [regsub -line {^XR3_4 .*\n} $good {}]
} -match glob -result {*: 16 units, not 17}

test r_array-4.3 {ports in another order fail} -body {
    netlist_error [string map {"T E1 VREF N2 N1 E3 VSS" "T E1 VREF N1 N2 E3 VSS"} $good]
} -match glob -result {*: no subcircuit r_array with ports T E1 VREF N2 N1 E3 VSS}

test r_array-4.4 {a unit of the wrong length fails} -body {
    netlist_error [regsub -line {^(XR3_5 .* L=)21.8} $good {\121.9}]
} -match glob -result {*: unit XR3_5 has L=21.9, not 21.8}

test r_array-4.5 {a unit of the wrong width fails} -body {
    netlist_error [regsub -line {^(XS0_1 .* W=)1.41} $good {\12.85}]
} -match glob -result {*: unit XS0_1 has W=2.85, not 1.41}

test r_array-4.6 {a missing symbol fails} -body {
    netlist_error [regsub -line {^XR1_2 .*$} $good {*  R1_2 -  res_xhigh_po  IS MISSING !!!!}]
} -match glob -result {*: the symbol of R1_2 is missing}

test r_array-4.7 {a segment that ends on the wrong node fails} -body {
    netlist_error [string map {"XS1_2 S1_1 N1 " "XS1_2 S1_1 E3 "} $good]
} -match glob -result {*: string S1 runs 2 units to E3, not 2 to N1}

test r_array-4.8 {a dummy missing fails} -body {
    netlist_error [regsub -line {^Xdummy_3 .*\n} $good {}]
} -match glob -result {*: 9 dummies, not 10}

test r_array-4.9 {a body off VSS fails} -body {
    netlist_error [regsub -line {^(XR1_3 \S+ \S+) VSS} $good {\1 E1}]
} -match glob -result {*: unit XR1_3 has its body on E1, not VSS}

test r_array-4.10 {a line that is no resistor unit fails} -body {
    netlist_error [string map {"XR1_1 R1_1 T VSS sky130_fd_pr__res_xhigh_po" "XR1_1 R1_1 T VSS sky130_fd_pr__res_high_po"} $good]
} -match glob -result {*: 'XR1_1 R1_1 T VSS sky130_fd_pr__res_high_po W=1.41 L=21.8 mult=1 m=1' is not a sky130_fd_pr__res_xhigh_po unit}

test r_array-4.11 {a missing netlist fails} -body {
    ::pirefsizer::r_array::check_netlist [file join $cases no_such.spice] $small
} -returnCodes error -match glob -result {netlist *no_such.spice: cannot read the file}

# SCHEMATIC AND LAYOUT
# One run of xschem and Magic on an array with an odd R3, so that R3 takes
# the centre and the trim run opens around it. A missing tool fails here.
proc build_small {folder {parameters {}}} {
    set spec {block vref kit sky130A}
    if {$parameters eq {}} {
        set parameters [parameters 4 9 2]
    }
    set netlist [::pirefsizer::r_array::schematic $spec $parameters]
    set gds [::pirefsizer::r_array::layout $spec $parameters]
    set positions [file join $folder build vref layout r_array.positions]
    set expected [::pirefsizer::r_array::expected [::pirefsizer::r_array::plan $parameters]]
    set text [contents [file join $folder build vref r_array.sch]]
    return [list [file tail $netlist] [expr {[file size $gds] > 0}] \
        [file exists [file join $folder build vref r_array.mag]] \
        [dict get [::pirefsizer::r_array::check_centroid $positions $expected] dx] \
        [regexp {\nT \{Generated by pirefsizer[^\n]*\}} $text] \
        [regexp -all {devices/iopin.sym} $text] [regexp -all {res_xhigh_po.sym} $text]]
}

test r_array-5.1 {the tool builds the schematic and the layout of a small array} -setup {
    set here [pwd]
    set folder [scratch r_array]
    cd $folder
} -body {
    build_small $folder
} -cleanup {
    cd $here
    file delete -force $folder
} -result {r_array.spice 1 1 0.0000 1 7 27}

test r_array-5.2 {a placement that fails inside Magic is an error with its reason} -setup {
    set here [pwd]
    set folder [scratch r_array_bad]
    cd $folder
} -body {
    ::pirefsizer::r_array::layout {block vref kit sky130A} [parameters 1 231 5]
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic failed on r_array (strings: R1 has 1 unit and the other string an odd count, so R1 cannot be placed symmetrically), see *r_array.magic.log}

test r_array-5.3 {a magic that writes no GDS is an error} -setup {
    set here [pwd]
    set folder [scratch r_array_silent]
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
    ::pirefsizer::r_array::layout {block vref kit sky130A} $small
} -cleanup {
    set ::env(PATH) $path
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic wrote no GDS for r_array, see *r_array.magic.log}

test r_array-5.4 {a magic that fails is an error with its reason} -setup {
    set here [pwd]
    set folder [scratch r_array_failing]
    set bin [file join $folder bin]
    file mkdir $bin
    set channel [open [file join $bin magic] w]
    puts $channel "#!/bin/sh\necho 'r_array: no such layer'\nexit 1"
    close $channel
    file attributes [file join $bin magic] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    cd $folder
} -body {
    ::pirefsizer::r_array::layout {block vref kit sky130A} $small
} -cleanup {
    set ::env(PATH) $path
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic failed on r_array (no such layer), see *r_array.magic.log}

test r_array-5.5 {the tool builds a small array of 0.69 um units} -setup {
    set here [pwd]
    set folder [scratch r_array_narrow]
    cd $folder
} -body {
    build_small $folder [narrow 4 9 2]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {r_array.spice 1 1 0.0000 1 7 27}

cleanupTests
