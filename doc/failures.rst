Design failures
===============

Each failure met while building the circuit is kept here with its cause and its fix.

Loop pinned at the tail's lowest current
  At tt, code 0, the first equilibrium settled with VCTRL at its lower rail and 0.94 V of
  amplitude. The V-to-I pedestal of 140 uA put a 2.0 mA floor under the tail current, while the
  tank needs about 1.5 mA there. The pedestal was cut to 100 uA.

OTA output short of the V-to-I's 5 mA point
  The five-transistor OTA with its inputs at 0.12 to 0.3 V can drive its output only to 0.55 V
  (ff_hot) to 0.78 V (ss_cold). The V-to-I needed 0.87 V for 5 mA at ss_hot. Its reference was
  lowered from 0.5 to 0.35 V, which moves the whole transfer down.

Loop amplifier offset
  With a 6/0.3 um input pair and a 0.6/0.3 um mirror the first mismatch run gave 39 mV of
  sigma at the hold node, about 14% of amplitude. Both devices were made three times wider at the
  same length, which keeps the gain and the output levels.

OTA mirror in strong inversion
  A 1/3 um mirror load was tried to shrink its share of the offset. Its VGS put the balanced
  output at the pair's ceiling, so the pair left saturation and the gain at ss_hot and ff_hot fell
  under one. The mirror runs at the pair's current density instead (1.8/0.3 um), and the OTA gain
  is 11 to 19 over the corners.

Bias current of the detector and replica
  The bias block first gave 20 uA to the detector and replica, which were sized for 10 uA. The
  hold level and the VB divider trim depend on it. Each now gets one 10 uA unit.

Filter switch leaking into the output gate
  A pre-charge switch placed directly on the filtered gate leaked enough at ff_hot to add 6.5 pA
  of noise and pull the gate 75 mV low. The pre-charge now reaches Cf through the input-branch node
  and a switch that shorts Rf, which sees only the small static drop across Rf when open.

Filter capacitor channel resistance
  A 10 um channel length on the MOS filter capacitor added 5 pA/rtHz at 1 MHz through its channel
  resistance. It is now 2 um long.

Temperature trim of the VB divider
  An rppd section in the VB divider, meant to cancel the detector's temperature term, moved the
  amplitude by 2 to 4% over the resistor corners. The divider is rhigh alone, and the temperature
  term is held by matching the replica's current density to the detector's peak conduction.

Start-up figures lost across a reset
  The start-up deck stored each code's figures as vectors of the first transient's plot. After
  ``reset`` and the second transient those names no longer resolved. The worst-case lines now name
  the first plot (``tran1``) explicitly.

Mismatch servo with the wrong sign, then ringing
  The first mismatch deck closed a bench servo around the OTA in place of the core. Its current
  source drew from the amplitude node instead of feeding it, so the amplitude ran away to 1.5 V in
  most samples. With the sign mended, the servo rang with the OTA's output pole at a period near
  200 ns and had not settled after 400 ns. The deck now drives the detectors with two fixed sines,
  0.78 and 0.82 V, holds the OTA output at its own mirror level through 100 kOhm, and takes the
  amplitude at which the OTA imbalance vanishes.

OTA mirror offset
  After the input pair was widened, the 1.8/0.3 um mirror still gave about 9 mV of offset sigma,
  3.4% of amplitude. The mirror is now 5.4/0.9 um at the same W/L. Its longer channel raised the
  OTA gain to about 20, so the V-to-I degeneration was lengthened to keep the crossover under
  100 kHz.

Loop pinned at the floor at code 0
  With one zero-error current for every band, code 0 needed 1.6 mA at tt while code 7 needed
  3.1 mA. Code 0 settled near the V-to-I floor with a loop gain of 5, and at ss_cold the loop sat on
  its rail with no gain at all. The tail now adds 10 uA per code step at its V-to-I node, in run and
  in fast-start alike, so the zero-error current follows the band and the loop only corrects the
  corner. The loop gain at tt became 16 at code 0 and 7.4 at code 7.

Supply pushing from the bank bias
  The off-state switch nodes of the bank were held at 0.6 VDD by a divider, so their junction
  capacitance followed the supply. Code 0 pushed by 45 to 97 MHz/V. The nodes now sit at an NMOS
  VGS from the bias block (VBK), and code 0 at ss_cold pushes by 6 MHz/V.

