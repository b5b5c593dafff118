ILLA OTA open-loop DC gain with its feedback load
.param acmag=0 amp=0 freq=1e6
.include benches/illa_open.spi

.control
* inject differentially at the OTA gates, then read the OTA's own gain
alter vip ac = 0.5
alter vin ac = -0.5
ac lin 1 10 10
let a0 = db((v(outp)-v(outn))/(v(gp)-v(gn)))
echo "a0_db = $&a0"
.endc
.end
