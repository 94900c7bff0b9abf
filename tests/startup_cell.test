package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set cases [file join [file dirname [file normalize [info script]]] cases startup]
set example [string trim [::pirefsizer::contents [file join $cases cell.params] parameters]]
set sizing [::pirefsizer::dict_file [file join $cases sizing.tcl] sizing]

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

proc startup_check_error {parameters} {
    if {[catch {::pirefsizer::startup::check $parameters} message]} {
        return $message
    }
    return accepted
}

# The example with one entry of one device changed.
proc device_set {device key value} {
    set devices [dict get $::example devices]
    dict set devices $device $key $value
    return [dict replace $::example devices $devices]
}

proc resistor_set {key value} {
    set resistor [dict get $::example resistor]
    dict set resistor $key $value
    return [dict replace $::example resistor $resistor]
}

proc sizing_error {sizing} {
    if {[catch {::pirefsizer::startup::parameters $sizing} message]} {
        return $message
    }
    return accepted
}

proc startup_netlist_error {name {parameters {}}} {
    if {$parameters eq {}} {
        set parameters $::example
    }
    if {[catch {::pirefsizer::startup::check_netlist [file join $::cases $name] $parameters} message]} {
        return $message
    }
    return accepted
}

# PARAMETERS
test startup_cell-1.1 {the example passes} -body {
    startup_check_error $example
} -result accepted

test startup_cell-1.2 {the limits themselves pass} -body {
    set results {}
    foreach {device key value} {MS4 w 0.42 MCX w 40 MS1 l 0.5 MNX l 20} {
        lappend results [startup_check_error [device_set $device $key $value]]
    }
    foreach {key value} {w 0.69 w 1.41 w 2.85 w 5.73 l 5 l 2000} {
        lappend results [startup_check_error [resistor_set $key $value]]
    }
    return $results
} -result {accepted accepted accepted accepted accepted accepted accepted accepted accepted accepted}

foreach {number key} {1 name 2 devices 3 resistor} {
    test startup_cell-1.3.$number "a missing '$key' fails" -body {
        startup_check_error [dict remove $example $key]
    } -result "parameter '$key' is missing"
}

test startup_cell-1.4 {an unknown parameter fails} -body {
    startup_check_error [dict replace $example ring 0.6]
} -result {parameter 'ring' is unknown}

test startup_cell-1.5 {a missing device and an unknown one fail} -body {
    set devices [dict get $example devices]
    list [startup_check_error [dict replace $example devices [dict remove $devices MCX]]] \
        [startup_check_error [dict replace $example devices [dict replace $devices MS5 {w 1 l 1}]]]
} -result {{devices: 'MCX' is missing} {devices: 'MS5' is not a start-up device}}

test startup_cell-1.6 {W just under 0.42 um and just over 40 um fails} -body {
    list [startup_check_error [device_set MS4 w 0.415]] [startup_check_error [device_set MCX w 40.005]]
} -result {{MS4: w must be from 0.42 to 40 um, not '0.415'} {MCX: w must be from 0.42 to 40 um, not '40.005'}}

test startup_cell-1.7 {L just under 0.5 um and just over 20 um fails} -body {
    list [startup_check_error [device_set MS1 l 0.495]] [startup_check_error [device_set MS4 l 20.005]]
} -result {{MS1: l must be from 0.5 to 20 um, not '0.495'} {MS4: l must be from 0.5 to 20 um, not '20.005'}}

test startup_cell-1.8 {sizes that are not numbers fail} -body {
    list [startup_check_error [device_set MNX w three]] [startup_check_error [device_set MNX l NaN]] \
        [startup_check_error [resistor_set l 0x100]]
} -result {{MNX: w must be from 0.42 to 40 um, not 'three'} {MNX: l must be from 0.5 to 20 um, not 'NaN'} {resistor: l must be from 5 to 2000 um, not '0x100'}}

test startup_cell-1.9 {sizes off the 5 nm grid fail} -body {
    list [startup_check_error [device_set MNX w 3.002]] [startup_check_error [resistor_set l 271.182]]
} -result {{MNX: w 3.002 um is off the 0.005 um grid} {resistor: l 271.182 um is off the 0.005 um grid}}

test startup_cell-1.10 {a resistor width that the kit does not draw fails} -body {
    list [startup_check_error [resistor_set w 0.5]] [startup_check_error [resistor_set w 0.351]]
} -result {{resistor: w must be one of 0.35, 0.69, 1.41, 2.85, 5.73 um, not '0.5'} {resistor: w must be one of 0.35, 0.69, 1.41, 2.85, 5.73 um, not '0.351'}}

