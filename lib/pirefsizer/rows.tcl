namespace eval ::pirefsizer::rows {
    variable temps {-40 -25 -10 5 20 27 40 55 70 85}
    variable supplies {1.8 2.3 2.8 3.3}
    # Seeds 1 to 60 judge the TC by mean plus 3 sigma; 114 is the seed that
    # the review of the raised-base core found at 62 ppm/C.
    variable seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
        21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
        41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 114}
    # A point from the end of a transient can still land on a spurious state
    # of the kit's behavioural resistor (a node at -160 V was seen); such a
    # run is repeated with a slower ramp and a later end, at most three times.
    variable attempts {{100u 3m} {300u 5m} {1m 6m}}
    variable load 2p                ;# rated load on VREF
    variable offset_limit 20e-3     ;# V(T) - V(E2) of a running core
    variable stillness 5e-4         ;# Vref over the last 100 us, of Vref
    variable rail 0.05              ;# every probed node within the supplies by this, V
    variable sweep_seed 1           ;# the sample whose codes are all swept
    variable ripple 0.01            ;# V, amplitude on the supply for PSRR
}

# DECKS
# The emitted vref with its rated load, one transient end point for each
# temperature and supply of the list, at one code. A measure named like a
# node hides the node from the measures after it, so none is.
proc ::pirefsizer::rows::points_deck {sizing models netlist code points seed title {attempt 0}} {
    variable attempts
    variable load
    lassign [lindex $attempts $attempt] ramp stop
    set late [format %.6g [expr {[string map {u e-6 m e-3} $stop] - 100e-6}]]
    set lines [::pirefsizer::bench::harness $sizing $models $netlist $code $load $seed]
    lappend lines "VDD vdd 0 pwl 0 0 $ramp 1"

    set control {}
    set names {}
    set index 0
    foreach point $points {
        lassign $point temperature supply
        lappend control "option temp=$temperature" \
            "alter @vdd\[pwl\] = \[ 0 0 $ramp $supply \]" "tran 2u $stop 0 10u uic"
        foreach {name probe} [list out v(vref) e3 v(xv.e3) t v(xv.t) e2 v(xv.e2) idd i(vdd)] {
            lappend control "meas tran p${index}_$name find $probe at=$stop"
            lappend names p${index}_$name
        }
        lappend control "meas tran p${index}_late find v(vref) at=$late"
        lappend names p${index}_late
        incr index
    }
    return [dict create names $names points $points deck \
        [::pirefsizer::run::deck $title [join $lines \n] [join $control \n]]]
}

# One point from a run: a running, settled core, else an error. With the
# supply given, every probed node must lie within the supplies, since the
# kit resistor's spurious states can hold a running-looking core above VDD.
proc ::pirefsizer::rows::point {values index what {supply ""}} {
    variable offset_limit
    variable stillness
    variable rail
    foreach name {out e3 t e2 idd late} {
        if {![dict exists $values p${index}_$name]} {
            error "rows: $what has no $name"
        }
        set $name [dict get $values p${index}_$name]
        if {![::pirefsizer::run::number [set $name]]} {
            error "rows: $what gives \"[set $name]\" for $name"
        }
    }
    if {$supply ne ""} {
        foreach name {out e3 t e2 late} {
            set value [set $name]
            if {$value < -$rail || $value > $supply + $rail} {
                error [format "rows: %s has %s at %.3f V, outside the supplies (0 to %s V)" \
                    $what $name $value $supply]
            }
        }
    }
    if {abs($t - $e2) > $offset_limit || $e2 < 0.3} {
        error [format "rows: %s has not started (E2 %.3f V, V(T) - V(E2) %.1f mV)" \
            $what $e2 [expr {($t - $e2) * 1e3}]]
    }
    if {abs($out - $late) > $stillness * abs($out)} {
        error [format "rows: %s still moves %.2f mV over the last 100 us" $what \
            [expr {($out - $late) * 1e3}]]
    }
    return [dict create vref $out e3 $e3 idd [expr {-$idd}]]
}

