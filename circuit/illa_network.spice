* ILLA tapped feedback strings

.subckt illa_network vdd vss inp inn out_p out_n in_p in_n sel0 sel6 sel12

* string P, input pin to out_n
* 24k with the 200 ohm source, taps near 4.8k, 8k and 12k from the source for gains 4, 2 and 1.
* Tap stripes come from sizing/taps.py, which centres each step's spread over the corners in
* its window, so the ratios sit slightly above 4, 2 and 1 to make up the OTA's finite gain.
* w=4u for matching: rppd mismatch falls with area, and the 12 dB step's sigma over
* 30 samples at typical drops from 0.032 dB at w=1u to 0.007 dB.
* Each segment is whole 21 um unit stripes and one trim stripe, so the stripe heads take
* the same share of every segment and the ratios hold when the head resistance moves.
XRP1_1 inp p1_1 vss rppd w=4u l=21.000u
XRP1_2 p1_1 p1_2 vss rppd w=4u l=21.000u
XRP1_3 p1_2 p1_3 vss rppd w=4u l=21.000u
XRP1_T p1_3 tp12 vss rppd w=4u l=6.850u
XRP2_1 tp12 p2_1 vss rppd w=4u l=21.000u
XRP2_2 p2_1 p2_2 vss rppd w=4u l=21.000u
XRP2_T p2_2 tp6 vss rppd w=4u l=6.540u
XRP3_1 tp6 p3_1 vss rppd w=4u l=21.000u
XRP3_2 p3_1 p3_2 vss rppd w=4u l=21.000u
XRP3_T p3_2 tp0 vss rppd w=4u l=18.840u
XRP4_1 tp0 p4_1 vss rppd w=4u l=21.000u
XRP4_2 p4_1 p4_2 vss rppd w=4u l=21.000u
XRP4_3 p4_2 p4_3 vss rppd w=4u l=21.000u
XRP4_4 p4_3 p4_4 vss rppd w=4u l=21.000u
XRP4_5 p4_4 p4_5 vss rppd w=4u l=21.000u
XRP4_6 p4_5 p4_6 vss rppd w=4u l=21.000u
XRP4_7 p4_6 p4_7 vss rppd w=4u l=21.000u
XRP4_8 p4_7 p4_8 vss rppd w=4u l=21.000u
XRP4_T p4_8 out_n vss rppd w=4u l=14.855u

* string N, input pin to out_p
XRN1_1 inn n1_1 vss rppd w=4u l=21.000u
XRN1_2 n1_1 n1_2 vss rppd w=4u l=21.000u
XRN1_3 n1_2 n1_3 vss rppd w=4u l=21.000u
XRN1_T n1_3 tn12 vss rppd w=4u l=6.850u
XRN2_1 tn12 n2_1 vss rppd w=4u l=21.000u
XRN2_2 n2_1 n2_2 vss rppd w=4u l=21.000u
XRN2_T n2_2 tn6 vss rppd w=4u l=6.540u
XRN3_1 tn6 n3_1 vss rppd w=4u l=21.000u
XRN3_2 n3_1 n3_2 vss rppd w=4u l=21.000u
XRN3_T n3_2 tn0 vss rppd w=4u l=18.840u
XRN4_1 tn0 n4_1 vss rppd w=4u l=21.000u
XRN4_2 n4_1 n4_2 vss rppd w=4u l=21.000u
XRN4_3 n4_2 n4_3 vss rppd w=4u l=21.000u
XRN4_4 n4_3 n4_4 vss rppd w=4u l=21.000u
XRN4_5 n4_4 n4_5 vss rppd w=4u l=21.000u
XRN4_6 n4_5 n4_6 vss rppd w=4u l=21.000u
XRN4_7 n4_6 n4_7 vss rppd w=4u l=21.000u
XRN4_8 n4_7 n4_8 vss rppd w=4u l=21.000u
XRN4_T n4_8 out_p vss rppd w=4u l=14.855u

* shunts for a 15 ns time constant on every segment
XCP1 inp tp12 cap_cmim w=46.59u l=46.59u
XCP2 tp12 tp6 cap_cmim w=55.86u l=55.86u
XCP3 tp6 tp0 cap_cmim w=49.98u l=49.98u
XCP4 tp0 out_n cap_cmim w=28.81u l=28.81u
XCN1 inn tn12 cap_cmim w=46.59u l=46.59u
XCN2 tn12 tn6 cap_cmim w=55.86u l=55.86u
XCN3 tn6 tn0 cap_cmim w=49.98u l=49.98u
XCN4 tn0 out_p cap_cmim w=28.81u l=28.81u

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

.ends illa_network
