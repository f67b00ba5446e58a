* typed out by tools/tail_netlist.py, which holds the sizes and their reasons
.subckt tail VDD VSS CS VCTRL FS EN IB B0 B1 B2

* control logic
xenb_n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; minimum inverter
xenb_p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfsenb_n1 fsenb FS nand_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; stacked pair doubled
xfsenb_n2 nand_mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfsenb_p1 fsenb FS VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfsenb_p2 fsenb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfsen_n fsen fsenb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the large switches
xfsen_p fsen fsenb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrun_n1 run FS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrun_n2 run enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrun_p1 nor_mid FS VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stacked pair doubled
xrun_p2 run enb nor_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrunb_n runb run VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the large switches
xrunb_p runb run VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* bias input
xmb IB IB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 10 ua a finger, long for matching
xmb_off IB enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias line in normal run
xrun_tgn IB run nrun VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrun_tgp IB runb nrun VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrun_off nrun runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias line in fast-start
xpre_tgn IB fsen npre VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_tgp IB fsenb npre VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpre_off npre fsenb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* v-to-i, run only
* the code switches in 0.2, 0.4 and 0.8 of the base group: the core gives less amplitude per ma in the
* lower bands, and the larger gm holds the loop gain there
* the group clamps bound the tail at 1.9 to 3.3 ma at code 0 and 3.5 to 5.2 ma at code 7 over the
* corners, 1.2 to 1.7 times the settled need
xcv VCTRL VSS cap_cmim w=77.5u l=77.5u  ; 9 pf, with the ota output a pole at 85 to 140 khz, twice the crossover
xmv pa VCTRL sv VSS sg13_lv_nmos w=16u l=1u ng=10 as=3.52p ad=3.04p ps=23.6u pd=19.8u  ; moderate inversion, vctrl settles from 0.33 v at ff_hot to 0.68 v at ss_cold
xrv sv sw VSS rppd w=4u l=38u  ; 2.5 kohm sets the v-to-i gm
xsv sw EN nv VSS sg13_lv_nmos w=16u l=0.13u ng=10 as=3.52p ad=3.04p ps=23.6u pd=19.8u  ; always on, matches the code switches
xmlim nv nrun VSS VSS sg13_lv_nmos w=18u l=1u ng=10 as=3.96p ad=3.42p ps=26u pd=21.8u  ; clamp, 90 ua
xmv_b0 pa VCTRL sv_b0 VSS sg13_lv_nmos w=3.2u l=1u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
xrv_b0 sv_b0 sw_b0 VSS rppd w=0.8u l=38u
xsv_b0 sw_b0 B0 nv_b0 VSS sg13_lv_nmos w=3.2u l=0.13u ng=2 as=1.088p ad=0.608p ps=7.76u pd=3.96u
xmlim_b0 nv_b0 nrun VSS VSS sg13_lv_nmos w=3.6u l=1u ng=2 as=1.224p ad=0.684p ps=8.56u pd=4.36u
xmv_b1 pa VCTRL sv_b1 VSS sg13_lv_nmos w=6.4u l=1u ng=4 as=1.696p ad=1.216p ps=11.72u pd=7.92u
xrv_b1 sv_b1 sw_b1 VSS rppd w=1.6u l=38u
xsv_b1 sw_b1 B1 nv_b1 VSS sg13_lv_nmos w=6.4u l=0.13u ng=4 as=1.696p ad=1.216p ps=11.72u pd=7.92u
xmlim_b1 nv_b1 nrun VSS VSS sg13_lv_nmos w=7.2u l=1u ng=4 as=1.908p ad=1.368p ps=12.92u pd=8.72u
xmv_b2 pa VCTRL sv_b2 VSS sg13_lv_nmos w=12.8u l=1u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u
xrv_b2 sv_b2 sw_b2 VSS rppd w=3.2u l=38u
xsv_b2 sw_b2 B2 nv_b2 VSS sg13_lv_nmos w=12.8u l=0.13u ng=8 as=2.912p ad=2.432p ps=19.64u pd=15.84u
xmlim_b2 nv_b2 nrun VSS VSS sg13_lv_nmos w=14.4u l=1u ng=8 as=3.276p ad=2.736p ps=21.64u pd=17.44u

