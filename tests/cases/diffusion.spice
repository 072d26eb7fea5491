* diffusion and stress parameters in both cases
.subckt case_diffusion A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=3.4e-13 pd=2.68u ps=2.68u
+ nrd=0.18 nrs=0.18 sa=0.29u sb=0.29u sd=0
XMP Y A VDDH VDDH sg13_hv_pmos W=1.5U L=0.45U NG=1 AD=0.51P AS=0.51P PD=3.68U PS=3.68U
.ends
