namespace eval ::pirefsizer::r_array {
    variable generator [file join $::pirefsizer::libdir cells r_array magic.tcl]
    variable model sky130_fd_pr__res_xhigh_po
    variable spacing_x 80
    variable spacing_y 140
}

# PLACEMENT PLAN
# The generator's own procedures, run in a child interpreter so that the
# tool and the tests see the same plan without Magic.
proc ::pirefsizer::r_array::generator {command args} {
    variable generator
    set child [interp create]
    try {
        $child eval [list source $generator]
        return [$child eval [list r_array::$command {*}$args]]
    } finally {
        interp delete $child
    }
}

# Width and length are written back as the shortest decimal, so that a
# length snapped by arithmetic (21.799999999999997) reaches the netlist as 21.8.
proc ::pirefsizer::r_array::parameters {overrides} {
    foreach key {width length} {
        if {[dict exists $overrides $key] && [string is double -strict [dict get $overrides $key]]} {
            set value [format %.4f [dict get $overrides $key]]
            dict set overrides $key [string trimright [string trimright $value 0] .]
        }
    }
    set parameters [dict merge [generator defaults] $overrides]
    generator check $parameters
    return $parameters
}

# Returns the plan with the unit list added under units.
proc ::pirefsizer::r_array::plan {overrides} {
    set plan [generator plan [parameters $overrides]]
    dict set plan units [generator unit_list $plan]
    return $plan
}

# Expected units of each role: R1, R3, S0.. and dummy.
proc ::pirefsizer::r_array::expected {plan} {
    set counts [dict create]
    foreach unit [dict get $plan units] {
        dict incr counts [lindex $unit 1]
    }
    return $counts
}

# CENTROID CHECK
# Reads lines of "ROLE X Y" (role R1, R3, S0 to S7 or dummy, centres in um).
proc ::pirefsizer::r_array::read_positions {path} {
    return [::pirefsizer::layout::read_units $path {^(R1|R3|S[0-7]|dummy)$}]
}

# Rounds before formatting, so that a rounding error never prints as -0.0000.
proc ::pirefsizer::r_array::figure {value} {
    return [format %.4f [expr {round($value * 1e4) / 1e4}]]
}

# R3 is its fixed part here. Returns a dict: dx and dy of R3's centroid from
# R1's, and the distance of each trim segment's centroid from R1's.
proc ::pirefsizer::r_array::check_centroid {path expected} {
    set tolerance $::pirefsizer::layout::tolerance
    set units [read_positions $path]

    set found [dict create]
    foreach unit $units {
        dict incr found [lindex $unit 0]
    }
    foreach role [lsort [dict keys $expected]] {
        set count [expr {[dict exists $found $role] ? [dict get $found $role] : 0}]
        if {$count != [dict get $expected $role]} {
            error "unit positions $path: $role has $count units, not [dict get $expected $role]"
        }
    }
    foreach role [dict keys $found] {
        if {![dict exists $expected $role]} {
            error "unit positions $path: $role is not in the array"
        }
    }

    lassign [::pirefsizer::layout::centroid $units R1] count x1 y1
    lassign [::pirefsizer::layout::centroid $units R3] count x3 y3
    set dx [expr {$x3 - $x1}]
    set dy [expr {$y3 - $y1}]
    # Positions are written to 0.1 nm, so one grid step itself must pass.
    if {abs($dx) > $tolerance + 1e-9 || abs($dy) > $tolerance + 1e-9} {
        error [format "unit positions %s: R3 centroid (%.4f, %.4f) is (%s, %s) um from R1's (%.4f, %.4f)" \
            $path $x3 $y3 [figure $dx] [figure $dy] $x1 $y1]
    }
    set segments [dict create]
    foreach role [lsort -decreasing [dict keys $expected]] {
        if {[string match S* $role]} {
            lassign [::pirefsizer::layout::centroid $units $role] count x y
            dict set segments $role [format %.3f [expr {hypot($x - $x1, $y - $y1)}]]
        }
    }
    return [dict create dx [figure $dx] dy [figure $dy] segments $segments]
}

# SCHEMATIC
proc ::pirefsizer::r_array::pin_label {x y net flip} {
    variable labels
    incr labels
    return "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$labels sig_type=std_logic lab=$net}"
}

# One symbol per drawn unit, placed as in the layout, top pin above.
proc ::pirefsizer::r_array::unit {name top bottom x y width length} {
    set lines [list "C {sky130_fd_pr/res_xhigh_po.sym} $x $y 0 0 {name=$name\nW=$width\nL=$length\nmodel=res_xhigh_po\nspiceprefix=X\nmult=1}"]
    lappend lines [pin_label $x [expr {$y - 30}] $top 0]
    lappend lines [pin_label $x [expr {$y + 30}] $bottom 0]
    lappend lines [pin_label [expr {$x - 20}] $y VSS 0]
    return $lines
}

