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
            27 {dveb 1.819804e-02 ratio n/a}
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
