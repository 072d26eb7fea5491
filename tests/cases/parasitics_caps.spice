* wiring capacitors in two subcircuits, net names in either case
.subckt neighbour x xb
C0 x xb 1p
.ends neighbour

.subckt shifter A Y x xb VDDH VSS
X0 Y x VSS VSS sg13_hv_nmos w=0.8u l=0.45u
Cw0 x xb 1.5e-15
Cw1 XB x 0.5f
Cw2 x VSS 2fF
Cw3 xb VDDH 0.25f
Cw4 A Y 3f
Cw5 x X 7f
.ends shifter
