* bias distribution from the 50 ua reference
.subckt bias VDD VSS IBIAS EN VBP ITAIL IDET IREP IBUF VBK

* reference diode, 50 ua in
xmref IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=1u ng=2 as=1.8p ad=1.2p ps=17.2u pd=5.6u
xmcopy VBP IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* pmos diode, 10 ua; every pmos below is one unit of it
xmpd VBP VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* outputs into each block's nmos diode, 10 ua a unit: tail 2, detector 1, replica 1, buffer 2
xmpt1 ITAIL VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpt2 ITAIL VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpd1 IDET VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpr1 IREP VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpb1 IBUF VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmpb2 IBUF VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* bank off-state bias, one nmos vgs at 10 ua, independent of vdd
xmpk VBK VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xmnk VBK VBK VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* enable: en low shorts the reference gate and lifts the pmos gate
xmie enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmipe enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffn IBIAS enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffp VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bias wires
xwv VBP VSS cparasitic c=20f
.ends bias
