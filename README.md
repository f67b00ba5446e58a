# BLANDTAIL

BLANDTAIL is a 2.4 GHz LC VCO for the clock PLL of a processor, delivered as hard IP on the
1.2 V devices of IHP SG13G2. An NMOS cross-coupled pair drives a centre-tapped 4 nH inductor. A
3-bit binary bank of cap_cmim sets the band, and AC-coupled sg13_lv_pmos varactors tune within it.
Each side's varactor is split into two sections whose gates sit at 0 V and at 0.5 V, a ratio of
VAREF, so that their C-V transitions spread over the tuning range and Kvco stays bounded. The
bank's off switches sit at VBK, near 0.6 V, which a copy of its generator pre-charges during
fast-start.
The tail current comes from a source-degenerated NMOS mirror run at a raised gate voltage, so its
output noise is the device noise divided by (1 + gm·R)^2 plus the resistor's 4kT/R times
(gm·R/(1 + gm·R))^2, about 0.44 of it at gm·R near 2. A 200 kOhm,
150 pF gate filter removes the noise of the mirror's input side, and fast-start bypasses it.
Source-follower peak detectors are compared with a matched replica driven by the amplitude
reference, and a five-transistor OTA closes the amplitude loop onto the mirror's input branch. A
resistively loaded pair buffers the tank into the divider. The core and the tail's mirror are
drawn, and every other block is a schematic.

