* duty: shifter output duty of the ring in band 7 at the filter's own preset, near 900 MHz at tt

* supplies
Vdda vdda_src 0 {vdd}
Rdda vdda_src vdda 0.5
Cdda vdda 0 200p
Vddd vddd_src 0 {vdd}
Rddd vddd_src vddd 0.5
Cddd vddd 0 200p
Ven en 0 {vdd}

* bias currents through a PMOS mirror, as in the osc bench
Iref pbias 0 10u
Xmref pbias pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmreg ib_reg pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xmshift ib_shift pbias vdda vdda sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* band 7 from logic levels through 200 Ohm
Rband0 vddd band0 200
Rband1 vddd band1 200
Rband2 vddd band2 200
Rband3 0 band3 200
Rband4 0 band4 200

* filter in preset drives the regulator, as at the band search
Vpreset preset_on 0 {vdd}
Xfilter vctrl preset_on vdda 0 filter

* oscillator path
Xreg vctrl vreg en ib_reg vdda 0 regulator
Xring vreg band0 band1 band2 band3 band4 ring_out 0 ring
Xshift ring_out clk ib_shift vreg vddd 0 shifter
Xpre clk 0 pre_out vddd 0 prescaler

* gate clock input and clock wire
Cgate clk 0 10f
Cwire clk 0 10f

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
tran 20p 40n 0 20p

* Read ten cycles after 25 ns, because the shifter's AC coupling settles over several 5 ns
* time constants after the held start (duty 45.8% at 10 ns and 49.7% at 25 ns in the osc bench at tt)
meas tran vdd_now avg v(vddd) from=0.5n to=1n
let half = vdd_now/2
let preset_v = v(vctrl)[0]
let first = -1
let last = -1
meas tran first when v(clk)=$&half td=25n rise=1
meas tran last when v(clk)=$&half td=25n rise=11
set high_sum = 0
set cycles = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let rise_k = -1
  let fall_k = -1
  meas tran rise_k when v(clk)=$&half td=25n rise=$k
  meas tran fall_k when v(clk)=$&half td=$&rise_k fall=1
  if rise_k > 0 and fall_k > rise_k
    let sum = $high_sum + fall_k - rise_k
    set high_sum = "$&sum"
    let count = $cycles + 1
    set cycles = "$&count"
  end
end

* The duty stays at its 0% sentinel unless all ten cycles were found.
let duty_pct = 0
let freq_mhz = 0
if $cycles = 10 and last > first and first > 0
  let duty_pct = 100 * $high_sum / (last - first)
  let freq_mhz = 10 / (last - first) / 1e6
end
print preset_v freq_mhz duty_pct

* print this run's CPU seconds
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
