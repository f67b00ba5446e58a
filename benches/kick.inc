* start-up kick of the whole circuit, shared by the start-up deck and the recorded runs
* Growth begins once the pair's gain beats the tank loss, well under the preset at code 0, so
* the kick is timed by the tank itself. A 1 uA seed at 2.4 GHz stands for the noise: its response
* rises as the net loss falls, and passes 2 mV near the point where growth begins. There the seed
* stops and a 2 mS negative conductance pumps the tank until its amplitude reaches kick (volts),
* which takes about 1 ns. A fixed charge would leave a swing that depends on the tank capacitance
* and on the seed's phase, so the amplitude is watched instead. Only current sources touch the
* tank, and both are off after the kick. While EN is low, armed runs down in about 1 ns, so each
* enable gets its own seed and kick. The deck sets kick; the bench node en is EN.

* tank amplitude
* For a growing sine, v^2 - v' * (integral of v) is its squared amplitude at any phase and any
* frequency, so the same threshold holds at every code. The integral leaks over 5 ns to forget
* the seed and the previous enable.
bswing swing 0 v = v(x1.tp) - v(x1.tn)
cslope swing slope 1p
vslope slope 0 0
bflux 0 flux i = v(swing)
cflux flux 0 100p
rflux flux 0 50
benvelope envelope 0 v = sqrt(max(v(swing) * v(swing) - 100 * i(vslope) * v(flux), 0) + 1e-12)

* armed: seed below 1 mV, pump from 1 to 10 mV, done above
* The pump holds armed under 10 mV for at most 9 ns (1 nA), so it can never stay on the tank.
barm 0 armed i = v(en) > 0.5 * {vdd} && v(armed) < 1 && (v(armed) > 10m || v(envelope) > {kick} || v(armed) < 1m && abs(v(swing)) > 2m) ? (v(armed) > 1m && v(armed) < 10m ? 10m : 1m) : v(en) > 0.5 * {vdd} && v(armed) > 1m ? 1n : 0
bdis armed 0 i = v(en) < 0.5 * {vdd} ? 1m * v(armed) : 0
carm armed 0 1p
rarm armed 0 1g

* seed and pump
bseed x1.tn x1.tp i = v(armed) < 1m ? 1u * sin(2 * 3.14159265 * 2.4e9 * time) : 0
bpump x1.tn x1.tp i = v(en) > 0.5 * {vdd} && v(armed) > 1m && v(armed) < 10m ? 2m * v(swing) : 0
