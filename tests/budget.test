package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set budget_here [file dirname [file normalize [info script]]]
set budget_root [file dirname $budget_here]
set budget_cases [file join $budget_here cases sizing]

proc budget_error {args} {
    if {[catch {{*}$args} message]} {
        return $message
    }
    return "no error: $message"
}

# A project folder with the limits table and the committed characterisation
# table as the design's devices.tcl.
proc budget_scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base pirefsizer-[pid]-budget_$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# The default design keeps its committed target files; the second spec has
# none, so its window sits on the equations.
proc budget_project {name spec_file} {
    set folder [budget_scratch $name]
    set design [file rootname [file tail $spec_file]]
    file mkdir [file join $folder signoff] [file join $folder build $design]
    file copy [file join $::budget_root signoff vref.limits.toml] [file join $folder signoff]
    file copy [file join $::budget_cases devices.tcl] [file join $folder build $design devices.tcl]
    set targets [file join $::budget_root designs $design]
    if {[file isdirectory $targets]} {
        file mkdir [file join $folder designs $design]
        foreach path [glob -nocomplain -directory $targets target_*.tcl] {
            file copy $path [file join $folder designs $design]
        }
    }
    return $folder
}

# Sizes a spec file inside a project folder; returns the sizing.
proc budget_size {name spec_file {budget {}}} {
    set folder [budget_project $name $spec_file]
    set spec [::pirefsizer::spec::read $spec_file]
    if {$budget ne {}} {
        dict set spec current_max $budget
    }
    set here [pwd]
    cd $folder
    try {
        return [::pirefsizer::sizing::load [::pirefsizer::sizing::main $spec]]
    } finally {
        cd $here
    }
}

# ROUNDING
test budget-1.1 {I2 is taken down to two figures, never up} -body {
    list [::pirefsizer::sizing::round_down 47.97e-9 2] [::pirefsizer::sizing::round_down 9.99e-9 2] \
        [::pirefsizer::sizing::round_down 4.7e-8 2] [::pirefsizer::sizing::round_down 150.4e-9 2]
} -result {4.7e-08 9.9e-09 4.7e-08 1.5e-07}

test budget-1.2 {a garbled value fails} -body {
    budget_error ::pirefsizer::sizing::round_down 4x7 2
} -result {round_down: value is "4x7", not a positive number}

# I2 FROM THE BUDGET
test budget-2.1 {the default budget against the hand figure: 300 nA less 5 % over 5 I2 x 1.0104 x 2000/1700} -body {
    set hand [expr {300e-9 * 0.95 / (20 / 4.0 * (1.0 + log(2.02097 / 2.0)) * 2000.0 / 1700.0)}]
    set sized [::pirefsizer::sizing::budget_current 300e-9 20 1.010431 1.1764]
    list [format %.2f [expr {$hand * 1e9}]] [dict get $sized current] \
        [expr {abs([dict get $sized worst] / (47e-9 * 5 * 1.010431 * 2000.0 / 1700.0) - 1.0) < 0.001}]
} -result {47.95 4.7e-08 1}

test budget-2.2 {half the budget gives half the current, to two figures} -body {
    dict get [::pirefsizer::sizing::budget_current 150e-9 20 1.010431 1.1764] current
} -result 2.3e-08

test budget-2.3 {the worst figure stays inside the budget less the margin} -body {
    set sized [::pirefsizer::sizing::budget_current 300e-9 20 1.010431 1.1764]
    expr {[dict get $sized worst] <= 300e-9 * 0.95}
} -result 1

test budget-2.4 {a garbled budget fails naming the key} -body {
    budget_error ::pirefsizer::sizing::budget_current 3e-7x 20 1.01 1.17
} -result {size: current_max is "3e-7x", not a positive number}

test budget-2.5 {the supply units: 18 leg units and the tail of 2 through the loads} -body {
    ::pirefsizer::sizing::supply_units
} -result 20

test budget-2.6 {the worst resistor corner is picked in either order} -setup {
    ::pirefsizer::characterise::load [file join $budget_cases devices.tcl]
} -body {
    set low {ff_hot {process ff res ll temp 85}}
    set high {ss_cold {process ss res hh temp -40}}
    list [lrange [::pirefsizer::sizing::worst_scale [dict merge $low $high] 0.69] 0 1] \
        [lrange [::pirefsizer::sizing::worst_scale [dict merge $high $low] 0.69] 0 1]
} -result {{ff_hot ll} {ff_hot ll}}

