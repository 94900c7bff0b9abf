namespace eval ::pirefsizer::study {
    variable candidates {common_gate raised_npn raised_base raised_fast}
    variable temperatures {-40 27 85}
    variable supplies {1.8 3.3}
    variable seeds {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
                    21 22 23 24 25 26 27 28 29 30}
    variable shift 1e-3          ;# threshold shift of the offset weights, V
    variable least_margin 0.1    ;# across every current source, V
    variable offset_limit 20e-3  ;# |V(T) - V(E2)| of a running core, V
    variable avt {pfet 12e-3 nfet 8.2e-3}   ;# kit mismatch, V um
    variable device_keys {kind w l r units shift drain source}
    variable keys {title netlist params devices start mn6}
}

# LOCKED CORNERS
# The [[corner]] blocks of the locked limits file, read as plain key = value
# lines. Anything else inside a block stops the study.
proc ::pirefsizer::study::corners {path} {
    set text [::pirefsizer::contents $path "limits file"]
    set found {}
    set inside 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            set inside [regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]
            if {$inside} {
                lappend found [dict create line $number]
            }
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*("([^"]*)"|[-+0-9.eE]+)$} $line -> key value text]} {
            error "limits file $path line $number: cannot read \"$line\""
        }
        if {[string index $value 0] eq "\""} {
            set value $text
        }
        set block [lindex $found end]
        dict set block $key $value
        lset found end $block
    }
    if {[llength $found] == 0} {
        error "limits file $path: no \[\[corner\]\] block"
    }
    set corners [dict create]
    foreach values $found {
        foreach key {name process vdd temp} {
            if {![dict exists $values $key]} {
                error "limits file $path: the corner at line [dict get $values line] has no $key"
            }
        }
        set corner [dict merge {res nom cap nom} $values]
        foreach key {res cap} {
            if {[dict get $corner $key] ni {nom high low}} {
                error "limits file $path: corner [dict get $corner name] has $key\
                    \"[dict get $corner $key]\""
            }
        }
        foreach key {vdd temp} {
            if {[::pirefsizer::measure::number [dict get $corner $key]] eq ""} {
                error "limits file $path: corner [dict get $corner name] has $key\
                    \"[dict get $corner $key]\", not a number"
            }
        }
        if {[dict exists $corners [dict get $corner name]]} {
            error "limits file $path: corner [dict get $corner name] is named twice"
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "limits file $path: corner [dict get $corner name] has process\
                \"[dict get $corner process]\""
        }
        dict set corners [dict get $corner name] [dict remove $corner line]
    }
    return $corners
}

