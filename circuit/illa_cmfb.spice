* ILLA common-mode feedback

.subckt illa_cmfb vdd vss out_p out_n vcm ibias vcmfb

* output average, 150k a side, shunted against the pair's gate capacitance
XRA out_p avg vss rppd w=0.5u l=288u
XRB out_n avg vss rppd w=0.5u l=288u
XCA out_p avg cap_cmim w=8.1u l=8.1u
XCB out_n avg cap_cmim w=8.1u l=8.1u

* tail, 10 uA reference into 60 uA
XM1 ibias ibias vss vss sg13_lv_nmos w=2u l=1u
XM2 ctail ibias vss vss sg13_lv_nmos w=12u l=1u ng=6

* error pair at gm/ID 8, kept slow so the common-mode crossover sits well under the differential one
XM3 vcmfb avg ctail vss sg13_lv_nmos w=16u l=1u ng=2
XM4 cref vcm ctail vss sg13_lv_nmos w=16u l=1u ng=2

* diode loads, three bias units each to match the OTA half loads
XM5 vcmfb vcmfb vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XM6 cref cref vdd vdd sg13_lv_pmos w=12u l=1u ng=3

* start-up clamp
* A long PMOS keeps x high while the average is below about 0.4 V, and the two followers lift the
* outputs out of the all-off state. Above that level the pull-up draws under 0.3 uA.
XM7 x vss vdd vdd sg13_lv_pmos w=0.15u l=20u
XM8 x avg vss vss sg13_lv_nmos w=0.15u l=4u
XM9 vdd x out_p vss sg13_lv_nmos w=2u l=0.5u
XM10 vdd x out_n vss sg13_lv_nmos w=2u l=0.5u

* wire loads
XCW1 avg vss cparasitic c=10f
XCW2 vcmfb vss cparasitic c=20f
.ends illa_cmfb
