namespace eval ::pirefsizer::check {
    variable scales {0.95 1.00 1.05}   ;# I2 against VT(27 C)/R1
    variable base_voltage 0.16      ;# V, VB of the raised-base core
    variable sink_gain 1.0          ;# S, the ideal sink in place of the loop
    variable node_range {0.0 2.0}   ;# V, every node of the peak bench
    variable offset_limit 1e-6      ;# V, V(T) - V(E2) left by the ideal sink
    variable mirror_tolerance 0.002 ;# drawn I1/I2 against K/e
    variable loop_tolerance 0.03    ;# I2*R1 against VT: IS ratio, offset and rounding
    variable loop_ramp 100u
    variable loop_stop 3m
    variable start_ramps {10u 3m 1m 4m}    ;# ramp, then where the run ends
    variable start_band 0.02        ;# Vref against the running core at 1.8 V
    variable start_offset 20e-3     ;# V(T) - V(E2) of a closed loop, V
    variable start_emitter 0.3      ;# E2 of a running core is near 0.7 V
    variable start_stillness 5e-4   ;# Vref over the last 100 us

    # The simulated supply current against the sizing's figure: the figure
    # leaves out base currents and leakage (1.1 % at the default budget), so
    # a wider miss is a wrong corner, a lost leg or a broken budget.
    variable supply_tolerance 0.1

    # Each dip against 1 - x*e^(1-x). The kit's PNP puts the peak of the
    # emitter current about 2 % above I2*R1 = VT, mostly through its
    # recombination base current (NE 1.64), which deepens the low dip and
    # flattens the high one: 1.71 and 0.23 times the hand figures at tt with
    # Q2 of 4 units. The tolerance must still fail a dip twice the hand figure.
    variable dip_tolerance 0.9

    # The two dips together are nearly blind to where the peak sits (0.999
    # of the hand figures' sum at tt), so the sum carries the tight check.
    variable sum_tolerance 0.05

    variable nodes_begin peak_nodes_begin
    variable nodes_end peak_nodes_end
}

# PEAK BENCH
# The relative dip of I1 at SCALE times the peak current.
proc ::pirefsizer::check::hand_dip {scale} {
    if {![::pirefsizer::run::number $scale] || $scale <= 0} {
        error "peak bench: the scale \"$scale\" is not a positive number"
    }
    return [expr {1.0 - $scale * exp(1.0 - $scale)}]
}

proc ::pirefsizer::check::require {ports subckt required} {
    foreach port $required {
        if {$port ni $ports} {
            error "peak bench: $subckt has no port $port"
        }
    }
}

# Drawn Q1, Q2 and R1 with equal I2 forced into E2 and T. An ideal sink
# takes sink_gain*(V(T) - V(E2)) out of E1, so it holds V(T) = V(E2) and
# I1 = I2 - Isink. Q1's emitter current is read through VI1.
proc ::pirefsizer::check::peak_deck {sizing models arrays resistors scale} {
    variable base_voltage
    variable sink_gain
    variable nodes_begin
    variable nodes_end
    set r1 [dict get $sizing r1 drawn]
    if {![::pirefsizer::run::number $r1] || $r1 <= 0} {
        error "peak bench: R1 is \"$r1\", not a positive number"
    }
    hand_dip $scale
    set current [expr {$scale * [::pirefsizer::characterise::thermal_voltage 27] / $r1}]

    set pnp_ports [::pirefsizer::bench::ports $arrays pnp_array]
    require $pnp_ports pnp_array {E1 E2 VSS}
    set pnp_nodes [dict create E1 q1 E2 e2 VSS 0]
    if {"VB" in $pnp_ports} {
        dict set pnp_nodes VB vb
    }
    set resistor_ports [::pirefsizer::bench::ports $resistors r_array]
    require $resistor_ports r_array {T E1 VSS}
    set resistor_nodes [dict create T t E1 e1 VSS 0]
    foreach port $resistor_ports {
        if {![dict exists $resistor_nodes $port]} {
            dict set resistor_nodes $port 0
        }
    }

    set lines [list $models ".include [file normalize $arrays]" \
        ".include [file normalize $resistors]"]
    # The dip is about 47 pA of I1, some 30 nV of VEB, far below the default
    # vntol of 1 uV.
    lappend lines ".options reltol=1e-6 abstol=1e-15 vntol=1e-12"
    lappend lines [format "II2 0 e2 %.12g" $current] [format "IT 0 t %.12g" $current]
    lappend lines "VI1 e1 q1 0" "GSINK e1 0 t e2 $sink_gain"
    if {[dict exists $pnp_nodes VB]} {
        lappend lines "VB vb 0 $base_voltage"
    }
    lappend lines [::pirefsizer::bench::instance pnp pnp_array $pnp_ports $pnp_nodes]
    lappend lines [::pirefsizer::bench::instance resistors r_array $resistor_ports $resistor_nodes]

    # twelve digits
    set control [list "option temp=27" op "set numdgt=12" \
        "let i1 = i(VI1)" "let offset = v(t) - v(e2)" "print i1" "print offset" \
        "echo $nodes_begin" "print all" "echo $nodes_end"]
    set title [format "Peak bench, tt, 27 C, I2 at %s of VT/R1" $scale]
    return [dict create names {i1 offset} current $current \
        deck [::pirefsizer::run::deck $title [join $lines \n] [join $control \n]]]
}

# Node voltages printed between the markers of a peak bench log; branch
# currents are left out.
proc ::pirefsizer::check::nodes {log} {
    variable nodes_begin
    variable nodes_end
    set text [::pirefsizer::contents $log "peak bench log"]
    set voltages [dict create]
    set inside 0
    set closed 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq $nodes_begin} {
            set inside 1
        } elseif {$line eq $nodes_end} {
            set closed $inside
            set inside 0
        } elseif {$inside && $line ne ""} {
            if {![regexp {^(\S+)\s*=\s*(\S+)$} $line -> name value]} {
                error "peak bench log $log: unparsed line \"$line\""
            }
            if {![string match *#branch $name]} {
                dict set voltages $name $value
            }
        }
    }
    if {!$closed} {
        error "peak bench log $log: no node list"
    }
    if {[dict size $voltages] == 0} {
        error "peak bench log $log: the node list is empty"
    }
    return $voltages
}

# Highest and lowest node; fails outside the range. A whole core with
# res_xhigh_po can land on kV solutions, so the bench is held to it as well.
proc ::pirefsizer::check::node_check {voltages range} {
    lassign $range low high
    if {[dict size $voltages] == 0} {
        error "peak bench: no node voltages"
    }
    set lowest {}
    set highest {}
    dict for {name value} $voltages {
        if {![::pirefsizer::run::number $value]} {
            error "peak bench: node $name is \"$value\", not a number"
        }
        if {$lowest eq {} || $value < [lindex $lowest 1]} {
            set lowest [list $name $value]
        }
        if {$highest eq {} || $value > [lindex $highest 1]} {
            set highest [list $name $value]
        }
    }
    if {[lindex $lowest 1] < $low} {
        error [format "peak bench: node %s at %.6g V, below %g V" {*}$lowest $low]
    }
    if {[lindex $highest 1] > $high} {
        error [format "peak bench: node %s at %.6g V, above %g V" {*}$highest $high]
    }
    return [dict create lowest $lowest highest $highest]
}

# The largest V(T) - V(E2) over the runs; fails above the limit.
proc ::pirefsizer::check::offset_check {offsets limit} {
    if {[llength $offsets] == 0} {
        error "peak bench: no offsets"
    }
    set worst {}
    foreach offset $offsets {
        if {![::pirefsizer::run::number $offset]} {
            error "peak bench: the offset \"$offset\" is not a number"
        }
        if {$worst eq {} || abs($offset) > abs($worst)} {
            set worst $offset
        }
    }
    if {abs($worst) > $limit} {
        error [format "peak bench: V(T) - V(E2) is %.3g V, beyond %g V, so the sink\
            does not hold the loop" $worst $limit]
    }
    return $worst
}

# FIGURES
# I1 at 0.95, 1.00 and 1.05 of the design I2, in that order.
proc ::pirefsizer::check::peak_figures {currents} {
    variable scales
    if {[llength $currents] != [llength $scales]} {
        error "peak bench: [llength $currents] values of I1, not [llength $scales]"
    }
    foreach current $currents {
        if {![::pirefsizer::run::number $current]} {
            error "peak bench: I1 \"$current\" is not a number"
        }
        if {$current <= 0} {
            error "peak bench: I1 is $current, not above zero"
        }
    }
    lassign $currents low middle high
    lassign $scales low_scale - high_scale
    set dips [list [expr {1.0 - $low / $middle}] [expr {1.0 - $high / $middle}]]
    set hands [list [hand_dip $low_scale] [hand_dip $high_scale]]

    # vertex of the parabola through the three points, as a scale of I2
    set step [expr {$high_scale - 1.0}]
    set curvature [expr {2.0 * $middle - $low - $high}]
    set peak {}
    if {$curvature > 0} {
        set peak [expr {1.0 + $step * ($high - $low) / (2.0 * $curvature)}]
    }
    return [dict create currents $currents dips $dips hands $hands peak $peak]
}

