namespace eval ::pirefsizer::mismatch {
    # Each group's device kind and its current per unit, in PMOS unit
    # currents (I2/4): the sink units carry 17/16 and 1/16 of one unit over
    # 17 and 16 units, the tail units 2 units over 4, Q1's units I1/8.
    variable groups {
        MP1 {kind pfet w 40 l 5 share 1.0}
        MP2 {kind pfet w 40 l 5 share 1.0}
        MP3 {kind pfet w 40 l 5 share 1.0}
        MPB {kind pfet w 40 l 5 share 1.0}
        MPT {kind pfet w 40 l 5 share 1.0}
        MPV {kind pfet w 40 l 5 share 1.0}
        MLA {kind pfet w 60 l 15 share 1.0}
        MLB {kind pfet w 60 l 15 share 1.0}
        MNS {kind nfet w 3 l 8 share 0.0625}
        MNR {kind nfet w 3 l 8 share 0.0625}
        MND {kind nfet w 3 l 16 share 0.5}
        MNT {kind nfet w 3 l 16 share 0.5}
        QA {kind npn share 1.0}
        QB {kind npn share 1.0}
        Q1 {kind pnp share 0.368}
        Q2 {kind pnp share 1.0}
        Q3 {kind pnp share 6.0}
    }
    variable offset 1e-3            ;# V in series with one device's gate or base
    variable supply 1.8
    variable code 32                ;# middle code; the trim is emulated on the PTAT part
    variable resistor {XRS1_1 1.01} ;# sanity case: one leg resistor 1 % long

    # tt, and the corner of the worst TC on the schematic (make rows of
    # 2026-12-23: 20.5 ppm/C at ff_hot, 1.8 V).
    variable corners {tt ff_hot}

    # Single devices drawn with mismatch under tt_mm, read at three
    # temperatures, since the trim removes the part of an offset that is
    # proportional to absolute temperature (an IS or beta mismatch).
    variable samples 200
    variable seed 1
    variable device_temps {-40 27 85}

    # The loop's budget for its constant error, sigma.
    variable budget 0.25e-3
}

# NETLIST EDITS
# The device line (with its continuation lines) of INSTANCE in TEXT, as
# first and last line numbers; fails unless exactly one is found.
proc ::pirefsizer::mismatch::find {lines instance} {
    set found {}
    set index 0
    foreach line $lines {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $instance} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] != 1} {
        error "mismatch: $instance is in the netlist [llength $found] times, not once"
    }
    set first [lindex $found 0]
    set last $first
    while {$last + 1 < [llength $lines] && [string index [lindex $lines [expr {$last + 1}]] 0] eq "+"} {
        incr last
    }
    return [list $first $last]
}

# A source of VOLTS in series with the gate (or base) of INSTANCE, its
# third node: the device's gate moves VOLTS above its net.
proc ::pirefsizer::mismatch::gate_offset {text instance volts} {
    set lines [split $text \n]
    lassign [find $lines $instance] first last
    set fields [regexp -all -inline {\S+} [lindex $lines $first]]
    if {[llength $fields] < 4} {
        error "mismatch: $instance has no gate or base node"
    }
    set net [lindex $fields 2]
    set moved ${net}_offset_$instance
    lset fields 2 $moved
    lset lines $first [join $fields " "]
    set lines [linsert $lines [expr {$last + 1}] "VOFFSET_$instance $moved $net DC $volts"]
    return [join $lines \n]
}

# INSTANCE's L=... multiplied by FACTOR.
proc ::pirefsizer::mismatch::length_scale {text instance factor} {
    set lines [split $text \n]
    lassign [find $lines $instance] first last
    set done 0
    for {set index $first} {$index <= $last} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {(^|\s)L=([0-9.eE+-]+)} $line -> lead value]} {
            set scaled [format %.6g [expr {$value * $factor}]]
            lset lines $index [regsub {(^|\s)L=[0-9.eE+-]+} $line "\\1L=$scaled"]
            incr done
        }
    }
    if {$done != 1} {
        error "mismatch: $instance has $done L= values, not one"
    }
    return [join $lines \n]
}

