detector bench: amplitude detector against its replica at three tank amplitudes

.param adiff=0.80

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* tank drive, 180 degrees apart around vdd
vtp tps 0 dc {vdd} sin({vdd} {adiff/2} 2.4g 0 0 0)
vtn tns 0 dc {vdd} sin({vdd} {adiff/2} 2.4g 0 0 180)
rtp tps tp 50
rtn tns tn 50

* amplitude reference
vref vrs 0 0.8
rref vrs varef 10k

* enable
* EN is high at the operating point, so the divider nodes start settled. It falls
* after the measuring window to check the reset.
ven ens 0 pulse({vdd} 0 152n 50p 50p 20n 400n)
ren ens en 200

* bias currents
ibdet vdd ibd 10u
rbdet ibd vss 10meg
cbdet ibd vss 50f
ibrep vdd ibr 10u
rbrep ibr vss 10meg
cbrep ibr vss 50f

xdet vdd vss tp tn vdet vb en ibd detector
xrep vdd vss varef vrep vb en ibr replica

.control
set num_threads=1
save v(vdet) v(vrep) v(vb) v(varef) v(xrep.vg) i(vdd) i(vtp)
let amp = vector(3)
let vd = vector(3)
let vr = vector(3)
let cin = vector(3)
let amp[0] = 0.72
let amp[1] = 0.80
let amp[2] = 0.88
let k = 0
let found = 0

* three amplitudes, the hold node rising from zero each time
foreach a 0.72 0.80 0.88
  alterparam adiff = $a
  reset
  tran 5p 160n 0 5p
  meas tran vdet_avg avg v(vdet) from=140n to=150n
  meas tran vrep_avg avg v(vrep) from=140n to=150n
  meas tran vdet_end find v(vdet) at=150n
  meas tran vdet_off avg v(vdet) from=157n to=160n
  meas tran vrep_off avg v(vrep) from=157n to=160n
  let iq = i(vtp) * cos(2 * pi * 2.4e9 * time)
  meas tran iq_avg avg iq from=140n to=150n
  let vd[k] = vdet_avg
  let cin[k] = abs(iq_avg) * 2 / (2 * pi * 2.4e9 * $a / 2) * 1e15
  let vr[k] = vrep_avg
  if vdet_end gt 0.05
    let found = found + 1
  end
  let k = k + 1
end

* figures
let dv = (vd - vr) * 1000
let gain = (vd[2] - vd[0]) / (amp[2] - amp[0])
let amp_eq = 0
if dv[1] * dv[0] <= 0
  let amp_eq = amp[0] + (amp[1] - amp[0]) * dv[0] / (dv[0] - dv[1])
else
  let amp_eq = amp[1] + (amp[2] - amp[1]) * dv[1] / (dv[1] - dv[2])
end
meas tran varef_avg avg v(varef) from=140n to=150n
meas tran vb_avg avg v(vb) from=140n to=150n
meas tran vg_avg avg v(xrep.vg) from=140n to=150n
meas tran idd_avg avg i(vdd) from=140n to=150n
let loading = (0.8 - varef_avg) / 0.8 * 100
let idd = -idd_avg * 1e6

let vdet_072 = vd[0]
let vrep_072 = vr[0]
let dv_072 = dv[0]
let vdet_080 = vd[1]
let vrep_080 = vr[1]
let dv_080 = dv[1]
let vdet_088 = vd[2]
let vrep_088 = vr[2]
let dv_088 = dv[2]
print vdet_072 vdet_080 vdet_088 vrep_072 vrep_080 vrep_088 dv_072 dv_080 dv_088
let cin_tp_ff = cin[1]
echo "cin_tp_ff = $&cin_tp_ff"
echo "kdet = $&gain"
echo "amp_eq = $&amp_eq"
echo "varef_loading = $&loading"
echo "vb = $&vb_avg"
echo "vg_replica = $&vg_avg"
echo "idd_ua = $&idd"
echo "vdet_off = $&vdet_off"
echo "vrep_off = $&vrep_off"
echo "runs_settled = $&found"
.endc
.end
