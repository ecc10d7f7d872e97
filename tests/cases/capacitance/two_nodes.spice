* two latch nodes with known capacitors
.subckt pair xa xb VDD VSS
Cw0 xa VDD 1.5e-15
Cw1 XA VSS 0.5e-15
Cw2 xa xb 0.25e-15
Cw3 xb VDD 1e-15
C4 xb VSS 2e-15
.ends