# FIGURES
# Vref trimmed at 27 C to the target by scaling its PTAT part (Vref less
# Q3's emitter): the box TC and the end-to-end slope, both in ppm/C of the
# target.
proc ::pirefsizer::mismatch::trimmed {temps vrefs emitters target} {
    set index [lsearch -exact -real $temps 27]
    if {$index < 0} {
        error "mismatch: the temperatures hold no 27 C point"
    }
    set ptats [lmap vref $vrefs emitter $emitters {expr {$vref - $emitter}}]
    set alpha [::pirefsizer::measure::trim_factor $target [lindex $vrefs $index] [lindex $ptats $index]]
    set values [::pirefsizer::measure::trim_apply $alpha $vrefs $ptats]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    set slope [expr {([lindex $values end] - [lindex $values 0]) / ($span * $target) * 1e6}]
    return [dict create tc [::pirefsizer::measure::box_tc $temps $values] slope $slope \
        values $values]
}

# Each group's share: the weight of one device times its sigma, over the
# units of the group, as TC slope and as loop error against the loop's own
# weight (an offset on QA's base is the loop's input offset).
proc ::pirefsizer::mismatch::shares {weights sigmas units loop} {
    if {![::pirefsizer::run::number [expr {abs($loop)}]] || $loop == 0} {
        error "mismatch: the loop's weight is \"$loop\""
    }
    set result [dict create]
    dict for {group weight} $weights {
        foreach {name table} [list sigma $sigmas units $units] {
            if {![dict exists $table $group]} {
                error "mismatch: no $name for $group"
            }
        }
        set slope [expr {abs($weight) * [dict get $sigmas $group] * sqrt([dict get $units $group])}]
        dict set result $group [dict create slope $slope loop [expr {$slope / abs($loop)}]]
    }
    return $result
}

# Mean and sigma of the box TC of the nominal trimmed curve plus a random
# slope of sigma SIGMA (ppm/C), over a fine grid of the normal density.
proc ::pirefsizer::mismatch::folded {temps values sigma} {
    set sigma [::pirefsizer::measure::scalar folded sigma $sigma]
    set index [lsearch -exact -real $temps 27]
    set middle [lindex $values $index]
    set sum 0.0
    set square 0.0
    set mass 0.0
    for {set step -600} {$step <= 600} {incr step} {
        set z [expr {$step / 100.0}]
        set density [expr {exp(-0.5 * $z * $z)}]
        set slope [expr {$z * $sigma * 1e-6}]
        set moved [lmap temp $temps value $values {expr {$value + $slope * $middle * ($temp - 27)}}]
        set tc [::pirefsizer::measure::box_tc $temps $moved]
        set sum [expr {$sum + $density * $tc}]
        set square [expr {$square + $density * $tc * $tc}]
        set mass [expr {$mass + $density}]
    }
    set mean [expr {$sum / $mass}]
    return [dict create mean $mean sigma [expr {sqrt(max(0.0, $square / $mass - $mean * $mean))}]]
}

# SINGLE DEVICES
# SAMPLES copies of each group's device, diode-connected at its unit
# current, under tt_mm: each one's VGS (VSG, VBE, VEB) less the mean is its
# gate or base offset.
proc ::pirefsizer::mismatch::device_deck {models unit} {
    variable groups
    variable samples
    variable seed
    variable device_temps
    set lines [list $models ".option seed=$seed" "VDD vdd 0 3.3"]
    set names {}
    dict for {group data} $groups {
        set current [format %.6g [expr {$unit * [dict get $data share]}]]
        for {set index 1} {$index <= $samples} {incr index} {
            set node n_${group}_$index
            switch -- [dict get $data kind] {
                pfet {
                    lappend lines "X${group}_$index $node $node vdd vdd sky130_fd_pr__pfet_g5v0d10v5\
                        W=[dict get $data w] L=[dict get $data l] nf=1" "I${group}_$index $node 0 $current"
                }
                nfet {
                    lappend lines "X${group}_$index $node $node 0 0 sky130_fd_pr__nfet_g5v0d10v5\
                        W=[dict get $data w] L=[dict get $data l] nf=1" "I${group}_$index vdd $node $current"
                }
                npn {
                    lappend lines "X${group}_$index $node $node 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00" \
                        "I${group}_$index vdd $node $current"
                }
                pnp {
                    lappend lines "X${group}_$index 0 0 $node sky130_fd_pr__pnp_05v5_W3p40L3p40" \
                        "I${group}_$index vdd $node $current"
                }
            }
        }
    }
    set control {}
    set tag 0
    foreach temp $device_temps {
        lappend control "option temp=$temp" "op"
        dict for {group data} $groups {
            for {set index 1} {$index <= $samples} {incr index} {
                lappend control "let v_${group}_${index}_$tag = v(n_${group}_$index)" \
                    "print v_${group}_${index}_$tag"
                lappend names v_${group}_${index}_$tag
            }
        }
        incr tag
    }
    return [dict create names $names deck [::pirefsizer::run::deck "Single-device mismatch" \
        [join $lines \n] [join $control \n]]]
}

