package require tcltest
namespace import ::tcltest::*

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set study_root [file dirname [file dirname [file normalize [info script]]]]
set study_cases [file join $study_root tests cases study]
set study_kit [file join $study_cases kit fake.lib.spice]

# Relative difference within the tolerance, or what was got.
proc study_near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-300)} {
        return ok
    }
    return "got $value, expected $expected"
}

proc study_file {name} {
    return [file join $::study_cases $name]
}

proc study_text {name} {
    return [::pirefsizer::contents [study_file $name] "test input"]
}

proc study_candidate {name} {
    return [::pirefsizer::study::candidate [study_file $name.tcl]]
}

# Loads a broken candidate and returns the error with the path cut out.
proc study_refused {name} {
    set path [study_file $name.tcl]
    if {![catch {::pirefsizer::study::candidate $path} message]} {
        return "loaded without error"
    }
    return [string map [list $path PATH] $message]
}

proc study_corners {name} {
    return [::pirefsizer::study::corners [study_file corners_$name.toml]]
}

proc study_corners_refused {name} {
    set path [study_file corners_$name.toml]
    if {![catch {::pirefsizer::study::corners $path} message]} {
        return "read without error: $message"
    }
    return [string map [list $path PATH] $message]
}

# Two points, 27 C at 1.8 V and 85 C at 3.3 V. The second carries the given
# offset V(T) - V(E2) and the drift of Vref over the last 100 us.
proc study_job {} {
    return [dict create points {{27 1.8} {85 3.3}} nodes {T E2 E1 E3}]
}

proc study_values {offset drift} {
    set values [dict create]
    foreach index {0 1} point_offset [list 0.005 $offset] point_drift [list 0.0 $drift] {
        dict set values p${index}_vref 1.2
        dict set values p${index}_late [expr {1.2 - $point_drift}]
        dict set values p${index}_idd -1.5e-7
        dict set values p${index}_t [expr {0.6 + $point_offset}]
        dict set values p${index}_e2 0.6
        dict set values p${index}_e1 0.58
        dict set values p${index}_e3 0.7
    }
    return $values
}

# Supply sweeps of the good candidate at -40, 27 and 85 C, given falling.
# Vref is 1.2, 1.203 and 1.206 V at 1.8, 2.5 and 3.3 V. MP1 sees
# VDD - V(S1) at 1.8 V and Q1 sees V(E2).
proc study_corner_points {s1 e2} {
    set points {}
    foreach temp {-40 27 85} {
        foreach supply {3.3 2.5 1.8} vref {1.206 1.203 1.2} idd {1.1e-7 1.05e-7 1e-7} {
            lappend points [dict create temp $temp supply $supply vref $vref idd $idd \
                offset 0.002 T 0.625 E1 0.6 S1 $s1 E2 $e2]
        }
    }
    return $points
}

proc study_without {points temp {supply *}} {
    return [lmap row $points {
        if {[dict get $row temp] == $temp && [string match $supply [dict get $row supply]]} continue
        set row
    }]
}

# Points of a nominal run as point_values gives them, out of order.
proc study_sweep_points {} {
    set points {}
    foreach {temp supply vref} {85 1.8 1.2085  27 3.3 1.2127  -40 1.8 1.196
                                27 1.8 1.2027  85 3.3 1.2185  -40 3.3 1.206} {
        lappend points [dict create temp $temp supply $supply vref $vref E3 0.7 \
            ptat [expr {$vref - 0.7}] offset 0.001 idd 1e-7]
    }
    return $points
}

# Vref(T) = veb(T) + ptat(T) at -40, 27 and 85 C, with
# veb = 0.60 - 2.0e-3*(T-27) and ptat = scale*0.60*(T+273.15)/300.15.
proc study_core {scale} {
    set sweep [dict create]
    foreach temp {-40 27 85} {
        set veb [expr {0.60 - 2.0e-3 * ($temp - 27)}]
        set ptat [expr {$scale * 0.60 * ($temp + 273.15) / 300.15}]
        dict lappend sweep temp-sweep $temp
        dict lappend sweep v(vref) [expr {$veb + $ptat}]
        dict lappend sweep ptat $ptat
    }
    return $sweep
}