# CALIBRATION
# R3 in ohms at a code; a closed switch leaves its Ron at tt and 27 C.
proc ::pirefsizer::rows::r3_at {sizing code} {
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

# From one reading of Vref at the middle code (27 C, 1.8 V), the code whose
# predicted Vref lies nearest the target. The PTAT part scales with R3; its
# base is Q3's nominal VEB from the sizing, since a part shows only Vref.
proc ::pirefsizer::rows::calibrate {sizing reading target} {
    foreach {name value} [list reading $reading target $target] {
        if {![::pirefsizer::run::number $value] || $value <= 0} {
            error "calibrate: the $name is \"$value\""
        }
    }
    set bits [dict get $sizing trim bits]
    set middle [expr {1 << ($bits - 1)}]
    set gain [dict get $sizing gain sim gain]
    set factor [dict get $sizing design peak_factor]
    set base [expr {[dict get $sizing gain sim target] \
        - $gain * $factor * [::pirefsizer::characterise::thermal_voltage 27]}]
    set ptat [expr {$reading - $base}]
    if {$ptat <= 0} {
        error [format "calibrate: the reading %s V lies below Q3's VEB of %.4f V" $reading $base]
    }
    set reference [r3_at $sizing $middle]
    set best {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set predicted [expr {$base + $ptat * [r3_at $sizing $code] / $reference}]
        if {$best eq {} || abs($predicted - $target) < abs([lindex $best 1] - $target)} {
            set best [list $code $predicted]
        }
    }
    return $best
}

# The target: the Vref of least box TC of the nominal schematic, by scaling
# the PTAT part (Vref less Q3's emitter) of its sweep at the middle code.
proc ::pirefsizer::rows::target {temps vrefs emitters} {
    set ptats [lmap vref $vrefs emitter $emitters {expr {$vref - $emitter}}]
    lassign [::pirefsizer::measure::best_scale $temps $vrefs $ptats] scale tc
    set index [lsearch -exact -real $temps 27]
    if {$index < 0} {
        error "target: the sweep holds no 27 C point"
    }
    set vref [lindex $vrefs $index]
    set ptat [lindex $ptats $index]
    return [dict create target [expr {$vref - $ptat + $scale * $ptat}] scale $scale tc $tc]
}

# SETTLING
# From zero supply with a 10 us ramp and the rated load, Vref written out.
proc ::pirefsizer::rows::settle_deck {sizing models netlist code temperature supply title {seed ""}} {
    variable load
    set lines [::pirefsizer::bench::harness $sizing $models $netlist $code $load $seed]
    lappend lines "VDD vdd 0 pwl 0 0 10u $supply"
    set control [list "option temp=$temperature" "option method=gear" \
        "tran 1u 2m 0 5u uic" "set wr_singlescale" "set wr_vecnames" \
        "linearize v(vref)" "wrdata wave.txt v(vref)"]
    return [dict create names {} deck [::pirefsizer::run::deck $title \
        [join $lines \n] [join $control \n]]]
}

# MAIN
proc ::pirefsizer::rows::job {spec name sizing models netlist code points seed} {
    set job [points_deck $sizing $models $netlist $code $points $seed "Rows, $name, code $code"]
    dict set job folder [::pirefsizer::run::folder $spec rows/$name]
    dict set job remake [list $sizing $models $netlist $code $points $seed "Rows, $name, code $code"]
    return $job
}

# Runs the jobs; a job whose points fail the checks is run again with the
# next attempt's ramp. Returns the results and the attempts each needed.
proc ::pirefsizer::rows::execute {jobsvar} {
    variable attempts
    upvar 1 $jobsvar jobs
    set results [dict create]
    set used [dict create]
    set failures [dict create]
    set pending [dict keys $jobs]
    for {set attempt 0} {$attempt < [llength $attempts] && $pending ne {}} {incr attempt} {
        set batch [dict create]
        foreach name $pending {
            set job [dict get $jobs $name]
            if {$attempt > 0} {
                dict set job deck [dict get [points_deck {*}[dict get $job remake] $attempt] deck]
                dict set jobs $name $job
            }
            dict set batch $name $job
        }
        set out [::pirefsizer::run::batch $batch]
        set pending {}
        dict for {name values} $out {
            dict set results $name $values
            dict set used $name [expr {$attempt + 1}]
            if {[dict exists $jobs $name remake] && [catch {values $results $name [dict get $jobs $name]} message]} {
                dict set failures $name $message
                lappend pending $name
            }
        }
    }
    foreach name $pending {
        error "rows: $name failed in [llength $attempts] attempts: [dict get $failures $name]"
    }
    return [list $results $used]
}

proc ::pirefsizer::rows::values {results name job} {
    set list {}
    set index 0
    foreach point [dict get $job points] {
        lappend list [dict merge [point [dict get $results $name] $index "$name at $point" \
            [lindex $point 1]] \
            [dict create temp [lindex $point 0] supply [lindex $point 1]]]
        incr index
    }
    return $list
}

proc ::pirefsizer::rows::pick {points temp supply key} {
    foreach point $points {
        if {[dict get $point temp] == $temp && [dict get $point supply] == $supply} {
            return [dict get $point $key]
        }
    }
    error "rows: no point at $temp C and $supply V"
}

proc ::pirefsizer::rows::series {points supply key} {
    variable temps
    return [lmap temp $temps {pick $points $temp $supply $key}]
}

proc ::pirefsizer::rows::main {spec} {
    variable temps
    variable supplies
    variable seeds
    variable sweep_seed
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    set netlist [file join $folder vref.spice]
    if {![file exists $netlist]} {
        error "rows: no $netlist, run pirefsizer emit first"
    }
    set library [::pirefsizer::spec::library [dict get $spec kit]]
    set corners [::pirefsizer::bench::corner_models $spec]
    set bits [dict get $sizing trim bits]
    set middle [expr {1 << ($bits - 1)}]
    set low [lindex $supplies 0]
    set high [lindex $supplies end]
    set runs 0

    # target from the nominal sweep
    set nominal_models [::pirefsizer::study::models $library tt nom nom 0]
    set mismatch_models [::pirefsizer::study::models $library tt nom nom 1]
    set points [lmap temp $temps {list $temp $low}]
    set jobs [dict create nominal [job $spec nominal $sizing $nominal_models $netlist \
        $middle $points ""]]
    lassign [execute jobs] results used
    set retried [dict create]
    dict for {name count} $used {
        incr runs $count
        if {$count > 1} {
            dict set retried $name $count
        }
    }
    set nominal [values $results nominal [dict get $jobs nominal]]
    set goal [target $temps [series $nominal $low vref] [series $nominal $low e3]]
    set aim [dict get $goal target]

    # one reading at 27 C and 1.8 V for every corner and sample
    set parts [dict create]
    dict for {name corner} $corners {
        dict set parts $name [dict create seed "" temp [dict get $corner temp] \
            models [dict get $corner models]]
    }
    foreach seed $seeds {
        dict set parts mc_$seed [dict create seed $seed temp 27 models $mismatch_models]
    }
    set jobs [dict create]
    dict for {name part} $parts {
        dict set jobs $name [job $spec read_$name $sizing [dict get $part models] $netlist \
            $middle [list [list 27 $low]] [dict get $part seed]]
    }
    lassign [execute jobs] results used
    dict for {name count} $used {
        incr runs $count
        if {$count > 1} {
            dict set retried read_$name $count
        }
    }
    dict for {name part} $parts {
        set reading [dict get [lindex [values $results $name [dict get $jobs $name]] 0] vref]
        lassign [calibrate $sizing $reading $aim] code predicted
        dict set parts $name reading $reading
        dict set parts $name code $code
        dict set parts $name predicted $predicted
    }

    # sweeps at the picked code, with the line points at the part's temperature
    set jobs [dict create]
    dict for {name part} $parts {
        set points {}
        foreach supply [list $low $high] {
            foreach temp $temps {
                lappend points [list $temp $supply]
            }
        }
        foreach supply [lrange $supplies 1 end-1] {
            lappend points [list [dict get $part temp] $supply]
        }
        if {[dict get $part temp] ni $temps} {
            lappend points [list [dict get $part temp] $low] [list [dict get $part temp] $high]
        }
        dict set jobs $name [job $spec sweep_$name $sizing [dict get $part models] $netlist \
            [dict get $part code] $points [dict get $part seed]]
    }

    # settling at the five corners; all codes at one sample
    dict for {name corner} $corners {
        foreach supply [list $low $high] {
            set job [settle_deck $sizing [dict get $parts $name models] $netlist \
                [dict get $parts $name code] [dict get $corner temp] $supply \
                "Settling, $name, $supply V"]
            dict set job folder [::pirefsizer::run::folder $spec rows/settle_${name}_$supply]
            dict set jobs settle_${name}_$supply $job
        }
    }
    foreach seed $seeds {
        set job [settle_deck $sizing $mismatch_models $netlist [dict get $parts mc_$seed code] \
            27 $low "Settling, sample $seed, $low V" $seed]
        dict set job folder [::pirefsizer::run::folder $spec rows/settle_mc_$seed]
        dict set jobs settle_mc_$seed $job
    }
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        dict set jobs code_$code [job $spec code_$code $sizing $mismatch_models $netlist \
            $code [list [list 27 $low]] $sweep_seed]
    }
    lassign [execute jobs] results used
    dict for {name count} $used {
        incr runs $count
        if {$count > 1} {
            dict set retried $name $count
        }
    }

    # figures
    set figures [dict create]
    dict for {name part} $parts {
        set points [values $results $name [dict get $jobs $name]]
        set temp [dict get $part temp]
        set line [lmap supply $supplies {pick $points $temp $supply vref}]
        dict set figures $name [dict create code [dict get $part code] \
            untrimmed [dict get $part reading] trimmed [pick $points 27 $low vref] \
            tc_low [::pirefsizer::measure::box_tc $temps [series $points $low vref]] \
            tc_high [::pirefsizer::measure::box_tc $temps [series $points $high vref]] \
            idd [pick $points 27 $high idd] \
            line [::pirefsizer::measure::line_reg $supplies $line]]
    }
    dict for {name corner} $corners {
        foreach supply [list $low $high] {
            set wave [file join [dict get $jobs settle_${name}_$supply folder] wave.txt]
            set settle [::pirefsizer::startup_study::table_settle $wave]
            dict set figures $name settle_$supply $settle
        }
    }
    foreach seed $seeds {
        set wave [file join [dict get $jobs settle_mc_$seed folder] wave.txt]
        dict set figures mc_$seed settle_$low [::pirefsizer::startup_study::table_settle $wave]
    }
    set sweep {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set vref [dict get [lindex [values $results code_$code [dict get $jobs code_$code]] 0] vref]
        if {$sweep eq {} || abs($vref - $aim) < abs([lindex $sweep 1] - $aim)} {
            set sweep [list $code $vref]
        }
    }
    set report [report $sizing $goal $parts $figures $sweep $runs $retried]
    file mkdir [file join $folder rows]
    set path [file join $folder rows report.md]
    set channel [open $path w]
    puts -nonewline $channel $report
    close $channel
    puts "rows: $runs runs, report in $path"
    return $path
}