# The constant that an offset D(T) at -40, 27 and 85 C stands for after
# the trim: the trim scales D(27) in proportion to absolute temperature, and
# a constant C leaves -C (125/300.15) between the ends of what remains.
proc ::pirefsizer::mismatch::constant {cold middle hot} {
    set kelvin 273.15
    set left [expr {$cold - $middle * (-40 + $kelvin) / (27 + $kelvin)}]
    set right [expr {$hot - $middle * (85 + $kelvin) / (27 + $kelvin)}]
    return [expr {-($right - $left) * (27 + $kelvin) / 125.0}]
}

# Each group's sigma at 27 C and of the constant part of its offsets (mV).
proc ::pirefsizer::mismatch::sigmas {values} {
    variable groups
    variable samples
    set result [dict create]
    dict for {group data} $groups {
        set means {}
        foreach tag {0 1 2} {
            set list {}
            for {set index 1} {$index <= $samples} {incr index} {
                lappend list [dict get $values v_${group}_${index}_$tag]
            }
            lappend means [::pirefsizer::measure::mean $list]
            set series($tag) $list
        }
        set constants {}
        for {set index 0} {$index < $samples} {incr index} {
            lassign [lmap tag {0 1 2} {expr {[lindex $series($tag) $index] - [lindex $means $tag]}}] \
                cold middle hot
            lappend constants [constant $cold $middle $hot]
        }
        dict set result $group [dict create \
            raw [expr {[dict get [::pirefsizer::measure::stats $series(1)] sigma] * 1e3}] \
            constant [expr {[dict get [::pirefsizer::measure::stats $constants] sigma] * 1e3}]]
    }
    return $result
}

# MAIN
proc ::pirefsizer::mismatch::main {spec} {
    variable groups
    variable offset
    variable supply
    variable code
    variable resistor
    variable corners
    variable budget
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    set netlist [file join $folder vref.spice]
    set text [::pirefsizer::contents $netlist netlist]
    set work [file join $folder study_mismatch]
    file mkdir $work
    set goal [::pirefsizer::calibrate::target [file join designs [::pirefsizer::design $spec] target_sim.tcl]]
    set target [dict get $goal target]
    set temps $::pirefsizer::rows::temps
    set points [lmap temp $temps {list $temp $supply}]
    set library [::pirefsizer::spec::library [dict get $spec kit]]
    set models [::pirefsizer::bench::corner_models $spec]

    # one device of each group moved by +offset and -offset
    set cases [dict create nominal $text]
    dict for {group data} $groups {
        set instance [expr {$group in {QA QB Q3} ? "X$group" : "X${group}_1"}]
        dict set cases ${group}_plus [gate_offset $text $instance $offset]
        dict set cases ${group}_minus [gate_offset $text $instance [expr {-$offset}]]
    }
    lassign $resistor instance factor
    dict set cases resistor [length_scale $text $instance $factor]

    set jobs [dict create]
    foreach corner $corners {
        dict for {name body} $cases {
            set path [file join $work ${name}.spice]
            set channel [open $path w]
            puts -nonewline $channel $body
            close $channel
            dict set jobs ${corner}_$name [::pirefsizer::rows::job $spec study_mismatch/${corner}_$name \
                $sizing [dict get $models $corner models] $path $code $points ""]
        }
    }
    set device [device_deck [::pirefsizer::study::models $library tt nom nom 1] \
        [dict get $sizing core unit_current]]
    dict set device folder [::pirefsizer::run::folder $spec study_mismatch/devices]
    set voltages [dict get [::pirefsizer::run::batch [dict create devices $device]] devices]
    set sigma [sigmas $voltages]
    lassign [::pirefsizer::rows::execute jobs] results used

    # figures
    set figures [dict create]
    dict for {name job} $jobs {
        set list [::pirefsizer::rows::values $results $name $job]
        dict set figures $name [trimmed $temps [lmap point $list {dict get $point vref}] \
            [lmap point $list {dict get $point e3}] $target]
    }
    set units [dict map {group data} $groups {dict get $sizing core devices $group units}]
    set table [dict create]
    foreach corner $corners {
        set base [dict get $figures ${corner}_nominal]
        set weights [dict create]
        dict for {group data} $groups {
            set plus [dict get $figures ${corner}_${group}_plus slope]
            set minus [dict get $figures ${corner}_${group}_minus slope]
            dict set weights $group [expr {($plus - $minus) / (2e3 * $offset)}]
        }
        set constants [dict map {group entry} $sigma {dict get $entry constant}]
        set shares [shares $weights $constants $units [dict get $weights QA]]
        set slopes [lmap group [dict keys $shares] {dict get $shares $group slope}]
        set loops [lmap group [dict keys $shares] {dict get $shares $group loop}]
        dict set table $corner [dict create base $base weights $weights shares $shares \
            slope_rss [::pirefsizer::measure::rss $slopes] loop_rss [::pirefsizer::measure::rss $loops] \
            folded [folded $temps [dict get $base values] [::pirefsizer::measure::rss $slopes]] \
            resistor [expr {[dict get $figures ${corner}_resistor tc] - [dict get $base tc]}]]
    }
    set report [report $table $figures $sigma $units $target [dict size $jobs] $used]
    set path [file join $work report.md]
    set channel [open $path w]
    puts -nonewline $channel $report
    close $channel
    puts "mismatch: [expr {[dict size $jobs] + 1}] runs, report in $path"
    return $table
}

