* output buffer into the divider
.subckt buffer VDD VSS TP TN OUTP OUTN IB

* ac coupling, about 30 fF of load on each tank node
xcp TP gp cap_cmim w=8u l=8u
xcn TN gn cap_cmim w=8u l=8u

* gate bias, 0.4 V above the tail reference diode
* rppd, since this resistor carries the 20 uA and its flicker noise reaches the tank through the gates
xrb IB nref VSS rppd w=1u l=81u
xmbr nref nref VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xrgp gp IB VSS rhigh w=0.5u l=20u
xrgn gn IB VSS rhigh w=0.5u l=20u

* pair, 1 mA a side in moderate inversion
xmp OUTN gp tail VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=6p ad=4.8p ps=52u pd=25u
xmn OUTP gn tail VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=6p ad=4.8p ps=52u pd=25u

* tail, 80 x the 20 uA reference
xmt tail nref VSS VSS sg13_lv_nmos w=160u l=0.5u ng=16 as=27p ad=24p ps=338u pd=166u

* loads, 250 ohm rppd
xrp VDD OUTN VSS rppd w=4u l=3.8u
xrn VDD OUTP VSS rppd w=4u l=3.8u

xwp OUTP VSS cparasitic c=10f
xwn OUTN VSS cparasitic c=10f
xwt tail VSS cparasitic c=10f
.ends buffer
