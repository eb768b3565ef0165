* Ring supply regulator
.subckt regulator vctrl vreg en ib_reg vdda vss
* Junctions: diffusion strips are 0.34u long. With ng > 1 the drain takes the ng/2 inner strips
* and the source the other ng/2 + 1, and with ng = 1 each side has one strip. Area is
* strips x Wf x 0.34u and perimeter is strips x 2 x (Wf + 0.34u), for a finger width Wf.

* invert en
xinvp enb en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; drives switch gates only
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       ; drives switch gates only

* sink ib_reg and park the mirrors when disabled
xsw nbias en ib_reg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; opens the 10 uA input while disabled
xdiode nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; unit for every NMOS mirror, 5 uA/um, gm/ID = 10 (gmid_nmos table, L=1u)
xoff nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; parks the NMOS mirrors
xpoff pbias en vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; parks the PMOS mirrors

* bias the folding sources
xbn1 pbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 1:1 with xdiode
xbp1 pbias pbias vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; unit of xsrc1/xsrc2, 2.5 uA/um

* Set the PMOS cascode gate one resistor drop below vdda, so the folding nodes sit about
* 0.25 V under vdda. At fast_hot the bias current is 1.6 times nominal and the pass gate sits
* at 0.71 V, so a larger drop puts xcp2 in triode, and the tail and bias noise then reach vreg.
xbn2 pcasc nbias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 1:1 with xdiode
xrp vdda pres vss rppd w=0.5u l=45u b=0                                                          ; 23 kOhm, 0.23 V at 10 uA
xbp2 pcasc pcasc pres vdda sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; same current density as xcp1/xcp2

* Set the NMOS cascode gate one resistor drop above a diode, giving the mirror about 0.25 V.
xbp3 ncasc pbias vdda vdda sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 1:1 with xbp1
xrn ncasc nres vss rppd w=0.5u l=48u b=0                                                         ; 24.5 kOhm, 0.25 V at 10 uA
xbn3 nres nres vss vss sg13_lv_nmos w=1u l=0.26u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; same current density as xcn1/xcn2

* compare vreg with vctrl
xtail tail nbias vss vss sg13_lv_nmos w=160u l=1u ng=80 as=27.88p ad=27.2p ps=191.88u pd=187.2u ; 80 units, 800 uA, 0.27 V across it at ss -40 C with vctrl 0.65 V
xin1 fold1 vreg tail vss sg13_lv_nmos w=640u l=0.5u ng=128 as=110.5p ad=108.8p ps=694.2u pd=683.52u ; gm/ID = 23 at 0.6 uA/um (gmid_nmos table, L=0.5u), 4x gm and area halve the input noise
xin2 fold2 vctrl tail vss sg13_lv_nmos w=640u l=0.5u ng=128 as=110.5p ad=108.8p ps=694.2u pd=683.52u ; matches xin1

* fold into the cascode mirror
xsrc1 fold1 pbias vdda vdda sg13_lv_pmos w=224u l=1u ng=32 as=40.46p ad=38.08p ps=249.56u pd=234.88u ; 56 units, 560 uA, twice the first cut's width for 0.1 V less saturation voltage
xsrc2 fold2 pbias vdda vdda sg13_lv_pmos w=224u l=1u ng=32 as=40.46p ad=38.08p ps=249.56u pd=234.88u ; matches xsrc1
xcp1 mirror pcasc fold1 vdda sg13_lv_pmos w=80u l=0.13u ng=16 as=15.3p ad=13.6p ps=96.12u pd=85.44u ; 160 uA, minimum length for a high folding pole, 2 uA/um for a low saturation voltage
xcp2 gate pcasc fold2 vdda sg13_lv_pmos w=80u l=0.13u ng=16 as=15.3p ad=13.6p ps=96.12u pd=85.44u  ; matches xcp1
xcn1 mirror ncasc low1 vss sg13_lv_nmos w=16u l=0.26u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u ; 10 uA/um, gm/ID = 11 (gmid_nmos table, L=0.26u)
xcn2 gate ncasc low2 vss sg13_lv_nmos w=16u l=0.26u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  ; matches xcn1
xmn1 low1 mirror vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u     ; L=1u rather than 2u keeps the mirror pole above 600 MHz, gm/ID = 7.5 (gmid_nmos table, L=1u)
xmn2 low2 mirror vss vss sg13_lv_nmos w=16u l=1u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u     ; matches xmn1

* drive vreg
xpass vreg gate vdda vdda sg13_lv_pmos w=250u l=0.13u ng=50 as=44.2p ad=42.5p ps=277.7u pd=267u ; 4 mA at 0.24 V drop, ss 125 C, gate above 0.4 V
xup gate en vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; holds the pass gate at vdda while disabled
xdown vreg enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; discharges vreg within 20 ns while disabled

* Hold a minimum load on vreg. At slow_cold and vctrl 0.65 V the ring draws only 0.3 mA, and the
* pass device's pole then falls close enough to the crossing to leave 59.8 degrees of margin.
xbleed vreg nbias vss vss sg13_lv_nmos w=60u l=1u ng=30 as=10.88p ad=10.2p ps=74.88u pd=70.2u ; 30 units, 300 uA, margin 67.6 degrees there

* Miller compensation with a series resistor, which turns the zero of the pass stage into a
* left-half-plane zero near 500 MHz and adds about 14 degrees at the fast corner.
xrz gate zero vss rppd w=4u l=3u b=0                                                             ; 212 Ohm, keeps the zero low enough with the larger capacitor
xcc zero vreg cap_cmim w=48u l=48u                                                               ; 3.46 pF, four times the first cut with the pair's gm

* Keep this decoupling small, because the vreg pole is the second pole of the loop.
xdecap vreg vss cap_cmim w=55u l=55u                                                             ; 4.5 pF
.ends regulator
