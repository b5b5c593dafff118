* Enclosed-gate tail unit, a1 = 2.71u, L = 0.9u, drain inside the ring

.subckt elt_tail_unit d g s vss
XM1 d g s vss sg13_lv_nmos w=21.56u l=0.9u ng=1 ad=24.35175p pd=17.895u as=12.62547p ps=51.35u
.ends elt_tail_unit
