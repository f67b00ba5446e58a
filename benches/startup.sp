start-up from enable with a 10 mV differential kick, codes 0 and 7
.include cells/blandtail.sp
.include benches/bench_sources.inc
.param vtune=0.6 code0=0 code1=0 code2=0

* 11 fC a side, 10 ns after enable, once the tail carries its preset current
vkick kick 0 pulse(0 1 15n 50p 50p 1 2)
rkp kick kp 1k
ckp kp x1.tp 11f
vkickn kickn 0 pulse(0 -1 15n 50p 50p 1 2)
rkn kickn kn 1k
ckn kn x1.tn 11f

* trapezoidal steps of at most 10 ps: the figures of gear at 5 ps within 0.1%, in about half the
* time (Design failures, "Sign-off run over its 30-minute budget")
.options method=trap reltol=3e-4
.save v(x1.tp) v(x1.tn) v(x1.cs) v(outp) v(outn)

.control
set noaskquit

* code 0
tran 10p 300n 0 10p
let tank = v(x1.tp) - v(x1.tn)
let out = v(outp) - v(outn)
let vgs = v(x1.tn) - v(x1.cs)
let vds = v(x1.tp) - v(x1.cs)
let vgd = abs(tank)
meas tran t_cross when tank=0.4 cross=1
meas tran out_max max out from=280n to=300n
meas tran out_min min out from=280n to=300n
meas tran vgs_max max vgs
meas tran vds_max max vds
meas tran vgd_max max vgd
meas tran per_start when tank=0 rise=1 from=280n
meas tran per_stop when tank=0 rise=11 from=280n
let t_half_c0_ns = (t_cross - 5n) * 1e9
let out_vpk_c0 = (out_max - out_min) / 2
let f_c0_ghz = 10 / (per_stop - per_start) / 1e9
let vgs_c0 = vgs_max
let vds_c0 = vds_max
let vgd_c0 = vgd_max
echo t_half_c0_ns = $&t_half_c0_ns
echo out_vpk_c0 = $&out_vpk_c0
echo f_c0_ghz = $&f_c0_ghz

* code 7
alterparam code0=1
alterparam code1=1
alterparam code2=1
reset
tran 10p 300n 0 10p
let tank = v(x1.tp) - v(x1.tn)
let out = v(outp) - v(outn)
let vgs = v(x1.tn) - v(x1.cs)
let vds = v(x1.tp) - v(x1.cs)
let vgd = abs(tank)
meas tran t_cross when tank=0.4 cross=1
meas tran out_max max out from=280n to=300n
meas tran out_min min out from=280n to=300n
meas tran vgs_max max vgs
meas tran vds_max max vds
meas tran vgd_max max vgd
meas tran per_start when tank=0 rise=1 from=280n
meas tran per_stop when tank=0 rise=11 from=280n
let t_half_c7_ns = (t_cross - 5n) * 1e9
let out_vpk_c7 = (out_max - out_min) / 2
let f_c7_ghz = 10 / (per_stop - per_start) / 1e9
let vgs_c7 = vgs_max
let vds_c7 = vds_max
let vgd_c7 = vgd_max
echo t_half_c7_ns = $&t_half_c7_ns
echo out_vpk_c7 = $&out_vpk_c7
echo f_c7_ghz = $&f_c7_ghz

* worst of the two codes
let t_half_ns = tran1.t_half_c0_ns
if t_half_c7_ns > t_half_ns
  let t_half_ns = t_half_c7_ns
end
let out_vpk = tran1.out_vpk_c0
if out_vpk_c7 < out_vpk
  let out_vpk = out_vpk_c7
end
let pair_vgs_v = tran1.vgs_c0
if vgs_c7 > pair_vgs_v
  let pair_vgs_v = vgs_c7
end
let pair_vds_v = tran1.vds_c0
if vds_c7 > pair_vds_v
  let pair_vds_v = vds_c7
end
let pair_vgd_v = tran1.vgd_c0
if vgd_c7 > pair_vgd_v
  let pair_vgd_v = vgd_c7
end
echo t_half_ns = $&t_half_ns
echo out_vpk = $&out_vpk
echo pair_vgs_v = $&pair_vgs_v
echo pair_vds_v = $&pair_vds_v
echo pair_vgd_v = $&pair_vgd_v
.endc
