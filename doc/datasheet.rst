sweptcharge datasheet
=====================

sweptcharge is one readout channel of a SKY130 pixel sensor for X-ray and
particle counting. Electrons from the detector electrode are integrated on
about 2 fF of NMOS gate-overlap capacitance by a cascoded NMOS common-source
amplifier, whose source follower sits inside the feedback loop and drives OUT.
A weak-inversion NMOS device resets the input continuously, and a leakage loop
supplies the detector leakage into IN, so that the reset device discharges
each pulse with a fixed current of about 1 nA. A two-stage continuous-time
discriminator holds HIT high while OUT is above VTH.

For production test, a rising edge on INJ_EN steps the bottom plate of a
9.2 fF MIM capacitor on IN from INJ_HI to INJ_LO, which injects a known charge
of electrons. The test sequencer (rtl/test_sequencer.sv) fires a burst of
injections and counts the hits, so that gain and threshold can be screened on
every die.

Every figure below names the run that made it and its view. "Extracted core"
means csa_core simulated from its extracted layout (capacitance only) with the
discriminator on its schematic. No figure of this datasheet comes from a
trimmed channel.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Description
   * - IN
     - inout
     - 0.60 to 0.70 V at rest
     - detector electrode, held at the input device's VGS
   * - HIT
     - out
     - VSS to VDD
     - high while OUT is above VTH, CMOS level, drives 10 fF
   * - VTH
     - in
     - OUT baseline to baseline + 0.4 V
     - threshold from the tester
   * - INJ_EN
     - in
     - VSS to VDD
     - a rising edge injects Cinj x (INJ_HI - INJ_LO) of electrons, the falling edge the opposite charge
   * - INJ_HI, INJ_LO
     - in
     - 0.3 to 1.2 V
     - injection levels from the tester; INJ_LO must not exceed INJ_HI by a diode drop
   * - IBIAS
     - in
     - 1 uA
     - reference current sunk into the channel
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for the analog blocks and the discriminator

The test sequencer is clocked by the tester.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - test clock, 40 MHz at most
   * - rst_n
     - in
     - reset, asserted low at once and released on the second clock edge after it rises
   * - start
     - in
     - a rising edge starts a burst when the sequencer is idle; it passes a two-flop synchroniser, must have been seen low first (a start held high through a reset starts nothing), and a start while busy is ignored
   * - pulses[7:0]
     - in
     - injections in a burst, 1 to 255; 0 gives the same handshake with no injection and a count of 0
   * - half_period[7:0]
     - in
     - clock cycles that INJ_EN stays high and then low in each injection period; 0 runs as 1
   * - hit
     - in
     - HIT of the channel, asynchronous, synchronised by two flip-flops and edge-detected
   * - inj_en
     - out
     - drives INJ_EN
   * - busy
     - out
     - high from the first injection until two clocks after the last period, 2 x pulses x half_period + 2 cycles
   * - done
     - out
     - high from the fall of busy until the next burst begins
   * - count[7:0]
     - out
     - hits counted in the burst, at most one in each injection period, held with done

Bias and operating conditions
-----------------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Detector capacitance
     - 100 fF
   * - Detector leakage
     - 1 nA nominal, counting holds from 0.1 to 10 nA (see Leakage range)
   * - IBIAS
     - 1 uA sunk, from a source with at least 100 MOhm of output resistance
   * - VTH
     - the baseline of OUT plus 400 e- times the gain, set at each corner from its own baseline and gain
   * - Test clock
     - 40 MHz at most
   * - Supply current
     - 37.2 uA at tt, IBIAS included

The corners of the sign-off are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C),
ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C), with the resistor and
capacitor corners following the transistors. The crossing corners of these
ranges (fs, sf, far supply and temperature, passives against transistors)
are run by ``make crossings`` and listed in the design notes.

Results
-------

The table is generated from one run of ``signoff run
signoff/sweptcharge.toml`` (the run of the commit that carries it) by
``tclsh doc/results.tcl build/signoff/sweptcharge``. The limits are the
specification's and the project's own rows. Rows on the mismatch bench give
the worst of 30 samples (seeds 1 to 30) or their rms. The noise is an
integrated .noise estimate of the channel at rest, from 1 kHz to 1 GHz at OUT,
divided by the gain of the same bench.

.. include:: results.rst

Two rows of the specification are unmet and gate nothing, because they are
stretch rows: the noise against 60 e- (70.9 e- at tt, 77.0 e- at ss_hot), and
the untrimmed threshold dispersion against 100 e- rms (136 e- to 159 e-).

Pulse response and noise
------------------------

.. image:: pulse_corners.png

OUT after 1.63 ke- arriving at 300 ns, at each corner (``make datasheet``,
bench pulse, extracted core). The baseline moves with the input device's VGS
and the follower, which is why VTH is set from each corner's own baseline.

.. image:: noise_density.png

Output noise density at OUT with the channel at rest and 1 nA of leakage
(``make datasheet``, bench noise, extracted core, .noise estimate).

Delay, time over threshold and dead time
----------------------------------------

The delay is the time from the charge to the rising edge of HIT. The time over
threshold is the width of HIT. The dead time is the shortest spacing at which
an 800 e- pulse that follows the first one still gives a HIT edge of its own
within 1.5 us, found by bisection to about 25 ns. The threshold is 400 e-
above the baseline. Figures from ``make datasheet`` (bench dead_time),
extracted core.

.. image:: delay_charge.png

.. list-table::
   :header-rows: 1

   * - Charge
     - Delay tt
     - Over threshold tt
     - Dead time tt
     - Dead time ss_cold
     - Dead time ss_hot
     - Dead time ff_hot
   * - 800 e-
     - 18.8 ns
     - 162 ns
     - 205 ns
     - 229 ns
     - 222 ns
     - 218 ns
   * - 1.63 ke-
     - 12.7 ns
     - 341 ns
     - 377 ns
     - 413 ns
     - 393 ns
     - 376 ns
   * - 4 ke-
     - 8.7 ns
     - 736 ns
     - 768 ns
     - 849 ns
     - 801 ns
     - 752 ns
   * - 8 ke-
     - 6.8 ns
     - 1.21 us
     - 1.24 us
     - 1.48 us
     - 1.38 us
     - 1.20 us
   * - 20 ke-
     - 5.1 ns
     - 2.65 us
     - 2.68 us
     - 3.11 us
     - 2.93 us
     - 2.34 us
   * - 40 ke-
     - 4.3 ns
     - 4.53 us
     - 4.55 us
     - 5.00 us
     - 4.89 us
     - 6.07 us

.. image:: dead_time.png

The dead time follows the time over threshold within about 40 ns, because
the reset discharges a large pulse at a constant current of about 1 nA and
the amplifier recovers from saturation before OUT falls back to VTH. The
exception is 40 ke- at ff_hot, where the dead time is 1.9 us longer than the
time over threshold; its cause was not examined. A
channel counting at a mean rate R loses about R times the dead time of the
charges it sees.

Test mode
---------

The tester sets VTH 400 e- above the baseline with the corner's gain, sets
INJ_HI and INJ_LO 1.63 ke- apart from the corner's charge per volt (next
section), writes pulses and half_period, and raises start. The sequencer then
raises INJ_EN for half_period cycles and lowers it for half_period cycles,
pulses times, and counts at most one hit in each period, so a HIT that
chatters on its trailing edge counts once. The count of each period opens two
clocks after its INJ_EN edge, which is the latency of the hit synchroniser,
so a hit from before the first injection is never counted, and the count of
the last period stays open for two clocks after it. done then rises with the
final count as busy falls, and holds until the next burst begins. busy rises
and done falls on the clock that raises the first INJ_EN, two to three clocks
after start rises, so a tester must see busy high before it waits for done.
The tester then sets INJ_HI equal to INJ_LO, waits 200 us, and starts the
zero-charge burst. A good die reads 64 and 0.

The wait is needed because the charge burst lowers the baseline through the
leakage loop (see Rate), and the zero-charge screen must start from the
settled baseline to be as strict as the 400 e- threshold.

HIT must stay high for at least two clock cycles to pass the synchroniser.
The shortest HIT at 1.63 ke- is about 215 ns, so the sequencer can run at its
40 MHz limit, at which the stock flow closes it (setup and hold slack in the
results). The test-mode bench runs it at 20 MHz with half_period = 12, which
halves the bench's run time, and the logic bench runs it at 40 MHz around the
model.

