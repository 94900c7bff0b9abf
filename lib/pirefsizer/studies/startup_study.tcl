namespace eval ::pirefsizer::startup_study {
    variable design raised_base_startup
    variable core raised_base
    variable scale 1.0554        ;# R3 scale of the core study at tt, 1.8 V
    variable supplies {1.8 3.3}
    variable ramps {10u 1m}
    variable stops {10u 2m 1m 3m}
    variable load 2p             ;# rated load on VREF
    variable band 0.005          ;# settling and start band, of the final Vref
    variable quiet 100e-6        ;# end window that must hold still, s
    variable stillness 0.1       ;# allowed movement in that window, of the band
    variable offset_limit 20e-3  ;# |V(T) - V(E2)| of a running core, V
    variable rail 0.05           ;# TL within the supplies by this, V
    variable settle_limit 500e-6
    variable current_limit 300e-9
    variable static_limit 1e-9   ;# start-up current of a running core, A
    variable options {.options reltol=1e-4 vntol=1e-8 method=gear}
}

# NUMBERS
proc ::pirefsizer::startup_study::times {caller times values} {
    set times [::pirefsizer::measure::numbers $caller times $times]
    set values [::pirefsizer::measure::numbers $caller values $values]
    ::pirefsizer::measure::same_length $caller $times times $values values
    if {[llength $times] < 2} {
        error "$caller: one point, at least 2 are needed"
    }
    set previous ""
    set index 0
    foreach time $times {
        incr index
        if {$previous ne "" && $time <= $previous} {
            error "$caller: time does not rise at point $index ($previous then $time)"
        }
        set previous $time
    }
    return [list $times $values]
}

# SETTLING
# The final value is the last point. The waveform must stay within a tenth of
# the band over the last quiet window, or it is still moving and has no final
# value ("never"). Otherwise the settling time is where it last enters the
# band, interpolated between the two points around that crossing.
proc ::pirefsizer::startup_study::settle_time {times values {width ""} {window ""}} {
    variable band
    variable quiet
    variable stillness
    if {$width eq ""} {
        set width $band
    }
    if {$window eq ""} {
        set window $quiet
    }
    lassign [times settle_time $times $values] times values
    set final [lindex $values end]
    set limit [expr {$width * abs($final)}]
    if {$limit <= 0} {
        error "settle_time: the final value is $final, so the band is empty"
    }
    set end [lindex $times end]
    if {$end - [lindex $times 0] < $window} {
        error "settle_time: the waveform spans [format %g [expr {$end - [lindex $times 0]}]] s,\
            less than the quiet window of [format %g $window] s"
    }
    set outside -1
    set index 0
    foreach time $times value $values {
        set error [expr {abs($value - $final)}]
        if {$end - $time <= $window * (1 + 1e-9) && $error > $stillness * $limit} {
            return never
        }
        if {$error > $limit} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return [lindex $times 0]
    }
    set before [expr {abs([lindex $values $outside] - $final)}]
    set after [expr {abs([lindex $values $outside+1] - $final)}]
    set start [lindex $times $outside]
    set step [expr {[lindex $times $outside+1] - $start}]
    return [expr {$start + $step * ($before - $limit) / ($before - $after)}]
}

# Settling of Vref in a table written by wrdata.
proc ::pirefsizer::startup_study::table_settle {path} {
    set table [::pirefsizer::measure::read_table $path]
    return [settle_time [::pirefsizer::measure::column $table time] \
        [::pirefsizer::measure::column $table v(vref)]]
}

# The slowest of several settling times, "never" above any number.
proc ::pirefsizer::startup_study::slowest {values} {
    if {[catch {dict size $values} count]} {
        error "slowest: values is not a dict"
    }
    if {$count == 0} {
        error "slowest: values is empty"
    }
    dict for {name text} $values {
        if {$text eq "never"} {
            set value Inf
        } else {
            set value [::pirefsizer::measure::scalar slowest "value of $name" $text]
        }
        if {![info exists extreme] || $value > $extreme} {
            set found $name
            set extreme $value
            set shown $text
        }
    }
    return [list $found $shown]
}

