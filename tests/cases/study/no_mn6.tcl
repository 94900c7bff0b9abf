title   {one PMOS, one resistor and one PNP}
netlist mn6.sp
params {p_w 2 p_l 1 p_r 2e6 p_r1 500e3}
devices {
    MP1 {kind pfet w p_w l p_l units 3 shift dvt_mp1 drain S1 source VDD}
    R1  {kind res w 0.35 r p_r units 1}
    Q1  {kind pnp units 2 drain E2 source VSS}
}
start PG
