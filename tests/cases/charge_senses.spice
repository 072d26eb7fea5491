* nets on n+ only, on p+ only (as a source), on both, and on gates only
.subckt charge_senses A EN Y VDDH VDDL VSS
XN1 nd A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XP1 VDDH A pd VDDH sg13_hv_pmos w=1u l=0.4u ng=1
XN2 both nd VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XP2 both pd VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1
XN3 Y both VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XP3 Y gate VDDH VDDH sg13_hv_pmos w=1u l=0.4u ng=1
XN4 VSS gate VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends

* nets under hierarchical names, one of them twice
.subckt charge_names A EN Y VDDH VDDL VSS
XN1 core/mi A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XN2 left/mo A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XN3 right/mo A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XN4 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends
