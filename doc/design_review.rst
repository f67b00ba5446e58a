Design review
=============

The plan was reviewed before design work, by hand calculation and with no simulation. A second
review of the plan and the specification, also made by reading alone, followed the first cut. Each finding is kept here
with the case that failed, its severity, what was done, and the row, bench or run that covers it.
Rows are named as in the sign-off configuration. Where a finding is still open it is also listed in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Fixed tank parts left no room for the varactor minimum, so the top of band 0 fell under
       2.55 GHz at the slow corners.
     - serious
     - Fixed part budgeted at 1.55 pF a side. The core's own small-signal budget is 1.395 pF fixed
       and 0.207 pF of varactor minimum a side at code 0, VTUNE 0.1 V.
     - ``tuning_high`` at every corner
   * - R2
     - Fast-start could not charge the filter capacitor, and the running loop drained it.
     - serious
     - The OTA is out of the loop while FS is high. The input branch is held at a preset from IB,
       and a copy of ten input branches pre-charges Cf with Rf shorted.
     - ``startup_time`` at every corner, and the run with FS moved by 20 ns (Recorded runs and crossings)
   * - R3
     - A 10 mV imbalance set at time zero decays before the tail conducts.
     - serious
     - The start-up bench applies an 11 fC charge kick to each tank node 10 ns after EN. It now
       pumps the tank to a 10 mV amplitude instead (Design failures, "Start-up kick of a fixed charge").
     - ``startup_time``, ``function``, and the runs with the kick's target at 5 and 20 mV (Recorded runs and crossings)
   * - R4
     - A 300 ns settled run cannot see an equilibrium error, and the equilibrium ignored loop gain.
     - serious
     - The equilibrium uses forced core runs and the .dc transfer of the OTA, V-to-I and input
       branch. Every slow node starts at its equilibrium value, and drift adds the gate slope times
       the closed-loop time constant.
     - ``settled_drift``, ``drift_guard``, and the drift tests of the measurement code
   * - R5
     - The tail had no headroom at ss_cold, code 7.
     - serious
     - Output device near gm/Id of 18, drop 0.23 V at 5.5 mA, pair VGS at I/2 of 0.617 V at
       ss_cold.
     - the settle bench prints the output device's least VDS; ``tail_noise`` at ss_cold
   * - R6
     - A DC replica does not copy a peak detector.
     - serious
     - The replica runs four detector units at the current density whose VGS tracks the detector's
       peak conduction, and the coupling ratio is in the VB divider.
     - ``amplitude``, ``amplitude_mismatch``
   * - R7
     - The OTA input ceiling lay under the hold node at ss_cold.
     - serious
     - Hold window 0.147 to 0.282 V at 0.80 V amplitude over the corners, PMOS pair with its well
       on its sources.
     - the loop bench prints the OTA gain; ``amplitude`` at ss_cold
   * - R8
     - Varactor gate bias resistors frequency-modulate the tank.
     - serious
     - Gate bias resistors of 5.3 kOhm to ground.
     - ``phase_noise``, which waits for the model
   * - R9
     - A rising tuning characteristic needs a supply-referenced bias.
     - serious
     - Frequency falls with VTUNE, gates referenced to ground.
     - ``tuning_sign``, ``supply_pushing``
   * - R10
     - A clamp at 1.5 times nominal could not cover the need nor bound the overshoot.
     - serious
     - Tail built for 5.5 mA, clamp near 1.2 times the worst need, settle runs at code 0 and code 7.
     - ``amplitude``, ``pair_peak_vgs``, ``pair_peak_vds``, ``pair_peak_vgd``
   * - R11
     - Loop settling was set by the slewing of Cf, not the crossover.
     - serious
     - RfCf near 30 us (Rf 200 kOhm of rppd, whose small temperature coefficient keeps the pole
       at 125 C, and Cf 150 pF of MOS capacitance).
     - ``loop_settling``, which waits for the model, and the 25 us closed-loop runs (Recorded runs and crossings)
   * - R12
     - The CI time budget undercounted the tuning bench and left out faults and extraction.
     - serious
     - One equilibrium at each end code, forced runs of 40 ns for the other points.
     - the bench time table in the README, from the CI log
   * - R13
     - Drain voltages reach 1.72 V above the substrate at ff_hot.
     - minor
     - No header device, since it would cost the tail its headroom.
     - the start-up bench prints the pair's peak voltages; the datasheet is not written yet
   * - R14
     - Three poles at three times the crossover cost 55 degrees.
     - minor
     - The core envelope and hold-node poles are measured from the forced core runs and enter the
       loop gain with the 150 kHz pole at the V-to-I input. The margin is 50 to 59 degrees over
       the corners, least at ff_hot.
     - ``loop_phase_margin``
   * - R15
     - The plant spans 2.8 to 1 over corners and codes, so a narrow crossover window cannot hold.
     - minor
     - Window of 25 to 95 kHz taken as the design target. The zero-error current now follows the
       code, which narrowed the spread of loop gain between code 0 and code 7.
     - ``loop_crossover``
   * - R16
     - Filter resistor noise was underestimated at small Cf.
     - minor
     - Cf near 150 pF, and a second pole at the V-to-I input near 150 kHz.
     - ``tail_noise``
   * - R17
     - Loop-path noise reaches the tail.
     - minor
     - The tailnoise bench includes the OTA, replica, divider, bias and VAREF source.
     - ``tail_noise``
   * - R18
     - A 100 kOhm divider loads VAREF by 9%.
     - minor
     - Divider of 3.96 MOhm, loading 0.17 to 0.42%.
     - ``amplitude``
   * - R19
     - A 60 mV supply step resolves too little frequency.
     - minor
     - 120 mV step.
     - ``supply_pushing``
   * - R20
     - Without a reset of the hold nodes a quick re-enable starts with the tail low.
     - minor
     - EN low empties VDET and VREP.
     - the runs of EN off for 50 ns and of VAREF at 0 and 1.0 V (Recorded runs and crossings)
   * - R21
     - The crossing corners had been replaced.
     - minor
     - Crossings are ss at -40 C and 1.32 V, ff at 125 C and 1.08 V, and the passive corners
       swapped.
     - each block's shortest bench at each crossing (Recorded runs and crossings)
   * - R22
     - No configuration judged the drawn blocks.
     - minor
     - The core and the tail's mirror are drawn, each with a configuration of kind analog (DRC,
       LVS and one row of its own), and the main configuration simulates both extracted.
     - ``core_f_top`` and ``mirror_noise`` in ``signoff/core.toml`` and ``signoff/mirror.toml``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One zero-error current serves a plant that spans 2.8 to 1, so the static amplitude error
       cannot stay within 3% at both ends of the band.
     - serious
     - Fixed. The code drives the tail, which adds 10 uA at its V-to-I node for each step of the
       code, in run and in fast-start alike, so the zero-error current follows the band and the
       preset of fast-start does too. The loop only corrects the corner.
     - ``amplitude``, ``loop_crossover``
   * - 2
     - The settle and mismatch rows each take the whole 10%, so their sum is never judged.
     - serious
     - Fixed. The settle bench settles code 0 (VTUNE 0.1 V) and code 7 (VTUNE 1.1 V) from the loop
       equilibrium, runs the mismatch deck with the nominal models and with twelve fixed seeds of
       the kit's mismatch models, adds each seed's shift of the balance amplitude to both settled
       amplitudes, and reports the bound of mean plus or minus 3 sigma farthest from 0.80 V. The
       shift is added in full, without the loop's T/(1 + T). In the CI check of d6b412e, when the
       sum ran in the tuning bench, its balance amplitudes for all twelve seeds at all four corners equal those of the
       ``amplitude_mismatch`` samples of the same seeds.
     - ``amplitude_sum``, beside ``amplitude`` and ``amplitude_mismatch``
   * - 3
     - Start-up at code 4 alone hides code 7, and no row gates the pair voltages.
     - serious
     - Fixed. The start-up bench runs code 0 and code 7 and reports the later t_half and the lower
       output, the preset follows the code, and the pair's peak voltages are rows.
     - ``startup_time``, ``pair_peak_vgs``, ``pair_peak_vds``, ``pair_peak_vgd``
   * - 4
     - A start 8% off the equilibrium can read under 2% of drift.
     - serious
     - Fixed. Drift now takes the hold-node error at the end of the run through the .dc transfer and
       the small-signal loop gain, so it holds where the loop saturates. The settle bench also
       starts code 0 with the gate moved for 10% of amplitude, and that run must read 8 to 12%.
     - ``drift_guard``
   * - 5
     - Pushing, loop and tail noise benches had no stated code or VTUNE.
     - serious
     - Fixed for the transistor benches, which run code 0 at VTUNE 0.1 V and code 7 at VTUNE
       1.1 V and report the worst. The phase noise model, not built yet, must add the steepest
       Kvco point of the top band.
     - ``supply_pushing``, ``loop_crossover``, ``loop_phase_margin``, ``tail_noise``