# START
# Started means a running core at the level that the ideal stand-in reaches
# at the same corner and supply: Vref within the band of it, the loop's
# inputs together and Vref still over the last 100 us.
proc ::pirefsizer::startup_study::started {final reference offset drift} {
    variable band
    variable offset_limit
    variable stillness
    set final [::pirefsizer::measure::scalar started final $final]
    set reference [::pirefsizer::measure::scalar started reference $reference]
    set offset [::pirefsizer::measure::scalar started offset $offset]
    set drift [::pirefsizer::measure::scalar started drift $drift]
    if {$reference <= 0} {
        error "started: the reference level is $reference V, not a running core"
    }
    set limit [expr {$band * $reference}]
    return [expr {abs($final - $reference) <= $limit && abs($offset) <= $offset_limit
        && abs($drift) <= $stillness * $limit}]
}

# TAIL AND GATE EXCURSIONS
# How far TL rises above VDD and falls below VSS, and the least PG - E2,
# over the whole transient.
proc ::pirefsizer::startup_study::excursion {table} {
    set supply [::pirefsizer::measure::column $table v(vdd)]
    set tail [::pirefsizer::measure::column $table v(xcore.tl)]
    set gate [::pirefsizer::measure::column $table v(xcore.pg)]
    set emitter [::pirefsizer::measure::column $table v(xcore.e2)]
    ::pirefsizer::measure::same_length excursion $supply v(vdd) $tail v(xcore.tl)
    set above -Inf
    set below -Inf
    set floor Inf
    foreach vdd $supply tl $tail pg $gate e2 $emitter {
        set above [expr {max($above, $tl - $vdd)}]
        set below [expr {max($below, -$tl)}]
        set floor [expr {min($floor, $pg - $e2)}]
    }
    return [dict create above $above below $below floor $floor]
}

# DECKS
proc ::pirefsizer::startup_study::description {name} {
    return [::pirefsizer::study::candidate \
        [file join $::pirefsizer::root study startup $name.tcl]]
}

# The start-up's sizes come on top of the core's, and the device wrappers are
# the core study's own, so its include is pointed back at study/core.
proc ::pirefsizer::startup_study::netlist {candidate core models supply ramp} {
    variable scale
    variable load
    variable options
    set merged [dict replace $candidate \
        params [dict merge [dict get $core params] [dict get $candidate params]] \
        devices [dict merge [dict get $core devices] [dict get $candidate devices]]]
    set text [::pirefsizer::study::netlist_text $candidate]
    set deck [::pirefsizer::study::netlist $merged $models $text scale $scale startup 0]
    set own [file join [file dirname [dict get $candidate path]] devices.sp]
    set wrappers [file join [file dirname [dict get $core path]] devices.sp]
    set deck [string map [list \
        ".include $own" ".include $wrappers" \
        "xcore VDD 0 VREF E3 core" "xcore VDD 0 VREF E3 VSU core\nvsu VSU 0 0\ncload VREF 0 $load" \
        "pwl(0 0 @RAMP@ 1.8)" "pwl(0 0 $ramp $supply)" \
        @OPTIONS@ $options] $deck]
    return $deck
}

# The ideal stand-in run of the core study at one corner and supply, held
# 3 ms after a 100 us ramp, for the level the core runs at.
proc ::pirefsizer::startup_study::reference_netlist {core models supply} {
    variable scale
    variable options
    set deck [::pirefsizer::study::netlist $core $models \
        [::pirefsizer::study::netlist_text $core] scale $scale startup 1]
    return [string map [list "pwl(0 0 @RAMP@ 1.8)" "pwl(0 0 100u $supply)" \
        @OPTIONS@ $options] $deck]
}

proc ::pirefsizer::startup_study::late {stop} {
    return [expr {[::pirefsizer::measure::scalar late stop [string map {u e-6 m e-3} $stop]] - 100e-6}]
}

