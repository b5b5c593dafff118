ILLA step gains at 100 kHz
.include circuit/illa_amp.spice
.param acmag=1 amp=0 freq=1e6 g0=1 g6=0 g12=0
vdd vdd 0 {vdd}
.include benches/illa_env.spi
.include benches/illa_sel.spi

.control
* run each step
ac lin 1 100k 100k
let gain0 = db(v(outp)-v(outn))
alterparam g0=0
alterparam g6=1
reset
ac lin 1 100k 100k
let gain6 = db(v(outp)-v(outn))
alterparam g6=0
alterparam g12=1
reset
ac lin 1 100k 100k
let gain12 = db(v(outp)-v(outn))
echo "gain0_db = $&ac1.gain0"
echo "gain6_db = $&ac2.gain6"
echo "gain12_db = $&ac3.gain12"
.endc
.end
