.subckt mirror VSS GIN NG CS

* input unit
* its resistor returns to VSS on a wire of its own, since 1 ohm shared with the outputs at 5.5 mA moves the copy by 2%
xmi GIN GIN si VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u $ one output unit
xri si VSS VSS rppd w=2u l=3u $ about 420 ohm, one output unit

* output units
xmo0 CS NG so0 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u $ gm/id near 18 at 3 mA, its 1/f noise near its thermal noise at 1 MHz
xmo1 CS NG so1 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo2 CS NG so2 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo3 CS NG so3 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo4 CS NG so4 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo5 CS NG so5 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo6 CS NG so6 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo7 CS NG so7 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo8 CS NG so8 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmo9 CS NG so9 VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u

* degeneration
xro0 so0 VSS VSS rppd w=2u l=3u $ 0.23 V drop at 5.5 mA
xro1 so1 VSS VSS rppd w=2u l=3u
xro2 so2 VSS VSS rppd w=2u l=3u
xro3 so3 VSS VSS rppd w=2u l=3u
xro4 so4 VSS VSS rppd w=2u l=3u
xro5 so5 VSS VSS rppd w=2u l=3u
xro6 so6 VSS VSS rppd w=2u l=3u
xro7 so7 VSS VSS rppd w=2u l=3u
xro8 so8 VSS VSS rppd w=2u l=3u
xro9 so9 VSS VSS rppd w=2u l=3u

* dummies at the row ends
xmd0 VSS VSS VSS VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xmd1 VSS VSS VSS VSS sg13_lv_nmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.44u pd=186.84u
xrd0 VSS VSS VSS rppd w=2u l=3u
xrd1 VSS VSS VSS rppd w=2u l=3u
.ends mirror