proc ::pirefsizer::startup_study::control {temperature stop wave} {
    set lines [list "option temp=$temperature" "tran 1u $stop 0 5u uic" \
        "meas tran vref_end find v(vref) at=$stop" \
        "meas tran vref_late find v(vref) at=[late $stop]" \
        "meas tran t_end find v(xcore.t) at=$stop" \
        "meas tran e2_end find v(xcore.e2) at=$stop" \
        "meas tran idd_end find i(vdd) at=$stop"]
    if {$wave} {
        lappend lines "meas tran isu_end find i(vsu) at=$stop" \
            "set wr_singlescale" "set wr_vecnames" "let idd = -i(vdd)" "let isu = i(vsu)" \
            "wrdata wave.txt v(vref) v(vdd) v(xcore.tl) v(xcore.pg) v(xcore.e2) idd isu"
    }
    return [join $lines \n]
}

proc ::pirefsizer::startup_study::job {dir name title netlist control wave} {
    set names {vref_end vref_late t_end e2_end idd_end}
    if {$wave} {
        lappend names isu_end
    }
    return [dict create folder [file join $dir $name] names $names \
        deck [::pirefsizer::run::deck "start-up study, $title" $netlist $control]]
}

proc ::pirefsizer::startup_study::jobs {dir candidate core library corners} {
    variable supplies
    variable ramps
    variable stops
    set jobs [dict create]
    dict for {corner values} $corners {
        set models [::pirefsizer::study::models $library [dict get $values process] \
            [dict get $values res] [dict get $values cap] 0]
        set temperature [dict get $values temp]
        foreach supply $supplies {
            dict set jobs reference_${corner}_$supply [job $dir reference_${corner}_$supply \
                "stand-in, $corner, $supply V" [reference_netlist $core $models $supply] \
                [control $temperature 3m 0] 0]
            foreach ramp $ramps {
                set name ${corner}_${supply}_$ramp
                dict set jobs $name [job $dir $name "$corner, $supply V, $ramp ramp" \
                    [netlist $candidate $core $models $supply $ramp] \
                    [control $temperature [dict get $stops $ramp] 1] 1]
            }
        }
    }
    set hot [dict get $corners ff_hot]
    set models [::pirefsizer::study::models $library [dict get $hot process] \
        [dict get $hot res] [dict get $hot cap] 0]
    dict set jobs current [job $dir current "ff_hot process, 27 C, 3.3 V" \
        [netlist $candidate $core $models 3.3 10u] [control 27 2m 1] 1]
    return $jobs
}

# RUNS
# At most three ngspice runs at once. A run that fails is reported with its
# reason after every run has finished.
proc ::pirefsizer::startup_study::execute {jobs} {
    set saved $::pirefsizer::run::jobs
    set ::pirefsizer::run::jobs 3
    try {
        catch {::pirefsizer::run::batch $jobs} message
    } finally {
        set ::pirefsizer::run::jobs $saved
    }
    set results [dict create]
    set failures {}
    dict for {name job} $jobs {
        if {![dict exists $::pirefsizer::run::finished $name]} {
            error "study startup: $name did not run: $message"
        }
        set log [file join [dict get $job folder] run.log]
        if {[catch {::pirefsizer::run::parse_log $log [dict get $job names] \
                [dict get $::pirefsizer::run::finished $name]} values]} {
            lappend failures $values
            continue
        }
        dict set results $name $values
    }
    if {[llength $failures] > 0} {
        error "study startup: [llength $failures] runs failed, first: [lindex $failures 0]"
    }
    return $results
}

