package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set characterise_cases [file join [file dirname [file normalize [info script]]] cases characterise]

proc characterise_scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base pirefsizer-[pid]-$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc characterise_load {name} {
    set path [file join $::characterise_cases $name.tcl]
    if {[catch {::pirefsizer::characterise::load $path} message]} {
        return $message
    }
    return "loaded without error"
}

proc characterise_veb {current temperature {corner tt}} {
    ::pirefsizer::characterise::load [file join $::characterise_cases small.tcl]
    if {[catch {::pirefsizer::characterise::veb_at $current $temperature $corner} value]} {
        return $value
    }
    return [format %.6f $value]
}

proc characterise_spec {} {
    return [dict create block vref kit sky130A current_max 300e-9 vdd {1.8 3.3} \
        temperature {-40 85} trim_bits 5 emitter_ratio 2 path specs/vref.spec]
}

# Hand calculation: VT at 300.15 K, times ln 2, in volts.
set characterise_expected [expr {1.380649e-23 * 300.15 / 1.602176634e-19 * log(2)}]

# HAND CHECK
test characterise-1.1 {the measured dVEB passes, 1.5 % above VT*ln(2)} -body {
    dict get [::pirefsizer::characterise::hand_check 18.19804e-3 2] excess
} -result 0.01505

test characterise-1.2 {the hand calculation itself} -body {
    format %.4f [expr {$characterise_expected * 1e3}]
} -result 17.9282

test characterise-1.3 {just inside the tolerance on both sides passes} -body {
    set tolerance $::pirefsizer::characterise::hand_tolerance
    foreach sign {1 -1} {
        ::pirefsizer::characterise::hand_check \
            [expr {$characterise_expected * (1 + $sign * ($tolerance - 1e-4))}] 2
    }
    set tolerance
} -result 0.03

test characterise-1.4 {just past the tolerance above fails} -body {
    set tolerance $::pirefsizer::characterise::hand_tolerance
    ::pirefsizer::characterise::hand_check \
        [expr {$characterise_expected * (1 + $tolerance + 1e-4)}] 2
} -returnCodes error -match glob -result {hand check: dVEB * is +3.01 % from VT*ln(2) = 17.9282 mV, outside 3.0 %}

test characterise-1.5 {just past the tolerance below fails} -body {
    set tolerance $::pirefsizer::characterise::hand_tolerance
    ::pirefsizer::characterise::hand_check \
        [expr {$characterise_expected * (1 - $tolerance - 1e-4)}] 2
} -returnCodes error -match glob -result {hand check: dVEB * is -3.01 % from *}

test characterise-1.6 {a swapped pair (negative dVEB) fails} -body {
    ::pirefsizer::characterise::hand_check -18.19804e-3 2
} -returnCodes error -match glob -result {hand check: dVEB -18.1980 mV *}

test characterise-1.7 {a doubled dVEB fails} -body {
    ::pirefsizer::characterise::hand_check [expr {2 * 18.19804e-3}] 2
} -returnCodes error -match glob -result {hand check: *}

test characterise-1.8 {a halved dVEB fails} -body {
    ::pirefsizer::characterise::hand_check [expr {18.19804e-3 / 2}] 2
} -returnCodes error -match glob -result {hand check: *}

test characterise-1.9 {a ratio taken as 4 units instead of 2 fails} -body {
    ::pirefsizer::characterise::hand_check 18.19804e-3 4
} -returnCodes error -match glob -result {hand check: *}

# SLOPE HAND CHECK
# Hand calculation: VT at 300.15 K times ln 10 is 59.554 mV a decade.
set characterise_decade [expr {1.380649e-23 * 300.15 / 1.602176634e-19 * log(10)}]

test characterise-1.10 {the measured slope passes, 1.6 % above VT*ln(10)} -body {
    dict get [::pirefsizer::characterise::slope_check 0.5438 0.6043] excess
} -result 0.01585

