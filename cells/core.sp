.subckt core VDD VSS TP TN CS VTUNE B0 B1 B2 VBK VAREF

* cross-coupled pair
* wide for moderate inversion, vgs at 2.5 mA is 0.62 V at ss_cold
* Each side is drawn as 12 interleaved cells of 4 fingers, written with the kit's multiplier: the
* kit counts one outer fringe a device, so 12 cells of ng = 4 carry 22 fF more gate capacitance
* than one device of ng = 48 (316 against 294 fF at tt, VGS 0.6 V).
xm1 TP TN CS VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=12 as=3.925p ad=3.8p ps=22.4u pd=21.52u $ 240 um in all
xm2 TN TP CS VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=12 as=3.925p ad=3.8p ps=22.4u pd=21.52u
xmd1 CS VSS CS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.2p ad=1.9p ps=11.2u pd=10.8u $ dummies closing the row
xmd2 CS VSS CS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.2p ad=1.9p ps=11.2u pd=10.8u

* varactor gate levels
* The upper level is a ratio of VAREF, so it follows neither the supply nor the rhigh sheet.
xrlt VAREF T1 VSS rhigh w=0.5u l=1015u $ 8.8 Mohm in all, 0.11% of load on varef
xrlb T1 VSS VSS rhigh w=0.5u l=1691u $ 0.5 V from 0.8 V
xclt T1 VSS cap_cmim w=63.2u l=63.2u $ 6 pF, tap noise at 1 MHz near 4kT*0.35 kohm

* varactor section at 0 V
xc0p TP G0P cap_cmim w=18.6u l=18.6u $ 0.52 pF, about twice the varactor's largest capacitance
xc0n TN G0N cap_cmim w=18.6u l=18.6u
xv0p VTUNE G0P VTUNE VTUNE sg13_lv_pmos w=46u l=0.5u ng=23 as=9.04p ad=9.04p ps=57.04u pd=57.04u $ larger, its slow onset sets the low end of the range
xv0n VTUNE G0N VTUNE VTUNE sg13_lv_pmos w=46u l=0.5u ng=23 as=9.04p ad=9.04p ps=57.04u pd=57.04u
xr0p G0P VSS VSS rhigh w=1u l=3.6u $ 5.5 kohm, sets the gate noise against tank loss
xr0n G0N VSS VSS rhigh w=1u l=3.6u

* varactor section at 0.5 V
xc1p TP G1P cap_cmim w=17.7u l=17.7u
xc1n TN G1N cap_cmim w=17.7u l=17.7u
xv1p VTUNE G1P VTUNE VTUNE sg13_lv_pmos w=42u l=0.5u ng=21 as=8.28p ad=8.28p ps=52.28u pd=52.28u $ with section 0, a 0.19 pF span per side
xv1n VTUNE G1N VTUNE VTUNE sg13_lv_pmos w=42u l=0.5u ng=21 as=8.28p ad=8.28p ps=52.28u pd=52.28u
xr1p G1P T1 VSS rhigh w=1u l=3.6u
xr1n G1N T1 VSS rhigh w=1u l=3.6u

* bank bit 0
xd0a N0 B0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static drive, minimum size
xd0b N0 B0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd0c S0 N0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd0d S0 N0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xc0p0 TP P0 cap_cmim w=9.45u l=9.45u $ 134 fF, a 110 fF step per side after the off-state loss
xc0n0 TN Q0 cap_cmim w=9.45u l=9.45u
xs0 P0 S0 Q0 VSS sg13_lv_nmos w=26u l=0.13u ng=4 m=2 as=5.915p ad=4.94p ps=34.32u pd=27.52u $ scaled with its cmim; two mirrored cells as drawn
xr0p0 P0 M0 VSS rhigh w=0.5u l=10.8u $ 35 kohm, pre-charge time constant near 6 ns
xr0n0 Q0 M0 VSS rhigh w=0.5u l=10.8u

* off bits sit at vbk through a pass gate, on bits go to ground and take no current from vbk
* The nmos carries the pre-charge while M is low, the pmos near VBK. The pmos well sits on VBK,
* since at ss_cold its body effect from vdd would leave it off at 0.6 V.
xp0 M0 S0 VBK VBK sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ scaled with its bit
xn0 VBK N0 M0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xg0 M0 S0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ grounds an on bit's nodes

* bank bit 1
xd1a N1 B1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1b N1 B1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd1c S1 N1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd1d S1 N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xc1p0 TP P1 cap_cmim w=13.37u l=13.37u
xc1n0 TN Q1 cap_cmim w=13.37u l=13.37u
xs1 P1 S1 Q1 VSS sg13_lv_nmos w=52u l=0.13u ng=8 m=2 as=10.855p ad=9.88p ps=61.85u pd=55.05u
xr1p0 P1 M1 VSS rhigh w=0.5u l=5.4u
xr1n0 Q1 M1 VSS rhigh w=0.5u l=5.4u
xp1 M1 S1 VBK VBK sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xn1 VBK N1 M1 VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xg1 M1 S1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bank bit 2
xd2a N2 B2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2b N2 B2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2c S2 N2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ larger switch gate
xd2d S2 N2 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xc2p0 TP P2 cap_cmim w=18.9u l=18.9u
xc2n0 TN Q2 cap_cmim w=18.9u l=18.9u
xs2 P2 S2 Q2 VSS sg13_lv_nmos w=104u l=0.13u ng=16 m=2 as=20.735p ad=19.76p ps=116.9u pd=110.1u $ 3 ohm on
xr2p0 P2 M2 VSS rhigh w=1u l=5.4u
xr2n0 Q2 M2 VSS rhigh w=1u l=5.4u
xp2 M2 S2 VBK VBK sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xn2 VBK N2 M2 VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xg2 M2 S2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* fixed trim
xcf TP TN cap_cmim w=14.52u l=14.52u $ 0.317 pF, sets the top of band 0 with the buffer, detector and the drawn wires on the tank
.ends core
