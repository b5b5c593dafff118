* Wave tail unit, R1 = 3.0u, R2 = 3.9u

.subckt wave_tail_unit d g s vss
XM1 d g s vss sg13_lv_nmos w=21.55u l=0.9u ng=1
.ends wave_tail_unit
