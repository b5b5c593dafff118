ILLA closed-loop peaking at the 0 dB step, differential and common mode
.include circuit/illa_amp.spice
.param acmag=1 amp=0 freq=1e6 g0=1 g6=0 g12=0
vdd vdd 0 {vdd}
.include benches/illa_env.spi
.include benches/illa_sel.spi

.control
* differential response from the source
ac dec 50 10k 1G
let dm = db(v(outp)-v(outn))
meas ac dm_ref find dm at=100k
meas ac dm_top max dm
let dm_peak = dm_top-dm_ref

* common-mode response from vcm, the sensor held
alter vsp ac = 0
alter vsn ac = 0
alter vcm ac = 1
ac dec 50 10k 1G
let cm = db((v(outp)+v(outn))/2)
meas ac cm_ref find cm at=100k
meas ac cm_top max cm
let cm_peak = cm_top-cm_ref
echo "dm_peak_db = $&ac1.dm_peak"
echo "cm_peak_db = $&cm_peak"
.endc
.end
