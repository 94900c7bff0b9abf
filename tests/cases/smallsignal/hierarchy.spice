* A divider inside a subcircuit, with a node of its own and one of a child
.subckt half A B
R1 A M 1k
R2 M B 1k
.ends
.subckt pair TOP BOTTOM
XH1 TOP MID half
XH2 MID BOTTOM half
.ends
XP vdd 0 pair
