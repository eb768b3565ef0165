* Regulator stand-in, one pole at 100 MHz
.subckt regulator vctrl vreg en ib_reg vdda vss
rib ib_reg vss 30k
bfollow drive vss v = v(vctrl)*(v(en) > 0.6 ? 1 : 0)
rpole drive vreg 10
cpole vreg vss 159p
.ends regulator