proc ::pirefsizer::check::peak_check {figures} {
    variable scales
    variable dip_tolerance
    variable sum_tolerance
    foreach key {dips hands} {
        if {![dict exists $figures $key] || [llength [dict get $figures $key]] != 2} {
            error "peak bench: the figures hold no pair of $key"
        }
        foreach value [dict get $figures $key] {
            if {![::pirefsizer::run::number $value]} {
                error "peak bench: \"$value\" in the $key is not a number"
            }
        }
    }
    set ends [list [lindex $scales 0] [lindex $scales end]]
    set ratios {}
    foreach dip [dict get $figures dips] hand [dict get $figures hands] end $ends {
        if {$dip <= 0} {
            error [format "peak bench: I1 at %s is %.3g above I1 at 1.00, so the\
                peak is not inside %s to %s" $end [expr {-$dip}] {*}$ends]
        }
        set ratio [expr {$dip / $hand}]
        if {abs($ratio - 1.0) > $dip_tolerance} {
            error [format "peak bench: the dip at %s is %.4g, %.2f times the hand\
                figure %.4g, outside %.0f %%" $end $dip $ratio $hand \
                [expr {$dip_tolerance * 100}]]
        }
        lappend ratios $ratio
    }
    lassign [dict get $figures dips] low high
    lassign [dict get $figures hands] low_hand high_hand
    set sum [expr {($low + $high) / ($low_hand + $high_hand)}]
    if {abs($sum - 1.0) > $sum_tolerance} {
        error [format "peak bench: the dips add up to %.4g, %.3f times the hand\
            figures' %.4g, outside %.0f %%" [expr {$low + $high}] $sum \
            [expr {$low_hand + $high_hand}] [expr {$sum_tolerance * 100}]]
    }
    return [dict create ratios $ratios sum $sum]
}

proc ::pirefsizer::check::peak {spec} {
    variable scales
    variable node_range
    variable offset_limit
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    set arrays [file join $folder pnp_array.spice]
    set resistors [file join $folder r_array.spice]
    foreach path [list $arrays $resistors] {
        if {![file exists $path]} {
            error "peak bench: no $path, run pirefsizer emit first"
        }
    }
    set library [::pirefsizer::spec::library [dict get $spec kit]]
    set models [::pirefsizer::study::models $library tt nom nom 0]

    set jobs [dict create]
    foreach scale $scales {
        set job [peak_deck $sizing $models $arrays $resistors $scale]
        dict set job folder [::pirefsizer::run::folder $spec peak_$scale]
        dict set jobs $scale $job
    }
    set results [::pirefsizer::run::batch $jobs]

    set currents {}
    set offsets {}
    set lowest {}
    set highest {}
    foreach scale $scales {
        set log [file join [dict get $jobs $scale folder] run.log]
        set range [node_check [nodes $log] $node_range]
        if {$lowest eq {} || [lindex [dict get $range lowest] 1] < [lindex $lowest 1]} {
            set lowest [dict get $range lowest]
        }
        if {$highest eq {} || [lindex [dict get $range highest] 1] > [lindex $highest 1]} {
            set highest [dict get $range highest]
        }
        lappend currents [dict get $results $scale i1]
        lappend offsets [dict get $results $scale offset]
    }
    set offset [offset_check $offsets $offset_limit]
    set figures [peak_figures $currents]
    set verdict [peak_check $figures]
    dict set figures offset $offset
    dict set figures lowest $lowest
    dict set figures highest $highest
    dict set figures ratios [dict get $verdict ratios]
    dict set figures sum [dict get $verdict sum]

    foreach scale $scales current $currents {
        puts [format "peak bench: I2 %s x %.4f nA, I1 %.6f nA" $scale \
            [expr {[dict get $jobs $scale current] / $scale * 1e9}] [expr {$current * 1e9}]]
    }
    lassign [dict get $figures dips] low high
    lassign [dict get $figures hands] low_hand high_hand
    lassign [dict get $figures ratios] low_ratio high_ratio
    puts [format "peak bench: dip %.4f %% at %s (hand %.4f %%, %.2f times), %.4f %% at %s\
        (hand %.4f %%, %.2f times), sum %.3f times the hand figures', peak at %.4f of I2" \
        [expr {$low * 100}] [lindex $scales 0] [expr {$low_hand * 100}] $low_ratio \
        [expr {$high * 100}] [lindex $scales end] [expr {$high_hand * 100}] $high_ratio \
        [dict get $figures sum] [dict get $figures peak]]
    puts [format "peak bench: nodes from %.4f V (%s) to %.4f V (%s), V(T) - V(E2) at most %.3g V" \
        [lindex $lowest 1] [lindex $lowest 0] [lindex $highest 1] [lindex $highest 0] $offset]
    return $figures
}

