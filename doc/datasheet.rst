BLANDTAIL 2.4 GHz LC VCO
========================

BLANDTAIL is a differential LC voltage-controlled oscillator for the clock PLL of a processor,
delivered as hard IP on the 1.2 V devices of IHP SG13G2. It tunes from below 2.25 GHz to above
2.55 GHz in eight overlapping bands, holds its tank at 0.80 V differential peak over supply,
temperature and process with an amplitude loop, and drives a CML divide-by-2 through a buffer.

Design
------

An NMOS cross-coupled pair drives a centre-tapped 4 nH coil, which stays outside the drawn core
and is modelled as a lumped coil with a Q of 10 at 2.4 GHz. A 3-bit binary bank of cap_cmim sets
the band, and AC-coupled sg13_lv_pmos varactors tune within it. Each side's varactor is split into
a section whose gate sits at 0 V and one whose gate sits at 0.5 V, a ratio of VAREF, so that their
C-V transitions spread over the tuning range and Kvco stays within a ratio of 3.

The tail current comes from a source-degenerated NMOS mirror run at a raised gate voltage. Its
output noise is the device noise divided by (1 + gm R)^2 plus the resistor's 4kT/R times
(gm R / (1 + gm R))^2. A 200 kOhm, 150 pF gate filter removes the noise of the mirror's input side,
and fast-start bypasses it. Source-follower peak detectors are compared with a matched replica
driven by the amplitude reference, and a five-transistor OTA closes the amplitude loop onto the
mirror's input branch with its crossover under 100 kHz. A resistively loaded differential pair
buffers the tank into the divider.

.. code-block:: text

                    VDD
                     |
                [inductor]  2 x 2 nH, Q = 10 at 2.4 GHz, off the core
                 TP     TN
      VTUNE --> [core: pair, varactors, bank] <-- B0 B1 B2, VBK, VAREF
                     | CS
                [mirror: input unit, ten degenerated output units]
                     | GIN, NG
      FS, EN -> [tail: V-to-I, gate filter, pre-charge] <-- VCTRL, B0 B1 B2
                                                                      |
      TP,TN --> [detector] -- VDET --> [ota] -- VCTRL ----------------+
      VAREF --> [replica]  -- VREP --> [ota]
      IBIAS --> [bias] --> bias currents, VBK <-- FS
      TP,TN --> [buffer] --> OUTP, OUTN --> divider

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, ground
   * - EN
     - input
     - Enable, CMOS level, active high. Low turns every current off and empties the detector and
       replica hold nodes, so a new enable starts from zero amplitude.
   * - FS
     - input
     - Fast-start, active high. It must be high for 100 ns from the rise of EN, every time EN
       rises. While it is high the tail runs at a preset current, the gate filter capacitor and
       the bank's off nodes are pre-charged, and the amplitude loop is open. Without the pulse the
       filter capacitor charges through its 200 kOhm resistor and half amplitude comes 5 to 15 us
       after EN in place of 31 to 76 ns.
   * - B0, B1, B2
     - input
     - Coarse code, B2 the MSB. Frequency falls as the code rises.
   * - VTUNE
     - input
     - Fine tuning, 0.1 to 1.1 V. Frequency falls as VTUNE rises, in every band.
   * - IBIAS
     - input
     - 50 uA sunk by the IP.
   * - VAREF
     - input
     - 0.80 V amplitude reference. It sets the tank amplitude and the upper varactor level.
   * - OUTP, OUTN
     - output
     - Buffered differential clock into the divider.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 125 C
   * - IBIAS
     - 50 uA from a source with 1 MOhm and 0.2 pF
   * - VAREF
     - 0.80 V through 10 kOhm
   * - VTUNE
     - 0.1 to 1.1 V through 1 kOhm
   * - Load
     - the input pair of a CML divide-by-2 latch with 20 fF of wire on each output

The pair's drains swing to about VDD + 0.4 V, 1.7 V above the substrate at 1.32 V, which is a
reverse bias of their junctions. Across any two terminals of a pair device the peak stays under
1.1 V at every corner through the 200 ns of the start-up run.

Performance
-----------

Every figure is from the CI check of commit 31f97e4 on 2026-12-26, the worst over the corners tt
(1.20 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs), ss_hot (1.08 V, 125 C, passives wcs) and
ff_hot (1.32 V, 125 C, passives bcs), and over code 0 at VTUNE 0.1 V and code 7 at 1.1 V where the
bench runs both. Extracted figures hold the core and the mirror extracted from their layout with
every other block as schematic, schematic figures hold no drawn block, and model figures come from
the model, whose block runs hold the extracted core and mirror.

