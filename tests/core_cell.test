package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set cases [file join [file dirname [file normalize [info script]]] cases core]
set example [string trim [::pirefsizer::contents [file join $cases cell.params] parameters]]
set sizing [::pirefsizer::dict_file [file join $cases sizing.tcl] sizing]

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

proc core_check_error {parameters} {
    if {[catch {::pirefsizer::core::check $parameters} message]} {
        return $message
    }
    return accepted
}

# The example with one entry of one group or resistor changed.
proc group_set {group key value} {
    set devices [dict get $::example devices]
    dict set devices $group $key $value
    return [dict replace $::example devices $devices]
}

proc resistor_set {resistor key value} {
    set resistors [dict get $::example resistors]
    dict set resistors $resistor $key $value
    return [dict replace $::example resistors $resistors]
}

proc sizing_error {sizing} {
    if {[catch {::pirefsizer::core::parameters $sizing} message]} {
        return $message
    }
    return accepted
}

proc core_netlist_error {name {parameters {}}} {
    if {$parameters eq {}} {
        set parameters $::example
    }
    if {[catch {::pirefsizer::core::check_netlist [file join $::cases $name] $parameters} message]} {
        return $message
    }
    return accepted
}

# The example with every resistor FACTOR times as long.
proc resistors_scaled {factor} {
    set resistors [dict get $::example resistors]
    dict for {resistor size} $resistors {
        dict set resistors $resistor l [format %.3f [expr {[dict get $size l] * $factor}]]
    }
    return [dict replace $::example resistors $resistors]
}

# Resistor-row dummies of a positions file whose bottom or top lies past
# both neighbouring strips. The kit draws a strip's length on a 0.01 um
# grid, so an end may stand 0.005 um past the one asked for.
proc dummies_alone {path} {
    set strips {}
    foreach line [split [string trim [contents $path]] \n] {
        lassign $line device group llx lly urx ury
        if {[string match R* $group] || ($group eq "DUMMY" && abs($urx - $llx - 0.35) < 1e-6)} {
            lappend strips [list $group $llx $lly $ury]
        }
    }
    set strips [lsort -real -index 1 $strips]
    set alone 0
    for {set index 0} {$index < [llength $strips]} {incr index} {
        lassign [lindex $strips $index] group llx lly ury
        if {$group ne "DUMMY"} {
            continue
        }
        set low 1e9
        set high -1e9
        foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
            if {$neighbour >= 0 && $neighbour < [llength $strips]} {
                lassign [lindex $strips $neighbour] other x bottom top
                set low [expr {min($low, $bottom)}]
                set high [expr {max($high, $top)}]
            }
        }
        if {$lly < $low - 0.006 || $ury > $high + 0.006} {
            incr alone
        }
    }
    return $alone
}

# PARAMETERS
test core_cell-1.1 {the example passes} -body {
    core_check_error $example
} -result accepted

test core_cell-1.2 {the limits themselves pass} -body {
    set results {}
    foreach {group key value} {MNS w 2.64 MLA w 100 MND l 0.5 MNT l 20 MPB units 40} {
        lappend results [core_check_error [group_set $group key $value]]
    }
    foreach {key value} {w 1.41 l 5 l 6000} {
        lappend results [core_check_error [resistor_set RB $key $value]]
    }
    return $results
} -result {accepted accepted accepted accepted accepted accepted accepted accepted}

foreach {number key} {1 name 2 devices 3 resistors} {
    test core_cell-1.3.$number "a missing '$key' fails" -body {
        core_check_error [dict remove $example $key]
    } -result "parameter '$key' is missing"
}

test core_cell-1.4 {an unknown parameter fails} -body {
    core_check_error [dict replace $example ring 0.6]
} -result {parameter 'ring' is unknown}

test core_cell-1.5 {a missing group and an unknown one fail} -body {
    set devices [dict get $example devices]
    list [core_check_error [dict replace $example devices [dict remove $devices MNR]]] \
        [core_check_error [dict replace $example devices [dict replace $devices MCX {w 20 l 10 units 1}]]]
} -result {{devices: 'MNR' is missing} {devices: 'MCX' is not a core device}}

