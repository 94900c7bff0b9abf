namespace eval ::pirefsizer::cell {}

# GENERATOR
# A cell's Magic generator, run in a child interpreter so that the schematic
# and the tests share its procedures without Magic.
proc ::pirefsizer::cell::generator {path args} {
    set child [interp create]
    try {
        $child eval [list source $path]
        return [$child eval $args]
    } finally {
        interp delete $child
    }
}

# SIZING
# An entry of the sizing that must be there; with WHAT, a dict of keys and values.
proc ::pirefsizer::cell::entry {sizing path {what {}}} {
    if {[catch {dict get $sizing {*}$path} value]} {
        error "sizing: no [join $path { }]"
    }
    if {$what ne {} && (![string is list $value] || [llength $value] % 2 != 0)} {
        error "sizing: $what '$value' is not a list of keys and values"
    }
    return $value
}

# NETLIST CHECK
# xschem exits without an error when a symbol is missing, so every device
# is found by its name, with its model, nets and sizes.
proc ::pirefsizer::cell::read_devices {netlist} {
    set text [::pirefsizer::contents $netlist netlist]
    set joined {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && $joined ne {}} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    foreach line $joined {
        if {[regexp {^\*\s+(\S+) - .* IS MISSING} $line -> missing]} {
            error "netlist $netlist: the symbol of $missing is missing"
        }
    }
    return $joined
}

# The element lines of subcircuit NAME with PORTS, each as name, nets,
# model and a dict of its key=value words.
proc ::pirefsizer::cell::elements {netlist name ports} {
    set lines [read_devices $netlist]
    set header [join [list .subckt $name {*}$ports]]
    set start [lsearch -exact $lines $header]
    if {$start < 0} {
        error "netlist $netlist: no subcircuit $name with ports $ports"
    }
    set found {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set first [string index $line 0]
        if {[string match .ends* $line]} {
            return $found
        }
        if {[string trim $line] eq "" || $first eq "*"} {
            continue
        }
        if {![string is list $line] || [llength $line] < 3 || $first eq "."} {
            error "netlist $netlist: cannot read the line '$line'"
        }
        set nets {}
        set model {}
        set values [dict create]
        foreach word [lrange $line 1 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
                dict set values $key $value
            } elseif {$model eq {} && [string match sky130_fd_pr__* $word]} {
                set model $word
            } elseif {$model eq {}} {
                lappend nets $word
            }
        }
        if {$model eq {}} {
            error "netlist $netlist: cannot read the line '$line'"
        }
        lappend found [list [lindex $line 0] $nets $model $values]
    }
    error "netlist $netlist: subcircuit $name has no .ends"
}

# TOLERANCE is relative.
proc ::pirefsizer::cell::value {netlist device key value expected tolerance} {
    if {![string is double -strict $value]} {
        error "netlist $netlist: $device has $key '$value', not a number"
    }
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        error "netlist $netlist: $device has $key=$value, not $expected"
    }
}

# VIEWS
# The schematic of the cell in namespace CELL, netlisted and checked, and
# its symbol beside it.
proc ::pirefsizer::cell::schematic {spec parameters cell} {
    ${cell}::check $parameters
    set name [dict get $parameters name]
    set folder [::pirefsizer::builddir $spec]

    set path [file join $folder $name.sch]
    set channel [open $path w]
    puts -nonewline $channel [${cell}::drawing [dict get $spec kit] $parameters]
    close $channel
    set netlist [::pirefsizer::schematic::netlist $path [dict get $spec kit]]
    ${cell}::check_netlist $netlist $parameters
    set channel [open [file join $folder $name.sym] w]
    puts -nonewline $channel [::pirefsizer::vref::symbol $name [::pirefsizer::bench::ports $netlist $name]]
    close $channel
    return $netlist
}

# The layout from GENERATOR, whose namespace RUN names the Magic run; the
# caller has checked the parameters.
proc ::pirefsizer::cell::draw {spec parameters run generator} {
    set name [dict get $parameters name]
    set folder [::pirefsizer::builddir $spec]
    set work [file join $folder layout]

    set gds [file join $folder $name.gds]
    set mag [file join $folder $name.mag]
    set drawn_gds [file join $work $name.gds]
    set drawn_mag [file join $work $name.mag]
    file delete $gds $mag $drawn_gds $drawn_mag

    dict set parameters gds $drawn_gds
    dict set parameters mag $drawn_mag
    set log [::pirefsizer::layout::magic $spec $run $generator $parameters $work]
    foreach path [list $drawn_gds $drawn_mag] {
        if {![file exists $path]} {
            error "magic wrote no [file extension $path] for $name, see $log"
        }
    }
    file copy -force $drawn_gds $gds
    file copy -force $drawn_mag $mag
    return $gds
}
