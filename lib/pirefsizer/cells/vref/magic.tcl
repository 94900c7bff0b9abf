namespace eval vref {
    variable pnp sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40
    variable mim sky130::sky130_fd_pr__cap_mim_m3_1
    variable cells {pnp_array r_array trim startup core}
}

source [file join [file dirname [file dirname [file normalize [info script]]]] shapes.tcl]
namespace eval vref {
    namespace import ::shapes::*
}

# PARAMETERS
# The caller gives name, folder (where the cells' .mag files are), bits and
# the filter's w and l; these are the floorplan's rules in um.
proc vref::defaults {} {
    return {
        ring_width  0.6
        margin      2.4
        gap         2.6
        line        0.4
        track       0.5
        pitch       1.0
        gds         vref.gds
        mag         vref.mag
        placements  vref.placements
    }
}

proc vref::required {} {
    return {name folder bits w l}
}

proc vref::ports {bits} {
    set ports {VDD VSS VREF}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports TRIM$bit
    }
    return $ports
}

proc vref::check {parameters} {
    keys_check $parameters [required] [defaults]
    set bits [dict get $parameters bits]
    if {![string is integer -strict $bits] || $bits < 1 || $bits > 6} {
        error "bits must be an integer from 1 to 6, not '$bits'"
    }
    foreach key {w l} {
        set value [dict get $parameters $key]
        if {![number $value] || $value < 2 - 1e-9 || $value > 30 + 1e-9} {
            error "$key must be from 2 to 30 um, not '$value'"
        }
    }
    set merged [dict merge [defaults] $parameters]
    foreach key [dict keys [defaults]] {
        if {$key in {gds mag placements}} {
            continue
        }
        set value [dict get $merged $key]
        if {![number $value] || $value <= 0} {
            error "$key '$value' is not a positive number"
        }
    }
}

# CELLS
# A cell's extent and the rectangles of its port labels, in its own um.
# The cells come from their GDS, since a cell's .mag may name kit cells
# that only its GDS holds. They are read only, so that the top GDS holds
# them as signed off: written back, Magic grows pnp_array's marker layer by
# 5 nm, and its units' markers merge.
proc vref::cell_read {folder cell ports} {
    gds readonly true
    gds read [file join $folder $cell.gds]
    load $cell
    select top cell
    set info [dict create box [box values]]
    foreach port $ports {
        if {[catch {goto $port}]} {
            error "$cell has no label $port"
        }
        dict set info pins $port [box values]
    }
    select clear
    return $info
}

# A placed cell: its extent at X Y, mirrored left to right when FLIP is 1.
proc vref::place {info x y flip} {
    lassign [dict get $info box] llx lly urx ury
    return [dict create box [list $llx $lly $urx $ury] x $x y $y flip $flip]
}

proc vref::point {placed px py} {
    lassign [dict get $placed box] llx lly urx ury
    set x [dict get $placed x]
    set y [dict get $placed y]
    if {[dict get $placed flip]} {
        return [list [expr {$x + ($urx - $px)}] [expr {$y + ($py - $lly)}]]
    }
    return [list [expr {$x + ($px - $llx)}] [expr {$y + ($py - $lly)}]]
}

