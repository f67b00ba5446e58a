core block bench, top of the tuning range at code 0
vdd vdd 0 {vdd}
xl tp tn vdd inductor
xdut vdd 0 tp tn cs vtune b0 b1 b2 vbk varef core

* buffer and detector inputs
xlp tp 0 cparasitic c=30f
xln tn 0 cparasitic c=30f

* bench tail at code 0
itail cs 0 1.85m
xccs cs 0 cap_cmim w=20u l=20u

* bank level and varactor reference through 10 kohm
vbks vbks 0 0.6
rbk vbks vbk 10k
vref vrefs 0 0.8
rref vrefs varef 10k

* code 0, tuning at the top of its range
vt vtune 0 0.1
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* start-up kick, 20 fC differential that leaves nothing on the tank
ikick tp tn pulse(0 0.5m 1n 20p 20p 40p 1)

.control
set num_threads=1
save tp tn
tran 2p 36n 0 2p

* twenty periods from 24 ns on
let vd = v(tp) - v(tn)
meas tran t1 when vd=0 rise=1 td=24n
meas tran t2 when vd=0 rise=21 td=24n
meas tran vmax max vd from=24n to=36n
meas tran vmin min vd from=24n to=36n
let f_top_ghz = 20/(t2 - t1)/1e9
let amp_vpk = (vmax - vmin)/2
echo "f_top_ghz = $&f_top_ghz"
echo "amp_vpk = $&amp_vpk"
.endc
.end
