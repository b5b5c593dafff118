* ILLA common-mode feedback

.subckt illa_cmfb vdd vss out_p out_n vcm ibias vcmfb

* output average, 150k a side, shunted against the pair's gate capacitance
XRA out_p avg vss rppd w=0.5u l=288u
XRB out_n avg vss rppd w=0.5u l=288u
XCA out_p avg cap_cmim w=8.1u l=8.1u
XCB out_n avg cap_cmim w=8.1u l=8.1u

* replica of the OTA's input stage
* The tail copies the OTA tail's six Wave units on the same gate (ibias is the OTA's tail
* diode), and the pair runs at the same current density, so each tail half sits within 50 mV of the
* OTA's tail node. The two tails then carry the same Vds-dependent ratio error, about +13%
* at fast_hot, and the loop no longer spends its error on it.
* unit R1 = 3.0u, R2 = 3.9u: W/L = 23.95, L = 0.9u, W = 21.56u, 20 uA at typical
XT1 ctaila ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XT2 ctaila ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XT3 ctaila ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XT4 ctailb ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XT5 ctailb ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XT6 ctailb ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u

* error pair, W/L 48 a side like the OTA's two Wave units, 60 uA a side; L = 0.5u keeps
* its gate at 0.12 pF against the 150k average
* The tail is split and XRD (3.9k, 2/gm) halves the pair's gm, which holds the common-mode
* crossover near 16 MHz, under half the differential one at fast_cold.
XM3 vcmfb avg ctaila vss sg13_lv_nmos w=24u l=0.5u ng=3
XM4 cref vcm ctailb vss sg13_lv_nmos w=24u l=0.5u ng=3
XRD ctaila ctailb vss rppd w=1u l=15u ; 3.9k

* diode loads, each a copy of one side's two OTA loads, so the mirror gain is 1
XM5A vcmfb vcmfb vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XM5B vcmfb vcmfb vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XM6A cref cref vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XM6B cref cref vdd vdd sg13_lv_pmos w=12u l=1u ng=3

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
