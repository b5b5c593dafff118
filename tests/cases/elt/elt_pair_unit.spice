* Enclosed-gate input-pair unit, a1 = 3.155u, L = 1.05u, drain inside the ring

.subckt elt_pair_unit d g s vss
XM1 d g s vss sg13_lv_nmos w=25.135u l=1.05u ng=1 ad=32.97087p pd=20.815u as=14.58655p ps=59.19u
.ends elt_pair_unit
