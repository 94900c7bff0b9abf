namespace eval ::pirefsizer::measure {
    variable scale_low 0.5       ;# trim range, as a factor on the PTAT part
    variable scale_high 1.5
    variable scan_steps 1000
    variable resolution 1e-9     ;# final width of the best_scale bracket
}

# NUMBER CHECKS
# Only plain decimal or exponent text passes, so nan, inf and hex never
# reach expr. The text is then read with scan, so 08 is eight and not a bad
# octal number.
proc ::pirefsizer::measure::number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return ""
    }
    scan $text %f value
    if {abs($value) == Inf} {
        return ""
    }
    return $value
}

proc ::pirefsizer::measure::scalar {caller what text} {
    set value [number $text]
    if {$value eq ""} {
        error "$caller: $what is \"$text\", not a number"
    }
    return $value
}

proc ::pirefsizer::measure::numbers {caller what list} {
    if {[catch {llength $list} count]} {
        error "$caller: $what is not a list"
    }
    if {$count == 0} {
        error "$caller: $what is empty"
    }
    set values {}
    set item 0
    foreach text $list {
        incr item
        set value [number $text]
        if {$value eq ""} {
            error "$caller: $what item $item is \"$text\", not a number"
        }
        lappend values $value
    }
    return $values
}

proc ::pirefsizer::measure::same_length {caller first first_name second second_name} {
    if {[llength $first] != [llength $second]} {
        error "$caller: $first_name has [llength $first] values\
            and $second_name has [llength $second]"
    }
}

proc ::pirefsizer::measure::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# BOX METHOD
proc ::pirefsizer::measure::box {caller sweep sweep_name values unit} {
    set sweep [numbers $caller $sweep_name $sweep]
    set values [numbers $caller values $values]
    same_length $caller $sweep $sweep_name $values values
    if {[llength $values] < 2} {
        error "$caller: 1 point, at least 2 are needed"
    }
    set span [expr {[tcl::mathfunc::max {*}$sweep] - [tcl::mathfunc::min {*}$sweep]}]
    if {$span == 0} {
        error "$caller: $sweep_name span zero (all [lindex $sweep 0])"
    }
    set average [mean $values]
    if {$average <= 0} {
        error "$caller: values have mean $average, not above zero"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$spread / ($average * $span) * $unit}]
}

proc ::pirefsizer::measure::box_tc {temps values} {
    return [box box_tc $temps temps $values 1e6]
}

proc ::pirefsizer::measure::line_reg {supplies values} {
    return [box line_reg $supplies supplies $values 100.0]
}

# TRIM
proc ::pirefsizer::measure::trim_factor {target vref ptat} {
    variable scale_low
    variable scale_high
    set target [scalar trim_factor target $target]
    set vref [scalar trim_factor vref $vref]
    set ptat [scalar trim_factor ptat $ptat]
    if {$ptat <= 0} {
        error "trim_factor: ptat is $ptat, not above zero"
    }
    set alpha [expr {1.0 + ($target - $vref) / $ptat}]
    if {$alpha < $scale_low || $alpha > $scale_high} {
        error [format "trim_factor: alpha %.9g is outside %g to %g,\
            too far off for a trim" $alpha $scale_low $scale_high]
    }
    return $alpha
}

proc ::pirefsizer::measure::trim_apply {alpha vrefs ptats} {
    set alpha [scalar trim_apply alpha $alpha]
    set vrefs [numbers trim_apply vrefs $vrefs]
    set ptats [numbers trim_apply ptats $ptats]
    same_length trim_apply $vrefs vrefs $ptats ptats
    return [lmap vref $vrefs ptat $ptats {
        expr {$vref - $ptat + $alpha * $ptat}
    }]
}

proc ::pirefsizer::measure::trimmed_tc {span bases ptats scale} {
    set values [lmap base $bases ptat $ptats {expr {$base + $scale * $ptat}}]
    set average [mean $values]
    if {$average <= 0} {
        error "best_scale: trimmed vrefs have mean $average at scale $scale,\
            not above zero"
    }
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [expr {$spread / ($average * $span) * 1e6}]
}