test characterise-1.11 {a slope just past the tolerance on either side fails} -body {
    set tolerance $::pirefsizer::characterise::hand_tolerance
    set failed 0
    foreach sign {1 -1} {
        set rise [expr {$characterise_decade * (1 + $sign * ($tolerance + 1e-4))}]
        incr failed [catch {::pirefsizer::characterise::slope_check 0.5 [expr {0.5 + $rise}]}]
    }
    set failed
} -result 2

test characterise-1.12 {a slope just inside the tolerance on either side passes} -body {
    set tolerance $::pirefsizer::characterise::hand_tolerance
    foreach sign {1 -1} {
        set rise [expr {$characterise_decade * (1 + $sign * ($tolerance - 1e-4))}]
        ::pirefsizer::characterise::slope_check 0.5 [expr {0.5 + $rise}]
    }
    set tolerance
} -result 0.03

test characterise-1.13 {current columns in the wrong order (falling VEB) fail} -body {
    ::pirefsizer::characterise::slope_check 0.6043 0.5438
} -returnCodes error -match glob -result {hand check: VEB rises -60.500 mV *}

# TABLE LOOKUP
test characterise-2.1 {table points come back unchanged} -body {
    list [characterise_veb 1e-9 -40] [characterise_veb 1e-8 27] [characterise_veb 1e-7 85]
} -result {0.660000 0.560000 0.520000}

test characterise-2.2 {between currents the step is linear in log current} -body {
    # 0.50 + 0.06 * log10(3) at 27 C
    characterise_veb 3e-9 27
} -result 0.528627

test characterise-2.3 {between temperatures the step is linear} -body {
    # midway between 27 and 85 C at 3 nA: (0.528627 + 0.428627) / 2
    characterise_veb 3e-9 56
} -result 0.478627

test characterise-2.4 {both ends of the table are inside it} -body {
    list [characterise_veb 1e-7 -40] [characterise_veb 1e-9 85]
} -result {0.760000 0.400000}

test characterise-2.5 {a current below the table fails} -body {
    characterise_veb 0.99e-9 27
} -result {veb_at: current 0.99e-9 is outside the table (1e-9 to 1e-7)}

test characterise-2.6 {a current above the table fails} -body {
    characterise_veb 1.01e-7 27
} -result {veb_at: current 1.01e-7 is outside the table (1e-9 to 1e-7)}

test characterise-2.7 {a temperature outside the table fails on both sides} -body {
    list [characterise_veb 1e-8 -41] [characterise_veb 1e-8 86]
} -result {{veb_at: temperature -41 is outside the table (-40 to 85)} {veb_at: temperature 86 is outside the table (-40 to 85)}}

test characterise-2.8 {a corner without a table fails} -body {
    characterise_veb 1e-8 27 ss
} -result {veb_at: no VEB table for corner ss}

test characterise-2.9 {a zero or negative current fails} -body {
    list [characterise_veb 0 27] [characterise_veb -1e-8 27]
} -result {{veb_at: current 0 is not a positive number} {veb_at: current -1e-8 is not a positive number}}

# DEVICES FILE
test characterise-3.1 {the small table loads} -body {
    dict get [::pirefsizer::characterise::load [file join $characterise_cases small.tcl]] pnp units
} -result 2

foreach {number name reason} {
    2 truncated     {not a Tcl dict}
    3 no_pnp        {no pnp entry}
    4 no_veb        {pnp has no veb entry}
    5 text_in_table {veb tt table holds "0.56x", not a number}
    6 short_row     {veb tt has a row of 2 for 3 currents}
    7 missing_row   {veb tt has 2 rows for 3 temperatures}
    8 ratio_text    {ratio tt 27 holds "n/a", not a number}
} {
    test characterise-3.$number "a garbled devices file fails to load: $name" -body {
        characterise_load $name
    } -result "devices [file join $characterise_cases $name.tcl]: $reason"
}

test characterise-3.9 {a missing devices file fails to load} -body {
    characterise_load absent
} -result "devices [file join $characterise_cases absent.tcl]: cannot read the file"