test core_cell-1.6 {sizes just past their limits fail} -body {
    list [core_check_error [group_set MNS w 0.415]] [core_check_error [group_set MLA w 100.005]] \
        [core_check_error [group_set MND l 0.495]] [core_check_error [group_set MNT l 20.005]]
} -result {{MNS: w must be from 0.42 to 100 um, not '0.415'} {MLA: w must be from 0.42 to 100 um, not '100.005'} {MND: l must be from 0.5 to 20 um, not '0.495'} {MNT: l must be from 0.5 to 20 um, not '20.005'}}

test core_cell-1.7 {units that are no whole number from 1 to 40, and odd legs, fail} -body {
    list [core_check_error [group_set MPB units 0]] [core_check_error [group_set MNS units 41]] \
        [core_check_error [group_set MPV units 1.5]] [core_check_error [group_set MP3 units 5]]
} -result {{MPB: units must be a whole number from 1 to 40, not '0'} {MNS: units must be a whole number from 1 to 40, not '41'} {MPV: units must be a whole number from 1 to 40, not '1.5'} {MP3: units must be even, not 5}}

test core_cell-1.6.1 {units too narrow for the tracks over them fail, at the limit they pass} -body {
    list [core_check_error [group_set MNT w 2.635]] [core_check_error [group_set MNT w 2.64]] \
        [core_check_error [group_set MPV w 19.995]] [core_check_error [group_set MPV w 20]] \
        [core_check_error [group_set MLB w 6.015]] [core_check_error [group_set MLB w 6.02]]
} -result {{MNT: w must be at least 2.64 um for the tracks over it, not 2.635} accepted {MPV: w must be at least 20 um for the tracks over it, not 19.995} accepted {MLB: w must be at least 6.02 um for the tracks over it, not 6.015} accepted}

test core_cell-1.7.1 {loads of more than one unit fail, since each is drawn in two halves} -body {
    list [core_check_error [group_set MLA units 2]] [core_check_error [group_set MLB units 1]]
} -result {{MLA: units must be 1, not 2} accepted}

test core_cell-1.8 {sizes that are not numbers or off the grid fail} -body {
    list [core_check_error [group_set MNR w three]] [core_check_error [group_set MNR l NaN]] \
        [core_check_error [resistor_set RSN l 0x100]] [core_check_error [group_set MP1 w 40.002]]
} -result {{MNR: w must be from 0.42 to 100 um, not 'three'} {MNR: l must be from 0.5 to 20 um, not 'NaN'} {RSN: l must be from 5 to 6000 um, not '0x100'} {MP1: w 40.002 um is off the 0.005 um grid}}

test core_cell-1.9 {a resistor the kit does not draw fails} -body {
    list [core_check_error [resistor_set RS1 w 0.5]] [core_check_error [resistor_set RS3 l 4.995]] \
        [core_check_error [resistor_set RSPB l 6000.005]]
} -result {{RS1: w must be one of 0.35, 0.69, 1.41, 2.85, 5.73 um, not '0.5'} {RS3: l must be from 5 to 6000 um, not '4.995'} {RSPB: l must be from 5 to 6000 um, not '6000.005'}}

test core_cell-1.10 {garbled parameters fail} -body {
    set devices [dict get $example devices]
    list [core_check_error {name core devices}] \
        [core_check_error [dict replace $example devices {MP1 {w 40 l 5 units 4} MP2}]] \
        [core_check_error [dict replace $example devices [dict replace $devices MNS {w 3 l}]]] \
        [core_check_error [resistor_set RB w {}]] \
        [core_check_error [dict replace $example resistors [dict remove [dict get $example resistors] RLB]]] \
        [core_check_error [dict replace $example name Core]]
} -result {{parameters are not a list of keys and values} {devices is not a list of names and sizes} {MNS: 'w 3 l' is not a list of keys and values} {RB: w must be one of 0.35, 0.69, 1.41, 2.85, 5.73 um, not ''} {resistors: 'RLB' is missing} {name 'Core' is not a cell name of lower case letters, digits and underscores}}

test core_cell-1.11 {a drawing rule that is not a positive number fails} -body {
    list [core_check_error [dict replace $example ring_width 0]] \
        [core_check_error [dict replace $example piece_most long]]
} -result {{ring_width '0' is not a positive number} {piece_most 'long' is not a positive number}}

test core_cell-1.12 {NMOS rows and tap bays are whole numbers up to 40} -body {
    list [core_check_error [dict replace $example nmos_rows 40]] \
        [core_check_error [dict replace $example nmos_rows 41]] \
        [core_check_error [dict replace $example bay_units 2.5]] \
        [core_check_error [dict replace $example bay_units 1]]
} -result {accepted {nmos_rows must be a whole number from 1 to 40, not '41'} {bay_units must be a whole number from 1 to 40, not '2.5'} accepted}

