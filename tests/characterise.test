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

set characterise_kit [file join $characterise_cases kit sky130.lib.spice]

proc characterise_small {} {
    ::pirefsizer::characterise::load [file join $::characterise_cases small.tcl]
}

# small.tcl with one exact piece of text replaced, loaded from a scratch copy
proc characterise_variant {name from to} {
    set text [::pirefsizer::contents [file join $::characterise_cases small.tcl] devices]
    set first [string first $from $text]
    if {$first < 0 || [string first $from $text [expr {$first + 1}]] >= 0} {
        return "case error: \"$from\" is not in small.tcl exactly once"
    }
    set dir [characterise_scratch variant]
    set path [file join $dir $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    set failed [catch {::pirefsizer::characterise::load $path} message]
    file delete -force $dir
    if {!$failed} {
        return "loaded without error"
    }
    return [string map [list $path PATH] $message]
}

proc characterise_card {corner {library ""}} {
    if {$library eq ""} {
        set library $::characterise_kit
    }
    if {[catch {::pirefsizer::characterise::card_read $library $corner} card]} {
        return [string map [list [file dirname $library] KIT] $card]
    }
    return [list [format %.1f [dict get $card sheet]] [format %.4e [dict get $card tc1]] \
        [format %.2e [dict get $card tc2]] [format %g [dict get $card tnom]]]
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
    set same {}
    foreach keys {
        {res ohms tt 1.41} {res slope tt 0.35} {res law tt 1.41} {res tc_check tt}
        {res card tt} {res sheet tt} {mos nfet vgs tt} {mos pfet vgs tt} {mos scale pfet}
        {switch ron tt 3.3} {switch channels} {switch hand_check}
    } {
        lappend same [string equal [join [dict get $again {*}$keys] |] [join [dict get $data {*}$keys] |]]
    }
    list [string equal [dict get $again pnp veb] [dict get $data pnp veb]] \
        [::pirefsizer::characterise::same_key [dict get $again key] [dict get $data key]] \
        [string match "# Generated by pirefsizer characterise from specs/vref.spec with */sky130A/libs.tech/combined/sky130.lib.spice" $header] \
        $same
} -cleanup {
    file delete -force $dir
} -result {1 1 1 {1 1 1 1 1 1 1 1 1 1 1 1}}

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
} -match glob -output "characterise: res_xhigh_po body TC1 disagrees with the card at 27 C (ppm/K): tt fitted -0.001 against -2471, off by 2471\ncharacterise: */build/vref/devices.tcl is current, runs skipped\n" -result {1 0}

test characterise-3.13 {the figures printed from a devices file} -body {
    set data [characterise_small]
    ::pirefsizer::characterise::report $data [::pirefsizer::characterise::checks $data 2]
} -output {characterise: res_xhigh_po tt sheet 2000.0 ohm, width loss 0.0560 um, head 68.02 ohm at 1.41 um, 0.35 um at 7376.0 ohm/um, TC1 -1.20e-09 /K, TC2 +0.00e+00 /K2 at 27 C
characterise: res_xhigh_po 1.41 x 100 um at tt 27 C 147758.6 ohm, 147759.2 ohm by hand
characterise: res_xhigh_po body TC1 disagrees with the card at 27 C (ppm/K): tt fitted -0.001 against -2471, off by 2471
characterise: nfet VGS 0.8309 V, pfet VSG 0.9139 V at 50 nA tt 27 C, n 2.18 and 1.85 from 1 to 10 nA
characterise: switch Ron 225.0 ohm at 3.3 V gate, 0.3 V channel, tt 27 C, 296.6 ohm by hand
}

test characterise-3.14 {stored tables that fail a hand check stop the checks} -body {
    set messages {}
    foreach {keys value} {
        {res slope tt 1.41} {1480 2954.2 1470}
        {mos nfet vgs tt} {{0.74 0.84 0.95 1.52 1.78} {0.74 0.61 0.87 1.57 1.91} {0.50 0.64 0.80 1.62 2.02}}
        {switch ron tt 3.3} {{180 200 260} {450 260 330} {270 310 400}}
    } {
        set data [characterise_small]
        dict set data {*}$keys $value
        set ::pirefsizer::characterise::devices $data
        catch {::pirefsizer::characterise::checks $data 2} message
        lappend messages $message
    }
    set messages
} -match glob -result {{hand check: res_xhigh_po 1.41 x 100 um reads 295468.6 ohm *} {hand check: nfet gate voltage rises -130.0 mV *} {hand check: switch Ron 450.0 ohm *}}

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

# NGSPICE, RESISTOR, MOS AND SWITCH BENCHES
set characterise_benches {}

