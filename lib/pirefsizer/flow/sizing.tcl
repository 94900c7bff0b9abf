namespace eval ::pirefsizer::sizing {
    # I2 follows the spec's current_max. The supply draws a unit current for
    # every leg unit and the tail again through the loads, at the resistor
    # corner that raises every current most. The margin covers what that
    # leaves out (NPN base currents and leakage at ff, 1.1 % at the default
    # budget, and mismatch), and I2 is taken down to two figures.
    variable budget_margin 0.05
    variable current_digits 2

    # Least headroom at 1.8 V of the devices that lose headroom as the PMOS
    # VSG rises with the current (QA under PG, QB under CB), from the core
    # study's raised_fast run at a unit current of 11.75 nA (I2 of 47 nA).
    # The tail MNT (0.110 V at fs_cold) does not move with the current to
    # first order, since TL follows VEB2 - VBE of QA.
    variable headroom_base {
        QA {corner sf temp -40 volts 0.295}
        QB {corner sf temp -40 volts 0.442}
    }
    variable headroom_unit 11.75e-9
    variable headroom_supply 1.8
    variable headroom_least 0.1

    variable output_ratio 1.5       ;# m = I3/I2, output leg of 6 units against 4
    variable width 0.69             ;# um, R1 and R3 units
    variable least_width 0.69       ;# halved, the kit draws 0.35 um, its narrowest
    variable grid 0.005             ;# um
    variable shortest 5.0           ;# um, shortest unit the array generator draws
    variable longest 200.0          ;# um

    # Untrimmed sigma/mean of Vref that the trim must cover at 3 sigma: above
    # the 0.70 % that the review of the changed core measured on 30 samples.
    variable mismatch_sigma 0.0075

    # The rows bench's gains of least TC place the window to this step (about
    # 1.3 LSB), so that a rerun whose gain moves in the last digits (24.603
    # against 24.618 with the other integration method) does not move it.
    variable gain_step 0.1

    # Half an LSB left by the calibration tilts Vref by this much at most
    # (per kelvin, of Vref); the box TC grows by about half of it.
    variable tilt_budget 3e-6

    # A switch's Ron at 1.8 V and -40 C, at the highest segment node, takes
    # at most this share of one LSB.
    variable ron_share 0.25
    variable switch_length 0.5
    variable switch_gate 1.8
    variable finger_width 10.0      ;# um, widest finger of a switch
    variable ron_corners {ss fs}

    # The sink: one bias unit against the leg's 4 units feeds the
    # reference, so the NMOS ratio carries (1 - K/e) / 0.25.
    variable sink_share 0.25
    variable sink_units 24
    variable ratio_tolerance 0.002  ;# drawn I1/I2 against K/e

    # A hand figure that is off by this much points at a broken table or a
    # swapped sign, never at the curvature it leaves out.
    variable hand_tolerance 0.15

    # The chosen core (core study, raised_base): unit devices, unit counts
    # and the drops across the degeneration resistors.
    variable pmos_unit {w 40 l 5}
    variable nmos_unit {w 3 l 16}
    variable sink_unit {w 3 l 8}    ;# MNS and MNR, half the gate of NB of 3/16 units
    variable load_unit {w 60 l 15}
    variable leg_units {MP2 4 MP1 4 MP3 6 MPB 1 MPT 2 MPV 1}
    variable tail_units {MND 4 MNT 4}
    variable leg_drop 0.25          ;# V across a leg's source resistor
    variable sink_drop 0.1          ;# V across the sink's and reference's resistors
    variable load_drop 0.103        ;# V across each load resistor at half the tail
    variable base_drop 0.094        ;# V across RB from MPV alone; Q1's and Q2's bases add about as much
    variable degeneration_width 0.35
    # A long resistor is drawn in equal pieces no longer than this (um). The
    # loads as 23 pieces of 97 um let a start-up transient at ss_cold settle
    # on a spurious state of the kit's behavioural body (a piece node at
    # -128 V, 2 mA into a source junction); as one device they start.
    variable longest_piece 5000.0
    variable q2_units 4             ;# finding 13: 4 and 8 units bound the PNP IS term

    # Start-up and output filter from the start-up study: a one-shot kick
    # coupled from the supply ramp by MCX, released by MNX once NT rises.
    variable startup {
        MCX {kind pfet w 20 l 10 units 1}
        MNX {kind nfet w 3 l 16 units 1}
        MS1 {kind nfet w 1 l 1 units 1}
        MS4 {kind nfet w 0.42 l 20 units 1}
    }
    variable startup_ohms 2e6       ;# RSU, sets the kick from PG
    variable filter {w 22 l 22}     ;# um, cap_mim_m3_1 on VREF, about 1 pF

    variable sizing {}
}

# UNITS
proc ::pirefsizer::sizing::thermal_voltage {celsius} {
    return [::pirefsizer::characterise::thermal_voltage $celsius]
}

proc ::pirefsizer::sizing::positive {caller name value} {
    if {![::pirefsizer::run::number $value] || $value <= 0} {
        error "$caller: $name is \"$value\", not a positive number"
    }
    return $value
}

