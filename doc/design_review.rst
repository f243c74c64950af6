Design review
=============

The channel's architecture (sweptcharge architecture) was reviewed before
design work by concrete cases worked by hand, and a second review of the same
document added five more cases. The first channel was then reviewed from its
netlists and runs, the plan's reset change was reviewed by hand, and the reset
as built (the leakage loop with its reference offset and preset) was reviewed
by hand from the specification and a description of the change. The
channel as built, the plan beyond the specification, the hold-off with
the transient-noise benches, the channel after transient noise, the plan of
the high-rate mode and the plan of the array and the s-curve screen were
reviewed after that. Each finding is listed
with the failing case, its severity, the fix and the test or run that covers
it. Findings whose covering test does not exist yet say so.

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
     - ``model`` at every corner (gain_error_pct) and the step tests of the
       model in the project's test suite, which include the saturating fall
       against an integration done in the test.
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
       0.95 V) and the drop OUT - IN (-80 to 10 mV with the leakage loop)
       and fails when either lies outside.
     - ``pulse``, ``recovery``, ``noise``, ``walk``, ``count``, ``supply``,
       ``inject`` and ``mismatch`` at every corner.
   * - R8
     - Once the core is drawn, a circuit fault that patches only the
       schematic changes nothing, because the benches simulate the extracted
       core.
     - Risks the faults check.
     - Circuit faults patch the layout script too and rebuild the core.
     - The faults wide_reset_replica and feedback_capacitor_slip patch the
       circuit and layout/csa_core.tcl alike, and their build redraws the
       core (``make layout``).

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
     - The logic bench's case chattering_hit (four edges a period count
       once), and the model's own chatter on its trailing edge during the
       bench's 64-injection burst. ``testmode`` at every corner.
   * - S2
     - Mismatch between the reset device and its replica can take the reset
       current below its window. No corner run contains mismatch.
     - Risks a share of untrimmed dies being slow or dead.
     - Every mismatch sample prints its baseline, reset drop and return time,
       and a sample whose reset is off its window fails the run. The
       leakage loop (Review of the reset change) keeps the reset current at
       one replica unit under mismatch.
     - ``mismatch`` with the project's rows ``recovery_mismatch`` and
       ``reset_window_mismatch`` at tt, ss_cold and ss_hot (792 ns worst,
       at ss_cold, no sample off its window).
   * - S3
     - A signed model error or a signed walk passes a row that has only a
       maximum.
     - Could pass a 25 ns walk.
     - Walk is the absolute difference of the two delays. The model's figure
       is the absolute error.
     - The measurement tests check walk with unequal delays in both orders.
       ``model`` prints the absolute error, and the model bench's tests
       check it with the model both above and below the transistors.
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

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Under mismatch 12 of 30 samples at ss_cold, 6 at ss_hot and 2 at tt
       returned later than 1 us, because the reset current above the
       leakage followed two replica matches through exponentials.
     - Blocks a share of untrimmed channels.
     - Leakage loop: a PMOS source supplies the leakage and the reset
       device's discharge current equals its replica unit's current.
     - Project row ``recovery_mismatch`` at tt, ss_cold and ss_hot, 30
       samples each.
   * - L2
     - A slow or off-window mismatch sample ended the run with an error, so
       the size of the miss was never printed.
     - Hides how far the design is.
     - The mismatch record is long enough for the slowest sample, and an
       off-window sample prints a figure that fails the row.
     - ``mismatch`` and its figure tests.
   * - L3
     - The noise row held by 2% at ss_hot, so the layout's capacitance
       would break it.
     - Blocks the noise row on the extracted core.
     - Schematic noise brought to at most 80.5 e- at every locked corner
       and 81.1 e- over the crossings (Design notes, Noise with the leakage
       loop). The layout keeps IN short and away from AMP.
     - ``noise``, ``pulse`` and ``loop`` on the extracted core at every
       corner, and on the crossings.
   * - L4
     - 0.25 nA more leakage stopped counting at ss_cold.
     - A real sensor's leakage moves with temperature and dose.
     - The leakage loop supplies any leakage from zero up at rest.
     - Project rows ``leak_count_mip``, ``leak_count_ref`` and
       ``leak_false_hits`` on the ``count_leak`` bench (1.5 nA) at every
       corner.
   * - L5
     - Untrimmed thresholds spread with sigma 173 e- at tt, and the
       mismatch bench kept VTH below the ss_cold baseline.
     - Stretch row.
     - The baseline follows the reference replica and the
       transconductor's offset. The mismatch bench uses the corner's own
       nominal threshold.
     - ``threshold_dispersion`` and the project's dispersion row at tt,
       ss_cold and ss_hot.
   * - L6
     - A zero-charge injection edge puts up to 150 e- on IN, so a channel
       with a low untrimmed threshold counts zero-charge injections.
     - Blocks the zero-charge screen on real dies.
     - Less dispersion. Each mismatch sample gets one zero-charge edge pair
       at the nominal threshold.
     - Project row ``zero_injection_mismatch`` at tt, ss_cold and ss_hot.
   * - L7
     - False HIT edges while the supply ramps.
     - The sequencer could count them.
     - The sequencer counts only after start, and the datasheet gives the
       settling time.
     - The logic bench's cases hits_before_start (hits through reset and
       while idle) and hits_before_injection (hits after start but ahead of
       the first injection). The settling time after power-up is in the
       datasheet (Power-up), from the bench settle.
   * - L8
     - After 8 ke- the channel is blind for 1.4 to 2.2 us.
     - A user needs the dead time.
     - None in the circuit. The datasheet gives time over threshold and
       dead time against charge.
     - The datasheet's table of delay, time over threshold and dead time
       from 800 e- to 40 ke- at every corner (bench dead_time).

