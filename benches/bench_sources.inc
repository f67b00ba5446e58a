* supplies and references through their source impedances
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rib vdd ibias 1meg
cib vdd ibias 0.2p
vref vrefs 0 0.8
rref vrefs varef 10k
vtune vtunes 0 {vtune}
rtune vtunes vtune 1k

* enable, fast-start and code, 50 ps edges through 200 ohm
ven ens 0 pulse(0 {vdd} 5n 50p 50p 1 2)
ren ens en 200
vfs fss 0 pulse(0 {vdd} 4n 50p 50p 101n 2)
rfs fss fs 200
vb0 b0s 0 {vdd*code0}
rb0 b0s b0 200
vb1 b1s 0 {vdd*code1}
rb1 b1s b1 200
vb2 b2s 0 {vdd*code2}
rb2 b2s b2 200

.include benches/divider.inc

x1 vdd 0 en fs b0 b1 b2 vtune ibias varef outp outn blandtail
