namespace eval trim {
    variable device sky130::sky130_fd_pr__nfet_g5v0d10v5
    variable grid 0.005 ;# um
}

source [file join [file dirname [file dirname [file normalize [info script]]]] shapes.tcl]
namespace eval trim {
    namespace import ::shapes::*
}

# PARAMETERS
# The caller gives name, bits and switches; these are the drawing rules.
# The n-well ring must reach 1.03 um inside the deep n-well edge and 0.4 um
# outside (nwell.5a), and deep n-wells stay 6.3 um apart (dnwell.3).
proc trim::defaults {} {
    return {
        tap_width      0.6
        device_gap     0.6
        gate_gap       1.0
        tap_well_gap   0.6
        nwell_inside   1.5
        nwell_outside  0.5
        dnwell_space   6.3
        guard_gap      1.5
        ring_width     0.6
        wire_width     0.5
        gds            trim.gds
        mag            trim.mag
    }
}

proc trim::count {value low high} {
    return [expr {[regexp {^[1-9][0-9]*$} $value] && $value >= $low && $value <= $high}]
}

proc trim::check {parameters} {
    variable grid
    if {![string is list $parameters] || [llength $parameters] % 2 != 0} {
        error "parameters are not a list of keys and values"
    }
    foreach key {name bits switches} {
        if {![dict exists $parameters $key]} {
            error "parameter '$key' is missing"
        }
    }
    set name [dict get $parameters name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "name '$name' is not a cell name of lower case letters, digits and underscores"
    }
    set bits [dict get $parameters bits]
    if {![count $bits 1 8]} {
        error "bits must be an integer from 1 to 8, not '$bits'"
    }
    set switches [dict get $parameters switches]
    if {![string is list $switches]} {
        error "switches is not a list"
    }
    if {[llength $switches] != $bits} {
        error "switches has [llength $switches] entries, not one for each of $bits bits"
    }

    set bit 0
    foreach switch $switches {
        set where "switch $bit"
        if {![string is list $switch] || [llength $switch] % 2 != 0} {
            error "$where: '$switch' is not a list of keys and values"
        }
        foreach key {w l fingers} {
            if {![dict exists $switch $key]} {
                error "$where: '$key' is missing"
            }
        }
        set w [dict get $switch w]
        set l [dict get $switch l]
        set fingers [dict get $switch fingers]
        if {![count $fingers 1 8]} {
            error "$where: fingers must be an integer from 1 to 8, not '$fingers'"
        }
        if {![number $l] || $l < 0.5 || $l > 20} {
            error "$where: l must be from 0.5 to 20 um, not '$l'"
        }
        if {![on_grid $l]} {
            error "$where: l $l um is off the $grid um grid"
        }
        if {![number $w]} {
            error "$where: w must be a width in um, not '$w'"
        }
        set finger [expr {double($w) / $fingers}]
        if {$finger < 0.42 - 1e-9 || $finger > 40 + 1e-9} {
            error "$where: w $w um in $fingers fingers gives $finger um fingers, not 0.42 to 40 um"
        }
        if {![on_grid $finger]} {
            error "$where: w $w um in $fingers fingers gives $finger um fingers, off the $grid um grid"
        }
        incr bit
    }
}

proc trim::finger {switch} {
    return [expr {double([dict get $switch w]) / [dict get $switch fingers]}]
}

# Node N(k) of the chain; N0 is the emitter of Q3.
proc trim::node {index} {
    return [expr {$index == 0 ? "E3" : "N$index"}]
}

# BOXES
proc trim::via {x y} {
    fill [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] via1
}

# SWITCH DEVICE
# Drawn with gate contacts on top only, so that the source strips can run
# down to the p-well tap. Returns the drawn box.
proc trim::device_draw {name switch x y} {
    variable device
    box_set $x $y $x $y
    magic::gencell $device $name w [finger $switch] l [dict get $switch l] \
        nf [dict get $switch fingers] guard 0 topc 1 botc 0
    select cell $name
    set drawn [box values]
    select clear
    return $drawn
}

