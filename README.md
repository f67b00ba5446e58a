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

Every figure below is from the schematic netlists (no layout is drawn yet), from the CI check of
commit 5e2cc12 on 2026-12-25 (`.ci/run` in a clean clone with an empty HOME), whose sign-off ended
in SIGNOFF OPEN with every transistor row and every project row met and only the three model rows
open, as not built. Each figure is the worst of code 0 (VTUNE 0.1 V) and code 7 (VTUNE 1.1 V) at
that corner where the bench runs both. They equal those of the CI check of 21903fb, which the
design review quotes, except loop_sign at ss_hot and ff_hot (42.14 and 38.34 mV there), which
moved when the bench's enable source became a piecewise-linear one.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| function_typical | ≥ 0.3 | V | 0.5512 |  |  |  |
| function | ≥ 0.3 | V | 0.5512 | 0.4735 | 0.5072 | 0.5740 |
| tuning_low | ≤ 2.25 | GHz | 2.126 | 2.065 | 2.069 | 2.191 |
| tuning_high | ≥ 2.55 | GHz | 2.647 | 2.610 | 2.599 | 2.673 |
| tuning_continuous | ≥ 0 | MHz | 30.82 | 26.12 | 20.27 | 26.87 |
| amplitude | ≥ 0.72 and ≤ 0.88 | V | 0.8287 | 0.8325 | 0.7888 | 0.7675 |
| amplitude_mismatch, mean ± 3 sigma of 12 samples | ≥ 0.72 and ≤ 0.88 | V | 0.771 to 0.822 | 0.761 to 0.811 | 0.765 to 0.822 | 0.779 to 0.832 |
| settled_drift | ≤ 2 | % | 0.528 | 0.497 | 0.597 | 0.671 |
| startup_time | ≤ 150 | ns | 39.68 | 75.21 | 47.41 | 31.58 |
| tail_noise | ≤ 25 | pA/rtHz | 18.57 | 16.26 | 19.70 | 21.73 |
| supply_pushing | ≤ 50 | MHz/V | 19.48 | 21.08 | 16.85 | 20.08 |
| power, at 1.2 V and 27 C | ≤ 10 | mW | 6.267 | 6.090 |  | 6.352 |
| loop_phase_margin | ≥ 45 | deg | 48.47 | 49.88 | 57.84 | 49.89 |
| loop_crossover | ≤ 100 | kHz | 84.27 | 74.25 | 53.90 | 91.86 |
| pair_peak_vgs | ≤ 1.5 | V | 0.9113 | 0.7425 | 0.8041 | 1.0343 |
| pair_peak_vds | ≤ 1.5 | V | 0.9094 | 0.7425 | 0.8040 | 1.0345 |
| pair_peak_vgd | ≤ 1.5 | V | 0.9009 | 0.6445 | 0.7777 | 1.0230 |
| drift_guard | ≥ 8 and ≤ 12 | % | 9.393 | 9.012 | 8.772 | 8.850 |
| tuning_sign | ≤ 0 | steps | 0 | 0 | 0 | 0 |
| amplitude_sum, mean ± 3 sigma bound farthest from 0.80 V | ≥ 0.72 and ≤ 0.88 | V | 0.8573 | 0.8604 | 0.7640 | 0.7437 |
| kvco_spread | ≤ 3 | | 1.548 | 1.971 | 1.491 | 1.700 |
| varactor_pn | ≤ -119 | dBc/Hz | -122.5 | -121.3 | -122.3 | -124.5 |
| loop_sign | ≥ 20 | mV | 41.44 | 39.82 | 42.27 | 38.36 |

The stretch row (-114 dBc/Hz) and the rows of the model (phase noise, loop settling, agreement
of model and transistors) are not measured yet: the model is not built. `signoff/pending` lists
them with every other part not built yet. The rows after `loop_crossover` are the project's own:
the pair's peak voltages through start-up, the drift figure of a start placed 10% off the
equilibrium, the count of tuning steps where frequency rises with VTUNE, the settled amplitude of
codes 0 and 7 with the mismatch samples' shift of the balance amplitude added to it, the steepest
over the shallowest Kvco, a bound on the varactor bias network's phase noise, and the travel of
VCTRL against the amplitude error after enable. The swapped loop amplifier inputs, planted as a
fault, fail `loop_sign` at every corner.

Three aims of the design review are not reached. The phase margin is 48 to 50 degrees at code 0
(aim 55), the crossover reaches 91.9 kHz at ff_hot, code 0 (aim 90), and the amplitude sum keeps
19.6 mV from its upper limit at ss_cold and 23.7 mV from its lower limit at ff_hot (aim 25). The
DC loop gain is at least 4.96, at ss_hot, code 7 (aim 5). At 125 C with bcs resistors the replica
and varactor tap dividers load VAREF by 0.61% (aim 0.5%), which the amplitude rows include. At
ss_cold_pbcs the pre-charge's time constant is near 29 ns (aim 20 ns). The
recorded runs and crossings in `doc/records.rst` meet every row they bear on, except the phase
margin with IBIAS 20% low (44.67 degrees at tt, code 0), which `signoff/pending` lists.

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
| core | 94.0 x 218.9 um | AREA_CORE um2 | `signoff/core.toml` | core_f_top |
| mirror | 226 x 38 um | AREA_MIRROR um2 | `signoff/mirror.toml` | mirror_noise |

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

