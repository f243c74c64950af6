Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
Figures come from schematic simulations of the named bench or block at the
named corner.

Operating point at ss_cold
--------------------------

The operating point of the channel with the leakage loop, from an operating
point run of the schematic (``op`` in the pulse deck's header) at ss_cold and
tt, with VTH at 0.70 V.

.. list-table::
   :header-rows: 1

   * - Node
     - ss_cold, 1.62 V
     - tt, 1.8 V
   * - IN
     - 0.699 V
     - 0.667 V
   * - OUT
     - 0.663 V
     - 0.627 V
   * - amp
     - 1.211 V
     - 1.104 V
   * - cascode source
     - 0.236 V
     - 0.231 V
   * - VCAS
     - 1.022 V
     - 0.982 V
   * - VBP
     - 0.341 V
     - 0.565 V
   * - VFB
     - 1.217 V
     - 1.130 V
   * - input replica (RG)
     - 0.663 V
     - 0.627 V
   * - leakage source gate (VL)
     - 0.876 V
     - 1.125 V
   * - transconductor tail
     - 0.258 V
     - 0.272 V

The load's margin above its saturation voltage at the 1.63 ke- peak is 112 mV
at ss_cold (``load_headroom_mv`` of the ``pulse`` bench). OUT sits on RG and
about 36 mV under IN, which is the reset device's reverse drop at rest.

Mirror ratios across model bins
-------------------------------

The first CSA load (one pfet_01v8 of W=20 L=1) mirrored from a W=1.1 L=1
reference carried 7.9 uA instead of 18 uA at tt, and a nanoamp chain built
from W=0.5 outputs against W=11 references gave 19.5 nA instead of 2 nA. The
kit's models are binned by width, and in weak inversion the current per
micron of a pfet_01v8 at L=1 changes by a factor of four between W=1 and
W=20. Every mirror is now built from one finger width per family, with the
ratio set by the number of fingers (nf). The load then carried 17.8 uA.

Load headroom at ss_cold
------------------------

With a W=10 follower and a W=18 L=1 load, ``amp`` sat at 1.31 V at ss_cold
and 1.62 V, so the load was near the edge of saturation at rest and the open
loop gain fell to about 200. The gain at 1.63 ke- was 44 mV/ke- against
68 mV/ke- at tt. The follower was widened to W=30 L=0.15, which lowers ``amp``
by 40 mV, and the load became 18 fingers of W=2 L=2, which halves its output
conductance at the same saturation voltage.

Reset gate kicked by the output
-------------------------------

With VFB taken from a single replica finger at 2 nA, VFB is a node of about
17 MOhm. The gate-drain capacitance of the reset device lifted it by several
millivolts with every pulse, which doubled the reset current for about
100 ns. The nanoamp chain was shortened to two ratios of eight, and eight
replica fingers now carry 15.6 nA, so VFB has an eighth of the impedance and
eight times the gate capacitance.

Bias noise through the load mirror
----------------------------------

The first noise run at tt gave 14 mV rms at OUT, of which 11.7 mV came from the
bias mirror. The load mirrors its reference with a ratio of 18, so the noise
of the reference diode and of the NMOS that feeds it reaches the load current
18 times over. A 5 pF PMOS capacitor (W=30 L=20) was added from VBP to VDD
and a 1 pF NMOS capacitor on VCAS, which brought the bias mirror's share down
to about 1.6 mV. The VBP capacitor later grew to W=40 (see Noise at the slow
and fast corners).

Relaxation oscillation of the reset loop
----------------------------------------

After a 1.63 ke- pulse the channel fell into a limit cycle of about 240 ns
between 40 mV below and 65 mV above its baseline, even with every bias held
by an ideal source. It did not change with the integration method or with
tolerances down to reltol = 1e-7. The reset device was W=1 L=4, and at its
operating point near threshold with 0.66 V of source-body bias the model gives
it 6.0 fF of gate-drain capacitance and -2.4 fF of drain-source
transcapacitance. The negative transcapacitance sits between OUT and IN, in
parallel with the 2 fF feedback capacitance, and gave positive feedback as
OUT fell back through its baseline. At L=1 the same figures are 0.72 fF and
-0.19 fF. The reset device and its replica fingers are now W=1 L=1, and
the return after 1.63 ke- is monotonic at every corner.

Integration method
------------------

With the default trapezoidal method, a lone reset device stepped between two
fixed voltages showed nanoampere currents for microseconds after each edge,
with all its terminals held. These are errors of the method, comparable to
the 1 nA signal currents of the reset. Every channel bench uses the gear
method with reltol = 1e-5. The input node is a virtual ground that must hold
to microvolts, and at the default tolerance the tail of the return moved by
several millivolts between runs.

Noise at the slow and fast corners
----------------------------------

The first whole-channel run gave 83.0 e- at tt but 91.9 e- at ss_cold,
92.3 e- at ss_hot and 91.2 e- at ff_hot, against the specification's 90 e-.
In the first attempt the band-limiting MIM capacitor on ``amp`` grew from
3 um x 3 um to 3.5 um x 3.5 um, which narrows the noise bandwidth of the
series sources, and the VBP decoupling grew from W=30 to W=40 at L=20. The
noise became 79.5 e- at tt and 87.9 e- at ss_hot, the worst corner, while the
rise time at ss_hot grew from 23.5 ns to 26.2 ns and the walk from 11.6 ns to
12.5 ns. The margin is 2%, and the layout will add capacitance on IN.

The contributions below come from the same .noise run, each device's
integrated output noise divided by the channel's gain at that corner.

.. list-table::
   :header-rows: 1

   * - Source
     - tt (e-)
     - ss_hot (e-)
   * - Input device, thermal
     - 48
     - 51
   * - Input device, 1/f
     - 34
     - 36
   * - Reset device, shot
     - 33
     - 40
   * - PMOS load
     - 29
     - 29
   * - Bias mirror through VBP
     - 20
     - 25
   * - Detector leakage, shot
     - 19
     - 23
   * - Total
     - 79.5
     - 87.9

Reset current over corners
--------------------------

The excess reset current follows from the drop OUT - IN at rest, because the
reset device carries exactly the 1 nA leakage there in weak-inversion triode,
so Iex = 1 nA x exp(-V0/Vt) / (1 - exp(-V0/Vt)). V0 is the ``reset_drop_mv``
figure of the ``pulse`` bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - V0 at rest
     - Iex
     - Return to 5%
   * - tt
     - 22.4 mV
     - 0.73 nA
     - 437 ns
   * - ss_cold
     - 28.4 mV
     - 0.42 nA
     - 775 ns
   * - ss_hot
     - 29.1 mV
     - 0.60 nA
     - 608 ns
   * - ff_hot
     - 19.5 mV
     - 1.07 nA
     - 311 ns

Iex at ss_cold lies under the planned window of 0.5 to 1.5 nA. The return
still meets its limit there, but the mismatch samples at tt already show the
margin is too thin (see the pending list).

Discriminator
-------------

A first pair of W=4 L=1 left the tail with 10 mV of drain voltage at 0.55 V
common mode, because nfet_01v8 needs about 0.6 V of gate drive at ss_cold.
A wider pair helped but could not cure it. The tail has 0.1 V from a common
mode of about 0.72 V at ss_cold, which the channel's baseline (0.72 V at
ss_cold) just reaches. Below that the trip point stays correct and the stage
is slower.

Width ratios of narrow pfet_01v8 loads gave 12 to 16 mV of hysteresis and an
offset of the same size, for the same binning reason as in the bias mirror.
Every ratio is built from equal 0.5 um fingers.

Diode loads feeding a current comparator were fast but gave 7 to 11 mV rms of
offset, and a plain mirror load gave 4 mV with 8 to 13 ns of walk. The load
is now seven mirror fingers against eight diode fingers with one diode finger
on the output, which holds the first stage's gain near 6 and its swing near
0.15 V.

The hysteresis switch first took its drive from the slow gain-stage output,
which gave no hysteresis or a negative one, and it sat on the tail side,
where HIT's falling edge put a 4 mV glitch on OUT. It is now driven from HIT
and sits on the drain side, so its only glitch comes as HIT rises, in the
direction of the decision.

A .dc sweep puts the trip point at -3.5 mV against -0.6 mV from slow
transient ramps, because the comparator is bistable around the trip. Trip
points come from transient ramps.

Injection
---------

The first injection switches, transmission gates with their bodies on the
rails driven by two inverters, gave a glitch of up to 1300 e- with equal
levels. Channel charge passed from one switch to the other, and the two drive
phases were 80 ps apart. Even an ideal, perfectly timed drive left 600 to
930 e- at 0.3 V and 1.2 V. A 100 fF MIM capacitor now holds the bottom plate,
which divides the switches' channel charge about ten times, and the switch
wells sit on the tester levels (n-well on INJ_HI, p-well on INJ_LO in deep
n-well) to lower their on-resistance. The glitch with equal levels is 112 to
150 e- into an ideal virtual ground. INJ_LO must never exceed INJ_HI by a
diode drop. Near 0.85 V the switches are weakest, and the 1.63 ke- step took
45 ns to settle to 1% at ss_cold, so the benches use levels near 0.45 V,
where it settles in under 5 ns.

Make-before-break switching gave 30 to 60 e- at tt with ideal drives but up
to 360 e- at ss_cold, and current-starved drivers let the model's channel
charge push a drive node to 2.8 V. Neither was kept.

Reset current under mismatch
----------------------------

In the mismatch run at tt (30 samples) the drop OUT - IN at rest spreads from
14.7 mV to 46.5 mV (sigma 7.3 mV), and the return after 1.63 ke- reaches
1741 ns in the worst sample. The reset current follows the gate-source
voltages of the input device against its replica and of the reset device
against its replica fingers, each through an exponential, so a few
millivolts of offset move Iex by tens of percent. Three sizings were tried on
a copy of the netlist, each with the mismatch bench at tt and the pulse,
noise and loop benches at tt and ff_hot. None was kept.

.. list-table::
   :header-rows: 1

   * - Sizing
     - Drop sigma
     - Worst return
     - Side effects
   * - Reset device W=4 L=1, input replica two fingers
     - 3.4 mV
     - 758 ns
     - Effective feedback 0.98 fF at tt, phase margin 36 deg at ff_hot,
       noise 107 to 130 e-
   * - Input replica two fingers (2 uA more supply)
     - 5.3 mV
     - 1003 ns
     - None seen
   * - Reset device W=2 L=1, input replica two fingers
     - 4.0 mV
     - 849 ns
     - Noise 85.4 e- at tt and 95.8 e- at ff_hot, phase margin 64 deg

A wider reset device brings its own mismatch down, but its negative
drain-source transcapacitance grows with its width and eats the 2 fF of
feedback capacitance, which raises the noise past the specification's limit.
Raising the nominal reset current instead would add shot noise to a noise
margin of 2%. The sizing has to be settled together with the noise budget.

Leakage loop
------------

The reset under mismatch was solved with the slow leakage path of the
sweptcharge architecture (section Reset after the first channel): a PMOS
source supplies the detector leakage into IN, and a transconductor holds OUT
on a reference by trimming that source through a loop filter. Five
arrangements were simulated before the one in circuits/ was kept. Figures are
from the ``pulse``, ``noise``, ``loop`` and ``recovery`` benches on copies of
the schematic, and from the ``mismatch`` bench with 30 samples.

.. list-table::
   :header-rows: 1

   * - Arrangement
     - Result
     - Kept
   * - Reset device at zero drop: OUT held on the replica source at IN's
       level, replica units at 1 nA
     - Noise 82.2 e- at tt against 79.5 e- for the first channel. The
       small-signal feedback fell from 1.98 fF to 1.65 fF (transimpedance
       at 4 MHz) while the pulse peak stayed at 101 mV.
     - No
   * - Reset device shrunk at zero drop
     - W=0.42 L=0.42 gave 72.4 e- and W=0.5 L=0.5 73.2 e- at tt, but 30
       samples returned in 112 to 1445 ns and 147 to 1072 ns
     - No
   * - Forward drop, OUT nVt ln 2 above the reference from a 2:1 pair
     - The reset device's rest current exceeded the leakage, the loop
       railed with the source off, and the channel was the first one again
     - No
   * - Reverse drop, OUT nVt ln 3 under the reference from a 3:1 mirror
     - 76.7 e- at tt and 85.4 e- at ff_hot. The replica ran at 0.24 nA a
       unit, and its node took over 25 us to charge at power-up.
     - No
   * - Reverse drop from the reference: input replica at half the input
       device's current density, symmetric transconductor
     - Iex equals the replica unit's current, replica units at 1 to 1.5 nA,
       noise within 83 e- (see Noise with the leakage loop)
     - Yes

The zero-drop failure is a property of the model. An operating-point sweep of
a lone W=1 L=1 reset device with its source at IN's level gives a
drain-to-source transcapacitance (d Qsource / d Vdrain) of 0.87 fF at zero
drop, 0.36 fF at +20 mV, 0.14 fF at +40 mV, 0.45 fF at -20 mV and 0.25 fF at
-40 mV. It subtracts from Cf only in small signal, so the series noise gain
rose by about 20% with no gain to show for it. The capacitance scales with
both W and L (W=1 L=0.5 gave 76.0 e-, W=2 L=0.5 82.5 e-, W=0.42 L=1.5 77.9 e-
and W=0.42 L=3 95.1 e- with 50 degrees of phase margin), while threshold
mismatch grows fast below 1 um2. Forty seeds of a lone diode-connected device
at 1 nA gave sigma(VGS) of 15.0 mV at 0.5 x 0.5 um, 5.1 mV at 1 x 1 um,
8.2 mV at 0.42 x 1.5 um and 1.9 mV at 2 x 2 um. The reset device therefore
keeps W=1 L=1. At this step it rested at a reverse drop of 35 to 45 mV,
which the falling-edge rebound later cut to 16 to 23 mV (see Rebound after
the falling injection edge).

With the reverse drop taken from the reference, the reset device's current is
Irep [exp((RG - IN)/Vt) - exp((RG - OUT)/Vt)], so at rest it carries about
0.75 Irep from IN to OUT, and a pulse discharges Cf with exactly Irep above
that. The input device's mismatch against its replica moves only the rest
current, and the source supplies whatever the rest current and the leakage
need. The table is of this step (24 replica units on the schematic with
estimated wire loads). The final design has 32 units at about 1 nA and its
figures are in the README.

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica unit (Iex)
     - Source current at rest
     - Return to 5%
   * - tt
     - 1.31 nA
     - 1.91 nA
     - 383 ns (with 16 units at 1.3 nA)
   * - ss_cold
     - 1.17 nA
     - 1.67 nA
     - 30 samples within 273 to 675 ns
   * - ss_hot
     - 1.21 nA
     - 1.75 nA
     - 490 ns
   * - ff_hot
     - 1.45 nA
     - 2.19 nA
     - 314 ns

Preset diode kick
-----------------

The first preset diode was one source unit at 1 nA, about 36 MOhm. The
transconductor's output current flows through the filter capacitor into that
diode, so a pulse that saturated the transconductor lifted VL by up to 36 mV
within nanoseconds, the source's current nearly tripled, and OUT undershot
its baseline by 3 to 8 mV for microseconds. With replica units at 0.5 to
0.65 nA the return at tt took 1296 to 2104 ns. The diode became 8 and then 32
units at 31 nA (about 1 MOhm), which brought the return at tt to 407 ns.

Reference filter at ss_hot
--------------------------

The first reference filter was an nfet W=0.42 L=20 in triode. At ss and
70 C ngspice found no operating point for the channel (NaN on IBIAS, and a
lone device failed the same way). The same device at L=4, 8, 10 and 15
converged at every corner. It is now L=8, about 200 kOhm.

Start-up of the nanoamp nodes
-----------------------------

After a 1 us supply ramp the first leakage loop settled only after 30 us at
tt. Its bias node VLN charged 25 gate units of W=1 L=4 from 15.6 nA (about
20 us), the preset diode sank 8 nA into 8 units, and the replica at 0.24 nA a
unit charged VFB in about 11 us. The loop-bias units became W=1 L=1, the
preset diode 32 units at 31 nA, and the replica units carry Iex itself
(1.3 nA). The channel then reaches its operating point about 8 us after the
ramp at tt. While OUT sits high during those microseconds the transconductor
winds VL up. A 1 nA tail into 1 pF left OUT 25 mV under its baseline for tens
of microseconds, so the tail was cut to a quarter and the filter to 0.5 pF.

A supply ramp run on the kept schematic then showed OUT drifting further down
for more than 100 us (0.589 V at 120 us against 0.627 V at rest, tt). The
transconductor's mirror diode (two W=2 L=8 units) starts at VDD and is pulled
down by only a third of a nanoampere, so for over 100 us the mirror gave no
current and the sense side alone pulled VL down. The mirror units are now
single W=1 L=4 devices (4 um2). OUT then stays within 17 mV of its final
baseline from 6 us after the ramp at tt (14 mV at ss_cold) and settles with
the loop's time constant of about 50 us. The transconductor's offset grew,
and the slowest of 30 mismatch samples at ss_cold returned in 709 ns instead
of 675 ns.