# ROWS, GRIDS AND STRIPS
proc core {args} {
    return [::pirefsizer::core::generator {*}$args]
}

# Centroids of a grid's units, in column and row places.
proc grid_centroids {rows} {
    set units {}
    set row_index 0
    foreach row $rows {
        set column 0
        foreach group $row {
            lappend units [list {} $group $column $row_index]
            incr column
        }
        incr row_index
    }
    return [core core::centroids $units]
}

test core_cell-2.1 {the legs are mirrored, with the bias units and dummies beside them} -body {
    core core::pmos_row [dict get $example devices]
} -result {DUMMY MPT MPB MP3 MP1 MP2 MP3 MP1 MP2 MP3 MP3 MP2 MP1 MP3 MP2 MP1 MP3 MPV MPT DUMMY}

test core_cell-2.2 {the sink and tail grids centre every group on one point} -body {
    set rows [core core::nmos_rows [dict get $example devices] 5]
    set sink [lmap row $rows {lmap entry $row {expr {[lindex $entry 1] eq "sink" ? [lindex $entry 0] : [continue]}}}]
    set tail [lmap row $rows {lmap entry $row {expr {[lindex $entry 1] eq "tail" ? [lindex $entry 0] : [continue]}}}]
    set inner_sink [lmap row $sink {lrange $row 1 end}]
    set inner_tail [lmap row $tail {lrange $row 0 end-1}]
    set sink_centroids [grid_centroids $inner_sink]
    set tail_centroids [grid_centroids $inner_tail]
    list [llength $rows] [llength [lindex $rows 0]] [dict get $sink_centroids MNS] [dict get $sink_centroids MNR] \
        [dict get $tail_centroids MND] [dict get $tail_centroids MNT] \
        [lsort -unique [lmap row $rows {list [lindex $row 0 0] [lindex $row end 0]}]]
} -result {5 11 {3.0 2.0} {3.0 2.0} {0.5 2.0} {0.5 2.0} {{DUMMY DUMMY}}}

test core_cell-2.3 {the sink grid alternates MNS and MNR, with MNS at the centre and dummies in two corners} -body {
    set rows [core core::grid 5 7 {MNS 17 MNR 16}]
    set counts [dict create]
    foreach row $rows {
        foreach group $row {
            dict incr counts $group
        }
    }
    list [lindex $rows 2 3] [lindex $rows 0 0] [lindex $rows 4 6] [lrange [lindex $rows 0] 1 3] \
        [lrange [lindex $rows 1] 0 2] [dict get $counts MNS] [dict get $counts MNR] [dict get $counts DUMMY]
} -result {MNS DUMMY DUMMY {MNS MNR MNS} {MNS MNR MNS} 17 16 2}

test core_cell-2.4 {a resistor is cut into pieces one grid step apart that add up to its length} -body {
    set lengths [core core::pieces 2884.625 60]
    list [llength $lengths] [lsort -unique $lengths] [format %.3f [tcl::mathop::+ {*}$lengths]]
} -result {49 {58.865 58.870} 2884.625}

test core_cell-2.5 {no room for a piece fails} -body {
    core core::pieces 10 0
} -returnCodes error -result {no room for a resistor piece: 0 um}

test core_cell-2.7 {strips come in even numbers: 120 um fills two of 60 um, 120.005 um takes four} -body {
    list [core core::strips 120 60] [core core::strips 120.005 60] [core core::strips 60 60] \
        [llength [core core::strips 721.18 60]] [llength [core core::strips 480.795 60]]
} -result {{60.000 60.000} {30.005 30.000 30.000 30.000} {30.000 30.000} 14 10}

test core_cell-2.8 {a grid full to the last place fits, one unit more fails} -body {
    list [llength [concat {*}[core core::grid 5 7 {MNS 18 MNR 17}]]] \
        [catch {core core::grid 5 7 {MNS 18 MNR 18}} message] $message
} -result {35 1 {grid: 36 units do not fit in 5 by 7}}

