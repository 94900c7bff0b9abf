# A sizing file with every entry but the trim cell.
design {current 5e-08}
r1 {ohms 517298.5}
gain {sim {gain 23.5}}
trim {bits 6}
sink {numerator 9 denominator 17}
core {unit_current 1.25e-8}
r_array {name r_array}
