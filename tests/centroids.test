package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

proc centroid_scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base pirefsizer-[pid]-centroids_$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc centroid_error {args} {
    if {[catch {{*}$args} message]} {
        return $message
    }
    return "no error: $message"
}

# A cell TEST with two MOS channels (poly across diffusion), centred at
# (2, 3) and (10, 3), and a poly resistor body centred at (6, 20).
set centroid_folder [centroid_scratch gds]
set centroid_gds [file join $centroid_folder test.gds]
set channel [open [file join $centroid_folder draw.py] w]
puts $channel [string map [list @GDS@ $centroid_gds] {
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("TEST")
poly = layout.layer(66, 20)
diffusion = layout.layer(65, 20)
marker = layout.layer(66, 13)
for x in (2.0, 10.0):
    cell.shapes(diffusion).insert(db.DBox(x - 2.0, 2.0, x + 2.0, 4.0))
    cell.shapes(poly).insert(db.DBox(x - 0.5, 1.0, x + 0.5, 5.0))
cell.shapes(poly).insert(db.DBox(5.8, 10.0, 6.2, 30.0))
cell.shapes(marker).insert(db.DBox(5.8, 12.0, 6.2, 28.0))
layout.write("@GDS@")
}]
close $channel
exec [::pirefsizer::centroids::python] [file join $centroid_folder draw.py]

# MEASUREMENT
test centroids-1.1 {two channels and a resistor body, against their drawn centres} -body {
    ::pirefsizer::centroids::measure $centroid_gds TEST \
        {{MA_1 MA -1 0 5 6} {MB_1 MB 7 0 13 6} {R_1 R 5 8 7 32}} \
        [centroid_scratch measure]
} -result {MA {1 2.0000 3.0000} MB {1 10.0000 3.0000} R {1 6.0000 20.0000}}

test centroids-1.2 {one group of two devices takes the mean of their centres} -body {
    ::pirefsizer::centroids::measure $centroid_gds TEST \
        {{M_1 M -1 0 5 6} {M_2 M 7 0 13 6}} [centroid_scratch mean]
} -result {M {2 6.0000 3.0000}}

test centroids-1.3 {a box with both channels fails} -body {
    centroid_error ::pirefsizer::centroids::measure $centroid_gds TEST {{M_1 M -1 0 13 6}} \
        [centroid_scratch two]
} -result {centroids: TEST: centroids: M_1: 2 separate channel regions inside its box}

test centroids-1.4 {a box with no device fails} -body {
    centroid_error ::pirefsizer::centroids::measure $centroid_gds TEST {{M_1 M 40 40 50 50}} \
        [centroid_scratch none]
} -result {centroids: TEST: centroids: M_1: no device region inside its box}

test centroids-1.5 {a garbled box and an empty box fail} -body {
    list [centroid_error ::pirefsizer::centroids::measure $centroid_gds TEST {{M_1 M -1 0 5}} \
            [centroid_scratch garbled]] \
        [centroid_error ::pirefsizer::centroids::measure $centroid_gds TEST {{M_1 M 5 0 -1 6}} \
            [centroid_scratch empty]]
} -match glob -result {{centroids: TEST: centroids: *line 1: expected NAME GROUP LLX LLY URX URY} {centroids: TEST: centroids: *line 1: the box is empty}}

test centroids-1.6 {a cell not in the GDS fails} -body {
    centroid_error ::pirefsizer::centroids::measure $centroid_gds OTHER {{M_1 M -1 0 5 6}} \
        [centroid_scratch cell]
} -match glob -result {centroids: OTHER: centroids: *: no cell OTHER}

test centroids-1.7 {no PYTHON_EXE fails} -setup {
    set saved $::env(PYTHON_EXE)
    unset ::env(PYTHON_EXE)
} -body {
    centroid_error ::pirefsizer::centroids::python
} -cleanup {
    set ::env(PYTHON_EXE) $saved
} -result {centroids: PYTHON_EXE is not set, so the GDS cannot be read}

