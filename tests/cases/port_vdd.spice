* VDD as a fourth supply port
.subckt case_port_vdd A Y VDD VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A VDD VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
