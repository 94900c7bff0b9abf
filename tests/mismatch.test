package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

proc mismatch_error {args} {
    if {[catch {{*}$args} message]} {
        return $message
    }
    return "no error: $message"
}

set mismatch_netlist [join {
    ".subckt vref VDD VSS VREF"
    "XMP1_1 T PG S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40"
    "+ nf=1"
    "XMP1_2 T PG S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40"
    "XRS1_1 S1 VDD VSS sky130_fd_pr__res_xhigh_po W=0.35 L=720"
    "XQA PG E2 TL VSS sky130_fd_pr__npn_05v5_W1p00L1p00"
    ".ends"
} \n]

# NETLIST EDITS
test mismatch-1.1 {the offset source sits after the device's continuation lines, on its gate} -body {
    lrange [split [::pirefsizer::mismatch::gate_offset $mismatch_netlist XMP1_1 1e-3] \n] 1 4
} -result {{XMP1_1 T PG_offset_XMP1_1 S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40} {+ nf=1} {VOFFSET_XMP1_1 PG_offset_XMP1_1 PG DC 1e-3} {XMP1_2 T PG S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40}}

test mismatch-1.2 {an npn's base is its third node too} -body {
    lindex [split [::pirefsizer::mismatch::gate_offset $mismatch_netlist XQA -1e-3] \n] 6
} -result {VOFFSET_XQA E2_offset_XQA E2 DC -1e-3}

test mismatch-1.3 {a missing instance and a prefix of another fail} -body {
    list [mismatch_error ::pirefsizer::mismatch::gate_offset $mismatch_netlist XMP9_1 1e-3] \
        [mismatch_error ::pirefsizer::mismatch::gate_offset $mismatch_netlist XMP1 1e-3]
} -result {{mismatch: XMP9_1 is in the netlist 0 times, not once} {mismatch: XMP1 is in the netlist 0 times, not once}}

test mismatch-1.4 {a resistor 1 % long, and a device without L fails} -body {
    list [lindex [split [::pirefsizer::mismatch::length_scale $mismatch_netlist XRS1_1 1.01] \n] 4] \
        [mismatch_error ::pirefsizer::mismatch::length_scale $mismatch_netlist XQA 1.01]
} -result {{XRS1_1 S1 VDD VSS sky130_fd_pr__res_xhigh_po W=0.35 L=727.2} {mismatch: XQA has 0 L= values, not one}}

# FIGURES
test mismatch-2.1 {a linear Vref trimmed to its own 27 C value keeps its slope} -body {
    set temps {-40 27 85}
    set vrefs {1.20 1.21 1.22}
    set emitters {0.60 0.61 0.62}
    set figure [::pirefsizer::mismatch::trimmed $temps $vrefs $emitters 1.21]
    list [format %.3f [dict get $figure slope]] [format %.3f [expr {0.02 / 125 / 1.21 * 1e6}]]
} -result {132.231 132.231}

test mismatch-2.2 {a PTAT error of the trim is removed, a constant one is not} -body {
    set temps {-40 27 85}
    set kelvin [lmap temp $temps {expr {$temp + 273.15}}]
    set emitters [lmap k $kelvin {expr {1.2 - 0.002 * $k}}]
    set flat [lmap e $emitters k $kelvin {expr {$e + 0.002 * $k}}]
    set ptat [lmap e $emitters k $kelvin {expr {$e + 0.00201 * $k}}]
    set constant [lmap v $flat {expr {$v + 0.001}}]
    list [expr {abs([dict get [::pirefsizer::mismatch::trimmed $temps $ptat $emitters 1.2] slope]) < 1e-6}] \
        [expr {abs([dict get [::pirefsizer::mismatch::trimmed $temps $constant $emitters 1.2] slope]) > 1}]
} -result {1 1}

test mismatch-2.3 {temperatures without 27 C fail} -body {
    mismatch_error ::pirefsizer::mismatch::trimmed {-40 85} {1.2 1.2} {0.6 0.6} 1.2
} -result {mismatch: the temperatures hold no 27 C point}

test mismatch-2.4 {shares against the hand product, in either order of the groups} -body {
    set sigmas {A 1e-3 B 2e-3}
    set units {A 4 B 1}
    list [::pirefsizer::mismatch::shares {A 10.0 B -5.0} $sigmas $units 50.0] \
        [::pirefsizer::mismatch::shares {B -5.0 A 10.0} $sigmas $units 50.0]
} -result {{A {slope 0.02 loop 0.0004} B {slope 0.01 loop 0.0002}} {B {slope 0.01 loop 0.0002} A {slope 0.02 loop 0.0004}}}

test mismatch-2.5 {a zero loop weight and a group without a sigma fail} -body {
    list [mismatch_error ::pirefsizer::mismatch::shares {A 10.0} {A 1e-3} {A 1} 0.0] \
        [mismatch_error ::pirefsizer::mismatch::shares {A 10.0} {} {A 1} 50.0]
} -result {{mismatch: the loop's weight is "0.0"} {mismatch: no sigma for A}}

test mismatch-2.6 {no random slope leaves the nominal box TC; a large one dominates it} -body {
    set temps {-40 27 85}
    set values {1.2 1.2012 1.2}
    set none [::pirefsizer::mismatch::folded $temps $values 0.0]
    set large [::pirefsizer::mismatch::folded $temps $values 100.0]
    list [format %.2f [dict get $none mean]] [format %.2f [dict get $none sigma]] \
        [expr {abs([dict get $large mean] / (100.0 * sqrt(2.0 / acos(-1))) - 1.0) < 0.1}]
} -result {8.00 0.00 1}

test mismatch-2.8 {a constant offset stands for itself, one in proportion to kelvin for nothing} -body {
    set kelvin {233.15 300.15 358.15}
    list [format %.6f [::pirefsizer::mismatch::constant 1e-3 1e-3 1e-3]] \
        [format %.6f [::pirefsizer::mismatch::constant {*}[lmap k $kelvin {expr {1e-3 * $k / 300.15}}]]] \
        [format %.6f [::pirefsizer::mismatch::constant {*}[lmap k $kelvin {expr {1e-3 + 2e-3 * $k / 300.15}}]]]
} -result {0.001000 0.000000 0.001000}

test mismatch-2.7 {a garbled sigma fails} -body {
    mismatch_error ::pirefsizer::mismatch::folded {-40 27 85} {1.2 1.2 1.2} x
} -match glob -result {*not a number*}

cleanupTests