.. list-table::
   :header-rows: 1
   :widths: 40 14 18 12 16

   * - Quantity
     - Limit
     - Figure
     - Corner
     - Source
   * - Lowest frequency, any code and VTUNE
     - 2.25 GHz max
     - 2.216 GHz
     - ff_hot
     - extracted
   * - Highest frequency, any code and VTUNE
     - 2.55 GHz min
     - 2.585 GHz
     - ss_hot
     - extracted
   * - Least overlap of adjacent bands
     - 0 min
     - 21.1 MHz
     - ss_hot
     - extracted
   * - Steepest over shallowest Kvco, VTUNE 0.2 to 1.0 V
     - 3 max
     - 2.15
     - ss_cold
     - extracted
   * - Settled tank amplitude, differential peak
     - 0.72 to 0.88 V
     - 0.760 to 0.845 V
     - ff_hot, ss_cold
     - extracted
   * - Amplitude set by the detectors, replica and OTA with mismatch, mean and 3 sigma of 12 samples
     - 0.72 to 0.88 V
     - 0.744 to 0.818 V
     - ss_cold, ff_hot
     - schematic
   * - Loop amplitude with the mismatch shift added, bound farthest from 0.80 V
     - 0.72 to 0.88 V
     - 0.872 V
     - ss_cold
     - extracted
   * - Drift of a run started at the loop's equilibrium
     - 2% max
     - 0.37%
     - ff_hot
     - extracted
   * - Time from EN to half amplitude, from a 10 mV imbalance
     - 150 ns max
     - 75.0 ns
     - ss_cold
     - extracted
   * - Output into the divider at 200 ns, differential peak
     - 0.3 V min
     - 0.466 V
     - ss_cold
     - extracted
   * - Tail output noise at 1 MHz
     - 25 pA/rtHz max
     - 21.5 pA/rtHz
     - ff_hot
     - extracted
   * - Supply pushing at VTUNE 0.1 V (code 0) and 1.1 V (code 7)
     - 50 MHz/V max
     - 22.3 MHz/V
     - ff_hot
     - extracted
   * - Supply pushing at the steepest VTUNE step of code 0
     - 50 MHz/V max
     - 24.9 MHz/V
     - ff_hot
     - extracted
   * - Supply power at 1.2 V and 27 C
     - 10 mW max
     - 6.26 mW
     - ff_hot
     - extracted
   * - Amplitude loop phase margin
     - 45 degrees min
     - 51.4 degrees
     - tt
     - extracted
   * - Amplitude loop crossover
     - 100 kHz max
     - 77.2 kHz
     - tt
     - extracted
   * - Peak VGS, VDS and VGD of the pair through start-up
     - 1.5 V max
     - 1.08 V
     - ff_hot
     - extracted
   * - Phase noise at 1 MHz offset, an estimate built from .noise
     - -108 dBc/Hz max
     - -115.0 dBc/Hz
     - ss_hot
     - model
   * - Phase noise at 1 MHz offset, stretch goal
     - -114 dBc/Hz max
     - -115.0 dBc/Hz
     - ss_hot
     - model
   * - Time from enable until the amplitude stays within 10%
     - 20 us max
     - 16.4 us
     - ff_hot
     - model
   * - Model against the transistors, settled amplitude
     - 5% max
     - 0.34%
     - ss_hot
     - model
   * - Varactor bias noise at 1 MHz from the gate-node noise near the offset
     - -119 dBc/Hz max
     - -121.9 dBc/Hz
     - ss_cold
     - extracted
   * - VCTRL travel against the amplitude error after enable
     - 20 mV min
     - 38.8 mV
     - ff_hot
     - extracted
   * - Drift figure of a run started 10% off the equilibrium
     - 8 to 12%
     - 8.78%
     - ff_hot
     - extracted

The drift figure of a start placed 10% off is a check of the drift measurement itself, and it
must read about the offset taken against the run's own start, near 9.1%.

Tuning
------

The model's frequency against VTUNE at tt, every code, with the band edges of the transistor runs
at each corner:

.. image:: frequency.png

Kvco at tt, every code. The steepest point of code 0 lies between VTUNE 0.42 and 0.57 V over the
corners, at 126 to 152 MHz/V, and code 7 reaches 77 to 88 MHz/V.

.. image:: kvco.png

The model's frequency agrees with the transistor runs it was fitted on within 0.89 MHz rms at
every corner, and with the three points of code 7, on which it was not fitted, within 2.8 MHz.

Amplitude and settling
----------------------

The amplitude loop holds the tank within 0.76 to 0.86 V over supply and temperature at every
process corner, in the model. Over 1.08 to 1.32 V the settled amplitude moves by at most 18 mV,
and over -40 to 125 C by at most 18 mV, both at ss_cold.

.. image:: amplitude.png

After enable, fast-start runs the tail at its preset current for 100 ns, and the loop then
brings the amplitude to its settled value, within 10% by 16.5 us at ff_hot, the slowest corner. On
the circuit of commit 288e434, before the V-to-I resistor was lengthened, the model's envelope
followed the recorded 25 us transistor runs at ss_cold and ff_hot within 3.5% from 10 us on.

.. image:: settling.png

Start-up at tt, from EN to the settled swing:

.. image:: startup.png

Phase noise
-----------

The phase noise is an estimate built from .noise densities and impulse sensitivities, since
ngspice has no periodic noise analysis. It is taken at code 0 at its steepest VTUNE, where the
varactor bias noise is largest.

.. list-table::
   :header-rows: 1

   * - Term at 1 MHz, dBc/Hz
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Tank loss
     - -121.1
     - -122.3
     - -119.6
     - -119.8
   * - Pair
     - -120.6
     - -117.3
     - -117.7
     - -121.2
   * - Tail
     - -125.6
     - -123.9
     - -127.3
     - -127.1
   * - Varactor gate resistors
     - -126.5
     - -128.3
     - -127.3
     - -125.8
   * - Varactor tap
     - -163.7
     - -170.2
     - -154.1
     - -169.0
   * - Total
     - -116.7
     - -115.2
     - -115.0
     - -116.4

At ss_hot, the worst corner, against offset, with each term:

.. image:: phase_noise.png

Layout
------

The core (pair, varactors, bank and their drivers) and the tail's mirror are drawn. Both have zero
DRC errors in the kit's KLayout deck and match their schematics in LVS. Every other block is a
schematic, with no area given.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - core
     - 94.0 x 218.9 um
     - 20,572 um2
   * - mirror
     - 226 x 38 um
     - 8,588 um2

.. image:: core.png

.. image:: mirror.png

The curves on this page are drawn by ``tools/datasheet_plots.py`` from the run folders of the CI
check named above, and the layout pictures by ``layout/picture.py`` from the GDS.
