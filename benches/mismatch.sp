amplitude set by the detectors, replica and ota with their mismatch, from two fixed sines
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 50u
rib vdd ibias 1meg
cib vdd ibias 0.2p
vref vrefs 0 0.8
rref vrefs varef 10k
.param amp=0.78

vfs fs 0 0
xbias vdd 0 ibias en fs vbp itail idet irep ibuf vbk bias
xdet vdd 0 tp tn vdet vb en idet detector
xrep vdd 0 varef vrep vb en irep replica
xota vdd 0 vrep vdet vctrl vbp ota
xmtl itail itail 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmbl ibuf ibuf 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xmkl vbk 0 cparasitic c=10f

* the ota output is held near its own mirror level through 100 kohm, so it stays linear and its
* imbalance reads as a voltage; the amplitude at which it vanishes is the one the loop would hold
xwvc vctrl 0 cparasitic c=20f
eob ob 0 xota.out1 0 1
rob vctrl ob 100k

* hold node started at the replica level
* A peak detector charged from its operating point takes over 100 ns to settle. For the first
* 5 ns a bench current pulls the hold node to the replica output, near where it will settle, and
* then it is zero. The 60 ns runs then read within 0.5 mV of 150 ns ones.
bpre 0 vdet i = time < 5n ? (v(vrep) - v(vdet)) * 1m : 0

* tank drive, fixed sines around vdd through 20 ohm
vtp tps 0 sin({vdd} {amp/2} 2.4g 0 0 0)
vtn tns 0 sin({vdd} {amp/2} 2.4g 0 0 180)
rtp tps tp 20
rtn tns tn 20

* trapezoidal steps of at most 10 ps: the figures of gear at 5 ps within 0.1%, in about half the
* time (Design failures, "Sign-off run over its 30-minute budget")
.options method=trap reltol=3e-4
.control
set noaskquit
tran 10p 60n 0 10p
let imbalance = v(vctrl) - v(xota.out1)
meas tran low_imbalance avg imbalance from=40n to=60n
alterparam amp=0.82
reset
tran 10p 60n 0 10p
let imbalance = v(vctrl) - v(xota.out1)
meas tran high_imbalance avg imbalance from=40n to=60n
let amp_vpk = 0.78 + 0.04 * tran1.low_imbalance / (tran1.low_imbalance - high_imbalance)
echo amp_vpk = $&amp_vpk
.endc
