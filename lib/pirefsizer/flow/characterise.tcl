namespace eval ::pirefsizer::characterise {
    variable device sky130_fd_pr__pnp_05v5_W3p40L3p40
    variable corners {tt ss ff sf fs}
    variable current 50e-9          ;# design emitter current of Q2
    variable currents {1e-9 2e-9 5e-9 1e-8 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6 1e-5}
    variable temperature_step 5

    # The emitter-current form puts dVEB about 1.5 % above VT*ln(K) at tt
    # and 27 C. A 3 % band passes that with margin and still catches a
    # halved or doubled figure and a swapped pair by a wide margin.
    variable hand_tolerance 0.03

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable devices {}

    # Resistor benches
    variable resistor sky130_fd_pr__res_xhigh_po
    variable resistor_corners {tt ll hh}
    variable resistor_current 50e-9
    variable widths {0.35 0.69 1.41 2.85}
    variable lengths {5 10 40 160 640}
    variable sheet_width 0.69       ;# narrowest width on the sheet fit
    variable length_loss 0.0592     ;# the card's leff = l - 0.0592
    variable law_tnom 27
    variable fit_limit 1e-4         ;# largest fit residual, relative

    # The card's own numbers for the hand check of a 1.41 x 100 um resistor.
    # A 0.05 % band still catches a missing pair of heads (0.09 %) and a
    # missing width loss (4 %), besides a doubled value and a swap.
    variable card_numbers {sheet 2000 width_loss 0.056 length_loss 0.0592 head 188.2 head_width 1.41}
    variable check_size {1.41 100}
    variable resistor_tolerance 5e-4
    variable tc_tolerance 0.1       ;# relative, on TC1 at 27 C
    variable card_parameter sw_sky130_fd_pr__res_xhigh_po_rs

    # MOS units and trim switch
    variable units {
        nfet {device sky130_fd_pr__nfet_g5v0d10v5 W 3 L 16}
        pfet {device sky130_fd_pr__pfet_g5v0d10v5 W 40 L 5}
    }
    variable supply 3.3
    variable switch {device sky130_fd_pr__nfet_g5v0d10v5 W 10 L 0.5 step 1e-3 gates {1.8 3.3}}
    variable channel_range {0.3 1.3 0.05}

    # At 1 to 10 nA the 3/16 nfet is already in moderate inversion in the
    # kit's model (n about 2.2 by slope) and the pfet unit has n about 1.85,
    # so the band is wider than weak inversion alone would need. It still
    # catches a halved or doubled slope and a falling table.
    variable weak_band {1.2 2.4}

    # Ron against 1/(k'*W/L*(VGS - Vth)), k' from the unit's square law
    # between 5 and 10 uA and Vth as its VGS at 100 nA. The short switch
    # reads about 0.8 of that figure. The band catches a factor of 2, a
    # swapped W and L and rows of the other gate.
    variable ron_band {0.6 1.4}
    variable threshold_current 1e-7
    variable square_currents {5e-6 1e-5}
}

# KIT AND UNITS
proc ::pirefsizer::characterise::library {spec} {
    return [::pirefsizer::spec::library [dict get $spec kit]]
}

proc ::pirefsizer::characterise::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

# A 5 C grid keeps the linear step in temperature within about 15 uV of
# the simulated VEB, where a 17 C gap was 70 uV off.
proc ::pirefsizer::characterise::table_temperatures {spec} {
    variable temperature_step
    lassign [dict get $spec temperature] low high
    set list [list $low 27 $high]
    set step $temperature_step
    for {set temperature [expr {int(ceil($low / double($step))) * $step}]} \
            {$temperature < $high} {incr temperature $step} {
        if {$temperature > $low} {
            lappend list $temperature
        }
    }
    return [lsort -real -unique $list]
}

proc ::pirefsizer::characterise::ratio_temperatures {spec} {
    lassign [dict get $spec temperature] low high
    return [lsort -real -unique [list $low 27 $high]]
}

# BENCHES
proc ::pirefsizer::characterise::precision {} {
    return ".options reltol=1e-6 vntol=1e-9 abstol=1e-16 gmin=1e-15"
}

proc ::pirefsizer::characterise::ratio_job {folder library corner units current temperatures} {
    variable device
    set netlist [list ".lib $library $corner" [precision]]
    lappend netlist "IE2 0 e2 $current" "XQ2 0 0 e2 $device"
    lappend netlist "IE1 0 e1 $current"
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend netlist "XQ1_$unit 0 0 e1 $device"
    }

    set control {}
    set names {}
    set index 0
    foreach temperature $temperatures {
        lappend control "option temp=$temperature" op \
            "let dveb_$index = v(e2) - v(e1)" "print dveb_$index"
        lappend names dveb_$index
        incr index
    }

    set title "PNP emitter-current ratio, $units units to 1, $corner"
    return [dict create folder $folder names $names deck \
        [::pirefsizer::run::deck $title [join $netlist \n] [join $control \n]]]
}

proc ::pirefsizer::characterise::ratio_result {values temperatures} {
    set result [dict create]
    set index 0
    foreach temperature $temperatures {
        set dveb [dict get $values dveb_$index]
        set ratio [expr {exp($dveb / [thermal_voltage $temperature])}]
        dict set result $temperature [dict create dveb $dveb \
            ratio [format %.5f $ratio]]
        incr index
    }
    return $result
}

proc ::pirefsizer::characterise::veb_job {folder library corner currents temperatures} {
    variable device
    set netlist [list ".lib $library $corner" [precision]]
    set index 0
    foreach current $currents {
        lappend netlist "IE$index 0 e$index $current" "XQ$index 0 0 e$index $device"
        incr index
    }

    set control {}
    set names {}
    set row 0
    foreach temperature $temperatures {
        lappend control "option temp=$temperature" op
        set printed {}
        for {set column 0} {$column < [llength $currents]} {incr column} {
            lappend control "let veb_${row}_$column = v(e$column)"
            lappend printed veb_${row}_$column
        }
        lappend control "print $printed"
        lappend names {*}$printed
        incr row
    }

    set title "PNP unit VEB over emitter current and temperature, $corner"
    return [dict create folder $folder names $names deck \
        [::pirefsizer::run::deck $title [join $netlist \n] [join $control \n]]]
}

proc ::pirefsizer::characterise::veb_result {values currents temperatures} {
    set table {}
    for {set row 0} {$row < [llength $temperatures]} {incr row} {
        set line {}
        for {set column 0} {$column < [llength $currents]} {incr column} {
            lappend line [dict get $values veb_${row}_$column]
        }
        lappend table $line
    }
    return [dict create currents $currents temperatures $temperatures table $table]
}

# HAND CHECK
proc ::pirefsizer::characterise::hand_check {dveb units} {
    variable hand_tolerance
    set expected [expr {[thermal_voltage 27] * log($units)}]
    set excess [expr {$dveb / $expected - 1.0}]
    if {abs($excess) > $hand_tolerance} {
        error [format "hand check: dVEB %.4f mV at tt 27 C is %+.2f %% from\
            VT*ln(%d) = %.4f mV, outside %.1f %%" [expr {$dveb * 1e3}] \
            [expr {$excess * 100}] $units [expr {$expected * 1e3}] \
            [expr {$hand_tolerance * 100}]]
    }
    return [dict create expected [format %.6e $expected] \
        excess [format %.5f $excess] tolerance $hand_tolerance]
}

# The table's slope per decade at 27 C against VT*ln(10). The model's
# emission coefficient puts it about 1.6 % above; 3 % still catches a halved
# or doubled slope and current columns in the wrong order.
proc ::pirefsizer::characterise::slope_check {low high} {
    variable hand_tolerance
    set expected [expr {[thermal_voltage 27] * log(10)}]
    set excess [expr {($high - $low) / $expected - 1.0}]
    if {abs($excess) > $hand_tolerance} {
        error [format "hand check: VEB rises %.3f mV from 10 nA to 100 nA at tt 27 C,\
            %+.2f %% from VT*ln(10) = %.3f mV, outside %.1f %%" \
            [expr {($high - $low) * 1e3}] [expr {$excess * 100}] \
            [expr {$expected * 1e3}] [expr {$hand_tolerance * 100}]]
    }
    return [dict create expected [format %.6e $expected] \
        excess [format %.5f $excess] tolerance $hand_tolerance]
}

