* ring: every band of the ring alone at the window ceiling, fed through the regulator's output impedance and loaded by the shifter's input stage

* supply
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 0.5
Cddd vddd 0 200p

* vreg from a source through the regulator's output impedance
* The network fits the regulator's output impedance from 1 MHz to 10 GHz within 15%, measured
* by AC current into vreg at slow_cold, vctrl 0.90 V, 2.6 mA load: 1.1 Ohm at 1 MHz, 13.5 Ohm
* at 100 MHz, 30 Ohm at 1 GHz, 8.8 Ohm at 3 GHz. The loop's gain falls above 10 MHz, so the
* branch turns inductive, and the pass device and its Miller capacitor take over near 1 GHz.
Vvreg vreg_src 0 0.90
Rzout vreg_src vreg_loop 1.19
Lzout vreg_loop vreg 22.4n
Rzpass vreg_src vreg 38.4
Czpass vreg_src vreg 5.46p

* band code
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Bband0 band0_src 0 V = v(sel0)*v(vddd)
Bband1 band1_src 0 V = v(sel1)*v(vddd)
Bband2 band2_src 0 V = v(sel2)*v(vddd)
Bband3 band3_src 0 V = v(sel3)*v(vddd)
Bband4 band4_src 0 V = v(sel4)*v(vddd)
Rband0 band0_src band0 200
Rband1 band1_src band1 200
Rband2 band2_src band2 200
Rband3 band3_src band3 200
Rband4 band4_src band4 200

* ring
Xring vreg band0 band1 band2 band3 band4 ring_out 0 ring

* shifter input stage as load, with the sizes of Xcouple, Xrbias, Xmnreplica, Xmpreplica,
* Xcvm, Xmn1 and Xmp1 of ip/shifter.spice, and the gates of its second inverter on x1
Xcouple ring_out g cap_cmim w=6u l=6u
Xrbias g vm 0 rppd w=0.5u l=150u b=0
Xmnreplica vm vm 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmpreplica vm vm vddd vddd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
Xcvm vm 0 cap_cmim w=8u l=8u
Xmn1 x1 g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmp1 x1 g vddd vddd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
Xmn2 x2 x1 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xmp2 x2 x1 vddd vddd sg13_lv_pmos w=3.3u l=0.13u ng=1 as=1.122p ad=1.122p ps=7.28u pd=7.28u

* Hold the ring's output at 0 through the operating point, as in the osc bench, so the odd
* ring has one DC state. The switch opens at the first step.
Vringhold ringhold 0 pwl(0 1 1p 1 2p 0)
Sringstart ring_out 0 ringhold 0 ring_start
.model ring_start sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

.option rshunt=1e9
.option method=trap

.control
set num_threads=1
set noinit
optran 1 1 1 1n 1u 0
echo "band vctrl freq_mhz duty_pct" > ring_table.txt

* Sweep down the bands, so that every run is sized from a faster one
set period = 0
foreach vc 0.90
  foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    * Size the run from the band above. A run with too few cycles is rerun once, sized
    * from its first cycle.
    if $period = 0
      let tmax = 8p
      let tstop = 30n
    else
      let tmax = $period/55
      let tstop = 6n + 12*1.12*$period
    end
    set run_tmax = "$&tmax"
    set run_tstop = "$&tstop"

    set attempt = 0
    set done = 0
    while $done = 0
      alter vvreg dc = $vc
      let code = $b
      let bit0 = code - 2*floor(code/2)
      let bit1 = floor(code/2) - 2*floor(code/4)
      let bit2 = floor(code/4) - 2*floor(code/8)
      let bit3 = floor(code/8) - 2*floor(code/16)
      let bit4 = floor(code/16)
      alter vsel0 dc = $&bit0
      alter vsel1 dc = $&bit1
      alter vsel2 dc = $&bit2
      alter vsel3 dc = $&bit3
      alter vsel4 dc = $&bit4
      tran $run_tmax $run_tstop 0 $run_tmax

      * count the cycles after the first 6 ns
      let rise_first = 0
      let rise_second = 0
      let rise_last = 0
      meas tran vdd_now avg v(vddd) from=0.5n to=1n > /dev/null
      let half = vdd_now/2
      meas tran rise_last WHEN v(x1)=$&half RISE=LAST > /dev/null
      let first_period = 0
      let cycles = 0
      if rise_last > 6n
        meas tran rise_first WHEN v(x1)=$&half TD=6n RISE=1 > /dev/null
        if rise_last > rise_first
          meas tran rise_second WHEN v(x1)=$&half TD=6n RISE=2 > /dev/null
          let first_period = rise_second - rise_first
          let cycles = (rise_last - rise_first)/first_period
        end
      end
      set done = 1

      * Rerun once, sized from the first cycle, when the window holds too few.
      if cycles > 0 and cycles < 10.5 and $attempt = 0
        set attempt = 1
        set done = 0
        let tmax = $run_tmax
        if first_period/55 < tmax
          let tmax = first_period/55
        end
        let tstop = 6n + 12*1.12*first_period
        set run_tmax = "$&tmax"
        set run_tstop = "$&tstop"
        echo "ring: band $b at vreg $vc V rerun for $run_tstop s"
      end
    end

    * period and duty at the input inverter over ten cycles
    let tp = 0
    let rise_a = 0
    let fall_a = 0
    let rise_b = 0
    let fall_b = 0
    if cycles >= 10.5
      meas tran tp TRIG v(x1) VAL=$&half TD=6n RISE=1 TARG v(x1) VAL=$&half TD=6n RISE=11 > /dev/null
      meas tran rise_a WHEN v(x1)=$&half TD=6n RISE=1 > /dev/null
      meas tran fall_a WHEN v(x1)=$&half FALL=1 TD=$&rise_a > /dev/null
      meas tran rise_b WHEN v(x1)=$&half TD=6n RISE=10 > /dev/null
      meas tran fall_b WHEN v(x1)=$&half FALL=1 TD=$&rise_b > /dev/null
    end

    * record the case, zero when the ring or shifter failed
    let period_now = 0
    if tp > 0 and fall_a > rise_a and fall_b > rise_b
      let freq_mhz = 10/tp/1e6
      let duty_pct = 100*((fall_a - rise_a) + (fall_b - rise_b))/(2*tp/10)
      let period_now = tp/10
      set period = "$&period_now"
    else
      let freq_mhz = 0
      let duty_pct = 0
    end
    echo "$b $vc $&freq_mhz $&duty_pct" >> ring_table.txt
    echo "ring: band $b at vreg $vc V: $&freq_mhz MHz"
    destroy all
  end
end
* print this run's CPU seconds
shell sh $ROOT/benches/deck_cpu.sh
quit

.endc

.end