What the screen guarantees is limited. A die reads 64 at 1.63 ke- as long as
its pulse clears the threshold, that is, as long as its gain is above about
28% of the gain with which VTH was set (400 e- against 1416 e- after the
burst's baseline shift). A die with half the gain, which misses 800 e-, still
reads 64. Where detection of 800 e- must be screened, a burst at 800 e- (the
levels scaled by 800/1630) should be added, and reads 64 only for a gain
above about 58% of nominal. The zero-charge burst depends on INJ_HI and INJ_LO
being equal: at the high capacitor corner 1 mV between them is 74 e- on every
edge, on top of a glitch of up to 125 e- on IN (inject_charge bench), so the
two levels should come from one tester source or agree within 0.5 mV. With
the channel's noise of 70 to 77 e- rms (.noise estimate), the margin of
275 e- from that glitch to the threshold is about 3.6 sigma, so a few percent
of good dies can be expected to count one of the 128 zero-charge edges on
silicon. The transistor benches are noiseless in transient and do not show
this.

The counts, levels and thresholds of the test mode at each corner are the
third table of the results above. The charge burst lowers the baseline by up
to about 230 e- by its end, which the 1.63 ke- pulses clear, and after the
200 us wait the zero-charge burst starts within about 10 e- of the settled
baseline.

Power-up
--------

After a supply ramp from 0 V over 1 us, the channel counts 1.63 ke- pulses
from 10 us on at every corner with 1 nA of leakage (rows startup_hits and
startup_false_hits of the sign-off). HIT gives two to four edges while the
supply ramps, which the sequencer never counts, because it counts only after
start. Full settling of the baseline, to within 5% of a 1.63 ke- pulse
(about 4 mV), takes longer, because the leakage loop has a time constant of
about 50 us. Figures from ``make datasheet`` (bench settle), extracted core:

.. list-table::
   :header-rows: 1

   * - Leakage
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 1 nA
     - 158 us
     - 144 us
     - 166 us
     - 187 us
   * - 3 nA
     - 88 us
     - 117 us
     - 41 us
     - 96 us
   * - 0.01 nA
     - over 300 us
     - over 300 us
     - over 300 us
     - over 300 us

At 0.01 nA the rest level is still 5 mV to 8 mV under its settled value at
the end of the 300 us record, because the leakage source then runs far below
its preset current and the loop slews slowly.

Counting after power-up depends on the leakage, because the preset brings the
leakage source up near 1 nA and the loop must then slew to the actual
leakage. With 16 pulses of 1.63 ke- from 10 us, 2.5 us apart (``make
datasheet``, bench startup at 0.01 nA and 3 nA, figures startup_hits and
startup_ready_us):

.. list-table::
   :header-rows: 1

   * - Leakage
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0.01 nA
     - 16 from 10 us
     - 16 from 10 us
     - 16 from 10 us
     - 15, from 12.5 us
   * - 1 nA
     - 16 from 10 us
     - 16 from 10 us
     - 16 from 10 us
     - 16 from 10 us
   * - 3 nA
     - 10, from 25 us
     - 3, from 42.5 us
     - 7, from 32.5 us
     - 16 from 10 us

A tester should therefore wait 50 us after the supply is up before it starts
a burst, or longer where the leakage is above 3 nA.

Leakage range
-------------

The hit count of the count bench (16 x 800 e-, then 16 x 1.63 ke-, false
hits outside 1.5 us after each pulse) holds at every corner over the leakage
below, with the threshold set at that leakage (``make datasheet``, bench
count_range, and the count and count_leak rows of the sign-off at 1 nA and
1.5 nA). Extracted core.

.. list-table::
   :header-rows: 1

   * - Leakage
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0.1 to 10 nA
     - 16, 16, 0
     - 16, 16, 0
     - 16, 16, 0
     - 16, 16, 0
   * - 20 nA
     - 1, 12, 0
     - 16, 16, 0
     - 1, 16, 0
     - 1, 4, 0

The cells give hits of 800 e-, hits of 1.63 ke- and false hits. The runs
between 0.1 and 10 nA were at 0.1, 0.5, 2, 3, 5 and 10 nA. At 20 nA the
threshold run reads a 1.63 ke- peak about four times the nominal one (VTH
97 mV above the baseline at tt against 21 mV at 1 nA), so the threshold is no
longer 400 e-. The cause was not examined, and 20 nA is taken as outside the
working range.

Rate
----

The leakage loop cannot tell a steady pulse rate from leakage, so at a high
rate it lowers the source current into IN, and the baseline between pulses
falls. The table gives the level of OUT 20 ns before the last pulse of a
train from 10 us to 190 us, against the baseline at rest (``make datasheet``,
bench rate, extracted core). A negative shift raises the effective
threshold by the same charge.

.. list-table::
   :header-rows: 1

   * - Rate
     - 1.63 ke- at tt
     - 1.63 ke- at ss_cold
     - 8 ke- at tt
     - 8 ke- at ss_cold
   * - 100 kHz
     - -2.0 mV (-38 e-)
     - -1.8 mV (-41 e-)
     - -33.5 mV (-635 e-)
     - -18.2 mV (-421 e-)
   * - 300 kHz
     - -5.5 mV (-103 e-)
     - -4.9 mV (-114 e-)
     - -60.5 mV (-1144 e-)
     - -38.2 mV (-884 e-)
   * - 1 MHz
     - -13.6 mV (-257 e-)
     - -12.4 mV (-288 e-)
     - -83.8 mV (-1585 e-)
     - -62.3 mV (-1441 e-)

The loop holds the mean of OUT, not its baseline, on the reference, so the
shift is close to the rate times the area of one pulse at OUT. With the
threshold 400 e- above the rest baseline, 800 e- pulses are no longer counted
once the shift passes about 400 e-, which happens with 8 ke- pulses at
100 kHz. Below 100 kHz the rate bench was not run, because its record holds
too few pulses there for the loop to settle.

Injected charge per volt
------------------------

The charge of one INJ_EN edge is Cinj x (INJ_HI - INJ_LO), where Cinj is the
2 um x 2 um MIM capacitor (9.245 fF at the typical capacitor corner) plus the
extracted wiring from its bottom plate to IN. The test-mode bench measures it
at each corner on a copy of the extracted core whose input is held at its
operating point, from a 30 mV step less an equal-levels step, so the
switches' own charge is removed. The figures of the sign-off run (bench
testmode, extracted core) are in the third table of the results above, in fF
and in electrons per volt, with the step that gives 1.63 ke- at each corner.

