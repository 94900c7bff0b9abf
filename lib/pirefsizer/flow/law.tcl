namespace eval ::pirefsizer::law {
    variable laws {sim card}
    variable parameter sw_sky130_fd_pr__res_xhigh_po_rs
    variable resistor sky130_fd_pr__res_xhigh_po
    variable unit_temps {-40 85}    ;# the emulation is checked against the hand figure here
    variable unit_tolerance 1e-3    ;# simulated unit against the hand figure, relative
    variable unit_volts 0.1         ;# across the unit, low enough that its voltage law is 1
}

# THE CARD'S LAW
# This ngspice applies no temperature coefficient to the body of the kit's
# res_xhigh_po, whose value is an expression of its own voltage. The card-law
# mode sets the kit's sheet parameter at each temperature to the value the
# card's tc1 and tc2 give there. The override keeps the kit's own variation
# term, because ngspice evaluates a .param with a random function after the
# plain ones, and a plain override would lose to the kit's line.

# Names and values of the .param lines of a models text.
proc ::pirefsizer::law::parameters {lines} {
    set values [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\.param\s+([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    return $values
}

proc ::pirefsizer::law::included {lines pattern what} {
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> path] && [string match $pattern $path]} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        error "card law: the models include [llength $found] $what files, not one"
    }
    return [lindex $found 0]
}

