package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set measure_cases [file join [file dirname [file normalize [info script]]] cases measure]

# Relative difference within the tolerance, or what was got.
proc measure_near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-300)} {
        return ok
    }
    return "got $value, expected $expected"
}

proc measure_table {name} {
    ::pirefsizer::measure::read_table [file join $::measure_cases $name.txt]
}

# Vref(T) = veb(T) + ptat(T) over -40 to 85 C in 5 C steps, with
# veb = 0.60 + slope*(T-27) and ptat = 0.60*(T+273.15)/300.15.
proc measure_core {slope} {
    set temps {}
    set vrefs {}
    set ptats {}
    for {set temp -40} {$temp <= 85} {incr temp 5} {
        set veb [expr {0.60 + $slope * ($temp - 27)}]
        set ptat [expr {0.60 * ($temp + 273.15) / 300.15}]
        lappend temps $temp
        lappend vrefs [expr {$veb + $ptat}]
        lappend ptats $ptat
    }
    return [list $temps $vrefs $ptats]
}

proc measure_sweep {first step count} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$first + $index * $step}]
    }
    return $points
}

# NUMBERS
test measure-1.1 {plain decimal and exponent text are numbers, nan, inf, hex and the rest are not} -body {
    lmap text {1.2 -40 +5 .5 5. 6.0e-01 1E3 08 nan NaN inf -Inf 0x2 1e400 1_000 {} { 1.2} 1.2.3 abc} {
        expr {[::pirefsizer::measure::number $text] ne ""}
    }
} -result {1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0}

test measure-1.2 {08 reads as eight, not as a bad octal number} -body {
    ::pirefsizer::measure::number 08
} -result 8.0

# BOX TC
# Linear Vref(T) = 1.2 + 60e-6*(T-27) over -40..85 C: mean T is 22.5, so the
# mean Vref is 1.2 - 60e-6*4.5 = 1.19973, and the spread is 60e-6*125.
test measure-2.1 {linear Vref: (60e-6*125)/(1.19973*125)*1e6 = 60/1.19973 = 50.0112525 ppm/C} -body {
    set temps [measure_sweep -40 5 26]
    set values [lmap temp $temps {expr {1.2 + 60e-6 * ($temp - 27)}}]
    measure_near [::pirefsizer::measure::box_tc $temps $values] 50.01125253181966
} -result ok

# Parabola Vref(T) = 1.2 - 1e-6*(T-22.5)^2: the top is at 20 and 25 C
# (1.2 - 6.25e-6), the bottom at -40 and 85 C (1.2 - 3.90625e-3), so the
# spread is 3.9e-3. The squares sum to 2*(13*6.25 + 25*78 + 25*650) = 36562.5,
# a mean of 1406.25 over 26 points, so the mean Vref is 1.19859375.
test measure-2.2 {parabola: 3.9e-3/(1.19859375*125)*1e6 = 26.0305045 ppm/C} -body {
    set temps [measure_sweep -40 5 26]
    set values [lmap temp $temps {expr {1.2 - 1e-6 * ($temp - 22.5) ** 2}}]
    measure_near [::pirefsizer::measure::box_tc $temps $values] 26.030504497457958
} -result ok

test measure-2.3 {maximum first: 0.1/(1.25*100)*1e6 = 800 ppm/C} -body {
    measure_near [::pirefsizer::measure::box_tc {0 50 100} {1.3 1.2 1.25}] 800.0
} -result ok

test measure-2.4 {maximum last, temperatures falling: still 800 ppm/C} -body {
    measure_near [::pirefsizer::measure::box_tc {100 50 0} {1.2 1.25 1.3}] 800.0
} -result ok

test measure-2.5 {two points are enough: 0.1/(1.05*100)*1e6 = 952.380952 ppm/C} -body {
    measure_near [::pirefsizer::measure::box_tc {0 100} {1.0 1.1}] 952.3809523809524
} -result ok

test measure-2.6 {one point fails} -body {
    ::pirefsizer::measure::box_tc {27} {1.2}
} -returnCodes error -result {box_tc: 1 point, at least 2 are needed}

test measure-2.7 {lengths that differ fail} -body {
    ::pirefsizer::measure::box_tc {-40 27 85} {1.2 1.21}
} -returnCodes error -result {box_tc: temps has 3 values and values has 2}

