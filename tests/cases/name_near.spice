* names that differ in one character are two devices
.subckt case_name_near A B Y VDDH VDDL VSS
XMN1 Y A n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
xmn11 n1 B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP1 Y A VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMP2 Y B VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
.ends