Review of the first cut
-----------------------

The first cut, every block on transistors with every transistor row met on the schematic, was
reviewed from its netlists, benches and the waveforms of a CI run, with small single-corner decks
run on copies. The plan was revised to match. Each finding is kept here with what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R23
     - The command benches' 100 fF kick capacitors stayed on the tank in every forced and settled
       run, which lowered every frequency by 2 to 2.6%.
     - serious
     - Fixed. Forced and settled runs start from a 100 ps differential current pulse sized for
       the expected swing, and the start-up deck kicks with a current pulse too. A current source
       leaves no load once it is off. Every frequency, Kvco and equilibrium was measured again.
     - ``tuning_low``, ``tuning_high``, ``tuning_continuous``, the settle bench
   * - R24
     - Start-up grew from solver residue, since the imbalance set at 15 ns had decayed before the
       tail reached its preset.
     - serious
     - Fixed. Growth begins below the preset, so a kick timed by the tail current still came after
       the tank had grown from residue to 30 mV at tt, code 0. The deck now keeps a 1 uA seed at
       2.4 GHz on the tank, fires the 11 fC kick when the tank first passes 2 mV, and prints the
       kick time, the tank swing before it and the swing in the period after it. The kick has
       since become a pump to a 10 mV amplitude (Design failures, "Start-up kick of a fixed charge").
     - ``startup_time``, and the kick's target at 5 and 20 mV (Recorded runs and crossings)
   * - R25
     - The start-up deck ran at VTUNE 0.6 V.
     - serious
     - Fixed. Code 0 runs at VTUNE 0.1 V and code 7 at 1.1 V.
     - ``startup_time``, ``function``, the pair peak rows
   * - R26
     - VBK was one NMOS VGS (0.343 V at ff_hot), the off switch nodes swung below ground and
       settled with about 0.4 us, so the tank was still climbing at the end of a forced run.
     - serious
     - Fixed. VBK is a diode VGS plus an rppd drop at 10 uA, near 0.6 V and free of VDD. Off bits
       reach it through a pass gate and on bits are grounded and draw nothing from it. A ten-unit
       copy of the VBK branch pre-charges the off nodes with 100 uA while FS is high. The start-up
       deck prints the envelope's change over its last 40 ns, which shows where the peaks are read.
     - the pair peak rows, ``function``, and the 25 us closed-loop runs (Recorded runs and crossings)
   * - R27
     - With every varactor gate at 0 V, Kvco ran from 4 to 536 MHz/V and the varactor bias noise
       alone gave -111.5 to -114.5 dBc/Hz at the steepest point.
     - serious
     - Fixed. Each side's varactor is split into sections whose gates sit at staggered levels, an
       rhigh ratio of VAREF, and the coarse range is narrowed. Two project rows bound the result.
     - ``kvco_spread``, ``varactor_pn``; ``phase_noise`` waits for the model
   * - R28
     - A reversed amplitude loop passed every row, and the margin arithmetic read 259 degrees.
     - serious
     - Fixed. ``loop_sign`` reads the travel of VCTRL against the amplitude error after enable.
       The loop gain refuses a return ratio whose phase at low frequency is that of positive
       feedback. The loop-path decks are built from the top level, with the tank held so that the
       pair is off. The swapped OTA inputs are a planted fault.
     - ``loop_sign`` and its fault
   * - R29
     - Code that makes row figures had no tests.
     - serious
     - Fixed. Each such function is pure and has a known-answer test in both orders or signs, and
       a missing or garbled input fails. The drift test holds 10.0 plus or minus 0.3%.
     - the measurement tests
   * - R30
     - CI would not fit a 2-core machine once the layout, model and faults land.
     - serious
     - One settle bench solves each end case once and gives amplitude, drift, tail noise,
       pushing, loop margin and crossover. A light power bench gives power. Runs were shortened
       where the figures hold, each shortening checked once against the long run (see Design
       failures).
     - the README's CPU table
   * - R31
     - The V-to-I pole left 5.3 degrees at ff_hot, and the core and hold poles came from start-up
       fits.
     - minor
     - The core and hold-node time constants now come from a gate step of 1% of amplitude at the
       settled point. A wider-margin tail and amplifier were tried and withdrawn, because they
       moved the settled amplitude over the corners (see Design failures). In the CI check of
       21903fb the margin is 48.5 to 57.8 degrees and the crossover at most 91.9 kHz, short of the
       55 degrees and 90 kHz aimed at, at code 0. With the core and the mirror extracted (CI check
       of 1e42202) the margin is 47.2 to 57.0 degrees and the crossover at most 95.8 kHz.
     - ``loop_phase_margin``, ``loop_crossover``, and the IBIAS runs (Recorded runs and crossings), whose margin at
       40 uA (44.67 degrees at code 0 on the schematic, 43.91 extracted) is listed in ``signoff/pending``
   * - R32
     - The loop gain fell to 2.5 at ff_hot, code 7, and the clamp never engaged.
     - minor
     - With the narrowed range code 7 needs less current, and the first cut's band step of 10 uA
       an LSB pushed VCTRL to the bottom of the V-to-I (loop gain 1.45 at tt, under one at ff_hot).
       The step is now 6 uA an LSB, and in the CI check of 21903fb the DC loop gain is 4.96 to 19.2
       over the corners and codes, least at ss_hot, code 7. The clamp still does not engage, and its
       comment says so.
     - the settle bench at ff_hot, and the IBIAS runs (Recorded runs and crossings), whose least
       loop gain is 8.17 at 60 uA
   * - R33
     - VB and the replica tap started off their settled values, the 10%-off guard ran at code 0
       alone, and the amplitude sum sat 12 mV under its top limit.
     - minor
     - Every slow node is read from the forced runs and set at the start of a settled run. The
       guard also runs at the end case of least loop gain. The settled amplitudes were centred,
       but with the mismatch spread the sum keeps 19.6 mV from its top limit (ss_cold) and
       23.7 mV from its bottom one (ff_hot) in the CI check of 21903fb, short of 25 mV.
     - ``settled_drift``, ``drift_guard``, ``amplitude_sum``
   * - R34
     - Texts that the runs contradicted.
     - minor
     - Corrected with the review's figures: the resistor term in the README, and the tail's
       comments on the V-to-I pole, the clamp, the switch across Rf and the output devices' 1/f
       noise. EN without FS is stated in the ports table of the README, with the time to half
       amplitude from the recorded run (5 to 15 us).
     - the datasheet, a later delivery, and the run of EN without FS (Recorded runs and crossings)
   * - R35
     - Pushing at the steepest Kvco point was unmeasured, and wire loads were missing on the
       varactor gates and bank nodes.
     - minor
     - Pushing is taken at the steepest 0.1 V step of code 0 as well as at the ends, from one forced
       run and the loop's own slopes, so no bracket is needed. Wire loads are on every varactor
       gate and bank node. The buffer's gate bias no longer passes DC through rhigh.
     - ``supply_pushing``
   * - R36
     - A -122 dBc/Hz varactor budget costs too much tank Q.
     - serious
     - The budget is -119 dBc/Hz with the coarse range narrowed.
     - ``varactor_pn``
   * - R37
     - Stagger levels must follow neither VDD nor the sheet resistance.
     - serious
     - The levels are an rhigh ratio of VAREF, each decoupled.
     - ``supply_pushing``, ``kvco_spread``
   * - R38
     - Pushing was read only where Kvco is least.
     - serious
     - Pushing is also read at the steepest step of code 0.
     - ``supply_pushing``
   * - R39
     - The CPU budget needed the tuning bench cut.
     - serious
     - Forced runs of 30 ns for frequency, fewer saved nodes, one equilibrium per end case in the
       settle and power benches, the tuning bench's gates from one forced run each, mismatch runs
       of 60 ns, and the planted fault on an 80 ns deck.
     - the README's CPU table
   * - R40
     - The bank pre-charge must be strong and never reach an on bit.
     - serious
     - At least 100 uA through the pass gates, which only off bits open.
     - ``startup_time`` at code 7 and ss_cold
   * - R41
     - The power bench must run code 7 at VTUNE 1.1 V, the tap and off nodes must join the
       initial conditions, and the mirror's input unit needs its own VSS return.
     - minor
     - Power runs code 7 at VTUNE 1.1 V. In the drawn mirror the input unit's resistor reaches
       the VSS pin on a Metal3 wire of its own, and the output units' return meets it only there.
     - ``power``; ``layout/mirror.tcl`` and ``mirror_noise``

