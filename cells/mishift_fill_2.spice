* mishift_fill_2: fill of 2 sites, rails, VDDL rail, wells and ThickGateOx, no devices
* and no ties; cells/mishift_fill_2.frame gives its width
.subckt mishift_fill_2 VDDH VDDL VSS
.ends
