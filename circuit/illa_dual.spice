* ILLA dual amplifier

.subckt illa_dual vdd vss vcm inp_a inn_a outp_a outn_a sel0_a sel6_a sel12_a
+ inp_b inn_b outp_b outn_b sel0_b sel6_b sel12_b
xa vdd vss inp_a inn_a outp_a outn_a vcm sel0_a sel6_a sel12_a illa_amp
xb vdd vss inp_b inn_b outp_b outn_b vcm sel0_b sel6_b sel12_b illa_amp

* supply decoupling in the strip between the channels, four 24u by 100u plates (about 14 pF)
XDC1 vdd vss cap_cmim w=24u l=100u
XDC2 vdd vss cap_cmim w=24u l=100u
XDC3 vdd vss cap_cmim w=24u l=100u
XDC4 vdd vss cap_cmim w=24u l=100u

* top-level wiring of the drawn dual, estimated until the cell is drawn
* Each pin runs straight to the cell's edge, and vdd, vss and vcm cross both channels.
XCW1 outp_a vss cparasitic c=10f
XCW2 outn_a vss cparasitic c=10f
XCW3 outp_b vss cparasitic c=10f
XCW4 outn_b vss cparasitic c=10f
XCW5 vcm vss cparasitic c=40f
.ends illa_dual
