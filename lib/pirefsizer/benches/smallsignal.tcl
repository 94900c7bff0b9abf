namespace eval ::pirefsizer::smallsignal {
    variable match 1e-3             ;# op against the settled transient, every node, V
    variable margin 1e-3            ;# how far a node may lie outside the supplies, V
    variable agreement 1.5          ;# AC against transient PSRR at 1 kHz, dB
    variable hand 0.3               ;# hand figures against the benches, relative
    variable band {0.1 10}          ;# noise band, Hz
    variable density 20             ;# points per decade, AC and noise
    variable sweep {1m 100meg}      ;# loop gain, Hz
    variable window 110e-6          ;# tail of the settling transient kept in its raw file, s
    variable closure 1e-6           ;# contributors against the total noise spectrum, relative
    variable charge 1.602176634e-19
    variable break_node PG_LOOP     ;# gate side of the loop break
    variable loop_cell core         ;# the subcircuit that holds the core loop
}

# COMPLEX ARITHMETIC
# A complex number is a list of its real and imaginary parts.
proc ::pirefsizer::smallsignal::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar + $br}] [expr {$ai + $bi}]]
}

proc ::pirefsizer::smallsignal::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar - $br}] [expr {$ai - $bi}]]
}

proc ::pirefsizer::smallsignal::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc ::pirefsizer::smallsignal::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set scale [expr {$br * $br + $bi * $bi}]
    if {$scale == 0} {
        error "smallsignal: division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $scale}] [expr {($ai * $br - $ar * $bi) / $scale}]]
}

proc ::pirefsizer::smallsignal::cabs {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

proc ::pirefsizer::smallsignal::cphase {a} {
    lassign $a re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# Two complex linear equations, rows {a b c} for a*x + b*y = c.
proc ::pirefsizer::smallsignal::solve2 {first second} {
    lassign $first a1 b1 c1
    lassign $second a2 b2 c2
    set determinant [csub [cmul $a1 $b2] [cmul $b1 $a2]]
    if {[cabs $determinant] == 0} {
        error "smallsignal: the break runs give a singular system"
    }
    set x [cdiv [csub [cmul $c1 $b2] [cmul $b1 $c2]] $determinant]
    set y [cdiv [csub [cmul $a1 $c2] [cmul $c1 $a2]] $determinant]
    return [list $x $y]
}

# RAW FILES
# An ngspice ascii raw file of one plot. Every value must be a number, so
# a NaN, a truncated point or a line out of place fails with the file's name.
proc ::pirefsizer::smallsignal::raw {path} {
    set lines [split [::pirefsizer::contents $path "raw file"] \n]
    set count [llength $lines]
    set header [dict create]
    set index 0
    while {1} {
        if {$index >= $count} {
            error "raw file $path: no Variables: line"
        }
        set line [lindex $lines $index]
        incr index
        if {$line eq "Variables:"} {
            break
        }
        if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]} {
            error "raw file $path line $index: cannot read \"$line\""
        }
        dict set header $key $value
    }
    foreach key {Plotname Flags {No. Variables} {No. Points}} {
        if {![dict exists $header $key]} {
            error "raw file $path: no $key line"
        }
    }
    set flags [string trim [dict get $header Flags]]
    if {$flags ni {real complex}} {
        error "raw file $path: flags \"$flags\" are neither real nor complex"
    }
    set size [dict get $header {No. Variables}]
    set length [dict get $header {No. Points}]
    foreach {key value} [list variables $size points $length] {
        if {![string is integer -strict $value] || $value < 1} {
            error "raw file $path: $value $key"
        }
    }

    set names {}
    set types {}
    for {set variable 0} {$variable < $size} {incr variable} {
        set line [lindex $lines $index]
        incr index
        if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)} $line -> number name type] || $number != $variable} {
            error "raw file $path line $index: cannot read variable $variable from \"$line\""
        }
        if {$name in $names} {
            error "raw file $path: $name is named twice"
        }
        lappend names $name
        lappend types $type
    }
    if {[lindex $lines $index] ne "Values:"} {
        error "raw file $path line [expr {$index + 1}]: no Values: line"
    }
    incr index

    set columns [lrepeat $size {}]
    for {set point 0} {$point < $length} {incr point} {
        # complex plots leave a blank line between points
        while {$index < $count && [lindex $lines $index] eq ""} {
            incr index
        }
        for {set variable 0} {$variable < $size} {incr variable} {
            if {$index >= $count} {
                error "raw file $path: ends within point $point of $length"
            }
            set line [lindex $lines $index]
            incr index
            if {$variable == 0} {
                set ok [regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> number text]
                if {$ok && $number != $point} {
                    set ok 0
                }
            } else {
                set ok [regexp {^\s+(\S+)\s*$} $line -> text]
            }
            if {!$ok} {
                error "raw file $path line $index: cannot read \"$line\""
            }
            set parts [split $text ,]
            if {($flags eq "complex") != ([llength $parts] == 2)} {
                error "raw file $path line $index: \"$text\" is not a $flags value"
            }
            foreach part $parts {
                if {![::pirefsizer::run::number $part]} {
                    error "raw file $path: [lindex $names $variable] at point $point is \"$text\", not a number"
                }
            }
            lset columns $variable [concat [lindex $columns $variable] [list $parts]]
        }
    }
    for {} {$index < $count} {incr index} {
        if {[string trim [lindex $lines $index]] ne ""} {
            error "raw file $path line [expr {$index + 1}]: text after the last point"
        }
    }

    set vectors [dict create]
    foreach name $names column $columns {
        dict set vectors $name $column
    }
    return [dict create path $path plot [dict get $header Plotname] flags $flags \
        names $names types $types vectors $vectors]
}

proc ::pirefsizer::smallsignal::vector {raw name} {
    if {![dict exists $raw vectors $name]} {
        error "raw file [dict get $raw path]: no vector $name"
    }
    return [dict get $raw vectors $name]
}

# Node voltages at the last point, device-internal nodes included.
proc ::pirefsizer::smallsignal::voltages {raw} {
    set result [dict create]
    foreach name [dict get $raw names] type [dict get $raw types] {
        if {$type eq "voltage"} {
            dict set result $name [lindex [dict get $raw vectors $name] end]
        }
    }
    if {[dict size $result] == 0} {
        error "raw file [dict get $raw path]: no node voltages"
    }
    return $result
}

# OPERATING POINT FROM THE SETTLED STATE
# A point is the emitted vref (or a bench copy of it) in the block harness
# with its rated load, at one corner, supply and code. The same circuit runs
# the settling transient and the op deck, so the two have the same nodes.
proc ::pirefsizer::smallsignal::point {name folder title sizing models netlist code temperature supply {ac 0} {seed ""}} {
    set lines [::pirefsizer::bench::harness $sizing $models $netlist $code \
        $::pirefsizer::rows::load $seed]
    return [dict create name $name folder $folder title $title lines $lines \
        temp $temperature supply $supply ac $ac]
}

proc ::pirefsizer::smallsignal::supply {point {ramp ""}} {
    set line "VDD vdd 0 dc [dict get $point supply] ac [dict get $point ac]"
    if {$ramp ne ""} {
        append line " pwl(0 0 $ramp [dict get $point supply])"
    }
    return $line
}

proc ::pirefsizer::smallsignal::seconds {text} {
    return [expr {[string map {u e-6 m e-3} $text] * 1.0}]
}