test characterise-4.2 {the resistor bench at tt gives the card's sheet and 1.41 x 100 um value, and no body TC in this ngspice} -setup {
    set dir [characterise_scratch benches]
} -body {
    set library [::pirefsizer::characterise::library [characterise_spec]]
    set temperatures {-40 27 85}
    set jobs [dict create \
        res [::pirefsizer::characterise::resistor_job [file join $dir res] $library tt $temperatures] \
        mos [::pirefsizer::characterise::mos_job [file join $dir mos] $library tt \
            $::pirefsizer::characterise::currents {27}] \
        switch [::pirefsizer::characterise::switch_job [file join $dir switch] $library tt {27}]]
    set ::characterise_benches [::pirefsizer::run::batch $jobs]
    dict set ::characterise_benches decks [dict map {name job} $jobs {dict get $job deck}]

    set ohms [::pirefsizer::characterise::resistor_result [dict get $::characterise_benches res] $temperatures]
    set lengths $::pirefsizer::characterise::lengths
    set fits [::pirefsizer::characterise::resistor_fits tt $ohms $lengths $temperatures]
    set summary [::pirefsizer::characterise::resistor_summary tt $temperatures \
        [dict get $fits slope] [dict get $fits end]]
    set slope [lindex [dict get $fits slope 1.41] 1]
    set end [lindex [dict get $fits end 1.41] 1]
    set check [::pirefsizer::characterise::resistor_check [expr {$slope * 100 + $end}]]
    set deck [dict get $jobs res deck]
    list [expr {abs([dict get $summary sheet sheet] - 2000) < 0.5}] \
        [expr {abs([dict get $summary sheet width_loss] - 0.056) < 1e-4}] \
        [expr {abs([dict get $check excess]) < 1e-5}] \
        [expr {abs([dict get $summary law 1.41 tc1]) < 1e-6}] \
        [regexp -all {XR\d+ r\d+ 0 0 sky130_fd_pr__res_xhigh_po w=} $deck] \
        [regexp -nocase {\sm\s*=} $deck]
} -cleanup {
    file delete -force $dir
} -result {1 1 1 1 16 0}

proc characterise_bench {name} {
    if {![dict exists $::characterise_benches $name]} {
        error "no $name bench results (characterise-4.2 did not run its benches)"
    }
    return [dict get $::characterise_benches $name]
}

test characterise-4.3 {the MOS bench at tt and 27 C: scale, weak-inversion slopes and VGS at 50 nA} -body {
    set currents $::pirefsizer::characterise::currents
    set figures [::pirefsizer::characterise::mos_result [characterise_bench mos] $currents {27}]
    ::pirefsizer::characterise::scale_check [dict get $figures scale]
    set nfet [lindex [dict get $figures nfet] 0]
    set pfet [lindex [dict get $figures pfet] 0]
    set low [lsearch -real $currents 1e-9]
    set high [lsearch -real $currents 1e-8]
    set middle [lsearch -real $currents 5e-8]
    set n [dict get [::pirefsizer::characterise::weak_check nfet [lindex $nfet $low] [lindex $nfet $high]] n]
    set p [dict get [::pirefsizer::characterise::weak_check pfet [lindex $pfet $low] [lindex $pfet $high]] n]
    set deck [dict get [characterise_bench decks] mos]
    list [expr {$n > 2.0 && $n < 2.3}] [expr {$p > 1.7 && $p < 2.0}] \
        [expr {[lindex $nfet $middle] > 0.75 && [lindex $nfet $middle] < 0.9}] \
        [expr {[lindex $pfet $middle] > 0.85 && [lindex $pfet $middle] < 1.0}] \
        [regexp -all {XN\d+ n(\d+) n\1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=3 L=16 nf=1} $deck] \
        [regexp -all {XP\d+ p(\d+) p\1 supply supply sky130_fd_pr__pfet_g5v0d10v5 W=40 L=5 nf=1} $deck] \
        [regexp -nocase {\sm\s*=} $deck]
} -result {1 1 1 1 13 13 0}

test characterise-4.4 {the switch bench at tt and 27 C passes the Ron hand check} -body {
    set currents $::pirefsizer::characterise::currents
    set nfet [lindex [dict get [::pirefsizer::characterise::mos_result \
        [characterise_bench mos] $currents {27}] nfet] 0]
    set ron [::pirefsizer::characterise::switch_result tt [characterise_bench switch] {27}]
    set row [lindex [dict get $ron 3.3] 0]
    set kprime [::pirefsizer::characterise::square_law \
        5e-6 [lindex $nfet [lsearch -real $currents 5e-6]] \
        1e-5 [lindex $nfet [lsearch -real $currents 1e-5]] 3 16]
    set check [::pirefsizer::characterise::ron_check [lindex $row 0] 3.0 \
        [lindex $nfet [lsearch -real $currents 1e-7]] $kprime]
    set deck [dict get [characterise_bench decks] switch]
    list [expr {[dict get $check factor] > 0.7 && [dict get $check factor] < 0.9}] [llength $row] \
        [expr {[lindex [dict get $ron 1.8] 0 0] > [lindex $row 0]}] \
        [regexp -all {XS_(\d+_\d+) d_\1 gate\d s_\1 s_\1 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 nf=1} $deck]
} -result {1 21 1 42}

# RESISTOR FITS
test characterise-5.1 {a line over length gives the slope and end ohms back} -body {
    set fit [::pirefsizer::characterise::line_fit {10 40 160} \
        [list [expr {1477.1 * 10 + 48.6}] [expr {1477.1 * 40 + 48.6}] [expr {1477.1 * 160 + 48.6}]]]
    list [format %.4f [dict get $fit slope]] [format %.4f [dict get $fit intercept]] \
        [expr {[dict get $fit residual] < 1e-12}]
} -result {1477.1000 48.6000 1}

test characterise-5.2 {a line fit refuses unequal lists, one point, one abscissa and text} -body {
    set messages {}
    foreach {xs ys} {{1 2} {3} {1} {3} {5 5 5} {1 2 3} {1 2 x} {1 2 3} {1 2} {0 0}} {
        catch {::pirefsizer::characterise::line_fit $xs $ys} message
        lappend messages $message
    }
    set messages
} -result {{fit: 2 abscissas for 1 values} {fit: a line needs two points, not 1} {fit: every abscissa is 5.0} {fit: abscissas holds "x", not a number} {fit: every value is zero}}

