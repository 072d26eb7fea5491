.subckt shifter A Y x xb
Cw0 x xb 1.5e-15
Cw1 x A 2.0e-15f5
.ends shifter
