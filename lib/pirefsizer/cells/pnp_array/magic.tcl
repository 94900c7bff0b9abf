namespace eval pnp_array {
    variable device sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40
}

# PARAMETERS
proc pnp_array::defaults {} {
    return {
        name        pnp_array
        ratio       2
        units       4
        unit_size   6.70
        pitch       6.44
        ring_gap    0.6
        ring_width  0.6
        track_width 0.9
        gds         pnp_array.gds
        positions   pnp_array.units
    }
}

proc pnp_array::check {parameters} {
    set ratio [dict get $parameters ratio]
    if {![string is integer -strict $ratio] || $ratio < 2 || $ratio > 8} {
        error "emitter ratio must be an integer from 2 to 8, not '$ratio'"
    }
    set units [dict get $parameters units]
    if {![string is integer -strict $units] || $units < 1 || $units > 8} {
        error "Q2 units must be an integer from 1 to 8, not '$units'"
    }
    # Neighbouring collector rings must merge, see array_draw.
    if {[dict get $parameters pitch] != 6.44} {
        error "pitch [dict get $parameters pitch] um is not the abutting pitch of 6.44 um"
    }
}

# PLACEMENT PLAN
# Offsets are doubled and taken from the centre of the active block, so that
# they are integers for odd and even sizes alike. Every role is filled with
# groups whose offsets sum to zero: the centre, mirrored pairs, and a
# triangle for an odd Q1 when Q2 is odd as well.
proc pnp_array::fill {columns rows ratio units} {
    set need [dict create Q1 [expr {$ratio * $units}] Q2 $units]
    set odd [expr {$columns % 2 == 1 && $rows % 2 == 1}]
    set offsets [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict set offsets [list [expr {2 * $column - $columns + 1}] [expr {2 * $row - $rows + 1}]] {}
        }
    }

    set groups {}
    if {$units % 2 == 1} {
        if {!$odd} {
            return {}
        }
        if {$ratio % 2 == 1} {
            if {$columns < 3 || $rows < 3} {
                return {}
            }
            # Q1 cannot take the centre, so a triangle takes its odd unit
            # and the mirror triangle goes to Q2, or to dummies for one Q2.
            lappend groups {Q1 {{2 0} {-2 2} {0 -2}}}
            if {$units == 1} {
                lappend groups {Q2 {{0 0}}} {dummy {{-2 0} {2 -2} {0 2}}}
            } else {
                lappend groups {Q2 {{-2 0} {2 -2} {0 2}}} {dummy {{0 0}}}
            }
        } else {
            lappend groups {Q2 {{0 0}}}
        }
    } elseif {$odd} {
        lappend groups {dummy {{0 0}}}
    }
    foreach group $groups {
        lassign $group role cells
        foreach offset $cells {
            dict set offsets $offset $role
        }
        if {$role ne "dummy"} {
            dict incr need $role -[llength $cells]
        }
    }

    # Pairs from the centre outwards go to Q2, then Q1, then dummies.
    set order {}
    dict for {offset role} $offsets {
        lassign $offset x y
        lappend order [list [expr {$x * $x + $y * $y}] $y $x]
    }
    foreach entry [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $order]]] {
        lassign $entry distance y x
        if {[dict get $offsets [list $x $y]] ne ""} {
            continue
        }
        set role dummy
        foreach candidate {Q2 Q1} {
            if {[dict get $need $candidate] > 0} {
                set role $candidate
                dict incr need $candidate -2
                break
            }
        }
        dict set offsets [list $x $y] $role
        dict set offsets [list [expr {-$x}] [expr {-$y}]] $role
    }
    if {[dict get $need Q1] != 0 || [dict get $need Q2] != 0} {
        return {}
    }

    set roles [dict create]
    dict for {offset role} $offsets {
        lassign $offset x y
        dict set roles [list [expr {($x + $columns - 1) / 2}] [expr {($y + $rows - 1) / 2}]] $role
    }
    return $roles
}

# The smallest block that takes the units, no more than about twice as wide as high.
proc pnp_array::plan {ratio units} {
    if {![string is integer -strict $ratio] || $ratio < 2 || $ratio > 8} {
        error "no placement for emitter ratio $ratio"
    }
    if {![string is integer -strict $units] || $units < 1 || $units > 8} {
        error "no placement for $units Q2 units"
    }
    set count [expr {$units * ($ratio + 1)}]
    set sizes {}
    for {set rows 1} {$rows <= $count} {incr rows} {
        for {set columns $rows} {$columns <= 2 * $rows + 1} {incr columns} {
            if {$columns * $rows >= $count} {
                lappend sizes [list [expr {$columns * $rows}] [expr {$columns - $rows}] $columns $rows]
            }
        }
    }
    foreach size [lsort -integer -index 0 [lsort -integer -index 1 $sizes]] {
        lassign $size area spread columns rows
        set roles [fill $columns $rows $ratio $units]
        if {$roles ne {}} {
            return [dict create columns $columns rows $rows roles $roles]
        }
    }
    error "no placement for emitter ratio $ratio with $units Q2 units"
}

# Counts and centroids in whole grid steps: the sum over Q1 must be K times
# the sum over Q2.
proc pnp_array::plan_check {plan ratio units} {
    set count [dict create Q1 0 Q2 0 dummy 0]
    set sum [dict create Q1 {0 0} Q2 {0 0} dummy {0 0}]
    set cells [expr {[dict get $plan columns] * [dict get $plan rows]}]
    if {[dict size [dict get $plan roles]] != $cells} {
        error "placement fills [dict size [dict get $plan roles]] of $cells positions"
    }
    dict for {position role} [dict get $plan roles] {
        if {![dict exists $count $role]} {
            error "placement has a unit with role '$role'"
        }
        lassign $position column row
        lassign [dict get $sum $role] sum_column sum_row
        dict set sum $role [list [expr {$sum_column + $column}] [expr {$sum_row + $row}]]
        dict incr count $role
    }
    if {[dict get $count Q2] != $units} {
        error "placement has [dict get $count Q2] Q2 units, not $units"
    }
    if {[dict get $count Q1] != $ratio * $units} {
        error "placement has [dict get $count Q1] Q1 units, not [expr {$ratio * $units}]"
    }
    lassign [dict get $sum Q1] column_1 row_1
    lassign [dict get $sum Q2] column_2 row_2
    if {$column_1 != $ratio * $column_2 || $row_1 != $ratio * $row_2} {
        error "placement puts the centroids of Q1 and Q2 apart"
    }
}

# Grid with one ring of dummies around the active block; returns
# columns, rows and the role of each position as a dict keyed by {column row}.
proc pnp_array::grid {ratio {units 4}} {
    set plan [plan $ratio $units]
    plan_check $plan $ratio $units

    set columns [expr {[dict get $plan columns] + 2}]
    set rows [expr {[dict get $plan rows] + 2}]
    set roles [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict set roles [list $column $row] dummy
        }
    }
    dict for {position role} [dict get $plan roles] {
        lassign $position column row
        dict set roles [list [expr {$column + 1}] [expr {$row + 1}]] $role
    }
    return [dict create columns $columns rows $rows roles $roles]
}

# UNITS
proc pnp_array::unit_draw {name x y} {
    variable device
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell $device $name
}

# The kit cell is 6.70 um square, but at that pitch the collector rings of
# neighbours sit 0.26 um apart (difftap.3), and at 6.71 um the p+ implant
# leaves a gap (psdm.1). At 6.44 um the rings abut and are shared, which is
# the kit's own xstep.
proc pnp_array::array_draw {parameters grid origin} {
    set pitch [dict get $parameters pitch]
    lassign $origin x0 y0
    set count [dict create Q1 0 Q2 0 dummy 0]
    set placed {}
    foreach position [lsort -dictionary [dict keys [dict get $grid roles]]] {
        lassign $position column row
        set role [dict get $grid roles $position]
        dict incr count $role
        set name ${role}_[dict get $count $role]
        set x [expr {$x0 + $column * $pitch}]
        set y [expr {$y0 + $row * $pitch}]
        unit_draw $name $x $y
        lappend placed [list $name $role $x $y]
    }
    return $placed
}

# DUMMY TIES
# Local interconnect straps at the middle of each side of a dummy, from the
# collector ring over the base ring to the emitter.
proc pnp_array::ties_draw {parameters placed} {
    set size [dict get $parameters unit_size]
    set middle [expr {$size / 2.0}]
    foreach unit $placed {
        lassign $unit name role x y
        if {$role ne "dummy"} {
            continue
        }
        set inner 1.75
        set outer 0.4
        foreach {from to} [list $outer $inner [expr {$size - $inner}] [expr {$size - $outer}]] {
            box values [expr {$x + $from}]um [expr {$y + $middle - 0.25}]um \
                [expr {$x + $to}]um [expr {$y + $middle + 0.25}]um
            paint li
            box values [expr {$x + $middle - 0.25}]um [expr {$y + $from}]um \
                [expr {$x + $middle + 0.25}]um [expr {$y + $to}]um
            paint li
        }
    }
}

# GUARD RING
proc pnp_array::ring_side {llx lly urx ury width} {
    box values ${llx}um ${lly}um ${urx}um ${ury}um
    paint psd
    paint li
    paint m1
    set inset [expr {($width - 0.27) / 2.0}]
    box values [expr {$llx + $inset}]um [expr {$lly + $inset}]um \
        [expr {$urx - $inset}]um [expr {$ury - $inset}]um
    paint psc
    paint mcon
}

proc pnp_array::guard_ring_draw {llx lly urx ury width} {
    ring_side $llx $lly $urx [expr {$lly + $width}] $width
    ring_side $llx [expr {$ury - $width}] $urx $ury $width
    ring_side $llx $lly [expr {$llx + $width}] $ury $width
    ring_side [expr {$urx - $width}] $lly $urx $ury $width
}

# Straps across the gap from the ring to the collector rings of the outer
# dummies, one at the middle of every unit side that faces the ring.
proc pnp_array::ring_ties_draw {parameters grid origin} {
    set pitch [dict get $parameters pitch]
    set size [dict get $parameters unit_size]
    set gap [dict get $parameters ring_gap]
    set middle [expr {$size / 2.0}]
    lassign $origin x0 y0
    set x1 [expr {$x0 + ([dict get $grid columns] - 1) * $pitch + $size}]
    set y1 [expr {$y0 + ([dict get $grid rows] - 1) * $pitch + $size}]
    for {set column 0} {$column < [dict get $grid columns]} {incr column} {
        set x [expr {$x0 + $column * $pitch + $middle}]
        foreach {from to} [list [expr {$y0 - $gap - 0.1}] [expr {$y0 + 0.4}] \
                [expr {$y1 - 0.4}] [expr {$y1 + $gap + 0.1}]] {
            box values [expr {$x - 0.25}]um ${from}um [expr {$x + 0.25}]um ${to}um
            paint li
        }
    }
    for {set row 0} {$row < [dict get $grid rows]} {incr row} {
        set y [expr {$y0 + $row * $pitch + $middle}]
        foreach {from to} [list [expr {$x0 - $gap - 0.1}] [expr {$x0 + 0.4}] \
                [expr {$x1 - 0.4}] [expr {$x1 + $gap + 0.1}]] {
            box values ${from}um [expr {$y - 0.25}]um ${to}um [expr {$y + 0.25}]um
            paint li
        }
    }
}

# EMITTER WIRING
# Two metal2 tracks run over every row of emitters, E1 low and E2 high.
# Each active emitter takes a via1 to its own track. E1 rows join on a
# spine over the left dummy column and leave on the left, E2 rows join over
# the right dummy column and leave on the right.
proc pnp_array::track_band {parameters net} {
    set width [dict get $parameters track_width]
    set low [expr {$net eq "E1" ? 2.0 : 3.8}]
    return [list $low [expr {$low + $width}]]
}

proc pnp_array::wiring_draw {parameters grid placed origin extent} {
    set pitch [dict get $parameters pitch]
    set width [dict get $parameters track_width]
    lassign $origin x0 y0
    lassign $extent left bottom right top
    set rows [dict create]
    foreach unit $placed {
        lassign $unit name role x y
        if {$role eq "dummy"} {
            continue
        }
        set net [expr {$role eq "Q1" ? "E1" : "E2"}]
        lassign [track_band $parameters $net] low high
        box values [expr {$x + 2.05}]um [expr {$y + $low + 0.1}]um \
            [expr {$x + 4.65}]um [expr {$y + $high - 0.1}]um
        paint via1
        dict lappend rows $y [list $net $x]
    }

    set spines [dict create \
        E1 [list [expr {$x0 + 2.9}] {} {}] \
        E2 [list [expr {$x0 + ([dict get $grid columns] - 1) * $pitch + 2.9}] {} {}]]
    dict for {y row} $rows {
        foreach net {E1 E2} {
            set xs {}
            foreach entry $row {
                if {[lindex $entry 0] eq $net} {
                    lappend xs [lindex $entry 1]
                }
            }
            if {$xs eq {}} {
                continue
            }
            lassign [track_band $parameters $net] low high
            if {$net eq "E1"} {
                set from $left
                set to [expr {[tcl::mathfunc::max {*}$xs] + 4.7}]
            } else {
                set from [expr {[tcl::mathfunc::min {*}$xs] + 2.0}]
                set to $right
            }
            box values ${from}um [expr {$y + $low}]um ${to}um [expr {$y + $high}]um
            paint m2
            lassign [dict get $spines $net] spine_x spine_low spine_high
            set spine_low [expr {$spine_low eq {} ? $y + $low : min($spine_low, $y + $low)}]
            set spine_high [expr {$spine_high eq {} ? $y + $high : max($spine_high, $y + $high)}]
            dict set spines $net [list $spine_x $spine_low $spine_high]
        }
    }
    dict for {net spine} $spines {
        lassign $spine spine_x spine_low spine_high
        box values ${spine_x}um ${spine_low}um [expr {$spine_x + $width}]um ${spine_high}um
        paint m2
    }
}

# BASE WIRING
# Every active base ring takes a row of contacts on its lower side to a
# metal1 track across the row. The tracks join on a metal1 spine in the
# gap between the emitters of two middle columns, which drops to a via1 in
# the bottom dummy row and leaves on metal2 through the guard ring. Returns
# the x of the spine.
proc pnp_array::base_draw {parameters grid placed origin} {
    set pitch [dict get $parameters pitch]
    set size [dict get $parameters unit_size]
    set overlap [expr {$size - $pitch}]
    lassign $origin x0 y0

    # Between columns the shared collector ring is free of metal1.
    set active_columns [expr {[dict get $grid columns] - 2}]
    set spine [expr {$x0 + ($active_columns / 2 + 1) * $pitch + $overlap / 2.0}]

    set rows [dict create]
    foreach unit $placed {
        lassign $unit name role x y
        if {$role ne "dummy"} {
            dict lappend rows $y $x
        }
    }

    set spine_high $y0
    dict for {y xs} $rows {
        set from [expr {min([tcl::mathfunc::min {*}$xs] + 0.945, $spine - 0.25)}]
        set to [expr {max([tcl::mathfunc::max {*}$xs] + 5.755, $spine + 0.25)}]
        box values ${from}um [expr {$y + 0.945}]um ${to}um [expr {$y + 1.305}]um
        paint m1
        foreach x $xs {
            box values [expr {$x + 1.0}]um [expr {$y + 0.99}]um [expr {$x + 5.7}]um [expr {$y + 1.26}]um
            paint mcon
        }
        set spine_high [expr {max($spine_high, $y + 1.305)}]
    }
    box values [expr {$spine - 0.25}]um ${y0}um [expr {$spine + 0.25}]um ${spine_high}um
    paint m1
    box values [expr {$spine - 0.25}]um ${y0}um [expr {$spine + 0.25}]um [expr {$y0 + 0.5}]um
    paint via1
    box values [expr {$spine - 0.25}]um 0um [expr {$spine + 0.25}]um [expr {$y0 + 0.5}]um
    paint m2
    return $spine
}

# LABELS
proc pnp_array::port_draw {name index layer llx lly urx ury} {
    box values ${llx}um ${lly}um ${urx}um ${ury}um
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    port $name class inout
    port $name use [expr {$name eq "VSS" ? "ground" : "signal"}]
}

proc pnp_array::labels_draw {parameters placed extent spine} {
    lassign $extent left bottom right top
    set width [dict get $parameters ring_width]
    set ends [dict create]
    foreach unit $placed {
        lassign $unit name role x y
        foreach {net owner} {E1 Q1 E2 Q2} {
            if {$role eq $owner && ![dict exists $ends $net]} {
                dict set ends $net $y
            }
        }
    }
    lassign [track_band $parameters E1] low high
    set y [dict get $ends E1]
    port_draw E1 1 metal2 $left [expr {$y + $low}] [expr {$left + 0.5}] [expr {$y + $high}]
    lassign [track_band $parameters E2] low high
    set y [dict get $ends E2]
    port_draw E2 2 metal2 [expr {$right - 0.5}] [expr {$y + $low}] $right [expr {$y + $high}]
    port_draw VB 3 metal2 [expr {$spine - 0.25}] $bottom [expr {$spine + 0.25}] [expr {$bottom + 0.5}]
    port_draw VSS 4 metal1 $left $bottom [expr {$left + $width}] [expr {$bottom + $width}]
}

# UNIT POSITIONS
# Read back from the placed instances, so the centroid check sees the drawing.
proc pnp_array::units_write {path} {
    set cell [cellname list self]
    set lines {}
    foreach instance [lsort -dictionary [cellname list childinst $cell]] {
        if {![regexp {^(Q1|Q2|dummy)_[0-9]+$} $instance -> role]} {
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
proc pnp_array::main {{overrides {}}} {
    set parameters [dict merge [defaults] $overrides]
    check $parameters
    set grid [grid [dict get $parameters ratio] [dict get $parameters units]]

    set pitch [dict get $parameters pitch]
    set size [dict get $parameters unit_size]
    set gap [dict get $parameters ring_gap]
    set width [dict get $parameters ring_width]
    set margin [expr {$gap + $width}]
    set origin [list $margin $margin]
    set right [expr {2 * $margin + ([dict get $grid columns] - 1) * $pitch + $size}]
    set top [expr {2 * $margin + ([dict get $grid rows] - 1) * $pitch + $size}]
    set extent [list 0 0 $right $top]

    units microns
    drc off
    load [dict get $parameters name]

    set placed [array_draw $parameters $grid $origin]
    ties_draw $parameters $placed
    guard_ring_draw 0 0 $right $top $width
    ring_ties_draw $parameters $grid $origin
    wiring_draw $parameters $grid $placed $origin $extent
    set spine [base_draw $parameters $grid $placed $origin]
    labels_draw $parameters $placed $extent $spine

    units_write [dict get $parameters positions]
    gds write [dict get $parameters gds]
    save [dict get $parameters name]
}