# MODELS
# The kit section written out, with the passive corner swapped in the way
# signoff does it, because the kit pairs its resistor corners with typical
# transistors only.
proc ::pirefsizer::study::models {library process res cap mismatch} {
    set text [::pirefsizer::contents $library "kit library"]
    set section [expr {$mismatch ? "${process}_mm" : $process}]
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s+(\S+)\s*$} $line -> name]} {
            set inside [expr {$name eq $section}]
            set seen($name) 1
        } elseif {[regexp {^\.endl} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {![info exists seen($section)]} {
        error "kit library $library: no section $section"
    }
    set folder [file dirname $library]
    set lines {}
    foreach line $body {
        set line [string trim $line]
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend lines ".include [file join $folder $file]"
        } elseif {[string match .lib* $line]} {
            error "kit library $library: section $section calls another section"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {($res eq "nom") != ($cap eq "nom")} {
        error "kit library $library: the kit has no passive corner res $res with cap $cap"
    }
    if {$res ne "nom"} {
        if {[string first res_nom $text] < 0} {
            error "kit library $library: section $section names no passive corner"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap \
            res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    return $text
}

# CANDIDATES
proc ::pirefsizer::study::candidate {path} {
    set text [::pirefsizer::contents $path "candidate"]
    if {[catch {dict size $text}]} {
        error "candidate $path: not a list of keys and values"
    }
    variable keys
    variable device_keys
    foreach key $keys {
        if {![dict exists $text $key]} {
            error "candidate $path: no $key"
        }
    }
    foreach key [dict keys $text] {
        if {$key ni $keys} {
            error "candidate $path: unknown key $key"
        }
    }
    dict for {name value} [dict get $text params] {
        if {[::pirefsizer::measure::number $value] eq ""} {
            error "candidate $path: parameter $name is \"$value\", not a number"
        }
    }
    dict for {name device} [dict get $text devices] {
        if {[catch {dict size $device}]} {
            error "candidate $path: device $name is not a list of keys and values"
        }
        foreach key [dict keys $device] {
            if {$key ni $device_keys} {
                error "candidate $path: device $name has unknown key $key"
            }
        }
        if {![dict exists $device kind]
                || [dict get $device kind] ni {pfet nfet npn pnp res}} {
            error "candidate $path: device $name has no kind pfet, nfet, npn, pnp or res"
        }
        set units [expr {[dict exists $device units] ? [dict get $device units] : ""}]
        if {![string is integer -strict $units] || $units < 1} {
            error "candidate $path: device $name has units \"$units\""
        }
        if {[dict get $device kind] in {pfet nfet}} {
            foreach key {w l shift} {
                if {![dict exists $device $key]} {
                    error "candidate $path: device $name has no $key"
                }
            }
        }
        if {[dict get $device kind] eq "res"} {
            foreach key {w r} {
                if {![dict exists $device $key]} {
                    error "candidate $path: device $name has no $key"
                }
            }
        }
        if {[dict exists $device drain] != [dict exists $device source]} {
            error "candidate $path: device $name needs both drain and source, or neither"
        }
    }
    set mn6 [dict get $text mn6]
    if {[llength $mn6] > 0} {
        foreach key {instance drain source} {
            if {[catch {dict get $mn6 $key}]} {
                error "candidate $path: mn6 has no $key"
            }
        }
    }
    dict set text path [file normalize $path]
    dict set text name [file rootname [file tail $path]]
    return $text
}

# A size is a number, a parameter name or an expression of parameter names.
proc ::pirefsizer::study::value {candidate text} {
    set expression $text
    dict for {name number} [dict get $candidate params] {
        set expression [regsub -all "\\m$name\\M" $expression \
            [::pirefsizer::measure::number $number]]
    }
    # whole numbers as doubles, so 2/3 divides as in ngspice and 010 is ten
    set expression [regsub -all {(^|[^0-9.eE])0*([0-9]+)(?=[^0-9.eE]|$)} $expression {\1\2.0}]
    if {![regexp {^[-+*/(). 0-9eE]+$} $expression]
            || [catch {expr $expression} value]} {
        error "candidate [dict get $candidate name]: cannot read the size \"$text\""
    }
    return $value
}

proc ::pirefsizer::study::shifts {candidate} {
    set names {}
    dict for {name device} [dict get $candidate devices] {
        if {[dict exists $device shift]} {
            lappend names [dict get $device shift]
        }
    }
    return [lsort -unique $names]
}

# Current sources and cascodes whose headroom is tabulated.
proc ::pirefsizer::study::sources {candidate} {
    set sources [dict create]
    dict for {name device} [dict get $candidate devices] {
        if {[dict exists $device drain]} {
            dict set sources $name [list [dict get $device drain] [dict get $device source]]
        }
    }
    return $sources
}

# MN6 replaced by a short, on a copy of the netlist. The instance must be
# there exactly once, so a renamed device cannot leave the fault unplanted.
proc ::pirefsizer::study::short_mn6 {candidate text} {
    set mn6 [dict get $candidate mn6]
    set instance [dict get $mn6 instance]
    set lines {}
    set found 0
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex [regexp -inline {\S+} $line] 0] $instance]} {
            incr found
            set line "vmn6_short [dict get $mn6 drain] [dict get $mn6 source] 0"
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "candidate [dict get $candidate name]: $instance appears $found times in the netlist"
    }
    return [join $lines \n]
}

# DECKS
# Every point is the end of a transient from a 10 us supply ramp, held at one
# temperature and supply. Operating points and DC sweeps were tried first and
# failed at random points: the kit's res_xhigh_po is a behavioural resistor
# whose voltage coefficient turns negative at kilovolts, and Newton steps from
# the loop's nodes reach such states and settle there. Transients reach them
# too, through a node between a source and its degeneration resistor during
# the ramp, so every node is read at every point. A run with a point that is
# not settled, not running or outside the supplies is retried with the next
# attempt, which ramps more slowly.
namespace eval ::pirefsizer::study {
    variable attempts {
        {options {.options reltol=1e-5 vntol=1e-8} ramp 100u stop 3m}
        {options {.options reltol=1e-5 vntol=1e-8} ramp 300u stop 5m}
        {options {.options reltol=1e-5 vntol=1e-8 method=gear} ramp 1m stop 5m}
    }
    variable rail 0.05           ;# every node within the supplies by this, V
    variable settle 20e-6        ;# Vref change over the last 100 us, V
}

# Parameters: the candidate's sizes, every threshold shift at zero except the
# one named, and the start-up stand-in on or off.
proc ::pirefsizer::study::netlist {candidate models netlist args} {
    variable shift
    set options [dict merge {seed "" shifted "" startup 1 scale 1.0 zero 0} $args]
    set dir [file dirname [dict get $candidate path]]
    set lines [list $models]
    if {[dict get $options seed] ne ""} {
        lappend lines ".option seed=[dict get $options seed]"
    }
    lappend lines @OPTIONS@ ".include [file join $dir devices.sp]" $netlist
    set params {}
    dict for {name value} [dict get $candidate params] {
        if {$name eq "p_r3"} {
            set value [expr {$value * [dict get $options scale]}]
        }
        lappend params "$name=$value"
    }
    foreach name [shifts $candidate] {
        lappend params "$name=[expr {$name eq [dict get $options shifted] ? $shift : 0}]"
    }
    lappend params "startup=[dict get $options startup]"
    foreach param $params {
        lappend lines ".param $param"
    }
    lappend lines "xcore VDD 0 VREF E3 core" "vdd VDD 0 pwl(0 0 @RAMP@ 1.8)"
    if {[dict get $options zero]} {
        lappend lines "iinject xcore.[dict get $candidate start] 0 pwl(0 0 1m 0 3m 40n 3.2m 0)"
    }
    return [join $lines \n]
}

proc ::pirefsizer::study::probe {name} {
    return [expr {$name in {VREF E3} ? "v([string tolower $name])" : "v(xcore.[string tolower $name])"}]
}

# Every node of the core's netlist, as written on its element lines: the
# fields after the name up to the first parameter, less the subcircuit name
# on x lines.
proc ::pirefsizer::study::netlist_nodes {text} {
    set nodes {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {$kind ni {x m r q v i b c}} {
            continue
        }
        set terminals {}
        foreach field [lrange $fields 1 end] {
            if {[string first = $field] >= 0 || [string index $field 0] eq "\{"} {
                break
            }
            lappend terminals $field
        }
        if {$kind eq "x"} {
            set terminals [lrange $terminals 0 end-1]
        } elseif {$kind in {b v i r c}} {
            set terminals [lrange $terminals 0 1]
        }
        foreach node $terminals {
            if {$node ni {VDD VSS VREF E3 0} && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    if {[llength $nodes] == 0} {
        error "the netlist has no internal nodes"
    }
    return $nodes
}

# Nodes read at every point: all of the core's, so that a node left at a
# spurious voltage is seen, and the output's.
proc ::pirefsizer::study::nodes {candidate} {
    set nodes [netlist_nodes [netlist_text $candidate]]
    foreach node {T E2 E1} {
        if {$node ni $nodes} {
            error "candidate [dict get $candidate name]: the netlist has no node $node"
        }
    }
    return [concat $nodes E3]
}

proc ::pirefsizer::study::points_control {points nodes} {
    set control {}
    set names {}
    set index 0
    foreach point $points {
        lassign $point temperature supply
        lappend control "option temp=$temperature" \
            "alter @vdd\[pwl\] = \[ 0 0 @RAMP@ $supply \]" "tran 2u @STOP@ 0 10u uic" \
            "meas tran p${index}_vref find v(vref) at=@STOP@" \
            "meas tran p${index}_late find v(vref) at=@LATE@" \
            "meas tran p${index}_idd find i(vdd) at=@STOP@"
        lappend names p${index}_vref p${index}_late p${index}_idd
        foreach node $nodes {
            set key p${index}_[string tolower $node]
            lappend control "meas tran $key find [probe $node] at=@STOP@"
            lappend names $key
        }
        incr index
    }
    return [list $control $names]
}

proc ::pirefsizer::study::range {from to step} {
    set values {}
    for {set index 0} {$from + $index * $step <= $to + 1e-9} {incr index} {
        lappend values [expr {round(($from + $index * $step) * 1000) / 1000.0}]
    }
    return $values
}

# Temperature sweeps at both supplies, in 5 C steps and at 27 C, where the
# trim is read.
proc ::pirefsizer::study::sweep_points {} {
    variable supplies
    set points {}
    foreach supply $supplies {
        foreach temperature [lsort -real [concat [range -40 85 5] 27.0]] {
            lappend points [list $temperature $supply]
        }
    }
    return $points
}

# Supply sweeps from 1.8 to 3.3 V in 0.1 V steps at each temperature.
proc ::pirefsizer::study::line_points {} {
    variable temperatures
    set points {}
    foreach temperature $temperatures {
        foreach supply [range 1.8 3.3 0.1] {
            lappend points [list $temperature $supply]
        }
    }
    return $points
}

# Without the stand-in: the attempt's supply ramp to 1.8 V from zero, held to 1 ms,
# integrated with gear because the trapezoidal rule rings in the held state,
# then a current drawn out of the start node rising from 0 to 40 nA over
# 2 ms and off again by 3.2 ms, so that the state reached is read without it
# at 4 ms. The current at which the core leaves the zero state is what a
# start-up circuit must exceed there.
proc ::pirefsizer::study::zero_control {} {
    variable temperatures
    set control [list "set wr_singlescale" "set wr_vecnames"]
    set index 0
    foreach temperature $temperatures {
        lappend control "option temp=$temperature" "option method=gear" "tran 2u 4m 0 20u uic" \
            "let idd = -i(vdd)" "linearize idd v(vref)" "wrdata zero_$index.txt idd v(vref)"
        incr index
    }
    return $control
}

proc ::pirefsizer::study::job {spec candidate name netlist control names {points {}} {nodes {}}} {
    set folder [::pirefsizer::run::folder $spec study_core/[dict get $candidate name]/$name]
    set deck [::pirefsizer::run::deck "core study, [dict get $candidate name], $name" \
        $netlist [join $control \n]]
    return [dict create folder $folder template $deck names $names points $points nodes $nodes]
}

proc ::pirefsizer::study::point_job {spec candidate name netlist points headroom} {
    set nodes [nodes $candidate]
    lassign [points_control $points $nodes] control names
    return [job $spec $candidate $name $netlist $control $names $points $nodes]
}

# RESULTS
# A point is taken only from a running, settled core: the offset across the
# loop's inputs must be small and Vref must not move over the last 100 us.
proc ::pirefsizer::study::point_values {key job values} {
    variable offset_limit
    variable settle
    set result {}
    set index 0
    foreach point [dict get $job points] {
        lassign $point temperature supply
        set row [dict create temp $temperature supply $supply \
            vref [dict get $values p${index}_vref] idd [expr {-[dict get $values p${index}_idd]}]]
        foreach node [dict get $job nodes] {
            dict set row $node [dict get $values p${index}_[string tolower $node]]
        }
        dict set row VREF [dict get $row vref]
        variable rail
        foreach node [concat [dict get $job nodes] VREF] {
            set value [dict get $row $node]
            if {$value < -$rail || $value > $supply + $rail} {
                error "$key: at $temperature C and $supply V, $node is at $value V, outside the supplies"
            }
        }
        set offset [expr {[dict get $row T] - [dict get $row E2]}]
        if {abs($offset) > $offset_limit} {
            error "$key: at $temperature C and $supply V, V(T) - V(E2) = $offset V, not a running core"
        }
        set drift [expr {[dict get $row vref] - [dict get $values p${index}_late]}]
        if {abs($drift) > $settle} {
            error "$key: at $temperature C and $supply V, Vref still moves $drift V in the last 100 us"
        }
        dict set row offset $offset
        dict set row ptat [expr {[dict get $row vref] - [dict get $row E3]}]
        lappend result $row
        incr index
    }
    return $result
}

# A run passes when its log parses and every point holds a running core.
# Failed runs go again with the next attempt.
proc ::pirefsizer::study::validate {key job status} {
    set folder [dict get $job folder]
    set values [::pirefsizer::run::parse_log [file join $folder run.log] \
        [dict get $job names] $status]
    set points [point_values $key $job $values]
    foreach path [lsort [glob -nocomplain -directory $folder zero_*.txt]] {
        ::pirefsizer::measure::read_table $path
    }
    return [dict create values $values points $points]
}

proc ::pirefsizer::study::execute {jobs} {
    variable attempts
    set pending $jobs
    set results [dict create]
    set tries [dict create]
    set attempt 0
    foreach settings $attempts {
        incr attempt
        set stop [dict get $settings stop]
        set late [format %gm [expr {[string trimright $stop m] - 0.1}]]
        set batch [dict create]
        dict for {key job} $pending {
            foreach path [glob -nocomplain -directory [dict get $job folder] zero_*.txt] {
                file delete $path
            }
            dict set job deck [string map [list @OPTIONS@ [dict get $settings options] \
                @STOP@ $stop @LATE@ $late @RAMP@ [dict get $settings ramp]] [dict get $job template]]
            dict set batch $key $job
        }
        catch {::pirefsizer::run::batch $batch} message
        set failed [dict create]
        dict for {key job} $batch {
            if {![dict exists $::pirefsizer::run::finished $key]} {
                error "study: $key did not run: $message"
            }
            set status [dict get $::pirefsizer::run::finished $key]
            if {[catch {validate $key $job $status} result]} {
                dict set failed $key $job
                dict set reasons $key $result
            } else {
                dict set results $key $result
                dict set tries $key $attempt
            }
        }
        set pending $failed
        if {[dict size $pending] == 0} {
            break
        }
    }
    if {[dict size $pending] > 0} {
        set key [lindex [dict keys $pending] 0]
        error "study: [dict size $pending] runs failed after $attempt attempts,\
            first $key: [dict get $reasons $key]"
    }
    return [list $results $tries]
}

proc ::pirefsizer::study::table {folder file} {
    return [::pirefsizer::measure::read_table [file join $folder $file]]
}

# A sweep over temperature at one supply, in rising order.
proc ::pirefsizer::study::temperature_sweep {points supply} {
    set rows [lsort -real -index 1 [lmap row $points {
        if {[dict get $row supply] != $supply} continue
        list $row [dict get $row temp]
    }]]
    if {[llength $rows] == 0} {
        error "no points at $supply V"
    }
    set result [dict create]
    foreach pair $rows {
        set row [lindex $pair 0]
        dict lappend result temp-sweep [dict get $row temp]
        dict lappend result v(vref) [dict get $row vref]
        dict lappend result v(e3) [dict get $row E3]
        dict lappend result ptat [dict get $row ptat]
        dict lappend result offset [dict get $row offset]
        dict lappend result idd [dict get $row idd]
    }
    set temps [dict get $result temp-sweep]
    if {[lindex $temps 0] != -40 || [lindex $temps end] != 85} {
        error "the sweep at $supply V covers [lindex $temps 0] to [lindex $temps end] C"
    }
    return $result
}

proc ::pirefsizer::study::at {sweep temperature key} {
    set index [lsearch -exact -real [dict get $sweep temp-sweep] $temperature]
    if {$index < 0} {
        error "no point at $temperature C"
    }
    return [lindex [dict get $sweep $key] $index]
}

# The trim is emulated. The code is read once at 1.8 V and 27 C as a factor
# on the PTAT part, and the same factor is kept at every temperature and at
# 3.3 V, as a part holds one code. The trim is continuous (no LSB).
proc ::pirefsizer::study::trimmed {target low high} {
    set alpha [::pirefsizer::measure::trim_factor $target \
        [at $low 27 v(vref)] [at $low 27 ptat]]
    set result [dict create alpha $alpha]
    foreach {tag sweep} [list 1p8 $low 3p3 $high] {
        set values [::pirefsizer::measure::trim_apply $alpha \
            [dict get $sweep v(vref)] [dict get $sweep ptat]]
        dict set result tc_$tag [::pirefsizer::measure::box_tc \
            [dict get $sweep temp-sweep] $values]
        dict set result curve_$tag $values
        dict set result vref_$tag [at [dict create temp-sweep \
            [dict get $sweep temp-sweep] v $values] 27 v]
    }
    dict set result untrimmed [at $low 27 v(vref)]
    return $result
}

# The TC that a shift adds: the box spread of the trimmed curve's change
# against the nominal curve, over the nominal Vref and 125 C. Unlike the box
# TC of the shifted curve it does not hold the nominal curvature, so terms
# from several devices add as a root sum of squares.
proc ::pirefsizer::study::tilt {target reference curve} {
    if {[llength $reference] != [llength $curve] || [llength $curve] < 2} {
        error "tilt: the curves have [llength $reference] and [llength $curve] points"
    }
    set change [lmap nominal $reference shifted $curve {expr {$shifted - $nominal}}]
    set span [expr {[tcl::mathfunc::max {*}$change] - [tcl::mathfunc::min {*}$change]}]
    return [expr {$span / ($target * 125.0) * 1e6}]
}

proc ::pirefsizer::study::sigma {candidate device} {
    variable avt
    set kind [dict get $device kind]
    set area [expr {[value $candidate [dict get $device w]] \
        * [value $candidate [dict get $device l]] * [dict get $device units]}]
    return [expr {[dict get $avt $kind] / sqrt($area)}]
}

# FIGURES
proc ::pirefsizer::study::voltage_at {row node} {
    switch -- $node {
        VDD { return [dict get $row supply] }
        VSS { return 0.0 }
        default { return [dict get $row $node] }
    }
}

# Headroom at 1.8 V and line regulation at each temperature of a corner.
proc ::pirefsizer::study::corner_figures {candidate points} {
    variable temperatures
    variable least_margin
    set result [dict create]
    foreach temperature $temperatures {
        set rows [lmap row $points {
            if {[dict get $row temp] != $temperature} continue
            set row
        }]
        if {[llength $rows] == 0} {
            error "no points at $temperature C"
        }
        set rows [lsort -real -command {apply {{a b} {
            expr {[dict get $a supply] < [dict get $b supply] ? -1 : [dict get $a supply] > [dict get $b supply]}
        }}} $rows]
        set low [lindex $rows 0]
        set high [lindex $rows end]
        if {[dict get $low supply] != 1.8 || [dict get $high supply] != 3.3} {
            error "the supply sweep at $temperature C covers [dict get $low supply] to [dict get $high supply] V"
        }
        set margins [dict create]
        dict for {name pair} [sources $candidate] {
            lassign $pair drain source
            dict set margins $name [expr {abs([voltage_at $low $drain] - [voltage_at $low $source])}]
        }
        lassign [::pirefsizer::measure::worst $margins min] least value
        dict set result $temperature [dict create \
            margins $margins least $least value $value pass [expr {$value >= $least_margin}] \
            line_reg [::pirefsizer::measure::line_reg \
                [lmap row $rows {dict get $row supply}] [lmap row $rows {dict get $row vref}]] \
            idd_1p8 [dict get $low idd] idd_3p3 [dict get $high idd] \
            offset [dict get $low offset] vref [dict get $low vref] \
            i2 [expr {([dict get $low T] - [dict get $low E1]) / [value $candidate p_r1]}]]
    }
    return $result
}

# The current drawn from the start node in the zero-state run.
proc ::pirefsizer::study::drawn {time} {
    if {$time <= 3e-3} {
        return [expr {max(0.0, 40e-9 * ($time - 1e-3) / 2e-3)}]
    }
    return [expr {max(0.0, 40e-9 * (3.2e-3 - $time) / 0.2e-3)}]
}

# The core is taken as started once its supply current, less the current
# drawn from the start node, passes half of its running value at that corner
# and temperature. A start that ends with Vref more than 2 % from its running
# value is a partial start, a state of its own.
proc ::pirefsizer::study::zero {folder running {levels {}}} {
    variable temperatures
    set rows [dict create]
    set index 0
    foreach temperature $temperatures {
        set sweep [table $folder zero_$index.txt]
        set times [::pirefsizer::measure::column $sweep time]
        set idd [::pirefsizer::measure::column $sweep idd]
        set half [expr {0.5 * [dict get $running $temperature]}]
        set held ""
        set late {}
        set started ""
        foreach time $times current $idd {
            set drawn [drawn $time]
            if {$time >= 0.9e-3 && $time <= 1e-3} {
                lappend late $current
            }
            if {$held eq "" && $time >= 1e-3} {
                set held [::pirefsizer::measure::mean $late]
            }
            if {$started eq "" && $current - $drawn > $half} {
                set started [list $time $drawn]
            }
        }
        if {$held eq ""} {
            error "$folder zero_$index: the transient ends before 1 ms"
        }
        if {$started eq "" && [lindex $times end] < 2.99e-3} {
            error "$folder zero_$index: the transient ends at [lindex $times end] s, before 3 ms"
        }
        if {$started ne "" && [dict exists $levels $temperature]} {
            if {[lindex $times end] < 3.9e-3} {
                error "$folder zero_$index: the transient ends at [lindex $times end] s,\
                    before the drawn current has been off for 0.7 ms"
            }
            set final [lindex [::pirefsizer::measure::column $sweep v(vref)] end]
            set level [dict get $levels $temperature]
            if {abs($final - $level) > 0.02 * $level} {
                set started ""
                set partial $final
            }
        }
        if {[info exists partial]} {
            set row [dict create state partial idd $held inject ">40e-9" vref $partial]
            unset partial
        } elseif {$started eq ""} {
            set row [dict create state held idd $held inject ">40e-9"]
        } elseif {[lindex $started 0] < 1e-3} {
            set row [dict create state "starts unaided" idd $held inject 0]
        } else {
            set row [dict create state held idd $held inject [lindex $started 1]]
        }
        dict set rows $temperature $row
        incr index
    }
    return $rows
}

# AREA
# Footprints of the kit's Magic generators without guard rings: MOS as
# (W + width)(L + length), resistor bars at the generator's array pitch, and
# the bipolar cells at their array step. Rings, wells and wiring are the
# overhead factor.
namespace eval ::pirefsizer::study {
    variable footprint {
        pnp   {cell 41.5}
        npn   {cell 49.4}
        pfet  {width 1.01 length 1.25}
        nfet  {width 0.92 length 0.95}
        res   {0.35 {pitch 0.83 ends 4.38} 0.69 {pitch 1.17 ends 4.38} 1.41 {pitch 1.89 ends 4.38}}
    }
    variable overhead 1.25
}

proc ::pirefsizer::study::area {candidate} {
    variable footprint
    variable overhead
    set total 0.0
    set groups [dict create pnp 0.0 npn 0.0 pfet 0.0 nfet 0.0 res 0.0]
    dict for {name device} [dict get $candidate devices] {
        set kind [dict get $device kind]
        set units [dict get $device units]
        switch -- $kind {
            pnp - npn {
                set area [expr {$units * [dict get $footprint $kind cell]}]
            }
            pfet - nfet {
                set area [expr {$units * ([value $candidate [dict get $device w]] \
                    + [dict get $footprint $kind width]) * ([value $candidate \
                    [dict get $device l]] + [dict get $footprint $kind length])}]
            }
            res {
                set width [dict get $device w]
                if {![dict exists $footprint res $width]} {
                    error "candidate [dict get $candidate name]: no footprint for a resistor $width um wide"
                }
                set length [expr {[value $candidate [dict get $device r]] \
                    * ($width - 0.056 - 0.0672 * max(0.69 - $width, 0)) / 2000.0}]
                set area [expr {$units * [dict get $footprint res $width pitch] \
                    * ($length + [dict get $footprint res $width ends])}]
            }
        }
        dict set groups $kind [expr {[dict get $groups $kind] + $area}]
        set total [expr {$total + $area}]
    }
    dict set groups devices $total
    dict set groups total [expr {$total * $overhead}]
    return $groups
}

# RUNS
proc ::pirefsizer::study::netlist_text {candidate} {
    return [::pirefsizer::contents [file join [file dirname [dict get $candidate path]] \
        [dict get $candidate netlist]] "netlist of [dict get $candidate name]"]
}

proc ::pirefsizer::study::stage_one {spec candidates library} {
    set jobs [dict create]
    dict for {name candidate} $candidates {
        set models [models $library tt nom nom 0]
        dict set jobs $name/first [point_job $spec $candidate first \
            [netlist $candidate $models [netlist_text $candidate]] [sweep_points] 0]
    }
    return [list $jobs {*}[execute $jobs]]
}

proc ::pirefsizer::study::stage_two {spec candidates library corners scales} {
    variable seeds
    set jobs [dict create]
    dict for {name candidate} $candidates {
        set text [netlist_text $candidate]
        set scale [dict get $scales $name]
        set typical [models $library tt nom nom 0]
        dict set jobs $name/nominal [point_job $spec $candidate nominal \
            [netlist $candidate $typical $text scale $scale] [sweep_points] 0]
        dict for {corner values} $corners {
            set models [models $library [dict get $values process] \
                [dict get $values res] [dict get $values cap] 0]
            dict set jobs $name/corner_$corner [point_job $spec $candidate corner_$corner \
                [netlist $candidate $models $text scale $scale] [line_points] 1]
            dict set jobs $name/zero_$corner [job $spec $candidate zero_$corner \
                [netlist $candidate $models $text scale $scale startup 0 zero 1] \
                [zero_control] {}]
            if {[llength [dict get $candidate mn6]] > 0} {
                dict set jobs $name/mn6_$corner [point_job $spec $candidate mn6_$corner \
                    [netlist $candidate $models [short_mn6 $candidate $text] scale $scale] \
                    [line_points] 1]
            }
        }
        set mismatch [models $library tt nom nom 1]
        foreach seed $seeds {
            dict set jobs $name/mc_$seed [point_job $spec $candidate mc_$seed \
                [netlist $candidate $mismatch $text scale $scale seed $seed] [sweep_points] 0]
        }
        foreach shifted [shifts $candidate] {
            dict set jobs $name/$shifted [point_job $spec $candidate $shifted \
                [netlist $candidate $typical $text scale $scale shifted $shifted] \
                [sweep_points] 0]
        }
    }
    return [list $jobs {*}[execute $jobs]]
}

proc ::pirefsizer::study::folder {jobs key} {
    return [dict get $jobs $key folder]
}

proc ::pirefsizer::study::sweeps {results key} {
    variable supplies
    set points [dict get $results $key points]
    return [lmap supply $supplies {temperature_sweep $points $supply}]
}

# ANALYSIS
proc ::pirefsizer::study::analyse {candidate jobs results corners scale} {
    variable seeds
    variable shift
    variable temperatures
    set name [dict get $candidate name]
    set result [dict create scale $scale area [area $candidate]]

    lassign [sweeps $results $name/nominal] low high
    set target [at $low 27 v(vref)]
    set reference [dict get $low v(vref)]
    dict set result nominal [dict create target $target \
        ptat [at $low 27 ptat] offset [at $low 27 offset] idd [at $low 27 idd] \
        tc_1p8 [::pirefsizer::measure::box_tc [dict get $low temp-sweep] [dict get $low v(vref)]] \
        tc_3p3 [::pirefsizer::measure::box_tc [dict get $high temp-sweep] [dict get $high v(vref)]]]

    dict for {corner data} $corners {
        set figures [corner_figures $candidate [dict get $results $name/corner_$corner points]]
        set running [dict create]
        set levels [dict create]
        foreach temperature $temperatures {
            dict set running $temperature [dict get $figures $temperature idd_1p8]
            dict set levels $temperature [dict get $figures $temperature vref]
        }
        dict set result corners $corner [dict create figures $figures \
            zero [zero [folder $jobs $name/zero_$corner] $running $levels]]
        if {[dict exists $results $name/mn6_$corner]} {
            dict set result corners $corner mn6 [corner_figures $candidate \
                [dict get $results $name/mn6_$corner points]]
        }
    }

    foreach seed $seeds {
        lassign [sweeps $results $name/mc_$seed] low high
        dict set result mc $seed [trimmed $target $low $high]
    }

    dict for {device data} [dict get $candidate devices] {
        if {![dict exists $data shift]} {
            continue
        }
        lassign [sweeps $results $name/[dict get $data shift]] low high
        set trim [trimmed $target $low $high]
        set sigma [sigma $candidate $data]
        set weight [::pirefsizer::measure::weight $target [at $low 27 v(vref)] $shift]
        set change [tilt $target $reference [dict get $trim curve_1p8]]
        dict set result weights $device [dict create vref $weight \
            tc [dict get $trim tc_1p8] change $change sigma $sigma \
            vref_sigma [expr {abs($weight) * $sigma}] \
            tc_sigma [expr {$change * $sigma / $shift}]]
    }
    return $result
}

# MAIN
proc ::pirefsizer::study::main {spec what {chosen {}}} {
    variable candidates
    if {$what ne "core"} {
        error "study: no study \"$what\"; the study is core"
    }
    foreach name $chosen {
        if {$name ni $candidates} {
            error "study: no candidate \"$name\"; the candidates are [join $candidates {, }]"
        }
    }
    set names [expr {[llength $chosen] > 0 ? $chosen : $candidates}]
    set library [::pirefsizer::spec::library [dict get $spec kit]]
    set limits [file join [pwd] signoff [dict get $spec block].limits.toml]
    set corners [corners $limits]
    set found [dict create]
    foreach name $names {
        dict set found $name [candidate [file join $::pirefsizer::root study core $name.tcl]]
    }

    lassign [stage_one $spec $found $library] jobs values tries
    set scales [dict create]
    dict for {name candidate} $found {
        lassign [sweeps $values $name/first] low high
        lassign [::pirefsizer::measure::best_scale [dict get $low temp-sweep] \
            [dict get $low v(vref)] [dict get $low ptat]] scale
        dict set scales $name $scale
    }

    lassign [stage_two $spec $found $library $corners $scales] jobs values tries
    set results [dict create]
    dict for {name candidate} $found {
        dict set results $name [analyse $candidate $jobs $values $corners [dict get $scales $name]]
        set retried {}
        dict for {key attempt} $tries {
            if {[string match $name/* $key] && $attempt > 1} {
                lappend retried "[lindex [split $key /] end] (attempt $attempt)"
            }
        }
        dict set results $name runs [dict create count [llength [dict keys $jobs $name/*]] retried $retried]
    }
    set dir [file join [::pirefsizer::builddir $spec] study_core]
    file mkdir $dir
    set channel [open [file join $dir results.tcl] w]
    puts $channel $results
    close $channel
    set channel [open [file join $dir report.md] w]
    puts $channel [report $found $results $corners]
    close $channel
    puts "study core: [dict size $jobs] runs, report in [file join $dir report.md]"
    return $results
}

# REPORT
proc ::pirefsizer::study::row {cells} {
    return "| [join $cells { | }] |"
}

proc ::pirefsizer::study::rule {count} {
    return [row [lrepeat $count ---]]
}

proc ::pirefsizer::study::report {candidates results corners} {
    variable temperatures
    variable seeds
    variable least_margin
    set lines [list "# Core study figures" "" \
        "Generated by `pirefsizer study core` (`make study-core`); do not edit. Mismatch seeds [lindex $seeds 0] to [lindex $seeds end] on tt_mm, one ngspice run per seed with `.option seed=N`." "" "Every point is the end of a transient at one temperature and supply. The trim is emulated: a factor on the PTAT part (Vref minus the emitter of Q3) is read at 27 C and 1.8 V and kept for every temperature and for 3.3 V, with no LSB. Line regulation is untrimmed, with R3 at the scale below. The start-up circuit is an ideal stand-in, named in each netlist."]
    dict for {name candidate} $candidates {
        set result [dict get $results $name]
        set nominal [dict get $result nominal]
        lappend lines "" "## [dict get $candidate title] ($name)" ""
        lappend lines [row {figure value}] [rule 2] \
            [row [list "R3 scale for the least box TC at tt, 1.8 V" [format %.4f [dict get $result scale]]]] \
            [row [list "Vref at tt, 27 C, 1.8 V (trim target)" [format "%.5f V" [dict get $nominal target]]]] \
            [row [list "V(T) - V(E2) at tt, 27 C" [format "%.3f mV" [expr {[dict get $nominal offset] * 1e3}]]]] \
            [row [list "box TC at tt, 1.8 V / 3.3 V" [format "%.1f / %.1f ppm/C" [dict get $nominal tc_1p8] [dict get $nominal tc_3p3]]]] \
            [row [list "supply current at tt, 27 C, 1.8 V" [format "%.1f nA" [expr {[dict get $nominal idd] * 1e9}]]]] \
            [row [list "area estimate, devices and with 25 % for wiring and rings" [format "%.0f / %.0f um2" [dict get $result area devices] [dict get $result area total]]]] \
            [row [list "runs, and those that needed a second or third attempt" "[dict get $result runs count]; [expr {[llength [dict get $result runs retried]] ? [join [dict get $result runs retried] {, }] : {none}}]"]]

        # headroom
        set names [dict keys [sources $candidate]]
        lappend lines "" "### Headroom at 1.8 V (V across each current source; least below $least_margin V marked *)" ""
        lappend lines [row [concat corner temp $names least]] [rule [expr {[llength $names] + 3}]]
        dict for {corner data} [dict get $result corners] {
            foreach temperature $temperatures {
                set entry [dict get $data figures $temperature]
                set cells [list $corner $temperature]
                foreach source $names {
                    lappend cells [format %.3f [dict get $entry margins $source]]
                }
                lappend cells "[dict get $entry least] [format %.3f [dict get $entry value]][expr {[dict get $entry pass] ? {} : { *}}]"
                lappend lines [row $cells]
            }
        }

        # operating points
        lappend lines "" "### Operating point at 1.8 V" ""
        lappend lines [row {corner temp "V(T) - V(E2) (mV)" "I2 (nA)" "Vref (V)" "Idd (nA)"}] [rule 6]
        dict for {corner data} [dict get $result corners] {
            foreach temperature $temperatures {
                set entry [dict get $data figures $temperature]
                lappend lines [row [list $corner $temperature \
                    [format %.3f [expr {[dict get $entry offset] * 1e3}]] \
                    [format %.2f [expr {[dict get $entry i2] * 1e9}]] \
                    [format %.5f [dict get $entry vref]] \
                    [format %.1f [expr {[dict get $entry idd_1p8] * 1e9}]]]]
            }
        }

        # line regulation and current
        lappend lines "" "### Line regulation 1.8 to 3.3 V (%/V, untrimmed) and supply current at 3.3 V" ""
        lappend lines [row [concat corner [lmap t $temperatures {set t "$t C"}] [list "Idd 3.3 V, 27 C (nA)"]]] [rule [expr {[llength $temperatures] + 2}]]
        dict for {corner data} [dict get $result corners] {
            set cells [list $corner]
            foreach temperature $temperatures {
                lappend cells [format %.3f [dict get $data figures $temperature line_reg]]
            }
            lappend cells [format %.1f [expr {[dict get $data figures 27 idd_3p3] * 1e9}]]
            lappend lines [row $cells]
        }
        if {[llength [dict get $candidate mn6]] > 0} {
            lappend lines "" "### Line regulation with MN6 shorted (%/V)" ""
            lappend lines [row [concat corner [lmap t $temperatures {set t "$t C"}]]] [rule [expr {[llength $temperatures] + 1}]]
            dict for {corner data} [dict get $result corners] {
                set cells [list $corner]
                foreach temperature $temperatures {
                    lappend cells [format %.3f [dict get $data mn6 $temperature line_reg]]
                }
                lappend lines [row $cells]
            }
        }

        # mismatch
        set low {}
        set high {}
        set untrimmed {}
        lappend lines "" "### TC after the 27 C, 1.8 V trim, 30 tt_mm samples" ""
        lappend lines [row {seed "untrimmed Vref (V)" "trim factor" "TC 1.8 V (ppm/C)" "TC 3.3 V (ppm/C)"}] [rule 5]
        foreach seed $seeds {
            set sample [dict get $result mc $seed]
            lappend low [dict get $sample tc_1p8]
            lappend high [dict get $sample tc_3p3]
            lappend untrimmed [dict get $sample untrimmed]
            lappend lines [row [list $seed [format %.5f [dict get $sample untrimmed]] \
                [format %.4f [dict get $sample alpha]] [format %.1f [dict get $sample tc_1p8]] \
                [format %.1f [dict get $sample tc_3p3]]]]
        }
        set over 0
        foreach value [concat $low $high] {
            if {$value > 50} {
                incr over
            }
        }
        set spread [::pirefsizer::measure::stats $untrimmed]
        lappend lines "" [row {figure value}] [rule 2] \
            [row [list "worst TC at 1.8 V / 3.3 V" [format "%.1f / %.1f ppm/C" [tcl::mathfunc::max {*}$low] [tcl::mathfunc::max {*}$high]]]] \
            [row [list "mean TC at 1.8 V / 3.3 V" [format "%.1f / %.1f ppm/C" [dict get [::pirefsizer::measure::stats $low] mean] [dict get [::pirefsizer::measure::stats $high] mean]]]] \
            [row [list "sample and supply pairs above 50 ppm/C" "$over of [expr {2 * [llength $seeds]}]"]] \
            [row [list "untrimmed Vref at 27 C, sigma/mean" [format "%.5f" [expr {[dict get $spread sigma] / [dict get $spread mean]}]]]]

        # offset budget
        lappend lines "" "### Offset weights: +1 mV threshold shift on each MOS device, tt, 1.8 V" ""
        lappend lines [row {device "units x W/L" "sigma Vth (mV)" "dVref/dVth" "TC after trim, 1 mV shift (ppm/C)" "TC added per mV (ppm/C)" "Vref sigma (mV)" "TC sigma (ppm/C)"}] [rule 8]
        set vref_terms {}
        set tc_terms {}
        dict for {device data} [dict get $result weights] {
            set drawn [dict get $candidate devices $device]
            lappend vref_terms [dict get $data vref_sigma]
            lappend tc_terms [dict get $data tc_sigma]
            lappend lines [row [list $device \
                "[dict get $drawn units] x [value $candidate [dict get $drawn w]]/[value $candidate [dict get $drawn l]]" \
                [format %.3f [expr {[dict get $data sigma] * 1e3}]] [format %.3f [dict get $data vref]] \
                [format %.1f [dict get $data tc]] [format %.1f [dict get $data change]] \
                [format %.3f [expr {[dict get $data vref_sigma] * 1e3}]] \
                [format %.1f [dict get $data tc_sigma]]]]
        }
        lappend lines [row [list "root sum of squares" "" "" "" "" "" \
            [format %.3f [expr {[::pirefsizer::measure::rss $vref_terms] * 1e3}]] \
            [format %.1f [::pirefsizer::measure::rss $tc_terms]]]]

        # zero state
        lappend lines "" "### Zero-current state without start-up (supply ramp to 1.8 V, held, then 0 to 40 nA drawn from [dict get $candidate start] from 1 to 3 ms, off by 3.2 ms, state read at 4 ms)" ""
        lappend lines [row [concat corner [lmap t $temperatures {set t "$t C"}]]] [rule [expr {[llength $temperatures] + 1}]]
        dict for {corner data} [dict get $result corners] {
            set cells [list $corner]
            foreach temperature $temperatures {
                set entry [dict get $data zero $temperature]
                if {[dict get $entry state] eq "partial"} {
                    set text [format "held at %.1f pA, partial start to Vref %.3f V at 40 nA" [expr {[dict get $entry idd] * 1e12}] [dict get $entry vref]]
                } elseif {[dict get $entry state] eq "held"} {
                    set inject [dict get $entry inject]
                    set text [expr {[string match >* $inject] ? "held past 40 nA" : [format "held at %.1f pA, leaves at %.1f nA" [expr {[dict get $entry idd] * 1e12}] [expr {$inject * 1e9}]]}]
                } else {
                    set text "starts unaided"
                }
                lappend cells $text
            }
            lappend lines [row $cells]
        }

        # area
        lappend lines "" "### Area estimate (um2)" ""
        lappend lines [row {group area}] [rule 2]
        foreach group {pnp npn pfet nfet res devices total} {
            lappend lines [row [list $group [format %.0f [dict get $result area $group]]]]
        }
    }
    return [join $lines \n]
}
