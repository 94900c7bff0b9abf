namespace eval ::pirefsizer::bench {
    variable trim_corners {ss_cold fs_cold}
    variable trim_supplies {1.8 3.3}
    variable pnp sky130_fd_pr__pnp_05v5_W3p40L3p40

    # Ron from the bench against Ron from the switch table at the same node:
    # loose enough for the table's steps in channel voltage, tight enough to
    # catch a factor of 2 or a body on the wrong node.
    variable table_tolerance 0.25

    # The law bench against the sizing's curve: the table's interpolation
    # and the switch Ron leave tenths of a millivolt; a swapped or doubled
    # PTAT part is hundreds.
    variable law_tolerance 2e-3
}

# NETLISTS
# Ports of a subcircuit, continuation lines included.
proc ::pirefsizer::bench::ports {netlist name} {
    set text [::pirefsizer::contents $netlist netlist]
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "netlist $netlist: no subcircuit $name"
}

# Instance line from a map of port to bench node; every port must be mapped.
proc ::pirefsizer::bench::instance {name subckt ports nodes} {
    set line [list X$name]
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "bench: port $port of $subckt has no node"
        }
        lappend line [dict get $nodes $port]
    }
    lappend line $subckt
    return [join $line " "]
}

# OUTPUT BRANCH
# The output branch alone: Q3, the R3 string with its segments, and the
# switches. An ideal source holds x*VT across R1, and a current-controlled
# source feeds m times its current into VREF. Both exist only in the benches.
proc ::pirefsizer::bench::branch {sizing models arrays switches temperature supply code} {
    variable pnp
    set bits [dict get $sizing trim bits]
    set factor [dict get $sizing design peak_factor]
    set ratio [dict get $sizing design output_ratio]
    set vt [::pirefsizer::characterise::thermal_voltage $temperature]

    set nodes [dict create T t E1 e1 VREF vref E3 e3 VSS 0 VDD vdd]
    for {set bit 1} {$bit <= $bits} {incr bit} {
        dict set nodes N$bit n$bit
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set nodes TRIM$bit trim$bit
    }
    set array_ports [ports $arrays r_array]
    set switch_ports [ports $switches trim]

    # Every op goes straight to gmin stepping. A direct Newton step from zero
    # across the string of behavioural resistor bodies can overflow one (an
    # error at -35 C), and a point recovered after it sat 0.14 mV off.
    set lines [list $models ".options noopiter" ".include $arrays" ".include $switches"]
    lappend lines "VDD vdd 0 $supply"
    lappend lines [format "VPTAT t 0 %.9g" [expr {$factor * $vt}]] "VR1 e1 0 0"
    lappend lines "FOUT 0 vref VR1 $ratio"
    lappend lines [instance array r_array $array_ports $nodes]
    lappend lines [instance switches trim $switch_ports $nodes]
    lappend lines "XQ3 0 0 e3 $pnp"
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [expr {($code >> $bit) & 1 ? $supply : 0}]
        lappend lines "VTRIM$bit trim$bit 0 $level"
    }
    return [join $lines \n]
}

# TRIM BENCH
proc ::pirefsizer::bench::trim_deck {sizing models arrays switches corner supply code} {
    set bits [dict get $sizing trim bits]
    set ratio [dict get $sizing design output_ratio]
    set temperature [dict get $corner temp]
    set netlist [branch $sizing $models $arrays $switches $temperature $supply $code]

    set printed [list "let i3 = $ratio * i(VR1)" "print i3" "print v(vref)" "print v(e3)"]
    set names [list i3 v(vref) v(e3)]
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lappend printed "print v(n$bit)"
        lappend names v(n$bit)
    }
    set control [list "option temp=$temperature" op {*}$printed]
    set title "Trim bench, [dict get $corner name], $supply V, code $code"
    return [dict create names $names deck [::pirefsizer::run::deck $title \
        $netlist [join $control \n]]]
}