# TABLE LOOKUP
proc ::pirefsizer::characterise::bracket {values value what {who veb_at}} {
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$value < $low || $value > $high} {
        error "$who: $what $value is outside the table ($low to $high)"
    }
    set last [expr {[llength $values] - 1}]
    if {$last == 0} {
        return {0 0}
    }
    for {set index 0} {$index < $last - 1} {incr index} {
        if {$value <= [lindex $values $index+1]} {
            break
        }
    }
    return [list $index [expr {$index + 1}]]
}

# Linear in log current, then linear in temperature.
proc ::pirefsizer::characterise::veb_at {current temperature corner {pnp {}}} {
    variable devices
    if {$pnp eq ""} {
        if {![dict exists $devices pnp]} {
            error "veb_at: no device data loaded"
        }
        set pnp [dict get $devices pnp]
    }
    if {![dict exists $pnp veb $corner]} {
        error "veb_at: no VEB table for corner $corner"
    }
    if {![string is double -strict $current] || $current <= 0} {
        error "veb_at: current $current is not a positive number"
    }
    if {![string is double -strict $temperature]} {
        error "veb_at: temperature $temperature is not a number"
    }
    set data [dict get $pnp veb $corner]
    set currents [dict get $data currents]
    set temperatures [dict get $data temperatures]
    set table [dict get $data table]

    lassign [bracket $currents $current current] left right
    lassign [bracket $temperatures $temperature temperature] lower upper
    set x0 [expr {log([lindex $currents $left])}]
    set x1 [expr {log([lindex $currents $right])}]
    set u [expr {$x1 == $x0 ? 0.0 : (log($current) - $x0) / ($x1 - $x0)}]
    set t0 [lindex $temperatures $lower]
    set t1 [lindex $temperatures $upper]
    set w [expr {$t1 == $t0 ? 0.0 : ($temperature - $t0) / double($t1 - $t0)}]

    set rows {}
    foreach row [list $lower $upper] {
        set v0 [lindex $table $row $left]
        set v1 [lindex $table $row $right]
        lappend rows [expr {$v0 + $u * ($v1 - $v0)}]
    }
    lassign $rows cold hot
    return [expr {$cold + $w * ($hot - $cold)}]
}

# RESISTOR BENCH
# Every resistor has its r1 end and substrate at 0 V, which holds the card's
# substrate term at its neutral value.
proc ::pirefsizer::characterise::resistor_job {folder library corner temperatures} {
    variable resistor
    variable resistor_current
    variable widths
    variable lengths
    set netlist [list ".lib $library $corner" [precision]]
    set index 0
    foreach width $widths {
        foreach length $lengths {
            lappend netlist "I$index 0 r$index $resistor_current" \
                "XR$index r$index 0 0 $resistor w=$width l=$length"
            incr index
        }
    }

    set control {}
    set names {}
    set row 0
    foreach temperature $temperatures {
        lappend control "option temp=$temperature" op
        set printed {}
        for {set column 0} {$column < $index} {incr column} {
            lappend control "let vr_${row}_$column = v(r$column)"
            lappend printed vr_${row}_$column
        }
        lappend control "print $printed"
        lappend names {*}$printed
        incr row
    }

    set title "res_xhigh_po over width, length and temperature, $corner"
    return [dict create folder $folder names $names deck \
        [::pirefsizer::run::deck $title [join $netlist \n] [join $control \n]]]
}

proc ::pirefsizer::characterise::resistor_result {values temperatures} {
    variable resistor_current
    variable widths
    variable lengths
    set ohms [dict create]
    set first 0
    foreach width $widths {
        set table {}
        for {set row 0} {$row < [llength $temperatures]} {incr row} {
            set line {}
            for {set column $first} {$column < $first + [llength $lengths]} {incr column} {
                set voltage [dict get $values vr_${row}_$column]
                lappend line [format %.8g [expr {$voltage / $resistor_current}]]
            }
            lappend table $line
        }
        dict set ohms $width $table
        incr first [llength $lengths]
    }
    return $ohms
}

# FITS
proc ::pirefsizer::characterise::fit_numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "fit: $what holds \"$value\", not a number"
        }
    }
}

# Residual is the largest miss over the largest value, so 1e-4 reads as 0.01 %.
proc ::pirefsizer::characterise::line_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissas for [llength $ys] values"
    }
    if {[llength $xs] < 2} {
        error "fit: a line needs two points, not [llength $xs]"
    }
    fit_numbers abscissas $xs
    fit_numbers values $ys
    set count [llength $xs]
    set xmean [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set ymean [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xmean) ** 2}]
        set sxy [expr {$sxy + ($x - $xmean) * ($y - $ymean)}]
    }
    if {$sxx == 0} {
        error "fit: every abscissa is $xmean"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$ymean - $slope * $xmean}]
    return [dict create slope $slope intercept $intercept \
        residual [residual $xs $ys [list $intercept $slope]]]
}

proc ::pirefsizer::characterise::residual {xs ys coefficients} {
    set largest 0.0
    set miss 0.0
    foreach x $xs y $ys {
        set fitted 0.0
        set power 1.0
        foreach coefficient $coefficients {
            set fitted [expr {$fitted + $coefficient * $power}]
            set power [expr {$power * $x}]
        }
        set miss [expr {max($miss, abs($y - $fitted))}]
        set largest [expr {max($largest, abs($y))}]
    }
    if {$largest == 0} {
        error "fit: every value is zero"
    }
    return [expr {$miss / $largest}]
}

# y = a + b*x + c*x^2 by the normal equations, solved by Cramer's rule.
proc ::pirefsizer::characterise::quadratic_fit {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissas for [llength $ys] values"
    }
    if {[llength $xs] < 3} {
        error "fit: a quadratic needs three points, not [llength $xs]"
    }
    fit_numbers abscissas $xs
    fit_numbers values $ys
    set s {0.0 0.0 0.0 0.0 0.0}
    set t {0.0 0.0 0.0}
    foreach x $xs y $ys {
        for {set power 0} {$power <= 4} {incr power} {
            lset s $power [expr {[lindex $s $power] + double($x) ** $power}]
        }
        for {set power 0} {$power <= 2} {incr power} {
            lset t $power [expr {[lindex $t $power] + $y * double($x) ** $power}]
        }
    }
    lassign $s s0 s1 s2 s3 s4
    lassign $t t0 t1 t2
    set matrix [list [list $s0 $s1 $s2] [list $s1 $s2 $s3] [list $s2 $s3 $s4]]
    set determinant [determinant $matrix]
    if {abs($determinant) <= 1e-12 * abs($s0 * $s2 * $s4)} {
        error "fit: the abscissas do not fix a quadratic"
    }
    set coefficients {}
    for {set column 0} {$column < 3} {incr column} {
        set replaced $matrix
        foreach row {0 1 2} value [list $t0 $t1 $t2] {
            lset replaced $row $column $value
        }
        lappend coefficients [expr {[determinant $replaced] / $determinant}]
    }
    lassign $coefficients a b c
    return [dict create a $a b $b c $c residual [residual $xs $ys $coefficients]]
}

