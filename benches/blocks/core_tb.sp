core block bench
.param code0=0 code1=0 code2=0 tune=0.1 itail=2m
.param en0=1 fs1=0 tail0=1

vdd vdd 0 {vdd}
xl tp tn vdd inductor
xdut vdd 0 tp tn cs vtune b0 b1 b2 vbk varef core

* buffer and detector inputs, 30 fF each as cparasitic
xlp tp 0 cparasitic c=30f
xln tn 0 cparasitic c=30f

* bias block for vbk and its pre-charge, other outputs into unit diodes
ibias vdd ibias 50u
rib vdd ibias 1meg
cib vdd ibias 0.2p
xbias vdd 0 ibias en fs vbp itl idet irep ibuf vbk bias
xmlt itl itl 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmld idet idet 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlr irep irep 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmlb ibuf ibuf 0 0 sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* enable and fast-start, 50 ps edges through 200 ohm
* Frequency runs hold EN high from the operating point; the pre-charge run starts with EN low.
ven ens 0 pulse({en0*vdd} {vdd} 5n 50p 50p 1 2)
ren ens en 200
vfs fss 0 pulse(0 {fs1*vdd} 4n 50p 50p 101n 2)
rfs fss fs 200

* bench tail, a fixed current per code that gives about 0.8 V of differential peak
itail cs 0 pulse({tail0*itail} {itail} 5n 1n 1n 1 2)
xccs cs 0 cap_cmim w=20u l=20u

* amplitude reference for the varactor level
vref vrefs 0 0.8
rref vrefs varef 10k

* tuning and code inputs
vt nt 0 dc {tune} ac 1
rt nt vtune 1k
vb0 nb0 0 {code0*vdd}
rb0 nb0 b0 200
vb1 nb1 0 {code1*vdd}
rb1 nb1 b1 200
vb2 nb2 0 {code2*vdd}
rb2 nb2 b2 200

* start-up kick, 20 fC differential that leaves nothing on the tank
ikick tp tn pulse(0 0.5m 1n 20p 20p 40p 1)

.control
save tp tn cs vbk varef xdut.p0 xdut.q0 xdut.p1 xdut.q1 xdut.p2 xdut.q2
set curplot = const
set steps = ( 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 )
set labels = ( v01 v02 v03 v04 v05 v06 v07 v08 v09 v10 v11 )
set gates = ( g0p g0n g1p g1n )
* tail current of codes 0 to 7, found at tt
set currents = ( 1.85m 1.95m 2.03m 2.11m 2.21m 2.29m 2.38m 2.48m )
let fhigh = vector(8)*0
let flow = vector(8)*0
let f0 = vector(11)*0
let f7 = vector(11)*0
let smax0 = 0
let smax7 = 0
let ampmin = 10
let ampmax = 0
let offmin = 10
let vbklevel = 0
let vareflevel = 0

* every code at both ends, codes 0 and 7 on 0.1 V steps
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let index = $code + 1
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  alterparam itail = $currents[$&index]
  set points = ( 1 11 )
  if $code = 0 | $code = 7
    set points = ( 1 2 3 4 5 6 7 8 9 10 11 )
  end

  foreach point $points
    alterparam tune = $steps[$point]
    reset
    tran 2p 40n 0 2p

    * twenty periods from 28 ns on
    let vd = v(tp) - v(tn)
    meas tran t1 when vd=0 rise=1 td=28n > /dev/null
    meas tran t2 when vd=0 rise=21 td=28n > /dev/null
    meas tran vmax max vd from=28n to=40n > /dev/null
    meas tran vmin min vd from=28n to=40n > /dev/null
    if t1 < 28n | t2 > 40n
      echo "error: code $code tune $steps[$point] has too few zero crossings"
    end
    let f = 20/(t2 - t1)/1e9
    let amp = (vmax - vmin)/2
    echo "f_c{$code}_$labels[$point] = $&f"
    let ampmin = min(ampmin, amp)
    let ampmax = max(ampmax, amp)
    if $point = 1
      let fhigh[$code] = f
      echo "amp_c{$code}_v01 = $&amp"
    end
    if $point = 11
      let flow[$code] = f
      echo "amp_c{$code}_v11 = $&amp"
    end
    if $code = 0
      let f0[$point - 1] = f
      meas tran pmin min v(xdut.p2) from=30n to=40n > /dev/null
      let offmin = min(offmin, pmin)
      meas tran vbkop find v(vbk) at=40n > /dev/null
      meas tran varefop find v(varef) at=40n > /dev/null
      let vbklevel = vbkop
      let vareflevel = varefop
    end
    if $code = 7
      let f7[$point - 1] = f
    end

    * gate noise at the operating point, 1 MHz
    if $code = 0 | $code = 7
      foreach gate $gates
        noise v(xdut.$gate) vt lin 1 1meg 1meg
        let s = onoise_spectrum^2
        if $code = 0
          let smax0 = max(smax0, s)
        else
          let smax7 = max(smax7, s)
        end
        destroy
      end
    end
  end
