package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set sizing_cases [file join [file dirname [file normalize [info script]]] cases sizing]
set vt27 [::pirefsizer::sizing::thermal_voltage 27]
set boltzmann_per_charge [expr {1.380649e-23 / 1.602176634e-19}]

# A VEB that falls linearly with absolute temperature and ignores current,
# so the least box TC is at the gain that cancels the slope exactly.
proc linear_veb {slope current temperature} {
    return [expr {1.25 - $slope * ($temperature + 273.15)}]
}

# Ron of a switch per corner, as switch_width asks for it (1 um wide).
proc fake_ron {table channel gate corner temperature width length} {
    return [dict get $table $corner]
}

proc sizing_error {args} {
    if {[catch {{*}$args} message]} {
        return $message
    }
    return "no error: $message"
}

set temps {-40 -20 0 27 50 85}
set flat {r27 1 end27 0 tc1 0 tc2 0 tnom 27}

# R1
test sizing-1.1 {R1 from the peaking condition, 25.85 mV over 50 nA is 517 kohm} -body {
    set r1 [::pirefsizer::sizing::r1 50e-9]
    list [format %.1f $r1] [expr {abs($r1 / (25.85e-3 / 50e-9) - 1.0) < 0.001}]
} -result {517298.5 1}

test sizing-1.2 {R1 halves when the current doubles} -body {
    format %.4f [expr {[::pirefsizer::sizing::r1 50e-9] / [::pirefsizer::sizing::r1 100e-9]}]
} -result 2.0000

test sizing-1.3 {a current of zero fails} -body {
    ::pirefsizer::sizing::r1 0
} -returnCodes error -result {r1: current is "0", not a positive number}

test sizing-1.4 {a garbled current fails} -body {
    ::pirefsizer::sizing::r1 50n
} -returnCodes error -result {r1: current is "50n", not a positive number}

test sizing-1.5 {the peak factor is 1 for an IS ratio of exactly K} -body {
    format %.9f [::pirefsizer::sizing::peak_factor [expr {$vt27 * log(2)}] 2]
} -result 1.000000000

test sizing-1.6 {the measured dVEB puts I2*R1 1.04 % above VT} -body {
    format %.5f [::pirefsizer::sizing::peak_factor 18.19804e-3 2]
} -result 1.01043

test sizing-1.7 {a single unit fails} -body {
    ::pirefsizer::sizing::peak_factor 18e-3 1
} -returnCodes error -match glob -result {peak_factor: units is "1", *}

# RESISTOR LAW
test sizing-2.1 {a flat law is 1 everywhere} -body {
    list [::pirefsizer::sizing::law_factor $flat -40] [::pirefsizer::sizing::law_factor $flat 85]
} -result {1.0 1.0}

test sizing-2.2 {the card law against the hand figure at -40 and 85 C} -body {
    set law {tc1 -2.47e-3 tc2 2.7e-6 tnom 25}
    set base [expr {1 - 2.47e-3 * 2 + 2.7e-6 * 4}]
    set cold [expr {(1 + 2.47e-3 * 65 + 2.7e-6 * 65 * 65) / $base}]
    set hot [expr {(1 - 2.47e-3 * 60 + 2.7e-6 * 3600) / $base}]
    list [format %.6f [::pirefsizer::sizing::law_factor $law -40]] [format %.6f $cold] \
        [format %.6f [::pirefsizer::sizing::law_factor $law 85]] [format %.6f $hot] \
        [::pirefsizer::sizing::law_factor $law 27]
} -result {1.177763 1.177763 0.865788 0.865788 1.0}

test sizing-2.3 {a law without tc2 fails} -body {
    ::pirefsizer::sizing::law_factor {tc1 0 tnom 27} 50
} -returnCodes error -result {law_factor: the resistor law has no number for tc2}

test sizing-2.4 {a law that turns negative fails} -body {
    ::pirefsizer::sizing::law_factor {tc1 -0.02 tc2 0 tnom 27} 85
} -returnCodes error -match glob -result {law_factor: the resistor law gives -* at 85 C}

