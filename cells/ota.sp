* amplitude loop error amplifier
.subckt ota VDD VSS INP INN OUT IB

* tail, copy of the bias pmos diode at 10 uA
xmt tail IB VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* input pair, wells on the sources so the input ceiling clears a 0.3 v hold node at ss_cold
* the diode side takes INP, so OUT follows INP
* short so the loop gain stays near 20 dB, wide for offset
xmp1 out1 INP tail tail sg13_lv_pmos w=18u l=0.3u ng=4 as=3.24p ad=2.74p ps=26.72u pd=20.76u
xmp2 OUT INN tail tail sg13_lv_pmos w=18u l=0.3u ng=4 as=3.24p ad=2.74p ps=26.72u pd=20.76u

* mirror load, 4.9 um2 for offset
xmn1 out1 out1 VSS VSS sg13_lv_nmos w=5.4u l=0.9u ng=2 as=0.97p ad=0.65p ps=9.4u pd=3.1u
xmn2 OUT out1 VSS VSS sg13_lv_nmos w=5.4u l=0.9u ng=2 as=0.97p ad=0.65p ps=9.4u pd=3.1u

xwt tail VSS cparasitic c=5f
.ends ota