test characterise-5.3 {a quadratic is found exactly} -body {
    set ys {}
    foreach x {-2 -1 0 1 2} {
        lappend ys [expr {2.0 - 3.0 * $x + 0.5 * $x ** 2}]
    }
    set fit [::pirefsizer::characterise::quadratic_fit {-2 -1 0 1 2} $ys]
    list [format %.6f [dict get $fit a]] [format %.6f [dict get $fit b]] [format %.6f [dict get $fit c]]
} -result {2.000000 -3.000000 0.500000}

# Hand law: the card's tt body law written about 27 C.
test characterise-5.4 {the law fit gives TC1 and TC2 about 27 C back} -body {
    set temperatures {-40 -20 0 27 50 85}
    set values {}
    foreach temperature $temperatures {
        set offset [expr {$temperature - 27}]
        lappend values [expr {1000.0 * (1 - 2.47e-3 * $offset + 2.7e-6 * $offset ** 2)}]
    }
    set law [::pirefsizer::characterise::law_fit $temperatures $values 27]
    list [format %.4f [dict get $law r27]] [format %.4e [dict get $law tc1]] \
        [format %.4e [dict get $law tc2]] [dict get $law tnom]
} -result {1000.0000 -2.4700e-03 2.7000e-06 27}

test characterise-5.5 {a law fit on two temperatures or a negative value fails} -body {
    set messages {}
    catch {::pirefsizer::characterise::law_fit {-40 85} {1 2} 27} message
    lappend messages $message
    catch {::pirefsizer::characterise::law_fit {-40 27 85} {-1 -1 -1} 27} message
    lappend messages $message
} -result {{fit: a quadratic needs three points, not 2} {fit: the value at 27 C is -1.0, not positive}}

test characterise-5.6 {the sheet fit gives the card's sheet and width loss back} -body {
    set widths {0.69 1.41 2.85}
    set slopes {}
    foreach width $widths {
        lappend slopes [expr {2000.0 / ($width - 0.056)}]
    }
    set fit [::pirefsizer::characterise::sheet_fit $widths $slopes]
    list [format %.3f [dict get $fit sheet]] [format %.5f [dict get $fit width_loss]]
} -result {2000.000 0.05600}

test characterise-5.7 {a sheet fit with a negative slope or slopes rising with width fails} -body {
    set messages {}
    catch {::pirefsizer::characterise::sheet_fit {0.69 1.41} {3154 -1477}} message
    lappend messages $message
    catch {::pirefsizer::characterise::sheet_fit {0.69 1.41} {1477 3154}} message
    lappend messages $message
} -result {{fit: slope -1477 is not positive} {fit: 1/slope does not rise with width}}