Noise with the leakage loop
---------------------------

The schematic noise was brought under 83 e- at every corner in these steps,
each run with ``noise`` and ``pulse`` on a copy of the schematic. The rise
time is the limit that trades against the series noise, so it is given for
the slowest corner.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_hot
     - ff_hot
     - Rise at ss_hot
   * - First channel
     - 79.5 e-
     - 87.9 e-
     - 
     - 26.2 ns
   * - Leakage loop at zero drop, reference filter on VBP
     - 82.2 e-
     - 
     - 
     - 
   * - Reverse drop of 37 mV, MIM band limit
     - 76.7 e-
     - 80.7 e-
     - 85.4 e-
     - 25.7 ns
   * - MOS gate band limit of the same size
     - 77.2 e-
     - 82.4 e-
     - 84.6 e-
     - 23.6 ns
   * - MOS band limit W=5
     - 73.7 e-
     - 79.6 e-
     - 80.9 e-
     - 27.8 ns
   * - Reverse drop from the reference
     - 72.4 e-
     - 79.3 e-
     - 79.1 e-
     - 29.2 ns
   * - PMOS mirror units W=2 L=4, band limit W=3
     - 
     - 82.9 e-
     - 81.7 e-
     - 26.3 ns
   * - Input branch 22 uA, band limit W=4
     - 72.5 e-
     - 80.5 e-
     - 79.2 e-
     - 26.1 ns
   * - Replica units at 1.3 nA (kept)
     - 72.8 e-
     - 80.4 e-
     - 80.1 e-
     - 25.0 ns

The MIM band-limit capacitor follows the capacitor corner, which is high at
the slow corners and low at ff_hot, so the rise time spread from 18.3 ns to
25.7 ns and the noise band was widest at ff_hot. A gate capacitor follows the
transistors instead. PMOS mirror units of L=4 run at a larger overdrive than
L=2 ones and lower the load's noise, but they also raise the open-loop gain,
which took 0.3 fF out of the effective feedback and slowed the rise, so the
band limit was made smaller at the same time.

The drop and band-limit changes that followed for the falling-edge rebound
and the extracted core (see below) lowered the noise further. The final
schematic, now without estimated wire loads (``noise`` with ``--schematic``),
gives 68.7, 72.7, 74.9 and 73.9 e- at tt, ss_cold, ss_hot and ff_hot and
76.0 e- at ff, 1.62 V, 70 C, and the extracted core gives the figures in the
README.

Each device's share of the kept schematic below is its integrated output
noise from the same .noise run divided by the channel's gain at that corner.
It was taken on the design with the 40 mV drop, before those changes.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Input device (of which 1/f)
     - 57.2 (33.5) e-
     - 58.6 (37.2) e-
     - 61.7 (35.5) e-
     - 62.8 (33.7) e-
   * - Reset device
     - 24.9 e-
     - 26.3 e-
     - 27.9 e-
     - 27.7 e-
   * - PMOS load
     - 23.8 e-
     - 23.0 e-
     - 25.3 e-
     - 27.3 e-
   * - Leakage source
     - 18.9 e-
     - 20.3 e-
     - 24.0 e-
     - 21.3 e-
   * - Detector leakage
     - 16.9 e-
     - 21.1 e-
     - 20.0 e-
     - 16.1 e-
   * - Total
     - 72.6 e-
     - 75.8 e-
     - 80.2 e-
     - 79.7 e-

Rebound after the falling injection edge
----------------------------------------

The falling INJ_EN edge puts 1.63 ke- of the opposite charge on IN. With the
reset device resting 40 mV in reverse and its replica units at 1.3 nA, OUT
fell 86 mV and then rebounded 31 mV above its baseline at tt, past the
400 e- threshold, so ``inject_fall_hits`` read 1. The first channel
rebounded 5 mV on the same edge. At the bottom of the dip the reset device
conducts Iex exp(d/Vt) in reverse (18 nA here), which clears the charge in
a few nanoseconds, faster than the amplifier follows, so more charge leaves
IN than came in (IN undershot by 0.7 mV). A 1 MOhm series resistance on the
reset device's drain left the rebound at 27 mV, and adding 100 fF to it
gave 100 e- of noise. The rebound grows with Iex, with the reverse drop and,
through the depth of the dip, with a smaller Cf or a smaller band-limit
capacitor.

.. list-table::
   :header-rows: 1

   * - Netlist (extracted core unless noted)
     - Rebound tt / ss_cold
     - Threshold tt / ss_cold
     - Gain at ss_cold
   * - Reverse drop 40 mV, Iex 1.3 nA, Cf W=4, band limit W=4
     - 24.1 / 29.3 mV
     - 20.7 / 16.9 mV
     - 42.4 mV/ke-
   * - Reverse drop 15 mV, Iex 1 nA, band limit W=2.5
     - 8.9 / 10.8 mV
     - 21.3 / 16.0 mV
     - 40.0 mV/ke-
   * - Same, Cf W=3.4, band limit W=1.5
     - 25.9 / 25.9 mV
     - 24.0 / 17.2 mV
     - 42.9 mV/ke-
   * - Reverse drop 19 mV, Cf W=3.7 (a miss at ss_cold)
     - 16.8 / 20.1 mV
     - 22.4 / 16.8 mV
     - 42.0 mV/ke-
   * - Reverse drop 19 mV, Iex 1 nA, Cf W=4, band limit W=2.5 (kept)
     - 10.7 / 13.6 mV
     - 21.3 / 16.2 mV
     - 40.6 mV/ke-

The kept point traded the last of the gain margin at ss_cold for a rebound
that stays under 85% of the threshold. With the L=3 mirror units that
followed, the gain at ss_cold is 43.3 mV/ke- and the rebound there 15.1 mV
against a threshold 17.3 mV above the baseline (inject bench), 9.2 mV against
21.0 mV at tt. A slower return edge of the injection
bottom plate would remove the rebound, but a MOS resistor of about 1 MOhm
cannot hold its value over the 0.3 to 1.2 V range of INJ_HI, and a weaker
high-level switch carries more channel charge onto the bottom plate.

Schematic noise at the smaller drop
-----------------------------------

The drop sweep also moved the noise. On the schematic with Iex at 1 nA and
the band limit at W=4, the noise was 67.4, 63.2 and 58.5 e- at tt for drops of
23, 15 and 7 mV, but 78.6 e- at tt and 86.8 e- at ss_hot where the drop came
out at +2 to +7 mV, and 82.2 e- with the loop holding it at zero. Close to
zero drop the result depends on the sign of the drop in the model, and
mismatch spreads the drop by about 5 mV rms, so the kept design rests at
-16 to -23 mV.

Extracted core
--------------

The first extraction of the core (drawn from the schematic with Iex at
1.3 nA and the 40 mV drop) added 9.2 fF on IN, 0.35 fF from IN to FB,
30 fF on AMP and 46 fF on OUT, 23 fF of it the follower's p-well against its
deep n-well. The gain at ss_cold fell from 52.5 to 42.4 mV/ke- and the walk
at ss_hot rose from 13.2 to 14.5 ns. The band-limit capacitor was cut from
W=4 to W=2.5 to give back the rise time. With the later changes (L=3
mirror units, see Headroom with slow pfets) the walk is 13.7 ns and the noise
77.0 e- at worst.

Layout
------

The failures below were met while drawing the core with the kit's
generators in Magic.

- A script procedure named ``snap`` hid Magic's own command, which the
  generators call, and every device came out empty. It was renamed.
- The first floorplan put 0.54 fF between IN and FB, which cost 17% of the
  gain, because the Cf device's FB stripes sat beside the input device's
  gate and a gate strap crossed them. The row is now input device, reset
  device, Cf, with no gate strap on Cf, which leaves 0.35 fF, 0.28 fF of it
  inside the two devices themselves.
- FB ran parallel to RG for 6.9 fF. The FB spine moved to the far left and
  FB now runs beside VL, where 5.1 fF lands on the 0.5 pF filter node.
- Magic reported via.5a on 1862 first vias, because the metal 1 around each
  via existed only inside the device cells. It is now painted in the top
  cell too.
- Metal 1 notches appeared where a source was bridged to its tap ring, and
  the Cf device's unused gate pad was under the metal 1 minimum area. The
  bridges moved to the strap band and single-finger pads were grown.
