* an hv NAND2 with two fingers in each device
.subckt hv_nand2 A B Y VDDH VDDL VSS
XMNA Y A n1 VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMNB n1 B VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMPA Y A VDDH VDDH sg13_hv_pmos w=2.0u l=0.4u ng=2
XMPB Y B VDDH VDDH sg13_hv_pmos w=2.0u l=0.4u ng=2
.ends
