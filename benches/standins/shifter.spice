* Level shifter stand-in
.subckt shifter in out ib_shift vreg vddd vss
rib ib_shift vss 30k
bshift out vss v = v(vddd)*(0.5 + 0.5*tanh(40*(v(in) - 0.5*v(vreg))))
.ends shifter