Review of the reset change
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A slow leakage loop takes 0.2 to 1 ms to bring its filter node from
       a rail, while the channel sticks or chatters.
     - High, blocks start-up.
     - The filter capacitor is referenced to a preset diode that mirrors
       the expected source current, so the filter node comes up with the
       supply at its working level, and the nanoamp bias units are short.
     - Project rows ``startup_hits`` and ``startup_false_hits`` at every
       corner: a 1 us supply ramp, then 16 pulses counted within 50 us.
   * - P2
     - Iex follows the sense offset through an exponential, and sensing
       IN adds capacitance to IN.
     - Medium.
     - The transconductor compares FB with the input replica's source RG,
       never IN. Its pair is 16 um2 a side.
     - ``recovery_mismatch`` and the dispersion rows at tt, ss_cold and
       ss_hot.
   * - P3
     - Adding the source's shot noise in quadrature predicts a noise miss
       at ss_hot.
     - Low.
     - The parallel term is 2q(2 IL + 2 Iex) over Iex/Vt in both schemes.
     - ``noise`` at every corner, with each device's share in the design
       notes.
   * - P4
     - The plan ruled out a Krummenacher reset for the wrong reason.
     - Low.
     - Reason corrected. Its conductance at rest gives 1.7 times the
       parallel noise.
     - None needed.

Review of the leakage loop as built
-----------------------------------

The reviewer had the specification and a description of the leakage loop as
first built (reference offset, preset diode, transconductor with 16 um2
mirror units), worked by hand, and simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After a supply ramp OUT sat 25 mV under its final baseline at tt,
       which the transconductor's slew alone cannot explain, so 800 e- is
       missed until the loop has settled. The preset mirror's mismatch
       (2 units against 32, about 11%) moves the starting level by up to
       17 mV at 3 sigma.
     - Blocks counting 800 e- soon after power-up.
     - Found by simulation: the transconductor's mirror node started at
       VDD and took over 100 us to come down at a third of a nanoampere,
       so the sense side alone pulled VL away. The mirror units are now
       4 um2 and the preset lands near 1.45 nA, near the settled source
       current. At the first pulse, 10 us after the ramp, OUT is still
       23 mV (tt) to 47 mV (ff_hot) under its final baseline, which
       1.63 ke- clears and 800 e- may not. The datasheet is to give the
       settling time.
     - ``startup`` at every corner, 16 of 16 at 1.63 ke-, and the settling
       time in the datasheet (bench settle). Counting 800 e- during start-up
       and start-up under mismatch are not run.
   * - C2
     - Start-up with 0, 1.5 or 3 nA of leakage begins 11 to 20 mV off the
       final baseline, or railed at 3 nA for about 24 us.
     - Outside the specification's 1 nA condition.
     - None needed for the specification. The datasheet is to give start-up
       time against leakage.
     - ``startup`` and ``settle`` at 0.01 nA and 3 nA at every corner, in
       the datasheet (Power-up). At 3 nA counting starts 25 us (tt) to
       42.5 us (ss_cold) after the ramp, and at 0.01 nA the baseline is
       still 5 to 8 mV off after 300 us.
   * - C3
     - The transconductor's offset and the reset device against its
       replica spread Iex from 0.54 to 1.85 nA at 3 sigma and the baseline
       by 5 mV rms.
     - Uses most of the return margin and of the dispersion stretch row.
     - The pair is 16 um2 a side, but the mirror units became 4 um2 for
       start-up (C1), so the offset grew. The replica units stay at 1 nA,
       because a larger Iex raised the rebound of the falling injection
       edge past the threshold (Design notes, Rebound after the falling
       injection edge).
     - ``recovery_mismatch`` (792 ns worst at ss_cold on the extracted
       core) and the dispersion rows (159 e- at ss_cold, stretch, unmet).
   * - C4
     - The leakage loop's own stability is never shown, because the loop
       bench opens it together with the amplifier loop at FB.
     - Gap in the stability check.
     - None yet. By hand it crosses at 0.7 to 3.4 kHz with about 80 degrees.
     - ``leak_step``: the overshoot after a 0.2 nA leakage step (at most
       0.02%) and the settling to 10% (at most 150 us), project rows at every
       corner.
   * - C5
     - The loop holds the mean of OUT, so the baseline falls with rate:
       1.63 ke- at 1 MHz lowers it 12 mV, and 8 ke- at 200 kHz makes
       800 e- miss.
     - No rate row in the specification, sets the count-rate limit.
     - None in the circuit. The datasheet is to give the baseline shift
       against rate and charge.
     - The datasheet's rate table (bench rate at tt and ss_cold): 8 ke- at
       100 kHz lowers the baseline by 635 e- at tt, so 800 e- is missed
       there.

