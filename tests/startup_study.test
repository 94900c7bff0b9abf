package require tcltest
namespace import ::tcltest::*

set startup_root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $startup_root lib]
package require pirefsizer
if {[info commands ::pirefsizer::startup_study::main] eq ""} {
    source [file join $startup_root lib pirefsizer startup_study.tcl]
}

set startup_cases [file join $startup_root tests cases startup]
set startup_kit [file join $startup_root tests cases study kit fake.lib.spice]

proc startup_near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-300)} {
        return ok
    }
    return "got $value, expected $expected"
}

proc startup_file {name} {
    return [file join $::startup_cases $name]
}

# A table with TL, VDD, PG and E2 columns from lists of equal length.
proc startup_table {supply tail gate emitter} {
    return [dict create v(vdd) $supply v(xcore.tl) $tail v(xcore.pg) $gate v(xcore.e2) $emitter]
}

# SETTLING
test startup-1.1 {settling is interpolated between the last point outside the band and the next} -body {
    startup_near [::pirefsizer::startup_study::table_settle [startup_file settles.txt]] 2.98e-4
} -result ok

test startup-1.2 {a point 0.51 % from the final value is outside the band} -body {
    startup_near [::pirefsizer::startup_study::settle_time {0 1e-4 2e-4 3e-4 4e-4} \
        {1.0051 1.0051 1.0 1.0 1.0}] [expr {1e-4 + 1e-4 * 0.0001 / 0.0051}]
} -result ok

test startup-1.3 {a point 0.49 % from the final value is inside the band} -body {
    ::pirefsizer::startup_study::settle_time {0 1e-4 2e-4 3e-4 4e-4} {1.0049 1.0049 1.0 1.0 1.0}
} -result 0.0

test startup-1.4 {a waveform still rising over the last 100 us never settles} -body {
    ::pirefsizer::startup_study::settle_time {0 1e-4 2e-4 3e-4 4e-4} {0.2 0.4 0.6 0.8 1.0}
} -result never

test startup-1.5 {movement of just over a tenth of the band in the last 100 us is not settled} -body {
    ::pirefsizer::startup_study::settle_time {0 1e-4 2e-4 3e-4 4e-4} {1.2 1.0 1.0 1.00051 1.0}
} -result never

test startup-1.6 {a garbled table is refused} -body {
    ::pirefsizer::startup_study::table_settle [startup_file garbled.txt]
} -returnCodes error -match glob -result "*v(vref) is \"nan\", not a number"

test startup-1.7 {a table without Vref is refused} -body {
    ::pirefsizer::startup_study::table_settle [startup_file no_vref.txt]
} -returnCodes error -result "column: no vector v(vref) in the table"

test startup-1.8 {a missing table is refused} -body {
    ::pirefsizer::startup_study::table_settle [startup_file absent.txt]
} -returnCodes error -match glob -result "table *absent.txt: cannot read the file"

test startup-1.9 {time must rise} -body {
    ::pirefsizer::startup_study::settle_time {0 2e-4 1e-4 3e-4} {1 1 1 1}
} -returnCodes error -result "settle_time: time does not rise at point 3 (0.0002 then 0.0001)"

test startup-1.10 {times and values of unequal length are refused} -body {
    ::pirefsizer::startup_study::settle_time {0 1e-4 2e-4} {1 1}
} -returnCodes error -result "settle_time: times has 3 values and values has 2"

test startup-1.11 {a final value of zero leaves no band} -body {
    ::pirefsizer::startup_study::settle_time {0 1e-4 2e-4} {1 0.5 0}
} -returnCodes error -result "settle_time: the final value is 0.0, so the band is empty"

test startup-1.12 {a waveform shorter than the quiet window is refused} -body {
    ::pirefsizer::startup_study::settle_time {0 5e-5} {1 1}
} -returnCodes error -result "settle_time: the waveform spans 5e-05 s, less than the quiet window of 0.0001 s"

test startup-1.13 {a single point is refused} -body {
    ::pirefsizer::startup_study::settle_time {0} {1}
} -returnCodes error -result "settle_time: one point, at least 2 are needed"

test startup-1.14 {a text value is refused} -body {
    ::pirefsizer::startup_study::settle_time {0 1e-4 2e-4} {1 high 1}
} -returnCodes error -result "settle_time: values item 2 is \"high\", not a number"

# STARTED
test startup-2.1 {a final Vref 0.49 % above the reference has started} -body {
    ::pirefsizer::startup_study::started 1.2461 1.24 0.001 0
} -result 1

test startup-2.2 {a final Vref 0.51 % above the reference has not started} -body {
    ::pirefsizer::startup_study::started 1.2463 1.24 0.001 0
} -result 0

test startup-2.3 {a final Vref 0.51 % below the reference has not started} -body {
    ::pirefsizer::startup_study::started 1.2337 1.24 0.001 0
} -result 0

test startup-2.4 {the loop's inputs 21 mV apart are not a running core} -body {
    list [::pirefsizer::startup_study::started 1.24 1.24 0.019 0] \
        [::pirefsizer::startup_study::started 1.24 1.24 -0.021 0]
} -result {1 0}

test startup-2.5 {Vref moving by just over a tenth of the band has not started} -body {
    list [::pirefsizer::startup_study::started 1.24 1.24 0 0.00061] \
        [::pirefsizer::startup_study::started 1.24 1.24 0 -0.00063]
} -result {1 0}

test startup-2.6 {a zero-state core is not started} -body {
    ::pirefsizer::startup_study::started 0.024 1.24 0.002 0
} -result 0