proc ::pirefsizer::r_array::text {parameters} {
    variable spacing_x
    variable spacing_y
    variable labels 0
    set parameters [parameters $parameters]
    set plan [plan $parameters]
    set rows [dict get $plan rows]
    set width [dict get $parameters width]
    set length [dict get $parameters length]
    set ports [generator ports $parameters]

    set lines [list "v {xschem version=3.4.5 file_version=1.2\n}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Generated by pirefsizer from the sizing of R1, R3 and the trim segments. Do not edit.} -160 -240 0 0 0.4 0.4 {}"
    set index 0
    foreach net $ports {
        incr index
        lappend lines "C {devices/iopin.sym} -160 [expr {-200 + 20 * $index}] 0 0 {name=p$index lab=$net}"
    }
    foreach entry [dict get $plan units] {
        lassign $entry name role column row top bottom
        set x [expr {$column * $spacing_x}]
        set y [expr {($rows - 1 - $row) * $spacing_y + 200}]
        lappend lines {*}[unit $name $top $bottom $x $y $width $length]
    }
    return [join $lines \n]\n
}

# NETLIST CHECK
# xschem exits without an error when a symbol is missing, so every unit is
# counted, sized and followed from the top of its string to the bottom.
proc ::pirefsizer::r_array::check_netlist {netlist parameters} {
    variable model
    set parameters [parameters $parameters]
    set plan [plan $parameters]
    set ports [generator ports $parameters]
    set name [dict get $parameters name]
    set text [::pirefsizer::contents $netlist netlist]

    if {[regexp -line {^\*\s+(\S+) - .* IS MISSING} $text -> missing]} {
        error "netlist $netlist: the symbol of $missing is missing"
    }
    if {![regexp -line "^\\.subckt $name [join $ports { }]\$" $text]} {
        error "netlist $netlist: no subcircuit $name with ports $ports"
    }

    set units [dict create]
    set dummies 0
    foreach line [split $text \n] {
        if {![string match X* $line]} {
            continue
        }
        if {![regexp "^X(\\S+) (\\S+) (\\S+) (\\S+) $model W=(\\S+) L=(\\S+) mult=1 m=1\$" $line \
                -> unit first second body width length]} {
            error "netlist $netlist: '$line' is not a $model unit"
        }
        foreach {key value} [list W $width L $length] {
            set drawn [dict get $parameters [expr {$key eq "W" ? "width" : "length"}]]
            if {![string is double -strict $value] || abs($value - $drawn) > 1e-9} {
                error "netlist $netlist: unit X$unit has $key=$value, not $drawn"
            }
        }
        if {$body ne "VSS"} {
            error "netlist $netlist: unit X$unit has its body on $body, not VSS"
        }
        if {$first eq "VSS" && $second eq "VSS"} {
            incr dummies
            continue
        }
        dict set units $unit [list $first $second]
    }

    set expected [expected $plan]
    set active [expr {[llength [dict get $plan units]] - [dict get $expected dummy]}]
    if {[dict size $units] != $active} {
        error "netlist $netlist: [dict size $units] units, not $active"
    }
    if {$dummies != [dict get $expected dummy]} {
        error "netlist $netlist: $dummies dummies, not [dict get $expected dummy]"
    }

    set on [dict create]
    dict for {unit nets} $units {
        foreach net $nets {
            dict lappend on $net $unit
        }
    }
    set visited [dict create]
    foreach entry [dict get $parameters strings] {
        set string [dict get $entry name]
        set net [dict get $entry top]
        set count 0
        while {1} {
            set next {}
            foreach unit [expr {[dict exists $on $net] ? [dict get $on $net] : {}}] {
                if {![dict exists $visited $unit]} {
                    lappend next $unit
                }
            }
            if {[llength $next] != 1} {
                error "netlist $netlist: string $string has [llength $next] ways on from $net after $count units"
            }
            set unit [lindex $next 0]
            dict set visited $unit 1
            incr count
            lassign [dict get $units $unit] first second
            set net [expr {$first eq $net ? $second : $first}]
            if {$net in $ports} {
                break
            }
        }
        if {$net ne [dict get $entry bottom] || $count != [dict get $entry units]} {
            error "netlist $netlist: string $string runs $count units to $net, not\
                [dict get $entry units] to [dict get $entry bottom]"
        }
    }
    return $active
}

proc ::pirefsizer::r_array::schematic {spec parameters} {
    set parameters [parameters $parameters]
    set folder [::pirefsizer::builddir $spec]
    set schematic [file join $folder [dict get $parameters name].sch]
    set channel [open $schematic w]
    puts -nonewline $channel [text $parameters]
    close $channel
    set netlist [::pirefsizer::schematic::netlist $schematic [dict get $spec kit]]
    check_netlist $netlist $parameters
    return $netlist
}

# LAYOUT
proc ::pirefsizer::r_array::layout {spec parameters} {
    variable generator
    set parameters [parameters $parameters]
    set name [dict get $parameters name]
    set folder [::pirefsizer::builddir $spec]
    set work [file join $folder layout]
    file mkdir $work

    set gds [file join $folder $name.gds]
    set mag [file join $folder $name.mag]
    set positions [file join $work $name.positions]
    set drawn [file join $work $name.mag]
    file delete $gds $mag $positions $drawn

    dict set parameters gds $gds
    dict set parameters mag $drawn
    dict set parameters positions $positions
    set log [::pirefsizer::layout::magic $spec r_array $generator $parameters $work]
    if {![file exists $gds]} {
        error "magic wrote no GDS for $name, see $log"
    }
    file copy -force $drawn $mag

    check_centroid $positions [expected [plan $parameters]]
    return $gds
}