```
                 VDD
                  |
             [inductor]  2 x 2 nH, Q = 10 at 2.4 GHz, outside the drawn core
              TP     TN
   VTUNE --> [core: pair, varactors, bank] <-- B0 B1 B2, VBK, VAREF
                  | CS
             [mirror: input unit, ten degenerated output units]
                  | GIN, NG
   FS, EN -> [tail: V-to-I, gate filter, pre-charge] <-- VCTRL, B0 B1 B2
                                                                   |
   TP,TN --> [detector] -- VDET --> [ota] -- VCTRL ----------------+
   VAREF --> [replica]  -- VREP --> [ota]
   IBIAS --> [bias] --> bias currents to tail, detector, replica, ota, buffer; VBK to the bank <-- FS
   TP,TN --> [buffer] --> OUTP, OUTN --> divider
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, ground |
| EN | input | enable, CMOS level, active high. Low turns every current off and empties the detector and replica hold nodes. |
| FS | input | fast-start, active high. It must be high for 100 ns from the rise of EN, every time EN rises. While it is high the tail runs at a preset current, its filter capacitor and the bank's off nodes are pre-charged, and the amplitude loop is open. EN without an FS pulse leaves the filter capacitor to charge through its 200 kOhm resistor, and half amplitude then comes 5 to 15 us after EN in place of 32 to 75 ns. |
| B0, B1, B2 | input | coarse code, B2 the MSB. Frequency falls as the code rises. |
| VTUNE | input | 0.1 to 1.1 V. Frequency falls as VTUNE rises. |
| IBIAS | input | 50 uA sunk by the IP, from a current source with 1 MOhm and 0.2 pF. |
| VAREF | input | 0.80 V amplitude reference through 10 kOhm. It sets the 0.80 V differential peak tank amplitude and the varactor bias levels. |
| OUTP, OUTN | output | buffered differential clock into the divider |

## Results

Every figure below is from the CI check of commit 31f97e4 on 2026-12-26 (`.ci/run` in a clean clone
with an empty HOME). The sign-off of the main configuration, and those of the core and the mirror,
ended in SIGNOFF PASS. The
Netlist column tags each figure. Extracted means the core and the mirror extracted from their layout
and reduced as described under Layout, with every other block as schematic. Schematic means that
the bench holds no drawn block. Model means a figure of the model (Model, below), whose block runs
hold the extracted core and mirror. Each figure is the worst of code 0 (VTUNE 0.1 V) and code 7
(VTUNE 1.1 V) at that corner where the bench runs both.

| Row | Limit | Unit | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|---|
| function_typical | ≥ 0.3 | V | extracted | 0.5490 |  |  |  |
| function | ≥ 0.3 | V | extracted | 0.5490 | 0.4656 | 0.5059 | 0.5801 |
| tuning_low | ≤ 2.25 | GHz | extracted | 2.149 | 2.083 | 2.088 | 2.216 |
| tuning_high | ≥ 2.55 | GHz | extracted | 2.636 | 2.602 | 2.585 | 2.658 |
| tuning_continuous | ≥ 0 | MHz | extracted | 32.64 | 28.36 | 21.15 | 27.92 |
| amplitude | ≥ 0.72 and ≤ 0.88 | V | extracted | 0.8238 | 0.8447 | 0.7838 | 0.7603 |
| amplitude_mismatch, mean ± 3 sigma of 12 samples | ≥ 0.72 and ≤ 0.88 | V | schematic | 0.755 to 0.807 | 0.744 to 0.795 | 0.748 to 0.806 | 0.759 to 0.818 |
| settled_drift | ≤ 2 | % | extracted | 0.283 | 0.190 | 0.362 | 0.375 |
| startup_time | ≤ 150 | ns | extracted | 40.13 | 75.01 | 47.45 | 31.65 |
| tail_noise | ≤ 25 | pA/rtHz | extracted | 18.56 | 16.46 | 19.75 | 21.47 |
| supply_pushing | ≤ 50 | MHz/V | extracted | 12 | 8.85 | 10.2 | 22.3 |
| power, at 1.2 V and 27 C | ≤ 10 | mW | extracted | 6.248 | 6.159 |  | 6.259 |
| loop_phase_margin | ≥ 45 | deg | extracted | 51.36 | 52.53 | 62.31 | 57.65 |
| loop_crossover | ≤ 100 | kHz | extracted | 77.24 | 68.90 | 47.35 | 73.93 |
| phase_noise, at 1 MHz, an estimate built from .noise | ≤ -108 | dBc/Hz | model | -116.7 | -115.2 | -115.0 | -116.4 |
| phase_noise_stretch (stretch) | ≤ -114 | dBc/Hz | model | -116.7 | -115.2 | -115.0 | -116.4 |
| loop_settling | ≤ 20 | us | model | 2.17 | 8.36 | 0.10 | 16.45 |
| model_amplitude | ≤ 5 | % | model | 0.234 | 0.174 | 0.340 | 0.174 |
| pair_peak_vgs | ≤ 1.5 | V | extracted | 0.9185 | 0.7339 | 0.7971 | 1.0817 |
| pair_peak_vds | ≤ 1.5 | V | extracted | 0.9171 | 0.7332 | 0.7953 | 1.0799 |
| pair_peak_vgd | ≤ 1.5 | V | extracted | 0.9089 | 0.6403 | 0.7806 | 1.0707 |
| drift_guard | ≥ 8 and ≤ 12 | % | extracted | 8.796 | 8.994 | 9.100 | 8.776 |
| tuning_sign | ≤ 0 | steps | extracted | 0 | 0 | 0 | 0 |
| amplitude_sum, mean ± 3 sigma bound farthest from 0.80 V | ≥ 0.72 and ≤ 0.88 | V | extracted | 0.8527 | 0.8723 | 0.7586 | 0.7340 |
| supply_pushing_steep | ≤ 50 | MHz/V | extracted | 19.34 | 17.13 | 17.82 | 24.87 |
| amplitude_balance | ≥ 0.72 and ≤ 0.88 | V | schematic | 0.7777 | 0.7668 | 0.7732 | 0.7855 |
| kvco_spread | ≤ 3 |  | extracted | 1.592 | 2.150 | 1.602 | 1.423 |
| varactor_pn | ≤ -119 | dBc/Hz | extracted | -123.3 | -121.9 | -123.0 | -125.5 |
| loop_sign | ≥ 20 | mV | extracted | 39.81 | 39.79 | 41.93 | 38.78 |
| latchup_tie_distance | ≤ 20 | um | layout | 10.2 | 10.2 | 10.2 | 10.2 |
| wide_metal_spacing | ≥ 0 | um | layout | 0.010 | 0.010 | 0.010 | 0.010 |

The drawn blocks' own rows, from the same CI check, each on that block alone:

| Row | Configuration | Limit | Unit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| core_f_top | `signoff/core.toml` | ≥ 2.55 | GHz | extracted | 2.680 | 2.645 | 2.707 |
| mirror_noise | `signoff/mirror.toml` | ≤ 25 | pA/rtHz | extracted | 17.68 | 15.70 | 19.89 |

Both blocks have zero DRC errors in the kit's KLayout deck and match their schematics in LVS. The
core's area is 20,572 um2 and the mirror's 8,588 um2.

The shift from schematic to extracted, from the CI check of commit 91de628 against runs of the same
commit with `signoff sim signoff/blandtail.toml BENCH --schematic` at the four corners, in which the
core and the mirror are their schematics with no wire loads (a drawn block's estimated loads come
out of its schematic). The schematic writes the pair and the bank switches cell by cell as they
are drawn, so the shift is the wiring's:

| Row | Unit | Netlist | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| tuning_low | GHz | schematic | 2.145 | 2.089 | 2.091 | 2.206 |
| | | extracted | 2.149 | 2.082 | 2.087 | 2.216 |
| | MHz | shift | +4 | -7 | -4 | +10 |
| tuning_high | GHz | schematic | 2.682 | 2.647 | 2.639 | 2.703 |
| | | extracted | 2.637 | 2.603 | 2.587 | 2.659 |
| | MHz | shift | -45 | -44 | -52 | -44 |
| amplitude at code 0 | V | schematic | 0.7997 | 0.8286 | | 0.7592 |
| | | extracted | 0.7976 | 0.8268 | 0.7833 | 0.7578 |
| | mV | shift | -2.1 | -1.8 | | -1.4 |
| tail_noise | pA/rtHz | schematic | 18.33 | 16.03 | | 21.51 |
| | | extracted | 18.57 | 16.45 | 19.74 | 21.47 |
| | pA/rtHz | shift | +0.24 | +0.42 | | -0.04 |

The top of the range falls by 1.7 to 2.0%, and the bottom hardly moves, as before the pair was
netlisted cell by cell. That fits the wiring found between each bank bit's two bottom plates (10
to 37 fF in the first extraction), which adds to the bank's off-state capacitance at code 0 and is
shorted by the on switches at code 7. The fixed trim cap was set on the extracted core so that the
two ends keep similar margins. The settle bench on the schematic stopped at ss_hot on a singular
matrix that gmin stepping had recovered (Design failures, "KLU solver on a cold operating point"),
and its code 7 figures are left out: at commit 91de628 two of an equilibrium's forced runs could
land 0.1% apart and bend its fits (Design failures, "Equilibrium runs that land together"), which
later commits mend.

The rows after `model_amplitude` are the project's own: the pair's peak voltages through start-up,
the drift figure of a start placed 10% off the equilibrium, the count of tuning steps where
frequency rises with VTUNE, the loop amplitude of codes 0 and 7 with the mismatch samples' shift
of the balance amplitude added to it, pushing at the steepest VTUNE step of code 0, the nominal
balance amplitude of the mismatch deck, the steepest over the shallowest Kvco, the varactor bias
network's phase noise from its gate-node noise near the offset, the travel of VCTRL against the
amplitude error after enable, and the two layout rules of the own rule script. The stretch row of
phase noise is printed and gates nothing, and it is met at every corner. Three planted faults are
caught: the swapped loop amplifier inputs fail `loop_sign` at every corner, the replica divider's
two lower resistors exchanged (which moves the model's amplitude from 0.810 to 0.587 V at code 0,
tt, Recorded runs and crossings) fail `amplitude_balance`, and the mirror's bus halves drawn too
close fail `wide_metal_spacing`.

drift_guard moves the gate by 10% of the equilibrium's amplitude over its gain, and reads 8.8 to
10.7%. At ss_cold, code 7, the run starts at 0.9381 V against the equilibrium's 0.8436 V, 10.07% of
its own start, and reads 10.74%. Beyond
the equilibrium's fitted points the detector's gain rises (at ss_cold, code 7, from 0.297 V/V at
the equilibrium to a secant of 0.440 V/V to the run's end), so the remaining change is taken
through that secant. Through the local gain a run of this kind read 12.19% (Design failures,
"Drift guard through the local detector gain").

The amplitude sum keeps 7.7 mV from its upper limit (ss_cold, code 7) and 14.0 mV from its lower
limit (ff_hot, code 0), against an aim of 15 mV from both, which it misses by 7.3 and 1.0 mV. The
loop amplitude spans 83.3 mV over the corners (0.7603 V at ff_hot, code 0 to 0.8436 V at ss_cold,
code 7) and the mismatch bounds add -26.4 and +28.6 mV there, 138.3 mV in all against the 130 mV
that 15 mV margins leave. The replica tap, trimmed on an earlier commit, leaves the sum 3.2 mV high
of centre, and centred it would keep 10.9 and 10.8 mV. To keep 15 mV, either the corner spread of
the loop amplitude would have to shrink by 8.3 mV (10%) or the mismatch bounds by as much (15%).

Aims of the design review that are not reached: the phase margin at code 0 is 51.4 degrees at tt
and 52.5 at ss_cold (aim 55), and the DC loop gain at code 7 is 4.12 at ss_hot (aim 5), since the V-to-I
resistor was raised to keep the crossover under 100 kHz at IBIAS 60 uA. The tuning range keeps
35 MHz over its top limit at ss_hot and 34 MHz under its bottom limit at ff_hot. At 125 C with bcs
resistors the replica and varactor tap dividers load VAREF by 0.61% (aim 0.5%), which the
amplitude rows include. At ss_cold_pbcs the pre-charge's time constant is near 29 ns (aim 20 ns). loop_settling is 16.5 us at ff_hot, 3.5 us from its limit. The recorded runs
and crossings in `doc/records.rst` name their commits. With IBIAS 20% low or high the settle
bench meets every row at every corner on the extracted core and mirror, with a phase margin of
48.4 degrees or more at 40 uA and a crossover under 81 kHz at 60 uA. At the crossings the swapped
passive corners leave 5 MHz over the top limit (ff_hot_pwcs) and 16 MHz under the bottom one
(ss_hot_pbcs). `signoff/pending` is empty: every row of the specification and of the project is
built and met.

## Model

The model in `blandtail/model/` describes the VCO by equations whose parameters come from block
runs that the `model` bench makes at each corner. The bench first takes each end case's loop gate
from one settled forced run and the .dc transfer of the loop path, and every part starts from
those two points.

| Part | Equations | Block runs |
|---|---|---|
| frequency | f = 1/(2 pi sqrt(L C)), with the coil's 4 nH and C = C_fixed + the bank bits that are on + two varactor sections, each w dC (1 + tanh((VTUNE - V_gate - u0)/s))/2 with its gate at 0 V or at the tap | code 0 on 0.1 V steps of VTUNE, codes 1, 2 and 4 for the bits, three points of code 7 as a check, all at held gates on the extracted core with its loads |
| amplitude | the A at which the loop's tail current I_loop(D(A)) meets the core's need I_core(A) | the detector, replica, OTA and bias with their next stages, driven at three amplitudes by the tank's own waveform (its fundamental and harmonics 2 to 4 from the quick point's forced run); the loop's .dc transfer; both again at the other supplies and temperatures |
| settling | C dVCTRL/dt = I_ota(VDET) - I_ota(V_hold(VCTRL)) and tau dNG/dt = GIN(VCTRL) - NG, with the tail current through the mirror's transfer, the swing through the core and VDET through the detector | .ac of the loop path, the preset's operating point with FS high, the OTA's current against the hold node, a forced run at the preset gate |
| phase noise | L(fm) = sum of S_y / (2 (2 pi fm)^2), with S_y = h0^2 S(fm) + sum of hn^2 S(n f0) / 2 for each source | one whole-circuit transient at code 0's steepest VTUNE with 20 fC pulses into TP at 12 phases, into CS at 8 phases of half a period, into each varactor gate at 8 phases and one 150 fC pulse into the tap; .noise of the tail at CS to 3 f0, of the tank's loss at TP with the pair off, of the pair's half at 32 phases of its swing, and of the gate resistors |

The phase noise is an estimate built from .noise, since ngspice has no periodic noise analysis.
Each pulse's phase step is read 5 ns after it, four envelope time constants, so nearly all of the
amplitude that the pulse moves has turned into phase by then and no separate AM-to-FM term is
counted.
The pair's noise follows its swing: its .noise at each phase is weighted by the sensitivity of
the half that carries it (the CS sensitivity less the TP one), the white part in power and the
flicker part in amplitude. The tank's loss enters at the harmonics only, since below f0 the coil
holds the tank nodes at VDD. The tap, which holds 6 pF, moves the frequency for microseconds, so
its term is its .noise voltage times the frequency change per volt that its pulse gives.
model_amplitude holds the model against the amplitude at which the whole circuit's loop stands:
the quick point's settled forced run and one linear step from it through the loop's .dc
transfer.

## Layout

The core and the mirror are drawn by `layout/core.tcl` and `layout/mirror.tcl`, short Magic
scripts that place the kit's device generators and wire them. `make layout` runs each script in
its own folder under `build/layout/` and adds the layers that Magic leaves out of the kit's
resistors, EXTBlock over every rppd and rhigh and nSD over every rhigh (`layout/finish_gds.py`).
`make extract` has `signoff extract` extract both blocks with Magic, capacitance only, and reduces
each netlist for simulation (`layout/reduce_netlist.py`). No GDS or netlist is committed. The
pictures below are drawn from the GDS by `layout/picture.py`.

| Block | Size | Area | Configuration | Row |
|---|---|---|---|---|
| core | 94.0 x 218.9 um | 20,572 um2 | `signoff/core.toml` | core_f_top |
| mirror | 226 x 38 um | 8,588 um2 | `signoff/mirror.toml` | mirror_noise |

![core](doc/core.png) ![mirror](doc/mirror.png)

In the core the pair is one row of 24 four-finger units along the bottom of the tank planes. The
two devices alternate and share their source strips on CS, two-finger dummies on CS close the row,
and the row mirrored about the tank axis turns one device into the other. Above it a centre
column on the axis holds the two varactor sections and the three bank switches with their
pre-charge gates, each drawn as two halves mirrored about the axis. Their coupling and bank
capacitors stand in outer columns under the TopMetal1 planes, TP on the left and TN on the right,
the fixed trim capacitor sits between the planes at the top, and the bank's drivers run along the
top edge. The 6 pF varactor-level capacitor lies under the pair, and its rhigh divider, in 63
segments, under that.

In the mirror one row holds a dummy, output units 0 to 4, the input unit, output units 5 to 9 and
a dummy, at a 17 um pitch, so that the centroid of the outputs falls on the input unit. The
resistors stand below in the same order and orientation, each under its unit, with a tie row
between the two rows and a guard ring around both. The output resistors return through two
Metal2 bus halves that meet only at a Metal3 star pad, which the input unit's resistor reaches on
its own wire, and the VSS pin is that pad. A 1 ohm return shared with the outputs would move the
copy by about 2% at 5.5 mA.

The wires are sized against the kit's current limits at 105 C (1 mA/um on Metal1, 2 mA/um on
Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA a via), of which half is taken at 125 C. The DC
figures are at the tail's clamp current of 5.5 mA, well above its settled current.

| Wire | Metal | Current | Density, mA/um |
|---|---|---|---|
| tank planes, TP and TN | TopMetal1, 19 um or more | 13 mA peak a side | 0.7 |
| pair drain bands, lengthwise | Metal2 and Metal3, 1.2 um each | a quarter of the tail current, 1.4 mA | 0.6 |
| core CS over the pair | Metal2 to Metal5, 1.4 um each | 5.5 mA | 1.0 |
| core CS to its pin | Metal3 to Metal5, 3.0 um each | 5.5 mA | 0.6 |
| bank band of bit 2 | Metal2, 2.6 um | 3.4 mA peak, AC | 1.3 peak |
| mirror CS trunk | Metal4, 6 um | 5.5 mA | 0.92 |
| mirror VSS bus half | Metal2, 6 um | 2.75 mA | 0.46 |
| mirror VSS pad neck | Metal3, 7 um | 6.05 mA | 0.86 |

Magic writes every finger of a MOS as a device of its own. The kit's MOS model divides the
outer-fringe gate capacitance by the finger count ng, so each device line carries one finger's
outer fringe whatever its ng, and the grouping of fingers into devices alone moves the gate
capacitance. At 1 GHz, tt, VGS and VDS of 0.6 V, one pair device reads 388 fF as 48 devices of one
finger, 316 fF as 12 devices of ng = 4 and 294 fF as one device of ng = 48. The pair is drawn as
12 interleaved cells of 4 fingers a side, so the reducer writes one device for each drawn
generator cell with that cell's finger count, and identical cells in parallel as one line with the
kit's multiplier m, which the kit passes to its model as mult (12 lines and one line with m = 12
give the same 316 fF). It learns which cell each finger belongs to from Magic's hierarchical
netlist of the drawn cell, which `make layout` writes with `layout/cells.tcl`. The schematic
writes the pair and the bank switches the same way, so the schematic and extracted netlists
differ only by the wiring. It also removes the floating net that Magic gives each resistor body, by eliminating it
from the capacitance matrix, which keeps the capacitance that the body puts between the nets
around it. The core's 1292 fF of wiring becomes 964 fF between its nets, and its bench runs 2.2
times faster than on the joined netlist alone, with the same frequency to five digits. Every
configuration simulates the reduced netlists through its `extracted` key, and sign-off checks that
each matches the schematic and keeps at least half of Magic's capacitance.

`layout/rules.py` measures two rules on both GDS files: the largest distance from any part of an
N+ area outside a well to a contacted substrate tie (LU.b, at most 20 um), and the least margin of
the wide-metal spacing rules (0.22 um on Metal1 wider than 0.3 um and 0.24 um on Metal2 to Metal5
wider than 0.39 um, over a parallel run above 1 um, 0.6 um where width and run both pass 10 um, and
5 um on TopMetal2 wider than 5 um over a run above 50 um). It derives N+ areas and ties as the
kit's deck does, but measures the distance from every point of N+, where the kit's LU.b asks only
that each N+ shape touch the grown ties. The kit's wide-metal statements shield the edges of a wide
line with the line itself, and on two 0.5 um Metal1 lines 0.21 um apart the kit's M1.e gave no
marker, so the script measures with shielding off. It runs as the `rules` bench of the main
configuration, with the rows latchup_tie_distance and wide_metal_spacing. The worst tie distance, 10.2 um, is in the
mirror, and the least spacing margin, 0.010 um, is a Metal3 line in the core under rule M3.e. The planted layout fault
(`tests/faults/close_bus_halves.patch`) draws the mirror's two Metal2 bus halves 0.22 um apart,
which the kit's plain spacing of 0.21 um allows, and wide_metal_spacing fails on it.

## Quick start

On a fresh machine with the tools below, this builds the drawn blocks and their netlists, runs
the start-up bench at tt and prints the oscillation frequency, the output amplitude, the start-up
time and the kick at codes 0 and 7:

    make startup

and this runs the tests of the measurement code:

    make test

`make CORNER=ss_cold settle` runs any bench at any corner of the configuration.

The crossings and the recorded runs of the design review are make targets that CI never runs:
`make crossings` and `make crossings_tuning` at the five crossings, and `make closed_loop`,
`reference`, `enable`, `no_fs`, `fs_fall`, `kick` and `ibias`, each at `CORNER=` one corner or a
comma-separated list. They use `benches/records.toml`,
which adds their decks and the crossing corners to the sign-off configuration, and keep every
run's log under `build/records/`. Their figures are in `doc/records.rst`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command: runs every bench at every corner and holds each figure to its row |
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 PDK under `$PDK_ROOT` | devices, corners and mismatch models |
| Python 3 with numpy, scipy and pytest | command benches, measurement code and tests |
| Magic 8.3 with the kit's technology and device generators | the drawn blocks, and their extraction inside `signoff` |
| KLayout's Python module (`klayout`) | the resistor layers, the own rule script and the layout pictures |
| matplotlib | the datasheet's curves (`tools/datasheet_plots.py`) |

`signoff run signoff/blandtail.toml` ends in one of SIGNOFF PASS, OPEN, PARTIAL or FAIL. Only
SIGNOFF PASS is signed off. OPEN means that every failing item is listed in `signoff/pending`,
which `.ci/run` prints.

## Files

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the top level `blandtail` that connects them |
| `tools/tail_netlist.py` | types out `cells/tail.sp` with its junction geometry |
| `benches/` | the start-up, loop-sign and mismatch decks, the shared bench sources and kick, block benches under `blocks/`, and the recorded runs' decks and configuration under `records/` and `records.toml` |
| `layout/` | the Magic scripts of the core and the mirror, the resistor layers, the netlist reducer, the own rule script and the picture script |
| `blandtail/` | raw-file reader, measurements, the loop equilibrium, and the command benches |
| `blandtail/model/` | the model: frequency, amplitude, loop settling, and phase noise with its impulse sensitivities |
| `tools/datasheet_plots.py` | draws the datasheet's curves from the run folders of a sign-off run |
| `signoff/` | the main configuration, the configurations of the core and the mirror, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the rule script and the netlist reducer; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves, the design review table, the recorded runs and crossings, the record of design failures, and the layout pictures |

## Benches

| Bench | Form | What it runs | Rows |
|---|---|---|---|
| startup | deck | EN at 5 ns, FS for 100 ns, a pump from the 2 mV crossing to a 10 mV amplitude, 200 ns at code 0 (VTUNE 0.1 V) and at code 7 (VTUNE 1.1 V) | function_typical, function, startup_time, pair_peak_* |
| loopsign | deck | the first 80 ns after enable at code 0 | loop_sign |
| settle | command | the loop equilibrium of code 0 at VTUNE 0.1 V and code 7 at 1.1 V, each with a gate step, .ac of the loop path, .noise of the tail from 0.1 MHz to 3f0, 80 ns settled runs, and pushing from one forced run at a supply 120 mV away | amplitude, settled_drift, tail_noise, supply_pushing, loop_phase_margin, loop_crossover |
| offstart | command | the same two equilibria without the gate step, 80 ns runs started 10% off them, and pushing at the steepest 0.1 V step of code 0, found on a VTUNE staircase at its loop gate | drift_guard, supply_pushing_steep |
| ampsum | command | the same two equilibria, and the mismatch deck with the nominal models and seeds 1 to 12 | amplitude_sum |
| power | command | the loop gate of code 7 at VTUNE 1.1 V from one forced run and a linear step, and a 60 ns settled run, at 1.2 V and 27 C | power |
| tuning | command | the loop's gate of each end case from one forced run and a linear step through the .dc transfer, a VTUNE staircase of 7 ns levels on 0.1 V steps at codes 0 and 7, 7 ns forced runs at both ends of VTUNE at codes 1 to 6, and .noise of the varactor gate nodes | tuning_low, tuning_high, tuning_continuous, tuning_sign, kvco_spread, varactor_pn |
| mismatch | deck | detectors, replica, OTA and bias at two fixed sines, one sample a run, and the nominal models | amplitude_mismatch, amplitude_balance |
| model | command | two quick loop gates, then the block runs of the model's four parts (Model, below) | phase_noise, phase_noise_stretch, loop_settling, model_amplitude |
| rules | command with `no_corners` (sign-off still runs it once a corner, 5 s each) | `layout/rules.py` on the GDS of the core and the mirror | latchup_tie_distance, wide_metal_spacing |
| core_layout_tb | deck, in `signoff/core.toml` | the core alone at code 0, VTUNE 0.1 V, with a 1.85 mA bench tail, the inductor model and 30 fF of buffer and detector load a side, 36 ns | core_f_top |
| mirror_tb | deck, in `signoff/mirror.toml` | the mirror alone with 0.25 mA into GIN, NG fed through 200 kOhm and 150 pF, CS held at 0.46 V, .noise at 1 MHz | mirror_noise |

Forced runs hold the filter node with a bench source and start from a 100 ps differential
current pulse sized for the expected swing on the tank's own capacitance, so nothing stays on the
tank. Their hold node starts 1 mV over its expected value, since it settles faster from above, and
a run goes on in 5 ns steps until its 10 ns means move less than 0.4 mV. The figures are read
only where whole-period means moved less than 0.5 mV over the last 10 ns, and a run that does not
get there fails. The loop equilibrium comes from a 30 ns probe run, a settled run where the probe
points, a second where that run points (or 3% of amplitude beyond the first, on that side, where
it points nearer), a third at the solution where it falls outside them, and the .dc transfer of
the loop path, taken from the top level with the tank held at the CS voltage so that
the pair is off. Every slow node (the hold nodes, VB, the replica tap, the varactor level, VBK,
the bank's off nodes, and CS) is read from the forced runs and set at the start of the next and
of a settled run. Drift is the change over the run
plus the change that the end state still commands, from the hold-node error through the .dc
transfer and the small-signal loop gain. The core and hold-node poles of the loop gain come from
a gate step of 1% of amplitude at the settled point. Kvco is taken at a fixed gate for each code,
which is the Kvco that a PLL sees above the amplitude loop's crossover. The varactor row takes the
steepest step times the largest gate-node density at 1 MHz, as if one section carried the whole
Kvco. It covers the gate and tap noise near the offset only, and leaves out their noise near f0
and 2f0, which the varactors' C-V mixes down and the model's varactor terms carry. Every
whole-circuit transient, and the mismatch deck, takes trapezoidal steps of at most 10 ps, and the
whole-circuit transients use the KLU solver.

## CPU time

The CI check named above used 5884 s of CPU (user plus system, from `/usr/bin/time -v`), 98.1
minutes, and 938 s of wall time on eight cores. Each run is one ngspice thread, and sign-off runs
at most eight at once, so the span of a run folder's file times is taken as its CPU time. The
whole-circuit benches run the core and the mirror extracted.

| Bench | Configuration | CPU time a run, s | Longest run | Runs | CPU time in all, s |
|---|---|---|---|---|---|
| model | main | 240 to 258 | ss_hot | 4 | 995 |
| ampsum | main | 208 to 260 | ss_hot | 4 | 953 |
| settle | main | 202 to 245 | ss_hot | 4 | 917 |
| offstart | main | 164 to 200 | ss_hot | 4 | 731 |
| mismatch | main | 10 to 15 | | 52 | 597 |
| tuning | main | 139 to 157 | ss_hot | 4 | 593 |
| startup | main | 121 to 139 | ff_hot | 4 | 521 |
| power | main | 46 to 52 | ss_cold | 3 | 144 |
| loopsign | main | 21 to 25 | ff_hot | 4 | 91 |
| rules | main | 5 to 6 | | 4 | 21 |
| core_layout_tb | core | 13 to 19 | ss_cold | 3 | 49 |
| mirror_tb | mirror | under 1 | | 3 | 1 |

No bench takes more than 260 s a corner. In the ampsum, offstart and settle benches the two loop
equilibria take about half of it, and in ampsum the thirteen balance runs of the mismatch deck
(10 to 15 s each) the rest. The settle, offstart and ampsum benches each solve the same two
equilibria, since sign-off runs its benches apart, and each sign-off row is read from one bench.
In the model bench at ss_hot the two quick loop gates took 81 s, the pulse run of the phase noise
87 s, the frequency runs 39 s, the amplitude's block runs 33 s and the settling runs 16 s. The CI
check of commit 9e93dd8, whose equilibria took a third forced run each, used 111.9 minutes, over
the budget of 110, and its model bench, the same code as here, took 297 to 332 s a corner against
240 to 258 s here: the same work takes up to 30% more CPU time from one run to the next on this
machine. The planted faults rerun the loop-sign deck, the
nominal mismatch deck and the rule script at four corners, in 60 s of wall time. `make layout
extract` takes about 9 s of CPU, and the sign-offs of `signoff/core.toml` and
`signoff/mirror.toml` (DRC, LVS, extraction and their benches) about a minute together.
