closed loop from enable for 25 us: code 0 at VTUNE 0.1 V or code 7 at 1.1 V, set by code
.include cells/blandtail.sp
.include benches/bench_sources.inc

* code is 0 or 7; its bits and the end of VTUNE that each code is judged at follow from it
.param code=0
.param code0={code - 2 * floor(code / 2)}
.param code1={floor(code / 2) - 2 * floor(code / 4)}
.param code2={floor(code / 4)}
.param vtune={code > 3.5 ? 1.1 : 0.1}

* the start-up deck's kick: pumped to 10 mV when the tank first passes 2 mV
.param kick=10m
.include benches/kick.inc

* the start-up deck's steps: trapezoidal, at most 10 ps
.options method=trap reltol=3e-4
.save v(x1.tp) v(x1.tn) v(x1.cs) v(x1.vctrl)

.control
set noaskquit
tran 10p 25u 0 10p
let tank = v(x1.tp) - v(x1.tn)
let vgs = v(x1.tn) - v(x1.cs)
let vds = v(x1.tp) - v(x1.cs)
let vgd = abs(tank)
meas tran vgs_max max vgs
meas tran vds_max max vds
meas tran vgd_max max vgd
* final amplitude: half the peak-to-peak tank voltage over the last 10 ns
meas tran fin_max max tank from=24.99u to=25u
meas tran fin_min min tank from=24.99u to=25u
let final = (fin_max - fin_min) / 2
* envelope on a 100 ns grid, each point half the peak-to-peak over 2 ns; the settling time is the
* end of the last grid point more than 10% from the final amplitude
let t_settle = 0
let dev_late = 0
let k = 1
while k < 250
  let ta = k * 100n
  let tb = ta + 2n
  meas tran w_max max tank from=$&ta to=$&tb
  meas tran w_min min tank from=$&ta to=$&tb
  let amp = (w_max - w_min) / 2
  let dev = abs(amp / final - 1)
  if dev > 0.1
    let t_settle = tb
  end
  if ta >= 20u
    if dev > dev_late
      let dev_late = dev
    end
  end
  if k % 10 = 0
    let us = k / 10
    set usv = $&us
    echo env_{$usv}us_vpk = $&amp
  end
  let k = k + 1
end
meas tran vctrl_end find v(x1.vctrl) at=25u
meas tran per_start when tank=0 rise=1 from=24.99u
meas tran per_stop when tank=0 rise=11 from=24.99u
let f_ghz = 10 / (per_stop - per_start) / 1e9
let settle_us = t_settle * 1e6
let dev_after_20us_pct = dev_late * 100
echo final_vpk = $&final
echo settle_us = $&settle_us
echo dev_after_20us_pct = $&dev_after_20us_pct
echo pair_vgs_v = $&vgs_max
echo pair_vds_v = $&vds_max
echo pair_vgd_v = $&vgd_max
echo vctrl_end_v = $&vctrl_end
echo f_ghz = $&f_ghz
.endc
