package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set vref_cases [file join [file dirname [file normalize [info script]]] cases vref]

proc vref_sizing {} {
    set resistor {pieces 2 length 50.0 ohms 7e5}
    set core [dict create width 0.35 \
        devices {MP2 {w 40 l 5 units 4} MP1 {w 40 l 5 units 4} MP3 {w 40 l 5 units 6}
            MPB {w 40 l 5 units 1} MPT {w 40 l 5 units 2} MPV {w 40 l 5 units 1}
            MNS {w 3 l 8 units 17} MNR {w 3 l 8 units 16} MND {w 3 l 16 units 4}
            MNT {w 3 l 16 units 4} MLA {w 60 l 15 units 1} MLB {w 60 l 15 units 1}
            MCX {w 20 l 10 units 1} MNX {w 3 l 16 units 1} MS1 {w 1 l 1 units 1}
            MS4 {w 0.42 l 20 units 1}} \
        resistors [dict create RS2 $resistor RS1 $resistor RS3 $resistor RSPB $resistor RSB $resistor \
            RSR $resistor RSN $resistor RLA $resistor RLB $resistor RB {pieces 1 length 80.0 ohms 6e5} \
            RSU $resistor] \
        filter {w 22 l 22}]
    return [dict create core $core trim {bits 2}]
}

# PIECES AND GROUPS
test vref-1.1 {a resistor of three pieces runs from top to bottom through two inner nodes} -body {
    lmap device [::pirefsizer::vref::resistor RS2 VDD S2 {pieces 3 length 90.0} 0.35] {
        list [dict get $device name] [dict get $device pins P] [dict get $device pins M] \
            [dict get $device params]
    }
} -result {{RS2_1 VDD RS2_1 {W 0.35 L 90.0}} {RS2_2 RS2_1 RS2_2 {W 0.35 L 90.0}} {RS2_3 RS2_2 S2 {W 0.35 L 90.0}}}

test vref-1.2 {a resistor of one piece joins its two nodes} -body {
    set device [lindex [::pirefsizer::vref::resistor RB VB VSS {pieces 1 length 80.0} 0.35] 0]
    list [dict get $device name] [dict get $device pins]
} -result {RB_1 {P VB M VSS B VSS}}

test vref-1.3 {a group of units, each with the same pins} -body {
    lmap device [::pirefsizer::vref::units MPB pfet NB PG SB VDD {w 40 l 5 units 2}] {
        list [dict get $device name] [dict get $device pins] [dict get $device params]
    }
} -result {{MPB_1 {D NB G PG S SB B VDD} {W 40 L 5 nf 1}} {MPB_2 {D NB G PG S SB B VDD} {W 40 L 5 nf 1}}}

test vref-1.4 {the core: every unit and piece, counted by group} -body {
    set counts [dict create]
    foreach device [::pirefsizer::vref::core [vref_sizing]] {
        regexp {^([A-Z0-9]+)} [dict get $device name] -> group
        dict incr counts $group
    }
    set counts
} -result {MP2 4 MP1 4 MP3 6 RS2 2 RS1 2 RS3 2 MPB 1 RSPB 2 MPT 2 MPV 1 RSB 2 MNS 17 MNR 16 RSN 2 RSR 2 RB 1 MND 4 MNT 4 QA 1 QB 1 MLA 1 MLB 1 RLA 2 RLB 2 Q3 1 MCX 1 MNX 1 MS1 1 MS4 1 RSU 2 CF 1}

test vref-1.6 {the sink reference has a source of its own, the tail and VB units share SB, X is let go by NT} -body {
    set pins [dict create]
    foreach device [::pirefsizer::vref::core [vref_sizing]] {
        dict set pins [dict get $device name] [dict get $device pins]
    }
    list [dict get $pins MPB_1 S] [dict get $pins MPT_1 S] [dict get $pins MPT_2 S] \
        [dict get $pins MPV_1 S] [dict get $pins RSPB_1 P] [dict get $pins RSPB_2 M] \
        [dict get $pins MNX_1 G] [dict get $pins MNX_1 D]
} -result {SPB SB SB SB VDD SPB NT X}

