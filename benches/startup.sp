start-up from enable with a 10 mV differential imbalance, code 0 at VTUNE 0.1 V and code 7 at 1.1 V
.include cells/blandtail.sp
.include benches/bench_sources.inc
.param vtune=0.1 code0=0 code1=0 code2=0

* 10 mV imbalance at the start of growth, pumped in once the tank passes 2 mV
.param kick=10m
.include benches/kick.inc

* trapezoidal steps of at most 10 ps: the figures of gear at 5 ps within 0.1%, in about half the
* time (Design failures, "Sign-off run over its 30-minute budget")
.options method=trap reltol=3e-4
.save v(x1.tp) v(x1.tn) v(x1.cs) v(outp) v(outn) v(armed)
* the tank and output waveforms are kept for the datasheet's start-up plot

.control
set noaskquit

* code 0 at the top of its band
tran 10p 200n 0 10p
write startup_c0.raw v(x1.tp) v(x1.tn) v(outp) v(outn)
let tank = v(x1.tp) - v(x1.tn)
let out = v(outp) - v(outn)
let vgs = v(x1.tn) - v(x1.cs)
let vds = v(x1.tp) - v(x1.cs)
let vgd = abs(tank)
meas tran t_kick when v(armed)=0.5m rise=1
meas tran residue max vgd from=0 to=t_kick
* The imbalance is the amplitude where the pump stops: the first peak after it, referred back to
* the stop at the growth from the first to the second peak. The tank grows by 20 to 40% a half
* period on its own by then, so the largest swing after the stop would read high.
meas tran kick_end when v(armed)=10m rise=1
meas tran first_zero when tank=0 cross=1 from=kick_end
meas tran second_zero when tank=0 cross=2 from=kick_end
meas tran third_zero when tank=0 cross=3 from=kick_end
meas tran first_peak max vgd from=first_zero to=second_zero
meas tran second_peak max vgd from=second_zero to=third_zero
let half_period = (third_zero - first_zero) / 2
let imbalance = first_peak * (first_peak / second_peak) ^ (((first_zero + second_zero) / 2 - kick_end) / half_period)
meas tran t_cross when tank=0.4 cross=1
meas tran out_max max out from=180n to=200n
meas tran out_min min out from=180n to=200n
meas tran early_max max tank from=140n to=160n
meas tran late_max max tank from=180n to=200n
meas tran vgs_max max vgs
meas tran vds_max max vds
meas tran vgd_max max vgd
meas tran per_start when tank=0 rise=1 from=180n
meas tran per_stop when tank=0 rise=11 from=180n
let t_kick_c0_ns = (t_kick - 5n) * 1e9
let residue_c0_mv = residue * 1e3
let imbalance_c0_mv = imbalance * 1e3
let pump_c0_ns = (kick_end - t_kick) * 1e9
let t_half_c0_ns = (t_cross - 5n) * 1e9
let out_vpk_c0 = (out_max - out_min) / 2
let f_c0_ghz = 10 / (per_stop - per_start) / 1e9
let envelope_c0_pct = 100 * (late_max - early_max) / late_max
let vgs_c0 = vgs_max
let vds_c0 = vds_max
let vgd_c0 = vgd_max
echo t_kick_c0_ns = $&t_kick_c0_ns
echo residue_c0_mv = $&residue_c0_mv
echo imbalance_c0_mv = $&imbalance_c0_mv
echo pump_c0_ns = $&pump_c0_ns
echo t_half_c0_ns = $&t_half_c0_ns
echo out_vpk_c0 = $&out_vpk_c0
echo f_c0_ghz = $&f_c0_ghz
echo envelope_c0_pct = $&envelope_c0_pct
echo pair_vgs_c0_v = $&vgs_c0
echo pair_vds_c0_v = $&vds_c0
echo pair_vgd_c0_v = $&vgd_c0

* code 7 at the bottom of its band
alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam vtune=1.1
reset
tran 10p 200n 0 10p
write startup_c7.raw v(x1.tp) v(x1.tn) v(outp) v(outn)
let tank = v(x1.tp) - v(x1.tn)
let out = v(outp) - v(outn)
let vgs = v(x1.tn) - v(x1.cs)
let vds = v(x1.tp) - v(x1.cs)
let vgd = abs(tank)
meas tran t_kick when v(armed)=0.5m rise=1
meas tran residue max vgd from=0 to=t_kick
meas tran kick_end when v(armed)=10m rise=1
meas tran first_zero when tank=0 cross=1 from=kick_end
meas tran second_zero when tank=0 cross=2 from=kick_end
meas tran third_zero when tank=0 cross=3 from=kick_end
meas tran first_peak max vgd from=first_zero to=second_zero
meas tran second_peak max vgd from=second_zero to=third_zero
let half_period = (third_zero - first_zero) / 2
let imbalance = first_peak * (first_peak / second_peak) ^ (((first_zero + second_zero) / 2 - kick_end) / half_period)
meas tran t_cross when tank=0.4 cross=1
meas tran out_max max out from=180n to=200n
meas tran out_min min out from=180n to=200n
meas tran early_max max tank from=140n to=160n
meas tran late_max max tank from=180n to=200n
meas tran vgs_max max vgs
meas tran vds_max max vds
meas tran vgd_max max vgd
meas tran per_start when tank=0 rise=1 from=180n
meas tran per_stop when tank=0 rise=11 from=180n
let t_kick_c7_ns = (t_kick - 5n) * 1e9
let residue_c7_mv = residue * 1e3
let imbalance_c7_mv = imbalance * 1e3
let pump_c7_ns = (kick_end - t_kick) * 1e9
let t_half_c7_ns = (t_cross - 5n) * 1e9
let out_vpk_c7 = (out_max - out_min) / 2
let f_c7_ghz = 10 / (per_stop - per_start) / 1e9
let envelope_c7_pct = 100 * (late_max - early_max) / late_max
let vgs_c7 = vgs_max
let vds_c7 = vds_max
let vgd_c7 = vgd_max
echo t_kick_c7_ns = $&t_kick_c7_ns
echo residue_c7_mv = $&residue_c7_mv
echo imbalance_c7_mv = $&imbalance_c7_mv
echo pump_c7_ns = $&pump_c7_ns
echo t_half_c7_ns = $&t_half_c7_ns
echo out_vpk_c7 = $&out_vpk_c7
echo f_c7_ghz = $&f_c7_ghz
echo envelope_c7_pct = $&envelope_c7_pct
echo pair_vgs_c7_v = $&vgs_c7
echo pair_vds_c7_v = $&vds_c7
echo pair_vgd_c7_v = $&vgd_c7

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
