* an hv inverter under a cell name of letters, digits and underscores
.subckt case_name_9 A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
