* mishift_fill_1: fill of 1 site, rails, VDDL rail, wells and ThickGateOx, no devices
* and no ties; cells/mishift_fill_1.frame gives its width
.subckt mishift_fill_1 VDDH VDDL VSS
.ends
