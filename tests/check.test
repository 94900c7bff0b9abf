package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set check_cases [file join [file dirname [file normalize [info script]]] cases check]
set check_sizing {r1 {drawn 517368.0}}

proc check_case {name} {
    return [file join $::check_cases $name]
}

proc check_scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base pirefsizer-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Figures with each dip given as a multiple of its hand figure.
proc check_dips {low high} {
    set hands [list [::pirefsizer::check::hand_dip 0.95] [::pirefsizer::check::hand_dip 1.05]]
    set dips [list [expr {$low * [lindex $hands 0]}] [expr {$high * [lindex $hands 1]}]]
    return [dict create dips $dips hands $hands]
}

proc check_error {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return accepted
}

# HAND FIGURE
test check-1.1 {x*e^(1-x) at 0.95 and 1.05} -body {
    list [format %.6f [expr {1.0 - [::pirefsizer::check::hand_dip 0.95]}]] \
        [format %.6f [expr {1.0 - [::pirefsizer::check::hand_dip 1.05]}]]
} -result {0.998708 0.998791}

test check-1.2 {no dip at the peak} -body {
    ::pirefsizer::check::hand_dip 1.00
} -result 0.0

test check-1.3 {the hand dip is about 47 pA at 36.8 nA} -body {
    format %.1f [expr {[::pirefsizer::check::hand_dip 0.95] * 2 * 50e-9 / exp(1) * 1e12}]
} -result 47.5

test check-1.4 {a garbled scale fails} -body {
    ::pirefsizer::check::hand_dip 0,95
} -returnCodes error -result {peak bench: the scale "0,95" is not a positive number}

# DECK
test check-2.1 {VB is tied to the bench's source when the cell has it} -body {
    set deck [dict get [::pirefsizer::check::peak_deck $check_sizing "* models" \
        [check_case pnp_base.spice] [check_case r_array.spice] 1.00] deck]
    list [regexp -line -inline {^Xpnp .*$} $deck] [regexp -line -inline {^VB .*$} $deck] \
        [regexp -line -inline {^Xresistors .*$} $deck]
} -result {{{Xpnp q1 e2 vb 0 pnp_array}} {{VB vb 0 0.16}} {{Xresistors t e1 0 0 0 0 r_array}}}

test check-2.2 {bases on VSS: no VB source} -body {
    set deck [dict get [::pirefsizer::check::peak_deck $check_sizing "* models" \
        [check_case pnp_grounded.spice] [check_case r_array.spice] 1.00] deck]
    list [regexp -line -inline {^Xpnp .*$} $deck] [regexp -line -all {^VB } $deck]
} -result {{{Xpnp q1 e2 0 pnp_array}} 0}

test check-2.3 {equal I2 into E2 and T at the scale times VT/R1} -body {
    set deck [dict get [::pirefsizer::check::peak_deck $check_sizing "* models" \
        [check_case pnp_base.spice] [check_case r_array.spice] 0.95] deck]
    regexp -line {^II2 0 e2 (\S+)$} $deck -> forced_e2
    regexp -line {^IT 0 t (\S+)$} $deck -> forced_t
    # VT at 27 C is 25.8649 mV
    list [format %.4f [expr {$forced_e2 * 1e9}]] [expr {$forced_e2 == $forced_t}] \
        [regexp -line -all {^\.options reltol=1e-6 abstol=1e-15} $deck]
} -result {47.4936 1 1}

test check-2.4 {a pnp_array without E1 fails} -body {
    ::pirefsizer::check::peak_deck $check_sizing "* models" \
        [check_case pnp_no_e1.spice] [check_case r_array.spice] 1.00
} -returnCodes error -result {peak bench: pnp_array has no port E1}

test check-2.5 {an r_array without T fails} -body {
    ::pirefsizer::check::peak_deck $check_sizing "* models" \
        [check_case pnp_base.spice] [check_case r_no_t.spice] 1.00
} -returnCodes error -result {peak bench: r_array has no port T}

test check-2.6 {a pnp_array port the bench does not know fails} -body {
    ::pirefsizer::check::peak_deck $check_sizing "* models" \
        [check_case pnp_stranger.spice] [check_case r_array.spice] 1.00
} -returnCodes error -result {bench: port SUB of pnp_array has no node}

test check-2.7 {a missing netlist fails} -body {
    ::pirefsizer::check::peak_deck $check_sizing "* models" \
        [check_case absent.spice] [check_case r_array.spice] 1.00
} -returnCodes error -match glob -result {netlist *absent.spice: cannot read the file}

test check-2.8 {a garbled R1 fails} -body {
    ::pirefsizer::check::peak_deck {r1 {drawn 517k}} "* models" \
        [check_case pnp_base.spice] [check_case r_array.spice] 1.00
} -returnCodes error -result {peak bench: R1 is "517k", not a positive number}

# NODES
test check-3.1 {node voltages between the markers, branch currents left out} -body {
    set voltages [::pirefsizer::check::nodes [check_case nodes.log]]
    list [dict keys $voltages] [dict get $voltages vb]
} -result {{e1 e2 q1 t vb xresistors.r1_1} 1.600000000000e-01}

test check-3.2 {an unparsed line in the node list fails} -body {
    ::pirefsizer::check::nodes [check_case nodes_garbled.log]
} -returnCodes error -match glob -result {peak bench log *nodes_garbled.log: unparsed line "Warning: singular matrix"}

test check-3.3 {a node list that does not close fails} -body {
    ::pirefsizer::check::nodes [check_case nodes_unclosed.log]
} -returnCodes error -match glob -result {peak bench log *nodes_unclosed.log: no node list}

test check-3.4 {a log without a node list fails} -body {
    ::pirefsizer::check::nodes [check_case nodes_absent.log]
} -returnCodes error -match glob -result {peak bench log *nodes_absent.log: no node list}

test check-3.5 {a node list of branch currents alone fails} -body {
    ::pirefsizer::check::nodes [check_case nodes_empty.log]
} -returnCodes error -match glob -result {peak bench log *nodes_empty.log: the node list is empty}

test check-3.6 {a missing log fails} -body {
    ::pirefsizer::check::nodes [check_case absent.log]
} -returnCodes error -match glob -result {peak bench log *absent.log: cannot read the file}

test check-3.7 {lowest and highest node, in both orders} -body {
    list [::pirefsizer::check::node_check {a 0.2 b 1.9 c 0.0} {0.0 2.0}] \
        [::pirefsizer::check::node_check {c 0.0 b 1.9 a 0.2} {0.0 2.0}]
} -result {{lowest {c 0.0} highest {b 1.9}} {lowest {c 0.0} highest {b 1.9}}}

test check-3.8 {a node just above 2 V fails} -body {
    ::pirefsizer::check::node_check {e1 0.6 t 2.000001} {0.0 2.0}
} -returnCodes error -result {peak bench: node t at 2 V, above 2 V}

test check-3.9 {a node just below 0 V fails} -body {
    ::pirefsizer::check::node_check {e1 -1e-6 t 0.7} {0.0 2.0}
} -returnCodes error -result {peak bench: node e1 at -1e-06 V, below 0 V}

test check-3.10 {a spurious solution at 242 V fails} -body {
    ::pirefsizer::check::node_check {e1 242.5252 t 242.5487} {0.0 2.0}
} -returnCodes error -result {peak bench: node t at 242.549 V, above 2 V}

test check-3.11 {a garbled node voltage fails} -body {
    ::pirefsizer::check::node_check {e1 0.6 t nan} {0.0 2.0}
} -returnCodes error -result {peak bench: node t is "nan", not a number}

test check-3.12 {no node voltages fail} -body {
    ::pirefsizer::check::node_check {} {0.0 2.0}
} -returnCodes error -result {peak bench: no node voltages}

# LOOP OFFSET
test check-4.1 {the largest offset, in both orders} -body {
    list [::pirefsizer::check::offset_check {1e-8 -3e-8 2e-8} 1e-6] \
        [::pirefsizer::check::offset_check {2e-8 -3e-8 1e-8} 1e-6]
} -result {-3e-8 -3e-8}

test check-4.2 {an offset just past the limit fails, either sign} -body {
    list [check_error {::pirefsizer::check::offset_check {1e-8 1.01e-6} 1e-6}] \
        [check_error {::pirefsizer::check::offset_check {-1.01e-6 1e-8} 1e-6}] \
        [check_error {::pirefsizer::check::offset_check {0.99e-6 -0.99e-6} 1e-6}]
} -result [list "peak bench: V(T) - V(E2) is 1.01e-06 V, beyond 1e-06 V, so the sink does not hold the loop" \
    "peak bench: V(T) - V(E2) is -1.01e-06 V, beyond 1e-06 V, so the sink does not hold the loop" \
    accepted]