test startup-2.7 {a reference that is not a running level is refused} -body {
    ::pirefsizer::startup_study::started 0.024 0 0 0
} -returnCodes error -result "started: the reference level is 0.0 V, not a running core"

test startup-2.8 {a text figure is refused} -body {
    ::pirefsizer::startup_study::started 1.24 1.24 nan 0
} -returnCodes error -result "started: offset is \"nan\", not a number"

# SLOWEST
test startup-3.1 {the slowest of two, larger last} -body {
    ::pirefsizer::startup_study::slowest {a 1e-4 b 3e-4}
} -result {b 3e-4}

test startup-3.2 {the slowest of two, larger first} -body {
    ::pirefsizer::startup_study::slowest {b 3e-4 a 1e-4}
} -result {b 3e-4}

test startup-3.3 {never is slower than any time, in both orders} -body {
    list [::pirefsizer::startup_study::slowest {a never b 3e-4}] \
        [::pirefsizer::startup_study::slowest {b 3e-4 a never}]
} -result {{a never} {a never}}

test startup-3.4 {no values are refused} -body {
    ::pirefsizer::startup_study::slowest {}
} -returnCodes error -result "slowest: values is empty"

test startup-3.5 {a text value other than never is refused} -body {
    ::pirefsizer::startup_study::slowest {a 1e-4 b late}
} -returnCodes error -result "slowest: value of b is \"late\", not a number"

test startup-3.6 {a list that is not a dict is refused} -body {
    ::pirefsizer::startup_study::slowest {a 1e-4 b}
} -returnCodes error -result "slowest: values is not a dict"

# EXCURSIONS
test startup-4.1 {the largest rise of TL above VDD, first point highest} -body {
    startup_near [dict get [::pirefsizer::startup_study::excursion \
        [startup_table {1.0 1.8 1.8} {1.1 1.85 0.2} {1 1 1} {0.5 0.5 0.5}]] above] 0.1 1e-12
} -result ok

test startup-4.2 {the largest rise of TL above VDD, last point highest} -body {
    startup_near [dict get [::pirefsizer::startup_study::excursion \
        [startup_table {1.0 1.8 1.8} {1.05 0.2 1.9} {1 1 1} {0.5 0.5 0.5}]] above] 0.1 1e-12
} -result ok

test startup-4.3 {the deepest fall of TL below VSS, in both orders} -body {
    list [dict get [::pirefsizer::startup_study::excursion \
            [startup_table {1.8 1.8} {-0.08 -0.03} {1 1} {0.5 0.5}]] below] \
        [dict get [::pirefsizer::startup_study::excursion \
            [startup_table {1.8 1.8} {-0.03 -0.08} {1 1} {0.5 0.5}]] below]
} -result {0.08 0.08}

test startup-4.4 {the least PG - E2, in both orders} -body {
    list [dict get [::pirefsizer::startup_study::excursion \
            [startup_table {1.8 1.8} {0.2 0.2} {0.3 0.6} {0.7 0.7}]] floor] \
        [dict get [::pirefsizer::startup_study::excursion \
            [startup_table {1.8 1.8} {0.2 0.2} {0.6 0.3} {0.7 0.7}]] floor]
} -result {-0.39999999999999997 -0.39999999999999997}

test startup-4.5 {a table without TL is refused} -body {
    ::pirefsizer::startup_study::excursion [dict create v(vdd) {1.8} v(xcore.pg) {1} v(xcore.e2) {0.5}]
} -returnCodes error -result "column: no vector v(xcore.tl) in the table"

test startup-4.6 {columns of unequal length are refused} -body {
    ::pirefsizer::startup_study::excursion [startup_table {1.8 1.8} {0.2} {1 1} {0.5 0.5}]
} -returnCodes error -result "excursion: v(vdd) has 2 values and v(xcore.tl) has 1"

# DECKS
test startup-5.1 {the deck returns the start-up through its ammeter and ramps to the supply} -body {
    set candidate [::pirefsizer::startup_study::description raised_base_startup]
    set core [::pirefsizer::study::candidate [file join $startup_root study core raised_base.tcl]]
    set models [::pirefsizer::study::models $startup_kit tt nom nom 0]
    set deck [::pirefsizer::startup_study::netlist $candidate $core $models 3.3 10u]
    list [string match "*xcore VDD 0 VREF E3 VSU core\nvsu VSU 0 0\ncload VREF 0 2p*" $deck] \
        [string match "*vdd VDD 0 pwl(0 0 10u 3.3)*" $deck] \
        [string match "*.include [file join $startup_root study core devices.sp]*" $deck] \
        [string match "*@*" $deck] [string match "*.param p_rsu=2e6*" $deck] \
        [string match "*.param dvt_mp2=0*" $deck] [string match "*.param p_r3=8337659*" $deck]
} -result {1 1 1 0 1 1 1}

test startup-5.2 {the stand-in deck of the core study keeps its stand-in on} -body {
    set core [::pirefsizer::study::candidate [file join $startup_root study core raised_base.tcl]]
    set models [::pirefsizer::study::models $startup_kit tt nom nom 0]
    set deck [::pirefsizer::startup_study::reference_netlist $core $models 1.8]
    list [string match "*.param startup=1*" $deck] [string match "*pwl(0 0 100u 1.8)*" $deck] \
        [string match "*@*" $deck]
} -result {1 1 0}

test startup-5.3 {a design description that is not there is refused} -body {
    ::pirefsizer::startup_study::description nothing_here
} -returnCodes error -match glob -result "candidate *nothing_here.tcl: cannot read the file"

cleanupTests