- Two VDD pfet groups 1 um apart broke the n-well spacing. They now abut.
- The reset device's length and the leakage preset's sink cannot be changed
  in the device table alone: at L=2 or L=4 the reset device shorts FB to the
  substrate tie, and a six-unit sink broke LVS. Both need their placement
  redrawn.

Start-up at ff_hot
------------------

After a 1 us supply ramp the start-up bench first counted 16 of 16 pulses at
tt, ss_cold and ss_hot but 15 at ff_hot. HIT last falls 5.9 to 6.6 us after
the ramp starts, and the first pulse comes at 10 us. OUT then sat 31 mV (tt)
to 52 mV (ff_hot) under its final baseline for about 40 us, because the
preset source current (about 2 nA) lay above the 1.5 nA that the loop settles
at, and the transconductor winds VL down while its mirror node comes down
from VDD. A sink of six units broke the drawn wiring (see Layout). The eight
sink units are now 0.75 um wide instead of 1 um, which puts the preset near
1.45 nA, and the bench counts 16 of 16 at every corner with OUT 23 mV (tt)
and 47 mV (ff_hot) under its final baseline at the first pulse.

Headroom with slow pfets
------------------------

The crossing run on the extracted core (``make crossings``) gave
37.8 mV/ke- at fs, 1.62 V, 0 C, under the specification's 40 mV/ke-. The L=4
PMOS mirror units need about 0.21 V above saturation, and with slow pfets the
load had 79 mV of margin left at the 1.63 ke- peak, so the open-loop gain
fell. The mirror units are now L=3. That corner gives 40.6 mV/ke- and ss_cold
43.3 mV/ke- (from 40.6), for 0.5 e- more noise at tt.

The same run gave a zero-charge injection glitch of 208.7 e- at sf, 1.98 V,
70 C, over the project's 200 e-. The bottom-plate reservoir grew from
7 um x 7 um to 8 um x 8 um and the glitch there is 167 e- (on the schematic
injection block, which that bench then used). The reservoir is now
10 um x 10 um (Injection glitch on the drawn core).

Crossings
---------

Each block's shortest bench ran once at the crossings that the
specification's ranges allow, from ``make crossings``
(signoff/crossings/sweptcharge_crossings.toml, which CI does not run), with
the core extracted from its layout and the discriminator and the injection
block on their schematics. Every row is met at every crossing except the
noise stretch row. The first run found two misses, which were mended and are
described under Headroom with slow pfets.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (mV/ke-)
     - Rise (ns)
     - Noise (e-)
     - Return (ns)
     - Phase margin (deg)
     - Trip at 0.55 V (mV)
     - Discriminator walk (ns)
     - Zero-charge glitch (e-)
   * - ss, 1.98 V, 0 C, passives high
     - 55.6
     - 20.0
     - 66.6
     - 429
     - 82.2
     - -0.9
     - 2.6
     - 139
   * - ss, 1.98 V, 70 C, passives high
     - 55.0
     - 21.3
     - 73.8
     - 437
     - 81.5
     - -1.2
     - 2.1
     - 121
   * - ss, 1.62 V, 0 C, passives low
     - 43.5
     - 19.4
     - 73.6
     - 490
     - 94.8
     - -0.4
     - 3.1
     - 83
   * - ff, 1.62 V, 70 C, passives low
     - 49.9
     - 21.0
     - 77.1
     - 464
     - 85.7
     - -0.9
     - 1.5
     - 92
   * - ff, 1.62 V, 0 C, passives low
     - 49.4
     - 18.1
     - 70.2
     - 454
     - 87.4
     - -0.6
     - 1.6
     - 94
   * - ff, 1.98 V, 70 C, passives high
     - 52.1
     - 20.5
     - 76.9
     - 437
     - 82.8
     - -1.7
     - 1.3
     - 145
   * - fs, 1.62 V, 0 C
     - 40.6
     - 18.7
     - 75.8
     - 503
     - 98.2
     - -0.7
     - 3.0
     - 94
   * - fs, 1.98 V, 70 C
     - 53.7
     - 20.8
     - 73.8
     - 444
     - 82.2
     - -1.6
     - 1.8
     - 122
   * - sf, 1.62 V, 0 C
     - 50.7
     - 19.6
     - 70.0
     - 449
     - 86.4
     - -0.2
     - 1.9
     - 134
   * - sf, 1.98 V, 70 C
     - 53.7
     - 21.2
     - 75.9
     - 432
     - 82.0
     - -1.1
     - 1.6
     - 167

Benches and figure script
-------------------------

The recovery figure first came from a 2.5 us record after the pulse. A reset
device drawn 50% long returned after 3.4 us at ss_cold, so the figure script
stopped with no value instead of printing a miss. The record is now 5.7 us
after the pulse.

The supply bench first left VTH at 0.70 V, which lies under the ss_cold
baseline of 0.72 V, so the discriminator sat tripped and its current was not
the idle one. The bench now sets the threshold 400 e- above the corner's
baseline, as the counting benches do, from one shared control script
(benches/threshold.ngs).

In the noise bench a save list that narrowed the transient's vectors also
left the .noise analysis with nothing to store, and ngspice aborted it. The
noise analysis now runs before the save list.

The tests of the figure script found three faults in it. The hit count summed
edges over the windows, so a double edge in one window hid a missed pulse in
another. A pulse now counts once, and every further edge in its window counts
as a false hit. The loop figure counted only falling unity crossings, so a
gain that rose through unity again passed. Every crossing now counts, and
exactly one falling crossing is accepted. The scalar files were parsed as Tcl
lists with Tcl's number rules, so a stray brace gave an error naming no file
and a leading zero read as octal. They are now split on white space and read
as plain decimals.

The bench helpers found four more faults. Scalars are parsed as doubles, so a
pulse count of 16 became 16.0 and broke a list index; counts are now checked
to be whole and converted. ``alterparam MC_MM_SWITCH=0`` with ``reset``
removes mismatch for the nominal threshold, and the switch must be restored to
the run's own value, read back through a source set to ``{MC_MM_SWITCH}``,
because a fixed 1 would give the unsampled run seed 1's draw.
``threshold.ngs`` prints ``rest``, so the mismatch deck's own rest
measurement is named ``sample_rest`` to avoid one name printed twice. An
off-window sample's input can sag far enough to starve the leakage diode, so
the mismatch bench holds the leakage to 1 nA only for samples inside the
window and prints ``leak_na`` for the others. The start-up bench first
counted HIT edges during the supply ramp as false hits and fired its first
pulse at 4 us, while HIT is still high for 6 us after power-up. Power-up edges
are now counted apart as ``startup_ramp_edges``, with the time of the last
fall as ``startup_settle_us``, because the tester counts only after it starts
a burst.

Test sequencer
--------------

The first sequencer cleared its one-hit flag and opened its count at the
inj_en edge itself. Because HIT and start pass synchronisers of the same
length, a hit that rose in the two or three clocks between the start and the
first injection was counted (logic bench case hits_before_injection, count 1
against 0). Each period's count now opens two clocks after its inj_en edge,
the latency of the hit synchroniser, so every hit falls in the period in which
it rose. The same reading found that rst_n was released straight into the
flip-flops, which meets recovery and removal only if the tester releases it
clear of a clock edge. rst_n now asserts at once and is released through two
flip-flops. With these changes and those of the review below, the stock flow
gave 17.15 ns of setup slack, 0.082 ns of hold slack and no routing violation
in the CI run.

The logic bench first ran the model at its 0.1 ns step, which took three
minutes. The bench runs it at 1 ns, which still resolves the rise poles and
the threshold crossing well inside a 25 ns clock, in 11 s. On a 50 um die the
stock flow stopped in placement at 163% utilisation, so the die is 80 um.

Channel model
-------------

The first model compared OUT with VTH with no hysteresis, and with its noise
on HIT gave 418 edges for 64 injections in the logic bench, since every noise
draw near the threshold made an edge. The model now has the discriminator's
hysteresis (3.4 mV at tt, from the trip bench), which gave 104 edges for 64,
and the sequencer's one-hit rule still takes one from each period.

Its noise was first scaled to ENC times q over Cf_eff, while the ENC of the
fit is the integrated .noise output over the model's own gain, which is about
10% under q over Cf_eff because the reset acts during the rise. The model's
output noise then came out 12% above the transistors' .noise output at tt. The
noise is now referred to the model's small-signal peak gain, computed from its
own recurrences at the start of a run.

