package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require pirefsizer

set small_root [file dirname [file dirname [file normalize [info script]]]]
set small_cases [file join $small_root tests cases smallsignal]

proc small_case {name} {
    return [file join $::small_cases $name]
}

proc small_scratch {name} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base pirefsizer-[pid]-small-$name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc small_text {name} {
    return [::pirefsizer::contents [small_case $name] case]
}

# RAW FILES
test smallsignal-1.1 {a real raw file: names, last point, voltages only} -body {
    set raw [::pirefsizer::smallsignal::raw [small_case real.raw]]
    list [dict get $raw plot] [dict get $raw flags] [::pirefsizer::smallsignal::vector $raw v(vref)] \
        [::pirefsizer::smallsignal::voltages $raw]
} -result {{Transient Analysis} real {1.2150 1.2153} {v(vref) 1.2153 v(xv.pg) 0.9104 v(m.xv.xm1.msky130_fd_pr__pfet_g5v0d10v5#body) 1.8000}}

test smallsignal-1.2 {a complex raw file with blank lines between points} -body {
    set raw [::pirefsizer::smallsignal::raw [small_case complex.raw]]
    list [dict get $raw flags] [::pirefsizer::smallsignal::vector $raw v(vref)]
} -result {complex {{6.000000000000000e-02 -8.000000000000000e-02} {3.000000000000000e-02 -4.000000000000000e-02}}}

test smallsignal-1.3 {a missing raw file fails} -body {
    ::pirefsizer::smallsignal::raw [small_case absent.raw]
} -returnCodes error -match glob -result "raw file */absent.raw: cannot read the file"

test smallsignal-1.4 {a NaN fails with its vector and point} -body {
    ::pirefsizer::smallsignal::raw [small_case nan.raw]
} -returnCodes error -match glob -result {raw file */nan.raw: v(xv.pg) at point 1 is "nan", not a number}

test smallsignal-1.5 {a line out of place fails} -body {
    ::pirefsizer::smallsignal::raw [small_case garbled.raw]
} -returnCodes error -match glob -result {raw file */garbled.raw line 23: cannot read "0.9104 x"}

test smallsignal-1.6 {fewer points than the header gives fail} -body {
    ::pirefsizer::smallsignal::raw [small_case short.raw]
} -returnCodes error -match glob -result {raw file */short.raw: ends within point 2 of 3}

test smallsignal-1.7 {a complex value in a real plot fails} -body {
    ::pirefsizer::smallsignal::raw [small_case mixed.raw]
} -returnCodes error -match glob -result {raw file */mixed.raw line 22: "1.2153,0.0" is not a real value}

test smallsignal-1.8 {text after the last point fails} -body {
    ::pirefsizer::smallsignal::raw [small_case trailing.raw]
} -returnCodes error -match glob -result {raw file */trailing.raw line 25: text after the last point}

test smallsignal-1.9 {a vector the file lacks fails} -body {
    ::pirefsizer::smallsignal::vector [::pirefsizer::smallsignal::raw [small_case real.raw]] v(xv.cb)
} -returnCodes error -match glob -result {raw file */real.raw: no vector v(xv.cb)}

# NODESETS
test smallsignal-2.1 {every node but the device-internal ones, hierarchical names kept} -body {
    ::pirefsizer::smallsignal::nodesets [dict create v(vref) 1.2153 v(xv.xres.r1_5) 0.7 \
        v(m.xv.xm1.msky130_fd_pr__pfet_g5v0d10v5#body) 1.8 xv.pg 0.91]
} -result {{.nodeset v(vref)=1.2153} {.nodeset v(xv.xres.r1_5)=0.7} {.nodeset v(xv.pg)=0.91}}

test smallsignal-2.2 {the settling deck writes its raw file before its measures} -body {
    set point [dict create title "Small signal, tt" lines {{XV vdd 0 vref vref}} temp 27 supply 1.8 ac 1]
    set deck [::pirefsizer::smallsignal::state_deck $point 1]
    list [regexp {VDD vdd 0 dc 1.8 ac 1 pwl\(0 0 300u 1.8\)} $deck] \
        [regexp {tran 2u 5m 0.00489 10u uic\nset filetype=ascii\nwrite state.raw\nmeas tran p0_out} $deck] \
        [regexp {meas tran p0_outpp pp v\(vref\) from=0.0049 to=5m\n} $deck]
} -result {1 1 1}

test smallsignal-2.3 {the op deck holds the nodesets and writes the op before the analysis} -body {
    set point [dict create title "Small signal, tt" lines {{XV vdd 0 vref vref}} temp -40 supply 3.3 ac 0]
    set deck [::pirefsizer::smallsignal::op_deck $point {v(xv.pg) 0.91} {{ac lin 1 1k 1k}}]
    list [regexp {VDD vdd 0 dc 3.3 ac 0\n\.nodeset v\(xv.pg\)=0.91\n} $deck] \
        [regexp {option temp=-40\nop\nset filetype=ascii\nwrite op.raw\nac lin 1 1k 1k\n} $deck]
} -result {1 1}

# OP AGAINST THE SETTLED STATE
proc small_state {} {
    return [dict create v(vdd) 1.8 v(vref) 1.2153 v(xv.pg) 0.9104 v(xv.e2) 0.6]
}

test smallsignal-3.1 {every node just inside 1 mV passes, with its worst node} -body {
    set op [dict replace [small_state] v(xv.pg) [expr {0.9104 + 0.99e-3}] v(vref) [expr {1.2153 - 0.5e-3}]]
    set check [::pirefsizer::smallsignal::op_check tt [small_state] $op 1.8]
    list [dict get $check where] [format %.5f [dict get $check worst]]
} -result {v(xv.pg) 0.00099}

test smallsignal-3.2 {a node just past 1 mV fails with its name} -body {
    set op [dict replace [small_state] v(xv.e2) [expr {0.6 + 1.01e-3}]]
    ::pirefsizer::smallsignal::op_check tt [small_state] $op 1.8
} -returnCodes error -result {smallsignal: tt: the op lies 1.010 mV from the settled transient at v(xv.e2), limit 1.0 mV}

test smallsignal-3.3 {the worst node is named in either order} -body {
    set first [dict replace [small_state] v(vref) [expr {1.2153 + 2e-3}] v(xv.pg) [expr {0.9104 + 3e-3}]]
    set second [dict replace [small_state] v(vref) [expr {1.2153 + 3e-3}] v(xv.pg) [expr {0.9104 + 2e-3}]]
    list [catch {::pirefsizer::smallsignal::op_check tt [small_state] $first 1.8} message] $message \
        [catch {::pirefsizer::smallsignal::op_check tt [small_state] $second 1.8} message] $message
} -result {1 {smallsignal: tt: the op lies 3.000 mV from the settled transient at v(xv.pg), limit 1.0 mV} 1 {smallsignal: tt: the op lies 3.000 mV from the settled transient at v(vref), limit 1.0 mV}}

test smallsignal-3.4 {a node past the supplies by more than 1 mV fails, within it passes} -body {
    set high [dict create v(vdd) 1.8 v(a) 1.8012]
    set low [dict create v(vdd) 1.8 v(a) -0.0012]
    set near [dict create v(vdd) 1.8 v(a) 1.8009 v(b) -0.0009]
    list [catch {::pirefsizer::smallsignal::op_check tt $high $high 1.8} message] $message \
        [catch {::pirefsizer::smallsignal::op_check tt $low $low 1.8} message] $message \
        [dict get [::pirefsizer::smallsignal::op_check tt $near $near 1.8] worst]
} -result {1 {smallsignal: tt: v(a) lies at 1.8012 V, outside the supplies 0 to 1.8 V} 1 {smallsignal: tt: v(a) lies at -0.0012 V, outside the supplies 0 to 1.8 V} 0.0}

test smallsignal-3.5 {a node in one set and not the other fails} -body {
    set fewer [dict remove [small_state] v(xv.e2)]
    list [catch {::pirefsizer::smallsignal::op_check tt [small_state] $fewer 1.8} message] $message \
        [catch {::pirefsizer::smallsignal::op_check tt $fewer [small_state] 1.8} message] $message \
        [catch {::pirefsizer::smallsignal::op_check tt {} {} 1.8} message] $message
} -result {1 {smallsignal: tt: the settled state has v(xv.e2), which the op lacks} 1 {smallsignal: tt: the op has v(xv.e2), which the settled state lacks} 1 {smallsignal: tt: no node to compare}}

test smallsignal-3.6 {a nodeset ngspice dropped fails, a clean log passes} -body {
    list [catch {::pirefsizer::smallsignal::dropped [small_case dropped.log]} message] $message \
        [::pirefsizer::smallsignal::dropped [small_case clean.log]] \
        [catch {::pirefsizer::smallsignal::dropped [small_case absent.log]} message] [string match "run log *: cannot read the file" $message]
} -match glob -result {1 {smallsignal: */smallsignal: ngspice dropped the nodeset on xv.xres.n3} {} 1 1}

# The op layer through ngspice on a divider two subcircuits deep: the
# nodesets on hierarchical names are taken, and a settled state 1.2 mV off
# at one node fails with that node.
test smallsignal-3.7 {hierarchical nodesets are taken and the op is checked against the state} -setup {
    set dir [small_scratch hierarchy]
} -body {
    set point [dict create name divider folder $dir title "Divider" temp 27 supply 1.8 ac 0 \
        lines [list ".include [small_case hierarchy.spice]"]]
    set state [dict create v(vdd) 1.8 v(xp.mid) 0.9 v(xp.xh1.m) 1.35 v(xp.xh2.m) 0.45]
    set job [dict create point $point voltages $state control {{let mid = v(xp.mid)} {print mid}} names mid]
    set result [dict get [::pirefsizer::smallsignal::analyse [dict create divider $job]] divider]
    set off [dict replace $state v(xp.xh1.m) 1.3512]
    set bogus [dict replace $state v(xp.none) 0.3]
    list [dict get $result values mid] [expr {[dict get $result match worst] < 1e-9}] \
        [catch {::pirefsizer::smallsignal::analyse [dict create divider [dict replace $job voltages $off]]} message] $message \
        [catch {::pirefsizer::smallsignal::analyse [dict create divider [dict replace $job voltages $bogus]]} message] \
        [string match "*ngspice dropped the nodeset on xp.none" $message]
} -cleanup {
    file delete -force $dir
} -result {9.000000e-01 1 1 {smallsignal: divider: the op lies 1.200 mV from the settled transient at v(xp.xh1.m), limit 1.0 mV} 1 1}

# SETTLING ATTEMPTS
# The batch is replaced by one that answers from a list of outcomes, so no
# case here starts ngspice.
proc small_stub_batch {outcomes} {
    set ::small_outcomes $outcomes
    set ::small_calls 0
    rename ::pirefsizer::run::batch ::small_saved_batch
    proc ::pirefsizer::run::batch {jobs} {
        set outcome [lindex $::small_outcomes $::small_calls]
        incr ::small_calls
        set results [dict create]
        dict for {name job} $jobs {
            file mkdir [dict get $job folder]
            file copy -force [small_case real.raw] [file join [dict get $job folder] state.raw]
            set values {p0_out 1.2153 p0_late 1.2153 p0_outpp 0.0001 p0_e3pp 0.0001 p0_e3 0.61 p0_t 0.7330 p0_e2 0.7332 p0_idd -2.4e-7}
            if {$outcome eq "stopped"} {
                dict set values p0_e2 0.05
                dict set values p0_t 0.05
            }
            dict set results $name $values
        }
        return $results
    }
}

proc small_restore_batch {} {
    rename ::pirefsizer::run::batch {}
    rename ::small_saved_batch ::pirefsizer::run::batch
}

test smallsignal-4.1 {a point that settles on its second ramp keeps that state} -setup {
    set dir [small_scratch settle]
    small_stub_batch {stopped started}
} -body {
    set point [dict create name tt folder $dir title tt lines {} temp 27 supply 1.8 ac 0]
    set states [::pirefsizer::smallsignal::settle [dict create tt $point]]
    list $::small_calls [dict get $states tt attempts] [dict get $states tt vref] \
        [dict get $states tt voltages v(xv.pg)]
} -cleanup {
    small_restore_batch
    file delete -force $dir
} -result {2 2 1.2153 0.9104}

test smallsignal-4.2 {a point that never starts fails after three attempts} -setup {
    set dir [small_scratch never]
    small_stub_batch {stopped stopped stopped stopped}
} -body {
    set point [dict create name tt folder $dir title tt lines {} temp 27 supply 1.8 ac 0]
    list [catch {::pirefsizer::smallsignal::settle [dict create tt $point]} message] $::small_calls $message
} -cleanup {
    small_restore_batch
    file delete -force $dir
} -result {1 3 {smallsignal: tt did not settle in 3 attempts: rows: tt has not started (E2 0.050 V, V(T) - V(E2) 0.0 mV)}}

# LOOP BREAK
test smallsignal-5.1 {the PMOS gates on PG move to the break, nothing else changes} -body {
    set text [small_text core.spice]
    set broken [::pirefsizer::smallsignal::break_loop $text vref]
    set lines [split [dict get $broken text] \n]
    list [dict get $broken moved] \
        [lsearch -all -inline -glob $lines {XM*}] \
        [lrange $lines [expr {[lsearch -exact $lines .ends] - 3}] [lsearch -exact $lines .ends]] \
        [lsearch -inline -glob $lines {XMP9 *}]
} -result {{XMP2_1 XMP1_1} {{XMP2_1 E2 PG_LOOP S2 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1} {XMP1_1 T PG_LOOP S1 VDD sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1} {XMLA_1 PG CB SLA VDD sky130_fd_pr__pfet_g5v0d10v5 L=15 W=60 nf=1 mult=1 m=1} {XMLB_1 CB CB SLB VDD sky130_fd_pr__pfet_g5v0d10v5 L=15 W=60 nf=1 mult=1 m=1} {XMS1_1 PG X SU VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 mult=1 m=1} {XMN_1 TL PG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 mult=1 m=1} {XMP9 E2 PG VSS VSS sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1}} {{VLOOP PG_LOOP PG dc 0 ac 0} {ILOOP VSS PG dc 0 ac 0} {ICB VSS CB dc 0 ac 0} .ends} {XMP9 E2 PG VSS VSS sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1}}

test smallsignal-5.2 {no PMOS gate on PG, a node named like the break and no vref fail} -body {
    list [catch {::pirefsizer::smallsignal::break_loop [small_text no_gate.spice] vref} message] $message \
        [catch {::pirefsizer::smallsignal::break_loop [small_text clash.spice] vref} message] $message \
        [catch {::pirefsizer::smallsignal::break_loop [small_text no_vref.spice] vref} message] $message
} -result {1 {loop break: no PMOS gate on PG in vref} 1 {loop break: vref already has a node PG_LOOP} 1 {loop break: the netlist has no subcircuit vref}}

test smallsignal-5.3 {the pair's NPN on PG and on CB, and two on one node fail} -body {
    set text [small_text core.spice]
    list [::pirefsizer::smallsignal::pair_device $text vref PG] [::pirefsizer::smallsignal::pair_device $text vref CB] \
        [catch {::pirefsizer::smallsignal::pair_device [small_text two_pairs.spice] vref PG} message] $message
} -result {{name XQA base e2 device q.xv.xqa.qsky130_fd_pr__npn_05v5_w1p00l1p00} {name XQB base t device q.xv.xqb.qsky130_fd_pr__npn_05v5_w1p00l1p00} 1 {netlist: 2 NPN devices with the collector on PG in vref, not one}}

test smallsignal-5.4 {in a core cell under vref the break and the pair stay inside the cell} -body {
    set text [small_text nested.spice]
    set broken [::pirefsizer::smallsignal::break_loop $text core]
    set lines [split [dict get $broken text] \n]
    set ends [lsearch -all -exact $lines .ends]
    list [dict get $broken moved] [lrange $lines [expr {[lindex $ends 1] - 3}] [lindex $ends 1]] \
        [::pirefsizer::smallsignal::pair_device $text core PG]
} -result {XMP1_1 {{VLOOP PG_LOOP PG dc 0 ac 0} {ILOOP VSS PG dc 0 ac 0} {ICB VSS CB dc 0 ac 0} .ends} {name XQA base e2 device q.xv.xcore.xqa.qsky130_fd_pr__npn_05v5_w1p00l1p00}}

test smallsignal-5.5 {a port of the cell reads on the net of vref, an inner node inside the cell} -body {
    set place [::pirefsizer::smallsignal::place [small_text nested.spice] core]
    list [dict get $place prefix] [::pirefsizer::smallsignal::node_vector $place PG] \
        [::pirefsizer::smallsignal::node_vector $place e2] [::pirefsizer::smallsignal::node_vector $place CB] \
        [::pirefsizer::smallsignal::node_vector [::pirefsizer::smallsignal::place {} vref] CB]
} -result {xv.xcore v(xv.pg) v(xv.e2) v(xv.xcore.cb) v(xv.cb)}

test smallsignal-5.6 {a cell used twice, not at all, or with a net short fails} -body {
    set text [small_text nested.spice]
    set twice [string map [list "xcore VDD VSS PG E2 T core" "xcore VDD VSS PG E2 T core\nxcore2 VDD VSS PG E2 T core"] $text]
    set short [string map [list "xcore VDD VSS PG E2 T core" "xcore VDD VSS PG E2 core"] $text]
    list [catch {::pirefsizer::smallsignal::place $twice core} message] $message \
        [catch {::pirefsizer::smallsignal::place $text startup} message] $message \
        [catch {::pirefsizer::smallsignal::place $short core} message] $message
} -result {1 {netlist: core is used 2 times in vref, not once} 1 {netlist: no subcircuit startup} 1 {netlist: xcore has 4 nets for the 5 ports of core}}

# LOOP GAIN ARITHMETIC
# A driver -H*vx behind Zs into a load Zl: Tv = H + Zs/Zl, Ti = (1 + H)*Zl/Zs
# and T = H*Zl/(Zl + Zs). H = 100, Zs/Zl = 0.25 gives T = 80.
test smallsignal-6.1 {Middlebrook's combination of Tv and Ti} -body {
    lassign [::pirefsizer::smallsignal::middlebrook {100.25 0.0} {404.0 0.0}] re im
    list [format %.9f $re] [format %.9f $im]
} -result {80.000000000 0.000000000}

# One pole: T = 100/(1 + jf/10). Crossover at 10*sqrt(100^2 - 1) = 999.95 Hz,
# phase margin 180 - atan(99.995) = 90.573 degrees, -3 dB point at 10 Hz.
proc small_one_pole {gain pole} {
    set rows {}
    for {set step 0} {$step <= 100} {incr step} {
        set frequency [expr {10 ** ($step / 20.0 - 1)}]
        set value [::pirefsizer::smallsignal::cdiv [list $gain 0.0] [list 1.0 [expr {$frequency / $pole}]]]
        lappend rows [dict create frequency $frequency gain $value]
    }
    return $rows
}

test smallsignal-6.2 {DC gain, crossover, phase margin and -3 dB point of one pole} -body {
    set figures [::pirefsizer::smallsignal::loop_figures [small_one_pole 100.0 10.0]]
    list [format %.3f [dict get $figures dc_db]] [expr {abs([dict get $figures unity] / 999.95 - 1) < 2e-3}] \
        [format %.1f [dict get $figures margin]] [expr {abs([dict get $figures pole] / 10.0 - 1) < 5e-3}]
} -result {40.000 1 90.6 1}

test smallsignal-6.3 {positive feedback, no gain and no crossover fail} -body {
    list [catch {::pirefsizer::smallsignal::loop_figures [small_one_pole -100.0 10.0]} message] $message \
        [catch {::pirefsizer::smallsignal::loop_figures [small_one_pole 0.5 10.0]} message] $message \
        [catch {::pirefsizer::smallsignal::loop_figures [small_one_pole 100.0 1e6]} message] $message
} -result {1 {loop gain: T starts at 179.4 degrees, positive feedback at DC} 1 {loop gain: |T| at DC is 0.5, not above 1} 1 {loop gain: |T| does not fall to 70.71 between 0.1 and 10000 Hz}}

test smallsignal-6.4 {the pole of an RC node, with its R and C} -body {
    set frequencies {}
    set impedances {}
    for {set step 0} {$step <= 120} {incr step} {
        set frequency [expr {10 ** ($step / 20.0 - 1)}]
        lappend frequencies $frequency
        # 1 Mohm and 15.9155 pF: 10 kHz
        lappend impedances [::pirefsizer::smallsignal::cdiv {1e6 0.0} [list 1.0 [expr {2 * acos(-1) * $frequency * 1e6 * 15.91549431e-12}]]]
    }
    set pole [::pirefsizer::smallsignal::node_pole $frequencies $impedances X]
    list [expr {abs([dict get $pole pole] / 1e4 - 1) < 1e-3}] [format %.4g [dict get $pole resistance]] \
        [format %.4g [dict get $pole capacitance]] \
        [catch {::pirefsizer::smallsignal::node_pole [lrange $frequencies 0 50] [lrange $impedances 0 50] X} message] $message
} -result {1 1e+06 1.592e-11 1 {loop gain: the impedance at X does not reach -45 degrees below 31.6228 Hz}}

# The proof on ngspice: a loop of two VCCS stages, gm1*R1 = 100 with
# R1 = 100 kohm and C1 = 159.15 nF (10 Hz), gm2*(R2 || RL) = 10 with
# R2 = RL = 20 kohm and C2 = 1.5915 nF (10 kHz). By hand T0 = 1000 (60 dB);
# |T| = 1 where (1 + (f/10)^2)(1 + (f/1e4)^2) = 1e6, f = 7861.5 Hz; phase
# margin 180 - atan(786.15) - atan(0.78615) = 51.90 degrees. RL loads the
# break, so a voltage injection alone reads 2001, twice the loop gain.
test smallsignal-6.5 {the double injection on a two-pole loop gives the hand figures} -setup {
    set dir [small_scratch two_pole]
} -body {
    set control [concat op [::pirefsizer::smallsignal::loop_control vloop iloop inode {v(y) v(x) v(c)}]]
    set deck [::pirefsizer::run::deck "Two-pole loop" [small_text two_pole.spice] [join $control \n]]
    ::pirefsizer::run::one $dir $deck {}
    set runs [dict create]
    foreach run {series shunt node} {
        dict set runs $run [::pirefsizer::smallsignal::raw [file join $dir loop_$run.raw]]
    }
    set rows [::pirefsizer::smallsignal::loop_gain $runs v(y) v(x) v(c) vloop]
    set figures [::pirefsizer::smallsignal::loop_figures $rows]
    set frequencies [lmap row $rows {dict get $row frequency}]
    set driver [::pirefsizer::smallsignal::node_pole $frequencies [lmap row $rows {dict get $row driver}] Y]
    set node [::pirefsizer::smallsignal::node_pole $frequencies [lmap row $rows {dict get $row node}] C]
    set series [dict get $runs series]
    set voltage [expr {[::pirefsizer::smallsignal::cabs [lindex [::pirefsizer::smallsignal::vector $series v(y)] 0]] \
        / [::pirefsizer::smallsignal::cabs [lindex [::pirefsizer::smallsignal::vector $series v(x)] 0]]}]
    list [format %.2f [dict get $figures dc_db]] \
        [expr {abs([dict get $figures unity] / 7861.5 - 1) < 1e-3}] \
        [format %.1f [dict get $figures margin]] \
        [expr {abs([dict get $figures pole] / 10.0 - 1) < 5e-3}] \
        [expr {abs([dict get $driver pole] / 1e4 - 1) < 5e-3}] [format %.4g [dict get $driver resistance]] \
        [expr {abs([dict get $node pole] / 10.0 - 1) < 5e-3}] [format %.4g [dict get $node resistance]] \
        [format %.0f $voltage]
} -cleanup {
    file delete -force $dir
} -result {60.00 1 51.9 1 1 1e+04 1 1e+05 2001}

test smallsignal-6.6 {the loop runs must be AC runs over the same frequencies} -body {
    set ac [::pirefsizer::smallsignal::raw [small_case complex.raw]]
    set real [::pirefsizer::smallsignal::raw [small_case real.raw]]
    list [catch {::pirefsizer::smallsignal::loop_gain [dict create series $real shunt $ac node $ac] v(vref) v(vref) v(vref) vloop} message] \
        [string match "loop gain: */real.raw is not an AC run" $message] \
        [catch {::pirefsizer::smallsignal::loop_gain [dict create series $ac shunt $ac node $ac] v(y) v(x) v(c) vloop} message] \
        [string match "raw file */complex.raw: no vector v(y)" $message]
} -result {1 1 1 1}

# DOMINANT POLE BY HAND
# gm = 5.87 nA / 25.865 mV = 0.22695 uS; with beta 0.06788 and 2.801 pF the
# gain-bandwidth is 875.3 Hz, and over T0 = 66.4 the pole is 13.18 Hz.
test smallsignal-7.1 {the -3 dB point against the hand figure, just inside and past 30 % either way} -body {
    set figure [expr {5.87e-9 / 25.865e-3 * 0.06788 / (2 * acos(-1) * 2.801e-12) / 66.4}]
    set check [::pirefsizer::smallsignal::pole_check 5.87e-9 25.865e-3 0.06788 2.801e-12 66.4 [expr {$figure * 1.29}]]
    list [format %.2f [dict get $check figure]] [format %.2f [dict get $check ratio]] \
        [catch {::pirefsizer::smallsignal::pole_check 5.87e-9 25.865e-3 0.06788 2.801e-12 66.4 [expr {$figure * 1.31}]} message] $message \
        [catch {::pirefsizer::smallsignal::pole_check 5.87e-9 25.865e-3 0.06788 2.801e-12 66.4 [expr {$figure * 0.69}]} message] $message \
        [format %.2f [dict get [::pirefsizer::smallsignal::pole_check 5.87e-9 25.865e-3 0.06788 2.801e-12 66.4 [expr {$figure * 0.71}]] ratio]]
} -result {13.18 1.29 1 {dominant pole: the loop gain's -3 dB point 17.27 Hz is 1.31 times the hand figure 13.18 Hz, outside 30 %} 1 {dominant pole: the loop gain's -3 dB point 9.096 Hz is 0.69 times the hand figure 13.18 Hz, outside 30 %} 0.71}

test smallsignal-7.2 {a missing or garbled input to the hand figure fails} -body {
    list [catch {::pirefsizer::smallsignal::pole_check nan 25.865e-3 0.06788 2.801e-12 66.4 13.0} message] $message \
        [catch {::pirefsizer::smallsignal::pole_check 5.87e-9 25.865e-3 0.06788 0 66.4 13.0} message] $message
} -result {1 {dominant pole: collector is "nan", not a positive number} 1 {dominant pole: capacitance is "0", not a positive number}}

# NOISE
test smallsignal-8.1 {integrals of 1/f, white and 1/f^2 densities are exact} -body {
    set frequencies {0.1 0.3 1.0 3.0 10.0}
    list [format %.9g [::pirefsizer::smallsignal::integrate $frequencies [lmap f $frequencies {expr {2e-12 / $f}}]]] \
        [format %.9g [expr {2e-12 * log(100)}]] \
        [format %.9g [::pirefsizer::smallsignal::integrate $frequencies [lrepeat 5 1e-14]]] \
        [format %.9g [::pirefsizer::smallsignal::integrate $frequencies [lmap f $frequencies {expr {1e-12 / $f / $f}}]]] \
        [format %.9g [expr {1e-12 * (1 / 0.1 - 1 / 10.0)}]]
} -result {9.21034037e-12 9.21034037e-12 9.9e-14 9.9e-12 9.9e-12}

test smallsignal-8.2 {a density through zero is integrated as a straight line, frequencies must rise} -body {
    list [::pirefsizer::smallsignal::integrate {1.0 2.0} {-1.0 1.0}] \
        [catch {::pirefsizer::smallsignal::integrate {2.0 1.0} {1.0 1.0}} message] $message \
        [catch {::pirefsizer::smallsignal::integrate {1.0} {1.0}} message] $message
} -result {0.0 1 {noise: frequencies 2.0 and 1.0 do not rise} 1 {noise: 1 frequencies and 1 densities}}

test smallsignal-8.3 {devices are the onoise vectors that are not another's source} -body {
    ::pirefsizer::smallsignal::noise_devices [dict get [::pirefsizer::smallsignal::raw [small_case noise.raw]] names]
} -result {onoise.m.xv.xm1.msky130_fd_pr__pfet_g5v0d10v5 onoise_q.xv.xpnp.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40 onoise_r.xv.xrb_1.rend1}

test smallsignal-8.4 {device names without the type letter or the kit's element} -body {
    lmap vector {onoise.m.xv.xm1.msky130_fd_pr__pfet_g5v0d10v5
        onoise_q.xv.xpnp.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40 onoise_r.xv.xrb_1.rend1} {
        ::pirefsizer::smallsignal::device_name $vector
    }
} -result {xv.xm1 xv.xpnp.xq2_1 xv.xrb_1.rend1}

# noise.raw: the MOS at 4e-12/f, the BJT at 9e-12/f plus 1e-16, the resistor
# at 1e-14 V^2/Hz; noise_swapped.raw swaps the MOS and the BJT.
test smallsignal-8.5 {the total and the devices ranked, in either order} -body {
    set first [::pirefsizer::smallsignal::noise_figures [::pirefsizer::smallsignal::raw [small_case noise.raw]]]
    set second [::pirefsizer::smallsignal::noise_figures [::pirefsizer::smallsignal::raw [small_case noise_swapped.raw]]]
    # three points a decade apart: the power law between them misses the
    # white part of the sum by a few per cent
    set total [expr {13e-12 * log(100) + 1e-16 * 9.9 + 1e-14 * 9.9}]
    list [expr {abs([dict get $first total] / $total - 1) < 0.05}] \
        [lmap {vector integral} [dict get $first largest] {::pirefsizer::smallsignal::device_name $vector}] \
        [lmap {vector integral} [dict get $second largest] {::pirefsizer::smallsignal::device_name $vector}] \
        [format %.4g [dict get $first integrals onoise.m.xv.xm1.msky130_fd_pr__pfet_g5v0d10v5]] \
        [dict get $first negative]
} -result {1 {xv.xpnp.xq2_1 xv.xm1 xv.xrb_1.rend1} {xv.xm1 xv.xpnp.xq2_1 xv.xrb_1.rend1} 1.842e-11 {}}

test smallsignal-8.6 {a source below zero is named, and its total still counts} -body {
    set figures [::pirefsizer::smallsignal::noise_figures [::pirefsizer::smallsignal::raw [small_case noise_negative.raw]]]
    list [dict get $figures negative] [expr {[dict get $figures total] > 0}]
} -result {onoise.m.xv.xm1.msky130_fd_pr__pfet_g5v0d10v5.id 1}

test smallsignal-8.7 {devices that do not add up, a total below zero, a NaN and no devices fail} -body {
    list [catch {::pirefsizer::smallsignal::noise_figures [::pirefsizer::smallsignal::raw [small_case noise_open.raw]]} message] $message \
        [catch {::pirefsizer::smallsignal::noise_figures [::pirefsizer::smallsignal::raw [small_case noise_below.raw]]} message] $message \
        [catch {::pirefsizer::smallsignal::noise_figures [::pirefsizer::smallsignal::raw [small_case noise_nan.raw]]} message] \
        [string match {raw file */noise_nan.raw: onoise_q.xv.xpnp.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40 at point 1 is "nan", not a number} $message] \
        [catch {::pirefsizer::smallsignal::noise_figures [::pirefsizer::smallsignal::raw [small_case noise_bare.raw]]} message] \
        [string match "noise: */noise_bare.raw holds no device spectra" $message] \
        [catch {::pirefsizer::smallsignal::noise_figures [::pirefsizer::smallsignal::raw [small_case complex.raw]]} message] \
        [string match "noise: */complex.raw is not a noise spectrum" $message]
} -result {1 {noise: the devices add up to 1.30101e-11 V^2/Hz at 1 Hz, the total is 1.30231e-11} 1 {noise: the total over the band is -1.07002e-11 V^2, not above zero} 1 1 1 1 1 1}

test smallsignal-8.8 {the bench's integral against ngspice's, just inside and past 1 %} -body {
    list [format %.3f [::pirefsizer::smallsignal::noise_agree 1.009e-6 1e-6 tt_0]] \
        [catch {::pirefsizer::smallsignal::noise_agree 1.011e-6 1e-6 tt_0} message] $message \
        [catch {::pirefsizer::smallsignal::noise_agree 0.989e-6 1e-6 tt_0} message] $message \
        [catch {::pirefsizer::smallsignal::noise_agree 1e-6 nan tt_0} message] $message
} -result {1.009 1 {noise: tt_0 integrates to 1.011e-06 V^2, ngspice to 1e-06 V^2} 1 {noise: tt_0 integrates to 9.89e-07 V^2, ngspice to 1e-06 V^2} 1 {noise: tt_0 gives "nan" for the total}}

test smallsignal-8.9 {a device is placed in the subcircuit that holds it, which is used once} -body {
    set text [small_text core.spice]
    list [::pirefsizer::smallsignal::device_place $text onoise_q.xv.xpnp.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40] \
        [::pirefsizer::smallsignal::device_place $text onoise_q.xv.xq3.qsky130_fd_pr__pnp_05v5_w3p40l3p40] \
        [catch {::pirefsizer::smallsignal::device_place [small_text shared.spice] onoise_q.xv.xpnp.xq2_1.qsky130_fd_pr__pnp_05v5_w3p40l3p40} message] $message \
        [catch {::pirefsizer::smallsignal::device_place $text onoise_q.xv.xpnp.xq7.qsky130_fd_pr__pnp_05v5_w3p40l3p40} message] $message
} -result {{parent pnp_array pins {VSS VB E2}} {parent vref pins {VSS VSS E3}} 1 {noise: subcircuit pnp_array is used 2 times, not once} 1 {noise: no instance xq7 in pnp_array}}

# 2qIb = 3.2e-28 A^2/Hz at Ib = 1 nA through a flat 1 Mohm over 0.1 to 10 Hz
# is 3.168e-15 V^2.
test smallsignal-8.10 {base shot noise against 2qIb through the transfer, just inside and past 30 %} -body {
    set frequencies {0.1 1.0 10.0}
    set transfers [lrepeat 3 {1e6 0.0}]
    set figure [expr {2 * 1.602176634e-19 * 1e-9 * 1e12 * 9.9}]
    set check [::pirefsizer::smallsignal::shot_check -1e-9 $frequencies $transfers [expr {$figure * 1.29 ** 2}]]
    list [format %.4g [dict get $check figure]] [format %.2f [dict get $check ratio]] \
        [catch {::pirefsizer::smallsignal::shot_check 1e-9 $frequencies $transfers [expr {$figure * 1.31 ** 2}]} message] $message \
        [catch {::pirefsizer::smallsignal::shot_check 1e-9 $frequencies $transfers [expr {$figure * 0.69 ** 2}]} message] $message \
        [catch {::pirefsizer::smallsignal::shot_check nan $frequencies $transfers $figure} message] $message
} -result {3.172e-15 1.29 1 {noise: the base shot noise is 1.31 times 2qIb through the AC transfer, outside 30 %} 1 {noise: the base shot noise is 0.69 times 2qIb through the AC transfer, outside 30 %} 1 {noise: the base current is "nan"}}

# PSRR
test smallsignal-9.1 {PSRR from |v(vref)| at 1 kHz} -body {
    format %.3f [::pirefsizer::smallsignal::psrr_ac [::pirefsizer::smallsignal::raw [small_case psrr.raw]]]
} -result 20.000

test smallsignal-9.2 {two points or a Vref that does not move fail} -body {
    list [catch {::pirefsizer::smallsignal::psrr_ac [::pirefsizer::smallsignal::raw [small_case complex.raw]]} message] \
        [string match "psrr: */complex.raw holds 2 points, not one" $message] \
        [catch {::pirefsizer::smallsignal::psrr_ac [::pirefsizer::smallsignal::raw [small_case psrr_flat.raw]]} message] \
        [string match "psrr: Vref does not move in */psrr_flat.raw" $message]
} -result {1 1 1 1}

test smallsignal-9.3 {AC and transient PSRR just inside 1.5 dB pass, just past fail, either way} -body {
    list [format %.2f [::pirefsizer::smallsignal::psrr_agree 21.06 19.57]] [format %.2f [::pirefsizer::smallsignal::psrr_agree 18.08 19.57]] \
        [catch {::pirefsizer::smallsignal::psrr_agree 21.08 19.57} message] $message \
        [catch {::pirefsizer::smallsignal::psrr_agree 18.06 19.57} message] $message
} -result {1.49 -1.49 1 {psrr: AC 21.08 dB and transient 19.57 dB differ by 1.51 dB, limit 1.5 dB} 1 {psrr: AC 18.06 dB and transient 19.57 dB differ by -1.51 dB, limit 1.5 dB}}

# NETLIST EDITS
test smallsignal-10.1 {lines go before the .ends of their subcircuit only} -body {
    set text [::pirefsizer::smallsignal::insert [small_text core.spice] pnp_array {{INOISE E2 VB dc 0 ac 0}}]
    set lines [split $text \n]
    set at [lsearch -exact $lines {INOISE E2 VB dc 0 ac 0}]
    list [lindex $lines [expr {$at + 1}]] [lindex $lines [expr {$at - 1}]] \
        [llength [lsearch -all -exact $lines {INOISE E2 VB dc 0 ac 0}]] \
        [catch {::pirefsizer::smallsignal::insert [small_text core.spice] trim {x}} message] $message
} -result {.ends {XMP9 E2 PG VSS VSS sky130_fd_pr__pfet_g5v0d10v5 L=5 W=40 nf=1 mult=1 m=1} 1 1 {netlist: no subcircuit trim}}

# DC TEMPERATURE SWEEP
# A raw file of a DC sweep over temperature: POINTS is a list of
# {temperature vref pg}.
proc small_sweep {name points} {
    set lines [list "Title: * sweep" "Date: Wed Dec 23 04:16:56  2026" "Command: ngspice-45" \
        "Plotname: DC transfer characteristic" "Flags: real" "No. Variables: 3" \
        "No. Points: [llength $points]" "Variables:" "	0	temp-sweep	temp-sweep" \
        "	1	v(vref)	voltage" "	2	v(xv.pg)	voltage" "Values:"]
    set index 0
    foreach point $points {
        lassign $point temp vref pg
        lappend lines " $index	$temp" "	$vref" "	$pg" ""
        incr index
    }
    set path [file join [small_scratch $name] dctemp.raw]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return [::pirefsizer::smallsignal::raw $path]
}

proc small_states {first last} {
    return [dict create -40 [dict create v(vref) 1.2150 v(xv.pg) [lindex $first 0]] \
        85 [dict create v(vref) 1.2160 v(xv.pg) [lindex $last 0]]]
}

test smallsignal-12.1 {the sweep at the settled temperatures: the worst node and Vref in their order} -body {
    set raw [small_sweep pass {{-40 1.2151 0.9100} {27 1.2170 0.9300} {85 1.2160 0.9500}}]
    set check [::pirefsizer::smallsignal::sweep_check $raw [small_states 0.9100 0.9500] 1.8]
    list [format %.4f [expr {[dict get $check worst] * 1e3}]] [dict get $check where] \
        [dict get $check at] [dict get $check vrefs] [dict get $check temps] [dict get $check sweep] \
        [dict get $check off]
} -result {0.1000 v(vref) -40 {1.2151 1.2160} {-40 27 85} {1.2151 1.2170 1.2160} {}}

test smallsignal-12.2 {the larger difference is the worst, at the first or at the last temperature} -body {
    set raw [small_sweep order {{-40 1.2150 0.9105} {27 1.2170 0.9300} {85 1.2160 0.9508}}]
    set one [::pirefsizer::smallsignal::sweep_check $raw [small_states 0.9100 0.9500] 1.8]
    set raw [small_sweep order {{-40 1.2150 0.9108} {27 1.2170 0.9300} {85 1.2160 0.9505}}]
    set two [::pirefsizer::smallsignal::sweep_check $raw [small_states 0.9100 0.9500] 1.8]
    list [dict get $one at] [dict get $one where] [dict get $two at] [dict get $two where]
} -result {85 v(xv.pg) -40 v(xv.pg)}

test smallsignal-12.3 {a node just inside 1 mV of its settled state passes, just past fails} -body {
    set raw [small_sweep edge {{-40 1.2150 0.9109990} {27 1.2170 0.9300} {85 1.2160 0.9500}}]
    set inside [dict get [::pirefsizer::smallsignal::sweep_check $raw [small_states 0.9100 0.9500] 1.8] at]
    set raw [small_sweep edge {{-40 1.2150 0.9110010} {27 1.2170 0.9300} {85 1.2160 0.9500}}]
    list $inside [catch {::pirefsizer::smallsignal::sweep_check $raw [small_states 0.9100 0.9500] 1.8} message] \
        [string match {dc sweep */dctemp.raw: v(xv.pg) at -40 C lies 1.001 mV from the settled transient, limit 1.0 mV} $message]
} -result {-40 1 1}

test smallsignal-12.4 {a point between the settled temperatures just past the supplies is off the branch, just inside is kept} -body {
    set raw [small_sweep rail {{-40 1.2150 0.9100} {27 1.2170 1.8009} {85 1.2160 0.9500}}]
    set inside [::pirefsizer::smallsignal::sweep_check $raw [small_states 0.9100 0.9500] 1.8]
    set raw [small_sweep rail {{-40 1.2150 0.9100} {27 1.2170 1.8011} {85 1.2160 0.9500}}]
    set past [::pirefsizer::smallsignal::sweep_check $raw [small_states 0.9100 0.9500] 1.8]
    list [dict get $inside off] [dict get $inside temps] [dict get $past off] [dict get $past temps] \
        [dict get $past sweep]
} -result {{} {-40 27 85} 27 {-40 85} {1.2150 1.2160}}

test smallsignal-12.5 {a settled temperature just past the supplies or below zero fails} -body {
    set out {}
    set states [dict create -40 [dict create v(vref) 1.2150 v(xv.pg) 1.8008] \
        85 [dict create v(vref) 1.2160 v(xv.pg) -0.0008]]
    set raw [small_sweep high {{-40 1.2150 1.8011} {27 1.2170 0.9300} {85 1.2160 -0.0009}}]
    lappend out [catch {::pirefsizer::smallsignal::sweep_check $raw $states 1.8} message] \
        [string match {dc sweep */dctemp.raw: v(xv.pg) lies at 1.8011 V at -40 C, outside the supplies 0 to 1.8 V} $message]
    set raw [small_sweep low {{-40 1.2150 1.8009} {27 1.2170 0.9300} {85 1.2160 -0.0011}}]
    lappend out [catch {::pirefsizer::smallsignal::sweep_check $raw $states 1.8} message] \
        [string match {dc sweep */dctemp.raw: v(xv.pg) lies at -0.0011 V at 85 C, outside the supplies 0 to 1.8 V} $message]
} -result {1 1 1 1}

test smallsignal-12.6 {a settled temperature the sweep lacks, a node the state lacks, one point and a garbled file fail} -body {
    set out {}
    set raw [small_sweep short {{-40 1.2150 0.9100} {27 1.2170 0.9300}}]
    lappend out [catch {::pirefsizer::smallsignal::sweep_check $raw [small_states 0.9100 0.9500] 1.8} message] \
        [string match {*no point at 85 C} $message]
    set raw [small_sweep extra {{-40 1.2150 0.9100} {85 1.2160 0.9500}}]
    set states [dict create -40 [dict create v(vref) 1.2150] 85 [dict create v(vref) 1.2160]]
    lappend out [catch {::pirefsizer::smallsignal::sweep_check $raw $states 1.8} message] \
        [string match {*the sweep has v(xv.pg), which the settled state at -40 C lacks} $message]
    set raw [small_sweep one {{-40 1.2150 0.9100}}]
    lappend out [catch {::pirefsizer::smallsignal::sweep_check $raw [small_states 0.9100 0.9500] 1.8} message] \
        [string match {*1 points, not a sweep} $message]
    lappend out [catch {::pirefsizer::smallsignal::raw [small_case garbled.raw]}]
} -result {1 1 1 1 1 1 1}

# REPORTS
test smallsignal-11.1 {the loop report leaves the 1 mV op limit as it was} -body {
    set figure {dc_db 36.4 pole 23.1 unity 1510.0 margin 72.0 dc 66.3 beta 0.0674 collector 1.09e-8
        pg {pole 23.1 resistance 2.47e9 capacitance 2.79e-12}
        cb {pole 7050.0 resistance 1.42e7 capacitance 1.39e-12} match {worst 1.78e-5 node xv.pg}}
    set hand {key tt_1.8 gm 4.2e-7 vt 0.025865 product 1621.0 figure 24.4 ratio 0.94}
    ::pirefsizer::smallsignal::loop_report [dict create tt_1.8 $figure] $hand {XMP1_1} \
        {name XQA base e2} {name XQB base t} 32 20 none
    set ::pirefsizer::smallsignal::match
} -result 1e-3

cleanupTests
