ILLA OTA open-loop distortion under the 12 dB loading
.param acmag=0 amp=0 freq=1e6
vdd vdd 0 {vdd}
.include benches/illa_env.spi
vs12 s12 0 {vdd}
rs12 s12 sel12 1k
rs0 sel0 0 1k
rs6 sel6 0 1k
xbias vdd 0 ibias_ota vbp illa_bias
xota vdd 0 gp gn outp outn ibias_ota vbp vcmfb vbc vbn illa_ota
xcmfb vdd 0 outp outn vcm ibias_ota vbp vbc vbn vcmfb illa_cmfb
xnet vdd 0 inp inn outp outn tp tn sel0 sel6 sel12 illa_network

* Hold each gate at its tap's DC level through a filter far slower than the run, so the
* loop is closed for the operating point and open for the tone.
rhp tp tpf 1e9
chp tpf 0 1
rhn tn tnf 1e9
chn tnf 0 1
bgp gp 0 v = v(tpf) + v(dp)
bgn gn 0 v = v(tnf) - v(dp)
vdp dp 0 dc 0 ac 0.5 sin(0 1m 1meg)
.option method=gear

.control
* size the drive for 0.8 Vppd at the output from the open-loop gain at 1 MHz
ac lin 1 1meg 1meg
let gain = mag((v(outp)-v(outn))/(v(gp)-v(gn)))
let drive = 0.2/gain
let gain_db = db(gain)
echo "ol_gain_1mhz_db = $&gain_db"
alter @vdp[sin] = [ 0 $&drive 1meg ]

* settle three periods, keep five
tran 1n 8u 0 1n
let vout = v(outp)-v(outn)
wrdata hd3.txt vout
.endc
.end