The model bench's block runs showed two effects that the model leaves out,
with every corner still within 10% of the transistors (2.2% at tt, 6.1% at
ss_cold). The extracted core has 7.2 fF from FB onto the leakage loop's VL
and VPRE, so 1.63 ke- lifts VL by 7.2 mV within 40 ns at ss_hot. That cuts
the source current into IN by about 0.25 nA during the pulse, which cancels
part of the reset current, so the transistor gain at the hot corners is up to
5% above the model's, and the tail undershoots by 1.8%. At ss_cold the
amplifier's gain at the 1.63 ke- peak falls from 302 to 178 with 108 mV of
load headroom, which takes about 5% off the transistor gain, and the model,
fitted at small signal, reads 6% high.

Datasheet benches
-----------------

The dead-time bench first gave ngspice a stop time written as a brace
expression, which ``tran`` does not evaluate, so every bisection run was
aborted. The stop time is now computed into a variable. The rate bench first
swept down to 10 kHz, where its 180 us train holds one pulse and the level was
read ahead of that pulse, so it printed a shift of zero. The rate sweep now
starts at 100 kHz. The count over the leakage range first ran at 0.01 nA,
where the diode model carries 0.0107 nA and the count bench's check of the
leakage to 1% stops it, so the range starts at 0.1 nA.

Baseline shift at high rate
---------------------------

The leakage loop holds the mean of OUT on the reference, so a pulse train
lowers the baseline by about the rate times the area of one pulse. 8 ke- at
100 kHz lowers it by 635 e- at tt, more than the 400 e- threshold, so 800 e-
is then missed. No row of the specification bounds the rate, and nothing in
the circuit was changed. A loop that senses only the baseline (for example
with its transconductor gated off while HIT is high) would remove most of the
shift, and is not built. The shift is tabulated in the datasheet.

Start-up against leakage
------------------------

The preset brings the leakage source up near 1.45 nA, so at other leakage the
loop must slew before the channel counts. At 3 nA the start-up bench counts
10, 3, 7 and 16 of 16 at tt, ss_cold, ss_hot and ff_hot, with counting from
25 us, 42.5 us, 32.5 us and 10 us after the ramp. At 0.01 nA ff_hot misses
the first pulse only. The specification's leakage is 1 nA, where every corner
counts 16 from 10 us, so nothing was changed, and the datasheet asks the
tester to wait 50 us after power-up.

Test-mode bench
---------------