# MIRROR RATIO
# Instances of a subcircuit in a netlist, continuation lines joined: a list
# of {name nodes parameters}, nodes ending before the first word with "=".
proc ::pirefsizer::check::instances {netlist subckt} {
    set text [regsub -all {\n\+} [::pirefsizer::contents $netlist netlist] " "]
    set inside 0
    set found 0
    set list {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $subckt}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $first]} {
            continue
        }
        set nodes {}
        set parameters [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $word -> key value]} {
                dict set parameters $key $value
            } elseif {[dict size $parameters] == 0} {
                lappend nodes $word
            }
        }
        lappend list [list [lindex $words 0] $nodes $parameters]
    }
    if {$found == 0} {
        error "netlist $netlist: no subcircuit $subckt"
    }
    return $list
}

# Units of a group XNAME_n: their count, and one W and L for all of them.
proc ::pirefsizer::check::group {instances name} {
    set count 0
    set size {}
    foreach instance $instances {
        lassign $instance instance nodes parameters
        if {![regexp "^\[Xx\]${name}_\[0-9\]+\$" $instance]} {
            continue
        }
        foreach key {W L} {
            if {![dict exists $parameters $key]} {
                error "mirror ratio: $instance has no $key"
            }
        }
        set this [list [dict get $parameters W] [dict get $parameters L]]
        if {$size eq {}} {
            set size $this
        } elseif {$size ne $this} {
            error "mirror ratio: $instance is W/L [join $this /], not [join $size /] as the\
                rest of $name"
        }
        incr count
    }
    if {$count == 0} {
        error "mirror ratio: no unit of $name in the netlist"
    }
    return [list $count $size]
}

# Emitter units of Q1 and Q2 in pnp_array, by the node of their emitters.
proc ::pirefsizer::check::emitters {instances} {
    set counts [dict create E1 0 E2 0]
    foreach instance $instances {
        lassign $instance name nodes
        set emitter [lindex $nodes 2]
        if {[dict exists $counts $emitter]} {
            dict incr counts $emitter
        }
    }
    return $counts
}

# I1/I2 as drawn: the bias units against the T leg, times the sink against
# its reference, taken from I2, against K/e with K from the emitter units.
# The four groups are in the core cell of the vref netlist.
proc ::pirefsizer::check::mirror {top arrays tolerance} {
    set instances [instances $top core]
    lassign [group $instances MP1] leg leg_size
    lassign [group $instances MPB] bias bias_size
    lassign [group $instances MNS] sink sink_size
    lassign [group $instances MNR] reference reference_size
    if {$leg_size ne $bias_size} {
        error "mirror ratio: MPB is W/L [join $bias_size /] against MP1's [join $leg_size /]"
    }
    if {$sink_size ne $reference_size} {
        error "mirror ratio: MNS is W/L [join $sink_size /] against MNR's [join $reference_size /]"
    }
    set counts [emitters [instances $arrays pnp_array]]
    set q1 [dict get $counts E1]
    set q2 [dict get $counts E2]
    if {$q2 == 0 || $q1 == 0} {
        error "mirror ratio: pnp_array has $q1 units on E1 and $q2 on E2"
    }
    set drawn [expr {1.0 - double($bias) / $leg * double($sink) / $reference}]
    set target [expr {double($q1) / $q2 / exp(1.0)}]
    set error [expr {$drawn / $target - 1.0}]
    if {abs($error) > $tolerance} {
        error [format "mirror ratio: I1/I2 drawn %.5f is %+.3f %% from K/e = %.5f, outside %.1f %%" \
            $drawn [expr {$error * 100}] $target [expr {$tolerance * 100}]]
    }
    return [dict create drawn $drawn target $target error $error \
        units [dict create MP1 $leg MPB $bias MNS $sink MNR $reference Q1 $q1 Q2 $q2]]
}

