* Pump up against down current and static phase offset, all from one bias, PFD and pump

* Every figure comes from this one set of devices, so a mismatch sample compares up with down
* on the same die. The block bench gives each case its own bias and pump, which under mismatch
* compares different dies.

* feedback timing and code 14, as in the loop at N = 18
.param tfb=3.95n
.param b0=0 b1=1 b2=1 b3=1 b4=0 b5=0

* supplies and logic high
Vsupply vdda 0 {vdd}
Vlogichigh high 0 {vdd}

* bias with its other outputs loaded
Xbias high ib_pump ib_reg ib_shift vdda 0 bias
Rreg ib_reg 0 20k
Rshift ib_shift 0 20k

* reference and feedback edges through 50 Ohm
Vref ref_source 0 pulse(0 {vdd} 4n 30p 30p 9.97n 20n)
Rref ref_source ref 50
Vfb fb_source 0 pulse(0 {vdd} {tfb} 30p 30p 9.97n 20n)
Rfb fb_source fb 50
Xpfd ref fb pfd_up pfd_upb pfd_dn pfd_dnb vdda 0 pfd

* Start the PFD with both flops clear and its reset released, so its latches have one state in
* the operating point. Without these, the operating point after reset at tt (mismatch seed 3)
* failed gmin and source stepping, and the transient fallback left vctrl at 0.31 V.
.nodeset v(xpfd.xflopup.net5)=0 v(xpfd.xflopup.net2)={vdd} v(xpfd.xflopup.net1)={vdd}
.nodeset v(xpfd.xflopdn.net5)=0 v(xpfd.xflopdn.net2)={vdd} v(xpfd.xflopdn.net1)={vdd}
.nodeset v(xpfd.qup)=0 v(xpfd.qupb)={vdd} v(xpfd.qdn)=0 v(xpfd.qdnb)={vdd}
.nodeset v(xpfd.rst)={vdd} v(xpfd.rstb)={vdd}

* Kit multiplexers pass static levels until 1 ns and the PFD after it. The operating point then
* has both sources off whatever state the PFD flops take, and the DC cases alter the levels.
Vselect select 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Vstatic_up static_up 0 0
Vstatic_upb static_upb 0 {vdd}
Vstatic_dn static_dn 0 0
Vstatic_dnb static_dnb 0 {vdd}
Xmuxup up pfd_up static_up select vdda 0 sg13g2_mux2_2
Xmuxupb upb pfd_upb static_upb select vdda 0 sg13g2_mux2_2
Xmuxdn dn pfd_dn static_dn select vdda 0 sg13g2_mux2_2
Xmuxdnb dnb pfd_dnb static_dnb select vdda 0 sg13g2_mux2_2

* pump code
Vicp0 icp0 0 {b0*vdd}
Vicp1 icp1 0 {b1*vdd}
Vicp2 icp2 0 {b2*vdd}
Vicp3 icp3 0 {b3*vdd}
Vicp4 icp4 0 {b4*vdd}
Vicp5 icp5 0 {b5*vdd}
Xpump up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 0 ib_pump pump_out vdda 0 pump

* filter held at 0.78 V through 1 MOhm, which leaves a cycle unloaded
* The DC cases lower the hold to 1 Ohm and move it over the window.
Vmeter pump_out vctrl 0
Xfilter vctrl 0 vdda 0 filter
Rhold vctrl vctrl_source 1meg
Vhold vctrl_source 0 0.78

.control
set num_threads=1

* logic high of this corner
op
let logic_high = v(high)
set high = "$&logic_high"

* up and down currents over codes and window, from the operating point
set worst = -1
set cases = 0
alter rhold = 1
foreach code 16 28 63
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit5 = floor($code/32)
  let level_bit = bit0 * $high
  alter vicp0 dc = $&level_bit
  let level_bit = bit1 * $high
  alter vicp1 dc = $&level_bit
  let level_bit = bit2 * $high
  alter vicp2 dc = $&level_bit
  let level_bit = bit3 * $high
  alter vicp3 dc = $&level_bit
  let level_bit = bit4 * $high
  alter vicp4 dc = $&level_bit
  let level_bit = bit5 * $high
  alter vicp5 dc = $&level_bit
  set up_currents = ( )
  set dn_currents = ( )
  foreach level 0.65 0.775 0.9
    alter vhold dc = $level

    * up only
    alter vstatic_up dc = $high
    alter vstatic_upb dc = 0
    alter vstatic_dn dc = 0
    alter vstatic_dnb dc = $high
    op
    let current = i(vmeter)
    set up_currents = ( $up_currents "$&current" )

    * down only
    alter vstatic_up dc = 0
    alter vstatic_upb dc = $high
    alter vstatic_dn dc = $high
    alter vstatic_dnb dc = 0
    op
    let current = -i(vmeter)
    set dn_currents = ( $dn_currents "$&current" )
  end

  * A current outside 0 to 1 mA voids the search.
  foreach level 1 2 3
    let iup = $up_currents[$level]
    let idn = $dn_currents[$level]
    let mismatch = 200 * (iup - idn) / (iup + idn)
    echo "code $code window point $level: up $&iup A, down $&idn A, mismatch $&mismatch %"
    if iup > 0 and idn > 0 and iup < 1e-3 and idn < 1e-3
      let size = abs(mismatch)
      if size > $worst
        set worst = "$&size"
      end
      let count = $cases + 1
      set cases = "$&count"
    end
  end
end
let icp_mismatch_pct = 1e9
if $cases = 9
  let icp_mismatch_pct = $worst
end
print icp_mismatch_pct

* back to the PFD, code 14 and the 1 MOhm hold
reset

* net charge of the third reference cycle, feedback 50 ps early
* Keep the step at 10 ps. At 20 ps the net charge at tt came out 0.8 fC high, 25 ps of offset.
tran 10p 62n
let qearly = 1
let overlap_s = -1
meas tran vdd_now avg v(vdda) from=1n to=2n
let half = vdd_now/2
meas tran qearly integ i(vmeter) from=42n to=62n
meas tran overlap_s trig v(up) val=$&half rise=3 targ v(up) val=$&half fall=3
set qearly_value = "$&qearly"
set overlap_value = "$&overlap_s"

* again with the feedback 50 ps late
alterparam tfb = 4.05n
reset
tran 10p 62n
let qlate = 1
meas tran qlate integ i(vmeter) from=42n to=62n
let qearly = $qearly_value
let overlap_s = $overlap_value

* interpolate to zero net charge
* A failed measure keeps its 1 C sentinel, so the offset stays at its 1e9 ps sentinel.
let gain_fc_per_ns = (qlate - qearly) * 1e15 / 0.1
let charge0_fc = 0.5 * (qearly + qlate) * 1e15
let static_offset_ps = 1e9
if abs(qearly) < 1e-12 and abs(qlate) < 1e-12 and gain_fc_per_ns > 0
  let static_offset_ps = -1000 * charge0_fc / gain_fc_per_ns
end
let pfd_overlap_ps = overlap_s * 1e12
print gain_fc_per_ns charge0_fc static_offset_ps pfd_overlap_ps

* print this run's CPU seconds
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
