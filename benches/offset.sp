ILLA input offset at the 12 dB step
.include circuit/illa_amp.spice
.param acmag=0 amp=0 freq=1e6 g0=0 g6=0 g12=1
vdd vdd 0 {vdd}
.include benches/illa_env.spi
.include benches/illa_sel.spi

.control
op
* refer the output offset to the input through the step's gain of 4
let offset = (v(outp)-v(outn))/4*1000
echo "offset_mv = $&offset"
.endc
.end