# The rows benches' transient, with its tail written to an ascii raw file
# before the measures add their own vectors to the plot.
proc ::pirefsizer::smallsignal::state_deck {point attempt} {
    variable window
    lassign [lindex $::pirefsizer::rows::attempts $attempt] ramp stop
    set end [seconds $stop]
    set late [format %.6g [expr {$end - 100e-6}]]
    set start [format %.6g [expr {$end - $window}]]
    set lines [dict get $point lines]
    lappend lines [supply $point $ramp]
    set control [list "option temp=[dict get $point temp]" "option method=gear" \
        "tran 2u $stop $start 10u uic" "set filetype=ascii" "write state.raw"]
    foreach {name probe} {out v(vref) e3 v(xv.e3) t v(xv.t) e2 v(xv.e2) idd i(vdd)} {
        lappend control "meas tran p0_$name find $probe at=$stop"
    }
    lappend control {*}[lindex [::pirefsizer::rows::tail_measures p0 $late $stop] 0]
    return [::pirefsizer::run::deck "[dict get $point title], settling" \
        [join $lines \n] [join $control \n]]
}

# Settles every point, each with the rows benches' checks; one that fails
# them is run again with the next, slower ramp, at most three attempts.
proc ::pirefsizer::smallsignal::settle {points} {
    set attempts [llength $::pirefsizer::rows::attempts]
    set states [dict create]
    set failures [dict create]
    set pending [dict keys $points]
    for {set attempt 0} {$attempt < $attempts && $pending ne {}} {incr attempt} {
        set jobs [dict create]
        foreach name $pending {
            set point [dict get $points $name]
            dict set jobs $name [dict create folder [file join [dict get $point folder] state] \
                deck [state_deck $point $attempt] \
                names {p0_out p0_e3 p0_t p0_e2 p0_idd p0_outpp p0_e3pp}]
        }
        set results [::pirefsizer::run::batch $jobs]
        set pending {}
        dict for {name values} $results {
            if {[catch {::pirefsizer::rows::point $values 0 $name} message]} {
                dict set failures $name $message
                lappend pending $name
                continue
            }
            set path [file join [dict get $jobs $name folder] state.raw]
            dict set states $name [dict create attempts [expr {$attempt + 1}] \
                vref [dict get $values p0_out] voltages [voltages [raw $path]]]
        }
    }
    foreach name $pending {
        error "smallsignal: $name did not settle in $attempts attempts: [dict get $failures $name]"
    }
    return $states
}

# Transient runs of the settled states, and the points that needed more
# than one ramp.
proc ::pirefsizer::smallsignal::tally {states} {
    set runs 0
    set retried {}
    dict for {name state} $states {
        set count [dict get $state attempts]
        incr runs $count
        if {$count > 1} {
            lappend retried "$name ($count)"
        }
    }
    return [list $runs [expr {$retried eq {} ? "none" : [join $retried {, }]}]]
}

# Device-internal nodes (a MOS body, #body) cannot take a nodeset; ngspice
# warns and drops them, so they are left out. Their op is still checked.
proc ::pirefsizer::smallsignal::nodesets {voltages} {
    set lines {}
    dict for {name value} $voltages {
        if {[string first # $name] >= 0} {
            continue
        }
        if {![string match v(*) $name]} {
            set name v($name)
        }
        lappend lines ".nodeset $name=$value"
    }
    return $lines
}

proc ::pirefsizer::smallsignal::op_deck {point voltages control} {
    set lines [dict get $point lines]
    lappend lines [supply $point] {*}[nodesets $voltages]
    set head [list "option temp=[dict get $point temp]" op "set filetype=ascii" "write op.raw"]
    return [::pirefsizer::run::deck [dict get $point title] [join $lines \n] \
        [join [concat $head $control] \n]]
}

# ngspice drops a nodeset on a node it does not know with a warning only.
proc ::pirefsizer::smallsignal::dropped {log} {
    set text [::pirefsizer::contents $log "run log"]
    if {[regexp -line {Nodeset on non-existent node\s*-\s*([^\s,]+)} $text -> node]} {
        error "smallsignal: [file dirname $log]: ngspice dropped the nodeset on $node"
    }
}

# Every node of the op within the match of the settled transient and within
# the supplies; returns the largest difference and its node.
proc ::pirefsizer::smallsignal::op_check {what settled op supply} {
    variable match
    variable margin
    set worst -1.0
    set where ""
    dict for {node value} $op {
        if {![dict exists $settled $node]} {
            error "smallsignal: $what: the op has $node, which the settled state lacks"
        }
        set difference [expr {abs($value - [dict get $settled $node])}]
        if {$difference > $worst} {
            set worst $difference
            set where $node
        }
    }
    dict for {node value} $settled {
        if {![dict exists $op $node]} {
            error "smallsignal: $what: the settled state has $node, which the op lacks"
        }
    }
    if {$where eq ""} {
        error "smallsignal: $what: no node to compare"
    }
    if {$worst > $match} {
        error [format "smallsignal: %s: the op lies %.3f mV from the settled transient at %s, limit %.1f mV" \
            $what [expr {$worst * 1e3}] $where [expr {$match * 1e3}]]
    }
    set outside -1.0
    set stray ""
    dict for {node value} $op {
        set excess [expr {max(-$value, $value - $supply)}]
        if {$excess > $outside} {
            set outside $excess
            set stray $node
        }
    }
    if {$outside > $margin} {
        error [format "smallsignal: %s: %s lies at %.4f V, outside the supplies 0 to %s V" \
            $what $stray [dict get $op $stray] $supply]
    }
    return [dict create worst $worst where $where]
}

# Runs each job's op deck from its settled state and checks the op. A job
# holds point, voltages, control and names; returns each job's parsed log,
# folder and op match.
proc ::pirefsizer::smallsignal::analyse {jobs} {
    set batch [dict create]
    dict for {name job} $jobs {
        set point [dict get $job point]
        dict set batch $name [dict create folder [file join [dict get $point folder] op] \
            names [dict get $job names] \
            deck [op_deck $point [dict get $job voltages] [dict get $job control]]]
    }
    set results [::pirefsizer::run::batch $batch]
    set out [dict create]
    dict for {name values} $results {
        set job [dict get $jobs $name]
        set folder [dict get $batch $name folder]
        dropped [file join $folder run.log]
        set op [voltages [raw [file join $folder op.raw]]]
        set check [op_check $name [dict get $job voltages] $op [dict get $job point supply]]
        dict set out $name [dict create values $values folder $folder match $check]
    }
    return $out
}

# DC TEMPERATURE SWEEP FROM THE SETTLED STATE
# The deck of a DC sweep over temperature from FIRST to LAST in steps of
# one degree, after the op at the point's own temperature (its first).
proc ::pirefsizer::smallsignal::sweep_control {first last} {
    return [list "dc temp $first $last 1" "write dctemp.raw"]
}

# Every node of the sweep at each temperature of STATES (temperature ->
# node voltages of the settled transient there) within the match, and within
# the supplies there. A point of the sweep between those temperatures with a
# node outside the supplies has left the running branch: it is named in
# OFF, and kept out of the Vref of the sweep. Returns the largest difference,
# its node and temperature, the swept Vref at each temperature of STATES,
# and the temperatures and Vref of the points on the branch.
proc ::pirefsizer::smallsignal::sweep_check {raw states supply} {
    variable match
    variable margin
    set path [dict get $raw path]
    set scale [vector $raw temp-sweep]
    if {[llength $scale] < 2} {
        error "dc sweep $path: [llength $scale] points, not a sweep"
    }
    set nodes {}
    foreach name [dict get $raw names] type [dict get $raw types] {
        if {$type eq "voltage"} {
            lappend nodes $name
        }
    }
    if {$nodes eq {}} {
        error "dc sweep $path: no node voltages"
    }
    # the points with a node outside the supplies, and the first such node
    set outside [dict create]
    foreach node $nodes {
        set i 0
        foreach value [vector $raw $node] {
            if {($value < -$margin || $value > $supply + $margin) && ![dict exists $outside $i]} {
                dict set outside $i [list $node $value]
            }
            incr i
        }
    }
    set worst -1.0
    set where ""
    set at ""
    set vrefs {}
    dict for {temp state} $states {
        set index -1
        set i 0
        foreach value $scale {
            if {abs($value - $temp) < 1e-6} {
                set index $i
                break
            }
            incr i
        }
        if {$index < 0} {
            error "dc sweep $path: no point at $temp C"
        }
        foreach node $nodes {
            if {![dict exists $state $node]} {
                error "dc sweep $path: the sweep has $node, which the settled state at $temp C lacks"
            }
        }
        dict for {node value} $state {
            set difference [expr {abs([lindex [vector $raw $node] $index] - $value)}]
            if {$difference > $worst} {
                set worst $difference
                set where $node
                set at $temp
            }
        }
        if {[dict exists $outside $index]} {
            lassign [dict get $outside $index] node value
            error [format "dc sweep %s: %s lies at %.4f V at %s C, outside the supplies 0 to %s V" \
                $path $node $value $temp $supply]
        }
        lappend vrefs [lindex [vector $raw v(vref)] $index]
    }
    if {$where eq ""} {
        error "dc sweep $path: no settled state to compare"
    }
    if {$worst > $match} {
        error [format "dc sweep %s: %s at %s C lies %.3f mV from the settled transient, limit %.1f mV" \
            $path $where $at [expr {$worst * 1e3}] [expr {$match * 1e3}]]
    }
    set temps {}
    set sweep {}
    set off {}
    set i 0
    foreach temp $scale value [vector $raw v(vref)] {
        if {[dict exists $outside $i]} {
            lappend off [format %g $temp]
        } else {
            lappend temps $temp
            lappend sweep $value
        }
        incr i
    }
    return [dict create worst $worst where $where at $at vrefs $vrefs \
        temps $temps sweep $sweep off $off]
}

# NETLIST
# Logical lines of a netlist, continuation lines joined.
proc ::pirefsizer::smallsignal::logical {text} {
    return [split [regsub -all {\n\+} $text " "] \n]
}

# Name, nodes and model of an X or M element line, else {}.
proc ::pirefsizer::smallsignal::element {line} {
    set words [regexp -all -inline {\S+} $line]
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind eq "m" && [llength $words] >= 6} {
        return [list [lindex $words 0] [lrange $words 1 4] [lindex $words 5]]
    }
    if {$kind ne "x"} {
        return {}
    }
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend plain $word
    }
    if {[llength $plain] < 2} {
        return {}
    }
    return [list [lindex $words 0] [lrange $plain 0 end-1] [lindex $plain end]]
}

