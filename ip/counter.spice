* Pulse-swallow counter
.subckt counter clk n0 n1 n2 n3 n4 rstb mod fb_clk vddd vss

* N = 4P + S with P = 3 + n4 and S = {n1, n0}. n2 and n3 follow from the legal range 12 to 18 and are not used.
* Frame states (a, b) run 00 10 11 (01) for k = 0 to P-1, and fb_clk = a is high for k = 1 and 2.

* frame state
Xa fb_clk a_n clk bn rstb vddd vss sg13g2_dfrbp_1 $ Q drives only fb_clk, the logic uses Q_N
Xb bn b clk bn_next rstb vddd vss sg13g2_dfrbp_1
Xbnext bn_next b p4_n a_n vddd vss sg13g2_a21o_1

* load n at the frame boundary
* Reset leaves (a, b) = 01, the last state of a frame, so the first clock loads n.
* The load edge comes one prescaler cycle before fb_clk rises. Change n just after an fb_clk rising edge to avoid loading a mix of old and new bits.
Xload load b bn_next vddd vss sg13g2_and2_1
Xmp4 p4_next p4 n4 load vddd vss sg13g2_mux2_1
Xms1 s1_next s1 n1 load vddd vss sg13g2_mux2_1
Xms0 s0_next s0 n0 load vddd vss sg13g2_mux2_1
Xp4 p4 p4_n clk p4_next rstb vddd vss sg13g2_dfrbp_1
Xs1 s1 s1_n clk s1_next rstb vddd vss sg13g2_dfrbp_1
Xs0 s0 s0_n clk s0_next rstb vddd vss sg13g2_dfrbp_1

* The prescaler reads mod no sooner than four input cycles after this clock edge, so mod is decoded without a register.
* swallow while k < S
Xm1 m1 a_n s0 vddd vss sg13g2_nand2_1
Xm2 m2 s1_n m1 vddd vss sg13g2_nand2_1
Xm3 m3 bn m2 vddd vss sg13g2_nand2_1
Xm4 m4 a_n bn s1_n s0_n vddd vss sg13g2_or4_1
Xmod mod m3 m4 vddd vss sg13g2_nand2_1

* wire loads
Cwclk clk vss 3f $ 30 um of Metal2 over five clock pins
Cwfb fb_clk vss 1f $ 10 um of Metal1 to the output pin
Cwmod mod vss 2f $ 20 um of Metal2 to the prescaler
.ends
