Bias output currents, supply current and start-up time from en

* supplies
Vdda vdda_source 0 {vdd}
Rdda vdda_source vdda 0.5
Vddd vddd_source 0 {vdd}
Rddd vddd_source vddd 0.5

* en from a logic inverter: on at 1 us, off at 11 us, on again at 12 us
Vcontrol control 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0 11u 0 11.0001u {vdd} 12u {vdd} 12.0001u 0)
Xdriver en control vddd 0 sg13g2_inv_1

Xbias en ib_pump ib_reg ib_shift vdda 0 bias

* consumer diodes
Vpump ib_pump pump_diode 0
Xpump pump_diode pump_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwpump ib_pump 0 1p   ; consumer mirror gates and 500 um of route, about 1 pF
Vreg ib_reg reg_diode 0
Xreg reg_diode reg_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwreg ib_reg 0 1p     ; consumer mirror gates and 500 um of route, about 1 pF
Vshift ib_shift shift_diode 0
Xshift shift_diode shift_diode 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cwshift ib_shift 0 1p ; consumer mirror gates and 500 um of route, about 1 pF

.control
set num_threads=1
tran 1n 22u 0 5n

* preset results so that a failed measure shows
let t_en = -1
let t_up = -1
let t_en2 = -1
let t_up2 = -1

* settled currents before each disable
meas tran i_pump find i(Vpump) at=10.9u
meas tran i_reg find i(Vreg) at=10.9u
meas tran i_shift find i(Vshift) at=10.9u
meas tran i_pump2 find i(Vpump) at=21.9u
meas tran i_supply find i(Vdda) at=10.9u
meas tran v_pump find v(ib_pump) at=10.9u

* disabled state before the first rising en
meas tran i_off find i(Vdda) at=0.9u
meas tran i_pump_off find i(Vpump) at=0.9u
meas tran i_reg_off find i(Vreg) at=0.9u
meas tran i_shift_off find i(Vshift) at=0.9u

* start-up to 90 % of the settled pump current
meas tran v_logic find v(vddd_source) at=0.5u
let half = v_logic / 2
let threshold = 0.9 * i_pump
meas tran t_en when v(en)=$&half rise=1
meas tran t_up when i(Vpump)=$&threshold rise=1
meas tran t_en2 when v(en)=$&half rise=2
meas tran t_up2 when i(Vpump)=$&threshold rise=2

let ib_pump_ua = i_pump * 1e6
let ib_reg_ua = i_reg * 1e6
let ib_shift_ua = i_shift * 1e6
let ib_pump_restart_ua = i_pump2 * 1e6
let ib_off_sum_na = (i_pump_off + i_reg_off + i_shift_off) * 1e9
let idd_ua = -i_supply * 1e6
let idd_off_na = -i_off * 1e9
let v_pump_pin = v_pump
print ib_pump_ua ib_reg_ua ib_shift_ua ib_pump_restart_ua ib_off_sum_na idd_ua idd_off_na v_pump_pin
if t_up > t_en and t_en > 0
  let startup_ns = (t_up - t_en) * 1e9
  print startup_ns
else
  echo "error: no start-up after the first rising en"
end
if t_up2 > t_en2 and t_en2 > 0
  let restart_ns = (t_up2 - t_en2) * 1e9
  print restart_ns
else
  echo "error: no start-up after the second rising en"
end

* print this run's CPU seconds
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
