* ==============================================================================
* strong_latch.spice : ideal latch restored within 2 ps
* ==============================================================================
* storage nodes: q qb

* The weak latch with 100 Ohm restoring paths instead of 50 kOhm, so the
* node recovers during the 5 ps decay and Qcrit depends on the pulse shape.
.param cq=20f cqb=20f gain=1e-2
cq   q   0  {cq}
cqb  qb  0  {cqb}
bq   0   q  i = {gain} * ({vdd} * 0.5 * (1 + tanh((v(q) - v(qb)) / 0.01)) - v(q))
bqb  0   qb i = {gain} * ({vdd} * 0.5 * (1 + tanh((v(qb) - v(q)) / 0.01)) - v(qb))