test core_cell-2.9 {groups that cannot share the centre fail, and grid_fit widens the grid until they can} -body {
    list [catch {core core::grid 5 7 {MNS 17 MNR 15}} message] $message \
        [llength [lindex [core core::grid_fit 5 {MND 4 MNT 4}] 0]] \
        [llength [lindex [core core::grid_fit 3 {MNS 3 MNR 2}] 0]] \
        [catch {core core::grid_fit 3 {MNS 3 MNR 3}} message] $message
} -result {1 {grid: MNS, MNR cannot be placed about the centre of 5 by 7} 2 3 1 {grid: no grid of 3 rows holds MNS, MNR about its centre}}

test core_cell-2.10 {the group named first leads, and the centroids agree either way} -body {
    set first [core core::grid 5 7 {MNS 17 MNR 16}]
    set second [core core::grid 5 7 {MNR 16 MNS 17}]
    list [lindex $first 0 1] [lindex $second 0 1] \
        [expr {[grid_centroids $first] eq [grid_centroids $second]}]
} -result {MNS MNR 1}

test core_cell-2.11 {interleaved resistors share their centroid; an odd strip count fails} -body {
    set row [core core::interleave {RS1 14 RS2 14 RS3 10}]
    set units {}
    set place 0
    foreach group $row {
        lappend units [list {} $group $place 0]
        incr place
    }
    set centroids [core core::centroids $units]
    list [llength $row] [lrange $row 0 5] [dict get $centroids RS1] [dict get $centroids RS2] \
        [dict get $centroids RS3] [catch {core core::interleave {RLA 20 RLB 19}} message] $message
} -result {38 {RS1 RS2 RS3 RS1 RS2 RS3} {18.5 0.0} {18.5 0.0} {18.5 0.0} 1 {interleave: RLB has 19 units, not an even number}}

test core_cell-2.12 {the resistor row puts a dummy at both ends of every block} -body {
    set columns [core core::resistor_row [dict get $example resistors] 60]
    set dummies {}
    set index 0
    foreach column $columns {
        if {[lindex $column 0] eq "DUMMY"} {
            lappend dummies $index
        }
        incr index
    }
    list [llength $columns] $dummies
} -result {211 {0 39 80 121 210}}

test core_cell-2.13 {signal ends are kept a column apart} -body {
    set columns [core core::resistor_row [dict get $example resistors] 60]
    set chains [core core::chains $columns]
    set ends [lsort -integer [lmap {resistor chain} $chains {lindex $chain end}]]
    set closest 1000
    foreach first $ends second [lrange $ends 1 end] {
        if {$second ne {}} {
            set closest [expr {min($closest, $second - $first)}]
        }
    }
    list [llength $ends] [expr {$closest >= 2}]
} -result {10 1}

test core_cell-2.14 {signal ends that must touch fail} -body {
    core core::chains {{DUMMY -1} {RA 0} {RB 0} {DUMMY -1}}
} -returnCodes error -result {resistor block RA, RB: no order keeps the signal ends apart}

test core_cell-2.6 {the ports are the nets the core shares with the rest of vref} -body {
    ::pirefsizer::core::ports
} -result {VDD VSS PG TL NT E1 E2 VB T VREF}

# SIZING
test core_cell-3.1 {the parameters come from the sizing's core} -body {
    set parameters [::pirefsizer::core::parameters $sizing]
    set expected [dict create name core devices [dict create {*}[dict get $example devices]] \
        resistors [dict create {*}[dict get $example resistors]]]
    expr {$parameters eq $expected}
} -result 1

test core_cell-3.2 {a sizing without a group, a resistor or the resistor width fails} -body {
    set core [dict get $sizing core]
    list [sizing_error [list core [dict replace $core devices [dict remove [dict get $core devices] MNT]]]] \
        [sizing_error [list core [dict replace $core resistors [dict remove [dict get $core resistors] RB]]]] \
        [sizing_error [list core [dict remove $core width]]] \
        [sizing_error {}]
} -result {{sizing: no core devices MNT} {sizing: no core resistors RB} {sizing: no core width} {sizing: no core devices MP1}}

test core_cell-3.3 {a garbled group or resistor in the sizing fails} -body {
    set core [dict get $sizing core]
    list [sizing_error [list core [dict replace $core devices [dict replace [dict get $core devices] MNS {w 3 l}]]]] \
        [sizing_error [list core [dict replace $core devices [dict replace [dict get $core devices] MNS {w 3 l 8}]]]] \
        [sizing_error [list core [dict replace $core resistors [dict replace [dict get $core resistors] RSN {pieces 1}]]]]
} -result {{sizing: MNS 'w 3 l' is not a list of keys and values} {sizing: MNS has no units} {sizing: RSN has no length}}