# Subcircuits of a netlist: name to ports and logical lines.
proc ::pirefsizer::smallsignal::subcircuits {text} {
    set result [dict create]
    set inside ""
    foreach line [logical $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            dict set result $inside [dict create ports $ports lines {}]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside ne ""} {
            dict with result $inside {
                lappend lines $line
            }
        }
    }
    return $result
}

# Every node name used inside a subcircuit, upper case.
proc ::pirefsizer::smallsignal::nodes_of {cell} {
    set nodes [lmap port [dict get $cell ports] {string toupper $port}]
    foreach line [dict get $cell lines] {
        set parsed [element $line]
        if {$parsed ne {}} {
            foreach node [lindex $parsed 1] {
                lappend nodes [string toupper $node]
            }
        }
    }
    return [lsort -unique $nodes]
}

# The netlist with lines added before the .ends of one subcircuit.
proc ::pirefsizer::smallsignal::insert {text cell added} {
    set out {}
    set inside 0
    set done 0
    foreach line [logical $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$first eq ".ends" && $inside} {
            lappend out {*}$added
            set inside 0
            set done 1
        }
        lappend out $line
    }
    if {!$done} {
        error "netlist: no subcircuit $cell"
    }
    return [join $out \n]\n
}

# LOOP BREAK
# The bench copy of the netlist for the loop gain: inside CELL, the gates of
# the PMOS devices on PG move to the break node, with a 0 V source from PG
# (series injection), a current source into PG (shunt injection) and one
# into CB for its node impedance. All are AC 0 until the control sets one.
proc ::pirefsizer::smallsignal::break_loop {text cell} {
    variable break_node
    set cells [subcircuits $text]
    if {![dict exists $cells $cell]} {
        error "loop break: the netlist has no subcircuit $cell"
    }
    set nodes [nodes_of [dict get $cells $cell]]
    foreach node {PG CB VSS} {
        if {$node ni $nodes} {
            error "loop break: $cell has no node $node"
        }
    }
    if {$break_node in $nodes} {
        error "loop break: $cell already has a node $break_node"
    }
    foreach line [dict get $cells $cell lines] {
        set name [string toupper [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$name in {VLOOP ILOOP ICB}} {
            error "loop break: $cell already has an element $name"
        }
    }

    set out {}
    set inside 0
    set moved {}
    foreach line [logical $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
        } elseif {$first eq ".ends" && $inside} {
            lappend out "VLOOP $break_node PG dc 0 ac 0" "ILOOP VSS PG dc 0 ac 0" \
                "ICB VSS CB dc 0 ac 0"
            set inside 0
        } elseif {$inside} {
            set parsed [element $line]
            if {$parsed ne {}} {
                lassign $parsed name pins model
                if {[string match -nocase *pfet* $model] && [llength $pins] == 4 \
                        && [string toupper [lindex $pins 1]] eq "PG"} {
                    # the gate is the second word after the name
                    lset words 2 $break_node
                    set line [join $words " "]
                    lappend moved $name
                }
            }
        }
        lappend out $line
    }
    if {$moved eq {}} {
        error "loop break: no PMOS gate on PG in $cell"
    }
    return [dict create text [join $out \n]\n moved $moved]
}

# The NPN of the pair whose collector is on a node of CELL, with its base.
proc ::pirefsizer::smallsignal::pair_device {text cell collector} {
    set cells [subcircuits $text]
    if {![dict exists $cells $cell]} {
        error "netlist: no subcircuit $cell"
    }
    set prefix [dict get [place $text $cell] prefix]
    set found {}
    foreach line [dict get $cells $cell lines] {
        set parsed [element $line]
        if {$parsed eq {}} {
            continue
        }
        lassign $parsed name pins model
        if {[string match -nocase *npn* $model] && [llength $pins] >= 3 \
                && [string toupper [lindex $pins 0]] eq [string toupper $collector]} {
            lappend found [list $name [lindex $pins 1] $model]
        }
    }
    if {[llength $found] != 1} {
        error "netlist: [llength $found] NPN devices with the collector on $collector in $cell, not one"
    }
    lassign [lindex $found 0] name base model
    # the kit wraps each device in a subcircuit whose element is named after it
    set device [string tolower "q.$prefix.$name.q$model"]
    return [dict create name $name base [string tolower $base] device $device]
}

# Where CELL sits under Xv: the vector prefix of its inner nodes and, for
# each of its ports, the net of vref on it. CELL must be vref or used once
# in vref, so that its nodes have one name each.
proc ::pirefsizer::smallsignal::place {text cell} {
    if {$cell eq "vref"} {
        return [dict create prefix xv ports {}]
    }
    set cells [subcircuits $text]
    foreach name [list vref $cell] {
        if {![dict exists $cells $name]} {
            error "netlist: no subcircuit $name"
        }
    }
    set found {}
    foreach line [dict get $cells vref lines] {
        set parsed [element $line]
        if {$parsed ne {} && [lindex $parsed 2] eq $cell} {
            lappend found $parsed
        }
    }
    if {[llength $found] != 1} {
        error "netlist: $cell is used [llength $found] times in vref, not once"
    }
    lassign [lindex $found 0] instance nets
    set ports [dict get $cells $cell ports]
    if {[llength $nets] != [llength $ports]} {
        error "netlist: $instance has [llength $nets] nets for the [llength $ports] ports of $cell"
    }
    set map [dict create]
    foreach port $ports net $nets {
        dict set map [string toupper $port] [string tolower $net]
    }
    return [dict create prefix [string tolower xv.$instance] ports $map]
}

