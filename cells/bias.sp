* bias distribution from the 50 ua reference
.subckt bias VDD VSS IBIAS EN FS VBP ITAIL IDET IREP IBUF VBK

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

* bank off-state bias
* VBK is a diode vgs plus an rppd drop at 10 uA, near 0.6 V at every corner and free of vdd.
xmpk VBK VBP VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrk VBK KD VSS rppd w=0.5u l=35u $ 18 kohm, 0.18 V above the diode
xmnk KD KD KS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsk KS VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ always on, the drop of the fast-start switch
xck VBK VSS cap_cmim w=25.8u l=25.8u $ 1 pF, holds VBK against the fast-start edges

* bank pre-charge during fast-start
* A ten-unit copy of the vbk branch joins VBK and drives the off bits' switch nodes with 100 uA
* at the same level. Its mirror hangs on the 50 uA reference, not on VBP, so that the extra gate
* area does not slow the bias start after enable. Mid-rail pass gates are too weak at ss_cold, so
* the copy is switched at its mirror gate and at the foot of its diode.
xmfi fsb FS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfp fsb FS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgn IBIAS FS NG VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate switch, carries no dc so the ratio holds
xmgp IBIAS fsb NG VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgo NG fsb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnc FB NG VSS VSS sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ five xmcopy fingers, so the ratio holds at its narrow width
xmpb FB FB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u $ five units of xmpd at half length, so FB settles in a few ns
xmpu FB FS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpf VBK FB VDD VDD sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u $ 100 uA
xrf VBK FD VSS rppd w=5u l=34.25u $ a tenth of xrk, its shorter length makes up for the heads
xmnf FD FD FS2 VSS sg13_lv_nmos w=20u l=1u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
xmsf FS2 FS VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u

* enable: en low shorts the reference gate and lifts the pmos gate
xmie enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmipe enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffn IBIAS enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xmoffp VBP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* bias wires
xwv VBP VSS cparasitic c=20f
xwk VBK VSS cparasitic c=20f
.ends bias
