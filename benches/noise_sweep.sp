ILLA input noise density from 100 Hz to 100 MHz at the 12 dB step
.include circuit/illa_amp.spice
.param acmag=1 amp=0 freq=1e6 g0=0 g6=0 g12=1
vdd vdd 0 {vdd}
.include benches/illa_env.spi
.include benches/illa_sel.spi

.control
* vsp alone drives the input, so inoise is referred to the differential input
alter vsn ac = 0
noise v(outp,outn) vsp dec 10 100 100meg
setplot noise1
wrdata noise_sweep.txt inoise_spectrum

* 1 MHz is the 41st point of 10 a decade from 100 Hz
let vnd = inoise_spectrum[40]*1e9
echo "noise_1mhz_nv = $&vnd"
.endc
.end
