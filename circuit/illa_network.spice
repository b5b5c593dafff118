* ILLA tapped feedback strings

.subckt illa_network vdd vss inp inn out_p out_n in_p in_n sel0 sel6 sel12

* string P, input pin to out_n
* 24k with the 200 ohm source, taps near 4.8k, 8k and 12k from the source for gains 4, 2 and 1.
* Tap lengths come from sizing/taps.py, which centres each step's spread over the corners in
* its window, so the ratios sit slightly above 4, 2 and 1 to make up the OTA's finite gain.
* w=4u for matching: rppd mismatch falls with area, and the 12 dB step's sigma over
* 30 samples at typical drops from 0.032 dB at w=1u to 0.007 dB.
XRP1 inp tp12 vss rppd w=4u l=70.635u
XRP2 tp12 tp6 vss rppd w=4u l=49.095u
XRP3 tp6 tp0 vss rppd w=4u l=61.385u
XRP4 tp0 out_n vss rppd w=4u l=185.025u

* string N, input pin to out_p
XRN1 inn tn12 vss rppd w=4u l=70.635u
XRN2 tn12 tn6 vss rppd w=4u l=49.095u
XRN3 tn6 tn0 vss rppd w=4u l=61.385u
XRN4 tn0 out_p vss rppd w=4u l=185.025u

* shunts for a 15 ns time constant on every segment
XCP1 inp tp12 cap_cmim w=46.60u l=46.60u
XCP2 tp12 tp6 cap_cmim w=55.85u l=55.85u
XCP3 tp6 tp0 cap_cmim w=49.97u l=49.97u
XCP4 tp0 out_n cap_cmim w=28.80u l=28.80u
XCN1 inn tn12 cap_cmim w=46.60u l=46.60u
XCN2 tn12 tn6 cap_cmim w=55.85u l=55.85u
XCN3 tn6 tn0 cap_cmim w=49.97u l=49.97u
XCN4 tn0 out_p cap_cmim w=28.80u l=28.80u

* tap switches, n-well on the tap so the 0.7 V tap sees no body effect
* 60u/0.13u gives about 170 ohm at 0.7 V of gate drive, so the closed switch adds
* 3 nV/rtHz at the input at typical
XSP0 tp0 g0 in_p tp0 sg13_lv_pmos w=60u l=0.13u ng=12
XSP6 tp6 g6 in_p tp6 sg13_lv_pmos w=60u l=0.13u ng=12
XSP12 tp12 g12 in_p tp12 sg13_lv_pmos w=60u l=0.13u ng=12
XSN0 tn0 g0 in_n tn0 sg13_lv_pmos w=60u l=0.13u ng=12
XSN6 tn6 g6 in_n tn6 sg13_lv_pmos w=60u l=0.13u ng=12
XSN12 tn12 g12 in_n tn12 sg13_lv_pmos w=60u l=0.13u ng=12

* switch drivers, a high select pulls its gates to vss
XD0N g0 sel0 vss vss sg13_lv_nmos w=1u l=0.13u
XD0P g0 sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u
XD6N g6 sel6 vss vss sg13_lv_nmos w=1u l=0.13u
XD6P g6 sel6 vdd vdd sg13_lv_pmos w=2u l=0.13u
XD12N g12 sel12 vss vss sg13_lv_nmos w=1u l=0.13u
XD12P g12 sel12 vdd vdd sg13_lv_pmos w=2u l=0.13u

* wire loads, the gate lines run across both strings
XCW1 g0 vss cparasitic c=20f
XCW2 g6 vss cparasitic c=20f
XCW3 g12 vss cparasitic c=20f
XCW4 in_p vss cparasitic c=20f
XCW5 in_n vss cparasitic c=20f
.ends illa_network