test startup_cell-1.11 {a resistor just under 5 um and just over 2000 um fails} -body {
    list [startup_check_error [resistor_set l 4.995]] [startup_check_error [resistor_set l 2000.005]]
} -result {{resistor: l must be from 5 to 2000 um, not '4.995'} {resistor: l must be from 5 to 2000 um, not '2000.005'}}

test startup_cell-1.12 {garbled parameters fail} -body {
    set devices [dict get $example devices]
    list [startup_check_error {name startup devices}] \
        [startup_check_error [dict replace $example devices {MCX {w 20 l 10} MNX}]] \
        [startup_check_error [dict replace $example devices [dict replace $devices MS1 {w 1 l}]]] \
        [startup_check_error [dict replace $example resistor {w 0.35}]] \
        [startup_check_error [dict replace $example name Startup]]
} -result {{parameters are not a list of keys and values} {devices is not a list of names and sizes} {MS1: 'w 1 l' is not a list of keys and values} {resistor: 'l' is missing} {name 'Startup' is not a cell name of lower case letters, digits and underscores}}

test startup_cell-1.13 {a drawing rule that is not a positive number fails} -body {
    list [startup_check_error [dict replace $example ring_width 0]] \
        [startup_check_error [dict replace $example device_gap wide]]
} -result {{ring_width '0' is not a positive number} {device_gap 'wide' is not a positive number}}

# RESISTOR PIECES
test startup_cell-2.1 {the resistor is cut into equal pieces where it can be} -body {
    set lengths [::pirefsizer::startup::generator startup::pieces 271.18 21]
    list [llength $lengths] [lsort -unique $lengths]
} -result {13 20.860}

test startup_cell-2.2 {unequal pieces differ by one grid step and add up to the length} -body {
    set lengths [::pirefsizer::startup::generator startup::pieces 271.18 13.25]
    list [llength $lengths] [lsort -unique $lengths] [format %.3f [tcl::mathop::+ {*}$lengths]]
} -result {21 {12.910 12.915} 271.180}

test startup_cell-2.3 {a piece just fits, and one grid step less takes another} -body {
    list [::pirefsizer::startup::generator startup::pieces 10 5] \
        [::pirefsizer::startup::generator startup::pieces 10 4.995]
} -result {{5.000 5.000} {3.335 3.335 3.330}}

test startup_cell-2.4 {the pieces join top and bottom in turn, the last one to VSS} -body {
    list [::pirefsizer::startup::generator startup::links 1] \
        [::pirefsizer::startup::generator startup::links 3] \
        [::pirefsizer::startup::generator startup::links 4]
} -result {{{} top} {{{1 top} {2 bottom}} top} {{{1 top} {2 bottom} {3 top}} bottom}}

test startup_cell-2.5 {no room for a piece fails} -body {
    ::pirefsizer::startup::generator startup::pieces 10 0
} -returnCodes error -result {no room for a resistor piece: 0 um}

test startup_cell-2.6 {the ports run VDD, VSS, PG, TL and NT} -body {
    ::pirefsizer::startup::ports
} -result {VDD VSS PG TL NT}

# SIZING
test startup_cell-3.1 {the parameters come from the sizing's core} -body {
    ::pirefsizer::startup::parameters $sizing
} -result {name startup devices {MCX {w 20 l 10} MNX {w 3 l 16} MS1 {w 1 l 1} MS4 {w 0.42 l 20}} resistor {w 0.35 l 271.18}}

test startup_cell-3.2 {a sizing without a device, its resistor or the resistor width fails} -body {
    set devices [dict get $sizing core devices]
    list [sizing_error [dict replace $sizing core [dict replace [dict get $sizing core] \
            devices [dict remove $devices MNX]]]] \
        [sizing_error [dict replace $sizing core [dict replace [dict get $sizing core] resistors {}]]] \
        [sizing_error [dict replace $sizing core [dict remove [dict get $sizing core] width]]] \
        [sizing_error {}]
} -result {{sizing: no core devices MNX} {sizing: no core resistors RSU} {sizing: no core width} {sizing: no core devices MCX}}

