# Drawing helpers that the Magic generators import into their own namespaces.
namespace eval shapes {
    variable grid 0.005 ;# um
    namespace export number on_grid pairs keys_check box_set fill tap_side tap_ring via1 via2 riser
}

# Plain decimal numbers only: Tcl also takes NaN, Inf, hex and blanks.
proc shapes::number {value} {
    return [regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc shapes::on_grid {value} {
    variable grid
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

proc shapes::pairs {value} {
    return [expr {[string is list $value] && [llength $value] % 2 == 0}]
}

# A generator's parameters: pairs, every required key, no unknown key, and
# a cell name.
proc shapes::keys_check {parameters required defaults} {
    if {![pairs $parameters]} {
        error "parameters are not a list of keys and values"
    }
    foreach key $required {
        if {![dict exists $parameters $key]} {
            error "parameter '$key' is missing"
        }
    }
    set known [concat $required [dict keys $defaults]]
    foreach key [dict keys $parameters] {
        if {$key ni $known} {
            error "parameter '$key' is unknown"
        }
    }
    set name [dict get $parameters name]
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "name '$name' is not a cell name of lower case letters, digits and underscores"
    }
}

proc shapes::box_set {llx lly urx ury} {
    box values [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $urx] [format %.3fum $ury]
}

proc shapes::fill {llx lly urx ury args} {
    box_set $llx $lly $urx $ury
    foreach layer $args {
        paint $layer
    }
}

# Tap along one side: diffusion, li and metal1, with a row of contacts
# down the middle.
proc shapes::tap_side {llx lly urx ury width diffusion contact} {
    fill $llx $lly $urx $ury $diffusion li m1
    set inset [expr {($width - 0.27) / 2.0}]
    fill [expr {$llx + $inset}] [expr {$lly + $inset}] \
        [expr {$urx - $inset}] [expr {$ury - $inset}] $contact mcon
}

proc shapes::tap_ring {llx lly urx ury width diffusion contact} {
    tap_side $llx $lly $urx [expr {$lly + $width}] $width $diffusion $contact
    tap_side $llx [expr {$ury - $width}] $urx $ury $width $diffusion $contact
    tap_side $llx $lly [expr {$llx + $width}] $ury $width $diffusion $contact
    tap_side [expr {$urx - $width}] $lly $urx $ury $width $diffusion $contact
}

# Via1 with its metal1 pad, and via2; each centred on X Y.
proc shapes::via1 {x y} {
    fill [expr {$x - 0.16}] [expr {$y - 0.22}] [expr {$x + 0.16}] [expr {$y + 0.22}] m1
    fill [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] via1
}

proc shapes::via2 {x y} {
    fill [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] via2
}

# A vertical metal2 wire of width WIRE centred on X.
proc shapes::riser {x from to wire} {
    set half [expr {$wire / 2.0}]
    fill [expr {$x - $half}] [expr {min($from, $to) - $half}] \
        [expr {$x + $half}] [expr {max($from, $to) + $half}] m2
}
