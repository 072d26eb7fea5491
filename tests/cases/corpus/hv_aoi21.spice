* an hv AOI21, Y = !(A1 & A2 | B), with two fingers in each device
.subckt hv_aoi21 A1 A2 B Y VDDH VDDL VSS
XMNA1 Y A1 n1 VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMNA2 n1 A2 VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMNB Y B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=2
XMPA1 p1 A1 VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMPA2 p1 A2 VDDH VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMPB Y B p1 VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
.ends