# The voltage vector of NODE of the cell at PLACE.
proc ::pirefsizer::smallsignal::node_vector {place node} {
    set key [string toupper $node]
    if {[dict exists $place ports $key]} {
        return v(xv.[dict get $place ports $key])
    }
    return v([dict get $place prefix].[string tolower $node])
}

# LOOP GAIN
# Control for the double injection: the series source, then the shunt
# source, then the node source alone at AC 1, each run written to a raw file.
proc ::pirefsizer::smallsignal::loop_control {series shunt node probes} {
    variable density
    variable sweep
    lassign $sweep low high
    set vectors [concat $probes [list i($series)]]
    set control [list "set filetype=ascii"]
    set previous ""
    foreach {source file} [list $series loop_series.raw $shunt loop_shunt.raw $node loop_node.raw] {
        if {$previous ne ""} {
            lappend control "alter @$previous\[acmag\] = 0"
        }
        lappend control "alter @$source\[acmag\] = 1" "ac dec $density $low $high" \
            "write $file [join $vectors " "]"
        set previous $source
    }
    return $control
}

# The voltage and current loop gains combined.
proc ::pirefsizer::smallsignal::middlebrook {tv ti} {
    set one {1.0 0.0}
    return [cdiv [csub [cmul $tv $ti] $one] [cadd [cadd $tv $ti] {2.0 0.0}]]
}

# Per frequency, from the runs' vectors at driver, load and node and the
# series source's current: the loop gain by Middlebrook's double injection,
# the admittance at the driver node with the gates on it and the forward path
# cut, and the impedance at the node with the gates held at AC ground.
proc ::pirefsizer::smallsignal::loop_gain {runs driver load node series} {
    set names [list $driver $load $node i($series)]
    set data [dict create]
    foreach run {series shunt node} {
        set raw [dict get $runs $run]
        if {[dict get $raw flags] ne "complex"} {
            error "loop gain: [dict get $raw path] is not an AC run"
        }
        foreach name [concat frequency $names] {
            dict set data $run $name [vector $raw $name]
        }
    }
    set frequencies [lmap value [dict get $data series frequency] {lindex $value 0}]
    foreach run {shunt node} {
        set other [lmap value [dict get $data $run frequency] {lindex $value 0}]
        if {$other ne $frequencies} {
            error "loop gain: the $run run has other frequencies than the series run"
        }
    }
    if {[llength $frequencies] < 2} {
        error "loop gain: fewer than two frequencies"
    }

    set one {1.0 0.0}
    set rows {}
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        foreach run {series shunt node} {
            foreach {key name} [list y $driver x $load n $node i i($series)] {
                set ${key}_$run [lindex [dict get $data $run $name] $index]
            }
            # current from the driver node into the gates
            set i_$run [cmul {-1.0 0.0} [set i_$run]]
        }
        set tv [cdiv [cmul {-1.0 0.0} $y_series] $x_series]
        set ti [cdiv [csub $one $i_shunt] $i_shunt]
        set gain [middlebrook $tv $ti]

        # gates: i = Yl*x + Yr*y; driver: i - injection = G*x - Ys*y
        lassign [solve2 [list $x_series $y_series $i_series] \
            [list $x_shunt $y_shunt $i_shunt]] gates reverse
        lassign [solve2 [list $x_series $y_series $i_series] \
            [list $x_shunt $y_shunt [csub $i_shunt $one]]] forward minus
        set gate [cadd $gates $reverse]
        set admittance [csub $gate $minus]

        # node source with the gates at AC ground and their load copied on the driver node
        lassign [solve2 \
            [list $x_series $x_shunt [cmul {-1.0 0.0} $x_node]] \
            [list [csub $i_series [cmul $gate $y_series]] \
                [csub [csub $i_shunt $one] [cmul $gate $y_shunt]] \
                [cmul {-1.0 0.0} [csub $i_node [cmul $gate $y_node]]]]] a b
        set impedance [cadd [cadd [cmul $a $n_series] [cmul $b $n_shunt]] $n_node]

        lappend rows [dict create frequency [lindex $frequencies $index] gain $gain \
            driver [cdiv $one $admittance] node $impedance]
    }
    return $rows
}

# Interpolation in log frequency between two rows for a level of y.
proc ::pirefsizer::smallsignal::crossing {f1 y1 f2 y2 level} {
    if {$y1 == $y2} {
        return $f1
    }
    set share [expr {($level - $y1) / ($y2 - $y1)}]
    return [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
}

# Phase in degrees, unwrapped from the first point.
proc ::pirefsizer::smallsignal::unwrap {values} {
    set out {}
    set previous ""
    foreach value $values {
        set phase [cphase $value]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend out $phase
        set previous $phase
    }
    return $out
}

# The first frequency at which a curve of magnitudes falls to a level.
proc ::pirefsizer::smallsignal::fall {frequencies magnitudes level what} {
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set before [lindex $magnitudes [expr {$index - 1}]]
        set after [lindex $magnitudes $index]
        if {$before > $level && $after <= $level} {
            return [crossing [lindex $frequencies [expr {$index - 1}]] [expr {log($before)}] \
                [lindex $frequencies $index] [expr {log($after)}] [expr {log($level)}]]
        }
    }
    error "loop gain: $what does not fall to [format %.4g $level] between\
        [format %g [lindex $frequencies 0]] and [format %g [lindex $frequencies end]] Hz"
}

# The pole of a node impedance: the first frequency where its phase reaches
# -45 degrees, with the R and C of its admittance there.
proc ::pirefsizer::smallsignal::node_pole {frequencies impedances what} {
    set phases [unwrap $impedances]
    set start [lindex $phases 0]
    if {abs($start) > 10} {
        error [format "loop gain: the impedance at %s starts at %.1f degrees, not resistive" $what $start]
    }
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set before [expr {[lindex $phases [expr {$index - 1}]] - $start}]
        set after [expr {[lindex $phases $index] - $start}]
        if {$before > -45 && $after <= -45} {
            set pole [crossing [lindex $frequencies [expr {$index - 1}]] $before \
                [lindex $frequencies $index] $after -45.0]
            lassign [cdiv {1.0 0.0} [lindex $impedances $index]] conductance susceptance
            set capacitance [expr {$susceptance / (2 * acos(-1) * [lindex $frequencies $index])}]
            lassign [cdiv {1.0 0.0} [lindex $impedances 0]] low
            return [dict create pole $pole resistance [expr {1.0 / $low}] capacitance $capacitance]
        }
    }
    error "loop gain: the impedance at $what does not reach -45 degrees below\
        [format %g [lindex $frequencies end]] Hz"
}

# DC gain, unity-gain frequency, phase margin and the -3 dB point of the
# loop gain. The loop must be negative feedback at DC: T starts near 0 degrees.
proc ::pirefsizer::smallsignal::loop_figures {rows} {
    set frequencies [lmap row $rows {dict get $row frequency}]
    set gains [lmap row $rows {dict get $row gain}]
    set magnitudes [lmap gain $gains {cabs $gain}]
    set phases [unwrap $gains]
    set dc [lindex $magnitudes 0]
    set start [lindex $phases 0]
    if {abs($start) > 90} {
        error [format "loop gain: T starts at %.1f degrees, positive feedback at DC" $start]
    }
    if {$dc <= 1} {
        error [format "loop gain: |T| at DC is %.3g, not above 1" $dc]
    }
    set corner [fall $frequencies $magnitudes [expr {$dc / sqrt(2)}] "|T|"]
    set unity [fall $frequencies $magnitudes 1.0 "|T|"]
    set index [lsearch -bisect -real $frequencies $unity]
    if {$index < 0 || $index >= [llength $frequencies] - 1} {
        error "loop gain: the crossover lies outside the sweep"
    }
    set next [expr {$index + 1}]
    set f1 [lindex $frequencies $index]
    set f2 [lindex $frequencies $next]
    set share [expr {$f2 == $f1 ? 0.0 : log($unity / $f1) / log($f2 / $f1)}]
    set phase [expr {[lindex $phases $index] + $share * ([lindex $phases $next] - [lindex $phases $index])}]
    return [dict create dc $dc dc_db [expr {20 * log10($dc)}] pole $corner unity $unity \
        margin [expr {180.0 + $phase}]]
}