# MAIN
proc ::pirefsizer::check::main {spec} {
    variable mirror_tolerance
    set folder [::pirefsizer::builddir $spec]
    foreach name {vref.spice pnp_array.spice} {
        if {![file exists [file join $folder $name]]} {
            error "check: no [file join $folder $name], run pirefsizer emit first"
        }
    }
    set ratio [mirror [file join $folder vref.spice] [file join $folder pnp_array.spice] \
        $mirror_tolerance]
    puts [format "check: mirror ratio I1/I2 %.5f drawn against K/e %.5f, %+.3f %%, within %.1f %%" \
        [dict get $ratio drawn] [dict get $ratio target] [expr {[dict get $ratio error] * 100}] \
        [expr {$mirror_tolerance * 100}]]
    set peak [peak $spec]
    set loop [loop $spec]
    set start [startup $spec [dict get $loop vrefs]]
    set current [supply $spec]
    puts "check: the four invariants hold, and the supply current is within the budget"
    return [dict create mirror $ratio peak $peak loop $loop startup $start supply $current]
}

# I2*R1 IN THE CLOSED LOOP
# The emitted vref at a corner and 27 C, from a supply ramp, read at the
# end of the transient (an operating point of this core can land on a
# spurious solution). The trim code is the middle one.
proc ::pirefsizer::check::loop_deck {sizing models netlist corner supply} {
    variable loop_ramp
    variable loop_stop
    set code [expr {1 << ([dict get $sizing trim bits] - 1)}]
    set lines [::pirefsizer::bench::harness $sizing $models $netlist $code]
    lappend lines "VDD vdd 0 pwl 0 0 $loop_ramp $supply"
    set control [list "option temp=27" "option method=gear" \
        "tran 2u $loop_stop 0 10u uic"]
    set names {}
    foreach node {t e1 e2 vb} {
        lappend control "meas tran $node find v(xv.$node) at=$loop_stop"
        lappend names $node
    }
    lappend control "meas tran vout find v(vref) at=$loop_stop"
    lappend names vout
    set title "I2*R1 in the closed loop, [dict get $corner name], $supply V"
    return [dict create names $names deck [::pirefsizer::run::deck $title \
        [join $lines \n] [join $control \n]]]
}

# I2*R1/VT from the voltage across R1.
proc ::pirefsizer::check::loop_ratio {values temperature} {
    foreach name {t e1} {
        if {![dict exists $values $name] || ![::pirefsizer::run::number [dict get $values $name]]} {
            error "I2*R1 check: no number for V([string toupper $name])"
        }
    }
    set across [expr {[dict get $values t] - [dict get $values e1]}]
    return [expr {$across / [::pirefsizer::characterise::thermal_voltage $temperature]}]
}

# ratios: corner name to I2*R1/VT. Fails on the worst corner past the
# tolerance and returns the worst.
proc ::pirefsizer::check::loop_check {ratios tolerance} {
    if {[dict size $ratios] == 0} {
        error "I2*R1 check: no corner"
    }
    set worst {}
    dict for {corner ratio} $ratios {
        if {![::pirefsizer::run::number $ratio]} {
            error "I2*R1 check: $corner gives \"$ratio\", not a number"
        }
        if {$worst eq {} || abs($ratio - 1.0) > abs([lindex $worst 1] - 1.0)} {
            set worst [list $corner $ratio]
        }
    }
    lassign $worst corner ratio
    if {abs($ratio - 1.0) > $tolerance} {
        error [format "I2*R1 check: I2*R1/VT is %.4f at %s, outside 1 +- %.2f" \
            $ratio $corner $tolerance]
    }
    return $worst
}

