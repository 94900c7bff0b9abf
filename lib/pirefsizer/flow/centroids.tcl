namespace eval ::pirefsizer::centroids {
    variable script [file join $::pirefsizer::libdir flow centroids.py]
    variable pnp_pitch 6.44         ;# um, pnp_array's unit pitch
    variable strip_space 0.21       ;# um between r_array's units
    variable strip_heads 4.16       ;# um a unit adds to its body length

    # Groups whose centroids are compared, cell by cell.
    variable pairs {
        pnp_array {{Q1 Q2}}
        r_array {{R1 R3}}
        core {{MP1 MP2} {MP1 MP3} {MP2 MP3} {MNS MNR} {MND MNT} {MLA MLB}
            {RS1 RS2} {RS1 RS3} {RS2 RS3} {RLA RLB} {RSN RSR} {QA QB}}
    }
}

# MEASUREMENT
proc ::pirefsizer::centroids::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        error "centroids: PYTHON_EXE is not set, so the GDS cannot be read"
    }
    if {![file executable $::env(PYTHON_EXE)]} {
        error "centroids: PYTHON_EXE $::env(PYTHON_EXE) is not an executable"
    }
    return $::env(PYTHON_EXE)
}

# Box lines from "ROLE X Y" centres, each box HALF_X by HALF_Y around its
# centre, named by role and line.
proc ::pirefsizer::centroids::boxes {units half_x half_y} {
    set lines {}
    set index 0
    foreach unit $units {
        lassign $unit role x y
        incr index
        lappend lines [format "%s_%d %s %.4f %.4f %.4f %.4f" $role $index $role \
            [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]]
    }
    return $lines
}

# The script's output: group -> {count x y}. Any other line fails.
proc ::pirefsizer::centroids::parse {text} {
    set groups [dict create]
    set devices 0
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            DEVICE {
                if {[llength $fields] != 6} {
                    error "centroids: cannot read \"$line\""
                }
                incr devices
            }
            GROUP {
                lassign $fields tag group count x y
                if {[llength $fields] != 5 || ![string is integer -strict $count]
                        || ![string is double -strict $x] || ![string is double -strict $y]} {
                    error "centroids: cannot read \"$line\""
                }
                dict set groups $group [list $count $x $y]
            }
            default {
                error "centroids: cannot read \"$line\""
            }
        }
    }
    if {[dict size $groups] == 0 || $devices == 0} {
        error "centroids: the measurement gave no device"
    }
    return $groups
}

proc ::pirefsizer::centroids::measure {gds cell lines work} {
    variable script
    file mkdir $work
    set path [file join $work $cell.boxes]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec [python] $script $gds $cell $path 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
        error "centroids: $cell: [string trim $output]"
    }
    return [parse $output]
}

# Distance between two groups' centroids, with both offsets.
proc ::pirefsizer::centroids::offset {groups first second} {
    foreach group [list $first $second] {
        if {![dict exists $groups $group]} {
            error "centroids: no group $group was measured"
        }
    }
    lassign [dict get $groups $first] count x1 y1
    lassign [dict get $groups $second] count x2 y2
    return [list [expr {hypot($x1 - $x2, $y1 - $y2)}] [expr {$x1 - $x2}] [expr {$y1 - $y2}]]
}

# CELLS
proc ::pirefsizer::centroids::cell_boxes {cell folder sizing} {
    variable pnp_pitch
    variable strip_space
    variable strip_heads
    set work [file join $folder layout]
    switch -- $cell {
        pnp_array {
            set units [::pirefsizer::layout::read_units [file join $work pnp_array.units]]
            return [boxes $units [expr {$pnp_pitch / 2.0}] [expr {$pnp_pitch / 2.0}]]
        }
        r_array {
            set units [::pirefsizer::r_array::read_positions [file join $work r_array.positions]]
            set width [dict get $sizing r_array width]
            set length [dict get $sizing r_array length]
            return [boxes $units [expr {($width + $strip_space) / 2.0}] \
                [expr {($length + $strip_heads) / 2.0}]]
        }
        core {
            set path [file join $work core.positions]
            return [split [string trim [::pirefsizer::contents $path "device positions"]] \n]
        }
    }
    error "centroids: no boxes for cell $cell"
}