A tester that programs its levels from that table injects 1.63 ke- within
the table's resolution. With the typical 28.25 mV at every corner, the charge
would be 1730 e- at tt, 2080 e- at the slow corners and 1430 e- at ff_hot.

Channel model
-------------

model/sweptcharge_model.sv is a SystemVerilog model with real-number ports
for chip-level simulation. It solves

    Cf_eff dv/dt = i_in + q_inj - Iex (1 - exp(-v/Vt))

exactly over each time step, passes v through two equal rise poles to OUT,
and adds a seeded Gaussian noise whose rms equals the ENC at the model's own
small-signal peak gain, band-limited by one pole at the rise constant. The
noise is an estimate from .noise, because ngspice devices are silent in
transient. HIT follows OUT against VTH with the discriminator's hysteresis
(3.4 mV, from the trip bench at tt). Detector leakage is taken as supplied by
the leakage loop, so i_in is the signal current alone.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - i_in
     - input real
     - detector signal current in A, positive for electrons, so OUT rises
   * - inj_en
     - input logic
     - a rising edge injects CINJ x (inj_hi - inj_lo) of electrons, the falling edge the opposite
   * - inj_hi, inj_lo
     - input real
     - injection levels in V
   * - vth
     - input real
     - threshold in V
   * - out
     - output real
     - OUT in V
   * - hit
     - output logic
     - high while out is above vth

The parameters (CF_EFF, RISE_TAU, IEX, VT, ENC, BASELINE, CINJ, HYSTERESIS,
SEED, TIME_STEP) default to the typical corner and can be set at run time by
plusargs of the same name in lower case (``+cf_eff=3.1e-15``). The model
bench fits them at each corner from block runs of the extracted core: Cf_eff
from the closed loop's transimpedance at 2 MHz, the rise constant and the
small-signal fall constant from a 50 e- step, Iex as Cf_eff Vt over the fall
constant, and the noise from .noise. It then compares the model with a
separate transistor run of the whole channel at 1.63 ke-. The fitted values
of the sign-off run are the second table of the results above.

The model has no amplifier saturation, no baseline shift with rate and no
power-up, so records of large charges, high rates or start-up must use the
transistor benches.

Layout
------

.. image:: csa_core_layout.png

csa_core is 124.3 um x 116.0 um (14,425 um2), drawn by layout/csa_core.tcl
in Magic from the kit's device generators. Its extraction
(``signoff extract signoff/csa_core.toml``) gives 1046 fF of wiring
capacitance in all, 9.2 fF of it on IN (0.35 fF to FB), 29 fF on the
amplifier node and 46 fF on OUT. The discriminator is not drawn yet.

Plots
-----

The plots are drawn by ``make plots`` (doc/plots.gp, gnuplot) from the bench
outputs that ``make datasheet`` leaves in build/datasheet.