# LOCKED CORNERS
test study-1.1 {the locked limits file holds the five signoff corners} -body {
    set corners [::pirefsizer::study::corners [file join $study_root signoff vref.limits.toml]]
    set found {}
    dict for {name corner} $corners {
        lappend found [list $name [dict get $corner process] [dict get $corner res] \
            [dict get $corner cap] [dict get $corner temp]]
    }
    set found
} -result {{tt tt nom nom 27} {ss_cold ss high high -40} {ff_hot ff low low 85} {sf_cold sf nom nom -40} {fs_cold fs nom nom -40}}

test study-1.2 {corner blocks are read, comments, blank lines and other tables skipped} -body {
    study_corners good
} -result {tt {res nom cap nom name tt process tt vdd 1.8 temp 27} ss_cold {res high cap high name ss_cold process ss vdd 1.8 temp -40}}

test study-1.3 {a block without a name fails, naming its line} -body {
    study_corners_refused no_name
} -result {limits file PATH: the corner at line 7 has no name}

test study-1.4 {a block without a process fails} -body {
    study_corners_refused no_process
} -result {limits file PATH: the corner at line 1 has no process}

test study-1.5 {a res corner other than nom, high or low fails} -body {
    study_corners_refused res_medium
} -result {limits file PATH: corner ss_cold has res "medium"}

test study-1.6 {a process outside tt ss ff sf fs fails} -body {
    study_corners_refused process_tf
} -result {limits file PATH: corner tf_cold has process "tf"}

test study-1.7 {an unreadable line inside a block fails, naming the line} -body {
    study_corners_refused garbled
} -result {limits file PATH line 5: cannot read "temp = hot"}

test study-1.8 {a file without a corner block fails} -body {
    study_corners_refused no_block
} -result {limits file PATH: no [[corner]] block}

test study-1.9 {a missing file fails} -body {
    study_corners_refused absent
} -result {limits file PATH: cannot read the file}

test study-1.10 {a corner header with a comment after it is still read} -body {
    dict keys [study_corners header_comment]
} -result {tt ff_hot}

test study-1.11 {a supply that is not a number fails} -body {
    study_corners_refused vdd_text
} -match glob -result {limits file PATH: corner tt has vdd "1..8"*}

test study-1.12 {two corners of the same name fail} -body {
    study_corners_refused twice
} -match glob -result {limits file PATH: *cold*}

# MODELS
test study-2.1 {typical section with every include made absolute, comments dropped} -body {
    ::pirefsizer::study::models $study_kit tt nom nom 0
} -result [join [list .param\ mc_mm_switch=0 \
    ".include [file join $study_cases kit continuous parameters_res_nom.spice]" \
    ".include [file join $study_cases kit continuous parameters_cap_nom.spice]" \
    ".include [file join $study_cases kit rescap res_typical__cap_typical.spice]"] \n]

test study-2.2 {mismatch takes the _mm section} -body {
    ::pirefsizer::study::models $study_kit tt nom nom 1
} -result [join [list .param\ mc_mm_switch=1 \
    ".include [file join $study_cases kit continuous parameters_res_nom.spice]"] \n]

test study-2.3 {high passives replace every nominal and typical name} -body {
    lmap line [split [::pirefsizer::study::models $study_kit tt high high 0] \n] {
        file tail [lindex $line end]
    }
} -result {mc_mm_switch=0 parameters_res_high.spice parameters_cap_high.spice res_high__cap_high.spice}

test study-2.4 {low passives} -body {
    lmap line [split [::pirefsizer::study::models $study_kit tt low low 0] \n] {
        file tail [lindex $line end]
    }
} -result {mc_mm_switch=0 parameters_res_low.spice parameters_cap_low.spice res_low__cap_low.spice}

test study-2.5 {a missing section fails} -body {
    ::pirefsizer::study::models $study_kit sf nom nom 0
} -returnCodes error -result "kit library $study_kit: no section sf"

test study-2.6 {mismatch on a process without an _mm section fails} -body {
    ::pirefsizer::study::models $study_kit ss nom nom 1
} -returnCodes error -result "kit library $study_kit: no section ss_mm"