The first test-mode deck measured the threshold with ``reset`` between
transients, which a d_cosim instance does not survive ("This VVP simulation
has already run and can not be reused"). The bench is now a command that runs
three decks: the threshold, the injected charge per volt on a copy of the core
with its input held, and the two bursts. With an XSPICE device present ngspice
lowers trtol to 1, so the burst deck sets ``xtrtol=7``, the default of every
other bench. Times formatted to six digits collapsed the second start pulse's
0.5 ns edge into a step, and are now written to nine.

The inject bench and the first test-mode deck used 28.25 mV between INJ_HI and
INJ_LO at every corner, which is 1630 e- only on the MIM capacitor's typical
9.245 fF. The extracted core adds 0.56 fF of wiring from the bottom plate to
IN, and the capacitor corners move the whole by about 20%, so the step
injected about 1730 e- at tt, 2080 e- at ss and 1430 e- at ff_hot. Both
benches now take the step from the corner's charge per volt, measured on the
held copy from a 30 mV step less an equal-levels step.

At 40 MHz with a half period of 40 cycles the burst deck took about 20 minutes
a corner, because every clock edge is a breakpoint (about 1060 timepoints a
microsecond against 144 without a clock). It also showed that the charge
burst lowers the baseline through the leakage loop by 134 to 160 e-, since the
positive pulse has far more area at OUT than the quickly discharged negative
one, and that the zero-charge burst began 118 to 140 e- low, so its screen
stood near 540 e- rather than 400 e-. The bench now runs the sequencer at
20 MHz with a half period of 12 cycles (0.6 us, still more than the return
time), and the tester waits 200 us between the bursts with the clock stopped.
The zero-charge burst then starts within 8 e- (tt) and 10 e- (ss_cold) of the
settled baseline, and a corner takes about 12 minutes.

The test-mode script and the model bench were written with an ngspice runner
each. Only the model bench's wrote the run folder's init file, so the
test-mode decks ran on ngspice's default of two threads. The two command
benches now share one runner in the figure script, which sets one thread and
checks the log and the outputs of every deck. Its first version set the source
path with ``set``, which folds the path to lower case, so in a clone under a
folder with capital letters neither command bench found the fixture's
includes and CI failed. The path is now set with ``setcs``. The next CI run, in
the same kind of folder, found that ngspice folds the case of d_cosim's
sim_args as well, so Icarus could not open the sequencer's image, the
co-simulator had no ports, done never rose, and the bench failed on its
missing readback. The image is now copied into the run folder and named
relative to it, and the runner also fails a run on a file that d_cosim could
not open or a port count that it did not match.

Crossings of the model and the injection
----------------------------------------

The model bench and the inject bench were run once at the ten crossing
corners (``make crossings``, extracted core). The inject bench gives one hit
on the rising edge, none on the falling edge and none elsewhere at every
crossing. The model agrees with the transistors within 10% at every crossing,
with the least margin at the hot corners with a high supply, where the
transistor gain is raised by the output's coupling onto the leakage loop
(Channel model above):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Model error
     - Model gain
     - Transistor gain
   * - ss, 1.98 V, 0 C
     - 2.7%
     - 54.1 mV/ke-
     - 55.6 mV/ke-
   * - ss, 1.98 V, 70 C
     - 8.1%
     - 50.6
     - 55.0
   * - ss, 1.62 V, 0 C, low passives
     - 6.0%
     - 46.0
     - 43.4
   * - ff, 1.62 V, 70 C
     - 2.9%
     - 48.4
     - 49.8
   * - ff, 1.62 V, 0 C
     - 3.1%
     - 50.9
     - 49.4
   * - ff, 1.98 V, 70 C, high passives
     - 3.8%
     - 50.1
     - 52.1
   * - fs, 1.62 V, 0 C
     - 7.1%
     - 43.5
     - 40.6
   * - fs, 1.98 V, 70 C
     - 8.0%
     - 49.3
     - 53.7
   * - sf, 1.62 V, 0 C
     - 3.5%
     - 52.5
     - 50.7
   * - sf, 1.98 V, 70 C
     - 3.8%
     - 51.6
     - 53.7

The review of the test mode (design review, T1 to T9) found three faults in
the sequencer. With a half period of one cycle the count of the last period
opened as the burst ended, so pulses = 1 read 0. The count now stays open for
two clocks after the last period, in a state of its own, and busy covers
them. A burst of zero pulses gave done at once with no handshake, so a tester
waiting for busy could hang; it now raises busy for those two clocks as well.
A start left high through a reset was taken as a new edge after the release;
its synchroniser now resets high. The logic bench gained the cases
short_half_period and start_through_reset, each of which fails on the
sequencer before the change.

The whole CI run (``.ci/run`` on a fresh clone of 074f088, empty HOME, 8
cores) took 24 min 9 s, of which the channel's spec check took 1312 s with
the four test-mode corners in parallel. Both configurations ended in
SIGNOFF PASS, and the four planted faults were caught. After the runner was
shared and its two faults mended, the CI run on a fresh clone of 028f02c took
20 min 4 s, with the same figures except the test mode's thresholds at the
slow and fast corners, which moved by up to 1.6 mV now that its decks run on
one thread like the model bench's (whose baselines they now match).

Bench repairs and run time
--------------------------

The review of the channel as built (design review, V1 to V7 and D8) found
benches whose rows could not fail on the case they exist for, and CI had
grown to about 250 core-minutes. The benches were mended as follows. Every
fix comes with a test of the figure script or of the decks that fails on the
bench before it (``make test``).

The zero-charge mismatch row counted rising HIT edges after INJ_EN rose. A
sample whose threshold lies under its baseline has HIT high from the start,
gives no edge and read 0. A HIT already high when INJ_EN rises now counts as
one hit. The mismatch bench also saves HIT in the 1.63 ke- pulse record, and
the new row ``hit_release_mismatch`` fails a sample whose HIT is high anywhere
from 1.5 us to 2 us after the charge. The window leaves room for the pulse
itself (HIT falls 220 to 420 ns after the charge at tt) and for a hold-off of
up to 1 us in the discriminator. A sample whose discriminator pair carries
equal threshold shifts was run without mismatch and now fails, as does a
burst of the test mode that starts with HIT high (row
``test_hit_low_at_start``).

The test-mode bench ran the image that ``make rtl`` left in build/rtl, so an
edited sequencer was simulated from its old image or, on a fresh clone, not
at all. The bench now compiles rtl/test_sequencer.sv into its run folder. Its
HIT-edge rows counted on a record resampled every 5 ns, where a shorter HIT
pulse could vanish. The record now keeps every solver point. Its first run
stopped in the figure script, because points a few picoseconds apart at
281 us were written to nine digits and repeated a time, so the times are now
written to 15 digits.

The leakage-loop settling time took the last crossing of the upper band
edge, so an undershoot through the lower edge was never seen. The figure is
now computed in the figure script from both band edges, as the datasheet's
settle bench does, and reads 119.4 us at tt and 149.8 us at ss_hot, with
0.004% and 0.02% overshoot (``leak_step``, commit 786ef9c, extracted core),
as before.

The charge of a zero-charge INJ_EN edge was taken on the schematic injection
block with IN on an ideal source, so its net charge was zero by construction.
The bench now measures the held copy of the extracted core (the copy that
the test mode uses for its charge per volt). The block's own rest current
(``idd_na``) is no longer printed, because the core's supply current no
longer separates it. On the drawn core the net charge stays near 1 e-, but
the largest excursion during an edge misses the 200 e- row:

.. list-table::
   :header-rows: 1

   * - Corner
     - Net charge of a zero-charge edge
     - Largest excursion
     - Charge of the 1.63 ke- step
   * - tt
     - 1.18 e-
     - 471 e-
     - 1729 e-
   * - ss_cold
     - 1.04
     - 501
     - 2081
   * - ss_hot
     - 0.96
     - 379
     - 2081
   * - ff_hot
     - 1.22
     - 413
     - 1425

The same bench on the schematic block gave 115 e- at tt. The excursion comes
from the enable lines, which the layout runs beside the injection capacitor's
bottom plate. The extracted core has 0.28 fF from INJ_EN, 0.62 fF from EN,
1.32 fF from ENB and 0.15 fF from ENX to that plate, and while the switches
hand over, the plate follows them through the 9.2 fF capacitor into IN. The
excursion rises with the rising INJ_EN edge (up to 471 e- at tt) and falls
with the falling one (down to 344 e-), and the net charge cancels within
2 e-. The channel does not see it as a pulse: on the zero-charge injection of
the mismatch bench OUT moves by less than 1 mV at tt and no sample gives a
hit. The fix belongs in the layout of the injection block, with the bottom
plate's wire shielded from the enable lines or kept at equal distance from
EN and ENB so that their edges cancel. How it was mended follows in
Injection glitch on the drawn core.

``make channel``, the first command of the README, needs the drawn core and
stopped at once on a fresh clone. It now draws the core first. ``.ci/run``
prints its own user and system time and that of every child at the end, in
seconds and in core-minutes.

Mismatch records and steps
~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch bench ran a 10 us pulse record at a largest step of 1 ns, an
18 us trip ramp at 10 ns and a 7 us zero-charge record at 2 ns. The longest
return of any sample in CI was 792 ns, the return limit is 1000 ns, and HIT
must be judged by 2 us after the charge, so the pulse record now ends 2.2 us
after the charge, with a largest step of 2 ns. A sample that has not returned
by then reads the whole record (2200 ns) and still fails. The trip ramp keeps
its range and rate, 80 mV either side of the baseline at 10 mV/us, at a
largest step of 50 ns, because the HIT edge is resolved by the solver's own
error control. The zero-charge record now runs 4 us, with INJ_EN rising at
1 us and falling at 2.5 us (1.5 us after each edge, as the inject bench
counts), at a largest step of 4 ns. On the zero-charge record of seed 2 at
tt the OUT excursions after the two edges moved by less than 0.01 mV between
2 ns and 4 ns steps.

Seeds 1 to 6 at tt (``signoff sim signoff/sweptcharge.toml mismatch --corner
tt --samples 6``, extracted core, schematic discriminator) before the change
(commit 14bd808) and after it (commit 786ef9c):

.. list-table::
   :header-rows: 1

   * - Seed
     - Gain before, after (mV/ke-)
     - Threshold before, after (e-)
     - Return before, after (ns)
   * - 1
     - 52.271, 52.307
     - 434.8, 434.5
     - 385.88, 385.88
   * - 2
     - 53.242, 53.277
     - 465.7, 465.4
     - 524.36, 524.34
   * - 3
     - 52.596, 52.626
     - 183.3, 183.2
     - 426.72, 426.70
   * - 4
     - 52.974, 53.014
     - 197.5, 197.3
     - 415.66, 415.64
   * - 5
     - 51.381, 51.425
     - 474.9, 474.5
     - 326.00, 326.02
   * - 6
     - 50.997, 51.041
     - 503.8, 503.4
     - 284.81, 284.84

The tolerance set for the change was 0.1% of gain, 1 e- of threshold and
0.1 ns of return. The gain rose by 0.035 to 0.044 mV/ke- (at most 0.09%),
because the peak is sampled on coarser steps, the threshold fell by 0.1 to
0.43 e- with it, the return moved by at most 0.03 ns and the trip offset by
less than 1 uV. No sample changed its zero-charge count.

CPU time
~~~~~~~~

CPU time is user plus system time from ``/usr/bin/time``. The machine was
shared with other runs, which moves these times by some tens of percent from
run to run, so each comparison below was made back to back.

.. list-table::
   :header-rows: 1

   * - Run
     - Before
     - After
   * - One mismatch sample, seed 2 at tt, ngspice alone
     - 69.8 s
     - 23.9 s
   * - One mismatch sample, seed 1 at ss_cold, ngspice alone
     - 74.0 s
     - 29.4 s
   * - Mismatch, 6 samples at tt, ``signoff sim``
     - 315.5 s
     - 184.7 s
   * - Test mode at tt, ``signoff sim``
     - 693.9 s
     - 380.8 s
   * - Injection charge at tt, ``signoff sim``
     - 18.7 s
     - 41.7 s

The six-sample run after the change ran under a heavier load than the one
before it, and its samples ran two at a time, so the single-sample runs give
the better ratio: 34% at tt and 40% at ss_cold.

In the test mode's burst deck the clock was an analog pulse source through
an input bridge, and each of its edges was a breakpoint of the transistor
solution. The first 20 us of the burst deck took 16,865 timepoints and 51,204
iterations with that clock and 8,799 timepoints and 28,755 iterations with
the clock as a digital source (d_source) that the sequencer alone sees. What
remains is spent on the injections, about 330 timepoints each. The 200 us
wait between the bursts costs about 100 timepoints a microsecond and was
kept. At tt the counts, edges, thresholds and levels are unchanged (64 and
0, 64 and 0 edges, 0.66885 V), the rest shift before the bursts moved by
under 0.01 mV, and the shortest HIT reads 217.5 ns on the full record
against 215.0 ns on the resampled one (``testmode``, commit 5cad0bb,
extracted core, schematic discriminator, sequencer RTL). At ss_cold the same
bench counts 64 and 0 with no HIT high at a burst's start, in 355 s of CPU.

Scaled by these ratios, the last CI run's 140 core-minutes of mismatch
become about 53 and its 70 core-minutes of test mode about 38, and the
injection bench adds about 2, so CI with the new noise benches should come to
about 150 core-minutes against the 180 allowed. This is an estimate from the
runs above; CI itself was not run.

The whole of CI was then run once on a fresh clone of commit d1b0a4a, with
the noise benches, the hold-off and the injection fix in, on an otherwise
idle machine of 8 cores (``.ci/run`` with an empty HOME). It passed and
printed 4388 s of user and 83 s of system time, 74.5 core-minutes in all,
and the sign-off's spec check took 1026 s of wall time. The estimate above
was made from runs on a loaded machine, which inflates CPU time. The
noise_match bench alone took 78 s of CPU at tt.
A second run on a fresh clone of commit aee6f2b, after the figure scripts
were tidied, passed with 72.2 core-minutes and gave the same figures in
every row.

Mismatch at fs, 1.62 V, 0 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch bench was run once at the crossing corner fs, 1.62 V, 0 C with
30 samples, outside CI (``signoff sim
signoff/crossings/sweptcharge_crossings.toml mismatch --corner fs_cold_lv
--samples 30``, commit 5cad0bb, extracted core, schematic discriminator).
The fixed threshold is the corner's nominal 400 e-, 16.3 mV above its
0.7015 V baseline.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Worst
   * - Charge gain at 1.63 ke-
     - 40.63 mV/ke-
     - 0.75 mV/ke-
     - 39.28 mV/ke- (seed 13)
   * - Threshold at the fixed VTH
     - 360 e-
     - 169 e-
     - 34 e- (seed 13) and 727 e- (seed 23)

Six of the 30 samples (seeds 3, 10, 13, 17, 22 and 27) have a gain under the
specification's 40 mV/ke-, which at this corner holds only in the mean. The
review traced the gain at this corner to the headroom of the amplifier's load
(D8), and over the 30 samples the gain falls as the baseline rises
(correlation -0.47), which points the same way. The 50 mV of extra headroom
that the review asks for was not built here. Every sample
returned within 818 ns, none gave a hit on the zero-charge injection, and
every HIT fell within 750 ns of its charge.

The same run after the hold-off and the injection fix (commit 720a58c with
the figure-script changes of the next commit, which do not touch the
mismatch bench) gave a mean gain of 40.57 mV/ke- with a sigma of
0.81 mV/ke-, and 7 of 30 samples under 40 mV/ke- (worst 39.02, seed 10).
Every sample returned within 778 ns, and none gave a hit on the zero-charge
injection or kept HIT high. The item stays on the pending list.

Discriminator hold-off
----------------------

With 2.8 to 4.0 mV of hysteresis against 3.1 to 3.9 mV rms of noise at OUT,
HIT chattered while OUT returned slowly through VTH, and the channel model
with its noise gave 104 HIT edges for 64 injections. HIT now rises with the
comparator and falls only after the comparator has stayed low for a hold
time. The comparator itself is unchanged, and its hysteresis switch is
driven from its own decision (node fire), not from HIT.

The clear device (XMCLR) empties the timer node on every comparator decision,
and one PMOS unit (XMHT) recharges it. Its current is set by four units of
the VBD diode's own size in series, which draw a quarter of the diode's
current, and a 7 to 1 PMOS mirror, about 33 nA in all. The timer node holds
the smallest MIM capacitor that the generator draws (2 x 2 um). Once the
output inverter starts to let HIT fall, a weak keeper (XMKEEP) pulls the
node to VDD, so the end of the hold gives one clean edge. A return of the
comparator before then clears the node again, HIT stays high and no second
edge is made. The extra stage delays the rising edge of HIT by 0.1 to 0.5 ns,
which is the same for every charge, so the walk is unchanged. The bias leg
adds 0.23 uA (supply bench at tt, 37.4 uA).

The hold time needed follows from the tail of a pulse. Near the baseline
OUT falls with the small-signal fall constant, 86 to 102 ns (model bench).
By the Rice formula, with 3.5 mV rms of noise, an rms frequency of 20 MHz,
a fall constant of 100 ns and VTH 17.3 mV above the baseline, the expected
number of further up-crossings of VTH from a time T after the mean of OUT
has crossed it is 3.7e-4 for T = 150 ns and 9e-5 for T = 200 ns (hand
calculation). The comparator can still fire until OUT is about two sigma
under VTH, some 50 ns after the mean crossing, so the lower limit of the
hold time is 250 ns. The upper limit of 550 ns keeps HIT after 1.63 ke-
(754 ns wide at ss_cold) well inside the 1.2 us period of the test mode at
20 MHz, and keeps the dead time short. The test-mode bench met its four
rows at tt, ss_cold and ss_hot (not run at ff_hot), with the shortest HIT
of the charge burst at 563, 621 and 638 ns.

.. list-table:: Hold time (bench holdoff, discriminator schematic, commit 8b1ebab)
   :header-rows: 1

   * - Corner
     - Hold time
     - In the channel
   * - tt
     - 361 ns
     - 373 to 382 ns
   * - ss_cold
     - 390 ns
     - 404 to 414 ns
   * - ss_hot
     - 404 ns
     - 421 to 432 ns
   * - ff_hot
     - 329 ns
     - 349 to 368 ns

The hold time of the holdoff bench runs from a fast fall of OUT through VTH
to the falling edge of HIT. The channel figures are read from the HIT and
OUT records of the count bench (extracted core, schematic discriminator) as
the time from the last downward crossing of VTH by OUT to the falling edge
of HIT, over the 32 pulses. They are longer because OUT crosses slowly and
the comparator releases a hysteresis later. At the ten crossing corners the
holdoff bench gave 289 ns (ff, 1.62 V, 0 C) to 473 ns (ss, 1.98 V, 70 C),
with one edge for a 150 ns dip and two for a 1 us gap at every one. The trip
points, the hysteresis and the discriminator's own walk met their rows at the
same crossings.

The disc_noise bench drives the discriminator alone with 24 pulses of
70 mV whose return starts at 0.15 mV/ns and turns exponential (130 ns) near
the baseline, with VTH 17.3 mV above it, as at ss_cold. Seeded held white
noise through two 20 MHz poles is added to OUT, and the bench prints its rms
(3.56 mV) and rms frequency (19.1 MHz), which have rows of their own, so the
edge rows cannot pass with the noise missing. Every pulse gave exactly one
HIT edge at tt, ss_cold, ss_hot and ff_hot. The same deck run outside
signoff on the previous discriminator at tt gave 6 extra edges for 24 pulses.
With six timer units instead of one (a hold time of 86 ns) it still gave
none, so 24 pulses catch chatter but do not resolve the margin of the hold
time, which rests on the calculation above. The bench also passed at ss,
1.62 V, 0 C with low passives, where the hold time is shortest among the
slow crossings (298 ns).

The hold-off lengthens HIT, and with it the dead time, by the hold time in
the channel at every charge, about 350 ns at tt and 380 ns at ss_cold. The
table gives the time over threshold (the width of HIT) and the dead time of
the datasheet's dead_time bench (extracted core, schematic discriminator,
commit 8b1ebab). The datasheet's own table predates the hold-off.

