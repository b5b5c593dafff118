ILLA distortion at 0.8 Vppd output, 1 MHz, 12 dB step
.include circuit/illa_amp.spice
.param acmag=0 amp=0.1 freq=1e6 g0=0 g6=0 g12=1
vdd vdd 0 {vdd}
.include benches/illa_env.spi
.include benches/illa_sel.spi
.option method=gear

.control
* settle three periods, keep five
tran 1n 8u 0 1n
let vout = v(outp)-v(outn)
wrdata thd.txt vout
.endc
.end
