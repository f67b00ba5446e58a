.subckt core VDD VSS TP TN CS VTUNE B0 B1 B2 VBK

* cross-coupled pair
* wide for moderate inversion, vgs at 2.5 mA is 0.62 V at ss_cold
xm1 TP TN CS VSS sg13_lv_nmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u
xm2 TN TP CS VSS sg13_lv_nmos w=240u l=0.13u ng=48 as=47.1p ad=45.6p ps=268.8u pd=258.2u

* varactors
xcp TP GP cap_cmim w=31.6u l=31.6u $ 1.5 pF, gate swing near 0.85 of tank
xcn TN GN cap_cmim w=31.6u l=31.6u
xvp VTUNE GP VTUNE VTUNE sg13_lv_pmos w=136u l=0.5u ng=68 as=26.44p ad=25.84p ps=166.4u pd=161.8u $ 68 um2 for 0.3 pF span per side
xvn VTUNE GN VTUNE VTUNE sg13_lv_pmos w=136u l=0.5u ng=68 as=26.44p ad=25.84p ps=166.4u pd=161.8u
xrgp GP VSS VSS rhigh w=1u l=3.5u $ 5.3 kohm gate bias to ground
xrgn GN VSS VSS rhigh w=1u l=3.5u

* bank bit 0
xd0a N0 B0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static drive, minimum size
xd0b N0 B0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd0c S0 N0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd0d S0 N0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc0p TP P0 cap_cmim w=11.31u l=11.31u $ 192 fF per side, 158 fF step after off-state loss
xc0n TN Q0 cap_cmim w=11.31u l=11.31u
xs0 P0 S0 Q0 VSS sg13_lv_nmos w=78u l=0.13u ng=12 as=16.77p ad=14.82p ps=96.16u pd=82.56u $ scaled with its cmim
xr0p P0 M0 VSS rhigh w=0.5u l=10u $ 33 kohm, light load on the tank
xr0n Q0 M0 VSS rhigh w=0.5u l=10u

* off-state switch nodes sit at vbk, one nmos vgs from the bias block, so their junctions do not follow vdd
xr0t VBK M0 VSS rhigh w=0.5u l=100u $ 330 kohm, light on vbk
xr0b M0 S0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the nodes of an on switch to ground

* bank bit 1
xd1a N1 B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1b N1 B1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd1c S1 N1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd1d S1 N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xc1p TP P1 cap_cmim w=16u l=16u
xc1n TN Q1 cap_cmim w=16u l=16u
xs1 P1 S1 Q1 VSS sg13_lv_nmos w=156u l=0.13u ng=24 as=31.59p ad=29.64p ps=178.7u pd=165.1u
xr1p P1 M1 VSS rhigh w=0.5u l=10u
xr1n Q1 M1 VSS rhigh w=0.5u l=10u
xr1t VBK M1 VSS rhigh w=0.5u l=100u
xr1b M1 S1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bank bit 2
xd2a N2 B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2b N2 B2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2c S2 N2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ larger switch gate
xd2d S2 N2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xc2p TP P2 cap_cmim w=22.63u l=22.63u
xc2n TN Q2 cap_cmim w=22.63u l=22.63u
xs2 P2 S2 Q2 VSS sg13_lv_nmos w=312u l=0.13u ng=48 as=61.23p ad=59.28p ps=343.8u pd=330.2u $ 2 ohm, branch q 45 at ss_hot
xr2p P2 M2 VSS rhigh w=0.5u l=10u
xr2n Q2 M2 VSS rhigh w=0.5u l=10u
xr2t VBK M2 VSS rhigh w=0.5u l=100u
xr2b M2 S2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fixed trim
xcf TP TN cap_cmim w=11.1u l=11.1u $ 0.185 pF, sets the top of band 0

* wiring
xwp TP VSS cparasitic c=40f
xwn TN VSS cparasitic c=40f
xws CS VSS cparasitic c=20f
.ends core