# The box TC of a trimmed output is a convex spread over a mean that is
# linear in the scale, so it has a single minimum. The scan only guards the
# golden section against a flat stretch.
proc ::pirefsizer::measure::best_scale {temps vrefs ptats} {
    variable scale_low
    variable scale_high
    variable scan_steps
    variable resolution
    set temps [numbers best_scale temps $temps]
    set vrefs [numbers best_scale vrefs $vrefs]
    set ptats [numbers best_scale ptats $ptats]
    same_length best_scale $temps temps $vrefs vrefs
    same_length best_scale $vrefs vrefs $ptats ptats
    if {[llength $temps] < 2} {
        error "best_scale: 1 point, at least 2 are needed"
    }
    set span [expr {[tcl::mathfunc::max {*}$temps] - [tcl::mathfunc::min {*}$temps]}]
    if {$span == 0} {
        error "best_scale: temps span zero (all [lindex $temps 0])"
    }
    set bases [lmap vref $vrefs ptat $ptats {expr {$vref - $ptat}}]

    # coarse scan
    set step [expr {($scale_high - $scale_low) / $scan_steps}]
    set best $scale_low
    set best_tc [trimmed_tc $span $bases $ptats $best]
    for {set index 1} {$index <= $scan_steps} {incr index} {
        set scale [expr {$scale_low + $index * $step}]
        set value [trimmed_tc $span $bases $ptats $scale]
        if {$value < $best_tc} {
            set best $scale
            set best_tc $value
        }
    }

    # golden section
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low [expr {max($scale_low, $best - $step)}]
    set high [expr {min($scale_high, $best + $step)}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set left_tc [trimmed_tc $span $bases $ptats $left]
    set right_tc [trimmed_tc $span $bases $ptats $right]
    while {$high - $low > $resolution} {
        if {$left_tc <= $right_tc} {
            set high $right
            set right $left
            set right_tc $left_tc
            set left [expr {$high - $ratio * ($high - $low)}]
            set left_tc [trimmed_tc $span $bases $ptats $left]
        } else {
            set low $left
            set left $right
            set left_tc $right_tc
            set right [expr {$low + $ratio * ($high - $low)}]
            set right_tc [trimmed_tc $span $bases $ptats $right]
        }
    }
    foreach scale [list $left $right] value [list $left_tc $right_tc] {
        if {$value < $best_tc} {
            set best $scale
            set best_tc $value
        }
    }
    return [list $best $best_tc]
}

# SENSITIVITY AND BUDGET
proc ::pirefsizer::measure::weight {base shifted shift} {
    set base [scalar weight base $base]
    set shifted [scalar weight shifted $shifted]
    set shift [scalar weight shift $shift]
    if {$shift == 0} {
        error "weight: shift is zero"
    }
    return [expr {($shifted - $base) / $shift}]
}

proc ::pirefsizer::measure::worst {values mode} {
    if {$mode ni {max min}} {
        error "worst: mode is \"$mode\", not max or min"
    }
    if {[catch {dict size $values} count]} {
        error "worst: values is not a dict"
    }
    if {$count == 0} {
        error "worst: values is empty"
    }
    dict for {name text} $values {
        set value [scalar worst "value of $name" $text]
        if {![info exists extreme]
                || ($mode eq "max" && $value > $extreme)
                || ($mode eq "min" && $value < $extreme)} {
            set found $name
            set extreme $value
        }
    }
    return [list $found $extreme]
}

proc ::pirefsizer::measure::rss {values} {
    set sum 0.0
    foreach value [numbers rss values $values] {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

proc ::pirefsizer::measure::stats {values} {
    set values [numbers stats values $values]
    set count [llength $values]
    if {$count < 2} {
        error "stats: 1 value, at least 2 are needed"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [dict create mean $average sigma [expr {sqrt($sum / ($count - 1))}] \
        count $count]
}

# NGSPICE TABLES
# Written by wrdata with wr_singlescale and wr_vecnames, the scale first in
# the header (temp-sweep, v-sweep). A complex vector, or a table written
# without wr_singlescale, repeats a name and is refused. An expression typed
# with spaces (v(a) - v(b)) keeps them in the header, so a header field with
# no letter in it is refused as well.
proc ::pirefsizer::measure::read_table {path} {
    if {[catch {open $path r} channel]} {
        error "table $path: cannot read the file"
    }
    if {[catch {read $channel} text]} {
        close $channel
        error "table $path: cannot read the file"
    }
    close $channel

    set names {}
    set table [dict create]
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$names eq ""} {
            foreach name $fields {
                if {[number $name] ne ""} {
                    error "table $path line $line_number: header holds the number\
                        $name, not a vector name (wr_vecnames not set?)"
                }
                if {![regexp {[[:alpha:]]} $name]} {
                    error "table $path line $line_number: header holds \"$name\",\
                        not a vector name (an expression written with spaces?)"
                }
                if {[dict exists $table $name]} {
                    error "table $path line $line_number: vector $name is named twice"
                }
                dict set table $name {}
            }
            set names $fields
            continue
        }
        if {[llength $fields] != [llength $names]} {
            error "table $path line $line_number: [llength $fields] fields,\
                the header names [llength $names]"
        }
        foreach name $names text $fields {
            set value [number $text]
            if {$value eq ""} {
                error "table $path line $line_number: $name is \"$text\", not a number"
            }
            dict lappend table $name $value
        }
        incr rows
    }

    if {$names eq ""} {
        error "table $path: empty file"
    }
    if {$rows == 0} {
        error "table $path: no data rows"
    }
    return $table
}

proc ::pirefsizer::measure::column {table name} {
    if {[catch {dict size $table}]} {
        error "column: table is not a dict"
    }
    if {![dict exists $table $name]} {
        error "column: no vector $name in the table"
    }
    return [dict get $table $name]
}
