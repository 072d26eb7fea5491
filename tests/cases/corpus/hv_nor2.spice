* an hv NOR2 with two fingers in each device
.subckt hv_nor2 A B Y VDDH VDDL VSS
XMNA Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2
XMNB Y B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2
XMPA p1 A VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMPB Y B p1 VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
.ends