# Card resistors: rbody0 = 2000*leff/(weff - 0.0672*max(0.69 - w, 0)),
# rhead0 = 188.2/(weff - 0.0672*max(0.69 - w, 0) + 1.41), no TC.
proc characterise_card_ohms {widths lengths temperatures} {
    set ohms [dict create]
    foreach width $widths {
        set narrow [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
        set table {}
        foreach temperature $temperatures {
            set row {}
            foreach length $lengths {
                lappend row [expr {2000.0 * ($length - 0.0592) / $narrow + 2 * 188.2 / ($narrow + 1.41)}]
            }
            lappend table $row
        }
        dict set ohms $width $table
    }
    return $ohms
}

test characterise-5.8 {card resistors give the card's sheet, width loss, heads and narrow width back} -body {
    set temperatures {-40 27 85}
    set ohms [characterise_card_ohms {0.35 0.69 1.41 2.85} {10 40 160 640} $temperatures]
    set fits [::pirefsizer::characterise::resistor_fits tt $ohms {10 40 160 640} $temperatures]
    set summary [::pirefsizer::characterise::resistor_summary tt $temperatures \
        [dict get $fits slope] [dict get $fits end]]
    set law [dict get $summary law 1.41]
    list [dict get $summary sheet sheet] [dict get $summary sheet width_loss] \
        [dict get $summary sheet narrow_width] [dict get $summary head 1.41] \
        [dict get $summary head 0.35] [format %.4f [dict get $law r27]] \
        [expr {abs([dict get $law tc1]) < 1e-9}] [dict keys $law]
} -result {2000.00 0.05600 0.27115 68.090 111.947 1477.1049 1 {r27 end27 tc1 tc2 tnom}}

test characterise-5.9 {a resistance off its line over length fails} -body {
    set ohms [characterise_card_ohms {1.41} {10 40 160} {27 85}]
    dict set ohms 1.41 [list [lindex [dict get $ohms 1.41] 0] {14819.6 60000.0 236384.6}]
    ::pirefsizer::characterise::resistor_fits tt $ohms {10 40 160} {27 85}
} -returnCodes error -match glob -result {characterise: res tt 1.41 um at 85 C over length misses its fit by *, beyond 1e-04}

test characterise-5.10 {a summary without a 27 C row or with one wide width fails} -body {
    set messages {}
    set ohms [characterise_card_ohms {0.35 1.41} {10 160} {-40 0 85}]
    set fits [::pirefsizer::characterise::resistor_fits tt $ohms {10 160} {-40 0 85}]
    catch {::pirefsizer::characterise::resistor_summary tt {-40 0 85} \
        [dict get $fits slope] [dict get $fits end]} message
    lappend messages $message
    set ohms [characterise_card_ohms {0.35 1.41} {10 160} {-40 27 85}]
    set fits [::pirefsizer::characterise::resistor_fits tt $ohms {10 160} {-40 27 85}]
    catch {::pirefsizer::characterise::resistor_summary tt {-40 27 85} \
        [dict get $fits slope] [dict get $fits end]} message
    lappend messages $message
} -result {{characterise: res tt has no 27 C row} {characterise: res tt has 1 widths of 0.69 um or more, the sheet fit needs two}}

test characterise-5.11 {a fit residual just past the limit fails, just inside passes} -body {
    set limit $::pirefsizer::characterise::fit_limit
    ::pirefsizer::characterise::limit_fit inside [dict create residual [expr {$limit * 0.999}]]
    ::pirefsizer::characterise::limit_fit past [dict create residual [expr {$limit * 1.001}]]
} -returnCodes error -result {characterise: past misses its fit by 1.00e-04, beyond 1e-04}

# RESISTOR HAND CHECK
# Hand calculation: 2000*(100 - 0.0592)/(1.41 - 0.056) + 2*188.2/(1.354 + 1.41)
set characterise_ohms [expr {2000.0 * 99.9408 / 1.354 + 2 * 188.2 / 2.764}]

test characterise-6.1 {the simulated 1.41 x 100 um resistor passes} -body {
    set check [::pirefsizer::characterise::resistor_check 147759.1]
    list [dict get $check expected] [format %.2f $characterise_ohms]
} -result {147759.22 147759.22}

test characterise-6.2 {just inside the tolerance on both sides passes} -body {
    set tolerance $::pirefsizer::characterise::resistor_tolerance
    foreach sign {1 -1} {
        ::pirefsizer::characterise::resistor_check \
            [expr {$characterise_ohms * (1 + $sign * ($tolerance - 1e-6))}]
    }
    set tolerance
} -result 5e-4

test characterise-6.3 {just past the tolerance on either side fails} -body {
    set tolerance $::pirefsizer::characterise::resistor_tolerance
    set messages {}
    foreach sign {1 -1} {
        catch {::pirefsizer::characterise::resistor_check \
            [expr {$characterise_ohms * (1 + $sign * ($tolerance + 1e-6))}]} message
        lappend messages $message
    }
    set messages
} -result {{hand check: res_xhigh_po 1.41 x 100 um reads 147833.2 ohm at tt 27 C, +0.050 % from 147759.2 ohm by hand, outside 0.05 %} {hand check: res_xhigh_po 1.41 x 100 um reads 147685.2 ohm at tt 27 C, -0.050 % from 147759.2 ohm by hand, outside 0.05 %}}

test characterise-6.4 {a doubled, halved or swapped resistor and one without heads fail} -body {
    set failed 0
    # 100 wide and 1.41 long: 2000*(1.41 - 0.0592)/99.944 + 2*188.2/101.354
    set swapped [expr {2000.0 * 1.3508 / 99.944 + 2 * 188.2 / 101.354}]
    foreach ohms [list [expr {2 * $characterise_ohms}] [expr {$characterise_ohms / 2}] \
            $swapped [expr {$characterise_ohms - 2 * 188.2 / 2.764}]] {
        incr failed [catch {::pirefsizer::characterise::resistor_check $ohms}]
    }
    list $failed [format %.1f $swapped]
} -result {4 30.7}

test characterise-6.5 {a resistance that is not a number fails} -body {
    ::pirefsizer::characterise::resistor_check 147.8k
} -returnCodes error -result {hand check: resistance "147.8k" is not a number}

# TC CHECK
# Hand calculation: the tt card law moved from 25 to 27 C,
# tc1 = (-2.47e-3 + 2*2.7e-6*2)/(1 - 2.47e-3*2 + 2.7e-6*4) = -2.47138e-3 /K.
set characterise_card {tc1 -2.47e-3 tc2 2.7e-6 tnom 25}
set characterise_tc1 [expr {(-2.47e-3 + 2 * 2.7e-6 * 2) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4)}]

proc characterise_tc {tc1 {card {}}} {
    if {$card eq ""} {
        set card $::characterise_card
    }
    set check [::pirefsizer::characterise::tc_compare $card [dict create tc1 $tc1 tc2 0 tnom 27]]
    return [dict get $check verdict]
}

test characterise-7.1 {the card law moved to 27 C} -body {
    set moved [::pirefsizer::characterise::move_law $characterise_card 27]
    list [format %.5e [dict get $moved tc1]] [format %.5e $characterise_tc1] \
        [format %.4e [dict get $moved tc2]] [dict get $moved tnom]
} -result {-2.47138e-03 -2.47138e-03 2.7134e-06 27}

test characterise-7.2 {the same law agrees, and just inside the tolerance on both sides agrees} -body {
    set tolerance $::pirefsizer::characterise::tc_tolerance
    list [characterise_tc $characterise_tc1] \
        [characterise_tc [expr {$characterise_tc1 * (1 + $tolerance - 1e-4)}]] \
        [characterise_tc [expr {$characterise_tc1 * (1 - $tolerance + 1e-4)}]]
} -result {agree agree agree}

test characterise-7.3 {just past the tolerance on both sides disagrees} -body {
    set tolerance $::pirefsizer::characterise::tc_tolerance
    list [characterise_tc [expr {$characterise_tc1 * (1 + $tolerance + 1e-4)}]] \
        [characterise_tc [expr {$characterise_tc1 * (1 - $tolerance - 1e-4)}]]
} -result {disagree disagree}

