* TSPC 4/5 prescaler
.subckt prescaler clk mod out vddd vss

* Every device has one finger with 0.34 um of diffusion at each end (as = ad = W*0.34u, ps = pd = 2*(W+0.34u)).
* The states (A B C) run 000 100 110 01x and, with mod = 1, 001, from A+ = nor(B, C), B+ = A and C+ = B and mod.
* Only the edge that leaves 01x decides the ratio, and out (not B) rises on it, so the counter has four input cycles to settle mod.
* Stage 3 of each flop dips by up to 0.3 V while its y node falls. The loop inverter keeps this off nb (5 mV at ff).

* flop A, stage 1 merges nand(nb, qc_n)
XPa1 pa1 nb vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68u pd=3.68u $ parallel pair matches the series n pair
XPa2 pa1 qc_n vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68u pd=3.68u $ parallel pair matches the series n pair
XPa3 xa clk pa1 vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68u pd=3.68u $ in series with data pmos, so sized alike
XNa1 xa nb na1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u $ two in series, 2x the single n
XNa2 na1 qc_n vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u $ two in series, 2x the single n
XPa4 ya clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ precharge has half a period
XNa3 ya xa na2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ fast evaluate keeps the stage 3 dip short
XNa4 na2 clk vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ fast evaluate keeps the stage 3 dip short
XPa5 qa_n ya vddd vddd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ drives flop B stage 1
XNa5 qa_n ya na3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ weak, limits the dip while ya falls
XNa6 na3 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ weak, limits the dip while ya falls

* flop B
XPb1 pb1 qa_n vddd vddd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ 2x the n for the p mobility
XPb2 xb clk pb1 vddd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ in series with data pmos, so sized alike
XNb1 xb qa_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u $ single n, near minimum for low clock load
XPb3 yb clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ precharge has half a period
XNb2 yb xb nb2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ fast evaluate keeps the stage 3 dip short
XNb3 nb2 clk vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ fast evaluate keeps the stage 3 dip short
XPb4 qb yb vddd vddd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ drives flop C and the inverter
XNb4 qb yb nb3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ weak, limits the dip while yb falls
XNb5 nb3 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ weak, limits the dip while yb falls

* flop C, stage 1 merges nand(qb, mod)
XPc1 pc1 qb vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68u pd=3.68u $ parallel pair matches the series n pair
XPc2 pc1 mod vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68u pd=3.68u $ parallel pair matches the series n pair
XPc3 xc clk pc1 vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=5.1e-13 ad=5.1e-13 ps=3.68u pd=3.68u $ in series with data pmos, so sized alike
XNc1 xc qb nc1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u $ two in series, 2x the single n
XNc2 nc1 mod vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u $ slow static input placed at the rail side
XPc4 yc clk vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ precharge has half a period
XNc3 yc xc nc2 vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ fast evaluate keeps the stage 3 dip short
XNc4 nc2 clk vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ fast evaluate keeps the stage 3 dip short
XPc5 qc_n yc vddd vddd sg13_lv_pmos w=1.0u l=0.13u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68u pd=2.68u $ drives flop A stage 1
XNc5 qc_n yc nc3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ weak, limits the dip while yc falls
XNc6 nc3 clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88u pd=1.88u $ weak, limits the dip while yc falls

* loop inverter
XPi nb qb vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u $ 1.6x the n
XNi nb qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u $ small load on qb

* output buffer
XPo1 ob nb vddd vddd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=2.72e-13 ad=2.72e-13 ps=2.28u pd=2.28u $ small load on nb
XNo1 ob nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68u pd=1.68u $ small load on nb
XPo2 out ob vddd vddd sg13_lv_pmos w=2.0u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68u pd=4.68u $ about 20 fF of counter clock, 52 ps (inverter_delay table, L=0.13u, 1u/2u, 20 fF)
XNo2 out ob vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=4.08e-13 ad=4.08e-13 ps=3.08u pd=3.08u $ about 20 fF of counter clock, see XPo2

* wire loads
Cwclk clk vss 3f $ 30 um of Metal2 at 0.1 fF/um
Cwqa qa_n vss 1f $ 10 um of Metal1
Cwqb qb vss 1.5f $ 15 um of Metal1, two fanouts
Cwqc qc_n vss 1f $ 10 um of Metal1
Cwnb nb vss 1f $ 10 um of Metal1
Cwxa xa vss 0.3f $ 3 um local
Cwxb xb vss 0.3f $ 3 um local
Cwxc xc vss 0.3f $ 3 um local
Cwya ya vss 0.3f $ 3 um local
Cwyb yb vss 0.3f $ 3 um local
Cwyc yc vss 0.3f $ 3 um local
Cwob ob vss 0.3f $ 3 um local
Cwout out vss 3f $ 30 um of Metal2 to the counter
.ends