# tc1, tc2 and tnom of one .model of the resistor's subckt.
proc ::pirefsizer::law::model_law {path model parameters} {
    variable resistor
    set body {}
    set inside 0
    foreach line [split [::pirefsizer::contents $path card] \n] {
        set line [string trim $line]
        if {!$inside && [regexp -nocase "^\\.subckt\\s+$resistor\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends\M} $line]} {
            break
        } elseif {$inside && [string index $line 0] eq "+" && [llength $body] > 0} {
            lset body end "[lindex $body end] [string range $line 1 end]"
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {!$inside} {
        error "card $path: no subckt $resistor"
    }
    set text [lsearch -inline -regexp -nocase $body "^\\.model\\s+$model\\s+r\\M"]
    if {$text eq ""} {
        error "card $path: no .model $model in $resistor"
    }
    set law [dict create]
    foreach name {tc1 tc2 tnom} {
        if {![regexp -nocase "\\m$name\\s*=\\s*(\\{\[^\}\]*\\}|\[^\\s\{\]+)" $text -> value]} {
            error "card $path: $model has no $name"
        }
        dict set law $name [::pirefsizer::characterise::spice_value $value $parameters "card $path"]
    }
    return $law
}

# The card's sheet value, the kit's own line for it, and the body's and the
# heads' laws, for the corner whose models text is given.
proc ::pirefsizer::law::card {models} {
    variable parameter
    set lines [lmap line [split $models \n] {string trim $line}]
    set values [parameters $lines]
    set path [included $lines */parameters_res_*.spice "resistor parameter"]
    set line ""
    foreach candidate [split [::pirefsizer::contents $path card] \n] {
        if {[regexp -nocase "^\\.param\\s+$parameter\\s*=\\s*(\\{\[^\}\]*\\})(.*)\$" \
                [string trim $candidate] -> value tail]} {
            set line $candidate
            break
        }
    }
    if {$line eq ""} {
        error "card $path: no $parameter"
    }
    set tail [string trim $tail]
    if {$tail ne "" && (![regexp -nocase {^\+\s*(\w+\*)+gauss\([^()]*\)$} $tail]
            || ![regexp -nocase {\mmc_pr_switch\*} $tail])} {
        error "card $path: cannot read the variation term \"$tail\" of $parameter"
    }
    if {$tail eq ""} {
        error "card $path: $parameter has no variation term to keep the override in its place"
    }
    set sheet [::pirefsizer::characterise::spice_value $value $values "card $path"]
    if {$sheet <= 0} {
        error "card $path: $parameter is $sheet"
    }
    dict set values [string tolower $parameter] $sheet
    set resistors [included $lines */models_resistors.spice "resistor model"]
    return [dict create sheet $sheet tail $tail \
        body [model_law $resistors resbody $values] head [model_law $resistors reshead $values]]
}

# 1 + tc1 dT + tc2 dT^2 about the law's tnom.
proc ::pirefsizer::law::factor {law temperature} {
    if {![string is double -strict $temperature]} {
        error "card law: temperature \"$temperature\""
    }
    set offset [expr {$temperature - [dict get $law tnom]}]
    set value [expr {1.0 + [dict get $law tc1] * $offset + [dict get $law tc2] * $offset ** 2}]
    if {$value <= 0} {
        error "card law: factor $value at $temperature C"
    }
    return $value
}

# The sheet override for one temperature: none under the simulator's law.
proc ::pirefsizer::law::lines {law card temperature} {
    variable laws
    variable parameter
    if {$law ni $laws} {
        error "card law: law \"$law\" is neither [join $laws { nor }]"
    }
    if {$law eq "sim"} {
        return {}
    }
    set sheet [expr {[dict get $card sheet] * [factor [dict get $card body] $temperature]}]
    return [list [format ".param %s = {%.6f} %s" $parameter $sheet [dict get $card tail]]]
}

proc ::pirefsizer::law::models {models law card temperature} {
    return [join [concat [list $models] [lines $law $card $temperature]] \n]
}

# EMULATION CHECK
# Hand figure of one unit: body at the card's sheet and law, and two heads,
# with or without the heads' own law.
proc ::pirefsizer::law::unit_hand {card width length temperature heads} {
    set numbers $::pirefsizer::characterise::card_numbers
    set leff [expr {$length - [dict get $numbers length_loss]}]
    set weff [expr {$width - [dict get $numbers width_loss]}]
    set body [expr {[dict get $card sheet] * [factor [dict get $card body] $temperature] * $leff / $weff}]
    set head [expr {[dict get $numbers head] / ($weff + [dict get $numbers head_width])}]
    if {$heads} {
        set head [expr {$head * [factor [dict get $card head] $temperature]}]
    }
    return [expr {$body + 2.0 * $head}]
}

proc ::pirefsizer::law::unit_deck {models card width length temperature} {
    variable resistor
    variable unit_volts
    set lines [list [models $models card $card $temperature] "VU top 0 $unit_volts" \
        "XU top 0 0 $resistor w=$width l=$length"]
    set control [list "option temp=$temperature" op "let unit = -i(vu)" "print unit"]
    return [::pirefsizer::run::deck "Card law, one unit at $temperature C" \
        [join $lines \n] [join $control \n]]
}

# Simulated unit against the hand figure with the heads' law; the figure
# without it is reported, to show whether ngspice applies the heads' law.
proc ::pirefsizer::law::unit_agree {temperature current card width length} {
    variable unit_tolerance
    variable unit_volts
    if {![::pirefsizer::run::number $current] || $current <= 0} {
        error "card law: the unit at $temperature C draws \"$current\""
    }
    set ohms [expr {$unit_volts / $current}]
    set hand [unit_hand $card $width $length $temperature 1]
    set flat [unit_hand $card $width $length $temperature 0]
    set excess [expr {$ohms / $hand - 1.0}]
    if {abs($excess) > $unit_tolerance} {
        error [format "card law: one unit at %s C reads %.1f ohm against %.1f ohm by hand,\
            %+.3f %%, outside %.1f %%" $temperature $ohms $hand [expr {$excess * 100}] \
            [expr {$unit_tolerance * 100}]]
    }
    return [dict create temp $temperature ohms $ohms hand $hand flat_heads $flat excess $excess]
}

proc ::pirefsizer::law::unit_check {spec models card width length} {
    variable unit_temps
    set jobs [dict create]
    foreach temperature $unit_temps {
        dict set jobs $temperature [dict create \
            folder [::pirefsizer::run::folder $spec law_unit/t$temperature] \
            names unit deck [unit_deck $models $card $width $length $temperature]]
    }
    set checks {}
    dict for {temperature values} [::pirefsizer::run::batch $jobs] {
        lappend checks [unit_agree $temperature [dict get $values unit] $card $width $length]
    }
    return $checks
}