Review of the test mode
-----------------------

The test mode as built (the sequencer's count window, the procedure with a
wait between the bursts, the bench at 20 MHz and the levels from the measured
charge per volt) was reviewed by hand by one reviewer who had no part in it,
from the specification and a description of the change. Nine findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With a half period of 0 or 1, the count of the last period opened two
       clocks after its INJ_EN edge, just as the burst ended, so pulses = 1
       read 0 with a hit in every period. In general the last window was two
       clocks shorter than the others.
     - Wrong count at small half periods.
     - The count stays open for two clocks after the last period (state
       DRAIN). busy lasts 2 x pulses x half_period + 2 cycles.
     - Logic bench case short_half_period (pulses 1 at half periods 0, 1 and
       2, and 255 at 3), and the busy and phase checks of every burst.
   * - T2
     - A die with half the gain misses 800 e- but still reads 64 at 1.63 ke-.
       The screen passes any die whose gain is above about 28% of the gain
       with which VTH was set.
     - Weak screen on real dies. The specification's screen is the two
       bursts.
     - None in the design. The datasheet states what the screen guarantees
       and how an 800 e- burst would tighten it.
     - Datasheet, Test mode. No bench runs an 800 e- burst.
   * - T3
     - After a start, done and the old count stay up for two to three clocks
       until the start has passed its synchroniser. A zero-pulse burst
       changed the count with no edge on done or busy.
     - A tester that polls done at once reads the old count, or hangs.
     - A zero-pulse burst now raises busy for two cycles like any other. The
       datasheet tells the tester to see busy high before waiting for done.
     - Logic bench cases done_and_busy and count_held.
   * - T4
     - In the zero-charge burst a level difference puts charge on one edge of
       every period: 3.7 mV at the high capacitor corner uses the whole
       margin from the 125 e- glitch to the 400 e- threshold. With 90 e- of
       noise the margin is about 3 sigma, so some good dies count an edge.
     - False fails on real dies. The noiseless transient bench cannot show
       it.
     - None in the design. The datasheet asks for both levels from one
       source or within 0.5 mV, and gives the noise margin as a .noise
       estimate.
     - Not run. A burst with the levels 0.5 mV apart is not in the bench.
   * - T5
     - A start left high through a reset read as a new edge after the
       release and started a burst that nobody asked for.
     - False fail after a tester reset.
     - The start synchroniser and its edge flop reset high, so a start must
       be seen low before it counts.
     - Logic bench case start_through_reset.
   * - T6
     - The bench judged the count alone, so a HIT that the test clock misses
       at one phase would not show.
     - Blind spot of the bench.
     - The HIT edges at the channel's pin are held to 64 and 0 as well.
     - Project rows test_hit_edges_charge and test_hit_edges_zero at every
       corner.
   * - T7
     - With one count a period and at most 255 periods, the saturating clamp
       can never act.
     - Minor.
     - Kept, because the port is specified as saturating. It acts under the
       burst-length fault, where 256 injections read 255.
     - Logic bench case saturating_count, which checks that the count never
       falls.
   * - T8
     - At about 12 minutes a corner the test-mode bench takes most of the
       30-minute aim for CI.
     - CI time.
     - The corners run as parallel jobs in the sign-off.
     - The CI run's time, recorded in the design notes.
   * - T9
     - 9.245 fF and 0.60 fF of wiring do not add up to the measured 9.81 fF.
     - Documentation.
     - The wiring is given as 0.56 fF, the difference of the two.
     - README and design notes.