# REPORT
proc ::pirefsizer::rows::report {sizing goal parts figures sweep runs retried} {
    variable temps
    variable supplies
    variable seeds
    set lines [list "# Schematic row figures" ""]
    lappend lines "Generated by \`pirefsizer bench rows\` from the emitted vref schematic. Do not edit." ""
    lappend lines [format "%d ngspice runs. Every point is the end of a 3 ms transient from a\
        100 us supply ramp, with 2 pF on VREF; a point counts only if the loop's inputs lie\
        within 20 mV, E2 is above 0.3 V and Vref moved less than 0.05 %% over the last\
        100 us. Temperatures %s C; line regulation over %s V at the part's temperature." \
        $runs [join $temps {, }] [join $supplies {, }]] ""
    if {[dict size $retried] > 0} {
        set list {}
        dict for {name count} $retried {
            lappend list "$name ($count)"
        }
        lappend lines "Runs that needed a slower ramp, with their attempts: [join $list {, }]." ""
    }
    lappend lines [format "Calibration target %.5f V: the Vref of least box TC of the nominal\
        schematic at the middle code (PTAT part scaled by %.5f, %.2f ppm/C). Every part is read\
        once at 27 C and 1.8 V at the middle code and keeps the code picked from that reading." \
        [dict get $goal target] [dict get $goal scale] [dict get $goal tc]] ""

    lappend lines "## Corners" ""
    lappend lines "| Corner | code | Vref untrimmed (V) | Vref trimmed (V) | TC 1.8 / 3.3 V (ppm/C) | line regulation (%/V) | Idd 3.3 V, 27 C (nA) | settling 1.8 / 3.3 V (us) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    dict for {name figure} $figures {
        if {[string match mc_* $name]} {
            continue
        }
        lappend lines [format "| %s | %d | %.5f | %.5f | %.1f / %.1f | %.3f | %.1f | %s / %s |" \
            $name [dict get $figure code] [dict get $figure untrimmed] [dict get $figure trimmed] \
            [dict get $figure tc_low] [dict get $figure tc_high] [dict get $figure line] \
            [expr {[dict get $figure idd] * 1e9}] \
            [settle_text [dict get $figure settle_1.8]] [settle_text [dict get $figure settle_3.3]]]
    }

    lappend lines "" "## Mismatch samples (tt_mm, seeds [seed_text $seeds])" ""
    lappend lines "| Figure | worst | mean | sigma | mean + 3 sigma |" "|---|---|---|---|---|"
    foreach {key label scale mode} {
        tc_low "TC at 1.8 V (ppm/C)" 1 greatest
        tc_high "TC at 3.3 V (ppm/C)" 1 greatest
        line "line regulation (%/V)" 1 greatest
        idd "Idd at 3.3 V, 27 C (nA)" 1e9 greatest
    } {
        set values {}
        foreach seed $seeds {
            lappend values [expr {[dict get $figures mc_$seed $key] * $scale}]
        }
        set stats [::pirefsizer::measure::stats $values]
        lappend lines [format "| %s | %.3f | %.3f | %.3f | %.3f |" $label \
            [tcl::mathfunc::max {*}$values] [dict get $stats mean] [dict get $stats sigma] \
            [expr {[dict get $stats mean] + 3.0 * [dict get $stats sigma]}]]
    }
    set settles [lmap seed $seeds {dict get $figures mc_$seed settle_1.8}]
    set never [llength [lsearch -all -exact $settles never]]
    set numbers [lmap value $settles {expr {$value eq "never" ? [continue] : $value * 1e6}}]
    if {[llength $numbers] >= 2} {
        set stats [::pirefsizer::measure::stats $numbers]
        lappend lines [format "| settling at 1.8 V, 27 C (us)%s | %.1f | %.1f | %.1f | %.1f |" \
            [expr {$never ? ", $never not settled" : ""}] [tcl::mathfunc::max {*}$numbers] \
            [dict get $stats mean] [dict get $stats sigma] \
            [expr {[dict get $stats mean] + 3.0 * [dict get $stats sigma]}]]
    }
    foreach {key label} {trimmed "trimmed Vref, 27 C, 1.8 V" untrimmed "untrimmed Vref, 27 C, 1.8 V"} {
        set values [lmap seed $seeds {dict get $figures mc_$seed $key}]
        set stats [::pirefsizer::measure::stats $values]
        lappend lines [format "| %s, sigma/mean | %.3f %% | %.5f V | %.3f mV | |" $label \
            [expr {[dict get $stats sigma] / [dict get $stats mean] * 100}] \
            [dict get $stats mean] [expr {[dict get $stats sigma] * 1e3}]]
    }
    set over [lmap seed $seeds {
        expr {max([dict get $figures mc_$seed tc_low], [dict get $figures mc_$seed tc_high]) > 50 ? $seed : [continue]}
    }]
    lappend lines "" "Samples above 50 ppm/C at either supply: [expr {$over eq {} ? "none" : [join $over {, }]}]."

    variable sweep_seed
    set picked [dict get $parts mc_$sweep_seed code]
    lappend lines "" "## Calibration against a sweep of every code" ""
    lappend lines [format "Sample %d: the reading picks code %d (predicted %.5f V); the sweep of\
        all %d codes puts code %d nearest the target (%.5f V)." $sweep_seed $picked \
        [dict get $parts mc_$sweep_seed predicted] [expr {1 << [dict get $sizing trim bits]}] \
        [lindex $sweep 0] [lindex $sweep 1]]

    lappend lines "" "## Every sample" "" "| Seed | code | untrimmed (V) | trimmed (V) | TC 1.8 / 3.3 V (ppm/C) | line (%/V) | Idd (nA) | settling, 1.8 V (us) |" "|---|---|---|---|---|---|---|---|"
    foreach seed $seeds {
        set figure [dict get $figures mc_$seed]
        lappend lines [format "| %d | %d | %.5f | %.5f | %.1f / %.1f | %.3f | %.1f | %s |" $seed \
            [dict get $figure code] [dict get $figure untrimmed] [dict get $figure trimmed] \
            [dict get $figure tc_low] [dict get $figure tc_high] [dict get $figure line] \
            [expr {[dict get $figure idd] * 1e9}] [settle_text [dict get $figure settle_1.8]]]
    }
    return [join $lines \n]\n
}

