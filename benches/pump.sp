* Charge pump up and down currents, mismatch and hold leakage against vctrl

* supplies and logic high
vsupply vdda 0 {vdd}
vlogichigh high 0 {vdd}

* up only, code 16, vctrl 0.65 V
xbiasup16at650 high ibup16at650 ibregup16at650 ibshiftup16at650 vdda 0 bias
rregup16at650 ibregup16at650 0 20k
rshiftup16at650 ibshiftup16at650 0 20k
xpumpup16at650 high 0 0 high 0 0 0 0 high 0 0 ibup16at650 vcup16at650 vdda 0 pump
vctrlup16at650 vcup16at650 0 0.65

* down only, code 16, vctrl 0.65 V
xbiasdn16at650 high ibdn16at650 ibregdn16at650 ibshiftdn16at650 vdda 0 bias
rregdn16at650 ibregdn16at650 0 20k
rshiftdn16at650 ibshiftdn16at650 0 20k
xpumpdn16at650 0 high high 0 0 0 0 0 high 0 0 ibdn16at650 vcdn16at650 vdda 0 pump
vctrldn16at650 vcdn16at650 0 0.65

* up only, code 16, vctrl 0.775 V
xbiasup16at775 high ibup16at775 ibregup16at775 ibshiftup16at775 vdda 0 bias
rregup16at775 ibregup16at775 0 20k
rshiftup16at775 ibshiftup16at775 0 20k
xpumpup16at775 high 0 0 high 0 0 0 0 high 0 0 ibup16at775 vcup16at775 vdda 0 pump
vctrlup16at775 vcup16at775 0 0.775

* down only, code 16, vctrl 0.775 V
xbiasdn16at775 high ibdn16at775 ibregdn16at775 ibshiftdn16at775 vdda 0 bias
rregdn16at775 ibregdn16at775 0 20k
rshiftdn16at775 ibshiftdn16at775 0 20k
xpumpdn16at775 0 high high 0 0 0 0 0 high 0 0 ibdn16at775 vcdn16at775 vdda 0 pump
vctrldn16at775 vcdn16at775 0 0.775

* up only, code 16, vctrl 0.9 V
xbiasup16at900 high ibup16at900 ibregup16at900 ibshiftup16at900 vdda 0 bias
rregup16at900 ibregup16at900 0 20k
rshiftup16at900 ibshiftup16at900 0 20k
xpumpup16at900 high 0 0 high 0 0 0 0 high 0 0 ibup16at900 vcup16at900 vdda 0 pump
vctrlup16at900 vcup16at900 0 0.9

* down only, code 16, vctrl 0.9 V
xbiasdn16at900 high ibdn16at900 ibregdn16at900 ibshiftdn16at900 vdda 0 bias
rregdn16at900 ibregdn16at900 0 20k
rshiftdn16at900 ibshiftdn16at900 0 20k
xpumpdn16at900 0 high high 0 0 0 0 0 high 0 0 ibdn16at900 vcdn16at900 vdda 0 pump
vctrldn16at900 vcdn16at900 0 0.9

* up only, code 28, vctrl 0.65 V
xbiasup28at650 high ibup28at650 ibregup28at650 ibshiftup28at650 vdda 0 bias
rregup28at650 ibregup28at650 0 20k
rshiftup28at650 ibshiftup28at650 0 20k
xpumpup28at650 high 0 0 high 0 0 high high high 0 0 ibup28at650 vcup28at650 vdda 0 pump
vctrlup28at650 vcup28at650 0 0.65

* down only, code 28, vctrl 0.65 V
xbiasdn28at650 high ibdn28at650 ibregdn28at650 ibshiftdn28at650 vdda 0 bias
rregdn28at650 ibregdn28at650 0 20k
rshiftdn28at650 ibshiftdn28at650 0 20k
xpumpdn28at650 0 high high 0 0 0 high high high 0 0 ibdn28at650 vcdn28at650 vdda 0 pump
vctrldn28at650 vcdn28at650 0 0.65

* up only, code 28, vctrl 0.775 V
xbiasup28at775 high ibup28at775 ibregup28at775 ibshiftup28at775 vdda 0 bias
rregup28at775 ibregup28at775 0 20k
rshiftup28at775 ibshiftup28at775 0 20k
xpumpup28at775 high 0 0 high 0 0 high high high 0 0 ibup28at775 vcup28at775 vdda 0 pump
vctrlup28at775 vcup28at775 0 0.775

* down only, code 28, vctrl 0.775 V
xbiasdn28at775 high ibdn28at775 ibregdn28at775 ibshiftdn28at775 vdda 0 bias
rregdn28at775 ibregdn28at775 0 20k
rshiftdn28at775 ibshiftdn28at775 0 20k
xpumpdn28at775 0 high high 0 0 0 high high high 0 0 ibdn28at775 vcdn28at775 vdda 0 pump
vctrldn28at775 vcdn28at775 0 0.775

