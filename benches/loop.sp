ILLA differential loop gain at the 0 dB step
.param acmag=0 amp=0 freq=1e6
.include benches/illa_open.spi

.control
* voltage injection, then current injection (Middlebrook's combination)
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 10k 2G
let tv = -(v(tp)-v(tn))/(v(gp)-v(gn))
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = -0.5
ac dec 40 10k 2G
let igp = -i(vip)
let ign = -i(vin)
let ti = (0.5-igp+0.5+ign)/(igp-ign)
let t = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac phc find tph at=fc
let pm = 180+phc
echo "pm_deg = $&pm"
.endc
.end