test measure-2.8 {a temperature span of zero fails} -body {
    ::pirefsizer::measure::box_tc {27 27.0} {1.2 1.3}
} -returnCodes error -result {box_tc: temps span zero (all 27.0)}

test measure-2.9 {a mean of zero fails} -body {
    ::pirefsizer::measure::box_tc {0 100} {-1 1}
} -returnCodes error -result {box_tc: values have mean 0.0, not above zero}

test measure-2.10 {a mean just above zero passes: 2.000002/(5e-7*100)*1e6 = 4.0e10} -body {
    measure_near [::pirefsizer::measure::box_tc {0 100} {-1 1.000001}] 4.0e10 1e-6
} -result ok

test measure-2.11 {empty temperatures fail} -body {
    ::pirefsizer::measure::box_tc {} {1.2 1.3}
} -returnCodes error -result {box_tc: temps is empty}

test measure-2.12 {nan among the values fails, naming the item} -body {
    ::pirefsizer::measure::box_tc {0 50 100} {1.2 nan 1.3}
} -returnCodes error -result {box_tc: values item 2 is "nan", not a number}

test measure-2.13 {inf among the temperatures fails} -body {
    ::pirefsizer::measure::box_tc {0 inf} {1.2 1.3}
} -returnCodes error -result {box_tc: temps item 2 is "inf", not a number}

test measure-2.14 {a hex value fails} -body {
    ::pirefsizer::measure::box_tc {0 0x2} {1.2 1.3}
} -returnCodes error -result {box_tc: temps item 2 is "0x2", not a number}

test measure-2.15 {a broken list fails} -body {
    ::pirefsizer::measure::box_tc {0 100} "\{1.2 1.3"
} -returnCodes error -result {box_tc: values is not a list}

# LINE REGULATION
# Vref(VDD) = 1.2 + 0.5e-3*(VDD-1.8) over 1.8..3.3 V in 0.1 V steps: the
# spread is 0.5e-3*1.5 and the mean Vref is 1.2 + 0.5e-3*0.75 = 1.200375.
test measure-3.1 {linear Vref: (0.75e-3)/(1.200375*1.5)*100 = 0.05/1.200375 = 0.0416536 %/V} -body {
    set supplies [measure_sweep 1.8 0.1 16]
    set values [lmap vdd $supplies {expr {1.2 + 0.5e-3 * ($vdd - 1.8)}}]
    measure_near [::pirefsizer::measure::line_reg $supplies $values] 0.041653649901072586 1e-6
} -result ok

test measure-3.2 {maximum first and last give the same: 0.01/(1.205*1.5)*100 = 0.553250 %/V} -body {
    list [measure_near [::pirefsizer::measure::line_reg {1.8 3.3} {1.21 1.2}] 0.5532503457814661] \
        [measure_near [::pirefsizer::measure::line_reg {1.8 3.3} {1.2 1.21}] 0.5532503457814661]
} -result {ok ok}

test measure-3.3 {one point fails} -body {
    ::pirefsizer::measure::line_reg {1.8} {1.2}
} -returnCodes error -result {line_reg: 1 point, at least 2 are needed}

test measure-3.4 {a supply span of zero fails} -body {
    ::pirefsizer::measure::line_reg {3.3 3.3} {1.2 1.21}
} -returnCodes error -result {line_reg: supplies span zero (all 3.3)}

test measure-3.5 {lengths that differ fail} -body {
    ::pirefsizer::measure::line_reg {1.8 3.3} {1.2}
} -returnCodes error -result {line_reg: supplies has 2 values and values has 1}

test measure-3.6 {a negative mean fails} -body {
    ::pirefsizer::measure::line_reg {1.8 3.3} {-1.2 -1.21}
} -returnCodes error -result {line_reg: values have mean -1.205, not above zero}

test measure-3.7 {text among the supplies fails} -body {
    ::pirefsizer::measure::line_reg {1.8 vdd} {1.2 1.21}
} -returnCodes error -result {line_reg: supplies item 2 is "vdd", not a number}

# TRIM
# vref 1.25 and ptat 0.5 leave 0.75 that does not scale, so a target of
# 1.2 needs alpha = (1.2 - 0.75)/0.5 = 0.9.
test measure-4.1 {trim factor: (1.2 - 1.25 + 0.5)/0.5 = 0.9} -body {
    measure_near [::pirefsizer::measure::trim_factor 1.2 1.25 0.5] 0.9
} -result ok

