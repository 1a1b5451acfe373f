* Netlist that defines LEAF but not TOP
.subckt LEAF a b
r1 a b 1k
.ends