test startup_cell-3.3 {a garbled device or resistor in the sizing fails} -body {
    set core [dict get $sizing core]
    list [sizing_error [list core [dict replace $core devices [dict replace [dict get $core devices] MS1 {w 1 l}]]]] \
        [sizing_error [list core [dict replace $core devices [dict replace [dict get $core devices] MS1 {w 1 units 1}]]]] \
        [sizing_error [list core [dict replace $core resistors {RSU {pieces 1}}]]]
} -result {{sizing: MS1 'w 1 l' is not a list of keys and values} {sizing: MS1 has no l} {sizing: RSU has no length}}

test startup_cell-3.4 {more than one unit or piece fails} -body {
    set core [dict get $sizing core]
    list [sizing_error [list core [dict replace $core devices [dict replace [dict get $core devices] MCX {w 20 l 10 units 2}]]]] \
        [sizing_error [list core [dict replace $core resistors {RSU {pieces 2 length 135.59}}]]]
} -result {{sizing: MCX has 2 units, the start-up cell draws one} {sizing: RSU has 2 pieces, the start-up cell draws one}}

test startup_cell-3.5 {a size in the sizing that the generator cannot draw fails} -body {
    set core [dict get $sizing core]
    sizing_error [list core [dict replace $core devices [dict replace [dict get $core devices] MS4 {w 0.4 l 20 units 1}]]]
} -result {MS4: w must be from 0.42 to 40 um, not '0.4'}

# NETLIST CHECK
test startup_cell-4.1 {a good netlist passes} -body {
    startup_netlist_error good.spice
} -result accepted

test startup_cell-4.2 {W and L within the tolerance pass, just past it fail} -body {
    list [startup_netlist_error w_within.spice] [startup_netlist_error w_past.spice] \
        [startup_netlist_error l_within.spice] [startup_netlist_error l_past.spice]
} -match glob -result {accepted {*: XMCX has W=20.00003, not 20} accepted {*: XRSU has L=271.1806, not 271.18}}

test startup_cell-4.3 {the good netlist against other sizes fails} -body {
    list [startup_netlist_error good.spice [device_set MS4 l 19.5]] \
        [startup_netlist_error good.spice [resistor_set w 0.69]]
} -match glob -result {{*: XMS4 has L=20, not 19.5} {*: XRSU has W=0.35, not 0.69}}

test startup_cell-4.4 {a missing device fails} -body {
    startup_netlist_error missing_device.spice
} -match glob -result {*: no XMS4}

test startup_cell-4.5 {MS1's source on VSS fails} -body {
    startup_netlist_error source_on_vss.spice
} -match glob -result {*: XMS1 is on PG X VSS VSS, not PG X SU VSS}

test startup_cell-4.6 {a PMOS for MS4 fails} -body {
    startup_netlist_error wrong_model.spice
} -match glob -result {*: XMS4 is a sky130_fd_pr__pfet_g5v0d10v5, not a sky130_fd_pr__nfet_g5v0d10v5}

test startup_cell-4.7 {a device that is not the start-up's and one that is there twice fail} -body {
    list [startup_netlist_error extra_device.spice] [startup_netlist_error twice.spice]
} -match glob -result {{*: XRSU2 is no device of the start-up} {*: XMNX is there twice}}

test startup_cell-4.8 {ports in another order fail} -body {
    startup_netlist_error port_order.spice
} -match glob -result {*: no subcircuit startup with ports VDD VSS PG TL NT}