proc ::pirefsizer::sizing::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

# R1
# The peaking condition I2*R1 = VT at 27 C.
proc ::pirefsizer::sizing::r1 {current} {
    positive r1 current $current
    return [expr {[thermal_voltage 27] / $current}]
}

# The emitter-form IS ratio K' puts I2*R1 at VT*(1 + ln(K'/K)) at the peak.
proc ::pirefsizer::sizing::peak_factor {dveb units} {
    positive peak_factor dVEB $dveb
    if {![string is integer -strict $units] || $units < 2} {
        error "peak_factor: units is \"$units\", not an integer of 2 or more"
    }
    set ratio [expr {exp($dveb / [thermal_voltage 27])}]
    return [expr {1.0 + log($ratio / $units)}]
}

# RESISTOR LAW
# law: dict r27 (ohms per um at 27 C), end27 (ohms), tc1, tc2, tnom.
proc ::pirefsizer::sizing::law_factor {law temperature} {
    foreach name {tc1 tc2 tnom} {
        if {![dict exists $law $name] || ![string is double -strict [dict get $law $name]]} {
            error "law_factor: the resistor law has no number for $name"
        }
    }
    set tc1 [dict get $law tc1]
    set tc2 [dict get $law tc2]
    set tnom [dict get $law tnom]
    set at [expr {$temperature - $tnom}]
    set reference [expr {27.0 - $tnom}]
    set value [expr {(1.0 + $tc1 * $at + $tc2 * $at * $at) \
        / (1.0 + $tc1 * $reference + $tc2 * $reference * $reference)}]
    if {$value <= 0} {
        error "law_factor: the resistor law gives $value at $temperature C"
    }
    return $value
}

# Drawn length of one unit of OHMS at 27 C, on the grid.
proc ::pirefsizer::sizing::unit_length {ohms law} {
    variable shortest
    variable longest
    positive unit_length ohms $ohms
    foreach name {r27 end27} {
        if {![dict exists $law $name] || ![string is double -strict [dict get $law $name]]} {
            error "unit_length: the resistor law has no number for $name"
        }
    }
    set slope [positive unit_length r27 [dict get $law r27]]
    set length [snap [expr {($ohms - [dict get $law end27]) / $slope}]]
    if {$length < $shortest || $length > $longest} {
        error [format "unit_length: %.0f ohm needs %.3f um, outside %g to %g um" \
            $ohms $length $shortest $longest]
    }
    return $length
}

proc ::pirefsizer::sizing::unit_ohms {length law} {
    return [expr {[dict get $law r27] * $length + [dict get $law end27]}]
}

# OUTPUT CURVE
# VEB of Q3 (one unit) at a corner, as a command prefix for curve.
proc ::pirefsizer::sizing::emitter {corner current temperature} {
    return [::pirefsizer::characterise::veb_at $current $temperature $corner]
}

# Vref(T) = VEB3(I3(T), T) + G*x*VT(T), with I3(T) = m*x*VT(T)/R1(T).
# veb is a command prefix that takes current and temperature.
proc ::pirefsizer::sizing::curve {veb temps r1 law ratio factor gain} {
    set vrefs {}
    set ptats {}
    foreach temperature $temps {
        set vt [thermal_voltage $temperature]
        set resistance [expr {$r1 * [law_factor $law $temperature]}]
        set current [expr {$ratio * $factor * $vt / $resistance}]
        set emitter [{*}$veb $current $temperature]
        set ptat [expr {$gain * $factor * $vt}]
        lappend vrefs [expr {$emitter + $ptat}]
        lappend ptats $ptat
    }
    return [list $vrefs $ptats]
}

# Gain of least box TC, from a first guess that puts Vref near 1.2 V.
proc ::pirefsizer::sizing::best_gain {veb temps r1 law ratio factor} {
    set vt [thermal_voltage 27]
    set current [expr {$ratio * $factor * $vt / $r1}]
    set guess [expr {(1.2 - [{*}$veb $current 27]) / ($factor * $vt)}]
    positive best_gain "first gain" $guess
    lassign [curve $veb $temps $r1 $law $ratio $factor $guess] vrefs ptats
    lassign [::pirefsizer::measure::best_scale $temps $vrefs $ptats] scale tc
    set gain [expr {$guess * $scale}]
    lassign [curve $veb $temps $r1 $law $ratio $factor $gain] vrefs ptats
    set index [lsearch -exact -real $temps 27]
    if {$index < 0} {
        error "best_gain: the temperatures hold no 27 C point"
    }
    return [dict create gain $gain box_tc $tc target [lindex $vrefs $index] \
        vrefs $vrefs]
}

# First-order hand figure: the PTAT slope cancels VEB3's slope at 27 C.
proc ::pirefsizer::sizing::hand_gain {veb r1 law ratio factor} {
    set slopes {}
    foreach temperature {17.0 37.0} {
        set vt [thermal_voltage $temperature]
        set current [expr {$ratio * $factor * $vt / ($r1 * [law_factor $law $temperature])}]
        lappend slopes [{*}$veb $current $temperature]
    }
    lassign $slopes cold hot
    set slope [expr {($hot - $cold) / 20.0}]
    set ptat [expr {[thermal_voltage 28] - [thermal_voltage 27]}]
    return [expr {-$slope / ($factor * $ptat)}]
}