# HEADROOM
test budget-3.1 {at the base unit current the headroom is the base figure} -setup {
    ::pirefsizer::characterise::load [file join $budget_cases devices.tcl]
} -body {
    ::pirefsizer::sizing::headroom 11.75e-9 1.8
} -result {QA 0.2950 QB 0.4420}

test budget-3.2 {a larger current and a lower supply take headroom} -setup {
    ::pirefsizer::characterise::load [file join $budget_cases devices.tcl]
} -body {
    set room [::pirefsizer::sizing::headroom 100e-9 1.8]
    set lower [::pirefsizer::sizing::headroom 11.75e-9 1.7]
    list [expr {[dict get $room QA] < 0.295}] [dict get $lower QA]
} -result {1 0.1950}

test budget-3.3 {the least headroom is found in either order} -body {
    list [::pirefsizer::sizing::headroom_check {QA 0.2 QB 0.3} 3e-7 1.8] \
        [::pirefsizer::sizing::headroom_check {QB 0.3 QA 0.2} 3e-7 1.8]
} -result {{QA 0.2} {QA 0.2}}

test budget-3.4 {just below 0.1 V fails naming the key, just above passes} -body {
    list [budget_error ::pirefsizer::sizing::headroom_check {QA 0.0999 QB 0.3} 8e-7 1.8] \
        [::pirefsizer::sizing::headroom_check {QA 0.1001 QB 0.3} 8e-7 1.8]
} -result {{size: current_max 8e-7 needs more headroom than 1.8 V gives: QA keeps 0.100 V, below 0.10 V} {QA 0.1001}}

test budget-3.5 {a garbled or empty headroom fails} -body {
    list [budget_error ::pirefsizer::sizing::headroom_check {QA x} 3e-7 1.8] \
        [budget_error ::pirefsizer::sizing::headroom_check {} 3e-7 1.8]
} -result {{size: the headroom of QA is "x", not a number} {size: no headroom to check}}

# AREA
test budget-4.1 {a strip is its width and gap by its body and heads} -body {
    format %.4f [::pirefsizer::area::strip 0.69 9.18]
} -result 12.0060

test budget-4.2 {a resistor longer than a piece is cut into equal pieces} -body {
    list [format %.3f [::pirefsizer::area::resistor 0.35 120]] \
        [format %.3f [expr {2 * 0.56 * (60 + 4.16)}]] \
        [format %.3f [::pirefsizer::area::resistor 0.35 121]] \
        [format %.3f [expr {3 * 0.56 * (121 / 3.0 + 4.16)}]]
} -result {71.859 71.859 74.749 74.749}

test budget-4.3 {MOS boxes as the kit draws them} -body {
    list [format %.2f [::pirefsizer::area::mos pfet 40 5]] [format %.2f [::pirefsizer::area::mos nfet 3 16]]
} -result {242.41 59.19}

