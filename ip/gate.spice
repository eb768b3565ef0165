* Glitch-free output gate
.subckt gate clk gate_en clr clk_out vddd vss

* clear to the active-low resets
xclear reset_n clr vddd vss sg13g2_inv_1

* synchronise gate_en on rising clk
* Two flops give a full period of the output clock (1.1 ns or more, at 900 MHz or below) to resolve metastability.
xsync1 sync1 sync1_n clk gate_en reset_n vddd vss sg13g2_dfrbp_1
xsync2 sync2 sync2_n clk sync1 reset_n vddd vss sg13g2_dfrbp_1

* hold the enable while clk is high
* The latch only follows sync2 while clk is low, so the enable moves while the AND output is held low.
xlatch enable enable_n sync2 clk reset_n vddd vss sg13g2_dllr_1

* gate and drive
* clk goes to input A, the NMOS next to the output, so the clock edge sees the faster arc.
* Every path from clk to clk_out passes one rising and one falling kit inverter edge, and the output pair is
* sized for equal rise and fall, so clk_out keeps the duty of clk.
* Junctions of the output pair: 0.34 um of diffusion at every strip, drains inside (ng/2 drain strips,
* ng/2+1 source strips), area = strips*W/ng*0.34u, perimeter = strips*2*(W/ng+0.34u).
xnand gated_n clk enable vddd vss sg13g2_nand2_2    ; light load (inv_2), so the clock arc adds little skew
xbuf1 gated gated_n vddd vss sg13g2_inv_2           ; fanout 2 into inv_4
xbuf2 gated_b gated vddd vss sg13g2_inv_4           ; fanout 3 into the 24 um output pair
xdrn clk_out gated_b vss vss sg13_lv_nmos w=6u l=0.13u ng=6 ad=1.02e-12 as=1.36e-12 pd=8.04e-06 ps=1.072e-05     ; 100 fF in about 50 ps (inverter_delay table, wn=4 wp=8, 80 fF: 50 ps at tt)
xdrp clk_out gated_b vddd vddd sg13_lv_pmos w=18u l=0.13u ng=12 ad=3.06e-12 as=3.57e-12 pd=2.208e-05 ps=2.576e-05 ; 3 times the NMOS for equal rise and fall (duty 49.9 to 50.1% at tt, slow, fast)

* estimated wire loads, Metal1 and Metal2 at about 0.1 fF/um
Cwclk clk vss 4f            ; 40 um spine to both flops, the latch and the NAND
Cwreset_n reset_n vss 2f    ; 20 um to both flops and the latch
Cwsync1 sync1 vss 0.5f      ; 5 um flop to flop
Cwsync2 sync2 vss 0.5f      ; 5 um flop to latch
Cwenable enable vss 0.5f    ; 5 um latch to NAND
Cwgated_n gated_n vss 0.5f  ; 5 um NAND to inv_2
Cwgated gated vss 0.5f      ; 5 um inv_2 to inv_4
Cwgated_b gated_b vss 1f    ; 10 um inv_4 to the output pair
Cwclk_out clk_out vss 2f    ; 20 um output pair to the pin
.ends
