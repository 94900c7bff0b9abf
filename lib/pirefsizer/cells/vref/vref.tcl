namespace eval ::pirefsizer::vref {
    variable symbols {
        pfet sky130_fd_pr/pfet_g5v0d10v5.sym
        nfet sky130_fd_pr/nfet_g5v0d10v5.sym
        npn  sky130_fd_pr/npn_05v5.sym
        pnp  sky130_fd_pr/pnp_05v5.sym
        res  sky130_fd_pr/res_xhigh_po.sym
        cap  sky130_fd_pr/cap_mim_m3_1.sym
    }
    variable models {
        pfet pfet_g5v0d10v5
        nfet nfet_g5v0d10v5
        npn  npn_05v5_W1p00L1p00
        pnp  pnp_05v5_W3p40L3p40
        res  res_xhigh_po
        cap  cap_mim_m3_1
    }
    variable spacing 160
    variable columns 16
}

# DEVICES
# A device is a dict: name, kind, pins (pin name to net) and params.
proc ::pirefsizer::vref::mos {name kind drain gate source body size} {
    return [dict create name $name kind $kind \
        pins [dict create D $drain G $gate S $source B $body] \
        params [list W [dict get $size w] L [dict get $size l] nf 1]]
}

# A group of equal units, named NAME_1 to NAME_n.
proc ::pirefsizer::vref::units {name kind drain gate source body size} {
    set devices {}
    for {set index 1} {$index <= [dict get $size units]} {incr index} {
        lappend devices [mos ${name}_$index $kind $drain $gate $source $body $size]
    }
    return $devices
}

# A resistor of equal pieces in series from TOP to BOTTOM.
proc ::pirefsizer::vref::resistor {name top bottom resistor width} {
    set count [dict get $resistor pieces]
    set devices {}
    set upper $top
    for {set index 1} {$index <= $count} {incr index} {
        set lower [expr {$index == $count ? $bottom : "${name}_$index"}]
        lappend devices [dict create name ${name}_$index kind res \
            pins [dict create P $upper M $lower B VSS] \
            params [list W $width L [dict get $resistor length]]]
        set upper $lower
    }
    return $devices
}

proc ::pirefsizer::vref::bipolar {name kind pins} {
    return [dict create name $name kind $kind pins $pins params {}]
}

# The raised-base core of the core study with the sized devices. The
# bases of Q1 and Q2 sit on VB inside pnp_array; R1 and R3 with the trim
# segments are in r_array, the switches in trim.
proc ::pirefsizer::vref::core {sizing} {
    set core [dict get $sizing core]
    set devices [dict get $core devices]
    set resistors [dict get $core resistors]
    set width [dict get $core width]
    set list {}

    # legs into E2, T and VREF
    foreach {leg drain source} {MP2 E2 S2 MP1 T S1 MP3 VREF S3} {
        lappend list {*}[units $leg pfet $drain PG $source VDD [dict get $devices $leg]]
    }
    foreach {name source} {RS2 S2 RS1 S1 RS3 S3} {
        lappend list {*}[resistor $name VDD $source [dict get $resistors $name] $width]
    }

    # The sink reference MPB has a source resistor of its own: on the source
    # it shared with the tail and VB units, its threshold mismatch was the
    # largest constant term after the trim.
    lappend list {*}[units MPB pfet NB PG SPB VDD [dict get $devices MPB]]
    lappend list {*}[resistor RSPB VDD SPB [dict get $resistors RSPB] $width]

    # tail and VB units on one source
    foreach {unit drain} {MPT NT MPV VB} {
        lappend list {*}[units $unit pfet $drain PG SB VDD [dict get $devices $unit]]
    }
    lappend list {*}[resistor RSB VDD SB [dict get $resistors RSB] $width]

    # sink and its reference
    lappend list {*}[units MNS nfet E1 NB SN VSS [dict get $devices MNS]]
    lappend list {*}[units MNR nfet NB NB SR VSS [dict get $devices MNR]]
    lappend list {*}[resistor RSN SN VSS [dict get $resistors RSN] $width]
    lappend list {*}[resistor RSR SR VSS [dict get $resistors RSR] $width]

    # base node of Q1 and Q2
    lappend list {*}[resistor RB VB VSS [dict get $resistors RB] $width]

    # tail
    lappend list {*}[units MND nfet NT NT VSS VSS [dict get $devices MND]]
    lappend list {*}[units MNT nfet TL NT VSS VSS [dict get $devices MNT]]

    # NPN pair and its degenerated load, diode on the T side
    lappend list [bipolar QA npn [dict create c PG b E2 e TL s VSS]]
    lappend list [bipolar QB npn [dict create c CB b T e TL s VSS]]
    lappend list {*}[units MLA pfet PG CB SLA VDD [dict get $devices MLA]]
    lappend list {*}[units MLB pfet CB CB SLB VDD [dict get $devices MLB]]
    lappend list {*}[resistor RLA VDD SLA [dict get $resistors RLA] $width]
    lappend list {*}[resistor RLB VDD SLB [dict get $resistors RLB] $width]

    # Q3
    lappend list [bipolar Q3 pnp [dict create collector VSS base VSS emitter E3]]

    # start-up: MCX couples X to the supply ramp, MS1 and RSU pull PG, MS4
    # holds the tail, MNX on the tail diode's gate lets X go
    lappend list {*}[units MCX pfet X VDD X X [dict get $devices MCX]]
    lappend list {*}[units MNX nfet X NT VSS VSS [dict get $devices MNX]]
    lappend list {*}[units MS1 nfet PG X SU VSS [dict get $devices MS1]]
    lappend list {*}[units MS4 nfet TL X VSS VSS [dict get $devices MS4]]
    lappend list {*}[resistor RSU SU VSS [dict get $resistors RSU] $width]

    # output filter
    set filter [dict get $core filter]
    lappend list [dict create name CF kind cap pins {c0 VREF c1 VSS} \
        params [list W [dict get $filter w] L [dict get $filter l] MF 1]]
    return $list
}