Checked and found sound by the reviewer: HIT at the production setting lasts
five to seven clocks inside a 1.2 us period, so it neither straddles a
period nor escapes the synchroniser; chatter and the falling-edge rebound land
in the same period as the main hit; a late return under mismatch only adds to
a pulse that already clears the threshold; the 200 us wait brings the
baseline within about 7 e- of its settled value; the levels agree with the
charge per volt; and a start near a clock edge, a start while busy, hits
before start and the reset release behave as specified.

Review of the channel as built
------------------------------

The channel that first met every row of the specification was read from its
netlists, layout script, benches and documents, and its figure scripts were
checked for whether each figure comes from its own simulation. CI was rerun
on a clean clone, and Rice frequencies were computed from that run's .noise
densities. Each finding below names the test or run that now covers it, or
says that none does yet and which later work it belongs to.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Noise hits. The threshold spreads by 136 to 159 e- (sigma) against
       a 400 e- threshold and 71 to 77 e- of noise, and OUT's Rice frequency
       is 20 to 22.5 MHz. A channel one sigma low fires on noise at 20 to
       120 kHz, two sigma low all the time, and the zero-charge screen fails
       about a fifth of good channels.
     - High.
     - Less dispersion and noise, without a trim.
     - Not covered yet. It belongs to the threshold work. The nominal
       channel's noise hits at its nominal threshold are counted by
       count_noise (no false hit in 70 us at every corner).
   * - D2
     - Chatter. 2.8 to 4.0 mV of hysteresis against 3.1 to 3.9 mV rms of
       noise at OUT, and the channel model with its noise gave 104 HIT edges
       for 64 injections. No transistor bench carried noise in transient.
     - High.
     - A hold-off after each HIT (Design notes, Discriminator hold-off).
     - Rows count_mip_noise, count_ref_noise and false_hits_noise of the
       count_noise bench, with sources matched to .noise by the rows of the
       noise_match bench, rows hold_time, hold_dip and hold_gap, and rows
       noise_hits and noise_extra_edges of disc_noise, at every corner.
   * - D3
     - Temperature. OUT's baseline is RG, a gate-source voltage that moves
       by -0.63 mV/K (13.6 e- per kelvin at a fixed VTH). Every bench sets VTH
       per corner, so no run sees it.
     - Medium.
     - A baseline that holds over temperature or a reference that VTH
       follows.
     - Not covered yet. It belongs to the threshold work.
   * - D4
     - Rate. The loop holds the mean of OUT, so 8 ke- at 100 kHz loses
       635 e- of baseline and 1.63 ke- at 1 MHz 257 e- (datasheet records).
     - Medium.
     - A loop that senses only the baseline.
     - Not covered yet. It belongs to the rate work.
   * - D5
     - Injection rebound. At ss_cold the falling edge of INJ_EN brings OUT
       15.1 mV up against a 17.3 mV threshold, so with 6.9 mV of threshold
       sigma about a third of channels count the falling edge.
     - Medium.
     - Less rebound, or HIT blanked after INJ_EN falls.
     - Not covered yet. It belongs to the rate work (B1). The count_noise
       bench prints the hits of 64 falling edges with noise at ss_cold on
       the nominal channel (0 of 64), without a row.
   * - D6
     - Supplies. The input device, the RG replica, the HIT inverter and the
       injection inverters share VDD and VSS, and the benches feed ideal
       supplies.
     - High once channels share pins.
     - Separate analog and switching supplies, benches with a package model.
     - Not covered yet. It belongs to the array.
   * - D7
     - Start-up against leakage. The loop filter slews at about 1 mV/us,
       so at 3 nA counting starts after 25 to 43 us.
     - Medium.
     - The slew boost.
     - Not covered yet. It belongs to the rate work. The locked rows
       startup_count and startup_false cover start-up at the nominal
       leakage.
   * - D8
     - Gain at fs, 1.62 V, 0 C is 40.6 mV/ke- against 40, held up by the
       load's headroom, and no run combined a crossing with mismatch.
     - Medium.
     - About 50 mV more headroom.
     - The mismatch bench was run at that crossing with 30 samples, before
       and after the hold-off and the injection fix (Design notes, Mismatch
       at fs, 1.62 V, 0 C). Six and then seven samples fall under
       40 mV/ke- (worst 39.28 and 39.02). The headroom was not changed, and
       the item stands on the pending list.
   * - V1
     - The zero-charge mismatch row counted rising HIT edges only, so a
       sample with HIT high from the start read 0 and passed.
     - High.
     - HIT must be low before the injection, or the sample fails.
     - Figure tests mismatch-3.6 to mismatch-3.8, and row
       hit_release_mismatch for a HIT that never falls (mismatch-5.1 to
       mismatch-5.7).
   * - V2
     - The test-mode bench ran a sequencer image made only by ``make rtl``.
     - Medium.
     - The bench compiles rtl/test_sequencer.sv into its run folder.
     - Tests image-1.1 to image-1.4 of the test-mode bench.
   * - V3
     - The leakage-loop settling figure read the upper band edge only.
     - Low.
     - Both band edges.
     - Figure tests leak_step-1.2 and leak_step-1.3, on the undershoot
       record in tests/cases.
   * - V4
     - The test mode's HIT-edge rows counted on a record resampled to 5 ns,
       and nothing checked HIT at the start of a burst.
     - Low.
     - Count on the solver's own points and check HIT low at each start.
     - Figure tests testmode-1.5 to testmode-1.9, and row
       test_hit_low_at_start.
   * - V5
     - injection_zero held IN on the schematic injection block, so its net
       charge was zero by construction.
     - Low.
     - Run it on the extracted core.
     - Rows injection_zero and injection_glitch now run on the extracted
       core. On it the glitch first read 471 e- against 200, and the layout
       and the bottom-plate reservoir were mended (Design notes, Injection
       glitch on the drawn core). Both rows are met.
   * - V6
     - The mismatch bench accepted a run whose draws were all zero.
     - Low.
     - Fail a run with no draw.
     - Figure tests mismatch-4.3 and mismatch-4.7.
   * - V7
     - The README's table named the command but not the run or commit.
     - Low.
     - Name the run of every figure.
     - None needed. The README and the datasheet name the commit and
       command of each table.
   * - V8
     - Found after this review. The datasheet never said to set VTH again
       when temperature or supply moves, nor that its 50 us power-up wait
       holds for 1.63 ke- only.
     - Medium.
     - State both.
     - Datasheet and README text. No bench.