* up only, code 28, vctrl 0.9 V
xbiasup28at900 high ibup28at900 ibregup28at900 ibshiftup28at900 vdda 0 bias
rregup28at900 ibregup28at900 0 20k
rshiftup28at900 ibshiftup28at900 0 20k
xpumpup28at900 high 0 0 high 0 0 high high high 0 0 ibup28at900 vcup28at900 vdda 0 pump
vctrlup28at900 vcup28at900 0 0.9

* down only, code 28, vctrl 0.9 V
xbiasdn28at900 high ibdn28at900 ibregdn28at900 ibshiftdn28at900 vdda 0 bias
rregdn28at900 ibregdn28at900 0 20k
rshiftdn28at900 ibshiftdn28at900 0 20k
xpumpdn28at900 0 high high 0 0 0 high high high 0 0 ibdn28at900 vcdn28at900 vdda 0 pump
vctrldn28at900 vcdn28at900 0 0.9

* up only, code 63, vctrl 0.65 V
xbiasup63at650 high ibup63at650 ibregup63at650 ibshiftup63at650 vdda 0 bias
rregup63at650 ibregup63at650 0 20k
rshiftup63at650 ibshiftup63at650 0 20k
xpumpup63at650 high 0 0 high high high high high high high 0 ibup63at650 vcup63at650 vdda 0 pump
vctrlup63at650 vcup63at650 0 0.65

* down only, code 63, vctrl 0.65 V
xbiasdn63at650 high ibdn63at650 ibregdn63at650 ibshiftdn63at650 vdda 0 bias
rregdn63at650 ibregdn63at650 0 20k
rshiftdn63at650 ibshiftdn63at650 0 20k
xpumpdn63at650 0 high high 0 high high high high high high 0 ibdn63at650 vcdn63at650 vdda 0 pump
vctrldn63at650 vcdn63at650 0 0.65

* up only, code 63, vctrl 0.775 V
xbiasup63at775 high ibup63at775 ibregup63at775 ibshiftup63at775 vdda 0 bias
rregup63at775 ibregup63at775 0 20k
rshiftup63at775 ibshiftup63at775 0 20k
xpumpup63at775 high 0 0 high high high high high high high 0 ibup63at775 vcup63at775 vdda 0 pump
vctrlup63at775 vcup63at775 0 0.775

* down only, code 63, vctrl 0.775 V
xbiasdn63at775 high ibdn63at775 ibregdn63at775 ibshiftdn63at775 vdda 0 bias
rregdn63at775 ibregdn63at775 0 20k
rshiftdn63at775 ibshiftdn63at775 0 20k
xpumpdn63at775 0 high high 0 high high high high high high 0 ibdn63at775 vcdn63at775 vdda 0 pump
vctrldn63at775 vcdn63at775 0 0.775

* up only, code 63, vctrl 0.9 V
xbiasup63at900 high ibup63at900 ibregup63at900 ibshiftup63at900 vdda 0 bias
rregup63at900 ibregup63at900 0 20k
rshiftup63at900 ibshiftup63at900 0 20k
xpumpup63at900 high 0 0 high high high high high high high 0 ibup63at900 vcup63at900 vdda 0 pump
vctrlup63at900 vcup63at900 0 0.9

* down only, code 63, vctrl 0.9 V
xbiasdn63at900 high ibdn63at900 ibregdn63at900 ibshiftdn63at900 vdda 0 bias
rregdn63at900 ibregdn63at900 0 20k
rshiftdn63at900 ibshiftdn63at900 0 20k
xpumpdn63at900 0 high high 0 high high high high high high 0 ibdn63at900 vcdn63at900 vdda 0 pump
vctrldn63at900 vcdn63at900 0 0.9

* hold with up and down asserted, code 63, vctrl 0.65 V
xbiashold63at650 high ibhold63at650 ibreghold63at650 ibshifthold63at650 vdda 0 bias
rreghold63at650 ibreghold63at650 0 20k
rshifthold63at650 ibshifthold63at650 0 20k
xpumphold63at650 high 0 high 0 high high high high high high high ibhold63at650 vchold63at650 vdda 0 pump
vctrlhold63at650 vchold63at650 0 0.65

* hold with up and down asserted, code 63, vctrl 0.775 V
xbiashold63at775 high ibhold63at775 ibreghold63at775 ibshifthold63at775 vdda 0 bias
rreghold63at775 ibreghold63at775 0 20k
rshifthold63at775 ibshifthold63at775 0 20k
xpumphold63at775 high 0 high 0 high high high high high high high ibhold63at775 vchold63at775 vdda 0 pump
vctrlhold63at775 vchold63at775 0 0.775

