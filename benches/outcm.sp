ILLA output common mode at each step
.include circuit/illa_amp.spice
.param acmag=0 amp=0 freq=1e6 g0=1 g6=0 g12=0
vdd vdd 0 {vdd}
.include benches/illa_env.spi
.include benches/illa_sel.spi

.control
* solve each step
op
let cm0 = abs((v(outp)+v(outn))/2-v(vcm))
alterparam g0=0
alterparam g6=1
reset
op
let cm6 = abs((v(outp)+v(outn))/2-v(vcm))
alterparam g6=0
alterparam g12=1
reset
op
let cm12 = abs((v(outp)+v(outn))/2-v(vcm))

* report the worst step in mV
let worst = op1.cm0
if op2.cm6 > worst
  let worst = op2.cm6
end
if op3.cm12 > worst
  let worst = op3.cm12
end
let worst_mv = worst*1000
echo "output_cm_mv = $&worst_mv"
.endc
.end