# Q3 LAW BENCH
# The sized branch over temperature at one code; the source across R1
# follows x*VT at every point.
proc ::pirefsizer::bench::law_deck {sizing models arrays switches temps supply code} {
    set factor [dict get $sizing design peak_factor]
    set netlist [branch $sizing $models $arrays $switches 27 $supply $code]
    set control {}
    set names {}
    set index 0
    foreach temperature $temps {
        set vt [::pirefsizer::characterise::thermal_voltage $temperature]
        lappend control "option temp=$temperature" \
            [format "alter VPTAT = %.9g" [expr {$factor * $vt}]] op \
            "let vref_$index = v(vref)" "print vref_$index"
        lappend names vref_$index
        incr index
    }
    set title "Q3 law bench, tt, $supply V, code $code"
    return [dict create names $names deck [::pirefsizer::run::deck $title \
        $netlist [join $control \n]]]
}

# Code whose gain, with Ron at tt and 27 C, lies nearest the wanted gain.
proc ::pirefsizer::bench::nearest_code {sizing gain} {
    set trim [dict get $sizing trim]
    set bits [dict get $trim bits]
    set strings [dict get $sizing r_array strings]
    set fixed {}
    foreach string $strings {
        if {[dict get $string name] eq "R3"} {
            set fixed [dict get $string units]
        }
    }
    if {$fixed eq {}} {
        error "bench: the sizing names no R3 string"
    }
    set unit [dict get $sizing r_array unit_ohms]
    set r1 [dict get $sizing r1 drawn]
    set ratio [dict get $sizing design output_ratio]
    set best {}
    for {set code 0} {$code < (1 << $bits)} {incr code} {
        set value [::pirefsizer::sizing::gain_at $code $fixed $unit [dict get $trim rons] $r1 $ratio]
        if {$best eq {} || abs($value - $gain) < abs([lindex $best 1] - $gain)} {
            set best [list $code $value]
        }
    }
    return $best
}

# Largest difference between bench and prediction, in volts.
proc ::pirefsizer::bench::law_check {bench predicted tolerance} {
    if {[llength $bench] != [llength $predicted] || [llength $bench] == 0} {
        error "Q3 law bench: [llength $bench] bench and [llength $predicted] predicted points"
    }
    set worst 0.0
    foreach value $bench expected $predicted {
        foreach number [list $value $expected] {
            if {![::pirefsizer::run::number $number]} {
                error "Q3 law bench: \"$number\" is not a number"
            }
        }
        set worst [expr {max($worst, abs($value - $expected))}]
    }
    if {$worst > $tolerance} {
        error [format "Q3 law bench: Vref is %.2f mV from the sizing's curve, outside %.2f mV" \
            [expr {$worst * 1e3}] [expr {$tolerance * 1e3}]]
    }
    return $worst
}

# Node voltages from E3 up to N(bits), from a run's values.
proc ::pirefsizer::bench::node_voltages {values bits} {
    set voltages [list [dict get $values v(e3)]]
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lappend voltages [dict get $values v(n$bit)]
    }
    return $voltages
}

# FIGURES
# open and closed: node voltages E3..N(bits) at code 0 and at all ones.
# A closed switch carries the current less what its segment takes.
proc ::pirefsizer::bench::switch_figures {open closed current} {
    if {[llength $open] != [llength $closed] || [llength $open] < 2} {
        error "trim bench: [llength $open] open and [llength $closed] closed node voltages"
    }
    foreach value [concat $open $closed [list $current]] {
        if {![::pirefsizer::run::number $value]} {
            error "trim bench: \"$value\" is not a number"
        }
    }
    if {$current <= 0} {
        error "trim bench: the output current is $current, not above zero"
    }
    set segments {}
    set rons {}
    for {set bit 0} {$bit < [llength $open] - 1} {incr bit} {
        set next [expr {$bit + 1}]
        set across [expr {[lindex $open $next] - [lindex $open $bit]}]
        if {$across <= 0} {
            error "trim bench: segment $bit drops $across V with its switch open"
        }
        set segment [expr {$across / $current}]
        set drop [expr {[lindex $closed $next] - [lindex $closed $bit]}]
        set through [expr {$current - $drop / $segment}]
        lappend segments $segment
        lappend rons [expr {$drop / $through}]
    }
    set lsb [lindex $segments 0]
    set shares [lmap ron $rons {expr {$ron / $lsb}}]
    return [dict create segments $segments rons $rons lsb $lsb shares $shares \
        highest [lindex $open end]]
}

