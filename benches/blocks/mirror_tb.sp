mirror block bench, output noise current at the settled current
ib 0 gin dc 0.25m ac 1
rf gin ng 200k
cf ng 0 150p
vcs cs 0 0.46
hcs ncs 0 vcs 1
rcs ncs 0 1g
xdut 0 gin ng cs mirror

.control
set num_threads=1
op
let iout_ma = -i(vcs)*1e3
echo "iout_ma = $&iout_ma"

* output noise current at 1 mhz
noise v(ncs) ib dec 1 1meg 1meg 1
let noise_pa = onoise_spectrum * 1e12
echo "noise_pa = $&noise_pa"
.endc
.end
