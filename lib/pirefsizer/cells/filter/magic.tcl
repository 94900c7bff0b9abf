namespace eval filter {
    variable device sky130::sky130_fd_pr__cap_mim_m3_1
    variable grid 0.005 ;# um
}

source [file join [file dirname [file dirname [file normalize [info script]]]] shapes.tcl]
namespace eval filter {
    namespace import ::shapes::*
}

# PARAMETERS
# The caller gives name, w and l, the MIM's plate; these are the drawing
# rules. The kit draws a cap_mim_m3_1 from 2 to 30 um on a side.
proc filter::defaults {} {
    return {
        ring_width 0.6
        ring_gap   1.0
        via_pitch  1.2
        gds        filter.gds
        mag        filter.mag
    }
}

proc filter::required {} {
    return {name w l}
}

proc filter::ports {} {
    return {VREF VSS}
}

proc filter::check {parameters} {
    variable grid
    keys_check $parameters [required] [defaults]
    foreach key {w l} {
        set value [dict get $parameters $key]
        if {![number $value] || $value < 2 - 1e-9 || $value > 30 + 1e-9} {
            error "$key must be from 2 to 30 um, not '$value'"
        }
        if {![on_grid $value]} {
            error "$key $value um is off the $grid um grid"
        }
    }
    set merged [dict merge [defaults] $parameters]
    foreach key [dict keys [defaults]] {
        if {$key in {gds mag}} {
            continue
        }
        set value [dict get $merged $key]
        if {![number $value] || $value <= 0} {
            error "$key '$value' is not a positive number"
        }
    }
}

# GUARD RING
# Substrate tap on all four sides: diffusion, li and metal1, with a row of
# contacts down the middle.
proc filter::ring_side {llx lly urx ury width} {
    fill $llx $lly $urx $ury psd li m1
    set inset [expr {($width - 0.27) / 2.0}]
    fill [expr {$llx + $inset}] [expr {$lly + $inset}] [expr {$urx - $inset}] [expr {$ury - $inset}] psc mcon
}

proc filter::guard_ring_draw {llx lly urx ury width} {
    ring_side $llx $lly $urx [expr {$lly + $width}] $width
    ring_side $llx [expr {$ury - $width}] $urx $ury $width
    ring_side $llx $lly [expr {$llx + $width}] $ury $width
    ring_side [expr {$urx - $width}] $lly $urx $ury $width
}

# BOTTOM PLATE TO THE RING
# The metal3 plate runs down over the ring's lower side, where via2 and
# via1 take turns along a metal2 strip, so that VSS is one net.
proc filter::tie_draw {parameters left right plate_bottom} {
    set ring [dict get $parameters ring_width]
    set pitch [dict get $parameters via_pitch]
    set y [expr {$ring / 2.0}]
    fill $left [expr {$y - 0.25}] $right $plate_bottom m3
    fill $left [expr {$y - 0.25}] $right [expr {$y + 0.25}] m2
    set count [expr {int(floor(($right - $left - 0.6) / $pitch))}]
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$left + 0.3 + $index * $pitch}]
        if {$index % 2 == 0} {
            fill [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] via1
        } else {
            fill [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] via2
        }
    }
}

# LABELS
proc filter::port_draw {name index layer llx lly urx ury} {
    box_set $llx $lly $urx $ury
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    port $name class inout
    port $name use [expr {$name eq "VSS" ? "ground" : "signal"}]
}

# TOP CELL
# The kit's MIM as an instance, then flattened, so that the saved .mag
# stands alone. VREF is the top plate on metal4, VSS the ring's corner.
proc filter::main {parameters} {
    variable device
    set parameters [dict merge [defaults] $parameters]
    check $parameters
    set name [dict get $parameters name]
    set ring [dict get $parameters ring_width]
    set gap [dict get $parameters ring_gap]

    units microns
    drc off
    load ${name}_drawn
    set x0 [expr {$ring + $gap}]
    box_set $x0 $x0 $x0 $x0
    magic::gencell $device CF w [dict get $parameters w] l [dict get $parameters l]
    select cell CF
    lassign [box values] llx lly urx ury
    select clear

    set right [expr {$urx + $gap + $ring}]
    set top [expr {$ury + $gap + $ring}]
    guard_ring_draw 0 0 $right $top $ring
    tie_draw $parameters $llx $urx $lly

    flatten $name
    load $name
    set index 0
    foreach port [ports] {
        incr index
        if {$port eq "VSS"} {
            port_draw VSS $index metal1 0 0 $ring $ring
        } else {
            # the middle of the top plate
            set x [expr {$llx + 0.2 + [dict get $parameters w] / 2.0}]
            set y [expr {$lly + 0.2 + [dict get $parameters l] / 2.0}]
            port_draw $port $index metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        }
    }

    gds write [dict get $parameters gds]
    save [dict get $parameters mag]
}
