# The filter entry of the sizing of specs/vref.spec.
core {
    width 0.35
    filter {w 22 l 22}
}
