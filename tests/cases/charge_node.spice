* node n, loaded by 100 fF and held only through 1 G, into an inverter
.subckt charge_node A EN Y VDDH VDDL VSS
RH VDDH n 1g
CN n VSS 100f
XMD n VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP Y n VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN Y n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends
