* regulator: closed-loop bandwidth, loop phase margin and DC error over the control window, on ip/bias with the ring's own load

* supplies
Vdda vdda_source 0 {vdd}
Rdda vdda_source vdda 0.5
Cdda vdda 0 200p
Vddd vddd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k

* bias as in the loop, with the pump's input as a resistor
Xbias en ib_pump ib_reg ib_shift vdda 0 bias
Rpump ib_pump 0 30k

* control voltage from a low-impedance source, set in the control block
Vctrl vctrl_source 0 dc 0.775 ac 1 pwl(0 0.775 1 0.775)
Rctrl vctrl_source vctrl 10

Xreg vctrl vreg en ib_reg vdda 0 regulator

* Ring and shifter for the load fit. The ring's current is read through Vring. Before the AC
* part Rlink opens and Rpark grounds the ring's supply, where the fitted line stands in for the
* running ring. A ring left on an open supply has no DC path, and its operating point then fell
* to the transient at slow_cold.
Vring vreg ring_meter 0
Rlink ring_meter ring_supply 1m
Rpark ring_supply 0 1e12
Xring ring_supply band0 band1 band2 band3 band4 ring_out 0 ring
Xshift ring_out clk ib_shift vreg vddd 0 shifter
Cclk clk 0 20f
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0
Vband4 band4 0 0

* Fitted ring line, open during the fit. The 0.6 pF is the ring's capacitance at vreg
* measured at tt (band 5, 920 MHz); a running ring cannot be held for an AC analysis, so
* that figure is kept at every corner.
Vknee ring_knee 0 0
Rline vreg ring_knee 1e12
Cring vreg 0 0.6p

* The filter on its own supply gives the preset through the operating point, and is switched
* off once the preset is read, as in the osc bench.
Vddf vddf 0 {vdd}
Vpreset preset_on 0 {vdd}
Xfilter vpreset preset_on vddf 0 filter

* Hold the ring's output at 0 through the operating point, so the odd ring has one DC state.
* The switch is closed at 0 V of its control and opens at the first step. Source stepping scales
* the control with every other source, so a switch closed at 1 V opened on the way and let the
* ring run free.
Vringhold ringhold 0 pwl(0 0 1p 0 2p -1)
Sringstart ring_out 0 ringhold 0 ring_start
.model ring_start sw(vt=-0.5 vh=0.1 ron=1 roff=1e15)

.option rshunt=1e12
.option method=trap

.control
set num_threads=1
set noinit

* read the preset and the supply
op
let preset_v = v(vpreset)
let vdd_now = v(vddd)
if preset_v < 0.5 or preset_v > 1.0
  echo "regulator: preset $&preset_v V is outside any control voltage"
  quit 1
end
let half = vdd_now/2
set preset_v = "$&preset_v"
set vdd_now = "$&vdd_now"
set half = "$&half"
destroy all
alter vddf dc = 0
alter vpreset dc = 0

* Each run starts from the held ring, leaves settle_first for vreg to recover, and averages the
* ring's current and vreg over three cycles. A second plateau after a 25 mV step gives the slope.
set settle_first = 6e-9
set settle_step = 3e-9
set failed = 0

