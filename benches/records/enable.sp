re-enable: EN low for 50 ns from 150 ns, during the overshoot after FS falls, with FS again at the new enable
.include cells/blandtail.sp
.include benches/bench_sources.inc
.param vtune=0.1 code0=0 code1=0 code2=0

* EN falls at 150 ns and rises at 200 ns; FS repeats 195 ns after its first rise, so it rises
* 1 ns before the new enable and falls 100 ns after it, as the ports table asks
.param en_off=150n fs_period=195n

* the start-up deck's kick, again at the new enable
.param kick=10m
.include benches/kick.inc

* the start-up deck's steps: trapezoidal, at most 10 ps
.options method=trap reltol=3e-4
.save v(x1.tp) v(x1.tn) v(x1.cs) v(x1.vctrl) v(armed)

.control
set noaskquit
tran 10p 500n 0 10p
let tank = v(x1.tp) - v(x1.tn)
let vgs = v(x1.tn) - v(x1.cs)
let vds = v(x1.tp) - v(x1.cs)
let vgd = abs(tank)
meas tran vgs_max max vgs
meas tran vds_max max vds
meas tran vgd_max max vgd
meas tran t_first when tank=0.4 cross=1
meas tran off_max max tank from=148n to=150n
meas tran off_min min tank from=148n to=150n
meas tran residue max vgd from=199n to=200n
meas tran t_again when tank=0.4 cross=1 from=200n
meas tran end_max max tank from=490n to=500n
meas tran end_min min tank from=490n to=500n
let t_half_first_ns = (t_first - 5n) * 1e9
let amp_at_off_vpk = (off_max - off_min) / 2
let residue_at_enable_mv = residue * 1e3
let t_half_again_ns = (t_again - 200n) * 1e9
let amp_end_vpk = (end_max - end_min) / 2
echo t_half_first_ns = $&t_half_first_ns
echo amp_at_off_vpk = $&amp_at_off_vpk
echo residue_at_enable_mv = $&residue_at_enable_mv
echo t_half_again_ns = $&t_half_again_ns
echo amp_end_vpk = $&amp_end_vpk
echo pair_vgs_v = $&vgs_max
echo pair_vds_v = $&vds_max
echo pair_vgd_v = $&vgd_max
.endc