# The greatest share of the LSB over the runs, each a dict with name and
# shares; fails above the limit.
proc ::pirefsizer::bench::share_check {runs limit} {
    set worst -1.0
    set where {}
    foreach run $runs {
        set bit 0
        foreach share [dict get $run shares] {
            if {$share > $worst} {
                set worst $share
                set where "[dict get $run name], switch $bit"
            }
            incr bit
        }
    }
    if {$where eq {}} {
        error "trim bench: no switch to judge"
    }
    if {$worst > $limit} {
        error [format "trim bench: Ron takes %.1f %% of the LSB at %s, above %.1f %%" \
            [expr {$worst * 100}] $where [expr {$limit * 100}]]
    }
    return [dict create worst $worst where $where margin [expr {$limit - $worst}]]
}

proc ::pirefsizer::bench::table_check {bench table what} {
    variable table_tolerance
    set excess [expr {double($bench) / $table - 1.0}]
    if {abs($excess) > $table_tolerance} {
        error [format "trim bench: %s Ron %.0f ohm is %+.1f %% from the table's %.0f ohm,\
            outside %.0f %%" $what $bench [expr {$excess * 100}] $table \
            [expr {$table_tolerance * 100}]]
    }
    return $excess
}

proc ::pirefsizer::bench::trim {spec} {
    variable trim_corners
    variable trim_supplies
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    ::pirefsizer::characterise::load [file join $folder devices.tcl]
    set arrays [file join $folder r_array.spice]
    set switches [file join $folder trim.spice]
    foreach path [list $arrays $switches] {
        if {![file exists $path]} {
            error "trim bench: no $path, run pirefsizer emit first"
        }
    }
    set bits [dict get $sizing trim bits]
    set ones [expr {(1 << $bits) - 1}]
    set top [expr {$bits - 1}]
    set msb [expr {1 << $top}]
    set library [::pirefsizer::spec::library [dict get $spec kit]]
    set limits [file join [pwd] signoff [dict get $spec block].limits.toml]
    set corners [::pirefsizer::study::corners $limits]

    set jobs [dict create]
    foreach name $trim_corners {
        set corner [dict merge [dict get $corners $name] [list name $name]]
        set models [::pirefsizer::study::models $library [dict get $corner process] \
            [dict get $corner res] [dict get $corner cap] 0]
        foreach supply $trim_supplies {
            foreach code [list 0 $ones $msb] {
                set job [trim_deck $sizing $models $arrays $switches $corner $supply $code]
                dict set job folder [::pirefsizer::run::folder $spec trim_${name}_${supply}_$code]
                dict set jobs [list $name $supply $code] $job
            }
        }
    }
    set temps [::pirefsizer::characterise::table_temperatures $spec]
    set gain [dict get $sizing gain sim gain]
    lassign [nearest_code $sizing $gain] law_code law_gain
    set models [::pirefsizer::study::models $library tt nom nom 0]
    set job [law_deck $sizing $models $arrays $switches $temps [lindex $trim_supplies 0] $law_code]
    dict set job folder [::pirefsizer::run::folder $spec q3_law]
    dict set jobs law $job
    set results [::pirefsizer::run::batch $jobs]

    # Q3 law: the sized branch against the sizing's own curve
    variable law_tolerance
    set law [::pirefsizer::characterise::resistor_law [dict get $sizing design width] tt]
    lassign [::pirefsizer::sizing::curve [list ::pirefsizer::sizing::emitter tt] $temps \
        [dict get $sizing r1 drawn] $law [dict get $sizing design output_ratio] \
        [dict get $sizing design peak_factor] $law_gain] predicted
    set bench {}
    for {set index 0} {$index < [llength $temps]} {incr index} {
        lappend bench [dict get $results law vref_$index]
    }
    set law_error [law_check $bench $predicted $law_tolerance]
    set law_figures [dict create code $law_code gain $law_gain temps $temps bench $bench \
        predicted $predicted error $law_error \
        bench_tc [::pirefsizer::measure::box_tc $temps $bench] \
        predicted_tc [::pirefsizer::measure::box_tc $temps $predicted]]

    # all ones: every switch near Q3's emitter; the top bit alone: the top
    # switch at the highest node it ever sees
    set runs {}
    foreach name $trim_corners {
        foreach supply $trim_supplies {
            set open [dict get $results [list $name $supply 0]]
            set closed [dict get $results [list $name $supply $ones]]
            set alone [dict get $results [list $name $supply $msb]]
            set current [dict get $closed i3]
            set figures [switch_figures [node_voltages $open $bits] \
                [node_voltages $closed $bits] $current]
            set single [switch_figures [node_voltages $open $bits] \
                [node_voltages $alone $bits] [dict get $alone i3]]
            set source [lindex [node_voltages $alone $bits] $top]
            dict set figures top [dict create ron [lindex [dict get $single rons] $top] \
                share [lindex [dict get $single shares] $top] source $source]
            dict set figures name "$name, $supply V"
            dict set figures corner $name
            dict set figures supply $supply
            dict set figures current $current
            dict set figures vref_open [dict get $open v(vref)]
            dict set figures vref_closed [dict get $closed v(vref)]
            lappend runs $figures
        }
    }

    # limit at the lowest supply only; 3.3 V shows how far Ron moves
    set judged {}
    foreach run $runs {
        if {[dict get $run supply] == [lindex $trim_supplies 0]} {
            lappend judged $run
            set alone [dict get $run top]
            lappend judged [dict create name "[dict get $run name], top bit alone" \
                shares [concat [lrepeat $top 0.0] [list [dict get $alone share]]]]
        }
    }
    set limit [dict get $sizing trim share]
    set verdict [share_check $judged $limit]

    # second figure: the bench against the Ron table, top switch alone
    set run [lindex $runs 0]
    set corner [dict get $corners [dict get $run corner]]
    set switch [lindex [dict get $sizing trim switches] $top]
    set alone [dict get $run top]
    set table [::pirefsizer::characterise::ron_at [dict get $alone source] \
        [dict get $run supply] [dict get $corner process] [dict get $corner temp] \
        [dict get $switch w] [dict get $switch l]]
    set excess [table_check [dict get $alone ron] $table "[dict get $run name], switch $top"]

    set report [report $sizing $runs $verdict $limit $table $excess $law_figures]
    set path [file join $folder trim_bench.md]
    set channel [open $path w]
    puts -nonewline $channel $report
    close $channel
    puts [format "trim bench: Ron takes at most %.1f %% of the LSB (%s), limit %.0f %%, %s" \
        [expr {[dict get $verdict worst] * 100}] [dict get $verdict where] \
        [expr {$limit * 100}] $path]
    return $path
}