test study-2.7 {a section that calls another section fails} -body {
    ::pirefsizer::study::models $study_kit ff nom nom 0
} -returnCodes error -result "kit library $study_kit: section ff calls another section"

test study-2.8 {a res corner on a section without res_nom fails} -body {
    ::pirefsizer::study::models $study_kit ss high high 0
} -returnCodes error -result "kit library $study_kit: section ss names no passive corner"

test study-2.9 {the same section at nominal passives reads} -body {
    ::pirefsizer::study::models $study_kit ss nom nom 0
} -result ".param mc_mm_switch=0\n.include [file join $study_cases kit corners ss.spice]"

test study-2.10 {a missing library fails} -body {
    ::pirefsizer::study::models [study_file kit/absent.lib.spice] tt nom nom 0
} -returnCodes error -result "kit library [study_file kit/absent.lib.spice]: cannot read the file"

# The kit's legacy files pair typical only with typical (res_typical__cap_typical).
test study-2.11 {a cap corner with nominal res fails rather than read nominal caps} -body {
    ::pirefsizer::study::models $study_kit tt nom high 0
} -returnCodes error -match glob -result "kit library $study_kit: *cap*high*"

# CANDIDATES
test study-3.1 {the raised-base candidate loads, named by its file} -body {
    set candidate [::pirefsizer::study::candidate [file join $study_root study core raised_base.tcl]]
    list [dict get $candidate name] [dict size [dict get $candidate devices]] \
        [dict get $candidate path]
} -result [list raised_base 28 [file join $study_root study core raised_base.tcl]]

test study-3.2 {the hand candidate loads} -body {
    dict keys [dict get [study_candidate good] devices]
} -result {MP1 R1 Q1}

test study-3.3 {a missing key fails} -body {
    study_refused no_mn6
} -result {candidate PATH: no mn6}

test study-3.4 {an unknown key fails} -body {
    study_refused unknown_key
} -result {candidate PATH: unknown key notes}

test study-3.5 {an unknown device key fails} -body {
    study_refused device_key
} -result {candidate PATH: device MP1 has unknown key width}

test study-3.6 {a device of unknown kind fails} -body {
    study_refused unknown_kind
} -result {candidate PATH: device MP1 has no kind pfet, nfet, npn, pnp or res}

test study-3.7 {zero units fail} -body {
    study_refused units_zero
} -result {candidate PATH: device MP1 has units "0"}

test study-3.8 {units in words fail} -body {
    study_refused units_text
} -result {candidate PATH: device MP1 has units "three"}

test study-3.9 {a MOS device without a threshold shift fails} -body {
    study_refused no_shift
} -result {candidate PATH: device MP1 has no shift}

test study-3.10 {a drain without a source fails} -body {
    study_refused drain_only
} -result {candidate PATH: device Q1 needs both drain and source, or neither}

test study-3.11 {an MN6 entry without its instance fails} -body {
    study_refused mn6_no_instance
} -result {candidate PATH: mn6 has no instance}

test study-3.12 {a parameter with a unit suffix is not a number} -body {
    study_refused param_text
} -result {candidate PATH: parameter p_l is "1u", not a number}

test study-3.13 {a file that is not keys and values fails} -body {
    study_refused not_dict
} -result {candidate PATH: not a list of keys and values}

test study-3.14 {a missing file fails} -body {
    study_refused absent
} -result {candidate PATH: cannot read the file}

test study-3.15 {a resistor without a value fails at load} -body {
    study_refused res_no_r
} -result {candidate PATH: device R1 has no r}

test study-3.16 {the faster-loop candidate names every MOS instance of its netlist with its units, drain and source} -body {
    set candidate [::pirefsizer::study::candidate [file join $study_root study core raised_fast.tcl]]
    set found [dict create]
    foreach line [split [::pirefsizer::study::netlist_text $candidate] \n] {
        if {[regexp {^x\S+\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+(pmv|nmv)\s.*dvt=\{(\w+)\}} $line -> drain source cell shift]} {
            dict lappend found $shift [list [dict get {pmv pfet nmv nfet} $cell] $drain $source]
        }
    }
    set named {}
    set faults {}
    dict for {name device} [dict get $candidate devices] {
        if {[dict get $device kind] ni {pfet nfet}} {
            continue
        }
        lappend named $name
        set shift [dict get $device shift]
        set wanted [lrepeat [dict get $device units] [list [dict get $device kind] \
            [dict get $device drain] [dict get $device source]]]
        if {![dict exists $found $shift] || [dict get $found $shift] ne $wanted} {
            lappend faults $name
        }
        dict unset found $shift
    }
    list [dict get $candidate name] $named $faults [dict keys $found]
} -result {raised_fast {MP2 MP1 MP3 MPB MPT MPV MNS MNR MND MNT MLA MLB} {} {}}