* Pick the band nearest 900 MHz at the preset from the end bands, as the period is close to
* linear in the band code.
alter vctrl dc = $preset_v
alter @vctrl[pwl] = [ 0 $preset_v 1 $preset_v ]
set period_0 = 0
set period_31 = 0
foreach b 0 31
  let estimate = 1e-9
  if $b = 31
    let estimate = 3.2 * $period_0
  end
  let level = $b/31 * $vdd_now
  alter vband0 dc = $&level
  alter vband1 dc = $&level
  alter vband2 dc = $&level
  alter vband3 dc = $&level
  alter vband4 dc = $&level
  let tmax = estimate/25
  let tstop = $settle_first + 5*estimate
  set run_tmax = "$&tmax"
  set run_tstop = "$&tstop"
  tran $run_tmax $run_tstop 0 $run_tmax
  let rise_first = 0
  let rise_last = 0
  meas tran rise_last when v(clk)=$half rise=LAST > /dev/null
  if rise_last > $settle_first
    meas tran rise_first when v(clk)=$half td=$settle_first rise=1 > /dev/null
  end
  let period = 0
  if rise_last > rise_first and rise_first > 0
    meas tran rise_second when v(clk)=$half td=$settle_first rise=2 > /dev/null
    let period = rise_second - rise_first
    if rise_last > rise_second
      meas tran rise_third when v(clk)=$half td=$settle_first rise=3 > /dev/null
      let period = (rise_third - rise_first)/2
    end
  end
  if period <= 0
    echo "regulator: band $b does not run at the preset"
    quit 1
  end
  set period_$b = "$&period"
  destroy all
end
let step = ($period_31 - $period_0)/31
let code = floor((1/900e6 - $period_0)/step + 0.5)
if code < 0
  let code = 0
end
if code > 31
  let code = 31
end
let period_band = $period_0 + code*step
set period_band = "$&period_band"
let bit0 = code - 2*floor(code/2)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16)
let level0 = bit0*$vdd_now
let level1 = bit1*$vdd_now
let level2 = bit2*$vdd_now
let level3 = bit3*$vdd_now
let level4 = bit4*$vdd_now
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
alter vband3 dc = $&level3
alter vband4 dc = $&level4
echo "regulator: band $&code for 900 MHz at the preset $preset_v V"

* Fit the ring at each window level, from the ceiling down so that each run is sized from a
* faster one. Values that outlive a run are kept as variables, since each run makes a new plot.
set period_known = $period_band
set index = 0
foreach level 0.90 0.775 0.65
  let second = $level + 0.025
  let estimate = 2.2*$period_known
  let slower = 1
  if $level = 0.90
    let second = $level - 0.025
    let estimate = 1.2*$period_known
    let slower = 1.15
  end
  if $level = 0.65
    let estimate = 3*$period_known
  end
  set second = "$&second"
  set estimate = "$&estimate"
  set slower = "$&slower"
  set attempt = 0
  set done = 0
  while $done = 0
    let step_time = $settle_first + 4.5*$estimate
    let ramp_end = step_time + 100e-12
    let second_from = ramp_end + $settle_step
    let tstop = second_from + 4.5*$slower*$estimate
    let tmax = $estimate/50
    set step_time = "$&step_time"
    set ramp_end = "$&ramp_end"
    set second_from = "$&second_from"
    set run_tstop = "$&tstop"
    set run_tmax = "$&tmax"
    alter vctrl dc = $level
    alter @vctrl[pwl] = [ 0 $level $step_time $level $ramp_end $second ]
    tran $run_tmax $run_tstop 0 $run_tmax

    * Find three whole cycles on each plateau. Each measure runs only where the last rising
    * edge shows that its edge exists, because a measure that finds nothing voids the run.
    let rise_last = 0
    meas tran rise_last when v(clk)=$half rise=LAST > /dev/null
    set found_1 = 0
    set found_2 = 0
    set period_1 = 0
    foreach plateau 1 2
      set from = $settle_first
      set until = $step_time
      if $plateau = 2
        set from = $second_from
        set until = $run_tstop
      end
      let edge_1 = 0
      let edge_2 = 0
      let edge_3 = 0
      let edge_4 = 0
      set count = 0
      if rise_last > $from
        meas tran edge_1 when v(clk)=$half td=$from rise=1 > /dev/null
        set count = 1
        let previous = edge_1
        foreach k 2 3 4
          if $count = $k - 1 and rise_last > previous
            meas tran edge_$k when v(clk)=$half td=$from rise=$k > /dev/null
            let previous = edge_$k
            set count = $k
          end
        end
      end
      if $count > 1
        let period = (previous - edge_1)/($count - 1)
        set period_$plateau = "$&period"
      end
      if $count = 4
        if edge_4 < $until
          meas tran current_$plateau avg i(vring) from=$&edge_1 to=$&edge_4 > /dev/null
          meas tran vreg_$plateau avg v(vreg) from=$&edge_1 to=$&edge_4 > /dev/null
          set found_$plateau = 1
        end
      end
    end
    set done = 1
    if $found_1 = 0 or $found_2 = 0
      if $attempt = 0
        set attempt = 1
        set done = 0
        let estimate = 2*$estimate
        if 1.2*$period_1 > estimate
          let estimate = 1.2*$period_1
        end
        set estimate = "$&estimate"
        echo "regulator: vctrl $level V rerun with a longer window"
      else
        echo "regulator: too few ring cycles at vctrl $level V"
        quit 1
      end
    end
  end
  let slope = (current_2 - current_1)/(vreg_2 - vreg_1)
  if slope <= 0
    echo "regulator: the ring's current does not rise with vreg at vctrl $level V"
    quit 1
  end
  let knee = vreg_1 - current_1/slope
  let resistance = 1/slope
  set level_$index = $level
  set knee_$index = "$&knee"
  set resistance_$index = "$&resistance"
  echo "regulator: ring at vctrl $level V: $&current_1 A at $&vreg_1 V, $&resistance Ohm, period $period_1 s"
  set period_known = $period_1
  let next = $index + 1
  set index = "$&next"
  destroy all
