* the PMOS sources on VDD, which is no port
.subckt case_source_only A B Y VDDH VDDL VSS
XMN1 Y A n1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMN2 n1 B VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP1 Y A VDD VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMP2 Y B VDD VDDH sg13_hv_pmos w=1u l=0.45u ng=1
.ends
