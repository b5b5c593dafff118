ILLA dual crosstalk between the channels at 1 MHz, 12 dB step
.include circuit/illa_amp.spice
.include circuit/illa_dual.spice
.param acmag_a=1 acmag_b=0 g0=0 g6=0 g12=1 cref=0
vsup sup 0 {vdd}
.include benches/dual_supply.spi
.include benches/dual_env.spi
.include benches/dual_sel.spi

* reference coupling from channel A's output to channel B's input, off until the last run
* It is a plain capacitor, because the kit's cparasitic scales by 10% with the cap corner.
cref outp_a inp_b {cref}

.control
* channel A driven, B at rest
ac lin 1 1meg 1meg
let a_to_b = db(v(outp_b)-v(outn_b)) - db(v(outp_a)-v(outn_a))

* channel B driven, A at rest
alterparam acmag_a=0
alterparam acmag_b=1
reset
ac lin 1 1meg 1meg
let b_to_a = db(v(outp_a)-v(outn_a)) - db(v(outp_b)-v(outn_b))

* worse direction
let crosstalk = ac1.a_to_b
if b_to_a > crosstalk
  let crosstalk = b_to_a
end

* channel A driven into 40 fF from outp_a to inp_b
alterparam acmag_a=1
alterparam acmag_b=0
alterparam cref=40f
reset
ac lin 1 1meg 1meg
let reference = db(v(outp_b)-v(outn_b)) - db(v(outp_a)-v(outn_a))

echo "crosstalk_a_to_b_db = $&ac1.a_to_b"
echo "crosstalk_b_to_a_db = $&ac2.b_to_a"
echo "crosstalk_db = $&ac2.crosstalk"
echo "crosstalk_reference_db = $&reference"
.endc
.end
