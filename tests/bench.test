package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set bench_cases [file join [file dirname [file normalize [info script]]] cases bench]

proc bench_run {name shares} {
    return [dict create name $name shares $shares]
}

# NETLISTS
test bench-1.1 {ports of a subcircuit} -body {
    ::pirefsizer::bench::ports [file join $bench_cases two_cells.spice] r_array
} -result {T E1 VREF N2 N1 E3 VSS}

test bench-1.2 {ports on a continuation line} -body {
    ::pirefsizer::bench::ports [file join $bench_cases two_cells.spice] trim
} -result {E3 N1 N2 TRIM0 TRIM1 VDD VSS}

test bench-1.3 {a subcircuit that is not there fails} -body {
    ::pirefsizer::bench::ports [file join $bench_cases two_cells.spice] pnp_array
} -returnCodes error -match glob -result {netlist *two_cells.spice: no subcircuit pnp_array}

test bench-1.4 {a missing netlist fails} -body {
    ::pirefsizer::bench::ports [file join $bench_cases absent.spice] trim
} -returnCodes error -match glob -result {netlist *absent.spice: cannot read the file}

test bench-1.5 {an instance in port order} -body {
    ::pirefsizer::bench::instance switches trim {E3 N1 VSS} {VSS 0 N1 n1 E3 e3}
} -result {Xswitches e3 n1 0 trim}

test bench-1.6 {a port with no node fails} -body {
    ::pirefsizer::bench::instance switches trim {E3 N1 VDD} {N1 n1 E3 e3}
} -returnCodes error -result {bench: port VDD of trim has no node}

# SWITCH FIGURES
# 100 nA through segments of 10 and 20 kohm; closed, 0.1 mV and 0.15 mV drop.
test bench-2.1 {segments, Ron and shares against the hand figures} -body {
    set figures [::pirefsizer::bench::switch_figures {0.7 0.701 0.703} {0.7 0.7001 0.70025} 1e-7]
    # switch 0: 0.1 mV over (100 nA - 10 nA) is 1111.1 ohm, 11.1 % of 10 kohm
    list [lmap value [dict get $figures segments] {format %.1f $value}] \
        [lmap value [dict get $figures rons] {format %.1f $value}] \
        [lmap value [dict get $figures shares] {format %.4f $value}] [dict get $figures highest]
} -result {{10000.0 20000.0} {1111.1 1621.6} {0.1111 0.1622} 0.703}

test bench-2.2 {unequal lists fail} -body {
    ::pirefsizer::bench::switch_figures {0.7 0.701 0.703} {0.7 0.7001} 1e-7
} -returnCodes error -result {trim bench: 3 open and 2 closed node voltages}

test bench-2.3 {a garbled voltage fails} -body {
    ::pirefsizer::bench::switch_figures {0.7 0.701 nan} {0.7 0.7001 0.70025} 1e-7
} -returnCodes error -result {trim bench: "nan" is not a number}

test bench-2.4 {an open segment that drops nothing fails} -body {
    ::pirefsizer::bench::switch_figures {0.7 0.7 0.703} {0.7 0.7 0.70025} 1e-7
} -returnCodes error -match glob -result {trim bench: segment 0 drops 0.0 V with its switch open}

test bench-2.5 {no current fails} -body {
    ::pirefsizer::bench::switch_figures {0.7 0.701 0.703} {0.7 0.7001 0.70025} 0
} -returnCodes error -result {trim bench: the output current is 0, not above zero}

# SHARE CHECK
test bench-3.1 {the worst share is found in either order} -body {
    list [dict get [::pirefsizer::bench::share_check [list [bench_run a {0.1 0.2}] [bench_run b {0.15 0.05}]] 0.25] where] \
        [dict get [::pirefsizer::bench::share_check [list [bench_run b {0.15 0.05}] [bench_run a {0.1 0.2}]] 0.25] where]
} -result {{a, switch 1} {a, switch 1}}

