.subckt case_unknown A Y VDDH VDDL VSS
XMN Y A VSS VSS nokit_nmos w=1.0u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
