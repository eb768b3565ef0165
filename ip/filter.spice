* Loop filter with preset
.subckt filter vctrl preset vdda vss
* Junction areas: each diffusion strip is 0.34 um long and finger wide, and each terminal
* takes (ng+1)/2 strips, so as = ad = (ng+1)/2 * (w/ng) * 0.34 um.

* zero resistor
xrzero vctrl vcap vss rppd w=4u l=24.5u b=0 ; 6.125 squares at 260 ohm/sq plus 10 ohm of ends give 1.6 kOhm, which keeps its jitter under 4 ps at the same bandwidth

* integrating capacitor (250 pF)
* 32 equal devices, each under the kit's largest MIM device (5625 um^2). With the kit's
* area and edge terms they add up to 250.10 pF, against 250.09 pF for the 20 devices before.
xcmain0 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain1 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain2 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain3 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain4 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain5 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain6 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain7 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain8 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain9 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain10 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain11 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain12 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain13 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain14 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain15 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain16 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain17 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain18 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain19 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain20 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain21 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain22 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain23 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain24 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain25 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain26 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain27 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain28 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain29 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain30 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF
xcmain31 vcap vss cap_cmim w=72.13u l=72.13u ; 5203 um^2, 7.82 pF

* pole capacitor
xcpole vctrl vss cap_cmim w=57.75u l=57.75u ; 3335 um^2, 5.0 pF, C/Cp = 50

* preset reference
* vctrl is preset to the source-gate voltage of a PMOS replica of the ring at 45 uA/um, which
* follows the ring's speed over process and temperature and not the supply. Its 500 uA is a
* mirror of Vgs/R, an NMOS at 100 uA/um across rppd, which stays within 5% over the corners
* because the gate voltage and the resistor rise together at ss and fall together at ff.
xpresetinv presetb preset vdda vss sg13g2_inv_1
xrefpark pgate preset vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the mirror off while preset is low
xrefclear vgs presetb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the OTA tail off while preset is low
xrefstart vgs presetb vdda vdda sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; about 1 uA start-up, 2% of the replica current
xmirvgs vgs pgate vdda vdda sg13_lv_pmos w=20u l=0.26u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u ; unit 50 uA in weak inversion, saturated with 0.25 V across it
xmirres vres pgate vdda vdda sg13_lv_pmos w=20u l=0.26u ng=4 as=4.25p ad=4.25p ps=26.7u pd=26.7u ; unit 50 uA
xvgs vgs vgs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 100 uA/um, where Vgs/R holds the current within 5% over the corners
xrref vres vss vss rppd w=1u l=59.5u b=0 ; 15.5 kOhm sets 50 uA at 0.78 V
cwref vres vss 5f ; wire estimate: 40 um Metal1 at 0.12 fF/um

* reference amplifier
* pgate rises when vres is above vgs, which lowers the current, so the loop settles at vres = vgs.
xotatail tail vgs vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 10 uA, L=1u stays saturated under the pair
xotaplus otamirror vres tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low offset against the 5 mV budget
xotaminus pgate vgs tail vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xotaplus
xotaloadd otamirror otamirror vdda vdda sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide enough to carry the tail with pgate near the mirror gate
xotaload pgate otamirror vdda vdda sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches xotaloadd

* preset replica
xmirout tap pgate vdda vdda sg13_lv_pmos w=200u l=0.26u ng=40 as=34.85p ad=34.85p ps=218.9u pd=218.9u ; 10 units, 500 uA charges 250 pF by 0.8 V in 400 ns
xreplica vss vss tap tap sg13_lv_pmos w=11.2u l=0.13u ng=2 as=2.856p ad=2.856p ps=17.82u pd=17.82u ; ring PMOS length, 500 uA in 11.2 um (44.6 uA/um) sets the preset level
cwtap tap vss 10f ; wire estimate: 80 um Metal2 at 0.13 fF/um

* preset switches
* The capacitor is preset from its own plate, so it does not charge through the zero resistor.
xcapswitchn vcap preset tap vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; L=0.5u keeps the off leakage low at 125 C
xcapswitchp vcap presetb tap vdda sg13_lv_pmos w=48u l=0.5u ng=6 as=9.52p ad=9.52p ps=58.38u pd=58.38u ; about 500 ohm near 0.8 V, so the charge is not held back by the switch
xctrlswitchn vctrl preset tap vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds vctrl against pump leakage
xctrlswitchp vctrl presetb tap vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds vctrl against pump leakage
.ends filter