test bench-3.2 {a share at the limit passes with no margin} -body {
    dict get [::pirefsizer::bench::share_check [list [bench_run a {0.25 0.1}]] 0.25] margin
} -result 0.0

test bench-3.3 {a share just past the limit fails} -body {
    ::pirefsizer::bench::share_check [list [bench_run a {0.1 0.2501}]] 0.25
} -returnCodes error -result {trim bench: Ron takes 25.0 % of the LSB at a, switch 1, above 25.0 %}

test bench-3.4 {no switch at all fails} -body {
    ::pirefsizer::bench::share_check [list [bench_run a {}]] 0.25
} -returnCodes error -result {trim bench: no switch to judge}

# TABLE CHECK
test bench-4.1 {the bench within 25 % of the table passes on both sides} -body {
    list [format %.3f [::pirefsizer::bench::table_check 1249 1000 top]] \
        [format %.3f [::pirefsizer::bench::table_check 751 1000 top]]
} -result {0.249 -0.249}

test bench-4.2 {the bench at twice the table fails} -body {
    ::pirefsizer::bench::table_check 2000 1000 top
} -returnCodes error -result {trim bench: top Ron 2000 ohm is +100.0 % from the table's 1000 ohm, outside 25 %}

test bench-4.3 {the bench just past 25 % below fails} -body {
    ::pirefsizer::bench::table_check 749 1000 top
} -returnCodes error -match glob -result {trim bench: top Ron 749 ohm is -25.1 % *}

# Q3 LAW
test bench-5.1 {the bench within 2 mV of the curve passes, the largest difference is returned} -body {
    format %.4f [::pirefsizer::bench::law_check {1.2 1.2015 1.2} {1.2005 1.2 1.2} 2e-3]
} -result 0.0015

test bench-5.2 {just past 2 mV fails, wherever it is} -body {
    list [catch {::pirefsizer::bench::law_check {1.2021 1.2} {1.2 1.2} 2e-3}] \
        [catch {::pirefsizer::bench::law_check {1.2 1.2} {1.2 1.2021} 2e-3} message] $message
} -result {1 1 {Q3 law bench: Vref is 2.10 mV from the sizing's curve, outside 2.00 mV}}

test bench-5.3 {unequal lists fail} -body {
    ::pirefsizer::bench::law_check {1.2 1.2} {1.2} 2e-3
} -returnCodes error -result {Q3 law bench: 2 bench and 1 predicted points}

test bench-5.4 {a garbled bench value fails} -body {
    ::pirefsizer::bench::law_check {1.2 x} {1.2 1.2} 2e-3
} -returnCodes error -result {Q3 law bench: "x" is not a number}

test bench-5.5 {the nearest code to a gain, against the hand sum} -body {
    # R3 of 100 units of 10 kohm, two segments of 1 and 2 units, Ron 0;
    # codes give 1.5*(103, 102, 101, 100)*1e4/1e5 = 15.45, 15.3, 15.15, 15.0
    set sizing [dict create trim {bits 2 rons {0.0 0.0}} design {output_ratio 1.5} \
        r1 {drawn 1e5} r_array {unit_ohms 1e4 strings {{name R1 units 10} {name R3 units 100}}}]
    list [::pirefsizer::bench::nearest_code $sizing 15.2] [::pirefsizer::bench::nearest_code $sizing 15.44]
} -result {{2 15.15} {0 15.45}}

test bench-5.6 {a sizing with no R3 string fails} -body {
    set sizing [dict create trim {bits 2 rons {0.0 0.0}} design {output_ratio 1.5} \
        r1 {drawn 1e5} r_array {unit_ohms 1e4 strings {{name R1 units 10}}}]
    ::pirefsizer::bench::nearest_code $sizing 15.2
} -returnCodes error -result {bench: the sizing names no R3 string}

cleanupTests
