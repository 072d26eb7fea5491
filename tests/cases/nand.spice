.subckt case_nand A B Y VDDH VDDL VSS
XMN1 Y A n1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 Y A VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMP2 Y B VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends
