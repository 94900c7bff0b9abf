namespace eval pnp_array {
    variable device sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40
}

# PARAMETERS
proc pnp_array::defaults {} {
    return {
        name        pnp_array
        ratio       2
        unit_size   6.70
        pitch       6.44
        ring_gap    0.6
        ring_width  0.6
        track_width 0.9
        gds         pnp_array.gds
        units       pnp_array.units
    }
}

proc pnp_array::check {parameters} {
    set ratio [dict get $parameters ratio]
    if {![string is integer -strict $ratio] || $ratio < 2 || $ratio > 8} {
        error "emitter ratio must be an integer from 2 to 8, not '$ratio'"
    }
    # Neighbouring collector rings must merge, see array_draw.
    if {[dict get $parameters pitch] != 6.44} {
        error "pitch [dict get $parameters pitch] um is not the abutting pitch of 6.44 um"
    }
}

# PLACEMENT PLAN
# Q1 offsets from Q2 in units of the pitch, as {column row}.
proc pnp_array::plan {ratio} {
    set triangle {{1 0} {-1 1} {0 -1}}
    switch -- $ratio {
        2 { return {{-1 0} {1 0}} }
        3 { return $triangle }
        4 { return {{-1 0} {1 0} {0 -1} {0 1}} }
        5 { return [concat $triangle {{-1 -1} {1 1}}] }
        6 { return {{-1 0} {1 0} {0 -1} {0 1} {-1 -1} {1 1}} }
        7 { return [concat $triangle {{-1 -1} {1 1} {-2 0} {2 0}}] }
        8 { return {{-1 -1} {0 -1} {1 -1} {-1 0} {1 0} {-1 1} {0 1} {1 1}} }
    }
    error "no placement for emitter ratio $ratio"
}

proc pnp_array::plan_check {offsets ratio} {
    if {[llength $offsets] != $ratio} {
        error "placement has [llength $offsets] Q1 units, not $ratio"
    }
    if {[llength [lsort -unique $offsets]] != $ratio} {
        error "placement repeats a position"
    }
    set sum_column 0
    set sum_row 0
    foreach offset $offsets {
        lassign $offset column row
        if {$column == 0 && $row == 0} {
            error "placement puts Q1 on Q2"
        }
        incr sum_column $column
        incr sum_row $row
    }
    if {$sum_column != 0 || $sum_row != 0} {
        error "Q1 offsets sum to ($sum_column, $sum_row), not zero"
    }
}

# Grid with one ring of dummies around the active units; returns
# columns, rows and the role of each position as a dict keyed by {column row}.
proc pnp_array::grid {ratio} {
    set offsets [plan $ratio]
    plan_check $offsets $ratio

    set reach_column 0
    set reach_row 0
    foreach offset $offsets {
        lassign $offset column row
        set reach_column [expr {max($reach_column, abs($column))}]
        set reach_row [expr {max($reach_row, abs($row))}]
    }
    set columns [expr {2 * $reach_column + 3}]
    set rows [expr {2 * $reach_row + 3}]
    set centre_column [expr {$reach_column + 1}]
    set centre_row [expr {$reach_row + 1}]

    set roles [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            dict set roles [list $column $row] dummy
        }
    }
    dict set roles [list $centre_column $centre_row] Q2
    foreach offset $offsets {
        lassign $offset column row
        dict set roles [list [expr {$centre_column + $column}] [expr {$centre_row + $row}]] Q1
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
    set count [dict create Q1 0 dummy 0]
    set placed {}
    dict for {position role} [dict get $grid roles] {
        lassign $position column row
        if {$role eq "Q2"} {
            set name Q2
        } else {
            dict incr count $role
            set name ${role}_[dict get $count $role]
        }
        set x [expr {$x0 + $column * $pitch}]
        set y [expr {$y0 + $row * $pitch}]
        unit_draw $name $x $y
        lappend placed [list $name $role $x $y]
    }
    return $placed
}

# BASE AND DUMMY TIES
# Local interconnect straps at the middle of each side of a unit: base ring
# to collector ring, and on a dummy on to the emitter as well.
proc pnp_array::ties_draw {parameters placed} {
    set size [dict get $parameters unit_size]
    set middle [expr {$size / 2.0}]
    foreach unit $placed {
        lassign $unit name role x y
        set inner [expr {$role eq "dummy" ? 1.75 : 1.1}]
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
# spine over the left dummy column and leave on the left, E2 leaves on the right.
proc pnp_array::track_band {parameters net} {
    set width [dict get $parameters track_width]
    set low [expr {$net eq "E1" ? 2.0 : 3.8}]
    return [list $low [expr {$low + $width}]]
}

proc pnp_array::wiring_draw {parameters placed origin extent} {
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

    set spine_low {}
    set spine_high {}
    set spine_x [expr {$x0 + 2.9}]
    set width [dict get $parameters track_width]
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
                set spine_low [expr {$spine_low eq {} ? $y + $low : min($spine_low, $y + $low)}]
                set spine_high [expr {$spine_high eq {} ? $y + $high : max($spine_high, $y + $high)}]
            } else {
                set from [expr {[tcl::mathfunc::min {*}$xs] + 2.0}]
                set to $right
            }
            box values ${from}um [expr {$y + $low}]um ${to}um [expr {$y + $high}]um
            paint m2
        }
    }
    box values ${spine_x}um ${spine_low}um [expr {$spine_x + $width}]um ${spine_high}um
    paint m2
}

# LABELS
proc pnp_array::port_draw {name index layer llx lly urx ury} {
    box values ${llx}um ${lly}um ${urx}um ${ury}um
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    port $name class inout
    port $name use [expr {$name eq "VSS" ? "ground" : "signal"}]
}

proc pnp_array::labels_draw {parameters placed extent} {
    lassign $extent left bottom right top
    set width [dict get $parameters ring_width]
    set ends [dict create]
    foreach unit $placed {
        lassign $unit name role x y
        if {$role eq "Q2"} {
            dict set ends E2 $y
        }
        if {$role eq "Q1" && ![dict exists $ends E1]} {
            dict set ends E1 $y
        }
    }
    lassign [track_band $parameters E1] low high
    set y [dict get $ends E1]
    port_draw E1 1 metal2 $left [expr {$y + $low}] [expr {$left + 0.5}] [expr {$y + $high}]
    lassign [track_band $parameters E2] low high
    set y [dict get $ends E2]
    port_draw E2 2 metal2 [expr {$right - 0.5}] [expr {$y + $low}] $right [expr {$y + $high}]
    port_draw VSS 3 metal1 $left $bottom [expr {$left + $width}] [expr {$bottom + $width}]
}

# UNIT POSITIONS
# Read back from the placed instances, so the centroid check sees the drawing.
proc pnp_array::units_write {path} {
    set cell [cellname list self]
    set lines {}
    foreach instance [lsort -dictionary [cellname list childinst $cell]] {
        if {![regexp {^(Q1|Q2|dummy)(_[0-9]+)?$} $instance -> role]} {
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
    set grid [grid [dict get $parameters ratio]]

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
    wiring_draw $parameters $placed $origin $extent
    labels_draw $parameters $placed $extent

    units_write [dict get $parameters units]
    gds write [dict get $parameters gds]
    save [dict get $parameters name]
}