# DOMINANT POLE BY HAND
# The pair's transconductance gm = Ic/VT of one NPN, the forward gain beta
# from the gates to the pair's inputs and the capacitance at PG give the
# loop's gain-bandwidth gm*beta/(2*pi*C), against |T0| times its -3 dB point.
proc ::pirefsizer::smallsignal::pole_check {collector vt beta capacitance dc pole} {
    variable hand
    foreach {name value} [list collector $collector vt $vt beta $beta capacitance $capacitance \
            dc $dc pole $pole] {
        if {![::pirefsizer::run::number $value] || $value <= 0} {
            error "dominant pole: $name is \"$value\", not a positive number"
        }
    }
    set gm [expr {$collector / $vt}]
    set product [expr {$gm * $beta / (2 * acos(-1) * $capacitance)}]
    set figure [expr {$product / $dc}]
    set ratio [expr {$pole / $figure}]
    if {abs($ratio - 1) > $hand} {
        error [format "dominant pole: the loop gain's -3 dB point %.4g Hz is %.2f times the hand\
            figure %.4g Hz, outside %.0f %%" $pole $ratio $figure [expr {$hand * 100}]]
    }
    return [dict create gm $gm product $product figure $figure ratio $ratio]
}

# NOISE
# Integral of a density over a sweep: power law between two positive
# points, as ngspice integrates, else a straight line.
proc ::pirefsizer::smallsignal::integrate {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise: [llength $frequencies] frequencies and [llength $densities] densities"
    }
    set total 0.0
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f1 [lindex $frequencies [expr {$index - 1}]]
        set f2 [lindex $frequencies $index]
        set s1 [lindex $densities [expr {$index - 1}]]
        set s2 [lindex $densities $index]
        if {$f2 <= $f1 || $f1 <= 0} {
            error "noise: frequencies $f1 and $f2 do not rise"
        }
        if {$s1 > 0 && $s2 > 0} {
            set exponent [expr {log($s2 / $s1) / log($f2 / $f1)}]
            if {abs($exponent + 1) < 1e-9} {
                set part [expr {$s1 * $f1 * log($f2 / $f1)}]
            } else {
                set part [expr {$s1 * $f1 / ($exponent + 1) * (pow($f2 / $f1, $exponent + 1) - 1)}]
            }
        } else {
            set part [expr {0.5 * ($s1 + $s2) * ($f2 - $f1)}]
        }
        set total [expr {$total + $part}]
    }
    return $total
}

# Devices of the noise plot: every onoise vector but the total spectrum
# that is not one of another vector's sources (a suffix such as .id or _ib).
proc ::pirefsizer::smallsignal::noise_devices {names} {
    set pool [lsearch -all -inline -glob $names onoise*]
    set known [dict create]
    foreach name $pool {
        dict set known $name 1
    }
    set devices {}
    foreach name $pool {
        if {$name eq "onoise_spectrum"} {
            continue
        }
        if {[regexp {^(.+)[._][a-z0-9]+$} $name -> stem] && [dict exists $known $stem]} {
            continue
        }
        lappend devices $name
    }
    return $devices
}

# Short name of a device vector: its instance path without the type letter
# or the kit's own element.
proc ::pirefsizer::smallsignal::device_name {vector} {
    set path [string range $vector 7 end]
    set parts [split $path .]
    set parts [lrange $parts 1 end]
    if {[string match *sky130* [lindex $parts end]]} {
        set parts [lrange $parts 0 end-1]
    }
    return [join $parts .]
}

# From the spectra of one noise run (set sqrnoise, V^2/Hz): every device's
# integral over the band, the total, the devices and sources whose density
# goes below zero anywhere, and the ten largest devices. The devices must add up to the total
# spectrum, and the total must be a positive number.
proc ::pirefsizer::smallsignal::noise_figures {raw} {
    variable closure
    if {[dict get $raw flags] ne "real"} {
        error "noise: [dict get $raw path] is not a noise spectrum"
    }
    set frequencies [vector $raw frequency]
    set spectrum [vector $raw onoise_spectrum]
    set devices [noise_devices [dict get $raw names]]
    if {$devices eq {}} {
        error "noise: [dict get $raw path] holds no device spectra"
    }
    set sums [lrepeat [llength $frequencies] 0.0]
    set integrals [dict create]
    set negative {}
    foreach device $devices {
        set densities [vector $raw $device]
        set index 0
        foreach density $densities {
            lset sums $index [expr {[lindex $sums $index] + $density}]
            incr index
        }
        dict set integrals $device [integrate $frequencies $densities]
    }
    foreach name [lsearch -all -inline -glob [dict get $raw names] onoise*] {
        if {[tcl::mathfunc::min {*}[vector $raw $name]] < 0} {
            lappend negative $name
        }
    }
    foreach sum $sums total $spectrum frequency $frequencies {
        if {abs($sum - $total) > $closure * abs($total)} {
            error [format "noise: the devices add up to %.6g V^2/Hz at %g Hz, the total is %.6g" \
                $sum $frequency $total]
        }
    }
    set total [integrate $frequencies $spectrum]
    if {!($total > 0)} {
        error [format "noise: the total over the band is %g V^2, not above zero" $total]
    }
    set ranked [lsort -real -decreasing -stride 2 -index 1 $integrals]
    set largest [lrange $ranked 0 9]
    return [dict create total $total rms [expr {sqrt($total)}] integrals $integrals \
        negative $negative largest $largest]
}

# ngspice's own integral of the total against the bench's.
proc ::pirefsizer::smallsignal::noise_agree {ours theirs what} {
    foreach value [list $ours $theirs] {
        if {![::pirefsizer::run::number $value] || $value <= 0} {
            error "noise: $what gives \"$value\" for the total"
        }
    }
    if {abs($ours / $theirs - 1) > 0.01} {
        error [format "noise: %s integrates to %.4g V^2, ngspice to %.4g V^2" $what $ours $theirs]
    }
    return [expr {$ours / $theirs}]
}

# The chain of a device vector's instances below Xv and the subcircuit that
# holds the last one, which must be used once so a source added there
# reaches that device alone.
proc ::pirefsizer::smallsignal::device_place {text vector} {
    set parts [split [string range $vector 7 end] .]
    if {[lindex $parts 1] ne "xv" || [llength $parts] < 4} {
        error "noise: $vector is not a device inside Xv"
    }
    set chain [lrange $parts 2 end-1]
    set cells [subcircuits $text]
    set cell vref
    set pins {}
    foreach instance $chain {
        if {![dict exists $cells $cell]} {
            error "noise: no subcircuit $cell in the netlist"
        }
        set found {}
        foreach line [dict get $cells $cell lines] {
            set parsed [element $line]
            if {$parsed ne {} && [string tolower [lindex $parsed 0]] eq $instance} {
                set found $parsed
            }
        }
        if {$found eq {}} {
            error "noise: no instance $instance in $cell"
        }
        set parent $cell
        lassign $found name pins model
        set cell $model
    }
    if {$parent ne "vref"} {
        set uses 0
        dict for {name body} $cells {
            foreach line [dict get $body lines] {
                set parsed [element $line]
                if {$parsed ne {} && [lindex $parsed 2] eq $parent} {
                    incr uses
                }
            }
        }
        if {$uses != 1} {
            error "noise: subcircuit $parent is used $uses times, not once"
        }
    }
    return [dict create parent $parent pins $pins]
}

