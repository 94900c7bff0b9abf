namespace eval core {
    variable generators {
        pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
        nfet sky130::sky130_fd_pr__nfet_g5v0d10v5
        npn  sky130::sky130_fd_pr__npn_05v5_W1p00L1p00
    }
    # Kit generator for each width of res_xhigh_po.
    variable resistors {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    variable grid 0.005 ;# um
    # Kit cell geometry the routing lands on (um): centre of the source and
    # drain metal1 strips in from the box side, their ends in from the box's
    # bottom and top, and the gate bar's centre below the box top.
    variable strip_edge {pfet 0.325 nfet 0.145}
    variable strip_ends {pfet {0.31 0.5} nfet {0.13 0.44}}
    variable gate_drop  {pfet 0.18 nfet 0.165}
    variable heads 4.16             ;# um, both contact heads of a strip
    variable slots {0.25 0.72 1.19 1.66} ;# um, via rows in from a strip's end
}

source [file join [file dirname [file dirname [file normalize [info script]]]] shapes.tcl]
namespace eval core {
    namespace import ::shapes::*
}

# PARAMETERS
# The caller gives name, devices (units, w and l of each group) and
# resistors (w and l of each); these are the drawing rules. The kit's npn
# cell is 8.62 um square, with its deep n-well 0.4 um inside, and deep
# n-wells on other nets keep 6.3 um apart. Resistor strips keep the kit's
# 0.21 um xhrpoly spacing (poly.9 keeps them 0.48 um from any diffusion).
proc core::defaults {} {
    return {
        tap_width    0.6
        well_tap_gap 0.3
        ring_width   0.6
        guard_gap    0.8
        npn_ring_gap 1.5
        zone_gap     3.0
        npn_gap      7.0
        unit_gap     0.06
        column_gap   0.42
        row_gap      0.4
        load_row_gap 0.3
        nmos_rows    5
        bay_units    4
        piece_space  0.21
        piece_most   60
        load_gap     1.0
        tap_gap      1.0
        track_pitch  0.7
        track_width  0.4
        spine_pitch  0.8
        gds          core.gds
        mag          core.mag
        positions    core.positions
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

proc core::check {parameters} {
    variable grid
    variable resistors
    keys_check $parameters [required] [defaults]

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
    # Every track of a band lands on the strips of its units: four over
    # an NMOS unit, eighteen over a PMOS one and four over a half load.
    foreach {groups least} {{MNS MNR MND MNT} 2.64 {MP1 MP2 MP3 MPB MPT MPV} 20 {MLA MLB} 6.02} {
        foreach group $groups {
            if {[dict get $devices $group w] < $least - 1e-9} {
                error "$group: w must be at least $least um for the tracks over it, not [dict get $devices $group w]"
            }
        }
    }
    # The loads are drawn as two halves each, crossed.
    foreach group {MLA MLB} {
        if {[dict get $devices $group units] != 1} {
            error "$group: units must be 1, not [dict get $devices $group units]"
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
        # RSPB reaches 4110 um at the 210 nA budget.
        set l [dict get $size l]
        if {![number $l] || $l < 5 - 1e-9 || $l > 6000 + 1e-9} {
            error "$resistor: l must be from 5 to 6000 um, not '$l'"
        }
    }

    foreach key [dict keys [defaults]] {
        if {$key in {gds mag positions}} {
            continue
        }
        set value [dict get [dict merge [defaults] $parameters] $key]
        if {![number $value] || $value <= 0} {
            error "$key '$value' is not a positive number"
        }
    }
    foreach key {nmos_rows bay_units} {
        set value [dict get [dict merge [defaults] $parameters] $key]
        if {![string is integer -strict $value] || $value > 40} {
            error "$key must be a whole number from 1 to 40, not '$value'"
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

# Groups of COUNTS, every count even, in a row mirrored about its middle.
proc core::interleave {counts} {
    set half [dict create]
    dict for {group count} $counts {
        if {$count % 2 != 0} {
            error "interleave: $group has $count units, not an even number"
        }
        dict set half $group [expr {$count / 2}]
    }
    set order [spread $half]
    return [concat $order [lreverse $order]]
}

# The PMOS row between two dummies: the tail and sink reference units, and
# the legs mirrored about the middle, so that the centroids of MP1, MP2 and
# MP3 coincide.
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
    return [concat DUMMY $left $legs $right DUMMY]
}

# A grid of ROWS by COLUMNS, rows from the bottom, that places the groups
# of COUNTS point-symmetric about its centre, so that all share one
# centroid. Places left over are DUMMY pairs in the corners; only a group
# of odd count can take the centre of an odd grid.
proc core::grid {rows columns counts} {
    set cells [expr {$rows * $columns}]
    set total 0
    dict for {group count} $counts {
        incr total $count
    }
    if {$total > $cells} {
        error "grid: $total units do not fit in $rows by $columns"
    }
    set spare [expr {$cells - $total}]
    set odd {}
    dict for {group count} $counts {
        if {$count % 2 != 0} {
            lappend odd $group
        }
    }
    if {$spare % 2 != 0 || [llength $odd] != $cells % 2} {
        error "grid: [join [dict keys $counts] {, }] cannot be placed about the centre of $rows by $columns"
    }
    set places [lrepeat $cells {}]
    if {$cells % 2 != 0} {
        lset places [expr {$cells / 2}] [lindex $odd 0]
        dict incr counts [lindex $odd 0] -1
    }
    set half [dict create]
    dict for {group count} $counts {
        dict set half $group [expr {$count / 2}]
    }
    set order [concat [lrepeat [expr {$spare / 2}] DUMMY] [spread $half]]
    set place 0
    foreach group $order {
        lset places $place $group
        lset places [expr {$cells - 1 - $place}] $group
        incr place
    }
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend result [lrange $places [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    return $result
}

# The fewest columns from which a grid of ROWS holds COUNTS about its centre.
proc core::grid_fit {rows counts} {
    set total 0
    dict for {group count} $counts {
        incr total $count
    }
    set columns [expr {($total + $rows - 1) / $rows}]
    for {set extra 0} {$extra < 3} {incr extra} {
        if {![catch {grid $rows [expr {$columns + $extra}] $counts} places]} {
            return $places
        }
    }
    error "grid: no grid of $rows rows holds [join [dict keys $counts] {, }] about its centre"
}

# The NMOS band, rows from the bottom: a dummy, the sink grid, the tail
# grid and a dummy, each unit as its group and region.
proc core::nmos_rows {devices rows} {
    set sink [grid_fit $rows [dict create MNS [dict get $devices MNS units] MNR [dict get $devices MNR units]]]
    set tail [grid_fit $rows [dict create MND [dict get $devices MND units] MNT [dict get $devices MNT units]]]
    set result {}
    foreach sink_row $sink tail_row $tail {
        set row [list {DUMMY sink}]
        foreach group $sink_row {
            lappend row [list $group sink]
        }
        foreach group $tail_row {
            lappend row [list $group tail]
        }
        lappend row {DUMMY tail}
        lappend result $row
    }
    return $result
}

# The centroid of each group over NAMED units of name, group, x and y.
proc core::centroids {named} {
    foreach unit $named {
        lassign $unit name group x y
        lappend places($group) [list $x $y]
    }
    set result [dict create]
    foreach group [lsort [array names places]] {
        set sum_x 0.0
        set sum_y 0.0
        foreach place $places($group) {
            set sum_x [expr {$sum_x + [lindex $place 0]}]
            set sum_y [expr {$sum_y + [lindex $place 1]}]
        }
        set count [llength $places($group)]
        dict set result $group [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
    return $result
}

# RESISTOR STRIPS
# A resistor is cut into COUNT straight strips, on the grid and at most one
# grid step apart; LVS joins them in series again. Without COUNT, as few as
# fit in MOST um each.
proc core::pieces {length most {count 0}} {
    variable grid
    if {$most < $grid} {
        error "no room for a resistor piece: $most um"
    }
    set steps [expr {round($length / $grid)}]
    if {$count == 0} {
        set count [expr {int(ceil($length / $most - 1e-9))}]
    }
    set base [expr {$steps / $count}]
    set extra [expr {$steps - $base * $count}]
    set lengths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lengths [format %.3f [expr {($base + ($index < $extra ? 1 : 0)) * $grid}]]
    }
    return $lengths
}

# An even number of strips, so that both ends of a resistor lie on the
# side of the row where its nets are.
proc core::strips {length most} {
    set count [llength [pieces $length $most]]
    return [pieces $length $most [expr {$count + $count % 2}]]
}

# The resistor blocks from the left: members, the side their ends leave
# by, and how their strips are ordered.
proc core::blocks {} {
    return {
        {RS1 RS2 RS3} top interleave
        {RSN RSR} bottom interleave
        {RLA RLB} top interleave
        {RSPB RSB RB} top sequential
    }
}

proc core::rail {net} {
    return [expr {$net in {VDD VSS}}]
}

# Columns of the resistor row from the left, each as resistor and block,
# with a dummy strip (block -1) at both ends of every block.
proc core::resistor_row {resistors most} {
    set columns [list {DUMMY -1}]
    set block 0
    foreach {members side kind} [blocks] {
        set counts [dict create]
        foreach resistor $members {
            dict set counts $resistor [llength [strips [dict get $resistors $resistor l] $most]]
        }
        if {$kind eq "interleave"} {
            set order [interleave $counts]
        } else {
            set order {}
            dict for {resistor count} $counts {
                set order [concat $order [lrepeat $count $resistor]]
            }
        }
        foreach resistor $order {
            lappend columns [list $resistor $block]
        }
        lappend columns {DUMMY -1}
        incr block
    }
    return $columns
}

# The columns of each resistor in chain order, from its rail end to its
# signal end. A signal end is wired up on metal4, which needs a column
# between two of them, so each block's chains run the way that keeps its
# signal ends apart.
proc core::chains {columns} {
    set members [dict create]
    set index 0
    foreach column $columns {
        lassign $column resistor block
        if {$resistor ne "DUMMY"} {
            dict lappend members $block $resistor $index
        }
        incr index
    }
    set result [dict create]
    dict for {block list} $members {
        set places [dict create]
        foreach {resistor index} $list {
            dict lappend places $resistor $index
        }
        set names [dict keys $places]
        set found 0
        for {set choice 0} {$choice < (1 << [llength $names])} {incr choice} {
            set ends {}
            set trial [dict create]
            set bit 0
            foreach resistor $names {
                set chain [dict get $places $resistor]
                if {$choice & (1 << $bit)} {
                    set chain [lreverse $chain]
                }
                dict set trial $resistor $chain
                lappend ends [lindex $chain end]
                incr bit
            }
            set apart 1
            foreach first $ends {
                foreach second $ends {
                    if {$first != $second && abs($first - $second) < 2} {
                        set apart 0
                    }
                }
            }
            if {$apart} {
                set result [dict merge $result $trial]
                set found 1
                break
            }
        }
        if {!$found} {
            error "resistor block [join $names {, }]: no order keeps the signal ends apart"
        }
    }
    return $result
}

# DEVICES
# MOS units are drawn with their gate contact on top. Returns the drawn box.
proc core::mos_draw {kind cell size x y} {
    variable generators
    box_set $x $y $x $y
    magic::gencell [dict get $generators $kind] $cell w [dict get $size w] l [dict get $size l] \
        nf 1 guard 0 topc 1 botc 0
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

# Width and height of each kind and size, from a dry run in a scratch cell.
proc core::measure {sizes} {
    load core_measure
    set result [dict create]
    set x 0
    set count 0
    foreach {kind size} $sizes {
        incr count
        lassign [mos_draw $kind S$count $size $x 0] llx lly urx ury
        dict set result [list $kind $size] [list [expr {$urx - $llx}] [expr {$ury - $lly}]]
        set x [expr {$urx + 10}]
    }
    lassign [npn_draw SQ $x 0] llx lly urx ury
    dict set result npn [expr {$urx - $llx}]
    return $result
}

# ROUTING
# Via1 to metal3, centred on X Y.
proc core::stack {x y} {
    via1 $x $y
    fill [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}] m2
    via2 $x $y
    fill [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] m3
}

proc core::via3 {x y} {
    fill [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] m3 m4
    fill [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] via3
}

# A horizontal metal3 track of NET; tracks are drawn and joined at the end.
proc core::track {net y left right} {
    variable tracks
    lappend tracks [list $net $y $left $right]
}

# A vertical metal4 spine of NET at X, joining every track of its net that
# it crosses between LOW and HIGH.
proc core::spine {net x {low -1e9} {high 1e9}} {
    variable spines
    lappend spines [list $net $x $low $high]
}

proc core::routes_draw {width} {
    variable tracks
    variable spines
    set half [expr {$width / 2.0}]
    foreach entry $tracks {
        lassign $entry net y left right
        fill $left [expr {$y - $half}] $right [expr {$y + $half}] m3
    }
    foreach entry $spines {
        lassign $entry net x low high
        set ys {}
        foreach entry $tracks {
            lassign $entry other y left right
            if {$other eq $net && $left <= $x - 0.2 && $right >= $x + 0.2 && $y >= $low && $y <= $high} {
                lappend ys $y
            }
        }
        if {[llength $ys] < 2} {
            error "the $net spine at $x um meets [llength $ys] track, not two or more"
        }
        set ys [lsort -real $ys]
        fill [expr {$x - $half}] [expr {[lindex $ys 0] - $half}] [expr {$x + $half}] [expr {[lindex $ys end] + $half}] m4
        foreach y $ys {
            via3 $x $y
        }
    }
}

# Metal1 from the drain or source strip on SIDE up to the gate bar, for a
# unit whose terminal is its gate's net.
proc core::tie {kind side llx urx ury} {
    variable strip_edge
    variable strip_ends
    variable gate_drop
    set edge [dict get $strip_edge $kind]
    set gate [expr {$ury - [dict get $gate_drop $kind]}]
    set top [expr {$ury - [lindex [dict get $strip_ends $kind] 1]}]
    if {$side eq "left"} {
        set x [expr {$llx + $edge}]
        fill [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$gate + 0.115}] m1
        fill [expr {$x - 0.115}] [expr {$gate - 0.115}] [expr {$x + 0.3}] [expr {$gate + 0.115}] m1
    } else {
        set x [expr {$urx - $edge}]
        fill [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$gate + 0.115}] m1
        fill [expr {$x - 0.3}] [expr {$gate - 0.115}] [expr {$x + 0.115}] [expr {$gate + 0.115}] m1
    }
}

# Drain on the left strip, source on the right. SLOTS gives the track y of
# each strip net; the gate lands on the track over the gate bar. A
# terminal on the gate's net is tied to the gate in metal1, and a unit
# with every terminal on one net lands both strips on that net's track.
proc core::unit_route {kind box drain gate source slots} {
    variable strip_edge
    variable gate_drop
    lassign $box llx lly urx ury
    set edge [dict get $strip_edge $kind]
    set left [expr {$llx + $edge}]
    set right [expr {$urx - $edge}]
    if {$drain eq $gate && $source eq $gate} {
        tie $kind left $llx $urx $ury
        tie $kind right $llx $urx $ury
        stack $left [dict get $slots $drain]
        stack $right [dict get $slots $source]
        return
    }
    if {$drain eq $gate} {
        tie $kind left $llx $urx $ury
    } else {
        stack $left [dict get $slots $drain]
    }
    stack $right [dict get $slots $source]
    stack [expr {($llx + $urx) / 2.0}] [expr {$ury - [dict get $gate_drop $kind]}]
}

# POSITIONS
proc core::place {name group box} {
    variable placed
    lappend placed [list $name $group {*}$box]
}

proc core::dummy_name {} {
    variable dummies
    incr dummies
    return DUMMY_$dummies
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
# From the bottom: the NMOS band of sink and tail grids over the cell's
# p+ ring, a p+ tap strip, the resistor row with the loads beside it, and
# the PMOS row with the npn pair beside it. Metal3 tracks run over each
# band; metal4 spines over the loads join the bands, and metal4 drops
# take each resistor's signal end to its band. The resistors' rail ends
# land on metal3 rails above the row (VDD, VSS) and on the tap strip below
# it (VSS). The cell is drawn with the kit's device cells as instances,
# then flattened.
proc core::main {parameters} {
    variable tracks {}
    variable spines {}
    variable placed {}
    variable dummies 0
    variable heads
    variable slots
    variable grid
    set parameters [dict merge [defaults] $parameters]
    check $parameters
    set name [dict get $parameters name]
    set devices [dict get $parameters devices]
    foreach key {tap_width well_tap_gap ring_width guard_gap npn_ring_gap zone_gap npn_gap unit_gap column_gap
            row_gap load_row_gap nmos_rows bay_units piece_space piece_most load_gap tap_gap
            track_pitch track_width spine_pitch} {
        set $key [dict get $parameters $key]
    }
    set nwell_over 0.33
    # The kit's pfet box holds its p+ diffusion only 0.31 um inside the
    # n-well, short of the 0.33 um of diff/tap.17.
    set well_margin 0.1
    set well_space 2.0
    set pmos_gap 1.5

    units microns
    drc off
    set load_size [dict get $devices MLA]
    dict set load_size w [expr {[dict get $load_size w] / 2.0}]
    set wanted {}
    dict for {group entry} [groups] {
        lappend wanted [lindex $entry 0] [dict get $devices $group]
    }
    set edge_size [dict create w [dict get $load_size w] l 0.5]
    lappend wanted pfet $load_size pfet $edge_size
    set sizes [measure $wanted]
    set npn [dict get $sizes npn]

    # RESISTOR PLAN
    set width_r [dict get [lindex [dict values [dict get $parameters resistors]] 0] w]
    set pitch_r [expr {$width_r + $piece_space}]
    set columns [resistor_row [dict get $parameters resistors] $piece_most]
    set chains [chains $columns]
    set lengths [dict create]
    set tallest 0
    foreach resistor [dict keys [resistor_nets]] {
        set list [strips [dict get $parameters resistors $resistor l] $piece_most]
        dict set lengths $resistor $list
        set tallest [expr {max($tallest, [lindex $list 0])}]
    }
    # The loads stand beside the row from its bottom, so the row is at least
    # their height and the 2 um between HV n-wells (nwell.8) up to the PMOS
    # row's well; a shorter one would also bring its rails onto their tracks.
    set load_box [dict get $sizes [list pfet $load_size]]
    lassign $load_box load_w load_h
    set load_stack [expr {2 * $load_h + $load_row_gap}]
    set row_height [expr {max($tallest + $heads, $load_stack + 2 * $well_margin + $well_space - $pmos_gap)}]
    set width_row [expr {([llength $columns] - 1) * $pitch_r + $width_r}]

    # FLOOR PLAN
    set x0 [expr {$ring_width + $guard_gap}]
    set y0 $x0
    set sink_box [dict get $sizes [list nfet [dict get $devices MNS]]]
    set tail_box [dict get $sizes [list nfet [dict get $devices MND]]]
    foreach group {MNS MNR} {
        set box [dict get $sizes [list nfet [dict get $devices $group]]]
        lset sink_box 0 [expr {max([lindex $sink_box 0], [lindex $box 0])}]
        lset sink_box 1 [expr {max([lindex $sink_box 1], [lindex $box 1])}]
    }
    foreach group {MND MNT} {
        set box [dict get $sizes [list nfet [dict get $devices $group]]]
        lset tail_box 0 [expr {max([lindex $tail_box 0], [lindex $box 0])}]
        lset tail_box 1 [expr {max([lindex $tail_box 1], [lindex $box 1])}]
    }
    set nmos [nmos_rows $devices $nmos_rows]
    set row_tall [expr {max([lindex $sink_box 1], [lindex $tail_box 1])}]
    set row_pitch [expr {$row_tall + $row_gap}]
    set sink_pitch [expr {[lindex $sink_box 0] + $column_gap}]
    set tail_pitch [expr {[lindex $tail_box 0] + $column_gap}]
    set sink_columns 0
    set tail_columns 0
    foreach entry [lindex $nmos 0] {
        if {[lindex $entry 1] eq "sink"} {
            incr sink_columns
        } else {
            incr tail_columns
        }
    }
    set band_width [expr {$sink_columns * $sink_pitch + $tail_columns * $tail_pitch - $column_gap}]
    set band_top [expr {$y0 + ($nmos_rows - 1) * $row_pitch + $row_tall}]
    set tap_low [expr {$band_top + $tap_gap}]
    set tap_high [expr {$tap_low + $tap_width}]
    set tap_y [expr {($tap_low + $tap_high) / 2.0}]
    set y_bottom [expr {$tap_high + $tap_gap}]
    set y_top [expr {$y_bottom + $row_height}]
    set pmos_y [expr {$y_top + $pmos_gap}]

    # A short row leaves the loads where their spines still stand over the
    # NMOS band's last dummy.
    set spine_nets {VSS VDD NB NT TL PG CB SLA SLB}
    set spine_span [expr {1.0 + ([llength $spine_nets] - 1) * $spine_pitch + 0.4}]
    set load_x [expr {max($x0 + $width_row + $load_gap, $x0 + $band_width - 0.8 - $spine_span)}]

    set index 0
    foreach net $spine_nets {
        set spine_x($net) [expr {$load_x + 1.0 + $index * $spine_pitch}]
        incr index
    }
    set spine_end [expr {$spine_x([lindex $spine_nets end]) + 0.4}]
    set band_right [expr {max($x0 + $band_width, $spine_end + 0.8)}]
    set band_left [expr {$band_right - $band_width}]
    if {$band_right - [lindex $tail_box 0] > $spine_x([lindex $spine_nets 0]) - 0.4} {
        error "the spines miss the NMOS band's last dummy"
    }

    load ${name}_drawn

    # NMOS BAND
    # Tracks of each row: four over the strips and one over the gate bars.
    # The sink's gate track carries NB, the tail's NT; NB steps down to the
    # tail's second track on a metal4 jog to reach its spine.
    set tail_start [expr {$band_left + $sink_columns * $sink_pitch}]
    set jog [expr {$tail_start + 1.0}]
    set sink_end [expr {$tail_start - 0.7}]
    for {set row 0} {$row < $nmos_rows} {incr row} {
        set y [expr {$y0 + $row * $row_pitch}]
        set level {}
        foreach offset {0.45 1.15 1.85 2.55} {
            lappend level [expr {$y + $offset}]
        }
        set gate_y [expr {$y + $row_tall - 0.165}]
        track E1 [lindex $level 0] $band_left $sink_end
        track TL [lindex $level 0] $tail_start $band_right
        track SN [lindex $level 1] [expr {min($band_left, $x0)}] $sink_end
        track NB [lindex $level 1] $tail_start $band_right
        track SR [lindex $level 2] [expr {min($band_left, $x0)}] $sink_end
        track VSS [lindex $level 3] $band_left $band_right
        track NB $gate_y $band_left [expr {$jog + 0.2}]
        track NT $gate_y [expr {$jog + 0.9}] $band_right
        set strip_slots [dict create E1 [lindex $level 0] TL [lindex $level 0] SN [lindex $level 1] \
            SR [lindex $level 2] VSS [lindex $level 3]]
        set x $band_left
        foreach entry [lindex $nmos $row] {
            lassign $entry group region
            if {$group eq "DUMMY"} {
                set size [dict get $devices [expr {$region eq "sink" ? "MNS" : "MND"}]]
                set cell [dummy_name]
                lassign {VSS VSS VSS} drain gate source
                set tag DUMMY
            } else {
                set size [dict get $devices $group]
                incr count($group)
                set cell ${group}_$count($group)
                lassign [lrange [dict get [groups] $group] 1 3] drain gate source
                set tag $group
            }
            set drawn [mos_draw nfet $cell $size $x $y]
            place $cell $tag $drawn
            unit_route nfet $drawn $drain $gate $source $strip_slots
            set x [expr {$x + ($region eq "sink" ? $sink_pitch : $tail_pitch)}]
        }
    }
    spine NB $jog $y0 $band_top

    # RESISTOR ROW
    # Top-ended blocks hang from the row's top, bottom-ended ones stand on
    # its bottom. An interleaved block centres its shorter strips on its
    # longest, so that its resistors share a centroid in y too. Joins
    # between neighbouring strips are metal1 bars, others metal2 tracks over
    # the heads, in the via rows that the ends and their risers leave free.
    set blocks [blocks]
    foreach {members side kind} $blocks {
        set longest 0
        foreach resistor $members {
            set longest [expr {max($longest, [lindex [dict get $lengths $resistor] 0])}]
        }
        foreach resistor $members {
            set inset($resistor) 0.0
            if {$kind eq "interleave"} {
                set half [expr {($longest - [lindex [dict get $lengths $resistor] 0]) / 2.0}]
                set inset($resistor) [expr {round($half / $grid) * $grid}]
            }
        }
    }
    set spans [dict create]
    set index 0
    set number [dict create]
    foreach column $columns {
        lassign $column resistor block
        if {$resistor ne "DUMMY"} {
            dict incr number $resistor
            set strip [dict get $number $resistor]
            set length [lindex [dict get $lengths $resistor] [expr {$strip - 1}]]
            set side [lindex $blocks [expr {3 * $block + 1}]]
            set y [expr {$side eq "top" ? $y_top - $length - $heads - $inset($resistor) : $y_bottom + $inset($resistor)}]
            dict set spans $index [list $y $length ${resistor}_$strip $resistor]
        }
        incr index
    }

    # A dummy spans its neighbours from the lowest end to the highest. One
    # that stood past both alone would leave a single strip's rpm, which
    # Magic widens to 1.27 um with a neck narrower than urpm.1a beside it.
    set strip_box [dict create]
    set index 0
    foreach column $columns {
        set x [expr {$x0 + $index * $pitch_r}]
        if {[lindex $column 0] eq "DUMMY"} {
            set low 1e9
            set high -1e9
            foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
                if {[dict exists $spans $neighbour]} {
                    lassign [dict get $spans $neighbour] bottom length
                    set low [expr {min($low, $bottom)}]
                    set high [expr {max($high, $bottom + $length + $heads)}]
                }
            }
            set y $low
            set length [format %.3f [expr {$high - $low - $heads}]]
            set cell [dummy_name]
            set tag DUMMY
        } else {
            lassign [dict get $spans $index] y length cell tag
        }
        set drawn [piece_draw $width_r $cell $length $x $y]
        place $cell $tag $drawn
        dict set strip_box $index $drawn
        incr index
    }

    # rails and drop pads above the row, a metal3 pitch apart
    set rail_y(VDD) [expr {$y_top + 0.6}]
    set rail_y(VSS) [expr {$y_top + 1.3}]
    set drop_y [expr {$y_top + 2.0}]
    set rise_y [expr {$y_bottom - 0.6}]
    set m2 {}
    set ends {}
    dict for {resistor chain} $chains {
        lassign [dict get [resistor_nets] $resistor] first second
        set signal [expr {[rail $first] ? $second : $first}]
        set rail_net [expr {[rail $first] ? $first : $second}]
        if {[rail $signal] || ![rail $rail_net]} {
            error "$resistor: needs one rail end and one signal end"
        }
        set block [lindex $columns [lindex $chain 0] 1]
        set side [lindex $blocks [expr {3 * $block + 1}]]
        lappend ends [list [lindex $chain 0] $rail_net $side]
        lappend ends [list [lindex $chain end] $signal $side]
        set far [expr {$side eq "top" ? "bottom" : "top"}]
        for {set link 0} {$link < [llength $chain] - 1} {incr link} {
            lappend joins([expr {$link % 2 == 0 ? $far : $side}]) \
                [list [lindex $chain $link] [lindex $chain [expr {$link + 1}]] [expr {$link % 2 == 0 ? 0 : 1}]]
        }
    }
    set index 0
    foreach column $columns {
        if {[lindex $column 0] eq "DUMMY"} {
            lappend ends [list $index VSS top] [list $index VSS bottom]
        }
        incr index
    }

    # Ends: a rail end rises to its metal3 rail or drops to the tap strip;
    # a signal end turns to metal4 beyond the row.
    set rail_left 1e9
    set drops {}
    foreach entry $ends {
        lassign $entry column net side
        lassign [dict get $strip_box $column] llx lly urx ury
        set x [expr {($llx + $urx) / 2.0}]
        if {$side eq "top"} {
            set y [expr {$ury - [lindex $slots 0]}]
            set target [expr {[rail $net] ? $rail_y($net) : $drop_y}]
            set rect [list [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$target + 0.22}]]
            lappend m2 $rect
            fill {*}$rect m2
            via1 $x $y
            via2 $x $target
            if {[rail $net]} {
                set rail_left [expr {min($rail_left, $x - 0.3)}]
            } else {
                track $net $target [expr {$x - 0.3}] [expr {$x + 0.3}]
                spine $net $x [expr {$target - 0.01}]
            }
        } else {
            set y [expr {$lly + [lindex $slots 0]}]
            if {$net eq "VSS"} {
                set rect [list [expr {$x - 0.16}] [expr {$tap_y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]]
                lappend m2 $rect
                fill {*}$rect m2
                via1 $x $y
                via1 $x $tap_y
            } else {
                if {$x + 0.3 > $sink_end} {
                    error "the $net end of the resistor row at $x um lies past the sink grid"
                }
                lappend drops $x
                set rect [list [expr {$x - 0.16}] [expr {$rise_y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]]
                lappend m2 $rect
                fill {*}$rect m2
                via1 $x $y
                via2 $x $rise_y
                track $net $rise_y [expr {$x - 0.3}] [expr {$x + 0.3}]
                spine $net $x -1e9 [expr {$rise_y + 0.01}]
            }
        }
    }
    foreach end {top bottom} {
        if {![info exists joins($end)]} {
            continue
        }
        foreach join [lsort -integer -index 0 [lmap entry $joins($end) {
                list [expr {min([lindex $entry 0], [lindex $entry 1])}] [expr {max([lindex $entry 0], [lindex $entry 1])}] [lindex $entry 2]}]] {
            lassign $join left right skip
            lassign [dict get $strip_box $left] llx lly urx ury
            lassign [dict get $strip_box $right] rlx rly rux ruy
            set tip [expr {$end eq "top" ? $ury : $lly}]
            set inward [expr {$end eq "top" ? -1 : 1}]
            if {$right - $left == 1} {
                set near [expr {$tip + $inward * 0.6}]
                set far_y [expr {$tip + $inward * 1.6}]
                fill [expr {$llx + 0.05}] [expr {min($near, $far_y)}] [expr {$rux - 0.05}] [expr {max($near, $far_y)}] m1
                continue
            }
            set xa [expr {($llx + $urx) / 2.0}]
            set xb [expr {($rlx + $rux) / 2.0}]
            set done 0
            foreach offset [lrange $slots $skip end] {
                set y [expr {$tip + $inward * $offset}]
                set rect [list [expr {$xa - 0.16}] [expr {$y - 0.16}] [expr {$xb + 0.16}] [expr {$y + 0.16}]]
                set clash 0
                foreach other $m2 {
                    lassign $other ox1 oy1 ox2 oy2
                    if {[lindex $rect 0] < $ox2 + 0.1399 && $ox1 < [lindex $rect 2] + 0.1399 &&
                            [lindex $rect 1] < $oy2 + 0.1399 && $oy1 < [lindex $rect 3] + 0.1399} {
                        set clash 1
                        break
                    }
                }
                if {!$clash} {
                    lappend m2 $rect
                    fill {*}$rect m2
                    via1 $xa $y
                    via1 $xb $y
                    set done 1
                    break
                }
            }
            if {!$done} {
                error "no via row left for the join of columns $left and $right at the $end"
            }
        }
    }

    foreach net {VDD VSS} {
        track $net $rail_y($net) $rail_left [expr {$spine_x($net) + 0.3}]
    }

    # The E1 spine stands over the sink's first dummy, clear of the drops
    # to SN and SR, which run on the second and third tracks to the left.
    set e1_x {}
    foreach step {0 -1 1 -2 2 -3 3} {
        set x [expr {$band_left + [lindex $sink_box 0] / 2.0 + $step * $spine_pitch}]
        if {[lsearch -exact [lmap drop $drops {expr {abs($drop - $x) < $spine_pitch - 1e-6}}] 1] < 0} {
            set e1_x $x
            break
        }
    }
    if {$e1_x eq {}} {
        error "no room for the E1 spine beside the drops to SN and SR"
    }
    spine E1 $e1_x

    # LOADS
    # MLA and MLB each in two halves, crossed in a two by two grid between
    # two short-gate dummies, in an n-well with a tap strip beside every
    # column.
    set edge_w [lindex [dict get $sizes [list pfet $edge_size]] 0]
    set load_y $y_bottom
    set load_top [expr {$load_y + $load_stack}]
    set x [expr {$load_x + $nwell_over}]
    set tap_xs {}
    set column_xs {}
    set steps {tap edge unit tap unit edge tap}
    foreach step $steps next [lrange $steps 1 end] {
        set space [expr {$next eq "tap" ? $well_tap_gap : $unit_gap}]
        switch -- $step {
            tap {
                tap_side $x [expr {$load_y + $nwell_over}] [expr {$x + $tap_width}] \
                    [expr {$load_top - $nwell_over}] $tap_width mvnsd mvnsc
                lappend tap_xs [expr {$x + $tap_width / 2.0}]
                set x [expr {$x + $tap_width + $well_tap_gap}]
            }
            edge {
                lappend column_xs [list DUMMY $x]
                set x [expr {$x + $edge_w + $space}]
            }
            unit {
                lappend column_xs [list LOAD $x]
                set x [expr {$x + $load_w + $space}]
            }
        }
    }
    set load_right [expr {$x - $well_tap_gap + $nwell_over}]
    fill $load_x [expr {$load_y - $well_margin}] $load_right [expr {$load_top + $well_margin}] nwell
    set crossed {{MLA a MLB a} {MLB b MLA b}}
    for {set row 0} {$row < 2} {incr row} {
        set y [expr {$load_y + $row * ($load_h + $load_row_gap)}]
        set slots_load [dict create PG [expr {$y + 1.0}] SLA [expr {$y + 1.7}] SLB [expr {$y + 2.4}] \
            VDD [expr {$y + 3.1}]]
        dict for {net level} $slots_load {
            track $net $level $load_x $load_right
        }
        track CB [expr {$y + $load_h - 0.18}] $load_x $load_right
        foreach tap $tap_xs {
            stack $tap [dict get $slots_load VDD]
        }
        set units [lindex $crossed $row]
        foreach column $column_xs {
            lassign $column kind x
            if {$kind eq "DUMMY"} {
                set cell [dummy_name]
                set drawn [mos_draw pfet $cell $edge_size $x $y]
                place $cell DUMMY $drawn
                unit_route pfet $drawn VDD VDD VDD $slots_load
                continue
            }
            set units [lassign $units group half]
            set cell ${group}_1$half
            set drawn [mos_draw pfet $cell $load_size $x $y]
            place $cell $group $drawn
            lassign [lrange [dict get [groups] $group] 1 3] drain gate source
            unit_route pfet $drawn $drain $gate $source $slots_load
        }
    }

    # PMOS ROW
    # An n+ tap strip after every few units keeps each p+ diffusion within
    # 15 um of a well tap (LU.3).
    set pmos_h [lindex [dict get $sizes [list pfet [dict get $devices MP1]]] 1]
    set order {VDD S1 S2 S3 SPB SB VB VREF NT NB SLA SLB VSS PG E2 TL T CB}
    set upper [dict create]
    set index 0
    foreach net $order {
        dict set upper $net [expr {$pmos_y + 1.3 + $index * $track_pitch}]
        incr index
    }
    set gate_y [expr {$pmos_y + $pmos_h - 0.18}]
    set row [pmos_row $devices]
    set x [expr {$x0 + $nwell_over}]
    set taps {}
    set index 0
    foreach group $row {
        if {$index % $bay_units == 0} {
            if {$index > 0} {
                set x [expr {$x - $unit_gap + $well_tap_gap}]
            }
            lappend taps $x
            set x [expr {$x + $tap_width + $well_tap_gap}]
        }
        if {$group eq "DUMMY"} {
            set size [dict get $devices MP1]
            set cell [dummy_name]
            lassign {VDD VDD VDD} drain gate source
        } else {
            set size [dict get $devices $group]
            incr count($group)
            set cell ${group}_$count($group)
            lassign [lrange [dict get [groups] $group] 1 3] drain gate source
        }
        set drawn [mos_draw pfet $cell $size $x $pmos_y]
        place $cell $group $drawn
        unit_route pfet $drawn $drain $gate $source $upper
        set x [expr {[lindex $drawn 2] + $unit_gap}]
        incr index
    }
    set x [expr {$x - $unit_gap + $well_tap_gap}]
    lappend taps $x
    set pmos_right [expr {$x + $tap_width + $nwell_over}]
    set pmos_top [expr {$pmos_y + $pmos_h}]
    fill $x0 [expr {$pmos_y - $well_margin}] $pmos_right [expr {$pmos_top + $well_margin}] nwell
    foreach tap $taps {
        tap_side $tap [expr {$pmos_y + $nwell_over}] [expr {$tap + $tap_width}] [expr {$pmos_top - $nwell_over}] \
            $tap_width mvnsd mvnsc
        stack [expr {$tap + $tap_width / 2.0}] [dict get $upper VDD]
    }

    # NPN PAIR
    # Beside the PMOS row in a p+ ring of its own, with the emitters on the
    # TL track. The kit cell's metal1 rings lie 0.795 um (collector) and
    # 2.805 um (base) in from its edge, and the emitter pad is centred at
    # 4.31 um.
    set ring_left [expr {$pmos_right + $zone_gap}]
    set npn_y [expr {[dict get $upper TL] - 4.31}]
    set ring_low [expr {$npn_y - $npn_ring_gap - $tap_width}]
    set x [expr {$ring_left + $tap_width + $npn_ring_gap}]
    dict for {device pins} [bipolars] {
        lassign [npn_draw $device $x $npn_y] llx lly urx ury
        place $device $device [list $llx $lly $urx $ury]
        lassign $pins collector base emitter
        stack [expr {$llx + 0.795}] [dict get $upper $collector]
        stack [expr {$llx + 2.805}] [dict get $upper $base]
        stack [expr {$llx + 4.31}] [dict get $upper $emitter]
        set npn_right $urx
        set x [expr {$urx + $npn_gap}]
    }
    set ring_right [expr {$npn_right + $npn_ring_gap + $tap_width}]
    set ring_high [expr {$npn_y + $npn + $npn_ring_gap + $tap_width}]
    tap_ring $ring_left $ring_low $ring_right $ring_high $tap_width mvpsd mvpsc
    stack [expr {$ring_left + $tap_width / 2.0}] [dict get $upper VSS]

    # Each upper track runs on to the spines of its net, which a long
    # resistor row puts past the npn ring.
    set upper_right $ring_right
    set risers [concat $spines [lmap net $spine_nets {list $net $spine_x($net) -1e9 1e9}]]
    dict for {net y} $upper {
        set right $upper_right
        foreach entry $risers {
            lassign $entry other at low high
            if {$other eq $net && $y >= $low && $y <= $high} {
                set right [expr {max($right, $at + 0.3)}]
            }
        }
        track $net $y $x0 $right
    }
    track PG $gate_y $x0 [expr {$spine_x(PG) + 0.3}]

    # SPINES
    set right_edge [expr {max($upper_right, $load_right, $band_right) + $guard_gap}]
    set width [expr {$right_edge + $ring_width}]
    set height [expr {$pmos_top + $guard_gap + $ring_width}]
    foreach net $spine_nets {
        spine $net $spine_x($net)
    }
    stack $spine_x(VSS) $tap_y
    track VSS $tap_y [expr {$spine_x(VSS) - 0.3}] [expr {$spine_x(VSS) + 0.3}]
    routes_draw $track_width

    # guard ring and the tap strip under the resistor row, both on VSS
    tap_ring 0 0 $width $height $ring_width mvpsd mvpsc
    tap_side 0 $tap_low $width $tap_high $tap_width mvpsd mvpsc

    # PORTS
    # Metal2 pads under the port tracks: at the left of the upper band, and
    # E1 at the left of the NMOS band.
    set pads [dict create]
    set port_x [expr {[lindex $taps 0] + $tap_width / 2.0}]
    foreach net [ports] {
        if {$net eq "E1"} {
            set x [expr {$band_left + 2.0}]
            set y [expr {$y0 + 0.45}]
        } else {
            set x $port_x
            set y [dict get $upper $net]
        }
        if {$net ne "VDD"} {
            fill [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}] m2
            via2 $x $y
        }
        dict set pads $net [list [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}]]
    }

    flatten $name
    load $name
    set index 0
    foreach net [ports] {
        incr index
        port_draw $net $index {*}[dict get $pads $net]
    }

    gds write [dict get $parameters gds]
    save [dict get $parameters mag]
    set channel [open [dict get $parameters positions] w]
    foreach entry $placed {
        lassign $entry device group llx lly urx ury
        puts $channel [format "%s %s %.3f %.3f %.3f %.3f" $device $group $llx $lly $urx $ury]
    }
    close $channel
}