# SIZES
test study-4.1 {a number} -body {
    ::pirefsizer::study::value [study_candidate good] 2.5
} -result 2.5

test study-4.2 {a parameter} -body {
    ::pirefsizer::study::value [study_candidate good] p_r
} -result 2000000.0

test study-4.3 {a parameter whose name begins another is read whole} -body {
    ::pirefsizer::study::value [study_candidate good] p_r1
} -result 500000.0

test study-4.4 {an expression of parameters} -body {
    study_near [::pirefsizer::study::value [study_candidate good] {p_r*2/3}] 1333333.3333333333
} -result ok

test study-4.5 {an unknown name fails} -body {
    ::pirefsizer::study::value [study_candidate good] {p_zz*2}
} -returnCodes error -result {candidate good: cannot read the size "p_zz*2"}

test study-4.6 {a command in the text fails and is not run} -setup {
    unset -nocomplain ::study_ran
} -body {
    set caught [catch {::pirefsizer::study::value [study_candidate good] {[set ::study_ran 1]}} message]
    list $caught $message [info exists ::study_ran]
} -result {1 {candidate good: cannot read the size "[set ::study_ran 1]"} 0}

test study-4.7 {exit in the text fails} -body {
    ::pirefsizer::study::value [study_candidate good] {[exit]}
} -returnCodes error -result {candidate good: cannot read the size "[exit]"}

test study-4.8 {empty text fails} -body {
    ::pirefsizer::study::value [study_candidate good] {}
} -returnCodes error -result {candidate good: cannot read the size ""}

# ngspice divides in floating point, so p_w*2/3 with p_w = 2 is 4/3 there.
test study-4.9 {an integer parameter divides as ngspice does} -body {
    study_near [::pirefsizer::study::value [study_candidate good] {p_w*2/3}] 1.3333333333333333
} -result ok

test study-4.10 {a parameter written 010 is ten, as the candidate check reads it} -body {
    set candidate [study_candidate good]
    dict set candidate params p_o 010
    ::pirefsizer::study::value $candidate p_o
} -result 10.0

