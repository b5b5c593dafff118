ILLA input noise contributions by device at 1 MHz, 12 dB step
.include circuit/illa_amp.spice
.param acmag=1 amp=0 freq=1e6 g0=0 g6=0 g12=1
vdd vdd 0 {vdd}
.include benches/illa_env.spi
.include benches/illa_sel.spi

.control
* vsp alone drives the input, so inoise is referred to the differential input
alter vsn ac = 0
noise v(outp,outn) vsp lin 1 1meg 1meg 1
setplot noise1
print all > noise_contrib.txt
let vnd = inoise_spectrum*1e9
echo "noise_nv = $&vnd"
.endc
.end
