ILLA common-mode loop gain
.param acmag=0 amp=0 freq=1e6
.include benches/illa_open.spi

.control
* voltage injection, then current injection (Middlebrook's combination)
alter vic ac = 1
ac dec 40 10k 2G
let tv = -v(vcmfb_c)/v(vcmfb)
alter vic ac = 0
alter iic ac = 1
ac dec 40 10k 2G
let ig = -i(vic)
let ti = (1-ig)/ig
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
* report the low-frequency loop gain too, since the loop is stable only while the CMFB
* path beats the tail's positive common-mode feedback (its phase is then near -180)
meas ac cm_lf_db find tdb at=10k
meas ac cm_lf_phase find tph at=10k
meas ac phc find tph at=fc
let pm = 180+phc
echo "cm_pm_deg = $&pm"
.endc
.end