test measure-4.2 {alpha exactly 1.5 passes: (1.5 - 0.75)/0.5} -body {
    ::pirefsizer::measure::trim_factor 1.5 1.25 0.5
} -result 1.5

test measure-4.3 {alpha exactly 0.5 passes: (1.0 - 0.75)/0.5} -body {
    ::pirefsizer::measure::trim_factor 1.0 1.25 0.5
} -result 0.5

test measure-4.4 {alpha just above 1.5 fails: (1.5000005 - 0.75)/0.5 = 1.500001} -body {
    ::pirefsizer::measure::trim_factor 1.5000005 1.25 0.5
} -returnCodes error -result {trim_factor: alpha 1.500001 is outside 0.5 to 1.5, too far off for a trim}

test measure-4.5 {alpha just below 0.5 fails: (0.9999995 - 0.75)/0.5 = 0.499999} -body {
    ::pirefsizer::measure::trim_factor 0.9999995 1.25 0.5
} -returnCodes error -result {trim_factor: alpha 0.499999 is outside 0.5 to 1.5, too far off for a trim}

test measure-4.6 {a ptat of zero fails} -body {
    ::pirefsizer::measure::trim_factor 1.2 1.2 0
} -returnCodes error -result {trim_factor: ptat is 0.0, not above zero}

test measure-4.7 {a negative ptat fails} -body {
    ::pirefsizer::measure::trim_factor 1.2 1.2 -0.1
} -returnCodes error -result {trim_factor: ptat is -0.1, not above zero}

test measure-4.8 {a ptat just above zero passes when no trim is needed} -body {
    ::pirefsizer::measure::trim_factor 1.2 1.2 1e-12
} -result 1.0

test measure-4.9 {a target that is not a number fails} -body {
    ::pirefsizer::measure::trim_factor 1.2V 1.25 0.5
} -returnCodes error -result {trim_factor: target is "1.2V", not a number}

test measure-4.10 {an empty vref fails} -body {
    ::pirefsizer::measure::trim_factor 1.2 {} 0.5
} -returnCodes error -result {trim_factor: vref is "", not a number}

test measure-4.11 {trim applied: 1.25 - 0.5 + 0.9*0.5 = 1.2 and 1.30 - 0.6 + 0.9*0.6 = 1.24} -body {
    lmap value [::pirefsizer::measure::trim_apply 0.9 {1.25 1.30} {0.5 0.6}] {
        format %.9f $value
    }
} -result {1.200000000 1.240000000}

test measure-4.12 {the factor from trim_factor lands on the target} -body {
    set alpha [::pirefsizer::measure::trim_factor 1.2 1.23 0.58]
    measure_near [lindex [::pirefsizer::measure::trim_apply $alpha {1.23} {0.58}] 0] 1.2
} -result ok

test measure-4.13 {lengths that differ fail} -body {
    ::pirefsizer::measure::trim_apply 0.9 {1.25 1.30} {0.5}
} -returnCodes error -result {trim_apply: vrefs has 2 values and ptats has 1}

test measure-4.14 {empty lists fail} -body {
    ::pirefsizer::measure::trim_apply 0.9 {} {}
} -returnCodes error -result {trim_apply: vrefs is empty}

test measure-4.15 {an alpha that is not a number fails} -body {
    ::pirefsizer::measure::trim_apply nan {1.25} {0.5}
} -returnCodes error -result {trim_apply: alpha is "nan", not a number}

test measure-4.16 {a ptat that is not a number fails} -body {
    ::pirefsizer::measure::trim_apply 0.9 {1.25 1.3} {0.5 -inf}
} -returnCodes error -result {trim_apply: ptats item 2 is "-inf", not a number}

# BEST SCALE
# veb + s*ptat has slope -2.0e-3 + s*0.60/300.15, zero at
# s = 2.0e-3*300.15/0.60 = 1.0005. There the output is the constant
# 0.60 + 2.0e-3*300.15 = 1.2003 V, so the TC is zero.
test measure-5.1 {hand case: s = 2.0e-3*300.15/0.60 = 1.0005 within 1e-5, tc below 1e-3 ppm/C} -body {
    lassign [::pirefsizer::measure::best_scale {*}[measure_core -2.0e-3]] scale tc
    list [expr {abs($scale - 1.0005) < 1e-5}] [expr {$tc >= 0 && $tc < 1e-3}]
} -result {1 1}