test check-4.3 {a garbled or missing offset fails} -body {
    list [check_error {::pirefsizer::check::offset_check {1e-8 x} 1e-6}] \
        [check_error {::pirefsizer::check::offset_check {} 1e-6}]
} -result {{peak bench: the offset "x" is not a number} {peak bench: no offsets}}

# FIGURES
test check-5.1 {dips and peak of an exact x*e^(-x) law} -body {
    set currents [lmap scale {0.95 1.00 1.05} {expr {$scale * exp(-$scale) * 1e-7}}]
    set figures [::pirefsizer::check::peak_figures $currents]
    list [lmap dip [dict get $figures dips] {format %.7f $dip}] \
        [lmap dip [dict get $figures hands] {format %.7f $dip}] \
        [format %.4f [dict get $figures peak]]
} -result {{0.0012925 0.0012091} {0.0012925 0.0012091} 1.0008}

test check-5.2 {the peak moves toward the higher end, in both orders} -body {
    set up [::pirefsizer::check::peak_figures {3.70e-8 3.72e-8 3.71e-8}]
    set down [::pirefsizer::check::peak_figures {3.71e-8 3.72e-8 3.70e-8}]
    list [format %.4f [dict get $up peak]] [format %.4f [dict get $down peak]]
} -result {1.0083 0.9917}

test check-5.3 {no vertex when I1 is not highest in the middle} -body {
    dict get [::pirefsizer::check::peak_figures {3.70e-8 3.71e-8 3.72e-8}] peak
} -result {}

test check-5.4 {two values fail} -body {
    ::pirefsizer::check::peak_figures {3.70e-8 3.72e-8}
} -returnCodes error -result {peak bench: 2 values of I1, not 3}

test check-5.5 {a garbled value fails} -body {
    ::pirefsizer::check::peak_figures {3.70e-8 3.72e-8 3.7e-8nA}
} -returnCodes error -result {peak bench: I1 "3.7e-8nA" is not a number}

test check-5.6 {no current fails} -body {
    ::pirefsizer::check::peak_figures {3.70e-8 0 3.71e-8}
} -returnCodes error -result {peak bench: I1 is 0, not above zero}

# CHECK
test check-6.1 {the hand figures pass} -body {
    set verdict [::pirefsizer::check::peak_check [check_dips 1.0 1.0]]
    list [lmap ratio [dict get $verdict ratios] {format %.3f $ratio}] \
        [format %.3f [dict get $verdict sum]]
} -result {{1.000 1.000} 1.000}

test check-6.2 {the bench's figures at tt pass} -body {
    set verdict [::pirefsizer::check::peak_check [check_dips 1.715 0.233]]
    format %.3f [dict get $verdict sum]
} -result 0.999

test check-6.3 {a dip at 0.95 just past the tolerance fails, either side} -body {
    list [check_error {::pirefsizer::check::peak_check [check_dips 1.91 0.11]}] \
        [check_error {::pirefsizer::check::peak_check [check_dips 0.09 1.91]}]
} -result {{peak bench: the dip at 0.95 is 0.002469, 1.91 times the hand figure 0.001292, outside 90 %} {peak bench: the dip at 0.95 is 0.0001163, 0.09 times the hand figure 0.001292, outside 90 %}}

test check-6.4 {a dip at 1.05 just past the tolerance fails, either side} -body {
    list [check_error {::pirefsizer::check::peak_check [check_dips 1.89 0.09]}] \
        [check_error {::pirefsizer::check::peak_check [check_dips 0.11 1.91]}]
} -result {{peak bench: the dip at 1.05 is 0.0001088, 0.09 times the hand figure 0.001209, outside 90 %} {peak bench: the dip at 1.05 is 0.002309, 1.91 times the hand figure 0.001209, outside 90 %}}

test check-6.5 {dips just inside the tolerance pass} -body {
    list [lmap ratio [dict get [::pirefsizer::check::peak_check [check_dips 1.89 0.11]] ratios] {format %.2f $ratio}] \
        [lmap ratio [dict get [::pirefsizer::check::peak_check [check_dips 0.11 1.89]] ratios] {format %.2f $ratio}]
} -result {{1.89 0.11} {0.11 1.89}}

