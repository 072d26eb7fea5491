* mishift_fill_4: fill of 4 sites, rails, VDDL rail, wells and ThickGateOx, no devices
* and no ties; cells/mishift_fill_4.frame gives its width
.subckt mishift_fill_4 VDDH VDDL VSS
.ends
