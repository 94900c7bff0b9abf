namespace eval r_array {
    # Kit generator of each drawn width, and its metal1 pad: the inset from
    # the head's sides, and the reach along the unit from its end (um). A
    # width is drawn only if its pitch holds two fingers, which 0.35 does not.
    variable generators {
        0.35 {device 0p35 inset 0.05 pad {0.03 2.135}}
        0.69 {device 0p69 inset 0.05 pad {0.03 2.135}}
        1.41 {device 1p41 inset 0.05 pad {0.03 2.135}}
        2.85 {device 2p85 inset 0.02 pad {0.06 2.105}}
        5.73 {device 5p73 inset 0.02 pad {0.06 2.105}}
    }
    variable grid 0.005
    variable contact 2.16           ;# um, the kit's contact head at each end
    variable shortening 0.08        ;# um, the kit draws the body this much short at each end
    variable via 0.26               ;# um, via1 as Magic draws it
    variable via_reach 0.03         ;# um, metal beyond via1 in one direction
    variable metal_space 0.14       ;# um, metal1 and metal2
    variable marker_merge 0.4       ;# um, rpm.3 on both rows; closer rows share one urpm
    variable marker_gap 1.24        ;# um, urpm.2 plus rpm.3 on both rows
    variable most_bits 6            ;# the trim run must fit in the middle row
    variable most_units 500
}

# PARAMETERS
proc r_array::defaults {} {
    return {
        column_space 0.21
        finger_width 0.4
        track_width  0.26
        track_space  0.14
        gap_margin   0.14
        gap_least    0.21
        slot_width   0.26
        slot_space   0.14
        slot_margin  0.14
        ring_gap     0.48
        ring_width   0.41
        gap_estimate 0.5
        gds          r_array.gds
        mag          r_array.mag
        positions    r_array.positions
    }
}

proc r_array::required {} {
    return {name width length strings}
}

proc r_array::number {value} {
    return [string is double -strict $value]
}

proc r_array::check {parameters} {
    variable generators
    variable grid
    variable via
    variable marker_merge
    variable marker_gap
    foreach key [required] {
        if {![dict exists $parameters $key]} {
            error "parameter '$key' is missing"
        }
    }
    set known [concat [required] [dict keys [defaults]] unit_ohms]
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "parameter '$key' is unknown"
        }
    }
    if {![regexp {^[a-z][a-z0-9_]*$} [dict get $parameters name]]} {
        error "name '[dict get $parameters name]' is not a cell name"
    }

    set width [dict get $parameters width]
    if {![number $width] || ![dict exists $generators [format %.2f $width]]
            || abs($width - [format %.2f $width]) > 1e-9} {
        error "width '$width' is not one of [join [dict keys $generators] {, }] um"
    }
    set length [dict get $parameters length]
    if {![number $length] || $length < 5.0 || $length > 200.0} {
        error "length '$length' is not a number from 5 to 200 um"
    }
    if {abs($length / $grid - round($length / $grid)) > 1e-6} {
        error "length $length um is off the $grid um grid"
    }
    foreach key [dict keys [defaults]] {
        if {$key in {gds mag positions}} {
            continue
        }
        set value [dict get $parameters $key]
        if {![number $value] || $value <= 0} {
            error "$key '$value' is not a positive number"
        }
    }
    foreach key {track_width slot_width} {
        if {[dict get $parameters $key] < $via - 1e-9} {
            error "$key [dict get $parameters $key] um is narrower than via1 ($via um)"
        }
    }
    set least [dict get $parameters gap_least]
    if {$least > $marker_merge + 1e-9 && $least < $marker_gap - 1e-9} {
        error "gap_least $least um lies between $marker_merge and $marker_gap um,\
            where the rows' urpm leave notches at the row ends"
    }
    finger $parameters
    strings $parameters
    return
}

# Returns r1 and r3 (unit counts), bits, and segments as {name units}
# from S{bits-1} down to S0, the order of the trim run.
proc r_array::strings {parameters} {
    variable most_bits
    variable most_units
    set entries [dict get $parameters strings]
    if {![string is list $entries] || [llength $entries] == 0} {
        error "strings: not a list of strings"
    }
    set found [dict create]
    set index 0
    foreach entry $entries {
        incr index
        if {![string is list $entry] || [llength $entry] % 2 != 0} {
            error "strings: entry $index is not a dict"
        }
        foreach key {name top bottom units} {
            if {![dict exists $entry $key]} {
                error "strings: entry $index has no key '$key'"
            }
        }
        set name [dict get $entry name]
        if {[dict exists $found $name]} {
            error "strings: $name is given twice"
        }
        set units [dict get $entry units]
        if {![string is integer -strict $units] || $units < 1} {
            error "strings: $name has units '$units', not a positive integer"
        }
        if {$units > $most_units} {
            error "strings: $name has $units units, more than $most_units"
        }
        dict set found $name $entry
    }

    foreach {name top bottom} {R1 T E1 R3 VREF {}} {
        if {![dict exists $found $name]} {
            error "strings: no string $name"
        }
        if {[dict get $found $name top] ne $top} {
            error "strings: $name runs from [dict get $found $name top], not from $top"
        }
        if {$bottom ne {} && [dict get $found $name bottom] ne $bottom} {
            error "strings: $name runs to [dict get $found $name bottom], not to $bottom"
        }
    }
    set bits [expr {[dict size $found] - 2}]
    if {$bits < 1 || $bits > $most_bits} {
        error "strings: $bits trim segments, not 1 to $most_bits"
    }
    if {[dict get $found R3 bottom] ne "N$bits"} {
        error "strings: R3 runs to [dict get $found R3 bottom], not to N$bits"
    }
    set segments {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set name S$bit
        if {![dict exists $found $name]} {
            error "strings: no segment $name among [lsort [dict keys $found]]"
        }
        set entry [dict get $found $name]
        set top N[expr {$bit + 1}]
        set bottom [expr {$bit == 0 ? "E3" : "N$bit"}]
        if {[dict get $entry top] ne $top || [dict get $entry bottom] ne $bottom} {
            error "strings: $name runs from [dict get $entry top] to\
                [dict get $entry bottom], not from $top to $bottom"
        }
        if {[dict get $entry units] != (1 << $bit)} {
            error "strings: $name has [dict get $entry units] units, not [expr {1 << $bit}]"
        }
        lappend segments [list $name [dict get $entry units]]
    }
    return [dict create r1 [dict get $found R1 units] r3 [dict get $found R3 units] \
        segments $segments bits $bits]
}

# Port order of the cell and of the schematic's subcircuit.
proc r_array::ports {parameters} {
    set bits [dict get [strings $parameters] bits]
    set ports {T E1 VREF}
    for {set bit $bits} {$bit >= 1} {incr bit -1} {
        lappend ports N$bit
    }
    return [concat $ports E3 VSS]
}

# PLACEMENT PLAN
# Active columns 1..C and rows 0..R-1, both odd, with dummy columns 0 and
# C+1. The trim run sits in the middle of the middle row. R1 and R3 take
# point symmetric pairs, R1 spread evenly in row order. When R1 + R3 is
# odd, the odd string takes the centre, the trim run opens around it and
# its last unit moves to the left end of the middle row, so the right end
# gets a spare dummy. When both are odd, each takes a triangle of three
# units whose offsets sum to zero, the two triangles mirror images.
proc r_array::shape {parameters counts} {
    set trim 0
    foreach segment [dict get $counts segments] {
        incr trim [lindex $segment 1]
    }
    set r1 [dict get $counts r1]
    set r3 [dict get $counts r3]
    set odd [expr {$r1 % 2 + $r3 % 2}]
    set needed [expr {$r1 + $r3 + $trim + ($odd == 1)}]

    set pitch [expr {[dict get $parameters width] + [dict get $parameters column_space]}]
    set height [expr {[unit_height $parameters] + [dict get $parameters gap_estimate]}]
    set best {}
    for {set rows 3} {$rows <= 15} {incr rows 2} {
        set columns [expr {max(($needed + $rows - 1) / $rows, $trim + 2)}]
        if {$columns % 2 == 0} {
            incr columns
        }
        set side [expr {max(($columns + 2) * $pitch, $rows * $height)}]
        if {$best eq {} || $side < [lindex $best 0]} {
            set best [list $side $columns $rows]
        }
    }
    lassign $best side columns rows
    return [dict create columns $columns rows $rows trim $trim odd $odd needed $needed]
}

proc r_array::mirror {position columns rows} {
    lassign $position column row
    return [list [expr {$columns + 1 - $column}] [expr {$rows - 1 - $row}]]
}

# A small array can have its row ends blocked by the triangles; it is
# widened by two columns until the spare dummies fit.
proc r_array::plan {parameters} {
    set counts [strings $parameters]
    set shape [shape $parameters $counts]
    for {set attempt 0} {$attempt < 8} {incr attempt} {
        try {
            return [place $counts $shape]
        } trap {R_ARRAY CROWDED} {message} {
            dict incr shape columns 2
        }
    }
    error "strings: R1 and R3 have too few units ([dict get $counts r1] and\
        [dict get $counts r3]) to fill the rows around a trim run of [dict get $shape trim]"
}

proc r_array::place {counts shape} {
    dict with shape {}
    set r1 [dict get $counts r1]
    set r3 [dict get $counts r3]
    set centre_column [expr {($columns + 1) / 2}]
    set middle [expr {($rows - 1) / 2}]

    set roles [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        dict set roles [list 0 $row] dummy
        dict set roles [list [expr {$columns + 1}] $row] dummy
    }

    # trim run and the odd units
    set trim_positions {}
    set half [expr {($trim - 1) / 2}]
    switch -- $odd {
        0 {
            for {set offset -$half} {$offset <= $half} {incr offset} {
                lappend trim_positions [list [expr {$centre_column + $offset}] $middle]
            }
        }
        1 {
            set odd_role [expr {$r1 % 2 ? "R1" : "R3"}]
            dict set roles [list $centre_column $middle] $odd_role
            for {set offset 1} {$offset <= $half} {incr offset} {
                lappend trim_positions [list [expr {$centre_column - $offset}] $middle] \
                    [list [expr {$centre_column + $offset}] $middle]
            }
            lappend trim_positions [list 1 $middle]
            dict set roles [list $columns $middle] dummy
        }
        2 {
            foreach {name units} [list R1 $r1 R3 $r3] {
                if {$units < 3} {
                    error "strings: $name has $units unit and the other string an odd\
                        count, so $name cannot be placed symmetrically"
                }
            }
            set reach [expr {($trim + 1) / 2}]
            set first [expr {($reach + 1) / 2}]
            set second [expr {$reach - $first}]
            set triangle [list [list -$reach 0] [list $first 1] [list $second -1]]
            foreach offset $triangle {
                lassign $offset dx dy
                set position [list [expr {$centre_column + $dx}] [expr {$middle + $dy}]]
                dict set roles $position R1
                dict set roles [mirror $position $columns $rows] R3
            }
            for {set offset -$half} {$offset <= $half} {incr offset} {
                lappend trim_positions [list [expr {$centre_column + $offset}] $middle]
            }
        }
    }
    foreach position $trim_positions {
        if {[dict exists $roles $position]} {
            error "internal: trim position $position is taken"
        }
        dict set roles $position trim
    }

    # spare pairs become dummies at the row ends, next to the end dummies
    set spare [expr {($columns * $rows - $needed) / 2}]
    for {set depth 0} {$spare > 0 && 2 * $depth + 1 < $columns} {incr depth} {
        for {set row 0} {$spare > 0 && $row < $rows} {incr row} {
            set left [expr {1 + $depth}]
            set right [expr {$columns - $depth}]
            foreach {column outer} [list $left [expr {$left - 1}] $right [expr {$right + 1}]] {
                set position [list $column $row]
                set image [mirror $position $columns $rows]
                set beside [list $outer $row]
                if {$spare == 0 || [dict exists $roles $position] || [dict exists $roles $image]
                        || ![dict exists $roles $beside] || [dict get $roles $beside] ne "dummy"} {
                    continue
                }
                dict set roles $position dummy
                dict set roles $image dummy
                incr spare -1
            }
        }
    }
    if {$spare > 0} {
        return -code error -errorcode {R_ARRAY CROWDED} "no room at the row ends for $spare spare pairs"
    }

    # R1 pairs spread over the free pairs, R3 on the rest
    set pairs {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 1} {$column <= $columns} {incr column} {
            set position [list $column $row]
            set image [mirror $position $columns $rows]
            if {[dict exists $roles $position]} {
                continue
            }
            if {[dict exists $roles $image] || $image eq $position} {
                error "internal: free position $position has no free image"
            }
            if {$row * $columns + $column < [lindex $image 1] * $columns + [lindex $image 0]} {
                lappend pairs $position
            }
        }
    }
    set taken [dict create R1 0 R3 0]
    dict for {position role} $roles {
        if {[dict exists $taken $role]} {
            dict incr taken $role
        }
    }
    set r1_pairs [expr {($r1 - [dict get $taken R1]) / 2}]
    set r3_pairs [expr {($r3 - [dict get $taken R3]) / 2}]
    if {$r1_pairs + $r3_pairs != [llength $pairs]} {
        error "internal: [llength $pairs] free pairs for $r1_pairs R1 and $r3_pairs R3 pairs"
    }
    set chosen {}
    for {set index 0} {$index < $r1_pairs} {incr index} {
        dict set chosen [expr {int(($index + 0.5) * [llength $pairs] / $r1_pairs)}] 1
    }
    set index 0
    foreach position $pairs {
        set role [expr {[dict exists $chosen $index] ? "R1" : "R3"}]
        dict set roles $position $role
        dict set roles [mirror $position $columns $rows] $role
        incr index
    }

    # segments along the trim run, from its right end
    set trim_positions [lsort -integer -decreasing -index 0 $trim_positions]
    set index 0
    foreach segment [dict get $counts segments] {
        lassign $segment name units
        for {set unit 0} {$unit < $units} {incr unit} {
            dict set roles [lindex $trim_positions $index] $name
            incr index
        }
    }

    return [dict create columns [expr {$columns + 2}] rows $rows \
        centre [list $centre_column $middle] roles $roles trim $trim_positions \
        counts $counts]
}

# CHAINS
# Every string runs through the rows from the top, left to right in the top
# row and turning at each row end, so that a string changes rows near one
# side. The trim run goes from its right end to its left.
proc r_array::direction {row rows} {
    return [expr {($rows - 1 - $row) % 2 == 0 ? 1 : -1}]
}

proc r_array::by_row {rows first second} {
    lassign $first column_first row_first
    lassign $second column_second row_second
    if {$row_first != $row_second} {
        return [expr {$row_second - $row_first}]
    }
    return [expr {($column_first - $column_second) * [direction $row_first $rows]}]
}

proc r_array::order {plan role} {
    set positions {}
    dict for {position name} [dict get $plan roles] {
        if {$name eq $role} {
            lappend positions $position
        }
    }
    return [lsort -command [list r_array::by_row [dict get $plan rows]] $positions]
}

proc r_array::gap {row end} {
    return [expr {$end eq "top" ? $row + 1 : $row}]
}

proc r_array::opposite {end} {
    return [expr {$end eq "top" ? "bottom" : "top"}]
}

# Entry end of each unit of a chain, as {position end}. A row's first unit
# enters from the gap that the previous unit left by, where it can, and
# otherwise so that the row's last unit leaves toward the next row. hint
# is a gap for the first unit to enter from.
proc r_array::orient {positions {hint {}}} {
    set groups {}
    foreach position $positions {
        set row [lindex $position 1]
        if {$groups ne {} && [lindex $groups end 0] == $row} {
            lset groups end 1 [concat [lindex $groups end 1] [list $position]]
        } else {
            lappend groups [list $row [list $position]]
        }
    }

    set result {}
    set previous $hint
    set count [llength $groups]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $groups $index] row members
        if {$previous ne {} && ($previous == $row || $previous == $row + 1)} {
            set entry [expr {$previous == $row ? "bottom" : "top"}]
        } else {
            set leave bottom
            if {$index + 1 < $count && [lindex $groups [expr {$index + 1}] 0] > $row} {
                set leave top
            }
            set entry [expr {[llength $members] % 2 ? [opposite $leave] : $leave}]
        }
        set end $entry
        foreach position $members {
            lappend result [list $position $end]
            set end [opposite $end]
        }
        set previous [gap $row $end]
    }
    return $result
}

# Every unit as {name role column row top_net bottom_net}, strings in chain
# order and dummies in position order. An inner node is named after its
# string and the number of units above it.
proc r_array::unit_list {plan} {
    set counts [dict get $plan counts]
    set bits [dict get $counts bits]
    set r1 [orient [order $plan R1]]
    set r3 [orient [order $plan R3]]
    lassign [lindex $r3 end] position end
    set trim [orient [dict get $plan trim] [gap [lindex $position 1] [opposite $end]]]

    set nodes [dict create R1 T R3 VREF]
    foreach {string chain} [list R1 $r1 R3 $r3] {
        for {set unit 1} {$unit < [llength $chain]} {incr unit} {
            dict lappend nodes $string ${string}_$unit
        }
    }
    dict lappend nodes R1 E1
    dict lappend nodes R3 N$bits
    set trim_nodes [list N$bits]
    foreach segment [dict get $counts segments] {
        lassign $segment name units
        for {set unit 1} {$unit < $units} {incr unit} {
            lappend trim_nodes ${name}_$unit
        }
        set bit [string range $name 1 end]
        lappend trim_nodes [expr {$bit == 0 ? "E3" : "N$bit"}]
    }

    set result {}
    foreach {string chain names} [list R1 $r1 [dict get $nodes R1] R3 $r3 [dict get $nodes R3] \
            trim $trim $trim_nodes] {
        set index 0
        set numbers [dict create]
        foreach unit $chain {
            lassign $unit position entry
            lassign $position column row
            set role [dict get $plan roles $position]
            dict incr numbers $role
            set upper [lindex $names $index]
            set lower [lindex $names [expr {$index + 1}]]
            if {$entry eq "top"} {
                lappend result [list ${role}_[dict get $numbers $role] $role $column $row $upper $lower]
            } else {
                lappend result [list ${role}_[dict get $numbers $role] $role $column $row $lower $upper]
            }
            incr index
        }
    }
    set number 0
    foreach position [lsort -dictionary [dict keys [dict get $plan roles]]] {
        if {[dict get $plan roles $position] eq "dummy"} {
            lassign $position column row
            lappend result [list dummy_[incr number] dummy $column $row VSS VSS]
        }
    }
    return $result
}

# Nets of the strings: name -> terminals as {column row end}.
proc r_array::nets {units} {
    set nets [dict create]
    foreach unit $units {
        lassign $unit name role column row top bottom
        if {$role eq "dummy"} {
            continue
        }
        dict lappend nets $top [list $column $row top]
        dict lappend nets $bottom [list $column $row bottom]
    }
    return $nets
}

proc r_array::is_port {net} {
    return [expr {![regexp {_[0-9]+$} $net]}]
}

# ROUTING PLAN
# Metal2 tracks run along the gaps between rows, most of them over the
# contact heads of one row, where the via sits on the pad itself. A net
# whose pads in a gap lie on both rows takes a track over each row's heads,
# and the two are joined by a metal1 jumper in the channel beside the
# array, as is a string that changes gap on its way. Only when the tracks
# over the heads are full does a net take an open track between the rows.
# It is reached by a metal1 finger in the left quarter of the pitch at a
# top pad and the right quarter at a bottom pad, so the fingers of the two
# rows never meet.
proc r_array::unit_height {parameters} {
    variable contact
    variable shortening
    variable grid
    # The kit rounds each half of the shortened body up to the grid, so a
    # length on an odd grid step draws 0.005 um longer than it says.
    set body [expr {[dict get $parameters length] - 2 * $shortening}]
    set halves [expr {ceil($body / (2 * $grid) - 1e-6)}]
    return [format %.3f [expr {2 * $contact + 2 * $halves * $grid}]]
}

proc r_array::kit {parameters key} {
    variable generators
    return [dict get $generators [format %.2f [dict get $parameters width]] $key]
}

proc r_array::pitch {parameters} {
    return [expr {[dict get $parameters width] + [dict get $parameters column_space]}]
}

# finger_width where two fingers and their spaces fit in a pitch, else the via's width
proc r_array::finger {parameters} {
    variable via
    variable metal_space
    set pitch [pitch $parameters]
    set widest [expr {max([dict get $parameters finger_width], $via)}]
    foreach width [list $widest $via] {
        if {2 * ($width + $metal_space) <= $pitch + 1e-9} {
            return $width
        }
    }
    error "width [dict get $parameters width] um has a pitch of [format %.2f $pitch] um,\
        too narrow for two fingers of $via um"
}

proc r_array::grid_snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc r_array::grid_up {value} {
    variable grid
    return [format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

# Lowest free slot for each interval, intervals as {name low high}.
proc r_array::colour {intervals space} {
    set ends {}
    set result [dict create]
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval name low high
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + $space > $low} {
            incr slot
        }
        if {$slot == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $slot $high
        }
        dict set result $name $slot
    }
    return [list [llength $ends] $result]
}

# Tracks of one gap for segments {name low high side}, where side is below
# or above, the row that the segment's pads lie on. A segment takes the
# lowest free of the HEADS tracks over its row, else an open track between
# the rows. Returns the number of open tracks and {name side} -> {band index}.
proc r_array::stack {segments space heads} {
    set ends [dict create below {} open {} above {}]
    set result [dict create]
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment name low high side
        if {$side ni {below above}} {
            error "track segment $name lies on side '$side', not below or above"
        }
        set found {}
        foreach band [list $side open] {
            set taken [dict get $ends $band]
            set limit [expr {$band eq "open" ? [llength $taken] + 1 : $heads}]
            for {set index 0} {$index < $limit} {incr index} {
                if {$index >= [llength $taken] || [lindex $taken $index] + $space <= $low + 1e-9} {
                    set found [list $band $index]
                    break
                }
            }
            if {$found ne {}} {
                break
            }
        }
        lassign $found band index
        set taken [dict get $ends $band]
        if {$index == [llength $taken]} {
            lappend taken $high
        } else {
            lset taken $index $high
        }
        dict set ends $band $taken
        dict set result [list $name $side] $found
    }
    return [list [llength [dict get $ends open]] $result]
}

# Neighbouring units on one row whose ends on one side form a net share a
# metal1 strap at pad level instead of a track.
proc r_array::strap {terminals} {
    if {[llength $terminals] != 2} {
        return 0
    }
    lassign $terminals first second
    lassign $first column_a row_a end_a
    lassign $second column_b row_b end_b
    return [expr {$row_a == $row_b && $end_a eq $end_b && abs($column_a - $column_b) == 1}]
}

# Segments of one gap with the port's segment run out to the edge of its side.
proc r_array::exits {segments gap nets right} {
    set result {}
    foreach segment $segments {
        lassign $segment name low high reached
        if {[dict get $nets $name port] && [dict get $nets $name port_track] eq [list $gap $reached]} {
            if {[dict get $nets $name side] eq "left"} {
                set low 0.000
            } else {
                set high $right
            }
        }
        lappend result [list $name $low $high $reached]
    }
    return $result
}

# Side of the gap that a terminal's pad lies on.
proc r_array::reached {end} {
    return [expr {$end eq "top" ? "below" : "above"}]
}

proc r_array::route {parameters plan} {
    variable via
    variable via_reach
    variable marker_gap
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    set centre_column [lindex [dict get $plan centre] 0]
    set units [unit_list $plan]
    set terminals_of [nets $units]

    set width [dict get $parameters width]
    set pitch [pitch $parameters]
    set height [unit_height $parameters]
    set finger [finger $parameters]
    set quarter [expr {$pitch / 4.0}]
    set track_width [dict get $parameters track_width]
    set track_space [dict get $parameters track_space]
    set track_pitch [expr {$track_width + $track_space}]
    set margin [dict get $parameters gap_margin]
    set slot_width [dict get $parameters slot_width]
    set slot_space [dict get $parameters slot_space]
    set slot_margin [dict get $parameters slot_margin]
    set ring_gap [dict get $parameters ring_gap]
    set ring_width [dict get $parameters ring_width]

    # track positions about a gap
    lassign [kit $parameters pad] inset far
    set side_inset [kit $parameters inset]
    set reach [expr {$via / 2.0 + $via_reach}]
    set heads [expr {int(floor(($far - $inset - 2 * $reach) / $track_pitch + 1e-9)) + 1}]
    set row_margin [expr {max($margin + $reach - $inset, $track_pitch - $inset - $reach)}]
    set ring_margin [expr {$margin + $reach}]

    # sides, straps and jumpers
    set nets [dict create]
    set jumpers {left {} right {}}
    set straps {}
    dict for {name terminals} $terminals_of {
        set sum 0
        foreach terminal $terminals {
            incr sum [lindex $terminal 0]
        }
        set side [expr {$sum < $centre_column * [llength $terminals] ? "left" : "right"}]
        set port [is_port $name]
        set used $terminals
        if {[strap $terminals]} {
            lappend straps [list $name {*}$terminals]
            if {!$port} {
                continue
            }
            set sorted [lsort -integer -index 0 $terminals]
            set used [list [lindex $sorted [expr {$side eq "left" ? 0 : 1}]]]
        }
        set gaps {}
        foreach terminal $used {
            lassign $terminal column row end
            lappend gaps [gap $row $end]
        }
        set gaps [lsort -integer -unique $gaps]
        dict set nets $name [dict create used $used gaps $gaps side $side port $port]
        # a net with pads on both rows of a gap joins them through a jumper
        set jumper [expr {[llength $gaps] > 1}]
        foreach gap $gaps {
            set reached {}
            foreach terminal $used {
                lassign $terminal column row end
                if {[gap $row $end] == $gap} {
                    lappend reached [reached $end]
                }
            }
            if {[llength [lsort -unique $reached]] > 1} {
                set jumper 1
            }
        }
        if {$jumper} {
            dict lappend jumpers $side [list $name [lindex $gaps 0] [lindex $gaps end]]
        }
    }
    set slots [dict create]
    set channel [dict create]
    foreach side {left right} {
        lassign [colour [dict get $jumpers $side] 0.5] count assigned
        set slots [dict merge $slots $assigned]
        dict set channel $side [grid_up [expr {$count == 0 ? $ring_gap : max($ring_gap,
            $slot_margin - $side_inset + $count * ($slot_width + $slot_space) - $slot_space + $margin)}]]
    }

    # columns
    set x0 [expr {$ring_width + [dict get $channel left]}]
    set array_right [expr {$x0 + ($columns - 1) * $pitch + $width}]
    set right [grid_snap [expr {$array_right + [dict get $channel right] + $ring_width}]]
    set column_x {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend column_x [grid_snap [expr {$x0 + $column * $pitch}]]
    }
    dict for {name net} $nets {
        if {![dict exists $slots $name]} {
            continue
        }
        set offset [expr {$slot_margin - $side_inset + $slot_width / 2.0
            + [dict get $slots $name] * ($slot_width + $slot_space)}]
        if {[dict get $net side] eq "left"} {
            dict set nets $name slot [grid_snap [expr {$x0 - $offset}]]
        } else {
            dict set nets $name slot [grid_snap [expr {$array_right + $offset}]]
        }
    }

    # track segments in each gap as {name low high side}, and fingers
    set segments [dict create]
    set fingers {}
    dict for {name net} $nets {
        foreach gap [dict get $net gaps] {
            set xs [dict create]
            foreach terminal [dict get $net used] {
                lassign $terminal column row end
                if {[gap $row $end] != $gap} {
                    continue
                }
                set centre [expr {[lindex $column_x $column] + $width / 2.0}]
                set x [grid_snap [expr {$end eq "top" ? $centre - $quarter : $centre + $quarter}]]
                dict lappend xs [reached $end] $x
                lappend fingers [list $name $gap $row $end $x]
            }
            dict for {reached list} $xs {
                if {[dict exists $net slot]} {
                    lappend list [dict get $net slot]
                }
                if {[dict get $net port] && ![dict exists $nets $name port_track]} {
                    dict set nets $name port_track [list $gap $reached]
                }
                set low [grid_snap [expr {[tcl::mathfunc::min {*}$list] - $finger / 2.0 - 0.1}]]
                set high [grid_snap [expr {[tcl::mathfunc::max {*}$list] + $finger / 2.0 + 0.1}]]
                dict lappend segments $gap [list $name $low $high $reached]
            }
        }
    }

    # tracks, with each port's track run out to its edge
    set centre_x [expr {($x0 + $array_right) / 2.0}]
    set counts {}
    set tracks [dict create]
    for {set gap 0} {$gap <= $rows} {incr gap} {
        set list [expr {[dict exists $segments $gap] ? [dict get $segments $gap] : {}}]
        set result [stack [exits $list $gap $nets $right] $track_space $heads]
        # A port without a jumper may leave by either edge. Where its own
        # side overfills the tracks over the heads, it takes the other
        # edge, nearest the middle first, so the gap needs no open track.
        if {[lindex $result 0] > 0} {
            set movable {}
            foreach segment $list {
                lassign $segment name low high reached
                if {[dict get $nets $name port] && ![dict exists $nets $name slot]
                        && [dict get $nets $name port_track] eq [list $gap $reached]} {
                    lappend movable [list $name [expr {abs(($low + $high) / 2.0 - $centre_x)}]]
                }
            }
            foreach item [lsort -real -index 1 $movable] {
                set name [lindex $item 0]
                set side [dict get $nets $name side]
                dict set nets $name side [expr {$side eq "left" ? "right" : "left"}]
                set trial [stack [exits $list $gap $nets $right] $track_space $heads]
                if {[lindex $trial 0] < [lindex $result 0]} {
                    set result $trial
                } else {
                    dict set nets $name side $side
                }
                if {[lindex $result 0] == 0} {
                    break
                }
            }
        }
        dict set segments $gap [exits $list $gap $nets $right]
        lassign $result count assigned
        lappend counts $count
        dict set tracks $gap $assigned
    }

    # Gap heights are kept palindromic so the rows stay point symmetric.
    # Rows up to marker_merge apart share one urpm, rows marker_gap apart
    # keep their own, and rows in between leave notches at the row ends
    # that fail urpm.2. An inner gap is therefore gap_least, or wide enough
    # for its open tracks and at least marker_gap.
    set heights {}
    for {set gap 0} {$gap <= $rows} {incr gap} {
        set count [expr {max([lindex $counts $gap], [lindex $counts [expr {$rows - $gap}]])}]
        if {$gap == 0 || $gap == $rows} {
            set least $ring_gap
            set edges [expr {$row_margin + $ring_margin}]
        } else {
            set least [expr {$count == 0 ? [dict get $parameters gap_least] : $marker_gap}]
            set edges [expr {2 * $row_margin}]
        }
        set needed [expr {$count == 0 ? $least : max($least, $edges + ($count - 1) * $track_pitch)}]
        lappend heights [grid_up $needed]
    }

    # rows and tracks in y
    set row_y {}
    set gap_y [list $ring_width]
    set y [expr {$ring_width + [lindex $heights 0]}]
    for {set row 0} {$row < $rows} {incr row} {
        lappend row_y [grid_snap $y]
        set y [expr {$y + $height}]
        lappend gap_y [grid_snap $y]
        set y [expr {$y + [lindex $heights [expr {$row + 1}]]}]
    }
    set top [grid_snap [expr {[lindex $gap_y end] + [lindex $heights end] + $ring_width}]]

    set wires {}
    dict for {gap list} $segments {
        set floor [lindex $gap_y $gap]
        foreach segment $list {
            lassign $segment name low high reached
            lassign [dict get $tracks $gap [list $name $reached]] band index
            switch -- $band {
                below {
                    set centre [expr {$floor - $inset - $reach - $index * $track_pitch}]
                }
                above {
                    set centre [expr {$floor + [lindex $heights $gap] + $inset + $reach
                        + $index * $track_pitch}]
                }
                open {
                    set centre [expr {$floor + ($gap == 0 ? $ring_margin : $row_margin)
                        + $index * $track_pitch}]
                }
            }
            set bottom [grid_snap [expr {$centre - $track_width / 2.0}]]
            lappend wires [list $name $gap $low $high $bottom [grid_snap [expr {$bottom + $track_width}]]]
            dict set nets $name track [list $gap $reached] $bottom
        }
    }

    return [dict create units $units nets $nets wires $wires fingers $fingers straps $straps \
        finger $finger column_x $column_x row_y $row_y gap_y $gap_y heights $heights counts $counts \
        extent [list 0 0 [grid_snap $right] $top] array [list $x0 $array_right]]
}

# UNITS
proc r_array::um {value} {
    return [format %.3fum [grid_snap $value]]
}

proc r_array::box_draw {llx lly urx ury} {
    box values [um $llx] [um $lly] [um $urx] [um $ury]
}

proc r_array::unit_draw {parameters name x y} {
    set width [dict get $parameters width]
    set device sky130::sky130_fd_pr__res_xhigh_po_[kit $parameters device]
    box_draw $x $y $x $y
    magic::gencell $device $name w $width l [dict get $parameters length] guard 0
}

proc r_array::array_draw {parameters route} {
    foreach unit [dict get $route units] {
        lassign $unit name role column row
        unit_draw $parameters $name [lindex [dict get $route column_x] $column] \
            [lindex [dict get $route row_y] $row]
    }
}

# Pad bands in y from a unit's lower edge, inside the kit's contact heads.
proc r_array::pad_band {parameters end} {
    set height [unit_height $parameters]
    if {$end eq "top"} {
        return [list [expr {$height - 1.6}] [expr {$height - 0.6}]]
    }
    return {0.6 1.6}
}

# DUMMY TIES
# Local interconnect from the ring across the end dummies of every row, at
# both pads, so a dummy's ends and body all sit on VSS.
proc r_array::ties_draw {parameters plan route} {
    set width [dict get $parameters width]
    set ring [dict get $parameters ring_width]
    set column_x [dict get $route column_x]
    set columns [dict get $plan columns]
    lassign [dict get $route extent] left bottom right top
    for {set row 0} {$row < [dict get $plan rows]} {incr row} {
        set first 0
        while {[dict get $plan roles [list [expr {$first + 1}] $row]] eq "dummy"} {
            incr first
        }
        set last [expr {$columns - 1}]
        while {[dict get $plan roles [list [expr {$last - 1}] $row]] eq "dummy"} {
            incr last -1
        }
        set y [lindex [dict get $route row_y] $row]
        foreach end {top bottom} {
            lassign [pad_band $parameters $end] low high
            box_draw [expr {$ring - 0.3}] [expr {$y + $low}] \
                [expr {[lindex $column_x $first] + $width - 0.1}] [expr {$y + $high}]
            paint li
            box_draw [expr {[lindex $column_x $last] + 0.1}] [expr {$y + $low}] \
                [expr {$right - $ring + 0.3}] [expr {$y + $high}]
            paint li
        }
    }
}

# GUARD RING
proc r_array::ring_side {llx lly urx ury width} {
    box_draw $llx $lly $urx $ury
    paint psd
    paint li
    paint m1
    set inset [expr {($width - 0.27) / 2.0}]
    box_draw [expr {$llx + $inset}] [expr {$lly + $inset}] [expr {$urx - $inset}] [expr {$ury - $inset}]
    paint psc
    paint mcon
}

