* mishift_isolo_1: clamp-low isolation on VDDH, Y = A & !EN
* EN high holds Y low
.subckt mishift_isolo_1 A EN Y VDDH VDDL VSS
* input inverter
XMPI an A VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMNI an A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
* output NOR with EN
* MPY1 is written as two single fingers, A and B, so that they flank MPY2
* and the PMOS band shares yp in one chain, two sites narrower.
XMPY1A yp EN VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMPY2 Y an yp VDDH sg13_hv_pmos w=3.0u l=0.4u ng=2
XMPY1B yp EN VDDH VDDH sg13_hv_pmos w=1.5u l=0.4u ng=1
XMNY1 Y an VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMNY2 Y EN VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