proc ::pirefsizer::sizing::hand_check {what value hand} {
    variable hand_tolerance
    set excess [expr {$value / $hand - 1.0}]
    if {abs($excess) > $hand_tolerance} {
        error [format "hand check: %s %.4g is %+.1f %% from the hand figure %.4g,\
            outside %.0f %%" $what $value [expr {$excess * 100}] $hand \
            [expr {$hand_tolerance * 100}]]
    }
    return [format %.5f $excess]
}

# Gain that puts Vref at the target at 27 C.
proc ::pirefsizer::sizing::gain_for {target emitter factor} {
    set ptat [expr {$target - $emitter}]
    positive gain_for "PTAT part" $ptat
    return [expr {$ptat / ($factor * [thermal_voltage 27])}]
}

# BENCH GAINS
# The equations leave out the core's own errors and lie some 4 % below the
# gain of least TC that the rows bench finds on the schematic. Where both
# laws' target files exist, their gains place the window; without either,
# the equations do. Returns gains (law -> gain) or the missing files.
proc ::pirefsizer::sizing::bench_gains {folder} {
    set gains [dict create]
    set missing {}
    foreach law {sim card} {
        set path [file join $folder target_$law.tcl]
        if {![file exists $path]} {
            lappend missing $path
            continue
        }
        set goal [::pirefsizer::calibrate::target $path]
        if {[dict get $goal law] ne $law} {
            error "size: $path holds the [dict get $goal law]-law target, not the $law-law one"
        }
        dict set gains $law [dict get $goal gain]
    }
    if {$missing ne {}} {
        return [dict create missing $missing]
    }
    return [dict create gains $gains]
}

# Bench gain, to the gain step, over the equations' gain for each law, 1
# without a record. A record past the hand tolerance is stale or broken,
# never a model error.
proc ::pirefsizer::sizing::bench_offsets {record equations} {
    variable gain_step
    set offsets [dict map {name gain} $equations {expr {1.0}}]
    if {![dict exists $record gains]} {
        return $offsets
    }
    dict for {name found} [dict get $record gains] {
        if {![dict exists $equations $name]} {
            error "size: the equations give no gain for the $name law"
        }
        set gain [dict get $equations $name]
        hand_check "the rows bench's gain ($name law)" $found $gain
        set found [expr {round($found / $gain_step) * $gain_step}]
        dict set offsets $name [expr {$found / $gain}]
    }
    return $offsets
}

# TRIM RANGE AND LSB
# needs: the gains the trim must reach, over corners and laws.
proc ::pirefsizer::sizing::trim_range {needs sigma ptat vref} {
    if {[llength $needs] == 0} {
        error "trim_range: no gain to reach"
    }
    foreach need $needs {
        positive trim_range gain $need
    }
    positive trim_range "PTAT part" $ptat
    positive trim_range Vref $vref
    if {![string is double -strict $sigma] || $sigma < 0} {
        error "trim_range: sigma is \"$sigma\", not a number of 0 or more"
    }
    set low [tcl::mathfunc::min {*}$needs]
    set high [tcl::mathfunc::max {*}$needs]
    # 3 sigma of Vref moves the gain by 3*sigma*Vref/PTAT of itself.
    set margin [expr {3.0 * $sigma * $vref / $ptat}]
    return [list [expr {$low * (1.0 - $margin)}] [expr {$high * (1.0 + $margin)}]]
}

# Largest LSB, as a fraction of the gain, whose half leaves at most the
# tilt budget (per kelvin, of Vref). A gain error d moves Vref by d*PTAT at
# 27 C, and that error grows in proportion to absolute temperature.
proc ::pirefsizer::sizing::lsb_limit {budget ptat vref} {
    positive lsb_limit budget $budget
    positive lsb_limit "PTAT part" $ptat
    positive lsb_limit Vref $vref
    return [expr {2.0 * $budget * 300.15 * $vref / $ptat}]
}

