* Wave input-pair unit, R1 = 3.5u, R2 = 4.55u

.subckt wave_pair_unit d g s vss
XM1 d g s vss sg13_lv_nmos w=25.15u l=1.05u ng=1
.ends wave_pair_unit
