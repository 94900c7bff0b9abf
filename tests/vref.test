package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set vref_cases [file join [file dirname [file normalize [info script]]] cases vref]

proc vref_sizing {} {
    set resistor {pieces 2 length 50.0 ohms 7e5}
    set core [dict create width 0.35 \
        devices {MP2 {w 40 l 5 units 4} MP1 {w 40 l 5 units 4} MP3 {w 40 l 5 units 6}
            MPB {w 40 l 5 units 1} MPT {w 40 l 5 units 2} MPV {w 40 l 5 units 1}
            MNS {w 3 l 8 units 17} MNR {w 3 l 8 units 16} MND {w 3 l 16 units 4}
            MNT {w 3 l 16 units 4} MLA {w 60 l 15 units 1} MLB {w 60 l 15 units 1}
            MCX {w 20 l 10 units 1} MNX {w 3 l 16 units 1} MS1 {w 1 l 1 units 1}
            MS4 {w 0.42 l 20 units 1}} \
        resistors [dict create RS2 $resistor RS1 $resistor RS3 $resistor RSPB $resistor RSB $resistor \
            RSR $resistor RSN $resistor RLA $resistor RLB $resistor RB {pieces 1 length 80.0 ohms 6e5} \
            RSU $resistor] \
        filter {w 22 l 22}]
    return [dict create core $core trim {bits 2}]
}

# DEVICES AND CELLS
test vref-1.4 {Q3 is the only device at the top, from E3 to VSS} -body {
    lmap device [::pirefsizer::vref::devices [vref_sizing]] {
        list [dict get $device name] [dict get $device kind] [dict get $device pins]
    }
} -result {{Q3 pnp {collector VSS base VSS emitter E3}}}

test vref-1.5 {the trim cell's segment pins run from E3 up, the array's from the top down} -body {
    lmap cell [::pirefsizer::vref::cells [vref_sizing]] {list [dict get $cell name] [dict keys [dict get $cell pins]]}
} -result {{xpnp {E1 E2 VB VSS}} {xres {T E1 VREF N2 N1 E3 VSS}} {xtrim {E3 N1 N2 TRIM0 TRIM1 VDD VSS}} {xcore {VDD VSS PG TL NT E1 E2 VB T VREF}} {xstartup {VDD VSS PG TL NT}} {xfilter {VREF VSS}}}

test vref-1.7 {the core, start-up and filter meet on the nets of vref} -body {
    set nets [dict create]
    foreach cell [::pirefsizer::vref::cells [vref_sizing]] {
        dict for {pin net} [dict get $cell pins] {
            dict lappend nets $net [dict get $cell name]
        }
    }
    list [dict get $nets PG] [dict get $nets TL] [dict get $nets NT] [dict get $nets VREF]
} -result {{xcore xstartup} {xcore xstartup} {xcore xstartup} {xres xcore xfilter}}

test vref-1.8 {the block's ports follow the trim bits} -body {
    ::pirefsizer::vref::ports [vref_sizing]
} -result {VDD VSS VREF TRIM0 TRIM1}

# SYMBOLS
test vref-2.1 {pin centres from the pin boxes only} -body {
    ::pirefsizer::vref::pins [file join $vref_cases two_pins.sym]
} -result {A {-20.0 0.0} Y {20.0 30.0}}

test vref-2.2 {a symbol with no pin fails} -body {
    ::pirefsizer::vref::pins [file join $vref_cases no_pins.sym]
} -returnCodes error -match glob -result {symbol *no_pins.sym: no pins}

test vref-2.3 {a missing symbol fails} -body {
    ::pirefsizer::vref::pins [file join $vref_cases absent.sym]
} -returnCodes error -match glob -result {symbol *absent.sym: cannot read the file}

test vref-2.4 {a written symbol reads back with its pins in port order down the left side} -setup {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pirefsizer-[pid]-cell.sym]
} -body {
    set channel [open $path w]
    puts -nonewline $channel [::pirefsizer::vref::symbol cell {E1 E2 VB VSS}]
    close $channel
    ::pirefsizer::vref::pins $path
} -cleanup {
    file delete $path
} -result {E1 {-40.0 20.0} E2 {-40.0 40.0} VB {-40.0 60.0} VSS {-40.0 80.0}}

test vref-2.5 {a pin the symbol lacks stops the placement} -body {
    ::pirefsizer::vref::placed two_pins.sym x1 0 0 "" {A {-20.0 0.0}} {A IN B OUT}
} -returnCodes error -result {vref: x1 has no pin B on two_pins.sym}

# NETLIST CHECK
proc vref_netlist {name lines} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] pirefsizer-[pid]-$name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc vref_lines {sizing} {
    set lines [list "* netlist case" ".subckt vref VDD VSS VREF TRIM0 TRIM1"]
    foreach device [::pirefsizer::vref::devices $sizing] {
        lappend lines "X[dict get $device name] [join [dict values [dict get $device pins]]] model"
    }
    foreach cell [::pirefsizer::vref::cells $sizing] {
        lappend lines "[dict get $cell name] [join [dict values [dict get $cell pins]]] [dict get $cell cell]"
    }
    lappend lines ".ends"
    return $lines
}

