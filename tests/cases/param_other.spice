* parameters in a subcircuit that is not read
.subckt case_param_other_sized A Y VDDH VDDL VSS params: wn=0.8u
.param wp=1.5u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w='wp' l=0.45u ng=1
.ends
.subckt case_param_other A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
.ends