proc ::pirefsizer::check::loop {spec} {
    variable loop_tolerance
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    set netlist [file join $folder vref.spice]
    if {![file exists $netlist]} {
        error "I2*R1 check: no $netlist, run pirefsizer emit first"
    }
    set supply [lindex [dict get $spec vdd] 0]

    set jobs [dict create]
    dict for {name corner} [::pirefsizer::bench::corner_models $spec] {
        set job [loop_deck $sizing [dict get $corner models] $netlist $corner $supply]
        dict set job folder [::pirefsizer::run::folder $spec loop_$name]
        dict set jobs $name $job
    }
    set results [::pirefsizer::run::batch $jobs]

    set ratios [dict create]
    set vrefs [dict create]
    dict for {name values} $results {
        dict for {node value} $values {
            if {$value < -0.05 || $value > $supply + 0.05} {
                error [format "I2*R1 check: %s at %s is %.4g V, outside the supplies" \
                    $node $name $value]
            }
        }
        if {[dict get $values e2] < 0.3} {
            error [format "I2*R1 check: the core at %s did not start (E2 at %.3f V)" \
                $name [dict get $values e2]]
        }
        dict set ratios $name [loop_ratio $values 27]
        dict set vrefs $name [dict get $values vout]
        puts [format "I2*R1 check: %s, I2*R1/VT %.4f, V(T) - V(E2) %+.3f mV, Vref %.4f V" $name \
            [dict get $ratios $name] [expr {([dict get $values t] - [dict get $values e2]) * 1e3}] \
            [dict get $values vout]]
    }
    return [dict create worst [loop_check $ratios $loop_tolerance] ratios $ratios vrefs $vrefs]
}

# START-UP FROM ZERO
# The emitted vref from zero supply with a ramp, at the corner's
# temperature, read at the end and 100 us before it.
proc ::pirefsizer::check::startup_deck {sizing models netlist corner supply ramp stop} {
    set code [expr {1 << ([dict get $sizing trim bits] - 1)}]
    set lines [::pirefsizer::bench::harness $sizing $models $netlist $code]
    lappend lines "VDD vdd 0 pwl 0 0 $ramp $supply"
    set late [format %.6g [expr {[string map {u e-6 m e-3} $stop] - 100e-6}]]
    # A measure named like a node hides that node from the measures after it.
    set control [list "option temp=[dict get $corner temp]" "option method=gear" \
        "tran 2u $stop 0 10u uic" \
        "meas tran vout find v(vref) at=$stop" "meas tran vlate find v(vref) at=$late" \
        "meas tran t find v(xv.t) at=$stop" "meas tran e2 find v(xv.e2) at=$stop"]
    set title "Start-up from zero, [dict get $corner name], $supply V, ramp $ramp"
    return [dict create names {vout vlate t e2} deck [::pirefsizer::run::deck $title \
        [join $lines \n] [join $control \n]]]
}

# Started: the loop's inputs together, E2 up, Vref still over the last
# 100 us and within the band of the running core's Vref at that process
# corner and 27 C; the band holds the TC over the corner's temperature.
proc ::pirefsizer::check::started {values reference} {
    variable start_band
    variable start_offset
    variable start_emitter
    variable start_stillness
    foreach name {vout vlate t e2} {
        if {![dict exists $values $name] || ![::pirefsizer::run::number [dict get $values $name]]} {
            error "start-up check: no number for $name"
        }
    }
    if {![::pirefsizer::run::number $reference] || $reference <= 0} {
        error "start-up check: the reference Vref is \"$reference\""
    }
    dict with values {}
    set reasons {}
    if {abs($t - $e2) > $start_offset} {
        lappend reasons [format "V(T) - V(E2) is %.1f mV" [expr {($t - $e2) * 1e3}]]
    }
    if {$e2 < $start_emitter} {
        lappend reasons [format "E2 is at %.3f V" $e2]
    }
    if {abs($vout - $vlate) > $start_stillness * $reference} {
        lappend reasons [format "Vref still moves %.2f mV in the last 100 us" \
            [expr {($vout - $vlate) * 1e3}]]
    }
    if {abs($vout / $reference - 1.0) > $start_band} {
        lappend reasons [format "Vref is %.4f V against %.4f V running" $vout $reference]
    }
    return $reasons
}