# Units of R1 and of the LSB. R1 is n units, R3 is G*n/m units, the LSB is
# one unit. The fewest units that meet the LSB limit are taken (the least
# area), and the segments must then span the range.
proc ::pirefsizer::sizing::trim_units {range ratio bits lsb_limit} {
    lassign $range low high
    positive trim_units "low gain" $low
    positive trim_units "high gain" $high
    if {$high <= $low} {
        error "trim_units: the range $low to $high is empty"
    }
    if {![string is integer -strict $bits] || $bits < 1} {
        error "trim_units: trim_bits is \"$bits\", not a positive integer"
    }
    set steps [expr {(1 << $bits) - 1}]
    set needed [expr {int(ceil($ratio / ($low * $lsb_limit)))}]
    set fits [expr {int(floor($steps * $ratio / ($high - $low)))}]
    if {$needed > $fits} {
        error [format "trim_units: trim_bits %d cannot span gains %.3f to %.3f\
            (%.2f %%) with an LSB of %.3f %% or less; %d steps are needed" \
            $bits $low $high [expr {($high / $low - 1.0) * 100}] \
            [expr {$lsb_limit * 100}] \
            [expr {int(ceil(($high - $low) / ($low * $lsb_limit)))}]]
    }
    set r1_units $needed

    # The segments' window is centred on the range, so what the LSB limit
    # leaves over is margin at both ends.
    set from [expr {$low * $r1_units / $ratio}]
    set to [expr {$high * $r1_units / $ratio}]
    set fixed [expr {int(round(($from + $to - $steps) / 2.0))}]
    if {$fixed > $from || $fixed + $steps < $to} {
        error [format "trim_units: %d fixed and %d segment units miss %.2f to %.2f units" \
            $fixed $steps $from $to]
    }
    return [dict create r1_units $r1_units fixed $fixed steps $steps \
        lsb [expr {$ratio / double($r1_units)}]]
}

# SWITCHES
# ron is a command prefix taking channel, gate, corner, temperature, width
# and length. Fingers share the width equally and are at most finger_width.
proc ::pirefsizer::sizing::switch_width {ron channel corners temperature limit} {
    variable switch_length
    variable switch_gate
    variable finger_width
    positive switch_width limit $limit
    set worst 0.0
    set where {}
    foreach corner $corners {
        set value [{*}$ron $channel $switch_gate $corner $temperature 1.0 $switch_length]
        positive switch_width "Ron at $corner" $value
        if {$value > $worst} {
            set worst $value
            set where $corner
        }
    }
    # width from the worst Ron of a 1 um device, rounded up to 0.5 um
    set width [expr {ceil(double($worst) / $limit / 0.5) * 0.5}]
    set fingers [expr {int(ceil($width / $finger_width))}]
    set width [expr {ceil($width / $fingers / 0.5) * 0.5 * $fingers}]
    return [dict create w $width l $switch_length fingers $fingers \
        ron [expr {double($worst) / $width}] corner $where]
}

# SINK RATIO
# The NMOS sink against its reference, numerator/denominator, as the pair
# of fewest units whose I1/I2 lies nearest K/e and within the tolerance.
proc ::pirefsizer::sizing::sink_fingers {units share most tolerance} {
    if {![string is integer -strict $units] || $units < 2} {
        error "sink_fingers: units is \"$units\", not an integer of 2 or more"
    }
    set target [expr {$units / exp(1.0)}]
    set wanted [expr {(1.0 - $target) / $share}]
    set best {}
    for {set denominator 1} {$denominator <= $most} {incr denominator} {
        set numerator [expr {round($wanted * $denominator)}]
        if {$numerator < 1} {
            continue
        }
        set ratio [expr {1.0 - $share * $numerator / double($denominator)}]
        set error [expr {$ratio / $target - 1.0}]
        if {abs($error) <= $tolerance} {
            set best [dict create numerator $numerator denominator $denominator \
                ratio $ratio error $error]
            break
        }
    }
    if {$best eq {}} {
        error "sink_fingers: no ratio of $most units or fewer holds I1/I2 within\
            [expr {$tolerance * 100}] % of K/e"
    }
    return $best
}

# CORNERS
# The locked corners, with the resistor section of the characterisation.
proc ::pirefsizer::sizing::corners {spec} {
    set limits [file join [pwd] signoff [dict get $spec block].limits.toml]
    set corners [dict create]
    dict for {name corner} [::pirefsizer::study::corners $limits] {
        set section [dict get {nom tt high hh low ll} [dict get $corner res]]
        dict set corners $name [dict create process [dict get $corner process] \
            res $section temp [dict get $corner temp]]
    }
    return $corners
}

# Resistance of a drawn unit at a resistor section, against tt, at 27 C.
proc ::pirefsizer::sizing::res_factor {width length section} {
    set nominal [::pirefsizer::characterise::resistance $width $length tt 27]
    set value [::pirefsizer::characterise::resistance $width $length $section 27]
    return [expr {$value / $nominal}]
}

# SEGMENTS
# Segment k is 2^k units; a closed switch leaves its Ron in place.
proc ::pirefsizer::sizing::gain_at {code fixed unit rons r1 ratio} {
    set ohms [expr {$fixed * $unit}]
    set bit 0
    foreach ron $rons {
        if {($code >> $bit) & 1} {
            set ohms [expr {$ohms + $ron}]
        } else {
            set ohms [expr {$ohms + (1 << $bit) * $unit}]
        }
        incr bit
    }
    return [expr {$ratio * $ohms / $r1}]
}

# Voltage of node N(k) with every switch open, from Q3's emitter up.
proc ::pirefsizer::sizing::segment_nodes {emitter current unit bits} {
    set nodes [list $emitter]
    set voltage $emitter
    for {set bit 0} {$bit < $bits} {incr bit} {
        set voltage [expr {$voltage + $current * (1 << $bit) * $unit}]
        lappend nodes $voltage
    }
    return $nodes
}