# OUTPUT AND OFFSETS
test centroids-2.1 {a line the parser does not know fails, as does no device} -body {
    list [centroid_error ::pirefsizer::centroids::parse "GROUP M 2 6.0 3.0\nTraceback (most recent call last):"] \
        [centroid_error ::pirefsizer::centroids::parse "GROUP M 2 6.0 x"] \
        [centroid_error ::pirefsizer::centroids::parse ""]
} -result {{centroids: cannot read "Traceback (most recent call last):"} {centroids: cannot read "GROUP M 2 6.0 x"} {centroids: the measurement gave no device}}

test centroids-2.2 {the offset of two groups in either order} -body {
    set groups {A {1 2.0 3.0} B {1 5.0 7.0}}
    list [::pirefsizer::centroids::offset $groups A B] [::pirefsizer::centroids::offset $groups B A]
} -result {{5.0 -3.0 -4.0} {5.0 3.0 4.0}}

test centroids-2.3 {a group that was not measured fails} -body {
    centroid_error ::pirefsizer::centroids::offset {A {1 2.0 3.0}} A C
} -result {centroids: no group C was measured}

test centroids-2.4 {boxes around centres} -body {
    ::pirefsizer::centroids::boxes {{Q1 1.0 2.0} {Q2 3.0 4.0}} 0.5 1.0
} -result {{Q1_1 Q1 0.5000 1.0000 1.5000 3.0000} {Q2_2 Q2 2.5000 3.0000 3.5000 5.0000}}

# TOP LEVEL
proc placements_case {name text} {
    set path [file join [centroid_scratch placements_$name] vref.placements]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test centroids-3.1 {placements read back cell by cell} -body {
    ::pirefsizer::centroids::read_placements [placements_case good \
        "core 98.5 5.0 0 -0.13 -0.13 161.3 130.9\n\nr_array 9.0 44.5 1 -0.13 -0.13 70.4 69.5\n"]
} -result {core {98.5 5.0 0 -0.13 -0.13 161.3 130.9} r_array {9.0 44.5 1 -0.13 -0.13 70.4 69.5}}

test centroids-3.2 {a short line, a word for a number, a mirror of 2 and an empty file fail} -body {
    list [centroid_error ::pirefsizer::centroids::read_placements [placements_case short "core 1 2 0 0 0 5\n"]] \
        [centroid_error ::pirefsizer::centroids::read_placements [placements_case word "core 1 two 0 0 0 5 5\n"]] \
        [centroid_error ::pirefsizer::centroids::read_placements [placements_case mirror "core 1 2 2 0 0 5 5\n"]] \
        [centroid_error ::pirefsizer::centroids::read_placements [placements_case empty "\n"]]
} -match glob -result {{placements *short/vref.placements line 1: expected a cell, x, y, mirror and four corners} {placements *word/vref.placements line 1: 'two' is not a number} {placements *mirror/vref.placements line 1: mirror '2' is not 0 or 1} {placements *empty/vref.placements: no cell}}

# A cell of extent -0.2 to 9.8 placed at 5: a box at its left is at the
# left unmirrored and at the right mirrored, and keeps its height both ways.
test centroids-3.3 {boxes move with the cell, mirrored or not} -body {
    lmap flip {0 1} {
        ::pirefsizer::centroids::moved {{Q1_1 Q1 0.0 1.0 2.0 3.0}} [list 5.0 5.0 $flip -0.2 -0.2 9.8 3.8]
    }
} -result {{{Q1_1 Q1 5.2000 6.2000 7.2000 8.2000}} {{Q1_1 Q1 12.8000 6.2000 14.8000 8.2000}}}

test centroids-4.1 {no top-level GDS fails rather than skipping the top level} -setup {
    set here [pwd]
    cd [centroid_scratch top]
} -body {
    centroid_error ::pirefsizer::centroids::main {block vref path specs/vref.spec} {}
} -cleanup {
    cd $here
} -match glob -result {centroids: no */build/vref/vref.gds, so the top level cannot be measured}

cleanupTests
