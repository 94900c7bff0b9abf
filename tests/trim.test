package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set cases [file join [file dirname [file normalize [info script]]] cases trim]
set example [string trim [::pirefsizer::contents [file join $cases example.params] parameters]]

proc scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base pirefsizer-[pid]-$name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc trim_check_error {parameters} {
    if {[catch {::pirefsizer::trim::check $parameters} message]} {
        return $message
    }
    return accepted
}

# The example with one entry of one switch changed.
proc switch_set {bit key value} {
    set switches [dict get $::example switches]
    set switch [lindex $switches $bit]
    dict set switch $key $value
    lset switches $bit $switch
    return [dict replace $::example switches $switches]
}

proc trim_netlist_error {name {parameters {}}} {
    if {$parameters eq {}} {
        set parameters $::example
    }
    if {[catch {::pirefsizer::trim::check_netlist [file join $::cases $name] $parameters} message]} {
        return $message
    }
    return accepted
}

proc two_bits {} {
    return {name trim bits 2 switches {{w 5 l 0.5 fingers 1} {w 12 l 0.5 fingers 3}}}
}

# PARAMETERS
test trim-1.1 {the example passes} -body {
    trim_check_error $example
} -result accepted

test trim-1.2 {the limits themselves pass} -body {
    set results {}
    foreach {key value} {l 0.5 l 20 fingers 1 fingers 8 w 0.84 w 80} {
        lappend results [trim_check_error [switch_set 1 $key $value]]
    }
    lappend results [trim_check_error {name trim bits 1 switches {{w 40 l 0.5 fingers 1}}}]
    set switches [lrepeat 8 {w 10 l 0.5 fingers 2}]
    lappend results [trim_check_error [list name trim bits 8 switches $switches]]
} -result {accepted accepted accepted accepted accepted accepted accepted accepted}

foreach {number key} {1 name 2 bits 3 switches} {
    test trim-1.3.$number "a missing '$key' fails" -body {
        trim_check_error [dict remove $example $key]
    } -result "parameter '$key' is missing"
}

test trim-1.4 {bits 0 fails} -body {
    trim_check_error [dict replace $example bits 0]
} -result {bits must be an integer from 1 to 8, not '0'}

test trim-1.5 {bits 9 fails} -body {
    trim_check_error [dict replace $example bits 9 switches [lrepeat 9 {w 10 l 0.5 fingers 2}]]
} -result {bits must be an integer from 1 to 8, not '9'}

test trim-1.6 {a switch list shorter than bits fails} -body {
    trim_check_error [dict replace $example switches [lrange [dict get $example switches] 0 3]]
} -result {switches has 4 entries, not one for each of 5 bits}

test trim-1.7 {a switch list longer than bits fails} -body {
    trim_check_error [dict replace $example bits 4]
} -result {switches has 5 entries, not one for each of 4 bits}

test trim-1.8 {a width that is not a number fails} -body {
    list [trim_check_error [switch_set 2 w ten]] [trim_check_error [switch_set 2 w NaN]]
} -result {{switch 2: w must be a width in um, not 'ten'} {switch 2: w must be a width in um, not 'NaN'}}

test trim-1.9 {L below 0.5 um fails} -body {
    trim_check_error [switch_set 3 l 0.495]
} -result {switch 3: l must be from 0.5 to 20 um, not '0.495'}

test trim-1.10 {L above 20 um fails} -body {
    trim_check_error [switch_set 3 l 20.005]
} -result {switch 3: l must be from 0.5 to 20 um, not '20.005'}

test trim-1.11 {fingers 0 and 9 fail} -body {
    list [trim_check_error [switch_set 0 fingers 0]] [trim_check_error [switch_set 0 fingers 9]]
} -result {{switch 0: fingers must be an integer from 1 to 8, not '0'} {switch 0: fingers must be an integer from 1 to 8, not '9'}}

test trim-1.12 {a finger just under 0.42 um fails} -body {
    trim_check_error [switch_set 4 w 0.835]
} -result {switch 4: w 0.835 um in 2 fingers gives 0.4175 um fingers, not 0.42 to 40 um}

test trim-1.13 {a finger just over 40 um fails} -body {
    trim_check_error [switch_set 4 w 80.01]
} -result {switch 4: w 80.01 um in 2 fingers gives 40.005 um fingers, not 0.42 to 40 um}

test trim-1.14 {fingers off the 5 nm grid fail} -body {
    trim_check_error [switch_set 1 w 10.005]
} -match glob -result {switch 1: w 10.005 um in 2 fingers gives 5.0025 um fingers, off the 0.005 um grid}