proc ::pirefsizer::bench::report {sizing runs verdict limit table excess law} {
    set bits [dict get $sizing trim bits]
    set lines [list "# Trim bench figures" ""]
    lappend lines "Generated by \`pirefsizer bench trim\`. Do not edit." ""
    lappend lines [format "Codes 0, %d and the top bit alone, the output branch alone (Q3, R3 with its\
        segments, the switches) fed with m*x*VT/R1 from the drawn R1. The limit is %.0f %%\
        of the LSB for every switch at the lowest supply, with all switches closed and with the top one alone. Worst: %.2f %% (%s), margin\
        %.2f %% of the LSB." [expr {(1 << $bits) - 1}] [expr {$limit * 100}] \
        [expr {[dict get $verdict worst] * 100}] [dict get $verdict where] \
        [expr {[dict get $verdict margin] * 100}]] ""
    lappend lines "| Corner | VDD (V) | I3 (nA) | LSB (kohm) | highest node (V) | Vref open (V) | Vref closed (V) | Ron per switch, bit 0 first (kohm) | share of the LSB (%) | top switch alone: source (V), Ron (kohm), share (%) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|"
    foreach run $runs {
        lappend lines [format "| %s | %s | %.2f | %.2f | %.4f | %.5f | %.5f | %s | %s | %s |" \
            [dict get $run corner] [dict get $run supply] \
            [expr {[dict get $run current] * 1e9}] [expr {[dict get $run lsb] / 1e3}] \
            [dict get $run highest] [dict get $run vref_open] [dict get $run vref_closed] \
            [join [lmap ron [dict get $run rons] {format %.2f [expr {$ron / 1e3}]}] " "] \
            [join [lmap share [dict get $run shares] {format %.1f [expr {$share * 100}]}] " "] \
            [format "%.4f, %.2f, %.1f" [dict get $run top source] \
                [expr {[dict get $run top ron] / 1e3}] [expr {[dict get $run top share] * 100}]]]
    }
    lappend lines "" [format "The switch table gives %.0f ohm for the top switch alone in the\
        first row, at its source voltage; the bench reads %+.1f %% from it." $table \
        [expr {$excess * 100}]]
    lappend lines "" "## Q3 law" ""
    lappend lines [format "The same branch at tt and 1.8 V, code %d (gain %.4f, the nearest to the\
        sized %.4f), with x*VT across R1 at every temperature. Largest difference from the\
        sizing's curve %.3f mV. Box TC %.2f ppm/C on the bench, %.2f ppm/C predicted." \
        [dict get $law code] [dict get $law gain] [dict get $sizing gain sim gain] \
        [expr {[dict get $law error] * 1e3}] [dict get $law bench_tc] [dict get $law predicted_tc]] ""
    lappend lines "| Temperature (C) | Vref, bench (V) | Vref, sizing (V) |" "|---|---|---|"
    foreach temperature [dict get $law temps] bench [dict get $law bench] predicted [dict get $law predicted] {
        if {$temperature in {-40 -20 0 27 50 85}} {
            lappend lines [format "| %s | %.5f | %.5f |" $temperature $bench $predicted]
        }
    }
    return [join $lines \n]\n
}

