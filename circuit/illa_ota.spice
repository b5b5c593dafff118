* ILLA two-stage Miller OTA

.subckt illa_ota vdd vss in_p in_n out_p out_n ibias vbp vcmfb

* Wave input pair, two units a side in common centroid
* unit R1 = 3.5u, R2 = 4.55u: W/L = 2 pi / ln(1.3) = 23.95, L = 1.05u, W = 25.15u
* gm/ID 18 at 64 uA a side, 53 um^2 a side for offset, L = 1.05u for the pair's output resistance
* ng=3 keeps the model's finger under 10 um
XM1A o1n in_p tail vss sg13_lv_nmos w=25.15u l=1.05u ng=3 as=26.78p ad=26.78p ps=23.87u pd=23.87u
XM1B o1n in_p tail vss sg13_lv_nmos w=25.15u l=1.05u ng=3 as=26.78p ad=26.78p ps=23.87u pd=23.87u
XM2A o1p in_n tail vss sg13_lv_nmos w=25.15u l=1.05u ng=3 as=26.78p ad=26.78p ps=23.87u pd=23.87u
XM2B o1p in_n tail vss sg13_lv_nmos w=25.15u l=1.05u ng=3 as=26.78p ad=26.78p ps=23.87u pd=23.87u

* Wave tail mirror, 20 uA reference into six units for 120 uA
* unit R1 = 3.0u, R2 = 3.9u: W/L = 23.95, L = 0.9u, W = 21.56u, gm/ID 17 at 20 uA
* L of 0.9u holds the ratio within 2% over the 0.1 V between diode and tail drains
XMT0 ibias ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XMT1 tail ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XMT2 tail ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XMT3 tail ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XMT4 tail ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XMT5 tail ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u
XMT6 tail ibias vss vss sg13_lv_nmos w=21.56u l=0.9u ng=3 as=20.66p ad=20.66p ps=20.82u pd=20.82u

* first-stage loads, two 12u/1u halves a side, all on vcmfb, gm/ID 7.5 for low noise
* The CMFB's diodes replicate these loads, so vcmfb sets them to the replica tail's current.
XM3 o1n vcmfb vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XM4 o1p vcmfb vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XM5 o1n vcmfb vdd vdd sg13_lv_pmos w=12u l=1u ng=3
XM6 o1p vcmfb vdd vdd sg13_lv_pmos w=12u l=1u ng=3

* second stage, 200 uA a side, gm/ID 16 at L = 0.4u for headroom at the 0.9 V peak and gain
XM7 out_p o1n vdd vdd sg13_lv_pmos w=240u l=0.4u ng=24
XM8 out_n o1p vdd vdd sg13_lv_pmos w=240u l=0.4u ng=24

* sink reference, two bias units (4u/1u on vbp, 10 uA) into an 8u/2u diode
XM9 vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XM10 vbn vbn vss vss sg13_lv_nmos w=8u l=2u

* output sinks, ten diodes each (200 uA), gm/ID 11, L = 2u for output resistance
XM11 out_p vbn vss vss sg13_lv_nmos w=80u l=2u ng=10
XM12 out_n vbn vss vss sg13_lv_nmos w=80u l=2u ng=10

* Miller compensation, Cc 1.6 pF with Rz near 1/gm of the second stage
XCC1 o1n zp cap_cmim w=32.6u l=32.6u
XRZ1 zp out_p vss rppd w=2u l=2u
XCC2 o1p zn cap_cmim w=32.6u l=32.6u
XRZ2 zn out_n vss rppd w=2u l=2u

.ends illa_ota

