.lib cornerMOShv.lib mos_tt
.include "sg13g2_stdcell.spice"
.subckt case_lib A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
.LIB cornerMOSlv.lib mos_tt
