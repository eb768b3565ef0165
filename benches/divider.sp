* Divider ratio and fb_clk high time of prescaler and counter at N = 12, 18 and a step from 18 to 12

* Run at the ring's fastest frequency, band 0 at vctrl = 0.90 V at fast_hot, with 1.4% to
* spare (osc bench, schematic: 2761.5 MHz on commit abbc441 and 2754.3 MHz on commit
* 797c840).
.param fin=2.8e9
* Step N 1.6 ns after the fifth fb_clk rising edge, midway between two load edges.
.param tchange=33.1n

* input clock
Vdrv vdrv 0 {vdd}
Vclk src 0 pulse(0 {vdd} 1n 40p 40p {0.5/fin-40p} {1/fin})

* reset release
Vrstb rstb 0 pwl(0 0 3n 0 3.1n {vdd})

* divider at N = 12
Vdd12 vddd12 0 {vdd}
Rsrc12 src src12 50
Xdrv12a drv12 src12 vdrv 0 sg13g2_inv_2
Xdrv12b clk12 drv12 vdrv 0 sg13g2_inv_2
Xpre12 clk12 mod12 pre12 vddd12 0 prescaler
Xcnt12 pre12 lo12 lo12 hi12 hi12 lo12 rstb mod12 fb12 vddd12 0 counter
Vlo12 lo12 0 0
Vhi12 hi12 0 {vdd}
* PFD input and route
Xpfd12 pfd12 fb12 vddd12 0 sg13g2_inv_1
Cfb12 fb12 0 10f

* divider at N = 18
Vdd18 vddd18 0 {vdd}
Rsrc18 src src18 50
Xdrv18a drv18 src18 vdrv 0 sg13g2_inv_2
Xdrv18b clk18 drv18 vdrv 0 sg13g2_inv_2
Xpre18 clk18 mod18 pre18 vddd18 0 prescaler
Xcnt18 pre18 lo18 hi18 lo18 lo18 hi18 rstb mod18 fb18 vddd18 0 counter
Vlo18 lo18 0 0
Vhi18 hi18 0 {vdd}
* PFD input and route
Xpfd18 pfd18 fb18 vddd18 0 sg13g2_inv_1
Cfb18 fb18 0 10f

* divider stepped from N = 18 to 12 at tchange
Vdd1812 vddd1812 0 {vdd}
Rsrc1812 src src1812 50
Xdrv1812a drv1812 src1812 vdrv 0 sg13g2_inv_2
Xdrv1812b clk1812 drv1812 vdrv 0 sg13g2_inv_2
Xpre1812 clk1812 mod1812 pre1812 vddd1812 0 prescaler
Xcnt1812 pre1812 lo1812 nfall nrise nrise nfall rstb mod1812 fb1812 vddd1812 0 counter
Vlo1812 lo1812 0 0
Vnfall nfall 0 pwl(0 {vdd} {tchange} {vdd} {tchange+0.2n} 0)
Vnrise nrise 0 pwl(0 0 {tchange} 0 {tchange+0.2n} {vdd})
* PFD input and route
Xpfd1812 pfd1812 fb1812 vddd1812 0 sg13g2_inv_1
Cfb1812 fb1812 0 10f

.tran 6p 60n 0 6p

.control
set num_threads=1
option method=trap
run

* measure the input period
let vh = 0.5*v(vdrv)[0]
meas tran tc1 when v(src)=$&vh rise=10
meas tran tc2 when v(src)=$&vh rise=80
let tin = (tc2 - tc1)/70
let fin_mhz = 1e-6/tin
echo "fin_mhz = $&fin_mhz"
let div_ok = 1
let high_min = 1
let power_uw = 0

* count input cycles between fb_clk rising edges
foreach inst 12 18 1812
  let expect = $inst
  if $inst = 1812
    let expect = 18
  end
  let seen12 = 0
  let seen18 = 0
  meas tran tlast when v(fb$inst)=$&vh rise=last
  meas tran tfirst when v(fb$inst)=$&vh rise=1
  let k = 1
  let ta = tfirst
  while ta < tlast
    let k1 = k + 1
    meas tran tb when v(fb$inst)=$&vh rise=$&k1
    meas tran tf when v(fb$inst)=$&vh fall=$&k
    let count = (tb - ta)/tin
    let high_ns = (tf - ta)*1e9
    echo "fb$inst edge $&k1: count $&count, high $&high_ns ns"
    if high_ns < high_min*1e9
      let high_min = high_ns*1e-9
    end

    * The stepped divider must show 18 until its first 12, then 12.
    if $inst = 1812
      if abs(count - 12) < 0.2
        let expect = 12
        let seen12 = 1
      end
      if abs(count - 18) < 0.2
        let seen18 = 1
      end
    end
    if abs(count - expect) > 0.2
      let div_ok = 0
    end
    let ta = tb
    let k = k1
  end
  if $inst = 1812
    if seen12 * seen18 = 0
      let div_ok = 0
    end
  end
  if k < 4
    let div_ok = 0
  end

  * supply power of prescaler and counter
  meas tran idd avg i(vdd$inst) from=$&tfirst to=$&tlast
  let power = -idd*2*vh*1e6
  echo "power_n{$inst}_uw = $&power"
  if power > power_uw
    let power_uw = power
  end
end

let fb_high_min_ns = high_min*1e9
echo "power_uw = $&power_uw"
echo "div_ok = $&div_ok"
echo "fb_high_min_ns = $&fb_high_min_ns"

* print this run's CPU seconds
shell sh $ROOT/benches/deck_cpu.sh
.endc

.end
