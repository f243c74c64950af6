# sweptcharge

sweptcharge is a low-noise charge-sensitive readout channel for a SKY130 pixel
sensor chip. Charge from the detector electrode is integrated on about 2 fF of
device capacitance by a cascoded NMOS amplifier with a source follower inside
its loop and a weak-inversion NMOS reset, and a continuous-time discriminator
with a hold-off turns every pulse above threshold into exactly one hit. A production test mode steps a
known charge into the input through a MIM capacitor, and a test sequencer
counts the hits of a burst, so that gain and threshold can be screened on
every die. The reference manual is the datasheet, doc/datasheet.rst.

The amplifier follows the small-feedback, continuous-reset front-end of
Kremastiotis et al., "Design and standalone characterisation of a capacitively
coupled HV-CMOS sensor chip for the CLIC vertex detector", section 2.2: the
feedback capacitance is device capacitance (here the gate overlap of an NMOS),
the buffer sits inside the loop, and an NMOS device resets the input
continuously.

The detector leakage does not pass through the reset device. A PMOS source in
the leakage loop supplies it into IN, and a slow transconductor trims that
source through a 0.5 pF filter (time constant about 50 us) until OUT sits on
RG, the source of an input replica that runs 16 to 23 mV under IN. The reset
device therefore rests slightly in reverse, and a pulse is discharged with
exactly the current of one replica unit (about 1 nA), whatever the leakage and
whatever the input device's mismatch against its replica. The filter capacitor
is referenced to a preset diode, so the source comes up with the supply near
its working current.

```
                       +-- Cf, NMOS overlap, 2 fF -----------+
                       +-- Mfb, NMOS reset at VFB -----------+
                       |                                     | FB
 detector ---- IN -----+--[ csa ]-- amp --[ csa_follower ]---+-- OUT --[ discriminator ]-- HIT
                  |    |                                     |        ^ VTH
                  |    +--[ leakage_loop ]-- source into IN, senses FB against RG
                  |
 INJ_HI, INJ_LO, INJ_EN --[ injection ]-- Cinj 9.2 fF to IN
 IBIAS --[ bias_mirror ]-- VBP, VCAS, VFB, RG, VLN, VBD to every block

 csa_core    = csa + csa_feedback + csa_follower + leakage_loop + bias_mirror + injection
 sweptcharge = csa_core (FB joined to OUT) + discriminator
```

## Ports

| Port | Cell | Direction | Meaning |
|---|---|---|---|
| IN | sweptcharge, csa_core | inout | detector electrode, at the input device's VGS (0.62 to 0.70 V) |
| HIT | sweptcharge | out | rises as OUT crosses VTH and falls a hold time (330 to 400 ns) after OUT has fallen back under VTH, full CMOS level |
| VTH | sweptcharge | in | threshold voltage from the tester, set from OUT's baseline measured at the present temperature and supply; the baseline moves with both and VTH does not, so set VTH again whenever either changes (a VTH set at 27 C and held misses 800 e- when hot and comes down into the noise when cold) |
| INJ_EN | sweptcharge, csa_core | in | a rising edge injects Cinj x (INJ_HI - INJ_LO) of electrons, the falling edge the opposite charge |
| INJ_HI, INJ_LO | sweptcharge, csa_core | in | injection levels from the tester, 0.3 to 1.2 V, INJ_LO never above INJ_HI by a diode drop |
| IBIAS | sweptcharge, csa_core | in | 1 uA reference current sunk into the channel |
| OUT | csa_core | out | follower output, the core's signal output |
| FB | csa_core | in | output side of the feedback pair, joined to OUT in sweptcharge, where the loop bench opens the loop |
| VBD | csa_core | out | discriminator bias from the mirror |
| VDD, VSS | every cell | supply | 1.62 to 1.98 V |

The injected charge per volt of the extracted core is 61,330 e-/V at tt
(9.83 fF, the 9.245 fF MIM capacitor with 0.58 fF of wiring from its bottom
plate to IN), 73,780 e-/V at the high and 50,550 e-/V at the low capacitor
corner, so 26.6 mV between INJ_HI and INJ_LO injects 1630 e- at tt (bench
testmode in the CI run of commit d1b0a4a named under Results). The
datasheet lists every corner.

## Results

Figures from the CI run of commit d1b0a4a on a fresh clone (`.ci/run`, which
runs `make check` and with it `signoff run signoff/sweptcharge.toml` and
`signoff run signoff/csa_core.toml`), which ended in SIGNOFF PASS for both.
The core is extracted from its layout (capacitance only) and the
discriminator is on its schematic. Every bench also runs alone with
`signoff sim signoff/sweptcharge.toml BENCH --corner tt`. The worst corner
is taken over tt, ss_cold, ss_hot and ff_hot. The limits are the
specification's, and the rows below the test mode are the project's own.

| Figure | tt | Worst corner | Limit | Bench | View |
|---|---|---|---|---|---|
| Charge gain at 1.63 ke- | 52.9 mV/ke- | 43.3 (ss_cold) | at least 40 mV/ke- | pulse | extracted core |
| Charge gain of the core alone | 53.2 mV/ke- | 43.4 (ss_cold) | at least 40 mV/ke- | core_pulse | extracted core |
| Rise time 10-90% at 1.63 ke- | 19.7 ns | 21.6 (ss_hot) | at most 30 ns | pulse | extracted core |
| Equivalent noise charge, integrated .noise estimate | 70.9 e- | 77.0 (ss_hot) | at most 90 e- | noise | extracted core |
| Effective feedback capacitance | 2.75 fF | 3.12 (ss_cold) | at most 4 fF | loop | extracted core |
| Time walk, 800 e- to 8 ke- | 11.9 ns | 13.6 (ss_hot) | at most 15 ns | walk | extracted core, schematic discriminator |
| Return to 5% after 1.63 ke- | 441 ns | 488 (ss_cold) | at most 1000 ns | recovery | extracted core |
| Phase margin | 83.7 deg | 82.8 (ff_hot) | at least 50 deg | loop | extracted core |
| Supply current, IBIAS included | 37.4 uA | tt only | at most 40 uA | supply | extracted core, schematic discriminator |
| Hits for 16 x 800 e-, 16 x 1.63 ke-, false hits | 16, 16, 0 | 16, 16, 0 | 16, 16 and 0 | count | extracted core, schematic discriminator |
| Same at 1.5 nA of detector leakage | 16, 16, 0 | 16, 16, 0 | 16, 16 and 0 | count_leak | extracted core, schematic discriminator |
| Hits after a 1 us supply ramp, 16 x 1.63 ke- from 10 us, false hits | 16, 0 | 16, 0 | 16 and 0 | startup | extracted core, schematic discriminator |
| Leakage loop overshoot after a 0.2 nA step | 0.004% | 0.02% (ss_hot) | at most 16% | leak_step | extracted core |
| Leakage loop settling to 10% after that step | 119 us | 150 (ss_hot) | at most 300 us | leak_step | extracted core |
| Return of every mismatch sample, 30 samples | 663 ns | 754 (ss_cold) | at most 1000 ns | mismatch | extracted core |
| Hits from a zero-charge injection, every mismatch sample | 0 | 0 | 0 | mismatch | extracted core, schematic discriminator |
| Hits from the rising and falling INJ_EN edges | 1, 0 | 1, 0 | 1 and 0 | inject | extracted core, schematic discriminator |
| Test mode, count of 64 x 1.63 ke- and of 64 x zero charge | 64, 0 | 64, 0 | 64 and 0 | testmode | extracted core, schematic discriminator, sequencer RTL in d_cosim |
| Model gain error against the transistors at 1.63 ke- | 2.18% | 6.08% (ss_cold) | at most 10% | model | model against extracted core |
| Model charge gain at 1.63 ke- | 51.8 mV/ke- | 45.8 (ss_cold) | at least 40 mV/ke- | model | model |
| Logic bench failures, unknown outputs after reset | 0, 0 | no corners | 0 and 0 | logic | sequencer RTL with the model, Icarus |
| Setup and hold slack, slow and fast, 5% derate | 17.15 ns, 0.082 ns | no corners | at least 0 ns | flow | stock flow, sky130hd |
| Routing violations | 0 | no corners | 0 | flow | stock flow, sky130hd |
| Hits for 16 x 800 e-, 16 x 1.63 ke-, false hits, with the channel's noise | 16, 16, 0 | 16, 16, 0 | 16, 16 and 0 | count_noise | extracted core, schematic discriminator |
| Transient noise against .noise, rms, below and above 1 MHz, rms frequency | 0.02%, 2.5%, 0.3%, 3.7% | 0.19%, 2.6%, 0.56%, 3.9% | each at most 10% | noise_match | extracted core |
| Discriminator hold-off | 361 ns | 329 to 404 | 250 to 550 ns | holdoff | schematic discriminator |
| HIT edges of 24 slow returns through VTH with 3.5 mV rms of noise, extra edges | 24, 0 | 24, 0 | 24 and 0 | disc_noise | schematic discriminator |
| Glitch and net charge of a zero-charge INJ_EN edge | 96 e-, 1.0 e- | 110 e- (ff_hot), 1.1 e- | at most 200 e- and 20 e- | inject_charge | extracted core |
| Mismatch samples whose HIT stays high after 1.63 ke- | 0 | 0 | 0 | mismatch | extracted core, schematic discriminator |
| Untrimmed threshold dispersion (stretch) | 134 e- | 156 (ss_cold) | at most 100 e- | mismatch | extracted core, schematic discriminator |
| Noise (stretch) | 70.9 e- | 77.0 (ss_hot) | at most 60 e- | noise | extracted core |