test vref-1.5 {the trim cell's segment pins run from E3 up, the array's from the top down} -body {
    lmap cell [::pirefsizer::vref::cells [vref_sizing]] {list [dict get $cell name] [dict keys [dict get $cell pins]]}
} -result {{xpnp {E1 E2 VB VSS}} {xres {T E1 VREF N2 N1 E3 VSS}} {xtrim {E3 N1 N2 TRIM0 TRIM1 VDD VSS}}}

test vref-1.6 {the block's ports follow the trim bits} -body {
    ::pirefsizer::vref::ports [vref_sizing]
} -result {VDD VSS VREF TRIM0 TRIM1}

# SYMBOLS
test vref-2.1 {pin centres from the pin boxes only} -body {
    ::pirefsizer::vref::pins [file join $vref_cases two_pins.sym]
} -result {A {-20.0 0.0} Y {20.0 30.0}}

test vref-2.2 {a symbol with no pin fails} -body {
    ::pirefsizer::vref::pins [file join $vref_cases no_pins.sym]
} -returnCodes error -match glob -result {symbol *no_pins.sym: no pins}

test vref-2.3 {a missing symbol fails} -body {
    ::pirefsizer::vref::pins [file join $vref_cases absent.sym]
} -returnCodes error -match glob -result {symbol *absent.sym: cannot read the file}

test vref-2.4 {a written symbol reads back with its pins in port order down the left side} -setup {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pirefsizer-[pid]-cell.sym]
} -body {
    set channel [open $path w]
    puts -nonewline $channel [::pirefsizer::vref::symbol cell {E1 E2 VB VSS}]
    close $channel
    ::pirefsizer::vref::pins $path
} -cleanup {
    file delete $path
} -result {E1 {-40.0 20.0} E2 {-40.0 40.0} VB {-40.0 60.0} VSS {-40.0 80.0}}

test vref-2.5 {a pin the symbol lacks stops the placement} -body {
    ::pirefsizer::vref::placed two_pins.sym x1 0 0 "" {A {-20.0 0.0}} {A IN B OUT}
} -returnCodes error -result {vref: x1 has no pin B on two_pins.sym}

# NETLIST CHECK
proc vref_netlist {name lines} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pirefsizer-[pid]-$name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc vref_lines {sizing} {
    set lines [list "* netlist case" ".subckt vref VDD VSS VREF TRIM0 TRIM1"]
    foreach device [::pirefsizer::vref::core $sizing] {
        lappend lines "X[dict get $device name] [join [dict values [dict get $device pins]]] model"
    }
    foreach cell [::pirefsizer::vref::cells $sizing] {
        lappend lines "[dict get $cell name] [join [dict values [dict get $cell pins]]] [dict get $cell cell]"
    }
    lappend lines ".ends"
    return $lines
}

# 90 devices (the group counts of vref-1.4) and three cells
test vref-3.1 {a netlist with every device of the sizing passes} -body {
    set path [vref_netlist good [vref_lines [vref_sizing]]]
    set count [::pirefsizer::vref::check_netlist $path [vref_sizing]]
    file delete $path
    set count
} -result 93

test vref-3.2 {a missing unit fails} -body {
    set lines [lsearch -all -inline -not -glob [vref_lines [vref_sizing]] {XMNR_16 *}]
    set path [vref_netlist missing $lines]
    catch {::pirefsizer::vref::check_netlist $path [vref_sizing]} message
    file delete $path
    set message
} -match glob -result {netlist *missing.spice: no instance XMNR_16 in vref}

test vref-3.3 {an extra unit fails} -body {
    set lines [linsert [vref_lines [vref_sizing]] 3 "XMNR_18 NB NB SR VSS model"]
    set path [vref_netlist extra $lines]
    catch {::pirefsizer::vref::check_netlist $path [vref_sizing]} message
    file delete $path
    set message
} -match glob -result {netlist *extra.spice: instance XMNR_18 in vref is not in the sizing}

test vref-3.4 {a missing symbol that xschem only comments on fails} -body {
    set lines [linsert [vref_lines [vref_sizing]] 2 "*  xtrim -  trim  IS MISSING !!!!"]
    set path [vref_netlist symbol $lines]
    catch {::pirefsizer::vref::check_netlist $path [vref_sizing]} message
    file delete $path
    set message
} -match glob -result {netlist *symbol.spice: the symbol of xtrim is missing}

cleanupTests
