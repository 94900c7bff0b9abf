namespace eval core {
    variable generators {
        pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
        nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
        npn  sky130::sky130_fd_pr__npn_05v5_W1p00L1p00
    }
    # Kit generator for each width of res_xhigh_po.
    variable resistors {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    variable grid 0.005 ;# um
}

source [file join [file dirname [file dirname [file normalize [info script]]]] shapes.tcl]
namespace eval core {
    namespace import ::shapes::*
}

# PARAMETERS
# The caller gives name, devices (units, w and l of each group) and
# resistors (w and l of each); these are the drawing rules. The kit's npn
# cell is 8.62 um square, with its deep n-well 0.4 um inside, and deep
# n-wells on other nets keep 6.3 um apart.
proc core::defaults {} {
    return {
        tap_width    0.6
        well_tap_gap 0.8
        ring_width   0.6
        device_gap   0.6
        guard_gap    1.5
        nwell_over   0.4
        zone_gap     3.0
        npn_gap      7.0
        piece_space  0.48
        resistor_gap 1.0
        piece_most   60
        track_pitch  0.8
        wire_width   0.5
        gds          core.gds
        mag          core.mag
    }
}

proc core::required {} {
    return {name devices resistors}
}

proc core::ports {} {
    return {VDD VSS PG TL NT E1 E2 VB T VREF}
}

# Each group's kind and its drain, gate and source; a resistor's top and
# bottom; an npn's collector, base and emitter. Bodies are VDD for the
# PMOS and VSS for the rest.
proc core::groups {} {
    return {
        MP1 {pfet T PG S1}
        MP2 {pfet E2 PG S2}
        MP3 {pfet VREF PG S3}
        MPB {pfet NB PG SPB}
        MPT {pfet NT PG SB}
        MPV {pfet VB PG SB}
        MLA {pfet PG CB SLA}
        MLB {pfet CB CB SLB}
        MNS {nfet E1 NB SN}
        MNR {nfet NB NB SR}
        MND {nfet NT NT VSS}
        MNT {nfet TL NT VSS}
    }
}

proc core::resistor_nets {} {
    return {
        RS2  {VDD S2}
        RS1  {VDD S1}
        RS3  {VDD S3}
        RSPB {VDD SPB}
        RSB  {VDD SB}
        RSN  {SN VSS}
        RSR  {SR VSS}
        RB   {VB VSS}
        RLA  {VDD SLA}
        RLB  {VDD SLB}
    }
}

proc core::bipolars {} {
    return {
        QA {PG E2 TL}
        QB {CB T TL}
    }
}

proc core::nets {} {
    set nets [ports]
    foreach {group entry} [groups] {
        foreach net [lrange $entry 1 end] {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    foreach {resistor pair} [resistor_nets] {
        foreach net $pair {
            if {$net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc core::check {parameters} {
    variable grid
    variable resistors
    if {![pairs $parameters]} {
        error "parameters are not a list of keys and values"
    }
    foreach key [required] {
        if {![dict exists $parameters $key]} {
            error "parameter '$key' is missing"
        }
    }
    set known [concat [required] [dict keys [defaults]]]
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "parameter '$key' is unknown"
        }
    }
    set name [dict get $parameters name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "name '$name' is not a cell name of lower case letters, digits and underscores"
    }

    set devices [dict get $parameters devices]
    if {![pairs $devices]} {
        error "devices is not a list of names and sizes"
    }
    foreach group [dict keys [groups]] {
        if {![dict exists $devices $group]} {
            error "devices: '$group' is missing"
        }
    }
    foreach group [dict keys $devices] {
        if {![dict exists [groups] $group]} {
            error "devices: '$group' is not a core device"
        }
        set size [dict get $devices $group]
        if {![pairs $size]} {
            error "$group: '$size' is not a list of keys and values"
        }
        foreach key {w l units} {
            if {![dict exists $size $key]} {
                error "$group: '$key' is missing"
            }
        }
        set w [dict get $size w]
        set l [dict get $size l]
        set units [dict get $size units]
        if {![number $w] || $w < 0.42 - 1e-9 || $w > 100 + 1e-9} {
            error "$group: w must be from 0.42 to 100 um, not '$w'"
        }
        if {![number $l] || $l < 0.5 - 1e-9 || $l > 20 + 1e-9} {
            error "$group: l must be from 0.5 to 20 um, not '$l'"
        }
        foreach {key value} [list w $w l $l] {
            if {![on_grid $value]} {
                error "$group: $key $value um is off the $grid um grid"
            }
        }
        if {![string is integer -strict $units] || $units < 1 || $units > 40} {
            error "$group: units must be a whole number from 1 to 40, not '$units'"
        }
    }
    # The legs are mirrored about the row's middle.
    foreach group {MP1 MP2 MP3} {
        if {[dict get $devices $group units] % 2 != 0} {
            error "$group: units must be even, not [dict get $devices $group units]"
        }
    }

    set drawn [dict get $parameters resistors]
    if {![pairs $drawn]} {
        error "resistors is not a list of names and sizes"
    }
    foreach resistor [dict keys [resistor_nets]] {
        if {![dict exists $drawn $resistor]} {
            error "resistors: '$resistor' is missing"
        }
    }
    foreach resistor [dict keys $drawn] {
        if {![dict exists [resistor_nets] $resistor]} {
            error "resistors: '$resistor' is not a core resistor"
        }
        set size [dict get $drawn $resistor]
        if {![pairs $size]} {
            error "$resistor: '$size' is not a list of keys and values"
        }
        foreach key {w l} {
            if {![dict exists $size $key]} {
                error "$resistor: '$key' is missing"
            }
        }
        set w [dict get $size w]
        if {![number $w] || ![dict exists $resistors [format %.2f $w]] || abs($w - [format %.2f $w]) > 1e-9} {
            error "$resistor: w must be one of [join [dict keys $resistors] {, }] um, not '$w'"
        }
        set l [dict get $size l]
        if {![number $l] || $l < 5 - 1e-9 || $l > 4000 + 1e-9} {
            error "$resistor: l must be from 5 to 4000 um, not '$l'"
        }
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

# ORDER
# Units of several groups spread along a row: each place goes to the group
# furthest behind its share. COUNTS is a dict of group and units.
proc core::spread {counts} {
    set total 0
    dict for {group count} $counts {
        incr total $count
        set placed($group) 0
    }
    set row {}
    for {set index 1} {$index <= $total} {incr index} {
        set best {}
        set lag 0
        dict for {group count} $counts {
            set behind [expr {double($count) * $index / $total - $placed($group)}]
            if {$placed($group) < $count && ($best eq {} || $behind > $lag + 1e-9)} {
                set best $group
                set lag $behind
            }
        }
        incr placed($best)
        lappend row $best
    }
    return $row
}

# Unit names in row order, with their group; a dummy is DUMMY, named
# PREFIX and its number. The names are the kit cells' names too, so each
# row's dummies need a prefix of their own.
proc core::named {row prefix} {
    set names {}
    foreach group $row {
        incr count($group)
        if {$group eq "DUMMY"} {
            lappend names [list $prefix$count($group) $group]
        } else {
            lappend names [list ${group}_$count($group) $group]
        }
    }
    return $names
}

# The PMOS row: the loads at the ends, then a dummy, the tail and sink
# reference units, and the legs mirrored about the middle, so that the
# centroids of MP1, MP2 and MP3 coincide.
proc core::pmos_row {devices} {
    set half [dict create]
    foreach group {MP1 MP2 MP3} {
        dict set half $group [expr {[dict get $devices $group units] / 2}]
    }
    set legs [spread $half]
    set legs [concat $legs [lreverse $legs]]
    set tails [dict get $devices MPT units]
    set left [concat [lrepeat [expr {($tails + 1) / 2}] MPT] [lrepeat [dict get $devices MPB units] MPB]]
    set right [concat [lrepeat [dict get $devices MPV units] MPV] [lrepeat [expr {$tails / 2}] MPT]]
    set row [concat [lrepeat [dict get $devices MLA units] MLA] DUMMY $left $legs $right DUMMY \
        [lrepeat [dict get $devices MLB units] MLB]]
    return [named $row PDUMMY]
}

# The NMOS row between two dummies: the tail pair interleaved, then the
# sink and its reference.
proc core::nmos_row {devices} {
    set tail [spread [dict create MND [dict get $devices MND units] MNT [dict get $devices MNT units]]]
    set sink [spread [dict create MNS [dict get $devices MNS units] MNR [dict get $devices MNR units]]]
    return [named [concat DUMMY $tail $sink DUMMY] NDUMMY]
}

# The centroid of each group along a row of NAMED units, in unit places.
proc core::centroids {named} {
    set place 0
    foreach unit $named {
        lassign $unit name group
        lappend places($group) $place
        incr place
    }
    set result [dict create]
    foreach group [lsort [array names places]] {
        set sum 0.0
        foreach place $places($group) {
            set sum [expr {$sum + $place}]
        }
        dict set result $group [expr {$sum / [llength $places($group)]}]
    }
    return $result
}

# RESISTOR PIECES
# A resistor is cut into as few straight pieces as fit in MOST um each, on
# the grid and at most one grid step apart; LVS joins them in series again.
proc core::pieces {length most} {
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
        lappend lengths [format %.3f [expr {($base + ($index < $extra ? 1 : 0)) * $grid}]]
    }
    return $lengths
}

# DEVICES
# MOS devices are drawn with one gate contact, facing the channel: below
# for the PMOS row, on top for the NMOS row. Returns the drawn box.
proc core::mos_draw {kind cell size x y gate} {
    variable generators
    box_set $x $y $x $y
    magic::gencell [dict get $generators $kind] $cell w [dict get $size w] l [dict get $size l] \
        nf 1 guard 0 topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]
    select cell $cell
    set drawn [box values]
    select clear
    return $drawn
}

proc core::piece_draw {w cell length x y} {
    variable resistors
    box_set $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_[dict get $resistors [format %.2f $w]] $cell \
        w $w l $length guard 0
    select cell $cell
    set drawn [box values]
    select clear
    return $drawn
}

proc core::npn_draw {cell x y} {
    variable generators
    box_set $x $y $x $y
    magic::gencell [dict get $generators npn] $cell
    select cell $cell
    set drawn [box values]
    select clear
    return $drawn
}

# Sizes as {width height} of a unit of each group, and the height a
# resistor piece adds to its length, from a dry run in a scratch cell.
proc core::measure {parameters} {
    load core_measure
    set sizes [dict create]
    set x 0
    dict for {group entry} [groups] {
        set kind [lindex $entry 0]
        lassign [mos_draw $kind S$group [dict get $parameters devices $group] $x 0 \
            [expr {$kind eq "pfet" ? "bottom" : "top"}]] llx lly urx ury
        dict set sizes $group [list [expr {$urx - $llx}] [expr {$ury - $lly}]]
        set x [expr {$urx + 10}]
    }
    set w [dict get [lindex [dict values [dict get $parameters resistors]] 0] w]
    lassign [piece_draw $w SR 10 $x 0] llx lly urx ury
    dict set sizes head [expr {$ury - $lly - 10}]
    lassign [npn_draw SQ [expr {$urx + 10}] 0] llx lly urx ury
    dict set sizes npn [expr {$urx - $llx}]
    return $sizes
}

# The strips' x, the middle of the diffusion, and the gate contact. A
# PMOS box holds the kit's n-well, a substrate surround wider than the
# diffusion's poly extension.
proc core::terminals {kind size drawn} {
    lassign $drawn llx lly urx ury
    set rules $sky130::ruleset
    set w [dict get $size w]
    set extension [dict get $rules gate_extension]
    set inset [expr {$kind eq "pfet" ? [dict get $rules sub_surround] : 0}]
    set edge [expr {$inset + [dict get $rules diff_surround] + [dict get $rules contact_size] / 2.0}]
    set x [expr {($llx + $urx) / 2.0}]
    if {$kind eq "pfet"} {
        set top [expr {$ury - $inset - $extension}]
        set bottom [expr {$top - $w}]
        set gate [list $x [expr {$lly + $inset + 0.03}]]
    } else {
        set bottom [expr {$lly + $inset + $extension}]
        set top [expr {$bottom + $w}]
        set gate [list $x [expr {$ury - $inset - 0.03}]]
    }
    return [dict create left [expr {$llx + $edge}] right [expr {$urx - $edge}] \
        middle [expr {($bottom + $top) / 2.0}] gate $gate]
}

# Gate bar over the contact. The kit's metal1 pad on a gate contact lies
# 0.05 to 0.28 um inside the box; below a PMOS the bar stops 0.2 um short
# of the strips, which the kit runs down to the diffusion's edge.
proc core::gate_bar {kind size drawn} {
    lassign $drawn llx lly urx ury
    set rules $sky130::ruleset
    set inset [expr {$kind eq "pfet" ? [dict get $rules sub_surround] : 0}]
    set x [expr {($llx + $urx) / 2.0}]
    set half [expr {[dict get $size l] / 2.0 - 0.02}]
    if {$kind eq "pfet"} {
        set y [expr {$lly + $inset}]
        fill [expr {$x - $half}] [expr {$y - 0.22}] [expr {$x + $half}] [expr {$y + 0.12}] m1
    } else {
        set y [expr {$ury - $inset}]
        fill [expr {$x - $half}] [expr {$y - 0.28}] [expr {$x + $half}] [expr {$y + 0.22}] m1
    }
}

# LABELS
proc core::port_draw {name index llx lly urx ury} {
    box_set $llx $lly $urx $ury
    label $name FreeSans 0.4um 0 0 0 c metal2
    port make $index
    switch -- $name {
        VDD     { port $name class inout; port $name use power }
        VSS     { port $name class inout; port $name use ground }
        default { port $name class inout; port $name use signal }
    }
}

# TOP CELL
# Two zones around two channels of metal3 tracks, a track for every net in
# each. The NMOS row lies below and rises on metal2 to the lower channel;
# the PMOS row, the resistors and the npn pair lie above and drop to the
# upper one. Metal2 ties at the left join each net's two tracks, so that
# no riser from below meets one from above. The cell is drawn with the
# kit's device cells as instances, then flattened.
proc core::main {parameters} {
    set parameters [dict merge [defaults] $parameters]
    check $parameters
    set name [dict get $parameters name]
    set devices [dict get $parameters devices]
    foreach key {tap_width ring_width device_gap guard_gap nwell_over zone_gap npn_gap piece_space
            resistor_gap well_tap_gap piece_most track_pitch wire_width} {
        set $key [dict get $parameters $key]
    }
    set half [expr {$wire_width / 2.0}]

    units microns
    drc off
    set sizes [measure $parameters]
    set nets [nets]
    set count [llength $nets]
    set pmos [pmos_row $devices]
    set nmos [nmos_row $devices]

    # heights
    set npn [dict get $sizes npn]
    set npn_block [expr {$npn + 2 * ($guard_gap + $tap_width)}]
    set nmos_tall 0
    dict for {group entry} [groups] {
        if {[lindex $entry 0] eq "nfet"} {
            set nmos_tall [expr {max($nmos_tall, [lindex [dict get $sizes $group] 1])}]
        }
    }
    set pmos_tall 0
    dict for {group entry} [groups] {
        if {[lindex $entry 0] eq "pfet"} {
            set pmos_tall [expr {max($pmos_tall, [lindex [dict get $sizes $group] 1])}]
        }
    }
    set lower [expr {$ring_width + $guard_gap}]
    set lower_top [expr {$lower + $nmos_tall}]
    set channel_b [expr {$lower_top + $guard_gap + $half}]
    set channel_a [expr {$channel_b + ($count + 1) * $track_pitch}]
    set upper [expr {$channel_a + ($count - 1) * $track_pitch + $guard_gap + $half}]
    set block [expr {$nwell_over + $tap_width + $device_gap}]
    set upper_top [expr {$upper + 2 * $block + $pmos_tall}]
    set height [expr {$upper_top + $guard_gap + $ring_width}]
    set index 0
    foreach net $nets {
        set track_b($net) [expr {$channel_b + $index * $track_pitch}]
        set track_a($net) [expr {$channel_a + $index * $track_pitch}]
        set tie($net) [expr {$ring_width + $guard_gap + $half + $index * $track_pitch}]
        incr index
    }
    set start [expr {$ring_width + $guard_gap + $count * $track_pitch + $guard_gap}]

    load ${name}_drawn
    set risers {}

    # NMOS ROW
    # A dummy, as large as a sink unit, has every terminal on VSS.
    set x $start
    foreach unit $nmos {
        lassign $unit device group
        if {$group eq "DUMMY"} {
            set size [dict get $devices MNS]
            lassign {nfet VSS VSS VSS} kind drain gate source
        } else {
            set size [dict get $devices $group]
            lassign [dict get [groups] $group] kind drain gate source
        }
        set drawn [mos_draw nfet $device $size $x $lower top]
        gate_bar nfet $size $drawn
        set at [terminals nfet $size $drawn]
        lappend risers [list [dict get $at left] [dict get $at middle] $drain lower]
        lappend risers [list {*}[dict get $at gate] $gate lower]
        lappend risers [list [dict get $at right] [dict get $at middle] $source lower]
        set x [expr {[lindex $drawn 2] + $device_gap}]
    }
    set lower_right $x

    # PMOS ROW
    # A dummy has every terminal on VDD. An n+ strip between units keeps
    # every p+ diffusion within 15 um of a well tap (LU.3).
    set well_left $start
    set strips {}
    set x [expr {$well_left + $block}]
    set y [expr {$upper + $block}]
    foreach unit $pmos {
        lassign $unit device group
        if {$group eq "DUMMY"} {
            set size [dict get $devices MP1]
            lassign {pfet VDD VDD VDD} kind drain gate source
        } else {
            set size [dict get $devices $group]
            lassign [dict get [groups] $group] kind drain gate source
        }
        set drawn [mos_draw pfet $device $size $x $y bottom]
        gate_bar pfet $size $drawn
        set at [terminals pfet $size $drawn]
        lappend risers [list [dict get $at left] [dict get $at middle] $drain upper]
        lappend risers [list {*}[dict get $at gate] $gate upper]
        lappend risers [list [dict get $at right] [dict get $at middle] $source upper]
        set x [expr {[lindex $drawn 2] + $well_tap_gap}]
        lappend strips $x
        set x [expr {$x + $tap_width + $well_tap_gap}]
    }
    set strips [lrange $strips 0 end-1]
    set well_right [expr {$x - $tap_width - 2 * $well_tap_gap + $device_gap + $block}]
    set ring [list [expr {$well_left + $nwell_over}] [expr {$upper + $nwell_over}] \
        [expr {$well_right - $nwell_over}] [expr {$upper_top - $nwell_over}]]
    fill $well_left $upper $well_right $upper_top nwell
    tap_ring {*}$ring $tap_width mvnsd mvnsc
    foreach strip $strips {
        tap_side $strip [lindex $ring 1] [expr {$strip + $tap_width}] [lindex $ring 3] $tap_width mvnsd mvnsc
    }
    lappend risers [list [expr {[lindex $ring 0] + $tap_width / 2.0}] \
        [expr {[lindex $ring 1] + $tap_width / 2.0}] VDD upper]

    # RESISTORS
    # Pieces stand over the upper zone, each resistor's own pieces side by
    # side and joined at alternate ends, the first piece's lower end on the
    # resistor's first net. A full-length dummy piece at each end of the
    # block has both ends on VSS.
    set head [dict get $sizes head]
    set piece_y [expr {$upper + $guard_gap}]
    set most [expr {min($piece_most, $upper_top - $piece_y - $head)}]
    set x [expr {$well_right + $zone_gap}]
    set dummy_w [dict get [lindex [dict values [dict get $parameters resistors]] 0] w]
    set dummy_l [lindex [pieces $most $most] 0]
    piece_draw $dummy_w RDUMMY1 $dummy_l $x $piece_y
    lappend risers [list [expr {$x + $dummy_w / 2.0}] [expr {$piece_y + 1.1}] VSS upper]
    lappend risers [list [expr {$x + $dummy_w / 2.0}] [expr {$piece_y + $dummy_l + $head - 1.1}] VSS upper]
    set x [expr {$x + $dummy_w + $piece_space}]
    dict for {resistor pair} [resistor_nets] {
        set w [dict get $parameters resistors $resistor w]
        set lengths [pieces [dict get $parameters resistors $resistor l] $most]
        set piece 0
        set xs {}
        foreach length $lengths {
            incr piece
            piece_draw $w ${resistor}_$piece $length $x $piece_y
            lappend xs $x
            set x [expr {$x + $w + $piece_space}]
        }
        set x [expr {$x - $piece_space + $resistor_gap}]
        lappend risers [list [expr {[lindex $xs 0] + $w / 2.0}] [expr {$piece_y + 1.1}] [lindex $pair 0] upper]
        for {set piece 1} {$piece < [llength $lengths]} {incr piece} {
            set left [lindex $xs [expr {$piece - 1}]]
            set right [lindex $xs $piece]
            if {$piece % 2 == 1} {
                set y [expr {$piece_y + [lindex $lengths [expr {$piece - 1}]] + $head - 1.6}]
            } else {
                set y [expr {$piece_y + 0.6}]
            }
            fill [expr {$left + 0.05}] $y [expr {$right + $w - 0.05}] [expr {$y + 1.0}] m1
        }
        if {[llength $lengths] % 2 == 1} {
            set y [expr {$piece_y + [lindex $lengths end] + $head - 1.1}]
        } else {
            set y [expr {$piece_y + 1.1}]
        }
        lappend risers [list [expr {[lindex $xs end] + $w / 2.0}] $y [lindex $pair 1] upper]
    }
    set x [expr {$x - $resistor_gap + $piece_space}]
    piece_draw $dummy_w RDUMMY2 $dummy_l $x $piece_y
    lappend risers [list [expr {$x + $dummy_w / 2.0}] [expr {$piece_y + 1.1}] VSS upper]
    lappend risers [list [expr {$x + $dummy_w / 2.0}] [expr {$piece_y + $dummy_l + $head - 1.1}] VSS upper]
    set x [expr {$x + $dummy_w}]

    # NPN PAIR
    # Beside the resistors, in a p+ ring of its own. The kit cell's metal1
    # rings lie 0.795 um (collector) and 2.805 um (base) in from its edge,
    # and the emitter pad is centred at 4.31 um.
    set npn_left [expr {$x + $zone_gap}]
    set x [expr {$npn_left + $tap_width + $guard_gap}]
    set y [expr {$upper + $tap_width + $guard_gap}]
    set npn_right 0
    dict for {device pins} [bipolars] {
        lassign [npn_draw $device $x $y] llx lly urx ury
        lassign $pins collector base emitter
        set middle [expr {($lly + $ury) / 2.0}]
        lappend risers [list [expr {$llx + 0.795}] $middle $collector upper]
        lappend risers [list [expr {$llx + 2.805}] $middle $base upper]
        lappend risers [list [expr {$llx + 4.31}] [expr {$lly + 4.31}] $emitter upper]
        set npn_right $urx
        set x [expr {$urx + $npn_gap}]
    }
    set ring_right [expr {$npn_right + $guard_gap + $tap_width}]
    tap_ring $npn_left $upper $ring_right [expr {$upper + $npn_block}] $tap_width mvpsd mvpsc
    lappend risers [list [expr {$npn_left + $tap_width / 2.0}] [expr {$upper + $tap_width / 2.0}] VSS upper]

    set right_edge [expr {max($ring_right, $lower_right) + $guard_gap}]
    set width [expr {$right_edge + $ring_width}]

    # CHANNELS
    # Each terminal rises or drops on metal2 to its net's track.
    foreach entry $risers {
        lassign $entry x y net way
        set track [expr {$way eq "lower" ? $track_b($net) : $track_a($net)}]
        via1 $x $y
        riser $x $y $track $wire_width
        via2 $x $track
    }
    foreach net $nets {
        foreach y [list $track_b($net) $track_a($net)] {
            fill [expr {$tie($net) - $half}] [expr {$y - $half}] $right_edge [expr {$y + $half}] m3
            via2 $tie($net) $y
        }
        riser $tie($net) $track_b($net) $track_a($net) $wire_width
    }

    # guard ring on VSS, reached by the VSS tie
    tap_ring 0 0 $width $height $ring_width mvpsd mvpsc
    riser $tie(VSS) [expr {$ring_width / 2.0}] $track_b(VSS) $wire_width
    via1 $tie(VSS) [expr {$ring_width / 2.0}]

    flatten $name
    load $name
    set index 0
    foreach net [ports] {
        incr index
        port_draw $net $index [expr {$tie($net) - $half}] [expr {$track_b($net) + $half}] \
            [expr {$tie($net) + $half}] [expr {$track_a($net) - $half}]
    }

    gds write [dict get $parameters gds]
    save [dict get $parameters mag]
}
