package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set calibrate_root [file dirname [file dirname [file normalize [info script]]]]
set calibrate_cases [file join $calibrate_root tests cases calibrate]
# A copy of build/vref/sizing.tcl: 6 bits, middle code 32, R3 of 278 + 31 units.
set calibrate_sizing [::pirefsizer::sizing::load [file join $calibrate_cases sizing.tcl]]
set calibrate_card 1.24210     ;# target_card.tcl
set calibrate_sim 1.26103      ;# target_sim.tcl

proc calibrate_error {args} {
    if {[catch {{*}$args} message]} {
        return $message
    }
    return "no error: $message"
}

# The prediction of a code from a reading at the middle code, by hand from
# the sizing: Q3's VEB plus the PTAT part scaled by R3(code)/R3(middle).
proc calibrate_base {law} {
    set sizing $::calibrate_sizing
    return [expr {[dict get $sizing gain $law target] - [dict get $sizing gain $law gain] \
        * [dict get $sizing design peak_factor] * [::pirefsizer::characterise::thermal_voltage 27]}]
}

proc calibrate_r3 {code} {
    return [::pirefsizer::calibrate::r3_at $::calibrate_sizing $code]
}

proc calibrate_predict {law reading code} {
    set base [calibrate_base $law]
    return [expr {$base + ($reading - $base) * [calibrate_r3 $code] / [calibrate_r3 32]}]
}

# The reading that puts the target exactly half a step beyond an end code:
# target = base + ptat * (R3(end) + (R3(end) - R3(neighbour)) / 2) / R3(middle).
proc calibrate_edge_reading {law target end neighbour} {
    set base [calibrate_base $law]
    set far [expr {[calibrate_r3 $end] + ([calibrate_r3 $end] - [calibrate_r3 $neighbour]) / 2.0}]
    return [expr {$base + ($target - $base) * [calibrate_r3 32] / $far}]
}

proc calibrate_scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base pirefsizer-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Runs the entry point in a folder; returns its exit status and output.
proc calibrate_cli {folder args} {
    set here [pwd]
    cd $folder
    set status 0
    try {
        if {[catch {exec [info nameofexecutable] [file join $::calibrate_root bin pirefsizer] \
                {*}$args} output options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "error"}]
        }
    } finally {
        cd $here
    }
    return [list $status $output]
}

# A project layout with the sizing and both targets, used as the current directory.
proc calibrate_project {name {targets {card sim}}} {
    set folder [calibrate_scratch $name]
    file mkdir [file join $folder build vref] [file join $folder designs vref]
    file copy [file join $::calibrate_cases sizing.tcl] [file join $folder build vref sizing.tcl]
    foreach law $targets {
        file copy [file join $::calibrate_cases target_$law.tcl] \
            [file join $folder designs vref target_$law.tcl]
    }
    return $folder
}

set calibrate_spec [file join $calibrate_root specs vref.spec]

# R3 AND THE SIM LAW
test calibrate-1.1 {R3 at every code against the hand count of units and Rons} -body {
    set unit [dict get $calibrate_sizing r_array unit_ohms]
    set rons [dict get $calibrate_sizing trim rons]
    set unequal {}
    for {set code 0} {$code < 64} {incr code} {
        set hand [expr {278 * $unit}]
        for {set bit 0} {$bit < 6} {incr bit} {
            set hand [expr {$hand + (($code >> $bit) & 1 ? [lindex $rons $bit] : (1 << $bit) * $unit)}]
        }
        if {abs([::pirefsizer::calibrate::r3_at $calibrate_sizing $code] - $hand) > 1e-6} {
            lappend unequal $code
        }
    }
    list $unequal [format %.1f [calibrate_r3 32]]
} -result {{} 8502847.2}

test calibrate-1.2 {a code outside the trim range has no R3} -body {
    list [calibrate_error ::pirefsizer::calibrate::r3_at $calibrate_sizing 64] \
        [calibrate_error ::pirefsizer::calibrate::r3_at $calibrate_sizing -1]
} -result {{calibrate: code "64" is outside 0 to 63} {calibrate: code "-1" is outside 0 to 63}}

