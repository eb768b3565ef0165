* Charge pump with steered binary current DAC
.subckt pump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 hold ib_pump vctrl vdda vss
* Junction areas: each diffusion strip is 0.34 um long and finger wide, and each terminal
* takes (ng+1)/2 strips, so as = ad = (ng+1)/2 * (w/ng) * 0.34 um.

* reference diode
xref ib_pump ib_pump vss vss sg13_lv_nmos w=10u l=2u ng=10 as=1.87p ad=1.87p ps=14.74u pd=14.74u ; ten units of 1u/2u, 1 uA/um at gm/ID 14 (gmid_nmos table, L=2u)

* cascode bias
xcasmirror pbias ib_pump vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.51p ad=0.51p ps=4.02u pd=4.02u ; two units, 2 uA
xcasdiodep pbias pbias vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5 uA/um, gm/ID 12 (gmid_pmos table, L=2u)
xcassource vcn pbias vdda vdda sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copies 2 uA
xcasupper vcn vcn casmid vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two stacked diodes put vcn near 0.7 V
xcaslower casmid casmid vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA/um, vgs about 0.33 V (gmid_nmos table, L=2u)

* down current DAC
xdnsource0 dntap0 ib_pump vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.51p ad=0.51p ps=4.02u pd=4.02u ; unit source of two 1u/2u fingers at 1 uA each, 2 uA, weight 1
xdnswitch0 dnsum icp0 dntap0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drop under 5 mV
xdnsource1 dntap1 ib_pump vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u ; weight 2
xdnswitch1 dnsum icp1 dntap1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drop under 5 mV
xdnsource2 dntap2 ib_pump vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.53p ad=1.53p ps=12.06u pd=12.06u ; weight 4
xdnswitch2 dnsum icp2 dntap2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drop under 5 mV
xdnsource3 dntap3 ib_pump vss vss sg13_lv_nmos w=16u l=2u ng=16 as=2.89p ad=2.89p ps=22.78u pd=22.78u ; weight 8
xdnswitch3 dnsum icp3 dntap3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; drop under 5 mV
xdnsource4 dntap4 ib_pump vss vss sg13_lv_nmos w=32u l=2u ng=32 as=5.61p ad=5.61p ps=44.22u pd=44.22u ; weight 16
xdnswitch4 dnsum icp4 dntap4 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u ; drop under 5 mV
xdnsource5 dntap5 ib_pump vss vss sg13_lv_nmos w=64u l=2u ng=64 as=11.05p ad=11.05p ps=87.1u pd=87.1u ; weight 32
xdnswitch5 dnsum icp5 dntap5 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u ; drop under 5 mV
xdncascode ndn vcn dnsum vss sg13_lv_nmos w=32u l=0.5u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u ; 4 uA/um at 126 uA keeps the sum node above 0.25 V

* up reference DAC
xuprefsource0 upreftap0 ib_pump vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.51p ad=0.51p ps=4.02u pd=4.02u ; unit source of two 1u/2u fingers at 1 uA each, 2 uA, weight 1
xuprefswitch0 uprefsum icp0 upreftap0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drop under 5 mV
xuprefsource1 upreftap1 ib_pump vss vss sg13_lv_nmos w=4u l=2u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u ; weight 2
xuprefswitch1 uprefsum icp1 upreftap1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drop under 5 mV
xuprefsource2 upreftap2 ib_pump vss vss sg13_lv_nmos w=8u l=2u ng=8 as=1.53p ad=1.53p ps=12.06u pd=12.06u ; weight 4
xuprefswitch2 uprefsum icp2 upreftap2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drop under 5 mV
xuprefsource3 upreftap3 ib_pump vss vss sg13_lv_nmos w=16u l=2u ng=16 as=2.89p ad=2.89p ps=22.78u pd=22.78u ; weight 8
xuprefswitch3 uprefsum icp3 upreftap3 vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; drop under 5 mV
xuprefsource4 upreftap4 ib_pump vss vss sg13_lv_nmos w=32u l=2u ng=32 as=5.61p ad=5.61p ps=44.22u pd=44.22u ; weight 16
xuprefswitch4 uprefsum icp4 upreftap4 vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u ; drop under 5 mV
xuprefsource5 upreftap5 ib_pump vss vss sg13_lv_nmos w=64u l=2u ng=64 as=11.05p ad=11.05p ps=87.1u pd=87.1u ; weight 32
xuprefswitch5 uprefsum icp5 upreftap5 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u ; drop under 5 mV
xuprefcascode vgp vcn uprefsum vss sg13_lv_nmos w=32u l=0.5u ng=8 as=6.12p ad=6.12p ps=39.06u pd=39.06u ; 4 uA/um at 126 uA keeps the sum node above 0.25 V