test startup_cell-4.9 {a garbled line fails} -body {
    startup_netlist_error garbled.spice
} -match glob -result {*: cannot read the line 'XMS1 PG \{X SU VSS *}

test startup_cell-4.10 {a width that is not a number fails} -body {
    startup_netlist_error text_width.spice
} -match glob -result {*: XMNX has W 'three', not a number}

test startup_cell-4.11 {a multiplied device and a second finger fail} -body {
    list [startup_netlist_error multiplied.spice] [startup_netlist_error two_fingers.spice]
} -match glob -result {{*: XMS1 has m=2, not 1} {*: XMS1 has nf=2, not 1}}

test startup_cell-4.12 {a missing symbol fails} -body {
    startup_netlist_error missing_symbol.spice
} -match glob -result {*: the symbol of MS1 is missing}

test startup_cell-4.13 {a subcircuit without its end fails} -body {
    startup_netlist_error no_ends.spice
} -match glob -result {*: subcircuit startup has no .ends}

test startup_cell-4.14 {a missing netlist fails} -body {
    startup_netlist_error no_such.spice
} -match glob -result {netlist *no_such.spice: cannot read the file}

test startup_cell-4.15 {an empty netlist fails} -body {
    set path [makeFile "" empty.spice]
    ::pirefsizer::startup::check_netlist $path $example
} -cleanup {
    removeFile empty.spice
} -returnCodes error -match glob -result {*: no subcircuit startup with ports *}

# SCHEMATIC AND LAYOUT
# Builds both views in a folder of their own. A missing xschem or magic
# fails here.
test startup_cell-5.1 {the schematic, symbol and layout are built, ports labelled in order} -setup {
    set here [pwd]
    set folder [scratch startup_cell]
    cd $folder
} -body {
    set spec {block vref kit sky130A}
    set netlist [::pirefsizer::startup::schematic $spec $example]
    set gds [::pirefsizer::startup::layout $spec $example]
    set text [contents $netlist]
    set mag [contents [file join $folder build vref startup.mag]]
    set ports {}
    foreach {line layer name index} [regexp -all -inline -line {flabel (metal\d) \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\nport (\d+) } $mag] {
        lappend ports $index $name $layer
    }
    list [lindex [split $text \n] 0] [regexp -inline -line {^\.subckt.*$} $text] \
        [regexp -all -line {^X(MCX|MNX|MS1|MS4|RSU) } $text] \
        [dict keys [::pirefsizer::vref::pins [file join $folder build vref startup.sym]]] \
        [expr {[file size $gds] > 0}] [regexp -all -line {^use } $mag] $ports
} -cleanup {
    cd $here
    file delete -force $folder
} -result {{* Generated by pirefsizer from startup.sch} {{.subckt startup VDD VSS PG TL NT}} 5 {VDD VSS PG TL NT} 1 0 {1 VDD metal2 2 VSS metal1 3 PG metal2 4 TL metal2 5 NT metal2}}

test startup_cell-5.2 {the schematic names every device once, with its kit symbol} -setup {
    set here [pwd]
    set folder [scratch startup_sch]
    cd $folder
} -body {
    ::pirefsizer::startup::schematic {block vref kit sky130A} $example
    set text [contents [file join $folder build vref startup.sch]]
    list [regexp {\nT \{Generated by pirefsizer[^\n]*\}} $text] [regexp -all {devices/iopin.sym} $text] \
        [regexp -all {sky130_fd_pr/nfet_g5v0d10v5.sym} $text] [regexp -all {sky130_fd_pr/pfet_g5v0d10v5.sym} $text] \
        [regexp -all {sky130_fd_pr/res_xhigh_po.sym} $text]
} -cleanup {
    cd $here
    file delete -force $folder
} -result {1 5 3 1 1}

test startup_cell-5.3 {a bad size stops the layout before magic runs} -setup {
    set here [pwd]
    set folder [scratch startup_bad]
    cd $folder
} -body {
    ::pirefsizer::startup::layout {block vref kit sky130A} [device_set MS1 l 0.3]
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -result {MS1: l must be from 0.5 to 20 um, not '0.3'}

# A stand-in magic on the path, which writes SCRIPT and exits with CODE.
proc fake_magic {folder script code} {
    set bin [file join $folder bin]
    file mkdir $bin
    set channel [open [file join $bin magic] w]
    puts $channel "#!/bin/sh\n$script\nexit $code"
    close $channel
    file attributes [file join $bin magic] -permissions 0755
    set ::env(PATH) $bin:$::env(PATH)
}

test startup_cell-5.4 {a magic run that fails is an error with its reason} -setup {
    set here [pwd]
    set folder [scratch startup_magic]
    set path $::env(PATH)
    fake_magic $folder {echo "startup: no room for a resistor piece: 0 um"} 1
    cd $folder
} -body {
    ::pirefsizer::startup::layout {block vref kit sky130A} $example
} -cleanup {
    set ::env(PATH) $path
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic failed on startup (no room for a resistor piece: 0 um), see *startup.magic.log}

test startup_cell-5.5 {a magic that writes no GDS is an error} -setup {
    set here [pwd]
    set folder [scratch startup_silent]
    set path $::env(PATH)
    fake_magic $folder {} 0
    cd $folder
} -body {
    ::pirefsizer::startup::layout {block vref kit sky130A} $example
} -cleanup {
    set ::env(PATH) $path
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic wrote no .gds for startup, see *startup.magic.log}

cleanupTests