test calibrate-1.3 {law sim on low, middle and high readings: the codes the rows bench picked before it called this procedure} -body {
    lmap reading {1.23 1.25 1.26103 1.27 1.29} {
        lindex [::pirefsizer::calibrate::pick $calibrate_sizing $reading $calibrate_sim sim] 0
    }
} -result {17 27 32 36 45}

test calibrate-1.4 {the law is sim unless given} -body {
    expr {[::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $calibrate_sim] \
        eq [::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $calibrate_sim sim]}
} -result 1

# ENDS OF THE TRIM RANGE
# The readings put the target 10 uV of reading inside or past half a step
# beyond code 0 (the highest Vref) or code 63 (the lowest).
test calibrate-2.1 {just inside half a step beyond code 0 gives code 0, just past fails} -body {
    set edge [calibrate_edge_reading card $calibrate_card 0 1]
    set inside [format %.7f [expr {$edge + 1e-5}]]
    set past [format %.7f [expr {$edge - 1e-5}]]
    list [lindex [::pirefsizer::calibrate::pick $calibrate_sizing $inside $calibrate_card card] 0] \
        [calibrate_error ::pirefsizer::calibrate::pick $calibrate_sizing $past $calibrate_card card] \
        $past
} -match glob -result {0 {calibrate: the reading * V against the target 1.24210 V needs a code past 0 (code 0 predicts *)} *}

test calibrate-2.2 {the failing reading is named in the message at code 0} -body {
    set past [format %.7f [expr {[calibrate_edge_reading card $calibrate_card 0 1] - 1e-5}]]
    string match "calibrate: the reading $past V against*" \
        [calibrate_error ::pirefsizer::calibrate::pick $calibrate_sizing $past $calibrate_card card]
} -result 1

test calibrate-2.3 {just inside half a step beyond code 63 gives code 63, just past fails} -body {
    set edge [calibrate_edge_reading card $calibrate_card 63 62]
    set inside [format %.7f [expr {$edge - 1e-5}]]
    set past [format %.7f [expr {$edge + 1e-5}]]
    set message [calibrate_error ::pirefsizer::calibrate::pick $calibrate_sizing $past $calibrate_card card]
    list [lindex [::pirefsizer::calibrate::pick $calibrate_sizing $inside $calibrate_card card] 0] \
        [string match "calibrate: the reading $past V against the target 1.24210 V needs a code past 63 (code 63 predicts *)" $message]
} -result {63 1}

test calibrate-2.4 {the ends hold under the sim law as well} -body {
    set low [calibrate_edge_reading sim $calibrate_sim 0 1]
    set high [calibrate_edge_reading sim $calibrate_sim 63 62]
    list [lindex [::pirefsizer::calibrate::pick $calibrate_sizing [expr {$low + 1e-5}] $calibrate_sim] 0] \
        [lindex [::pirefsizer::calibrate::pick $calibrate_sizing [expr {$high - 1e-5}] $calibrate_sim] 0] \
        [string match "*needs a code past 0 *" [calibrate_error ::pirefsizer::calibrate::pick \
            $calibrate_sizing [expr {$low - 1e-5}] $calibrate_sim]] \
        [string match "*needs a code past 63 *" [calibrate_error ::pirefsizer::calibrate::pick \
            $calibrate_sizing [expr {$high + 1e-5}] $calibrate_sim]]
} -result {0 63 1 1}