test sizing-2.5 {unit length from the law, against length over width times sheet plus ends} -body {
    # 2000 ohm/sq over an effective width of 1.354 um, ends of 136 ohm
    set law [list r27 [expr {2000 / 1.354}] end27 136 tc1 0 tc2 0 tnom 27]
    set length [::pirefsizer::sizing::unit_length 25000 $law]
    list $length [expr {abs([::pirefsizer::sizing::unit_ohms $length $law] - 25000) < 4}]
} -result {16.835 1}

test sizing-2.6 {a unit too short to draw fails} -body {
    ::pirefsizer::sizing::unit_length 5000 [list r27 1477.1 end27 136 tc1 0 tc2 0 tnom 27]
} -returnCodes error -match glob -result {unit_length: 5000 ohm needs 3.295 um, outside 5 to 200 um}

test sizing-2.7 {a unit too long to draw fails} -body {
    ::pirefsizer::sizing::unit_length 400000 [list r27 1477.1 end27 136 tc1 0 tc2 0 tnom 27]
} -returnCodes error -match glob -result {unit_length: 400000 ohm needs 270.7* um, outside 5 to 200 um}

test sizing-2.8 {a law with a garbled slope fails} -body {
    ::pirefsizer::sizing::unit_length 25000 {r27 x end27 136}
} -returnCodes error -result {unit_length: the resistor law has no number for r27}

# GAIN
test sizing-3.1 {a linear VEB: the best gain cancels its slope, as the hand figure} -body {
    set slope 2e-3
    set best [::pirefsizer::sizing::best_gain [list linear_veb $slope] $temps 517e3 $flat 1.5 1.0]
    set hand [expr {$slope / $boltzmann_per_charge}]
    set gain [dict get $best gain]
    list [expr {abs($gain / $hand - 1) < 1e-6}] [expr {[dict get $best box_tc] < 1e-3}] \
        [expr {abs([::pirefsizer::sizing::hand_gain [list linear_veb $slope] 517e3 $flat 1.5 1.0] / $hand - 1) < 1e-6}]
} -result {1 1 1}

test sizing-3.2 {the peak factor divides the gain} -body {
    set one [::pirefsizer::sizing::best_gain [list linear_veb 2e-3] $temps 517e3 $flat 1.5 1.0]
    set more [::pirefsizer::sizing::best_gain [list linear_veb 2e-3] $temps 517e3 $flat 1.5 1.02]
    format %.5f [expr {[dict get $one gain] / [dict get $more gain]}]
} -result 1.02000

test sizing-3.3 {a steeper VEB needs a larger gain, not a smaller one} -body {
    set low [::pirefsizer::sizing::best_gain [list linear_veb 1.8e-3] $temps 517e3 $flat 1.5 1.0]
    set high [::pirefsizer::sizing::best_gain [list linear_veb 2.2e-3] $temps 517e3 $flat 1.5 1.0]
    expr {[dict get $high gain] > [dict get $low gain]}
} -result 1

test sizing-3.4 {temperatures without 27 C fail} -body {
    ::pirefsizer::sizing::best_gain [list linear_veb 2e-3] {-40 85} 517e3 $flat 1.5 1.0
} -returnCodes error -result {best_gain: the temperatures hold no 27 C point}

test sizing-3.5 {the gain that reaches a target at 27 C} -body {
    format %.4f [::pirefsizer::sizing::gain_for 1.2 0.6 1.0]
} -result [format %.4f [expr {0.6 / $vt27}]]

test sizing-3.6 {a target below the emitter fails} -body {
    ::pirefsizer::sizing::gain_for 0.5 0.6 1.0
} -returnCodes error -match glob -result {gain_for: PTAT part is "-0.0999*", not a positive number}

test sizing-3.7 {the hand check passes just inside 15 % on both sides} -body {
    list [::pirefsizer::sizing::hand_check gain 1.1499 1.0] \
        [::pirefsizer::sizing::hand_check gain 0.8501 1.0]
} -result {0.14990 -0.14990}

