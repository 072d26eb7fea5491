* a parameter with its default on the .subckt line
.subckt case_subckt_param A Y VDDH VDDL VSS wn=0.8u
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
