* two-block top, extracted by Magic
.subckt top a b vss
X0 a b vss vss sg13_lv_nmos w=1u l=1u
Cw0 a vss 3e-15
Cw1 a b 1e-15
Cw2 b vss 5e-15
Cw3 xleft_n vss 2e-15
.ends top
