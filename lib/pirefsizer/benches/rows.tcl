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
    variable stillness 5e-4         ;# swing of Vref and E3 over the last 100 us, of their value
    variable rail 0.05              ;# every probed node within the supplies by this, V
    variable branch_band 0.1        ;# R3's drop over R1's, against the drawn gain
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

    # Gear, because the trapezoidal rule left E3 and the segment nodes
    # ringing from step to step (40 mV at 1.8 V and -40 C) under a still Vref.
    set control [list "option method=gear"]
    set names {}
    set index 0
    foreach point $points {
        lassign $point temperature supply
        lappend control "option temp=$temperature" \
            "alter @vdd\[pwl\] = \[ 0 0 $ramp $supply \]" "tran 2u $stop 0 10u uic"
        foreach {name probe} [list out v(vref) e3 v(xv.e3) t v(xv.t) e2 v(xv.e2) e1 v(xv.e1) \
                idd i(vdd)] {
            lappend control "meas tran p${index}_$name find $probe at=$stop"
            lappend names p${index}_$name
        }
        lassign [tail_measures p$index $late $stop] tail measured
        lappend control {*}$tail
        lappend names {*}$measured
        incr index
    }
    return [dict create names $names points $points deck \
        [::pirefsizer::run::deck $title [join $lines \n] [join $control \n]]]
}

# The swing of Vref and E3 from LATE to the end.
proc ::pirefsizer::rows::tail_measures {prefix late stop} {
    set lines [list "meas tran ${prefix}_outpp pp v(vref) from=$late to=$stop" \
        "meas tran ${prefix}_e3pp pp v(xv.e3) from=$late to=$stop"]
    return [list $lines [list ${prefix}_outpp ${prefix}_e3pp]]
}