test measure-5.2 {the tc returned is box_tc of the output trimmed at that scale} -body {
    lassign [measure_core -2.1e-3] temps vrefs ptats
    lassign [::pirefsizer::measure::best_scale $temps $vrefs $ptats] scale tc
    measure_near $tc [::pirefsizer::measure::box_tc $temps \
        [::pirefsizer::measure::trim_apply $scale $vrefs $ptats]]
} -result ok

# A veb slope of -4.0e-3 would need s = 4.0e-3*300.15/0.60 = 2.001 and
# -0.8e-3 would need 0.4002, both outside the trim range, so the best
# scale sits on the nearer end.
test measure-5.3 {best scale past 1.5 stops at 1.5} -body {
    lassign [::pirefsizer::measure::best_scale {*}[measure_core -4.0e-3]] scale tc
    expr {abs($scale - 1.5) < 1e-6}
} -result 1

test measure-5.4 {best scale below 0.5 stops at 0.5} -body {
    lassign [::pirefsizer::measure::best_scale {*}[measure_core -0.8e-3]] scale tc
    expr {abs($scale - 0.5) < 1e-6}
} -result 1

test measure-5.5 {one point fails} -body {
    ::pirefsizer::measure::best_scale {27} {1.2} {0.6}
} -returnCodes error -result {best_scale: 1 point, at least 2 are needed}

test measure-5.6 {lengths that differ fail} -body {
    ::pirefsizer::measure::best_scale {-40 85} {1.2 1.21} {0.5}
} -returnCodes error -result {best_scale: vrefs has 2 values and ptats has 1}

test measure-5.7 {a temperature span of zero fails} -body {
    ::pirefsizer::measure::best_scale {27 27} {1.2 1.21} {0.5 0.6}
} -returnCodes error -result {best_scale: temps span zero (all 27.0)}

test measure-5.8 {text among the ptats fails} -body {
    ::pirefsizer::measure::best_scale {-40 85} {1.2 1.21} {0.5 ptat}
} -returnCodes error -result {best_scale: ptats item 2 is "ptat", not a number}

test measure-5.9 {a trimmed output with a mean below zero fails} -body {
    ::pirefsizer::measure::best_scale {-40 85} {-1.2 -1.21} {0.5 0.6}
} -returnCodes error -match glob -result {best_scale: trimmed vrefs have mean * at scale 0.5, not above zero}

# WEIGHTS
test measure-6.1 {weight: (1.5 - 1.0)/0.25 = 2} -body {
    ::pirefsizer::measure::weight 1.0 1.5 0.25
} -result 2.0

test measure-6.2 {a negative shift: (0.5 - 1.0)/-0.25 = 2} -body {
    ::pirefsizer::measure::weight 1.0 0.5 -0.25
} -result 2.0

test measure-6.3 {a shift of zero fails, however it is written} -body {
    lmap shift {0 0.0 -0e0} {
        catch {::pirefsizer::measure::weight 1.0 1.5 $shift} message
        set message
    }
} -result {{weight: shift is zero} {weight: shift is zero} {weight: shift is zero}}

test measure-6.4 {a shift just off zero passes: (1.5 - 1.0)/1e-12 = 5e11} -body {
    measure_near [::pirefsizer::measure::weight 1.0 1.5 1e-12] 5e11
} -result ok

test measure-6.5 {a shifted value that is not a number fails} -body {
    ::pirefsizer::measure::weight 1.0 {} 0.25
} -returnCodes error -result {weight: shifted is "", not a number}

# WORST CASE
test measure-7.1 {greatest first} -body {
    ::pirefsizer::measure::worst {ff 3 tt 1 ss 2} max
} -result {ff 3.0}

test measure-7.2 {greatest last} -body {
    ::pirefsizer::measure::worst {tt 1 ss 2 ff 3} max
} -result {ff 3.0}

test measure-7.3 {least first} -body {
    ::pirefsizer::measure::worst {ss -2 tt 1 ff 3} min
} -result {ss -2.0}

