EN high with FS never raised: time to half amplitude, code 0 at VTUNE 0.1 V
.include cells/blandtail.sp
.include benches/bench_sources.inc
.param vtune=0.1 code0=0 code1=0 code2=0
.param fs_level=0

* the start-up deck's kick, when the tank first passes 2 mV
.param kick=10m
.include benches/kick.inc

* the difference of the tank nodes, read by a source that draws nothing, so that the run can
* stop at half amplitude
btank tank 0 v = v(x1.tp) - v(x1.tn)

* the start-up deck's steps: trapezoidal, at most 10 ps
.options method=trap reltol=3e-4
.save v(tank) v(x1.cs) v(x1.vctrl) v(x1.ng) v(x1.gin)

.control
set noaskquit
* the run ends at half amplitude, or at 50 us
stop when v(tank) > 0.4
tran 10p 50u 0 10p
let last = length(time) - 1
let t_end_us = time[last] * 1e6
meas tran tank_max max v(tank)
let reached = tank_max gt 0.4
let t_half_us = (time[last] - 5n) * 1e6
meas tran ng_1us find v(x1.ng) at=1u
meas tran gin_1us find v(x1.gin) at=1u
let ng_end_v = v(x1.ng)[last]
let gin_end_v = v(x1.gin)[last]
let vctrl_end_v = v(x1.vctrl)[last]
echo reached_half = $&reached
echo t_end_us = $&t_end_us
echo t_half_us = $&t_half_us
echo ng_1us_v = $&ng_1us
echo gin_1us_v = $&gin_1us
echo ng_end_v = $&ng_end_v
echo gin_end_v = $&gin_end_v
echo vctrl_end_v = $&vctrl_end_v
.endc