Review of the drawn core
------------------------

The drawn and extracted VCO was reviewed at commit 01c21c6 from its netlists, layout scripts,
reducer, benches and CI run folders, with single-corner decks run on copies (R42 to R46). R47
came from a transient check of the phase noise with white noise on the gate resistors and the tap.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R42
     - The reducer joined the 48 fingers of each pair device into one device of ng = 48. The
       kit divides the outer-fringe capacitance by ng, so each device line carries one finger's
       outer fringe, and the pair drawn as 12 cells of 4 fingers carries 316 fF a device against
       294 fF. With the pair as drawn, the top of band 0 fell to 2.542 GHz at ss_hot, under 2.55.
     - serious
     - The reducer writes one device for each drawn generator cell with its own finger count,
       from Magic's hierarchical netlist of the drawn cell, and identical cells as one line with
       the kit's multiplier. The schematic writes the pair and the bank switches the same way.
       The fixed trim cap went from 0.347 to 0.317 pF. The README's Layout section gives the cause.
       In the CI check of 31f97e4 the top keeps 35 MHz at ss_hot and the bottom 34 MHz at ff_hot.
     - ``tuning_high`` and ``tuning_low`` at every corner; the tuning bench at the five
       crossings (Recorded runs and crossings); the reducer's tests; ``fingers_tb``
   * - R43
     - The tail's noise near 2f0, 22 to 26 pA/rtHz, was in no bench and no budget.
     - serious
     - The settle bench runs the tail's .noise from 0.1 MHz to 3.2 f0 and prints the density
       near 2f0 beside the 1 MHz figure (``settle.tail_noise_2f0_pa``, 21.0 to 26.1 pA/rtHz in
       the CI check of 31f97e4). The model already took
       the tail's density at the offset and at f0, 2f0 and 3f0, weighted by the sensitivity to
       charge put into CS (``characterise`` in ``blandtail/model/phase_noise.py``); its term is
       printed on its own as ``pn_tail_dbc``.
     - the phase-noise table below; ``phase_noise``
   * - R44
     - The settle command took about 600 CPU seconds a corner, and under load it reached
       signoff's 30-minute time-out at every corner.
     - serious
     - The settle bench keeps the specification's rows, and the 10%-off guard and pushing at the
       steepest VTUNE (``offstart``) and the amplitude sum (``ampsum``) are benches of their own.
       The tuning bench reads codes 0 and 7 from VTUNE staircases and the other codes from 7 ns
       runs, the power bench takes its gate from a quick point, and the whole-circuit transients
       use the KLU solver. In the CI check of 31f97e4 no bench took more than 260 s a corner, and
       CI used 98.1 CPU minutes.
     - the README's CPU table
   * - R45
     - Forced runs read the hold node while it still moved 1 to 6 mV in 10 ns, which put the
       fitted detector gain and the equilibrium off and left drift_guard open at code 7.
     - minor
     - A forced run starts its hold node 1 mV over its expected value and its tank on its own
       capacitance, runs on in the deck until the hold node holds, and is read only where it
       moved less than 0.5 mV in its last 10 ns, or fails. An equilibrium comes from a probe and
       two or three settled runs at least 3% of amplitude apart. Beyond those points the guard takes the
       detector's secant from the equilibrium to the run's end. drift_guard reads 8.8 to 10.7%
       and is met at every corner and both codes; the amplitude sum keeps 7.7 and 14.0 mV from
       its limits, short of 15 mV (the README says which term would have to shrink).
     - ``drift_guard``, ``amplitude_sum``; the forced-run tests
   * - R46
     - IBIAS 20% high was recorded only at tt, and at ff_hot, code 0, 60 uA the crossover was
       98.7 kHz.
     - minor
     - The V-to-I resistor went from 4.8 to 5.2 um, which lowers the loop path's DC
       transconductance by 4.3% at tt, code 0 (.ac at the same operating point). With the settled
       detector gain of R45 the DC loop gain at tt, code 0 went from 20.29 (CI check of 1e42202)
       to 16.78 (CI check of 31f97e4). A longer
       resistor would slow the loop's settling further at ff_hot, where the model gives 16.5 us
       against 20. The settle bench was recorded at 40 and 60 uA at tt, ss_cold, ss_hot and
       ff_hot, where at commit 31f97e4 it meets every row, with 48.4 degrees or more of margin at
       40 uA and a crossover under 81 kHz at 60 uA.
     - the IBIAS records (Recorded runs and crossings); ``loop_crossover``, ``loop_phase_margin``
   * - R47
     - ``varactor_pn`` took Kvco squared times the gate-node density at 1 MHz and called it a
       bound, but the varactors' C-V mixes gate noise near f0 and 2f0 down to the offset.
     - serious
     - The row's text says that it covers the gate and tap noise near the offset only. The model
       already took the varactor terms from charge put into each gate node and into the tap, with
       the gate resistors' .noise at the offset and at f0, 2f0 and 3f0
       (``blandtail/model/phase_noise.py``), printed as ``pn_varactor_dbc`` and ``pn_tap_dbc``.
     - the phase-noise table below; ``phase_noise``