# Base shot noise of one BJT against 2*q*Ib times the transfer from a current
# between its base and emitter to VREF, from a second AC run. Both are
# integrated over the band.
proc ::pirefsizer::smallsignal::shot_check {base frequencies transfers integral} {
    variable charge
    variable hand
    if {![::pirefsizer::run::number $base] || $base == 0} {
        error "noise: the base current is \"$base\""
    }
    set densities [lmap transfer $transfers {expr {2 * $charge * abs($base) * [cabs $transfer] ** 2}}]
    set figure [integrate $frequencies $densities]
    if {!($integral > 0) || !($figure > 0)} {
        error "noise: the base shot noise is $integral V^2 on the bench and $figure V^2 by hand"
    }
    set ratio [expr {sqrt($integral / $figure)}]
    if {abs($ratio - 1) > $hand} {
        error [format "noise: the base shot noise is %.2f times 2qIb through the AC transfer,\
            outside %.0f %%" $ratio [expr {$hand * 100}]]
    }
    return [dict create figure $figure ratio $ratio]
}

# PSRR
proc ::pirefsizer::smallsignal::psrr_ac {raw} {
    set values [vector $raw v(vref)]
    if {[llength $values] != 1} {
        error "psrr: [dict get $raw path] holds [llength $values] points, not one"
    }
    set magnitude [cabs [lindex $values 0]]
    if {$magnitude <= 0} {
        error "psrr: Vref does not move in [dict get $raw path]"
    }
    return [expr {-20.0 * log10($magnitude)}]
}

proc ::pirefsizer::smallsignal::psrr_agree {ac transient} {
    variable agreement
    set difference [expr {$ac - $transient}]
    if {abs($difference) > $agreement} {
        error [format "psrr: AC %.2f dB and transient %.2f dB differ by %.2f dB, limit %.1f dB" \
            $ac $transient $difference $agreement]
    }
    return $difference
}

# LOOP BENCH
proc ::pirefsizer::smallsignal::loop {spec} {
    variable break_node
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    set netlist [file join $folder vref.spice]
    if {![file exists $netlist]} {
        error "loop gain: no $netlist, run pirefsizer emit first"
    }
    variable loop_cell
    set text [::pirefsizer::contents $netlist netlist]
    set broken [break_loop $text $loop_cell]
    set place [place $text $loop_cell]
    set prefix [dict get $place prefix]
    set copy [file join $folder runs loop vref_loop.spice]
    file mkdir [file dirname $copy]
    set channel [open $copy w]
    puts -nonewline $channel [dict get $broken text]
    close $channel

    set first [pair_device $text $loop_cell PG]
    set second [pair_device $text $loop_cell CB]
    set middle [expr {1 << ([dict get $sizing trim bits] - 1)}]
    set supplies [dict get $spec vdd]
    set node [string tolower $break_node]
    set driver [node_vector $place PG]
    set gates [node_vector $place $node]
    set inner [node_vector $place CB]
    set bases [list [node_vector $place [dict get $first base]] [node_vector $place [dict get $second base]]]
    set probes [list $driver $gates $inner {*}$bases]
    set control [list "let pair_ic = @[dict get $first device]\[ic\]" "print pair_ic" \
        {*}[loop_control v.$prefix.vloop i.$prefix.iloop i.$prefix.icb $probes]]

    set corners [::pirefsizer::bench::corner_models $spec]
    set points [dict create]
    dict for {name corner} $corners {
        foreach supply $supplies {
            set key ${name}_$supply
            dict set points $key [point $key [::pirefsizer::run::folder $spec loop/$key] \
                "Loop gain, $name, $supply V" $sizing [dict get $corner models] $copy $middle \
                [dict get $corner temp] $supply]
        }
    }
    set states [settle $points]
    set jobs [dict create]
    dict for {key point} $points {
        dict set jobs $key [dict create point $point voltages [dict get $states $key voltages] \
            control $control names pair_ic]
    }
    set results [analyse $jobs]

    set figures [dict create]
    dict for {key result} $results {
        set runs [dict create]
        foreach run {series shunt node} {
            dict set runs $run [raw [file join [dict get $result folder] loop_$run.raw]]
        }
        set rows [loop_gain $runs $driver $gates $inner v.$prefix.vloop]
        set figure [loop_figures $rows]
        set frequencies [lmap row $rows {dict get $row frequency}]
        dict set figure pg [node_pole $frequencies [lmap row $rows {dict get $row driver}] PG]
        dict set figure cb [node_pole $frequencies [lmap row $rows {dict get $row node}] CB]
        dict set figure attempts [dict get $states $key attempts]
        dict set figure match [dict get $result match]
        dict set figure collector [dict get $result values pair_ic]

        # forward gain from the gates to the pair's inputs, series run, lowest frequency
        set series [dict get $runs series]
        set swing [lindex [vector $series $gates] 0]
        set inputs [csub [lindex [vector $series [lindex $bases 0]] 0] \
            [lindex [vector $series [lindex $bases 1]] 0]]
        dict set figure beta [cabs [cdiv $inputs $swing]]
        dict set figures $key $figure
    }

    # hand figure once, at tt and the lowest supply
    set key tt_[lindex $supplies 0]
    if {![dict exists $figures $key]} {
        set key [lindex [dict keys $figures] 0]
    }
    set chosen [dict get $figures $key]
    set temperature [dict get $points $key temp]
    set vt [::pirefsizer::characterise::thermal_voltage $temperature]
    set hand [pole_check [dict get $chosen collector] $vt [dict get $chosen beta] \
        [dict get $chosen pg capacitance] [dict get $chosen dc] [dict get $chosen pole]]
    dict set hand key $key
    dict set hand vt $vt

    lassign [tally $states] runs retried
    set report [loop_report $figures $hand [dict get $broken moved] $first $second $middle \
        [expr {$runs + [dict size $results]}] $retried]
    set path [file join $folder rows loop.md]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $report
    close $channel
    puts "loop gain: [expr {$runs + [dict size $results]}] runs, report in $path"
    return $figures
}