# CORE
# A resistor of OHMS at WIDTH in equal pieces no longer than longest_piece.
# law: dict r27 end27 of that width.
proc ::pirefsizer::sizing::pieces {ohms law} {
    variable longest_piece
    variable grid
    positive pieces ohms $ohms
    set slope [positive pieces r27 [dict get $law r27]]
    set end [dict get $law end27]
    set count 1
    while {1} {
        set length [snap [expr {($ohms / $count - $end) / $slope}]]
        if {$length <= $longest_piece} {
            break
        }
        incr count
    }
    if {$length < 5.0} {
        error [format "pieces: %.0f ohm needs %.3f um pieces, too short to draw" $ohms $length]
    }
    return [dict create pieces $count length $length \
        ohms [format %.1f [expr {$count * ($slope * $length + $end)}]]]
}

# The core's devices: unit counts, the current of one PMOS unit, and every
# degeneration resistor from its drop at that current.
proc ::pirefsizer::sizing::core {current law sink units} {
    variable pmos_unit
    variable nmos_unit
    variable sink_unit
    variable load_unit
    variable leg_units
    variable tail_units
    variable leg_drop
    variable sink_drop
    variable load_drop
    variable base_drop
    variable q2_units
    variable degeneration_width
    variable startup
    variable startup_ohms
    variable filter
    set unit [expr {double($current) / [dict get $leg_units MP2]}]
    set reference [dict get $sink denominator]
    set sinking [dict get $sink numerator]
    set bias [expr {[dict get $leg_units MPT] + [dict get $leg_units MPV]}]
    set tail [expr {[dict get $leg_units MPT] * $unit}]
    set wanted [dict create \
        RS2 [expr {$leg_drop / ([dict get $leg_units MP2] * $unit)}] \
        RS1 [expr {$leg_drop / ([dict get $leg_units MP1] * $unit)}] \
        RS3 [expr {$leg_drop / ([dict get $leg_units MP3] * $unit)}] \
        RSPB [expr {$leg_drop / ([dict get $leg_units MPB] * $unit)}] \
        RSB [expr {$leg_drop / ($bias * $unit)}] \
        RSR [expr {$sink_drop / ([dict get $leg_units MPB] * $unit)}] \
        RSN [expr {$sink_drop * $reference / ($sinking * [dict get $leg_units MPB] * $unit)}] \
        RLA [expr {$load_drop / ($tail / 2.0)}] \
        RLB [expr {$load_drop / ($tail / 2.0)}] \
        RB [expr {$base_drop / ([dict get $leg_units MPV] * $unit)}] \
        RSU $startup_ohms]
    set resistors [dict map {name ohms} $wanted {pieces $ohms $law}]
    set devices [dict create]
    dict for {name count} $leg_units {
        dict set devices $name [dict merge $pmos_unit [list units $count]]
    }
    dict set devices MNS [dict merge $sink_unit [list units $sinking]]
    dict set devices MNR [dict merge $sink_unit [list units $reference]]
    dict for {name count} $tail_units {
        dict set devices $name [dict merge $nmos_unit [list units $count]]
    }
    dict set devices MLA [dict merge $load_unit {units 1}]
    dict set devices MLB [dict merge $load_unit {units 1}]
    dict set devices QA {units 1}
    dict set devices QB {units 1}
    dict set devices Q2 [list units $q2_units]
    dict set devices Q1 [list units [expr {$units * $q2_units}]]
    dict set devices Q3 {units 1}
    dict for {name device} $startup {
        dict set devices $name [dict remove $device kind]
    }
    return [dict create unit_current $unit width $degeneration_width devices $devices \
        resistors $resistors filter $filter]
}

# SUPPLY BUDGET
# PMOS units that draw from VDD: every leg, and the tail (MPT) once more
# through the loads.
proc ::pirefsizer::sizing::supply_units {} {
    variable leg_units
    set units 0
    dict for {name count} $leg_units {
        incr units $count
    }
    return [expr {$units + [dict get $leg_units MPT]}]
}

proc ::pirefsizer::sizing::round_down {value digits} {
    positive round_down value $value
    set step [expr {pow(10.0, floor(log10($value)) - $digits + 1)}]
    return [format %.*g $digits [expr {floor($value / $step + 1e-9) * $step}]]
}

# The resistor section of the locked corners that raises the currents most,
# as R1's unit at tt over the same unit at that section.
proc ::pirefsizer::sizing::worst_scale {corners width} {
    set worst {}
    dict for {name data} $corners {
        set scale [expr {1.0 / [res_factor $width 20.0 [dict get $data res]]}]
        if {$worst eq {} || $scale > [lindex $worst 2]} {
            set worst [list $name [dict get $data res] $scale]
        }
    }
    if {$worst eq {}} {
        error "size: the limits table gives no corner"
    }
    return $worst
}