test characterise-7.4 {a doubled or halved TC1, a swapped sign and no TC disagree} -body {
    list [characterise_tc [expr {2 * $characterise_tc1}]] \
        [characterise_tc [expr {$characterise_tc1 / 2}]] \
        [characterise_tc [expr {-$characterise_tc1}]] [characterise_tc 0]
} -result {disagree disagree disagree disagree}

test characterise-7.5 {the record holds both laws and the difference at 27 C} -body {
    ::pirefsizer::characterise::tc_compare $characterise_card {tc1 0 tc2 0 tnom 27}
} -result {card_tc1 -2.47e-3 card_tc2 2.7e-6 card_tnom 25 fitted_tc1 0 fitted_tc2 0 fitted_tnom 27 difference 2.4714e-03 verdict disagree tolerance 0.1}

test characterise-7.6 {a missing or garbled law fails} -body {
    set messages {}
    foreach {card fitted} [list $characterise_card {tc2 0 tnom 27} \
            {tc1 -2.47e-3 tc2 2.7e-6} {tc1 0 tc2 0 tnom 27} \
            {tc1 n/a tc2 2.7e-6 tnom 25} {tc1 0 tc2 0 tnom 27} \
            $characterise_card {tc1}] {
        catch {::pirefsizer::characterise::tc_compare $card $fitted} message
        lappend messages $message
    }
    set messages
} -result {{tc check: the fitted law has no tc1} {tc check: the card law has no tnom} {tc check: the card tc1 "n/a" is not a number} {tc check: the fitted law is not a dict}}

test characterise-7.7 {the printed line says which way and by how much} -body {
    set disagree [::pirefsizer::characterise::tc_compare $characterise_card {tc1 0 tc2 0 tnom 27}]
    set agree [::pirefsizer::characterise::tc_compare $characterise_card \
        [dict create tc1 $characterise_tc1 tc2 0 tnom 27]]
    list [::pirefsizer::characterise::tc_line [dict create tt $disagree]] \
        [::pirefsizer::characterise::tc_line [dict create tt $agree ll $disagree]]
} -result {{characterise: res_xhigh_po body TC1 disagrees with the card at 27 C (ppm/K): tt fitted +0.000 against -2471, off by 2471} {characterise: res_xhigh_po body TC1 partly agrees with the card at 27 C (ppm/K): tt fitted -2471.382 against -2471, off by 0, ll fitted +0.000 against -2471, off by 2471}}

# KIT CARD
test characterise-8.1 {the card law of the test kit at tt, ll and a doubled corner factor} -body {
    # tt: -1e-3 - 1e-6*1000, ll: sheet 900, hh: sheet 1000 + 2*100
    list [characterise_card tt] [characterise_card ll] [characterise_card hh]
} -result {{1000.0 -2.0000e-03 3.00e-06 25} {900.0 -1.9000e-03 3.00e-06 25} {1200.0 -2.2000e-03 3.00e-06 25}}

test characterise-8.2 {the card law of the installed kit} -body {
    # -1.47e-3 - 5e-7 * sheet, sheets 2000, 1700 and 2300
    set library [::pirefsizer::characterise::library [characterise_spec]]
    list [characterise_card tt $library] [characterise_card ll $library] [characterise_card hh $library]
} -result {{2000.0 -2.4700e-03 2.70e-06 25} {1700.0 -2.3200e-03 2.70e-06 25} {2300.0 -2.6200e-03 2.70e-06 25}}

foreach {number corner reason} {
    3 nocorner      {card KIT/sky130.lib.spice: no section nocorner}
    4 mc            {card KIT/continuous/parameters_res_nom.spice: cannot evaluate the variation term of sw_sky130_fd_pr__res_xhigh_po_rs}
    5 no_sheet      {card KIT/continuous/parameters_res_empty.spice: no sw_sky130_fd_pr__res_xhigh_po_rs}
    6 no_body       {card KIT/continuous/no_body/models_resistors.spice: no .model resbody in sky130_fd_pr__res_xhigh_po}
    7 garbled       {card KIT/continuous/garbled/models_resistors.spice: cannot evaluate "-1.0e-3-1e-6*sw_unknown_rs" (no value for sw_unknown_rs)}
    8 no_parameters {card KIT/sky130.lib.spice: section no_parameters includes 0 files like *parameters_res_*, not one}
    9 absent        {card KIT/continuous/parameters_res_absent.spice: cannot read the file}
    10 no_subckt    {card KIT/continuous/no_subckt/models_resistors.spice: no subckt sky130_fd_pr__res_xhigh_po}
} {
    test characterise-8.$number "a card that cannot be read fails: $corner" -body {
        characterise_card $corner
    } -result $reason
}

test characterise-8.11 {a missing kit library fails with its name} -body {
    characterise_card tt [file join $characterise_cases kit absent.lib.spice]
} -result {card KIT/absent.lib.spice: cannot read the file}

test characterise-8.12 {card values: arithmetic, names, and what is refused} -body {
    set parameters {corner_factor 1.0}
    set results [list [::pirefsizer::characterise::spice_value \
        "{2000.0+corner_factor*-300.0}" $parameters test]]
    foreach text {1.0k {{1/0}} {{1;exec ls}} {[exec ls]} {{2*Corner_Factor}}} {
        if {[catch {::pirefsizer::characterise::spice_value $text $parameters test} value]} {
            lappend results $value
        } else {
            lappend results $value
        }
    }
    set results
} -result {1700.0 {test: cannot evaluate "1.0k" (suffix after 1.0)} {test: cannot evaluate "1/0"} {test: cannot evaluate "1;exec ls"} {test: cannot evaluate "[exec ls]"} 2.0}

