* an inverter with gates on every supply: an off NMOS on VSS, an off PMOS
* on VDDH and an hv NMOS on VDDL in a cell with no pocket
.subckt case_gate_rails A Y VDDH VDDL VSS
XMN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
XMNOFF Y VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMPOFF Y VDDH VDDH VDDH sg13_hv_pmos w=1u l=0.45u ng=1
XMNL Y VDDL VSS VSS sg13_hv_nmos w=0.5u l=1u ng=1
.ends
