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

.options method=gear reltol=1e-4
.save v(x1.tp) v(x1.tn) v(x1.cs) v(outp) v(outn)

.control
set noaskquit
let t_half = vector(2)
let out_pk = vector(2)
let pk_vgs = vector(2)
let pk_vds = vector(2)
let pk_vgd = vector(2)
let fosc = vector(2)
let index = 0
foreach code 0 7
  if $code = 7
    alterparam code0=1
    alterparam code1=1
    alterparam code2=1
    reset
  end
  tran 4p 300n 0 4p
  let tank = v(x1.tp) - v(x1.tn)
  let out = v(outp) - v(outn)
  meas tran t_cross when tank=0.4 cross=1
  meas tran out_max max out from=280n to=300n
  meas tran out_min min out from=280n to=300n
  let vgs = v(x1.tn) - v(x1.cs)
  let vds = v(x1.tp) - v(x1.cs)
  let vgd = abs(tank)
  meas tran vgs_max max vgs
  meas tran vds_max max vds
  meas tran vgd_max max vgd
  meas tran per_start when tank=0 rise=1 from=280n
  meas tran per_stop when tank=0 rise=11 from=280n
  let t_half[index] = (t_cross - 5n) * 1e9
  let out_pk[index] = (out_max - out_min) / 2
  let pk_vgs[index] = vgs_max
  let pk_vds[index] = vds_max
  let pk_vgd[index] = vgd_max
  let fosc[index] = 10 / (per_stop - per_start) / 1e9
  let index = index + 1
end

echo t_half_c0_ns = $&t_half[0]
echo t_half_c7_ns = $&t_half[1]
echo out_vpk_c0 = $&out_pk[0]
echo out_vpk_c7 = $&out_pk[1]
echo f_c0_ghz = $&fosc[0]
echo f_c7_ghz = $&fosc[1]
let worst_t = vecmax(t_half)
let worst_out = vecmin(out_pk)
let worst_vgs = vecmax(pk_vgs)
let worst_vgd = vecmax(pk_vgd)
echo t_half_ns = $&worst_t
echo out_vpk = $&worst_out
echo pair_vgs_v = $&worst_vgs
let worst_vds = vecmax(pk_vds)
echo pair_vds_v = $&worst_vds
echo pair_vgd_v = $&worst_vgd
.endc
