Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
Figures come from schematic simulations of the named bench or block at the
named corner.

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
18 times over. A 5 pF PMOS capacitor (W=30 L=20) now decouples VBP to VDD and a
1 pF NMOS capacitor decouples VCAS, which brought the bias mirror's share
down to about 1.6 mV.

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

Reset current over corners
--------------------------

The saturated reset current follows from the replica as Is, and the excess
over the 1 nA leakage is Iex = Is - 1 nA. From the replica current in
schematic runs of the core at each corner (eight fingers carry 8 Is) and the
drop OUT - IN at rest:

.. list-table::
   :header-rows: 1

   * - Corner
     - Replica current per finger
     - OUT - IN at rest
   * - tt
     - 1.96 nA
     - 22.4 mV
   * - ss_cold
     - 1.71 nA
     - 21.5 mV
   * - ss_hot
     - 1.78 nA
     - 23.4 mV
   * - ff_hot
     - 2.21 nA
     - 17.0 mV