# MOS HAND CHECKS
# Hand calculation: VT at 300.15 K times ln 10 is 59.554 mV a decade.
test characterise-9.1 {the measured weak-inversion slopes pass} -body {
    list [dict get [::pirefsizer::characterise::weak_check nfet 0.606180 0.734957] n] \
        [dict get [::pirefsizer::characterise::weak_check pfet 0.719957 0.830215] n]
} -result {2.162 1.851}

test characterise-9.2 {just inside the band on both ends passes} -body {
    lassign $::pirefsizer::characterise::weak_band least most
    foreach factor [list [expr {$least + 1e-4}] [expr {$most - 1e-4}]] {
        ::pirefsizer::characterise::weak_check nfet 0.5 [expr {0.5 + $factor * $characterise_decade}]
    }
    list $least $most
} -result {1.2 2.4}

test characterise-9.3 {just past the band on both ends fails} -body {
    lassign $::pirefsizer::characterise::weak_band least most
    set messages {}
    foreach factor [list [expr {$least - 1e-4}] [expr {$most + 1e-4}]] {
        catch {::pirefsizer::characterise::weak_check nfet 0.5 \
            [expr {0.5 + $factor * $characterise_decade}]} message
        lappend messages $message
    }
    set messages
} -result {{hand check: nfet gate voltage rises 71.5 mV from 1 nA to 10 nA at tt 27 C, n = 1.20, outside 1.2 to 2.4} {hand check: nfet gate voltage rises 142.9 mV from 1 nA to 10 nA at tt 27 C, n = 2.40, outside 1.2 to 2.4}}

test characterise-9.4 {a halved, doubled or falling slope and text fail} -body {
    set failed 0
    foreach {low high} {0.606180 0.670569 0.606180 0.863734 0.734957 0.606180 0.6 0.7x} {
        incr failed [catch {::pirefsizer::characterise::weak_check nfet $low $high}]
    }
    set failed
} -result 4

# Hand calculation: 2*(sqrt(10u) - sqrt(5u))^2 * 16 / (3 * 0.334101^2)
test characterise-9.5 {k' from the square law of the unit} -body {
    format %.4e [::pirefsizer::characterise::square_law 5e-6 1.573776 1e-5 1.907877 3 16]
} -result 8.1977e-05

test characterise-9.6 {square-law points that do not rise together or are text fail} -body {
    set messages {}
    foreach points {{1e-5 1.57 5e-6 1.91} {5e-6 1.91 1e-5 1.57} {5e-6 1.57 1e-5 x}} {
        catch {::pirefsizer::characterise::square_law {*}$points 3 16} message
        lappend messages $message
    }
    set messages
} -result {{hand check: square law points (1e-5 A, 1.57 V) and (5e-6 A, 1.91 V) do not rise together} {hand check: square law points (5e-6 A, 1.91 V) and (1e-5 A, 1.57 V) do not rise together} {hand check: square law input "x" is not a number}}

# Hand calculation: 1/(8.19770e-5 * 10/0.5 * (3.0 - 0.872367)) = 286.67 ohm
test characterise-9.7 {the measured Ron at 3.3 V gate passes} -body {
    set check [::pirefsizer::characterise::ron_check 225.04 3.0 0.872367 8.19770e-5]
    list [dict get $check expected] [dict get $check factor]
} -result {286.67 0.7850}

test characterise-9.8 {just inside the band on both ends passes} -body {
    lassign $::pirefsizer::characterise::ron_band least most
    foreach factor [list [expr {$least + 1e-4}] [expr {$most - 1e-4}]] {
        ::pirefsizer::characterise::ron_check [expr {286.6698 * $factor}] 3.0 0.872367 8.19770e-5
    }
    list $least $most
} -result {0.6 1.4}

test characterise-9.9 {just past the band on both ends fails} -body {
    lassign $::pirefsizer::characterise::ron_band least most
    set messages {}
    foreach factor [list [expr {$least - 1e-4}] [expr {$most + 1e-4}]] {
        catch {::pirefsizer::characterise::ron_check [expr {286.6698 * $factor}] \
            3.0 0.872367 8.19770e-5} message
        lappend messages $message
    }
    set messages
} -result {{hand check: switch Ron 172.0 ohm at VGS 3.00 V, tt 27 C is 0.600 times 286.7 ohm by hand, outside 0.6 to 1.4} {hand check: switch Ron 401.4 ohm at VGS 3.00 V, tt 27 C is 1.400 times 286.7 ohm by hand, outside 0.6 to 1.4}}

test characterise-9.10 {a doubled or halved Ron, swapped W and L, and the 1.8 V gate row fail} -body {
    set failed 0
    # W/L taken as 0.5/10 reads 400 times higher; 1.8 V gate at 0.3 V channel reads 505 ohm
    foreach ron {450.08 112.52 90016 505.18} {
        incr failed [catch {::pirefsizer::characterise::ron_check $ron 3.0 0.872367 8.19770e-5}]
    }
    set failed
} -result 4

