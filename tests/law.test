package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set law_cases [file join [file dirname [file dirname [file normalize [info script]]]] tests cases law]

proc law_models {parameters models} {
    return [join [list ".param corner_factor=1" ".param MC_PR_SWITCH=0" \
        ".include [file join $::law_cases $parameters]" \
        ".include [file join $::law_cases $models]"] \n]
}

# READING THE CARD
test law-1.1 {sheet, variation term and both laws from the card's own lines} -body {
    set card [::pirefsizer::law::card [law_models parameters_res_nom.spice models_resistors.spice]]
    list [dict get $card sheet] [dict get $card tail] [format %.4g [dict get $card body tc1]] \
        [dict get $card body tc2] [dict get $card body tnom] [dict get $card head tc1] \
        [dict get $card head tc2]
} -result {2100.0 {+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)} -0.00252 2.7e-6 25.0 -0.00043 -1.3e-5}

test law-1.2 {no sheet parameter, no variation term, no head model and no parameter file fail} -body {
    set out {}
    foreach {parameters models} {
        none/parameters_res_nom.spice models_resistors.spice
        bare/parameters_res_nom.spice models_resistors.spice
        parameters_res_nom.spice nohead/models_resistors.spice
    } {
        lappend out [catch {::pirefsizer::law::card [law_models $parameters $models]} message]
    }
    lappend out [catch {::pirefsizer::law::card ".include [file join $law_cases models_resistors.spice]"} message] \
        $message
} -result {1 1 1 1 {card law: the models include 0 resistor parameter files, not one}}

# THE LAW AT A TEMPERATURE
set law_card [dict create sheet 2000.0 tail {+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)} \
    body {tc1 -0.00247 tc2 2.7e-6 tnom 25.0} head {tc1 -0.00043 tc2 -1.3e-5 tnom 25.0}]

test law-2.1 {the factor about tnom, below and above it} -body {
    lmap temperature {25 -40 85} {format %.5f [::pirefsizer::law::factor [dict get $law_card body] $temperature]}
} -result {1.00000 1.17196 0.86152}

test law-2.2 {the simulator's law adds no line; the card's sets the sheet and keeps the variation term} -body {
    list [::pirefsizer::law::lines sim $law_card -40] [::pirefsizer::law::lines card $law_card -40] \
        [::pirefsizer::law::lines card $law_card 25]
} -result {{} {{.param sw_sky130_fd_pr__res_xhigh_po_rs = {2343.915000} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)}} {{.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.000000} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)}}}

test law-2.3 {an unknown law, a garbled temperature and a law through zero fail} -body {
    list [catch {::pirefsizer::law::lines flat $law_card 27}] \
        [catch {::pirefsizer::law::lines card $law_card hot}] \
        [catch {::pirefsizer::law::factor {tc1 -0.01 tc2 0 tnom 25} 150}]
} -result {1 1 1}

test law-2.4 {the override goes after the kit's models} -body {
    split [::pirefsizer::law::models ".include kit.spice" card $law_card 85] \n
} -result {{.include kit.spice} {.param sw_sky130_fd_pr__res_xhigh_po_rs = {1723.040000} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)}}

# HAND FIGURE OF ONE UNIT
test law-3.1 {one unit of 1.41 x 18.595 um at 25 C: body and two heads by hand} -body {
    # leff 18.5358, weff 1.354: body 27379.3 ohm; a head 188.2 / 2.764 = 68.09 ohm
    format %.1f [::pirefsizer::law::unit_hand $law_card 1.41 18.595 25 1]
} -result 27515.5

test law-3.2 {the heads' law moves the hand figure at -40 C, the body's law far more} -body {
    set with [::pirefsizer::law::unit_hand $law_card 1.41 18.595 -40 1]
    set flat [::pirefsizer::law::unit_hand $law_card 1.41 18.595 -40 0]
    list [format %.1f $with] [format %.1f [expr {$flat - $with}]]
} -result {32219.9 3.7}

test law-3.3 {the simulated unit just inside 0.1 % of the hand figure passes, just past fails, either way} -body {
    set hand [::pirefsizer::law::unit_hand $law_card 1.41 18.595 85 1]
    set out {}
    foreach ratio {1.00099 0.99901 1.00101 0.99899} {
        set current [expr {0.1 / ($hand * $ratio)}]
        lappend out [catch {::pirefsizer::law::unit_agree 85 $current $law_card 1.41 18.595}]
    }
    set out
} -result {0 0 1 1}

test law-3.4 {a missing, garbled or zero current fails} -body {
    lmap current {"" 1e-6x 0 -1e-6} {catch {::pirefsizer::law::unit_agree 85 $current $law_card 1.41 18.595}}
} -result {1 1 1 1}

cleanupTests
