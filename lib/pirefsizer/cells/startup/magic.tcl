namespace eval startup {
    variable generators {
        MCX sky130::sky130_fd_pr__pfet_g5v0d10v5
        MNX sky130::sky130_fd_pr__nfet_g5v0d10v5
        MS4 sky130::sky130_fd_pr__nfet_g5v0d10v5
        MS1 sky130::sky130_fd_pr__nfet_g5v0d10v5
    }
    # Kit generator for each width of res_xhigh_po.
    variable resistors {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    variable grid 0.005 ;# um
}

source [file join [file dirname [file dirname [file normalize [info script]]]] shapes.tcl]
namespace eval startup {
    namespace import ::shapes::*
}

# PARAMETERS
# The caller gives name, devices and resistor; these are the drawing rules.
# An HV n-well encloses its taps and devices by 0.33 um, and a
# res_xhigh_po keeps 0.48 um from a tap and from its neighbour.
proc startup::defaults {} {
    return {
        tap_width    0.6
        ring_width   0.6
        device_gap   0.6
        below_gap    1.6
        guard_gap    1.5
        nwell_over   0.4
        piece_space  0.48
        piece_gap    0.6
        track_gap    1.0
        wire_width   0.5
        gds          startup.gds
        mag          startup.mag
    }
}

proc startup::required {} {
    return {name devices resistor}
}

# The devices in the order they are measured and drawn.
proc startup::order {} {
    return {MCX MNX MS4 MS1}
}

proc startup::ports {} {
    return {VDD VSS PG TL NT}
}

proc startup::check {parameters} {
    variable grid
    variable resistors
    keys_check $parameters [required] [defaults]

    set devices [dict get $parameters devices]
    if {![pairs $devices]} {
        error "devices is not a list of names and sizes"
    }
    foreach device [order] {
        if {![dict exists $devices $device]} {
            error "devices: '$device' is missing"
        }
    }
    foreach device [dict keys $devices] {
        if {$device ni [order]} {
            error "devices: '$device' is not a start-up device"
        }
        set size [dict get $devices $device]
        if {![pairs $size]} {
            error "$device: '$size' is not a list of keys and values"
        }
        foreach key {w l} {
            if {![dict exists $size $key]} {
                error "$device: '$key' is missing"
            }
        }
        set w [dict get $size w]
        set l [dict get $size l]
        if {![number $w] || $w < 0.42 - 1e-9 || $w > 40 + 1e-9} {
            error "$device: w must be from 0.42 to 40 um, not '$w'"
        }
        if {![number $l] || $l < 0.5 - 1e-9 || $l > 20 + 1e-9} {
            error "$device: l must be from 0.5 to 20 um, not '$l'"
        }
        foreach {key value} [list w $w l $l] {
            if {![on_grid $value]} {
                error "$device: $key $value um is off the $grid um grid"
            }
        }
    }

    set resistor [dict get $parameters resistor]
    if {![pairs $resistor]} {
        error "resistor: '$resistor' is not a list of keys and values"
    }
    foreach key {w l} {
        if {![dict exists $resistor $key]} {
            error "resistor: '$key' is missing"
        }
    }
    set w [dict get $resistor w]
    if {![number $w] || ![dict exists $resistors [format %.2f $w]] || abs($w - [format %.2f $w]) > 1e-9} {
        error "resistor: w must be one of [join [dict keys $resistors] {, }] um, not '$w'"
    }
    set l [dict get $resistor l]
    if {![number $l] || $l < 5 - 1e-9 || $l > 2000 + 1e-9} {
        error "resistor: l must be from 5 to 2000 um, not '$l'"
    }
    if {![on_grid $l]} {
        error "resistor: l $l um is off the $grid um grid"
    }

    foreach key [dict keys [defaults]] {
        if {$key in {gds mag}} {
            continue
        }
        set value [dict get [dict merge [defaults] $parameters] $key]
        if {![number $value] || $value <= 0} {
            error "$key '$value' is not a positive number"
        }
    }
}

# RESISTOR PIECES
# The resistor is cut into as few straight pieces as fit in MOST um each,
# on the grid and at most one grid step apart; LVS joins them in series
# again. Returns the pieces' lengths.
proc startup::pieces {length most} {
    variable grid
    if {$most < $grid} {
        error "no room for a resistor piece: $most um"
    }
    set steps [expr {round($length / $grid)}]
    set count [expr {int(ceil($length / $most - 1e-9))}]
    set base [expr {$steps / $count}]
    set extra [expr {$steps - $base * $count}]
    set lengths {}
    for {set index 0} {$index < $count} {incr index} {
        set piece [expr {($base + ($index < $extra ? 1 : 0)) * $grid}]
        lappend lengths [format %.3f $piece]
    }
    return $lengths
}

# Piece K's lower end and the next piece's are joined at the top when K is
# odd (counting from 1), at the bottom when it is even. The first piece's
# lower end is SU; the last piece's other end goes to VSS.
proc startup::links {count} {
    set links {}
    for {set index 1} {$index < $count} {incr index} {
        lappend links [list $index [expr {$index % 2 == 1 ? "top" : "bottom"}]]
    }
    return [list $links [expr {$count % 2 == 1 ? "top" : "bottom"}]]
}

# DEVICES
# MOS devices are drawn with one gate contact, on top or (GATE bottom) below,
# so that the strips can run the other way. Returns the drawn box.
proc startup::device_draw {device cell size x y {gate top}} {
    variable generators
    box_set $x $y $x $y
    magic::gencell [dict get $generators $device] $cell w [dict get $size w] l [dict get $size l] \
        nf 1 guard 0 topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]
    select cell $cell
    set drawn [box values]
    select clear
    return $drawn
}