Review of the plan beyond the specification
-------------------------------------------

The plan for the work beyond the specification was reviewed by hand, from
the specification, the plan and the built channel's documents, by one
reviewer who had no part in it. Each fault was fixed in the plan. None of
the work it covers is built yet, so no test covers these findings yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - B1
     - Rebound with noise. At ss_cold the falling edge peaks 2.2 mV under
       the threshold with 3.2 mV rms of noise, so about a quarter of falling
       edges fire, and a noiseless target would pass a 13 mV rebound.
     - High for s-curve scans.
     - A noise margin: the rebound peak at most VTH less 3.1 sigma of
       noise less 3 sigma of threshold.
     - Not covered yet, rate work. count_noise prints the falling-edge hits
       at ss_cold (0 of 64 on the nominal channel), without a row.
   * - B2
     - A loop seven times weaker on the positive side cannot tell an 8 ke-
       pulse from saturation, and a boost on OUT's level fires on large
       pulses.
     - High.
     - Full strength or boost only after OUT has stayed high longer than the
       longest real time over threshold.
     - Not covered yet, rate work.
   * - B3
     - Entering the high-rate mode triples the reset device's rest reverse
       current, so the baseline jumps for 120 to 150 us.
     - Medium.
     - A matching leg switched into the leakage source with the mode.
     - Not covered yet, rate work.
   * - B4
     - A temperature-flat baseline moves the reset device's rest drop by
       about 33 mV over 0 to 70 C.
     - Medium.
     - The baseline stays on RG, and temperature is taken out in the
       threshold path.
     - Not covered yet, threshold work.
   * - B5
     - At 40 ke- IN falls about 25 mV, and 10 fF of electrode coupling
       carries up to 1.7 ke- into a neighbour.
     - Medium.
     - A crosstalk row at 8 ke-, the charge at which a neighbour first fires
       recorded, and a clamp from OUT to IN as the way to raise it.
     - Not covered yet, array.