# MN6 SHORT
test study-5.1 {exactly the xmn6 line is replaced, xmn6b stays} -body {
    set before [split [study_text mn6.sp] \n]
    set after [split [::pirefsizer::study::short_mn6 [study_candidate good] [study_text mn6.sp]] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    list [llength $after] $changed
} -result {8 {{vmn6_short E1 SN 0}}}

test study-5.2 {a netlist without the instance fails} -body {
    ::pirefsizer::study::short_mn6 [study_candidate good] [study_text mn6_none.sp]
} -returnCodes error -result {candidate good: xmn6 appears 0 times in the netlist}

test study-5.3 {the instance twice, in either case, fails} -body {
    ::pirefsizer::study::short_mn6 [study_candidate good] [study_text mn6_twice.sp]
} -returnCodes error -result {candidate good: xmn6 appears 2 times in the netlist}

test study-5.4 {a comment with a quoted word does not stop the short} -body {
    lindex [split [::pirefsizer::study::short_mn6 [study_candidate good] [study_text mn6_quoted.sp]] \n] 3
} -result {vmn6_short E1 SN 0}

# POINTS
test study-6.1 {a running, settled point: idd turned positive, offset and ptat} -body {
    set row [lindex [::pirefsizer::study::point_values test [study_job] [study_values 0.01 0.0]] 0]
    list [dict get $row temp] [dict get $row supply] [dict get $row VREF] \
        [study_near [dict get $row idd] 1.5e-7] [study_near [dict get $row offset] 0.005] \
        [study_near [dict get $row ptat] 0.5] [dict get $row E1]
} -result {27 1.8 1.2 ok ok ok 0.58}

test study-6.2 {an offset just inside the limit passes} -body {
    llength [::pirefsizer::study::point_values test [study_job] \
        [study_values [expr {$::pirefsizer::study::offset_limit - 1e-4}] 0.0]]
} -result 2

test study-6.3 {an offset just past the limit fails, naming the point} -body {
    ::pirefsizer::study::point_values test [study_job] \
        [study_values [expr {$::pirefsizer::study::offset_limit + 1e-4}] 0.0]
} -returnCodes error -match glob -result {test: at 85 C and 3.3 V, V(T) - V(E2) = 0.0201* V, not a running core}

test study-6.4 {a negative offset just past the limit fails} -body {
    ::pirefsizer::study::point_values test [study_job] \
        [study_values [expr {-$::pirefsizer::study::offset_limit - 1e-4}] 0.0]
} -returnCodes error -match glob -result {test: at 85 C and 3.3 V, V(T) - V(E2) = -0.0201* V, not a running core}

test study-6.5 {a drift just inside the settle limit passes, either way} -body {
    set settle $::pirefsizer::study::settle
    list [llength [::pirefsizer::study::point_values test [study_job] \
        [study_values 0.0 [expr {$settle - 1e-7}]]]] \
        [llength [::pirefsizer::study::point_values test [study_job] \
        [study_values 0.0 [expr {1e-7 - $settle}]]]]
} -result {2 2}

test study-6.6 {a drift just past the settle limit fails} -body {
    ::pirefsizer::study::point_values test [study_job] \
        [study_values 0.0 [expr {$::pirefsizer::study::settle + 1e-7}]]
} -returnCodes error -match glob -result {test: at 85 C and 3.3 V, Vref still moves 2.0*e-5 V in the last 100 us}

test study-6.7 {a falling drift just past the limit fails} -body {
    ::pirefsizer::study::point_values test [study_job] \
        [study_values 0.0 [expr {-$::pirefsizer::study::settle - 1e-7}]]
} -returnCodes error -match glob -result {test: at 85 C and 3.3 V, Vref still moves -2.0*e-5 V in the last 100 us}

test study-6.8 {a missing value fails, naming it} -body {
    ::pirefsizer::study::point_values test [study_job] [dict remove [study_values 0.0 0.0] p1_e3]
} -returnCodes error -match glob -result {*p1_e3*}

# CORNER FIGURES
test study-7.1 {least margin on the first source: MP1 1.8 - 1.65 against Q1 0.3} -body {
    set figures [::pirefsizer::study::corner_figures [study_candidate good] [study_corner_points 1.65 0.3]]
    list [dict get $figures 27 least] [study_near [dict get $figures 27 value] 0.15] \
        [study_near [dict get $figures 27 margins Q1] 0.3] [dict get $figures 27 pass]
} -result {MP1 ok ok 1}

test study-7.2 {least margin on the last source: MP1 0.5 against Q1 0.2} -body {
    set figures [::pirefsizer::study::corner_figures [study_candidate good] [study_corner_points 1.3 0.2]]
    list [dict get $figures -40 least] [dict get $figures -40 value] [dict get $figures 85 least]
} -result {Q1 0.2 Q1}

test study-7.3 {a margin of exactly the least margin passes} -body {
    set figures [::pirefsizer::study::corner_figures [study_candidate good] \
        [study_corner_points 1.3 $::pirefsizer::study::least_margin]]
    list [dict get $figures 27 least] [dict get $figures 27 pass]
} -result {Q1 1}

test study-7.4 {a margin just below the least margin does not} -body {
    set figures [::pirefsizer::study::corner_figures [study_candidate good] \
        [study_corner_points 1.3 [expr {$::pirefsizer::study::least_margin - 1e-4}]]]
    list [dict get $figures 27 least] [dict get $figures 27 pass]
} -result {Q1 0}

# Vref 1.2, 1.203 and 1.206 V over 1.8 to 3.3 V: 0.006/(1.203*1.5)*100.
test study-7.5 {line regulation 0.3325021 %/V, the 1.8 V point taken for the rest} -body {
    set entry [dict get [::pirefsizer::study::corner_figures [study_candidate good] \
        [study_corner_points 1.65 0.3]] 27]
    list [study_near [dict get $entry line_reg] 0.3325020781379884] \
        [dict get $entry idd_1p8] [dict get $entry idd_3p3] [dict get $entry vref] \
        [dict get $entry offset] [study_near [dict get $entry i2] 5e-8]
} -result {ok 1e-7 1.1e-7 1.2 0.002 ok}

test study-7.6 {a sweep not reaching 3.3 V fails} -body {
    ::pirefsizer::study::corner_figures [study_candidate good] \
        [study_without [study_corner_points 1.65 0.3] 85 3.3]
} -returnCodes error -result {the supply sweep at 85 C covers 1.8 to 2.5 V}

test study-7.7 {a sweep not starting at 1.8 V fails} -body {
    ::pirefsizer::study::corner_figures [study_candidate good] \
        [study_without [study_corner_points 1.65 0.3] -40 1.8]
} -returnCodes error -result {the supply sweep at -40 C covers 2.5 to 3.3 V}

test study-7.8 {a temperature without points fails, naming it} -body {
    ::pirefsizer::study::corner_figures [study_candidate good] \
        [study_without [study_corner_points 1.65 0.3] 85]
} -returnCodes error -match glob -result {*85 C*}

# TEMPERATURE SWEEPS
test study-8.1 {the 1.8 V points in rising temperature} -body {
    set sweep [::pirefsizer::study::temperature_sweep [study_sweep_points] 1.8]
    list [dict get $sweep temp-sweep] [dict get $sweep v(vref)]
} -result {{-40 27 85} {1.196 1.2027 1.2085}}

test study-8.2 {the 3.3 V points} -body {
    dict get [::pirefsizer::study::temperature_sweep [study_sweep_points] 3.3] v(vref)
} -result {1.206 1.2127 1.2185}

test study-8.3 {a sweep without -40 C fails} -body {
    ::pirefsizer::study::temperature_sweep [study_without [study_sweep_points] -40] 1.8
} -returnCodes error -result {the sweep at 1.8 V covers 27 to 85 C}

test study-8.4 {a sweep without 85 C fails} -body {
    ::pirefsizer::study::temperature_sweep [study_without [study_sweep_points] 85] 3.3
} -returnCodes error -result {the sweep at 3.3 V covers -40 to 27 C}

test study-8.5 {a supply without points fails, naming it} -body {
    ::pirefsizer::study::temperature_sweep [study_sweep_points] 2.5
} -returnCodes error -match glob -result {*2.5 V*}

test study-8.6 {a value read at a temperature} -body {
    ::pirefsizer::study::at [::pirefsizer::study::temperature_sweep [study_sweep_points] 1.8] 27.0 v(vref)
} -result 1.2027

test study-8.7 {no point at that temperature fails} -body {
    ::pirefsizer::study::at [::pirefsizer::study::temperature_sweep [study_sweep_points] 1.8] 30 v(vref)
} -returnCodes error -result {no point at 30 C}

# TRIM
# At 27 C and 1.8 V, Vref is 1.2 with ptat 0.6, so a target of 1.23 needs
# alpha = 1 + 0.03/0.6 = 1.05. The trimmed slope is then
# k = -2e-3 + 1.05*0.6/300.15 = 9.8950525e-5 V/C, Vref 1.23 - 3k mean over
# -40, 27 and 85 C, TC = k/(1.23 - 3k)*1e6 = 80.4670012 ppm/C.
# At 3.3 V the ptat part is 1.1 times larger: the same alpha gives
# k3 = -2e-3 + 1.05*0.66/300.15 = 3.0884558e-4, Vref 0.6 + 1.05*0.66 = 1.293
# at 27 C and TC = k3/(1.293 - 3*k3)*1e6 = 239.030973 ppm/C. A retrim at
# 3.3 V would give alpha 0.954545 and the 1.8 V figure again.
test study-9.1 {factor read at 27 C and 1.8 V and kept at 3.3 V} -body {
    set trim [::pirefsizer::study::trimmed 1.23 [study_core 1.0] [study_core 1.1]]
    list [study_near [dict get $trim alpha] 1.05] \
        [study_near [dict get $trim tc_1p8] 80.46700121432036] \
        [study_near [dict get $trim tc_3p3] 239.030973076526] \
        [study_near [dict get $trim vref_1p8] 1.23] \
        [study_near [dict get $trim vref_3p3] 1.293] \
        [study_near [dict get $trim untrimmed] 1.2]
} -result {ok ok ok ok ok ok}

test study-9.2 {a 1.8 V sweep without 27 C fails} -body {
    set low [dict create temp-sweep {-40 25 85} v(vref) {1.2 1.2 1.2} ptat {0.5 0.6 0.7}]
    ::pirefsizer::study::trimmed 1.23 $low [study_core 1.1]
} -returnCodes error -result {no point at 27 C}

# ZERO STATE
# At -40 C the current passes half of 99.8 nA at 2.2 ms, when
# 40 nA*(2.2 - 1)/2 = 24 nA is drawn. At 27 C it passes half of 120 nA at
# 0.5 ms. At 85 C it stays near 0.1 nA to 3 ms.
# The current drawn from the start node is taken off the supply current: at
# 2.2 ms, 74 nA less 24 nA drawn is 50 nA, just above half of 99.8 nA.
test study-10.1 {held then leaves at 24 nA, starts unaided, held past 40 nA} -body {
    set rows [::pirefsizer::study::zero [study_file zero_mixed] {-40 99.8e-9 27 120e-9 85 150e-9}]
    list [dict get $rows -40 state] [dict get $rows -40 idd] \
        [study_near [dict get $rows -40 inject] 24e-9] \
        [dict get $rows 27 state] [dict get $rows 27 inject] \
        [dict get $rows 85 state] [dict get $rows 85 idd] [dict get $rows 85 inject]
} -result {held 1e-12 ok {starts unaided} 0 held 5e-11 >40e-9}

test study-10.2 {exactly half the running current, after the drawn current, is no start} -body {
    set rows [::pirefsizer::study::zero [study_file zero_mixed] {-40 100e-9 27 120e-9 85 150e-9}]
    list [dict get $rows -40 state] [dict get $rows -40 inject]
} -result {held >40e-9}

test study-10.6 {a start that ends away from the running Vref is a partial start} -body {
    set rows [::pirefsizer::study::zero [study_file zero_partial] {-40 99.8e-9 27 120e-9 85 150e-9} \
        {-40 1.24 27 1.24 85 1.24}]
    list [dict get $rows -40 state] [dict get $rows -40 vref] [dict get $rows 27 state]
} -result {partial 0.66 {starts unaided}}

test study-10.3 {a table ending before 1 ms fails} -body {
    ::pirefsizer::study::zero [study_file zero_short] {-40 1e-7 27 1e-7 85 1e-7}
} -returnCodes error -result "[study_file zero_short] zero_0: the transient ends before 1 ms"

test study-10.4 {a missing table fails, naming it} -body {
    ::pirefsizer::study::zero [study_file zero_absent] {-40 1e-7 27 1e-7 85 1e-7}
} -returnCodes error -result "table [study_file zero_absent/zero_0.txt]: cannot read the file"

test study-10.5 {a table ending at 2 ms without a start fails, not held past 40 nA} -body {
    ::pirefsizer::study::zero [study_file zero_stopped] {-40 99.8e-9 27 120e-9 85 150e-9}
} -returnCodes error -match glob -result "[study_file zero_stopped] zero_2: *"

# AREA AND MISMATCH
# Today's footprints give MP1 3*(2 + 1.01)*(1 + 1.25) = 20.3175, the
# 2 Mohm bar 2e6*(0.35 - 0.056 - 0.0672*0.34)/2000 = 271.152 um long and
# 0.83*(271.152 + 4.38) = 228.69156, Q1 2*41.5 = 83, so 332.00906 in all
# and 415.011325 um2 with the overhead.
test study-11.1 {one PMOS, one 0.35 um resistor and one PNP} -body {
    set footprint $::pirefsizer::study::footprint
    set pfet [expr {3 * (2 + [dict get $footprint pfet width]) * (1 + [dict get $footprint pfet length])}]
    set res [expr {[dict get $footprint res 0.35 pitch] * (271.152 + [dict get $footprint res 0.35 ends])}]
    set pnp [expr {2 * [dict get $footprint pnp cell]}]
    set devices [expr {$pfet + $res + $pnp}]
    set area [::pirefsizer::study::area [study_candidate good]]
    list [dict get $area npn] [dict get $area nfet] \
        [study_near [dict get $area pfet] $pfet] [study_near [dict get $area res] $res] \
        [study_near [dict get $area pnp] $pnp] [study_near [dict get $area devices] $devices] \
        [study_near [dict get $area total] [expr {$devices * $::pirefsizer::study::overhead}]]
} -result {0.0 0.0 ok ok ok ok ok}

test study-11.2 {a resistor width without a footprint fails} -body {
    set candidate [study_candidate good]
    dict set candidate devices R1 w 0.5
    ::pirefsizer::study::area $candidate
} -returnCodes error -result {candidate good: no footprint for a resistor 0.5 um wide}

test study-11.3 {sigma of MP1: AVT over sqrt(2*1*3)} -body {
    set candidate [study_candidate good]
    study_near [::pirefsizer::study::sigma $candidate [dict get $candidate devices MP1]] \
        [expr {[dict get $::pirefsizer::study::avt pfet] / sqrt(6)}]
} -result ok

test study-11.4 {sigma of an NMOS sized by an expression: 8.2e-3/sqrt(9*0.5*4)} -body {
    study_near [::pirefsizer::study::sigma [study_candidate good] \
        {kind nfet w {p_w*4.5} l 0.5 units 4}] 0.0019327585352432303
} -result ok

# MAIN
set study_spec [::pirefsizer::spec::read [file join $study_root specs vref.spec]]

# Batches are counted instead of run, so no case here can start ngspice.
proc study_stub_batch {} {
    set ::study_batches 0
    rename ::pirefsizer::run::batch ::study_saved_batch
    proc ::pirefsizer::run::batch {jobs} {
        incr ::study_batches
    }
}

proc study_restore_batch {} {
    rename ::pirefsizer::run::batch {}
    rename ::study_saved_batch ::pirefsizer::run::batch
}

test study-12.1 {an unknown study fails before anything runs} -setup study_stub_batch -body {
    list [catch {::pirefsizer::study::main $study_spec cores} message] $message $::study_batches
} -cleanup study_restore_batch -result {1 {study: no study "cores"; the study is core} 0}

test study-12.2 {an unknown candidate fails before anything runs} -setup study_stub_batch -body {
    list [catch {::pirefsizer::study::main $study_spec core {raised_base raised_npm}} message] \
        $message $::study_batches
} -cleanup study_restore_batch -result {1 {study: no candidate "raised_npm"; the candidates are common_gate, raised_npn, raised_base, raised_fast} 0}

test study-12.3 {a chosen candidate leaves the list of candidates as it was} -setup {
    study_stub_batch
    set saved $::pirefsizer::study::candidates
} -body {
    catch {::pirefsizer::study::main [dict replace $study_spec block absent] core raised_base}
    set ::pirefsizer::study::candidates
} -cleanup {
    set ::pirefsizer::study::candidates $saved
    study_restore_batch
} -result {common_gate raised_npn raised_base raised_fast}


test study-10.7 {the drawn current: 20 nA at 2 ms on the rise and at 3.1 ms on the fall, none at 0.5 and 3.5 ms} -body {
    lmap time {0.5e-3 2e-3 3e-3 3.1e-3 3.5e-3} {format %.3g [::pirefsizer::study::drawn $time]}
} -result {0 2e-08 4e-08 2e-08 0}

test study-10.8 {a start read against its Vref needs the transient to run on after the drawn current is off} -body {
    ::pirefsizer::study::zero [study_file zero_mixed] {-40 99.8e-9 27 120e-9 85 150e-9} {-40 1.24 27 1.24 85 1.24}
} -returnCodes error -match glob -result "*zero_0: the transient ends at *before the drawn current has been off for 0.7 ms"

cleanupTests