proc ::pirefsizer::smallsignal::loop_report {figures hand moved first second code runs retried} {
    variable sweep
    variable density
    variable match
    set lines [list "# Loop gain figures" ""]
    lappend lines "Generated by \`pirefsizer bench loop\` from the emitted vref schematic. Do not edit." ""
    lappend lines [format "The core loop is broken at PG on a bench copy of the netlist: the gates\
        of the %d PMOS devices on PG move to a new node, joined to PG by a 0 V source, so the\
        loop stays closed at DC. Each point starts from the end of a settled transient (the rows\
        benches' checks, up to three ramps), whose node voltages are given to the op as\
        nodesets; every node of the op lies within %.0f mV of the transient and within the\
        supplies. Three AC runs from %s to %s Hz, %d points a decade, follow the op: the\
        series source, a current into PG and a current into CB, each alone at AC 1. The loop gain\
        is Middlebrook's T = (Tv*Ti - 1)/(Tv + Ti + 2). Code %d, 2 pF on VREF, each corner at\
        its temperature." [llength $moved] [expr {$match * 1e3}] {*}$sweep $density $code] ""
    lappend lines "$runs ngspice runs. Points that needed a slower ramp, with their attempts: $retried." ""
    lappend lines "The poles at PG and CB are node impedance times capacitance. At PG the\
        admittance is the driver's (the pair and its mirror) plus the gates', with the forward\
        path cut, both solved from the series and PG runs. At CB the impedance comes from the\
        CB run with the series and PG runs added so that the gates sit at AC ground and PG\
        keeps the gates' load. Each pole is where its impedance reaches -45 degrees; R is\
        the impedance at the lowest frequency and C the admittance's imaginary part over\
        2*pi*f at the pole." ""
    lappend lines "| Corner | VDD (V) | DC loop gain (dB) | -3 dB point (Hz) | unity gain (Hz) | phase margin (deg) | pole at PG (Hz) | R, C at PG | pole at CB (Hz) | R, C at CB | op match (uV) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {key figure} $figures {
        regexp {^(.*)_([^_]+)$} $key -> corner supply
        set fit [dict get $figure match]
        lappend lines [format "| %s | %s | %.1f | %.3g | %.3g | %.1f | %.3g | %s | %.3g | %s | %.1f |" \
            $corner $supply [dict get $figure dc_db] [dict get $figure pole] \
            [dict get $figure unity] [dict get $figure margin] [dict get $figure pg pole] \
            [rc_text [dict get $figure pg]] [dict get $figure cb pole] \
            [rc_text [dict get $figure cb]] [expr {[dict get $fit worst] * 1e6}]]
    }
    set chosen [dict get $figures [dict get $hand key]]
    lappend lines "" "## Dominant pole by hand" ""
    lappend lines [format "At %s the pair's NPN with its collector on PG (%s) carries %.4g nA, so\
        gm = Ic/VT = %.4g uS at VT = %.3f mV. The series run gives beta = %.4g V/V from the gates\
        to the pair's inputs (%s against %s) and C = %.4g pF at PG. The gain-bandwidth\
        gm*beta/(2*pi*C) = %.4g Hz over the DC loop gain %.1f gives a dominant pole of %.4g Hz;\
        the loop gain's -3 dB point is %.4g Hz, %.2f times the hand figure. The bench fails\
        outside 0.7 to 1.3." [dict get $hand key] [dict get $first name] \
        [expr {[dict get $chosen collector] * 1e9}] [expr {[dict get $hand gm] * 1e6}] \
        [expr {[dict get $hand vt] * 1e3}] [dict get $chosen beta] [string toupper [dict get $first base]] \
        [string toupper [dict get $second base]] [expr {[dict get $chosen pg capacitance] * 1e12}] \
        [dict get $hand product] [dict get $chosen dc] [dict get $hand figure] \
        [dict get $chosen pole] [dict get $hand ratio]]
    lappend lines "" "The loop-gain arithmetic is proved in the test suite on a two-pole loop of\
        ideal elements with a known loop gain."
    return [join $lines \n]\n
}

proc ::pirefsizer::smallsignal::rc_text {figure} {
    return [format "%.3g Mohm, %.3g pF" [expr {[dict get $figure resistance] / 1e6}] \
        [expr {[dict get $figure capacitance] * 1e12}]]
}

# SMALL-SIGNAL BENCH
# AC PSRR at 1 kHz and output noise at the middle code, and noise again at
# code 0. A closed trim switch (a fully-on nfet_g5v0d10v5) can show negative
# thermal noise in this kit, so the judged noise is the code-0 run with every
# switch open, where a device whose density falls below zero fails the
# bench. At the middle code such devices are named in the report with the
# total, which must still be a positive number.
proc ::pirefsizer::smallsignal::control {} {
    variable band
    variable density
    lassign $band low high
    return [list "ac lin 1 1k 1k" "write psrr.raw v(vref)" "set sqrnoise" \
        "noise v(vref) vdd dec $density $low $high 1" \
        "setplot noise1" "write noise.raw" "setplot noise2" "let total = onoise_total" "print total"]
}

proc ::pirefsizer::smallsignal::main {spec} {
    variable band
    variable density
    set folder [::pirefsizer::builddir $spec]
    set sizing [::pirefsizer::sizing::load [file join $folder sizing.tcl]]
    set netlist [file join $folder vref.spice]
    if {![file exists $netlist]} {
        error "smallsignal: no $netlist, run pirefsizer emit first"
    }
    set middle [expr {1 << ([dict get $sizing trim bits] - 1)}]
    set corners [::pirefsizer::bench::corner_models $spec]
    set points [dict create]
    dict for {name corner} $corners {
        foreach code [list $middle 0] {
            set key ${name}_$code
            dict set points $key [point $key [::pirefsizer::run::folder $spec smallsignal/$key] \
                "Small signal, $name, code $code" $sizing [dict get $corner models] $netlist $code \
                [dict get $corner temp] [dict get $corner vdd] 1]
        }
    }
    # the DC temperature sweep's points: tt at its supply and the middle code
    set tt [dict get $corners tt]
    set temps $::pirefsizer::rows::temps
    set swept [dict create]
    foreach temp $temps {
        dict set swept temp_$temp [point temp_$temp [::pirefsizer::run::folder $spec smallsignal/temp_$temp] \
            "Small signal, tt, $temp C, code $middle" $sizing [dict get $tt models] $netlist $middle \
            $temp [dict get $tt vdd] 0]
    }
    set states [settle [dict merge $points $swept]]

    # the op decks with the transient PSRR at tt beside them
    set jobs [dict create]
    dict for {key point} $points {
        dict set jobs $key [dict create point $point voltages [dict get $states $key voltages] \
            control [control] names total]
    }
    set first temp_[lindex $temps 0]
    dict set jobs dctemp [dict create point [dict get $swept $first] \
        voltages [dict get $states $first voltages] \
        control [sweep_control [lindex $temps 0] [lindex $temps end]] names {}]
    set ripple [::pirefsizer::rows::psrr_deck $sizing [dict get $tt models] $netlist $middle \
        [dict get $tt temp] [dict get $tt vdd] "PSRR, tt, against AC"]
    dict set ripple folder [::pirefsizer::run::folder $spec smallsignal/psrr_tt]
    set transient [dict get [::pirefsizer::run::batch [dict create tt $ripple]] tt]
    if {abs([dict get $transient t] - [dict get $transient e2]) > $::pirefsizer::rows::offset_limit \
            || [dict get $transient e2] < 0.3} {
        error "smallsignal: the transient PSRR run at tt has not started"
    }
    set results [analyse $jobs]

    set sweeps [dict create]
    foreach temp $temps {
        dict set sweeps $temp [dict get $states temp_$temp voltages]
    }
    set dctemp [sweep_check [raw [file join [dict get $results dctemp folder] dctemp.raw]] \
        $sweeps [dict get $tt vdd]]
    dict set dctemp transient [lmap temp $temps {dict get $states temp_$temp vref}]
    dict set dctemp first [lindex $temps 0]
    dict set dctemp last [lindex $temps end]
    dict set dctemp op [dict get $results dctemp match]
    foreach {name temperatures values} [list transient $temps [dict get $dctemp transient] \
            points $temps [dict get $dctemp vrefs] \
            whole [dict get $dctemp temps] [dict get $dctemp sweep]] {
        dict set dctemp tc_$name [::pirefsizer::measure::box_tc $temperatures $values]
    }
    dict unset results dctemp

    set figures [dict create]
    dict for {key result} $results {
        set run [dict get $result folder]
        set noise [noise_figures [raw [file join $run noise.raw]]]
        dict set noise ngspice [noise_agree [dict get $noise total] \
            [dict get $result values total] $key]
        dict set figures $key [dict create psrr [psrr_ac [raw [file join $run psrr.raw]]] \
            noise $noise attempts [dict get $states $key attempts] \
            match [dict get $result match]]
        if {[string match *_0 $key] && [dict get $noise negative] ne {}} {
            error "noise: $key has devices below zero with every switch open:\
                [join [lmap device [dict get $noise negative] {device_name $device}] {, }]"
        }
    }
    set ripple_db [::pirefsizer::rows::psrr_db [dict get $transient top] \
        [dict get $transient bottom] $::pirefsizer::rows::ripple]
    set ac_db [dict get $figures tt_$middle psrr]
    set difference [psrr_agree $ac_db $ripple_db]

    # second simulation: the base shot noise of the largest BJT at tt, code 0
    set noise [dict get $figures tt_0 noise]
    set device ""
    foreach {vector integral} [dict get $noise largest] {
        if {[string match onoise_q.* $vector]} {
            set device $vector
            break
        }
    }
    if {$device eq ""} {
        error "noise: no BJT among the ten largest devices at tt, code 0"
    }
    set text [::pirefsizer::contents $netlist netlist]
    set place [device_place $text $device]
    lassign [dict get $place pins] collector base emitter
    set copy [file join $folder runs smallsignal vref_shot.spice]
    set channel [open $copy w]
    puts -nonewline $channel [insert $text [dict get $place parent] \
        [list "INOISE $emitter $base dc 0 ac 0"]]
    close $channel
    set path [expr {[dict get $place parent] eq "vref" ? "i.xv.inoise" : \
        "i.xv.[join [lrange [split [string range $device 7 end] .] 2 end-2] .].inoise"}]
    set element [string range $device 7 end]
    lassign $band low high
    set check [point shot [::pirefsizer::run::folder $spec smallsignal/shot] \
        "Small signal, tt, code 0, base current transfer" $sizing [dict get $tt models] $copy 0 \
        [dict get $tt temp] [dict get $tt vdd] 0]
    set out [analyse [dict create shot [dict create point $check \
        voltages [dict get $states tt_0 voltages] names base \
        control [list "let base = @$element\[ib\]" "print base" \
            "alter @$path\[acmag\] = 1" "ac dec $density $low $high" "write transfer.raw v(vref)"]]]]
    set transfer [raw [file join [dict get $out shot folder] transfer.raw]]
    set frequencies [lmap value [vector $transfer frequency] {lindex $value 0}]
    set spectra [raw [file join [dict get $results tt_0 folder] noise.raw]]
    set bench [integrate [vector $spectra frequency] [vector $spectra ${device}_ib]]
    set shot [shot_check [dict get $out shot values base] $frequencies \
        [vector $transfer v(vref)] $bench]
    dict set shot device $device
    dict set shot bench $bench
    dict set shot base [dict get $out shot values base]

    lassign [tally $states] runs retried
    set runs [expr {$runs + [dict size $results] + 3}]
    set report [report $figures $middle $ac_db $ripple_db $difference $shot $runs $retried $dctemp]
    set path [file join $folder rows smallsignal.md]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $report
    close $channel
    puts "smallsignal: $runs runs, report in $path"
    return $figures
}

