* amplitude loop error amplifier
* INP rises -> OUT rises; IB is the pmos tail gate from the bias block
.subckt ota VDD VSS INP INN OUT IB

* tail, copy of the bias pmos diode at 10 uA
xmt tail IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* input pair, wells on the sources so the input ceiling clears a 0.3 V hold node at ss_cold
xmp1 out1 INP tail tail sg13_lv_pmos w=6u l=0.3u ng=2 as=1.08p ad=0.72p ps=10.4u pd=3.24u
xmp2 OUT INN tail tail sg13_lv_pmos w=6u l=0.3u ng=2 as=1.08p ad=0.72p ps=10.4u pd=3.24u

* mirror load, short so the loop gain stays near 20 dB
xmn1 out1 out1 VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmn2 OUT out1 VSS VSS sg13_lv_nmos w=0.6u l=0.3u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u

xwt tail VSS cparasitic c=5f
.ends ota
