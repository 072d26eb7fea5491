.subckt case_diffusion_garbled A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=wide
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