test check-6.6 {a dip twice the hand figure fails at either end} -body {
    list [check_error {::pirefsizer::check::peak_check [check_dips 2.0 1.0]}] \
        [check_error {::pirefsizer::check::peak_check [check_dips 1.0 2.0]}]
} -result {{peak bench: the dip at 0.95 is 0.002585, 2.00 times the hand figure 0.001292, outside 90 %} {peak bench: the dip at 1.05 is 0.002418, 2.00 times the hand figure 0.001209, outside 90 %}}

test check-6.7 {a dip of the wrong sign fails at either end, in both orders} -body {
    list [check_error {::pirefsizer::check::peak_check [check_dips -1.0 1.0]}] \
        [check_error {::pirefsizer::check::peak_check [check_dips 1.0 -1.0]}] \
        [check_error {::pirefsizer::check::peak_check [check_dips -1.0 -1.0]}]
} -result {{peak bench: I1 at 0.95 is 0.00129 above I1 at 1.00, so the peak is not inside 0.95 to 1.05} {peak bench: I1 at 1.05 is 0.00121 above I1 at 1.00, so the peak is not inside 0.95 to 1.05} {peak bench: I1 at 0.95 is 0.00129 above I1 at 1.00, so the peak is not inside 0.95 to 1.05}}

test check-6.8 {no dip at one end fails} -body {
    ::pirefsizer::check::peak_check [check_dips 1.0 0.0]
} -returnCodes error -result {peak bench: I1 at 1.05 is -0 above I1 at 1.00, so the peak is not inside 0.95 to 1.05}

test check-6.9 {a sum of dips just past 5 % fails, either side} -body {
    list [check_error {::pirefsizer::check::peak_check [check_dips 1.06 1.06]}] \
        [check_error {::pirefsizer::check::peak_check [check_dips 0.94 0.94]}] \
        [format %.2f [dict get [::pirefsizer::check::peak_check [check_dips 1.04 1.04]] sum]] \
        [format %.2f [dict get [::pirefsizer::check::peak_check [check_dips 0.96 0.96]] sum]]
} -result {{peak bench: the dips add up to 0.002652, 1.060 times the hand figures' 0.002502, outside 5 %} {peak bench: the dips add up to 0.002351, 0.940 times the hand figures' 0.002502, outside 5 %} 1.04 0.96}

test check-6.10 {missing or garbled figures fail} -body {
    list [check_error {::pirefsizer::check::peak_check {hands {0.0012925 0.0012091}}}] \
        [check_error {::pirefsizer::check::peak_check {dips {0.002} hands {0.0012925 0.0012091}}}] \
        [check_error {::pirefsizer::check::peak_check {dips {0.002 nan} hands {0.0012925 0.0012091}}}]
} -result {{peak bench: the figures hold no pair of dips} {peak bench: the figures hold no pair of dips} {peak bench: "nan" in the dips is not a number}}

test check-6.11 {the bench without its netlists fails} -body {
    set folder [check_scratch peak_spec]
    file mkdir [file join $folder build nocells]
    set channel [open [file join $folder build nocells sizing.tcl] w]
    puts $channel "design {} r1 {drawn 517368.0} gain {} trim {} sink {} core {} r_array {} trim_cell {}"
    close $channel
    set here [pwd]
    cd $folder
    try {
        ::pirefsizer::check::peak {block nocells kit sky130A}
    } finally {
        cd $here
        file delete -force $folder
    }
} -returnCodes error -match glob -result {peak bench: no */build/nocells/pnp_array.spice, run pirefsizer emit first}