test measure-7.4 {least last} -body {
    ::pirefsizer::measure::worst {tt 1 ff 3 ss -2} min
} -result {ss -2.0}

test measure-7.5 {a tie goes to the first in dict order, for max and min} -body {
    list [::pirefsizer::measure::worst {tt 1 ss 2 ff 2} max] \
        [::pirefsizer::measure::worst {ff 1 tt 1 ss 2} min]
} -result {{ss 2.0} {ff 1.0}}

test measure-7.6 {a single entry is its own worst} -body {
    ::pirefsizer::measure::worst {tt 1.2} min
} -result {tt 1.2}

test measure-7.7 {an empty name is a name like any other} -body {
    ::pirefsizer::measure::worst {{} 5 tt 1} max
} -result {{} 5.0}

test measure-7.8 {an unknown mode fails} -body {
    ::pirefsizer::measure::worst {tt 1} mean
} -returnCodes error -result {worst: mode is "mean", not max or min}

test measure-7.9 {an empty dict fails} -body {
    ::pirefsizer::measure::worst {} max
} -returnCodes error -result {worst: values is empty}

test measure-7.10 {a value that is not a number fails, naming its key} -body {
    ::pirefsizer::measure::worst {tt 1 ss nan} max
} -returnCodes error -result {worst: value of ss is "nan", not a number}

test measure-7.11 {a list of odd length is not a dict} -body {
    ::pirefsizer::measure::worst {tt 1 ss} max
} -returnCodes error -result {worst: values is not a dict}

# OFFSET BUDGET
test measure-8.1 {rss: sqrt(9 + 16 + 144) = 13} -body {
    ::pirefsizer::measure::rss {3 -4 12}
} -result 13.0

test measure-8.2 {rss of one value is its size} -body {
    ::pirefsizer::measure::rss {-2e-3}
} -result 0.002

test measure-8.3 {rss of nothing fails} -body {
    ::pirefsizer::measure::rss {}
} -returnCodes error -result {rss: values is empty}

test measure-8.4 {rss of text fails} -body {
    ::pirefsizer::measure::rss {3 4mV}
} -returnCodes error -result {rss: values item 2 is "4mV", not a number}

# STATISTICS
test measure-9.1 {1 2 3 4: mean 2.5, sigma sqrt(5/3) = 1.2909944} -body {
    set result [::pirefsizer::measure::stats {1 2 3 4}]
    list [dict get $result mean] [format %.7f [dict get $result sigma]] [dict get $result count]
} -result {2.5 1.2909944 4}

test measure-9.2 {two values pass: 1 3 has sigma sqrt(2)} -body {
    set result [::pirefsizer::measure::stats {1 3}]
    list [dict get $result mean] [format %.7f [dict get $result sigma]] [dict get $result count]
} -result {2.0 1.4142136 2}

test measure-9.3 {one value fails} -body {
    ::pirefsizer::measure::stats {1.2}
} -returnCodes error -result {stats: 1 value, at least 2 are needed}

test measure-9.4 {no values fail} -body {
    ::pirefsizer::measure::stats {}
} -returnCodes error -result {stats: values is empty}

test measure-9.5 {a hex value fails} -body {
    ::pirefsizer::measure::stats {1 0x2 3}
} -returnCodes error -result {stats: values item 2 is "0x2", not a number}

# NGSPICE TABLES
# good.txt is real wrdata output of a divider swept over temperature.
test measure-10.1 {names as written, the scale first} -body {
    dict keys [measure_table good]
} -result {temp-sweep v(out) v(xcore.e3) i(v1)}

test measure-10.2 {every column holds 26 points, -40 to 85 C} -body {
    set table [measure_table good]
    list [lsort -unique [lmap name [dict keys $table] {llength [dict get $table $name]}]] \
        [lindex [dict get $table temp-sweep] 0] [lindex [dict get $table temp-sweep] end]
} -result {26 -40.0 85.0}

test measure-10.3 {values as printed, negatives included} -body {
    set table [measure_table good]
    list [lindex [dict get $table v(xcore.e3)] 0] [lindex [dict get $table i(v1)] end]
} -result {0.818274804 -0.000392413342}

