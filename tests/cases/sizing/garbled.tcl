# A sizing file cut off in the middle of an entry.
design {current 5e-08
r1 {ohms