# I2 from the budget: units of I2/legs each, times the peak factor and the
# worst resistor scale, within the margin.
proc ::pirefsizer::sizing::budget_current {budget units peak scale} {
    variable budget_margin
    variable current_digits
    variable leg_units
    positive size current_max $budget
    positive size "supply units" $units
    positive size "peak factor" $peak
    positive size "resistor scale" $scale
    set per [expr {double($units) / [dict get $leg_units MP2] * $peak * $scale}]
    set current [round_down [expr {$budget * (1.0 - $budget_margin) / $per}] $current_digits]
    return [dict create current $current per_i2 [format %.4f $per] \
        worst [format %.4g [expr {$current * $per}]] budget $budget margin $budget_margin]
}

# Headroom at the spec's lowest supply, each base figure moved by the rise of
# the PMOS unit's VSG from the base unit current to UNIT at its corner and
# temperature. Returns device -> volts.
proc ::pirefsizer::sizing::headroom {unit supply} {
    variable headroom_base
    variable headroom_unit
    variable headroom_supply
    positive headroom "unit current" $unit
    set room [dict create]
    dict for {device base} $headroom_base {
        dict with base {
            set rise [expr {[::pirefsizer::characterise::vgs_at pfet $unit $corner $temp] \
                - [::pirefsizer::characterise::vgs_at pfet $headroom_unit $corner $temp]}]
            dict set room $device [format %.4f [expr {$volts - $rise + $supply - $headroom_supply}]]
        }
    }
    return $room
}

# The least headroom, failing below the limit.
proc ::pirefsizer::sizing::headroom_check {room budget supply} {
    variable headroom_least
    set least {}
    dict for {device volts} $room {
        if {![::pirefsizer::run::number $volts]} {
            error "size: the headroom of $device is \"$volts\", not a number"
        }
        if {$least eq {} || $volts < [lindex $least 1]} {
            set least [list $device $volts]
        }
    }
    if {$least eq {}} {
        error "size: no headroom to check"
    }
    lassign $least device volts
    if {$volts < $headroom_least} {
        error [format "size: current_max %s needs more headroom than %s V gives: %s keeps %.3f V,\
            below %.2f V" $budget $supply $device $volts $headroom_least]
    }
    return $least
}

# The area estimate against the area row, failing over it.
proc ::pirefsizer::sizing::area_check {estimate row budget current} {
    set total [dict get $estimate total]
    if {![::pirefsizer::run::number $total]} {
        error "size: the area estimate is \"$total\", not a number"
    }
    if {$total > $row} {
        set parts {}
        dict for {name cell} [dict get $estimate cells] {
            lappend parts "$name [dict get $cell estimate]"
        }
        error [format "size: current_max %s gives I2 of %.3g nA, whose resistors bring the area\
            estimate to %s um2 against the area row's %s um2 (%s, top level %s)" $budget \
            [expr {$current * 1e9}] $total $row [join $parts {, }] [dict get $estimate top_level]]
    }
    return [expr {$row - $total}]
}