# BLOCK HARNESS
# The emitted vref as instance Xv with its ports on vdd, 0 and vref, the
# trim inputs following VDD at CODE, and optionally a load and a mismatch
# seed. The caller adds the supply source on vdd.
proc ::pirefsizer::bench::harness {sizing models netlist code {load ""} {seed ""}} {
    set bits [dict get $sizing trim bits]
    set ports [ports $netlist vref]
    set nodes [dict create VDD vdd VSS 0 VREF vref]
    set lines [list $models]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines ".include $netlist"
    if {$load ne ""} {
        lappend lines "CLOAD vref 0 $load"
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set nodes TRIM$bit trim$bit
        lappend lines "ETRIM$bit trim$bit 0 vdd 0 [expr {($code >> $bit) & 1}]"
    }
    lappend lines [instance v vref $ports $nodes]
    return $lines
}

# The locked corners, each with its name and the kit's models for it.
proc ::pirefsizer::bench::corner_models {spec} {
    set library [::pirefsizer::spec::library [dict get $spec kit]]
    set limits [file join [pwd] signoff [dict get $spec block].limits.toml]
    set corners [dict create]
    dict for {name corner} [::pirefsizer::study::corners $limits] {
        dict set corners $name [dict merge $corner [dict create name $name models \
            [::pirefsizer::study::models $library [dict get $corner process] \
                [dict get $corner res] [dict get $corner cap] 0]]]
    }
    return $corners
}