# A seed list as runs of consecutive seeds: {1 2 3 5} reads "1 to 3 and 5".
proc ::pirefsizer::rows::seed_text {seeds} {
    set runs {}
    foreach seed $seeds {
        if {$runs ne {} && $seed == [lindex $runs end end] + 1} {
            lset runs end end $seed
        } else {
            lappend runs [list $seed $seed]
        }
    }
    set parts [lmap run $runs {
        lassign $run first last
        expr {$first == $last ? $first : "$first to $last"}
    }]
    if {[llength $parts] < 2} {
        return [join $parts]
    }
    return "[join [lrange $parts 0 end-1] {, }] and [lindex $parts end]"
}

proc ::pirefsizer::rows::settle_text {value} {
    if {$value eq "never"} {
        return "not settled"
    }
    return [format %.1f [expr {$value * 1e6}]]
}

# PSRR
# A 10 mV, 1 kHz ripple on the supply once the core runs, with the rated
# load; Vref's peak-to-peak over the last millisecond against the ripple's.
proc ::pirefsizer::rows::psrr_deck {sizing models netlist code temperature supply title} {
    variable load
    variable ripple
    set lines [::pirefsizer::bench::harness $sizing $models $netlist $code $load]
    lappend lines "VDD vdd ripple pwl 0 0 100u $supply" "VRIPPLE ripple 0 sin(0 $ripple 1k 3m)"
    set control [list "option temp=$temperature" "option method=gear" \
        "tran 2u 6m 0 5u uic" \
        "meas tran top max v(vref) from=5m to=6m" "meas tran bottom min v(vref) from=5m to=6m" \
        "meas tran t find v(xv.t) at=6m" "meas tran e2 find v(xv.e2) at=6m"]
    return [dict create names {top bottom t e2} deck [::pirefsizer::run::deck $title \
        [join $lines \n] [join $control \n]]]
}