test sizing-3.8 {the hand check fails just past 15 % above} -body {
    ::pirefsizer::sizing::hand_check gain 1.1501 1.0
} -returnCodes error -result {hand check: gain 1.15 is +15.0 % from the hand figure 1, outside 15 %}

test sizing-3.9 {the hand check fails just past 15 % below} -body {
    ::pirefsizer::sizing::hand_check gain 0.8499 1.0
} -returnCodes error -match glob -result {hand check: gain 0.8499 is -15.0 % *}

test sizing-3.10 {a doubled gain fails the hand check} -body {
    ::pirefsizer::sizing::hand_check gain 47.0 23.5
} -returnCodes error -match glob -result {hand check: gain 47 is +100.0 % *}

# TRIM RANGE AND LSB
test sizing-4.1 {the range spans the needed gains with no mismatch} -body {
    ::pirefsizer::sizing::trim_range {10.0 11.0} 0 0.6 1.2
} -result {10.0 11.0}

test sizing-4.2 {3 sigma of Vref widens both ends; the order of the gains does not matter} -body {
    lmap gains {{10.0 11.0 10.5} {11.0 10.5 10.0}} {
        lmap end [::pirefsizer::sizing::trim_range $gains 0.01 0.6 1.2] {format %.4f $end}
    }
} -result {{9.4000 11.6600} {9.4000 11.6600}}

test sizing-4.3 {no gain fails} -body {
    ::pirefsizer::sizing::trim_range {} 0.01 0.6 1.2
} -returnCodes error -result {trim_range: no gain to reach}

test sizing-4.4 {a garbled gain fails} -body {
    ::pirefsizer::sizing::trim_range {10.0 abc} 0.01 0.6 1.2
} -returnCodes error -result {trim_range: gain is "abc", not a positive number}

test sizing-4.5 {a negative sigma fails} -body {
    ::pirefsizer::sizing::trim_range {10.0 11.0} -0.01 0.6 1.2
} -returnCodes error -match glob -result {trim_range: sigma is "-0.01", *}

test sizing-4.6 {the LSB limit against the hand figure} -body {
    # half an LSB of 0.36 % of the gain moves 0.6 V of PTAT by 1.08 mV at
    # 300.15 K, which is 3.0 ppm/K of 1.2 V
    set limit [::pirefsizer::sizing::lsb_limit 3e-6 0.6 1.2]
    list [format %.6f $limit] [format %.3f [expr {0.6 * $limit / 2 / 300.15 / 1.2 * 1e6}]]
} -result {0.003602 3.000}

test sizing-4.7 {units: the fewest that meet the LSB limit, segments span the range} -body {
    set plan [::pirefsizer::sizing::trim_units {21.7 24.6} 1.5 6 0.0036]
    dict with plan {}
    list $r1_units $fixed $steps [expr {$fixed * 1.5 / $r1_units <= 21.7}] \
        [expr {($fixed + $steps) * 1.5 / $r1_units >= 24.6}] \
        [expr {1.5 / $r1_units / 21.7 <= 0.0036}] [expr {1.5 / ($r1_units - 1) / 21.7 > 0.0036}]
} -result {20 277 63 1 1 1 1}

test sizing-4.11 {the segments are centred on the range} -body {
    set plan [::pirefsizer::sizing::trim_units {21.7 24.6} 1.5 6 0.0036]
    dict with plan {}
    # 289.33 to 328 units needed, 277 to 340 drawn: 12.3 units spare below, 12 above
    list [format %.2f [expr {21.7 * 20 / 1.5 - $fixed}]] [format %.2f [expr {$fixed + 63 - 24.6 * 20 / 1.5}]]
} -result {12.33 12.00}

test sizing-4.8 {five bits cannot span 13 % at an LSB of 0.36 %} -body {
    ::pirefsizer::sizing::trim_units {21.7 24.6} 1.5 5 0.0036
} -returnCodes error -match glob -result {trim_units: trim_bits 5 cannot span gains 21.700 to 24.600 (13.36 %) with an LSB of 0.360 % or less; 38 steps are needed}

