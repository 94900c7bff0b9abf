namespace eval ::pirefsizer::calibrate {
    variable laws {sim card}
    variable keys {law target scale gain tc}    ;# of a target file
    variable temperature 27                ;# C, where a part is read, at 1.8 V
}

# NUMBERS
# A reading, target or meter: plain decimal text of a positive, finite
# number, else an error naming it. NaN, Inf and hex never reach expr.
proc ::pirefsizer::calibrate::positive {name value} {
    set number [::pirefsizer::measure::number $value]
    if {$number eq "" || $number <= 0} {
        error "calibrate: the $name is \"$value\""
    }
    return $number
}

# R3 IN OHMS
# R3 at a code: a closed switch leaves its Ron at tt and 27 C, an open one
# its segment of units.
proc ::pirefsizer::calibrate::r3_at {sizing code} {
    set bits [dict get $sizing trim bits]
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $bits)} {
        error "calibrate: code \"$code\" is outside 0 to [expr {(1 << $bits) - 1}]"
    }
    set unit [dict get $sizing r_array unit_ohms]
    set fixed {}
    foreach string [dict get $sizing r_array strings] {
        if {[dict get $string name] eq "R3"} {
            set fixed [dict get $string units]
        }
    }
    if {$fixed eq {}} {
        error "calibrate: the sizing names no R3 string"
    }
    set ohms [expr {$fixed * $unit}]
    set bit 0
    foreach ron [dict get $sizing trim rons] {
        set ohms [expr {$ohms + (($code >> $bit) & 1 ? $ron : (1 << $bit) * $unit)}]
        incr bit
    }
    return $ohms
}

# Q3's nominal VEB at 27 C under a resistor law: the law's target less its
# PTAT part. Both laws size the same Q3, so the two agree to a few nV.
proc ::pirefsizer::calibrate::base {sizing law} {
    variable laws
    variable temperature
    if {$law ni $laws} {
        error "calibrate: the law is \"$law\", not [join $laws " or "]"
    }
    foreach key {gain target} {
        if {![dict exists $sizing gain $law $key]} {
            error "calibrate: the sizing has no $key for the $law law"
        }
    }
    set gain [dict get $sizing gain $law gain]
    set factor [dict get $sizing design peak_factor]
    return [expr {[dict get $sizing gain $law target] \
        - $gain * $factor * [::pirefsizer::characterise::thermal_voltage $temperature]}]
}

# VREF's output resistance at the middle code: R3 over Q3's small-signal
# resistance VT/I3, with I3 = m * I2 from the sizing.
proc ::pirefsizer::calibrate::output_ohms {sizing} {
    variable temperature
    set middle [expr {1 << ([dict get $sizing trim bits] - 1)}]
    set current [expr {[dict get $sizing design output_ratio] * [dict get $sizing design current]}]
    return [expr {[r3_at $sizing $middle] \
        + [::pirefsizer::characterise::thermal_voltage $temperature] / $current}]
}

# PICK
# From one reading of Vref at the middle code (27 C, 1.8 V), the code whose
# predicted Vref lies nearest the target; the rows benches call it too. A
# meter's input resistance, when given, loads Vref's output resistance, so
# the reading is raised by Rout/meter first. A target more than half a step
# beyond either end of the range is an error, not the end code.
proc ::pirefsizer::calibrate::pick {sizing reading target {law sim} {meter ""}} {
    set given $reading
    set reading [positive reading $reading]
    set target [positive target $target]
    set seen "$given V"
    if {$meter ne ""} {
        set meter [positive "meter resistance" $meter]
        set reading [expr {$reading * (1.0 + [output_ohms $sizing] / $meter)}]
        set seen [format "%s V (%.5f V behind the meter)" $given $reading]
    }
    set base [base $sizing $law]
    set ptat [expr {$reading - $base}]
    if {$ptat <= 0} {
        error [format "calibrate: the reading %s lies below Q3's VEB of %.4f V" $seen $base]
    }
    set bits [dict get $sizing trim bits]
    set middle [expr {1 << ($bits - 1)}]
    set last [expr {(1 << $bits) - 1}]
    set reference [r3_at $sizing $middle]
    set predictions {}
    set best {}
    for {set code 0} {$code <= $last} {incr code} {
        set predicted [expr {$base + $ptat * [r3_at $sizing $code] / $reference}]
        lappend predictions $predicted
        if {$best eq {} || abs($predicted - $target) < abs([lindex $best 1] - $target)} {
            set best [list $code $predicted]
        }
    }
    foreach {end neighbour} [list 0 1 $last [expr {$last - 1}]] {
        set edge [lindex $predictions $end]
        set step [expr {$edge - [lindex $predictions $neighbour]}]
        if {($target - $edge) * $step > 0 && abs($target - $edge) > abs($step) / 2.0} {
            error [format "calibrate: the reading %s against the target %.5f V needs a code past %d\
                (code %d predicts %.5f V, %.2f mV off where half a step is %.2f mV)" \
                $seen $target $end $end $edge [expr {abs($target - $edge) * 1e3}] \
                [expr {abs($step) / 2.0 * 1e3}]]
        }
    }
    return $best
}