proc ::pirefsizer::characterise::determinant {matrix} {
    lassign $matrix first second third
    lassign $first a b c
    lassign $second d e f
    lassign $third g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# R(T) = R(tnom) * (1 + tc1*(T - tnom) + tc2*(T - tnom)^2)
proc ::pirefsizer::characterise::law_fit {temperatures values tnom} {
    set offsets {}
    foreach temperature $temperatures {
        lappend offsets [expr {$temperature - $tnom}]
    }
    set fit [quadratic_fit $offsets $values]
    set base [dict get $fit a]
    if {$base <= 0} {
        error "fit: the value at $tnom C is $base, not positive"
    }
    return [dict create r27 $base tc1 [expr {[dict get $fit b] / $base}] \
        tc2 [expr {[dict get $fit c] / $base}] tnom $tnom residual [dict get $fit residual]]
}

# slope(W) = sheet / (W - width_loss), a line in 1/slope over W
proc ::pirefsizer::characterise::sheet_fit {widths slopes} {
    set conductances {}
    foreach slope $slopes {
        fit_numbers slopes [list $slope]
        if {$slope <= 0} {
            error "fit: slope $slope is not positive"
        }
        lappend conductances [expr {1.0 / $slope}]
    }
    set line [line_fit $widths $conductances]
    set gain [dict get $line slope]
    if {$gain <= 0} {
        error "fit: 1/slope does not rise with width"
    }
    return [dict create sheet [expr {1.0 / $gain}] \
        width_loss [expr {-[dict get $line intercept] / $gain}] residual [dict get $line residual]]
}

proc ::pirefsizer::characterise::limit_fit {what fit} {
    variable fit_limit
    set residual [dict get $fit residual]
    if {$residual > $fit_limit} {
        error [format "characterise: %s misses its fit by %.2e, beyond %.0e" \
            $what $residual $fit_limit]
    }
}

# Ohms per um of drawn length (slope) and end ohms (intercept), one pair per
# corner, width and temperature.
proc ::pirefsizer::characterise::resistor_fits {corner ohms lengths temperatures} {
    set slopes [dict create]
    set ends [dict create]
    dict for {width table} $ohms {
        set slope_row {}
        set end_row {}
        foreach temperature $temperatures row $table {
            set line [line_fit $lengths $row]
            limit_fit "res $corner $width um at $temperature C over length" $line
            if {[dict get $line slope] <= 0} {
                error "characterise: res $corner $width um at $temperature C falls with length"
            }
            lappend slope_row [format %.8g [dict get $line slope]]
            lappend end_row [format %.6g [dict get $line intercept]]
        }
        dict set slopes $width $slope_row
        dict set ends $width $end_row
    }
    return [dict create slope $slopes end $ends]
}

# Head is half the end ohms plus the length loss taken back at the width's
# own slope: end = 2*head - slope*length_loss.
proc ::pirefsizer::characterise::resistor_summary {corner temperatures slopes ends} {
    variable sheet_width
    variable length_loss
    variable law_tnom
    set column [lsearch -real -exact $temperatures $law_tnom]
    if {$column < 0} {
        error "characterise: res $corner has no $law_tnom C row"
    }

    set wide {}
    set wide_slopes {}
    set heads [dict create]
    set laws [dict create]
    foreach width [lsort -real [dict keys $slopes]] {
        set row [dict get $slopes $width]
        set slope [lindex $row $column]
        set end [lindex [dict get $ends $width] $column]
        if {$width >= $sheet_width} {
            lappend wide $width
            lappend wide_slopes $slope
        }
        dict set heads $width [format %.3f [expr {($end + $slope * $length_loss) / 2.0}]]

        set law [law_fit $temperatures $row $law_tnom]
        limit_fit "res $corner $width um over temperature" $law
        dict set laws $width [dict create r27 [format %.8g [dict get $law r27]] \
            end27 $end tc1 [format %.4e [dict get $law tc1]] \
            tc2 [format %.4e [dict get $law tc2]] tnom $law_tnom]
    }
    if {[llength $wide] < 2} {
        error "characterise: res $corner has [llength $wide] widths of $sheet_width um or more, the sheet fit needs two"
    }
    set fit [sheet_fit $wide $wide_slopes]
    limit_fit "res $corner slope over width" $fit
    set sheet [dict create sheet [format %.2f [dict get $fit sheet]] \
        width_loss [format %.5f [dict get $fit width_loss]]]

    # 0.35 um carries the card's extra narrowing, so it is kept off the
    # sheet fit and reported as its own slope and effective width.
    set narrow [lindex [lsort -real [dict keys $slopes]] 0]
    if {$narrow < $sheet_width} {
        set slope [lindex [dict get $slopes $narrow] $column]
        dict set sheet narrow_slope $slope
        dict set sheet narrow_width [format %.5f [expr {[dict get $fit sheet] / $slope}]]
    }
    return [dict create sheet $sheet head $heads law $laws]
}

# KIT CARD
# A value of the card in a few names and arithmetic, evaluated with Tcl's
# expr after every name is replaced by its number.
proc ::pirefsizer::characterise::spice_value {text parameters where} {
    set text [string trim $text]
    if {[string index $text 0] eq "\{" && [string index $text end] eq "\}"} {
        set text [string range $text 1 end-1]
    }
    set rest $text
    set expression ""
    while {[string length $rest] > 0} {
        if {[regexp {^\s+} $rest space]} {
            set rest [string range $rest [string length $space] end]
        } elseif {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?} $rest number]} {
            set rest [string range $rest [string length $number] end]
            if {[regexp {^[A-Za-z_]} $rest]} {
                error "$where: cannot evaluate \"$text\" (suffix after $number)"
            }
            append expression " " [scan $number %g]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest name]} {
            set rest [string range $rest [string length $name] end]
            set key [string tolower $name]
            if {![dict exists $parameters $key]} {
                error "$where: cannot evaluate \"$text\" (no value for $name)"
            }
            append expression " (" [dict get $parameters $key] ")"
        } elseif {[regexp {^[-+*/()]} $rest operator]} {
            set rest [string range $rest 1 end]
            append expression $operator
        } else {
            error "$where: cannot evaluate \"$text\""
        }
    }
    if {[catch {expr $expression} value] || ![string is double -strict $value]
            || $value != $value || abs($value) == Inf} {
        error "$where: cannot evaluate \"$text\""
    }
    return $value
}

proc ::pirefsizer::characterise::spice_section {library corner} {
    set lines [split [::pirefsizer::contents $library card] \n]
    set start -1
    set index 0
    foreach line $lines {
        set line [string trim $line]
        if {$start < 0 && [regexp -nocase {^\.lib\s+(\S+)$} $line -> name]
                && [string equal -nocase $name $corner]} {
            set start $index
        } elseif {$start >= 0 && [regexp -nocase {^\.endl\M} $line]} {
            return [lrange $lines $start+1 $index-1]
        }
        incr index
    }
    error "card $library: no section $corner"
}

proc ::pirefsizer::characterise::section_include {library corner includes pattern} {
    set found [lsearch -all -inline -glob $includes $pattern]
    if {[llength $found] != 1} {
        error "card $library: section $corner includes [llength $found] files like $pattern, not one"
    }
    return [lindex $found 0]
}

# The body TC of res_xhigh_po as the card gives it: the sheet value of the
# corner's resistor parameters, then the resbody model inside the subckt.
proc ::pirefsizer::characterise::card_read {library corner} {
    variable card_parameter

    set parameters [dict create]
    set includes {}
    foreach line [spice_section $library $corner] {
        set line [string trim $line]
        if {[regexp -nocase {^\.param\s+([A-Za-z_]\w*)\s*=\s*(\S+)$} $line -> name value]} {
            dict set parameters [string tolower $name] \
                [spice_value $value $parameters "card $library"]
        } elseif {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend includes [file join [file dirname $library] $name]
        }
    }
    set values [section_include $library $corner $includes *parameters_res_*]
    set models [section_include $library $corner $includes *models_resistors.spice]

    # sheet value of the corner
    set sheet ""
    foreach line [split [::pirefsizer::contents $values card] \n] {
        if {[regexp -nocase "^\\.param\\s+$card_parameter\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)(.*)\$" \
                [string trim $line] -> value tail]} {
            set sheet [spice_value $value $parameters "card $values"]
            set tail [string trim $tail]
            # The process variation term drops out only while its switch is 0.
            if {$tail ne ""} {
                if {![regexp -nocase {^\+\s*(\w+\*)+gauss\([^()]*\)$} $tail]
                        || ![regexp -nocase {\mmc_pr_switch\*} $tail]
                        || ![dict exists $parameters mc_pr_switch]
                        || [dict get $parameters mc_pr_switch] != 0} {
                    error "card $values: cannot evaluate the variation term of $card_parameter"
                }
            }
            break
        }
    }
    if {$sheet eq ""} {
        error "card $values: no $card_parameter"
    }

    dict set parameters [string tolower $card_parameter] $sheet
    return [dict merge [dict create sheet $sheet] \
        [::pirefsizer::law::model_law $models resbody $parameters]]
}

