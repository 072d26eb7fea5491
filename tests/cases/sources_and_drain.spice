* n1 on two sources and one drain, Y = !((A | C) & B)
.subckt case_sources_drain A B C Y VDDH VDDL VSS
XMN1 Y A n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN3 Y C n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP2 Y B VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMP1 Y A p1 VDDH sg13_hv_pmos w=2u l=0.45u ng=1
XMP3 p1 C VDDH VDDH sg13_hv_pmos w=2u l=0.45u ng=1
.ends
