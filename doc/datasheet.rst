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
       after EN in place of 32 to 76 ns.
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

The pair's drains swing to about VDD + 0.5 V, 1.8 V above the substrate at 1.32 V. That is a
reverse bias of the drain junctions. Across any two terminals of a pair device the peak is under
1.1 V at every corner.