# RESISTOR CHECKS
proc ::pirefsizer::characterise::resistor_check {ohms} {
    variable card_numbers
    variable check_size
    variable resistor_tolerance
    if {![string is double -strict $ohms]} {
        error "hand check: resistance \"$ohms\" is not a number"
    }
    lassign $check_size width length
    set weff [expr {$width - [dict get $card_numbers width_loss]}]
    set leff [expr {$length - [dict get $card_numbers length_loss]}]
    set expected [expr {[dict get $card_numbers sheet] * $leff / $weff
        + 2.0 * [dict get $card_numbers head] / ($weff + [dict get $card_numbers head_width])}]
    set excess [expr {$ohms / $expected - 1.0}]
    if {abs($excess) > $resistor_tolerance} {
        error [format "hand check: res_xhigh_po %s x %s um reads %.1f ohm at tt 27 C,\
            %+.3f %% from %.1f ohm by hand, outside %.2f %%" $width $length $ohms \
            [expr {$excess * 100}] $expected [expr {$resistor_tolerance * 100}]]
    }
    return [dict create expected [format %.2f $expected] \
        excess [format %.3e $excess] tolerance $resistor_tolerance]
}

proc ::pirefsizer::characterise::move_law {law tnom} {
    set offset [expr {$tnom - [dict get $law tnom]}]
    set tc1 [dict get $law tc1]
    set tc2 [dict get $law tc2]
    set factor [expr {1.0 + $tc1 * $offset + $tc2 * $offset ** 2}]
    return [dict create tc1 [expr {($tc1 + 2.0 * $tc2 * $offset) / $factor}] \
        tc2 [expr {$tc2 / $factor}] tnom $tnom]
}

# The card's law is moved to the fit's tnom before TC1 is compared. This
# ngspice applies no TC to the card's behavioural body, so the fit reads
# about 0 and disagrees until that changes.
proc ::pirefsizer::characterise::tc_compare {card fitted} {
    variable tc_tolerance
    foreach {what law} [list card $card fitted $fitted] {
        if {[catch {dict size $law}]} {
            error "tc check: the $what law is not a dict"
        }
        foreach name {tc1 tc2 tnom} {
            if {![dict exists $law $name]} {
                error "tc check: the $what law has no $name"
            }
            if {![string is double -strict [dict get $law $name]]} {
                error "tc check: the $what $name \"[dict get $law $name]\" is not a number"
            }
        }
    }
    set moved [move_law $card [dict get $fitted tnom]]
    set difference [expr {[dict get $fitted tc1] - [dict get $moved tc1]}]
    set limit [expr {$tc_tolerance * abs([dict get $moved tc1])}]
    set verdict [expr {abs($difference) <= $limit ? "agree" : "disagree"}]
    return [dict create card_tc1 [dict get $card tc1] card_tc2 [dict get $card tc2] \
        card_tnom [dict get $card tnom] fitted_tc1 [dict get $fitted tc1] \
        fitted_tc2 [dict get $fitted tc2] fitted_tnom [dict get $fitted tnom] \
        difference [format %.4e $difference] verdict $verdict tolerance $tc_tolerance]
}

proc ::pirefsizer::characterise::tc_line {checks} {
    set verdicts {}
    set parts {}
    dict for {corner check} $checks {
        lappend verdicts [dict get $check verdict]
        set tnom [dict get $check fitted_tnom]
        set card [move_law [dict create tc1 [dict get $check card_tc1] \
            tc2 [dict get $check card_tc2] tnom [dict get $check card_tnom]] $tnom]
        lappend parts [format "%s fitted %+.3f against %+.0f, off by %.0f" $corner \
            [expr {[dict get $check fitted_tc1] * 1e6}] [expr {[dict get $card tc1] * 1e6}] \
            [expr {abs([dict get $check difference]) * 1e6}]]
    }
    set verdicts [lsort -unique $verdicts]
    set verb [expr {$verdicts eq "agree" ? "agrees" : ($verdicts eq "disagree" ? "disagrees" : "partly agrees")}]
    return "characterise: res_xhigh_po body TC1 $verb with the card at $tnom C\
        (ppm/K): [join $parts {, }]"
}

# MOS BENCHES
proc ::pirefsizer::characterise::mos_job {folder library corner currents temperatures} {
    variable units
    variable supply
    set nfet [dict get $units nfet]
    set pfet [dict get $units pfet]
    set netlist [list ".lib $library $corner" [precision] "VDD supply 0 $supply"]
    set index 0
    foreach current $currents {
        lappend netlist "IN$index 0 n$index $current" \
            "XN$index n$index n$index 0 0 [dict get $nfet device]\
                W=[dict get $nfet W] L=[dict get $nfet L] nf=1" \
            "IP$index p$index 0 $current" \
            "XP$index p$index p$index supply supply [dict get $pfet device]\
                W=[dict get $pfet W] L=[dict get $pfet L] nf=1"
        incr index
    }

    set control {}
    set names {}
    set row 0
    foreach temperature $temperatures {
        lappend control "option temp=$temperature" op
        set printed {}
        for {set column 0} {$column < $index} {incr column} {
            lappend control "let vgs_${row}_$column = v(n$column)" \
                "let vsg_${row}_$column = v(supply) - v(p$column)"
            lappend printed vgs_${row}_$column vsg_${row}_$column
        }
        lappend control "print $printed"
        lappend names {*}$printed
        incr row
    }

    # geometry as the simulator holds it, in metres
    set printed {}
    foreach type {nfet pfet} prefix {xn0 xp0} {
        foreach name {w l} {
            lappend control "let ${type}_$name = @m.$prefix.m[dict get $units $type device]\[$name\]"
            lappend printed ${type}_$name
        }
    }
    lappend control "print $printed"
    lappend names {*}$printed

    set title "5 V MOS units, diode-connected, over current and temperature, $corner"
    return [dict create folder $folder names $names deck \
        [::pirefsizer::run::deck $title [join $netlist \n] [join $control \n]]]
}

proc ::pirefsizer::characterise::mos_result {values currents temperatures} {
    set result [dict create]
    foreach type {nfet pfet} prefix {vgs vsg} {
        set table {}
        for {set row 0} {$row < [llength $temperatures]} {incr row} {
            set line {}
            for {set column 0} {$column < [llength $currents]} {incr column} {
                lappend line [format %.6f [dict get $values ${prefix}_${row}_$column]]
            }
            lappend table $line
        }
        dict set result $type $table
        dict set result scale $type [dict create W [dict get $values ${type}_w] \
            L [dict get $values ${type}_l]]
    }
    return $result
}

