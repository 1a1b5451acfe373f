* ==============================================================================
* weak_latch.spice : ideal latch, 20 fF on both storage nodes
* ==============================================================================
* storage nodes: q qb

* Each node is pulled through 50 kOhm towards the rail that the sign of
* v(q) - v(qb) selects, so the cell trips where q crosses qb and Qcrit is
* 20 fF times the full supply.
.param cq=20f cqb=20f gain=2e-5
cq   q   0  {cq}
cqb  qb  0  {cqb}
bq   0   q  i = {gain} * ({vdd} * 0.5 * (1 + tanh((v(q) - v(qb)) / 0.01)) - v(q))
bqb  0   qb i = {gain} * ({vdd} * 0.5 * (1 + tanh((v(qb) - v(q)) / 0.01)) - v(qb))