# TOP LEVEL
# The vref generator's placements: cell -> x, y, mirror and the cell's own
# extent, one cell a line.
proc ::pirefsizer::centroids::read_placements {path} {
    set placed [dict create]
    set number 0
    foreach line [split [::pirefsizer::contents $path placements] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![string is list $line] || [llength $line] != 8} {
            error "placements $path line $number: expected a cell, x, y, mirror and four corners"
        }
        lassign $line cell x y flip llx lly urx ury
        foreach value [list $x $y $llx $lly $urx $ury] {
            if {![string is double -strict $value]} {
                error "placements $path line $number: '$value' is not a number"
            }
        }
        if {$flip ni {0 1}} {
            error "placements $path line $number: mirror '$flip' is not 0 or 1"
        }
        dict set placed $cell [list $x $y $flip $llx $lly $urx $ury]
    }
    if {[dict size $placed] == 0} {
        error "placements $path: no cell"
    }
    return $placed
}

# Box lines of a cell moved to where vref places it; a mirrored cell's
# boxes swap their left and right sides.
proc ::pirefsizer::centroids::moved {lines placement} {
    lassign $placement x y flip llx lly urx ury
    set out {}
    foreach line $lines {
        lassign $line name group x1 y1 x2 y2
        if {$flip} {
            set left [expr {$x + $urx - $x2}]
            set right [expr {$x + $urx - $x1}]
        } else {
            set left [expr {$x + $x1 - $llx}]
            set right [expr {$x + $x2 - $llx}]
        }
        lappend out [format "%s %s %.4f %.4f %.4f %.4f" $name $group $left \
            [expr {$y + $y1 - $lly}] $right [expr {$y + $y2 - $lly}]]
    }
    return $out
}

# Measures every cell's groups on its GDS, and again on the top GDS where
# vref places the cell, and writes the offsets of the compared pairs to
# layout/centroids.md. Returns cell -> pair -> distance, the top's under
# vref/CELL.
proc ::pirefsizer::centroids::main {spec sizing} {
    variable pairs
    set folder [::pirefsizer::builddir $spec]
    set work [file join $folder layout]
    set lines [list "# Centroids on the drawn GDS" "" \
        "Generated by pirefsizer layout. Each device's centre is the centre of its own region\
        on the GDS (a MOS channel, a resistor body, a bipolar's marker); a group's centroid is\
        the mean of its devices' centres." "" \
        "| Cell | Groups | Units | Distance (um) | dx, dy (um) |" "|---|---|---|---|---|"]
    set result [dict create]
    set top [file join $folder vref.gds]
    set placements [file join $work vref.placements]
    if {![file exists $top]} {
        error "centroids: no $top, so the top level cannot be measured"
    }
    set placed [read_placements $placements]
    dict for {cell compared} $pairs {
        set boxes [cell_boxes $cell $folder $sizing]
        if {![dict exists $placed $cell]} {
            error "centroids: $placements does not place $cell"
        }
        set runs [list $cell [file join $folder $cell.gds] $cell $boxes \
            vref/$cell $top vref [moved $boxes [dict get $placed $cell]]]
        foreach {label gds name box_lines} $runs {
            set groups [measure $gds $name $box_lines [file join $work centroids [file dirname $label]]]
            foreach pair $compared {
                lassign $pair first second
                lassign [offset $groups $first $second] distance dx dy
                dict set result $label $pair $distance
                lappend lines [format "| %s | %s, %s | %d, %d | %.3f | %+.3f, %+.3f |" $label $first \
                    $second [lindex [dict get $groups $first] 0] [lindex [dict get $groups $second] 0] \
                    $distance $dx $dy]
            }
        }
    }
    set path [file join $work centroids.md]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    puts "centroids: measured on the GDS of [join [dict keys $pairs] {, }] and on the top GDS, $path"
    return $result
}
