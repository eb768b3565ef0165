* Blocks with known device areas
.subckt inner a b vdd vss
* 1 um^2 and 4 um^2 of gate
xmn a b vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp a b vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u ; two fingers
* 10 um^2 of resistor body
xr a b vss rppd w=1u l=10u b=0
* 200 um^2 of MIM, and a wire estimate that is no device
xc a vss cap_cmim w=10u l=20u
cw a vss 5f
* 6 um^2 of kit cell
xcell a b vdd vss testcell_a $ footprint 2 x 3 um
.ends inner

.subckt outer a b c vdd
+ vss
xinner a b vdd vss inner
* 12 um^2: two copies of 3 x 2 um
xmm c b vss vss sg13_lv_nmos w=3u l=2u m=2
.ends outer