Loop-path noise at 1 MHz
  The OTA, the hold node and the bias reached the tail through the V-to-I with only the Rf Cf pole
  to cut them, which gave 45 pA/rtHz at tt, code 7. A 5 pF capacitor at the V-to-I input adds a pole
  near 300 kHz with the OTA's output resistance, and the figure fell to 21 pA/rtHz. At ff_hot it
  was still 29 pA/rtHz, because rhigh in the filter resistor loses 22% at 125 C and the crossover
  rose to 156 kHz. Rf is now rppd, the capacitor is 10 pF, and the V-to-I gain was lowered.

Drift figure of a saturated loop
  Drift was first the gate slope times the closed-loop time constant. A start 10% off the
  equilibrium drives the OTA to its rail, so the slope shows only the slew of Cf and read 2 to 4%.
  Drift now takes the hold-node error at the end of the run, against the hold voltage that keeps the
  filter still on the .dc transfer, through the small-signal loop gain. The same start reads 8.3% at
  tt.

Sign-off run over its 30-minute budget
  The CI check of the commit that moved the divider load into one include took 37.6 minutes, 37.4
  of them in sign-off. Every whole-circuit transient ran gear steps pinned at a 5 ps ceiling, and
  the device evaluations of some 130 MOS at each of those steps took nine tenths of the time. The
  forced runs, settled runs, the start-up deck and the mismatch deck now take trapezoidal steps of
  at most 10 ps at reltol 3e-4. On the same forced runs at ss_cold they need half the time points
  and move the amplitude by at most 0.2%, the frequency by 0.05% and the fitted time constants by
  1.3%. Run again, the ss_cold start-up and settle benches gave amplitudes, frequencies, start-up
  time and pair voltages within 0.1%, supply power within 0.7% and drift figures within 0.07
  points, and the twelve tt mismatch samples moved by at most 30 uV.

Amplitude sum at the end of the sign-off queue
  The amplitude sum first ran as a bench of its own. Sign-off starts benches in the order of their
  rows, so this bench of a project row started last, ran 740 s a corner on four cores while the
  other four stood idle, and the CI check of 5eb4def took 32.4 minutes. The sum now runs in the
  tuning bench, which already holds the loop equilibrium of both end cases and starts among the
  first, so its extra settled runs and mismatch decks overlap the other benches.

Start-up kick timed by the tail
  The first start-up kick of this delivery fired when the tail's first output unit carried 90% of
  the input branch's current. Growth begins once the pair's gain beats the tank loss, well under
  the preset at code 0, so at tt the tank had already grown from solver residue to 30 mV when the
  kick came. The deck now keeps a 1 uA seed at 2.4 GHz on the tank, whose response rises as the
  net loss falls, and fires the 11 fC kick the first time the tank passes 2 mV. At tt the swing
  before the kick is under 2 mV at both codes.

Loop gain sign lost in the rewrite
  When the loop-gain arithmetic moved into a tested function, the minus sign of the return ratio
  was dropped. The new check on the low-frequency phase refused it at once (179 degrees at
  100 Hz, positive feedback), and the sign was restored.

Tuning gates taken at the replica level
  To save the two equilibria of the tuning bench, its gates were once taken where the hold node
  equals the replica output. The loop's static error is not small in gate terms: at tt, code 0 that
  gate gave 0.892 V of amplitude against 0.804 V settled, and the varactor's AM-to-FM, about
  250 MHz per volt of amplitude there, moved the frequency by 22 MHz. The tuning bench solves the
  two end-case equilibria again.

Mismatch deck hold node from its operating point
  The hold node of the mismatch deck starts at its operating point, with no swing, and the peak
  detector then took more than 100 ns to settle. A bench current pulls it to the replica output
  for the first 5 ns and is zero after that. Runs of 60 ns then read 0.79936 V at tt against
  0.79891 V for 150 ns, where 150 ns without the pull read 0.7979 V.

Bank bias copy on the PMOS bias line
  The first fast-start copy of the VBK branch hung ten PMOS units on VBP, which doubled that
  line's gate area, so VBP settled about 50 ns after enable instead of 25 ns and the pre-charge
  began late. The copy now has its own mirror from the 50 uA reference.

Bank pass gates at mid-rail
  At 1.08 V and -40 C an NMOS cannot pass 0.6 V, and a PMOS with its well at VDD has about 0.6 V of
  threshold there, so the off nodes were 177 mV short of VBK at 105 ns. The copy now drives VBK
  directly, an NMOS pass gate carries the pre-charge while the node is low, and a PMOS with its
  well on VBK finishes it.

VBK dip at the end of fast-start
  Opening the copy's diode when FS fell pulled a 27 mV dip out of VBK. A 1 pF capacitor on VBK
  holds it to a few mV.

Tuning range of the core bench against the whole circuit
  The core bench stood 30 fF on each tank node for the buffer and detector. The whole circuit runs
  1.8 to 2% lower in frequency, so the top of band 0 at ss_hot came about 11 MHz over 2.55 GHz. The
  fixed trim was cut from 0.365 to 0.344 pF.

Mirrored-output loop amplifier
  A mirrored-output OTA and a code-scaled V-to-I were tried for wider loop margins, and they gave
  68 to 84 degrees, 27 to 60 kHz and a DC loop gain of at least 5.3 over the corners. The
  amplifier's balance point rises with VDD, from about 0.46 V at ss_cold to 0.77 V at ff_hot, while
  the VCTRL that the tail needs falls, from 0.66 to 0.32 V. The static error then moved the settled
  amplitude from 0.775 V (ss_hot, code 0) to 0.849 V (ff_hot, code 7), its offset widened the
  mismatch spread to plus or minus 40 mV, and the mismatch deck's nominal balance at ff_hot
  read 0.886 V. The tail and amplifier went back to the first cut, whose balance point is its
  mirror's diode level and tracks the V-to-I.

Band step after the narrowing
  With the narrowed range the top of the bank lost less to its switches, and code 7 needed 2.7 mA
  at tt against a zero-error current of 3.0 mA from the first cut's band step of 10 uA an LSB. The
  loop pushed VCTRL to the bottom of the V-to-I, the loop gain fell to 1.45 at tt, and at ff_hot it
  fell under one. The step is now 6 uA an LSB.

Equilibrium from points too close together
  When the first forced run lands near the answer, secant steps can leave all three runs within
  1.5% of amplitude. At ff_hot, code 7 they spanned 11 mV, the fitted detector gain read 0.694
  against about 0.48, and the loop gain and the 10%-off guard (6.8%) were wrong with it. A fourth
  run now widens the points to at least 6% of amplitude.

Hold node of forced runs started above its end value
  The followers charge the hold node quickly, but only the sink discharges it. Started above its
  end value it was still falling 4 mV in 10 ns at the end of a 50 ns forced run, which put the
  ss_hot, code 0 equilibrium off by about 1% and read the 10%-off guard as 7.9%. Forced runs now
  start the hold node 20 mV under its expected value, and it settles within 20 ns.

Tail-noise operating point at IBIAS 60 uA
  The recorded run at IBIAS 60 uA stopped in the settle bench's tail-noise deck. Its operating
  point started from 0 V, the first Newton steps found a singular matrix at VB, and the bench's
  log check stops on that warning although gmin stepping went on to a solution. The operating
  point now starts VB from its settled value, and the warning is gone.

Comparison in a let line of the EN-without-FS deck
  The first EN-without-FS run printed its reached flag as 0.400046, the tank's peak, because
  ngspice reads ``>`` in a ``let`` line as output redirection and wrote the rest of the line to a
  file. The deck now compares with ``gt``. The run's time to half amplitude was not affected, and
  the figures in the record come from the run after the repair.

Tank capacitance of the drawn core
  The first drawn core ran 8% slow in its own bench (2.48 to 2.54 GHz at code 0, VTUNE 0.1 V,
  against 2.69 to 2.76 GHz on the schematic). Metal2 stripes from each source and drain strip to
  tracks beside the pair had put 130 fF between CS and each tank node, and 103 fF between the two
  bottom plates of bit 2. The connections were moved onto Metal2 bands laid over the active areas,
  which left about 48 fF to CS, 43 fF to VSS and 27 fF between TP and TN. Most of the remaining
  loss came from the form of the netlist, not from the wires. Magic writes each finger as a device
  of its own, and the kit's model gives a finger with both gate edges unshared more gate
  capacitance than a finger of a multi-finger device: at 1 GHz, VGS and VDS of 0.6 V, tt, the
  pair's 48 fingers read 388 fF of gate capacitance as separate devices and 294 fF as one device
  with ng = 48 (the fingers_tb block bench). The drawn fingers share their diffusions, which is
  what the ng form models, so the fingers of each device are joined before simulation
  (layout/reduce_netlist.py), keeping every wiring capacitor. On that netlist, with the trim cap
  at 0.298 pF, the whole circuit ran about 3% fast, and the trim cap went back to 0.347 pF, near
  its schematic 0.344 pF.

Mirror inside the tail
  The mirror was first split off as a subcircuit that the tail instantiated. The tail's schematic
  netlist then carried the mirror's schematic as well, so the command benches held two
  definitions of the mirror and ran whichever came first. The mirror is now a block of the top
  level beside the tail, which brings GIN and NG out as ports. The extracted mirror has no names
  for the ten output sources, whose units are interchangeable, so the least tail VDS is read
  against the input unit's source, which matches them.

