ILLA dual bandwidth of both channels at the 12 dB step
.include circuit/illa_amp.spice
.include circuit/illa_dual.spice
.param acmag_a=1 acmag_b=1 g0=0 g6=0 g12=1
vdd vdd 0 {vdd}
.include benches/dual_env.spi
.include benches/dual_sel.spi

.control
ac dec 50 10k 1G
let gain_a = db(v(outp_a)-v(outn_a))
let gain_b = db(v(outp_b)-v(outn_b))

* find each channel's -3 dB edge
meas ac gref_a find gain_a at=100k
meas ac gref_b find gain_b at=100k
let edge_a = gref_a - 3
let edge_b = gref_b - 3
meas ac fbw_a when gain_a=edge_a fall=1
meas ac fbw_b when gain_b=edge_b fall=1
let bw12_a = fbw_a/1e6
let bw12_b = fbw_b/1e6
echo "bw12_a_mhz = $&bw12_a"
echo "bw12_b_mhz = $&bw12_b"
.endc
.end