test trim-1.15 {a switch without its L fails} -body {
    set switches [dict get $example switches]
    lset switches 2 {w 10 fingers 2}
    trim_check_error [dict replace $example switches $switches]
} -result {switch 2: 'l' is missing}

test trim-1.16 {garbled parameters fail} -body {
    set switches [dict get $example switches]
    lset switches 1 {w 10 l}
    list [trim_check_error {name trim bits}] [trim_check_error [dict replace $example switches $switches]] \
        [trim_check_error [dict replace $example name Trim]]
} -result {{parameters are not a list of keys and values} {switch 1: 'w 10 l' is not a list of keys and values} {name 'Trim' is not a cell name of lower case letters, digits and underscores}}

test trim-1.17 {parameters that disagree with the spec's trim bits fail} -body {
    ::pirefsizer::trim::agree {trim_bits 6} $example
} -returnCodes error -result {trim parameters have 5 bits, the spec 6}

# TILE SIZES
test trim-2.1 {the tallest device sets the tile height, in either order} -body {
    list [::pirefsizer::trim::generator trim::tallest {{0 0 2 6} {10 0 13 9.5}}] \
        [::pirefsizer::trim::generator trim::tallest {{0 0 3 9.5} {10 0 12 6}}]
} -result {9.5 9.5}

test trim-2.2 {the narrowest finger sets the drain height, in either order} -body {
    set narrow {w 5 l 0.5 fingers 8}
    set wide {w 40 l 0.5 fingers 1}
    list [::pirefsizer::trim::generator trim::narrowest [list switches [list $narrow $wide]]] \
        [::pirefsizer::trim::generator trim::narrowest [list switches [list $wide $narrow]]]
} -result {0.625 0.625}

test trim-2.3 {the ports run E3, the nodes, the trim bits, VDD and VSS} -body {
    ::pirefsizer::trim::ports 5
} -result {E3 N1 N2 N3 N4 N5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS}

# NETLIST CHECK
test trim-3.1 {a good netlist passes} -body {
    trim_netlist_error good.spice
} -result accepted

test trim-3.2 {a switch with its body on VSS fails} -body {
    trim_netlist_error body_on_vss.spice
} -match glob -result {*: XM2 has its body on VSS, not on its source N2}

test trim-3.3 {a missing switch fails} -body {
    trim_netlist_error missing_switch.spice
} -match glob -result {*: no switch on TRIM3}

test trim-3.4 {a switch with drain and source swapped fails} -body {
    trim_netlist_error swapped.spice
} -match glob -result {*: XM1 has drain N1 and source N2, not N2 and N1}

test trim-3.5 {a wrong W fails} -body {
    trim_netlist_error wrong_w.spice
} -match glob -result {*: XM4 has W=10.5, not 10}

test trim-3.6 {a wrong L fails} -body {
    trim_netlist_error wrong_l.spice
} -match glob -result {*: XM0 has L=1, not 0.5}

test trim-3.7 {the good netlist against other sizes fails} -body {
    trim_netlist_error good.spice [switch_set 3 fingers 4]
} -match glob -result {*: XM3 has nf=2, not 4}

test trim-3.8 {two switches on one bit fail} -body {
    trim_netlist_error two_on_one_bit.spice
} -match glob -result {*: XM3 and XM2 both switch TRIM2}

test trim-3.9 {a missing symbol fails} -body {
    trim_netlist_error missing_symbol.spice
} -match glob -result {*: the symbol of M3 is missing}

test trim-3.10 {ports in another order fail} -body {
    trim_netlist_error port_order.spice
} -match glob -result {*: no subcircuit trim with ports E3 N1 N2 N3 N4 N5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS}

test trim-3.11 {a device that is no switch fails} -body {
    trim_netlist_error other_device.spice
} -match glob -result {*: cannot read the line 'R1 N5 VSS 1k'}