The two stretch rows are unmet and gate nothing. Mismatch runs at tt,
ss_cold and ss_hot. The count_noise and disc_noise benches carry the
channel's noise in transient, through equivalent sources fitted to each
corner's .noise, and every other transient bench (count, count_leak,
startup, inject, testmode, mismatch among them) is noiseless. The crossing
corners of the specification's ranges are run by `make crossings` outside
CI, and their table is in the design notes. Every row, corner by corner, is
in the datasheet's results table, and the datasheet's longer records
(settling after power-up, dead time, leakage range, rate) come from
`make datasheet`. The open items are in signoff/pending, which `make check`
prints.

## Use

```
make channel    # draws the core, then runs the count bench at tt: 16 x 800 e- and 16 x 1.63 ke-
make test       # the tests of the figure scripts, the model, the logic bench and the decks
make layout     # draws the core into build/gds/csa_core.gds
make check      # draws, validates, runs the project's tests, signs off, prints the open items
make crossings  # each block's shortest bench at the crossing corners, outside CI
make datasheet  # the datasheet's longer records into build/datasheet, outside CI
make plots      # the datasheet's plots from those records, with gnuplot
```

The project needs `signoff`, the sign-off tool installed on the design
machines, together with ngspice 45 (with d_cosim), Magic, Icarus Verilog 13,
OpenROAD with its flow scripts under `FLOW_HOME`, tclsh 8.6 with tcllib, and
the SKY130 PDK under `PDK_ROOT`. `make plots` installs Debian's gnuplot-nox
where gnuplot is missing. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that every failure is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block, and csa_core and sweptcharge above them |
| rtl/ | the test sequencer in SystemVerilog |
| model/ | the channel's real-number model and the model bench that fits it at each corner |
| tb/ | the logic bench and reset test of the sequencer, the model's step testbench and the logic bench's runner |
| flow/ | the stock OpenROAD flow's configuration and constraints for the sequencer, and the script that runs it |
| benches/ | ngspice testbenches, the detector model, the tester fixture and the Tcl figure scripts |
| layout/ | the Magic script that draws csa_core from the kit's device generators, and the plot script |
| signoff/ | the sign-off configurations of the channel and of the drawn core, the locked limits, the pending list, and the crossing corners and datasheet records that CI does not run |
| tests/ | tests of the figure scripts, their inputs in tests/cases and the planted faults in tests/faults |
| doc/ | the datasheet with its plots, plot script and results-table generator, the design notes and the design review |
