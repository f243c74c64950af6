Design review
=============

The channel's architecture (sweptcharge architecture) was reviewed before
design work by concrete cases worked by hand, and a second review of the same
document added five more cases. Nothing was simulated in either review. Each
finding is listed with the failing case, its severity, the fix and the test or
run that covers it. Findings whose covering test does not exist yet say so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold and 1.62 V a PMOS input pair in the discriminator has no
       room under OUT's common mode of 0.60 to 0.75 V, so HIT comes late or
       never.
     - Blocks count, walk and the test mode at the slow corners.
     - NMOS input pair with a weak-inversion tail. The common-mode range is
       OUT's baseline to 0.4 V above it.
     - The ``trip`` bench sweeps the trip point at 0.55 V and 1.05 V common
       mode at every corner. ``count`` and ``walk`` run at every corner.
   * - R2
     - The follower's body effect lifts ``amp`` to 1.35 to 1.45 V at ss_cold,
       and the PMOS load falls out of saturation at the 1.63 ke- peak.
     - Blocks gain or noise at ss_cold.
     - Follower with its body on OUT, wide and short for a low VGS. The load's
       margin at the peak is a printed figure.
     - ``pulse`` prints ``load_headroom_mv`` at every corner.
   * - R3
     - The reset current above the leakage (Iex) must stay in a narrow window
       for both gain and return time. A VFB that does not track VT moves Iex
       by a factor of eight over temperature.
     - Blocks gain or recovery.
     - VFB comes from a replica of the reset device on a replica of the input
       device, fed from IBIAS.
     - ``pulse`` and ``recovery`` at every corner. Iex per corner is recorded
       in the design notes.
   * - R4
     - Recomputed noise is about 84 e- at tt and 95 to 110 e- at ss_hot with
       the first sizes of the architecture.
     - Blocks noise.
     - Current spent at the input device, gate sized against 1/f, budget of
       65 e- at tt and 80 e- at the worst corner.
     - ``noise`` at every corner, with each device's share recorded in the
       design notes.
   * - R5
     - A linear fall constant in the model puts its gain 5 to 15% low at
       1.63 ke-.
     - Blocks the model row.
     - The model's reset is Iex (1 - exp(-v/Vt)).
     - Not built yet. The model row and its unit test are listed in
       signoff/pending.
   * - R6
     - The threshold dispersion budget leaves out the load against its
       mirror, the reset device against its replica and the discriminator
       pair. A sample with its trip point below baseline has no trip on a
       bisection.
     - Minor, stretch row, but the bench could fail.
     - The mismatch bench finds the trip point on a slow VTH ramp that passes
       80 mV either side of the baseline, and a trip below baseline gives a
       negative figure.
     - ``mismatch`` with 30 samples. The sizing of each term is open, and the
       row is listed as unmet.
   * - R7
     - If the reset's saturated current falls below the leakage, IN sags to a
       rail while the operating point still converges.
     - Risks every row.
     - Every bench that holds the channel checks the baseline of OUT (0.45 to
       0.95 V) and the drop OUT - IN (5 to 60 mV) and fails when either lies
       outside.
     - ``pulse``, ``recovery``, ``noise``, ``walk``, ``count``, ``supply``,
       ``inject`` and ``mismatch`` at every corner.
   * - R8
     - Once the core is drawn, a circuit fault that patches only the
       schematic changes nothing, because the benches simulate the extracted
       core.
     - Risks the faults check.
     - Circuit faults patch the layout script too and rebuild the core.
     - Not built yet, because the core is not drawn. Listed in
       signoff/pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Noise on the slow trailing edge of OUT can make HIT chatter, and each
       extra edge adds to the test mode's count, so a good die reads over 64.
       ngspice devices are silent in transient, so no transistor bench shows
       it.
     - Blocks the production test on real silicon.
     - The sequencer counts at most one hit in each injection period, in both
       bursts.
     - Not built yet. The rule and a logic-bench case with a chattering HIT
       are listed with the sequencer in signoff/pending.
   * - S2
     - Mismatch between the reset device and its replica can take the reset
       current below its window. No corner run contains mismatch.
     - Risks a share of untrimmed dies being slow or dead.
     - Every mismatch sample prints its baseline, reset drop and return time,
       and a sample whose reset is off its window fails the run. The sizing
       that keeps Iex above 0.5 nA at 3 sigma is open.
     - ``mismatch`` with the project's row ``recovery_mismatch``, which
       misses and is listed in signoff/pending.
   * - S3
     - A signed model error or a signed walk passes a row that has only a
       maximum.
     - Could pass a 25 ns walk.
     - Walk is the absolute difference of the two delays. The model's figure
       is the absolute error.
     - The measurement tests check walk with unequal delays in both orders.
       The model is not built yet and its rule is listed with it.
   * - S4
     - A loop bench built from the blocks alone sees neither the wiring nor
       the discriminator's load on OUT.
     - Phase margin read about 11 degrees high.
     - csa_core brings the output side of the feedback pair out as FB, which
       the channel joins to OUT. The loop bench breaks the loop there, with
       the detector and the discriminator connected.
     - ``loop`` at every corner.
   * - S5
     - With its temperature terms zeroed, the detector diode still carries
       0.68 nA at 0 C and 1.6 nA at 70 C, because ngspice keeps a floor on
       EG.
     - Hides a recovery miss at ss_cold.
     - The diode instance runs at 27 C at every corner, and every channel
       bench that reads the leakage fails unless it is 1 nA within 1%.
     - ``pulse``, ``recovery``, ``noise``, ``supply`` and ``mismatch`` at
       every corner.
