package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set rows_vt27 [::pirefsizer::characterise::thermal_voltage 27]

# Two bits, R3 of 100 fixed units of 10 kohm, Ron 0: R3 at codes 0 to 3 is
# 103, 102, 101 and 100 units; the middle code is 2. Q3's VEB is 0.6 V.
proc rows_sizing {} {
    set gain 20.0
    set target [expr {0.6 + $gain * $::rows_vt27}]
    return [dict create trim {bits 2 rons {0.0 0.0}} \
        r_array {unit_ohms 1e4 strings {{name R1 units 10} {name R3 units 100}}} \
        gain [dict create sim [dict create gain $gain target $target]] \
        design {peak_factor 1.0}]
}

# CALIBRATION (the procedure of pirefsizer calibrate, which the rows bench calls)
test rows-1.1 {R3 at each code against the hand count} -body {
    lmap code {0 1 2 3} {::pirefsizer::calibrate::r3_at [rows_sizing] $code}
} -result {1030000.0 1020000.0 1010000.0 1000000.0}

test rows-1.2 {a closed switch leaves its Ron} -body {
    set sizing [dict replace [rows_sizing] trim {bits 2 rons {500.0 700.0}}]
    ::pirefsizer::calibrate::r3_at $sizing 3
} -result 1001200.0

test rows-1.3 {a reading at the target keeps the middle code} -body {
    set sizing [rows_sizing]
    set target [dict get $sizing gain sim target]
    lassign [::pirefsizer::calibrate::pick $sizing $target $target] code predicted
    list $code [format %.6f [expr {$predicted - $target}]]
} -result {2 0.000000}

test rows-1.4 {a reading one step high picks the next code down, one step low the next up} -body {
    set sizing [rows_sizing]
    set target [dict get $sizing gain sim target]
    set ptat [expr {$target - 0.6}]
    # one unit of 101 moves the PTAT part by 1/101 of itself
    set step [expr {$ptat / 101.0}]
    list [lindex [::pirefsizer::calibrate::pick $sizing [expr {$target + $step}] $target] 0] \
        [lindex [::pirefsizer::calibrate::pick $sizing [expr {$target - $step}] $target] 0]
} -result {3 1}

test rows-1.5 {just past half a step from the middle picks the neighbour, just inside does not} -body {
    set sizing [rows_sizing]
    set target [dict get $sizing gain sim target]
    set step [expr {($target - 0.6) / 101.0}]
    list [lindex [::pirefsizer::calibrate::pick $sizing [expr {$target + 0.52 * $step}] $target] 0] \
        [lindex [::pirefsizer::calibrate::pick $sizing [expr {$target + 0.48 * $step}] $target] 0]
} -result {3 2}