test characterise-9.11 {no hand Ron below threshold, and text fails} -body {
    set messages {}
    foreach arguments {{225 0.8 0.872367 8.2e-5} {225 3.0 0.872367 0} {225 3.0 Vth 8.2e-5}} {
        catch {::pirefsizer::characterise::ron_check {*}$arguments} message
        lappend messages $message
    }
    set messages
} -result {{hand check: no hand Ron at VGS 0.8 V, Vth 0.872367 V, k' 8.2e-5 A/V2} {hand check: no hand Ron at VGS 3.0 V, Vth 0.872367 V, k' 0 A/V2} {hand check: Ron input "Vth" is not a number}}

test characterise-9.12 {the simulator's geometry must be the drawn one in metres} -body {
    set good {nfet {W 3.000000e-06 L 1.600000e-05} pfet {W 4.000000e-05 L 5.000000e-06}}
    set messages [list [string equal [::pirefsizer::characterise::scale_check $good] $good]]
    foreach scale {
        {nfet {W 3 L 1.6e-05} pfet {W 4e-05 L 5e-06}}
        {nfet {W 3e-06 L 1.6e-05} pfet {W 4e-05 L 5e-05}}
        {nfet {W 3e-06 L 1.6e-05}}
    } {
        catch {::pirefsizer::characterise::scale_check $scale} message
        lappend messages $message
    }
    set messages
} -result {1 {characterise: nfet W=3 reads "3" m in the simulator, not 3e-06 m (the kit's scale is not 1e-6)} {characterise: pfet L=5 reads "5e-05" m in the simulator, not 5e-06 m (the kit's scale is not 1e-6)} {characterise: no pfet W read back from the simulator}}

# DEVICE LOOKUP
proc characterise_lookup {name args} {
    characterise_small
    if {[catch {::pirefsizer::characterise::$name {*}$args} value]} {
        return $value
    }
    return [format %.6g $value]
}

test characterise-10.1 {resistance: table points, a step in temperature and past the longest bench} -body {
    # 1477.1*100 + 48.6, 1480*100 + 50, midway, 7370*10 - 215, 1477.1*1000 + 48.6
    list [characterise_lookup resistance 1.41 100 tt 27] [characterise_lookup resistance 1.41 100 tt -40] \
        [characterise_lookup resistance 1.41 100 tt -6.5] [characterise_lookup resistance 0.35 10 tt 85] \
        [characterise_lookup resistance 1.41 1000 tt 27]
} -result {147759 148050 147904 73485 1.47715e+06}

test characterise-10.2 {resistance refuses what the table does not hold} -body {
    list [characterise_lookup resistance 0.69 100 tt 27] [characterise_lookup resistance 1.41 9.99 tt 27] \
        [characterise_lookup resistance 1.41 100 ll 27] [characterise_lookup resistance 1.41 100 tt -41] \
        [characterise_lookup resistance 1.41 100 tt 86] [characterise_lookup resistance wide 100 tt 27]
} -result {{resistance: width 0.69 um is not characterised (0.35 1.41)} {resistance: length 9.99 um is shorter than the shortest bench (10 um)} {resistance: no table for corner ll} {resistance: temperature -41 is outside the table (-40 to 85)} {resistance: temperature 86 is outside the table (-40 to 85)} {resistance: width wide is not a number}}

test characterise-10.3 {the simulated and the card laws} -body {
    characterise_small
    list [::pirefsizer::characterise::resistor_law 1.41 tt] [::pirefsizer::characterise::resistor_law 0.350 tt] \
        [::pirefsizer::characterise::card_law tt]
} -result {{r27 1477.1 end27 48.6 tc1 -1.2e-9 tc2 0 tnom 27} {r27 7376 end27 -212.8 tc1 1.2e-9 tc2 0 tnom 27} {tc1 -0.00247 tc2 2.7e-6 tnom 25.0}}

test characterise-10.4 {a law for a width or corner not characterised fails} -body {
    list [characterise_lookup resistor_law 2.85 tt] [characterise_lookup resistor_law 1.41 hh] \
        [characterise_lookup card_law ss]
} -result {{resistor_law: no law for width 2.85 um at tt} {resistor_law: no law for corner hh} {card_law: no card law for corner ss}}

test characterise-10.5 {vgs_at: table points, steps in log current and in temperature} -body {
    # 0.61 + 0.13*log10(3); midway between 27 and 85 C at 10 nA
    list [characterise_lookup vgs_at nfet 1e-9 tt -40] [characterise_lookup vgs_at nfet 1e-5 tt 85] \
        [characterise_lookup vgs_at pfet 1e-7 tt 27] [characterise_lookup vgs_at nfet 3e-9 tt 27] \
        [characterise_lookup vgs_at nfet 1e-8 tt 56]
} -result {0.74 2.02 0.95 0.672026 0.69}

test characterise-10.6 {vgs_at refuses what the table does not hold} -body {
    list [characterise_lookup vgs_at nfet 0.99e-9 tt 27] [characterise_lookup vgs_at pfet 1.01e-5 tt 27] \
        [characterise_lookup vgs_at nfet 1e-8 tt -41] [characterise_lookup vgs_at nfet 1e-8 tt 86] \
        [characterise_lookup vgs_at nmos 1e-8 tt 27] [characterise_lookup vgs_at pfet 1e-8 ss 27] \
        [characterise_lookup vgs_at nfet 0 tt 27] [characterise_lookup vgs_at nfet 1e-8 tt hot]
} -result {{vgs_at: current 0.99e-9 is outside the table (1e-9 to 1e-5)} {vgs_at: current 1.01e-5 is outside the table (1e-9 to 1e-5)} {vgs_at: temperature -41 is outside the table (-40 to 85)} {vgs_at: temperature 86 is outside the table (-40 to 85)} {vgs_at: type nmos is not nfet or pfet} {vgs_at: no pfet table for corner ss} {vgs_at: current 0 is not a positive number} {vgs_at: temperature hot is not a number}}