# Q3 and six cells
test vref-3.1 {a netlist with every device of the sizing passes} -body {
    set path [vref_netlist good [vref_lines [vref_sizing]]]
    set count [::pirefsizer::vref::check_netlist $path [vref_sizing]]
    file delete $path
    set count
} -result 7

test vref-3.2 {a missing cell fails} -body {
    set lines [lsearch -all -inline -not -glob [vref_lines [vref_sizing]] {xstartup *}]
    set path [vref_netlist missing $lines]
    catch {::pirefsizer::vref::check_netlist $path [vref_sizing]} message
    file delete $path
    set message
} -match glob -result {netlist *missing.spice: no instance xstartup in vref}

test vref-3.3 {a device of a cell left at the top fails} -body {
    set lines [linsert [vref_lines [vref_sizing]] 3 "XMNR_18 NB NB SR VSS model"]
    set path [vref_netlist extra $lines]
    catch {::pirefsizer::vref::check_netlist $path [vref_sizing]} message
    file delete $path
    set message
} -match glob -result {netlist *extra.spice: instance XMNR_18 in vref is not in the sizing}

test vref-3.4 {a missing symbol that xschem only comments on fails} -body {
    set lines [linsert [vref_lines [vref_sizing]] 2 "*  xtrim -  trim  IS MISSING !!!!"]
    set path [vref_netlist symbol $lines]
    catch {::pirefsizer::vref::check_netlist $path [vref_sizing]} message
    file delete $path
    set message
} -match glob -result {netlist *symbol.spice: the symbol of xtrim is missing}


# LAYOUT GENERATOR
set vref_generator [file join [file dirname [file dirname [file normalize [info script]]]] \
    lib pirefsizer cells vref magic.tcl]

proc vref_layout {args} {
    ::pirefsizer::cell::generator $::vref_generator {*}$args
}

proc vref_parameters {args} {
    return [dict merge {name vref folder /tmp bits 6 w 22 l 22} $args]
}

test vref-4.1 {the generator's parameters pass at their limits} -body {
    list [vref_layout vref::check [vref_parameters bits 1]] [vref_layout vref::check [vref_parameters bits 6]] \
        [vref_layout vref::check [vref_parameters w 2 l 30]]
} -result {{} {} {}}

test vref-4.2 {one bit past either end fails} -body {
    list [catch {vref_layout vref::check [vref_parameters bits 0]} message] $message \
        [catch {vref_layout vref::check [vref_parameters bits 7]} message] $message
} -result {1 {bits must be an integer from 1 to 6, not '0'} 1 {bits must be an integer from 1 to 6, not '7'}}

test vref-4.3 {a filter just outside the kit's 2 to 30 um fails} -body {
    list [catch {vref_layout vref::check [vref_parameters w 1.995]} message] $message \
        [catch {vref_layout vref::check [vref_parameters l 30.005]} message] $message
} -result {1 {w must be from 2 to 30 um, not '1.995'} 1 {l must be from 2 to 30 um, not '30.005'}}

test vref-4.4 {garbled parameters fail} -body {
    list [catch {vref_layout vref::check {name vref bits}} message] $message \
        [catch {vref_layout vref::check [vref_parameters pitch 0]} message] $message \
        [catch {vref_layout vref::check [vref_parameters colour red]} message] $message \
        [catch {vref_layout vref::check [dict remove [vref_parameters] folder]} message] $message \
        [catch {vref_layout vref::check [vref_parameters name Vref]} message] $message
} -result {1 {parameters are not a list of keys and values} 1 {pitch '0' is not a positive number} 1 {parameter 'colour' is unknown} 1 {parameter 'folder' is missing} 1 {name 'Vref' is not a cell name of lower case letters, digits and underscores}}

test vref-4.5 {the block's ports follow the trim bits, as the schematic's do} -body {
    list [vref_layout vref::ports 6] [::pirefsizer::vref::ports [dict create trim {bits 6}]]
} -result {{VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5} {VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5}}

# A cell of 10 x 4 um whose extent starts at -0.2: placed at 5 5, a pin at
# its left side lands on the left, mirrored on the right.
test vref-4.6 {a pin lands where the cell is placed, mirrored or not} -body {
    set info {box {-0.2 -0.2 9.8 3.8} pins {A {-0.2 1.0 0.3 1.4}}}
    lmap flip {0 1} {
        vref_layout vref::pin $info [vref_layout vref::place $info 5.0 5.0 $flip] A
    }
} -result {{5.0 6.2 5.5 6.6} {14.5 6.2 15.0 6.6}}

test vref-4.7 {a mirrored cell keeps its extent} -body {
    set info {box {-0.2 -0.2 9.8 3.8} pins {}}
    lmap flip {0 1} {
        vref_layout vref::extent [vref_layout vref::place $info 5.0 5.0 $flip]
    }
} -result {{5.0 5.0 15.0 9.0} {5.0 5.0 15.0 9.0}}

cleanupTests
