* regulator_offset: DC error of vreg against vctrl over the control window, on ip/bias, loaded by the ring's line from the regulator bench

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
Vctrl vctrl_source 0 0.775
Rctrl vctrl_source vctrl 10

Xreg vctrl vreg en ib_reg vdda 0 regulator

* shifter on ib_shift, its input at 0 as the held ring leaves it in the regulator bench
Vringout ring_out 0 0
Xshift ring_out clk ib_shift vreg vddd 0 shifter
Cclk clk 0 20f

* Ring load as the line that the regulator bench fits at tt. In 30 mismatch samples that bench's
* own fits moved the ring's current by under 1% at each level, and 1% moves the error by at
* most 5.4 uV, so the samples share the nominal line.
Vknee ring_knee 0 0
Rline vreg ring_knee 1e12

.option rshunt=1e12

.control
set num_threads=1

* begin ring line
* From `signoff sim signoff/shrike.toml regulator --corner tt` on commit 7d13aa2 (extracted ring),
* written by benches/offset_line.py. Blocks digest 9612727c0c4d86fa.
set levels = ( 0.90 0.775 0.65 )
set knees = ( 0.6794665 0.6189953 0.5464436 )
set resistances = ( 58.6766 79.7959 131.697 )
* end ring line

* refuse a line with a level missing or a resistance that is not positive
set line_ok = 1
if $#levels <> 3 or $#knees <> 3 or $#resistances <> 3
  set line_ok = 0
end
if $line_ok = 1
  foreach index 1 2 3
    if $resistances[$index] <= 0
      set line_ok = 0
    end
  end
end
if $line_ok = 0
  echo "regulator_offset: the ring line needs three levels, knees and positive resistances"
  quit 1
end

* DC error on the line at each level
set error_worst = 0
foreach index 1 2 3
  alter vctrl dc = $levels[$index]
  alter vknee dc = $knees[$index]
  alter rline = $resistances[$index]
  op
  let error_mv = 1000 * (v(vreg) - v(vctrl))
  echo "regulator_offset: at vctrl $levels[$index] V: error $&error_mv mV"
  if abs(error_mv) > abs($error_worst)
    set error_worst = "$&error_mv"
  end
  destroy all
end

let reg_error_mv = $error_worst
print reg_error_mv

* print this run's CPU seconds
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