test core_cell-3.4 {a resistor in more than one piece fails} -body {
    set core [dict get $sizing core]
    sizing_error [list core [dict replace $core resistors [dict replace [dict get $core resistors] RB {pieces 2 length 542.3}]]]
} -result {sizing: RB has 2 pieces, the core cell draws one}

test core_cell-3.5 {a size in the sizing that the generator cannot draw fails} -body {
    set core [dict get $sizing core]
    sizing_error [list core [dict replace $core devices [dict replace [dict get $core devices] MP2 {w 40 l 5 units 3}]]]
} -result {MP2: units must be even, not 3}

# NETLIST CHECK
test core_cell-4.1 {the built netlist passes, with every unit} -body {
    list [core_netlist_error good.spice] [regexp -all -line {^X} [contents [file join $cases good.spice]]]
} -result {accepted 73}

test core_cell-4.2 {W and L within the tolerance pass, just past it fail} -body {
    list [core_netlist_error w_within.spice] [core_netlist_error w_past.spice] \
        [core_netlist_error l_within.spice] [core_netlist_error l_past.spice]
} -match glob -result {accepted {*: XMNS_3 has W=3.000004, not 3} accepted {*: XRSPB has L=2884.628, not 2884.625}}

test core_cell-4.3 {the good netlist against other sizes fails} -body {
    list [core_netlist_error good.spice [group_set MND l 15]] \
        [core_netlist_error good.spice [group_set MNR units 15]]
} -match glob -result {{*: XMND_1 has L=16, not 15} {*: XMNR_16 is no device of the core}}

test core_cell-4.4 {a missing unit fails} -body {
    core_netlist_error missing_device.spice
} -match glob -result {*: no XMNR_16}

test core_cell-4.5 {QB with collector and base swapped fails, as does a PNP for it} -body {
    list [core_netlist_error npn_swapped.spice] [core_netlist_error wrong_model.spice]
} -match glob -result {{*: XQB is on T CB TL VSS, not CB T TL VSS} {*: XQB is a sky130_fd_pr__pnp_05v5_W3p40L3p40, not a sky130_fd_pr__npn_05v5_W1p00L1p00}}

test core_cell-4.6 {ports in another order fail} -body {
    core_netlist_error port_order.spice
} -match glob -result {*: no subcircuit core with ports VDD VSS PG TL NT E1 E2 VB T VREF}

