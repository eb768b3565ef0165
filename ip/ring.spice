* Three-stage band-switched ring
.subckt ring vreg band0 band1 band2 band3 band4 out vss

* Junctions: 0.34 um diffusion per strip, sources on both outer strips for even ng,
* drains on the shared inner strips; ps and pd count every non-gate edge.
* Bit weights rise above binary towards the MSB so that the step stays even where
* the stage load is already large.
* An off switch leaves its capacitor on the drain junction. A weak PMOS then holds the
* bottom plate at vreg, so the plate swings above ground and never turns the switch on
* backwards or forward-biases its junction.

* stage 1
Xmn1 n1 out vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.16p ad=6.8p ps=20.08u pd=3.4u  ; 40u sets about 2 mA from vreg at 0.775 V tt (inverter_delay table: 167 ps for 1u/2u into 20 fF at 0.775 V); L=0.13u since 0.26u puts band 0 below 1 GHz
Xmp1 n1 out vreg vreg sg13_lv_pmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=27.48u pd=6.8u  ; 2.5x NMOS pulls up 1.46 times harder than the NMOS pulls down at 0.775 V tt (gmid tables, L=0.13u: 43 against 74 uA/um), so the rise is the shorter edge at every corner of the tables (1.43 at slow, 1.60 at fast); equal edges would take 1.71x
Xcf1 n1 vss cap_cmim w=6u l=38.5u  ; fixed 350 fF places band 0 near 1.0 GHz at the preset at slow_cold, extracted
Xc1_0 n1 b1_0 cap_cmim w=6u l=4.562u  ; 42 fF LSB, 5.8% of the band 0 load at slow_cold
Xms1_0 b1_0 band0 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; 2.6u per LSB: Ron 250 ohm tt, Ron*C 12 ps against 185 ps stage delay
Xmh1_0 b1_0 band0 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc1_1 n1 b1_1 cap_cmim w=6u l=9.191u  ; 2x LSB +0.2%
Xms1_1 b1_1 band1 vss vss sg13_lv_nmos w=5.21u l=0.13u ng=1 as=1.771p ad=1.771p ps=11.1u pd=11.1u  ; scaled with its capacitor
Xmh1_1 b1_1 band1 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc1_2 n1 b1_2 cap_cmim w=6u l=18.467u  ; 4x LSB +0.4%
Xms1_2 b1_2 band2 vss vss sg13_lv_nmos w=10.44u l=0.13u ng=4 as=2.662p ad=1.775p ps=12.48u pd=1.36u  ; scaled with its capacitor
Xmh1_2 b1_2 band2 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc1_3 n1 b1_3 cap_cmim w=6u l=37.755u  ; 8x LSB +2.5%
Xms1_3 b1_3 band3 vss vss sg13_lv_nmos w=21.32u l=0.13u ng=6 as=4.833p ad=3.624p ps=16.93u pd=2.04u  ; scaled with its capacitor
Xmh1_3 b1_3 band3 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc1_4 n1 b1_4 cap_cmim w=6u l=77.476u  ; 16x LSB +5.1%
Xms1_4 b1_4 band4 vss vss sg13_lv_nmos w=43.72u l=0.13u ng=12 as=8.671p ad=7.432p ps=19.33u pd=4.08u  ; scaled with its capacitor
Xmh1_4 b1_4 band4 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance

* stage 2
Xmn2 n2 n1 vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.16p ad=6.8p ps=20.08u pd=3.4u  ; 40u sets about 2 mA from vreg at 0.775 V tt (inverter_delay table: 167 ps for 1u/2u into 20 fF at 0.775 V); L=0.13u since 0.26u puts band 0 below 1 GHz
Xmp2 n2 n1 vreg vreg sg13_lv_pmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=27.48u pd=6.8u  ; 2.5x NMOS pulls up 1.46 times harder than the NMOS pulls down at 0.775 V tt (gmid tables, L=0.13u: 43 against 74 uA/um), so the rise is the shorter edge at every corner of the tables (1.43 at slow, 1.60 at fast); equal edges would take 1.71x
Xcf2 n2 vss cap_cmim w=6u l=38.5u  ; fixed 350 fF places band 0 near 1.0 GHz at the preset at slow_cold, extracted
Xc2_0 n2 b2_0 cap_cmim w=6u l=4.562u  ; 42 fF LSB, 5.8% of the band 0 load at slow_cold
Xms2_0 b2_0 band0 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; 2.6u per LSB: Ron 250 ohm tt, Ron*C 12 ps against 185 ps stage delay
Xmh2_0 b2_0 band0 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc2_1 n2 b2_1 cap_cmim w=6u l=9.191u  ; 2x LSB +0.2%
Xms2_1 b2_1 band1 vss vss sg13_lv_nmos w=5.21u l=0.13u ng=1 as=1.771p ad=1.771p ps=11.1u pd=11.1u  ; scaled with its capacitor
Xmh2_1 b2_1 band1 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc2_2 n2 b2_2 cap_cmim w=6u l=18.467u  ; 4x LSB +0.4%
Xms2_2 b2_2 band2 vss vss sg13_lv_nmos w=10.44u l=0.13u ng=4 as=2.662p ad=1.775p ps=12.48u pd=1.36u  ; scaled with its capacitor
Xmh2_2 b2_2 band2 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc2_3 n2 b2_3 cap_cmim w=6u l=37.755u  ; 8x LSB +2.5%
Xms2_3 b2_3 band3 vss vss sg13_lv_nmos w=21.32u l=0.13u ng=6 as=4.833p ad=3.624p ps=16.93u pd=2.04u  ; scaled with its capacitor
Xmh2_3 b2_3 band3 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc2_4 n2 b2_4 cap_cmim w=6u l=77.476u  ; 16x LSB +5.1%
Xms2_4 b2_4 band4 vss vss sg13_lv_nmos w=43.72u l=0.13u ng=12 as=8.671p ad=7.432p ps=19.33u pd=4.08u  ; scaled with its capacitor
Xmh2_4 b2_4 band4 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance

* stage 3
Xmn3 out n2 vss vss sg13_lv_nmos w=40u l=0.13u ng=10 as=8.16p ad=6.8p ps=20.08u pd=3.4u  ; 40u sets about 2 mA from vreg at 0.775 V tt (inverter_delay table: 167 ps for 1u/2u into 20 fF at 0.775 V); L=0.13u since 0.26u puts band 0 below 1 GHz
Xmp3 out n2 vreg vreg sg13_lv_pmos w=100u l=0.13u ng=20 as=18.7p ad=17p ps=27.48u pd=6.8u  ; 2.5x NMOS pulls up 1.46 times harder than the NMOS pulls down at 0.775 V tt (gmid tables, L=0.13u: 43 against 74 uA/um), so the rise is the shorter edge at every corner of the tables (1.43 at slow, 1.60 at fast); equal edges would take 1.71x
Xcf3 out vss cap_cmim w=6u l=38.5u  ; fixed 350 fF places band 0 near 1.0 GHz at the preset at slow_cold, extracted
Xc3_0 out b3_0 cap_cmim w=6u l=4.562u  ; 42 fF LSB, 5.8% of the band 0 load at slow_cold
Xms3_0 b3_0 band0 vss vss sg13_lv_nmos w=2.6u l=0.13u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  ; 2.6u per LSB: Ron 250 ohm tt, Ron*C 12 ps against 185 ps stage delay
Xmh3_0 b3_0 band0 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc3_1 out b3_1 cap_cmim w=6u l=9.191u  ; 2x LSB +0.2%
Xms3_1 b3_1 band1 vss vss sg13_lv_nmos w=5.21u l=0.13u ng=1 as=1.771p ad=1.771p ps=11.1u pd=11.1u  ; scaled with its capacitor
Xmh3_1 b3_1 band1 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc3_2 out b3_2 cap_cmim w=6u l=18.467u  ; 4x LSB +0.4%
Xms3_2 b3_2 band2 vss vss sg13_lv_nmos w=10.44u l=0.13u ng=4 as=2.662p ad=1.775p ps=12.48u pd=1.36u  ; scaled with its capacitor
Xmh3_2 b3_2 band2 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc3_3 out b3_3 cap_cmim w=6u l=37.755u  ; 8x LSB +2.5%
Xms3_3 b3_3 band3 vss vss sg13_lv_nmos w=21.32u l=0.13u ng=6 as=4.833p ad=3.624p ps=16.93u pd=2.04u  ; scaled with its capacitor
Xmh3_3 b3_3 band3 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
Xc3_4 out b3_4 cap_cmim w=6u l=77.476u  ; 16x LSB +5.1%
Xms3_4 b3_4 band4 vss vss sg13_lv_nmos w=43.72u l=0.13u ng=12 as=8.671p ad=7.432p ps=19.33u pd=4.08u  ; scaled with its capacitor
Xmh3_4 b3_4 band4 vreg vreg sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak keeper, far above the capacitor reactance
.ends ring
