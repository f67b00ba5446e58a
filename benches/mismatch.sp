amplitude set by the detectors, replica and ota with their mismatch, fixed sine
vdd vdd 0 {vdd}
ven ens 0 pulse(0 {vdd} 1n 50p 50p 1 2)
ren ens en 200
ibias vdd ibias 50u
rib vdd ibias 1meg
cib vdd ibias 0.2p
vref vrefs 0 0.8
rref vrefs varef 10k

xbias vdd 0 ibias en vbp itail idet irep ibuf vbk bias
xdet vdd 0 tp tn vdet vb en idet detector
xrep vdd 0 varef vrep vb en irep replica
xota vdd 0 vrep vdet vctrl vbp ota
xwvc vctrl 0 cparasitic c=200f
xmtl itail itail 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbl ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* bench servo in place of the core: the sine amplitude integrates the ota's imbalance,
* so it settles where the ota output equals its own mirror node and the ota is balanced
bamp 0 amp i = 6e-6 * (v(vctrl) - v(xota.out1))
camp amp 0 1p
ramp amp 0 1e9
btp tps 0 v = {vdd} + 0.5 * v(amp) * sin(2 * pi * 2.4e9 * time)
btn tns 0 v = {vdd} - 0.5 * v(amp) * sin(2 * pi * 2.4e9 * time)
rtp tps tp 20
rtn tns tn 20

.options method=gear reltol=1e-4
.ic v(amp)=0.8
.tran 5p 400n 0 5p
.meas tran amp_vpk avg v(amp) from=350n to=400n
.meas tran amp_early avg v(amp) from=300n to=350n
.meas tran vdet_v avg v(vdet) from=350n to=400n
.meas tran vrep_v avg v(vrep) from=350n to=400n
.end
