namespace eval ::pirefsizer::layout {
    variable generator [file join $::pirefsizer::libdir cells pnp_array magic.tcl]
    variable tolerance 0.005 ;# um, one Magic grid step
}

# PLACEMENT PLAN
# The generator's own grid, read in a child interpreter so that the
# schematic draws the same units without Magic.
proc ::pirefsizer::layout::grid {ratio {units 4}} {
    variable generator
    set child [interp create]
    try {
        $child eval [list source $generator]
        return [$child eval [list pnp_array::grid $ratio $units]]
    } finally {
        interp delete $child
    }
}

# CENTROID CHECK
# Reads lines of "ROLE X Y" (centres in um); roles must match the pattern.
proc ::pirefsizer::layout::read_units {path {roles {^(Q1|Q2|dummy)$}}} {
    set text [::pirefsizer::contents $path "unit positions"]

    set units {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![string is list $line] || [llength $line] != 3} {
            error "unit positions $path line $number: expected a role and two coordinates"
        }
        lassign $line role x y
        if {![regexp $roles $role]} {
            error "unit positions $path line $number: role '$role' is unknown"
        }
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "unit positions $path line $number: '$x $y' are not coordinates"
        }
        lappend units [list $role $x $y]
    }
    if {$units eq {}} {
        error "unit positions $path: no units"
    }
    return $units
}

proc ::pirefsizer::layout::centroid {units role} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    foreach unit $units {
        lassign $unit name x y
        if {$name eq $role} {
            set sum_x [expr {$sum_x + $x}]
            set sum_y [expr {$sum_y + $y}]
            incr count
        }
    }
    if {$count == 0} {
        return {}
    }
    return [list $count [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Q2 has UNITS units and Q1 RATIO times as many. Returns the distance in um
# between the centroids of Q1 and Q2.
proc ::pirefsizer::layout::check_centroid {path ratio units} {
    variable tolerance
    set placed [read_units $path]

    set q2 [centroid $placed Q2]
    set q1 [centroid $placed Q1]
    set count_q2 [expr {$q2 eq {} ? 0 : [lindex $q2 0]}]
    set count_q1 [expr {$q1 eq {} ? 0 : [lindex $q1 0]}]
    if {$count_q2 != $units} {
        error "unit positions $path: Q2 has $count_q2 units, not $units"
    }
    if {$count_q1 != $ratio * $units} {
        error "unit positions $path: Q1 has $count_q1 units, not [expr {$ratio * $units}]"
    }

    lassign $q1 count x1 y1
    lassign $q2 count x2 y2
    set distance [expr {hypot($x1 - $x2, $y1 - $y2)}]
    if {$distance > $tolerance} {
        error [format "unit positions %s: Q1 centroid (%.4f, %.4f) is %.4f um from Q2 (%.4f, %.4f)" \
            $path $x1 $y1 $distance $x2 $y2]
    }
    return $distance
}

# MAGIC RUN
proc ::pirefsizer::layout::reason {log name} {
    if {[catch {open $log r} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    if {[regexp -line "^$name: (.*)\$" $text -> message]} {
        return " ($message)"
    }
    return ""
}

# Runs one generator in batch Magic from the folder WORK. The generator
# defines NAME::main, which takes the parameter dict and writes the cell.
proc ::pirefsizer::layout::magic {spec name generator parameters work} {
    set kit [dict get $spec kit]
    file mkdir $work
    set log [file join $work $name.magic.log]
    set script [file join $work ${name}_run.tcl]
    set channel [open $script w]
    puts -nonewline $channel [string map [list @WORK@ [list $work] @GENERATOR@ [list $generator] \
            @NAME@ $name @PARAMETERS@ [list $parameters]] {cd @WORK@
if {[catch {source @GENERATOR@; @NAME@::main @PARAMETERS@} message]} {
    puts stderr "@NAME@: $message"
    exit 1
}
quit -noprompt
}]
    close $channel

    set rcfile [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    set command [list magic -dnull -noconsole -rcfile $rcfile $script]
    if {[catch {exec {*}$command < /dev/null >& $log}]} {
        error "magic failed on $name[reason $log $name], see $log"
    }
    return $log
}

proc ::pirefsizer::layout::main {spec {units 4}} {
    variable generator
    set ratio [dict get $spec emitter_ratio]
    set folder [::pirefsizer::builddir $spec]
    set work [file join $folder layout]

    set gds [file join $folder pnp_array.gds]
    set mag [file join $folder pnp_array.mag]
    set positions [file join $work pnp_array.units]
    file delete $gds $mag $positions [file join $work pnp_array.mag]

    set parameters [dict create ratio $ratio units $units gds $gds positions $positions]
    set log [magic $spec pnp_array $generator $parameters $work]
    if {![file exists $gds]} {
        error "magic wrote no GDS for pnp_array, see $log"
    }
    file copy -force [file join $work pnp_array.mag] $mag

    check_centroid $positions $ratio $units
    return $gds
}
