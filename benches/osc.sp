* osc: ring tuning over every band at the window ends and the preset, with shifter duty
* Run by benches/osc.py, which reads the filter's preset in a deck of its own and gives it as the
* parameter preset.

* supplies
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.5
Cdda vdda 0 200p
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 0.5
Cddd vddd 0 200p
Ven en 0 {vdd}

* bias currents through a PMOS mirror
Iref pbias 0 10u
Xmref pbias pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmreg ib_reg pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmshift ib_shift pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control voltage and band code
Vctl vctrl_src 0 0.775
Rctl vctrl_src vctrl 1k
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

* oscillator path
Xreg vctrl vreg en ib_reg vdda 0 regulator
Xring vreg band0 band1 band2 band3 band4 ring_out 0 ring
Xshift ring_out clk ib_shift vreg vddd 0 shifter
Xpre clk 0 pre_out vddd 0 prescaler

* gate clock input and clock wire
Cgate clk 0 10f
Cwire clk 0 10f

* Hold the ring's output at 0 through the operating point, so the odd ring has one DC state
* and not its metastable one, which gmin and source stepping miss at ss and ff when cold.
* The switch opens at the first step and the ring starts from there.
Vringhold ringhold 0 pwl(0 1 1p 1 2p 0)
Sringstart ring_out 0 ringhold 0 ring_start
.model ring_start sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* 1 Gohm from every node to ground gives the prescaler's floating nodes a DC path. With
* 1 Tohm the held operating point failed in two runs of 98 at fast (/work/runs/osc2_osc_fast_d),
* and 1 Gohm draws at most about 1 nA.
.option rshunt=1e9
.option method=trap

.control
set num_threads=1
set noinit
optran 1 1 1 1n 1u 0
echo "band vctrl freq_mhz duty_pct" > osc_table.txt

* take the filter's preset from the bench's own deck
let preset_v = preset
set preset_v = "$&preset_v"
let kvco_minus = preset_v - 0.025
let kvco_plus = preset_v + 0.025
set kvco_minus = "$&kvco_minus"
set kvco_plus = "$&kvco_plus"

set bands = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
set best_band = 0
set best_error = 1e9
set best_period = 0
set band0_period = 0
set period = 0
let period_now = 0

* Sweep from the window ceiling down, so that every run is sized from a faster one.
* The Kvco steps run the band nearest 900 MHz at 25 mV either side of the preset.
foreach vc 0.90 $preset_v $kvco_minus $kvco_plus 0.65
  set run_bands = ( $bands )
  set first_factor = 2.5
  set period = $band0_period
  if $vc = $kvco_minus or $vc = $kvco_plus
    set run_bands = $best_band
    set period = $best_period
    set first_factor = 1.3
  end
  set first = 1

  foreach b $run_bands
    * Size the run. The fastest case gets a fixed fine step and 40 ns. The first band
    * at a lower voltage may run up to 5.3 times slower than at the voltage before
    * (band 0 from the preset to 0.65 V at slow_cold, schematic, /work/runs/osc_slow_cold_2),
    * so it gets a wider window and a second run sized from the first when it holds
    * too few cycles.
    * The first 10 ns are left for the regulator to settle from the ring's held start.
    if $period = 0
      let tmax = 8p
      let tstop = 40n
    else
      let tmax = $period/55
      if $first = 1
        let tstop = 10n + 12*$first_factor*$period
      else
        let tstop = 10n + 12*1.12*$period
      end
    end
    set first = 0
    set run_tmax = "$&tmax"
    set run_tstop = "$&tstop"

    set attempt = 0
    set done = 0
    while $done = 0
      alter vctl dc = $vc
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

      * count the cycles after the settling time
      let tp = 0
      let rise_first = 0
      let rise_second = 0
      let rise_last = 0
      meas tran vdd_now avg v(vddd) from=0.5n to=1n > /dev/null
      let half = vdd_now/2
      meas tran rise_first WHEN v(clk)=$&half TD=10n RISE=1 > /dev/null
      meas tran rise_second WHEN v(clk)=$&half TD=10n RISE=2 > /dev/null
      meas tran rise_last WHEN v(clk)=$&half RISE=LAST > /dev/null
      let first_period = rise_second - rise_first
      let cycles = 0
      if first_period > 0
        let cycles = (rise_last - rise_first)/first_period
      end
      set done = 1

      * Rerun once, sized from the first cycle, when the window holds too few. The
      * count comes first because signoff fails a run whose log has a measurement
      * that found nothing.
      if cycles > 0 and cycles < 10.5 and $attempt = 0
        set attempt = 1
        set done = 0
        let tmax = $run_tmax
        if first_period/55 < tmax
          let tmax = first_period/55
        end
        let tstop = 10n + 12*1.12*first_period
        set run_tmax = "$&tmax"
        set run_tstop = "$&tstop"
        echo "osc: band $b at vctrl $vc V rerun for $run_tstop s"
      end
    end

    * measure period and duty at the shifter output
    let rise_a = 0
    let fall_a = 0
    let rise_b = 0
    let fall_b = 0
    meas tran tp TRIG v(clk) VAL=$&half TD=10n RISE=1 TARG v(clk) VAL=$&half TD=10n RISE=11 > /dev/null
    meas tran rise_a WHEN v(clk)=$&half TD=10n RISE=1 > /dev/null
    meas tran fall_a WHEN v(clk)=$&half FALL=1 TD=$&rise_a > /dev/null
    meas tran rise_b WHEN v(clk)=$&half TD=10n RISE=10 > /dev/null
    meas tran fall_b WHEN v(clk)=$&half FALL=1 TD=$&rise_b > /dev/null

    * record the case, zero when the ring or shifter failed
    if tp > 0 and fall_a > rise_a and fall_b > rise_b
      let freq_mhz = 10/tp/1e6
      let duty_pct = 100*((fall_a - rise_a) + (fall_b - rise_b))/(2*tp/10)
      let period_now = tp/10
      set period = "$&period_now"
    else
      let freq_mhz = 0
      let duty_pct = 0
    end
    echo "$b $vc $&freq_mhz $&duty_pct" >> osc_table.txt
    if $b = 0 and $vc <> $kvco_minus and $vc <> $kvco_plus
      set band0_period = "$&period_now"
    end

    * remember the band nearest 900 MHz at the preset
    if $vc = $preset_v
      let error = abs(freq_mhz - 900)
      if error < $best_error
        set best_error = "$&error"
        set best_band = $b
        set best_period = "$&period_now"
      end
    end
    destroy all
  end
end
quit
.endc

.end