* up source
xupdiode vgp vgp vdda vdda sg13_lv_pmos w=480u l=2u ng=48 as=83.3p ad=83.3p ps=506.7u pd=506.7u ; 0.26 uA/um at 126 uA, gm/ID 15, vdsat near 0.13 V (gmid_pmos table, L=2u)
xupsource nup vgp vdda vdda sg13_lv_pmos w=480u l=2u ng=48 as=83.3p ad=83.3p ps=506.7u pd=506.7u ; matches xupdiode

* hold gating
xholdinv holdb hold vdda vss sg13g2_inv_1
xupgate upon upb hold vdda vss sg13g2_nor2_2
xupbgate upoff up holdb vdda vss sg13g2_nand2_2
xdngate dnon dnb hold vdda vss sg13g2_nor2_2
xdnbgate dnoff dn holdb vdda vss sg13g2_nand2_2
Cwupon upon vss 3f ; 30 um of Metal2 at 0.1 fF/um to both gates
Cwupoff upoff vss 3f ; 30 um of Metal2 at 0.1 fF/um
Cwdnon dnon vss 3f ; 30 um of Metal2 at 0.1 fF/um
Cwdnoff dnoff vss 3f ; 30 um of Metal2 at 0.1 fF/um

* up steering
* Near 0.8 V the PMOS carries the current, and its channel and overlap charge comes back unevenly at the
* two edges. With the NMOS at half its width this left 1.3 fC of net up charge a cycle at code 14, so the
* NMOS is made wider than the PMOS to cancel it. With the 2 uA unit the gates are doubled and driven by
* _2 cells, and the NMOS was widened again from 14u to 21u to bring the offset at tt back near zero.
xupoutn vctrl upon nup vss sg13_lv_nmos w=21u l=0.13u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u ; 21u against 8u of PMOS cancels the switching charge near 0.78 V
xupoutp vctrl upoff nup vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; carries the high end of the window, sized with xupoutn
xupidlen idle upoff nup vss sg13_lv_nmos w=21u l=0.13u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u ; copy of the output gate
xupidlep idle upon nup vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; copy of the output gate
Cwnup nup vss 2f ; 20 um of Metal2 at 0.1 fF/um

* down steering
xdnoutn vctrl dnon ndn vss sg13_lv_nmos w=21u l=0.13u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u ; same balance as xupoutn
xdnoutp vctrl dnoff ndn vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; an NMOS alone would not pass 0.9 V at 1.14 V
xdnidlen idle dnoff ndn vss sg13_lv_nmos w=21u l=0.13u ng=3 as=4.76p ad=4.76p ps=29.36u pd=29.36u ; copy of the output gate
xdnidlep idle dnon ndn vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.02u pd=13.02u ; copy of the output gate
Cwndn ndn vss 2f ; 20 um of Metal2 at 0.1 fF/um

* idle node follower
* Two stages hold idle on vctrl. Both drains of the input pair sit one PMOS gate voltage below vdda,
* because the output PMOS runs at the loads' current density, so the first stage has no
* systematic offset.
xfoltail tail ib_pump vss vss sg13_lv_nmos w=40u l=2u ng=40 as=6.97p ad=6.97p ps=54.94u pd=54.94u ; 40 units, 40 uA
xfolinp folout vctrl tail vss sg13_lv_nmos w=80u l=2u ng=16 as=14.45p ad=14.45p ps=90.78u pd=90.78u ; the old W/L at sixteen times the area, 160 um^2 for 0.3 mV of Vth spread against 1.2 mV
xfolinn folmirror idle tail vss sg13_lv_nmos w=80u l=2u ng=16 as=14.45p ad=14.45p ps=90.78u pd=90.78u ; matches xfolinp, takes the feedback so the output PMOS inverts back
xfolloadd folmirror folmirror vdda vdda sg13_lv_pmos w=40u l=0.5u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u ; 0.5 uA/um keeps the pair's drains high enough for vctrl at 0.9 V at fast_hot
xfolload folout folmirror vdda vdda sg13_lv_pmos w=40u l=0.5u ng=4 as=8.5p ad=8.5p ps=51.7u pd=51.7u ; matches xfolloadd
xfoldrive idle folout vdda vdda sg13_lv_pmos w=160u l=0.5u ng=16 as=28.9p ad=28.9p ps=175.78u pd=175.78u ; four loads at their density, 80 uA, sources far more when folout drops
xfolsink idle ib_pump vss vss sg13_lv_nmos w=80u l=2u ng=80 as=13.77p ad=13.77p ps=108.54u pd=108.54u ; 80 units, 80 uA
xfolzero folout folzero vss rppd w=1u l=6u b=0 ; 6 squares at 260 ohm/sq, 1.6 kOhm, about 1/gm of xfoldrive to move the right-half-plane zero out
xfolcomp folzero idle cap_cmim w=45u l=45u ; 2025 um^2, 3.0 pF Miller capacitor, about 20 MHz of gain-bandwidth against the second pole on xidlecap
xidlecap idle vss cap_cmim w=51u l=51u ; 2601 um^2, 3.9 pF, absorbs the parked current during pump pulses
.ends pump
