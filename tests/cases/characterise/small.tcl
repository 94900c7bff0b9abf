key {
    spec {block vref emitter_ratio 2}
    library /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice
}
pnp {
    device sky130_fd_pr__pnp_05v5_W3p40L3p40
    units 2
    current 50e-9
    ratio {
        tt {
            -40 {dveb 1.416266e-02 ratio 2.02367}
            27 {dveb 1.819804e-02 ratio 2.02097}
            85 {dveb 2.170221e-02 ratio 2.02017}
        }
    }
    veb {
        tt {
            currents {1e-9 1e-8 1e-7}
            temperatures {-40 27 85}
            table {
                {0.66 0.71 0.76}
                {0.50 0.56 0.62}
                {0.40 0.46 0.52}
            }
        }
    }
}
res {
    device sky130_fd_pr__res_xhigh_po
    current 50e-9
    widths {0.35 1.41}
    lengths {10 160}
    temperatures {-40 27 85}
    hand_check {expected 147759.22 excess -4.209e-06 tolerance 5e-4}
    sheet {
        tt {sheet 2000.00 width_loss 0.05600 narrow_slope 7376 narrow_width 0.27115}
    }
    head {
        tt {0.35 111.905 1.41 68.024}
    }
    law {
        tt {
            0.35 {r27 7376 end27 -212.8 tc1 1.2e-9 tc2 0 tnom 27}
            1.41 {r27 1477.1 end27 48.6 tc1 -1.2e-9 tc2 0 tnom 27}
        }
    }
    card {
        tt {sheet 2000.0 tc1 -0.00247 tc2 2.7e-6 tnom 25.0}
    }
    tc_check {
        tt {card_tc1 -0.00247 card_tc2 2.7e-6 card_tnom 25.0 fitted_tc1 -1.2e-9 fitted_tc2 0 fitted_tnom 27 difference 2.4714e-03 verdict disagree tolerance 0.1}
    }
    ohms {
        tt {
            0.35 {
                {73590 1180590}
                {73547.2 1179947.2}
                {73485 1178985}
            }
            1.41 {
                {14850 236850}
                {14819.6 236384.6}
                {14746 235246}
            }
        }
    }
    slope {
        tt {
            0.35 {7380 7376 7370}
            1.41 {1480 1477.1 1470}
        }
    }
    end {
        tt {
            0.35 {-210 -212.8 -215}
            1.41 {50 48.6 46}
        }
    }
}
mos {
    currents {1e-9 1e-8 1e-7 5e-6 1e-5}
    temperatures {-40 27 85}
    scale {
        nfet {W 3e-06 L 1.6e-05}
        pfet {W 4e-05 L 5e-06}
    }
    slope_check {
        nfet {slope 0.13 n 2.183 band {1.2 2.4}}
        pfet {slope 0.11 n 1.847 band {1.2 2.4}}
    }
    nfet {
        device sky130_fd_pr__nfet_g5v0d10v5
        W 3
        L 16
        vgs {
            tt {
                {0.74 0.84 0.95 1.52 1.78}
                {0.61 0.74 0.87 1.57 1.91}
                {0.50 0.64 0.80 1.62 2.02}
            }
        }
    }
    pfet {
        device sky130_fd_pr__pfet_g5v0d10v5
        W 40
        L 5
        vgs {
            tt {
                {0.90 0.98 1.08 1.29 1.36}
                {0.72 0.83 0.95 1.20 1.28}
                {0.57 0.70 0.83 1.12 1.20}
            }
        }
    }
}
switch {
    device sky130_fd_pr__nfet_g5v0d10v5
    W 10
    L 0.5
    step 1e-3
    channels {0.3 0.8 1.3}
    gates {1.8 3.3}
    temperatures {-40 27 85}
    hand_check {expected 296.55 factor 0.7587 threshold 0.87 kprime 7.9153e-05 band {0.6 1.4}}
    ron {
        tt {
            1.8 {
                {400 2000 1e8}
                {500 1800 3e6}
                {600 1700 5e5}
            }
            3.3 {
                {180 200 260}
                {225 260 330}
                {270 310 400}
            }
        }
    }
}