test budget-4.4 {just over the area row fails naming the key, at the row passes} -body {
    set estimate {cells {core {estimate 30001}} top_level 0 total 40001}
    list [string match {size: current_max 2e-7 gives I2 of 31 nA, whose resistors bring the area estimate to 40001 um2 against the area row's 40000 um2 (core 30001, top level 0)} \
            [budget_error ::pirefsizer::sizing::area_check $estimate 40000 2e-7 31e-9]] \
        [::pirefsizer::sizing::area_check [dict replace $estimate total 40000] 40000 2e-7 31e-9]
} -result {1 0}

test budget-4.5 {a garbled area estimate fails} -body {
    budget_error ::pirefsizer::sizing::area_check {cells {} top_level 0 total NaN} 40000 2e-7 31e-9
} -result {size: the area estimate is "NaN", not a number}

test budget-4.6 {the area row is read from the limits table} -body {
    ::pirefsizer::area::row_max [file join $budget_root signoff vref.limits.toml] area
} -result 40000

test budget-4.7 {a table without the row, or with a garbled max, fails} -setup {
    set path [file join [budget_scratch limits] limits.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"area\"\nmax = 4e4x\n\n\[\[spec\]\]\nname = \"tc\"\nmax = 50"
    close $channel
} -body {
    list [budget_error ::pirefsizer::area::row_max $path area] \
        [budget_error ::pirefsizer::area::row_max $path noise] \
        [::pirefsizer::area::row_max $path tc]
} -match regexp -result {^\{limits file \S+: the area row has no positive max \("4e4x"\)\} \{limits file \S+: no \[\[spec\]\] row named noise\} 50$}

# BOTH SPECS FROM THE COMMITTED TABLE
test budget-5.1 {the default spec gives I2 of 47 nA and R1 of 19 units, inside the area row} -body {
    set sizing [budget_size default [file join $budget_root specs vref.spec]]
    list [dict get $sizing design current] [dict get $sizing r1 units] [dict get $sizing r1 drawn] \
        [dict get $sizing supply corner] [expr {[dict get $sizing area total] <= 40000}]
} -result {4.7e-08 19 550168.9 ff_hot 1}

test budget-5.2 {the lower budget gives the smaller I2, the larger R1 and longer units} -body {
    set default [budget_size default [file join $budget_root specs vref.spec]]
    set low [budget_size low [file join $budget_cases low_budget.spec]]
    list [expr {[dict get $low design current] < [dict get $default design current]}] \
        [expr {[dict get $low r1 drawn] > [dict get $default r1 drawn]}] \
        [expr {[dict get $low r_array length] > [dict get $default r_array length]}] \
        [expr {[dict get $low core resistors RSPB ohms] > [dict get $default core resistors RSPB ohms]}] \
        [expr {[dict get $low area total] > [dict get $default area total]}] \
        [dict get $low design current]
} -result {1 1 1 1 1 3.5e-08}

test budget-5.3 {RB follows the current, 8 Mohm at the default} -body {
    set default [budget_size default [file join $budget_root specs vref.spec]]
    set low [budget_size low [file join $budget_cases low_budget.spec]]
    list [dict get $default core resistors RB ohms] \
        [expr {abs([dict get $low core resistors RB ohms] / [dict get $default core resistors RB ohms] \
            - 47.0 / 35.0) < 0.01}]
} -result {7999986.4 1}

test budget-5.4 {150 nA fails on the area row, naming the key} -body {
    budget_error budget_size small [file join $budget_cases low_budget.spec] 150e-9
} -match glob -result {size: current_max 150e-9 gives I2 of 23 nA, whose resistors bring the area estimate to * um2 against the area row's 40000 um2 (*)}

test budget-5.5 {1 uA fails on the shortest unit, naming the key} -body {
    budget_error budget_size large [file join $budget_cases low_budget.spec] 1e-6
} -match glob -result {size: current_max 1e-6 gives I2 of 150 nA and R1 of 172.4 kohm in * units for the LSB; * outside 5 to 200 um}

test budget-5.6 {a supply from 1.6 V leaves QA too little headroom at the default budget} -setup {
    set path [file join [budget_scratch supply_spec] vref.spec]
    set channel [open $path w]
    puts $channel [string map {"vdd            {1.8 3.3}" "vdd            {1.6 3.3}"} \
        [::pirefsizer::contents [file join $budget_root specs vref.spec] spec]]
    close $channel
} -body {
    budget_error budget_size supply $path
} -result {size: current_max 300e-9 needs more headroom than 1.6 V gives: QA keeps 0.095 V, below 0.10 V}

# SUPPLY CHECK
test budget-6.1 {just over the budget fails, just under passes} -body {
    list [budget_error ::pirefsizer::check::supply_check 300.1e-9 300e-9 290e-9 0.1] \
        [format %.4f [::pirefsizer::check::supply_check 299.9e-9 300e-9 290e-9 0.1]]
} -result {{supply check: 300.1 nA drawn, over the budget of 300.0 nA} 0.0341}

test budget-6.2 {off the sizing's figure past the tolerance fails on either side} -body {
    list [budget_error ::pirefsizer::check::supply_check 250e-9 300e-9 227e-9 0.1] \
        [budget_error ::pirefsizer::check::supply_check 200e-9 300e-9 223e-9 0.1]
} -result {{supply check: 250.0 nA drawn is +10.1 % from the sizing's 227.0 nA, outside 10 %} {supply check: 200.0 nA drawn is -10.3 % from the sizing's 223.0 nA, outside 10 %}}

test budget-6.3 {a garbled or missing current fails} -body {
    list [budget_error ::pirefsizer::check::supply_check {} 300e-9 280e-9 0.1] \
        [budget_error ::pirefsizer::check::supply_check 2.8e-7 300e-9 x 0.1]
} -result {{supply check: the current is "", not a positive number} {supply check: the figure is "x", not a positive number}}

# DESIGN NAME
test budget-7.1 {the build folder is named after the spec file} -body {
    list [::pirefsizer::design {block vref path specs/vref.spec}] \
        [::pirefsizer::design {block vref path tests/cases/sizing/low_budget.spec}] \
        [::pirefsizer::design {block vref}]
} -result {vref low_budget vref}

test budget-7.2 {a spec file name that cannot name a folder fails} -body {
    budget_error ::pirefsizer::design {block vref path {my spec.spec}}
} -result {spec my spec.spec: the file name 'my spec' names the build folder and must be lower-case letters, digits and underscores, starting with a letter}

cleanupTests