test characterise-3.10 {a written file loads back with the same figures and a generated header} -setup {
    set dir [characterise_scratch write]
} -body {
    set spec [characterise_spec]
    set data [::pirefsizer::characterise::load [file join $characterise_cases small.tcl]]
    dict set data key [::pirefsizer::characterise::key $spec]
    dict set data pnp hand_check [::pirefsizer::characterise::hand_check 18.19804e-3 2]
    dict set data pnp slope_check [::pirefsizer::characterise::slope_check 0.5438 0.6043]
    set path [file join $dir devices.tcl]
    ::pirefsizer::characterise::write $path $spec $data
    set again [::pirefsizer::characterise::load $path]
    set channel [open $path r]
    set header [gets $channel]
    close $channel
    list [string equal [dict get $again pnp veb] [dict get $data pnp veb]] \
        [::pirefsizer::characterise::same_key [dict get $again key] [dict get $data key]] \
        [string match "# Generated by pirefsizer characterise from specs/vref.spec with */sky130A/libs.tech/combined/sky130.lib.spice" $header]
} -cleanup {
    file delete -force $dir
} -result {1 1 1}

test characterise-3.11 {the key follows the spec contents and not the spec path} -body {
    set spec [characterise_spec]
    set key [::pirefsizer::characterise::key $spec]
    set moved [::pirefsizer::characterise::key [dict replace $spec path elsewhere.spec]]
    set changed [::pirefsizer::characterise::key [dict replace $spec trim_bits 6]]
    set other [dict replace $key library /elsewhere/sky130.lib.spice]
    list [::pirefsizer::characterise::same_key $moved $key] \
        [::pirefsizer::characterise::same_key $changed $key] \
        [::pirefsizer::characterise::same_key $other $key]
} -result {1 0 0}

test characterise-3.12 {a current devices file is reused without any run} -setup {
    set dir [characterise_scratch reuse]
    set here [pwd]
    cd $dir
} -body {
    set spec [characterise_spec]
    set data [::pirefsizer::characterise::load [file join $characterise_cases small.tcl]]
    dict set data key [::pirefsizer::characterise::key $spec]
    dict set data pnp hand_check [::pirefsizer::characterise::hand_check 18.19804e-3 2]
    dict set data pnp slope_check [::pirefsizer::characterise::slope_check 0.5438 0.6043]
    set path [file join [::pirefsizer::builddir $spec] devices.tcl]
    ::pirefsizer::characterise::write $path $spec $data
    set output [::pirefsizer::characterise::main $spec]
    list [string equal $output $path] [file exists [file join $dir build vref runs]]
} -cleanup {
    cd $here
    file delete -force $dir
} -match glob -output "characterise: */build/vref/devices.tcl is current, runs skipped\n" -result {1 0}

# NGSPICE
test characterise-4.1 {the 2-to-1 ratio bench at tt and 27 C passes the hand check} -setup {
    set dir [characterise_scratch ratio]
} -body {
    set library [::pirefsizer::characterise::library [characterise_spec]]
    set job [::pirefsizer::characterise::ratio_job $dir $library tt 2 50e-9 {27}]
    set values [::pirefsizer::run::one $dir [dict get $job deck] [dict get $job names]]
    set figures [dict get [::pirefsizer::characterise::ratio_result $values {27}] 27]
    set check [::pirefsizer::characterise::hand_check [dict get $figures dveb] 2]
    set ratio [dict get $figures ratio]
    list [expr {$ratio > 2.0 && $ratio < 2.04}] \
        [expr {[dict get $check excess] > 0.005 && [dict get $check excess] < 0.025}] \
        [regexp -all {XQ1_\d+ 0 0 e1 } [dict get $job deck]] \
        [regexp -nocase {\sm\s*=} [dict get $job deck]]
} -cleanup {
    file delete -force $dir
} -result {1 1 2 0}

cleanupTests