Magic writes every finger of a MOS as a device of its own. The kit's model gives such a finger,
with both gate edges unshared, more gate capacitance than a finger of a multi-finger device. At
1 GHz, tt, VGS and VDS of 0.6 V, the pair's 48 fingers read 388 fF as separate devices and 294 fF as
one device with ng = 48, and this was most of the 8% by which the first extracted core ran slow. The drawn
fingers share their diffusions, which the ng form models, so the reducer joins the fingers of each
device. It also removes the floating net that Magic gives each resistor body, by eliminating it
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
configuration, with the rows latchup_tie_distance and wide_metal_spacing. The planted layout fault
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
`make crossings`, and `make closed_loop`, `reference`, `enable`, `no_fs`, `fs_fall`, `kick` and
`ibias`, each at `CORNER=` one corner or a comma-separated list. They use `benches/records.toml`,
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
| `signoff/` | the main configuration, the configurations of the core and the mirror, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the rule script and the netlist reducer; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review table, the recorded runs and crossings, the record of design failures, and the layout pictures |

## Benches

| Bench | Form | What it runs | Rows |
|---|---|---|---|
| startup | deck | EN at 5 ns, FS for 100 ns, a 10 mV kick at the start of growth, 200 ns at code 0 (VTUNE 0.1 V) and at code 7 (VTUNE 1.1 V) | function_typical, function, startup_time, pair_peak_* |
| loopsign | deck | the first 80 ns after enable at code 0 | loop_sign |
| settle | command | the loop equilibrium of code 0 at VTUNE 0.1 V and code 7 at 1.1 V, each with a gate step, .ac of the loop path, .noise of the tail, 150 ns settled runs, 120 ns runs started 10% off, pushing from one forced run at a supply 120 mV away and at the steepest 0.1 V step of code 0, and the mismatch deck with the nominal models and seeds 1 to 12 | amplitude, settled_drift, tail_noise, supply_pushing, loop_phase_margin, loop_crossover, drift_guard, amplitude_sum |
| power | command | the equilibrium of code 7 at VTUNE 1.1 V and a 60 ns settled run, at 1.2 V and 27 C | power |
| tuning | command | the loop's gate of each end case from one forced run and a linear step through the .dc transfer, 30 ns forced runs at every code and both ends of VTUNE and at codes 0 and 7 on 0.1 V steps, and .noise of the varactor gate nodes | tuning_low, tuning_high, tuning_continuous, tuning_sign, kvco_spread, varactor_pn |
| mismatch | deck | detectors, replica, OTA and bias at two fixed sines, one sample a run | amplitude_mismatch |
| rules | command, no corners | `layout/rules.py` on the GDS of the core and the mirror | latchup_tie_distance, wide_metal_spacing |
| core_layout_tb | deck, in `signoff/core.toml` | the core alone at code 0, VTUNE 0.1 V, with a 1.85 mA bench tail, the inductor model and 30 fF of buffer and detector load a side, 36 ns | core_f_top |
| mirror_tb | deck, in `signoff/mirror.toml` | the mirror alone with 0.25 mA into GIN, NG fed through 200 kOhm and 150 pF, CS held at 0.46 V, .noise at 1 MHz | mirror_noise |

Forced runs hold the filter node with a bench source and start from a 100 ps differential
current pulse sized for the expected swing, so nothing stays on the tank. The loop equilibrium
comes from three or four such runs placed by secant steps and the .dc transfer of the loop path,
taken from the top level with the tank held at the CS voltage so that the pair is off. Every slow
node (the hold nodes, VB, the replica tap, the varactor level, VBK and the bank's off nodes) is
read from the forced runs and set at the start of a settled run. Drift is the change over the run
plus the change that the end state still commands, from the hold-node error through the .dc
transfer and the small-signal loop gain. The core and hold-node poles of the loop gain come from
a gate step of 1% of amplitude at the settled point. Kvco is taken at a fixed gate for each code,
which is the Kvco that a PLL sees above the amplitude loop's crossover, and the varactor row
bounds the varactor bias noise by the steepest step times the largest gate-node density, as if
one section carried the whole Kvco. Every whole-circuit transient, and the mismatch deck, takes
trapezoidal steps of at most 10 ps.

## CPU time

The CI check named above used 4382 s of CPU (user plus system, from `/usr/bin/time -v`), 73.0
minutes, and 641 s of wall time on eight cores. Each run is one ngspice thread, and sign-off runs at
most eight at once, so the span of a run folder's file times is taken as its CPU time.

| Bench | CPU time a run, s | Runs | CPU time in all, s |
|---|---|---|---|
| settle | 498 to 523 | 4 | 2038 |
| tuning | 290 to 305 | 4 | 1191 |
| mismatch | 9 to 10 | 48 | 449 |
| startup | 85 to 103 | 4 | 376 |
| power | 54 to 67 | 3 | 185 |
| loopsign | 15 to 19 | 4 | 67 |

The planted fault reruns the loop-sign deck at the four corners, which took 20 s of wall time, and
pytest and the tool installs take a few seconds more.
