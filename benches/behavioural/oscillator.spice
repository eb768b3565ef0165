* Ring, shifter and divider ratio, behavioural
.subckt oscillator vreg ib_shift divided vss

* Every N-th ring edge comes straight from a phase integrator whose tuning table holds the ring's
* frequencies divided by N. An oscillator at the ring's own rate would put two events into every
* ring cycle, and each event cuts the analog time step.
aring vreg divided ring_tuning

* ring supply current, linear near the lock point
bsupply vreg vss i = ring_current + ring_conductance*(v(vreg) - ring_vreg)

* shifter bias pin sink
rsink ib_shift vss 30k
.ends oscillator