test measure-10.4 {a table feeds box_tc: (0.818274804 - 0.784826684)/(0.80132740*125)*1e6 = 333.927 ppm/C} -body {
    set table [measure_table good]
    measure_near [::pirefsizer::measure::box_tc \
        [::pirefsizer::measure::column $table temp-sweep] \
        [::pirefsizer::measure::column $table v(xcore.e3)]] 333.9271304936393 1e-6
} -result ok

test measure-10.5 {a missing file fails} -body {
    measure_table absent
} -returnCodes error -result "table [file join $measure_cases absent.txt]: cannot read the file"

test measure-10.6 {a folder is not a table} -body {
    ::pirefsizer::measure::read_table $measure_cases
} -returnCodes error -result "table $measure_cases: cannot read the file"

test measure-10.7 {an empty file fails} -body {
    measure_table empty
} -returnCodes error -result "table [file join $measure_cases empty.txt]: empty file"

test measure-10.8 {a file of blank lines is empty} -body {
    measure_table blank
} -returnCodes error -result "table [file join $measure_cases blank.txt]: empty file"

test measure-10.9 {a header alone has no data rows} -body {
    measure_table header_only
} -returnCodes error -result "table [file join $measure_cases header_only.txt]: no data rows"

test measure-10.10 {a short row fails} -body {
    measure_table short_row
} -returnCodes error -result "table [file join $measure_cases short_row.txt] line 5: 3 fields, the header names 4"

test measure-10.11 {a long row fails} -body {
    measure_table long_row
} -returnCodes error -result "table [file join $measure_cases long_row.txt] line 4: 5 fields, the header names 4"

test measure-10.12 {a text field fails, naming its vector} -body {
    measure_table text_field
} -returnCodes error -result "table [file join $measure_cases text_field.txt] line 4: v(out) is \"abc\", not a number"

test measure-10.13 {nan fails} -body {
    measure_table nan_field
} -returnCodes error -result "table [file join $measure_cases nan_field.txt] line 6: v(xcore.e3) is \"nan\", not a number"

test measure-10.14 {hex fails} -body {
    measure_table hex_field
} -returnCodes error -result "table [file join $measure_cases hex_field.txt] line 3: v(xcore.e3) is \"0x2\", not a number"

test measure-10.15 {-inf as ngspice writes the log of zero fails} -body {
    measure_table minus_inf
} -returnCodes error -result "table [file join $measure_cases minus_inf.txt] line 2: log(v(b)) is \"-inf\", not a number"

test measure-10.16 {a name given twice fails} -body {
    measure_table duplicate_name
} -returnCodes error -result "table [file join $measure_cases duplicate_name.txt] line 1: vector v(out) is named twice"

test measure-10.17 {one vector written twice by wrdata fails} -body {
    measure_table same_vector
} -returnCodes error -result "table [file join $measure_cases same_vector.txt] line 1: vector v(b) is named twice"

test measure-10.18 {without wr_singlescale the repeated scale fails} -body {
    measure_table no_singlescale
} -returnCodes error -result "table [file join $measure_cases no_singlescale.txt] line 1: vector v-sweep is named twice"

test measure-10.19 {a complex vector, written as two columns under one name, fails} -body {
    measure_table complex
} -returnCodes error -result "table [file join $measure_cases complex.txt] line 1: vector v(b) is named twice"

test measure-10.20 {an expression written with spaces fails at its lone operator} -body {
    measure_table spaced_name
} -returnCodes error -match glob -result "table [file join $measure_cases spaced_name.txt] line 1: header holds \"-\", not a vector name*"

test measure-10.21 {without wr_vecnames the first row is taken for a header and fails} -body {
    measure_table no_header
} -returnCodes error -match glob -result "table [file join $measure_cases no_header.txt] line 1: header holds the number -4.00000000e+01, not a vector name*"

# COLUMNS
test measure-11.1 {a column by name} -body {
    lrange [::pirefsizer::measure::column [measure_table good] v(out)] 0 1
} -result {0.409137402 0.408441116}

test measure-11.2 {an absent vector fails, named} -body {
    ::pirefsizer::measure::column [measure_table good] v(e3)
} -returnCodes error -result {column: no vector v(e3) in the table}

test measure-11.3 {a table that is not a dict fails} -body {
    ::pirefsizer::measure::column {temp-sweep} temp-sweep
} -returnCodes error -result {column: table is not a dict}

cleanupTests