Review of the hold-off and the noise benches
--------------------------------------------

The discriminator with its hold-off and the transient-noise benches were
reviewed by hand by one reviewer who had no part in them, from the
specification and a description of the change. Eight findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The hold time rests on one PMOS unit and a 4-stack of small devices,
       which gives about 9% rms of mismatch, and no run crosses the MIM
       timer capacitor against the transistors.
     - Medium.
     - Larger mirror units (W=1, L=8) if the spread matters.
     - Partly. The holdoff bench ran at the ten crossing corners, two of
       which move the passives against the transistors (289 to 473 ns,
       Design notes, Discriminator hold-off). The hold time is not in the
       mismatch bench.
   * - N2
     - The noise benches add CPU time to CI.
     - CI time.
     - Measure and record the time.
     - Design notes, Transient noise, and the CPU time printed by .ci/run.
   * - N3
     - The count with noise could use other tones or a coarser step than
       the bench that matches them to .noise.
     - Low.
     - One tone set and one step.
     - Both benches take their tones from the same procedure and seed and
       run at a largest step of 1 ns.
   * - N4
     - The fit and the reference are both taken from the same .noise, so an
       error in the .noise deck would pass both.
     - Low.
     - Unit tests of the fit, and the independent ENC row.
     - Tests fit-recovers, fit-no-negative, tones-power and tones-apart of
       the noise bench. Row noise reads the same .noise through its own
       deck.
   * - N5
     - At a 2 us spacing the loop moves the baseline by up to about 480 e-
       of effective charge by the sixteenth pulse (estimate).
     - Medium.
     - Print the baseline shift.
     - Printed, without a row: count_noise gives the largest rest shift of
       OUT, 4.5 to 5.5 mV over the corners (results, CI run of d1b0a4a,
       extracted core). The count still meets 16 of 16 at 800 e-.
   * - N6
     - A 40 MHz test clock with a half period of 12 cycles gives a 600 ns
       period, which HIT at 1.63 ke- overlaps.
     - Medium.
     - The half period must be at least the HIT width.
     - The datasheet, Test mode, states the rule. The bench runs at 20 MHz.
   * - N7
     - The model holds one hold time, that of tt.
     - Low.
     - A hold time per corner.
     - Not covered.
   * - N8
     - The hold inverter conducts while its input ramps, about 2 to 4 uA on
       average in test mode (estimate).
     - Low.
     - A current-starved or Schmitt inverter if the supply row tightens.
     - Not covered. The supply row is met at tt (37.42 uA) in the idle
       channel only.

Checked and found sound by the reviewer: the hold time's arithmetic, the
supply, headroom at the timer, the clear against the keeper, start-up, the
walk, the Rice estimate, the test mode at 20 MHz and the two-pulse row.

Review of the channel after transient noise
-------------------------------------------

