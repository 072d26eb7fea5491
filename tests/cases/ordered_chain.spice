* four hv PMOS on VDDH; P4 is as wide as P2 but comes last
.subckt ordered_chain A B C Y VDDH VDDL VSS
XP2 n1 A VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u ng=1
XP1 n2 B VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XP3 n2 C Y VDDH sg13_hv_pmos w=0.5u l=0.4u ng=1
XP4 n3 A VDDH VDDH sg13_hv_pmos w=0.5u l=0.4u ng=1
XN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN2 Y n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XN3 Y n3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