end

* band edges and overlap
let top = vecmax(fhigh)
let bottom = vecmin(flow)
echo "f_high = $&top"
echo "f_low = $&bottom"
let overlap = 1e9
let share = 1e9
let k = 0
while k < 7
  let gap = (fhigh[k + 1] - flow[k])*1000
  let band = (fhigh[k] - flow[k])*1000
  let overlap = min(overlap, gap)
  let share = min(share, gap/band)
  let k = k + 1
end
echo "overlap_min_mhz = $&overlap"
echo "overlap_min_band = $&share"
echo "amp_min = $&ampmin"
echo "amp_max = $&ampmax"

* kvco on 0.1 V steps, its spread over 0.2 to 1.0 V, and the varactor noise bound
let worst = -1000
let rising = 0
foreach code 0 7
  if $code = 0
    let freq = f0
    let smax = smax0
  else
    let freq = f7
    let smax = smax7
  end
  let kvco = (freq[0,9] - freq[1,10])*1e10
  let inner = kvco[1,8]
  let spread = vecmax(inner)/vecmin(inner)
  let kmax = vecmax(kvco)/1e6
  let kmin = vecmin(kvco)/1e6
  let rising = rising + mean(kvco le 0)*length(kvco)
  let pn = 10*log10(kvco^2*smax/4e12)
  let pnmax = vecmax(pn)
  let worst = max(worst, pnmax)
  let step = 0
  let k = 0
  while k < 10
    if pn[k] eq pnmax
      let step = 0.1*(k + 1)
    end
    let k = k + 1
  end
  let smax = smax*1e17
  echo "kvco_max_c{$code}_mhzv = $&kmax"
  echo "kvco_min_c{$code}_mhzv = $&kmin"
  echo "kvco_spread_c{$code} = $&spread"
  echo "gate_noise_c{$code}_1e17v2hz = $&smax"
  echo "varactor_pn_c{$code}_dbc = $&pnmax"
  echo "varactor_pn_c{$code}_step_from_v = $&step"
end
echo "kvco_rising_steps = $&rising"
echo "varactor_pn_dbc = $&worst"

* bank bias at code 0
let loading = (0.8 - vareflevel)/0.8*100
echo "vbk_v = $&vbklevel"
echo "offnode_min_v = $&offmin"
echo "varef_tap_load_pct = $&loading"

* pre-charge from enable, code 0: the off nodes five periods before 105 ns against vbk
alterparam code0 = 0
alterparam code1 = 0
alterparam code2 = 0
alterparam itail = $currents[1]
alterparam tune = 0.6
alterparam en0 = 0
alterparam fs1 = 1
alterparam tail0 = 0
reset
tran 5p 110n 0 5p
let vd = v(tp) - v(tn)
meas tran t1 when vd=0 rise=1 td=103n > /dev/null
meas tran t2 when vd=0 rise=6 td=103n > /dev/null
let error = 0
foreach node p0 q0 p1 q1 p2 q2
  meas tran level avg v(xdut.$node) from=t1 to=t2 > /dev/null
  let error = max(error, abs(level - vbklevel)*1000)
  echo "offnode_{$node}_105n = $&level"
end
echo "offnode_error_105n_mv = $&error"
.endc
.end
