* a stand-in whose Y charges from VDDH through RY into CY with the time
* constant that the test sets, and whose one device never conducts
.subckt gap_cell A EN Y VDDH VDDL VSS
XM1 VSS VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
RY VDDH Y TAU
CY Y VSS 1n
.ends