# The kit draws the outer strips a contact's half width and diffusion
# surround inside the box, and the poly a gate extension below the
# diffusion. Even strips, the outer ones, are the source.
proc trim::strips {switch drawn} {
    lassign $drawn llx lly urx ury
    set rules $sky130::ruleset
    set edge [expr {[dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    set fingers [dict get $switch fingers]
    set pitch [expr {($urx - $llx - 2 * $edge) / $fingers}]
    set bottom [expr {$lly + [dict get $rules gate_extension]}]
    set xs {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend xs [expr {$llx + $edge + $strip * $pitch}]
    }
    return [list $xs $bottom $pitch]
}

proc trim::device_wiring_draw {switch drawn tap_bottom drain_y} {
    lassign $drawn llx lly urx ury
    lassign [strips $switch $drawn] xs bottom pitch
    set l [dict get $switch l]

    # Gate bar over the top contacts. The kit's metal1 pad on a gate
    # contact lies 0.05 to 0.28 um below the top of the box.
    set first [expr {[lindex $xs 0] + $pitch / 2.0}]
    set last [expr {[lindex $xs end] - $pitch / 2.0}]
    fill [expr {$first - $l / 2.0 + 0.02}] [expr {$ury - 0.28}] \
        [expr {$last + $l / 2.0 - 0.02}] [expr {$ury + 0.22}] m1

    # sources down to the tap, drains up to metal2
    set strip 0
    foreach x $xs {
        if {$strip % 2 == 0} {
            fill [expr {$x - 0.115}] $tap_bottom [expr {$x + 0.115}] [expr {$bottom + 0.1}] m1
        } else {
            fill [expr {$x - 0.16}] [expr {$drain_y - 0.22}] [expr {$x + 0.16}] [expr {$drain_y + 0.22}] m1
            via $x $drain_y
        }
        incr strip
    }
    return [list [expr {($llx + $urx) / 2.0}] [expr {$ury - 0.03}] [lindex $xs 1]]
}

# SWITCH TILE
# One deep n-well: n-well ring on its edge with an n+ tap for VDD, the
# isolated p-well inside with a p+ tap ring, and the device in the middle.
# X0 is the left edge of the deep n-well; returns the places the wiring needs.
proc trim::switch_draw {parameters bit x0 y0 height} {
    set switch [lindex [dict get $parameters switches] $bit]
    set tap [dict get $parameters tap_width]
    set inside [dict get $parameters nwell_inside]
    set outside [dict get $parameters nwell_outside]
    set tap_well [dict get $parameters tap_well_gap]
    set gap [dict get $parameters device_gap]

    set device_x [expr {$x0 + $inside + $tap_well + $tap + $gap}]
    set device_y [expr {$y0 + $inside + $tap_well + $tap + $gap}]
    set drawn [device_draw M$bit $switch $device_x $device_y]
    lassign $drawn llx lly urx ury

    set x1 [expr {$urx + $gap + $tap + $tap_well + $inside}]
    set y1 [expr {$y0 + $height}]
    fill $x0 $y0 $x1 $y1 dnwell

    # isolated p-well and its tap
    set well [list [expr {$x0 + $inside}] [expr {$y0 + $inside}] [expr {$x1 - $inside}] [expr {$y1 - $inside}]]
    fill {*}$well pwell
    lassign $well wllx wlly wurx wury
    set ptap [list [expr {$wllx + $tap_well}] [expr {$wlly + $tap_well}] \
        [expr {$wurx - $tap_well}] [expr {$wury - $tap_well}]]
    tap_ring {*}$ptap $tap mvpsd mvpsc

    # n-well ring over the deep n-well edge, n+ tap in its middle
    set width [expr {$inside + $outside}]
    set nllx [expr {$x0 - $outside}]
    set nlly [expr {$y0 - $outside}]
    set nurx [expr {$x1 + $outside}]
    set nury [expr {$y1 + $outside}]
    fill $nllx $nlly $nurx [expr {$nlly + $width}] nwell
    fill $nllx [expr {$nury - $width}] $nurx $nury nwell
    fill $nllx $nlly [expr {$nllx + $width}] $nury nwell
    fill [expr {$nurx - $width}] $nlly $nurx $nury nwell
    set offset [expr {($width - $tap) / 2.0}]
    set ntap [list [expr {$nllx + $offset}] [expr {$nlly + $offset}] \
        [expr {$nurx - $offset}] [expr {$nury - $offset}]]
    tap_ring {*}$ntap $tap mvnsd mvnsc

    set drain_y [dict get $parameters drain_y]
    lassign [device_wiring_draw $switch $drawn [expr {[lindex $ptap 1] + $tap / 2.0}] $drain_y] \
        gate_x gate_y drain_x
    return [dict create x1 $x1 nwell [list $nllx $nlly $nurx $nury] ptap $ptap ntap $ntap \
        gate [list $gate_x $gate_y] drain $drain_x centre [expr {($llx + $urx) / 2.0}]]
}

# SIZES
# Every tile is as tall as the tallest device, and the drains meet metal2
# at a height that lies on the narrowest finger.
proc trim::tallest {boxes} {
    set heights {}
    foreach drawn $boxes {
        lassign $drawn llx lly urx ury
        lappend heights [expr {$ury - $lly}]
    }
    return [tcl::mathfunc::max {*}$heights]
}

proc trim::narrowest {parameters} {
    set widths {}
    foreach switch [dict get $parameters switches] {
        lappend widths [finger $switch]
    }
    return [tcl::mathfunc::min {*}$widths]
}

# Device boxes from a dry run of the kit's generator in a scratch cell.
proc trim::measure {parameters} {
    load trim_measure
    set boxes {}
    set x 0
    set bit 0
    foreach switch [dict get $parameters switches] {
        set drawn [device_draw S$bit $switch $x 0]
        lappend boxes $drawn
        set x [expr {[lindex $drawn 2] + 10}]
        incr bit
    }
    return $boxes
}

# GUARD RING
proc trim::guard_ring_draw {parameters llx lly urx ury} {
    tap_ring $llx $lly $urx $ury [dict get $parameters ring_width] mvpsd mvpsc
}

# WIRING BETWEEN TILES
# Each drain runs on metal2 into the next tile and lands on its p-well tap,
# which is that switch's source. The last drain leaves beside the last tile.
proc trim::links_draw {parameters tiles drain_y bottom top} {
    set wire [dict get $parameters wire_width]
    set half [expr {$wire / 2.0}]
    set tap [dict get $parameters tap_width]
    set bits [llength $tiles]
    set ends {}

    for {set bit 0} {$bit < $bits} {incr bit} {
        set tile [lindex $tiles $bit]
        set from [expr {[dict get $tile drain] - 0.2}]
        if {$bit + 1 < $bits} {
            set next [lindex $tiles [expr {$bit + 1}]]
            set to [expr {[lindex [dict get $next ptap] 0] + $tap / 2.0}]
            via $to $drain_y
            set to [expr {$to + 0.2}]
        } else {
            set to [expr {[lindex [dict get $tile nwell] 2] + [dict get $parameters guard_gap] / 2.0 + $half}]
            fill [expr {$to - $wire}] $bottom $to [expr {$drain_y + $half}] m2
            lappend ends [list [node [expr {$bit + 1}]] [expr {$to - $wire}]]
        }
        fill $from [expr {$drain_y - $half}] $to [expr {$drain_y + $half}] m2

        # source node down to the bottom edge
        set x [dict get $tile centre]
        set tap_y [expr {[lindex [dict get $tile ptap] 1] + $tap / 2.0}]
        via $x $tap_y
        fill [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$tap_y + 0.2}] m2
        lappend ends [list [node $bit] [expr {$x - $half}]]

        # gate up to the top edge
        lassign [dict get $tile gate] x y
        via $x $y
        fill [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] $top m2
        lappend ends [list TRIM$bit [expr {$x - $half}]]

        # VDD across the gap to the next n-well ring
        if {$bit + 1 < $bits} {
            set ntap [dict get $tile ntap]
            set next_ntap [dict get [lindex $tiles [expr {$bit + 1}]] ntap]
            fill [expr {[lindex $ntap 2] - $tap}] [expr {[lindex $ntap 3] - $tap}] \
                [expr {[lindex $next_ntap 0] + $tap}] [lindex $ntap 3] m1
        }
    }
    return $ends
}

# LABELS
proc trim::port_draw {name index layer llx lly urx ury} {
    box_set $llx $lly $urx $ury
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    switch -glob -- $name {
        TRIM* { port $name class input; port $name use signal }
        VDD   { port $name class inout; port $name use power }
        VSS   { port $name class inout; port $name use ground }
        default { port $name class inout; port $name use signal }
    }
}

proc trim::ports {bits} {
    set names {}
    for {set index 0} {$index <= $bits} {incr index} {
        lappend names [node $index]
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names TRIM$bit
    }
    return [concat $names VDD VSS]
}

proc trim::labels_draw {parameters ends vdd_y extent} {
    lassign $extent left bottom right top
    set wire [dict get $parameters wire_width]
    set ring [dict get $parameters ring_width]
    set places [dict create]
    foreach end $ends {
        dict set places {*}$end
    }
    set index 0
    foreach name [ports [dict get $parameters bits]] {
        incr index
        switch -glob -- $name {
            TRIM* {
                set x [dict get $places $name]
                port_draw $name $index metal2 $x [expr {$top - $wire}] [expr {$x + $wire}] $top
            }
            VDD {
                port_draw $name $index metal2 $left [expr {$vdd_y - $wire / 2.0}] \
                    [expr {$left + $wire}] [expr {$vdd_y + $wire / 2.0}]
            }
            VSS {
                port_draw $name $index metal1 $left $bottom [expr {$left + $ring}] [expr {$bottom + $ring}]
            }
            default {
                set x [dict get $places $name]
                port_draw $name $index metal2 $x $bottom [expr {$x + $wire}] [expr {$bottom + $wire}]
            }
        }
    }
}

# TOP CELL
# Drawn with the kit's device cells as instances, then flattened, so that
# the saved .mag stands alone.
proc trim::main {parameters} {
    set parameters [dict merge [defaults] $parameters]
    check $parameters
    set name [dict get $parameters name]
    set bits [dict get $parameters bits]

    set tap [dict get $parameters tap_width]
    set inside [dict get $parameters nwell_inside]
    set outside [dict get $parameters nwell_outside]
    set tap_well [dict get $parameters tap_well_gap]
    set gap [dict get $parameters device_gap]
    set ring [dict get $parameters ring_width]
    set guard [dict get $parameters guard_gap]
    set wire [dict get $parameters wire_width]

    units microns
    drc off

    set device_height [tallest [measure $parameters]]
    set below [expr {$inside + $tap_well + $tap + $gap}]
    set above [expr {[dict get $parameters gate_gap] + $tap + $tap_well + $inside}]
    set height [expr {$below + $device_height + $above}]
    set x0 [expr {$ring + $guard + $outside}]
    set y0 $x0
    set bottom_strip [expr {$y0 + $below + [dict get $sky130::ruleset gate_extension]}]
    dict set parameters drain_y [expr {$bottom_strip + [narrowest $parameters] / 2.0}]

    load ${name}_drawn
    set tiles {}
    set x $x0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set tile [switch_draw $parameters $bit $x $y0 $height]
        lappend tiles $tile
        set x [expr {[dict get $tile x1] + [dict get $parameters dnwell_space]}]
    }

    set last [lindex $tiles end]
    set right [expr {[lindex [dict get $last nwell] 2] + $guard + $ring}]
    set top [expr {$y0 + $height + $outside + $guard + $ring}]
    guard_ring_draw $parameters 0 0 $right $top
    set drain_y [dict get $parameters drain_y]
    set ends [links_draw $parameters $tiles $drain_y 0 $top]

    # VDD leaves on the left from the first n-well ring
    set ntap [dict get [lindex $tiles 0] ntap]
    set vdd_x [expr {[lindex $ntap 0] + $tap / 2.0}]
    via $vdd_x $drain_y
    fill 0 [expr {$drain_y - $wire / 2.0}] [expr {$vdd_x + 0.2}] [expr {$drain_y + $wire / 2.0}] m2

    flatten $name
    load $name
    labels_draw $parameters $ends $drain_y [list 0 0 $right $top]

    gds write [dict get $parameters gds]
    save [dict get $parameters mag]
}