Phase-noise estimate
--------------------

Before the model was built, the phase noise at 1 MHz was estimated by hand from three terms. The
model now gives it term by term at every corner, from .noise densities weighted by impulse
sensitivities taken from charge pulses (Model, in the README), at code 0 where VTUNE tunes it
fastest. Both are estimates built from .noise. The model's figures are from the CI check of commit
31f97e4, and the hand figures from the first-cut review (R27) and the CI check of 21903fb.

.. list-table::
   :header-rows: 1
   :widths: 18 30 12 10 10 10 10

   * - Term, dBc/Hz
     - Source: density and sensitivity
     - Hand estimate
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Tank loss
     - .noise of the current into TP held at VDD with the pair off, at f0, 2f0 and 3f0, through
       the sensitivity at TP (12 pulses over a period)
     - -117.6 with the pair and tail (Rael-Abidi, R of 640 Ohm, F about 4.5)
     - -121.1
     - -122.3
     - -119.6
     - -119.8
   * - Pair
     - .noise of the pair's half at 32 phases of its swing, at the offset and at f0 to 3f0,
       through the sensitivity at CS less that at TP
     -
     - -120.6
     - -117.3
     - -117.7
     - -121.2
   * - Tail
     - .noise of the tail's output current at CS at the offset and near f0, 2f0 and 3f0
       (settle bench: 16.5 to 21.5 pA/rtHz at 1 MHz, 21.0 to 26.1 near 2f0), through the
       sensitivity at CS (8 pulses over half a period)
     - -120 (the tail's AM-to-FM)
     - -125.6
     - -123.9
     - -127.3
     - -127.1
   * - Varactor gate resistors
     - .noise of each gate's bias resistors at the offset and at f0 to 3f0, through the
       sensitivity at each varactor gate node (8 pulses over a period each)
     - -121.3 (``varactor_pn`` bound, ss_cold)
     - -126.5
     - -128.3
     - -127.3
     - -125.8
   * - Varactor tap
     - .noise of the tap voltage at the offset, through the frequency change per volt of a
       150 fC pulse into the tap
     -
     - -163.7
     - -170.2
     - -154.1
     - -169.0
   * - Sum
     -
     - -114.6
     - -116.7
     - -115.2
     - -115.0
     - -116.4

The pair is the largest term at every corner but ff_hot, where the tank's loss is 1.4 dB over it.
The tail's term, with its density near 2f0 in it, stays 8.7 to 12.3 dB under the sum. It is also the
least steady term of the model: at ss_cold it read -120.2 dBc/Hz in the CI check of 288e434 and
-126.8 and -122.8 dBc/Hz in two runs of the model bench (``signoff sim``, on the working tree
between commits d453c98 and 91de628) before and after the pulse plan was shortened (phase read
6 ns and then 5 ns after each pulse), since the phase steps that the pulses into CS give are
small. The gate resistors, with their noise at f0 and 2f0 taken through the
sensitivity of the gate nodes, lie 3.2 to 6.4 dB under the ``varactor_pn`` figure at tt,
ss_cold and ss_hot, and 0.3 dB under it at ff_hot (-125.8 against -125.5 dBc/Hz), where that
figure takes the steepest Kvco step on one section and the gate node's density at 1 MHz alone.