test rows-1.6 {a garbled reading, a reading below Q3's VEB and a sizing without R3 fail} -body {
    set sizing [rows_sizing]
    list [catch {::pirefsizer::calibrate::pick $sizing nan 1.2} message] $message \
        [catch {::pirefsizer::calibrate::pick $sizing 0.5 1.2} message] $message \
        [catch {::pirefsizer::calibrate::pick [dict replace $sizing r_array {unit_ohms 1e4 strings {}}] 1.2 1.2} message] $message
} -result {1 {calibrate: the reading is "nan"} 1 {calibrate: the reading 0.5 V lies below Q3's VEB of 0.6000 V} 1 {calibrate: the sizing names no R3 string}}

# TARGET
test rows-2.1 {a PTAT part twice what the VEB slope needs: the target halves it} -body {
    # VEB falls 2 mV/K, the PTAT part rises 4 mV/K: scale 0.5
    set temps {-40 27 85}
    set emitters [lmap temp $temps {expr {0.6 - 2e-3 * ($temp - 27)}}]
    set vrefs [lmap temp $temps emitter $emitters {expr {$emitter + 4e-3 * ($temp + 273.15)}}]
    set goal [::pirefsizer::rows::target $temps $vrefs $emitters]
    list [format %.4f [dict get $goal scale]] [format %.5f [dict get $goal target]] \
        [expr {[dict get $goal tc] < 0.01}]
} -result {0.5000 1.20030 1}

test rows-2.2 {a sweep without 27 C fails} -body {
    ::pirefsizer::rows::target {-40 85} {1.2 1.2} {0.7 0.5}
} -returnCodes error -result {target: the sweep holds no 27 C point}

test rows-2.3 {the target file carries the gain of least TC and reads back} -setup {
    set path [file join [::tcltest::temporaryDirectory] rows_target_sim.tcl]
} -body {
    set goal [dict create target 1.261029 scale 1.06156 gain 24.6031 tc 8.639]
    set channel [open $path w]
    puts -nonewline $channel [::pirefsizer::rows::target_text $goal sim]
    close $channel
    ::pirefsizer::calibrate::target $path
} -cleanup {
    file delete $path
} -result {law sim target 1.261029 scale 1.06156 gain 24.6031 tc 8.639}

# POINTS
proc rows_values {args} {
    return [dict merge {p0_out 1.2150 p0_late 1.2150 p0_outpp 0.0001 p0_e3pp 0.0001 p0_e1 0.7080 p0_e3 0.61 p0_t 0.7330 p0_e2 0.7332 p0_idd -2.4e-7} $args]
}

test rows-3.1 {a running point gives Vref, Q3's emitter and the supply current} -body {
    ::pirefsizer::rows::point [rows_values] 0 tt
} -result {vref 1.2150 e3 0.61 idd 2.4e-7}

test rows-3.2 {a core in its zero state fails} -body {
    ::pirefsizer::rows::point [rows_values p0_e2 0.0001 p0_t 0.0001] 0 tt
} -returnCodes error -result {rows: tt has not started (E2 0.000 V, V(T) - V(E2) 0.0 mV)}

test rows-3.3 {the loop's inputs just past 20 mV apart fail} -body {
    ::pirefsizer::rows::point [rows_values p0_t 0.7533] 0 tt
} -returnCodes error -result {rows: tt has not started (E2 0.733 V, V(T) - V(E2) 20.1 mV)}

test rows-3.4 {Vref still moving fails} -body {
    ::pirefsizer::rows::point [rows_values p0_outpp 0.0008] 0 tt
} -returnCodes error -result {rows: tt swings 0.800 mV on Vref over the last 100 us}

test rows-3.5 {a missing or garbled value fails} -body {
    list [catch {::pirefsizer::rows::point [dict remove [rows_values] p0_idd] 0 tt} message] $message \
        [catch {::pirefsizer::rows::point [rows_values p0_e3 x] 0 tt} message] $message
} -result {1 {rows: tt has no idd} 1 {rows: tt gives "x" for e3}}

test rows-3.6 {every node within the supplies passes; just past either rail fails} -body {
    list [::pirefsizer::rows::point [rows_values] 0 tt 1.8] \
        [catch {::pirefsizer::rows::point [rows_values p0_out 1.8501 p0_late 1.8501] 0 tt 1.8} message] $message \
        [catch {::pirefsizer::rows::point [rows_values p0_e3 -0.0501] 0 tt 1.8} message] $message
} -result {{vref 1.2150 e3 0.61 idd 2.4e-7} 1 {rows: tt has out at 1.850 V, outside the supplies (0 to 1.8 V)} 1 {rows: tt has e3 at -0.050 V, outside the supplies (0 to 1.8 V)}}

test rows-3.7 {Vref held above the supply, as a spurious state of the kit resistor, fails} -body {
    ::pirefsizer::rows::point [rows_values p0_out 4.4944 p0_late 4.4944] 0 ss_cold 3.3
} -returnCodes error -result {rows: ss_cold has out at 4.494 V, outside the supplies (0 to 3.3 V)}

# 0.05 % of 1.215 V is 0.6075 mV and of 0.61 V 0.305 mV.
test rows-3.8 {E3 ringing under a still Vref, as the trapezoidal rule left it, fails just past 0.05 %} -body {
    list [dict get [::pirefsizer::rows::point [rows_values p0_e3pp 0.000304] 0 tt 1.8] e3] \
        [catch {::pirefsizer::rows::point [rows_values p0_e3pp 0.000306] 0 tt 1.8} message] $message
} -result {0.61 1 {rows: tt swings 0.306 mV on E3 over the last 100 us}}

test rows-3.9 {Vref swinging just past 0.05 % fails, and a swing is never negative} -body {
    list [dict get [::pirefsizer::rows::point [rows_values p0_outpp 0.000607] 0 tt 1.8] vref] \
        [catch {::pirefsizer::rows::point [rows_values p0_outpp 0.000608] 0 tt 1.8} message] $message \
        [catch {::pirefsizer::rows::point [rows_values p0_e3pp -0.0001] 0 tt 1.8} message] $message \
        [catch {::pirefsizer::rows::point [dict remove [rows_values] p0_e3pp] 0 tt 1.8} message] $message
} -result {1.2150 1 {rows: tt swings 0.608 mV on Vref over the last 100 us} 1 {rows: tt swings -0.100 mV on E3 over the last 100 us} 1 {rows: tt has no e3pp}}

# R3 drops 0.605 V and R1 25 mV: 24.2 times.
test rows-3.11 {R3's drop within 10 % of the drawn gain passes on both sides, just past fails} -body {
    set out {}
    foreach gain {22.0 21.99 26.88 26.89} {
        lappend out [catch {::pirefsizer::rows::point [rows_values] 0 tt 1.8 $gain} message] $message
    }
    set out
} -cleanup {
    unset out
} -result {0 {vref 1.2150 e3 0.61 idd 2.4e-7} 1 {rows: tt has 24.20 times R1's drop across R3, where the drawn gain is 21.99} 0 {vref 1.2150 e3 0.61 idd 2.4e-7} 1 {rows: tt has 24.20 times R1's drop across R3, where the drawn gain is 26.89}}

test rows-3.12 {Vref below E3 under a running core, as a spurious state inside R3 left it, fails} -body {
    ::pirefsizer::rows::point [rows_values p0_out 0.1852 p0_late 0.1852 p0_outpp 0 p0_e3 0.6844] 0 mc_12 1.8 24.64
} -returnCodes error -result {rows: mc_12 has -19.97 times R1's drop across R3, where the drawn gain is 24.64}

test rows-3.13 {with a gain, a missing E1 or no drop across R1 fails} -body {
    list [catch {::pirefsizer::rows::point [dict remove [rows_values] p0_e1] 0 tt 1.8 24.2} message] $message \
        [catch {::pirefsizer::rows::point [rows_values p0_e1 0.7331] 0 tt 1.8 24.2} message] $message \
        [dict get [::pirefsizer::rows::point [dict remove [rows_values] p0_e1] 0 tt 1.8] e3]
} -result {1 {rows: tt has no e1} 1 {rows: tt has -0.100 mV across R1} 0.61}

test rows-3.10 {the points deck integrates by gear and measures both swings at every point} -setup {
    rename ::pirefsizer::bench::harness ::rows_saved_harness
    proc ::pirefsizer::bench::harness {args} {return {{* circuit}}}
} -body {
    set deck [dict get [::pirefsizer::rows::points_deck {} {} {} 2 {{27 1.8} {85 3.3}} "" t] deck]
    list [regexp -all {option method=gear} $deck] \
        [regexp -all {meas tran p\d_e3pp pp v\(xv.e3\) from=0.0029 to=3m} $deck] \
        [regexp -all {meas tran p\d_outpp pp v\(vref\) from=0.0029 to=3m} $deck]
} -cleanup {
    rename ::pirefsizer::bench::harness {}
    rename ::rows_saved_harness ::pirefsizer::bench::harness
} -result {1 2 2}

# PSRR
test rows-4.1 {2 mV peak-to-peak from a 10 mV ripple is 20 dB} -body {
    format %.3f [::pirefsizer::rows::psrr_db 1.201 1.199 0.01]
} -result 20.000

test rows-4.2 {twice the swing loses 6 dB, the sense is right} -body {
    format %.3f [expr {[::pirefsizer::rows::psrr_db 1.201 1.199 0.01] - [::pirefsizer::rows::psrr_db 1.202 1.198 0.01]}]
} -result 6.021

test rows-4.3 {a Vref that does not move and a garbled value fail} -body {
    list [catch {::pirefsizer::rows::psrr_db 1.2 1.2 0.01} message] $message \
        [catch {::pirefsizer::rows::psrr_db 1.2 x 0.01} message] $message
} -result {1 {psrr: Vref does not move (peak-to-peak 0.0 V)} 1 {psrr: bottom is "x", not a number}}

# OPTIONS AND SEEDS
test rows-5.1 {the seed list is checked before any run: seed 1 and two seeds are needed} -body {
    set out {}
    foreach list {{1 2} {2 3} {1} {} {1 1} {1 x} {0 1}} {
        lappend out [catch {::pirefsizer::rows::seeds_check $list 1} message]
    }
    lappend out [catch {::pirefsizer::rows::seeds_check {2 3} ""}]
    lappend out [catch {::pirefsizer::rows::seeds_check {2 3} 1} message] $message
} -result {0 1 1 1 1 1 1 0 1 {rows: the seed list lacks seed 1, the sample whose codes are all swept}}

test rows-5.2 {options: law, target, seed ranges and lists} -body {
    set one [::pirefsizer::rows::options {--law card --seeds 1-3}]
    set two [::pirefsizer::rows::options {--law card --target sim --seeds 1,5,9}]
    list [dict get $one law] [dict get $one target] [dict get $one seeds] \
        [dict get $two target] [dict get $two seeds] \
        [llength [dict get [::pirefsizer::rows::options {}] seeds]]
} -result {card card {1 2 3} sim {1 5 9} 61}

test rows-5.3 {a bad law, a backward range, an unknown option and a missing value fail} -body {
    set out {}
    foreach words {{--law flat} {--seeds 5-2} {--sample 3} {--law} {--target nokit}} {
        lappend out [catch {::pirefsizer::rows::options $words}]
    }
    set out
} -result {1 1 1 1 1}

test rows-5.4 {each pair of laws writes to its own folder} -body {
    list {*}[lmap pair {{sim sim} {card card} {card sim} {sim card}} {::pirefsizer::rows::base {*}$pair}] \
        [::pirefsizer::rows::base sim sim 1] [::pirefsizer::rows::base card card 1]
} -result {rows rows_card rows_card_sim_target rows_sim_card_target rows_sim rows_card}

# TRIM WINDOW
proc rows_codes {tt corners samples} {
    set codes [dict create tt $tt]
    set index 0
    foreach code $corners {
        dict set codes corner_$index $code
        incr index
    }
    set index 1
    foreach code $samples {
        dict set codes mc_$index $code
        incr index
    }
    return $codes
}

test rows-6.1 {codes left on each side against 3 sigma plus the corners' reach} -body {
    # samples 10, 12, 14: sigma 2, 3 sigma 6; corners reach 2 below and 1 above
    set window [::pirefsizer::rows::window [rows_codes 12 {10 13} {10 12 14}] {1 2 3} 63]
    list [dict get $window need_low] [dict get $window need_high] [dict get $window left_low] \
        [dict get $window left_high] [dict get $window low_ok] [dict get $window high_ok]
} -result {8.0 7.0 12 51 1 1}

test rows-6.2 {just enough below passes, one step fewer fails, and the same above} -body {
    set low [::pirefsizer::rows::window [rows_codes 8 {6 9} {10 12 14}] {1 2 3} 63]
    set short [::pirefsizer::rows::window [rows_codes 7 {5 8} {10 12 14}] {1 2 3} 63]
    set high [::pirefsizer::rows::window [rows_codes 56 {54 57} {10 12 14}] {1 2 3} 63]
    set over [::pirefsizer::rows::window [rows_codes 57 {55 58} {10 12 14}] {1 2 3} 63]
    list [dict get $low low_ok] [dict get $short low_ok] [dict get $high high_ok] [dict get $over high_ok]
} -result {1 0 1 0}

test rows-6.3 {the corners' reach is the greatest either way, in either order} -body {
    set one [::pirefsizer::rows::window [rows_codes 20 {15 22} {10 12 14}] {1 2 3} 63]
    set two [::pirefsizer::rows::window [rows_codes 20 {22 15} {10 12 14}] {1 2 3} 63]
    list [dict get $one below] [dict get $one above] [dict get $two below] [dict get $two above]
} -result {5 2 5 2}

test rows-6.4 {no nominal part, a missing sample, a code out of the window and one sample fail} -body {
    set out {}
    lappend out [catch {::pirefsizer::rows::window [dict remove [rows_codes 12 {10} {10 12}] tt] {1 2} 63}]
    lappend out [catch {::pirefsizer::rows::window [rows_codes 12 {10} {10 12}] {1 2 3} 63}]
    lappend out [catch {::pirefsizer::rows::window [rows_codes 64 {10} {10 12}] {1 2} 63}]
    lappend out [catch {::pirefsizer::rows::window [rows_codes 12 {10} {x 12}] {1 2} 63}]
    lappend out [catch {::pirefsizer::rows::window [rows_codes 12 {10} {10}] {1} 63}]
} -result {1 1 1 1 1}

# RETRIES
# A stand-in for the batch: each call takes the next outcome, "aborted" (the
# run fails to parse) or "running" (a settled point).
proc rows_stub_batch {outcomes} {
    set ::rows_outcomes $outcomes
    set ::rows_calls 0
    rename ::pirefsizer::run::batch ::rows_saved_batch
    proc ::pirefsizer::run::batch {jobs {failed ""}} {
        upvar 1 $failed failures
        set failures [dict create]
        set outcome [lindex $::rows_outcomes $::rows_calls]
        incr ::rows_calls
        set results [dict create]
        dict for {name job} $jobs {
            if {$outcome eq "aborted"} {
                dict set failures $name "run $name: measure p0_out failed"
            } else {
                dict set results $name {p0_out 1.2153 p0_late 1.2153 p0_outpp 0.0001 p0_e3pp 0.0001 p0_e3 0.61 p0_e1 0.6938 p0_t 0.7330 p0_e2 0.7332 p0_idd -2.4e-7}
            }
        }
        return $results
    }
}

proc rows_restore_batch {} {
    rename ::pirefsizer::run::batch {}
    rename ::rows_saved_batch ::pirefsizer::run::batch
}

# Code 0 draws a gain of 1.5 x 103 / 10 = 15.45; the stub's R3 drops 0.6053 V over
# 39.2 mV across R1.
proc rows_job {} {
    set sizing [dict merge [rows_sizing] {design {peak_factor 1.0 output_ratio 1.5} r1 {drawn 1e5}}]
    return [dict create folder /nonexistent deck {} names {} points {{27 1.8}} \
        remake [list $sizing models netlist 0 {{27 1.8}} "" title]]
}

test rows-7.1 {a run that ngspice aborts is run again with the next ramp and kept} -setup {
    rows_stub_batch {aborted running}
    rename ::pirefsizer::rows::points_deck ::rows_saved_deck
    proc ::pirefsizer::rows::points_deck {args} {return {deck second}}
} -body {
    set jobs [dict create part [rows_job]]
    lassign [::pirefsizer::rows::execute jobs] results used
    list $::rows_calls [dict get $used part] [dict get $results part p0_out] [dict get $jobs part deck]
} -cleanup {
    rows_restore_batch
    rename ::pirefsizer::rows::points_deck {}
    rename ::rows_saved_deck ::pirefsizer::rows::points_deck
} -result {2 2 1.2153 second}

test rows-7.2 {a run aborted at every ramp fails with its message; a run without a remake fails at once} -setup {
    rows_stub_batch {aborted aborted aborted aborted}
    rename ::pirefsizer::rows::points_deck ::rows_saved_deck
    proc ::pirefsizer::rows::points_deck {args} {return {deck again}}
} -body {
    set out {}
    set jobs [dict create part [rows_job]]
    lappend out [catch {::pirefsizer::rows::execute jobs} message] $::rows_calls $message
    set ::rows_calls 0
    set jobs [dict create settle [dict remove [rows_job] remake]]
    lappend out [catch {::pirefsizer::rows::execute jobs} message] $::rows_calls $message
} -cleanup {
    rows_restore_batch
    rename ::pirefsizer::rows::points_deck {}
    rename ::rows_saved_deck ::pirefsizer::rows::points_deck
    unset out
} -result {1 3 {rows: part failed in 3 attempts: run part: measure p0_out failed} 1 1 {run settle: measure p0_out failed}}

cleanupTests
