package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set cases [file join [file dirname [file normalize [info script]]] cases filter]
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

proc filter_check_error {parameters} {
    if {[catch {::pirefsizer::filter::check $parameters} message]} {
        return $message
    }
    return accepted
}

proc sizing_error {sizing} {
    if {[catch {::pirefsizer::filter::parameters $sizing} message]} {
        return $message
    }
    return accepted
}

proc filter_netlist_error {name {parameters {}}} {
    if {$parameters eq {}} {
        set parameters $::example
    }
    if {[catch {::pirefsizer::filter::check_netlist [file join $::cases $name] $parameters} message]} {
        return $message
    }
    return accepted
}

# PARAMETERS
test filter-1.1 {the example passes} -body {
    filter_check_error $example
} -result accepted

test filter-1.2 {the kit's limits themselves pass} -body {
    list [filter_check_error [dict replace $example w 2 l 30]] [filter_check_error [dict replace $example w 30 l 2]]
} -result {accepted accepted}

foreach {number key} {1 name 2 w 3 l} {
    test filter-1.3.$number "a missing '$key' fails" -body {
        filter_check_error [dict remove $example $key]
    } -result "parameter '$key' is missing"
}

test filter-1.4 {a plate just under 2 um or just over 30 um fails} -body {
    list [filter_check_error [dict replace $example w 1.995]] [filter_check_error [dict replace $example l 30.005]]
} -result {{w must be from 2 to 30 um, not '1.995'} {l must be from 2 to 30 um, not '30.005'}}

test filter-1.5 {a plate that is not a number or off the grid fails} -body {
    list [filter_check_error [dict replace $example w twenty]] [filter_check_error [dict replace $example l Inf]] \
        [filter_check_error [dict replace $example l 22.002]]
} -result {{w must be from 2 to 30 um, not 'twenty'} {l must be from 2 to 30 um, not 'Inf'} {l 22.002 um is off the 0.005 um grid}}

test filter-1.6 {garbled parameters, an unknown key and a bad name fail} -body {
    list [filter_check_error {name filter w}] [filter_check_error [dict replace $example mf 2]] \
        [filter_check_error [dict replace $example name Filter]] \
        [filter_check_error [dict replace $example ring_gap -1]]
} -result {{parameters are not a list of keys and values} {parameter 'mf' is unknown} {name 'Filter' is not a cell name of lower case letters, digits and underscores} {ring_gap '-1' is not a positive number}}

test filter-1.7 {the ports run VREF and VSS} -body {
    ::pirefsizer::filter::ports
} -result {VREF VSS}

# SIZING
test filter-2.1 {the parameters come from the sizing's filter} -body {
    ::pirefsizer::filter::parameters $sizing
} -result {name filter w 22 l 22}

test filter-2.2 {a sizing without a filter, or a garbled or short one, fails} -body {
    list [sizing_error {core {width 0.35}}] [sizing_error {core {filter {w 22 l}}}] \
        [sizing_error {core {filter {w 22}}}] [sizing_error {core {filter {w 22 l 31}}}]
} -result {{sizing: no core filter} {sizing: filter 'w 22 l' is not a list of keys and values} {sizing: the filter has no l} {l must be from 2 to 30 um, not '31'}}

# NETLIST CHECK
test filter-3.1 {a good netlist passes} -body {
    filter_netlist_error good.spice
} -result accepted

test filter-3.2 {W and L within the tolerance pass, just past it fail} -body {
    list [filter_netlist_error w_within.spice] [filter_netlist_error w_past.spice] \
        [filter_netlist_error l_within.spice] [filter_netlist_error l_past.spice]
} -match glob -result {accepted {*: XCF has W=22.00003, not 22} accepted {*: XCF has L=21.99997, not 22}}

test filter-3.3 {the good netlist against another size fails} -body {
    filter_netlist_error good.spice [dict replace $example l 20]
} -match glob -result {*: XCF has L=22, not 20}

