* a stand-in cell whose supply current is known by hand: 3.3 nA through a
* 1 Gohm resistor, and a decay through C1 and R2 that the test sets
.subckt settle_cell A EN Y VDDH VDDL VSS
XM1 Y VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
R1 VDDH VSS 1G
C1 VDDH c 1u
R2 c VSS TAU
.ends
