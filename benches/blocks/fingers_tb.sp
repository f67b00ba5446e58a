gate capacitance of the pair device: one device with 48 fingers, 48 devices of one finger, and 12 cells of 4 as drawn
vg g 0 dc 0.6 ac 1
vd d 0 0.6
xjoined d g 0 0 sg13_lv_nmos w=240u l=0.13u ng=48 as=45.6p ad=45.6p ps=258.24u pd=258.24u

* the form that magic writes, junction areas shared out finger by finger
vgf gf 0 dc 0.6 ac 1
vdf df 0 0.6
xf0 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf1 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf2 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf3 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf4 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf5 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf6 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf7 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf8 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf9 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf10 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf11 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf12 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf13 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf14 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf15 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf16 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf17 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf18 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf19 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf20 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf21 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf22 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf23 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf24 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf25 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf26 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf27 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf28 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf29 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf30 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf31 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf32 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf33 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf34 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf35 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf36 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf37 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf38 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf39 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf40 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf41 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf42 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf43 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf44 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf45 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf46 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u
xf47 df gf 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=0.95p ad=0.95p ps=5.38u pd=5.38u

* as drawn: 12 cells of 4 fingers, written as 12 devices and as one with the kit's multiplier
vgc gc 0 dc 0.6 ac 1
vdc dc 0 0.6
xc0 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc1 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc2 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc3 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc4 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc5 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc6 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc7 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc8 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc9 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc10 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
xc11 dc gc 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=3.8p ad=3.8p ps=21.52u pd=21.52u
vgm gm 0 dc 0.6 ac 1
vdm dm 0 0.6
xm dm gm 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=12 as=3.8p ad=3.8p ps=21.52u pd=21.52u

.control
set num_threads=1
ac lin 1 1g 1g
let cgg_joined_ff = -imag(i(vg))/(2*pi*1e9)*1e15
let cgg_fingers_ff = -imag(i(vgf))/(2*pi*1e9)*1e15
echo "cgg_joined_ff = $&cgg_joined_ff"
echo "cgg_fingers_ff = $&cgg_fingers_ff"
let cgg_cells_ff = -imag(i(vgc))/(2*pi*1e9)*1e15
let cgg_multiplier_ff = -imag(i(vgm))/(2*pi*1e9)*1e15
echo "cgg_cells_ff = $&cgg_cells_ff"
echo "cgg_multiplier_ff = $&cgg_multiplier_ff"
.endc
.end