end

* AC response on the fitted line at each level
alter rlink = 1e12
alter rpark = 1
alter @vctrl[pwl] = [ 0 0.775 1 0.775 ]
set bw_worst = 1e12
set pm_worst = 1e3
set error_worst = 0
foreach index 0 1 2
  if $index = 0
    set level = $level_0
    set knee = $knee_0
    set resistance = $resistance_0
  end
  if $index = 1
    set level = $level_1
    set knee = $knee_1
    set resistance = $resistance_1
  end
  if $index = 2
    set level = $level_2
    set knee = $knee_2
    set resistance = $resistance_2
  end
  alter vctrl dc = $level
  alter vknee dc = $knee
  alter rline = $resistance
  op
  let error_mv = 1000 * (v(vreg) - v(vctrl))
  set error_now = "$&error_mv"
  if abs(error_mv) > abs($error_worst)
    set error_worst = "$&error_mv"
  end

  ac dec 50 1e4 1e10
  let response = v(vreg) / v(vctrl)
  let response_db = db(response)

  * Recover the loop gain from the follower response as L = H / (1 - H). This holds because
  * the OTA senses vctrl - vreg, and the subcircuit has no break point inside its loop.
  let loop = response / (1 - response)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * ph(loop)

  let f3db = -1
  let fcross = -1
  meas ac f3db when response_db=-3 fall=1 > /dev/null
  meas ac fcross when loop_mag=1 fall=1 > /dev/null
  if f3db > 0 and fcross > 0
    meas ac phase_cross find loop_phase at=$&fcross > /dev/null
    let margin = 180 - abs(phase_cross)
    echo "regulator: at vctrl $level V: -3 dB at $&f3db Hz, margin $&margin deg at $&fcross Hz, error $error_now mV"
    if f3db < $bw_worst
      set bw_worst = "$&f3db"
    end
    if margin < $pm_worst
      set pm_worst = "$&margin"
    end
  else
    echo "error: no -3 dB point or loop crossing at vctrl $level V"
    set failed = 1
  end
end

if $failed = 0
  let reg_bw_mhz = $bw_worst / 1e6
  let reg_pm_deg = $pm_worst
  let reg_error_mv = $error_worst
  print reg_bw_mhz
  print reg_pm_deg
  print reg_error_mv
end

* print this run's CPU seconds
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