# BAD READINGS, TARGETS, METERS AND LAWS
test calibrate-3.1 {a missing reading is an error} -body {
    ::pirefsizer::calibrate::pick $calibrate_sizing
} -returnCodes error -match glob -result {wrong # args: *}

test calibrate-3.2 {empty, garbled, NaN, Inf, zero and negative readings fail} -body {
    lmap reading {{} 1.2x NaN nan 1e400 0 0.0 -1.2} {
        calibrate_error ::pirefsizer::calibrate::pick $calibrate_sizing $reading $calibrate_card card
    }
} -result {{calibrate: the reading is ""} {calibrate: the reading is "1.2x"} {calibrate: the reading is "NaN"} {calibrate: the reading is "nan"} {calibrate: the reading is "1e400"} {calibrate: the reading is "0"} {calibrate: the reading is "0.0"} {calibrate: the reading is "-1.2"}}

test calibrate-3.3 {empty, garbled, NaN and negative targets fail} -body {
    lmap target {{} 1.2x NaN -1.24} {
        calibrate_error ::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $target card
    }
} -result {{calibrate: the target is ""} {calibrate: the target is "1.2x"} {calibrate: the target is "NaN"} {calibrate: the target is "-1.24"}}

test calibrate-3.4 {a reading below Q3's VEB fails, also behind a meter} -body {
    list [calibrate_error ::pirefsizer::calibrate::pick $calibrate_sizing 0.6 $calibrate_card card] \
        [calibrate_error ::pirefsizer::calibrate::pick $calibrate_sizing 0.6 $calibrate_card card 1e9]
} -result {{calibrate: the reading 0.6 V lies below Q3's VEB of 0.6104 V} {calibrate: the reading 0.6 V (0.60532 V behind the meter) lies below Q3's VEB of 0.6104 V}}

test calibrate-3.5 {a meter that is not a positive number fails} -body {
    lmap meter {0 -1e9 abc NaN} {
        calibrate_error ::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $calibrate_card card $meter
    }
} -result {{calibrate: the meter resistance is "0"} {calibrate: the meter resistance is "-1e9"} {calibrate: the meter resistance is "abc"} {calibrate: the meter resistance is "NaN"}}

test calibrate-3.6 {a law other than sim or card fails, as does a sizing without it} -body {
    list [calibrate_error ::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $calibrate_card model] \
        [calibrate_error ::pirefsizer::calibrate::pick \
            [dict replace $calibrate_sizing gain {sim {gain 20 target 1.2}}] 1.25 $calibrate_card card]
} -result {{calibrate: the law is "model", not sim or card} {calibrate: the sizing has no gain for the card law}}

# THE METER
test calibrate-4.1 {VREF's output resistance at the middle code is about 8.9 Mohm} -body {
    set ohms [::pirefsizer::calibrate::output_ohms $calibrate_sizing]
    set hand [expr {[calibrate_r3 32] + [::pirefsizer::characterise::thermal_voltage 27] / (1.5 * 47e-9)}]
    list [format %.2f [expr {$ohms / 1e6}]] [expr {$ohms == $hand}]
} -result {8.87 1}

# A 1 Gohm meter reads 0.89 % low, about 11 mV at 1.25 V, some five steps of
# about 2 mV: the corrected reading's code, not the raw one's.
test calibrate-4.2 {through a 1 Gohm meter the code is that of the corrected reading, five codes off the raw one} -body {
    set reading 1.25
    set corrected [expr {$reading * (1.0 + [::pirefsizer::calibrate::output_ohms $calibrate_sizing] / 1e9)}]
    set metered [::pirefsizer::calibrate::pick $calibrate_sizing $reading $calibrate_card card 1e9]
    set plain [::pirefsizer::calibrate::pick $calibrate_sizing $reading $calibrate_card card]
    set direct [::pirefsizer::calibrate::pick $calibrate_sizing $corrected $calibrate_card card]
    list [format %.5f $corrected] [lindex $metered 0] [lindex $direct 0] [lindex $plain 0] \
        [expr {$metered eq $direct}]
} -result {1.26109 41 41 36 1}

test calibrate-4.3 {a 1 Tohm meter moves the reading by less than half a step, so the code stays} -body {
    list [lindex [::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $calibrate_card card 1e12] 0] \
        [lindex [::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $calibrate_card card] 0]
} -result {36 36}

# THE LAW
# The law picks the base, Q3's VEB at 27 C, from the sizing: both laws size
# the same Q3, so their bases are 7 nV apart and one target gives one code.
# The codes differ through the law's own target, the card's 19 mV lower.
test calibrate-5.1 {card and sim each against their own target give different codes} -body {
    lmap reading {1.23 1.25 1.27} {
        list [lindex [::pirefsizer::calibrate::pick $calibrate_sizing $reading $calibrate_card card] 0] \
            [lindex [::pirefsizer::calibrate::pick $calibrate_sizing $reading $calibrate_sim sim] 0]
    }
} -result {{26 17} {36 27} {45 36}}

test calibrate-5.2 {against one target the laws agree, their bases being 7 nV apart} -body {
    list [format %.1f [expr {abs([calibrate_base card] - [calibrate_base sim]) * 1e9}]] \
        [lmap reading {1.23 1.25 1.27} {
            expr {[lindex [::pirefsizer::calibrate::pick $calibrate_sizing $reading $calibrate_card card] 0] \
                - [lindex [::pirefsizer::calibrate::pick $calibrate_sizing $reading $calibrate_card sim] 0]}
        }]
} -result {6.6 {0 0 0}}

# Codes 20 and 21 at a reading of 1.25 V: code 20 predicts the higher Vref.
test calibrate-5.3 {a target between two predictions picks the nearer, upper or lower, under both laws} -body {
    lmap law {card sim} {
        set upper [calibrate_predict $law 1.25 20]
        set lower [calibrate_predict $law 1.25 21]
        set near_lower [expr {$lower + ($upper - $lower) / 3.0}]
        set near_upper [expr {$lower + 2.0 * ($upper - $lower) / 3.0}]
        list [expr {$upper > $lower}] \
            [lindex [::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $near_lower $law] 0] \
            [lindex [::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $near_upper $law] 0]
    }
} -result {{1 21 20} {1 21 20}}

test calibrate-5.4 {the predicted value is the hand prediction of the picked code} -body {
    lassign [::pirefsizer::calibrate::pick $calibrate_sizing 1.25 $calibrate_card card] code predicted
    list $code [expr {abs($predicted - [calibrate_predict card 1.25 $code]) < 1e-12}]
} -result {36 1}

# TARGET FILE
test calibrate-6.1 {a good target file} -body {
    ::pirefsizer::calibrate::target [file join $calibrate_cases target_card.tcl]
} -result {law card target 1.2421 scale 1.0438 gain 24.192 tc 9.12}

test calibrate-6.2 {a target file without tc fails} -body {
    ::pirefsizer::calibrate::target [file join $calibrate_cases target_no_tc.tcl]
} -returnCodes error -match glob -result {target *target_no_tc.tcl: no tc entry}

test calibrate-6.3 {a garbled target fails} -body {
    ::pirefsizer::calibrate::target [file join $calibrate_cases target_garbled.tcl]
} -returnCodes error -match glob -result {target *target_garbled.tcl: the target "1.2421x" is not a number}

test calibrate-6.4 {a missing target file fails} -body {
    ::pirefsizer::calibrate::target [file join $calibrate_cases absent.tcl]
} -returnCodes error -match glob -result {target *absent.tcl: cannot read the file}

test calibrate-6.6 {a target file without the gain of least TC fails} -body {
    ::pirefsizer::calibrate::target [file join $calibrate_cases target_no_gain.tcl]
} -returnCodes error -match glob -result {target *target_no_gain.tcl: no gain entry}

test calibrate-6.7 {a gain of zero fails} -body {
    ::pirefsizer::calibrate::target [file join $calibrate_cases target_zero_gain.tcl]
} -returnCodes error -match glob -result {target *target_zero_gain.tcl: the gain 0.0 is not above zero}

test calibrate-6.5 {a law other than sim or card fails} -body {
    ::pirefsizer::calibrate::target [file join $calibrate_cases target_bad_law.tcl]
} -returnCodes error -match glob -result {target *target_bad_law.tcl: the law "silicon" is not sim or card}

# COMMAND LINE
test calibrate-7.1 {usage errors: no VOLTS, garbled VOLTS, two VOLTS, a bad option, a bad or missing law} -setup {
    set folder [calibrate_project cli_usage]
} -body {
    set usage "pirefsizer: [::pirefsizer::usage]"
    lmap words {{} {1.2x} {1.25 1.26} {1.25 --bogus 1} {1.25 --law bad} {1.25 --law}
            {1.25 --meter-ohm} {1.25 --law card --law sim} {1.25 --meter-ohm --law card}} {
        lassign [calibrate_cli $folder calibrate $calibrate_spec {*}$words] status output
        list $status [expr {$output eq $usage}]
    }
} -cleanup {
    file delete -force $folder
} -result {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1} {1 1}}