test sizing-4.9 {an empty range fails} -body {
    ::pirefsizer::sizing::trim_units {24.6 21.7} 1.5 6 0.0036
} -returnCodes error -result {trim_units: the range 24.6 to 21.7 is empty}

test sizing-4.10 {zero trim bits fail} -body {
    ::pirefsizer::sizing::trim_units {21.7 24.6} 1.5 0 0.0036
} -returnCodes error -match glob -result {trim_units: trim_bits is "0", *}

# SEGMENTS AND SWITCHES
test sizing-5.1 {gain at codes 0 and all ones, against the hand sum} -body {
    # fixed 100 units of 10 kohm, segments 1 and 2 units, Ron 500 and 700 ohm
    set rons {500.0 700.0}
    list [::pirefsizer::sizing::gain_at 0 100 1e4 $rons 1e5 1.5] \
        [::pirefsizer::sizing::gain_at 3 100 1e4 $rons 1e5 1.5] \
        [::pirefsizer::sizing::gain_at 1 100 1e4 $rons 1e5 1.5] \
        [expr {1.5 * (1e6 + 3e4) / 1e5}] [expr {1.5 * (1e6 + 1200) / 1e5}]
} -result {15.45 15.018 15.3075 15.45 15.018}

test sizing-5.2 {segment nodes from the emitter up, with every switch open} -body {
    ::pirefsizer::sizing::segment_nodes 0.7 1e-7 1e4 3
} -result {0.7 0.701 0.703 0.707}

test sizing-5.3 {switch width from the worst corner, fs worse than ss} -body {
    set ron [list fake_ron {ss 60000 fs 80000}]
    ::pirefsizer::sizing::switch_width $ron 0.8 {ss fs} -40 4000
} -result {w 20.0 l 0.5 fingers 2 ron 4000.0 corner fs}

test sizing-5.4 {switch width from the worst corner, ss worse than fs} -body {
    set ron [list fake_ron {ss 80000 fs 60000}]
    ::pirefsizer::sizing::switch_width $ron 0.8 {ss fs} -40 4000
} -result {w 20.0 l 0.5 fingers 2 ron 4000.0 corner ss}

test sizing-5.5 {a width that does not split evenly is rounded up per finger} -body {
    # 21.5 um in three fingers of 7.5 um
    set ron [list fake_ron {ss 86000 fs 60000}]
    dict get [::pirefsizer::sizing::switch_width $ron 0.8 {ss fs} -40 4000] w
} -result 22.5

test sizing-5.6 {a garbled Ron fails} -body {
    set ron [list fake_ron {ss nan fs 60000}]
    ::pirefsizer::sizing::switch_width $ron 0.8 {ss fs} -40 4000
} -returnCodes error -match glob -result {switch_width: Ron at ss is "nan", *}

# SINK RATIO
test sizing-6.1 {the sink of 9 against 17 holds I1/I2 within 0.2 % of 2/e} -body {
    set sink [::pirefsizer::sizing::sink_fingers 2 0.5 24 0.002]
    list [dict get $sink numerator] [dict get $sink denominator] \
        [format %.6f [dict get $sink ratio]] [format %.6f [expr {2 / exp(1)}]] \
        [format %.5f [dict get $sink error]]
} -result {9 17 0.735294 0.735759 -0.00063}

test sizing-6.2 {a tolerance no ratio of 24 units meets fails} -body {
    ::pirefsizer::sizing::sink_fingers 2 0.5 24 0.0001
} -returnCodes error -match glob -result {sink_fingers: no ratio of 24 units or fewer *}

test sizing-6.3 {a ratio of 1 fails} -body {
    ::pirefsizer::sizing::sink_fingers 1 0.5 24 0.002
} -returnCodes error -match glob -result {sink_fingers: units is "1", *}

