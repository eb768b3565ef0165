* AC-coupled level shifter
.subckt shifter in out ib_shift vreg vddd vss

* Junctions: 0.34 um diffusion per strip, sources on both outer strips for even ng,
* drains on the shared inner strips; ps and pd count every non-gate edge.
* The input is held at the trip point of a replica inverter rather than by feedback
* from its own output, so the crossing sits at the mean of the ring swing whatever
* the output duty. vreg is not used.

* coupling and bias
Xcouple in g cap_cmim w=6u l=6u  ; 55 fF, about 4x the load at g so about 80% of the ring swing arrives
Xrbias g vm vss rppd w=0.5u l=150u b=0  ; 78 kohm: RC about 5 ns, droop small at the slowest band
Cwg g vss 2f  ; wire estimate: 15 um Metal2 at 0.12 fF/um

* replica trip point
Xmnreplica vm vm vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same size as the input inverter so the trip points match
Xmpreplica vm vm vddd vddd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u  ; same size as the input inverter
Xcvm vm vss cap_cmim w=8u l=8u  ; 100 fF keeps vm quiet against kickback through the resistor

* input inverter
Xmn1 x1 g vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; follows the fastest band, 2.75 GHz at 0.90 V at fast_hot (osc bench)
Xmp1 x1 g vddd vddd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u  ; trip point near vddd/2
Cwx1 x1 vss 2f  ; wire estimate: 15 um Metal1 at 0.12 fF/um

* second inverter
Xmn2 x2 x1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; fanout 3 towards the output stage
Xmp2 x2 x1 vddd vddd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u  ; equal rise and fall
Cwx2 x2 vss 2f  ; wire estimate: 15 um Metal1 at 0.12 fF/um

* output inverter
Xmn3 out x2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=0.68u  ; 30 fF load with 30 ps edges
Xmp3 out x2 vddd vddd sg13_lv_pmos w=8.8u l=0.13u ng=2 as=2.992p ad=1.496p ps=18.96u pd=0.68u  ; equal rise and fall
Cwout out vss 2f  ; wire estimate: 15 um Metal2 at 0.12 fF/um

* bias pin sink
Xmsink ib_shift ib_shift vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; takes the bias current so its mirror stays in saturation
.ends shifter