# BENCH RUN
# The drawn-style cells of tests/cases/check through ngspice at tt and 27 C.
test check-7.1 {the peak bench on Q2 of 4 units, Q1 of 8 and a 517 kohm R1} -body {
    set folder [check_scratch peak]
    set models [::pirefsizer::study::models [::pirefsizer::spec::library sky130A] tt nom nom 0]
    set jobs [dict create]
    foreach scale $::pirefsizer::check::scales {
        set job [::pirefsizer::check::peak_deck $check_sizing $models \
            [check_case pnp_base.spice] [check_case r_array.spice] $scale]
        dict set job folder [file join $folder $scale]
        dict set jobs $scale $job
    }
    set results [::pirefsizer::run::batch $jobs]
    set currents {}
    set offsets {}
    foreach scale $::pirefsizer::check::scales {
        set voltages [::pirefsizer::check::nodes [file join $folder $scale run.log]]
        ::pirefsizer::check::node_check $voltages $::pirefsizer::check::node_range
        lappend currents [dict get $results $scale i1]
        lappend offsets [dict get $results $scale offset]
    }
    ::pirefsizer::check::offset_check $offsets $::pirefsizer::check::offset_limit
    set figures [::pirefsizer::check::peak_figures $currents]
    set verdict [::pirefsizer::check::peak_check $figures]
    file delete -force $folder
    list [expr {[dict get $figures peak] > 1.0 && [dict get $figures peak] < 1.05}] \
        [expr {abs([dict get $verdict sum] - 1.0) < 0.01}]
} -result {1 1}


# MIRROR RATIO
proc mirror_case {name edit} {
    set source [file join $::check_mirror_cases mirror_vref.spice]
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $base pirefsizer-[pid]-mirror-$name.spice]
    set channel [open $path w]
    puts -nonewline $channel [string map $edit $text]
    close $channel
    return $path
}

proc mirror_error {name edit} {
    set path [mirror_case $name $edit]
    set pnp [file join $::check_mirror_cases mirror_pnp.spice]
    catch {::pirefsizer::check::mirror $path $pnp 0.002} message
    file delete $path
    return $message
}

set check_mirror_cases [file join [file dirname [file normalize [info script]]] cases check]

test check-9.1 {9 against 17 with 2 against 4 is 0.73529, 0.063 % below 2/e} -body {
    set result [::pirefsizer::check::mirror [file join $check_mirror_cases mirror_vref.spice] \
        [file join $check_mirror_cases mirror_pnp.spice] 0.002]
    list [format %.5f [dict get $result drawn]] [format %.5f [dict get $result target]] \
        [format %.5f [dict get $result error]] [dict get $result units]
} -result {0.73529 0.73576 -0.00063 {MP1 4 MPB 2 MNS 9 MNR 17 Q1 8 Q2 4}}

test check-9.2 {one sink unit missing moves I1/I2 past 0.2 %} -body {
    mirror_error missing {"XMNS_9 " "* XMNS_9 "}
} -result {mirror ratio: I1/I2 drawn 0.76471 is +3.934 % from K/e = 0.73576, outside 0.2 %}

test check-9.8 {the drawn ratio passes a tolerance just above its error and fails one just below} -body {
    set top [file join $check_mirror_cases mirror_vref.spice]
    set pnp [file join $check_mirror_cases mirror_pnp.spice]
    list [format %.5f [dict get [::pirefsizer::check::mirror $top $pnp 0.00064] error]] \
        [catch {::pirefsizer::check::mirror $top $pnp 0.00062}]
} -result {-0.00063 1}

test check-9.3 {a bias unit wider than the leg fails, in either group} -body {
    list [mirror_error bias {"XMPB_1 NB PG SB VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40" "XMPB_1 NB PG SB VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=41"}] \
        [mirror_error leg {"XMP1_4 T PG S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40" "XMP1_4 T PG S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=41"}]
} -result {{mirror ratio: XMPB_2 is W/L 40/5, not 41/5 as the rest of MPB} {mirror ratio: XMP1_4 is W/L 41/5, not 40/5 as the rest of MP1}}

test check-9.4 {a sink unit longer than the reference's fails} -body {
    mirror_error sink {"XMNS_1 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=16" "XMNS_1 E1 NB SN VSS sky130_fd_pr__nfet_g5v0d10v5 L=17"}
} -result {mirror ratio: XMNS_2 is W/L 3/16, not 3/17 as the rest of MNS}

test check-9.5 {a group with no unit fails} -body {
    mirror_error none {XMNR_ YMNR_}
} -result {mirror ratio: no unit of MNR in the netlist}

test check-9.6 {a netlist without the core subcircuit fails} -body {
    mirror_error renamed {".subckt core" ".subckt kern"}
} -result {netlist */pirefsizer-*-mirror-renamed.spice: no subcircuit core} -match glob

test check-9.7 {a unit without W fails} -body {
    mirror_error no_width {"XMNR_3 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16 W=3" "XMNR_3 NB NB SR VSS sky130_fd_pr__nfet_g5v0d10v5 L=16"}
} -result {mirror ratio: XMNR_3 has no W}

