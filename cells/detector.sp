* amplitude detector, ac-coupled source followers on one hold capacitor
.subckt detector VDD VSS TP TN VDET VB EN IB

* enable inverter
xmpen enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic only
xmnen enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias mirror
xmnib IB IB VSS VSS sg13_lv_nmos w=24u l=6u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ four sink units, long for matching
xmnoff IB enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror off when disabled
xmnsink VDET IB VSS VSS sg13_lv_nmos w=6u l=6u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  $ 2.5 uA, 0.1 V saturation

* ac coupling, bottom plate on the tank
xccp GP TP cap_cmim w=14u l=14u  $ 300 fF, coupling near 0.93
xccn GN TN cap_cmim w=14u l=14u
xrgp GP VB VSS rhigh w=0.5u l=17u  $ 55 kohm, tank loss under 0.5%
xrgn GN VB VSS rhigh w=0.5u l=17u

* followers
xmpsw dd enb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ drain switch, mV drop at peak
xmnfp dd GP VDET VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 8 um2 for offset, 25 fF gate
xmnfn dd GN VDET VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* hold capacitor and reset
xch VDET VSS cap_cmim w=18u l=18u  $ 0.5 pF, 6 mV ripple, 10 ns settling
xmnrst VDET enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties the hold in a few ns

* wire loads
xwtp TP VSS cparasitic c=4f
xwtn TN VSS cparasitic c=4f
xwgp GP VSS cparasitic c=1f
xwgn GN VSS cparasitic c=1f
xwdet VDET VSS cparasitic c=10f
.ends detector