# TARGET FILE
# The rows bench's target under one law, one Tcl dict with comment lines:
# law, target (V), scale of the PTAT part, the gain m*R3/R1 it means and
# the box TC it leaves (ppm/C).
proc ::pirefsizer::calibrate::target {path} {
    variable laws
    variable keys
    set data [::pirefsizer::dict_file $path target]
    set goal [dict create]
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "target $path: no $key entry"
        }
        dict set goal $key [dict get $data $key]
    }
    if {[dict get $goal law] ni $laws} {
        error "target $path: the law \"[dict get $goal law]\" is not [join $laws " or "]"
    }
    foreach key {target scale gain tc} {
        set value [::pirefsizer::measure::number [dict get $goal $key]]
        if {$value eq ""} {
            error "target $path: the $key \"[dict get $goal $key]\" is not a number"
        }
        dict set goal $key $value
    }
    foreach key {target gain} {
        if {[dict get $goal $key] <= 0} {
            error "target $path: the $key [dict get $goal $key] is not above zero"
        }
    }
    return $goal
}

# COMMAND LINE
# VOLTS ?--law card|sim? ?--meter-ohm OHMS?, each option at most once;
# anything else is the usage. The meter's value is judged by pick.
proc ::pirefsizer::calibrate::options {words} {
    variable laws
    set volts ""
    set law card
    set meter ""
    set seen {}
    while {[llength $words] > 0} {
        set words [lassign $words word]
        switch -- $word {
            --law - --meter-ohm {
                if {$word in $seen || [llength $words] == 0 \
                        || [string match --* [lindex $words 0]]} {
                    error [::pirefsizer::usage]
                }
                lappend seen $word
                set words [lassign $words value]
                if {$word eq "--meter-ohm"} {
                    set meter $value
                } elseif {$value in $laws} {
                    set law $value
                } else {
                    error [::pirefsizer::usage]
                }
            }
            default {
                if {$volts ne "" || [::pirefsizer::measure::number $word] eq ""} {
                    error [::pirefsizer::usage]
                }
                set volts $word
            }
        }
    }
    if {$volts eq ""} {
        error [::pirefsizer::usage]
    }
    return [list $volts $law $meter]
}

# The code for one reading, from build/NAME/sizing.tcl and the committed
# target of the law, designs/NAME/target_LAW.tcl, printed on one line.
proc ::pirefsizer::calibrate::main {spec args} {
    lassign [options $args] volts law meter
    set design [::pirefsizer::design $spec]
    set path [file join [pwd] build $design sizing.tcl]
    if {![file exists $path]} {
        error "calibrate: no $path, run pirefsizer size first"
    }
    set sizing [::pirefsizer::sizing::load $path]
    set file [file join designs $design target_$law.tcl]
    if {![file exists $file]} {
        error "calibrate: no $file in [pwd], run make rows to write the $law-law target"
    }
    set goal [target $file]
    if {[dict get $goal law] ne $law} {
        error "calibrate: $file holds the [dict get $goal law]-law target, not the $law-law one"
    }
    lassign [pick $sizing $volts [dict get $goal target] $law $meter] code predicted
    set bits [dict get $sizing trim bits]
    set line [format "calibrate: code %d (TRIM%d..TRIM0 = %0*b), predicted %.5f V against\
        the %s-law target %.5f V" $code [expr {$bits - 1}] $bits $code $predicted $law \
        [dict get $goal target]]
    if {$meter ne ""} {
        set reading [::pirefsizer::measure::number $volts]
        set ohms [::pirefsizer::measure::number $meter]
        append line [format ", the reading %s V raised to %.5f V for a %s ohm meter" $volts \
            [expr {$reading * (1.0 + [output_ohms $sizing] / $ohms)}] $meter]
    }
    puts $line
    return [list $code $predicted]
}
