* regulator: closed-loop bandwidth, loop phase margin and DC error over the control window
.include ../ip/regulator.spice

* supplies
Vdda vdda_source 0 {vdd}
Rdda vdda_source vdda 0.5
Cdda vdda 0 200p
Ven en_source 0 {vdd}
Ren en_source en 1k

* ib_reg through a PMOS mirror, as the bias delivers it
Iref pref 0 10u
Xmref pref pref vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmreg ib_reg pref vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control voltage from a low-impedance source, swept over the window in the control block
Vctrl vctrl_source 0 dc 0.775 ac 1
Rctrl vctrl_source vctrl 10

Xreg vctrl vreg en ib_reg vdda 0 regulator

* Ring at the lock point (tt, band 5, 920 MHz), measured on this regulator: 2.0 mA at 0.775 V,
* a slope of 85 Ohm and 0.6 pF. The ring's own operating point is metastable, so .op and .ac
* use this equivalent instead.
Vknee ring_knee 0 0.605
Rring vreg ring_knee 85
Cring vreg 0 0.6p

.control
set num_threads=1
set bw_worst = 1e12
set pm_worst = 1e3
set error_worst = 0
set failed = 0

foreach level 0.65 0.775 0.90
  alter Vctrl dc = $level
  op
  let error_mv = 1000 * (v(vreg) - v(vctrl))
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
.endc
.end
