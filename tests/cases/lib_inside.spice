* a .lib line inside the subcircuit
.subckt case_lib_inside A Y VDDH VDDL VSS
.lib cornerMOShv.lib mos_tt
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