# MAIN
proc ::pirefsizer::sizing::main {spec} {
    variable output_ratio
    variable width
    variable least_width
    variable mismatch_sigma
    variable tilt_budget
    variable ron_share
    variable ron_corners
    variable switch_gate
    variable sink_share
    variable sink_units
    variable ratio_tolerance
    variable degeneration_width
    variable leg_units
    variable startup
    variable headroom_least
    variable sizing

    if {$width < $least_width} {
        error "size: R3 is $width um wide, below $least_width um"
    }
    set folder [::pirefsizer::builddir $spec]
    set devices_path [file join $folder devices.tcl]
    if {![file exists $devices_path]} {
        error "size: no $devices_path, run pirefsizer characterise first"
    }
    set devices [::pirefsizer::characterise::load $devices_path]
    set units [dict get $spec emitter_ratio]
    set bits [dict get $spec trim_bits]
    set temps [::pirefsizer::characterise::table_temperatures $spec]
    set veb [list ::pirefsizer::sizing::emitter tt]
    set vt [thermal_voltage 27]

    # I2 from the budget, R1 and the peak
    set factor [peak_factor [dict get $devices pnp ratio tt 27 dveb] $units]
    set corners [corners $spec]
    lassign [worst_scale $corners $width] worst_corner worst_section worst
    set supply [budget_current [dict get $spec current_max] [supply_units] $factor $worst]
    set current [dict get $supply current]
    dict set supply corner $worst_corner
    dict set supply scale [format %.4f $worst]
    set lowest [lindex [dict get $spec vdd] 0]
    set room [headroom [expr {$current / [dict get $leg_units MP2]}] $lowest]
    set least [headroom_check $room [dict get $spec current_max] $lowest]
    set r1 [r1 $current]

    # least box TC, simulated resistor law and the model card's
    set laws [dict create sim [::pirefsizer::characterise::resistor_law $width tt]]
    dict set laws card [dict merge [dict get $laws sim] \
        [::pirefsizer::characterise::card_law tt]]
    set gains [dict create]
    dict for {name law} $laws {
        set best [best_gain $veb $temps $r1 $law $output_ratio $factor]
        set hand [hand_gain $veb $r1 $law $output_ratio $factor]
        dict set best hand $hand
        dict set best hand_excess [hand_check "gain ($name law)" [dict get $best gain] $hand]
        dict set gains $name $best
    }
    set gain [dict get $gains sim gain]
    set target [dict get $gains sim target]
    set ptat [expr {$gain * $factor * $vt}]

    # window placed on the rows bench's gains where they are recorded
    set record [bench_gains [file join designs [::pirefsizer::design $spec]]]
    set offsets [bench_offsets $record [dict map {name best} $gains {dict get $best gain}]]
    set centre [expr {[dict exists $record gains] ? "bench" : "equations"}]

    # gains the trim must reach: every corner, both laws
    set needs {}
    set reach [dict create]
    dict for {name law} $laws {
        set goal [dict get $gains $name target]
        dict for {corner data} $corners {
            set scale [res_factor $width 20.0 [dict get $data res]]
            set i3 [expr {$output_ratio * $factor * $vt / ($r1 * $scale)}]
            set emitter [::pirefsizer::characterise::veb_at $i3 27 [dict get $data process]]
            set need [expr {[gain_for $goal $emitter $factor] * [dict get $offsets $name]}]
            dict set reach $name $corner [format %.5f $need]
            lappend needs $need
        }
    }
    set range [trim_range $needs $mismatch_sigma $ptat $target]
    set limit [lsb_limit $tilt_budget $ptat $target]
    set plan [trim_units $range $output_ratio $bits $limit]
    set r1_units [dict get $plan r1_units]
    set fixed [dict get $plan fixed]

    # unit and drawn resistors
    set law [dict get $laws sim]
    if {[catch {unit_length [expr {$r1 / $r1_units}] $law} length]} {
        error [format "size: current_max %s gives I2 of %.3g nA and R1 of %.1f kohm in %d units\
            for the LSB; %s" [dict get $spec current_max] [expr {$current * 1e9}] \
            [expr {$r1 / 1e3}] $r1_units [string map {"unit_length: " ""} $length]]
    }
    set unit [unit_ohms $length $law]
    set r1_drawn [expr {$r1_units * $unit}]

    # switches: each sized at its own source node at the coldest point,
    # with every switch below it open, so the node is as high as it gets
    set cold [lindex $temps 0]
    set sources [dict create]
    foreach corner $ron_corners {
        set section [expr {$corner eq "ss" ? "hh" : "tt"}]
        set scale [res_factor $width $length $section]
        set i3 [expr {$output_ratio * $factor * [thermal_voltage $cold] \
            / ($r1_drawn * $scale)}]
        set emitter [::pirefsizer::characterise::veb_at $i3 $cold $corner]
        dict set sources $corner [segment_nodes $emitter $i3 [expr {$unit * $scale}] $bits]
    }
    set switches {}
    set highest 0.0
    for {set bit 0} {$bit < $bits} {incr bit} {
        set channel 0.0
        foreach corner $ron_corners {
            set channel [expr {max($channel, [lindex [dict get $sources $corner] $bit])}]
        }
        set highest [expr {max($highest, $channel)}]
        set switch [switch_width [list ::pirefsizer::characterise::ron_at] $channel \
            $ron_corners $cold [expr {$ron_share * $unit}]]
        dict set switch channel [format %.4f $channel]
        lappend switches $switch
    }

    # Ron of each switch at tt, 27 C and its own node, taken into the steps
    set i3 [expr {$output_ratio * $factor * $vt / $r1_drawn}]
    set emitter [::pirefsizer::characterise::veb_at $i3 27 tt]
    set nodes [segment_nodes $emitter $i3 $unit $bits]
    set rons {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set switch [lindex $switches $bit]
        lappend rons [::pirefsizer::characterise::ron_at [lindex $nodes $bit] \
            $switch_gate tt 27 [dict get $switch w] [dict get $switch l]]
    }
    set top_code [expr {(1 << $bits) - 1}]
    set open [gain_at 0 $fixed $unit $rons $r1_drawn $output_ratio]
    set closed [gain_at $top_code $fixed $unit $rons $r1_drawn $output_ratio]
    lassign $range low high
    if {$open < $high || $closed > $low} {
        error [format "size: the segments reach gains %.3f to %.3f, not %.3f to %.3f" \
            $closed $open $low $high]
    }
    set steps [lmap ron $rons bit [lrange {0 1 2 3 4 5 6 7 8 9} 0 [expr {$bits - 1}]] {
        expr {$output_ratio * ((1 << $bit) * $unit - $ron) / $r1_drawn}
    }]
    set sink [sink_fingers $units $sink_share $sink_units $ratio_tolerance]
    set narrow [::pirefsizer::characterise::resistor_law $degeneration_width tt]
    set core [core $current $narrow $sink $units]

    # views
    set strings [list \
        [dict create name R1 top T bottom E1 units $r1_units] \
        [dict create name R3 top VREF bottom N$bits units $fixed]]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set bottom [expr {$bit == 0 ? "E3" : "N$bit"}]
        lappend strings [dict create name S$bit top N[expr {$bit + 1}] \
            bottom $bottom units [expr {1 << $bit}]]
    }
    set cells [lmap switch $switches {
        dict create w [dict get $switch w] l [dict get $switch l] \
            fingers [dict get $switch fingers]
    }]

    set sizing [dict create \
        design [dict create current $current output_ratio $output_ratio \
            peak_factor [format %.6f $factor] width $width] \
        supply $supply \
        headroom [dict create vdd $lowest devices $room least $least] \
        r1 [dict create ohms [format %.1f $r1] units $r1_units \
            drawn [format %.1f $r1_drawn]] \
        gain [dict create sim [dict remove [dict get $gains sim] vrefs] \
            card [dict remove [dict get $gains card] vrefs]] \
        trim [dict create bits $bits centre $centre \
            offsets [dict map {name offset} $offsets {format %.5f $offset}] \
            range $range lsb_limit $limit \
            lsb [expr {$output_ratio * $unit / $r1_drawn / $gain}] \
            reach $reach sigma $mismatch_sigma tilt_budget $tilt_budget \
            open $open closed $closed steps $steps rons $rons nodes $nodes \
            highest_node $highest switches $switches share $ron_share] \
        sink $sink \
        core $core \
        r_array [dict create name r_array width $width length $length \
            unit_ohms [format %.1f $unit] strings $strings] \
        trim_cell [dict create name trim bits $bits switches $cells]]

    # area estimate against the area row
    set estimate [::pirefsizer::area::estimate $sizing $startup]
    set row [::pirefsizer::area::row_max \
        [file join [pwd] signoff [dict get $spec block].limits.toml] area]
    set spare [area_check $estimate $row [dict get $spec current_max] $current]
    dict set estimate row $row
    dict set sizing area $estimate

    set path [file join $folder sizing.tcl]
    write $path $spec $devices_path $sizing
    puts "size: 0 simulations; every figure is taken from the characterisation tables"
    puts [format "size: I2 %.3g nA from current_max %.4g nA: %s I2 at the %s corner (resistors\
        x%.4f) is %.1f nA, within %.0f %% of the budget" [expr {$current * 1e9}] \
        [expr {[dict get $spec current_max] * 1e9}] [dict get $supply per_i2] $worst_corner \
        $worst [expr {[dict get $supply worst] * 1e9}] [expr {[dict get $supply margin] * 100}]]
    puts [format "size: least headroom at %s V %.3f V (%s), against %.2f V" $lowest \
        [lindex $least 1] [lindex $least 0] $headroom_least]
    set parts {}
    dict for {name cell} [dict get $estimate cells] {
        if {[dict exists $cell over]} {
            lappend parts "$name over [dict get $cell over]"
        } elseif {[dict exists $cell drawn]} {
            lappend parts "$name [dict get $cell estimate] (drawn)"
        } else {
            lappend parts [format "%s %s (devices %s at fill %s)" $name [dict get $cell estimate] \
                [dict get $cell devices] [dict get $cell fill]]
        }
    }
    puts [format "size: area estimate %s um2 against the area row's %s um2, %.0f to spare: %s,\
        top level %s" [dict get $estimate total] $row $spare [join $parts {, }] \
        [dict get $estimate top_level]]
    if {$centre eq "bench"} {
        puts [format "size: trim window placed on the rows bench's gains of least TC, %.3f (sim)\
            and %.3f (card), taken as %.1f and %.1f, %+.2f %% and %+.2f %% from the equations" \
            [dict get $record gains sim] [dict get $record gains card] \
            [expr {[dict get $offsets sim] * [dict get $gains sim gain]}] \
            [expr {[dict get $offsets card] * [dict get $gains card gain]}] \
            [expr {([dict get $offsets sim] - 1.0) * 100}] [expr {([dict get $offsets card] - 1.0) * 100}]]
    } else {
        puts "size: trim window placed on the equations, since [join [dict get $record missing] { and }]\
            [expr {[llength [dict get $record missing]] > 1 ? {are} : {is}}] not written yet"
    }
    puts [format "size: R1 %d units of %.2f um (%.1f kohm), R3 %d + %d units, gain %.3f,\
        trim %.3f to %.3f, LSB %.3f %%, switches %s um wide, %s" $r1_units $length \
        [expr {$r1_drawn / 1e3}] $fixed [dict get $plan steps] $gain $low $high \
        [expr {100.0 * $output_ratio * $unit / $r1_drawn / $gain}] \
        [join [lmap switch $switches {dict get $switch w}] /] $path]
    return $path
}

# SIZING FILE
proc ::pirefsizer::sizing::write {path spec devices data} {
    set source [expr {[dict exists $spec path] ? [dict get $spec path] : "spec"}]
    set lines [list "# Generated by pirefsizer size from $source and $devices"]
    dict for {name value} $data {
        lappend lines "$name \{"
        dict for {key entry} $value {
            lappend lines "    [list $key $entry]"
        }
        lappend lines "\}"
    }
    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

proc ::pirefsizer::sizing::load {path} {
    variable sizing
    set data [::pirefsizer::dict_file $path sizing]
    foreach name {design r1 gain trim sink core r_array trim_cell} {
        if {![dict exists $data $name]} {
            error "sizing $path: no $name entry"
        }
    }
    set sizing $data
    return $data
}
