* two copies of the right block, q apart and r on one shared net, extracted flat
.subckt pair qa qb s vss
X0 qa s vss vss sg13_lv_nmos w=1u l=1u
Cw0 qa vss 2e-15
Cw1 qb vss 1.5e-15
Cw2 qa s 0.25e-15
Cw3 qb s 0.25e-15
Cw4 s vss 10e-15
.ends pair
