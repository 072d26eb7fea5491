* an inverter whose subcircuit is never closed
.subckt open_inverter A Y VDDH VSS
XMP Y A VDDH VDDH sg13_hv_pmos w=1.0u l=0.4u ng=1
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