# FIGURES
proc ::pirefsizer::startup_study::figures {jobs results corners} {
    variable supplies
    variable ramps
    variable offset_limit
    variable stillness
    variable band
    set figures [dict create]
    dict for {corner values} $corners {
        foreach supply $supplies {
            set reference [dict get $results reference_${corner}_$supply]
            set level [dict get $reference vref_end]
            set offset [expr {[dict get $reference t_end] - [dict get $reference e2_end]}]
            set drift [expr {$level - [dict get $reference vref_late]}]
            if {abs($offset) > $offset_limit || abs($drift) > $stillness * $band * $level} {
                error "study startup: the stand-in run at $corner, $supply V is not a\
                    settled running core (V(T) - V(E2) $offset V, last 100 us $drift V)"
            }
            foreach ramp $ramps {
                set name ${corner}_${supply}_$ramp
                set run [dict get $results $name]
                set table [::pirefsizer::measure::read_table \
                    [file join [dict get $jobs $name folder] wave.txt]]
                set final [dict get $run vref_end]
                set entry [dict create reference $level final $final \
                    started [started $final $level \
                        [expr {[dict get $run t_end] - [dict get $run e2_end]}] \
                        [expr {$final - [dict get $run vref_late]}]] \
                    startup_current [dict get $run isu_end] \
                    idd [expr {-[dict get $run idd_end]}] \
                    excursion [excursion $table]]
                if {$ramp eq "10u"} {
                    dict set entry settle [table_settle \
                        [file join [dict get $jobs $name folder] wave.txt]]
                }
                dict set figures $corner $supply $ramp $entry
            }
        }
    }
    set run [dict get $results current]
    dict set figures current [dict create idd [expr {-[dict get $run idd_end]}] \
        startup_current [dict get $run isu_end]]
    return $figures
}

# MAIN
proc ::pirefsizer::startup_study::main {spec} {
    variable design
    variable core
    set library [::pirefsizer::spec::library [dict get $spec kit]]
    set limits [file join $::pirefsizer::root signoff [dict get $spec block].limits.toml]
    set corners [::pirefsizer::study::corners $limits]
    if {![dict exists $corners ff_hot]} {
        error "study startup: the limits file $limits has no corner ff_hot"
    }
    set candidate [description $design]
    set reference [::pirefsizer::study::candidate \
        [file join $::pirefsizer::root study core $core.tcl]]
    set dir [file join [::pirefsizer::builddir $spec] study_startup]
    file mkdir $dir

    set jobs [jobs $dir $candidate $reference $library $corners]
    set began [clock milliseconds]
    set results [execute $jobs]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set figures [figures $jobs $results $corners]
    dict set figures runs [dict create count [dict size $jobs] seconds $seconds]
    dict set figures area [::pirefsizer::study::area [dict replace $candidate params \
        [dict merge [dict get $reference params] [dict get $candidate params]]]]

    set channel [open [file join $dir results.tcl] w]
    puts $channel $figures
    close $channel
    set channel [open [file join $dir report.md] w]
    puts $channel [report $candidate $figures $corners]
    close $channel
    puts "study startup: [dict size $jobs] runs in $seconds s, report in [file join $dir report.md]"
    return $figures
}

# REPORT
proc ::pirefsizer::startup_study::microseconds {value} {
    if {$value eq "never"} {
        return "not settled"
    }
    return [format %.1f [expr {$value * 1e6}]]
}