test filter-3.4 {swapped plates fail} -body {
    filter_netlist_error plates_swapped.spice
} -match glob -result {*: XCF is on VSS VREF, not VREF VSS}

test filter-3.5 {another MIM fails} -body {
    filter_netlist_error wrong_model.spice
} -match glob -result {*: XCF is a sky130_fd_pr__cap_mim_m3_2, not a sky130_fd_pr__cap_mim_m3_1}

test filter-3.6 {a second capacitor fails, by another name or the same} -body {
    list [filter_netlist_error extra_device.spice] [filter_netlist_error twice.spice]
} -match glob -result {{*: XCF2 is no device of the filter} {*: XCF is there twice}}

test filter-3.7 {a multiplied capacitor fails} -body {
    filter_netlist_error multiplied.spice
} -match glob -result {*: XCF has MF=2, not 1}

test filter-3.8 {no capacitor and a missing symbol fail} -body {
    list [filter_netlist_error no_device.spice] [filter_netlist_error missing_symbol.spice]
} -match glob -result {{*: no XCF} {*: the symbol of CF is missing}}

test filter-3.9 {ports in another order fail} -body {
    filter_netlist_error port_order.spice
} -match glob -result {*: no subcircuit filter with ports VREF VSS}

test filter-3.10 {a garbled line fails} -body {
    filter_netlist_error garbled.spice
} -match glob -result {*: cannot read the line 'XCF VREF \{VSS *}

test filter-3.11 {a width that is not a number fails} -body {
    filter_netlist_error text_width.spice
} -match glob -result {*: XCF has W 'twenty-two', not a number}

test filter-3.12 {a missing netlist fails} -body {
    filter_netlist_error no_such.spice
} -match glob -result {netlist *no_such.spice: cannot read the file}

# SCHEMATIC AND LAYOUT
# Builds both views in a folder of their own. A missing xschem or magic
# fails here.
test filter-4.1 {the schematic, symbol and layout are built, the top plate labelled on metal4} -setup {
    set here [pwd]
    set folder [scratch filter_cell]
    cd $folder
} -body {
    set spec {block vref kit sky130A}
    set netlist [::pirefsizer::filter::schematic $spec $example]
    set gds [::pirefsizer::filter::layout $spec $example]
    set text [contents $netlist]
    set mag [contents [file join $folder build vref filter.mag]]
    set ports {}
    foreach {line layer name index} [regexp -all -inline -line {flabel (metal\d) \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ \S+ (\S+)\nport (\d+) } $mag] {
        lappend ports $index $name $layer
    }
    list [regexp -inline -line {^\.subckt.*$} $text] [regexp -inline -line {^XCF .*$} $text] \
        [dict keys [::pirefsizer::vref::pins [file join $folder build vref filter.sym]]] \
        [expr {[file size $gds] > 0}] [regexp -all -line {^use } $mag] \
        [llength [regexp -all -inline -line {^rect} [lindex [regexp -inline {<< mimcap >>\n(.*?)<<} $mag] 1]]] \
        $ports
} -cleanup {
    cd $here
    file delete -force $folder
} -result {{{.subckt filter VREF VSS}} {{XCF VREF VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1}} {VREF VSS} 1 0 4 {1 VREF metal4 2 VSS metal1}}

test filter-4.2 {a bad plate stops the layout before magic runs} -setup {
    set here [pwd]
    set folder [scratch filter_bad]
    cd $folder
} -body {
    ::pirefsizer::filter::layout {block vref kit sky130A} [dict replace $example w 40]
} -cleanup {
    cd $here
    file delete -force $folder
} -returnCodes error -result {w must be from 2 to 30 um, not '40'}

test filter-4.3 {a magic that writes no GDS is an error} -setup {
    set here [pwd]
    set folder [scratch filter_silent]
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
    ::pirefsizer::filter::layout {block vref kit sky130A} $example
} -cleanup {
    set ::env(PATH) $path
    cd $here
    file delete -force $folder
} -returnCodes error -match glob -result {magic wrote no .gds for filter, see *filter.magic.log}

cleanupTests