proc r_array::guard_ring_draw {extent width} {
    lassign $extent llx lly urx ury
    ring_side $llx $lly $urx [expr {$lly + $width}] $width
    ring_side $llx [expr {$ury - $width}] $urx $ury $width
    ring_side $llx $lly [expr {$llx + $width}] $ury $width
    ring_side [expr {$urx - $width}] $lly $urx $ury $width
}

# WIRING
proc r_array::via_draw {x y} {
    box_draw [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
}

proc r_array::wiring_draw {parameters route} {
    variable via
    variable via_reach
    set width [dict get $parameters width]
    set pad [expr {$width / 2.0 - 0.1}]
    set finger [dict get $route finger]
    set reach [expr {$via / 2.0 + $via_reach}]
    set track [dict get $parameters track_width]
    set slot [dict get $parameters slot_width]
    set height [unit_height $parameters]
    set column_x [dict get $route column_x]
    set row_y [dict get $route row_y]
    set nets [dict get $route nets]

    foreach strap [dict get $route straps] {
        lassign $strap name first second
        lassign $first column_a row end
        set column_b [lindex $second 0]
        set left [expr {[lindex $column_x [expr {min($column_a, $column_b)}]] + $width / 2.0 - $pad}]
        set right [expr {[lindex $column_x [expr {max($column_a, $column_b)}]] + $width / 2.0 + $pad}]
        lassign [pad_band $parameters $end] low high
        set y [lindex $row_y $row]
        box_draw $left [expr {$y + $low}] $right [expr {$y + $high}]
        paint m1
    }

    foreach wire [dict get $route wires] {
        lassign $wire name gap low high bottom top
        box_draw $low $bottom $high $top
        paint m2
    }

    # fingers run from inside the pad to the via, which may lie on the pad
    foreach item [dict get $route fingers] {
        lassign $item name gap row end x
        set centre [expr {[dict get $nets $name track [list $gap [reached $end]]] + $track / 2.0}]
        set y [lindex $row_y $row]
        set anchor [expr {$end eq "top" ? $y + $height - 0.5 : $y + 0.5}]
        box_draw [expr {$x - $finger / 2.0}] [expr {min($anchor, $centre - $reach)}] \
            [expr {$x + $finger / 2.0}] [expr {max($anchor, $centre + $reach)}]
        paint m1
        via_draw $x $centre
    }

    dict for {name net} $nets {
        if {![dict exists $net slot]} {
            continue
        }
        set x [dict get $net slot]
        set centres {}
        dict for {key bottom} [dict get $net track] {
            set centre [expr {$bottom + $track / 2.0}]
            lappend centres $centre
            via_draw $x $centre
        }
        box_draw [expr {$x - $slot / 2.0}] [expr {[tcl::mathfunc::min {*}$centres] - $reach}] \
            [expr {$x + $slot / 2.0}] [expr {[tcl::mathfunc::max {*}$centres] + $reach}]
        paint m1
    }
}

# LABELS
proc r_array::port_draw {name index layer llx lly urx ury} {
    box_draw $llx $lly $urx $ury
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    port $name class inout
    port $name use [expr {$name eq "VSS" ? "ground" : "signal"}]
}

proc r_array::labels_draw {parameters route} {
    set track [dict get $parameters track_width]
    set ring [dict get $parameters ring_width]
    lassign [dict get $route extent] left bottom right top
    set nets [dict get $route nets]
    set index 0
    foreach name [ports $parameters] {
        incr index
        if {$name eq "VSS"} {
            port_draw VSS $index metal1 $left $bottom [expr {$left + $ring}] [expr {$bottom + $ring}]
            continue
        }
        if {![dict exists $nets $name port_track]} {
            error "port $name reaches no edge"
        }
        set y [dict get $nets $name track [dict get $nets $name port_track]]
        if {[dict get $nets $name side] eq "left"} {
            port_draw $name $index metal2 $left $y [expr {$left + 0.5}] [expr {$y + $track}]
        } else {
            port_draw $name $index metal2 [expr {$right - 0.5}] $y $right [expr {$y + $track}]
        }
    }
}

# UNIT POSITIONS
# Read back from the placed instances, so that the centroid check sees the drawing.
proc r_array::positions_write {path} {
    set cell [cellname list self]
    set lines {}
    foreach instance [lsort -dictionary [cellname list childinst $cell]] {
        if {![regexp {^(R1|R3|S[0-9]+|dummy)_[0-9]+$} $instance -> role]} {
            error "instance $instance has no role"
        }
        select cell $instance
        lassign [box values] llx lly urx ury
        lappend lines [format "%s %.4f %.4f" $role [expr {($llx + $urx) / 2.0}] \
            [expr {($lly + $ury) / 2.0}]]
    }
    select clear
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# TOP CELL
proc r_array::main {overrides} {
    set parameters [dict merge [defaults] $overrides]
    check $parameters
    set plan [plan $parameters]
    set route [route $parameters $plan]
    set name [dict get $parameters name]

    units microns
    drc off
    snap internal
    load $name

    array_draw $parameters $route
    ties_draw $parameters $plan $route
    guard_ring_draw [dict get $route extent] [dict get $parameters ring_width]
    wiring_draw $parameters $route
    labels_draw $parameters $route

    positions_write [dict get $parameters positions]
    gds write [dict get $parameters gds]
    save [file rootname [dict get $parameters mag]]
}