proc ::pirefsizer::smallsignal::report {figures middle ac_db ripple_db difference shot runs retried dctemp} {
    variable band
    variable density
    variable agreement
    variable match
    set lines [list "# Small-signal figures" ""]
    lappend lines "Generated by \`pirefsizer bench smallsignal\` from the emitted vref schematic. Do not edit." ""
    lappend lines [format "Every point starts from the end of a settled transient (the rows benches'\
        checks, up to three ramps), whose node voltages are given to the op as nodesets; every\
        node of the op lies within %.0f mV of the transient and within the supplies. Each corner\
        runs at its supply and temperature with 2 pF on VREF, at the middle code %d and at code 0." \
        [expr {$match * 1e3}] $middle] ""
    lappend lines "$runs ngspice runs. Points that needed a slower ramp, with their attempts: $retried." ""
    lappend lines "## PSRR at 1 kHz" ""
    lappend lines [format "AC 1 on the supply source (the trim inputs follow it), PSRR = -20 log |v(vref)|\
        at 1 kHz, middle code. At tt the transient bench of \`pirefsizer bench psrr\` (10 mV, 1 kHz\
        ripple) gives %.2f dB against %.2f dB from AC, %+.2f dB apart; the bench fails beyond\
        %.1f dB." $ripple_db $ac_db $difference $agreement] ""
    lappend lines "| Corner | PSRR at 1 kHz, AC (dB) | PSRR at 1 kHz, code 0 (dB) |" "|---|---|---|"
    dict for {key figure} $figures {
        if {[regexp {^(.*)_(\d+)$} $key -> corner code] && $code == $middle} {
            lappend lines [format "| %s | %.2f | %.2f |" $corner [dict get $figure psrr] \
                [dict get $figures ${corner}_0 psrr]]
        }
    }
    lassign $band low high
    lappend lines "" "## Output noise, $low to $high Hz" ""
    lappend lines [format "\`.noise\` at VREF with \`set sqrnoise\`, %d points a decade. Every device's\
        density is integrated over the band (power law between points); the devices add up to\
        the total spectrum at every frequency, and the total agrees with ngspice's own\
        integral within 1 %%. The kit's \`res_xhigh_po\` body is a behavioural resistor, which\
        ngspice treats as noiseless, so only its heads add noise: the resistor bodies' thermal\
        noise is missing from these figures." $density] ""
    lappend lines "A fully-on \`nfet_g5v0d10v5\` (a closed trim switch) can show negative thermal\
        noise. The judged figure is code 0, with every switch open, where a device below zero\
        anywhere fails the bench. The middle code is reported beside it, with any device below\
        zero named." ""
    lappend lines "| Corner | code | noise (uV rms) | five largest devices (uV rms) | below zero |" \
        "|---|---|---|---|---|"
    foreach code [list 0 $middle] {
        dict for {key figure} $figures {
            if {![regexp {^(.*)_(\d+)$} $key -> corner which] || $which != $code} {
                continue
            }
            set noise [dict get $figure noise]
            set top {}
            foreach {vector integral} [lrange [dict get $noise largest] 0 9] {
                lappend top [format "%s %.1f" [device_name $vector] [expr {sqrt(max($integral, 0)) * 1e6}]]
            }
            set negative [lmap vector [dict get $noise negative] {device_name $vector}]
            lappend lines [format "| %s | %d | %.1f | %s | %s |" $corner $code \
                [expr {[dict get $noise rms] * 1e6}] [join $top ", "] \
                [expr {$negative eq {} ? "none" : [join $negative ", "]}]]
        }
    }
    lappend lines "" "## Noise against a second simulation" ""
    lappend lines [format "The largest BJT at tt, code 0, is %s. Its base shot noise from \`.noise\`\
        integrates to %.4g uV rms. An AC current between its base and emitter, in a second run\
        from the same settled state, gives the transfer to VREF; 2qIb (Ib = %.4g nA) through it\
        integrates to %.4g uV rms, so the bench is %.3f times the hand figure. The bench fails\
        outside 0.7 to 1.3." [device_name [dict get $shot device]] \
        [expr {sqrt([dict get $shot bench]) * 1e6}] [expr {abs([dict get $shot base]) * 1e9}] \
        [expr {sqrt([dict get $shot figure]) * 1e6}] [dict get $shot ratio]]
    set count [llength [dict get $dctemp temps]]
    set off [dict get $dctemp off]
    lappend lines "" "## DC temperature sweep" ""
    lappend lines [format "At tt, its supply and the middle code %d (untrimmed), \`dc temp\` runs from\
        %s to %s C in steps of 1 C, after the op at %s C from that temperature's settled state\
        (%.3f mV at worst from it, at %s). At each of the ten temperatures of the rows benches\
        every node of the sweep lies within %.0f mV of the settled transient there (%.4f mV at\
        worst, %s at %s C) and within the supplies; else the bench fails. Points between them\
        with a node outside the supplies have left the running branch; they are named here\
        and kept out of the sweep's figure: %s. Box TC from the ten settled transients\
        %.2f ppm/C, from the sweep at the same ten temperatures %.2f ppm/C, from the %d of\
        %d points of the sweep on the branch %.2f ppm/C." $middle \
        [dict get $dctemp first] [dict get $dctemp last] [dict get $dctemp first] \
        [expr {[dict get $dctemp op worst] * 1e3}] [dict get $dctemp op where] \
        [expr {$match * 1e3}] [expr {[dict get $dctemp worst] * 1e3}] [dict get $dctemp where] \
        [dict get $dctemp at] \
        [expr {$off eq {} ? "none" : "[llength $off] ([join [lmap t $off {format "%s C" $t}] {, }])"}] \
        [dict get $dctemp tc_transient] [dict get $dctemp tc_points] \
        $count [expr {$count + [llength $off]}] [dict get $dctemp tc_whole]] ""
    return [join $lines \n]\n
}
