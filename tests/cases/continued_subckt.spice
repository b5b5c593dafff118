* Subcircuit lines split over continuation lines
.SUBCKT demo_latch Q
+ D GATE
+ VDD VSS params: strength=1
.ends
.subckt demo_buffer X A VDD VSS
.ends