# A port's rectangle where the cell is placed.
proc vref::pin {info placed port} {
    lassign [dict get $info pins $port] llx lly urx ury
    lassign [point $placed $llx $lly] x1 y1
    lassign [point $placed $urx $ury] x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc vref::centre {rect} {
    lassign $rect llx lly urx ury
    return [list [expr {($llx + $urx) / 2.0}] [expr {($lly + $ury) / 2.0}]]
}

proc vref::extent {placed} {
    lassign [dict get $placed box] llx lly urx ury
    set x [dict get $placed x]
    set y [dict get $placed y]
    return [list $x $y [expr {$x + $urx - $llx}] [expr {$y + $ury - $lly}]]
}

proc vref::instance {cell placed} {
    lassign [dict get $placed box] llx lly urx ury
    set x [dict get $placed x]
    set y [dict get $placed y]
    box_set $x $y $x $y
    if {[dict get $placed flip]} {
        getcell $cell child ${llx}um ${lly}um parent [expr {$x + $urx - $llx}]um ${y}um h
    } else {
        getcell $cell child ${llx}um ${lly}um parent ${x}um ${y}um
    }
}

# WIRES
# Horizontal runs are metal2 and vertical runs metal3, so that crossings of
# two nets never touch; via2 joins them where a net turns.
proc vref::line {y from to {width 0.4}} {
    set half [expr {$width / 2.0}]
    fill [expr {min($from, $to) - 0.2}] [expr {$y - $half}] [expr {max($from, $to) + 0.2}] [expr {$y + $half}] m2
}

proc vref::track {x from to} {
    fill [expr {$x - 0.25}] [expr {min($from, $to) - 0.25}] [expr {$x + 0.25}] [expr {max($from, $to) + 0.25}] m3
}

proc vref::turn {x y} {
    fill [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] m2
    fill [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] m3
    via2 $x $y
}

# A run from the middle of a pin on a cell's side out to X, at the pin's
# own height so that neighbouring pins 0.4 um apart stay apart.
proc vref::side {rect x} {
    lassign $rect llx lly urx ury
    lassign [centre $rect] cx cy
    set from [expr {$x < $llx ? $urx : $llx}]
    fill [expr {min($from, $x)}] $lly [expr {max($from, $x)}] $ury m2
    return $cy
}

# A pin on a cell's lower or upper side: via2 just inside its end, and a
# metal3 run to Y.
proc vref::end {rect y} {
    lassign $rect llx lly urx ury
    lassign [centre $rect] cx cy
    set at [expr {$y < $cy ? $lly + 0.3 : $ury - 0.3}]
    turn $cx $at
    track $cx $at $y
    return $cx
}

# A net that leaves a side pin, jogs on metal2 to height Y at X, and runs
# on to a track at TARGET.
proc vref::jog {rect x y target} {
    lassign $rect llx lly urx ury
    set height [expr {$ury - $lly}]
    set cy [side $rect $x]
    set half [expr {$height / 2.0}]
    fill [expr {$x - $half}] [expr {min($cy, $y) - $half}] [expr {$x + $half}] [expr {max($cy, $y) + $half}] m2
    line $y $x $target
    turn $target $y
}

# RING
proc vref::ring_draw {width height ring} {
    tap_ring 0 0 $width $height $ring psd psc
}

# Metal1 from a cell's guard ring to the block's, across the channel.
proc vref::bridge {llx lly urx ury} {
    fill $llx $lly $urx $ury m1
}

# Q3
# The kit's unit, its base ring tied to the collector ring in local
# interconnect at the middle of the left side, the emitter to metal2 as in
# pnp_array. Returns the middle of the emitter's metal2.
proc vref::q3_draw {x y} {
    variable pnp
    box_set $x $y $x $y
    magic::gencell $pnp Q3
    fill [expr {$x + 0.3}] [expr {$y + 3.1}] [expr {$x + 1.3}] [expr {$y + 3.6}] li
    fill [expr {$x + 2.05}] [expr {$y + 2.1}] [expr {$x + 4.65}] [expr {$y + 2.8}] via1
    fill [expr {$x + 2.0}] [expr {$y + 2.0}] [expr {$x + 4.7}] [expr {$y + 2.9}] m2
    return [list [expr {$x + 2.0}] [expr {$y + 2.45}]]
}

# FILTER
# The MIM over r_array. The kit's cell brings its metal3 plate up to a
# metal4 strip down its right side, so VREF leaves the metal4 plate upwards
# and turns right above the cell. The metal3 plate runs up over the array's
# guard ring to a via stack there, centred on the ring's metal1.
proc vref::filter_draw {parameters x y ring_top vref_x} {
    variable mim
    box_set $x $y $x $y
    magic::gencell $mim CF w [dict get $parameters w] l [dict get $parameters l]
    select cell CF
    lassign [box values] llx lly urx ury
    select clear

    set tie_left [expr {$llx + 4.0}]
    set tie_right [expr {$llx + 10.0}]
    set middle [expr {$ring_top - 0.355}]
    fill $tie_left [expr {$ury - 0.5}] $tie_right [expr {$middle + 0.3}] m3
    fill $tie_left [expr {$middle - 0.2}] $tie_right [expr {$middle + 0.2}] m2
    fill $tie_left [expr {$middle - 0.2}] $tie_right [expr {$middle + 0.2}] m1
    for {set vx [expr {$tie_left + 0.4}]} {$vx < $tie_right - 0.8} {set vx [expr {$vx + 1.2}]} {
        fill [expr {$vx - 0.13}] [expr {$middle - 0.13}] [expr {$vx + 0.13}] [expr {$middle + 0.13}] via1
        via2 [expr {$vx + 0.6}] $middle
    }

    set up_x [expr {$llx + 16.0}]
    set above [expr {$ury + 0.8}]
    fill [expr {$up_x - 0.5}] [expr {$ury - 3.0}] [expr {$up_x + 0.5}] [expr {$above + 0.5}] m4
    fill [expr {$up_x - 0.5}] [expr {$above - 0.5}] [expr {$vref_x + 0.4}] [expr {$above + 0.5}] m4
    fill [expr {$vref_x - 0.4}] [expr {$above - 0.4}] [expr {$vref_x + 0.4}] [expr {$above + 0.4}] m3
    fill [expr {$vref_x - 0.2}] [expr {$above - 0.2}] [expr {$vref_x + 0.2}] [expr {$above + 0.2}] via3
    return [list $llx $lly $urx $ury $above]
}

# LABELS
proc vref::port_draw {name index layer llx lly urx ury} {
    box_set $llx $lly $urx $ury
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make $index
    port $name class inout
    port $name use [expr {$name eq "VSS" ? "ground" : ($name eq "VDD" ? "power" : "signal")}]
}

# TOP CELL
# The floorplan: start-up and pnp_array side by side at the bottom left,
# r_array mirrored above them with its core nets on the right, trim mirrored
# on top, the core on the right, and a channel of metal3 tracks between the
# left column and the core, whose ports all sit on its left side but E1.
proc vref::main {parameters} {
    variable cells
    set parameters [dict merge [defaults] $parameters]
    check $parameters
    set name [dict get $parameters name]
    set bits [dict get $parameters bits]
    set ring [dict get $parameters ring_width]
    set margin [dict get $parameters margin]
    set gap [dict get $parameters gap]
    set pitch [dict get $parameters pitch]

    units microns
    drc off
    set folder [dict get $parameters folder]
    set segments {}
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lappend segments N$bit
    }
    set trims {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend trims TRIM$bit
    }
    set info [dict create \
        startup [cell_read $folder startup {VDD PG TL NT}] \
        pnp_array [cell_read $folder pnp_array {E1 E2 VB}] \
        r_array [cell_read $folder r_array [concat {T E1 VREF E3} $segments]] \
        trim [cell_read $folder trim [concat {E3 VDD} $segments $trims]] \
        core [cell_read $folder core {VDD PG TL NT E1 E2 VB T VREF}]]
    foreach cell $cells {
        lassign [dict get $info $cell box] llx lly urx ury
        dict set size $cell [list [expr {$urx - $llx}] [expr {$ury - $lly}]]
    }

    # PLACEMENT
    set strip [expr {$ring + 1.4}]
    set bottom [expr {$strip + 3 * 0.8 + 0.6}]
    set left $margin
    lassign [dict get $size startup] startup_w startup_h
    lassign [dict get $size pnp_array] pnp_w pnp_h
    lassign [dict get $size r_array] r_w r_h
    lassign [dict get $size trim] trim_w trim_h
    lassign [dict get $size core] core_w core_h
    set placed [dict create]
    dict set placed startup [place [dict get $info startup] $left $bottom 0]
    set e1_x [expr {$left + $startup_w + $gap / 2.0 + 0.1}]
    dict set placed pnp_array [place [dict get $info pnp_array] [expr {$left + $startup_w + $gap + 0.3}] $bottom 0]
    set row_top [expr {$bottom + max($startup_h, $pnp_h)}]
    set g1 [expr {$row_top + 0.95}]
    set r_left [expr {$left + 6.6}]
    set r_bottom [expr {$g1 + 4 * 0.8 + 0.2}]
    dict set placed r_array [place [dict get $info r_array] $r_left $r_bottom 1]
    set r_top [expr {$r_bottom + $r_h}]
    set g2 [expr {$r_top + 0.9}]
    set trim_bottom [expr {$g2 + ($bits + 1) * 0.8 + 0.4}]
    dict set placed trim [place [dict get $info trim] $left $trim_bottom 1]
    set trim_top [expr {$trim_bottom + $trim_h}]
    lassign [extent [dict get $placed pnp_array]] - - pnp_right
    lassign [extent [dict get $placed trim]] - - trim_right
    set channel [expr {max($pnp_right, $trim_right, $r_left + $r_w + 4 * 0.8 + 0.5) + 1.2}]
    set order {T VREF NT VB PG E2 TL VDD E3}
    set tracks [dict create]
    set index 0
    foreach net $order {
        dict set tracks $net [expr {$channel + $index * $pitch}]
        incr index
    }
    set core_left [expr {$channel + [llength $order] * $pitch + 0.5}]
    dict set placed core [place [dict get $info core] $core_left $bottom 0]
    set core_top [expr {$bottom + $core_h}]
    set q3_x [expr {$core_left + 1.0}]
    set q3_y [expr {$core_top + 1.6}]
    set height [expr {max($trim_top + 1.6, $q3_y + 6.7 + 1.2) + $ring}]
    set width [expr {$core_left + $core_w + 1.6 + $ring}]

    load $name
    foreach cell $cells {
        instance $cell [dict get $placed $cell]
    }
    ring_draw $width $height $ring
    foreach {cell} $cells {
        set pins($cell) [dict create]
        foreach port [dict keys [dict get $info $cell pins]] {
            dict set pins($cell) $port [pin [dict get $info $cell] [dict get $placed $cell] $port]
        }
    }

    # BOTTOM STRIP: E1, TL, VB
    set y_e1 [expr {$strip + 0.2}]
    set y_tl [expr {$y_e1 + 0.8}]
    set y_vb [expr {$y_tl + 0.8}]
    set core_e1 [dict get $pins(core) E1]
    lassign [centre $core_e1] core_e1_x core_e1_y
    line $y_e1 $e1_x $core_e1_x
    fill [expr {$core_e1_x - 0.16}] [expr {$y_e1 - 0.2}] [expr {$core_e1_x + 0.16}] [lindex $core_e1 3] m2
    turn $e1_x $y_e1
    set e1_pnp [side [dict get $pins(pnp_array) E1] $e1_x]
    turn $e1_x $e1_pnp
    set e1_top [expr {$g1}]
    track $e1_x $y_e1 $e1_top
    turn $e1_x $e1_top

    set tl [dict get $pins(startup) TL]
    lassign [centre $tl] tl_x
    fill [expr {$tl_x - 0.25}] [expr {$y_tl - 0.2}] [expr {$tl_x + 0.25}] [expr {[lindex $tl 1] + 0.3}] m2
    line $y_tl $tl_x [dict get $tracks TL]
    turn [dict get $tracks TL] $y_tl

    set vb [dict get $pins(pnp_array) VB]
    lassign [centre $vb] vb_x
    fill [expr {$vb_x - 0.25}] [expr {$y_vb - 0.2}] [expr {$vb_x + 0.25}] [expr {[lindex $vb 1] + 0.3}] m2
    line $y_vb $vb_x [dict get $tracks VB]
    turn [dict get $tracks VB] $y_vb

    # E2 FROM PNP_ARRAY
    set y_e2 [side [dict get $pins(pnp_array) E2] [dict get $tracks E2]]
    turn [dict get $tracks E2] $y_e2

    # GAP ABOVE THE BOTTOM ROW: E1 OF R_ARRAY, PG, NT, VDD
    set lines [dict create E1 $g1 PG [expr {$g1 + 0.8}] NT [expr {$g1 + 1.6}] VDD [expr {$g1 + 2.4}]]
    foreach net {PG NT VDD} {
        set y [dict get $lines $net]
        set x [end [dict get $pins(startup) $net] $y]
        turn $x $y
        line $y $x [dict get $tracks $net]
        turn [dict get $tracks $net] $y
    }
    set r_e1_x [expr {$r_left - 0.8}]
    set y [side [dict get $pins(r_array) E1] $r_e1_x]
    turn $r_e1_x $y
    track $r_e1_x $y $g1
    turn $r_e1_x $g1
    line $g1 $r_e1_x $e1_x

    # R_ARRAY TO THE CHANNEL
    foreach net {T VREF} {
        set y [side [dict get $pins(r_array) $net] [dict get $tracks $net]]
        turn [dict get $tracks $net] $y
        set reach($net) $y
    }
    set y_e3 [side [dict get $pins(r_array) E3] [dict get $tracks E3]]
    turn [dict get $tracks E3] $y_e3

    # SEGMENTS UP TO TRIM
    # The segment pins sit 0.4 um apart on each side of r_array: the middle
    # one runs straight, its neighbours jog 0.8 um up or down first.
    set right_x [expr {$r_left + $r_w + 0.8}]
    set side_nets [dict create]
    set left_x [expr {$r_left - 1.6}]
    foreach net [concat E3 $segments] {
        lassign [centre [dict get $pins(r_array) $net]] cx
        dict set side_nets $net [expr {$cx > $r_left + $r_w / 2.0 ? "right" : "left"}]
    }
    set rights [lsearch -all -inline -not [dict keys [dict filter $side_nets value right]] E3]
    set lefts [dict keys [dict filter $side_nets value left]]
    set index 0
    set line_y [expr {$g2}]
    set levels [dict create]
    foreach net [lreverse $lefts] {
        dict set levels $net $line_y
        set line_y [expr {$line_y + 0.8}]
    }
    foreach net [lsort -decreasing $rights] {
        dict set levels $net $line_y
        set line_y [expr {$line_y + 0.8}]
    }
    dict set levels E3 $line_y
    foreach group [list $lefts $rights] where {left right} {
        set sorted [lsort -real -index 1 [lmap net $group {list $net [lindex [centre [dict get $pins(r_array) $net]] 1]}]]
        set count [llength $sorted]
        set index 0
        foreach entry $sorted {
            lassign $entry net cy
            set rect [dict get $pins(r_array) $net]
            set x [expr {$where eq "left" ? $left_x - $index * 0.8 : $right_x + 0.8 + $index * 0.8}]
            set near [expr {$where eq "left" ? [lindex $rect 0] - 0.4 : [lindex $rect 2] + 0.4}]
            if {$count > 1 && $index == 0} {
                jog $rect $near [expr {$cy - 0.8}] $x
                set from [expr {$cy - 0.8}]
            } elseif {$count > 1 && $index == $count - 1 && $count > 2} {
                jog $rect $near [expr {$cy + 0.8}] $x
                set from [expr {$cy + 0.8}]
            } else {
                side $rect $x
                fill [expr {$x - 0.2}] [expr {$cy - 0.2}] [expr {$x + 0.2}] [expr {$cy + 0.2}] m2
                turn $x $cy
                set from $cy
            }
            set level [dict get $levels $net]
            track $x $from $level
            turn $x $level
            set trim_x [end [dict get $pins(trim) $net] $level]
            turn $trim_x $level
            line $level $x $trim_x
            incr index
        }
    }
    set e3_up [expr {$right_x}]
    turn $e3_up $y_e3
    track $e3_up $y_e3 [dict get $levels E3]
    turn $e3_up [dict get $levels E3]
    set trim_e3 [end [dict get $pins(trim) E3] [dict get $levels E3]]
    turn $trim_e3 [dict get $levels E3]
    line [dict get $levels E3] $e3_up $trim_e3

    # TRIM SUPPLY
    set y_vdd_trim [side [dict get $pins(trim) VDD] [dict get $tracks VDD]]
    turn [dict get $tracks VDD] $y_vdd_trim

    # Q3 ABOVE THE CORE
    lassign [q3_draw $q3_x $q3_y] q3_ex q3_ey
    line $q3_ey [dict get $tracks E3] $q3_ex 0.4
    turn [dict get $tracks E3] $q3_ey
    fill [expr {$q3_x + 3.0}] [expr {$q3_y + 6.2}] [expr {$q3_x + 3.8}] [expr {$height - $ring / 2.0}] li

    # FILTER OVER R_ARRAY
    set filter [filter_draw $parameters [expr {$r_left + $r_w - 34.0}] [expr {$r_top - 29.0}] $r_top [dict get $tracks VREF]]
    set y_filter [lindex $filter 4]

    # CORE PORTS FROM THE CHANNEL
    set spans [dict create]
    foreach net {VDD PG TL NT E2 VB T VREF} {
        set rect [dict get $pins(core) $net]
        lassign [centre $rect] cx cy
        set x [dict get $tracks $net]
        fill [expr {$x - 0.2}] [expr {$cy - 0.2}] [lindex $rect 2] [expr {$cy + 0.2}] m2
        turn $x $cy
        dict lappend spans $net $cy
    }
    foreach {net y} [list TL $y_tl VB $y_vb E2 $y_e2 PG [dict get $lines PG] NT [dict get $lines NT] \
            VDD [dict get $lines VDD] VDD $y_vdd_trim T $reach(T) VREF $reach(VREF) VREF $y_filter \
            E3 $y_e3 E3 $q3_ey] {
        dict lappend spans $net $y
    }
    dict for {net ys} $spans {
        track [dict get $tracks $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }

    # GUARD RINGS TO THE BLOCK'S
    foreach cell $cells {
        lassign [extent [dict get $placed $cell]] llx lly urx ury
        set cx [expr {($llx + $urx) / 2.0}]
        set cy [expr {($lly + $ury) / 2.0}]
        switch -- $cell {
            startup - trim - r_array { bridge [expr {$ring / 2.0}] [expr {$cy - 0.5}] [expr {$llx + 0.3}] [expr {$cy + 0.5}] }
            pnp_array - core { bridge [expr {$cx + 6.0}] [expr {$ring / 2.0}] [expr {$cx + 7.0}] [expr {$lly + 0.3}] }
        }
    }

    # PORTS
    set index 0
    foreach port [ports $bits] {
        incr index
        switch -glob -- $port {
            VSS {
                port_draw VSS $index metal1 0 0 $ring $ring
            }
            VDD - VREF {
                set x [dict get $tracks $port]
                set y [expr {$port eq "VDD" ? [dict get $lines VDD] + 2.0 : $reach(VREF) - 2.0}]
                port_draw $port $index metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            }
            TRIM* {
                lassign [dict get $pins(trim) $port] llx lly urx ury
                fill $llx [expr {$ury - 0.5}] $urx [expr {$height - $ring - 0.5}] m2
                port_draw $port $index metal2 $llx [expr {$height - $ring - 1.0}] $urx [expr {$height - $ring - 0.5}]
            }
        }
    }

    # The placements file, one cell a line as name, x, y, mirror and its
    # own extent, lets the centroids be measured on the top GDS.
    set channel [open [dict get $parameters placements] w]
    foreach cell $cells {
        set entry [dict get $placed $cell]
        puts $channel [list $cell [dict get $entry x] [dict get $entry y] [dict get $entry flip] {*}[dict get $entry box]]
    }
    close $channel

    puts "vref: [format %.2f $width] x [format %.2f $height] um, [format %.0f [expr {$width * $height}]] um2"
    gds write [dict get $parameters gds]
    save [dict get $parameters mag]
}
