namespace eval ::pirefsizer::spec {
    # key  kind  low  high
    variable keys {
        block         name    {}      {}
        kit           kit     {}      {}
        current_max   number  10e-9   1e-6
        vdd           range   1.6     5.5
        temperature   range   -55     125
        trim_bits     integer 1       8
        emitter_ratio integer 2       2
    }

    # Reasons printed with a value outside a key's range, where the range is
    # set by the circuit rather than by the kit.
    variable reasons {
        emitter_ratio {the core's sink takes (1 - K/e) of I2 out of Q1's emitter, so K must stay below e}
    }
}

proc ::pirefsizer::spec::read {path} {
    return [parse [::pirefsizer::contents $path spec] $path]
}

proc ::pirefsizer::spec::parse {text {path spec}} {
    variable keys
    set spec [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![string is list $line] || [llength $line] != 2} {
            error "spec $path line $number: expected a key and one value"
        }
        lassign $line key value
        if {![dict exists $keys $key]} {
            error "spec $path: key $key is unknown"
        }
        if {[dict exists $spec $key]} {
            error "spec $path: key $key is given twice"
        }
        dict set spec $key $value
    }
    foreach {key kind low high} $keys {
        if {![dict exists $spec $key]} {
            error "spec $path: key $key is missing"
        }
        dict set spec $key [check $path $key $kind $low $high [dict get $spec $key]]
    }
    dict set spec path $path
    return $spec
}

# Decimal only. Tcl also reads NaN, Inf, hexadecimal and leading-zero
# octal as numbers, and every comparison with NaN is false.
proc ::pirefsizer::spec::decimal {value} {
    return [regexp {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc ::pirefsizer::spec::whole {value} {
    return [regexp {^[-+]?(0|[1-9][0-9]*)$} $value]
}

proc ::pirefsizer::spec::check {path key kind low high value} {
    variable reasons
    set where "spec $path: key $key"
    set because [expr {[dict exists $reasons $key] ? ", since [dict get $reasons $key]" : ""}]
    switch -- $kind {
        name {
            if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
                error "$where: '$value' is not a block name"
            }
        }
        kit {
            check_kit $where $value
        }
        number {
            if {![decimal $value]} {
                error "$where: '$value' is not a decimal number"
            }
            if {$value < $low || $value > $high} {
                error "$where: $value is outside $low to $high"
            }
        }
        integer {
            if {![whole $value]} {
                error "$where: '$value' is not a decimal integer"
            }
            if {$value < $low || $value > $high} {
                if {$low == $high} {
                    error "$where: $value is not $low$because"
                }
                error "$where: $value is outside $low to $high$because"
            }
        }
        range {
            if {![string is list $value] || [llength $value] != 2} {
                error "$where: expected two numbers, the low end first"
            }
            foreach end $value {
                if {![decimal $end]} {
                    error "$where: '$end' is not a decimal number"
                }
            }
            lassign $value first last
            if {$first >= $last} {
                error "$where: $first is not below $last"
            }
            if {$first < $low || $last > $high} {
                error "$where: $first to $last is outside $low to $high"
            }
        }
    }
    return $value
}

# The kit must be installed under PDK_ROOT and carry the combined sky130 model library.
proc ::pirefsizer::spec::check_kit {where kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "$where: PDK_ROOT is not set, so '$kit' cannot be found"
    }
    if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $kit]} {
        error "$where: '$kit' is not a kit name"
    }
    if {![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "$where: '$kit' is not installed under $::env(PDK_ROOT)"
    }
    if {![file readable [library $kit]]} {
        error "$where: '$kit' has no combined sky130 model library"
    }
}

proc ::pirefsizer::spec::library {kit} {
    return [file join $::env(PDK_ROOT) $kit libs.tech combined sky130.lib.spice]
}