The channel as landed with transient noise (commit f5815ec) was reviewed by
one reviewer who had no part in it, from its netlists, benches and records:
a CI run on a fresh clone, the inject and count records of that run, runs
outside CI of the project's benches at other seeds of the tones and at two
crossing corners (16, 16 and 0 in each), and a long record at rest compared
with the Rice formula. Seven findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The falling-edge print of count_noise (0 of 64 at ss_cold) cannot
       see the rebound: INJ_EN is high for 600 ns, HIT after 1.63 ke- lasts
       longer, and the hold-off keeps HIT high across the rebound. Without
       noise the rebound is 5.6 mV at tt and 0.9 to 1.8 mV at the other
       corners. A longer INJ_EN, or an s-curve at lower charge, meets it.
     - Medium.
     - The inject bench prints the rebound peak, at most 2 mV at every
       corner, and falling edges are counted with INJ_EN held longer than
       HIT.
     - Not covered yet. It belongs to the rebound work (D5, B1).
   * - E2
     - At fs, 1.62 V, 0 C, 7 of 30 mismatch samples have a gain under
       40 mV/ke- (worst 39.02), a miss of the specification inside its
       ranges.
     - High: a row of the specification.
     - The extra headroom of the amplifier's load (D8).
     - The 30 samples at that crossing were rerun and recorded (Design
       notes, Mismatch at fs, 1.62 V, 0 C). The headroom is not built, no
       attempt at it is recorded yet, and the item is on the pending list.
   * - E3
     - The Rice estimate of noise hits is an upper bound: the transient
       sources stop at 100 MHz (rms frequency about 14 MHz against about
       21 MHz from .noise up to 1 GHz), and the hold-off and the
       discriminator's bandwidth give fewer HIT edges than OUT has
       crossings. No run says by how much.
     - Low: the estimate errs on the safe side.
     - Count HIT edges at rest at a threshold where the rate can be
       measured, beside the Rice estimate, and say in the datasheet which
       figure it gives.
     - Not covered yet. It belongs to the threshold work.
   * - E4
     - The hold time is 329 to 404 ns over the corners (row hold_time) and
       rests on one PMOS unit and a four-device stack (N1, about 9% rms by
       estimate). No mismatch sample prints it, and the high-rate mode will
       shorten it.
     - Medium.
     - Each mismatch sample prints its hold time, with a row on the window
       that chatter and the dead time need.
     - Not covered yet, as N1.
   * - E5
     - The hold-off sets a floor under the dead time: at 1.63 ke- the dead
       time is 686 to 791 ns (datasheet, dead time) against a return of 439
       to 488 ns (results). A mode that only triples Iex keeps the whole
       hold-off.
     - Medium, for rate.
     - The mode shortens the hold-off in proportion to Iex.
     - Not covered yet. It belongs to the high-rate mode, with a dead time
       at 1.63 ke- of at most 400 ns in the mode at every corner.
   * - E6
     - Under the sign-off every corner runs with seed 1, and the seed option
       moves only the mismatch draws, so every corner's count with noise
       uses the same phases of the tones. Other seeds, run outside CI for the
       review, gave the same counts.
     - Low.
     - The datasheet says that each corner's count with noise is one draw
       of the tones.
     - The datasheet, Counting with noise, says so. No test needed.
   * - E7
     - The entry of N5 said that count_noise prints no baseline shift,
       while it prints rest_shift_mv.
     - Low.
     - Mend the entry.
     - N5 mended. No test needed.

Review of the plan of the high-rate mode
----------------------------------------

The rebound and the high-rate mode of the plan (sweptcharge architecture,
Beyond the specification, Rate, start-up and modes) and their work order
were reviewed by one reviewer who had no part in them, by reading and by
hand, looking for failures at limits, errors and mode changes. Each fault
was fixed in the plan. The mode is not built, so no test covers these
findings yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - H1
     - The matching leg. The mode's extra rest current depends on the rest
       drop, which runs 6.9 to 26.4 mV over the 30 mismatch samples, so a
       channel needs 50 to 126% of a nominal leg. Leaving the mode after
       settling in it lifts OUT by about 184 e- for a 30% error at tt, past
       the threshold in the worst samples. A leg that shares the leakage
       source adds 6.3 nA at 10 nA, and a short noiseless count at 1 nA
       passes even with no leg.
     - High.
     - The leg is a fixed current from the Iex chain, and a boost started
       by the pin's edge settles what remains.
     - Not covered yet. Planned: rest shift at most 50 e- 5 us after each
       change, from the other mode's settled point, at 0.1, 1 and 10 nA,
       every corner and the 30 mismatch samples, with a planted leg fault.
   * - H2
     - Gain and threshold in the mode. Three times Iex removes more charge
       during the rise, which takes ss_cold under the specification's gain
       by the model's poles, and a VTH set in one mode is wrong in the
       other. The rebound limit was derived for the normal mode, and in the
       mode HIT is short enough that the falling edge always shows.
     - High.
     - Gain, walk and ENC rows in the mode; VTH set per mode and changed
       with the pin; the rebound limit and falling-edge rows in the mode.
     - Not covered yet. Planned: those rows in the mode at every corner.
   * - H3
     - The loop in the mode is three times slower, and a leakage step too
       small to lift OUT over VTH (about 0.46 nA normal, 1.4 nA in the
       mode) never starts the boost: +1 nA in the mode sits near the
       threshold, firing on noise, for 150 us or more.
     - High.
     - The loop's transconductor scales with the mode; start-up, step and
       rate rows run in both modes; a step inside that band recovers within
       a stated time.
     - Not covered yet. Planned: rows in both modes, with steps of +0.3 nA
       (normal) and +1 nA (mode).
   * - H4
     - The change itself. Rows that count only from 5 us after it miss a
       pulse in the first microsecond, and a pin edge coupling 36 aF into
       IN is a hit. At 1 MHz a pulse falls within 1 us of a change most of
       the time, and an array switches all its channels at once.
     - Medium.
     - Pulses 0.2 us before, at, and 0.2 and 0.5 us after the change give
       one HIT edge each; false hits are counted from the change; a mode
       edge puts at most 100 e- on a held input.
     - Not covered yet. Planned: rows of the mode-change bench.
   * - H5
     - The Poisson row. In the mode the paralysable and non-paralysable
       counts differ by only 3 to 4% at 1 MHz, so a total within 10% cannot
       fail, and a continuous reset stops counting once the mean signal
       current reaches Iex, where a paralysable curve still predicts a
       count.
     - Medium.
     - Compare arrival by arrival, with noise, where the rate times the
       dead time is about 1, and state the rate at which counting stops.
     - Not covered yet. Planned: no HIT edge without an arrival, and
       disagreements only within 25 ns of the dead-time boundary.

