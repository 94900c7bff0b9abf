namespace eval ::pirefsizer::area {
    # Boxes of the kit's generators as Magic draws them without guard rings
    # (um): a 5 V pfet is L + 0.94 by W + 0.81, an nfet L + 0.58 by W + 0.57,
    # the npn cell 8.62 square. A res_xhigh_po strip is its body plus two
    # heads (L + 4.16) long, at the width plus the 0.21 um gap of r_array.
    variable pfet_margin {0.94 0.81}
    variable nfet_margin {0.58 0.57}
    variable npn_side 8.62
    variable strip_heads 4.16
    variable strip_space 0.21
    variable piece_most 60.0        ;# um, longest straight piece of a core resistor

    # Device area over cell area as the generators draw them (2026-12-23):
    # r_array 4298 um2 of units in 4907.5 um2 (signoff run), the core 14822
    # um2 in 21184 um2 at the default budget but 17731 um2 in 26658 um2 at
    # 210 nA, where the longer resistor row leaves the space above the loads
    # empty. The lower fill is taken.
    variable fill {r_array 0.87 core 0.66}

    # Cells whose devices the budget does not move, at their drawn area
    # (signoff run of 2026-12-23). The trim switches narrow as the budget
    # falls, so trim is an upper bound below the default budget.
    variable drawn {pnp_array 1459 trim 1876 startup 1174}

    # The filter sits over the resistor arrays; top-level wiring and the
    # substrate ring are the plan's allowance.
    variable filter_margin 2.0      ;# um around the cap_mim_m3_1 plate
    variable top_level 3000
}

# DEVICES
proc ::pirefsizer::area::mos {kind w l} {
    variable pfet_margin
    variable nfet_margin
    lassign [set ${kind}_margin] along across
    return [expr {($l + $along) * ($w + $across)}]
}

proc ::pirefsizer::area::strip {w length} {
    variable strip_heads
    variable strip_space
    return [expr {($w + $strip_space) * ($length + $strip_heads)}]
}

# A resistor drawn in straight pieces of at most piece_most.
proc ::pirefsizer::area::resistor {w length} {
    variable piece_most
    set count [expr {max(1, int(ceil($length / $piece_most - 1e-9)))}]
    return [expr {$count * [strip $w [expr {double($length) / $count}]]}]
}

# CELLS
proc ::pirefsizer::area::r_array {r_array} {
    set units 0
    foreach string [dict get $r_array strings] {
        incr units [dict get $string units]
    }
    return [expr {$units * [strip [dict get $r_array width] [dict get $r_array length]]}]
}

# The core's MOS, npn and resistors; the start-up's devices and RSU are in
# their own cell.
proc ::pirefsizer::area::core {core startup} {
    variable npn_side
    set total 0.0
    dict for {name device} [dict get $core devices] {
        if {[dict exists $startup $name] || [string match Q* $name]} {
            continue
        }
        set kind [expr {[string match MN* $name] ? "nfet" : "pfet"}]
        set total [expr {$total + [dict get $device units] \
            * [mos $kind [dict get $device w] [dict get $device l]]}]
    }
    set total [expr {$total + 2 * $npn_side * $npn_side}]
    dict for {name resistor} [dict get $core resistors] {
        if {$name eq "RSU"} {
            continue
        }
        set length [expr {[dict get $resistor pieces] * [dict get $resistor length]}]
        set total [expr {$total + [resistor [dict get $core width] $length]}]
    }
    return $total
}

# Every cell's device area and estimate, and the total with the top level.
proc ::pirefsizer::area::estimate {sizing startup} {
    variable fill
    variable drawn
    variable filter_margin
    variable top_level
    set cells [dict create]
    foreach {name devices} [list r_array [r_array [dict get $sizing r_array]] \
            core [core [dict get $sizing core] $startup]] {
        dict set cells $name [dict create devices [format %.0f $devices] \
            estimate [format %.0f [expr {$devices / [dict get $fill $name]}]] \
            fill [dict get $fill $name]]
    }
    dict for {name area} $drawn {
        dict set cells $name [dict create estimate $area drawn $area]
    }
    set plate [expr {([dict get $sizing core filter w] + 2 * $filter_margin) \
        * ([dict get $sizing core filter l] + 2 * $filter_margin)}]
    set under [dict get $cells r_array estimate]
    if {$plate <= $under} {
        dict set cells filter [dict create estimate 0 over r_array plate [format %.0f $plate]]
    } else {
        dict set cells filter [dict create estimate [format %.0f $plate]]
    }
    set total $top_level
    dict for {name cell} $cells {
        set total [expr {$total + [dict get $cell estimate]}]
    }
    return [dict create cells $cells top_level $top_level total [format %.0f $total]]
}

# LIMITS TABLE
# The max of a named [[spec]] row.
proc ::pirefsizer::area::row_max {path row} {
    set text [::pirefsizer::contents $path "limits file"]
    set inside 0
    set name {}
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside && $name eq $row} {
                break
            }
            set inside [regexp {^\[\[\s*spec\s*\]\]\s*(#.*)?$} $line]
            set name {}
            set found {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> value]} {
            set name $value
        } elseif {[regexp {^max\s*=\s*(\S+)} $line -> value]} {
            set found $value
        }
    }
    if {$name ne $row} {
        error "limits file $path: no \[\[spec\]\] row named $row"
    }
    if {![::pirefsizer::run::number $found] || $found <= 0} {
        error "limits file $path: the $row row has no positive max (\"$found\")"
    }
    return $found
}
