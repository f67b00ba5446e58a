buffer into the divider input pair, tank drive from bench sines
vdd vdd 0 {vdd}
ib vdd ib 20u
vtp tp0 0 sin({vdd} 0.4 2.4g 0 0 0)
vtn tn0 0 sin({vdd} 0.4 2.4g 0 0 180)
rtp tp0 tp 20
rtn tn0 tn 20
x1 vdd 0 tp tn outp outn ib buffer

* divider input pair with its wire
xwp outp 0 cparasitic c=20f
xwn outn 0 cparasitic c=20f
xmdp dd1 outp dtail 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.44p ad=0.96p ps=13.4u pd=4.24u
xmdn dd2 outn dtail 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.44p ad=0.96p ps=13.4u pd=4.24u
xrd1 vdd dd1 0 rppd w=2u l=4u
xrd2 vdd dd2 0 rppd w=2u l=4u
idt dtail 0 0.6m

.tran 2p 20n 10n
.meas tran out_max max par('v(outp)-v(outn)') from=12n to=20n
.meas tran out_min min par('v(outp)-v(outn)') from=12n to=20n
.meas tran out_cm avg par('(v(outp)+v(outn))/2') from=12n to=20n
.meas tran ivdd avg i(vdd) from=12n to=20n