test calibrate-7.2 {the usage names the command} -body {
    string match "*pirefsizer calibrate SPEC VOLTS ?--law card|sim? ?--meter-ohm OHMS?,*" [::pirefsizer::usage]
} -result 1

test calibrate-7.3 {one reading against the card-law target, the default law} -setup {
    set folder [calibrate_project cli_card]
} -body {
    calibrate_cli $folder calibrate $calibrate_spec 1.25
} -cleanup {
    file delete -force $folder
} -result {0 {calibrate: code 36 (TRIM5..TRIM0 = 100100), predicted 1.24180 V against the card-law target 1.24210 V}}

test calibrate-7.4 {the sim law, and a 1 Gohm meter} -setup {
    set folder [calibrate_project cli_sim]
} -body {
    list [calibrate_cli $folder calibrate $calibrate_spec 1.25 --law sim] \
        [calibrate_cli $folder calibrate $calibrate_spec --meter-ohm 1e9 1.25 --law card]
} -cleanup {
    file delete -force $folder
} -result {{0 {calibrate: code 27 (TRIM5..TRIM0 = 011011), predicted 1.26061 V against the sim-law target 1.26103 V}} {0 {calibrate: code 41 (TRIM5..TRIM0 = 101001), predicted 1.24231 V against the card-law target 1.24210 V, the reading 1.25 V raised to 1.26109 V for a 1e9 ohm meter}}}