.. list-table:: Time over threshold and dead time with the hold-off
   :header-rows: 1

   * - Charge
     - Over threshold tt
     - Dead time tt
     - Over threshold ss_cold
     - Dead time ss_cold
   * - 800 e-
     - 510 ns
     - 552 ns
     - 564 ns
     - 606 ns
   * - 1.63 ke-
     - 688 ns
     - 724 ns
     - 754 ns
     - 791 ns
   * - 4 ke-
     - 1.08 us
     - 1.12 us
     - 1.20 us
     - 1.23 us
   * - 8 ke-
     - 1.56 us
     - 1.59 us
     - 1.83 us
     - 1.86 us
   * - 20 ke-
     - 2.99 us
     - 3.02 us
     - 3.45 us
     - 3.48 us
   * - 40 ke-
     - 4.87 us
     - 4.90 us
     - 5.34 us
     - 5.37 us

The model has the hold time as the parameter HOLD (plusarg +hold, 361 ns at
tt). HIT rises with its comparator and falls at the first model step after
the comparator has stayed low for the hold time. In the logic bench the
model with its noise now gives 64 HIT edges for 64 injections.

The first timer bias was a narrow long NMOS stack (W=0.42, four of L=4) on
VBD. Its width and length put it in other model bins than the W=2 L=2 diode,
so its current ran from 24.7 nA at ss_cold to 33.6 nA at ff_hot and the hold
time from 316 to 523 ns over the four corners. The stack is now made of
units of the diode's own size, whose quarter of the diode current came out
at 230 to 236 nA at the four corners, and the PMOS mirror divides it by 7.

The trip bench read the release point at HIT, which now falls a hold time
later, 0.35 mV further down its 1 mV/us ramp, so the hysteresis read 3.73 mV
at tt instead of 3.38 mV. The release is now read at the comparator's own
output. The disc_delay bench left about 600 ns from the small pulse's return
to the large pulse and 450 ns from its last VTH step to the end of the run,
less than the hold time at the slowest crossings. Both gaps were widened.

Transient noise
---------------