* hold with up and down asserted, code 63, vctrl 0.9 V
xbiashold63at900 high ibhold63at900 ibreghold63at900 ibshifthold63at900 vdda 0 bias
rreghold63at900 ibreghold63at900 0 20k
rshifthold63at900 ibshifthold63at900 0 20k
xpumphold63at900 high 0 high 0 high high high high high high high ibhold63at900 vchold63at900 vdda 0 pump
vctrlhold63at900 vchold63at900 0 0.9

* shared reference edge for the offset runs
vrefclock refclock 0 pulse(0 {vdd} 4n 30p 30p 9.97n 20n)
rrefclock refclock ref 50

* phase detector and pump, code 14, feedback 50 ps early
vfbearly fbearlyclock 0 pulse(0 {vdd} 3.95n 30p 30p 9.97n 20n)
rfbearly fbearlyclock fbearly 50
xpfdearly ref fbearly upearly upbearly dnearly dnbearly vdda 0 pfd
xbiasearly high ibearly ibregearly ibshiftearly vdda 0 bias
rregearly ibregearly 0 20k
rshiftearly ibshiftearly 0 20k
xpumpearly upearly upbearly dnearly dnbearly 0 high high high 0 0 0 ibearly pumpoutearly vdda 0 pump
vmeterearly pumpoutearly vcearly 0
xfilterearly vcearly 0 vdda 0 filter
rholdearly vcearly vcsource 1meg

* phase detector and pump, code 14, feedback 50 ps late
vfblate fblateclock 0 pulse(0 {vdd} 4.05n 30p 30p 9.97n 20n)
rfblate fblateclock fblate 50
xpfdlate ref fblate uplate upblate dnlate dnblate vdda 0 pfd
xbiaslate high iblate ibreglate ibshiftlate vdda 0 bias
rreglate ibreglate 0 20k
rshiftlate ibshiftlate 0 20k
xpumplate uplate upblate dnlate dnblate 0 high high high 0 0 0 iblate pumpoutlate vdda 0 pump
vmeterlate pumpoutlate vclate 0
xfilterlate vclate 0 vdda 0 filter
rholdlate vclate vcsource 1meg

* The 1 MOhm feeds hold the filters at 0.78 V without loading a cycle.
vcsource vcsource 0 0.78

.control
set num_threads=1
op

* mismatch over the window
* Start the worst cases below zero, so that a loop that finds nothing prints a figure that fails.
let worst = -1
foreach code 16 28 63
  foreach level 650 775 900
    let iup = i(vctrlup{$code}at{$level})
    let idn = -i(vctrldn{$code}at{$level})
    let mismatch = 200 * (iup - idn) / (iup + idn)
    let mismatch{$code}at{$level}_pct = mismatch
    if abs(mismatch) > worst
      let worst = abs(mismatch)
    end
  end
end

* worst hold leakage
let leak = -1
foreach level 650 775 900
  let ihold = i(vctrlhold63at{$level})
  if abs(ihold) > leak
    let leak = abs(ihold)
  end
end

* report at mid window
let icp_up16_ua = 1e6 * i(vctrlup16at775)
let icp_dn16_ua = -1e6 * i(vctrldn16at775)
let icp_up_ua = 1e6 * i(vctrlup28at775)
let icp_dn_ua = -1e6 * i(vctrldn28at775)
let icp_up63_ua = 1e6 * i(vctrlup63at775)
let icp_dn63_ua = -1e6 * i(vctrldn63at775)
let icp_mismatch_pct = worst
let hold_leak_na = 1e9 * leak
print icp_up16_ua icp_dn16_ua icp_up_ua icp_dn_ua icp_up63_ua icp_dn63_ua icp_mismatch_pct hold_leak_na
print mismatch16at650_pct mismatch16at775_pct mismatch16at900_pct mismatch28at650_pct mismatch28at775_pct mismatch28at900_pct mismatch63at650_pct mismatch63at775_pct mismatch63at900_pct

* net charge of the third reference cycle
* Keep the step at 10 ps. At 20 ps the net charge at tt came out 0.8 fC high, 25 ps of offset.
tran 10p 62n
let qearly = -1
let qlate = -1
meas tran qearly integ i(vmeterearly) from=42n to=62n
meas tran qlate integ i(vmeterlate) from=42n to=62n

* interpolate to zero net charge
* A failed measurement keeps its -1 C sentinel, far above any real charge, and leaves the offset at 1e9 ps.
let gain_fc_per_ns = (qlate - qearly) * 1e15 / 0.1
let charge0_fc = 0.5 * (qearly + qlate) * 1e15
let static_offset_ps = 1e9
if abs(qearly) < 1e-12
  if abs(qlate) < 1e-12
    if gain_fc_per_ns > 0
      let static_offset_ps = -1000 * charge0_fc / gain_fc_per_ns
    end
  end
end
print gain_fc_per_ns charge0_fc static_offset_ps

* print this run's CPU seconds
shell sh $ROOT/benches/deck_cpu.sh
.endc
.end
