* typed out by tools/tail_netlist.py, which holds the sizes and their reasons
.subckt tail VDD VSS CS VCTRL FS EN IB B0 B1 B2 GIN NG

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

* v-to-i reference
xmref pref IB VSS VSS sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 20 ua
xpref pref pref VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xpref_out vref pref VDD VDD sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xrref vref VSS VSS rppd w=0.5u l=32u  ; about 17 kohm, vref near 0.35 v so the ota reaches 5 mA at ss_hot
xpref_off pref EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* v-to-i
* the ota output resistance and this cap put a pole at 66 to 97 khz over the corners, which cuts loop-path noise
* at 1 mhz and costs up to 44 degrees at the crossover
xcv VCTRL VSS cap_cmim w=82u l=82u  ; 10 pf
xmv pa VCTRL sv VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; wide, low vgs for range at ss
xrv sv nv VSS rppd w=1u l=5.2u  ; sets the v-to-i gm, and with it the crossover, under 100 khz at ibias 60 ua
xmlim nv nrun VSS VSS sg13_lv_nmos w=56u l=1u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u  ; clamp, 280 ua, above the 3.1 to 4.9 ma that the ota ceiling allows
xmped pa nrun VSS VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; pedestal, 80 ua, the need of code 0
xmpre pa npre VSS VSS sg13_lv_nmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u  ; preset, 80 ua, the need of code 0

* band step, 6 ua an lsb at pa, in run and in fast-start alike
* the tank loss grows as the code lowers the frequency, so the zero-error current follows the code
xsw0 pa B0 cd0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcd0 cd0 IB VSS VSS sg13_lv_nmos w=1.2u l=1u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  ; 6 ua, 0.12 ma of tail: the need rises 0.8 to 1 ma from code 0 to 7
xsw1 pa B1 cd1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcd1 cd1 IB VSS VSS sg13_lv_nmos w=2.4u l=1u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u  ; 12 ua
xsw2 pa B2 cd2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcd2 cd2 IB VSS VSS sg13_lv_nmos w=4.8u l=1u ng=4 as=1.272p ad=0.912p ps=9.32u pd=6.32u  ; 24 ua

* replica at vref
* its current is subtracted at pa, so the threshold of xmv drops out of the transfer
xmv2 pb vref sv2 VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  ; copy of xmv
xrv2 sv2 nv2 VSS rppd w=1u l=5.2u  ; copy of xrv
xmlim2 nv2 nrun VSS VSS sg13_lv_nmos w=56u l=1u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u  ; copy of xmlim
xpb pb pb VDD VDD sg13_lv_pmos w=32u l=0.2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xpb_out pa pb VDD VDD sg13_lv_pmos w=32u l=0.2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* pmos mirror, 1:2 into the input branch, 1:20 into the copy
xpa pa pa VDD VDD sg13_lv_pmos w=64u l=0.2u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; low density for headroom at 1.08 v
xpa_off pa EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc GIN pa VDD VDD sg13_lv_pmos w=128u l=0.2u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u
xpd_tgn pa fsen pd VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; charges the xpd gate in ns
xpd_tgp pa fsenb pd VDD sg13_lv_pmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xpd_off pd fsen VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd pcopy pd VDD VDD sg13_lv_pmos w=1280u l=0.2u ng=320 as=244.4p ad=243.2p ps=1410.2u pd=1401.6u  ; 2.8 mA preset copy

* mirror input off
xgin_off GIN enb VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  ; also empties cf through xsh

* gate filter
xrf GIN NG VSS rppd w=0.5u l=385u  ; about 200 kohm, rppd so rfcf and the crossover hold at 125 c
xcf VSS NG VSS VSS sg13_lv_nmos w=6600u l=2u ng=660 as=1257p ad=1254p ps=6871.4u pd=6850.8u  ; about 150 pf for rfcf near 30 us, short l for low channel noise
* rf is shorted while run is low. when open it leaks about 45 na, which adds about 2.6 pa/rthz at 1 mhz
xsh_n GIN runb NG VSS sg13_lv_nmos w=300u l=0.13u ng=30 as=60p ad=57p ps=332u pd=311.4u  ; wide, passes mid-rail at 1.08 v
xsh_p GIN run NG VDD sg13_lv_pmos w=600u l=0.13u ng=60 as=117p ad=114p ps=643.4u pd=622.8u

* pre-charge copy, ten input branches
xmc pcopy pcopy sc VSS sg13_lv_nmos w=1800u l=0.5u ng=180 as=345p ad=342p ps=1889u pd=1868.4u
xrc sc VSS VSS rppd w=20u l=3u  ; about 42 ohm
xcp_n pcopy fsen GIN VSS sg13_lv_nmos w=300u l=0.13u ng=30 as=60p ad=57p ps=332u pd=311.4u  ; wide, passes mid-rail at 1.08 v
xcp_p pcopy fsenb GIN VDD sg13_lv_pmos w=600u l=0.13u ng=60 as=117p ad=114p ps=643.4u pd=622.8u

* wire loads
xw_cs CS VSS cparasitic c=50f
xw_ng NG VSS cparasitic c=50f
xw_gin GIN VSS cparasitic c=20f
xw_pa pa VSS cparasitic c=20f
xw_pcopy pcopy VSS cparasitic c=50f
.ends tail