test calibrate-7.5 {a reading past the range, a negative reading and a bad meter fail with their messages} -setup {
    set folder [calibrate_project cli_range]
} -body {
    lmap words {{1.4} {-1.25} {1.25 --meter-ohm 0}} {
        lassign [calibrate_cli $folder calibrate $calibrate_spec {*}$words] status output
        list $status [regexp -inline {calibrate: [^(]*} $output]
    }
} -cleanup {
    file delete -force $folder
} -result {{1 {{calibrate: the reading 1.4 V against the target 1.24210 V needs a code past 63 }}} {1 {{calibrate: the reading is "-1.25"}}} {1 {{calibrate: the meter resistance is "0"}}}}

test calibrate-7.6 {no sizing, and no target of the law, fail naming what writes them} -setup {
    set folder [calibrate_project cli_missing card]
    set empty [calibrate_scratch cli_empty]
} -body {
    list [calibrate_cli $empty calibrate $calibrate_spec 1.25] \
        [calibrate_cli $folder calibrate $calibrate_spec 1.25 --law sim]
} -cleanup {
    file delete -force $folder $empty
} -match glob -result {{1 {pirefsizer: calibrate: no */build/vref/sizing.tcl, run pirefsizer size first}} {1 {pirefsizer: calibrate: no designs/vref/target_sim.tcl in *, run make rows to write the sim-law target}}}

test calibrate-7.7 {a target file of the other law fails} -setup {
    set folder [calibrate_project cli_swapped card]
    file copy [file join $calibrate_cases target_card.tcl] [file join $folder designs vref target_sim.tcl]
} -body {
    calibrate_cli $folder calibrate $calibrate_spec 1.25 --law sim
} -cleanup {
    file delete -force $folder
} -result {1 {pirefsizer: calibrate: designs/vref/target_sim.tcl holds the card-law target, not the sim-law one}}

cleanupTests
