* start-up kick of the whole circuit, shared by the start-up deck and the recorded runs
* Growth begins once the pair's gain beats the tank loss, well under the preset at code 0, so
* the kick is timed by the tank itself. A 1 uA seed at 2.4 GHz stands for the noise: its response
* rises as the net loss falls, and passes 2 mV near the point where growth begins. There the seed
* stops and armed starts to ramp at 1 V/ns, so the kick lasts 100 ps and carries kick x 100 ps
* a side (11 fC at 0.11 mA). Only current sources touch the tank, and both are off after the
* kick. While EN is low, armed runs down in about 1 ns, so each enable gets its own seed and kick.
* The deck sets kick; the bench node en is EN.
barm 0 armed i = v(en) > 0.5 * {vdd} && (v(armed) > 1m || abs(v(x1.tp) - v(x1.tn)) > 2m) && v(armed) < 1 ? 1m : 0
bdis armed 0 i = v(en) < 0.5 * {vdd} ? 1m * v(armed) : 0
carm armed 0 1p
rarm armed 0 1g
bseed x1.tn x1.tp i = v(armed) < 1m ? 1u * sin(2 * 3.14159265 * 2.4e9 * time) : 0
bkick x1.tn x1.tp i = v(en) > 0.5 * {vdd} && v(armed) > 1m && v(armed) < 0.1 ? {kick} : 0