test characterise-10.7 {ron_at: table points, log steps in channel and temperature, width scaling} -body {
    # sqrt(500*1800), sqrt(180*225), 225*10/20, 225*10/5
    list [characterise_lookup ron_at 0.3 3.3 tt 27 10 0.5] [characterise_lookup ron_at 1.3 1.8 tt -40 10 0.5] \
        [characterise_lookup ron_at 0.55 1.8 tt 27 10 0.5] [characterise_lookup ron_at 0.3 3.3 tt -6.5 10 0.5] \
        [characterise_lookup ron_at 0.3 3.3 tt 27 20 0.5] [characterise_lookup ron_at 0.3 3.30 tt 27 5 0.50]
} -result {225 1e+08 948.683 201.246 112.5 450}

test characterise-10.8 {ron_at refuses what the table does not hold} -body {
    list [characterise_lookup ron_at 0.3 2.5 tt 27 10 0.5] [characterise_lookup ron_at 0.3 3.3 tt 27 10 1] \
        [characterise_lookup ron_at 0.29 3.3 tt 27 10 0.5] [characterise_lookup ron_at 1.31 3.3 tt 27 10 0.5] \
        [characterise_lookup ron_at 0.3 3.3 ss 27 10 0.5] [characterise_lookup ron_at 0.3 3.3 tt 86 10 0.5] \
        [characterise_lookup ron_at 0.3 3.3 tt 27 0 0.5] [characterise_lookup ron_at 0.3 high tt 27 10 0.5]
} -result {{ron_at: gate 2.5 V is not characterised (1.8 3.3)} {ron_at: length 1 um is not the characterised 0.5 um} {ron_at: channel 0.29 is outside the table (0.3 to 1.3)} {ron_at: channel 1.31 is outside the table (0.3 to 1.3)} {ron_at: no table for corner ss} {ron_at: temperature 86 is outside the table (-40 to 85)} {ron_at: width 0 is not positive} {ron_at: gate high is not a number}}

test characterise-10.9 {every lookup fails without device data} -setup {
    set saved $::pirefsizer::characterise::devices
    set ::pirefsizer::characterise::devices {}
} -body {
    set messages {}
    foreach call {
        {resistance 1.41 100 tt 27} {resistor_law 1.41 tt} {card_law tt}
        {vgs_at nfet 1e-8 tt 27} {ron_at 0.3 3.3 tt 27 10 0.5}
    } {
        set arguments [lassign $call name]
        catch {::pirefsizer::characterise::$name {*}$arguments} message
        lappend messages $message
    }
    set messages
} -cleanup {
    set ::pirefsizer::characterise::devices $saved
} -result {{resistance: no res data loaded} {resistor_law: no res data loaded} {card_law: no res data loaded} {vgs_at: no mos data loaded} {ron_at: no switch data loaded}}

# DEVICES FILE, NEW ENTRIES
foreach {number name from to reason} {
    1 no_res          "\nres \{\n" "\nresistor \{\n" {no res entry}
    2 no_mos          "\nmos \{\n" "\nunits \{\n" {no mos entry}
    3 no_switch       "\nswitch \{\n" "\ntrim \{\n" {no switch entry}
    4 res_no_law      "    law \{\n" "    laws \{\n" {res has no law entry}
    5 res_slope_text  "0.35 \{7380 7376 7370\}" "0.35 \{7380 7376 n/a\}" {res slope tt 0.35 holds "n/a", not a number}
    6 res_short_row   "\{14850 236850\}" "\{14850\}" {res ohms tt 1.41 has a row of 1 for 2 columns}
    7 res_widths      "widths \{0.35 1.41\}" "widths \{1.41 0.35\}" {res widths does not rise (1.41 then 0.35)}
    8 res_verdict     "verdict disagree" "verdict maybe" {res tc_check tt verdict is "maybe"}
    9 res_card_tnom   "tc2 2.7e-6 tnom 25.0\}" "tc2 2.7e-6\}" {malformed res entry (key "tnom" not known in dictionary)}
    10 mos_missing_row "                \{0.50 0.64 0.80 1.62 2.02\}\n" "" {mos nfet tt has 2 rows for 3 temperatures}
    11 mos_text        "\{0.72 0.83 0.95 1.20 1.28\}" "\{0.72 0.83 0.95 1.20 x\}" {mos pfet tt holds "x", not a number}
    12 mos_zero        "currents \{1e-9 1e-8 1e-7 5e-6" "currents \{0 1e-8 1e-7 5e-6" {mos currents holds 0, not positive}
    13 mos_no_width    "        W 40\n" "" {mos pfet has no W entry}
    14 switch_negative "\{225 260 330\}" "\{225 -260 330\}" {switch ron tt 3.3 holds -260, not positive}
    15 switch_gate     "gates \{1.8 3.3\}" "gates \{1.8 3.3 5.0\}" {malformed switch entry (key "5.0" not known in dictionary)}
    16 switch_channels "channels \{0.3 0.8 1.3\}" "channels \{0.3 0.8 high\}" {switch channels holds "high", not a number}
} {
    test characterise-11.$number "a garbled new entry fails to load: $name" -body {
        characterise_variant $name $from $to
    } -result "devices PATH: $reason"
}

cleanupTests
