namespace eval ::pirefsizer::characterise {
    variable device sky130_fd_pr__pnp_05v5_W3p40L3p40
    variable corners {tt ss ff sf fs}
    variable current 50e-9          ;# design emitter current of Q2
    variable currents {1e-9 2e-9 5e-9 1e-8 2e-8 5e-8 1e-7 2e-7 5e-7 1e-6 2e-6 5e-6 1e-5}
    variable temperature_step 5
    variable benches 1              ;# raise when a bench changes, to void old results

    # The emitter-current form puts dVEB about 1.5 % above VT*ln(K) at tt
    # and 27 C. A 3 % band passes that with margin and still catches a
    # halved or doubled figure and a swapped pair by a wide margin.
    variable hand_tolerance 0.03

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable devices {}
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
proc ::pirefsizer::characterise::bracket {values value what} {
    set low [lindex $values 0]
    set high [lindex $values end]
    if {$value < $low || $value > $high} {
        error "veb_at: $what $value is outside the table ($low to $high)"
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

# DEVICES FILE
proc ::pirefsizer::characterise::key {spec} {
    variable benches
    set contents [dict remove $spec path]
    set sorted {}
    foreach name [lsort [dict keys $contents]] {
        lappend sorted $name [dict get $contents $name]
    }
    return [dict create spec $sorted library [library $spec] benches $benches]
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

proc ::pirefsizer::characterise::load {path} {
    variable devices
    set text [::pirefsizer::contents $path devices]

    set body {}
    foreach line [split $text \n] {
        if {[string index [string trimleft $line] 0] ne "#"} {
            lappend body $line
        }
    }
    set data [join $body \n]
    if {[catch {dict size $data}]} {
        error "devices $path: not a Tcl dict"
    }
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

    set devices $data
    return $data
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

    set channel [open $path.new w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.new $path
}

# MAIN
proc ::pirefsizer::characterise::main {spec} {
    variable device
    variable corners
    variable current
    variable currents
    variable devices

    set library [library $spec]
    if {![file readable $library]} {
        error "characterise: cannot read the kit library $library"
    }
    set units [dict get $spec emitter_ratio]
    set key [key $spec]
    set path [file join [::pirefsizer::builddir $spec] devices.tcl]

    if {[file exists $path] && ![catch {load $path} data]
            && [same_key [dict get $data key] $key]
            && [dict exists $data pnp ratio tt 27 dveb]} {
        hand_check [dict get $data pnp ratio tt 27 dveb] $units
        puts "characterise: $path is current, runs skipped"
        return $path
    }

    set ratio_temperatures [ratio_temperatures $spec]
    set table_temperatures [table_temperatures $spec]
    set jobs [dict create]
    foreach corner $corners {
        dict set jobs ratio_$corner [ratio_job \
            [::pirefsizer::run::folder $spec pnp_ratio_$corner] \
            $library $corner $units $current $ratio_temperatures]
        dict set jobs veb_$corner [veb_job \
            [::pirefsizer::run::folder $spec pnp_veb_$corner] \
            $library $corner $currents $table_temperatures]
    }
    set results [::pirefsizer::run::batch $jobs]

    set ratio [dict create]
    set veb [dict create]
    foreach corner $corners {
        dict set ratio $corner [ratio_result \
            [dict get $results ratio_$corner] $ratio_temperatures]
        dict set veb $corner [veb_result \
            [dict get $results veb_$corner] $currents $table_temperatures]
    }
    set check [hand_check [dict get $ratio tt 27 dveb] $units]
    set pnp [dict create veb $veb]
    set slope [slope_check [veb_at 1e-8 27 tt $pnp] [veb_at 1e-7 27 tt $pnp]]

    set pnp [dict create device $device units $units current $current \
        hand_check $check slope_check $slope ratio $ratio veb $veb]
    set data [dict create key $key pnp $pnp]
    write $path $spec $data
    set devices $data

    set figures [dict get $ratio tt 27]
    puts [format "characterise: dVEB %.4f mV, ratio %.4f at tt 27 C, %s" \
        [expr {[dict get $figures dveb] * 1e3}] [dict get $figures ratio] $path]
    return $path
}