# REPORT
proc ::pirefsizer::mismatch::report {table figures sigma units target runs used} {
    variable groups
    variable offset
    variable corners
    variable samples
    variable budget
    variable resistor
    set retried [llength [lsearch -all -not -exact [dict values $used] 1]]
    set lines [list "# Mismatch budget figures" "" \
        [format "Generated by \`pirefsizer study mismatch\`; do not edit. %d transient decks of the\
            emitted vref at 1.8 V, -40 to 85 C, code 32 (%d needed a second or third attempt), and\
            operating points at -40, 27 and 85 C of %d single devices of each group under tt_mm,\
            seed 1. Each part is\
            trimmed at 27 C to the simulator-law target %.5f V by scaling its PTAT part (Vref less\
            Q3's emitter), with no LSB. A weight is the change of the trimmed slope (Vref at 85 C\
            less Vref at -40 C, over 125 C and the target) for %.0f mV in series with the gate or\
            base of the group's first device, from +%.0f and -%.0f mV. A share is the weight times\
            the sigma of the constant part of one device's offset (the part the trim leaves;\
            the part proportional to absolute temperature is trimmed away) times the root of\
            the group's units." \
            $runs $retried $samples $target [expr {$offset * 1e3}] [expr {$offset * 1e3}] \
            [expr {$offset * 1e3}]] ""]
    foreach corner $corners {
        set data [dict get $table $corner]
        set base [dict get $data base]
        set loop [dict get $data weights QA]
        lappend lines "## $corner" "" \
            [format "Nominal part: box TC %.2f ppm/C, slope %+.2f ppm/C. One leg resistor (%s) %.0f %%\
                long moves the box TC by %+.3f ppm/C." [dict get $base tc] [dict get $base slope] \
                [lindex $resistor 0] [expr {([lindex $resistor 1] - 1.0) * 100}] [dict get $data resistor]] "" \
            "| Group | units | weight of one device (ppm/C per mV) | box TC at +1 / -1 mV (ppm/C) | device sigma at 27 C (mV) | sigma of its constant part (mV) | share of the slope (ppm/C, sigma) | share of the loop error (mV, sigma) |" \
            "|---|---|---|---|---|---|---|---|"
        dict for {group share} [dict get $data shares] {
            lappend lines [format "| %s | %d | %+.3f | %.2f / %.2f | %.3f | %.3f | %.2f | %.4f |" $group \
                [dict get $units $group] [dict get $data weights $group] \
                [dict get $figures ${corner}_${group}_plus tc] [dict get $figures ${corner}_${group}_minus tc] \
                [dict get $sigma $group raw] [dict get $sigma $group constant] \
                [dict get $share slope] [dict get $share loop]]
        }
        set folded [dict get $data folded]
        lappend lines "" [format "Root-sum-square: %.2f ppm/C of slope, %.4f mV of loop error\
            (QA's weight %+.3f ppm/C per mV), against a budget of %.2f mV. The nominal curve\
            with a random slope of that sigma has a box TC of %.2f mean and %.2f sigma." \
            [dict get $data slope_rss] [dict get $data loop_rss] $loop [expr {$budget * 1e3}] \
            [dict get $folded mean] [dict get $folded sigma]] ""
    }
    return [join $lines \n]
}
