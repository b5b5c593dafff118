ILLA supply rejection at 1 MHz, 12 dB step
.include circuit/illa_amp.spice
.param acmag=0 amp=0 freq=1e6 g0=0 g6=0 g12=1
vdd vdd 0 {vdd}
.include benches/illa_env.spi
.include benches/illa_sel.spi

.control
* ripple on the supply alone
alter vdd ac = 1
ac lin 1 1meg 1meg
let psrr = -db(v(outp)-v(outn))
echo "psrr_db = $&psrr"
.endc
.end
