* replica follower and detector gate bias, both taken from the amplitude reference
.subckt replica VDD VSS VAREF VREP VB EN IB

* enable inverters
xmpen enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic only
xmnen enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpon on enb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnon on enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* reference divider
* The vg tap sits near vb plus the detector gate peak. Its last few mV are trimmed
* on the bench so that the hold node and vrep meet at varef.
xrtop VAREF vg VSS rhigh w=0.5u l=392u  $ 4 Mohm in all, loading under 0.5% at ff_hot
xrmid vg VB VSS rhigh w=0.5u l=477u  $ coupling ratio times varef/2, trimmed to centre the amplitude sum between its limits
xrbot VB VSS VSS rhigh w=0.5u l=331u  $ hold node near 0.21 V at tt
xcvg vg VSS cap_cmim w=36u l=36u  $ 2 pF, divider noise and enable kicks
xcvb VB VSS cap_cmim w=36u l=36u

* bias mirror
* The sink ratio puts the follower at the current density whose vgs tempco equals
* that of the detector at its peak, which holds the temperature term near 0.5%.
xmnib IB IB VSS VSS sg13_lv_nmos w=16u l=4u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ long for matching
xmnoff IB enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror off when disabled
xmnsink src IB VSS VSS sg13_lv_nmos w=28u l=4u ng=8 as=6.37p ad=5.32p ps=38.64u pd=31.04u  $ 17.5 uA, 1.75 times ib

* follower
* VREP is switched away from the follower, so disabling moves no channel charge onto vg.
xmnf VDD vg src VSS sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  $ four detector units, offset
xmnpass VREP on src VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ carries no dc current

* output capacitor and reset
xcrep VREP VSS cap_cmim w=18u l=18u  $ same 0.5 pF as the hold node
xmnrst VREP enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwrep VREP VSS cparasitic c=10f
xwvb VB VSS cparasitic c=10f
.ends replica