Extracted benches twice as slow
  With the fingers joined, the whole-circuit benches still took about twice their schematic time
  (610 s of CPU for the tuning bench at one corner, against about 300). Magic gives each of the 73
  resistor bodies of the core a floating net tied to ground through 1e15 ohm, with 334 fF of
  capacitance on them. Those nets are now eliminated from the capacitance matrix, which keeps the
  capacitance that they put between the nets around them. The core bench went from 35 to 16 s
  of CPU with the same frequency to five digits.

CS of the drawn core over its current limit
  The first core carried CS on 1.4 um of Metal2 along the pair and Metal3 to its pin, 1.8 mA/um
  at 2.5 mA, over half the kit's 2 mA/um at 105 C, which is what 125 C allows. Metal3 to Metal5
  were stacked over the band and widened to the pin. The first stack crossed the T1 line on Metal4
  at the tank axis, and LVS found CS joined to T1, so Metal4 leaves a gap there.

Impulse sensitivity at 20 ps steps
  To halve the cost of the phase-noise model's pulse run, its time step was raised from 10 to
  20 ps. The run took more CPU, not less (59 s against 50 s for 147 ns at tt), and the trapezoidal
  steps slowed the oscillation enough that the pulses, timed for 1/16 of a period apart, bunched
  into one part of the cycle, which the Fourier fit refused. The run stays at 10 ps, and the
  varactor gates take 10 pulses each in place of 16 to keep the bench inside its CPU budget.

Pulse run without the tail
  A pulse run with the tail block left out of the top level, the mirror's gate held and its input
  branch tied down through 10 MOhm, was tried for its cost. Its operating point failed in gmin
  and source stepping, and the transient operating point had not finished after several times
  the whole-circuit run's CPU, so the pulse run keeps the whole top level with the filter node
  held.

Phase steps from two short windows
  The first pulse run read each phase step from two windows of about three periods, one before
  the pulse and one after it, each fitting its own half-period. A half-period from so few
  crossings, carried over the 7 ns between the windows, moved the steps by several mrad, and the
  tank's first harmonic changed by 20% with the width of the windows. Each step now takes the
  offsets of whole plateaus between pulses, with one half-period fitted over the plateaus of its
  neighbours (about 50 ns of crossings), and the tank's first harmonic moves by up to 9% as the
  reading delay goes from 4 to 6 ns.

Detector block driven by a pure sine
  The amplitude model first drove the detector block with pure sines. At the same amplitude its
  hold node read 9 mV (code 0) and 19 mV (code 7) over the whole circuit's at tt, which put the
  model 2.9% and 5.8% under the transistors' loop amplitude. Each tank side carries a second
  harmonic of 7 to 13% and a fourth of 6 to 7%, common to both sides, which lower the crests that
  the followers detect. The block is now driven by the fundamental and harmonics 2 to 4 in the
  ratios and phases of the whole circuit's own forced run at the loop gate. Taken from the quick
  run at its first gate, 10% off in amplitude at ff_hot, the harmonics had the opposite effect on
  the crest and the model read 4.1% high there, so the shape comes from the run at the loop gate.

Detector block started off its settled level
  With harmonics in the drive each side starts away from its mean at time zero, and the coupling
  capacitors charged to that level took the 16 ns of the gate bias to clear, which left the hold
  node 11 mV low at the end of a 25 ns run. The gates now start that far above VB. A first try set
  only the gates and let VB float in the operating point, where the pull of the gate resistors
  lifted it by about 40 mV, and its divider holds it there for about 1 us. VB is now held at its
  own level for the operating point as well.

Hold node of a short run at ss_cold
  At ss_cold the quick run's hold node starts above its settled value and was still falling at
  40 ns, so the detector block runs, started from it, had more than 10 mV left to fall and the
  fit refused them. The whole-circuit run at the loop gate now starts its hold node 20 mV under
  the quick run's, and the block runs 10 mV under that run's fitted value, from where both settle
  within their runs.

Phase gap of samples past a turn
  The Fourier fit's check for an even spread of phases took the lowest phase before reducing the
  phases to one turn. The tail's samples, repeated half a period on, then showed a gap of 180
  degrees that was not there, and the model stopped at tt. The phases are now reduced first.

Pair netlisted lighter than drawn
  The reducer joined all 48 fingers of each pair device into one device of ng = 48. The kit's
  MOS model divides the outer-fringe capacitance by ng, so the netlist's grouping alone moves the
  gate capacitance, and the pair drawn as 12 cells of 4 fingers a side carries 316 fF a device
  against the 294 fF of one ng = 48 device. The earlier note (Tank capacitance of the drawn core)
  gave shared diffusion as the cause, which it is not. On the netlist written cell by cell the
  top of band 0 fell from 2.578 to 2.540 GHz at ss_hot, under 2.55 GHz. The reducer now writes
  one device for each drawn cell, from Magic's hierarchical netlist, and the fixed trim cap went
  from 0.347 to 0.317 pF.

