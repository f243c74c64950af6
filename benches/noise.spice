sweptcharge equivalent noise charge
.include circuits/csa_core.spice
.include circuits/sweptcharge.spice
.include benches/fixture.spice
xdut in hit vth inj_en inj_hi inj_lo ibias vdd 0 sweptcharge
.option method=gear reltol=1e-5

* test input at the electrode, silent in transient
inoise in 0 dc 0 ac 1

.control

* integrated output noise, 1 kHz to 1 GHz, before any save list narrows the output
noise v(xdut.out) inoise dec 20 1k 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat onoise_spectrum
setplot noise2
let total = onoise_total
echo "output_noise $&total" > noise_scalars.txt

echo "charge 1630" >> noise_scalars.txt
echo "start 300e-9" >> noise_scalars.txt
alterparam qdet=1630
alterparam tdet=300n
reset
save v(xdut.out) v(in) i(vleak)
tran 0.1n 1u 0 1n
set wr_singlescale
set wr_vecnames
wrdata noise_pulse.dat v(xdut.out) v(in) i(vleak)

.endc
.end