test core_cell-4.7 {a garbled line fails} -body {
    core_netlist_error garbled.spice
} -match glob -result {*: cannot read the line 'XRSPB \{SPB *}

test core_cell-4.8 {a missing netlist fails} -body {
    core_netlist_error no_such.spice
} -match glob -result {netlist *no_such.spice: cannot read the file}

# SCHEMATIC AND LAYOUT
test core_cell-5.1 {the schematic names every unit once, with its kit symbol} -setup {
    set here [pwd]
    set folder [scratch core_sch]
    cd $folder
} -body {
    ::pirefsizer::core::schematic {block vref kit sky130A} $example
    set text [contents [file join $folder build vref core.sch]]
    list [regexp -all {devices/iopin.sym} $text] \
        [regexp -all {sky130_fd_pr/pfet_g5v0d10v5.sym} $text] [regexp -all {sky130_fd_pr/nfet_g5v0d10v5.sym} $text] \
        [regexp -all {sky130_fd_pr/npn_05v5.sym} $text] [regexp -all {sky130_fd_pr/res_xhigh_po.sym} $text] \
        [dict keys [::pirefsizer::vref::pins [file join $folder build vref core.sym]]]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {10 20 41 2 10 {VDD VSS PG TL NT E1 E2 VB T VREF}}

test core_cell-5.2 {the layout is built flat, its ports labelled on metal2 in order, with a positions file whose matched groups share centroids within 0.01 um} -setup {
    set here [pwd]
    set folder [scratch core_layout]
    cd $folder
} -body {
    set gds [::pirefsizer::core::layout {block vref kit sky130A} $example]
    set mag [contents [file join $folder build vref core.mag]]
    set ports {}
    foreach {line layer name index} [regexp -all -inline -line {flabel (metal\d) \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\nport (\d+) } $mag] {
        lappend ports $index $name $layer
    }
    set counts [dict create]
    set names [dict create]
    set units {}
    foreach line [split [string trim [contents [file join $folder build vref core.positions]]] \n] {
        lassign $line device group llx lly urx ury
        dict incr counts $group
        dict set names $device 1
        lappend units [list $device $group [expr {($llx + $urx) / 2.0}] [expr {($lly + $ury) / 2.0}]]
    }
    set centroids [::pirefsizer::core::generator core::centroids $units]
    set apart 0.0
    foreach {first second} {RS1 RS2 RS1 RS3 RLA RLB RSN RSR MP1 MP2 MP1 MP3 MLA MLB MNS MNR MND MNT} {
        lassign [dict get $centroids $first] x1 y1
        lassign [dict get $centroids $second] x2 y2
        set apart [expr {max($apart, hypot($x1 - $x2, $y1 - $y2))}]
    }
    list [expr {[file size $gds] > 0}] [regexp -all -line {^use } $mag] $ports \
        [lmap group {MP1 MP2 MP3 MPB MPT MPV MLA MLB MNS MNR MND MNT QA QB RS1 RS3 RSPB DUMMY} {dict get $counts $group}] \
        [expr {[dict size $names] == [tcl::mathop::+ {*}[dict values $counts]]}] [expr {$apart < 0.01}]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {1 0 {1 VDD metal2 2 VSS metal2 3 PG metal2 4 TL metal2 5 NT metal2 6 E1 metal2 7 E2 metal2 8 VB metal2 9 T metal2 10 VREF metal2} {4 4 6 1 2 1 2 2 17 16 4 4 1 1 14 10 50 25} 1 1}

test core_cell-5.4 {a core with 15 % more resistance redraws by itself, its sink drops reaching left of the NMOS band} -setup {
    set here [pwd]
    set folder [scratch core_longer]
    cd $folder
} -body {
    set gds [::pirefsizer::core::layout {block vref kit sky130A} [resistors_scaled 1.15]]
    set counts [dict create]
    foreach line [split [string trim [contents [file join $folder build vref core.positions]]] \n] {
        dict incr counts [lindex $line 1]
    }
    list [expr {[file size $gds] > 0}] [dict get $counts RS1] [dict get $counts RSPB] [dict get $counts RSN]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {1 14 56 22}

test core_cell-5.5 {a core of the 210 nA budget, 47/33 as long, runs the upper tracks on to the spines past the npn ring} -setup {
    set here [pwd]
    set folder [scratch core_low]
    cd $folder
} -body {
    set gds [::pirefsizer::core::layout {block vref kit sky130A} [resistors_scaled [expr {47.0 / 33}]]]
    set path [file join $folder build vref core.positions]
    set counts [dict create]
    set ring 0.0
    set loads 1e9
    foreach line [split [string trim [contents $path]] \n] {
        lassign $line device group llx lly urx ury
        dict incr counts $group
        if {$group eq "QB"} {
            set ring $urx
        }
        if {$group eq "MLA"} {
            set loads [expr {min($loads, $llx)}]
        }
    }
    list [expr {[file size $gds] > 0}] [dict get $counts RSPB] [dict get $counts RB] \
        [expr {$loads > $ring}] [dummies_alone $path]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {1 70 26 1 0}

test core_cell-5.6 {a core of a high budget, 47/75 as long, keeps its row as tall as the loads and 2 um of HV well below the PMOS row} -setup {
    set here [pwd]
    set folder [scratch core_high]
    cd $folder
} -body {
    set gds [::pirefsizer::core::layout {block vref kit sky130A} [resistors_scaled [expr {47.0 / 75}]]]
    set path [file join $folder build vref core.positions]
    set loads 0.0
    set pmos 1e9
    foreach line [split [string trim [contents $path]] \n] {
        lassign $line device group llx lly urx ury
        if {$group in {MLA MLB}} {
            set loads [expr {max($loads, $ury)}]
        }
        if {$group eq "MP1"} {
            set pmos [expr {min($pmos, $lly)}]
        }
    }
    list [expr {[file size $gds] > 0}] [format %.2f [expr {$pmos - $loads}]] [dummies_alone $path]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {1 2.20 0}

test core_cell-5.3 {a bad size stops the layout before magic runs} -setup {
    set here [pwd]
    set folder [scratch core_bad]
    cd $folder
} -body {
    ::pirefsizer::core::layout {block vref kit sky130A} [group_set MNS l 0.3]
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -result {MNS: l must be from 0.5 to 20 um, not '0.3'}

cleanupTests
