ILLA bandwidth at the 12 dB step
.include circuit/illa_amp.spice
.param acmag=1 amp=0 freq=1e6 g0=0 g6=0 g12=1
vdd vdd 0 {vdd}
.include benches/illa_env.spi
.include benches/illa_sel.spi

.control
ac dec 50 10k 1G
let gain = db(v(outp)-v(outn))
meas ac gref find gain at=100k
let edge = gref - 3
meas ac fbw when gain=edge fall=1
let bw12 = fbw/1e6
echo "bw12_mhz = $&bw12"
.endc
.end