Review of the plan of the array and the s-curve screen
------------------------------------------------------

The array and the production screen by s-curves of the plan (sweptcharge
architecture, Beyond the specification, parts 3 and 4), with the array's
draft work order, were reviewed by one reviewer who had no part in them, by
reading and by hand, looking for failures in ordinary operation and against
the budgets. Each fault was fixed in the plan. Neither part is built, so no
test covers these findings yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - A1
     - S-curve rows decided by chance and by method. Seven levels of 64
       give the width to about 8.5%, so a perfect channel misses a 15% row
       on a fixed share of seeds; noise crossings near the threshold read
       the 50% point low and the width narrow; 448 noisy injections take
       about 45 minutes in one transient; and the model's noise crosses its
       mean far faster than the transient sources.
     - High.
     - Judge the transistor s-curve against the model's (5,000 injections)
       within three printed standard errors; four levels at 1 and 1.5
       sigma; the model's noise with the sources' rms frequency within 10%.
     - Not covered yet. Planned: s-curve rows at tt and a row on the
       model's noise spectrum.
   * - A2
     - No scale on a real die: the charge per volt comes from a held copy
       in simulation, the corners move it by -18% to +20%, so a die's ENC
       and gain read wrong by as much, and the glitch adds up to about
       19 e- at 400 e-.
     - High, for the screen.
     - Calibrate the MIM on the tester from the INJ_HI current of a fast
       burst into the reservoir of the same MIM; prefer figures that Cinj
       cancels; bisect the trip charge on the injection path; injected and
       detector 400 e- peaks within 5%.
     - Not covered yet. Planned: a calibration row at every corner and the
       peak row.
   * - A3
     - Noiseless crosstalk rows at the nominal threshold pass up to about
       400 e-, while 8 ke- gives a neighbour about 190 e- through 10 fF,
       which fires low-threshold neighbours with noise; 18 aF from HIT to
       an IN passes every noiseless row; a test mode that injects all
       channels at once never sees crosstalk; and channels on one seed run
       their noise in lockstep.
     - High.
     - A neighbour margin of 400 e- less 3.1 sigma of noise and 3 sigma of
       threshold at 1.63 ke-, with the fraction and false-hit rate printed
       at 8 ke-; at most 5 aF from full-swing nets to IN, FB and the Cinj
       top plate; noise in every channel with its own draw; one channel
       injected while the others count.
     - Not covered yet. Planned: margin rows and an extraction check of the
       coupling.
   * - A4
     - MASK with the front-end off leaves IN floating: the leakage pulls it
       to about -0.4 V, each photon on it lands on the neighbours as a
       step (about 470 e- at 8 ke-), and unmasking lifts IN by about 1 V
       into them. The draft pulsed only unmasked channels.
     - High.
     - MASK holds IN at its working level through about 50 kOhm or less.
     - Not covered yet. Planned: rows with a channel masked, its IN within
       50 mV, 8 ke- on it within the neighbours' margin, and mask and
       unmask with no hit and baselines back within 50 e-.
   * - A5
     - Area and OUT's load. A channel keeps its VBP filter, loop filter,
       reservoir and matching areas, about 2,000 to 2,400 um2 at three
       times today's packing, and ten times the area of the two pairs on
       OUT adds about 0.4 pF and takes 35 to 40 degrees off the phase
       margin, under its row.
     - Medium.
     - Area reported per block as a target, not a gate, until a floor plan
       exists; matching bought with area only off OUT; OUT's load at most
       about 0.15 pF.
     - Not covered yet for the array. Planned: the phase-margin row on the
       array and the area table.
