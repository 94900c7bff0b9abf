key {
    spec {block vref emitter_ratio 2}
    library /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice
}