Forced runs read before their hold node settled
  The forced runs started the hold node 20 mV under its expected value, on the belief that it
  settles within 20 ns from below. At ss_cold, code 7, it settled with a time constant of about
  17 ns from 20 mV under and 11 ns from 4 mV over, and the runs' 10 ns means still moved 1 to
  6 mV at 40 to 50 ns, which put the detector slope fitted through them well off the settled one
  and read the 10%-off guard as 13%. The tank kick of 0.8 V also charged the hold node several mV
  above its start at code 0, where the swing is lower. Forced runs now start the hold node 2 mV
  over its expected value, kick the tank to the expected swing, and are run again from where the
  hold node heads (Aitken's extrapolation of three 10 ns means) until it moves under 0.5 mV in
  the last 10 ns, or fail. An equilibrium's first run is a 30 ns probe that only aims the next.

KLU solver on a cold operating point
  The KLU solver ran a 30 ns forced run a quarter faster with its figures the same to seven
  digits, but on the first run of an equilibrium, whose slow nodes start from guesses, its first
  Newton attempt reported a singular matrix on a PSP noise node before gmin stepping found the
  operating point. The benches refused any log with a singular matrix, so the whole-circuit
  transients add rshunt = 1e12 (1 Tohm from every node to ground), with which the same operating
  point converges without the warning and the forced run's figures are unchanged. On the
  schematic netlists at ss_hot, code 0, at 1.2 V, the same warning came back on the bias block's
  follower and stopped the settle bench, although gmin stepping found the operating point and the
  run went on. The benches now pass a singular matrix that gmin stepping recovers in an operating
  point, and still refuse any other.

Start-up kick of a fixed charge
  The 11 fC kick left the tank at 17.8 to 21.1 mV at tt and 8.5 to 21 mV over the corners, since
  the swing that a fixed charge gives depends on the code's tank capacitance and on the phase of
  the seed's response when it fires. A gentle pump could not fix that either: between 2 and 10 mV
  the tank grows 18 to 37% a half period by itself. The deck now pumps the tank with a 2 mS
  negative conductance from the 2 mV crossing until an amplitude estimate that holds at any phase
  and frequency (v^2 - v' times the integral of v) reaches 10 mV, and prints the amplitude at the
  pump's stop, referred back from the two peaks after it. It reads 9.7 to 10.3 mV at every corner
  and code.

Drift guard through the local detector gain
  With settled forced runs the detector gain fitted at code 7 fell to its local value at the
  equilibrium (0.32 V/V at ss_cold), and the run started 10% off read 12.19%, over the 12% of
  drift_guard. Beyond the fitted points the detector's gain rises (to a secant of 0.42 V/V from
  the equilibrium to the run's end), so the change still commanded was taken too large. The guard
  now takes the secant for the hold-node error, with the loop gain scaled by it, and starts the
  hold node where the slopes put it for the moved gate. It reads 8.8 to 9.1% for an offset of
  9.2% of the run's start.

Quick point's long linear step
  The quick point first took its settled run at the gate where the hold node would equal the
  replica, 6 to 8% of amplitude from the loop's, and stepped from there. That run started 20 to
  35 mV over its end and took 80 to 100 ns, and at ss_cold, code 0, the step read the loop
  amplitude 2.9% over the equilibrium's, which the model's amplitude check then shared. A 30 ns
  probe now aims the settled run, which at ss_cold lands 2% from the model's amplitude at code 0
  and 7% at code 7, where the detector gain of 0.45 overstates the settled one, and the step from
  it reads within 0.6% of the settle bench's equilibrium at both codes (model bench at ss_cold on
  the tree of commit 1825786).

Equilibrium runs that land together
  The equilibrium put its second and third settled runs 3% of amplitude either side of where its
  first run pointed. Where the first run had landed 3% off, one of them fell on it: at ff_hot,
  code 0, IBIAS 60 uA two runs lay 0.1% apart, the quadratic fits through the three bent, the
  slow nodes taken from them put VB 22 mV off in the settled run, and that run drifted 5.1%. A
  first repair (commit 9e93dd8) moved such a run to the aim and took the slow nodes on a straight
  line, and the same case drifted 0.41%. The equilibrium now takes its second run where the first
  points, or 3% beyond the first where that is nearer, fits straight lines through two runs, and
  adds a third only where the solution falls outside them.