# One point from a run: a running, settled core, else an error. With the
# supply given, every probed node must lie within the supplies, since the
# kit resistor's spurious states can hold a running-looking core above VDD.
# With the drawn gain given, R3's drop must follow R1's: a spurious state
# inside R3 left Vref at 0.19 V under a running core and a still E3.
proc ::pirefsizer::rows::point {values index what {supply ""} {gain ""}} {
    variable offset_limit
    variable stillness
    variable rail
    variable branch_band
    set required {out e3 t e2 idd outpp e3pp}
    if {$gain ne ""} {
        lappend required e1
    }
    foreach name $required {
        if {![dict exists $values p${index}_$name]} {
            error "rows: $what has no $name"
        }
        set $name [dict get $values p${index}_$name]
        if {![::pirefsizer::run::number [set $name]]} {
            error "rows: $what gives \"[set $name]\" for $name"
        }
    }
    if {$supply ne ""} {
        foreach name {out e3 t e2} {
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
    foreach {name swing level} [list Vref $outpp $out E3 $e3pp $e3] {
        if {$swing < 0 || $swing > $stillness * abs($level)} {
            error [format "rows: %s swings %.3f mV on %s over the last 100 us" $what \
                [expr {$swing * 1e3}] $name]
        }
    }
    if {$gain ne ""} {
        if {$t - $e1 <= 0} {
            error [format "rows: %s has %.3f mV across R1" $what [expr {($t - $e1) * 1e3}]]
        }
        set ratio [expr {($out - $e3) / ($t - $e1)}]
        if {abs($ratio / $gain - 1.0) > $branch_band} {
            error [format "rows: %s has %.2f times R1's drop across R3, where the drawn gain is %.2f" \
                $what $ratio $gain]
        }
    }
    return [dict create vref $out e3 $e3 idd [expr {-$idd}]]
}

# CALIBRATION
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
    set title "Rows, [file tail $name], code $code"
    set job [points_deck $sizing $models $netlist $code $points $seed $title]
    dict set job folder [::pirefsizer::run::folder $spec $name]
    dict set job remake [list $sizing $models $netlist $code $points $seed $title]
    return $job
}

# Runs the jobs; a job whose points fail the checks, or whose transient
# ngspice aborts (a time step too small on a supply ramp was seen), is run
# again with the next attempt's ramp. Returns the results and the attempts
# each needed.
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
        set out [::pirefsizer::run::batch $batch aborted]
        set pending {}
        dict for {name message} $aborted {
            if {![dict exists $jobs $name remake]} {
                error $message
            }
            dict set used $name [expr {$attempt + 1}]
            dict set failures $name $message
            lappend pending $name
        }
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
    set gain ""
    if {[dict exists $job remake]} {
        lassign [dict get $job remake] sizing models netlist code
        set gain [gain_at $sizing $code]
    }
    set list {}
    set index 0
    foreach point [dict get $job points] {
        lappend list [dict merge [point [dict get $results $name] $index "$name at $point" \
            [lindex $point 1] $gain] \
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

# The jobs of one sweep: one run under the simulator's law, and one run for
# each temperature under the card's, since the sheet is set per temperature.
proc ::pirefsizer::rows::sweep_jobs {spec base name sizing models netlist code points seed law card} {
    if {$law eq "sim"} {
        return [dict create $name [job $spec $base/$name $sizing $models $netlist $code $points $seed]]
    }
    set groups [dict create]
    foreach point $points {
        dict lappend groups [lindex $point 0] $point
    }
    set jobs [dict create]
    dict for {temp group} $groups {
        dict set jobs $name@$temp [job $spec $base/${name}_t$temp $sizing \
            [::pirefsizer::law::models $models card $card $temp] $netlist $code $group $seed]
    }
    return $jobs
}

proc ::pirefsizer::rows::sweep_values {results jobs name} {
    set list {}
    dict for {key job} $jobs {
        if {$key eq $name || [string match $name@* $key]} {
            lappend list {*}[values $results $key $job]
        }
    }
    if {$list eq {}} {
        error "rows: no run of $name"
    }
    return $list
}

# Checked before any run: the statistics need two samples, and the report
# names the sample whose codes are all swept.
proc ::pirefsizer::rows::seeds_check {list sweep} {
    if {[llength $list] < 2} {
        error "rows: the seed list \"$list\" holds [llength $list] seeds, at least 2 are needed"
    }
    set seen [dict create]
    foreach seed $list {
        if {![string is integer -strict $seed] || $seed < 1} {
            error "rows: seed \"$seed\" is not a whole number of 1 or more"
        }
        if {[dict exists $seen $seed]} {
            error "rows: seed $seed is named twice"
        }
        dict set seen $seed 1
    }
    if {$sweep ne "" && ![dict exists $seen $sweep]} {
        error "rows: the seed list lacks seed $sweep, the sample whose codes are all swept"
    }
}

# Command-line options of the rows bench: the resistor law of the parts, the
# law whose nominal part sets the target, and the mismatch seeds.
proc ::pirefsizer::rows::options {words} {
    variable seeds
    set options [dict create law sim seeds $seeds]
    while {[llength $words] > 0} {
        set words [lassign $words option]
        if {$option ni {--law --target --seeds} || [llength $words] == 0} {
            error "rows: options are --law sim|card, --target sim|card and --seeds FIRST-LAST|LIST"
        }
        set words [lassign $words value]
        switch -- $option {
            --law - --target {
                if {$value ni $::pirefsizer::law::laws} {
                    error "rows: $option \"$value\" is neither sim nor card"
                }
                dict set options [string range $option 2 end] $value
            }
            --seeds {
                if {[regexp {^(\d+)-(\d+)$} $value -> first last]} {
                    if {$last < $first} {
                        error "rows: --seeds $value runs backwards"
                    }
                    set value {}
                    for {set seed $first} {$seed <= $last} {incr seed} {
                        lappend value $seed
                    }
                } else {
                    set value [split $value ,]
                }
                dict set options seeds $value
            }
        }
    }
    if {![dict exists $options target]} {
        dict set options target [dict get $options law]
    }
    return $options
}

# The default run keeps the folder that make rows copies from; a run of the
# simulator's law on other seeds goes beside it.
proc ::pirefsizer::rows::base {law target {custom 0}} {
    if {$law eq "sim" && $target eq "sim"} {
        return [expr {$custom ? "rows_sim" : "rows"}]
    }
    if {$law eq $target} {
        return rows_$law
    }
    return rows_${law}_${target}_target
}

proc ::pirefsizer::rows::main {spec {words {}}} {
    variable temps
    variable supplies
    variable sweep_seed
    set options [options $words]
    set law [dict get $options law]
    set aim_law [dict get $options target]
    set seeds [dict get $options seeds]
    set full [expr {$law eq "sim" && $aim_law eq "sim"}]
    seeds_check $seeds [expr {$full ? $sweep_seed : ""}]
    set custom [expr {[join $seeds ,] ne [join $::pirefsizer::rows::seeds ,]}]
    set base [base $law $aim_law $custom]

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

    # the card's law of every part, and the emulation against the hand figure
    set nominal_models [::pirefsizer::study::models $library tt nom nom 0]
    set mismatch_models [::pirefsizer::study::models $library tt nom nom 1]
    set nominal_card [::pirefsizer::law::card $nominal_models]
    set unit {}
    if {!$full} {
        set unit [::pirefsizer::law::unit_check $spec $nominal_models $nominal_card \
            [dict get $sizing r_array width] [dict get $sizing r_array length]]
        incr runs [llength $unit]
    }

    # target from the nominal sweep, under the target's law
    set points [lmap temp $temps {list $temp $low}]
    set jobs [sweep_jobs $spec $base nominal $sizing $nominal_models $netlist $middle $points "" \
        $aim_law $nominal_card]
    lassign [execute jobs] results used
    set retried [dict create]
    dict for {name count} $used {
        incr runs $count
        if {$count > 1} {
            dict set retried $name $count
        }
    }
    set nominal [sweep_values $results $jobs nominal]
    set goal [target $temps [series $nominal $low vref] [series $nominal $low e3]]
    dict set goal gain [expr {[gain_at $sizing $middle] * [dict get $goal scale]}]
    set aim [dict get $goal target]

    # one reading at 27 C and 1.8 V for every corner and sample
    set parts [dict create]
    dict for {name corner} $corners {
        dict set parts $name [dict create seed "" temp [dict get $corner temp] \
            models [dict get $corner models] card [::pirefsizer::law::card [dict get $corner models]]]
    }
    foreach seed $seeds {
        dict set parts mc_$seed [dict create seed $seed temp 27 models $mismatch_models card $nominal_card]
    }
    set jobs [dict create]
    dict for {name part} $parts {
        set jobs [dict merge $jobs [sweep_jobs $spec $base read_$name $sizing [dict get $part models] \
            $netlist $middle [list [list 27 $low]] [dict get $part seed] $law [dict get $part card]]]
    }
    lassign [execute jobs] results used
    dict for {name count} $used {
        incr runs $count
        if {$count > 1} {
            dict set retried $name $count
        }
    }
    dict for {name part} $parts {
        set reading [dict get [lindex [sweep_values $results $jobs read_$name] 0] vref]
        lassign [::pirefsizer::calibrate::pick $sizing $reading $aim $law] code predicted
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
        set jobs [dict merge $jobs [sweep_jobs $spec $base $name $sizing [dict get $part models] \
            $netlist [dict get $part code] $points [dict get $part seed] $law [dict get $part card]]]
    }

    # settling at the five corners and all codes at one sample, under the
    # simulator's law only, which is the law the sign-off judges
    if {$full} {
        dict for {name corner} $corners {
            foreach supply [list $low $high] {
                set job [settle_deck $sizing [dict get $parts $name models] $netlist \
                    [dict get $parts $name code] [dict get $corner temp] $supply \
                    "Settling, $name, $supply V"]
                dict set job folder [::pirefsizer::run::folder $spec $base/settle_${name}_$supply]
                dict set jobs settle_${name}_$supply $job
            }
        }
        foreach seed $seeds {
            set job [settle_deck $sizing $mismatch_models $netlist [dict get $parts mc_$seed code] \
                27 $low "Settling, sample $seed, $low V" $seed]
            dict set job folder [::pirefsizer::run::folder $spec $base/settle_mc_$seed]
            dict set jobs settle_mc_$seed $job
        }
        for {set code 0} {$code < (1 << $bits)} {incr code} {
            dict set jobs code_$code [job $spec $base/code_$code $sizing $mismatch_models $netlist \
                $code [list [list 27 $low]] $sweep_seed]
        }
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
        set points [sweep_values $results $jobs $name]
        set temp [dict get $part temp]
        set line [lmap supply $supplies {pick $points $temp $supply vref}]
        dict set figures $name [dict create code [dict get $part code] \
            untrimmed [dict get $part reading] trimmed [pick $points 27 $low vref] \
            tc_low [::pirefsizer::measure::box_tc $temps [series $points $low vref]] \
            tc_high [::pirefsizer::measure::box_tc $temps [series $points $high vref]] \
            idd [pick $points 27 $high idd] idd_temps [series $points $high idd] \
            line [::pirefsizer::measure::line_reg $supplies $line]]
    }
    set sweep {}
    if {$full} {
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
        for {set code 0} {$code < (1 << $bits)} {incr code} {
            set vref [dict get [lindex [values $results code_$code [dict get $jobs code_$code]] 0] vref]
            if {$sweep eq {} || abs($vref - $aim) < abs([lindex $sweep 1] - $aim)} {
                set sweep [list $code $vref]
            }
        }
    }
    set context [dict create law $law target_law $aim_law seeds $seeds unit $unit \
        card $nominal_card base $base]
    set report [report $sizing $goal $parts $figures $sweep $runs $retried $context]
    file mkdir [file join $folder $base]
    set path [file join $folder $base report.md]
    set channel [open $path w]
    puts -nonewline $channel $report
    close $channel
    if {$law eq $aim_law} {
        set channel [open [file join $folder $base target_$law.tcl] w]
        puts -nonewline $channel [target_text $goal $law]
        close $channel
    }
    puts "rows: $runs runs, report in $path"
    return $path
}

# The target of one law, for pirefsizer calibrate.
proc ::pirefsizer::rows::target_text {goal law} {
    return [format "# Generated by pirefsizer bench rows --law %s from the emitted vref schematic; do not edit.\nlaw %s\ntarget %.6f\nscale %.6f\ngain %.4f\ntc %.3f\n" \
        $law $law [dict get $goal target] [dict get $goal scale] [dict get $goal gain] \
        [dict get $goal tc]]
}

# REPORT
proc ::pirefsizer::rows::law_text {law} {
    return [expr {$law eq "card" ? "the model card's law (emulated)" : "the simulator's law (flat body)"}]
}

# Gain m R3/R1 at a code, from the drawn units and the switches' Ron.
proc ::pirefsizer::rows::gain_at {sizing code} {
    return [expr {[dict get $sizing design output_ratio] * [::pirefsizer::calibrate::r3_at $sizing $code] \
        / [dict get $sizing r1 drawn]}]
}

proc ::pirefsizer::rows::report {sizing goal parts figures sweep runs retried context} {
    variable temps
    variable supplies
    set seeds [dict get $context seeds]
    set law [dict get $context law]
    set aim_law [dict get $context target_law]
    set full [expr {$law eq "sim" && $aim_law eq "sim"}]
    set bits [dict get $sizing trim bits]
    set middle [expr {1 << ($bits - 1)}]
    set top [expr {(1 << $bits) - 1}]
    set lines [list "# Schematic row figures" ""]
    set command "pirefsizer bench rows"
    if {!$full} {
        append command " --law $law --target $aim_law"
    }
    if {[join $seeds ,] ne [join $::pirefsizer::rows::seeds ,]} {
        append command " --seeds [join $seeds ,]"
    }
    lappend lines "Generated by \`$command\` from the emitted vref schematic. Do not edit." ""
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
    lappend lines "Resistor law of the parts: [law_text $law]. Law of the nominal part that sets\
        the target: [law_text $aim_law]." ""
    lappend lines [format "Calibration target %.5f V: the Vref of least box TC of the nominal\
        schematic at the middle code under the target's law (PTAT part scaled by %.5f, %.2f\
        ppm/C). Every part is read once at 27 C and 1.8 V at the middle code and keeps the code\
        picked from that reading." \
        [dict get $goal target] [dict get $goal scale] [dict get $goal tc]] ""
    if {!$full} {
        lappend lines "Settling and the sweep of every code run under the simulator's law\
            only (\`pirefsizer bench rows\` without options), which is the law the sign-off\
            judges; they are not run here." ""
    }

    if {[dict get $context unit] ne {}} {
        set card [dict get $context card]
        lappend lines "## The card's resistor law" ""
        lappend lines [format "This ngspice applies no temperature coefficient to the body of\
            \`res_xhigh_po\`, so the bench emulates the card. At each temperature it sets the\
            kit's sheet parameter \`%s\` to the card's sheet (%.1f ohm at tt) times 1 + tc1 dT\
            + tc2 dT^2 about %.0f C (tc1 %.4g /K, tc2 %.3g /K^2, from the card's \`resbody\`),\
            in a \`.param\` that keeps the kit's own variation term. Each temperature then runs\
            in a deck of its own. The heads keep the card's \`reshead\` law (tc1 %.3g /K, tc2\
            %.3g /K^2), which ngspice applies. One drawn unit (%s x %s um) at 0.1 V against the\
            hand figure, which fails beyond 0.1 %%:" $::pirefsizer::law::parameter \
            [dict get $card sheet] [dict get $card body tnom] [dict get $card body tc1] \
            [dict get $card body tc2] [dict get $card head tc1] [dict get $card head tc2] \
            [dict get $sizing r_array width] [dict get $sizing r_array length]] ""
        lappend lines "| Temperature (C) | simulated (ohm) | hand, heads with their law (ohm) | difference | hand, heads flat (ohm) |" "|---|---|---|---|---|"
        foreach check [dict get $context unit] {
            lappend lines [format "| %s | %.1f | %.1f | %+.4f %% | %.1f |" [dict get $check temp] \
                [dict get $check ohms] [dict get $check hand] [expr {[dict get $check excess] * 100}] \
                [dict get $check flat_heads]]
        }
        lappend lines ""
    }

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
            [settle_of $figure settle_1.8] [settle_of $figure settle_3.3]]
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
    if {$full} {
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

    # supply current over temperature
    lappend lines "" "## Supply current over temperature at [lindex $supplies end] V" ""
    lappend lines "| Part | Idd at [join $temps { / }] C (nA) | largest |" "|---|---|---|"
    set worst {}
    dict for {name figure} $figures {
        set values [lmap value [dict get $figure idd_temps] {expr {$value * 1e9}}]
        set largest [tcl::mathfunc::max {*}$values]
        set at [lindex $temps [lsearch -exact -real $values $largest]]
        if {[string match mc_* $name]} {
            if {$worst eq {} || $largest > [lindex $worst 1]} {
                set worst [list $name $largest $at]
            }
            continue
        }
        lappend lines [format "| %s | %s | %.1f at %s C |" $name \
            [join [lmap value $values {format %.1f $value}] { / }] $largest $at]
    }
    lappend lines [format "| samples, worst | | %.1f at %s C (%s) |" [lindex $worst 1] \
        [lindex $worst 2] [lindex $worst 0]]

    # trim window
    set codes [dict create]
    dict for {name figure} $figures {
        dict set codes $name [dict get $figure code]
    }
    set window [window $codes $seeds $top]
    lappend lines "" "## Trim window" ""
    lappend lines [format "The nominal part (tt) picks code %d of 0 to %d, so %d steps are left\
        below it and %d above. The corners pick codes %d to %d, and the samples %d to %d, with a\
        sigma of %.2f steps (3 sigma %.1f). Below the nominal code the window must hold 3 sigma\
        plus the corners' %d steps, %.1f steps, and holds %d (%s); above it must hold %.1f steps\
        and holds %d (%s)." [dict get $window nominal] $top [dict get $window left_low] \
        [dict get $window left_high] {*}[dict get $window corners] {*}[dict get $window samples] \
        [dict get $window sigma] [dict get $window spread] [dict get $window below] \
        [dict get $window need_low] [dict get $window left_low] \
        [expr {[dict get $window low_ok] ? "enough" : "too few"}] [dict get $window need_high] \
        [dict get $window left_high] [expr {[dict get $window high_ok] ? "enough" : "too few"}]]

    # gain of least TC against the sizing
    set sizing_law [expr {$aim_law eq "card" ? "card" : "sim"}]
    set drawn [gain_at $sizing $middle]
    set found [dict get $goal gain]
    set equations [dict get $sizing gain $sizing_law gain]
    lappend lines "" "## Gain of least TC" ""
    lappend lines [format "The middle code draws a gain m R3/R1 of %.3f. The nominal part's least\
        box TC under the target's law lies at %.5f times its PTAT part, a gain of %.3f. The sizing's\
        equations give %.3f for that law (target %.5f V), %+.2f %% from the bench." $drawn \
        [dict get $goal scale] $found $equations [dict get $sizing gain $sizing_law target] \
        [expr {($equations / $found - 1.0) * 100}]]

    if {$sweep ne {}} {
        variable sweep_seed
        set picked [dict get $parts mc_$sweep_seed code]
        lappend lines "" "## Calibration against a sweep of every code" ""
        lappend lines [format "Sample %d: the reading picks code %d (predicted %.5f V); the sweep of\
            all %d codes puts code %d nearest the target (%.5f V)." $sweep_seed $picked \
            [dict get $parts mc_$sweep_seed predicted] [expr {1 << $bits}] \
            [lindex $sweep 0] [lindex $sweep 1]]
    }

    lappend lines "" "## Every sample" "" "| Seed | code | untrimmed (V) | trimmed (V) | TC 1.8 / 3.3 V (ppm/C) | line (%/V) | Idd (nA) | settling, 1.8 V (us) |" "|---|---|---|---|---|---|---|---|"
    foreach seed $seeds {
        set figure [dict get $figures mc_$seed]
        lappend lines [format "| %d | %d | %.5f | %.5f | %.1f / %.1f | %.3f | %.1f | %s |" $seed \
            [dict get $figure code] [dict get $figure untrimmed] [dict get $figure trimmed] \
            [dict get $figure tc_low] [dict get $figure tc_high] [dict get $figure line] \
            [expr {[dict get $figure idd] * 1e9}] [settle_of $figure settle_1.8]]
    }
    return [join $lines \n]\n
}

# Codes left on each side of the nominal part's code against 3 sigma of the
# samples' codes plus the corners' reach on that side.
proc ::pirefsizer::rows::window {codes seeds top} {
    if {![dict exists $codes tt]} {
        error "window: no code of the nominal part (tt)"
    }
    set corner_codes {}
    dict for {name code} $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            error "window: $name has code \"$code\", not 0 to $top"
        }
        if {![string match mc_* $name]} {
            lappend corner_codes $code
        }
    }
    set sample_codes [lmap seed $seeds {
        if {![dict exists $codes mc_$seed]} {
            error "window: no code of sample $seed"
        }
        dict get $codes mc_$seed
    }]
    set stats [::pirefsizer::measure::stats $sample_codes]
    set nominal [dict get $codes tt]
    set spread [expr {3.0 * [dict get $stats sigma]}]
    set below [expr {$nominal - [tcl::mathfunc::min {*}$corner_codes]}]
    set above [expr {[tcl::mathfunc::max {*}$corner_codes] - $nominal}]
    set need_low [expr {$spread + $below}]
    set need_high [expr {$spread + $above}]
    set left_low $nominal
    set left_high [expr {$top - $nominal}]
    return [dict create nominal $nominal sigma [dict get $stats sigma] spread $spread \
        below $below above $above need_low $need_low need_high $need_high \
        left_low $left_low left_high $left_high \
        low_ok [expr {$left_low >= $need_low}] high_ok [expr {$left_high >= $need_high}] \
        corners [list [tcl::mathfunc::min {*}$corner_codes] [tcl::mathfunc::max {*}$corner_codes]] \
        samples [list [tcl::mathfunc::min {*}$sample_codes] [tcl::mathfunc::max {*}$sample_codes]]]
}

proc ::pirefsizer::rows::settle_of {figure key} {
    if {![dict exists $figure $key]} {
        return "not run"
    }
    return [settle_text [dict get $figure $key]]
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
