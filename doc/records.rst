Recorded runs and crossings
===========================

Sign-off judges every row at tt, ss_cold, ss_hot and ff_hot. The runs here reach past those
corners: each block's shortest bench at the crossings that the specification's supply and
temperature ranges allow, and the recorded runs that the design review asks for. CI runs none of
them. Each is a make target that calls ``signoff sim`` on ``benches/records.toml``, which adds the
record decks and the crossing corners to the sign-off configuration, and keeps every run's log
under ``build/records/``. Every figure is from the schematic netlists of commit f04b846, before
the core and the mirror were drawn, except the runs with EN high and no FS, which are from fcc73a8
(the same circuit, with that deck's printed flag corrected), and the second IBIAS table, which is
from the extracted core and mirror. Figures at the four sign-off corners, quoted for comparison, are from
the CI checks of 21903fb and 5e2cc12, which agree on every one of them. The tuning bench at the
crossings and the start-up kick runs were run again on the extracted core and mirror after the
pair was netlisted as drawn, at commit d453c98, and the IBIAS runs of the settle bench at four
corners at commit 31f97e4, both on the circuit of the sign-off run named in the README; their
sections say so.

Crossings
---------

``make crossings`` runs core_tb, tail_tb, detector_tb, ota_tb, buffer_tb and the start-up deck at
each crossing, one after the other.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD, V
     - Temperature, C
     - Resistors and capacitors
   * - ss_cold_hv
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_hot_lv
     - ff
     - 1.08
     - 125
     - bcs
   * - ss_cold_pbcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ss_hot_pbcs
     - ss
     - 1.08
     - 125
     - bcs
   * - ff_hot_pwcs
     - ff
     - 1.32
     - 125
     - wcs

Every block works at every crossing, and every row that a crossing run bears on is met. The
whole circuit starts at each crossing, as the start-up deck shows (limits: function at least
0.3 V, startup_time at most 150 ns, pair peaks at most 1.5 V).

.. list-table:: Start-up deck, worst of code 0 (VTUNE 0.1 V) and code 7 (VTUNE 1.1 V)
   :header-rows: 1

   * - Crossing
     - t_half, ns
     - Output at 200 ns, V
     - Peak VGS, V
     - Peak VDS, V
     - Peak VGD, V
   * - ss_cold_hv
     - 45.33
     - 0.601
     - 0.912
     - 0.912
     - 0.897
   * - ff_hot_lv
     - 35.47
     - 0.498
     - 0.905
     - 0.905
     - 0.892
   * - ss_cold_pbcs
     - 71.34
     - 0.394
     - 0.778
     - 0.778
     - 0.726
   * - ss_hot_pbcs
     - 46.40
     - 0.436
     - 0.855
     - 0.856
     - 0.831
   * - ff_hot_pwcs
     - 33.92
     - 0.656
     - 0.998
     - 0.998
     - 0.989

The core bench runs the core with its VBK generator, a fixed tail current for each code and
30 fF on each tank node in place of the buffer and detector. At ss with bcs passives its lowest
frequency comes 0.1 and 0.4 MHz over the 2.25 GHz limit of tuning_low, because its fixed current
gives 0.86 to 0.91 V of swing there against the loop's 0.80 V and its loads are lighter. The
tuning bench, which is the row's own bench and runs the whole circuit at its loop equilibrium, was
then run at every crossing (``signoff sim benches/records.toml tuning --corner ...``), and it
meets every tuning row there. Its least margin is at ff_hot_pwcs, where the top of band 0 is
2.559 GHz against the 2.55 GHz of tuning_high, 9 MHz, since the wcs capacitors lower the whole
range at the corner whose range is otherwise highest.

.. list-table:: Core bench and tuning bench
   :header-rows: 1

   * - Crossing
     - Lowest, GHz
     - Highest, GHz
     - Least overlap, MHz
     - Kvco spread, codes 0 and 7
     - Varactor bound, dBc/Hz
     - Tuning bench: lowest, highest, overlap
   * - ss_cold_hv
     - 2.106
     - 2.648
     - 22.6
     - 1.99, 2.27
     - -120.7
     - 2.067, 2.612 GHz, 24.9 MHz
   * - ff_hot_lv
     - 2.217
     - 2.718
     - 28.2
     - 1.73, 1.64
     - -123.9
     - 2.190, 2.669 GHz, 27.7 MHz
   * - ss_cold_pbcs
     - 2.2501
     - 2.774
     - 32.0
     - 1.92, 2.25
     - -122.7
     - 2.210, 2.738 GHz, 36.9 MHz
   * - ss_hot_pbcs
     - 2.2504
     - 2.769
     - 27.7
     - 1.43, 1.58
     - -123.7
     - 2.216, 2.722 GHz, 28.7 MHz
   * - ff_hot_pwcs
     - 2.081
     - 2.598
     - 19.5
     - 1.59, 1.58
     - -122.2
     - 2.051, 2.559 GHz, 19.8 MHz

No tuning step rises with VTUNE at any crossing. The tank swing at the core bench's current is
0.71 to 0.91 V, and VBK is 0.52 to 0.65 V.

.. list-table:: Tail, detector, OTA and buffer benches
   :header-rows: 1

   * - Crossing
     - Tail: clamp, mA
     - Tail: preset, mA
     - Tail: noise at 1 MHz, pA/rtHz
     - Tail: Cf error at FS fall, mV
     - Detector: balance amplitude, V
     - VAREF load, replica and tap, %
     - OTA: gain, dB
     - OTA: output range, V
     - Buffer: output peak, V
   * - ss_cold_hv
     - 5.94
     - 2.02
     - 16.5
     - 0.73
     - 0.785
     - 0.17 + 0.08
     - 27.1
     - 0.013 to 0.782
     - 0.681
   * - ff_hot_lv
     - 5.00
     - 2.25
     - 21.3
     - 0.75
     - 0.801
     - 0.42 + 0.19
     - 23.5
     - 0.033 to 0.544
     - 0.488
   * - ss_cold_pbcs
     - 5.54
     - 1.75
     - 18.0
     - -7.65
     - 0.797
     - 0.29 + 0.13
     - 27.2
     - 0.012 to 0.779
     - 0.546
   * - ss_hot_pbcs
     - 5.56
     - 1.96
     - 21.3
     - 0.27
     - 0.801
     - 0.42 + 0.19
     - 24.7
     - 0.034 to 0.641
     - 0.494
   * - ff_hot_pwcs
     - 4.76
     - 2.42
     - 19.8
     - 1.20
     - 0.787
     - 0.25 + 0.11
     - 23.6
     - 0.034 to 0.547
     - 0.609

The tail's noise stays under the 25 pA/rtHz of tail_noise, and the detector's balance amplitude
within 0.785 to 0.801 V. The pre-charge is slowest at ss_cold_pbcs, where Cf reaches 90% of its
preset 67.7 ns after FS rises (38.8 to 44.1 ns elsewhere), a time constant near 29 ns against
the 20 ns that the design review aims for. FS still falls with Cf 7.65 mV under its preset, and
the start-up time there is 71.3 ns. The top of the OTA's output range lies above the VCTRL that
gives 3 mA of tail at every crossing, by 14 mV at ff_hot_pwcs and by 90 mV or more elsewhere.
The loop needs 1.9 to 2.7 mA at tt. At 125 C with bcs resistors the replica divider and the varactor tap
divider together load VAREF by 0.61%, over the 0.5% that the plan allows for. The amplitude rows
carry that load, since every whole-circuit bench feeds VAREF through its 10 kOhm, and amplitude
is met at ff_hot (0.7675 V, limit 0.72 V).

Tuning at the crossings, extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings_tuning`` runs the tuning bench at each crossing on the extracted core and mirror,
with the pair netlisted as drawn and the fixed trim cap at 0.317 pF (commit d453c98). The margins
are to the 2.25 GHz of tuning_low and the 2.55 GHz of tuning_high.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Lowest frequency, GHz
     - Highest frequency, GHz
     - Margin to tuning_low, MHz
     - Margin to tuning_high, MHz
     - Least overlap, MHz
     - Kvco spread
     - varactor_pn, dBc/Hz
   * - ss_cold_hv
     - 2.086
     - 2.604
     - 164
     - 54
     - 27.46
     - 2.279
     - -121.8
   * - ff_hot_lv
     - 2.214
     - 2.655
     - 36
     - 105
     - 28.39
     - 1.465
     - -125.4
   * - ss_cold_pbcs
     - 2.232
     - 2.718
     - 18
     - 168
     - 38.95
     - 1.986
     - -124.3
   * - ss_hot_pbcs
     - 2.234
     - 2.696
     - 16
     - 146
     - 29.57
     - 1.549
     - -125.1
   * - ff_hot_pwcs
     - 2.075
     - 2.555
     - 175
     - 5
     - 21.10
     - 1.449
     - -123.1

Every crossing meets tuning_low, tuning_high, tuning_continuous, tuning_sign, kvco_spread and
varactor_pn, and no tuning step rises with VTUNE. The swapped passive corners leave the least
room: with bcs capacitors at the slow process the bottom of code 7 sits 16 and 18 MHz under
2.25 GHz, and with wcs capacitors at the fast process the top of code 0 sits 5 MHz over 2.55 GHz.
A trim cap moves both ends together, so no trim gives both 30 MHz at every crossing: lifting the
top at ff_hot_pwcs by 25 MHz would lift the bottom at ss_hot_pbcs to about 2.26 GHz. Sign-off's
four corners keep 30 MHz or more at both ends (the README's results).

Recorded runs
-------------

Start-up with FS moved and with the kick changed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make fs_fall CORNER=tt,ss_cold,ss_hot,ff_hot`` ends FS 81 and 121 ns after it rises in place
of 101 ns. These runs are from the schematic netlists of commit f04b846, with the 11 fC kick of
that time, and were not run again. The start-up deck's figures are the worst of codes 0 and 7, and
a move is the largest change of either code's t_half from the sign-off run.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_half, ns
     - FS 20 ns early: t_half move, peak VGS, output at 200 ns
     - FS 20 ns late: t_half move, peak VGS, output at 200 ns
   * - tt
     - 39.68
     - 0 ns, 0.904 V, 0.550 V
     - 0 ns, 0.913 V, 0.551 V
   * - ss_cold
     - 75.21
     - 0 ns, 0.711 V, 0.451 V
     - 0 ns, 0.761 V, 0.480 V
   * - ss_hot
     - 47.41
     - 0 ns, 0.797 V, 0.505 V
     - 0 ns, 0.806 V, 0.508 V
   * - ff_hot
     - 31.58
     - 0 ns, 1.033 V, 0.574 V
     - 0 ns, 1.035 V, 0.574 V

Half amplitude comes before FS falls at every corner, even 20 ns early, so t_half does not move
with FS. The later fall lets the preset run longer and raises the swing at 200 ns, most at
ss_cold (peak VGD 0.544, 0.645 and 0.687 V for the early, nominal and late falls), and every pair
peak stays under 1.04 V.

The kick pumps the tank from its 2 mV crossing until its amplitude reaches the deck's target, 10 mV
for sign-off. ``make kick CORNER=...`` runs the deck with the target at 5 and 20 mV, one corner
at a time, at commit d453c98 on the extracted core and mirror, beside ``make startup`` for the
10 mV run of the same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Imbalance, codes 0 and 7, mV (10 mV target)
     - t_half, codes 0 and 7, ns (10 mV target)
     - 5 mV target: imbalance, mV; t_half move, ns
     - 20 mV target: imbalance, mV; t_half move, ns
   * - tt
     - 9.68, 10.11
     - 40.13, 37.35
     - 5.19 and 4.95; +0.01 and +0.45
     - 20.73 and 20.20; -0.01 and -0.01
   * - ss_cold
     - 10.29, 9.80
     - 75.01, 72.70
     - 5.12 and 4.93; +0.003 and -0.005
     - 20.31 and 20.12; -0.004 and +0.003
   * - ss_hot
     - 10.13, 10.13
     - 46.71, 47.45
     - 4.94 and 5.03; +0.37 and +0.01
     - 20.19 and 20.23; -0.01 and -0.46
   * - ff_hot
     - 10.18, 9.84
     - 31.65, 28.67
     - 5.27 and 5.02; +0.35 and +0.42
     - 19.58 and 20.12; -0.01 and -0.02

The imbalance lands within 0.4 mV of its target at every corner and code. A move of t_half is
either under 0.02 ns or close to one period of the tank (0.39 to 0.47 ns), since t_half is the
first crossing of 0.4 V and a crossing one peak earlier or later moves it by a whole period. The
swing at 200 ns and the pair's peaks move by at most 1.3 mV with the kick.

Re-enable and EN without FS
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make enable CORNER=...`` takes EN low at 150 ns for 50 ns, with FS raised again 1 ns before
the new enable and held for 100 ns, at code 0 and VTUNE 0.1 V. ``make no_fs CORNER=...`` raises
EN at 5 ns and never raises FS, and stops at half amplitude (0.4 V differential peak).

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude at EN fall, V
     - t_half after the first enable, ns
     - t_half after the new enable, ns
     - Peak VGS, V
     - EN without FS: time to half amplitude, us
   * - tt
     - 0.897
     - 39.68
     - 39.83
     - 0.912
     - 9.56
   * - ss_cold
     - 0.641
     - 75.21
     - 73.46
     - 0.737
     - 15.30
   * - ss_hot
     - 0.774
     - 47.02
     - 47.21
     - 0.800
     - 12.25
   * - ff_hot
     - 1.012
     - 31.58
     - 31.55
     - 1.030
     - 5.01

At tt and ff_hot EN falls during the overshoot that follows FS. At ss_cold and ss_hot the swing
is still under its settled value at 150 ns, so there the run re-enables during the rise. EN low
empties the hold nodes and the filter capacitor, so a new enable with its FS pulse starts as the
first one did, within 1.8 ns of it. Without FS the filter capacitor charges through its 200 kOhm
resistor, and half amplitude comes 5.0 to 15.3 us after EN, against 32 to 75 ns with FS. The
ports table in the README states that FS must be pulsed with every rise of EN.

VAREF away from 0.80 V
~~~~~~~~~~~~~~~~~~~~~~

``make reference CORNER=tt`` holds VAREF at 0 V, and then at 1.0 V, for the first 10 us after
enable, and returns it to 0.80 V for 15 us, at code 0 and VTUNE 0.1 V.

.. list-table::
   :header-rows: 1

   * - VAREF for the first 10 us
     - Envelope at 1, 5, 10 us, V
     - After VAREF returns: envelope at 15, 20, 25 us, V
     - Within 10% and 1% of the settle bench's 0.8114 V from
     - Peak VGS, VDS, VGD, V
   * - 0 V
     - 0.891, 0.854, 0.816
     - 0.785, 0.809, 0.804
     - 10 us, 19 us
     - 0.914, 0.914, 0.904
   * - 1.0 V
     - 0.887, 0.933, 0.928
     - 0.882, 0.837, 0.804
     - 14 us, 23 us
     - 0.949, 0.948, 0.939

With VAREF at 0 V the loop asks for no swing, and the amplitude falls from the preset's 0.89 V
as the gate filter discharges. A fit to the readings from 1 to 10 us (0.4 mV rms) gives a time
constant of 23.8 us and an end value near 0.65 V. The run stops short of that end value, which
is an extrapolation, not a reading. With VAREF at 1.0 V
the amplitude rises to 0.938 V at 6 us and eases to 0.928 V by 10 us, under the 1.0 V that the
reference asks for. The run saved no hold-node or VCTRL readings before 25 us, so what limits it
there is not identified. In both cases the oscillation holds, the pair stays under 0.95 V, and the
amplitude comes back within 1% of the settle bench's when VAREF returns to 0.80 V, 9 and 13 us
after the return. At 25 us both are still moving (1.5 and 6.5 mV a microsecond downward), since
the gate filter is still slewing.

IBIAS at 40 and 60 uA
~~~~~~~~~~~~~~~~~~~~~

``make ibias CORNER=tt`` runs the settle bench with IBIAS at 40 and at 60 uA. Its first run
stopped at 60 uA in the tail-noise operating point (Design failures, "Tail-noise operating point
at IBIAS 60 uA"). The figures are from the run after that repair.

.. list-table::
   :header-rows: 1

   * - IBIAS
     - Phase margin, codes 0 and 7, degrees
     - Crossover, codes 0 and 7, kHz
     - DC loop gain, codes 0 and 7
     - Settled amplitude, codes 0 and 7, V
     - Tail noise, pA/rtHz
   * - 40 uA
     - 44.67, 60.97
     - 80.81, 50.20
     - 19.78, 10.32
     - 0.8098, 0.8216
     - 18.40
   * - 50 uA (sign-off)
     - 48.47, 67.08
     - 84.27, 47.87
     - 19.16, 9.248
     - 0.8114, 0.8287
     - 18.57
   * - 60 uA
     - 50.65, 72.87
     - 90.21, 44.22
     - 19.69, 8.171
     - 0.8115, 0.8324
     - 18.80

At 40 uA the OTA's output resistance rises, the V-to-I pole falls with it, and the phase margin
at code 0 falls to 44.67 degrees, under the 45 of loop_phase_margin. That case is listed in
``signoff/pending``. IBIAS is 50 uA in the specification, so no sign-off row runs there. The
crossover stays under 100 kHz, and the amplitude, drift, guard, noise and pushing rows are met
at both currents.

The same target was run again on the extracted core and mirror, at tt, on the circuit of commit
1e42202 (the fixed trim cap at 0.347 pF), with the CI check of that commit for 50 uA.

.. list-table::
   :header-rows: 1

   * - IBIAS, extracted
     - Phase margin, codes 0 and 7, degrees
     - Crossover, codes 0 and 7, kHz
     - DC loop gain, codes 0 and 7
     - Settled amplitude, codes 0 and 7, V
     - Tail noise, pA/rtHz
   * - 40 uA
     - 43.91, 57.02
     - 82.72, 56.59
     - 20.50, 12.12
     - 0.8098, 0.8285
     - 18.48
   * - 50 uA (sign-off)
     - 47.20, 61.33
     - 87.58, 57.39
     - 20.29, 11.63
     - 0.8108, 0.8360
     - 18.66
   * - 60 uA
     - 49.67, 66.22
     - 92.96, 55.30
     - 20.56, 10.67
     - 0.8109, 0.8404
     - 18.88

The margin at code 0 and 40 uA falls to 43.91 degrees on the extracted netlists, and the pending
row gives that figure. Every other row of the bench is met at both currents.

After the pair was netlisted as drawn, the V-to-I resistor lengthened and the forced runs made to
settle, ``make ibias`` ran at tt, ss_cold, ss_hot and ff_hot, one corner at a time, on the extracted
core and mirror at commit 31f97e4, beside the CI check of that commit for 50 uA. Each pair of
figures is code 0 and code 7.

.. list-table::
   :header-rows: 1

   * - Corner, IBIAS
     - Phase margin, degrees
     - Crossover, kHz
     - DC loop gain
     - Settled amplitude, V
     - Drift, %
     - Tail noise at 1 MHz and near 2f0, pA/rtHz
   * - tt, 40 uA
     - 48.39, 68.54
     - 72.43, 40.32
     - 16.63, 7.796
     - 0.7933, 0.8212
     - 0.22, 0.25
     - 18.43, 23.31
   * - tt, 50 uA
     - 51.36, 68.44
     - 77.24, 45.97
     - 16.78, 8.790
     - 0.7968, 0.8238
     - 0.14, 0.28
     - 18.56, 23.45
   * - tt, 60 uA
     - 54.42, 66.35
     - 80.29, 54.87
     - 16.63, 10.56
     - 0.7980, 0.8289
     - 0.12, 0.09
     - 18.78, 23.73
   * - ss_cold, 40 uA
     - 48.68, 90.10
     - 67.83, 22.69
     - 17.98, 4.599
     - 0.8221, 0.8331
     - 0.14, 0.14
     - 16.37, 21.79
   * - ss_cold, 60 uA
     - 56.57, 82.81
     - 68.97, 30.11
     - 16.22, 6.170
     - 0.8311, 0.8519
     - 0.10, 0.11
     - 16.60, 22.31
   * - ss_hot, 40 uA
     - 57.80, 89.75
     - 46.65, 20.56
     - 10.27, 3.969
     - 0.7809, 0.7936
     - 0.19, 0.35
     - 19.57, 25.78
   * - ss_hot, 60 uA
     - 67.00, 92.54
     - 46.67, 20.14
     - 9.232, 3.861
     - 0.7854, 0.8055
     - 0.24, 0.36
     - 19.96, 26.53
   * - ff_hot, 40 uA
     - 52.49, 66.43
     - 75.18, 54.84
     - 13.10, 8.599
     - 0.7556, 0.7775
     - 0.35, 0.25
     - 21.19, 25.33
   * - ff_hot, 60 uA
     - 61.75, 87.00
     - 73.10, 39.62
     - 11.30, 5.533
     - 0.7632, 0.7921
     - 0.39, 0.19
     - 21.80, 26.13

Every row of the bench is met at both currents at every corner. The phase margin at 40 uA is
48.4 degrees or more, and the crossover at 60 uA stays under 81 kHz. The same target at commit
91de628 had read 44.62 degrees at ss_cold and 40 uA, and a drift of 5.1% at ff_hot and 60 uA, where
two of an equilibrium's runs had landed 0.1% apart (Design failures, "Equilibrium runs that land
together"). At ss_cold and 40 uA the OTA's gain at code 7 reads 13.7, against 18.9 to 20.1 in the
other tt and ss_cold runs at 40 and 60 uA and 17.9 in the CI check at ss_cold, which leaves code
7's loop gain at 4.6 there. The cause was not looked into.


Closed loop for 25 us
~~~~~~~~~~~~~~~~~~~~~

``make closed_loop CORNER=ss_cold,ff_hot`` runs the whole circuit for 25 us from enable at
code 0 (VTUNE 0.1 V) and code 7 (VTUNE 1.1 V). The envelope is read every 100 ns as half the
peak-to-peak swing over 2 ns. The settling time is the end of the last reading more than 10% from
the amplitude at 25 us.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Envelope at 1, 5, 10, 20 us, V
     - At 25 us, V
     - Settle bench, V
     - Settling time, us
     - Peak VGS, VDS, VGD, V
   * - ss_cold, 0
     - 0.650, 0.730, 0.803, 0.835
     - 0.8348
     - 0.8325
     - 6.3
     - 0.855, 0.854, 0.840
   * - ss_cold, 7
     - 0.649, 0.707, 0.758, 0.814
     - 0.8194
     - 0.8178
     - 7.7
     - 0.856, 0.856, 0.819
   * - ff_hot, 0
     - 0.988, 0.890, 0.795, 0.765
     - 0.7639
     - 0.7675
     - 7.4
     - 1.030, 1.028, 1.021
   * - ff_hot, 7
     - 1.005, 0.952, 0.897, 0.822
     - 0.8005
     - 0.7992
     - 11.7
     - 1.034, 1.034, 1.023

Every case is within 10% of its amplitude at 25 us by 11.7 us, and within 2.9% of the settle
bench's amplitude at 20 us. No pair voltage passes 1.04 V. At 25 us the amplitude is within 0.5%
of the settle bench's in every case. The loop leaves FS with the preset's swing, under the target
at ss_cold and 26 to 29% over it at ff_hot, and the error saturates the OTA, so the gate filter
moves with its RfCf until the error is small. At ff_hot, code 7 that phase is still running at
25 us: VCTRL reads 0.122 V against the equilibrium's 0.192 V, and the amplitude is still falling
by 3.3 mV a microsecond, 1.3 mV above the settle bench's value. Its 25 us figure is therefore not
a settled value. The model's loop settling is to be held against these envelopes.

The model's settling against these runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench of the CI check of commit 288e434 gives the envelope after enable at the same
corners and codes, from its block runs on the extracted core and mirror (Model, in the README). The
recorded runs above are from the schematic netlists of commit f04b846, so the two differ by the
layout as well as by the model. The model's settling time in the last column is measured against
its own amplitude at 25 us, as the record's is.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Record: envelope at 1, 5, 10, 20 us, V
     - Model: envelope at 1, 5, 10, 20 us, V
     - Record: settling, us
     - Model: settling, us
   * - ss_cold, 0
     - 0.650, 0.730, 0.803, 0.835
     - 0.705, 0.768, 0.831, 0.852
     - 6.3
     - 4.8
   * - ss_cold, 7
     - 0.649, 0.707, 0.758, 0.814
     - 0.694, 0.735, 0.780, 0.841
     - 7.7
     - 8.5
   * - ff_hot, 0
     - 0.988, 0.890, 0.795, 0.765
     - 1.010, 0.900, 0.802, 0.772
     - 7.4
     - 7.3
   * - ff_hot, 7
     - 1.005, 0.952, 0.897, 0.822
     - 1.051, 0.983, 0.917, 0.831
     - 11.7
     - 13.0

The model reads higher than the record by up to 8.5% at 1 us (ss_cold, code 0) and by at most
3.5% from 10 us on. At ss_cold its swing when FS falls, 0.703 V at code 0 from a forced run at
the preset gate, lies over the record's 0.650 V at 1 us; the cause of that difference was not
looked into. At ff_hot, code 7, where the gate filter slews longest, the model settles 1.3 us later
than the record. The row loop_settling takes the model's time against its own final amplitude at 50 us,
14.9 us at ff_hot, code 7, the worst of the four corners.

The replica tap slip in the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault ``tests/faults/swapped_replica_taps.patch`` exchanges the lengths of the replica
divider's two lower resistors. The model bench was run at tt on commit 288e434 with the patch
applied (``signoff sim signoff/blandtail.toml model --corner tt`` in a patched copy), beside the
CI check of the same commit without it.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Without the slip
     - With the slip
   * - Model amplitude, code 0 and code 7, V
     - 0.810, 0.835
     - 0.601, 0.675
   * - Transistors' loop amplitude, code 0 and code 7, V
     - 0.806, 0.834
     - 0.616, 0.712
   * - model_amplitude, %
     - 0.54
     - 5.23
   * - Model frequency at code 0, VTUNE 0.1 V, GHz
     - 2.632
     - 2.647

The slip lifts the detector gate bias by about 0.1 V, so the loop holds the tank about 0.2 V lower,
and the model's amplitude follows the transistors' down, 2.4% (code 0) and 5.2% (code 7) under
them. The smaller swing also raises the top frequency by 15 MHz. The model's settling part stops
with the slip, since the loop amplifier is saturated at the new operating point (loop gain 0.0015
at 10 Hz), so the bench prints no phase noise either. Signoff caught the slip on
amplitude_mismatch at every corner, and now catches it on amplitude_balance, the same deck with the
nominal models, which needs four runs in place of 48: the loop amplifier's imbalance barely changes between the
mismatch deck's two sines of 0.78 and 0.82 V, and the amplitude that the deck extrapolates from
them lies far outside 0.72 to 0.88 V (-0.90 V at tt, in a run of the deck with the patch applied
to commit 757df4f, whose deck and blocks are the same as those of 288e434).
