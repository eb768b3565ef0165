* Tri-state phase detector
.subckt pfd ref fb up upb dn dnb vdda vss

* state flops
xflopup qup qupb ref vdda rstb vdda vss sg13g2_dfrbp_1
xflopdn qdn qdnb fb vdda rstb vdda vss sg13g2_dfrbp_1
Cwqup qup vss 1.5f ; 15 um of Metal2 at 0.1 fF/um
Cwqupb qupb vss 1.5f ; 15 um of Metal2 at 0.1 fF/um
Cwqdn qdn vss 1.5f ; 15 um of Metal2 at 0.1 fF/um
Cwqdnb qdnb vss 1.5f ; 15 um of Metal2 at 0.1 fF/um

* reset when both are set
* The nand2 and dlygate4sd1 add about 210 ps at tt, so both pump branches stay on long enough to remove the dead zone.
xresetand rst qup qdn vdda vss sg13g2_nand2_1
xresetdelay rstb rst vdda vss sg13g2_dlygate4sd1_1
Cwrst rst vss 1f ; 10 um of Metal2 at 0.1 fF/um
Cwrstb rstb vss 2f ; 20 um of Metal2 at 0.1 fF/um to both flops

* up outputs
* The single inverter is loaded with a spare inv_2 so that up crosses within about 15 ps of upb, which has two stages.
xupdrive up qupb vdda vss sg13g2_inv_1
xupload upload up vdda vss sg13g2_inv_2
xupbdrive upb qupb vdda vss sg13g2_buf_1
Cwup up vss 5f ; 50 um of Metal2 at 0.1 fF/um to the pump
Cwupb upb vss 5f ; 50 um of Metal2 at 0.1 fF/um to the pump

* down outputs
xdndrive dn qdnb vdda vss sg13g2_inv_1
xdnload dnload dn vdda vss sg13g2_inv_2
xdnbdrive dnb qdnb vdda vss sg13g2_buf_1
Cwdn dn vss 5f ; 50 um of Metal2 at 0.1 fF/um to the pump
Cwdnb dnb vss 5f ; 50 um of Metal2 at 0.1 fF/um to the pump
.ends pfd
