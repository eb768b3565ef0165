* Bias stand-in
.subckt bias en ib_pump ib_reg ib_shift vdda vss
bpump vdda ib_pump i = 10u*(v(en) > 0.6 ? 1 : 0)
breg vdda ib_reg i = 10u*(v(en) > 0.6 ? 1 : 0)
bshift vdda ib_shift i = 10u*(v(en) > 0.6 ? 1 : 0)
.ends bias
