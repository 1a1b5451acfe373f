* Netlist that defines the cell TOP of the described layouts
.subckt TOP a b
r1 a b 1k
.ends