proc startup::piece_draw {parameters cell length x y} {
    variable resistors
    set w [dict get $parameters resistor w]
    box_set $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_[dict get $resistors [format %.2f $w]] $cell \
        w $w l $length guard 0
    select cell $cell
    set drawn [box values]
    select clear
    return $drawn
}

# Where each MOS device has its gate contact.
proc startup::gate_side {device} {
    return [expr {$device eq "MS1" ? "bottom" : "top"}]
}

# Device sizes as {width height}, and the height a resistor piece adds to
# its length, from a dry run of the kit's generators in a scratch cell.
proc startup::measure {parameters} {
    load startup_measure
    set sizes [dict create]
    set x 0
    foreach device [order] {
        lassign [device_draw $device S$device [dict get $parameters devices $device] $x 0 \
            [gate_side $device]] llx lly urx ury
        dict set sizes $device [list [expr {$urx - $llx}] [expr {$ury - $lly}]]
        set x [expr {$urx + 10}]
    }
    lassign [piece_draw $parameters SR 10 $x 0] llx lly urx ury
    dict set sizes head [expr {$ury - $lly - 10}]
    return $sizes
}

# The two strips of a one-finger device: the kit draws them a contact's
# half width and diffusion surround inside the diffusion, and the poly a
# gate extension beyond it on the side without a contact. An NMOS box
# starts at the diffusion; a PMOS box holds the kit's n-well, a substrate
# surround wider. Returns the strips' x, the bottom, middle and top of the
# diffusion, and the gate contact's x and y.
proc startup::terminals {device size drawn} {
    lassign $drawn llx lly urx ury
    set rules $sky130::ruleset
    set w [dict get $size w]
    set extension [dict get $rules gate_extension]
    set inset [expr {$device eq "MCX" ? [dict get $rules sub_surround] : 0}]
    set edge [expr {$inset + [dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    set x [expr {($llx + $urx) / 2.0}]
    if {[gate_side $device] eq "top"} {
        set bottom [expr {$lly + $inset + $extension}]
        set gate [list $x [expr {$ury - 0.03}]]
    } else {
        set bottom [expr {$ury - $extension - $w}]
        set gate [list $x [expr {$lly + 0.03}]]
    }
    return [dict create left [expr {$llx + $edge}] right [expr {$urx - $edge}] bottom $bottom \
        middle [expr {$bottom + $w / 2.0}] top [expr {$bottom + $w}] gate $gate]
}

# Gate bar over the contact. The kit's metal1 pad on a gate contact lies
# 0.05 to 0.28 um inside the box.
proc startup::gate_bar {device size drawn} {
    lassign $drawn llx lly urx ury
    set x [expr {($llx + $urx) / 2.0}]
    set half [expr {[dict get $size l] / 2.0 - 0.02}]
    if {[gate_side $device] eq "top"} {
        fill [expr {$x - $half}] [expr {$ury - 0.28}] [expr {$x + $half}] [expr {$ury + 0.22}] m1
    } else {
        fill [expr {$x - $half}] [expr {$lly - 0.22}] [expr {$x + $half}] [expr {$lly + 0.28}] m1
    }
}

# A strip run in metal1 from the diffusion to Y, below or above it.
proc startup::strip_to {x terminals y} {
    if {$y < [dict get $terminals bottom]} {
        fill [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[dict get $terminals bottom] + 0.1}] m1
    } else {
        fill [expr {$x - 0.115}] [expr {[dict get $terminals top] - 0.1}] [expr {$x + 0.115}] $y m1
    }
}

# PLAN
# Two bays of the p+ guard ring, split by a p+ bar; ring and bar are VSS.
# The left bay holds MS4 at the bottom, the X track on metal3 above it, MS1
# (gate below) and MNX (gate on top) in a row over the track, and the
# resistor pieces over them. The right bay holds MCX in an n-well of its
# own with an n+ ring on X. SIZES comes from measure.
proc startup::plan {parameters sizes} {
    set ring [dict get $parameters ring_width]
    set tap [dict get $parameters tap_width]
    set gap [dict get $parameters device_gap]
    set guard [dict get $parameters guard_gap]
    set over [dict get $parameters nwell_over]
    set below [dict get $parameters below_gap]
    set track_gap [dict get $parameters track_gap]
    set piece_gap [dict get $parameters piece_gap]
    set space [dict get $parameters piece_space]
    set w [dict get $parameters resistor w]
    set head [dict get $sizes head]
    foreach device [order] {
        lassign [dict get $sizes $device] wide($device) tall($device)
    }

    # heights in the left bay
    set y_ms4 [expr {$ring + $below}]
    set track [expr {$y_ms4 + $tall(MS4) + $track_gap}]
    set y_row [expr {$track + $track_gap}]
    set pads [expr {$y_row + $tall(MS1) + $track_gap / 2.0}]
    set row_top [expr {max($y_row + $tall(MNX) + 0.22, $pads + 0.22)}]
    set piece_y [expr {$row_top + $piece_gap}]

    # MCX sets the height, unless the pieces need more
    set block [expr {$gap + $tap + $over}]
    set height [expr {max(2 * ($ring + $guard + $block) + $tall(MCX), \
        $piece_y + $head + 5 + $piece_gap + $ring)}]
    set most [expr {$height - $ring - $piece_gap - $piece_y - $head}]
    set lengths [pieces [dict get $parameters resistor l] $most]
    set count [llength $lengths]

    set bay [expr {max($wide(MS4) + 2 * $gap, $wide(MS1) + $wide(MNX) + 3 * $gap, \
        $count * ($w + $space) - $space + 2 * $piece_gap)}]
    set bar [expr {$ring + $bay}]
    set xs {}
    for {set index 0} {$index < $count} {incr index} {
        lappend xs [expr {$ring + $piece_gap + $index * ($w + $space)}]
    }
    set mcx_x [expr {$bar + $tap + $guard + $block}]
    set width [expr {$mcx_x + $wide(MCX) + $block + $guard + $ring}]
    return [dict create width $width height $height bar $bar track $track \
        pad [expr {$ring + $below / 2.0}] pads $pads lengths $lengths xs $xs piece_y $piece_y head $head \
        places [dict create MS4 [list [expr {$ring + $gap}] $y_ms4] \
            MS1 [list [expr {$ring + $gap}] $y_row] \
            MNX [list [expr {$bar - $gap - $wide(MNX)}] $y_row] \
            MCX [list $mcx_x [expr {$ring + $guard + $block}]]]]
}

# MCX BLOCK
# An n-well on X around the device, with an n+ ring that its strips reach.
# Returns the ring's box.
proc startup::mcx_draw {parameters terminals drawn} {
    set tap [dict get $parameters tap_width]
    set gap [dict get $parameters device_gap]
    set over [dict get $parameters nwell_over]
    lassign $drawn llx lly urx ury
    set ring [list [expr {$llx - $gap - $tap}] [expr {$lly - $gap - $tap}] \
        [expr {$urx + $gap + $tap}] [expr {$ury + $gap + $tap}]]
    lassign $ring rllx rlly rurx rury
    fill [expr {$rllx - $over}] [expr {$rlly - $over}] [expr {$rurx + $over}] [expr {$rury + $over}] nwell
    tap_ring {*}$ring $tap mvnsd mvnsc
    foreach side {left right} {
        strip_to [dict get $terminals $side] $terminals [expr {$rlly + $tap / 2.0}]
    }
    return $ring
}

# LABELS
proc startup::port_draw {name index layer llx lly urx ury} {
    box_set $llx $lly $urx $ury
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    switch -- $name {
        VDD     { port $name class inout; port $name use power }
        VSS     { port $name class inout; port $name use ground }
        default { port $name class inout; port $name use signal }
    }
}

# VDD, NT and PG leave at the top edge, TL at the bottom, all on metal2;
# VSS is the guard ring's corner.
proc startup::labels_draw {parameters ends width height} {
    set wire [dict get $parameters wire_width]
    set ring [dict get $parameters ring_width]
    set half [expr {$wire / 2.0}]
    set index 0
    foreach name [ports] {
        incr index
        switch -- $name {
            VSS {
                port_draw $name $index metal1 0 0 $ring $ring
            }
            TL {
                set x [dict get $ends $name]
                port_draw $name $index metal2 [expr {$x - $half}] 0 [expr {$x + $half}] $wire
            }
            default {
                set x [dict get $ends $name]
                port_draw $name $index metal2 [expr {$x - $half}] [expr {$height - $wire}] \
                    [expr {$x + $half}] $height
            }
        }
    }
}

# TOP CELL
# Drawn with the kit's device cells as instances, then flattened, so that
# the saved .mag stands alone.
proc startup::main {parameters} {
    set parameters [dict merge [defaults] $parameters]
    check $parameters
    set name [dict get $parameters name]
    set ring [dict get $parameters ring_width]
    set tap [dict get $parameters tap_width]
    set wire [dict get $parameters wire_width]
    set rw [dict get $parameters resistor w]

    units microns
    drc off
    set plan [plan $parameters [measure $parameters]]
    set width [dict get $plan width]
    set height [dict get $plan height]
    set track [dict get $plan track]
    set top [expr {$height - $wire / 2.0}]

    load ${name}_drawn
    set at [dict create]
    foreach device [order] {
        set size [dict get $parameters devices $device]
        set drawn [device_draw $device $device $size {*}[dict get $plan places $device] \
            [gate_side $device]]
        gate_bar $device $size $drawn
        dict set at $device [terminals $device $size $drawn]
        dict set at $device box $drawn
    }
    set piece_y [dict get $plan piece_y]
    set index 0
    foreach length [dict get $plan lengths] x [dict get $plan xs] {
        incr index
        piece_draw $parameters RSU$index $length $x $piece_y
    }

    # guard ring and the bar between the bays, all on VSS
    tap_ring 0 0 $width $height $ring mvpsd mvpsc
    set bar [dict get $plan bar]
    tap_side $bar 0 [expr {$bar + $tap}] $height $tap mvpsd mvpsc

    # MCX: strips and well on X, gate on VDD at the top edge
    set mcx [dict get $at MCX]
    set x_ring [expr {[lindex [mcx_draw $parameters $mcx [dict get $mcx box]] 0] + $tap / 2.0}]
    via1 $x_ring [expr {$track + 1.0}]
    riser $x_ring $track [expr {$track + 1.0}] $wire
    via2 $x_ring $track
    lassign [dict get $mcx gate] x y
    via1 $x $y
    riser $x $y $top $wire
    set ends [dict create VDD $x]

    # MS4: source to the ring, drain on TL at the bottom edge, gate up to X
    set ms4 [dict get $at MS4]
    strip_to [dict get $ms4 left] $ms4 [expr {$ring / 2.0}]
    set x [dict get $ms4 right]
    set pad [dict get $plan pad]
    strip_to $x $ms4 $pad
    via1 $x $pad
    riser $x $pad [expr {$wire / 2.0}] $wire
    dict set ends TL $x
    lassign [dict get $ms4 gate] x y
    via1 $x $y
    riser $x $y $track $wire
    via2 $x $track

    # MNX: drain down to X, source over to the bar, gate on NT at the top edge
    set mnx [dict get $at MNX]
    set x [dict get $mnx left]
    via1 $x [dict get $mnx middle]
    riser $x [dict get $mnx middle] $track $wire
    via2 $x $track
    set x [dict get $mnx right]
    fill [expr {$x - 0.115}] [expr {[dict get $mnx middle] - 0.25}] \
        [expr {$bar + $tap / 2.0}] [expr {[dict get $mnx middle] + 0.25}] m1
    lassign [dict get $mnx gate] x y
    via1 $x $y
    riser $x $y $top $wire
    dict set ends NT $x

    # MS1: gate down to X, drain on PG at the top edge, source on SU up to
    # the first piece's lower end
    set ms1 [dict get $at MS1]
    lassign [dict get $ms1 gate] x y
    via1 $x $y
    riser $x $y $track $wire
    via2 $x $track
    set x_track_start $x
    set pads [dict get $plan pads]
    set x [dict get $ms1 right]
    strip_to $x $ms1 $pads
    via1 $x $pads
    riser $x $pads $top $wire
    dict set ends PG $x
    set x [dict get $ms1 left]
    strip_to $x $ms1 $pads
    via1 $x $pads
    set first [expr {[lindex [dict get $plan xs] 0] + $rw / 2.0}]
    set head_y [expr {$piece_y + 1.1}]
    riser $x $pads $head_y $wire
    fill [expr {min($x, $first) - $wire / 2.0}] [expr {$head_y - $wire / 2.0}] \
        [expr {max($x, $first) + $wire / 2.0}] [expr {$head_y + $wire / 2.0}] m2
    via1 $first $head_y

    # X along metal3
    fill [expr {$x_track_start - $wire / 2.0}] [expr {$track - $wire / 2.0}] \
        [expr {$x_ring + $wire / 2.0}] [expr {$track + $wire / 2.0}] m3

    # resistor pieces in series, the last to the top of the ring or the bar
    lassign [links [llength [dict get $plan lengths]]] links last
    set xs [dict get $plan xs]
    set lengths [dict get $plan lengths]
    set head [dict get $plan head]
    foreach link $links {
        lassign $link index end
        set left [lindex $xs [expr {$index - 1}]]
        set right [lindex $xs $index]
        if {$end eq "top"} {
            set y [expr {$piece_y + [lindex $lengths [expr {$index - 1}]] + $head - 1.6}]
        } else {
            set y [expr {$piece_y + 0.6}]
        }
        fill [expr {$left + 0.05}] $y [expr {$right + $rw - 0.05}] [expr {$y + 1.0}] m1
    }
    set x [expr {[lindex $xs end] + $rw / 2.0}]
    if {$last eq "top"} {
        set y [expr {$piece_y + [lindex $lengths end] + $head - 1.0}]
        fill [expr {$x - 0.125}] $y [expr {$x + 0.125}] [expr {$height - $ring / 2.0}] m1
    } else {
        fill [expr {$x - 0.125}] [expr {$piece_y + 0.6}] [expr {$bar + $tap / 2.0}] [expr {$piece_y + 1.6}] m1
    }

    flatten $name
    load $name
    labels_draw $parameters $ends $width $height

    gds write [dict get $parameters gds]
    save [dict get $parameters mag]
}
