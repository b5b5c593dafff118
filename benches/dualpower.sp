ILLA dual supply power, idle with both gain controls clocked
.include circuit/illa_amp.spice
.include circuit/illa_dual.spice
.include circuit/illa_dual_pga.spice
.include build/rtl/illa_gainctl.spice
.param acmag_a=0 acmag_b=0
.include benches/dual_env.spi
.include benches/dual_supply.spi
.option method=gear

* power up from 0 V through the bond wire
vsup sup 0 pwl(0 0 1u {vdd})

* release reset at 2.5 us
vrst rst_src 0 pwl(0 0 2.5u 0 2.5002u {vdd})
rrst rst_src rst_n 1k

* hold both channels' gain pins at 0 dB
rga0 gain_a0 0 1k
rga1 gain_a1 0 1k
rgb0 gain_b0 0 1k
rgb1 gain_b1 0 1k

* start the 50 MHz clock 100 ns before reset is released
* The clock starts only 0.6 us ahead of the window, because each edge rings the bond wire and
* holds the time step small.
vck ck 0 pulse(0 {vdd} 2.4u 200p 200p 9.8n 20n)
rck ck clk 100

xpga vdd 0 vcm clk rst_n inp_a inn_a outp_a outn_a gain_a1 gain_a0
+ inp_b inn_b outp_b outn_b gain_b1 gain_b0 illa_dual_pga

.control
save sup i(vsup)
tran 1n 4u 0 1n uic
let supply = -v(sup)*i(vsup)
meas tran pavg avg supply from=3u to=4u
let dual_power = pavg*1e3
let points = length(time)
echo "dual_power_mw = $&dual_power"
echo "dualpower_points = $&points"
.endc
.end
