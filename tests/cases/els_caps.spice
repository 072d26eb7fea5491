.subckt mishift_els_1 A EN Y VDDH VDDL VSS
X0 mi A VSS VSS sg13_hv_nmos w=1u l=0.45u
C0 mi VSS 2f
C1 mi mo 0.5f
C2 mo VDDH 1.25f
C3 ip VSS 3f
C4 s ip 0.25f
C5 Y VSS 4f
.ends