# SIZING FILE
test sizing-7.1 {a missing sizing file fails} -body {
    ::pirefsizer::sizing::load [file join $sizing_cases absent.tcl]
} -returnCodes error -match glob -result {sizing *absent.tcl: cannot read the file}

test sizing-7.2 {a sizing file without its trim cell fails} -body {
    ::pirefsizer::sizing::load [file join $sizing_cases no_trim_cell.tcl]
} -returnCodes error -match glob -result {sizing *no_trim_cell.tcl: no trim_cell entry}

test sizing-7.3 {a sizing file that is not a dict fails} -body {
    ::pirefsizer::sizing::load [file join $sizing_cases garbled.tcl]
} -returnCodes error -match glob -result {sizing *garbled.tcl: not a Tcl dict}

test sizing-7.4 {a written sizing file loads back with its generated header} -setup {
    set dir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pirefsizer-[pid]-sizing]
    file delete -force $dir
    file mkdir $dir
} -body {
    set data [dict create design {current 5e-08} r1 {ohms 517298.5} gain {sim {gain 23.5}} \
        trim {bits 6 range {21.6 24.7}} sink {numerator 9 denominator 17} core {unit_current 1.25e-8} \
        r_array {name r_array strings {{name R1 units 20}}} trim_cell {name trim bits 6}]
    set path [file join $dir sizing.tcl]
    ::pirefsizer::sizing::write $path {path specs/vref.spec} devices.tcl $data
    set again [::pirefsizer::sizing::load $path]
    set channel [open $path r]
    set header [gets $channel]
    close $channel
    list [string equal [dict get $again trim range] {21.6 24.7}] \
        [string equal [dict get $again r_array strings] {{name R1 units 20}}] $header
} -cleanup {
    file delete -force $dir
} -result {1 1 {# Generated by pirefsizer size from specs/vref.spec and devices.tcl}}

# CORE
set narrow [list r27 7375.9 end27 -212.8 tc1 0 tc2 0 tnom 27]

test sizing-9.1 {a 60 Mohm resistor in pieces of at most 5000 um, against the hand length} -body {
    # 30 Mohm a piece, less the -212.8 ohm ends, over 7375.9 ohm/um is 4067.33 um
    set result [::pirefsizer::sizing::pieces 60e6 $narrow]
    list [dict get $result pieces] [dict get $result length] \
        [expr {abs([dict get $result ohms] / 60e6 - 1) < 2e-4}]
} -result {2 4067.33 1}

test sizing-9.2 {the 16.5 Mohm load is one piece} -body {
    set result [::pirefsizer::sizing::pieces 16.5e6 $narrow]
    list [dict get $result pieces] [dict get $result length]
} -result {1 2237.045}

test sizing-9.3 {a resistor too small to draw fails} -body {
    ::pirefsizer::sizing::pieces 3e4 $narrow
} -returnCodes error -match glob -result {pieces: 30000 ohm needs 4.* um pieces, too short to draw}

# By hand at 11.75 nA a unit: 0.25 V over 4 units, over 6, over the one sink
# reference unit and over the 3 tail and VB units; 0.1 V over the one reference
# unit and over 17/16 of it; 0.103 V over half the 2-unit tail.
test sizing-9.4 {the core's resistors from the drops at 11.75 nA a unit} -body {
    set core [::pirefsizer::sizing::core 47e-9 $narrow {numerator 17 denominator 16} 2]
    set ohms [dict map {name resistor} [dict get $core resistors] {
        format %.2f [expr {[dict get $resistor ohms] / 1e6}]
    }]
    list [format %.3g [dict get $core unit_current]] $ohms
} -result {1.17e-08 {RS2 5.32 RS1 5.32 RS3 3.55 RSPB 21.28 RSB 7.09 RSR 8.51 RSN 8.01 RLA 8.77 RLB 8.77 RB 8.00 RSU 2.00}}

test sizing-9.5 {Q1 is K times Q2's units, the sink and reference follow the ratio} -body {
    set core [::pirefsizer::sizing::core 50e-9 $narrow {numerator 9 denominator 17} 3]
    lmap name {Q2 Q1 MNS MNR MP3} {dict get $core devices $name units}
} -result {4 12 9 17 6}

# BENCH GAINS
proc sizing_targets {name} {
    return [file join $::sizing_cases targets $name]
}

test sizing-10.1 {both target files give the rows bench's gains of least TC} -body {
    ::pirefsizer::sizing::bench_gains [sizing_targets both]
} -result {gains {sim 24.6031 card 23.9918}}

test sizing-10.2 {without the card's file the window stays on the equations} -body {
    set record [::pirefsizer::sizing::bench_gains [sizing_targets sim_only]]
    list [dict keys $record] [file tail [dict get $record missing]]
} -result {missing target_card.tcl}

test sizing-10.3 {a folder without either file names both} -body {
    set record [::pirefsizer::sizing::bench_gains [sizing_targets absent]]
    lmap path [dict get $record missing] {file tail $path}
} -result {target_sim.tcl target_card.tcl}

test sizing-10.4 {a sim-law target under the card's name fails} -body {
    ::pirefsizer::sizing::bench_gains [sizing_targets swapped]
} -returnCodes error -match glob -result {size: *swapped/target_card.tcl holds the sim-law target, not the card-law one}

test sizing-10.5 {a garbled gain fails} -body {
    ::pirefsizer::sizing::bench_gains [sizing_targets garbled]
} -returnCodes error -match glob -result {target *garbled/target_card.tcl: the gain "23.99.18" is not a number}

test sizing-10.6 {offsets of the bench over the equations, 1 without a record} -body {
    set equations {sim 23.568 card 22.847}
    list [dict map {name offset} [::pirefsizer::sizing::bench_offsets \
            {gains {sim 24.6031 card 23.9918}} $equations] {format %.5f $offset}] \
        [::pirefsizer::sizing::bench_offsets {missing x} $equations]
} -result {{sim 1.04379 card 1.05047} {sim 1.0 card 1.0}}

test sizing-10.10 {gains that differ in the last digits give one window, a step apart do not} -body {
    set equations {sim 23.568 card 22.847}
    set first [::pirefsizer::sizing::bench_offsets {gains {sim 24.6031 card 23.9918}} $equations]
    set second [::pirefsizer::sizing::bench_offsets {gains {sim 24.6175 card 24.0066}} $equations]
    set third [::pirefsizer::sizing::bench_offsets {gains {sim 24.6600 card 23.9918}} $equations]
    list [expr {$first eq $second}] [expr {$first eq $third}]
} -result {1 0}

test sizing-10.7 {a bench gain just past 15 % above the equations fails} -body {
    ::pirefsizer::sizing::bench_offsets {gains {sim 23.0 card 23.0001}} {sim 23.0 card 20.0}
} -returnCodes error -result {hand check: the rows bench's gain (card law) 23 is +15.0 % from the hand figure 20, outside 15 %}

test sizing-10.8 {a bench gain just past 15 % below the equations fails} -body {
    ::pirefsizer::sizing::bench_offsets {gains {sim 16.9998 card 20.0}} {sim 20.0 card 20.0}
} -returnCodes error -result {hand check: the rows bench's gain (sim law) 17 is -15.0 % from the hand figure 20, outside 15 %}

test sizing-10.9 {a record of a law the equations lack fails} -body {
    ::pirefsizer::sizing::bench_offsets {gains {sim 23.0 silicon 23.0}} {sim 23.0 card 23.0}
} -returnCodes error -result {size: the equations give no gain for the silicon law}

# CORNERS
test sizing-8.1 {the locked corners with the resistor section of each} -body {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set here [pwd]
    cd $root
    try {
        set corners [::pirefsizer::sizing::corners {block vref}]
    } finally {
        cd $here
    }
    dict map {name corner} $corners {list [dict get $corner process] [dict get $corner res]}
} -result {tt {tt tt} ss_cold {ss hh} ff_hot {ff ll} sf_cold {sf tt} fs_cold {fs tt}}

cleanupTests
