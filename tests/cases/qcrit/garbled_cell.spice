* ==============================================================================
* garbled_cell.spice : plain_cell netlist that ngspice cannot read
* ==============================================================================
.subckt plain_cell bl blb wl q qb vdd vss
xpd_q    q    qb   vss  vss  no_such_device w=0.40u l=0.13u ng=1
rbroken  q
.ends plain_cell
