* left block
.subckt left p vss
Cw0 p vss 1e-15
Cw1 n vss 2e-15
.ends left
