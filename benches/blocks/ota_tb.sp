ota with its bias block, dc transfer and open-loop gain at the hold-node level
vdd vdd 0 {vdd}
ven en 0 {vdd}
ibias vdd ibias 50u
vfs fs 0 0
xb vdd 0 ibias en fs vbp itail idet irep ibuf vbk bias
vlt itail 0 0.6
vld idet 0 0.6
vlr irep 0 0.6
vlb ibuf 0 0.6
vinn inn 0 0.2
vinp inp 0 dc 0.2 ac 1
x1 vdd 0 inp inn out vbp ota
* v-to-i gate as load
xcl out 0 cparasitic c=200f

.control
op
print v(out) v(x1.tail) i(vlt) i(vld)
dc vinp 0.19 0.21 0.0002
meas dc vout_zero find v(out) at=0.2
let gain = deriv(v(out))
meas dc gain_dc max gain
ac dec 20 10 1g
let mag = db(v(out))
meas ac gain_db find mag at=10
meas ac ugf_mhz when mag=0
let ugf_mhz = ugf_mhz/1e6
print ugf_mhz
alter vinn dc=0.3
alter vinp dc=0.35
op
let out_high = v(out)
print out_high
alter vinp dc=0.25
op
let out_low = v(out)
print out_low
alter vinn dc=0.15
alter vinp dc=0.2
op
let out_high_015 = v(out)
print out_high_015
.endc