proc ::pirefsizer::check::startup {spec references} {
    variable start_ramps
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    set netlist [file join $folder vref.spice]

    set jobs [dict create]
    dict for {name corner} [::pirefsizer::bench::corner_models $spec] {
        foreach supply [dict get $spec vdd] {
            foreach {ramp stop} $start_ramps {
                set job [startup_deck $sizing [dict get $corner models] $netlist $corner \
                    $supply $ramp $stop]
                dict set job folder [::pirefsizer::run::folder $spec start_${name}_${supply}_$ramp]
                dict set jobs [list $name $supply $ramp] $job
            }
        }
    }
    set results [::pirefsizer::run::batch $jobs]
    set failures {}
    dict for {key values} $results {
        lassign $key name supply ramp
        set reasons [started $values [dict get $references $name]]
        if {$reasons ne {}} {
            lappend failures "$name, $supply V, ramp $ramp: [join $reasons {, }]"
        }
    }
    if {$failures ne {}} {
        error "start-up check: not started at [join $failures {; }]"
    }
    puts "start-up check: started at [dict size $results] corners, supplies and ramps"
    return [dict size $results]
}

# SUPPLY CURRENT
# The emitted vref at the sizing's worst corner, 27 C and the highest
# supply, from a ramp; the current is read over the last 100 us.
proc ::pirefsizer::check::supply_deck {sizing models netlist corner supply} {
    variable loop_ramp
    variable loop_stop
    set code [expr {1 << ([dict get $sizing trim bits] - 1)}]
    set lines [::pirefsizer::bench::harness $sizing $models $netlist $code]
    lappend lines "VDD vdd 0 pwl 0 0 $loop_ramp $supply"
    set late [format %.6g [expr {[string map {u e-6 m e-3} $loop_stop] - 100e-6}]]
    set control [list "option temp=27" "option method=gear" \
        "tran 2u $loop_stop 0 10u uic" \
        "meas tran idd avg i(vdd) from=$late to=$loop_stop" \
        "meas tran e2 find v(xv.e2) at=$loop_stop" \
        "meas tran vout find v(vref) at=$loop_stop"]
    set title "Supply current, [dict get $corner name], 27 C, $supply V"
    return [dict create names {idd e2 vout} deck [::pirefsizer::run::deck $title \
        [join $lines \n] [join $control \n]]]
}

# Fails over the budget, or off the sizing's figure past the tolerance.
proc ::pirefsizer::check::supply_check {current budget figure tolerance} {
    foreach {name value} [list current $current budget $budget figure $figure] {
        if {![::pirefsizer::run::number $value] || $value <= 0} {
            error "supply check: the $name is \"$value\", not a positive number"
        }
    }
    if {$current > $budget} {
        error [format "supply check: %.1f nA drawn, over the budget of %.1f nA" \
            [expr {$current * 1e9}] [expr {$budget * 1e9}]]
    }
    set excess [expr {$current / $figure - 1.0}]
    if {abs($excess) > $tolerance} {
        error [format "supply check: %.1f nA drawn is %+.1f %% from the sizing's %.1f nA,\
            outside %.0f %%" [expr {$current * 1e9}] [expr {$excess * 100}] \
            [expr {$figure * 1e9}] [expr {$tolerance * 100}]]
    }
    return $excess
}

proc ::pirefsizer::check::supply {spec} {
    variable supply_tolerance
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    set netlist [file join $folder vref.spice]
    if {![dict exists $sizing supply corner] || ![dict exists $sizing supply worst]} {
        error "supply check: [file join $folder sizing.tcl] has no supply budget, run pirefsizer size"
    }
    set name [dict get $sizing supply corner]
    set corners [::pirefsizer::bench::corner_models $spec]
    if {![dict exists $corners $name]} {
        error "supply check: the corner $name is not in the limits table"
    }
    set corner [dict get $corners $name]
    set supply [lindex [dict get $spec vdd] 1]
    set job [supply_deck $sizing [dict get $corner models] $netlist $corner $supply]
    dict set job folder [::pirefsizer::run::folder $spec supply_$name]
    set values [dict get [::pirefsizer::run::batch [dict create $name $job]] $name]
    if {[dict get $values e2] < 0.3} {
        error [format "supply check: the core at %s did not start (E2 at %.3f V)" $name \
            [dict get $values e2]]
    }
    set current [expr {-[dict get $values idd]}]
    set budget [dict get $spec current_max]
    set figure [dict get $sizing supply worst]
    set excess [supply_check $current $budget $figure $supply_tolerance]
    puts [format "supply check: %.1f nA at %s, 27 C, %s V, against the budget of %.1f nA\
        (sizing's figure %.1f nA, %+.1f %%)" [expr {$current * 1e9}] $name $supply \
        [expr {$budget * 1e9}] [expr {$figure * 1e9}] [expr {$excess * 100}]]
    return $current
}
