# sweptcharge

sweptcharge is a low-noise charge-sensitive readout channel for a SKY130 pixel
sensor chip. Charge from the detector electrode is integrated on about 2 fF of
device capacitance by a cascoded NMOS amplifier with a source follower inside
its loop and a weak-inversion NMOS reset, and a continuous-time discriminator
turns every pulse above threshold into a hit. A production test mode steps a
known charge into the input through a MIM capacitor, so that gain and
threshold can be screened on every die.

The amplifier follows the small-feedback, continuous-reset front-end of
Kremastiotis et al., "Design and standalone characterisation of a capacitively
coupled HV-CMOS sensor chip for the CLIC vertex detector", section 2.2: the
feedback capacitance is device capacitance (here the gate overlap of an NMOS),
the buffer sits inside the loop, and an NMOS device resets the input
continuously and carries the detector's leakage.

```
                       +-- Cf, NMOS overlap, 2 fF -----------+
                       +-- Mfb, NMOS reset at VFB -----------+
                       |                                     | FB
 detector ---- IN -----+--[ csa ]-- amp --[ csa_follower ]---+-- OUT --[ discriminator ]-- HIT
                       |                                              ^ VTH
 INJ_HI, INJ_LO, INJ_EN --[ injection ]-- Cinj 9.2 fF to IN           |
 IBIAS --[ bias_mirror ]-- VBP, VCAS, VFB, VBD to every block --------+

 csa_core    = csa + csa_feedback + csa_follower + bias_mirror + injection
 sweptcharge = csa_core (FB joined to OUT) + discriminator
```

## Ports

| Port | Cell | Direction | Meaning |
|---|---|---|---|
| IN | sweptcharge, csa_core | inout | detector electrode, at the input device's VGS (0.62 to 0.70 V) |
| HIT | sweptcharge | out | high while OUT is above VTH, full CMOS level |
| VTH | sweptcharge | in | threshold voltage from the tester |
| INJ_EN | sweptcharge, csa_core | in | a rising edge injects Cinj x (INJ_HI - INJ_LO) of electrons, the falling edge the opposite charge |
| INJ_HI, INJ_LO | sweptcharge, csa_core | in | injection levels from the tester, 0.3 to 1.2 V, INJ_LO never above INJ_HI by a diode drop |
| IBIAS | sweptcharge, csa_core | in | 1 uA reference current sunk into the channel |
| OUT | csa_core | out | follower output, the core's signal output |
| FB | csa_core | in | output side of the feedback pair, joined to OUT in sweptcharge, where the loop bench opens the loop |
| VBD | csa_core | out | discriminator bias from the mirror |
| VDD, VSS | every cell | supply | 1.62 to 1.98 V |

The injection capacitor is 9.245 fF at the typical corner (7.5 fF and 11.2 fF
at the low and high capacitor corners), so 28.25 mV between INJ_HI and INJ_LO
injects 1630 e-.

## Results

Figures from the schematic with estimated wire loads, as printed by
`signoff run signoff/sweptcharge.toml` (each bench also runs alone with
`signoff sim signoff/sweptcharge.toml BENCH --corner tt`). Nothing is drawn
yet, so no figure comes from an extracted layout. The worst corner is taken
over tt, ss_cold, ss_hot and ff_hot. The limits are the specification's.

| Figure | tt | Worst corner | Limit | Bench |
|---|---|---|---|---|
| Charge gain at 1.63 ke- | 62.2 mV/ke- | 50.5 (ss_cold) | at least 40 mV/ke- | pulse |
| Rise time 10-90% at 1.63 ke- | 22.2 ns | 26.2 (ss_hot) | at most 30 ns | pulse |
| Equivalent noise charge, integrated .noise estimate | 79.5 e- | 87.9 (ss_hot) | at most 90 e- | noise |
| Time walk, 800 e- to 8 ke- | 10.5 ns | 12.5 (ss_hot) | at most 15 ns | walk |
| Return to 5% after 1.63 ke- | 437 ns | 775 (ss_cold) | at most 1000 ns | recovery |
| Phase margin | 78.0 deg | 72.7 (ff_hot) | at least 50 deg | loop |
| Effective feedback capacitance | 1.95 fF | 2.39 (ss_cold) | at most 4 fF | loop |
| Supply current, IBIAS included | 35.5 uA | tt only | at most 40 uA | supply |
| Hits for 16 x 800 e-, 16 x 1.63 ke-, false hits | 16, 16, 0 | 16, 16, 0 | 16, 16 and 0 | count |
| Untrimmed threshold dispersion (stretch) | 173 e- | tt only | at most 100 e- | mismatch |

The threshold dispersion row is unmet and gates nothing. The return time of
every mismatch sample is also held to 1000 ns, and two of 30 samples at tt miss
it (1741 ns at worst), so that row is open in `signoff/pending` with the test
mode, the model, the sequencer, the layout and three further planted faults.

## Use

```
make channel   # the count bench at tt: 16 x 800 e- and 16 x 1.63 ke-
make check     # validates, runs the project's tests, signs off, prints the open items
```

The project needs `signoff`, the sign-off tool installed on the design
machines, together with ngspice 45, tclsh 8.6 and the SKY130 PDK under
`PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, and csa_core and sweptcharge above them |
| benches/ | ngspice testbenches, the detector model, the tester fixture and the Tcl figure scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the figure scripts, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design notes and the design review |
