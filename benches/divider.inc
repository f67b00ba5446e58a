* divider input pair with its wire, on its own supply so the ip's power is read alone
vdiv vddd 0 {vdd}
xwop outp 0 cparasitic c=20f
xwon outn 0 cparasitic c=20f
xmdp divp outp divs 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.44p ad=0.96p ps=13.4u pd=4.24u
xmdn divn outn divs 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=1.44p ad=0.96p ps=13.4u pd=4.24u
xrdp vddd divp 0 rppd w=2u l=4u
xrdn vddd divn 0 rppd w=2u l=4u
xmdt divs nbd 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 as=1.44p ad=0.96p ps=13.4u pd=4.24u
xmdb nbd nbd 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
idb vddd nbd 75u