# PSRR in dB from Vref's peak-to-peak and the ripple's amplitude.
proc ::pirefsizer::rows::psrr_db {top bottom ripple} {
    foreach {name value} [list top $top bottom $bottom ripple $ripple] {
        if {![::pirefsizer::run::number $value]} {
            error "psrr: $name is \"$value\", not a number"
        }
    }
    set swing [expr {$top - $bottom}]
    if {$swing <= 0} {
        error "psrr: Vref does not move (peak-to-peak $swing V)"
    }
    return [expr {20.0 * log10(2.0 * $ripple / $swing)}]
}

proc ::pirefsizer::rows::psrr {spec} {
    variable ripple
    variable offset_limit
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    set netlist [file join $folder vref.spice]
    set middle [expr {1 << ([dict get $sizing trim bits] - 1)}]
    set jobs [dict create]
    dict for {name corner} [::pirefsizer::bench::corner_models $spec] {
        set job [psrr_deck $sizing [dict get $corner models] $netlist $middle [dict get $corner temp] \
            [dict get $corner vdd] "PSRR, $name"]
        dict set job folder [::pirefsizer::run::folder $spec rows/psrr_$name]
        dict set jobs $name $job
    }
    set results [::pirefsizer::run::batch $jobs]
    set lines [list "# PSRR figures" "" "Generated by \`pirefsizer bench psrr\`. Do not edit." ""]
    lappend lines [format "A %g V, 1 kHz ripple on the supply from 3 ms, Vref's peak-to-peak from 5\
        to 6 ms, the middle code, 2 pF on VREF, each corner at its supply and temperature." $ripple] ""
    lappend lines "| Corner | PSRR at 1 kHz (dB) | Vref peak-to-peak (uV) |" "|---|---|---|"
    set figures [dict create]
    dict for {name values} $results {
        if {abs([dict get $values t] - [dict get $values e2]) > $offset_limit || [dict get $values e2] < 0.3} {
            error "psrr: the core at $name has not started"
        }
        set db [psrr_db [dict get $values top] [dict get $values bottom] $ripple]
        dict set figures $name $db
        lappend lines [format "| %s | %.1f | %.1f |" $name $db \
            [expr {([dict get $values top] - [dict get $values bottom]) * 1e6}]]
    }
    set path [file join $folder rows psrr.md]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "psrr: [dict size $results] runs, report in $path"
    return $figures
}
