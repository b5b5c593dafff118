* right block
.subckt right q r vss
Cw0 q vss 0.5e-15
Cw1 r vss 4e-15
Cw2 q r 0.25e-15
.ends right