test trim-3.12 {a garbled line fails} -body {
    trim_netlist_error garbled.spice
} -match glob -result {*: cannot read the line 'XM2 N3 \{TRIM2 *}

test trim-3.13 {a width that is not a number fails} -body {
    trim_netlist_error text_width.spice
} -match glob -result {*: XM1 has W 'ten', not a number}

test trim-3.14 {a multiplied switch fails} -body {
    trim_netlist_error multiplied.spice
} -match glob -result {*: XM2 has m=2, not 1}

test trim-3.15 {a gate on VDD fails} -body {
    trim_netlist_error gate_on_vdd.spice
} -match glob -result {*: XM0 has its gate on VDD, no trim bit}

test trim-3.16 {a missing netlist fails} -body {
    trim_netlist_error no_such.spice
} -match glob -result {netlist *no_such.spice: cannot read the file}

test trim-3.17 {an empty netlist fails} -body {
    set path [makeFile "" empty.spice]
    ::pirefsizer::trim::check_netlist $path $example
} -cleanup {
    removeFile empty.spice
} -returnCodes error -match glob -result {*: no subcircuit trim with ports *}

test trim-3.18 {the good netlist against more bits fails} -body {
    trim_netlist_error good.spice [dict replace $example bits 6 \
        switches [lrepeat 6 {w 10 l 0.5 fingers 2}]]
} -match glob -result {*: no subcircuit trim with ports E3 N1 N2 N3 N4 N5 N6 *}

# SCHEMATIC AND LAYOUT
# Builds both views of two unequal switches in a folder of their own. A
# missing xschem or magic fails here.
test trim-4.1 {the schematic and the layout of two bits are built} -setup {
    set here [pwd]
    set folder [scratch trim_two]
    cd $folder
} -body {
    set spec {block vref kit sky130A trim_bits 2}
    set netlist [::pirefsizer::trim::schematic $spec [two_bits]]
    set gds [::pirefsizer::trim::layout $spec [two_bits]]
    set lines [split [contents $netlist] \n]
    set mag [contents [file join $folder build vref trim.mag]]
    set ports {}
    foreach {line name index} [regexp -all -inline -line {flabel metal\d \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\nport (\d+) } $mag] {
        lappend ports $index $name
    }
    list [lindex $lines 0] [lsearch -inline $lines .subckt*] \
        [regexp -all -line {^XM\d } [contents $netlist]] \
        [expr {[file size $gds] > 0}] [regexp -all -line {^use } $mag] \
        [llength [regexp -all -inline -line {^rect} [lindex [regexp -inline {<< dnwell >>\n(.*?)<<} $mag] 1]]] \
        $ports
} -cleanup {
    cd $here
    file delete -force $folder
} -result {{* Generated by pirefsizer from trim.sch} {.subckt trim E3 N1 N2 TRIM0 TRIM1 VDD VSS} 2 1 0 2 {1 E3 2 N1 3 N2 4 TRIM0 5 TRIM1 6 VDD 7 VSS}}

test trim-4.2 {schematics built in two folders are equal} -setup {
    set here [pwd]
    set first [scratch trim_first]
    set second [scratch trim_second]
} -body {
    set spec {block vref kit sky130A trim_bits 5}
    foreach folder [list $first $second] {
        cd $folder
        ::pirefsizer::trim::schematic $spec $example
        cd $here
    }
    set equal {}
    foreach path {build/vref/trim.sch build/vref/trim.spice} {
        lappend equal [expr {[contents [file join $first $path]] eq [contents [file join $second $path]]}]
    }
    set text [contents [file join $first build vref trim.sch]]
    list {*}$equal [regexp {\nT \{Generated by pirefsizer[^\n]*\}} $text] \
        [regexp -all {devices/iopin.sym} $text] [regexp -all {sky130_fd_pr/nfet_g5v0d10v5.sym} $text]
} -cleanup {
    cd $here
    file delete -force $first $second
} -result {1 1 1 13 5}

test trim-4.3 {a bad switch stops the layout before magic runs} -setup {
    set here [pwd]
    set folder [scratch trim_bad]
    cd $folder
} -body {
    ::pirefsizer::trim::layout {block vref kit sky130A trim_bits 5} [switch_set 2 l 0.3]
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -result {switch 2: l must be from 0.5 to 20 um, not '0.3'}

test trim-4.4 {a magic run that fails is an error with its reason} -setup {
    set here [pwd]
    set folder [scratch trim_magic]
    cd $folder
} -body {
    ::pirefsizer::trim::layout {block vref kit sky130A trim_bits 2} [dict replace [two_bits] tap_width wide]
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic failed on trim (*), see *trim.magic.log}

test trim-4.5 {a magic that writes no GDS is an error} -setup {
    set here [pwd]
    set folder [scratch trim_silent]
    set bin [file join $folder bin]
    file mkdir $bin
    set channel [open [file join $bin magic] w]
    puts $channel "#!/bin/sh\nexit 0"
    close $channel
    file attributes [file join $bin magic] -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
    cd $folder
} -body {
    ::pirefsizer::trim::layout {block vref kit sky130A trim_bits 2} [two_bits]
} -cleanup {
    set ::env(PATH) $path
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic wrote no .gds for trim, see *trim.magic.log}

cleanupTests