ngspice's devices make no noise in transient, so the noise_match and
count_noise benches put the channel's noise into two equivalent sources at
its input: a series voltage source between the detector and IN and a
parallel current source at IN. At each corner the bench runs the channel's
own .noise from 1 kHz to 1 GHz (50 points a decade), together with the .ac
transfer of a test source in each place, and fits white and 1/f parts of
both sources to the output density from 20 kHz to 100 MHz by non-negative
least squares, weighted by the density. The fitted output density stays
within 12 to 16% of .noise at every point of the band, and at tt its power
lies within 1% of that of .noise from 1 to 3, 3 to 10, 10 to 30 and 30 to
100 MHz (worked from the bench's own files).

Each source is a sum of sinusoids, 50 a decade from 10 kHz to 100 MHz, each
carrying its source's density integrated over its bin, with phases drawn
from the seed that signoff sets for the run. The amplitudes are not drawn,
so every record has the fitted spectrum, and a few hundred tones of random
phase sum to a Gaussian within the tails that count here.

Attempts
~~~~~~~~

The first sources were trrandom draws. ngspice puts a breakpoint at every
draw, and the channel then took about 20 solver points a draw, about an hour
a corner for the count bench. Two trrandom sources whose draws fell on the
same time also stopped the run with a timestep too small.

The first sums of tones started at full amplitude. At time zero their sum put
a random current of about 0.3 nA into the operating point, which the leakage
loop then took some 30 us to trim away. noise_match read 8 to 20% too much
noise at ss_cold, ss_hot and ff_hot, and count_noise missed or added hits
in its first 36 us. The sources now rise from zero over the first
microsecond.

The series and parallel tones first lay at the same frequencies. At each
frequency the two then add with one fixed phase between them, and that cross
term never averages away. With seed 1 noise_match read 5.3% too much rms
and a 7.4% low rms frequency at tt, and the same at the other corners,
because every corner draws the same phases. In each bin the series tone now
lies a quarter of the bin up and the parallel tone three quarters up.

What remains is a rms frequency 3 to 4% low. The band from 30 to 100 MHz
reads 7% low at the 1 ns largest step and 3% low at 0.5 ns (noise_match's
upper record at tt, run outside signoff), which points to the integration
step. The step was kept at 1 ns, which count_noise uses as well.

.. list-table:: Transient noise against .noise, seed 1 (noise_match, extracted core, schematic discriminator)
   :header-rows: 1

   * - Corner
     - rms
     - Below 1 MHz
     - Above 1 MHz
     - rms frequency
   * - tt
     - 3.730 mV against 3.731 mV
     - 1.204 against 1.175 mV
     - 3.530 against 3.541 mV
     - 14.24 against 14.78 MHz
   * - ss_cold
     - 3.187 against 3.193 mV
     - 1.123 against 1.095 mV
     - 2.982 against 2.999 mV
     - 14.30 against 14.88 MHz
   * - ss_hot
     - 3.759 against 3.757 mV
     - 1.346 against 1.313 mV
     - 3.509 against 3.521 mV
     - 13.09 against 13.54 MHz
   * - ff_hot
     - 3.966 against 3.962 mV
     - 1.319 against 1.289 mV
     - 3.740 against 3.747 mV
     - 13.96 against 14.47 MHz

The band runs from 50 kHz to 100 MHz. The lower band comes from a record of
164 us at a largest step of 10 ns with the tones up to 10 MHz, the upper
band from 16.4 us at 1 ns with every tone, each estimated by Welch's method
with Hann windows. At tt the same bench with seeds 2 and 3 (run outside
signoff, with the header's seed changed) gave errors of 2.6 and 0.8% in rms,
1.5 and 1.0% below 1 MHz, 2.8 and 0.8% above, and 1.1 and 2.9% in rms
frequency.

Counting with noise
~~~~~~~~~~~~~~~~~~~

count_noise runs the count bench's 16 x 800 e- and 16 x 1.63 ke- with these
sources, at the corner's nominal threshold and 1 nA of leakage. The pulses
come 2 us apart from 4 us, the second group from 36 us, and the record runs
to 70 us. At ss_cold the bench then runs 64 injections of 1.63 ke- with the
same sources, 600 ns high and 600 ns low as in the test mode, with the step
between the levels taken from the corner's own charge per volt, and prints
the hits after the rising and the falling edges of INJ_EN.

At commit f0f80b9 the bench gave 16, 16 and no false hit at all four
corners, and at ss_cold 64 hits on the 64 rising edges, none on the falling
edges and no extra edge (``signoff sim signoff/sweptcharge.toml count_noise
--corner tt,ss_cold,ss_hot,ff_hot``, extracted core, schematic
discriminator). The first run of the injections stopped, because the level
of INJ_HI was kept as a vector, which ngspice drops with the plot of the run
that made it. It is now kept as a variable.

The review of the noise benches estimated that at a 2 us spacing the loop
moves the baseline by up to about 480 e- of effective charge by the
sixteenth pulse (N5). The count benches now print the largest shift of OUT's
rest level, averaged over 190 ns before each pulse, from the level before
the first. Read by the figure script from the count_noise records above,
it is 4.5 to 5.5 mV with noise at 2 us (about 100 e-), and from a run of
the noiseless count bench at its 3 us spacing on the same commit, 3.4 to
4.0 mV (about 70 e-). The estimate was about five times too high.

Time reversals in the test-mode bench
-------------------------------------

After the discriminator gained its hold-off, every corner of the test-mode
bench stopped on a line of the Icarus shim, "time reversal (2.725e-06 ->
2.721396348e-06)", which the bench's runner takes as an error. The
simulation itself had run to its end and read 64 and 0. The shim prints the
line when ngspice backs up past a time that the sequencer has already
reached, here at the clock edges on which INJ_EN switches, where the analog
step that took the new INJ_EN level was cut back. The sequencer cannot go
back, so an input that changed inside the backed-up span would reach it up
to that span late. Clock edges are not at risk, because the sequencer took
them before it reached the later time.

The runner now returns these lines to the bench instead of failing, and
the bench fails the run if a span is longer than the deck's 10 ns largest
step or if HIT, the start or the reset release changes inside one. At
commit f0f80b9 the bench met its rows at all four corners with 27, 25, 26
and 68 reversals at tt, ss_cold, ss_hot and ff_hot, the longest 8.0 ns, and
no input edge inside any of them (``signoff sim signoff/sweptcharge.toml
testmode``, extracted core, schematic discriminator, sequencer RTL).

Injection glitch on the drawn core
----------------------------------

Once injection_zero and injection_glitch ran on the extracted core, the
glitch read 471 e- at tt against the project's 200 e-. Four attempts, each
run with ``signoff sim signoff/sweptcharge.toml inject_charge`` on the
extracted core. Coupling is given to BOT, the bottom plate of the injection
capacitor, from ``signoff extract``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Glitch
     - INJ_EN, EN, ENB, ENX to BOT
   * - Before
     - Layout as first drawn
     - 471 e- at tt
     - 0.28, 0.62, 1.32, 0.15 fF
   * - 1
     - BOT leaves its long track beside the enable drops and runs above the
       switch row, where no enable line goes, and ENB no longer runs beside
       it on metal 1
     - 222 e- at tt (209 e- with the spine 1.5 um further out)
     - 0.003, 0.29, 0.33, 0.002 fF
   * - 2
     - The enable tracks reordered, so that each inverter's input and output
       and EN and ENB no longer run side by side
     - 193 e- at tt (239 e- with INJ_LO and INJ_EN swapped)
     - 0.11, 0.30, 0.25, 0.002 fF
   * - 3
     - Attempt 2 and the bottom-plate reservoir from 8 x 8 um to 10 x 10 um
       (about 206 fF)
     - 133, 130, 115 and 151 e- at tt, ss_cold, ss_hot and ff_hot, and
       200.06 e- at sf, 1.98 V, 70 C
     - 0.11, 0.29, 0.24, 0.002 fF
   * - 4
     - The reservoir 12 x 12 um (about 295 fF)
     - 96, 94, 83 and 110 e- at tt, ss_cold, ss_hot and ff_hot, 67 to
       146 e- at the ten crossings
     - as attempt 3

Routing alone was not enough. With every coupling from the enable lines to
BOT removed from the netlist of attempt 1, the glitch was still 154 e-, and
with the enable nets' own wiring removed as well, 88 e-. Most of what
remains is timing: the pass gate moves ENB before the inverter moves EN, and
the wiring on ENX widens that gap. The result of attempt 2 depends on a
small coupling from INJ_EN that partly cancels the early ENB edge, which
follows the edge rate of the pin, so the larger reservoir was added rather
than relying on it. After attempt 3 the crossing corners (``signoff sim
signoff/crossings/sweptcharge_crossings.toml inject_charge``) gave 93 to
179 e-, and 200.06 e- at sf, 1.98 V, 70 C, just over the row. The reservoir
went to 12 x 12 um, which still fits the height of the filter capacitor's
row, and the glitch at tt is now 96 e- against 115 e- on the first
schematic block.

The larger reservoir slows the injection step near 0.85 V, where the
switches are weakest. The 1.63 ke- step settles to 99% in 11.9 ns at tt
(5.7 ns with the 8 x 8 um reservoir) and in 129 ns at ss_cold. The test mode
uses levels near 0.42 V, where the step is far faster, and its 300 ns half
period covers both. The injected charge per volt at tt moved from 9.81 to
9.83 fF. With the 10 x 10 um reservoir the gain (52.9 mV/ke-), the noise
(70.9 e-) and the test-mode counts (64 and 0) at tt did not change (commit
7bf6ea2). The core's area is unchanged, and ``signoff run
signoff/csa_core.toml`` passed with each reservoir.
