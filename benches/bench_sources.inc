* supplies and references through their source impedances
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rib vdd ibias 1meg
cib vdd ibias 0.2p
* VAREF is 0.80 V; a recorded run holds it at varef_alt for the first varef_back
.param varef_alt=0.8 varef_back=10u
vref vrefs 0 pwl(0 {varef_alt} {varef_back} {varef_alt} {varef_back + 1n} 0.8)
rref vrefs varef 10k
vtune vtunes 0 {vtune}
rtune vtunes vtune 1k

* enable, fast-start and code, 50 ps edges through 200 ohm
* EN rises at 5 ns and FS falls 100 ns later. The recorded runs move these by parameter: en_off
* takes EN low for 50 ns, fs_width moves FS's fall, fs_period repeats FS with each enable, and
* fs_level 0 leaves FS low.
.param en_off=1 fs_width=101n fs_period=2 fs_level={vdd}
ven ens 0 pwl(0 0 5n 0 5.05n {vdd} {en_off} {vdd} {en_off + 50p} 0 {en_off + 50n} 0 {en_off + 50.05n} {vdd})
ren ens en 200
vfs fss 0 pulse(0 {fs_level} 4n 50p 50p {fs_width} {fs_period})
rfs fss fs 200
vb0 b0s 0 {vdd*code0}
rb0 b0s b0 200
vb1 b1s 0 {vdd*code1}
rb1 b1s b1 200
vb2 b2s 0 {vdd*code2}
rb2 b2s b2 200

.include benches/divider.inc

x1 vdd 0 en fs b0 b1 b2 vtune ibias varef outp outn blandtail