# The cells, as instances of their own symbols.
proc ::pirefsizer::vref::cells {sizing} {
    set bits [dict get $sizing trim bits]
    set segments {}
    for {set bit $bits} {$bit >= 1} {incr bit -1} {
        lappend segments N$bit N$bit
    }
    set gates {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend gates TRIM$bit TRIM$bit
    }
    return [list \
        [dict create name xpnp cell pnp_array pins {E1 E1 E2 E2 VB VB VSS VSS}] \
        [dict create name xres cell r_array \
            pins [concat {T T E1 E1 VREF VREF} $segments {E3 E3 VSS VSS}]] \
        [dict create name xtrim cell trim \
            pins [concat {E3 E3} [lreverse_pairs $segments] $gates {VDD VDD VSS VSS}]]]
}

proc ::pirefsizer::vref::lreverse_pairs {pairs} {
    set reversed {}
    foreach {key value} $pairs {
        set reversed [linsert $reversed 0 $key $value]
    }
    return $reversed
}

proc ::pirefsizer::vref::ports {sizing} {
    set ports {VDD VSS VREF}
    for {set bit 0} {$bit < [dict get $sizing trim bits]} {incr bit} {
        lappend ports TRIM$bit
    }
    return $ports
}

# SYMBOLS
# Pin centres of a symbol, from its pin boxes (layer 5).
proc ::pirefsizer::vref::pins {path} {
    set pins [dict create]
    foreach line [split [::pirefsizer::contents $path symbol] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}} $line -> x1 y1 x2 y2 attributes]
                && [regexp {(?:^|\s)name=(\S+)} $attributes -> name]} {
            dict set pins $name [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    if {[dict size $pins] == 0} {
        error "symbol $path: no pins"
    }
    return $pins
}

proc ::pirefsizer::vref::kit_symbol {kit kind} {
    variable symbols
    return [file join $::env(PDK_ROOT) $kit libs.tech xschem [dict get $symbols $kind]]
}

# A subcircuit symbol with its pins down the left side, in port order.
proc ::pirefsizer::vref::symbol {name ports} {
    set height [expr {20 * [llength $ports] + 20}]
    set lines [list "v {xschem version=3.4.5 file_version=1.2\n}" "G {}"]
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines "V {}" "S {}" "E {}"
    lappend lines "L 4 -40 0 40 0 {}" "L 4 -40 $height 40 $height {}" \
        "L 4 -40 0 -40 $height {}" "L 4 40 0 40 $height {}"
    set y 20
    foreach port $ports {
        lappend lines "B 5 -42.5 [expr {$y - 2.5}] -37.5 [expr {$y + 2.5}] {name=$port dir=inout}"
        lappend lines "T {$port} -35 [expr {$y - 6}] 0 0 0.15 0.15 {}"
        incr y 20
    }
    lappend lines "T {Generated by pirefsizer. Do not edit.} -40 -30 0 0 0.15 0.15 {}"
    lappend lines "T {@symname} -35 [expr {$height + 5}] 0 0 0.2 0.2 {}"
    return [join $lines \n]\n
}

# SCHEMATIC
proc ::pirefsizer::vref::label {x y net} {
    variable labels
    incr labels
    return "C {devices/lab_pin.sym} $x $y 0 0 {name=l$labels sig_type=std_logic lab=$net}"
}

proc ::pirefsizer::vref::placed {symbol name x y attributes pins nets} {
    set lines [list "C {$symbol} $x $y 0 0 {name=$name\n$attributes}"]
    dict for {pin net} $nets {
        if {![dict exists $pins $pin]} {
            error "vref: $name has no pin $pin on $symbol"
        }
        lassign [dict get $pins $pin] dx dy
        lappend lines [label [expr {$x + $dx}] [expr {$y + $dy}] $net]
    }
    return $lines
}

proc ::pirefsizer::vref::text {spec sizing folder} {
    variable models
    variable spacing
    variable columns
    variable labels 0
    set kit [dict get $spec kit]

    set lines [list "v {xschem version=3.4.5 file_version=1.2\n}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines "T {Generated by pirefsizer from the sizing of the raised-base core. Do not edit.} -160 -240 0 0 0.4 0.4 {}"
    set index 0
    foreach port [ports $sizing] {
        incr index
        lappend lines "C {devices/iopin.sym} -160 [expr {-200 + 20 * $index}] 0 0 {name=p$index lab=$port}"
    }

    # cells
    set x 0
    foreach cell [cells $sizing] {
        set symbol [dict get $cell cell].sym
        set pins [pins [file join $folder $symbol]]
        lappend lines {*}[placed $symbol [dict get $cell name] $x -600 "" $pins [dict get $cell pins]]
        incr x 400
    }

    # devices in rows
    set count 0
    set kinds [dict create]
    foreach device [core $sizing] {
        set kind [dict get $device kind]
        if {![dict exists $kinds $kind]} {
            dict set kinds $kind [pins [kit_symbol $kit $kind]]
        }
        set x [expr {($count % $columns) * $spacing}]
        set y [expr {($count / $columns) * $spacing}]
        set attributes [list model=[dict get $models $kind] spiceprefix=X]
        foreach {key value} [dict get $device params] {
            lappend attributes $key=$value
        }
        switch -- $kind {
            npn - pnp { lappend attributes m=1 }
            cap       {}
            default   { lappend attributes mult=1 }
        }
        set symbol [::pirefsizer::vref::symbol_path $kind]
        lappend lines {*}[placed $symbol [dict get $device name] $x $y [join $attributes \n] \
            [dict get $kinds $kind] [dict get $device pins]]
        incr count
    }
    return [join $lines \n]\n
}

proc ::pirefsizer::vref::symbol_path {kind} {
    variable symbols
    return [dict get $symbols $kind]
}

proc ::pirefsizer::vref::schematic {spec sizing} {
    set folder [::pirefsizer::builddir $spec]
    foreach {cell netlist} {pnp_array pnp_array.spice r_array r_array.spice trim trim.spice} {
        set path [file join $folder $netlist]
        if {![file exists $path]} {
            error "vref: no $path, the cells are written first"
        }
        set channel [open [file join $folder $cell.sym] w]
        puts -nonewline $channel [symbol $cell [::pirefsizer::bench::ports $path $cell]]
        close $channel
    }
    set path [file join $folder vref.sch]
    set channel [open $path w]
    puts -nonewline $channel [text $spec $sizing $folder]
    close $channel

    # xschem finds the cells' symbols from the working folder
    set here [pwd]
    cd $folder
    try {
        set netlist [::pirefsizer::schematic::netlist $path [dict get $spec kit]]
    } finally {
        cd $here
    }
    check_netlist $netlist $sizing
    return $netlist
}

# NETLIST CHECK
# xschem exits without an error when a symbol is missing, so every device
# of the sizing is counted in the top subcircuit.
proc ::pirefsizer::vref::check_netlist {netlist sizing} {
    set text [::pirefsizer::contents $netlist netlist]
    if {[regexp -line {^\*\s+(\S+) - .* IS MISSING} $text -> name]} {
        error "netlist $netlist: the symbol of $name is missing"
    }
    set instances [::pirefsizer::check::instances $netlist vref]
    set names [lmap instance $instances {lindex $instance 0}]
    set expected [dict create]
    foreach device [core $sizing] {
        dict set expected X[dict get $device name] 1
    }
    foreach cell [cells $sizing] {
        dict set expected [dict get $cell name] 1
    }
    foreach name [dict keys $expected] {
        if {$name ni $names} {
            error "netlist $netlist: no instance $name in vref"
        }
    }
    foreach name $names {
        if {![dict exists $expected $name]} {
            error "netlist $netlist: instance $name in vref is not in the sizing"
        }
    }
    return [llength $names]
}