proc ::pirefsizer::characterise::channels {} {
    variable channel_range
    lassign $channel_range low high step
    set list {}
    set count [expr {int(round(($high - $low) / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend list [format %g [expr {$low + $index * $step}]]
    }
    return $list
}

# Each switch has its body on its source, as in its own p-well, and its
# drain one step above the source.
proc ::pirefsizer::characterise::switch_job {folder library corner temperatures} {
    variable switch
    set device [dict get $switch device]
    set step [dict get $switch step]
    set channels [channels]
    set netlist [list ".lib $library $corner" [precision]]
    set gate 0
    foreach voltage [dict get $switch gates] {
        lappend netlist "VG$gate gate$gate 0 $voltage"
        set column 0
        foreach channel $channels {
            set node ${gate}_$column
            lappend netlist "VS_$node s_$node 0 $channel" "VD_$node d_$node s_$node $step" \
                "XS_$node d_$node gate$gate s_$node s_$node $device\
                    W=[dict get $switch W] L=[dict get $switch L] nf=1"
            incr column
        }
        incr gate
    }

    set control {}
    set names {}
    set row 0
    foreach temperature $temperatures {
        lappend control "option temp=$temperature" op
        set printed {}
        for {set gate 0} {$gate < [llength [dict get $switch gates]]} {incr gate} {
            for {set column 0} {$column < [llength $channels]} {incr column} {
                set node ${gate}_$column
                lappend control "let ron_${row}_$node = $step / (-i(vd_$node))"
                lappend printed ron_${row}_$node
            }
        }
        lappend control "print $printed"
        lappend names {*}$printed
        incr row
    }

    set title "trim switch Ron at a $step V step over channel, gate and temperature, $corner"
    return [dict create folder $folder names $names deck \
        [::pirefsizer::run::deck $title [join $netlist \n] [join $control \n]]]
}

proc ::pirefsizer::characterise::switch_result {corner values temperatures} {
    variable switch
    set channels [channels]
    set result [dict create]
    set gate 0
    foreach voltage [dict get $switch gates] {
        set table {}
        for {set row 0} {$row < [llength $temperatures]} {incr row} {
            set line {}
            for {set column 0} {$column < [llength $channels]} {incr column} {
                set ron [dict get $values ron_${row}_${gate}_$column]
                if {$ron <= 0} {
                    error "characterise: switch at $corner, gate $voltage V,\
                        channel [lindex $channels $column] V reads Ron $ron"
                }
                lappend line [format %.6g $ron]
            }
            lappend table $line
        }
        dict set result $voltage $table
        incr gate
    }
    return $result
}

# MOS CHECKS
proc ::pirefsizer::characterise::scale_check {scale} {
    variable units
    dict for {type unit} $units {
        foreach name {W L} {
            set drawn [dict get $unit $name]
            if {![dict exists $scale $type $name]} {
                error "characterise: no $type $name read back from the simulator"
            }
            set read [dict get $scale $type $name]
            if {![string is double -strict $read]
                    || abs($read - $drawn * 1e-6) > 1e-6 * $drawn * 1e-6} {
                error "characterise: $type $name=$drawn reads \"$read\" m in the simulator,\
                    not [format %g [expr {$drawn * 1e-6}]] m (the kit's scale is not 1e-6)"
            }
        }
    }
    return $scale
}

# VGS (VSG for the pfet) from 1 to 10 nA at tt and 27 C, as n*VT*ln(10).
proc ::pirefsizer::characterise::weak_check {type low high} {
    variable weak_band
    foreach value [list $low $high] {
        if {![string is double -strict $value]} {
            error "hand check: $type gate voltage \"$value\" is not a number"
        }
    }
    set decade [expr {[thermal_voltage 27] * log(10)}]
    set slope [expr {$high - $low}]
    set factor [expr {$slope / $decade}]
    lassign $weak_band least most
    if {$factor < $least || $factor > $most} {
        error [format "hand check: %s gate voltage rises %.1f mV from 1 nA to 10 nA at tt 27 C,\
            n = %.2f, outside %.1f to %.1f" $type [expr {$slope * 1e3}] $factor $least $most]
    }
    return [dict create slope [format %.5f $slope] n [format %.3f $factor] band $weak_band]
}

# k' from two strong-inversion points of the square law
proc ::pirefsizer::characterise::square_law {low_current low_vgs high_current high_vgs width length} {
    foreach value [list $low_current $low_vgs $high_current $high_vgs $width $length] {
        if {![string is double -strict $value]} {
            error "hand check: square law input \"$value\" is not a number"
        }
    }
    if {$high_current <= $low_current || $low_current <= 0 || $high_vgs <= $low_vgs} {
        error "hand check: square law points ($low_current A, $low_vgs V) and\
            ($high_current A, $high_vgs V) do not rise together"
    }
    set root [expr {sqrt($high_current) - sqrt($low_current)}]
    return [expr {2.0 * $root ** 2 * $length / ($width * ($high_vgs - $low_vgs) ** 2)}]
}

proc ::pirefsizer::characterise::ron_check {ron vgs threshold kprime} {
    variable switch
    variable ron_band
    foreach value [list $ron $vgs $threshold $kprime] {
        if {![string is double -strict $value]} {
            error "hand check: Ron input \"$value\" is not a number"
        }
    }
    if {$vgs <= $threshold || $kprime <= 0} {
        error "hand check: no hand Ron at VGS $vgs V, Vth $threshold V, k' $kprime A/V2"
    }
    set ratio [expr {double([dict get $switch W]) / [dict get $switch L]}]
    set expected [expr {1.0 / ($kprime * $ratio * ($vgs - $threshold))}]
    set factor [expr {$ron / $expected}]
    lassign $ron_band least most
    if {$factor < $least || $factor > $most} {
        error [format "hand check: switch Ron %.1f ohm at VGS %.2f V, tt 27 C is %.3f times\
            %.1f ohm by hand, outside %.1f to %.1f" $ron $vgs $factor $expected $least $most]
    }
    return [dict create expected [format %.2f $expected] factor [format %.4f $factor] \
        threshold [format %.5f $threshold] kprime [format %.5e $kprime] band $ron_band]
}

# DEVICE LOOKUP
proc ::pirefsizer::characterise::entry {name who} {
    variable devices
    if {![dict exists $devices $name]} {
        error "$who: no $name data loaded"
    }
    return [dict get $devices $name]
}

proc ::pirefsizer::characterise::matching {values value} {
    foreach candidate $values {
        if {abs($candidate - $value) <= 1e-9 * max(1.0, abs($value))} {
            return $candidate
        }
    }
    return ""
}

proc ::pirefsizer::characterise::given {who what value} {
    if {![string is double -strict $value]} {
        error "$who: $what $value is not a number"
    }
}

proc ::pirefsizer::characterise::along {values temperatures temperature who} {
    lassign [bracket $temperatures $temperature temperature $who] lower upper
    set t0 [lindex $temperatures $lower]
    set t1 [lindex $temperatures $upper]
    set w [expr {$t1 == $t0 ? 0.0 : ($temperature - $t0) / double($t1 - $t0)}]
    set v0 [lindex $values $lower]
    return [expr {$v0 + $w * ([lindex $values $upper] - $v0)}]
}

# A table of rows per temperature, stepped in the column (its log when
# asked) and then in temperature; log_value steps the log of the values.
proc ::pirefsizer::characterise::grid {table columns temperatures column temperature who what log_column log_value} {
    lassign [bracket $columns $column $what $who] left right
    lassign [bracket $temperatures $temperature temperature $who] lower upper
    set x [expr {$log_column ? log($column) : $column}]
    set x0 [lindex $columns $left]
    set x1 [lindex $columns $right]
    if {$log_column} {
        set x0 [expr {log($x0)}]
        set x1 [expr {log($x1)}]
    }
    set u [expr {$x1 == $x0 ? 0.0 : ($x - $x0) / ($x1 - $x0)}]
    set t0 [lindex $temperatures $lower]
    set t1 [lindex $temperatures $upper]
    set w [expr {$t1 == $t0 ? 0.0 : ($temperature - $t0) / double($t1 - $t0)}]

    set rows {}
    foreach row [list $lower $upper] {
        set v0 [lindex $table $row $left]
        set v1 [lindex $table $row $right]
        if {$log_value} {
            set v0 [expr {log($v0)}]
            set v1 [expr {log($v1)}]
        }
        lappend rows [expr {$v0 + $u * ($v1 - $v0)}]
    }
    lassign $rows cold hot
    set value [expr {$cold + $w * ($hot - $cold)}]
    return [expr {$log_value ? exp($value) : $value}]
}

# The card's body is linear in drawn length, so lengths past the longest
# bench are taken on the fitted line. Shorter than the shortest are refused.
proc ::pirefsizer::characterise::resistance {width length corner temperature} {
    set res [entry res resistance]
    given resistance width $width
    given resistance length $length
    given resistance temperature $temperature
    set key [matching [dict get $res widths] $width]
    if {$key eq ""} {
        error "resistance: width $width um is not characterised ([dict get $res widths])"
    }
    set shortest [lindex [lsort -real [dict get $res lengths]] 0]
    if {$length < $shortest} {
        error "resistance: length $length um is shorter than the shortest bench ($shortest um)"
    }
    if {![dict exists $res slope $corner]} {
        error "resistance: no table for corner $corner"
    }
    set temperatures [dict get $res temperatures]
    set slope [along [dict get $res slope $corner $key] $temperatures $temperature resistance]
    set end [along [dict get $res end $corner $key] $temperatures $temperature resistance]
    return [expr {$slope * $length + $end}]
}

proc ::pirefsizer::characterise::resistor_law {width corner} {
    set res [entry res resistor_law]
    given resistor_law width $width
    if {![dict exists $res law $corner]} {
        error "resistor_law: no law for corner $corner"
    }
    set key [matching [dict keys [dict get $res law $corner]] $width]
    if {$key eq ""} {
        error "resistor_law: no law for width $width um at $corner"
    }
    return [dict get $res law $corner $key]
}

proc ::pirefsizer::characterise::card_law {corner} {
    set res [entry res card_law]
    if {![dict exists $res card $corner]} {
        error "card_law: no card law for corner $corner"
    }
    set card [dict get $res card $corner]
    return [dict create tc1 [dict get $card tc1] tc2 [dict get $card tc2] \
        tnom [dict get $card tnom]]
}

# VGS of the nfet unit or VSG of the pfet unit, both positive.
proc ::pirefsizer::characterise::vgs_at {type current corner temperature} {
    set mos [entry mos vgs_at]
    if {$type ni {nfet pfet}} {
        error "vgs_at: type $type is not nfet or pfet"
    }
    if {![dict exists $mos $type vgs $corner]} {
        error "vgs_at: no $type table for corner $corner"
    }
    if {![string is double -strict $current] || $current <= 0} {
        error "vgs_at: current $current is not a positive number"
    }
    given vgs_at temperature $temperature
    return [grid [dict get $mos $type vgs $corner] [dict get $mos currents] \
        [dict get $mos temperatures] $current $temperature vgs_at current 1 0]
}

# Ron scales with width only. The log of Ron is stepped, because near
# threshold it rises by tens of percent from one channel step to the next.
proc ::pirefsizer::characterise::ron_at {channel gate corner temperature width length} {
    set data [entry switch ron_at]
    foreach {what value} [list channel $channel gate $gate temperature $temperature \
            width $width length $length] {
        given ron_at $what $value
    }
    if {$width <= 0} {
        error "ron_at: width $width is not positive"
    }
    set key [matching [dict get $data gates] $gate]
    if {$key eq ""} {
        error "ron_at: gate $gate V is not characterised ([dict get $data gates])"
    }
    set drawn [dict get $data L]
    if {[matching [list $drawn] $length] eq ""} {
        error "ron_at: length $length um is not the characterised $drawn um"
    }
    if {![dict exists $data ron $corner $key]} {
        error "ron_at: no table for corner $corner"
    }
    set ron [grid [dict get $data ron $corner $key] [dict get $data channels] \
        [dict get $data temperatures] $channel $temperature ron_at channel 0 1]
    return [expr {$ron * [dict get $data W] / double($width) * $length / double($drawn)}]
}

# DEVICES FILE
# REUSE KEY
# Stored results are reused only for the same spec, the same text of every
# bench deck and the same contents of every file the kit library reads, so
# a changed bench or kit reruns without any version number to raise.
proc ::pirefsizer::characterise::digest {text} {
    return [lindex [exec sha256sum << $text] 0]
}

proc ::pirefsizer::characterise::library_files {path} {
    set files {}
    set queue [list [file normalize $path]]
    while {[llength $queue] > 0} {
        set queue [lassign $queue file]
        if {$file in $files} {
            continue
        }
        lappend files $file
        foreach line [split [::pirefsizer::contents $file "kit library"] \n] {
            set words [regexp -all -inline {\S+} $line]
            set command [string tolower [lindex $words 0]]
            # a .lib line with one word opens a section, with two it reads a file
            if {$command eq ".include" || ($command eq ".lib" && [llength $words] == 3)} {
                set name [string trim [lindex $words 1] {"'}]
                set target [file normalize [file join [file dirname $file] $name]]
                if {![file readable $target]} {
                    error "kit library $file: cannot read $name, which it reads"
                }
                lappend queue $target
            }
        }
    }
    return [lsort $files]
}

proc ::pirefsizer::characterise::library_digest {library} {
    set text {}
    foreach file [library_files $library] {
        append text $file \n [::pirefsizer::contents $file "kit library"] \n
    }
    return [digest $text]
}

proc ::pirefsizer::characterise::decks_digest {jobs} {
    set text {}
    foreach name [lsort [dict keys $jobs]] {
        append text $name \n [dict get $jobs $name deck] \n
    }
    return [digest $text]
}

proc ::pirefsizer::characterise::key {spec jobs} {
    set contents [dict remove $spec path]
    set sorted {}
    foreach name [lsort [dict keys $contents]] {
        lappend sorted $name [dict get $contents $name]
    }
    set library [library $spec]
    return [dict create spec $sorted library $library \
        models [library_digest $library] decks [decks_digest $jobs]]
}

# The stored devices file when its key matches, else nothing.
proc ::pirefsizer::characterise::current {path key} {
    if {[file exists $path] && ![catch {load $path} data]
            && [same_key [dict get $data key] $key]
            && [dict exists $data pnp ratio tt 27 dveb]} {
        return $data
    }
    return {}
}

proc ::pirefsizer::characterise::same_key {stored wanted} {
    if {[catch {dict size $stored}] || [dict size $stored] != [dict size $wanted]} {
        return 0
    }
    dict for {name value} $wanted {
        if {![dict exists $stored $name] || [dict get $stored $name] ne $value} {
            return 0
        }
    }
    return 1
}

proc ::pirefsizer::characterise::numbers {path where values} {
    foreach value $values {
        if {![string is double -strict $value]} {
            error "devices $path: $where holds \"$value\", not a number"
        }
    }
}

proc ::pirefsizer::characterise::ascending {path where values} {
    numbers $path $where $values
    if {[llength $values] == 0} {
        error "devices $path: $where is empty"
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$high <= $low} {
            error "devices $path: $where does not rise ($low then $high)"
        }
    }
}

proc ::pirefsizer::characterise::require {path what data names} {
    if {[catch {dict size $data}]} {
        error "devices $path: $what is not a dict"
    }
    foreach name $names {
        if {![dict exists $data $name]} {
            error "devices $path: $what has no $name entry"
        }
    }
}

proc ::pirefsizer::characterise::rows {path where table count length} {
    if {[llength $table] != $count} {
        error "devices $path: $where has [llength $table] rows for $count temperatures"
    }
    foreach row $table {
        if {[llength $row] != $length} {
            error "devices $path: $where has a row of [llength $row] for $length columns"
        }
        numbers $path $where $row
    }
}

proc ::pirefsizer::characterise::positive {path where values} {
    foreach value $values {
        if {$value <= 0} {
            error "devices $path: $where holds $value, not positive"
        }
    }
}

proc ::pirefsizer::characterise::check_res {path res} {
    require $path res $res {device current widths lengths temperatures hand_check
        sheet head law card tc_check ohms slope end}
    set widths [dict get $res widths]
    set lengths [dict get $res lengths]
    set temperatures [dict get $res temperatures]
    ascending $path "res widths" $widths
    ascending $path "res lengths" $lengths
    ascending $path "res temperatures" $temperatures
    set count [llength $temperatures]
    if {[dict size [dict get $res ohms]] == 0} {
        error "devices $path: res has no corner"
    }
    dict for {corner tables} [dict get $res ohms] {
        foreach width $widths {
            rows $path "res ohms $corner $width" [dict get $tables $width] $count [llength $lengths]
            foreach name {slope end} {
                rows $path "res $name $corner $width" \
                    [list [dict get $res $name $corner $width]] 1 $count
            }
            positive $path "res slope $corner $width" [dict get $res slope $corner $width]
        }
        set sheet [dict get $res sheet $corner]
        numbers $path "res sheet $corner" [list [dict get $sheet sheet] [dict get $sheet width_loss]]
        dict for {width head} [dict get $res head $corner] {
            numbers $path "res head $corner $width" [list $width $head]
        }
        dict for {width law} [dict get $res law $corner] {
            foreach name {r27 end27 tc1 tc2 tnom} {
                numbers $path "res law $corner $width $name" [list [dict get $law $name]]
            }
        }
        set card [dict get $res card $corner]
        foreach name {tc1 tc2 tnom} {
            numbers $path "res card $corner $name" [list [dict get $card $name]]
        }
        set check [dict get $res tc_check $corner]
        foreach name {card_tc1 card_tc2 fitted_tc1 fitted_tc2 tolerance} {
            numbers $path "res tc_check $corner $name" [list [dict get $check $name]]
        }
        if {[dict get $check verdict] ni {agree disagree}} {
            error "devices $path: res tc_check $corner verdict is \"[dict get $check verdict]\""
        }
    }
}

proc ::pirefsizer::characterise::check_mos {path mos} {
    require $path mos $mos {currents temperatures scale slope_check nfet pfet}
    set currents [dict get $mos currents]
    set temperatures [dict get $mos temperatures]
    ascending $path "mos currents" $currents
    positive $path "mos currents" $currents
    ascending $path "mos temperatures" $temperatures
    foreach type {nfet pfet} {
        set unit [dict get $mos $type]
        require $path "mos $type" $unit {device W L vgs}
        numbers $path "mos $type size" [list [dict get $unit W] [dict get $unit L]]
        if {[dict size [dict get $unit vgs]] == 0} {
            error "devices $path: mos $type has no corner"
        }
        dict for {corner table} [dict get $unit vgs] {
            rows $path "mos $type $corner" $table [llength $temperatures] [llength $currents]
        }
    }
}

proc ::pirefsizer::characterise::check_switch {path data} {
    require $path switch $data {device W L step channels gates temperatures hand_check ron}
    numbers $path "switch size" [list [dict get $data W] [dict get $data L] [dict get $data step]]
    set channels [dict get $data channels]
    set temperatures [dict get $data temperatures]
    ascending $path "switch channels" $channels
    ascending $path "switch gates" [dict get $data gates]
    ascending $path "switch temperatures" $temperatures
    if {[dict size [dict get $data ron]] == 0} {
        error "devices $path: switch has no corner"
    }
    dict for {corner gates} [dict get $data ron] {
        foreach gate [dict get $data gates] {
            set table [dict get $gates $gate]
            rows $path "switch ron $corner $gate" $table [llength $temperatures] [llength $channels]
            foreach row $table {
                positive $path "switch ron $corner $gate" $row
            }
        }
    }
}

proc ::pirefsizer::characterise::load {path} {
    variable devices
    set data [::pirefsizer::dict_file $path devices]
    foreach name {key pnp} {
        if {![dict exists $data $name]} {
            error "devices $path: no $name entry"
        }
    }
    set pnp [dict get $data pnp]
    if {[catch {dict size $pnp}]} {
        error "devices $path: pnp is not a dict"
    }
    foreach name {device units ratio veb} {
        if {![dict exists $pnp $name]} {
            error "devices $path: pnp has no $name entry"
        }
    }

    if {[catch {
        dict for {corner temperatures} [dict get $pnp ratio] {
            dict for {temperature figures} $temperatures {
                numbers $path "ratio $corner $temperature" [list $temperature \
                    [dict get $figures dveb] [dict get $figures ratio]]
            }
        }
        dict for {corner grid} [dict get $pnp veb] {
            set currents [dict get $grid currents]
            set temperatures [dict get $grid temperatures]
            set table [dict get $grid table]
            numbers $path "veb $corner currents" $currents
            numbers $path "veb $corner temperatures" $temperatures
            if {[llength $table] != [llength $temperatures]} {
                error "devices $path: veb $corner has [llength $table] rows\
                    for [llength $temperatures] temperatures"
            }
            foreach row $table {
                if {[llength $row] != [llength $currents]} {
                    error "devices $path: veb $corner has a row of\
                        [llength $row] for [llength $currents] currents"
                }
                numbers $path "veb $corner table" $row
            }
        }
    } message]} {
        if {[string match "devices *" $message]} {
            error $message
        }
        error "devices $path: malformed pnp entry ($message)"
    }

    foreach name {res mos switch} {
        if {![dict exists $data $name]} {
            error "devices $path: no $name entry"
        }
        if {[catch {check_$name $path [dict get $data $name]} message]} {
            if {[string match "devices *" $message]} {
                error $message
            }
            error "devices $path: malformed $name entry ($message)"
        }
    }

    set devices $data
    return $data
}

# One entry as text: line writes it on one line, rows a line per element,
# dict a block per key with the rest of the shape inside.
proc ::pirefsizer::characterise::emit {indent name value shape} {
    set pad [string repeat "    " $indent]
    set rest [lassign $shape kind]
    switch -- $kind {
        line {
            return [list "$pad[list $name $value]"]
        }
        rows {
            set lines [list "$pad[list $name] \{"]
            foreach row $value {
                lappend lines "$pad    [list $row]"
            }
            return [lappend lines "$pad\}"]
        }
        dict {
            set lines [list "$pad[list $name] \{"]
            dict for {key item} $value {
                lappend lines {*}[emit [expr {$indent + 1}] $key $item $rest]
            }
            return [lappend lines "$pad\}"]
        }
    }
    error "emit: unknown shape $kind"
}

proc ::pirefsizer::characterise::write {path spec data} {
    set source [expr {[dict exists $spec path] ? [dict get $spec path] : "spec"}]
    set pnp [dict get $data pnp]
    set lines [list "# Generated by pirefsizer characterise from $source\
        with [library $spec]"]

    lappend lines "key \{"
    dict for {name value} [dict get $data key] {
        lappend lines "    [list $name $value]"
    }
    lappend lines "\}" "pnp \{"
    foreach name {device units current hand_check slope_check} {
        lappend lines "    [list $name [dict get $pnp $name]]"
    }

    lappend lines "    ratio \{"
    dict for {corner temperatures} [dict get $pnp ratio] {
        lappend lines "        $corner \{"
        dict for {temperature figures} $temperatures {
            lappend lines "            [list $temperature $figures]"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"

    lappend lines "    veb \{"
    dict for {corner table} [dict get $pnp veb] {
        lappend lines "        $corner \{"
        lappend lines "            [list currents [dict get $table currents]]"
        lappend lines "            [list temperatures [dict get $table temperatures]]"
        lappend lines "            table \{"
        foreach row [dict get $table table] {
            lappend lines "                [list $row]"
        }
        lappend lines "            \}" "        \}"
    }
    lappend lines "    \}" "\}"

    set res [dict get $data res]
    lappend lines "res \{"
    foreach {name shape} {
        device line current line widths line lengths line temperatures line
        hand_check line sheet {dict line} head {dict line} law {dict dict line}
        card {dict line} tc_check {dict line} ohms {dict dict rows}
        slope {dict dict line} end {dict dict line}
    } {
        lappend lines {*}[emit 1 $name [dict get $res $name] $shape]
    }
    lappend lines "\}"

    set mos [dict get $data mos]
    lappend lines "mos \{"
    foreach name {currents temperatures} {
        lappend lines {*}[emit 1 $name [dict get $mos $name] line]
    }
    lappend lines {*}[emit 1 scale [dict get $mos scale] {dict line}]
    lappend lines {*}[emit 1 slope_check [dict get $mos slope_check] {dict line}]
    foreach type {nfet pfet} {
        set unit [dict get $mos $type]
        lappend lines "    $type \{"
        foreach name {device W L} {
            lappend lines {*}[emit 2 $name [dict get $unit $name] line]
        }
        lappend lines {*}[emit 2 vgs [dict get $unit vgs] {dict rows}] "    \}"
    }
    lappend lines "\}"

    set switch [dict get $data switch]
    lappend lines "switch \{"
    foreach name {device W L step channels gates temperatures hand_check} {
        lappend lines {*}[emit 1 $name [dict get $switch $name] line]
    }
    lappend lines {*}[emit 1 ron [dict get $switch ron] {dict dict rows}] "\}"

    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# HAND CHECKS ON THE TABLES
# Run on fresh and reused tables alike. A TC disagreement with the card is
# printed and recorded, never a failure, because the sizing takes both laws.
proc ::pirefsizer::characterise::checks {data units} {
    variable check_size
    variable switch
    variable threshold_current
    variable square_currents

    set result [dict create]
    dict set result pnp [hand_check [dict get $data pnp ratio tt 27 dveb] $units]
    dict set result res [resistor_check [resistance {*}$check_size tt 27]]

    set tc [dict create]
    dict for {corner card} [dict get $data res card] {
        dict set tc $corner [tc_compare $card [resistor_law 1.41 $corner]]
    }
    dict set result tc $tc

    set slopes [dict create]
    foreach type {nfet pfet} {
        dict set slopes $type [weak_check $type [vgs_at $type 1e-9 tt 27] [vgs_at $type 1e-8 tt 27]]
    }
    dict set result mos $slopes

    set unit [dict get $data mos nfet]
    lassign $square_currents low high
    set kprime [square_law $low [vgs_at nfet $low tt 27] $high [vgs_at nfet $high tt 27] \
        [dict get $unit W] [dict get $unit L]]
    set gate [lindex [dict get $switch gates] end]
    set channel 0.3
    set ron [ron_at $channel $gate tt 27 [dict get $switch W] [dict get $switch L]]
    dict set result switch [ron_check $ron [expr {$gate - $channel}] \
        [vgs_at nfet $threshold_current tt 27] $kprime]
    return $result
}

proc ::pirefsizer::characterise::report {data checks} {
    variable check_size
    dict for {corner sheet} [dict get $data res sheet] {
        set law [dict get $data res law $corner 1.41]
        puts [format "characterise: res_xhigh_po %s sheet %.1f ohm, width loss %.4f um,\
            head %.2f ohm at 1.41 um, 0.35 um at %.1f ohm/um, TC1 %+.2e /K, TC2 %+.2e /K2 at 27 C" \
            $corner [dict get $sheet sheet] [dict get $sheet width_loss] \
            [dict get $data res head $corner 1.41] [dict get $sheet narrow_slope] \
            [dict get $law tc1] [dict get $law tc2]]
    }
    set check [dict get $checks res]
    puts [format "characterise: res_xhigh_po %s x %s um at tt 27 C %.1f ohm, %.1f ohm by hand" \
        {*}$check_size [resistance {*}$check_size tt 27] [dict get $check expected]]
    puts [tc_line [dict get $checks tc]]
    puts [format "characterise: nfet VGS %.4f V, pfet VSG %.4f V at 50 nA tt 27 C,\
        n %.2f and %.2f from 1 to 10 nA" [vgs_at nfet 5e-8 tt 27] [vgs_at pfet 5e-8 tt 27] \
        [dict get $checks mos nfet n] [dict get $checks mos pfet n]]
    set trim [dict get $data switch]
    puts [format "characterise: switch Ron %.1f ohm at 3.3 V gate, 0.3 V channel, tt 27 C,\
        %.1f ohm by hand" [ron_at 0.3 3.3 tt 27 [dict get $trim W] [dict get $trim L]] \
        [dict get $checks switch expected]]
}

# Every bench of the step, with its run folder named but not yet made.
proc ::pirefsizer::characterise::jobs {spec} {
    variable corners
    variable current
    variable currents
    variable resistor_corners
    set library [library $spec]
    set emitter_units [dict get $spec emitter_ratio]
    set ratio_temperatures [ratio_temperatures $spec]
    set table_temperatures [table_temperatures $spec]
    set runs [file join [::pirefsizer::builddir $spec] runs]

    set jobs [dict create]
    foreach corner $corners {
        dict set jobs ratio_$corner [ratio_job [file join $runs pnp_ratio_$corner] \
            $library $corner $emitter_units $current $ratio_temperatures]
        dict set jobs veb_$corner [veb_job [file join $runs pnp_veb_$corner] \
            $library $corner $currents $table_temperatures]
        dict set jobs mos_$corner [mos_job [file join $runs mos_$corner] \
            $library $corner $currents $ratio_temperatures]
        dict set jobs switch_$corner [switch_job [file join $runs switch_$corner] \
            $library $corner $ratio_temperatures]
    }
    foreach corner $resistor_corners {
        dict set jobs res_$corner [resistor_job [file join $runs res_$corner] \
            $library $corner $table_temperatures]
    }
    return $jobs
}

# MAIN
proc ::pirefsizer::characterise::main {spec} {
    variable device
    variable corners
    variable current
    variable currents
    variable devices
    variable resistor
    variable resistor_corners
    variable resistor_current
    variable widths
    variable lengths
    variable units
    variable switch

    set library [library $spec]
    if {![file readable $library]} {
        error "characterise: cannot read the kit library $library"
    }
    set emitter_units [dict get $spec emitter_ratio]
    set jobs [jobs $spec]
    set key [key $spec $jobs]
    set path [file join [::pirefsizer::builddir $spec] devices.tcl]

    set data [current $path $key]
    if {$data ne {}} {
        set found [checks $data $emitter_units]
        puts [tc_line [dict get $found tc]]
        puts "characterise: $path is current, runs skipped"
        return $path
    }

    # the card first, so an unreadable kit stops before any run
    set cards [dict create]
    foreach corner $resistor_corners {
        dict set cards $corner [card_read $library $corner]
    }

    set ratio_temperatures [ratio_temperatures $spec]
    set table_temperatures [table_temperatures $spec]
    dict for {name job} $jobs {
        ::pirefsizer::run::folder $spec [file tail [dict get $job folder]]
    }
    set results [::pirefsizer::run::batch $jobs]

    # PNP
    set ratio [dict create]
    set veb [dict create]
    foreach corner $corners {
        dict set ratio $corner [ratio_result \
            [dict get $results ratio_$corner] $ratio_temperatures]
        dict set veb $corner [veb_result \
            [dict get $results veb_$corner] $currents $table_temperatures]
    }
    set check [hand_check [dict get $ratio tt 27 dveb] $emitter_units]
    set pnp [dict create veb $veb]
    set slope [slope_check [veb_at 1e-8 27 tt $pnp] [veb_at 1e-7 27 tt $pnp]]
    set pnp [dict create device $device units $emitter_units current $current \
        hand_check $check slope_check $slope ratio $ratio veb $veb]

    # RESISTOR
    set res [dict create device $resistor current $resistor_current widths $widths \
        lengths $lengths temperatures $table_temperatures hand_check {}]
    foreach name {sheet head law card tc_check ohms slope end} {
        dict set res $name [dict create]
    }
    foreach corner $resistor_corners {
        set ohms [resistor_result [dict get $results res_$corner] $table_temperatures]
        set fits [resistor_fits $corner $ohms $lengths $table_temperatures]
        set summary [resistor_summary $corner $table_temperatures \
            [dict get $fits slope] [dict get $fits end]]
        foreach name {sheet head law} {
            dict set res $name $corner [dict get $summary $name]
        }
        dict set res card $corner [dict get $cards $corner]
        dict set res ohms $corner $ohms
        dict set res slope $corner [dict get $fits slope]
        dict set res end $corner [dict get $fits end]
    }

    # MOS AND SWITCH
    set mos [dict create currents $currents temperatures $ratio_temperatures \
        scale {} slope_check {}]
    set trim [dict create device [dict get $switch device] W [dict get $switch W] \
        L [dict get $switch L] step [dict get $switch step] channels [channels] \
        gates [dict get $switch gates] temperatures $ratio_temperatures hand_check {} ron {}]
    foreach type {nfet pfet} {
        dict set mos $type [dict remove [dict get $units $type] vgs]
    }
    foreach corner $corners {
        set figures [mos_result [dict get $results mos_$corner] $currents $ratio_temperatures]
        scale_check [dict get $figures scale]
        if {$corner eq "tt"} {
            dict set mos scale [dict get $figures scale]
        }
        foreach type {nfet pfet} {
            dict set mos $type vgs $corner [dict get $figures $type]
        }
        dict set trim ron $corner [switch_result $corner \
            [dict get $results switch_$corner] $ratio_temperatures]
    }

    set devices [dict create key $key pnp $pnp res $res mos $mos switch $trim]
    set found [checks $devices $emitter_units]
    dict set devices res hand_check [dict get $found res]
    dict set devices res tc_check [dict get $found tc]
    dict set devices mos slope_check [dict get $found mos]
    dict set devices switch hand_check [dict get $found switch]
    write $path $spec $devices

    set figures [dict get $ratio tt 27]
    puts [format "characterise: dVEB %.4f mV, ratio %.4f at tt 27 C, %s" \
        [expr {[dict get $figures dveb] * 1e3}] [dict get $figures ratio] $path]
    report $devices $found
    return $path
}
