core block bench
.param code0=0 code1=0 code2=0 tune=0.1

vdd vdd 0 {vdd}
xl tp tn vdd inductor
* bank off-state bias, a diode as in the bias block
ibk vdd vbk 10u
xmbk vbk vbk 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdut vdd 0 tp tn cs vtune b0 b1 b2 vbk core

* buffer and detector inputs, 30 fF each as cparasitic
xlp tp 0 cparasitic c=30f
xln tn 0 cparasitic c=30f

* bench-only tail: a fixed 3 mA sink with a cmim on cs stands in for the tail block
itail cs 0 3m
xccs cs 0 cap_cmim w=20u l=20u

* tuning and code inputs
vt nt 0 {tune}
rt nt vtune 1k
vb0 nb0 0 {code0*vdd}
rb0 nb0 b0 200
vb1 nb1 0 {code1*vdd}
rb1 nb1 b1 200
vb2 nb2 0 {code2*vdd}
rb2 nb2 b2 200

* start from a 10 mV imbalance
.ic v(tp)={vdd+0.005} v(tn)={vdd-0.005}

.control
save tp tn cs
set overlap = 1e9
set bottom = 0
set high = 0
set low = 1e9

foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  alterparam code0 = $&bit0
  alterparam code1 = $&bit1
  alterparam code2 = $&bit2
  set tunes = ( 0.1 1.1 )
  if $code = 0 | $code = 7
    set tunes = ( 0.1 0.35 0.7 1.1 )
  end
  set kvco = 1e9
  set last = 0

  foreach tune $tunes
    alterparam tune = $tune
    reset
    tran 2p 40n 0 2p

    * sixteen periods from 30 ns on
    let vd = v(tp) - v(tn)
    meas tran t1 when vd=0 rise=1 td=30n > /dev/null
    meas tran t2 when vd=0 rise=17 td=30n > /dev/null
    meas tran vmax max vd from=30n to=40n > /dev/null
    meas tran vmin min vd from=30n to=40n > /dev/null
    meas tran csmin min v(cs) from=30n to=40n > /dev/null
    if t1 < 30n | t2 > 40n
      echo "error: code $code tune $tune has too few zero crossings"
    end
    let f = 16/(t2 - t1)/1e9
    let amp = (vmax - vmin)/2

    set label = v01
    if $tune = 0.35
      set label = v035
    end
    if $tune = 0.7
      set label = v07
    end
    if $tune = 1.1
      set label = v11
    end
    echo "f_c{$code}_{$label} = $&f"
    echo "amp_c{$code}_{$label} = $&amp"

    * bands and their overlap
    if $tune = 0.1
      if f > $high
        set high = "$&f"
      end
      if $code > 0
        let gap = (f - $bottom)*1000
        if gap < $overlap
          set overlap = "$&gap"
        end
      end
    end
    if $tune = 1.1
      set bottom = "$&f"
      if f < $low
        set low = "$&f"
      end
    end
    if $code = 7 & $tune = 1.1
      echo "cs_min_c7_v11 = $&csmin"
    end

    * slope between neighbouring tuning points
    if $last > 0
      let slope = ($lastf - f)*1000/($tune - $last)
      if slope < $kvco
        set kvco = "$&slope"
      end
    end
    set last = $tune
    set lastf = "$&f"
  end

  if $code = 0 | $code = 7
    echo "kvco_min_c{$code} = $kvco"
  end
end

echo "f_high = $high"
echo "f_low = $low"
echo "overlap_min_mhz = $overlap"
.endc
.end