proc ::pirefsizer::startup_study::report {candidate figures corners} {
    variable supplies
    variable ramps
    variable settle_limit
    variable current_limit
    variable static_limit
    variable rail
    variable load
    set row ::pirefsizer::study::row
    set rule ::pirefsizer::study::rule
    set lines [list "# Start-up study figures" "" \
        "Generated by `pirefsizer study startup` from `study/startup/[file tail [dict get $candidate path]]`; do not edit." "" \
        "Each run ramps the supply from zero in the stated time and holds it, with $load on VREF. Settling is read on the 10 us ramp as the time from the start of the ramp until Vref stays within 0.5 % of its last value. A run has started when its last Vref is within 0.5 % of the level that the core study's ideal stand-in reaches at the same corner and supply, V(T) - V(E2) is within 20 mV and Vref moved by less than a tenth of the band over the last 100 us. The start-up current is read in the ammeter that returns every start-up device to VSS, at the end of the run." ""]
    lappend lines [$row {corner temp supply "settling, 10 us ramp (us)" "started, 10 us / 1 ms" "reference Vref (V)" "TL above VDD, worst (mV)" "TL below VSS, worst (mV)" "least PG - E2 (V)" "start-up current, running (pA)" "Idd, running (nA)"}] [$rule 11]
    set settles [dict create]
    set all 1
    set inside 1
    set currents [dict create]
    dict for {corner values} $corners {
        foreach supply $supplies {
            set fast [dict get $figures $corner $supply 10u]
            set slow [dict get $figures $corner $supply 1m]
            dict set settles "$corner, $supply V" [dict get $fast settle]
            set above [expr {max([dict get $fast excursion above], [dict get $slow excursion above])}]
            set below [expr {max([dict get $fast excursion below], [dict get $slow excursion below])}]
            set floor [expr {min([dict get $fast excursion floor], [dict get $slow excursion floor])}]
            if {$above > $rail || $below > $rail} {
                set inside 0
            }
            foreach ramp $ramps {
                set entry [dict get $figures $corner $supply $ramp]
                set all [expr {$all && [dict get $entry started]}]
                dict set currents "$corner, $supply V, $ramp" [dict get $entry startup_current]
            }
            lappend lines [$row [list $corner [dict get $values temp] $supply \
                [microseconds [dict get $fast settle]] \
                "[expr {[dict get $fast started] ? {yes} : {NO}}] / [expr {[dict get $slow started] ? {yes} : {NO}}]" \
                [format %.5f [dict get $fast reference]] \
                [format %.1f [expr {$above * 1e3}]] [format %.1f [expr {$below * 1e3}]] \
                [format %.3f $floor] \
                "[format %.2f [expr {[dict get $fast startup_current] * 1e12}]] / [format %.2f [expr {[dict get $slow startup_current] * 1e12}]]" \
                [format %.1f [expr {[dict get $fast idd] * 1e9}]]]]
        }
    }
    lassign [slowest $settles] where worst
    lassign [::pirefsizer::measure::worst [dict map {key value} $currents {expr {abs($value)}}] max] current_at current
    set hot [dict get $figures ff_hot 3.3 10u startup_current]
    set idd [dict get $figures current idd]
    set settled [expr {$worst ne "never" && $worst <= $settle_limit}]
    lappend lines "" [$row {row figure limit result}] [$rule 4] \
        [$row [list settling "[microseconds $worst] us ($where)" "[format %.0f [expr {$settle_limit * 1e6}]] us" [expr {$settled ? "met" : "MISSED"}]]] \
        [$row [list startup "[expr {$all ? {every run started} : {a run did not start}}]" "all 20 runs" [expr {$all ? "met" : "MISSED"}]]] \
        [$row [list "TL within the supplies" "see the table" "$rail V" [expr {$inside ? "met" : "MISSED"}]]] \
        [$row [list "start-up current, running" "[format %.2f [expr {$current * 1e12}]] pA ($current_at)" "[format %.0f [expr {$static_limit * 1e12}]] pA" [expr {$current <= $static_limit ? "met" : "MISSED"}]]] \
        [$row [list "start-up leakage, ff_hot, 3.3 V, 85 C" "[format %.2f [expr {$hot * 1e12}]] pA" "[format %.0f [expr {$static_limit * 1e12}]] pA" [expr {abs($hot) <= $static_limit ? "met" : "MISSED"}]]] \
        [$row [list "supply current, ff process, 3.3 V, 27 C" "[format %.1f [expr {$idd * 1e9}]] nA, of which start-up [format %.2f [expr {[dict get $figures current startup_current] * 1e12}]] pA" "[format %.0f [expr {$current_limit * 1e9}]] nA" [expr {$idd <= $current_limit ? "met" : "MISSED"}]]]
    set area [dict get $figures area]
    lappend lines "" "Start-up devices: [format %.0f [dict get $area devices]] um2 drawn, [format %.0f [dict get $area total]] um2 with 25 % for wiring and rings; the filter capacitor sits in metal 3 and 4 and is not counted." \
        "" "Runs: [dict get $figures runs count] ngspice runs, three at a time, in [format %.0f [dict get $figures runs seconds]] s."
    return [join $lines \n]
}