# I2*R1 IN THE CLOSED LOOP
test check-10.1 {I2*R1/VT from the voltage across R1} -body {
    set vt [::pirefsizer::characterise::thermal_voltage 27]
    format %.4f [::pirefsizer::check::loop_ratio [dict create t [expr {0.7 + 1.01 * $vt}] e1 0.7] 27]
} -result 1.0100

test check-10.2 {a missing node fails} -body {
    ::pirefsizer::check::loop_ratio {t 0.73} 27
} -returnCodes error -result {I2*R1 check: no number for V(E1)}

test check-10.3 {the worst corner is found in either order} -body {
    list [::pirefsizer::check::loop_check {tt 1.010 ss_cold 1.025 ff_hot 0.990} 0.03] \
        [::pirefsizer::check::loop_check {ff_hot 0.990 ss_cold 1.025 tt 1.010} 0.03]
} -result {{ss_cold 1.025} {ss_cold 1.025}}

test check-10.4 {just past 3 % above fails} -body {
    ::pirefsizer::check::loop_check {tt 1.010 fs_cold 1.0301} 0.03
} -returnCodes error -result {I2*R1 check: I2*R1/VT is 1.0301 at fs_cold, outside 1 +- 0.03}

test check-10.5 {just past 3 % below fails} -body {
    ::pirefsizer::check::loop_check {tt 1.010 sf_cold 0.9699} 0.03
} -returnCodes error -result {I2*R1 check: I2*R1/VT is 0.9699 at sf_cold, outside 1 +- 0.03}

test check-10.6 {just inside on both sides passes} -body {
    ::pirefsizer::check::loop_check {ss_cold 1.0299 ff_hot 0.9701} 0.03
} -result {ss_cold 1.0299}

test check-10.7 {a garbled figure and no corner fail} -body {
    list [catch {::pirefsizer::check::loop_check {tt nan} 0.03} message] $message \
        [catch {::pirefsizer::check::loop_check {} 0.03} message] $message
} -result {1 {I2*R1 check: tt gives "nan", not a number} 1 {I2*R1 check: no corner}}

# START-UP FROM ZERO
proc started_case {args} {
    set values [dict merge {vout 1.2150 vlate 1.2150 t 0.7330 e2 0.7332} $args]
    return [::pirefsizer::check::started $values 1.2153]
}

test check-11.1 {a running core has started} -body {
    started_case
} -result {}

test check-11.2 {the zero state: E2 down, Vref far from the running value} -body {
    started_case vout 0.0012 vlate 0.0012 t 0.0001 e2 0.0001
} -result {{E2 is at 0.000 V} {Vref is 0.0012 V against 1.2153 V running}}

test check-11.3 {V(T) - V(E2) just past 20 mV fails, in either sign} -body {
    list [started_case t 0.7533] [started_case t 0.7131]
} -result {{{V(T) - V(E2) is 20.1 mV}} {{V(T) - V(E2) is -20.1 mV}}}

test check-11.4 {Vref just past 2 % of the running value fails, above or below} -body {
    list [started_case vout 1.2397 vlate 1.2397] [started_case vout 1.1908 vlate 1.1908] \
        [started_case vout 1.2395 vlate 1.2395]
} -result {{{Vref is 1.2397 V against 1.2153 V running}} {{Vref is 1.1908 V against 1.2153 V running}} {}}

# 0.05 % of 1.2153 V is 0.608 mV
test check-11.5 {Vref still moving by just past 0.05 % in the last 100 us fails} -body {
    list [started_case vlate 1.2143] [started_case vlate 1.2144]
} -result {{{Vref still moves 0.70 mV in the last 100 us}} {}}

test check-11.6 {E2 just below 0.3 V fails} -body {
    started_case e2 0.2999 t 0.2999
} -result {{E2 is at 0.300 V}}

test check-11.7 {a missing value or a garbled reference fails} -body {
    list [catch {::pirefsizer::check::started {vout 1.2 vlate 1.2 t 0.7} 1.2} message] $message \
        [catch {::pirefsizer::check::started {vout 1.2 vlate 1.2 t 0.7 e2 0.7} nan} message] $message
} -result {1 {start-up check: no number for e2} 1 {start-up check: the reference Vref is "nan"}}

cleanupTests
