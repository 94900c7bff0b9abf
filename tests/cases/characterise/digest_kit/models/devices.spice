* Devices of the digest cases, with a nested read
.include nested.spice
.subckt unit a b
r1 a b {sheet}
.ends unit
