* amplitude loop error amplifier
.subckt ota VDD VSS INP INN OUT IB

* tail, two copies of the bias pmos diode, 20 uA
xmt tail IB VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* input pair, wells on the sources so the input ceiling clears a 0.3 v hold node at ss_cold
xmp1 out1 INP tail tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmp2 d2 INN tail tail sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ 4 um2 for offset

* mirrored output: the INP side pulls OUT down and the INN side pushes it up, so OUT follows INP
* the output swings from about 0.15 v to 0.2 v under VDD, room for vctrl at every corner
* its balance point rises with VDD, from about 0.46 v at ss_cold to 0.77 v at ff_hot, while the
* settled vctrl falls: the hold node settles about 20 mV over the replica at ff_hot and 10 mV under it
* at ss_cold
xmn1 out1 out1 VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmn2 d2 d2 VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u  $ weak inversion for a low output floor
xmn4 OUT out1 VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmn3 d3 d2 VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xmp3 d3 d3 VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmp4 OUT d3 VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ l=1 sets the gain near 20 with the nmos side

* wire loads
xwt tail VSS cparasitic c=5f
xwd3 d3 VSS cparasitic c=5f
.ends ota