* pedestal and band step
* the step is 2.5 ua an lsb in run and 10 ua in fast-start, where the v-to-i is off
xmped pa nrun VSS VSS sg13_lv_nmos w=6u l=1u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u  ; pedestal, 30 ua
xmpre pa npre VSS VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; preset, 80 ua, the need of code 0
xsw0 pa B0 cd0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcd0 cd0 IB VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 2.5 ua
xmcf0 cd0 npre VSS VSS sg13_lv_nmos w=1.5u l=1u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; 7.5 ua
xsw1 pa B1 cd1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcd1 cd1 IB VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 5 ua
xmcf1 cd1 npre VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 15 ua
xsw2 pa B2 cd2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcd2 cd2 IB VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 ua
xmcf2 cd2 npre VSS VSS sg13_lv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 30 ua

* pmos mirror, 1:2 into the input branch, 1:20 into the copy
xpa pa pa VDD VDD sg13_lv_pmos w=64u l=0.2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; low density for headroom at 1.08 v
xpa_off pa EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc gin pa VDD VDD sg13_lv_pmos w=128u l=0.2u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u
xpd_tgn pa fsen pd VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; charges the xpd gate in ns
xpd_tgp pa fsenb pd VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpd_off pd fsen VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd pcopy pd VDD VDD sg13_lv_pmos w=1280u l=0.2u ng=320 as=244.4p ad=243.2p ps=1410.2u pd=1401.6u  ; preset copy, 1.6 ma at code 0 and 3 ma at code 7

* input branch
xmi gin gin si VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u  ; one output unit
xri si VSS VSS rppd w=2u l=4u  ; about 550 ohm, one output unit
xgin_off gin enb VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; also empties cf through xsh

* gate filter
xrf gin ng VSS rppd w=0.5u l=385u  ; about 200 kohm, rppd so rfcf and the crossover hold at 125 c
xcf VSS ng VSS VSS sg13_lv_nmos w=6600u l=2u ng=660 as=1257p ad=1254p ps=6871.4u pd=6850.8u  ; about 150 pf for rfcf near 30 us, short l for low channel noise
* rf is shorted while run is low. when open, the junctions of the switch on ng still leak into it, and
* their shot noise reaches the output: about 1.2 pa/rthz at ff_hot, code 7, so the switch is kept small
xsh_n gin runb ng VSS sg13_lv_nmos w=100u l=0.13u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  ; passes mid-rail at 1.08 v
xsh_p gin run ng VDD sg13_lv_pmos w=200u l=0.13u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* pre-charge copy, ten input branches
xmc pcopy pcopy sc VSS sg13_lv_nmos w=1800u l=0.5u ng=180 as=345p ad=342p ps=1889u pd=1868.4u
xrc sc VSS VSS rppd w=20u l=4u  ; about 55 ohm
xcp_n pcopy fsen gin VSS sg13_lv_nmos w=300u l=0.13u ng=30 as=60p ad=57p ps=332u pd=311.4u  ; wide, passes mid-rail at 1.08 v
xcp_p pcopy fsenb gin VDD sg13_lv_pmos w=600u l=0.13u ng=60 as=117p ad=114p ps=643.4u pd=622.8u

* output device, ten units for the common-centroid layout
* at gm*r near 2.5 the output carries the device noise over (1 + gm*r)^2 and about half of the
* resistor's 4kT/R, not all of it. at 1 mhz the device's 1/f noise is still about its thermal noise
xmo0 CS ng so0 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u  ; gm/id near 18 at 3 ma
xmo1 CS ng so1 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo2 CS ng so2 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo3 CS ng so3 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo4 CS ng so4 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo5 CS ng so5 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo6 CS ng so6 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo7 CS ng so7 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo8 CS ng so8 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo9 CS ng so9 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xro0 so0 VSS VSS rppd w=2u l=4u  ; about 550 ohm, 0.18 v at the 3.2 ma need of code 7
xro1 so1 VSS VSS rppd w=2u l=4u
xro2 so2 VSS VSS rppd w=2u l=4u
xro3 so3 VSS VSS rppd w=2u l=4u
xro4 so4 VSS VSS rppd w=2u l=4u
xro5 so5 VSS VSS rppd w=2u l=4u
xro6 so6 VSS VSS rppd w=2u l=4u
xro7 so7 VSS VSS rppd w=2u l=4u
xro8 so8 VSS VSS rppd w=2u l=4u
xro9 so9 VSS VSS rppd w=2u l=4u

* wire loads
xw_cs CS VSS cparasitic c=50f
xw_ng ng VSS cparasitic c=50f
xw_gin gin VSS cparasitic c=20f
xw_pa pa VSS cparasitic c=20f
xw_pcopy pcopy VSS cparasitic c=50f
.ends tail
